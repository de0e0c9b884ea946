#!/usr/bin/env python3
"""ebepll's reference-spur bench (rows ref_spur and ref_spur_mismatch: spur.ref_spur_dbc).

    python3 benches/spur.py        run by the sign-off tool, one corner or one mismatch sample a run

The detector, the lock detector, the pump, the filter, the window comparator and the bias block run
as transistors in steady lock at the 5.00 GHz lock point (benches/spur/circuit.inc: wired and loaded
as design/pll_top.spice has them around vctrl, ref_in and fb; the reference and the feedback
divider's clock through the kit's buffers). vctrl is free on the filter, with the capacitance that
the stack puts on vctrl at the lock point beside it (measured by this run on the extracted stack);
the stack itself is not simulated (on the loop bench's transistor pass a step costs 12.7-14.9 ms,
here 2.5-3.3 ms, and the oscillator has to start and settle first). The feedback runs at
the reference's frequency with a fixed offset to it. Steps, two ngspice processes at once at most
(pll.run_jobs), every figure from this run:

 1. the lock point on the stack (beside steps 2 and 3): the code nearest 5.00 GHz at vpreset and its
    50 mV sweep (pll.find_lock_code, pll.lock_sweep: extracted stack, 8 ps steps, frequencies
    corrected to continuous time); Kvco is the local slope at 5.00 GHz, and the capacitance on
    vctrl there the vctrl source's step charge, the tank oscillating;
 2. the pump's static currents at every trim code (benches/spur/trim.sp, operating points), at
    vpreset for the search's predictions and at the lock point for the figures;
 3. at vpreset, trim code 4 (nominal): one STEADY run at a guessed offset; its net charge a cycle
    at the pump's down current gives the offset of zero charge, for the runs at the lock point to
    start near it (a prediction, never a figure);
 4. at the lock point: code 4 at the predicted offset +- PAIR_HALF (two runs at once): each
    harmonic's complex coefficient of vctrl's ripple against the net charge a cycle, interpolated
    to zero charge (measure.spur.zero_charge): the ripple of the loop in lock, where it settles
    (a third run at the zero-charge offset where both runs lie more than Q_SINGLE from it);
 5. the trim search, as the product's user sets CP_TRIM: the neighbours of the best code so far
    (two runs at once), each at the offset predicted from code 4's and the codes' static up
    currents, its residual charge's part taken out with code 4's slope (run again at the
    corrected offset where the residual exceeds Q_SINGLE), until the best code's neighbours are
    measured. The figure of a code is the largest spur over n = 1, 2, 3; the least such code wins;
 6. ref_spur_dbc = max over n = 1..3 of 20 log10(beta_n / 2), beta_n = Kvco A_n / (n f_ref), A_n
    the ripple's n-th harmonic (V peak) at the chosen code (measure.spur.spur_dbc). The tone at half
    the reference rate (the logic-clock dividers load ref_in and fb differently on alternate
    cycles) is printed beside it, not in it.

A STEADY run (benches/spur/steady.sp): vctrl and the filter's inner node start at the control
voltage, vctrl is held there through 100 Ohm for the first N_HOLD cycles (the detector's and pump's
first cycles from the operating point are not periodic yet), released in the quiet part of a cycle,
and read over N_WIN cycles after N_SKIP more: the ripple (drift removed, measure.spur.ripple), the
net charge a cycle (the ammeter between pump and vctrl), the offset (fb's rising edge at vdd/2
less ref_in's, every cycle), the reset overlap; every cycle of the window must hold one edge of
each.

Mismatch (SIGNOFF_SEED): the header sets the kit's mismatch switch and ngspice's seed; each
transistor's draw follows its place in the deck, so every deck of the bench includes
benches/spur/circuit.inc first, and the bias block sits where the stack's bench circuit has it
(after en's buffer): every process of one run sees the same sample. The bias and pump lines at the
operating point of every run are compared (FP_TOL) and the bench stops if they differ.

Cost (signoff sim, this bench alone on the machine shared with other work, load ~4 on 8 cores; the
stack's tuning 5 315 + 3 808 (+ 6 190 where a plateau is measured again) + 11 333 steps of 8 ps,
nine to eleven steady runs of ~10 300 steps of 5 ps at most): tt 2.5 min wall, 4.1 min of ngspice
CPU (run spur_final_tt); slow 2.7 / 4.2 min (spur_final_slow); fast 2.9 / 4.6 min
(spur_final_fast); two mismatch samples at tt 3.1 / 4.7 and 2.9 / 4.7 min (spur_final_mm). A
search that walks beyond codes 3-5 adds one steady run (~30 s) a code.

Every simulation must end with its outputs present and parsed; a missing edge, a window that is not
whole, a dead ripple or an unsettled search raises BenchError and exits non-zero.
"""

from __future__ import annotations

import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _p in (str(ROOT), str(ROOT / "benches")):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import corner  # noqa: E402
import pll  # noqa: E402
from corner import BenchError, Run  # noqa: E402
from measure import MeasureError, clock, read_wrdata, waveform  # noqa: E402
from measure import spur as spm  # noqa: E402

DECKS = ROOT / "benches" / "spur"
F_REF = pll.F_REF                # 156.25 MHz: 5.00 GHz at N = 32
F_TARGET = pll.F_TARGET
V_PRESET = corner.V_PRESET
CODE_NOMINAL = 4                 # trim t2..t0 = 100 (docs/blocks.md)
CODES = range(8)
ORDERS = (0.5, 1, 2, 3)          # harmonics read: the half-rate tone and n = 1..3
SPUR_ORDERS = (1, 2, 3)          # those in ref_spur_dbc

T_REF0 = 2e-9                    # the reference source's first edge
N_HOLD = 2                       # cycles with vctrl held (the run-in)
# cycles after the release before the window: read at zero charge (step 4), the ripple of a window
# one cycle after the release is within 0.06 dB at n = 1 of one 23 cycles after it (tt, code 4,
# docs/notes/spur-time-step.md)
N_SKIP = 1
N_WIN = 4                        # cycles read (even: the half-rate tone)
# the steady runs' largest step: the ripple at zero charge is a few tens of uV made of the pump's
# ~200 ps pulses; at 20 ps steps A1 read 126 uV where 5 ps read 71.6 and 2 ps 69.2 uV on the same
# run (tt, code 4, 15 ps early; docs/notes/spur-time-step.md)
T_MAX = 5e-12
C_STACK_GUESS = 0.7e-12          # F: the stack's load on vctrl for the runs at vpreset (step 3)
PATH_GUESS = 123e-12             # s: fb's node edge after its source's, less ref_in's (tt)
TAU_GUESS = -15e-12              # s: the offset (fb - ref) of the first run at vpreset
PAIR_HALF = 1e-12                # s: step 4's two offsets either side of the prediction
# C: a search run with more residual charge a cycle is run again at its corrected offset (tt, code 5:
# 0.088 fC corrected with code 4's slope read A1 13.41 uV against 13.50 uV run again at 0.000 fC)
Q_SINGLE = 0.3e-15
FP_TOL = 20e-6                   # V: the runs' bias lines at the operating point agree within this
FP_NAMES = ("vpreset", "vvar", "va", "i_cp", "xcp.nbp")
VECTORS = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xlpf.nz)", "v(up)", "v(dn)", "i(vm_cp)"] + \
    [f"v({n})" for n in FP_NAMES]


class ParityError(BenchError):
    """The feedback divider started on the other clock edge: fb's edges half a cycle from ref's."""


def fill(run: Run, template: str, name: str, **subs) -> Path:
    """A deck of benches/spur/ filled in the run folder (corner.Run.deck's placeholders)."""
    rel = os.path.relpath(DECKS / template, corner.DECKS)
    return run.deck(rel, name, CIRCUIT=str(DECKS / "circuit.inc"), **subs)


def bit_levels(code: int, vdd: float) -> dict:
    return {f"VT{i}": f"{((code >> i) & 1) * vdd:.4g}" for i in range(3)}


# ---------------------------------------------------------------- the pump's static currents

def trim_currents(run: Run, v: float, tag: str) -> dict:
    """Up current at every trim code, down current (code 4) and both off, at control voltage v:
    benches/spur/trim.sp. Returns i_up {code: A}, i_dn, i_off (A) and the bias lines (fp)."""
    vdd = run.vdd
    ops = [f"alter vup dc = {vdd:.4g}", "alter vupb dc = 0"]
    for c in CODES:
        ops += [f"alter vt{i} dc = {((c >> i) & 1) * vdd:.4g}" for i in range(3)]
        ops += ["op", f"let i_up_{c} = i(vm_cp)", f'echo "trim_i_upon_c{c}_a = $&i_up_{c}"']
    ops += [f"alter vt{i} dc = {((CODE_NOMINAL >> i) & 1) * vdd:.4g}" for i in range(3)]
    ops += ["alter vup dc = 0", f"alter vupb dc = {vdd:.4g}", f"alter vdn dc = {vdd:.4g}", "alter vdnb dc = 0",
            "op", "let i_dn = i(vm_cp)", 'echo "trim_i_dnon_a = $&i_dn"']
    name = f"trim_{tag}"
    out = run.ngspice(fill(run, "trim.sp", name + ".sp", VC=f"{v:.4f}", OPS="\n".join(ops)), minutes=10)
    off = corner.echoed(out, "trim_i_off_a")
    i_up = {c: corner.echoed(out, f"trim_i_upon_c{c}_a") - off for c in CODES}
    i_dn = off - corner.echoed(out, "trim_i_dnon_a")
    if not all(10e-6 < x < 1e-3 for x in [*i_up.values(), i_dn]):
        raise BenchError(f"{name}: pump currents out of any sense: up {i_up}, down {i_dn:.3e} A")
    ups = [i_up[c] for c in CODES]
    if not all(b > a for a, b in zip(ups, ups[1:])):
        raise BenchError(f"{name}: the up current does not rise with the trim code: "
                         + ", ".join(f"{u * 1e6:.2f}" for u in ups) + " uA")
    fp = {n: corner.echoed(out, f"fp_{n.replace('xcp.', '')}") for n in FP_NAMES}
    run.note(f"{name}: vctrl {v:.4f} V, up " + ", ".join(f"c{c} {i_up[c] * 1e6:.3f}" for c in CODES)
             + f" uA, down {i_dn * 1e6:.3f} uA, off {off * 1e12:.2f} pA")
    return dict(i_up=i_up, i_dn=i_dn, i_off=off, fp=fp, v=v)


# ---------------------------------------------------------------- one steady run

def window(tref: float) -> tuple[float, float, float]:
    """Release, window start, window end (s) of a steady run: the release and the window's ends
    in the quiet middle of a cycle, between the reference source's edges."""
    t_rel = T_REF0 + (N_HOLD + 0.5) * tref
    a = t_rel + N_SKIP * tref
    return t_rel, a, a + N_WIN * tref


def steady(run: Run, tag: str, code: int, v: float, c_stack: float, dsrc: float) -> dict:
    """One steady run (see the module's docstring) at trim `code`, control voltage v, the stack's
    capacitance c_stack, the feedback's clock source dsrc (s) after the reference's."""
    tref = 1 / F_REF
    t_rel, a, b = window(tref)
    name = f"steady_{tag}"
    deck = fill(run, "steady.sp", name + ".sp", FREF=repr(F_REF), TREF0=f"{T_REF0:.6e}",
                TFB0=f"{T_REF0 + dsrc:.6e}", CSTACK=f"{c_stack:.5e}", VC=f"{v:.5f}",
                TREL=f"{t_rel:.6e}", TSTOP=f"{b + 0.05e-9:.6e}", TMAX=f"{T_MAX:.3g}", OUT=name + ".txt",
                **bit_levels(code, run.vdd))
    t0 = time.time()
    out = run.ngspice(deck, minutes=20)
    wall = time.time() - t0
    steps = corner.accepted_steps(out, name)
    w = read_wrdata(run.dir / f"{name}.txt", VECTORS)
    t = w["time"]
    half = run.vdd / 2
    r_e = clock.crossings(t, w["v(ref_in)"], half, "rise")
    f_e = clock.crossings(t, w["v(fb)"], half, "rise")
    # the feedback divider's starting state picks which clock edges are fb's: half a cycle off, the
    # run says so (the caller moves the source by half a cycle)
    late = f_e[f_e > t_rel]
    if late.size and r_e.size:
        d = late - r_e[np.clip(np.searchsorted(r_e, late) - 1, 0, r_e.size - 1)]
        d = (d + tref / 2) % tref - tref / 2
        if abs(float(np.median(d))) > tref / 4:
            raise ParityError(f"{name}: fb's edges lie {np.median(d) * 1e9:+.2f} ns from ref's: the divider "
                              "started on the other clock edge")
    rows = []
    for k in range(N_WIN):
        lo, hi = a + k * tref, a + (k + 1) * tref
        rk = r_e[(r_e >= lo) & (r_e < hi)]
        fk = f_e[(f_e >= lo) & (f_e < hi)]
        if rk.size != 1 or fk.size != 1 or abs(fk[0] - rk[0]) > tref / 4:
            raise BenchError(f"{name}: cycle {k} of the window holds {rk.size} reference and {fk.size} "
                             "feedback edges, not one of each within a quarter cycle")
        q = waveform.integral(t, w["i(vm_cp)"], lo, hi)
        rows.append((float(rk[0]), float(fk[0] - rk[0]), q, waveform.time_average(t, w["v(vctrl)"], lo, hi),
                     waveform.peak_to_peak(t, w["v(vctrl)"], lo, hi)))
    offs = np.array([r[1] for r in rows])
    qs = np.array([r[2] for r in rows])
    # up and dn both high: the detector's reset overlap, each cycle of the window
    both = np.minimum(w["v(up)"], w["v(dn)"])
    ru, fu = clock.crossings(t, both, half, "rise"), clock.crossings(t, both, half, "fall")
    ru = ru[(ru >= a) & (ru < b)]
    widths = [fu[fu > x][0] - x for x in ru if np.any(fu > x)]
    upr, upf = clock.crossings(t, w["v(up)"], half, "rise"), clock.crossings(t, w["v(up)"], half, "fall")
    upr = upr[(upr >= a) & (upr < b)]
    w_up = [upf[upf > x][0] - x for x in upr if np.any(upf > x)]
    if len(widths) != N_WIN or len(w_up) != N_WIN:
        raise BenchError(f"{name}: {len(widths)} reset overlaps and {len(w_up)} up pulses in {N_WIN} cycles")
    try:
        rip = spm.ripple(t, w["v(vctrl)"], F_REF, a, N_WIN, ORDERS)
    except MeasureError as err:
        raise BenchError(f"{name}: {err}") from err
    fp = {n: float(w[f"v({n})"][0]) for n in FP_NAMES}
    for k, (tr, off, q, vm, pp) in enumerate(rows):
        run.note(f"{name}: cycle {k}: ref {tr * 1e9:.4f} ns, fb - ref {off * 1e12:+.3f} ps, "
                 f"charge {q * 1e15:+.4f} fC, vctrl mean {vm:.6f} V, pp {pp * 1e6:.1f} uV")
    run.note(f"{name}: code {code}, vctrl {v:.4f} V, source offset {dsrc * 1e12:+.2f} ps: fb - ref "
             f"{offs.mean() * 1e12:+.3f} ps, charge {qs.mean() * 1e15:+.4f} fC a cycle, reset overlap "
             f"{np.mean(widths) * 1e12:.1f} ps, up {np.mean(w_up) * 1e12:.1f} ps, "
             + ", ".join(f"A{k} {x * 1e6:.2f}" for k, x in rip["amp"].items())
             + f" uV, drift {rip['drift'] * 1e-3:+.3f} mV/us; {steps} steps, {wall:.0f} s")
    return dict(name=name, code=code, v=v, dsrc=dsrc, tau=float(offs.mean()), path=float(offs.mean() - dsrc),
                q=float(qs.mean()), coef=rip["coef"], amp=rip["amp"], drift=rip["drift"],
                t_rst=float(np.mean(widths)), w_up=float(np.mean(w_up)), steps=steps, wall=wall, fp=fp)


def plot_run(run: Run, r: dict, path: Path) -> None:
    """vctrl, the pump's current into it and the detector's outputs over a steady run's window and
    around its last pulse, to look at before a figure is quoted (the run folder only)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = read_wrdata(run.dir / f"{r['name']}.txt", VECTORS)
    t = w["time"]
    tref = 1 / F_REF
    _, a, b = window(tref)
    last = a + (N_WIN - 0.5) * tref
    fig_, ax = plt.subplots(3, 2, figsize=(11, 7), sharex="col")
    for col, (lo, hi) in enumerate(((a, b), (last - 0.1e-9, min(last + 1.0e-9, t[-1])))):
        m = (t >= lo) & (t <= hi)
        ax[0, col].plot(t[m] * 1e9, w["v(vctrl)"][m] * 1e3, label="vctrl")
        ax[0, col].plot(t[m] * 1e9, w["v(xlpf.nz)"][m] * 1e3, label="filter's C1 node")
        ax[1, col].plot(t[m] * 1e9, w["i(vm_cp)"][m] * 1e6)
        for n in ("v(ref_in)", "v(fb)", "v(up)", "v(dn)"):
            ax[2, col].plot(t[m] * 1e9, w[n][m], label=n)
        ax[2, col].set_xlabel("ns")
    ax[0, 0].set_ylabel("mV")
    ax[1, 0].set_ylabel("pump into vctrl, uA")
    ax[2, 0].set_ylabel("V")
    ax[0, 0].legend(fontsize=7)
    ax[2, 1].legend(fontsize=7)
    fig_.suptitle(f"{r['name']}: trim code {r['code']}, vctrl {r['v']:.4f} V, fb - ref {r['tau'] * 1e12:+.2f} ps, "
                  f"corner {run.corner} (transistors; the stack as its capacitance)", fontsize=9)
    fig_.tight_layout()
    fig_.savefig(path, dpi=80)
    plt.close(fig_)


def check_fp(runs: list[dict]) -> None:
    """Every run of one sample at the same mismatch draw: the bias and pump lines at the operating
    point agree within FP_TOL."""
    ref = runs[0]
    for r in runs[1:]:
        for n in FP_NAMES:
            if abs(r["fp"][n] - ref["fp"][n]) > FP_TOL:
                raise BenchError(f"{r.get('name', 'trim')}: v({n}) {r['fp'][n]:.6f} V at its operating point "
                                 f"against {ref['fp'][n]:.6f} V in {ref.get('name', 'trim')}: not the same "
                                 "mismatch draw")


# ---------------------------------------------------------------- the offset at zero charge

def pre_search(run: Run, i_dn: float) -> dict:
    """Step 3: code 4 at vpreset, one run at TAU_GUESS; the offset at zero net charge from its
    charge at the pump's down current (the charge a cycle against the offset has that slope: 96-105
    uA at tt). Only the runs at the lock point (step 4) are read for figures."""
    try:
        r = steady(run, "pre", CODE_NOMINAL, V_PRESET, C_STACK_GUESS, TAU_GUESS - PATH_GUESS)
    except ParityError as err:
        run.note(f"{err}; the feedback's source moved by half a cycle")
        r = steady(run, "pre_2", CODE_NOMINAL, V_PRESET, C_STACK_GUESS, TAU_GUESS - PATH_GUESS + 0.5 / F_REF)
    return dict(tau0=r["tau"] - r["q"] / i_dn, path=r["path"], runs=[r])


def predict_tau(code: int, base: dict, trim: dict) -> float:
    """The offset at zero charge of `code`, from code 4's and the static up currents: the up pulse
    (its width w_up) carries the code's extra up current, which the feedback's edge pays back at the
    charge slope."""
    d_up = trim["i_up"][code] - trim["i_up"][CODE_NOMINAL]
    return base["tau0"] - d_up * base["w_up"] / base["slope"]


def code_figure(c0: dict, kvco: float) -> tuple[float, dict]:
    """The spur of each harmonic and the code's figure (the largest over SPUR_ORDERS)."""
    sp = {}
    for k in ORDERS:
        try:
            sp[k] = spm.spur_dbc(kvco, abs(c0[k]), k, F_REF)
        except MeasureError as err:
            raise BenchError(f"harmonic {k}: {err}") from err
    return max(sp[k] for k in SPUR_ORDERS), sp


# ---------------------------------------------------------------- the bench

def bench(run: Run, fig) -> None:
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    sample = f", sample {seed}" if seed and seed != "0" else ""
    where = f"corner {run.corner}, {run.temp:g} C{sample}"
    view = f"extracted stack, other cells schematic, {where}"
    cells = f"transistors: pfd, lockdet, cpump, lpf, bias, vwin, schematic; {where}"

    def kvco_job(res):
        code, pre, names = pll.find_lock_code(run)
        lk = pll.lock_sweep(run, code, pre[code], F_TARGET, f"fine_c{code}")
        return dict(code=code, pre=pre, names=names, lk=lk)

    def pre_job(res):
        tr = trim_currents(run, V_PRESET, "pre")
        ps = pre_search(run, tr["i_dn"])
        ps["trim"] = tr
        return ps

    def trim_lock_job(res):
        return trim_currents(run, res["kvco"]["lk"]["v_lock"], "lock")

    def pair_job(sign):
        def job(res):
            lk, ps = res["kvco"]["lk"], res["pre"]
            tau = ps["tau0"] + sign * PAIR_HALF
            return steady(run, f"c{CODE_NOMINAL}_{'a' if sign < 0 else 'b'}", CODE_NOMINAL, lk["v_lock"],
                          lk["c_stack"], tau - ps["path"])
        return job

    res = pll.run_jobs([("kvco", kvco_job, []), ("pre", pre_job, []), ("trim_lock", trim_lock_job, ["kvco"]),
                        ("pair_a", pair_job(-1), ["kvco", "pre"]), ("pair_b", pair_job(+1), ["kvco", "pre"])])
    kv, ps, tr = res["kvco"], res["pre"], res["trim_lock"]
    lk = kv["lk"]
    kvco = abs(lk["kvco"])
    all_runs = [tr, ps["trim"], *ps["runs"]]

    # step 4: code 4 at zero charge
    pair = [res["pair_a"], res["pair_b"]]
    pa, pb = pair
    slope = (pb["q"] - pa["q"]) / (pb["tau"] - pa["tau"])
    if not 0.5 * tr["i_dn"] < slope < 2 * tr["i_dn"]:
        raise BenchError(f"code {CODE_NOMINAL}: charge slope {slope:.3e} A against the pump's {tr['i_dn']:.3e} A")
    tau0_4 = pa["tau"] - pa["q"] / slope
    path = 0.5 * (pa["path"] + pb["path"])
    if min(abs(pa["q"]), abs(pb["q"])) > Q_SINGLE:
        run.note(f"code {CODE_NOMINAL}: the pair lies {pa['q'] * 1e15:+.3f} and {pb['q'] * 1e15:+.3f} fC a cycle "
                 "from zero charge; a third run at the zero-charge offset")
        pair.append(steady(run, f"c{CODE_NOMINAL}_c", CODE_NOMINAL, lk["v_lock"], lk["c_stack"], tau0_4 - path))
    try:
        c0_4, dk = spm.zero_charge([r["q"] for r in pair], [r["coef"] for r in pair])
    except MeasureError as err:
        raise BenchError(f"code {CODE_NOMINAL}: {err}") from err
    base = dict(tau0=tau0_4, slope=slope, path=path, w_up=float(np.mean([r["w_up"] for r in pair])))
    codes = {CODE_NOMINAL: dict(c0=c0_4, tau0=tau0_4, runs=pair, q_res=0.0)}
    codes[CODE_NOMINAL]["figure"], codes[CODE_NOMINAL]["sp"] = code_figure(c0_4, kvco)

    # step 5: the trim search
    def single(code):
        def job(_res):
            tau = predict_tau(code, base, tr)
            r1 = steady(run, f"c{code}", code, lk["v_lock"], lk["c_stack"], tau - base["path"])
            if abs(r1["q"]) <= Q_SINGLE:
                c0 = {k: r1["coef"][k] - r1["q"] * dk[k] for k in ORDERS}
                return dict(c0=c0, tau0=r1["tau"] - r1["q"] / slope, runs=[r1], q_res=r1["q"])
            run.note(f"c{code}: residual {r1['q'] * 1e15:+.3f} fC a cycle; run again at the corrected offset")
            r2 = steady(run, f"c{code}_2", code, lk["v_lock"], lk["c_stack"],
                        r1["tau"] - r1["q"] / slope - base["path"])
            try:
                c0, _ = spm.zero_charge([r1["q"], r2["q"]], [r1["coef"], r2["coef"]])
            except MeasureError as err:
                raise BenchError(f"code {code}: {err}") from err
            return dict(c0=c0, tau0=r2["tau"] - r2["q"] / slope, runs=[r1, r2], q_res=0.0)
        return job

    for _ in range(len(CODES)):
        best = min(codes, key=lambda c: codes[c]["figure"])
        todo = [c for c in (best - 1, best + 1) if c in CODES and c not in codes]
        if not todo:
            break
        got = pll.run_jobs([(f"c{c}", single(c), []) for c in todo])
        for c in todo:
            d = got[f"c{c}"]
            d["figure"], d["sp"] = code_figure(d["c0"], kvco)
            codes[c] = d
            run.note(f"trim code {c}: {d['figure']:.2f} dBc (" + ", ".join(
                f"n={k}: {abs(d['c0'][k]) * 1e6:.3f} uV" for k in ORDERS) + ")")
    else:
        raise BenchError("the trim search did not end")
    for d in codes.values():
        all_runs += d["runs"]
    check_fp(all_runs)
    best = min(codes, key=lambda c: codes[c]["figure"])
    d = codes[best]
    plot_run(run, d["runs"][-1], run.dir / "spur_ripple.png")

    # figures
    sr = lambda d_: ", ".join(r["name"] + ".sp" for r in d_["runs"])  # noqa: E731
    fig("ref_spur_dbc", d["figure"], f"largest of n = 1, 2, 3 of 20 log10(Kvco A_n / (n f_ref) / 2), A_n "
        f"vctrl's ripple at trim code {best} at zero net charge ({sr(d)}) and Kvco of steps_fine_c{kv['code']}.sp "
        f"({view})")
    fig("trim_code", best, f"the trim code of least ref_spur over codes {sorted(codes)} ({cells})")
    for c in sorted(codes):
        fig(f"spur_code{c}_dbc", codes[c]["figure"], f"code {c}: {sr(codes[c])}, its residual charge's part "
            f"taken out with code {CODE_NOMINAL}'s slope ({view})")
    for k in SPUR_ORDERS:
        fig(f"ripple_a{k}_uv", abs(d["c0"][k]) * 1e6, f"vctrl's ripple at {k} x f_ref, peak, drift removed, at "
            f"zero net charge, code {best}: {sr(d)} ({cells})")
        fig(f"spur_n{k}_dbc", d["sp"][k], f"n = {k}, code {best} ({view})")
    fig("ripple_half_uv", abs(d["c0"][0.5]) * 1e6, f"vctrl's ripple at f_ref / 2 (alternate cycles), code {best}: "
        f"{sr(d)} ({cells})")
    fig("half_rate_spur_dbc", d["sp"][0.5], f"the tone at f_ref / 2, not in ref_spur_dbc, code {best} ({view})")
    fig("kvco_mhz_per_v", lk["kvco"] / 1e6, f"local slope at 5.00 GHz of the 50 mV sweep steps_fine_c{kv['code']}.sp"
        f" ({view})")
    fig("code_5g", kv["code"], f"the nearest of the codes bracketing 5.00 GHz at vpreset, "
        f"{'; '.join(kv['names'])} ({view})")
    fig("vctrl_5g_v", lk["v_lock"], f"vctrl at 5.00 GHz on code {kv['code']}, steps_fine_c{kv['code']}.sp ({view})")
    fig("c_stack_pf", lk["c_stack"] * 1e12, f"the stack's capacitance on vctrl at the lock point, the vctrl "
        f"source's step charge in steps_fine_c{kv['code']}.sp ({view})")
    fig("t_offset_ps", d["tau0"] * 1e12, f"fb - ref at zero net pump charge a cycle, code {best}: {sr(d)} ({cells})")
    fig("t_rst_ps", np.mean([r["t_rst"] for r in d["runs"]]) * 1e12, f"up and dn both high, code {best}: "
        f"{sr(d)} ({cells})")
    fig("icp_dn_ua", tr["i_dn"] * 1e6, f"trim_lock.sp, at vctrl_5g_v ({cells})")
    for c in CODES:
        fig(f"imbalance_code{c}_pct", 100 * (tr["i_up"][c] - tr["i_dn"]) / tr["i_dn"],
            f"(up - down) / down, static, trim_lock.sp at vctrl_5g_v ({cells})")
    fig("spur_steps", sum(r["steps"] for r in all_runs if "steps" in r), "accepted steps of this run's steady "
        "runs (steady_*.sp)")


def main() -> int:
    t_start = time.time()
    run = Run()

    def fig(name: str, value: float, source: str) -> None:
        if not math.isfinite(float(value)):
            raise BenchError(f"{name} is not finite")
        sys.stdout.write(f"{name} = {value:.6g}\n  made by: {source}\n")
        sys.stdout.flush()

    try:
        bench(run, fig)
    finally:
        wall_min = (time.time() - t_start) / 60
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_min = (ru.ru_utime + ru.ru_stime) / 60
        run.note(f"bench spur: {wall_min:.1f} min wall, {run.sim_s / 60:.1f} min of ngspice processes, "
                 f"{cpu_min:.1f} min of their CPU")
        print(f"bench_wall_min = {wall_min:.3g}")
        print(f"  made by: this bench's wall time at corner {run.corner}, from its start to its figures")
        print(f"bench_cpu_min = {cpu_min:.3g}")
        print("  made by: the CPU time of this bench's ngspice processes, summed (the machine's load aside)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, RuntimeError) as err:
        print(f"bench failed: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
