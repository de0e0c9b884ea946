"""Block noise of ebepll for its jitter budget (model/jitter.py), measured by the model bench
(benches/pll.py, model_bench) at its corner, at the 5.00 GHz lock point, as jobs on its two workers,
one ngspice process a job at a time, every deck an operating point and .noise (no KLU) or a short
transient of one block:

  pump        benches/loop/noise_pump.sp: the pump's output noise current into vctrl held at the
              lock point, up and dn both on (the reset overlap's state), 1 kHz-20 GHz; its duty is
              the measured reset overlap t_rst plus the static offset |t_offset|, over the
              reference period
  dividers    benches/loop/noise_edges.sp: each stage after the ILFD (cml_div2 hi and lo, cml2cmos's
              x, y and out, tspc_div2 1 and 2) with its output at its crossing in the operating point
              and its input held, a .noise at its output; each noise voltage (the density's integral,
              1 kHz-100 GHz) over that edge's slew is its per-edge timing noise, white. The slews: the
              chain run's own waveforms (corner.chain_delay's chain_c<code>.txt, the model bench's
              job `chain`), and for cml2cmos's inner nodes benches/loop/noise_c2c.sp, the cell driven
              by that run's lo-divider output; each where the next stage switches, on the edge that
              makes the feedback's rising edge
  detector    benches/loop/noise_pfd.sp: the PFD's four output edges that set the pump's charge (up
              and upb rising, dn and dnb falling), each output at its crossing with its inverter's
              input held; the slews from the static-offset run's waveforms (corner.static_offset's
              pfd_offset_<k>.txt, the job `offset`); counted with the dividers' edges, as the
              comparison's timing noise
  buffer      benches/loop/noise_outbuf.sp: outbuf driven by a stand-in of the tank at the lock
              point's measured swing; its output's slew from the transient, its noise at the
              crossing from .noise
  oscillator  benches/oscnoise.py's oscillator_noise (the phase-noise bench's: the ISF and each
              device's .noise), at the lock point's code and vctrl

What they leave out (docs/notes/jitter-budget.md): the ILFD's own edges (an injection-locked ring, its
phase held to the tank's within its locking range, not a white per-edge noise); the tspc_div2's
and the PFD's dynamic inner nodes (no static operating point at their crossing).

`figures` puts them through the budget at the lock point (model/jitter.py, the sampled loop of the
same run's blocks) and prints jitter_rms_ps and each source's share jitter_<source>_ps, each with
the runs that made its densities; any failed or garbled simulation stops the bench once the model
bench's other figures are printed. Every one is a model estimate from block .noise: the transients
here are noiseless and no jitter is read from them.
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _p in (str(ROOT), str(ROOT / "benches")):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import corner  # noqa: E402
from corner import BenchError, Run, echoed  # noqa: E402
from measure import MeasureError, clock, read_wrdata  # noqa: E402
from model.jitter import (SOURCES, Budget, BudgetInputs, Density, JitterError, budget,  # noqa: E402
                          edge_sigma)

SLEW_SPREAD = 1.25           # the largest over the least slope of the edges read must stay below this
SLEW_HALF = 2                # samples either side of a crossing in its slope's least-squares line
STAGES = ("cml_hi", "cml_lo", "c2c_x", "c2c_y", "c2c_out", "tspc_1", "tspc_2")
PFD_EDGES = ("pfd_up", "pfd_upb", "pfd_dn", "pfd_dnb")
# the outbuf's transient: 30 ns at 2 ps, its last 10 ns read (its tail mirror's gate settles with ~10 ns)
BUF_TSTOP, BUF_TSTART = 30e-9, 20e-9
# cml2cmos's replay starts from an operating point at the replay's first input values: its gates'
# coupling (75 fF into ~61 kOhm, 4.6 ns) settles from there before its edges are read
C2C_SKIP = 8e-9


# ---------------------------------------------------------------- reading

def read_spectrum(path) -> tuple[np.ndarray, np.ndarray]:
    """An ngspice .noise spectrum written by wrdata (set wr_vecnames, wr_singlescale): a header
    `frequency onoise_spectrum`, one row a frequency. Returns (f, density squared): V^2/Hz (or A^2/Hz
    through a 1 V/A source). BenchError on a missing file, a wrong header, fewer than 10 rows, a
    value that does not parse, a frequency that does not increase or a density not positive."""
    p = Path(path)
    if not p.is_file():
        raise BenchError(f"{p}: no such file")
    lines = [l.split() for l in p.read_text().splitlines() if l.strip()]
    if not lines or [h.lower() for h in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise BenchError(f"{p}: header {lines[0] if lines else None}, expected frequency onoise_spectrum")
    rows = lines[1:]
    if len(rows) < 10 or any(len(r) != 2 for r in rows):
        raise BenchError(f"{p}: {len(rows)} rows, or a row not of two columns")
    try:
        a = np.array(rows, dtype=float)
    except ValueError as err:
        raise BenchError(f"{p}: a value does not parse ({err})") from None
    f, s = a[:, 0], a[:, 1]
    if not (np.all(np.isfinite(a)) and np.all(f > 0) and np.all(np.diff(f) > 0) and np.all(s > 0)):
        raise BenchError(f"{p}: frequencies not increasing or densities not positive and finite")
    return f, s * s


def slew(t, v, level: float, edge: str, t_from: float | None = None, min_edges: int = 3) -> tuple[float, int]:
    """The magnitude of dv/dt (V/s) where v crosses `level` on `edge` ('rise' or 'fall') after
    t_from: each crossing's slope is the least-squares line through the SLEW_HALF samples either
    side of it; the median over the crossings, which must be min_edges at least and agree within
    SLEW_SPREAD (a waveform that is not one steady edge train is refused). Returns (slew, count)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    try:
        e = clock.crossings(t, v, level, edge)
    except MeasureError as err:
        raise BenchError(f"slew: {err}") from None
    if t_from is not None:
        e = e[e >= t_from]
    out = []
    for x in e:
        k = int(np.searchsorted(t, x))
        lo, hi = k - SLEW_HALF, k + SLEW_HALF
        if lo < 0 or hi > t.size:
            continue
        a = np.polyfit(t[lo:hi] - x, v[lo:hi], 1)[0]
        out.append(abs(float(a)))
    if len(out) < max(2, min_edges):
        raise BenchError(f"slew: {len(out)} {edge} crossings of {level:.4g} V to read")
    out = np.array(out)
    if out.min() <= 0 or out.max() / out.min() > SLEW_SPREAD:
        raise BenchError(f"slew: the {edge} edges' slopes spread {out.min():.3g}..{out.max():.3g} V/s")
    return float(np.median(out)), len(out)


def chain_file(run: Run, code: int) -> Path:
    """The waveforms of corner.chain_delay's run at `code` (its last attempt: the one it measured)."""
    got = []
    for p in run.dir.glob(f"chain_c{code}*.txt"):
        m = re.fullmatch(rf"chain_c{code}(?:_(\d+))?\.txt", p.name)
        if m:
            got.append((int(m.group(1) or 1), p))
    if not got:
        raise BenchError(f"no chain run of code {code} in {run.dir}")
    return max(got)[1]


# ---------------------------------------------------------------- the block decks

def pump_noise(run: Run, v_lock: float) -> dict:
    """The pump's on-state output noise current density (A^2/Hz) at v_lock: noise_pump.sp."""
    deck = run.deck("noise_pump.sp", "noise_pump.sp", VCTRL=f"{v_lock:.4f}", OUT="noise_pump.txt")
    out = run.ngspice(deck, minutes=10)
    f, s = read_spectrum(run.dir / "noise_pump.txt")
    i_net = echoed(out, "noise_pump_i_net_a")
    if abs(i_net) > 20e-6:
        raise BenchError(f"noise_pump.sp: {i_net:.3e} A net into vctrl with up and dn both on: not both on")
    return dict(f=f, s=s, i_net=i_net, deck="noise_pump.sp")


def clock_level(t, clk, out, level_out: float = 0.0) -> float:
    """Half the differential clock's value where the stage's output (differential) rises through
    level_out: the single-ended clock level that the stage's clock pins hold at its output edge."""
    e = clock.crossings(t, out, level_out, "rise")
    if e.size < 3:
        raise BenchError(f"{e.size} output edges to read the clock's level at")
    return float(np.median(np.abs(np.interp(e, t, clk)))) / 2


def pwl_lines(t, v) -> str:
    return "\n".join(f"+ {a:.6e} {b:.6f}" for a, b in zip(t, v))


def divider_edges(run: Run, code: int) -> dict:
    """Each stage's per-edge timing noise (s) with its noise voltage and slew: noise_c2c.sp (the
    slews of cml2cmos's inner nodes), then noise_edges.sp (each stage's noise at its crossing)."""
    half = run.vdd / 2
    cf = chain_file(run, code)
    w = read_wrdata(cf, ["v(div_ip)", "v(div_in)", "v(hq_p)", "v(hq_n)", "v(lq_p)", "v(lq_n)",
                         "v(c2c_out)", "v(t1q)", "v(fb)"])
    t = w["time"]
    d_div, d_hq, d_lq = (w["v(div_ip)"] - w["v(div_in)"], w["v(hq_p)"] - w["v(hq_n)"],
                         w["v(lq_p)"] - w["v(lq_n)"])
    # the clock pins' level at each CML stage's output edge, for its operating point
    ag_hi, ag_lo = clock_level(t, d_div, d_hq), clock_level(t, d_hq, d_lq)
    ag = min(ag_hi, ag_lo)
    # cml2cmos replayed on the chain's own lo-divider output
    t0 = t - t[0]
    c2c = run.deck("noise_c2c.sp", "noise_c2c.sp", PWLP=pwl_lines(t0, w["v(lq_p)"]),
                   PWLN=pwl_lines(t0, w["v(lq_n)"]), TSTOP=f"{t0[-1]:.6e}", OUT="noise_c2c.txt")
    c2c_log = run.ngspice(c2c, minutes=10)
    run.note(f"noise_c2c.sp: {corner.accepted_steps(c2c_log, 'noise_c2c.sp')} steps")
    wc = read_wrdata(run.dir / "noise_c2c.txt", ["v(xc2c.x)", "v(xc2c.y)", "v(c2c_out)"])
    deck = run.deck("noise_edges.sp", "noise_edges.sp", AG=f"{ag:.4f}", OUT="noise_edges")
    out = run.ngspice(deck, minutes=10)
    op = {k: echoed(out, f"edges_{k}") for k in ("d_hq_v", "d_lq_v", "c2c_out_v", "t1q_v", "fb_v", "x_v",
                                                 "x_y_v", "y_x_v", "y_y_v", "c2c_y_v")}
    # each output at its crossing: the CML outputs at zero, the others at vdd/2, each copy's node
    # where its next stage switches
    for k in ("d_hq_v", "d_lq_v"):
        if abs(op[k]) > 1e-3:
            raise BenchError(f"noise_edges.sp: {k} = {op[k]:.4g} V, not at its crossing")
    for k in ("c2c_out_v", "t1q_v", "fb_v", "x_y_v", "y_y_v"):
        if abs(op[k] - half) > 5e-3:
            raise BenchError(f"noise_edges.sp: {k} = {op[k]:.4g} V, not at vdd/2")
    tc = wc["time"]
    skip = tc[0] + C2C_SKIP
    # the edge of each that makes the feedback's rising edge: each CML output's rising differential
    # crossing (the next stage's master turns transparent on it), x rising through the first
    # inverter's threshold, y falling through the second's, out, t1q and fb rising through vdd/2
    sl = {
        "cml_hi": slew(t, d_hq, 0.0, "rise"),
        "cml_lo": slew(t, d_lq, 0.0, "rise"),
        "c2c_x": slew(tc, wc["v(xc2c.x)"], op["x_v"], "rise", skip),
        "c2c_y": slew(tc, wc["v(xc2c.y)"], op["c2c_y_v"], "fall", skip),
        "c2c_out": slew(tc, wc["v(c2c_out)"], half, "rise", skip),
        "tspc_1": slew(t, w["v(t1q)"], half, "rise"),
        "tspc_2": slew(t, w["v(fb)"], half, "rise", min_edges=2),     # 156 MHz: 3 edges in the window
    }
    files = {"cml_hi": "hi", "cml_lo": "lo", "c2c_x": "c2c_x", "c2c_y": "c2c_y", "c2c_out": "c2c_out",
             "tspc_1": "tspc1", "tspc_2": "tspc2"}
    res = {}
    for st in STAGES:
        f, s = read_spectrum(run.dir / f"noise_edges_{files[st]}.txt")
        s_rate, n = sl[st]
        sig = edge_sigma(f, s, s_rate)
        res[st] = dict(sigma=sig, v_rms=math.sqrt(sig * sig * s_rate * s_rate), slew=s_rate, edges=n,
                       f=f, s=s)
        run.note(f"edge noise {st}: {res[st]['v_rms'] * 1e3:.3f} mV rms at the crossing, slew "
                 f"{s_rate / 1e9:.2f} V/ns over {n} edges: {sig * 1e15:.1f} fs an edge")
    res["_meta"] = dict(chain=cf.name, ag=ag, ag_hi=ag_hi, ag_lo=ag_lo, op=op)
    return res


def last_attempt(run: Run, stem: str) -> Path:
    """The file stem_<k>.txt of the highest attempt k in the run folder (corner.static_offset's)."""
    got = []
    for p in run.dir.glob(f"{stem}_*.txt"):
        m = re.fullmatch(rf"{stem}_(\d+)\.txt", p.name)
        if m:
            got.append((int(m.group(1)), p))
    if not got:
        raise BenchError(f"no {stem}_<k>.txt in {run.dir}")
    return max(got)[1]


def pfd_edges(run: Run, v_lock: float) -> dict:
    """The detector's four output edges that set the pump's charge, each one's per-edge timing noise
    (s): noise_pfd.sp for the noise at each output's crossing, the static-offset run's waveforms
    (corner.static_offset's pfd_offset_<k>.txt, the model bench's job `offset`) for the slews: up
    rising and dn falling as read there; upb rising and dnb falling, which that run does not record,
    as up falling and dn rising (each complement leaves through an inverter of the same size into
    the same loads, design/pfd.spice)."""
    half = run.vdd / 2
    src = last_attempt(run, "pfd_offset")
    w = read_wrdata(src, ["v(up)", "v(dn)"])
    t = w["time"]
    sl = {"pfd_up": slew(t, w["v(up)"], half, "rise"), "pfd_upb": slew(t, w["v(up)"], half, "fall"),
          "pfd_dn": slew(t, w["v(dn)"], half, "fall"), "pfd_dnb": slew(t, w["v(dn)"], half, "rise")}
    deck = run.deck("noise_pfd.sp", "noise_pfd.sp", VCTRL=f"{v_lock:.4f}", OUT="noise_pfd")
    out = run.ngspice(deck, minutes=10)
    res = {}
    for name in PFD_EDGES:
        v = echoed(out, f"{name}_v")
        if abs(v - half) > 5e-3:
            raise BenchError(f"noise_pfd.sp: {name} = {v:.4g} V, not at vdd/2")
        f, s = read_spectrum(run.dir / f"noise_pfd_{name[4:]}.txt")
        s_rate, n = sl[name]
        sig = edge_sigma(f, s, s_rate)
        res[name] = dict(sigma=sig, v_rms=sig * s_rate, slew=s_rate, edges=n, f=f, s=s)
        run.note(f"edge noise {name}: {sig * s_rate * 1e3:.3f} mV rms at the crossing, slew {s_rate / 1e9:.2f} "
                 f"V/ns over {n} edges: {sig * 1e15:.1f} fs an edge")
    res["_meta"] = dict(src=src.name)
    return res


def buffer_edge(run: Run, swing: float, f_out: float) -> dict:
    """The output buffer's per-edge timing noise (s): noise_outbuf.sp."""
    deck = run.deck("noise_outbuf.sp", "noise_outbuf.sp", AMP=f"{swing:.4f}", FOUT=f"{f_out:.6e}",
                    TSTOP=f"{BUF_TSTOP:.4e}", TSTART=f"{BUF_TSTART:.4e}", OUT="noise_outbuf")
    out = run.ngspice(deck, minutes=10)
    run.note(f"noise_outbuf.sp: {corner.accepted_steps(out, 'noise_outbuf.sp')} steps")
    if abs(echoed(out, "outbuf_d_out_v")) > 1e-3:
        raise BenchError("noise_outbuf.sp: the output is not at its crossing in the operating point")
    w = read_wrdata(run.dir / "noise_outbuf_tran.txt", ["v(clk_out_p)", "v(clk_out_n)"])
    d = w["v(clk_out_p)"] - w["v(clk_out_n)"]
    s_rate, n = slew(w["time"], d, 0.0, "rise")
    f, s = read_spectrum(run.dir / "noise_outbuf_noise.txt")
    sig = edge_sigma(f, s, s_rate)
    vppd = float(np.max(d) - np.min(d))
    run.note(f"outbuf: {math.sqrt(sig * sig) * s_rate * 1e3:.3f} mV rms at its crossing, slew {s_rate / 1e9:.2f} "
             f"V/ns ({n} edges), {vppd:.3f} Vppd: {sig * 1e15:.1f} fs an edge")
    return dict(sigma=sig, slew=s_rate, vppd=vppd, f=f, s=s)


def oscillator(run: Run, code: int, v_ctrl: float):
    """The free-running oscillator's phase noise at the lock point (benches/oscnoise.py, the pn
    bench's estimate; two ngspice processes: the job runs alone, after the others)."""
    import oscnoise  # noqa: PLC0415  (imports pll, which imports this module)
    return oscnoise.oscillator_noise(run, code, v_ctrl, "jit_osc")


def lock_swing(res: dict, main: dict) -> float:
    """The tank's single-ended peak swing at the plateau of the lock sweep nearest the lock point."""
    plats = res["locks_156"][1].get(main["code"], [])
    if not plats:
        raise BenchError(f"no plateau of code {main['code']} to read the tank's swing at the lock point")
    p = min(plats, key=lambda q: abs(q.v - main["v_lock"]))
    if not (math.isfinite(p.swing) and 0.05 < p.swing < 1.5):
        raise BenchError(f"the tank's swing {p.swing!r} V at code {main['code']}, {p.v:.3f} V")
    return float(p.swing)


class Failed:
    """A job of the budget's that raised: kept, and raised again by `figures`, so that the rest of
    the model bench's figures are printed before the budget fails."""

    def __init__(self, err: BaseException):
        self.err = err


def _kept(fn):
    def job(r):
        try:
            return fn(r)
        except (BenchError, MeasureError, JitterError, ValueError, OSError) as err:
            return Failed(err)
    return job


def jobs(run: Run, main_lock, others: list) -> list:
    """The budget's measurements as jobs for pll.run_jobs (name, function of the results, needs);
    main_lock(results): the 5.00 GHz lock point (code, v_lock, ...); others: the names of the
    bench's other jobs, which the oscillator's waits for, so that it runs alone (oscillator_noise
    may run two ngspice processes at once)."""
    f_out = corner.N_DIV * 156.25e6
    own = [
        ("jit_pump", _kept(lambda r: pump_noise(run, main_lock(r)["v_lock"])), ("locks_156",)),
        ("jit_buf", _kept(lambda r: buffer_edge(run, lock_swing(r, main_lock(r)), f_out)), ("locks_156",)),
        ("jit_div", _kept(lambda r: divider_edges(run, main_lock(r)["code"])), ("locks_156", "chain")),
        ("jit_pfd", _kept(lambda r: pfd_edges(run, main_lock(r)["v_lock"])), ("locks_156", "offset")),
    ]
    after = tuple(others) + tuple(j[0] for j in own)
    own.append(("jit_osc", _kept(lambda r: oscillator(run, main_lock(r)["code"], main_lock(r)["v_lock"])), after))
    return own


# ---------------------------------------------------------------- the budget's figures

def figures(run: Run, fig, res: dict, blk: dict, main: dict, p) -> Budget:
    """The budget at the 5.00 GHz lock point (p: model.LoopParams there, with the loop delay) from
    the jobs' results, and its figures."""
    for name in ("jit_pump", "jit_div", "jit_pfd", "jit_buf", "jit_osc"):
        if name not in res:
            raise BenchError(f"the jitter budget: job {name} did not run")
        if isinstance(res[name], Failed):
            raise BenchError(f"the jitter budget: {name}: {type(res[name].err).__name__}: {res[name].err}")
    from stack_swing import stack_view  # noqa: PLC0415  (it imports pll, which imports this)
    sch = f"schematic, corner {run.corner}"
    ext = f"{stack_view(run.netlist.read_text())} stack, other cells schematic, corner {run.corner}"
    f_out = p.n_div * p.f_ref
    pump, buf, osc = res["jit_pump"], res["jit_buf"], res["jit_osc"]
    div = {**res["jit_div"], **{k: v for k, v in res["jit_pfd"].items() if k != "_meta"}}
    meta = res["jit_div"]["_meta"]
    edges = STAGES + PFD_EDGES
    duty = (blk["t_rst"] + abs(blk["t_offset"])) * p.f_ref
    inp = BudgetInputs(p=p, kvco=main["kvco"], f_out=f_out, osc=osc,
                       pump_on=Density(pump["f"], pump["s"], "the pump's on-state noise"), duty=duty,
                       sigma_edges={st: div[st]["sigma"] for st in edges}, temp_c=run.temp,
                       sigma_buf=buf["sigma"],
                       edge_noise={st: (Density(div[st]["f"], div[st]["s"], st), div[st]["slew"]) for st in edges},
                       buf_noise=(Density(buf["f"], buf["s"], "outbuf"), buf["slew"]))
    try:
        b = budget(inp)
    except JitterError as err:
        raise BenchError(f"the jitter budget: {err}") from None
    at = (f"the 5.00 GHz lock point (code {main['code']}, vctrl {main['v_lock']:.3f} V, Kvco "
          f"{main['kvco'] / 1e6:.0f} MHz/V, {p.c2 * 1e12:.3f} pF on vctrl, Icp {p.icp * 1e6:.1f} uA, loop delay "
          f"{p.t_loop * 1e12:.0f} ps)")
    est = "model estimate from block .noise (no transient noise; the reference taken as clean)"
    osc_src = osc.source
    srcs = {
        "osc": f"the free-running oscillator's L(f) (benches/oscnoise.py: {osc_src}; terms "
               f"{', '.join(b.osc_terms)}), high-passed by the sampled loop",
        "pump": f"noise_pump.sp (up and dn both on at {main['v_lock']:.3f} V) x the duty {duty:.4f} ((t_rst + "
                f"|t_offset|) / T from pfd_offset.sp), (2 pi / Icp)^2 N^2 |L/(1+L)|^2",
        "div": f"noise_edges.sp and noise_pfd.sp (each divider stage's and the detector's four outputs' noise at "
               f"its crossing) over its slew ({meta['chain']}, noise_c2c.sp, {res['jit_pfd']['_meta']['src']}), white "
               f"an edge, (2 pi f_out)^2 |L/(1+L)|^2",
        "r1": f"4kTR1 at {run.temp:g} C, R1 {p.r1 / 1e3:.2f} kOhm (lpf_ac.sp), through the filter to vctrl, "
              f"Kvco, |1/(1+L)|^2",
        "buf": f"noise_outbuf.sp (its noise at its crossing over its slew), white an edge, unfiltered",
    }
    fig("jitter_rms_ps", b.total * 1e12, f"{est}: the root sum of squares of the shares below, 10 kHz-40 MHz, "
        f"at {at} ({ext})")
    for name in SOURCES:
        if name in b.jitter:
            fig(f"jitter_{name}_ps", b.jitter[name] * 1e12, f"{est}: {srcs[name]} ({ext})")
    fig("jitter_bound_ps", b.bound["total"] * 1e12, f"{est}, a bound: as jitter_rms_ps but the pump's on-state "
        f"density times the duty ({b.bound['pump'] * 1e12:.3f} ps) and each edge's noise voltage read at its "
        f"crossings, its slow part kept in band (dividers {b.bound['div'] * 1e12:.3f} ps, buffer's rising edges "
        f"{b.bound['buf'] * 1e12:.3f} ps) ({ext})")
    fig("jit_duty", duty, f"the pump's on time over the reference period: t_rst {blk['t_rst'] * 1e12:.1f} ps + "
        f"|t_offset| {abs(blk['t_offset']) * 1e12:.1f} ps (pfd_offset.sp; {sch})")
    s_on = Density(pump["f"], pump["s"])
    for f_at, tag in ((1e4, "10khz"), (1e6, "1mhz")):
        fig(f"jit_pump_in_{tag}_pa", math.sqrt(s_on(np.array([f_at]))[0]) * 1e12,
            f"the pump's on-state output noise current at {f_at:g} Hz, pA/sqrt(Hz) (noise_pump.sp; {sch})")
    for st in edges:
        d = div[st]
        if st.startswith("pfd"):
            where = f"noise_pfd.sp, 1 kHz-100 GHz) over {d['slew'] / 1e9:.2f} V/ns ({d['edges']} edges; " \
                    f"{res['jit_pfd']['_meta']['src']}) ({sch}"
        else:
            where = f"noise_edges.sp, 1 kHz-100 GHz) over {d['slew'] / 1e9:.2f} V/ns ({d['edges']} edges; " \
                    f"{'noise_c2c.sp on ' + meta['chain'] if st.startswith('c2c') else meta['chain']}) ({ext}"
        fig(f"jit_edge_{st}_fs", d["sigma"] * 1e15, f"{d['v_rms'] * 1e3:.3f} mV rms at its crossing ({where})")
    fig("jit_edge_fb_fs", b.sigma_fb * 1e15, f"the divider stages' and the detector's per-edge noise, root sum of "
        f"squares: the timing noise of one reference cycle's comparison ({ext})")
    fig("jit_edge_buf_fs", buf["sigma"] * 1e15, f"noise_outbuf.sp: over {buf['slew'] / 1e9:.2f} V/ns, "
        f"{buf['vppd']:.3f} Vppd into 200 fF ({sch})")
    fm = np.array([1e6])
    fig("jit_osc_l1mhz_dbc", float(10 * np.log10(osc.l_ssb(fm, b.osc_terms)[0])),
        f"the free-running oscillator at 1 MHz, the terms counted ({osc_src})")
    k1 = int(np.argmin(np.abs(b.f - 1e6)))
    fig("jit_out_l1mhz_dbc", float(10 * np.log10(b.ssb_total()[k1])), f"{est}: the output's L at 1 MHz, every "
        f"source ({ext})")
    write_table(run, b)
    plot(run, b, at)
    return b


def write_table(run: Run, b: Budget) -> None:
    """The output's L(f) by source, dBc/Hz, one decade-tenth a row: jitter_pn.txt in the run folder."""
    idx = np.unique(np.searchsorted(b.f, np.logspace(np.log10(b.f[0]), np.log10(b.f[-1]), 37)).clip(0, b.f.size - 1))
    names = [n for n in SOURCES if n in b.ssb]
    whole = len(names) == len(SOURCES)
    lines = ["offset_hz " + " ".join(names) + (" total" if whole else "")]
    for k in idx:
        vals = [b.ssb[n][k] for n in names] + ([b.ssb_total()[k]] if whole else [])
        lines.append(f"{b.f[k]:.4e} " + " ".join(f"{10 * np.log10(v):.2f}" for v in vals))
    (run.dir / "jitter_pn.txt").write_text("\n".join(lines) + "\n")


def plot(run: Run, b: Budget, at: str) -> None:
    """The output's phase noise by source: jitter_pn.png in the run folder."""
    import matplotlib  # noqa: PLC0415
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt  # noqa: PLC0415
    fig_, ax = plt.subplots(figsize=(7, 4.2), dpi=110)
    names = {"osc": "oscillator", "pump": "pump", "div": "dividers and PFD edges", "r1": "R1",
             "buf": "output buffer"}
    colours = {"osc": "C0", "pump": "C1", "div": "C2", "r1": "C3", "buf": "C4"}
    for n in SOURCES:
        if n in b.ssb:
            ax.semilogx(b.f, 10 * np.log10(b.ssb[n]), colours[n], label=f"{names[n]}: {b.jitter[n] * 1e12:.3f} ps")
    if all(n in b.ssb for n in SOURCES):
        ax.semilogx(b.f, 10 * np.log10(b.ssb_total()), "k", lw=2, label=f"total: {b.total * 1e12:.3f} ps rms")
    else:
        ax.text(0.5, 0.95, "no oscillator's term: no total", transform=ax.transAxes, ha="center", fontsize=8)
    ax.set_xlabel("offset from 5.00 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"output phase noise by source, model estimate, corner {run.corner}", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    try:
        where = run.dir.relative_to(ROOT)
    except ValueError:
        where = run.dir
    fig_.text(0.01, 0.01, f"{where}: {at}", fontsize=5)
    fig_.tight_layout()
    fig_.savefig(run.dir / "jitter_pn.png")
    plt.close(fig_)
