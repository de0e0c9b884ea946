#!/usr/bin/env python3
"""chain bench: does the whole divider chain follow the tank by exactly 32, period by period, at
the 5.00 GHz lock point and on the start-up code? A command bench at the corner and temperature of
$SIGNOFF_HEADER (the rows' `at` gives both temperature ends); prints "name = number" figures, each
followed by the run that made it. Any simulation that fails, any missing or garbled output, fewer
than 12 whole feedback periods or a count over less than 100 ns exits non-zero: never a figure by
default.

Why (design review R16; the ilfd_high pending row): at ff, 1.89 V, 125 C the stack draws its largest
current (~8.8 mA), and the ring divider's loads leave its pairs without headroom; its output can be
too small to clock the first CML divider, which then runs at its own rate. The ilfd bench counts
only the ring's own edges against the tank's; this bench counts the feedback clock itself.

What it runs (the extracted stack, the other cells schematic):
 1. the 5.00 GHz lock point at this corner and temperature, as the loop bench finds it
    (benches/pll.py: find_lock_code, lock_sweep; benches/corner.py's tuning staircase at 8 ps,
    frequencies trap-corrected): the code nearest 5.00 GHz at vpreset (0.85 V), then the vctrl on
    that code at which a 4 ps trap transient shows 5.00 GHz (pll.trap_needed, as the loop bench's
    pass). Both with need_divide=False: a plateau on which the ring does not divide keeps its
    frequency (the other benches stop there), since what the ring and the chain then do is what
    this bench judges.
 2. two chain transients (benches/chain/chain.sp: the stack's bench circuit of
    benches/loop/stack_bench.inc with the real bias block, plus the lo CML divider, cml2cmos, two
    tspc_div2, the logic-clock tspc_div2 on fb and fb's loads as design/pll_top.spice has them),
    each from its operating point with the tank's and the ring's start-up kicks, trap at 4 ps at
    most, to T_STOP, recorded from T_COUNT: (a) the lock point's code at its vctrl (suffix _lock),
    (b) code 8 at 0.85 V, START's code at vpreset (suffix _start). (b) needs nothing from step 1
    and runs beside it; (a) starts when step 1 ends: two ngspice processes at once at most.
 3. figures of each, over [T_COUNT, T_STOP]:
      f_tank_ghz_X          the tank's frequency (rising zero crossings of tank_p - tank_n),
                            corrected to continuous time (stackrun.trap_frequency on the window's steps)
      ring_swing_vppd_X     div_ip - div_in, peak to peak over the window
      ring_period_tanks_X   mean period of the ring's I output (div_ip - div_in) in tank periods (2)
      cml_period_tanks_X    the same of the first CML divider's output (hq_p - hq_n) (4)
      fb_mean_period_tanks_X  the same of fb (32)
      fb_period_tanks_X     the judged figure: each whole feedback period between the first and the
                            last rising fb edge of the window, its length in tank periods (the
                            tank's mean period over the same span), the one farthest from 32
                            (measure.chain.fb_periods): 32.00 only if every period is 32
      fb_periods_X, fb_span_ns_X  the whole periods counted and the span they cover
      i_stack_ma_X          the current into the coil's centre tap (i(L1) - i(L2) of the coil model,
                            whole tank periods): the oscillator's and the ring's one current
    and code_lock, vctrl_lock_v (the lock point). Each period's tank, ring, CML, cml2cmos and first
    TSPC edge counts go to NAME_periods.txt in the run folder, the ring's swing in 10 ns slices to
    the run's log (pll.log): the waveform behind each figure, for a review.

Cost: see signoff/ebepll.toml (the bench's minutes).
"""

from __future__ import annotations

import math
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _p in (str(ROOT), str(ROOT / "benches")):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import corner  # noqa: E402
import pll  # noqa: E402
import stackrun  # noqa: E402
from corner import BenchError, Run  # noqa: E402
from measure import MeasureError, clock, read_wrdata, waveform  # noqa: E402
from measure import chain as mchain  # noqa: E402

DECKS = ROOT / "benches" / "chain"
N_DIV = 32
T_STEP = 4e-12             # the chain transients' largest step (trap), as the loop bench's pass
# the ring has T_COUNT to start (its kicks end at 8.2 ns; the scratch run of the brief counted from
# 50 ns); the count runs over whole feedback periods from the first rising fb edge after T_COUNT to
# the last before T_STOP: 120 ns of record leave >= 100 ns of whole periods for any feedback period
# up to 10 ns (a chain at tank/32 has 6.4 ns)
T_COUNT = 50e-9
T_STOP = 170e-9
MIN_SPAN = 100e-9          # the count must run over at least this
MIN_PERIODS = mchain.MIN_PERIODS
CODE_START = 8             # START's code (rtl/pll_ctrl.sv), at vpreset
V_START = corner.V_PRESET
SLICE = 10e-9              # the ring's swing over time, in slices of this, to the log
# ngspice's wall-clock guard on each chain transient: the sign-off tool's `minutes` for the bench
# governs; this only keeps a hung process from outliving the bench
GUARD_MIN = 60
VECTORS = ["v(tank_p)", "v(tank_n)", "v(div_ip)", "v(div_in)", "v(hq_p)", "v(hq_n)", "v(lq_p)", "v(lq_n)",
           "v(c2c_out)", "v(t1q)", "v(fb)", "v(ctap)", "i(l.xcoil.l1)", "i(l.xcoil.l2)", "v(tmon)"]


def chain_deck(run: Run, name: str, code: int, v: float) -> Path:
    """The chain deck at one code and control voltage: stack_bench.inc filled as corner.chain_delay
    fills it (the lo divider and cml2cmos in the deck take i_div_lo and i_c2c), then
    benches/chain/chain.sp around it."""
    if not 0 <= code <= 15:
        raise BenchError(f"code {code} is not 0..15")
    subs = {"VCTRL": f"{v:.4f}", **{f"VB{i}": f"{(code >> i & 1) * run.vdd:.4g}" for i in range(4)}}
    bench = run.deck("stack_bench.inc", name + ".inc", **subs, **corner.CHAIN_CELLS)
    return run.deck("chain.sp", name + ".sp", folder=DECKS, BENCH=str(bench), TSTOP=f"{T_STOP:.4e}",
                    TSTART=f"{T_COUNT:.4e}", OUT=name + ".txt")


def diff_rise(t, w, p: str, n: str) -> np.ndarray:
    return clock.crossings(t, w[p] - w[n], 0.0, "rise")


def count_in(edges: np.ndarray, a: float, b: float) -> int:
    return int(np.count_nonzero((edges >= a) & (edges < b)))


def logged_ratio(tank, edges, a: float, b: float) -> str:
    """A stage's mean period in tank periods for the log (no figure): its reason where it has none."""
    try:
        return f"{mchain.mean_period_tanks(tank, edges, a, b):.4f}"
    except MeasureError as err:
        return f"none ({err})"


def chain_figures(run: Run, name: str, out: str) -> dict:
    """Every figure of one chain transient (see the module's description), from its record."""
    steps_ = corner.accepted_steps(out, name + ".sp")
    w = read_wrdata(run.dir / f"{name}.txt", VECTORS)
    t = w["time"]
    if t[0] > T_COUNT + 10 * T_STEP or t[-1] < T_STOP * (1 - 1e-6):
        raise BenchError(f"{name}: the record spans [{t[0]:.4e}, {t[-1]:.4e}] s, not [{T_COUNT:.4e}, {T_STOP:.4e}]")
    temp_used = float(np.median(w["v(tmon)"]))
    if abs(temp_used - run.temp) > 0.01:
        raise BenchError(f"{name}: ngspice ran at {temp_used} C, not {run.temp:g} C")
    a, b = float(t[0]), float(t[-1])
    half = run.vdd / 2
    vd = w["v(tank_p)"] - w["v(tank_n)"]
    tank = clock.crossings(t, vd, 0.0, "rise")
    ring = diff_rise(t, w, "v(div_ip)", "v(div_in)")
    hq = diff_rise(t, w, "v(hq_p)", "v(hq_n)")
    lq = diff_rise(t, w, "v(lq_p)", "v(lq_n)")
    c2c = clock.crossings(t, w["v(c2c_out)"], half, "rise")
    t1 = clock.crossings(t, w["v(t1q)"], half, "rise")
    fb = clock.crossings(t, w["v(fb)"], half, "rise")
    run.note(f"{name}: {steps_} steps, record [{a * 1e9:.3f}, {b * 1e9:.3f}] ns at {temp_used:g} C; rising "
             f"edges: tank {tank.size}, ring {ring.size}, hi CML {hq.size}, lo CML {lq.size}, cml2cmos "
             f"{c2c.size}, tspc1 {t1.size}, fb {fb.size}")
    try:
        cnt = mchain.fb_periods(tank, fb, a, b, N_DIV, MIN_PERIODS)
        f_raw = clock.frequency(t, vd, 0.0, cnt.t_first, cnt.t_last)
        e = tank[(tank >= cnt.t_first) & (tank <= cnt.t_last)]
        f_ct = stackrun.trap_frequency(f_raw, np.diff(t[(t >= e[0]) & (t <= e[-1])]))
        ring_r = mchain.mean_period_tanks(tank, ring, a, b, "ring (div_ip - div_in)")
        hq_r = mchain.mean_period_tanks(tank, hq, a, b, "hi CML divider (hq_p - hq_n)")
        swing = waveform.peak_to_peak(t, w["v(div_ip)"] - w["v(div_in)"], a, b)
        i_ct = w["i(l.xcoil.l1)"] - w["i(l.xcoil.l2)"]
        i_stack = waveform.time_average(t, i_ct, float(e[0]), float(e[-1]))
    except MeasureError as err:
        raise BenchError(f"{name}: {err}") from err
    span = cnt.t_last - cnt.t_first
    if span < MIN_SPAN * (1 - 1e-9):
        raise BenchError(f"{name}: the whole feedback periods span {span * 1e9:.1f} ns, under {MIN_SPAN * 1e9:.0f} ns "
                         f"({cnt.periods.size} periods of {cnt.mean:.3f} tank periods)")
    # the waveform behind the figures: each feedback period's edge counts, the ring's swing over time
    rows = ["# k  t_start_ns  length_tanks  tank_edges  ring_edges  hiCML_edges  loCML_edges  c2c_edges  tspc1_edges"]
    fbw = fb[(fb >= a) & (fb <= b)]
    for k, (x, y) in enumerate(zip(fbw[:-1], fbw[1:])):
        rows.append(f"{k:3d} {x * 1e9:10.3f} {cnt.periods[k]:12.4f} {count_in(tank, x, y):10d} {count_in(ring, x, y):10d} "
                    f"{count_in(hq, x, y):11d} {count_in(lq, x, y):11d} {count_in(c2c, x, y):9d} {count_in(t1, x, y):11d}")
    (run.dir / f"{name}_periods.txt").write_text("\n".join(rows) + "\n")
    run.note(f"{name}: fb periods in tank periods: " + " ".join(f"{p:.3f}" for p in cnt.periods)
             + f"; worst #{cnt.worst_index} {cnt.worst:.4f}; whole tank edges a period: "
             + " ".join(str(c) for c in cnt.counts))
    sl = []
    x = a
    while x + SLICE <= b + 1e-15:
        sl.append(f"{x * 1e9:.0f}-{(x + SLICE) * 1e9:.0f} ns {waveform.peak_to_peak(t, w['v(div_ip)'] - w['v(div_in)'], x, x + SLICE):.3f}")
        x += SLICE
    run.note(f"{name}: ring swing (div_ip - div_in, Vppd) by slice: " + "; ".join(sl))
    run.note(f"{name}: mean periods in tank periods: lo CML {logged_ratio(tank, lq, a, b)}, cml2cmos "
             f"{logged_ratio(tank, c2c, a, b)}, tspc1 {logged_ratio(tank, t1, a, b)}; ctap "
             f"{waveform.time_average(t, w['v(ctap)'], a, b):.4f} V")
    return dict(f_tank=f_ct, f_raw=f_raw, swing=swing, ring=ring_r, hq=hq_r, fb_mean=cnt.mean, fb_worst=cnt.worst,
                n=cnt.periods.size, span=span, i_stack=i_stack, steps=steps_, temp=temp_used)


def main() -> int:
    t_start = time.time()
    run = Run()
    lock = threading.Lock()

    def fig(name: str, value: float, source: str) -> None:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number ({value})")
        with lock:
            sys.stdout.write(f"{name} = {value:.6g}\n  made by: {source}\n")
            sys.stdout.flush()

    sch = f"extracted stack, other cells schematic; corner {run.corner}, {run.temp:g} C"
    started: list = []
    try:
        # (b) the start-up code needs nothing from the search: it runs beside it
        sp_start = run.start(chain_deck(run, "chain_start", CODE_START, V_START))
        started.append(sp_start)
        code, pre, names = pll.find_lock_code(run, need_divide=False)
        for c in sorted(pre):
            run.note(f"chain search: code {c} at vpreset {pre[c] / 1e9:.5f} GHz")
        f_pass = pll.trap_needed(pll.F_TARGET, T_STEP)
        lk = pll.lock_sweep(run, code, pre[code], f_pass, f"fine_c{code}", need_divide=False)
        for p in lk["plats"]:
            run.note(f"chain lock sweep: code {code} at {p.v:.3f} V {p.f / 1e9:.5f} GHz, ILFD ratio {p.ratio:.4f}"
                     + (f" ({'; '.join(p.notes)})" if p.notes else ""))
        fig("code_lock", code, f"tuning: the nearest of the codes bracketing 5.00 GHz at vpreset, "
            f"{'; '.join(names)} (8 ps, trap-corrected; {sch})")
        fig("vctrl_lock_v", lk["v_lock"], f"tuning: vctrl staircase steps_fine_c{code}.sp, at {f_pass / 1e9:.5f} GHz"
            f" (continuous time), which the chain transient's {T_STEP * 1e12:.0f} ps steps show as 5.00 GHz ({sch})")
        sp_lock = run.start(chain_deck(run, "chain_lock", code, lk["v_lock"]))
        started.append(sp_lock)
        outs = {"start": run.finish(sp_start, minutes=GUARD_MIN), "lock": run.finish(sp_lock, minutes=GUARD_MIN)}
    finally:
        for sp in started:
            sp.kill()
    points = {"lock": (code, lk["v_lock"]), "start": (CODE_START, V_START)}
    for tag in ("lock", "start"):
        c, v = points[tag]
        name = f"chain_{tag}"
        r = chain_figures(run, name, outs[tag])
        src = (f"{name}.sp: code {c} at vctrl {v:.4f} V, from the operating point, trap at {T_STEP * 1e12:.0f} ps, "
               f"{r['steps']} steps, counted over [{T_COUNT * 1e9:.0f}, {T_STOP * 1e9:.0f}] ns ({sch})")
        fig(f"f_tank_ghz_{tag}", r["f_tank"] / 1e9, f"{src}; continuous time (the record shows {r['f_raw'] / 1e9:.5f})")
        fig(f"ring_swing_vppd_{tag}", r["swing"], f"{src}; div_ip - div_in peak to peak")
        fig(f"ring_period_tanks_{tag}", r["ring"], f"{src}; the ring's mean period (div_ip - div_in)")
        fig(f"cml_period_tanks_{tag}", r["hq"], f"{src}; the first CML divider's mean period (hq_p - hq_n)")
        fig(f"fb_mean_period_tanks_{tag}", r["fb_mean"], f"{src}; fb's mean period")
        fig(f"fb_period_tanks_{tag}", r["fb_worst"], f"{src}; of {r['n']} whole fb periods, the one farthest from "
            f"{N_DIV} tank periods (table: {name}_periods.txt)")
        fig(f"fb_periods_{tag}", r["n"], f"{src}; whole fb periods counted")
        fig(f"fb_span_ns_{tag}", r["span"] * 1e9, f"{src}; from the first to the last rising fb edge counted")
        fig(f"i_stack_ma_{tag}", r["i_stack"] * 1e3, f"{src}; current into the coil's centre tap (i(L1) - i(L2))")
    wall = (time.time() - t_start) / 60
    run.note(f"bench chain: {wall:.1f} min wall, {run.sim_s / 60:.1f} min in ngspice")
    fig("bench_wall_min", wall, f"this bench's wall time at corner {run.corner}, {run.temp:g} C, from its start "
        f"to its figures ({run.sim_s / 60:.1f} min of ngspice summed over processes)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as err:
        print(f"bench failed: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
