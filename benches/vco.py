#!/usr/bin/env python3
"""vco bench: the stack's oscillator over its 16 band codes at the ends of the control-voltage
window, its 5.00 GHz lock point and its tuning sensitivities there, with its next stages' loads
(benches/stackrun.py's bench circuit), at the corner and temperature that the sign-off tool gives.
A command bench: prints "name = number" figures, each followed by the run that made it; any
simulation that fails, any missing or garbled output, exits non-zero.

The bias block is stood in for by DC sources set from its own operating point in this run, at this
corner and temperature (StackRun.bias_op, standin_lines: i_vco, i_buf, i_div_hi, stup; vvar and va
through the block's own filter resistors and capacitors), so that a simulated ns costs half as
much; the stand-in was checked once against the real block (docs/notes/vco-bias-standin.md). The
next stages (buffer into 200 fF, the CML dividers, the kit buffers of the band bits) stay the real
cells. Transients step at most TMAX = 8 ps (25 steps a cycle) and every frequency is corrected for
the trapezoidal rule's slowing (stackrun.trap_frequency; docs/notes/vco-trap-step.md: 8 ps
corrected reads within 0.1 MHz of 2 ps corrected, where 4 ps uncorrected read 6 MHz low).

What it runs (schematic):
 1. every code at both window ends (0.35 and 1.35 V): eight transients, one a group of four codes
    sharing b3 b2 and one window end. Each starts from its operating point with b1 b0 closed
    (code 4g + 3), then opens b0, opens b1 and closes b0 again (codes 4g + 2, 4g, 4g + 1): no step
    moves bit 2 or 3, which settle over 30-40 ns (docs/notes/vco-code-steps.md). Plateaus: the
    run-in 17 ns, a b0 step 11 ns, a b1 step 16 ns, each measured over its last 4 ns; a plateau
    whose frequency moves more than 0.5 MHz between its window's halves is run again with twice
    the settling, once. A code that does not oscillate from its operating point at one end is run
    again from the other end, stepped there (an oscillating tank may hold where it cannot start).
 2. the 5.00 GHz lock point: of the codes whose band spans 5.00 GHz, the two whose 0.85 V
    frequency (interpolated between the ends) lies nearest it are measured at 0.85 V (one
    transient each); code_5g is the nearer. On it, five 50 mV points around the estimated lock
    point in one staircase (a 17 ns run-in, then 6 ns plateaus measured over their last 1.5 ns):
    vctrl_5g_v (interpolated), Kvco (local slope, R3) and the capacitance on vctrl (the charge the
    vctrl source delivers on the step into the plateau nearest it, the tank oscillating).
 3. at the lock point: one transient from its operating point (run-in, then +-20 mV on vdda, vvar
    and va, +-0.2 mA into the tail's output, 12 ns plateaus measured over their last 3 ns: the
    tuning sensitivities), one at the other temperature end (drift; the bias stand-in from the
    operating point at that temperature). The settled run-in at the lock point, against the
    staircase's 5.00 GHz there, gives the staircase's lag.
 4. the start-up margin: -gm/2 over the tank's loss at the operating point (two AC runs,
    StackRun.startup_margin) on the lowest-frequency code that reaches 4.80 GHz, at 0.35, 0.85 and
    1.35 V; the least is printed.
The 50 mV sweep of every code whose band touches 4.70-5.10 GHz is not run here: it is `make
tuning` (benches/tuning.py), which also shows where each code's least swing lies in its window.

Figures:
  f_top_ghz, f_bottom_ghz   highest / lowest oscillating frequency over every code at both ends
  overlap_pct               least overlap of adjacent codes whose bands both touch 4.80-5.00 GHz, as
                            a share of the step between them: 100 x (top of the lower band -
                            bottom of the upper) / step; the step is the mean of the two codes'
                            frequency differences at the two window ends
  out_swing_vppd            least buffer output (differential peak to peak into 200 fF) over the
                            measured points between 4.80 and 5.00 GHz (band ends, 0.85 V points,
                            the lock staircase: the least lies at the top of that range,
                            docs/tuning.md)
  tank_swing_vpk            least single-ended peak swing (tank_p, tank_n) over the measured points
                            of the codes whose band reaches into 4.80-5.00 GHz (the least over a
                            window lies at its 0.35 V end, or within 3 mV of it: docs/tuning.md)
  startup_margin            -gm/2 over the tank's loss (above 1 the tank starts), least of the three
  code_5g, vctrl_5g_v, kvco_5g_mhz_per_v, c_vctrl_5g_pf, staircase_lag_mhz   the lock point (above)
  drift_mhz_per_k           (f at the other temperature end - f here) / (T_other - T_here), same
                            code and vctrl, both settled run-ins
  push_vdda_mhz_per_v, kvvar_mhz_per_v, kva_mhz_per_v, ktail_mhz_per_ma   the tuning sensitivities
                            (central differences; the tail's MHz/mA over the stack's own measured
                            supply-current change). The pushing is the stack's with its next
                            stages: the bias stand-in holds the bias outputs, so the bias block's
                            own supply rejection is not in it (docs/notes/vco-bias-standin.md)
  codes_touching            codes whose band (ends) touches 4.70-5.10 GHz
  dead_points               measured points where the tank does not oscillate (0 expected)
  sim_ns, wall_min          the bench's simulated time and wall time

Cost: see signoff/ebepll.toml (the bench's minutes) and docs/notes/vco-ci-time.md.
"""

from __future__ import annotations

import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402
import stackrun  # noqa: E402
from measure import MeasureError, tuning  # noqa: E402
from stackrun import StackRun, Step  # noqa: E402

V_LO, V_HI, STEP_V = 0.35, 1.35, 0.05
GRID = [round(V_LO + k * STEP_V, 4) for k in range(int(round((V_HI - V_LO) / STEP_V)) + 1)]
V_PRESET = 0.85
TOUCH = (4.70e9, 5.10e9)
USE = (4.80e9, 5.00e9)
F_LOCK = 5.00e9
T_ENDS = (-40.0, 125.0)
TMAX = 8e-12                  # 25 steps a 5 GHz cycle, frequencies corrected (trap_frequency)
WIN_S = 4e-9                  # a code plateau's window: 20 cycles, halves for the drift check
LEAD_S = 17e-9                # from the operating point: within ~0.2 MHz at 15 ns (tt, 1.35 V)
# settling after a bank step, by the bit that moves and its direction (tt, 1.35 V, 8 ps, schematic,
# 2026-12-21, docs/notes/vco-code-steps.md): residual <= 0.1 MHz 8 ns after a bit-0 step, 0.1-0.2 MHz
# 12-15 ns after bit 1 opens, 0.2-0.4 MHz 15 ns after it closes; bits 2 and 3 0.2-2 MHz after 30 ns
SETTLE_S = {(0, "open"): 7e-9, (0, "close"): 7e-9, (1, "open"): 12e-9, (1, "close"): 17e-9,
            (2, "open"): 35e-9, (2, "close"): 35e-9, (3, "open"): 40e-9, (3, "close"): 40e-9}
DRIFT_MAX_HZ = 0.5e6          # a plateau whose window halves differ by more is run again, longer
GROUP = stackrun.GROUP_ORDER  # b1 b0 in a group: both closed (operating point), open b0, open b1, close b0
VSTEP_SETTLE_S = 35e-9        # after a 1 V vctrl step (the fallback for a code that will not start)
STAIR_HOLD_S, STAIR_WIN_S = 6e-9, 1.5e-9
SENS_HOLD_S, SENS_WIN_S = 12e-9, 3e-9
D_V, D_I = 0.020, 0.2e-3


def overlap(curves: dict[int, dict[float, float]]) -> tuple[float, int, float, list]:
    """Least overlap of adjacent codes (c, c + 1) both in curves ({code: {vctrl: f}}), as a share
    of the step between them. Code c's band lies above c + 1's. The step is the mean of
    f_c(v) - f_(c+1)(v) over the control voltages both were measured at; the overlap is
    100 x (top of c + 1's band - bottom of c's band) / step. Returns (least %, its lower code, its
    step, [(code, %, step) for every pair]). MeasureError when no pair or no common grid."""
    pairs = []
    for c in sorted(curves):
        if c + 1 not in curves:
            continue
        fu, fd = curves[c], curves[c + 1]
        common = sorted(set(fu) & set(fd))
        if len(common) < 2:
            raise MeasureError(f"codes {c}, {c + 1}: fewer than two common control voltages")
        step = float(np.mean([fu[v] - fd[v] for v in common]))
        if not step > 0:
            raise MeasureError(f"codes {c}, {c + 1}: code {c + 1}'s band is not below code {c}'s")
        pairs.append((c, 100.0 * (max(fd.values()) - min(fu.values())) / step, step))
    if not pairs:
        raise MeasureError(f"no adjacent pair among codes {sorted(curves)}")
    c, ov, st = min(pairs, key=lambda x: x[1])
    return ov, c, st, pairs


def step_settle(prev: int, code: int) -> float:
    """Settling (s) after the band code moves from prev to code: the longest of the bits that move
    (stackrun.bit_settle on this bench's SETTLE_S)."""
    try:
        return stackrun.bit_settle(prev, code, SETTLE_S)
    except stackrun.StackRunError as err:
        raise MeasureError(str(err)) from err


def group_codes(g: int) -> list[int]:
    """The four codes sharing b3 b2 = g, in the order a group transient visits them
    (stackrun.group_order)."""
    if not 0 <= g <= 3:
        raise MeasureError(f"group {g}")
    return stackrun.group_order(range(4 * g, 4 * g + 4))


def lock_candidates(ends: dict[int, tuple[float, float]], f_lock: float = F_LOCK, n: int = 2) -> list[int]:
    """Codes whose band (f at 0.35 V, f at 1.35 V) spans f_lock, the n whose linearly interpolated
    0.85 V frequency lies nearest it first. MeasureError when no band spans it."""
    span = [c for c, (lo, hi) in ends.items() if lo <= f_lock <= hi]
    if not span:
        raise MeasureError(f"no code's band spans {f_lock / 1e9:.3f} GHz")
    frac = (V_PRESET - V_LO) / (V_HI - V_LO)
    est = {c: ends[c][0] + frac * (ends[c][1] - ends[c][0]) for c in span}
    return sorted(span, key=lambda c: (abs(est[c] - f_lock), c))[:n]


def lock_grid(v_points: list[float], f_points: list[float], f_lock: float = F_LOCK, n: int = 5) -> list[float]:
    """n points of the 50 mV grid around the control voltage at which the quadratic through the
    (v, f) points reaches f_lock (clipped to the window)."""
    if len(v_points) != 3 or len(f_points) != 3:
        raise MeasureError("three points are needed for the lock point's estimate")
    a, b, c = np.polyfit(v_points, f_points, 2)
    roots = [r.real for r in np.roots([a, b, c - f_lock]) if abs(r.imag) < 1e-12 and V_LO - 0.1 <= r.real <= V_HI + 0.1]
    if not roots:
        raise MeasureError(f"the curve through {list(zip(v_points, f_points))} does not reach {f_lock}")
    v_est = min(roots, key=lambda r: abs(r - V_PRESET))
    k = int(np.argmin([abs(g - v_est) for g in GRID]))
    k0 = min(max(k - n // 2, 0), len(GRID) - n)
    return GRID[k0:k0 + n]


class VcoBench:
    def __init__(self) -> None:
        self.run = pll.Run()
        self.sr = StackRun(self.run)
        self.temp = self.sr.run_temp()
        self.sch = f"schematic, corner {self.run.corner}, {self.temp:g} C"
        self.points: list[tuple[str, stackrun.Plateau]] = []   # (kind, plateau) of every measured point
        self.ends: dict[int, dict[float, stackrun.Plateau]] = {}
        self.runs: list[stackrun.Result] = []
        self.bias: dict[float, stackrun.BiasOp] = {}
        self.t0 = time.time()

    # ------------------------------------------------------------------ runs

    def bias_at(self, temp: float) -> stackrun.BiasOp:
        if temp not in self.bias:
            self.bias[temp] = self.sr.bias_op(f"vco_biasop_{temp:g}", temp=None if temp == self.temp else temp)
        return self.bias[temp]

    def transient(self, steps: list[Step], name: str, temp: float | None = None, **kw) -> stackrun.Result:
        res = self.sr.run_steps(steps, name, temp=temp, bias=self.bias_at(self.temp if temp is None else temp),
                                tmax=TMAX, trap_correct=True, first_shift_s=0.5 * TMAX, **kw)
        self.runs.append(res)
        return res

    def group(self, g: int, v: float) -> list[stackrun.Plateau]:
        """The four codes of group g at window end v, from the operating point (see the module)."""
        codes = group_codes(g)
        scale = 1.0
        for attempt in range(2):
            steps = stackrun.group_steps([(v, codes)], LEAD_S - WIN_S, WIN_S, SETTLE_S, VSTEP_SETTLE_S, scale)
            res = self.transient(steps, f"vco_g{g}_v{v:.2f}" + ("_long" if attempt else ""))
            moving = [p for p in res.plateaus if p.oscillating and abs(p.df_halves_hz) > DRIFT_MAX_HZ]
            if not moving:
                return res.plateaus
            self.run.note(f"group {g} at {v} V: unsettled " + "; ".join(p.describe() for p in moving))
            scale = 2.0
        raise pll.BenchError(f"codes {codes} at {v} V: still moving by more than {DRIFT_MAX_HZ / 1e6:g} MHz "
                             "between the window's halves with twice the settling")

    def from_other_end(self, code: int, v: float) -> stackrun.Plateau:
        """A code that did not oscillate from its operating point at v: started at the other end,
        then stepped to v."""
        other = V_HI if v == V_LO else V_LO
        steps = [Step(code, other, LEAD_S, LEAD_S - WIN_S),
                 Step(code, v, VSTEP_SETTLE_S + WIN_S, VSTEP_SETTLE_S)]
        res = self.transient(steps, f"vco_c{code}_v{other:.2f}_to_{v:.2f}")
        self.run.note(f"code {code}: no oscillation from the operating point at {v} V; from {other} V: "
                      + res.plateaus[1].describe())
        return res.plateaus[1]

    def band_ends(self) -> None:
        for v in (V_HI, V_LO):
            for g in range(4):
                for p in self.group(g, v):
                    self.ends.setdefault(p.step.code, {})[v] = p
        for c in range(16):
            for v in (V_LO, V_HI):
                if not self.ends[c][v].oscillating and self.ends[c][V_HI + V_LO - v].oscillating:
                    self.ends[c][v] = self.from_other_end(c, v)
        for c in range(16):
            for v in (V_LO, V_HI):
                self.points.append(("end", self.ends[c][v]))

    def band(self, c: int) -> tuple[float, float] | None:
        lo, hi = self.ends[c][V_LO], self.ends[c][V_HI]
        if not (lo.oscillating and hi.oscillating):
            return None
        return lo.f_hz, hi.f_hz

    def single(self, code: int, v: float, name: str, temp: float | None = None, extra: list[Step] = ()):
        return self.transient([Step(code, v, LEAD_S, LEAD_S - WIN_S)] + list(extra), name, temp=temp)

    # ------------------------------------------------------------------ figures

    def main(self) -> int:
        figs: list[tuple[str, float, str]] = []

        def fig(name, value, src):
            if value is None or not math.isfinite(float(value)):
                raise pll.BenchError(f"figure {name} is {value}")
            figs.append((name, float(value), src))

        self.band_ends()
        bands = {c: self.band(c) for c in range(16)}
        osc = [p for _, p in self.points if p.oscillating]
        dead = [p for _, p in self.points if not p.oscillating]
        for p in dead:
            self.run.note(f"dead: {p.describe()}")
        src = f"vco_g*: every code at 0.35 and 1.35 V ({self.sch})"
        fig("f_top_ghz", max(p.f_hz for p in osc) / 1e9, src + ", highest oscillating point")
        fig("f_bottom_ghz", min(p.f_hz for p in osc) / 1e9, src + ", lowest oscillating point")
        fig("dead_points", len(dead), src + ", band ends with no oscillation")
        touching = [c for c, b in bands.items() if b and b[1] >= TOUCH[0] and b[0] <= TOUCH[1]]
        fig("codes_touching", len(touching), f"codes {touching} touch 4.70-5.10 GHz at their ends ({self.sch})")
        use = [c for c, b in bands.items() if b and b[1] >= USE[0] and b[0] <= USE[1]]
        curves = {c: {v: self.ends[c][v].f_hz for v in (V_LO, V_HI)} for c in use}
        worst = overlap(curves)
        for c, ov, step in worst[3]:
            self.run.note(f"overlap codes {c}/{c + 1}: step {step / 1e6:.2f} MHz, overlap {ov:.1f} %")
        fig("overlap_pct", worst[0], f"codes {worst[1]}/{worst[1] + 1}, step {worst[2] / 1e6:.1f} MHz (mean of "
            f"the differences at 0.35 and 1.35 V; least over codes {use}; {self.sch})")

        # the lock point
        cands = lock_candidates({c: b for c, b in bands.items() if b})
        at_pre = {}
        for c in cands:
            p = self.single(c, V_PRESET, f"vco_c{c}_v{V_PRESET:.2f}").plateaus[0]
            if not p.oscillating:
                raise pll.BenchError(f"code {c}: no oscillation at {V_PRESET} V")
            self.points.append(("preset", p))
            at_pre[c] = p
        code5 = min(at_pre, key=lambda c: (abs(at_pre[c].f_hz - F_LOCK), c))
        grid = lock_grid([V_LO, V_PRESET, V_HI],
                         [self.ends[code5][V_LO].f_hz, at_pre[code5].f_hz, self.ends[code5][V_HI].f_hz])
        for attempt in range(2):
            steps = [Step(code5, grid[0], LEAD_S, LEAD_S - STAIR_WIN_S)]
            steps += [Step(code5, v, STAIR_HOLD_S, STAIR_HOLD_S - STAIR_WIN_S) for v in grid[1:]]
            res = self.transient(steps, f"vco_lock_c{code5}" + (f"_{attempt + 1}" if attempt else ""))
            pl = res.plateaus
            if not all(p.oscillating for p in pl):
                raise pll.BenchError(f"code {code5}: no oscillation on the lock staircase")
            f_tab = np.array([p.f_hz for p in pl])
            if f_tab[0] <= F_LOCK <= f_tab[-1]:
                break
            k = GRID.index(grid[0]) + (2 if F_LOCK > f_tab[-1] else -2)
            k = min(max(k, 0), len(GRID) - len(grid))
            if GRID[k:k + len(grid)] == grid:
                raise pll.BenchError(f"code {code5}: 5.00 GHz lies outside its window ({f_tab[0]:.4g}-{f_tab[-1]:.4g} Hz)")
            grid = GRID[k:k + len(grid)]
        else:
            raise pll.BenchError(f"code {code5}: the lock staircase did not reach 5.00 GHz")
        for p in pl:
            self.points.append(("lock", p))
        v_tab = np.array([p.step.vctrl for p in pl])
        try:
            v5 = tuning.interp_v_for_f(v_tab, f_tab, F_LOCK)
            kv = tuning.local_slope(v_tab, f_tab, v5)
        except MeasureError as err:
            raise pll.BenchError(f"code {code5}: no 5.00 GHz lock point ({err})") from err
        near = min((p for p in pl if p.c_vctrl_f is not None), key=lambda p: abs(p.step.vctrl - v5))
        srcl = f"vco_lock_c{code5}: 50 mV staircase {grid[0]}-{grid[-1]} V ({self.sch})"
        fig("code_5g", code5, f"codes {sorted(at_pre)} at 0.85 V: {', '.join(f'{c}: {at_pre[c].f_hz / 1e9:.4f} GHz' for c in sorted(at_pre))}"
            f"; the nearest 5.00 GHz ({self.sch})")
        fig("vctrl_5g_v", v5, srcl + ", interpolated")
        fig("kvco_5g_mhz_per_v", kv / 1e6, srcl + ", local slope (R3)")
        fig("c_vctrl_5g_pf", near.c_vctrl_f * 1e12, srcl + f", charge on the step into {near.step.vctrl:.2f} V, "
            "tank oscillating (wells and 150 um of wire)")

        # swings over the points measured
        in_use = [p for p in osc + [p for k, p in self.points if k in ("preset", "lock")]
                  if USE[0] <= p.f_hz <= USE[1]]
        if not in_use:
            raise pll.BenchError("no measured point between 4.80 and 5.00 GHz")
        w = min(in_use, key=lambda p: p.out_vppd)
        fig("out_swing_vppd", w.out_vppd, f"code {w.step.code}, {w.step.vctrl:.2f} V, {w.f_hz / 1e9:.4f} GHz: least "
            f"over the {len(in_use)} measured points in 4.80-5.00 GHz ({self.sch})")
        sw = [p for k, p in self.points if p.step.code in use]
        wsw = min(sw, key=lambda p: p.swing_vpk)
        fig("tank_swing_vpk", wsw.swing_vpk, f"code {wsw.step.code}, {wsw.step.vctrl:.2f} V: least single-ended "
            f"peak over the {len(sw)} measured points of codes {use} ({self.sch})")

        # sensitivities, lag and drift at the lock point
        vlock = round(v5, 4)
        sens, f_here = self.sensitivities(code5, vlock)
        for k, (val, s) in sens.items():
            fig(k, val, s)
        fig("staircase_lag_mhz", (F_LOCK - f_here) / 1e6, f"vco_lock_c{code5}'s 5.00 GHz at {vlock:.4f} V minus "
            f"the settled run-in of vco_sens there ({f_here / 1e9:.5f} GHz; {self.sch})")
        other = T_ENDS[1] if self.temp < 0.5 * sum(T_ENDS) else T_ENDS[0]
        pd = self.single(code5, vlock, "vco_drift", temp=other).plateaus[0]
        if not pd.oscillating:
            raise pll.BenchError(f"no oscillation at {other} C, code {code5}, {vlock} V")
        fig("drift_mhz_per_k", (pd.f_hz - f_here) / (other - self.temp) / 1e6,
            f"code {code5}, {vlock:.4f} V: {f_here / 1e9:.5f} GHz here, {pd.f_hz / 1e9:.5f} GHz at {other:g} C "
            f"(vco_drift.sp sets the temperature, the bias stand-in from its operating point there; {self.sch})")

        # start-up margin on the lowest-frequency code that reaches 4.80 GHz at its top
        c48 = max(c for c, b in bands.items() if b and b[1] >= USE[0])
        ms = []
        for v in (V_LO, V_PRESET, V_HI):
            m = self.sr.startup_margin(c48, v, f"vco_margin_c{c48}_v{v:.2f}", points=401, bias=self.bias_at(self.temp))
            self.run.note(f"start-up margin code {c48} {v} V: f0 {m['f0'] / 1e9:.4f} GHz, loss {m['g_loss'] * 1e3:.3f} mS,"
                          f" gm/2 {m['gm_half'] * 1e3:.3f} mS, margin {m['margin']:.3f}")
            ms.append((m["margin"], v, m))
        mw = min(ms, key=lambda x: x[0])
        fig("startup_margin", mw[0], f"code {c48} (lowest-frequency code reaching 4.80 GHz), least of 0.35/0.85/1.35 V"
            f" at {mw[1]:.2f} V: gm/2 {mw[2]['gm_half'] * 1e3:.2f} mS over the tank's loss {mw[2]['g_loss'] * 1e3:.2f} mS"
            f" at {mw[2]['f0'] / 1e9:.3f} GHz (AC at the operating point, {self.sch})")
        self.write_table()
        sim_ns = sum(r.plateaus[-1].t_to for r in self.runs) * 1e9
        fig("sim_ns", sim_ns, f"simulated time of the bench's transients ({len(self.runs)} runs, steps of at most "
            f"{TMAX * 1e12:g} ps)")
        fig("wall_min", (time.time() - self.t0) / 60, "this bench's wall time, this machine")
        for name, value, s in figs:
            print(f"{name} = {value:.6g}")
            print(f"  made by: {s}")
        return 0

    def write_table(self) -> None:
        """Every measured point: vco_table.csv in the run folder (benches/tuning.py reads it)."""
        with open(self.run.dir / "vco_table.csv", "w") as fh:
            fh.write(f"# vco bench points, {self.sch}\n")
            fh.write("kind,code,vctrl_v,f_ghz,swing_vpk,out_vppd,c_vctrl_ff,count_1to2\n")
            for kind, p in self.points:
                f = f"{p.f_hz / 1e9:.6f}" if p.oscillating else "nan"
                cv = f"{p.c_vctrl_f * 1e15:.2f}" if p.c_vctrl_f is not None else "nan"
                d = "nan" if p.div is None else str(int(p.div.locked))
                fh.write(f"{kind},{p.step.code},{p.step.vctrl:.4f},{f},{p.swing_vpk:.4f},{p.out_vppd:.4f},{cv},{d}\n")

    def sensitivities(self, code: int, v: float) -> tuple[dict, float]:
        h, sw = SENS_HOLD_S, SENS_HOLD_S - SENS_WIN_S
        vdd = self.run.vdd
        knobs = [("push_vdda_mhz_per_v", dict(vdda=vdd + D_V), dict(vdda=vdd - D_V), D_V),
                 ("kvvar_mhz_per_v", dict(dvvar=D_V), dict(dvvar=-D_V), D_V)]
        if self.sr.has_va:
            knobs.append(("kva_mhz_per_v", dict(dva=D_V), dict(dva=-D_V), D_V))
        knobs.append(("ktail_mhz_per_ma", dict(di_tail=D_I), dict(di_tail=-D_I), None))
        extra = []
        for _, up, dn, _ in knobs:
            extra += [Step(code, v, h, sw, **up), Step(code, v, h, sw, **dn)]
        res = self.single(code, v, "vco_sens", extra=extra)
        lead = res.plateaus[0]
        if not lead.oscillating:
            raise pll.BenchError(f"vco_sens: no oscillation at code {code}, {v} V")
        self.points.append(("sens", lead))
        out = {}
        src = f"vco_sens.sp, code {code}, {v:.4f} V, +-20 mV / +-0.2 mA, 12 ns plateaus ({self.sch})"
        for k, (name, _, _, dv) in enumerate(knobs):
            pu, pd = res.plateaus[1 + 2 * k], res.plateaus[2 + 2 * k]
            if not (pu.oscillating and pd.oscillating):
                raise pll.BenchError(f"vco_sens: no oscillation on the {name} plateaus")
            df = pu.f_hz - pd.f_hz
            if dv is None:
                di = pu.i_ma["stack"] - pd.i_ma["stack"]
                if abs(di) < 0.2:
                    raise pll.BenchError(f"vco_sens: the stack's current moved only {di:.3f} mA")
                out[name] = (df / 1e6 / di, src + f"; stack current {di:+.3f} mA")
            else:
                out[name] = (df / 1e6 / (2 * dv), src)
        if not self.sr.has_va:
            self.run.note("kva_mhz_per_v: the stack has no va port; not measured")
        return out, lead.f_hz


if __name__ == "__main__":
    try:
        sys.exit(VcoBench().main())
    except (pll.BenchError, MeasureError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
