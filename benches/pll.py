#!/usr/bin/env python3
"""ebepll's model and loop benches: one script (design review R10).

    python3 benches/pll.py model    block benches at the corner, then the model
    python3 benches/pll.py loop     the same, then the whole transistor deck and the comparison

Run by the sign-off tool as a command bench: it reads $SIGNOFF_HEADER (the corner's models,
temperature and parameters) and $SIGNOFF_NETLIST (every cell), works in $SIGNOFF_DIR, and prints
its figures as "name = number" lines, each followed by a line naming the run that made it. Every
simulation it starts must end with its outputs present and parsed; anything else exits non-zero.

Order (architecture: "the transistor loop"):
 1. tuning: the stack's frequency f(code, vctrl) on the code nearest 5.00 GHz at vpreset, in
    50 mV steps around the lock point (benches/loop/tune.sp), with the stack's capacitance on vctrl;
    the local slope at the lock point is Kvco (R3);
 2. pump: up and down currents, leakage and output capacitance at the lock point
    (benches/loop/pump.sp); detector reset time (benches/loop/pfd_reset.sp); the edge offset at
    which detector and pump deliver no charge, the loop's static phase error
    (benches/loop/pfd_offset.sp); filter R1, C1, C2 from its admittance (benches/loop/lpf_ac.sp);
 3. model: bandwidth and phase margin at the lock point, settling to 20 ppm from a 200 ps step
    (the model bench stops here);
 4. loop, hold pass: the transistor deck with pfd_en low past 0.2 us. The release is set 1 ns after
    the first feedback edge from 0.2 us - 1 ns on, and the reference's delay so that the release is a
    phase step of 100 ps (feedback late). The model, started from the measured state at the release,
    gives the settling time t_s; the full form's tstop is release + 3 t_s + ten reference cycles;
 5. loop, main pass: the transistor deck to tstop if its time (from the hold pass's time a
    simulated ns) stays within 30 minutes; otherwise the two-run form: the transistor deck to the
    release + 1 us + ten reference cycles (what model_match compares; its last ten cycles give the
    count, the correction's sign and the frequency error on transistors), and the settling run with the
    behavioural oscillator and dividers fitted to this run (benches/loop/settle.sp) to the full tstop;
 6. figures, whatever the loop did: freq_err_ppm and power_mw over the last ten reference cycles of
    the transistor deck, model_error_pct over the first microsecond after the release, and each
    figure's run.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, clock, compare, power, read_wrdata, tuning, waveform  # noqa: E402
from measure.filter import rc_from_admittance  # noqa: E402
from model import LoopParams, LoopState, ModelError, bandwidth_margin, phase_error_track  # noqa: E402
from model import settling_time, simulate  # noqa: E402

DECKS = ROOT / "benches" / "loop"
N_DIV = 32
F_REF = 156.25e6             # the reference that gives 5.00 GHz
F_TARGET = N_DIV * F_REF
V_PRESET = 0.85              # the control voltage at which the search compares codes
V_WINDOW = (0.35, 1.35)      # the pump's compliance window
STEP_V = 0.05                # tuning sweep step (R3: <= 50 mV)
T_HOLD = 200e-9              # pfd_en held low at least this long
STEP_TARGET = 100e-12        # the phase step at the release (feedback late)
MATCH_WINDOW = 1e-6          # model_match compares the first microsecond after the release
MAX_MINUTES = 30.0           # above this the two-run form would be chosen
TUNE_TSTOP, TUNE_WINDOW = 40e-9, 12e-9   # first tuning run's end, and the window measured before it
TUNE_GROWTH = 0.02           # a swing that moves by more than this over the window is not settled
OFFSET_TRIES = 3             # runs of the static-offset deck at most
OFFSET_CYCLES = 16           # reference cycles in each (10 ps apart)
TUNE_TRIES = 3               # runs of 40, 80, 160 ns at most


class BenchError(RuntimeError):
    """A simulation that did not run, or an output that is missing or garbled."""


class Run:
    """One corner's run: the sign-off tool's environment and the run folder."""

    def __init__(self) -> None:
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not env.get(k)]
        if missing:
            raise BenchError("not run by the sign-off tool: missing " + ", ".join(missing))
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise BenchError(f"missing {p}")
        self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.corner = env.get("SIGNOFF_CORNER", "?")
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            "set ngbehavior=hsa\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        self.log = open(self.dir / "pll.log", "a")

    def note(self, text: str) -> None:
        self.log.write(text + "\n")
        self.log.flush()

    def deck(self, template: str, name: str, **subs) -> Path:
        text = (DECKS / template).read_text()
        subs = {"HEADER": str(self.header), "NETLIST": str(self.netlist), "VDD": repr(self.vdd), **subs}
        for key, val in subs.items():
            text = text.replace(f"@{key}@", str(val))
        left = re.findall(r"@[A-Z0-9]+@", "\n".join(l for l in text.splitlines() if not l.startswith("*")))
        if left:
            raise BenchError(f"{template}: unfilled {sorted(set(left))}")
        path = self.dir / name
        path.write_text(text)
        return path

    def ngspice(self, deck: Path, minutes: float = 20) -> str:
        """Run a deck in the run folder; its log must be free of errors."""
        t0 = time.time()
        try:
            res = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True,
                                 text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired as err:
            raise BenchError(f"{deck.name}: ngspice timed out after {minutes} min") from err
        out = res.stdout + res.stderr
        (self.dir / (deck.stem + ".log")).write_text(out)
        self.note(f"{deck.name}: {time.time() - t0:.1f} s")
        # A model's behavioural source leaving its function's range on one Newton iterate of an
        # operating-point search (the kit's varactor: "out of range for cosh") is retried by ngspice
        # and is not a failure; every other error line is.
        excursion = re.compile(r"^Error: \S+ out of range for (cosh|sinh|exp|log)$")
        bad = [l for l in out.splitlines()
               if re.search(r"\berror\b|no such vector|not available|out of interval|doAnalyses|"
                            r"simulation\(s\) aborted|timestep too small", l, re.I)
               and not excursion.match(l.strip())]
        for l in out.splitlines():
            if excursion.match(l.strip()):
                self.note(f"{deck.name}: {l.strip()} (a Newton iterate; retried by ngspice)")
        if res.returncode != 0 or bad:
            raise BenchError(f"{deck.name}: ngspice failed (exit {res.returncode}): "
                             + "; ".join(bad[:3]))
        return out


def echoed(out: str, name: str) -> float:
    """A value the deck echoed as 'name = number'."""
    m = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", out, re.M)
    if len(m) != 1:
        raise BenchError(f"the deck printed {name} {len(m)} times")
    try:
        val = float(m[0])
    except ValueError as err:
        raise BenchError(f"{name} = {m[0]!r} is not a number") from err
    if not math.isfinite(val):
        raise BenchError(f"{name} is not finite")
    return val


def bits(code: int) -> dict:
    return {f"B{i}": (code >> i) & 1 for i in range(4)}


# ---------------------------------------------------------------- block benches at the corner

def stack_bench(run: Run, code: int, v: float) -> Path:
    """The stack's bench circuit (benches/loop/stack_bench.inc) filled in for a code and a vctrl."""
    return run.deck("stack_bench.inc", f"stack_bench_c{code}_v{v:.3f}.inc", VCTRL=f"{v:.4f}", **bits(code))


def tune(run: Run, code: int, vlist: list[float], tag: str) -> np.ndarray:
    """Oscillator frequency (Hz) of `code` at each control voltage of vlist; the ILFD must divide by 2.

    Each point is a fresh ngspice process: a second operating point in one session starts from the
    previous analysis's state and can land on another solution (docs/notes/loop-tune-fresh-op.md).
    The last 12 ns are measured once the tank's swing has settled: a point whose swing still grows or
    decays by more than TUNE_GROWTH over that window is run again twice as long, at most TUNE_TRIES
    times, and then fails (at the slow corner the oscillator takes ~50 ns from its kick:
    docs/notes/loop-tune-slow-start.md; a tank that does not oscillate only rings down).
    """
    freqs = []
    for v in vlist:
        tstop = TUNE_TSTOP
        for attempt in range(TUNE_TRIES):
            name = f"tune_{tag}_c{code}_v{v:.3f}" + (f"_{attempt + 1}" if attempt else "")
            deck = run.deck("tune.sp", name + ".sp", BENCH=str(stack_bench(run, code, v)),
                            TSTOP=f"{tstop:.3e}", TSTART=f"{tstop - TUNE_WINDOW:.3e}", OUT=name + ".txt")
            run.ngspice(deck, minutes=10)
            w = read_wrdata(run.dir / f"{name}.txt", ["v(tank_p)", "v(tank_n)", "v(div_ip)", "v(div_in)"])
            t = w["time"]
            vd = w["v(tank_p)"] - w["v(tank_n)"]
            quarter = t.size // 4
            a_first, a_last = np.ptp(vd[:quarter]) / 2, np.ptp(vd[-quarter:]) / 2
            unsettled = abs(a_last - a_first) > TUNE_GROWTH * a_first
            f = clock.frequency(t, vd, 0.0, t[0], t[-1])
            fd = clock.frequency(t, w["v(div_ip)"] - w["v(div_in)"], 0.0, t[0], t[-1])
            ratio = f / fd
            run.note(f"tune code {code} vctrl {v:.3f} to {tstop * 1e9:.0f} ns: {f / 1e9:.5f} GHz, ratio "
                     f"{ratio:.4f}, {a_last:.3f} V peak ({a_first:.3f} V a window's quarter earlier)")
            if not unsettled:
                break
            tstop *= 2
        else:
            raise BenchError(f"code {code}, vctrl {v:.3f} V: the tank's swing still moves at "
                             f"{tstop / 2 * 1e9:.0f} ns ({a_first:.3f} to {a_last:.3f} V peak)")
        if abs(ratio - 2.0) > 0.01:
            raise BenchError(f"code {code}, vctrl {v:.3f} V: the ILFD divides by {ratio:.3f}, not 2")
        freqs.append(f)
    return np.array(freqs)


def stack_load(run: Run, code: int, v: float) -> float:
    """The stack's capacitance on vctrl (F) at the operating point of a code and vctrl."""
    deck = run.deck("stack_cv.sp", f"stack_cv_c{code}.sp", BENCH=str(stack_bench(run, code, v)))
    return echoed(run.ngspice(deck, minutes=5), "stack_c_vctrl_f")


def find_lock_point(run: Run) -> dict:
    """The code whose frequency at vpreset is nearest 5.00 GHz, and its fine sweep around the lock."""
    # frequency falls as the code rises (a set bit adds bank capacitance): walk from code 8 toward
    # 5.00 GHz until the frequency at vpreset crosses it
    seen: dict[int, float] = {}

    def f_at(c: int) -> float:
        if c not in seen:
            seen[c] = float(tune(run, c, [V_PRESET], "pre")[0])
        return seen[c]

    code = 8
    f = f_at(code)
    step = 1 if f > F_TARGET else -1
    while 0 <= code + step <= 15:
        f2 = f_at(code + step)
        code += step
        if (f2 - F_TARGET) * (f - F_TARGET) <= 0:
            break
        f = f2
    best = min(seen, key=lambda c: abs(seen[c] - F_TARGET))
    if abs(seen[best] - F_TARGET) > 0.1 * F_TARGET:
        raise BenchError(f"no code reaches 5.00 GHz near vpreset: nearest {seen[best] / 1e9:.3f} GHz")
    # fine sweep in 50 mV steps: three points either side of the lock point estimated from the
    # frequency at vpreset and a nominal 200 MHz/V, extended one point at a time until 5.00 GHz lies
    # inside with two points beyond it on each side (or the window ends)
    v_est = V_PRESET + (F_TARGET - seen[best]) / 200e6
    v_est = min(max(v_est, V_WINDOW[0]), V_WINDOW[1])
    k0 = round((v_est - V_WINDOW[0]) / STEP_V)
    grid = [round(V_WINDOW[0] + k * STEP_V, 4) for k in range(int(round((V_WINDOW[1] - V_WINDOW[0]) / STEP_V)) + 1)]
    pts = {grid[k]: None for k in range(max(0, k0 - 3), min(len(grid), k0 + 4))}
    if V_PRESET in pts:
        pts[V_PRESET] = seen[best]          # the same deck and point as the code's first run
    todo = [vv for vv in pts if pts[vv] is None]
    for vv, ff in zip(todo, tune(run, best, todo, "fine")):
        pts[vv] = float(ff)
    for _ in range(len(grid)):
        vs = sorted(pts)
        below = [vv for vv in vs if pts[vv] < F_TARGET]
        above = [vv for vv in vs if pts[vv] > F_TARGET]
        if len(below) >= 2 and len(above) >= 2:
            break
        nv = None
        if len(above) < 2 and vs[-1] < grid[-1]:
            nv = grid[grid.index(vs[-1]) + 1]
        elif len(below) < 2 and vs[0] > grid[0]:
            nv = grid[grid.index(vs[0]) - 1]
        if nv is None:
            break
        pts[nv] = float(tune(run, best, [nv], "fine")[0])
    v = sorted(pts)
    fr = [pts[vv] for vv in v]
    order = np.argsort(v)
    v_tab, f_tab = np.array(v)[order], np.array(fr)[order]
    try:
        v_lock = tuning.interp_v_for_f(v_tab, f_tab, F_TARGET)
        kvco = tuning.local_slope(v_tab, f_tab, v_lock)
    except MeasureError as err:
        raise BenchError(f"code {best}: no lock point in the sweep ({err})") from err
    return dict(code=best, f_pre=seen, v_tab=v_tab, f_tab=f_tab, v_lock=v_lock, kvco=kvco,
                c_stack=stack_load(run, best, round(v_lock, 4)))


def pump(run: Run, v_lock: float) -> dict:
    """Pump currents at the lock point: up, down, leakage into vctrl with both off (A), and the
    pump's capacitance on vctrl (F)."""
    out = run.ngspice(run.deck("pump.sp", "pump.sp", VCTRL=f"{v_lock:.4f}"), minutes=10)
    off = echoed(out, "pump_i_off_a")
    up = echoed(out, "pump_i_upon_a") - off
    dn = off - echoed(out, "pump_i_dnon_a")
    if not (10e-6 < up < 1e-3 and 10e-6 < dn < 1e-3):
        raise BenchError(f"pump currents out of any sense: up {up:.3e} A, down {dn:.3e} A")
    return dict(up=up, dn=dn, leak=off, c_out=echoed(out, "pump_c_out_f"))


def reset_time(run: Run) -> float:
    out_file = run.dir / "pfd_reset.txt"
    run.ngspice(run.deck("pfd_reset.sp", "pfd_reset.sp", FREF=repr(F_REF), OUT=out_file.name), minutes=10)
    w = read_wrdata(out_file, ["v(up)", "v(dn)"])
    t, up, dn = w["time"], w["v(up)"], w["v(dn)"]
    both = np.minimum(up, dn)
    half = run.vdd / 2
    r = clock.crossings(t, both, half, "rise")
    f = clock.crossings(t, both, half, "fall")
    r = r[r > 1e-9 + 1 / F_REF]          # skip the first cycle
    widths = [f[f > x][0] - x for x in r if np.any(f > x)]
    if len(widths) < 2:
        raise BenchError("the detector's reset pulse was not seen")
    return float(np.mean(widths))


def static_offset(run: Run, v_lock: float, icp: float) -> tuple[float, float]:
    """The feedback-minus-reference edge offset (s) at which the detector and pump deliver no charge
    in a cycle, with vctrl held at the lock point: the loop's phase error in lock. Also the slope of
    the charge against the offset (A), which must read as the measured icp within a factor of 2.
    benches/loop/pfd_offset.sp moves
    the feedback 10 ps a cycle; the feedback comes from a tspc_div2, whose starting state and delay
    are not known before the run, so the start is corrected and the deck run again (at most
    OFFSET_TRIES runs) until the offsets span -30..+30 ps."""
    half = run.vdd / 2
    tref = 1 / F_REF
    start = -190e-12           # the divider and buffers put fb ~100 ps after its clock source (tt)
    for attempt in range(OFFSET_TRIES):
        name = f"pfd_offset_{attempt + 1}"
        run.ngspice(run.deck("pfd_offset.sp", name + ".sp", FREF=repr(F_REF), VCTRL=f"{v_lock:.4f}",
                             FBSTART=f"{start:.4e}", NCYC=str(OFFSET_CYCLES), OUT=name + ".txt"), minutes=10)
        w = read_wrdata(run.dir / f"{name}.txt", ["v(ref)", "v(fb)", "i(vctl)"])
        t, i = w["time"], w["i(vctl)"]
        r = clock.crossings(t, w["v(ref)"], half, "rise")
        f = clock.crossings(t, w["v(fb)"], half, "rise")
        taus, qs = [], []
        for tr_ in r:
            near = f[np.abs(f - tr_) < tref / 4]
            lo, hi = tr_ - tref / 2, tr_ + tref / 2
            if near.size != 1 or lo < t[0] or hi > t[-1]:
                continue
            taus.append(float(near[0] - tr_))
            qs.append(waveform.integral(t, i, lo, hi))
        taus, qs = np.array(taus), np.array(qs)
        if taus.size < 4:
            # the divider started on the other clock edge: its edges lie half a cycle away
            run.note(f"{name}: feedback edges half a cycle from the reference's; start moved by tref / 2")
            start += tref / 2
            continue
        if taus.min() <= -30e-12 and taus.max() >= 30e-12:
            break
        run.note(f"{name}: offsets {taus.min() * 1e12:+.1f} to {taus.max() * 1e12:+.1f} ps; start corrected")
        start -= taus.min() + 60e-12
    else:
        raise BenchError(f"pfd_offset.sp: no run in {OFFSET_TRIES} spanned -30..+30 ps")
    for a, b in zip(taus, qs):
        run.note(f"{name}: fb - ref {a * 1e12:+.1f} ps: {b * 1e15:+.3f} fC")
    # a line through the cycles within +-30 ps (the pump is linear there); its zero is the offset
    sel = np.abs(taus) <= 30e-12
    slope, q0 = np.polyfit(taus[sel], qs[sel], 1)
    if not 0.5 * icp < slope < 2 * icp:
        raise BenchError(f"{name}: charge slope {slope:.3e} A is not the pump's current ({icp:.3e} A)")
    return float(-q0 / slope), float(slope)


def filter_elements(run: Run) -> tuple[float, float, float]:
    out = run.ngspice(run.deck("lpf_ac.sp", "lpf_ac.sp"), minutes=5)
    names = ["1e3", "1e6", "4e6", "20e6"]          # as lpf_ac.sp's foreach writes them
    y = [complex(echoed(out, f"lpf_y_re_{n}"), echoed(out, f"lpf_y_im_{n}")) for n in names]
    return rc_from_admittance([float(n) for n in names], y)


# ---------------------------------------------------------------- the transistor loop

def loop_deck(run: Run, lp: dict, name: str, ref_delay: float, t_rel: float, tstop: float) -> Path:
    return run.deck("loop.sp", name + ".sp", VCTRL0=f"{lp['v_lock']:.5f}", FREF=repr(F_REF),
                    REFDELAY=f"{ref_delay:.6e}", TREL=f"{t_rel:.6e}", TSTOP=f"{tstop:.6e}",
                    OUT=name + ".txt", **bits(lp["code"]))


LOOP_VECTORS = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xtop.xlpf.nz)", "v(lk)", "i(vdda)", "i(vddd)"]


def run_deck_timed(run: Run, deck: Path, out_name: str, vectors: list[str], minutes: float) -> dict:
    t0 = time.time()
    out = run.ngspice(deck, minutes=minutes)
    wall = time.time() - t0
    w = read_wrdata(run.dir / out_name, vectors)
    w["wall_s"] = wall
    m = re.search(r"Accepted timepoints\s*=\s*(\d+)", out)
    if not m:
        raise BenchError(f"{deck.name}: no step count in its log")
    w["steps"] = int(m.group(1))
    return w


def edges(w: dict, name: str, half: float) -> np.ndarray:
    e = clock.crossings(w["time"], w[name], half, "rise")
    if e.size < 3:
        raise BenchError(f"{name}: fewer than three rising edges")
    return e


def state_at(w: dict, half: float, t_rel: float, v1_name: str = "v(xtop.xlpf.nz)") -> dict:
    """The free-running feedback before t_rel and the filter's state at it. vctrl carries the tank's
    5 GHz through the varactor wells (~25 mV peak to peak), so the filter's voltages are their means
    over the last feedback period before t_rel, not the values at one instant (a single sample left
    the model's tuning offset 2.6 MHz off: docs/notes/loop-model-start.md)."""
    fb = edges(w, "v(fb)", half)
    before = fb[(fb > t_rel - 120e-9) & (fb <= t_rel)]
    if before.size < 5:
        raise BenchError("too few feedback edges before the release (did the oscillator start?)")
    t_fb = float(np.mean(np.diff(before)))
    t = w["time"]
    return dict(t_fb=t_fb, f_free=N_DIV / t_fb, last_fb=float(before[-1]),
                vc=waveform.time_average(t, w["v(vctrl)"], t_rel - t_fb, t_rel),
                v1=waveform.time_average(t, w[v1_name], t_rel - t_fb, t_rel))


def model_from(p: LoopParams, st: dict, t_rel: float, first_ref: float, t_end: float):
    """The model started from a measured state: filter voltages, the feedback's phase, and the
    oscillator's frequency at that control voltage (the table offset to the measured frequency)."""
    phi = (t_rel - st["last_fb"]) / st["t_fb"] * N_DIV
    if not 0 <= phi < N_DIV:
        raise BenchError(f"feedback phase at the release out of range: {phi}")
    p.f_offset = 0.0
    p.f_offset = st["f_free"] - p.f_vco(st["vc"])
    s0 = LoopState(t=t_rel, vc=st["vc"], v1=st["v1"], phi=phi)
    return simulate(p, s0, first_ref, t_end)


def settle_run(run: Run, lp: dict, p: LoopParams, st: dict, t_rel: float, ref_delay: float,
               tstop: float) -> dict:
    """The two-run form's settling run: behavioural oscillator and dividers, fitted to the tuning
    sweep (a quadratic about the lock point) and to the transistor loop's free-running frequency."""
    v, f = lp["v_tab"], lp["f_tab"]
    c2, c1, c0 = np.polyfit(v - lp["v_lock"], f, 2)
    f0 = c0 + (st["f_free"] - (c0 + c1 * (st["vc"] - lp["v_lock"]) + c2 * (st["vc"] - lp["v_lock"]) ** 2))
    # the divided phase at t = 0 that puts its edges on the transistor loop's before the release
    theta0 = -2 * np.pi * ((st["last_fb"] / st["t_fb"]) % 1.0)
    deck = run.deck("settle.sp", "loop_settle.sp", F0=f"{f0:.6e}", V0=f"{lp['v_lock']:.5f}",
                    KV=f"{c1:.6e}", KV2=f"{c2:.6e}", VMIN=f"{v[0]:.4f}", VMAX=f"{v[-1]:.4f}",
                    VC=f"{st['vc']:.6f}", V1=f"{st['v1']:.6f}", X0=f"{np.cos(theta0):.9f}",
                    Y0=f"{np.sin(theta0):.9f}", FREF=repr(F_REF), REFDELAY=f"{ref_delay:.6e}",
                    TREL=f"{t_rel:.6e}", TSTOP=f"{tstop:.6e}", OUT="loop_settle.txt",
                    CSTACK=f"{lp['c_stack']:.6e}")
    return run_deck_timed(run, deck, "loop_settle.txt",
                          ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xlpf.nz)", "v(lk)"], minutes=60)


def loop_figures(run: Run, lp: dict, p: LoopParams, fig) -> None:
    half = run.vdd / 2
    sch = f"schematic, corner {run.corner}"
    tref = 1 / F_REF
    # hold pass: pfd_en low throughout, a reference cycle past the hold
    t_hold_end = T_HOLD + 8e-9
    deck = loop_deck(run, lp, "loop_hold", 0.0, 1.0, t_hold_end)
    w1 = run_deck_timed(run, deck, "loop_hold.txt", LOOP_VECTORS, minutes=60)
    fb1 = edges(w1, "v(fb)", half)
    after = fb1[fb1 >= T_HOLD - 1e-9]
    if after.size < 2:
        raise BenchError("the feedback stopped during the hold")
    t_rel = float(after[0]) + 1e-9
    st = state_at(w1, half, t_rel)
    fb_next = st["last_fb"] + st["t_fb"]                 # the first feedback edge after the release
    first_ref = fb_next - STEP_TARGET
    # the reference buffer's delay: the hold pass's reference edges lie at k T + d_buf
    r1 = edges(w1, "v(ref_in)", half)
    d_buf = float(np.median(r1 - tref * np.round(r1 / tref)))
    ref_delay = (first_ref - d_buf) - tref * np.floor((first_ref - d_buf) / tref)
    per_s = w1["wall_s"] / t_hold_end                     # wall seconds a simulated second
    run.note(f"hold pass: {w1['wall_s']:.0f} s, {w1['steps']} steps; free-running {st['f_free'] / 1e9:.6f} GHz;"
             f" release {t_rel * 1e9:.3f} ns at vctrl {st['vc']:.5f} V; reference buffer {d_buf * 1e12:.1f} ps")
    # the model from that state sets the full form's tstop
    tr = model_from(p, st, t_rel, first_ref, t_rel + 20e-6)
    t_s = settling_time(tr.ref_edges, tr.fb_edges, t_rel)
    tstop_full = t_rel + 3 * t_s + 10 * tref
    t_match_end = t_rel + MATCH_WINDOW + 10 * tref
    full_min = per_s * max(tstop_full, t_match_end) / 60
    two_run = full_min > MAX_MINUTES
    tstop = t_match_end if two_run else max(tstop_full, t_match_end)
    run.note(f"model settling {t_s * 1e6:.3f} us; full tstop {tstop_full * 1e6:.3f} us ({full_min:.0f} min); "
             f"{'two-run form' if two_run else 'full form'}; transistor tstop {tstop * 1e6:.3f} us")
    fig("tstop_full_us", tstop_full * 1e6, "set before the run: release + 3 x the model's settling to 20 ppm"
        " + ten reference cycles")
    fig("two_run_form", 1.0 if two_run else 0.0, f"chosen before the run: the full form would take"
        f" {full_min:.0f} min by the hold pass's {per_s * 1e-9 / 60:.2f} min a simulated ns (limit {MAX_MINUTES:.0f})")
    # main transistor pass
    deck = loop_deck(run, lp, "loop_main", ref_delay, t_rel, tstop)
    w = run_deck_timed(run, deck, "loop_main.txt", LOOP_VECTORS, minutes=max(45.0, 2.0 * per_s * tstop / 60))
    run.note(f"main pass: {w['wall_s']:.0f} s, {w['steps']} steps")
    tran = f"transistor loop loop_main.sp ({sch})"
    t = w["time"]
    ref = edges(w, "v(ref_in)", half)
    fb = edges(w, "v(fb)", half)
    # every figure at tstop, whatever the loop did
    try:
        ppm = clock.freq_err_ppm(ref, fb, N_DIV, cycles=10)
    except MeasureError as err:
        run.note(f"freq_err_ppm: {err}")        # a stopped feedback: print a failing figure
        ppm = 1e6
    fig("freq_err_ppm", ppm, f"{tran}, last ten reference cycles")
    t_to = ref[ref <= t[-1]][-1]
    t_from = t_to - 10 * tref
    fig("fb_edges_last10", float(np.count_nonzero((fb > t_from) & (fb <= t_to))),
        f"{tran}, feedback edges in the last ten reference cycles (10 is the right count)")
    i_tot = -(w["i(vdda)"] + w["i(vddd)"])
    fig("power_mw", power.average_power_mw(t, i_tot, run.vdd, t_from, t_to),
        f"{tran}, vdda + vddd over the last ten reference cycles")
    # the release: the state measured again on this pass, the model from it, and the comparison
    st2 = state_at(w, half, t_rel)
    r_after = ref[ref > t_rel]
    tr = model_from(p, st2, t_rel, float(r_after[0]), t_rel + MATCH_WINDOW + 5 * tref)
    rt, et = phase_error_track(ref, fb)
    rm, em = phase_error_track(tr.ref_edges, tr.fb_edges)
    keep = rt > t_rel
    rt, et = rt[keep], et[keep]
    step = float(et[0])
    fig("release_step_ps", step * 1e12, f"{tran}, first reference edge after the release")
    fig("f_free_ghz", st2["f_free"] / 1e9, f"{tran}, feedback before the release x 32")
    # the correction's sign: feedback late (step > 0) must push vctrl up over the next cycles
    dv = float(np.interp(t_rel + 5 * tref, t, w["v(vctrl)"]) - st2["vc"])
    fig("correction_sign_ok", 1.0 if np.sign(dv) == np.sign(step) else 0.0,
        f"{tran}, vctrl's move over five cycles after the release against the step's sign")
    err = compare.model_error_pct(rt, et, rm, em, step, float(rm[0]), float(rm[0]) + MATCH_WINDOW)
    fig("model_error_pct", err, f"model from loop_main.sp's state at the release against {tran}")
    lk = w["v(lk)"][(t >= t_from) & (t <= t_to)]
    fig("lk_high_pct", 100.0 * float(np.mean(lk > half)), f"{tran}, lk over the last ten reference cycles")
    np.savez(run.dir / "tracks.npz", rt=rt, et=et, rm=rm, em=em, t=t[::50], vc=w["v(vctrl)"][::50],
             tm=np.asarray(tr.t), vm=np.asarray(tr.vc), step=step, t_rel=t_rel)
    if two_run:
        ws = settle_run(run, lp, p, st2, t_rel, ref_delay, tstop_full)
        run.note(f"settling run: {ws['wall_s']:.0f} s, {ws['steps']} steps")
        rs = edges(ws, "v(ref_in)", half)
        fs = edges(ws, "v(fb)", half)
        try:
            ppm_s = clock.freq_err_ppm(rs, fs, N_DIV, cycles=10)
        except MeasureError as err:
            run.note(f"settling run freq_err_ppm: {err}")
            ppm_s = 1e6
        fig("settle_freq_err_ppm", ppm_s, "settling run loop_settle.sp (behavioural oscillator and dividers"
            f" fitted to this run, transistor pfd, lockdet, cpump, lpf, bias; {sch}), last ten reference cycles")


def main(mode: str) -> int:
    run = Run()
    figures: list[tuple[str, float, str]] = []

    def fig(name: str, value: float, source: str) -> None:
        figures.append((name, value, source))

    sch = f"schematic, corner {run.corner}"
    lp = find_lock_point(run)
    fig("code_5g", lp["code"], f"tuning sweep tune_fine_c{lp['code']}.sp ({sch})")
    fig("vctrl_5g_v", lp["v_lock"], f"tuning sweep tune_fine_c{lp['code']}.sp ({sch})")
    fig("kvco_mhz_per_v", lp["kvco"] / 1e6, f"local slope of the 50 mV sweep, tune_fine_c{lp['code']}.sp ({sch})")
    pm_ = pump(run, lp["v_lock"])
    icp_up, icp_dn = pm_["up"], pm_["dn"]
    fig("icp_up_ua", icp_up * 1e6, f"pump.sp ({sch})")
    fig("icp_dn_ua", icp_dn * 1e6, f"pump.sp ({sch})")
    fig("i_leak_na", pm_["leak"] * 1e9, f"pump.sp, current into vctrl with up and down off ({sch})")
    t_rst = reset_time(run)
    fig("t_rst_ps", t_rst * 1e12, f"pfd_reset.sp ({sch})")
    r1, c1, c2 = filter_elements(run)
    fig("r1_kohm", r1 / 1e3, f"lpf_ac.sp ({sch})")
    fig("c1_pf", c1 * 1e12, f"lpf_ac.sp ({sch})")
    fig("c2_pf", c2 * 1e12, f"lpf_ac.sp ({sch})")
    fig("icp_r1_v", 0.5 * (icp_up + icp_dn) * r1, f"pump.sp and lpf_ac.sp ({sch})")
    t_os, q_slope = static_offset(run, lp["v_lock"], 0.5 * (icp_up + icp_dn))
    fig("t_offset_ps", t_os * 1e12, f"pfd_offset.sp, fb - ref at zero pump charge a cycle ({sch})")
    fig("q_slope_ua", q_slope * 1e6, f"pfd_offset.sp, pump charge a cycle against the edge offset ({sch})")
    # the control node also carries the stack's wells and wiring and the pump's output
    c_node = c2 + lp["c_stack"] + pm_["c_out"]
    fig("c_vctrl_pf", c_node * 1e12, f"lpf_ac.sp C2 + the stack's load (stack_cv.sp) + the pump's output (pump.sp) ({sch})")

    p = LoopParams(f_ref=F_REF, n_div=N_DIV, icp_up=icp_up, icp_dn=icp_dn, t_rst=t_rst, r1=r1, c1=c1,
                   c2=c_node, v_table=lp["v_tab"], f_table=lp["f_tab"], i_leak=pm_["leak"], t_offset=t_os)
    fc, pm = bandwidth_margin(p, lp["v_lock"])
    fig("bw_5g_mhz", fc / 1e6, "model (continuous-time G(s) at the 5.00 GHz lock point of this run)")
    fig("pm_5g_deg", pm, "model (continuous-time G(s) at the 5.00 GHz lock point of this run)")
    # settling of the model from a 200 ps step at the lock point, feedback late
    first = 1e-9
    s0 = LoopState(t=0.0, vc=lp["v_lock"], v1=lp["v_lock"], phi=N_DIV - (first + 200e-12) * F_TARGET)
    tr = simulate(p, s0, first, 20e-6)
    fig("settle_200ps_us", settling_time(tr.ref_edges, tr.fb_edges, 0.0) * 1e6,
        "model (sampled loop, 200 ps step at the 5.00 GHz lock point, to 20 ppm)")

    if mode == "loop":
        loop_figures(run, lp, p, fig)

    for name, value, source in figures:
        print(f"{name} = {value:.6g}")
        print(f"  made by: {source}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        sys.exit(__doc__)
    try:
        sys.exit(main(sys.argv[1]))
    except (BenchError, MeasureError, ModelError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
