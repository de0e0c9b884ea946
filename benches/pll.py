#!/usr/bin/env python3
"""ebepll's model and loop benches: one script (design review R10).

    python3 benches/pll.py model    block benches at the corner, then the model over every lock point
    python3 benches/pll.py loop     what the loop needs, then the whole transistor deck and the comparison

Run by the sign-off tool as a command bench: it reads $SIGNOFF_HEADER (the corner's models,
temperature and parameters) and $SIGNOFF_NETLIST (every cell), works in $SIGNOFF_DIR, and prints
its figures as "name = number" lines, each followed by a line naming the run that made it. Every
simulation it starts must end with its outputs present and parsed; anything else exits non-zero.
The block measurements are benches/corner.py's (`Run`, `echoed` and `BenchError` live there and are
importable from here too).

Bench loop (architecture: "the transistor loop"), two ngspice processes at once at most:
 1. tuning: the code nearest 5.00 GHz at vpreset from the codes that bracket it (codes 6 and 7 in
    one transient, then, where 5.00 GHz lies outside them, the pair their frequency step predicts;
    the band falls monotonically with the code), then that code with vctrl stepped in 50 mV steps
    around the lock point (one transient); Kvco is the local slope at the lock point (R3) and the
    capacitance on vctrl the charge the vctrl source delivers on the steps, the tank oscillating.
    The tuning runs at 8 ps steps with its frequencies corrected to continuous time; the lock point
    is where the transistor pass's 4 ps steps show 5.00 GHz (trap_needed);
 2. pump currents, leakage and output capacitance at the lock point;
 3. the transistor pass (benches/loop/loop.sp, KLU; the default solver where KLU fails) starts at
    once, pfd_en low for the hold (45 ns: the oscillator and the dividers run within ~10 ns; the
    feedback's period is read from 20 ns on, over the four periods the hold's end leaves: see
    HOLD_MIN). Beside the hold: the filter's R1, C1, C2, the detector's reset time and the static
    offset at the lock point, then the model started at the lock point with the 100 ps step: the
    settling time t_s to 20 ppm and the comparison window t_m (the phase error within 10 % of the
    step of its final value from then on; model_match's limit is 20 %). The full form runs the
    transistors to release + 3 t_s + ten reference cycles; it is chosen only if that pass fits
    PASS_STEPS steps of 4 ps (a count, never seconds); otherwise the two-run form that the
    specification's check allows: the transistors to release + eleven reference cycles (the ten
    after the release and the one that the last paired feedback edge needs), and the settling run
    (behavioural oscillator and dividers fitted to this run at this corner, transistor detector,
    pump, filter, bias and vwin; benches/loop/settle.sp) from the release to the full form's end.
    The pass reads its length at the hold's stop (it waits for it there), places the release on
    the feedback's measured phase (release_control), writes its state at the release, and runs the
    main stretch; the settling run starts from that state beside the rest of the pass (a first run
    of its deck to the release places its edges on the pass's: settle_run);
 4. figures, whatever the loop did, each with its run: on transistors, over the ten cycles after
    the release (count_window), the count of feedback edges, the correction's sign, power and lk,
    and R15 over the pass's last 102 ns; freq_err_ppm from the settled run (the settling run in
    the two-run form); model_error_pct, the larger of the model against the transistors over the
    ten cycles (model_error_tran_pct) and against the settling run over the window t_m
    (model_error_settle_pct); in the full form, the model against the transistors over t_m.

Bench model (docs/notes/model-plant-tables.md, model-end-tables.md), its transients as jobs on two
workers (run_jobs), each job starting once what it needs has ended; every stack transient at 8 ps
steps with its frequencies corrected for the trapezoidal rule (benches/corner.py, staircase):
 1. at the corner's temperature, one transient: every code at vpreset (Gray order), then code 8
    across the window; from code 8's curve scaled by (f / f_8)^3 the codes that may lock each
    reference inside the tracking window 0.50-1.20 V; those swept over the 50 mV points around their
    lock points, one transient a reference (a second for a target beyond a code's first points):
    each lock point's vctrl, Kvco (local slope) and capacitance on vctrl (the vctrl source's step
    charge);
 2. the pump at every lock point; the static offset, the pump's turn-on and the reset overlap
    (pfd_offset.sp) and the divider chain's delay (chain.sp) at the 5.00 GHz lock point; the filter;
 3. bandwidth and margin of the sampled loop L(z) (R14, model/loop.py) at every lock point of both
    references: bw_min_mhz, bw_max_mhz, pm_min_deg;
 4. the plant's tables (model/plant.py PlantTables, plant_tables.json in the run folder): at each end
    of -40..125 C that is not the corner's (the deck sets the temperature), one transient of codes
    14, 12, 8 at vpreset, code 8 across the window, codes 4 and 2 at vpreset; every other code at
    vpreset derived from the corner's table and code 8's drift scaled by (f / f_8)^k (drift_table),
    its error on codes 4 and 12 printed; the codes the loop may close on across the window at every
    temperature;
 5. lock_time_us (the cold start at the corner's temperature, the worse reference) and temp_hold_k
    (calibrated at one end, swept to the other, the least span held over both references and
    directions): the controller's RTL in Icarus under cocotb around the plant
    (benches/logic/api.py), two simulations at once, the start-up time assumed at the osc_start
    row's 1000 ns limit;
 6. jitter_rms_ps and each source's share (model/jitter.py at the 5.00 GHz lock point, the sampled
    loop of step 3): the pump's, the detector's, the dividers' and the output buffer's block noise
    as jobs beside steps 1-2, the free-running oscillator's (benches/oscnoise.py) last and alone
    (benches/blocknoise.py).
"""

from __future__ import annotations

import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from concurrent.futures import wait as wait_futures
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _p in (str(ROOT), str(ROOT / "benches")):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import blocknoise  # noqa: E402
import corner  # noqa: E402
from corner import BenchError, Run, bits, echoed  # noqa: E402,F401  (importable from here)
from measure import MeasureError, clock, compare, divide, power, read_wrdata, waveform  # noqa: E402
from model import LoopParams, LoopState, ModelError, bandwidth_margin, phase_error_track  # noqa: E402
from model import continuous_bandwidth_margin, settling_time, simulate  # noqa: E402

N_DIV = corner.N_DIV
F_REF = 156.25e6             # the reference that gives 5.00 GHz
F_TARGET = N_DIV * F_REF
V_PRESET = corner.V_PRESET
STEP_TARGET = 100e-12        # the phase step at the release (feedback late)
MATCH_BAND = 0.10            # the comparison window ends when the model stays within this share of the step
# The hold: the oscillator, kicked at 0.2 ns, and the divider chain run within ~10 ns; what settles
# after that is vctrl (the tank's start moves the wells' charge, ~10 mV at tt, relaxing through R1
# with ~20 ns) and, by less than 0.12 MHz after 33 ns, the oscillator's frequency at a given vctrl
# (runs loop_tt4, loop_slow2, loop_fast1, schematic, 2026-12-21). The feedback's period is
# read from PERIOD_FROM on (an even count of periods; the feedback's periods alternate by ~4 ps),
# the model's tuning offset at the mean vctrl of the same span, so that vctrl's relaxation does not
# bias it; the hold ends at the first instant after HOLD_MIN where the hold's reference is low.
HOLD_MIN = 45e-9
PERIOD_FROM = 20e-9
# The transistor pass's step (benches/loop/loop.sp: .tran 4p, trap). The full form is chosen only if
# its pass fits PASS_STEPS steps of PASS_STEP (a count, never seconds): 50 000 steps took 13-15 min at
# the 16-18 ms a step of runs loop_tt4, loop_slow2 and loop_fast1 (2026-12-21, schematic), the
# loop bench's share of a corner; the full form (release + 3 x the settling, ~1.9 us) is ~10 times that.
PASS_STEP = 4e-12
PASS_STEPS = 50_000
TEN = 10                     # the two-run form's reference cycles on transistors after the release
# The tuning transients run at 8 ps with their frequencies corrected to continuous time
# (corner.T_STEP_TUNE); the transistor pass at 4 ps shows a tank at f as trap_shown(f, 4 ps), 0.13 %
# slow at 5 GHz, so its lock point is placed where that shown frequency is 5.00 GHz.
KV_NOMINAL = 200e6           # Hz/V, to place a fine sweep before it is measured
SEARCH_FIRST = (6, 7)        # the codes the loop bench's search measures first (one bit apart)
SEARCH_RUNS = 3              # transients of the search at most
WINDOW_MAX = 2e-6            # the deck's .tran end: the window loaded at the stop must end before it


def trap_shown(f: float, h: float) -> float:
    """The frequency (Hz) that the trapezoidal rule at equal steps h (s) shows for an oscillation at f
    (Hz): atan(pi f h) / (pi h), the inverse of stackrun.trap_frequency's equal-step form."""
    if not (math.isfinite(f) and f > 0 and math.isfinite(h) and 0 < f * h < 0.25):
        raise BenchError(f"trap_shown: f {f!r} Hz with steps of {h!r} s")
    return math.atan(math.pi * f * h) / (math.pi * h)


def trap_needed(f_shown: float, h: float) -> float:
    """The oscillation frequency (Hz) that the trapezoidal rule at equal steps h shows as f_shown:
    tan(pi f_shown h) / (pi h)."""
    if not (math.isfinite(f_shown) and f_shown > 0 and math.isfinite(h) and 0 < f_shown * h < 0.25):
        raise BenchError(f"trap_needed: f {f_shown!r} Hz with steps of {h!r} s")
    return math.tan(math.pi * f_shown * h) / (math.pi * h)


def gray(n: int = 16) -> list[int]:
    """Codes in Gray order: each step changes one band bit."""
    return [g ^ (g >> 1) for g in range(n)]


def tune(run: Run, code: int, vlist, tag: str) -> np.ndarray:
    """Oscillator frequency (Hz) of `code` at each control voltage of vlist: one transient with vctrl
    stepped (benches/corner.py, sweep); kept for benches/tuning.py."""
    return np.array([p.f for p in corner.sweep(run, code, list(vlist), f"{tag}_c{code}")])


# ---------------------------------------------------------------- the transistor pass's control

def hold_stop(t_hold: float, tref: float) -> float:
    """The hold's end: the first instant at or after t_hold at three quarters of a reference
    period, where the hold's reference (a pulse from t = 0, high for the first half of each period)
    is low; the reference source, re-timed there to start later, stays low until its new first edge:
    no edge is cut or added at the change."""
    k = math.ceil((t_hold - 0.75 * tref) / tref - 1e-9)
    return (k + 0.75) * tref


RELEASE_NAMES = ("fb_last", "n", "t_fb", "ref_last", "d_buf", "t_rel", "fb_next", "ref_src", "t_end")


def release_control(*, t_stop: float, tref: float, t_fb_nom: float, vdd: float, step: float,
                    length: float | None = None, period_from: float | None = None,
                    window_file: str | None = None, wait_script: str | None = None,
                    state: str | None = None, state_vectors: tuple = (),
                    fb: str = "v(fb)", ref: str = "v(ref_in)", ref_src: str = "Vref",
                    en_src: str = "Vpfden", ref_edge: float = 80e-12) -> str:
    """The control lines of one transistor pass (hold, release, main stretch), for loop.sp and its
    stand-ins (tests/test_corner_release.py):

      1. run with pfd_en low to t_stop (hold_stop: the reference low there);
      2. the feedback's last rising edge before t_stop and its period, from its edges after
         period_from (default: the last 60 ns); the reference buffer's delay, from its last edge
         against the source's period grid;
      3. the release: 1 ns after the first feedback edge (extrapolated from the last one by whole
         periods) that leaves the release at least 0.1 ns after t_stop, so that any phase of the
         feedback works (docs/notes/loop-hold-phase.md); the reference source re-timed so that the
         buffer's next edge comes `step` before the feedback's next edge (feedback late by step);
         pfd_en's source set to rise at the release;
      4. the main stretch's length: `length`, or, with window_file, read at the stop from that
         ngspice raw file (one vector, window_len), which the bench writes once its model has set
         the window; the run waits for the file (wait_script: a shell loop of a bounded count);
      5. with state: the run goes on to the release, writes its figures to STATE.rel and the vectors
         state_vectors so far to STATE.txt (each written under another name and then renamed, so a
         reader never sees half a file), for the settling run to start from while the pass goes on;
      6. resume to release + length and stop.
    Each figure is echoed as release_NAME = value for the bench to read."""
    if (length is None) == (window_file is None):
        raise BenchError("release_control: give either the length or the window file")
    if window_file is not None and not wait_script:
        raise BenchError("release_control: a window file needs its wait script")
    half = vdd / 2
    p_from = t_stop - 60e-9 if period_from is None else period_from
    lines = [
        "* ---- hold: pfd_en low to the hold's end (the hold's reference is low there)",
        f"stop when time = {t_stop:.6e}",
        "run",
        "* ---- the feedback's phase and period, the reference buffer's delay",
        f"meas tran rl_fb_last when {fb}={half:.4g} rise=LAST",
        f"meas tran rl_fb_first when {fb}={half:.4g} rise=1 from={p_from:.6e}",
        f"let rl_n = floor((rl_fb_last - rl_fb_first)/{t_fb_nom:.6e} + 0.5)",
        "let rl_t_fb = (rl_fb_last - rl_fb_first)/rl_n",
        f"meas tran rl_ref_last when {ref}={half:.4g} rise=LAST",
        f"let rl_d_buf = rl_ref_last - {tref:.9e}*floor(rl_ref_last/{tref:.9e} + 0.5)",
        "* ---- the release: 1 ns after a feedback edge, at least 0.1 ns after the stop",
        f"let rl_k = ceil(({t_stop:.6e} + 0.1e-9 - 1e-9 - rl_fb_last)/rl_t_fb)",
        "let rl_fb_rel = rl_fb_last + rl_k*rl_t_fb",
        "let rl_t_rel = rl_fb_rel + 1e-9",
        "let rl_fb_next = rl_fb_rel + rl_t_fb",
        f"let rl_ref_src = rl_fb_next - {step:.6e} - rl_d_buf",
        f"alter @{ref_src}[pulse] = [ 0 {vdd:.6g} $&rl_ref_src {ref_edge:.3e} {ref_edge:.3e} "
        f"{tref / 2 - ref_edge:.6e} {tref:.9e} ]",
        f"alter @{en_src}[pulse] = [ 0 {vdd:.6g} $&rl_t_rel 100e-12 100e-12 1 2 ]",
    ]
    if window_file is None:
        lines.append(f"let rl_t_end = rl_t_rel + {length:.6e}")
    else:
        lines += [
            "* ---- the main stretch's length, set by the model once the offset is measured: wait for it",
            f"shell sh {wait_script}",
            "set rl_plot = $curplot",
            f"load {window_file}",
            "let rl_len = window_len",
            'set rl_len_s = "$&rl_len"',
            "setplot $rl_plot",
            "let rl_t_end = rl_t_rel + $rl_len_s",
        ]
    for n in RELEASE_NAMES:
        lines.append(f'echo "release_{n} = $&rl_{n}"')
    if state is not None:
        lines += ["* ---- the state at the release, for the settling run (written, then renamed)",
                  "stop when time > $&rl_t_rel",
                  "resume",
                  "delete all"]
        lines += [f'echo "release_{n} = $&rl_{n}" {">" if k == 0 else ">>"} {state}.rel.part'
                  for k, n in enumerate(RELEASE_NAMES)]
        lines += [f"wrdata {state}.part.txt " + " ".join(state_vectors),
                  f"shell mv {state}.rel.part {state}.rel",
                  f"shell mv {state}.part.txt {state}.txt"]
    lines += [
        "* ---- the main stretch: to the length fixed before the release",
        "stop when time > $&rl_t_end",
        "resume",
    ]
    return "\n".join(lines)


def wait_script(path: Path, wanted: str, tries: int = 14400, pause_s: float = 0.25) -> None:
    """A shell loop that returns once `wanted` exists in its folder, or fails after `tries` looks."""
    path.write_text(f"n=0\nwhile [ ! -f {wanted} ]; do\n  n=$((n+1))\n  [ $n -gt {tries} ] && exit 1\n"
                    f"  sleep {pause_s}\ndone\n")


def write_window(path: Path, length: float) -> None:
    """The main stretch's length as an ngspice raw file of one vector (window_len), written under
    another name and renamed: the waiting pass never reads half a file."""
    if not (math.isfinite(length) and 0 < length < WINDOW_MAX):
        raise BenchError(f"the window {length} s is not inside (0, {WINDOW_MAX}) s")
    tmp = path.with_name(path.name + ".part")
    tmp.write_text("Title: main stretch\nDate: -\nPlotname: window\nFlags: real\nNo. Variables: 1\n"
                   f"No. Points: 1\nVariables:\n\t0\twindow_len\ttime\nValues:\n 0\t{length:.9e}\n")
    tmp.replace(path)


def release_figures(out: str) -> dict:
    """The values release_control echoed, checked for sense."""
    r = {n: echoed(out, f"release_{n}") for n in RELEASE_NAMES}
    if r["n"] < 3:
        raise BenchError(f"only {r['n']:.0f} feedback periods in the hold's measured span: the feedback "
                         "stopped or never started")
    return r


# ---------------------------------------------------------------- blocks and the model

def loop_params(blk: dict, lock: dict) -> LoopParams:
    """The model's parameters at one lock point: its tuning table and capacitance, the pump there,
    and the corner's detector, offset, filter and loop delay."""
    return LoopParams(f_ref=F_REF, n_div=N_DIV, icp_up=lock["pump"]["up"], icp_dn=lock["pump"]["dn"],
                      t_rst=blk["t_rst"], r1=blk["r1"], c1=blk["c1"],
                      c2=blk["c2"] + lock["c_stack"] + lock["pump"]["c_out"],
                      v_table=lock["v_tab"], f_table=lock["f_tab"], i_leak=lock["pump"]["leak"],
                      t_offset=blk["t_offset"], t_loop=blk.get("t_loop", 0.0))


def nearest_code(table: dict, f_target: float) -> int:
    return min(table, key=lambda c: abs(table[c] - f_target))


def bracket(pre: dict, f_target: float) -> list[int] | None:
    """The measured codes between which f_target lies at vpreset (the band falls as the code rises):
    [c, c + 1] with f(c) >= f_target >= f(c + 1); [0] or [15] where the target lies beyond the
    band's end and that end is measured; None where no measured pair brackets it."""
    for c in range(15):
        if c in pre and c + 1 in pre and pre[c] >= f_target >= pre[c + 1]:
            return [c, c + 1]
    if 0 in pre and f_target > pre[0]:
        return [0]
    if 15 in pre and f_target < pre[15]:
        return [15]
    return None


def predict_bracket(pre: dict, f_target: float) -> list[int]:
    """The two codes that should bracket f_target, from the two measured codes nearest it in
    frequency and the frequency step a code between them (a prediction, never a figure)."""
    a, b = sorted(sorted(pre, key=lambda c: abs(pre[c] - f_target))[:2])
    if a == b or pre[a] <= pre[b]:
        raise BenchError(f"the band does not fall as the code rises: code {a} {pre[a] / 1e9:.4f} GHz,"
                         f" code {b} {pre[b] / 1e9:.4f} GHz")
    c_hat = a + (pre[a] - f_target) / (pre[a] - pre[b]) * (b - a)
    lo = int(min(max(math.floor(c_hat), 0), 14))
    return [lo, lo + 1]


def find_lock_code(run: Run, need_divide: bool = True) -> tuple[int, dict, list[str]]:
    """The code nearest F_TARGET at vpreset, from as few codes as bracket it: SEARCH_FIRST in one
    transient, then the pair the measured step predicts (its codes not yet measured, one transient),
    until a measured pair brackets the target (SEARCH_RUNS transients at most). The band falls
    monotonically with the code, so the nearer of the bracketing pair is the nearest code of all.
    need_divide=False: a plateau whose ILFD does not divide is kept (corner.staircase)."""
    pre: dict = {}
    todo = list(SEARCH_FIRST)
    names = []
    for k in range(SEARCH_RUNS):
        codes = [c for c in gray() if c in todo and c not in pre]
        tag = "search" if k == 0 else f"search_{k + 1}"
        pre.update(corner.search_table(run, codes, tag, need_divide=need_divide)[0])
        names.append(f"steps_{tag}.sp (codes {', '.join(str(c) for c in codes)})")
        br = bracket(pre, F_TARGET)
        if br is not None:
            return min(br, key=lambda c: abs(pre[c] - F_TARGET)), pre, names
        todo = predict_bracket(pre, F_TARGET)
    raise BenchError(f"no measured pair of codes brackets {F_TARGET / 1e9:.3f} GHz after {SEARCH_RUNS} "
                     f"transients: {', '.join(f'{c}: {f / 1e9:.4f}' for c, f in sorted(pre.items()))} GHz")


def lock_sweep(run: Run, code: int, f_pre: float, f_target: float, tag: str, r15: bool = False,
               temp: float | None = None, need_divide: bool = True) -> dict:
    """A 50 mV sweep of one code around the control voltage at f_target (placed from its frequency
    at vpreset and a nominal Kvco, then measured): five points, extended by one more transient on
    the side where the target is not reached (the window's ends allowing). need_divide=False: a
    plateau whose ILFD does not divide is kept (corner.staircase)."""
    v_est = min(max(V_PRESET + (f_target - f_pre) / KV_NOMINAL, corner.V_WINDOW[0]), corner.V_WINDOW[1])
    pts = corner.fine_points(v_est, 2)
    centre = min(pts, key=lambda v: abs(v - v_est))
    plats = corner.sweep(run, code, pts, tag, temp=temp, r15_at=centre if r15 else None,
                         need_divide=need_divide)
    f = [p.f for p in plats]
    if not min(f) <= f_target <= max(f):
        g = corner.grid()
        rising = plats[-1].f > plats[0].f if plats[-1].v > plats[0].v else plats[-1].f < plats[0].f
        up = (f_target > max(f)) == rising
        vs = sorted(p.v for p in plats)
        more = [v for v in g if v > vs[-1]][:3] if up else [v for v in g if v < vs[0]][-3:]
        if not more:
            raise BenchError(f"code {code}: {f_target / 1e9:.3f} GHz lies beyond the window")
        plats = plats + corner.sweep(run, code, more if up else more[::-1], tag + "_x", temp=temp,
                                     need_divide=need_divide)
    try:
        lk = corner.lock_from(plats, f_target)
    except MeasureError as err:
        raise BenchError(f"code {code}: no lock point at {f_target / 1e9:.3f} GHz ({err})") from err
    lk["code"] = code
    lk["plats"] = plats
    lk["r15"] = [p.r15_spread_deg for p in plats if p.r15]
    return lk


def detector_blocks(run: Run, v_lock: float, icp: float) -> dict:
    r1, c1, c2 = corner.filter_elements(run)
    so = corner.static_offset(run, v_lock, icp, F_REF)
    return dict(t_rst=so["t_rst"], r1=r1, c1=c1, c2=c2, t_offset=so["t_offset"], q_slope=so["q_slope"],
                t_on=so["t_on"])


def step_response(p: LoopParams, v_lock: float, step: float, t_end: float):
    """The model from lock at v_lock with the feedback late by `step`: its tracks."""
    first = 1e-9
    p.f_offset = 0.0
    p.f_offset = N_DIV * F_REF - p.f_vco(v_lock)
    s0 = LoopState(t=0.0, vc=v_lock, v1=v_lock, phi=N_DIV - (first + step) * N_DIV * F_REF)
    tr = simulate(p, s0, first, t_end)
    p.f_offset = 0.0
    return tr


def band_time(ref_edges, fb_edges, step: float, band: float) -> float:
    """Time from the first reference edge after which the phase error stays within band x step of
    its final value."""
    r, e = phase_error_track(ref_edges, fb_edges)
    dev = np.abs(e - e[-1]) > band * abs(step)
    bad = np.nonzero(dev)[0]
    if bad.size == 0:
        return 0.0
    if bad[-1] >= r.size - 10:
        raise ModelError("the model's phase error does not settle within the track")
    return float(r[bad[-1] + 1] - r[0])


# ---------------------------------------------------------------- the loop bench

LOOP_VECTORS = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xtop.xlpf.nz)", "v(lk)", "i(vdda)", "i(vddd)",
                "v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.div_ip)", "v(xtop.div_in)"]
STATE_VECTORS = ("v(ref_in)", "v(fb)", "v(vctrl)", "v(xtop.xlpf.nz)")


def edges(w: dict, name: str, half: float) -> np.ndarray:
    e = clock.crossings(w["time"], w[name], half, "rise")
    if e.size < 3:
        raise BenchError(f"{name}: fewer than three rising edges")
    return e


def state_at(w: dict, half: float, t_rel: float, v1_name: str = "v(xtop.xlpf.nz)",
             t_from: float = PERIOD_FROM) -> dict:
    """The free-running feedback before t_rel and the filter's state at it.

    f_free: N over the feedback's mean period, over the even number of periods between its edges
    after t_from and before t_rel (the feedback's periods alternate by a few ps); vc_win: vctrl's
    mean over the same span, the control voltage at which the oscillator ran f_free (vctrl is
    still relaxing in a short hold: the model's tuning offset is taken there). vc, v1: the filter's
    voltages, their means over the last feedback period before t_rel (vctrl carries the tank's
    5 GHz through the varactor wells, ~25 mV peak to peak: a single sample left the model's tuning
    offset 2.6 MHz off, docs/notes/loop-model-start.md), the model's start."""
    fb = edges(w, "v(fb)", half)
    before = fb[(fb >= t_from) & (fb <= t_rel)]
    if before.size < 5:
        raise BenchError(f"{before.size} feedback edges between {t_from * 1e9:.1f} ns and the release"
                         " (did the oscillator start?)")
    n = (before.size - 1) // 2 * 2
    a, b = float(before[-1 - n]), float(before[-1])
    t_fb = (b - a) / n
    t = w["time"]
    return dict(t_fb=t_fb, f_free=N_DIV / t_fb, last_fb=b, n_periods=n,
                vc_win=waveform.time_average(t, w["v(vctrl)"], a, b),
                vc=waveform.time_average(t, w["v(vctrl)"], t_rel - t_fb, t_rel),
                v1=waveform.time_average(t, w[v1_name], t_rel - t_fb, t_rel))


def model_from(p: LoopParams, st: dict, t_rel: float, first_ref: float, t_end: float):
    """The model started from a measured state: filter voltages, the feedback's phase, and the
    oscillator's frequency (the table offset to the measured free-running frequency at the mean
    vctrl it ran at)."""
    phi = (t_rel - st["last_fb"]) / st["t_fb"] * N_DIV
    if not 0 <= phi < N_DIV:
        raise BenchError(f"feedback phase at the release out of range: {phi}")
    p.f_offset = 0.0
    p.f_offset = st["f_free"] - p.f_vco(st["vc_win"])
    s0 = LoopState(t=t_rel, vc=st["vc"], v1=st["v1"], phi=phi)
    return simulate(p, s0, first_ref, t_end)


SETTLE_PRE = 8e-9            # the settling run's time before the release (a feedback and a reference edge)
SETTLE_CAL = 40e-9           # its calibration run: free-running (pfd_en low) over ~6 feedback periods
SETTLE_VECTORS = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xlpf.nz)", "v(lk)"]


def grid_offset(edges, t0: float, period: float, t_from: float, t_to: float) -> float:
    """The mean offset (s) of the edges inside [t_from, t_to] from the grid t0 + k period, each
    wrapped into (-period / 2, period / 2]. BenchError where no edge lies inside, or where the
    edges' offsets spread by more than a tenth of the period (not one grid)."""
    e = np.asarray(edges, dtype=float)
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size == 0:
        raise BenchError(f"no edge in [{t_from * 1e9:.3f}, {t_to * 1e9:.3f}] ns to place against its grid")
    d = (e - t0) / period
    d = (d - np.ceil(d - 0.5)) * period
    if np.ptp(d) > 0.1 * period:
        raise BenchError(f"edge offsets {d * 1e12} ps from one grid spread too far")
    return float(np.mean(d))


def grid_drift(edges, t0: float, period: float, t_from: float, t_to: float) -> tuple[float, float]:
    """A free-running edge train against the grid t0 + k period: the line through the edges'
    offsets from their nearest grid points against time, over [t_from, t_to], fitted together with
    an alternation (+a, -a on every other edge): the feedback's periods alternate with the state of
    the logic-clock divider that it drives. Returns (the line's offset at t = 0, the train's own
    period). BenchError with fewer than 4 edges, or offsets that leave the fit by more than 5 ps
    (not one free-running train). At fast, -40 C the offsets (run loop_fast, 2026-12-21) left a
    plain line by 5.8 ps and this fit by 4.2 ps (docs/notes/loop-settle-alignment.md)."""
    e = np.asarray(edges, dtype=float)
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size < 4:
        raise BenchError(f"{e.size} edges in [{t_from * 1e9:.3f}, {t_to * 1e9:.3f}] ns: a period and the"
                         " alternation need 4")
    o = e - t0 - np.round((e - t0) / period) * period
    a_ = np.column_stack([np.ones(e.size), e, (-1.0) ** np.arange(e.size)])
    (d, s_, _alt), *_ = np.linalg.lstsq(a_, o, rcond=None)
    if np.max(np.abs(o - a_ @ np.array([d, s_, _alt]))) > 5e-12:
        raise BenchError(f"edge offsets {o * 1e12} ps do not lie on a line (with an alternation)")
    return float(d), float(period / (1 - s_))


def settle_run(run: Run, lk: dict, st: dict, t_rel: float, ref_src: float, d_buf: float, tstop: float) -> dict:
    """The two-run form's settling run: behavioural oscillator and dividers, fitted to the tuning
    sweep (a quadratic about the lock point) and to the transistor loop's free-running frequency at
    the mean vctrl it ran at, from the transistors' state at the release (time shifted so that the
    release falls at SETTLE_PRE). Its feedback continues the pass's (edges last_fb + k t_fb), its
    reference the pass's (the source re-timed to ref_src, the buffer d_buf after the source's
    edge). A calibration run of the same deck, free-running (pfd_en low) for SETTLE_CAL, measures
    the behavioural feedback's delay (its output's RC into the fb loads), its frequency (the
    trapezoidal rule at up to 50 ps slows its divided phase) and the deck's reference buffer's
    delay; the settling run starts with those taken out: its oscillator's phase, its f0, and its
    reference source's delay."""
    v, f = lk["v_tab"], lk["f_tab"]
    c2, c1, c0 = np.polyfit(v - lk["v_lock"], f, 2)
    dw = st["vc_win"] - lk["v_lock"]
    f0 = c0 + (st["f_free"] - (c0 + c1 * dw + c2 * dw ** 2))
    tref = 1 / F_REF
    half = run.vdd / 2
    shift = t_rel - SETTLE_PRE
    fb0 = st["last_fb"] - shift                   # a feedback edge of the pass, in the settling run's time
    ref0 = ref_src - shift + d_buf                # a reference edge (buffer output) of the pass, likewise
    d_fb = d_ref = df0 = 0.0
    for tag, t_rel_deck, t_end in (("_cal", SETTLE_CAL, SETTLE_CAL), ("", SETTLE_PRE, tstop - shift)):
        # the divided phase at t = 0 that puts the feedback's edges on the pass's, less its delay
        theta0 = -2 * np.pi * (((fb0 - d_fb) / st["t_fb"]) % 1.0)
        deck = run.deck("settle.sp", f"loop_settle{tag}.sp", F0=f"{f0 + df0:.6e}", V0=f"{lk['v_lock']:.5f}",
                        KV=f"{c1:.6e}", KV2=f"{c2:.6e}", VMIN=f"{v[0]:.4f}", VMAX=f"{v[-1]:.4f}",
                        VC=f"{st['vc']:.6f}", V1=f"{st['v1']:.6f}", X0=f"{np.cos(theta0):.9f}",
                        Y0=f"{np.sin(theta0):.9f}", FREF=repr(F_REF),
                        REFDELAY=f"{(ref_src - shift - d_ref) % tref:.6e}",
                        TREL=f"{t_rel_deck:.6e}", TSTOP=f"{t_end:.6e}", OUT=f"loop_settle{tag}.txt",
                        CSTACK=f"{lk['c_stack']:.6e}")
        t0 = time.time()
        out = run.ngspice(deck, minutes=60)
        w = read_wrdata(run.dir / f"loop_settle{tag}.txt", SETTLE_VECTORS)
        fe = clock.crossings(w["time"], w["v(fb)"], half, "rise")
        re_ = clock.crossings(w["time"], w["v(ref_in)"], half, "rise")
        # the edges after the first ns (the initial conditions' settling) and before the release
        e_fb = grid_offset(fe, fb0, st["t_fb"], 1e-9, SETTLE_PRE)
        e_ref = grid_offset(re_, ref0, tref, 1e-9, SETTLE_PRE)
        if tag:
            d_fb, t_act = grid_drift(fe, fb0, st["t_fb"], 1e-9, SETTLE_CAL)
            d_ref = e_ref
            # what the fit asks at the calibration's mean vctrl (vctrl relaxes ~2 mV toward v1 there,
            # the pump off: runs loop_tt_c, loop_slow)
            dv = waveform.time_average(w["time"], w["v(vctrl)"], 1e-9, SETTLE_CAL) - lk["v_lock"]
            f_want = f0 + c1 * dv + c2 * dv ** 2
            df0 = f_want - N_DIV / t_act
            run.note(f"loop_settle_cal: feedback {d_fb * 1e12:+.2f} ps at t = 0, {N_DIV / t_act / 1e9:.6f} GHz "
                     f"against {f_want / 1e9:.6f} GHz asked; reference {e_ref * 1e12:+.2f} ps from the pass's")
        else:
            run.note(f"loop_settle: feedback {e_fb * 1e12:+.2f} ps, reference {e_ref * 1e12:+.2f} ps from the pass's "
                     f"edges before the release (taken out: {d_fb * 1e12:.2f}, {d_ref * 1e12:.2f} ps, "
                     f"f0 {df0 / 1e6:+.3f} MHz)")
    w["wall_s"] = time.time() - t0
    w["steps"] = corner.accepted_steps(out, deck.name)
    w["shift"] = shift              # the pass's time = the settling run's + shift
    w["align_ps"] = (e_fb * 1e12, e_ref * 1e12)
    w["df0_hz"] = df0
    return w


def loop_bench(run: Run, fig) -> None:
    sch = f"schematic, corner {run.corner}"
    # 1. tuning: the code nearest 5.00 GHz at vpreset (the codes that bracket it), then its sweep
    # around the lock point
    code, pre, names = find_lock_code(run)
    for c in sorted(pre):
        run.note(f"search: code {c} at vpreset {pre[c] / 1e9:.5f} GHz")
    fig("code_5g", code, f"tuning: the nearest of the codes bracketing 5.00 GHz at vpreset, "
        f"{'; '.join(names)} ({sch})")
    # the pass at 4 ps shows the tank 0.13 % slow: its lock point is where that shown frequency is 5.00 GHz
    f_pass = trap_needed(F_TARGET, PASS_STEP)
    lk = lock_sweep(run, code, pre[code], f_pass, f"fine_c{code}")
    src = f"tuning: vctrl staircase steps_fine_c{code}.sp ({sch})"
    fig("vctrl_5g_v", lk["v_lock"], f"{src}, at {f_pass / 1e9:.5f} GHz (continuous time), which the "
        f"transistor pass's {PASS_STEP * 1e12:.0f} ps steps show as 5.00 GHz")
    fig("kvco_mhz_per_v", lk["kvco"] / 1e6, f"local slope of the 50 mV sweep, {src}")
    fig("c_stack_pf", lk["c_stack"] * 1e12, f"charge of the vctrl source on the sweep's steps, {src}")
    # 2. the pump at the lock point and the filter; the static offset runs beside the pass's hold
    pm_ = corner.pump(run, lk["v_lock"])
    lk["pump"] = pm_
    fig("icp_up_ua", pm_["up"] * 1e6, f"pump.sp ({sch})")
    fig("icp_dn_ua", pm_["dn"] * 1e6, f"pump.sp ({sch})")
    fig("i_leak_na", pm_["leak"] * 1e9, f"pump.sp, current into vctrl with up and down off ({sch})")
    loop_pass(run, fig, lk)


def pass_length(run: Run, fig, lk: dict, t_stop: float) -> dict:
    """Step 2's detector and filter, then step 3: the model at the lock point, the window and the
    form, fixed before the release (run beside the pass's hold)."""
    sch = f"schematic, corner {run.corner}"
    tref = 1 / F_REF
    pm_ = lk["pump"]
    blk = detector_blocks(run, lk["v_lock"], 0.5 * (pm_["up"] + pm_["dn"]))
    fig("t_rst_ps", blk["t_rst"] * 1e12, f"pfd_offset.sp, up and dn both high ({sch})")
    fig("r1_kohm", blk["r1"] / 1e3, f"lpf_ac.sp ({sch})")
    fig("c1_pf", blk["c1"] * 1e12, f"lpf_ac.sp ({sch})")
    fig("c2_pf", blk["c2"] * 1e12, f"lpf_ac.sp ({sch})")
    fig("t_offset_ps", blk["t_offset"] * 1e12, f"pfd_offset.sp at the lock point's vctrl, fb - ref at zero "
        f"pump charge a cycle ({sch})")
    p = loop_params(blk, lk)
    fig("c_vctrl_pf", p.c2 * 1e12, f"lpf_ac.sp C2 + the stack's (steps_fine_c{lk['code']}.sp) + the pump's"
        f" (pump.sp) ({sch})")
    tr = step_response(p, lk["v_lock"], STEP_TARGET, 20e-6)
    t_s = settling_time(tr.ref_edges, tr.fb_edges, 0.0)
    t_m = band_time(tr.ref_edges, tr.fb_edges, STEP_TARGET, MATCH_BAND)
    len_full = 3 * t_s + 10 * tref
    # the two-run form: ten reference cycles after the release (the first reference edge comes within
    # a cycle of it) and the one cycle that the last paired feedback edge needs
    len_two = (TEN + 1) * tref
    full_steps = (t_stop + tref + len_full) / PASS_STEP
    two_run = full_steps > PASS_STEPS
    run.note(f"model: settling {t_s * 1e9:.0f} ns, within {MATCH_BAND:.0%} of the step after {t_m * 1e9:.0f} ns;"
             f" full form {full_steps:.0f} steps of {PASS_STEP * 1e12:.0f} ps (limit {PASS_STEPS})")
    fig("tstop_full_us", (t_stop + tref + len_full) * 1e6, "set before the release: release + 3 x the model's"
        " settling to 20 ppm + ten reference cycles (model, this run's blocks)")
    fig("match_window_ns", t_m * 1e9, f"set before the release: the model's phase error within {MATCH_BAND:.0%}"
        " of the step of its final value from then on (model, this run's blocks)")
    fig("two_run_form", 1.0 if two_run else 0.0, f"chosen before the release: the full form's transistor pass"
        f" would take {full_steps:.0f} steps of {PASS_STEP * 1e12:.0f} ps (limit {PASS_STEPS})")
    return dict(blk=blk, p=p, t_m=t_m, len_full=len_full, two_run=two_run,
                length=len_two if two_run else len_full)


# the pass's linear solver: the default first, KLU only where the default failed. KLU was ~15 % faster a
# step at tt, but at fast (-40 C) its operating point with the filter's .ic failed gmin and source
# stepping and fell into ngspice's transient operating point, which ran for over half an hour; the
# default solver's converged in 10 s (docs/notes/loop-klu-op-fast.md)
PASS_SOLVERS = ("", ".options klu")


def loop_pass(run: Run, fig, lk: dict) -> None:
    """Steps 3-5 of the loop bench, two processes at once at most: the transistor pass starts at
    once; beside its hold, the static offset and the model set the window, which the pass reads at
    its stop; once the pass has written its state at the release, the settling run (two-run form)
    runs beside the rest of the pass. Figures when both have ended."""
    sch = f"schematic, corner {run.corner}"
    tref = 1 / F_REF
    half = run.vdd / 2
    code = lk["code"]
    t_stop = hold_stop(HOLD_MIN, tref)
    win = run.dir / "loop_window.raw"
    rel_txt, rel_fig = run.dir / "loop_release.txt", run.dir / "loop_release.rel"
    for f_ in (win, rel_txt, rel_fig):
        if f_.exists():
            f_.unlink()
    wait_script(run.dir / "loop_wait.sh", win.name)
    ctl = release_control(t_stop=t_stop, tref=tref, t_fb_nom=tref, vdd=run.vdd, step=STEP_TARGET,
                          period_from=PERIOD_FROM, window_file=win.name, wait_script="loop_wait.sh",
                          state="loop_release", state_vectors=STATE_VECTORS)
    tmax = t_stop + 3 * tref + WINDOW_MAX
    pool = ThreadPoolExecutor(max_workers=1)      # the second process: offset and model, then settling
    try:
        fut_len = pool.submit(pass_length, run, fig, lk, t_stop)
        plan = None
        for k, solver in enumerate(PASS_SOLVERS):
            deck = run.deck("loop.sp", "loop_main.sp", VCTRL0=f"{lk['v_lock']:.5f}", FREF=repr(F_REF),
                            TMAX=f"{tmax:.6e}", RELEASE=ctl, OUT="loop_main.txt", SOLVER=solver or "*", **bits(code))
            t0 = time.time()
            sp = run.start(deck)
            fut_settle, st_rel = None, None
            try:
                while sp.running():
                    if fut_len.done() and plan is None:
                        plan = fut_len.result()            # raises what the offset or the model raised
                        write_window(win, plan["length"])
                    if st_rel is None and rel_txt.exists() and rel_fig.exists():
                        if plan is None:
                            raise BenchError("the pass reached its release before the window was set")
                        st_rel = read_release(run, rel_txt, rel_fig, half)
                        if plan["two_run"]:
                            r_ = st_rel["rel"]
                            fut_settle = pool.submit(settle_run, run, lk, st_rel["st"], r_["t_rel"],
                                                     r_["ref_src"], r_["d_buf"], r_["t_rel"] + plan["len_full"])
                    time.sleep(0.5)
                out = run.finish(sp, minutes=150, paused=True)
            except Exception as err:
                sp.kill()
                if fut_settle is not None:
                    wait_futures([fut_settle])             # its outcome belongs to the failed pass
                if (isinstance(err, BenchError) and k + 1 < len(PASS_SOLVERS)
                        and str(err).startswith("loop_main.sp: ngspice failed")):
                    run.note(f"transistor pass with '{solver or 'the default solver'}' failed ({err}); run again with "
                             f"'{PASS_SOLVERS[k + 1]}'")
                    for f_ in (rel_txt, rel_fig):
                        if f_.exists():
                            f_.unlink()
                    continue
                raise
            break
        wall = time.time() - t0
        nsteps = corner.accepted_steps(out, deck.name)
        rel = release_figures(out)
        if plan is None:
            raise BenchError("the pass ended before its window was set")
        if st_rel is None:
            raise BenchError("the pass ended without writing its state at the release")
        w = read_wrdata(run.dir / "loop_main.txt", LOOP_VECTORS)
        run.note(f"transistor pass: {wall:.0f} s, {nsteps} steps ({wall / nsteps * 1e3:.2f} ms a step), to "
                 f"{w['time'][-1] * 1e9:.1f} ns; release at {rel['t_rel'] * 1e9:.3f} ns; solver "
                 f"{solver or 'default'}")
        fig("pass_ms_per_step", wall / nsteps * 1e3, f"transistor pass loop_main.sp, this run, "
            f"{'KLU' if solver else 'default solver'} ({sch})")
        cmp_ = pass_figures(run, fig, lk, plan, w, rel, st_rel)
        tran = f"transistor loop loop_main.sp ({sch})"
        if not plan["two_run"]:
            fig("model_error_pct", cmp_["err"], f"model from loop_main.sp's state at the release against "
                f"{tran}, over the {plan['t_m'] * 1e9:.0f} ns window set before the release (full form)")
            return
        ws = fut_settle.result()
        run.note(f"settling run: {ws['wall_s']:.0f} s, {ws['steps']} steps")
        settle_figures(run, fig, plan, rel, cmp_, ws)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def settle_figures(run: Run, fig, plan: dict, rel: dict, cmp_: dict, ws: dict) -> None:
    """The two-run form's figures from the settling run: freq_err_ppm, the model against it over
    the window, and model_error_pct, the larger of that and the model against the transistors over
    the ten cycles after the release (cmp_, from pass_figures)."""
    sch = f"schematic, corner {run.corner}"
    half = run.vdd / 2
    settle = ("settling run loop_settle.sp of the two-run form (behavioural oscillator and dividers "
              "fitted to this run at this corner; transistor pfd, lockdet, cpump, lpf, bias; "
              f"{sch}), started from the pass's state at the release")
    rs = edges(ws, "v(ref_in)", half) + ws["shift"]
    fs = edges(ws, "v(fb)", half) + ws["shift"]
    try:
        ppm_s = clock.freq_err_ppm(rs, fs, N_DIV, cycles=10)
    except MeasureError as err:
        run.note(f"settling run freq_err_ppm: {err}")
        ppm_s = 1e6
    fig("freq_err_ppm", ppm_s, f"{settle}, last ten reference cycles of the settled run "
        f"({(rs[-1] - rel['t_rel']) * 1e6:.2f} us after the release)")
    # the model against the settling run over the whole comparison window
    t_rel, t_m = rel["t_rel"], plan["t_m"]
    r_s, e_s = phase_error_track(rs, fs)
    keep = r_s > t_rel
    r_s, e_s = r_s[keep], e_s[keep]
    fig("settle_step_ps", float(e_s[0]) * 1e12, f"{settle}, first reference edge after the release")
    fig("settle_align_ps", max(abs(x) for x in ws["align_ps"]), f"{settle}: the largest offset of its feedback "
        "and reference edges before the release from the pass's, after the calibration run's delays were taken out")
    fig("settle_f0_cal_mhz", ws["df0_hz"] / 1e6, f"{settle}: the behavioural oscillator's f0 correction from its "
        "calibration run (free-running, against the frequency its fit asks at the run's mean vctrl)")
    rm, em = cmp_["rm"], cmp_["em"]
    # from the first reference edge after the release (the same edge in both runs, their buffers'
    # delays within a ps: settle_align_ps) over the window t_m
    a_ = max(float(rm[0]), float(r_s[0]))
    if abs(float(rm[0]) - float(r_s[0])) > 0.25 / F_REF:
        raise BenchError(f"the settling run's first reference edge after the release ({r_s[0] * 1e9:.3f} ns) is "
                         f"not the pass's ({rm[0] * 1e9:.3f} ns)")
    err_s = compare.model_error_pct(r_s, e_s, rm, em, cmp_["step"], a_, a_ + t_m)
    fig("model_error_settle_pct", err_s, f"model from loop_main.sp's state at the release against the "
        f"{settle}, over the {t_m * 1e9:.0f} ns window set before the release")
    which, worst = compare.worst_of({"transistors": cmp_["err"], "settling": err_s})
    fig("model_error_pct", worst, "the larger of model_error_tran_pct (the model against the transistor "
        f"pass over the {TEN} reference cycles after the release) and model_error_settle_pct (against the "
        f"settling run over the {t_m * 1e9:.0f} ns window): the {which} run's; {sch}")
    np.savez(run.dir / "tracks_settle.npz", r=r_s, e=e_s)


def read_release(run: Run, rel_txt: Path, rel_fig: Path, half: float) -> dict:
    """The pass's state at the release, as it wrote it (release_control's state files)."""
    rel = release_figures(rel_fig.read_text())
    w = read_wrdata(rel_txt, list(STATE_VECTORS))
    if w["time"][-1] < rel["t_rel"]:
        raise BenchError(f"the release state ends at {w['time'][-1] * 1e9:.3f} ns, before the release")
    st = state_at(w, half, rel["t_rel"])
    run.note(f"release state: t_rel {rel['t_rel'] * 1e9:.3f} ns, f_free {st['f_free'] / 1e9:.6f} GHz over "
             f"{st['n_periods']} periods, vc_win {st['vc_win']:.5f} V, vc {st['vc']:.5f} V, v1 {st['v1']:.5f} V")
    return dict(rel=rel, st=st)


def count_window(ref, tref: float, t_end: float, t_rel: float | None = None, n: int = TEN) -> tuple[float, float]:
    """n reference cycles bounded half a cycle before their first and after their last edge (near
    lock no feedback edge lies there, whatever the sign of the phase error): with t_rel, the n
    edges after it (the first must lie at least half a cycle after t_rel); without, the last n
    edges whose half cycle after ends by t_end. BenchError where the record does not hold them."""
    r = np.asarray(ref, dtype=float)
    if t_rel is not None:
        after = r[r > t_rel]
        if after.size == 0 or after[0] - tref / 2 < t_rel:
            raise BenchError(f"no reference edge half a cycle after the release at {t_rel * 1e9:.3f} ns")
        a = float(after[0]) - tref / 2
    else:
        ok = r[r + tref / 2 <= t_end]
        if ok.size < n:
            raise BenchError(f"{ok.size} reference edges in the record, {n} needed")
        a = float(ok[-1]) - (n - 0.5) * tref
    b = a + n * tref
    if b > t_end or r[(r > a) & (r <= b)].size != n:
        raise BenchError(f"the record (to {t_end * 1e9:.3f} ns) does not hold {n} reference cycles from "
                         f"{a * 1e9:.3f} ns")
    return a, b


def track_freq_ppm(r, e) -> float:
    """The feedback's frequency error (ppm, positive fast) between the first and last of paired
    edges: reference edges r and the phase errors e (feedback minus reference) at them; the
    feedback's span is (r[-1] + e[-1]) - (r[0] + e[0]) for the reference's r[-1] - r[0]."""
    r = np.asarray(r, dtype=float)
    e = np.asarray(e, dtype=float)
    if r.size < 2 or r.size != e.size or not (np.all(np.isfinite(r)) and np.all(np.isfinite(e))):
        raise BenchError("a frequency needs two paired edges or more")
    span_fb = (r[-1] + e[-1]) - (r[0] + e[0])
    if not r[-1] > r[0] or not span_fb > 0:
        raise BenchError("paired edges out of order")
    return float(((r[-1] - r[0]) / span_fb - 1.0) * 1e6)


def fb_count(fb, a: float, b: float) -> int:
    """Feedback edges in (a, b]."""
    f = np.asarray(fb, dtype=float)
    return int(np.count_nonzero((f > a) & (f <= b)))


R15_SPAN = 102e-9            # R15's window (measure.divide: 100 ns at least) over the pass's end
R15_FROM = 12e-9             # and not before the tank and the ring run (within ~10 ns of their kicks)


def pass_figures(run: Run, fig, lk: dict, plan: dict, w: dict, rel: dict, st_rel: dict) -> dict:
    """Step 5 on the transistor pass, whatever the loop did: its figures, and the model's track and
    its error against the pass (the ten cycles after the release in the two-run form, the window in
    the full form), for loop_pass's judgement."""
    sch = f"schematic, corner {run.corner}"
    tref = 1 / F_REF
    half = run.vdd / 2
    p, t_m = plan["p"], plan["t_m"]
    tran = f"transistor loop loop_main.sp ({sch})"
    t_rel = rel["t_rel"]
    t = w["time"]
    if t[-1] < rel["t_end"]:
        raise BenchError(f"loop_main.sp ended at {t[-1] * 1e9:.1f} ns, before {rel['t_end'] * 1e9:.1f} ns")
    fig("hold_ns", t_rel * 1e9, f"{tran}: the release, {PERIOD_FROM * 1e9:.0f} ns after which the feedback's"
        f" period is read; stop at {hold_stop(HOLD_MIN, tref) * 1e9:.1f} ns")
    # R15 near the lock point: the ILFD over the pass's last R15_SPAN (the hold's end, the release and
    # the main stretch; the tank within a few MHz of 5.00 GHz throughout), from R15_FROM at the earliest
    vd = w["v(xtop.tank_p)"] - w["v(xtop.tank_n)"]
    vdiv = w["v(xtop.div_ip)"] - w["v(xtop.div_in)"]
    b_ = float(t[-1]) - 0.5e-9
    a_ = max(b_ - R15_SPAN, R15_FROM)
    try:
        dc = divide.check_waveforms(t, vd, vdiv, a_, b_)
        ok, pp, why = dc.locked, dc.phase_pp_deg, dc.reason
    except MeasureError as err:
        ok, pp, why = False, float("nan"), str(err)
    if not ok:
        run.note(f"R15 over the main stretch: does not divide by exactly 2: {why}")
    fig("r15_divides", 1.0 if ok else 0.0, f"{tran}, R15 (measure.divide) over "
        f"{a_ * 1e9:.1f}-{b_ * 1e9:.1f} ns (the release at {t_rel * 1e9:.1f} ns)")
    fig("r15_phase_pp_deg", pp if ok and math.isfinite(pp) else 360.0, f"{tran}, R15's peak-to-peak phase"
        " over the same span (360 where it does not divide)")
    ref = edges(w, "v(ref_in)", half)
    fb = edges(w, "v(fb)", half)
    # the count's ten cycles: the ten after the release (two-run form) or the last ten (full form),
    # bounded half a cycle from the reference edges, where no feedback edge lies near lock
    t_from, t_to = count_window(ref, tref, float(t[-1]), t_rel if plan["two_run"] else None)
    span = "the ten reference cycles after the release" if plan["two_run"] else "the last ten reference cycles"
    span += f" ({t_from * 1e9:.1f}-{t_to * 1e9:.1f} ns, half a cycle from the reference edges)"
    fig("fb_edges_last10", float(fb_count(fb, t_from, t_to)),
        f"{tran}, feedback edges in {span} (10 is the right count)")
    i_tot = -(w["i(vdda)"] + w["i(vddd)"])
    fig("power_mw", power.average_power_mw(t, i_tot, run.vdd, t_from, t_to), f"{tran}, vdda + vddd over {span}")
    if not plan["two_run"]:
        try:
            ppm_t = clock.freq_err_ppm(ref, fb, N_DIV, cycles=TEN)
        except MeasureError as err:
            run.note(f"freq_err_ppm on transistors: {err}")       # a stopped feedback: a failing figure
            ppm_t = 1e6
    # the release: the state measured on this pass, the model from it, and the comparison
    st = state_at(w, half, t_rel)
    if abs(st["f_free"] - st_rel["st"]["f_free"]) > 1.0 or abs(st["vc"] - st_rel["st"]["vc"]) > 1e-6:
        raise BenchError("the pass's state at the release differs from the state it wrote there")
    r_after = ref[ref > t_rel]
    tr = model_from(p, st, t_rel, float(r_after[0]), t_rel + t_m + 8 * tref)
    rt, et = phase_error_track(ref, fb)
    # the model's feedback train starts at the release; before it, the free-running train it was
    # started from: its last edge pairs the first reference edge after the release, as on transistors
    rm, em = phase_error_track(tr.ref_edges, np.concatenate([[st["last_fb"]], tr.fb_edges]))
    keep = rt > t_rel
    rt, et = rt[keep], et[keep]
    step = float(et[0])
    fig("release_step_ps", step * 1e12, f"{tran}, first reference edge after the release")
    fig("f_free_ghz", st["f_free"] / 1e9, f"{tran}, feedback before the release x 32 ({st['n_periods']} periods"
        f" from {PERIOD_FROM * 1e9:.0f} ns)")
    # vctrl's mean over the fifth reference cycle after the release against its mean before it: a
    # point sample there can land on a pump pulse, which moves vctrl by tens of mV for a few tens of
    # ps (docs/notes/loop-correction-sign.md)
    dv = waveform.time_average(t, w["v(vctrl)"], t_rel + 4 * tref, t_rel + 5 * tref) - st["vc"]
    fig("correction_sign_ok", 1.0 if np.sign(dv) == np.sign(step) else 0.0,
        f"{tran}, vctrl's mean over the fifth cycle after the release less its mean before it, against "
        "the step's sign")
    if plan["two_run"]:
        # the ten reference edges of the count, each with its paired feedback edge
        r_in = rt[(rt > t_from) & (rt <= t_to)]
        if r_in.size != TEN or abs(float(rm[0]) - float(rt[0])) > 1e-12:
            raise BenchError(f"{r_in.size} paired transistor edges in the ten cycles after the release, the "
                             f"model's first at {rm[0] * 1e9:.3f} ns against {rt[0] * 1e9:.3f} ns")
        err = compare.model_error_pct(rt, et, rm, em, step, float(r_in[0]), float(r_in[-1]))
        ppm_t = track_freq_ppm(r_in, et[(rt > t_from) & (rt <= t_to)])
        fig("model_error_tran_pct", err, f"model from loop_main.sp's state at the release against {tran}, "
            f"at the {TEN} reference edges of {span}")
    else:
        err = compare.model_error_pct(rt, et, rm, em, step, float(rm[0]), float(rm[0]) + t_m)
    lkv = w["v(lk)"][(t >= t_from) & (t <= t_to)]
    fig("lk_high_pct", 100.0 * float(np.mean(lkv > half)), f"{tran}, lk over {span}")
    np.savez(run.dir / "tracks.npz", rt=rt, et=et, rm=rm, em=em, t=t[::50], vc=w["v(vctrl)"][::50],
             tm=np.asarray(tr.t), vm=np.asarray(tr.vc), step=step, t_rel=t_rel)
    if not plan["two_run"]:
        fig("freq_err_ppm", ppm_t, f"{tran}, last ten reference cycles of the settled run (full form)")
    else:
        fig("tran_freq_err_ppm", ppm_t, f"{tran}, the nine cycles between the ten paired edges after"
            " the release (two-run form: the phase still settling; the settled figure is the settling run's)")
    return dict(err=err, rm=rm, em=em, step=step)


# ---------------------------------------------------------------- the model bench

REACH = 120e6               # Hz: a code may lock a target within this of its vpreset frequency (290 MHz/V x 0.35 V + margin)
F_REFS = corner.F_REFS


def shape_predict(shape_v, shape_df, f_shape_pre: float, f_pre: float, f_target: float) -> float:
    """Predicted control voltage at which a code with frequency f_pre at vpreset reaches f_target,
    from a measured code's curve f(v) - f(vpreset) (shape_df at shape_v), scaled by (f_pre /
    f_shape_pre)^3 (a varactor's capacitance change moves an LC tank's frequency by f^3 L dC / 2):
    for choosing which codes to sweep, never as a figure. NaN beyond the curve's range."""
    df = np.asarray(shape_df) * (f_pre / f_shape_pre) ** 3
    want = f_target - f_pre
    if not (min(df) <= want <= max(df)):
        return float("nan")
    order = np.argsort(df)
    return float(np.interp(want, np.asarray(df)[order], np.asarray(shape_v)[order]))


TEMP_ENDS = (-40.0, 125.0)  # the temperature range's ends (temp_hold: calibrated at one, swept to the other)
SHAPE_POINTS = (1.2, 1.35, 0.5, 0.35)    # window points of a code's measured curve (in the order run)
T_START_ASSUMED = 1.0e-6    # s, en to a running oscillator: the osc_start row's limit (no startup figure here)
TAU_PRESET_ASSUMED = 0.2e-6  # s: the preset switch's settling (docs/notes/cpump-preset-release.md)
# At a temperature end the code-8 curve and these codes at vpreset are measured (in this order, code
# 8's window points after code 8); every other code is derived from the corner's own table shifted by
# the drift, code 8's drift scaled by (f / f_8)^k with k fitted on END_FIT; the derivation's error on
# the other measured codes is printed (docs/notes/model-end-tables.md)
END_CODES = (14, 12, 8, 4, 2)
END_ANCHOR, END_FIT = 8, (2, 14)


def curve_of(pre_c: float, plats) -> tuple[np.ndarray, np.ndarray]:
    """A code's measured points: its vpreset point (from the search) and its sweep's plateaus."""
    pts = {V_PRESET: pre_c}
    for p_ in plats:
        pts[round(p_.v, 4)] = p_.f
    v = np.array(sorted(pts))
    return v, np.array([pts[x] for x in v])


def derived_table(shape_v, shape_df, f_shape_pre: float, f_pre: float, measured=None) -> tuple:
    """A code's table across the window: its measured points, and at the window points where it
    has none, its vpreset frequency plus the measured code's curve f(v) - f(vpreset) scaled by
    (f_pre / f_shape_pre)^3 (shape_predict's rule)."""
    pts = {}
    scale = (f_pre / f_shape_pre) ** 3
    for v, df in zip(shape_v, shape_df):
        pts[round(float(v), 4)] = f_pre + df * scale
    if measured is not None:
        for v, f in zip(*measured):
            pts[round(float(v), 4)] = float(f)
    v = sorted(pts)
    return [float(x) for x in v], [float(pts[x]) for x in v]


def drift_table(pre0: dict, meas: dict, anchor: int = END_ANCHOR, fit=END_FIT) -> tuple[dict, float, dict]:
    """Every code's frequency at vpreset at another temperature from a few measured there: the
    measured codes as measured; each other code c its frequency at the corner's temperature plus
    the anchor's drift scaled by (f0_c / f0_anchor)^k (a drift of the tank's capacitance moves an LC
    tank's frequency by about f^3 L dC / 2; k, fitted on the codes `fit`, was 2.3-2.4 between 27 C and
    each end at tt, stack of e90f76f). Returns the table, k and the derivation's error (derived
    minus measured, Hz) on each measured code outside the anchor and the fit. Raises BenchError
    where the drifts do not share one sign (a power law cannot carry them)."""
    need = {anchor, *fit}
    if not need <= set(meas) or not set(range(16)) <= set(pre0):
        raise BenchError(f"drift_table: codes {sorted(need)} measured and all 16 at the corner's temperature needed")
    d = {c: meas[c] - pre0[c] for c in meas}
    if any(not math.isfinite(x) or x == 0 for x in d.values()) or len({x > 0 for x in d.values()}) != 1:
        raise BenchError("drift_table: the measured drifts are not all of one sign: "
                         + ", ".join(f"code {c} {x / 1e6:+.1f} MHz" for c, x in sorted(d.items())))
    ks = [math.log(d[c] / d[anchor]) / math.log(pre0[c] / pre0[anchor]) for c in fit]
    k = float(np.mean(ks))

    def derive(c):
        return pre0[c] + d[anchor] * (pre0[c] / pre0[anchor]) ** k

    err = {c: derive(c) - meas[c] for c in meas if c not in need}
    return {c: float(meas[c]) if c in meas else float(derive(c)) for c in range(16)}, k, err


def sweep_locks(run: Run, cands: list, pre: dict, sweeps: dict, tag: str) -> list:
    """The lock points among the candidates (code, f_ref, predicted vctrl): each code swept over the
    three 50 mV grid points nearest its prediction (one transient for all; a second, two points
    further, for a code whose target lies beyond its three), the lock point found on the measured
    curve and kept when inside the tracking window. `sweeps` ({code: plateaus}, the points already
    measured) gains the new plateaus."""
    want: dict = {}
    for c, f_ref, v_hat in cands:
        have = {round(p_.v, 4) for p_ in sweeps.get(c, [])} | set(want.get(c, []))
        want.setdefault(c, []).extend(v for v in corner.fine_points(v_hat, 1) if v not in have)
    order = [c for c in gray() if want.get(c)]
    for rnd in range(2):
        if order:
            got = corner.multi_sweep(run, [(c, sorted(want[c])) for c in order], f"{tag}_{rnd + 1}")
            for c, pl in got.items():
                sweeps[c] = sweeps.get(c, []) + pl
        want, order = {}, []
        for c, f_ref, v_hat in cands:
            vs = sorted(p_.v for p_ in sweeps[c])
            fs = [p_.f for p_ in sorted(sweeps[c], key=lambda q: q.v)]
            target = N_DIV * f_ref
            if min(fs) <= target <= max(fs) or rnd == 1:
                continue
            g = corner.grid()
            up = target > max(fs)
            more = [v for v in g if v > vs[-1]][:2] if up else [v for v in g if v < vs[0]][-2:]
            if more:
                want.setdefault(c, []).extend(more)
        order = [c for c in gray() if want.get(c)]
    locks = []
    for c, f_ref, v_hat in cands:
        target = N_DIV * f_ref
        try:
            lk = corner.lock_from(sweeps[c], target)
        except MeasureError as err:
            run.note(f"code {c}: no lock point at {target / 1e9:.2f} GHz in its sweep ({err})")
            continue
        if not corner.V_TRACK[0] <= lk["v_lock"] <= corner.V_TRACK[1]:
            run.note(f"code {c}: {target / 1e9:.2f} GHz at {lk['v_lock']:.3f} V, outside the tracking window")
            continue
        lk.update(code=c, f_ref=f_ref, target=target)
        locks.append(lk)
    return locks


def run_jobs(jobs: list, workers: int = 2) -> dict:
    """Run jobs (name, function of the results so far, names of the jobs it needs) on `workers`
    threads, each job an ngspice process at a time: a job starts once the jobs it needs have ended,
    the first ready in the list's order. The first error is raised once the running jobs have ended
    (no new job starts after it)."""
    names = [j[0] for j in jobs]
    if len(set(names)) != len(names) or any(n not in names for j in jobs for n in j[2]):
        raise BenchError(f"run_jobs: bad job list {names}")
    results: dict = {}
    started: set = set()
    errors: list = []
    cond = threading.Condition()

    def worker():
        while True:
            with cond:
                while True:
                    if errors:
                        return
                    ready = [j for j in jobs if j[0] not in started and all(n in results for n in j[2])]
                    if ready:
                        name, fn, _ = ready[0]
                        started.add(name)
                        break
                    if len(started) == len(jobs):
                        return
                    cond.wait()
            try:
                res = fn(results)
            except BaseException as err:  # noqa: BLE001  (raised in the caller's thread below)
                with cond:
                    errors.append(err)
                    cond.notify_all()
                return
            with cond:
                results[name] = res
                cond.notify_all()

    threads = [threading.Thread(target=worker, daemon=True) for _ in range(workers)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if errors:
        raise errors[0]
    if len(results) != len(jobs):
        raise BenchError(f"run_jobs: jobs {sorted(set(names) - set(results))} never ran (a cycle in their needs)")
    return results


def model_bench(run: Run, fig) -> None:
    """See the module's docstring."""
    sch = f"schematic, corner {run.corner}"
    t0 = run.temp
    ends = [te for te in TEMP_ENDS if abs(te - t0) >= 0.5]

    def etag(te):
        return f"{'m' if te < 0 else ''}{abs(te):g}c"

    def j_search(r):
        # every code at vpreset (one transient, Gray order), then code 8 across the window
        pre, shape = corner.search_table(run, gray(), "search", then=SHAPE_POINTS)
        for c in range(16):
            fig(f"f_pre_c{c}_ghz", pre[c] / 1e9, f"tuning: code staircase steps_search.sp at vpreset ({sch})")
        return pre, shape

    def cands_for(r, f_ref):
        pre, shape = r["search"]
        c_sh = shape[0].code
        sv, sf = curve_of(pre[c_sh], shape)
        target = N_DIV * f_ref
        out = []
        for c in range(16):
            if abs(pre[c] - target) > REACH:
                continue
            v_hat = shape_predict(sv, sf - pre[c_sh], pre[c_sh], pre[c], target)
            if not np.isfinite(v_hat) or not corner.V_TRACK[0] - 0.05 <= v_hat <= corner.V_TRACK[1] + 0.05:
                run.note(f"code {c}: {target / 1e9:.2f} GHz predicted at {v_hat:.3f} V: not a lock point")
                continue
            out.append((c, f_ref, v_hat))
        return out

    def j_locks(f_ref):
        def job(r):
            pre, shape = r["search"]
            sweeps = {shape[0].code: list(shape)}
            tag = f"locks_{f_ref / 1e6:.0f}"
            locks = sweep_locks(run, cands_for(r, f_ref), pre, sweeps, tag)
            if not locks:
                raise BenchError(f"no code locks {N_DIV * f_ref / 1e9:.2f} GHz with vctrl inside the tracking window")
            for lk in locks:
                lk["pump"] = corner.pump(run, lk["v_lock"], f"_c{lk['code']}_{f_ref / 1e6:.0f}")
            return locks, sweeps
        return job

    def main_lock(r):
        return min(r["locks_156"][0], key=lambda lk: abs(lk["v_lock"] - V_PRESET))

    def j_offset(r):
        m = main_lock(r)
        return detector_blocks(run, m["v_lock"], 0.5 * (m["pump"]["up"] + m["pump"]["dn"]))

    def j_chain(r):
        m = main_lock(r)
        return corner.chain_delay(run, m["code"], m["v_lock"])

    def j_end(te):
        def job(r):
            tag = etag(te)
            seq = [(c, V_PRESET) for c in END_CODES[:END_CODES.index(END_ANCHOR) + 1]]
            seq += [(END_ANCHOR, v) for v in SHAPE_POINTS]
            seq += [(c, V_PRESET) for c in END_CODES[END_CODES.index(END_ANCHOR) + 1:]]
            plats = corner.plateau_list(seq)
            corner.staircase(run, f"search_{tag}", plats, temp=te)
            meas = {p_.code: p_.f for p_ in plats if abs(p_.v - V_PRESET) < 1e-9}
            for c in sorted(meas):
                fig(f"f_pre_c{c}_{tag}_ghz", meas[c] / 1e9, f"tuning: steps_search_{tag}.sp at vpreset, the deck"
                    f" at {te:g} C ({sch})")
            return meas, [p_ for p_ in plats if p_.code == END_ANCHOR and abs(p_.v - V_PRESET) > 1e-9]
        return job

    jobs = [("search", j_search, ()),
            ("locks_156", j_locks(156.25e6), ("search",)),
            ("locks_150", j_locks(150e6), ("search",)),
            ("offset", j_offset, ("locks_156",)),
            ("chain", j_chain, ("locks_156",))]
    jobs += [(f"end_{etag(te)}", j_end(te), ()) for te in ends]

    def j_lockdet(te):
        return lambda r: corner.lockdet_window(run, te, F_REF)

    # at both ends of the range only: the plant interpolates between them (at tt the window read 0.85,
    # 0.79 and 0.71 ns at -40, 27 and 125 C in the sign-off run of 7c3863f: linear within 5 ps)
    jobs += [(f"lockdet_{etag(te)}", j_lockdet(te), ()) for te in TEMP_ENDS]
    # the jitter budget's block noise at the 5.00 GHz lock point (benches/blocknoise.py); the
    # oscillator's last, alone
    jobs += blocknoise.jobs(run, main_lock, [j[0] for j in jobs])
    res = run_jobs(jobs, workers=2)

    pre, shape = res["search"]
    c_sh = shape[0].code
    sv, sf = curve_of(pre[c_sh], shape)
    sdf = sf - pre[c_sh]
    locks = res["locks_156"][0] + res["locks_150"][0]
    sweeps: dict = {}
    for key in ("locks_156", "locks_150"):
        for c, pl in res[key][1].items():
            have = {round(p_.v, 4) for p_ in sweeps.get(c, [])}
            sweeps[c] = sweeps.get(c, []) + [p_ for p_ in pl if round(p_.v, 4) not in have]
    main = main_lock(res)
    blk = res["offset"]
    ch = res["chain"]
    blk["t_loop"] = ch["total"] + blk["t_on"]
    fig("t_rst_ps", blk["t_rst"] * 1e12, f"pfd_offset.sp, up and dn both high ({sch})")
    fig("r1_kohm", blk["r1"] / 1e3, f"lpf_ac.sp ({sch})")
    fig("c1_pf", blk["c1"] * 1e12, f"lpf_ac.sp ({sch})")
    fig("c2_pf", blk["c2"] * 1e12, f"lpf_ac.sp ({sch})")
    fig("t_offset_ps", blk["t_offset"] * 1e12, f"pfd_offset.sp, fb - ref at zero pump charge a cycle ({sch})")
    fig("t_pump_on_ps", blk["t_on"] * 1e12, f"pfd_offset.sp, two early-feedback cycles' current difference ({sch})")
    fig("t_chain_ps", ch["total"] * 1e12, f"chain.sp, tank edge to feedback edge, code {main['code']} ({sch})")
    # ---- bandwidth and margin of the sampled loop at every lock point (R14)
    bws, pms = [], []
    for lk in locks:
        p = loop_params(blk, lk)
        p.f_ref = lk["f_ref"]
        fc, pm = bandwidth_margin(p, lk["v_lock"])
        fc0, pm0 = continuous_bandwidth_margin(p, lk["v_lock"])
        tag = f"c{lk['code']}_{lk['target'] / 1e9:.2f}g".replace(".", "p")
        src = (f"code {lk['code']} at {lk['target'] / 1e9:.2f} GHz, vctrl {lk['v_lock']:.3f} V, Kvco "
               f"{lk['kvco'] / 1e6:.0f} MHz/V, {p.c2 * 1e12:.3f} pF on vctrl, Icp {p.icp * 1e6:.1f} uA")
        run.note(f"lock point {src}: sampled {fc / 1e6:.3f} MHz, {pm:.2f} deg; continuous {fc0 / 1e6:.3f} MHz, {pm0:.2f} deg")
        fig(f"bw_{tag}_mhz", fc / 1e6, f"model, sampled loop L(z) with {p.t_loop * 1e12:.0f} ps loop delay; {src} ({sch})")
        fig(f"pm_{tag}_deg", pm, f"model, sampled loop L(z); {src} ({sch})")
        fig(f"pm_cont_{tag}_deg", pm0, f"model, continuous G(s), no delay, for comparison; {src} ({sch})")
        fig(f"kvco_{tag}_mhz_per_v", lk["kvco"] / 1e6, f"local slope of the 50 mV sweep; {src} ({sch})")
        fig(f"c_vctrl_{tag}_pf", p.c2 * 1e12, f"C2 + the stack's step charge + the pump's; {src} ({sch})")
        bws.append(fc)
        pms.append(pm)
    every = f"model, sampled loop L(z), over the {len(locks)} lock points of both references ({sch})"
    fig("bw_min_mhz", min(bws) / 1e6, every)
    fig("bw_max_mhz", max(bws) / 1e6, every)
    fig("pm_min_deg", min(pms), every)
    p = loop_params(blk, main)
    tr = step_response(p, main["v_lock"], 200e-12, 20e-6)
    fig("settle_200ps_us", settling_time(tr.ref_edges, tr.fb_edges, 0.0) * 1e6,
        f"model (200 ps step at code {main['code']}, 5.00 GHz, to 20 ppm; {sch})")
    err = []
    for c, pl in sweeps.items():
        if c == c_sh:
            continue
        vv, ff = curve_of(pre[c], pl)
        err.append(float(np.max(np.abs(pre[c] + np.interp(vv, sv, sdf) * (pre[c] / pre[c_sh]) ** 3 - ff))))
    if err:
        fig("shape_err_mhz", max(err) / 1e6, f"code {c_sh}'s curve scaled to the swept codes against their"
            f" measured points (steps_locks_*.sp; {sch})")
    # ---- tables of the plant at the corner's temperature and at both ends of the range
    at = {t0: (pre, sweeps, c_sh, None)}
    for te in ends:
        tag = etag(te)
        meas, shape_e = res[f"end_{tag}"]
        tab, k, derr = drift_table(pre, meas)
        at[te] = (tab, {END_ANCHOR: list(shape_e)}, END_ANCHOR, meas)
        src = (f"steps_search_{tag}.sp (codes {', '.join(str(c) for c in END_CODES)} at vpreset, the deck at "
               f"{te:g} C) and steps_search.sp ({sch})")
        run.note(f"{te:g} C: drift exponent {k:.3f}; derivation's error " + ", ".join(
            f"code {c} {e / 1e6:+.2f} MHz" for c, e in sorted(derr.items())))
        fig(f"drift_k_{tag}", k, f"the drift's exponent: code {END_ANCHOR}'s drift at vpreset scaled by "
            f"(f / f_{END_ANCHOR})^k to codes {', '.join(str(c) for c in END_FIT)}; {src}")
        fig(f"drift_err_{tag}_mhz", max(abs(e) for e in derr.values()) / 1e6, "the derived frequency at "
            f"vpreset against the measured at codes {', '.join(str(c) for c in sorted(derr))} (largest "
            f"magnitude); {src}")
    # the lock detector's window at each temperature, in the model's terms: the plant samples up
    # t_lockdet after the reference edge, and up ends t_rst after the feedback edge, so a window w
    # is t_lockdet = w + t_rst
    t_ld = {}
    for te in TEMP_ENDS:
        lw = res[f"lockdet_{etag(te)}"]
        t_ld[te] = lw["window"] + blk["t_rst"]
        for side in ("late", "early"):
            fig(f"lockdet_{side}_{etag(te)}_ps", lw[side] * 1e12, f"lockdet_window.sp at {te:g} C, the feedback "
                f"{side}: the widest offset read clean ({sch})")
        fig(f"t_lockdet_{etag(te)}_ps", t_ld[te] * 1e12, f"the smaller edge plus t_rst, the plant's sampling delay "
            f"at {te:g} C ({sch})")
    for side, key in (("up", "up_boost"), ("dn", "dn_boost")):
        fig(f"icp_{side}_boost_ua", main["pump"][key] * 1e6, f"pump.sp with the boost high, code {main['code']} "
            f"at {main['v_lock']:.3f} V ({sch})")
    tables = plant_tables(run, blk, main, at, t_ld)
    cold_and_hold(run, tables, fig)
    # ---- the jitter budget (model/jitter.py) at the 5.00 GHz lock point
    blocknoise.figures(run, fig, res, blk, main, loop_params(blk, main))


def walked_codes(pres: dict) -> set:
    """The codes the loop may close on over the temperature range, for both references: between the
    codes nearest each target at vpreset at the range's ends, one more either side."""
    codes = set()
    for f_ref in F_REFS:
        ends = [nearest_code(pre, N_DIV * f_ref) for pre in pres.values()]
        for c in range(max(0, min(ends) - 1), min(15, max(ends) + 1) + 1):
            codes.add(c)
    return codes


def tuning_at(temp: float, pre: dict, sweeps: dict, c_shape: int, walked: set,
              measured: dict | None = None) -> tuple[dict, str]:
    """{code: (v, f)} at one temperature: every code's vpreset point; the measured curve of every
    swept code; the walked codes across the window (measured points where there are any, the rest
    from the measured code's curve, derived_table). `measured`: the codes measured at vpreset where
    the others are derived (drift_table), None where every code is measured."""
    sv, sf = curve_of(pre[c_shape], sweeps[c_shape])
    sdf = sf - pre[c_shape]
    tab = {}
    for c in range(16):
        if c in sweeps or c in walked:
            meas = curve_of(pre[c], sweeps[c]) if c in sweeps else None
            tab[c] = derived_table(sv, sdf, pre[c_shape], pre[c], meas)
        else:
            tab[c] = ([V_PRESET], [float(pre[c])])
    if measured is None:
        at_pre = f"every code at vpreset and code {c_shape} across the window (one transient)"
    else:
        at_pre = (f"codes {sorted(measured)} at vpreset and code {c_shape} across the window (one transient), "
                  f"the other codes at vpreset derived from the corner's table shifted by code {c_shape}'s drift "
                  f"(drift_table)")
    return tab, (f"{at_pre}; codes {sorted(sweeps)} measured across the window; the other window points of"
                 f" codes {sorted(walked | set(sweeps))} are each code's vpreset frequency plus code {c_shape}'s"
                 f" curve scaled by (f / f_{c_shape})^3")


def plant_tables(run, blk, main, at: dict, t_lockdet_at: dict):
    """The plant's tables (model/plant.py) at every temperature measured, written to
    plant_tables.json in the run folder; t_lockdet_at: lockdet's sampling delay in the plant's
    terms at each temperature measured."""
    from model.plant import PlantTables  # noqa: PLC0415
    sch = f"schematic, corner {run.corner}"
    walked = walked_codes({t: a[0] for t, a in at.items()})
    tuning, srcs = {}, []
    for temp, (pre, sweeps, c_sh, measured) in at.items():
        tuning[temp], src = tuning_at(temp, pre, sweeps, c_sh, walked, measured)
        srcs.append(f"{temp:g} C: {src}")
    out = PlantTables(
        corner=run.corner, icp_up=main["pump"]["up"], icp_dn=main["pump"]["dn"], t_rst=blk["t_rst"],
        r1=blk["r1"], c1=blk["c1"], c2=blk["c2"] + main["c_stack"] + main["pump"]["c_out"],
        i_leak=main["pump"]["leak"], t_offset=blk["t_offset"], tuning=tuning,
        t_start=T_START_ASSUMED, tau_preset=TAU_PRESET_ASSUMED, t_lockdet_at=dict(t_lockdet_at),
        icp_up_boost=main["pump"]["up_boost"], icp_dn_boost=main["pump"]["dn_boost"],
        sources={"icp_boost": f"pump.sp with the pump's boost high, at the 5.00 GHz lock point ({sch})",
                 "t_lockdet_at": f"lockdet_window.sp, the window's smaller edge plus t_rst, at "
                                 f"{', '.join(f'{t:g}' for t in sorted(t_lockdet_at))} C ({sch})",
                 "tuning": "; ".join(srcs) + f" ({sch})",
                 "icp_up": f"pump.sp at the 5.00 GHz lock point, code {main['code']} ({sch})",
                 "icp_dn": f"pump.sp at the 5.00 GHz lock point ({sch})",
                 "i_leak": f"pump.sp, up and down off ({sch})",
                 "t_rst": f"pfd_offset.sp, up and dn both high ({sch})",
                 "r1": f"lpf_ac.sp ({sch})", "c1": f"lpf_ac.sp ({sch})",
                 "c2": f"lpf_ac.sp C2 + the stack's step charge at the 5.00 GHz lock point + pump.sp ({sch})",
                 "t_offset": f"pfd_offset.sp ({sch})",
                 "t_start": "ASSUMED 1.0 us: the osc_start row's limit (the startup figure is another bench's)",
                 "tau_preset": "ASSUMED 0.2 us: the preset switch's settling (docs/notes/cpump-preset-release.md)"})
    out.to_json(run.dir / "plant_tables.json", comment=f"ebepll plant tables, corner {run.corner}, made by"
                " benches/pll.py model (schematic); see sources")
    return out


def _logic(kind: str, tables, args: tuple, run_dir: str) -> float:
    """One run of the controller's RTL around the plant (benches/logic/api.py), in a process of its own."""
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import api  # noqa: PLC0415
    return getattr(api, kind)(tables, *args, run_dir)


def cold_and_hold(run, tables, fig) -> None:
    """lock_time_us: the cold start with the controller's RTL around the plant (benches/logic/api.py),
    the worse of the two references; temp_hold_k: calibrated at one end of the range, swept to the
    other, the span held, the least over both references and both directions. Two simulations at
    once, each in a process and a folder of its own."""
    import multiprocessing  # noqa: PLC0415
    from concurrent.futures import ProcessPoolExecutor  # noqa: PLC0415
    sch = f"schematic, corner {run.corner}"
    calls = {}
    for f_ref in F_REFS:
        calls[("cold", f_ref)] = ("cold_start", (f_ref, run.temp))
        for a, b in (TEMP_ENDS, TEMP_ENDS[::-1]):
            calls[("hold", f_ref, a, b)] = ("temp_hold", (f_ref, a, b))
    with ProcessPoolExecutor(max_workers=2, mp_context=multiprocessing.get_context("fork")) as ex:
        futs = {key: ex.submit(_logic, kind, tables, args,
                               str(run.dir / "logic" / "_".join(f"{x:g}" if isinstance(x, float) else str(x) for x in key)))
                for key, (kind, args) in calls.items()}
        got = {key: f.result() for key, f in futs.items()}
    times = {f_ref: got[("cold", f_ref)] for f_ref in F_REFS}
    for f_ref in F_REFS:
        run.note(f"cold start at {f_ref / 1e6:.2f} MHz, {run.temp:g} C: {times[f_ref] * 1e6:.2f} us")
    worst = max(times, key=times.get)
    fig("lock_time_us", times[worst] * 1e6 if math.isfinite(times[worst]) else 1e6,
        f"model: pll_ctrl's RTL (Icarus, cocotb) around model/plant.py with this run's tables, cold start at "
        f"{run.temp:g} C, worse of both references ({worst / 1e6:.2f} MHz); en to a running oscillator "
        f"assumed {T_START_ASSUMED * 1e9:.0f} ns, the osc_start row's limit ({sch})")
    spans = {(k[1], k[2], k[3]): v for k, v in got.items() if k[0] == "hold"}
    for (f_ref, a, b), v in spans.items():
        run.note(f"temp_hold at {f_ref / 1e6:.2f} MHz, {a:g} to {b:g} C: {v:.1f} K held")
    key = min(spans, key=spans.get)
    fig("temp_hold_k", spans[key], f"model: pll_ctrl's RTL around model/plant.py with this run's tables at "
        f"{', '.join(f'{t:g}' for t in sorted(tables.tuning))} C; calibrated at one end, swept to the other; "
        f"least of both references and directions ({key[0] / 1e6:.2f} MHz, {key[1]:g} to {key[2]:g} C) ({sch})")


def main(mode: str) -> int:
    t_start = time.time()
    run = Run()
    figures: list[tuple[str, float, str]] = []
    lock = threading.Lock()

    def fig(name: str, value: float, source: str) -> None:
        # printed as soon as made: a bench stopped later (a time-out) still shows what it measured;
        # a figure and its source in one write (the bench's jobs run on two threads)
        with lock:
            figures.append((name, value, source))
            sys.stdout.write(f"{name} = {value:.6g}\n  made by: {source}\n")
            sys.stdout.flush()

    try:
        if mode == "loop":
            loop_bench(run, fig)
        else:
            model_bench(run, fig)
    finally:
        wall_min = (time.time() - t_start) / 60
        run.note(f"bench {mode}: {wall_min:.1f} min wall, {run.sim_s / 60:.1f} min in ngspice")
        print(f"bench_wall_min = {wall_min:.3g}")
        print(f"  made by: this bench's wall time at corner {run.corner}, from its start to its figures")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        sys.exit(__doc__)
    try:
        sys.exit(main(sys.argv[1]))
    except (BenchError, MeasureError, ModelError, RuntimeError) as err:
        print(f"bench failed: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
