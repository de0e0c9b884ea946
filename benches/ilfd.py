#!/usr/bin/env python3
"""ilfd bench: does the stack's injection-locked divider divide by exactly 2 (design review R9,
R15) on every code whose band touches 4.70-5.10 GHz, with its bank on that code, at both ends and
the middle of the control-voltage window (0.35, 0.85, 1.35 V)? A command bench on
benches/stackrun.py's bench circuit (stack, coil, the bias block stood in for from its own
operating point in this run, next-stage loads), at the corner and temperature the sign-off tool
gives; prints "name = number" figures, each followed by the run that made it.

Every point is judged by measure.divide.check_divide (R15) over a window of at least 100 ns once
settled: the divided edges count exactly one for every two tank edges and their phase to every
second tank edge stays within 2 degrees peak to peak. Each point is simulated once (a point the
settling judgement rejects excepted, below).

How (the vco bench's method, shared in benches/stackrun.py): one transient a group of codes (the
four codes that share b3 b2; stackrun.group_steps) at one or two control voltages, so that no step
moves bit 2 or 3; the tank keeps running from one plateau to the next. Steps of at most TMAX =
16 ps (the tank's frequency corrected for the trapezoidal rule, stackrun.trap_frequency); the
phase read at 4 to 24 ps is compared in docs/notes/ilfd-time-step.md. Settling before each
window: LEAD_S from the operating point, CODE_SETTLE_S by the bank bit that moves, VSTEP_SETTLE_S
after a 0.5 V step of vctrl (the divider's phase measured against its final value after each kind
of step: docs/notes/ilfd-settling.md).

The walk (no code measured that is clearly outside, no point measured twice):
 1. the group of code 8 at 1.35 V, then at 0.35 V those of its codes whose 1.35 V end reaches
    4.70 GHz (two transients): these codes' bands, and the step from code to code at each end.
 2. upward in frequency (lower codes): a code touches while its 0.35 V end is at most 5.10 GHz.
    The next group's codes whose 0.35 V end, extrapolated from the two nearest measured codes,
    lies below 5.10 GHz + a margin (20 MHz and 8 MHz a code of distance) are measured at 0.35 V
    (one transient); those that touch are kept; the walk goes on to the next group while the
    group's last code touched.
    Downward likewise at 1.35 V against 4.70 GHz. A code measured at its deciding end that does
    not touch costs one point (at most one group's worth on each side).
 3. a code's other end is known to touch from the order of the bands (a lower code lies higher at
    both ends), or else it is measured first (one transient a group); then the remaining points of
    every code that touches (0.85 V, and the other end), one transient a group.
 4. settled, judged: a point whose divider phase moves by more than SETTLED_DEG between the
    first and the last tenth of its window (measure.divide's drift_deg), or whose tank moves by more
    than SETTLED_DF_HZ between the window's halves, was still settling: its group's such points are
    run again, once, with twice the settling; one still moving after that is counted as not
    dividing (R15 asks for a settled window).

Figures (schematic):
  f_low_ghz, f_high_ghz   the unbroken range through 4.9 GHz (claimed_range): tested points are
                          ordered by their tank frequency; the range is claimed only between tested
                          points and only over a run of consecutive points that all divide. When
                          the tested point nearest 4.9 GHz on one side does not divide, the figure
                          is 4.9 (it fails its row). Points of every code count: at a frequency two
                          codes reach, both must divide.
  points_tested, points_failed, worst_phase_pp_deg, worst_drift_deg   the count, the failures, the
                          largest phase excursion and settling drift among the points that divide
  codes_touching          the codes whose band (measured ends) touches 4.70-5.10 GHz
  points_rerun            points run again with twice the settling (step 4)
  sim_ns, wall_min        the bench's simulated time and wall time

Cost: see signoff/ebepll.toml (the bench's minutes) and docs/notes/ilfd-ci-time.md.
"""

from __future__ import annotations

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402
import stackrun  # noqa: E402
from measure import MeasureError, divide  # noqa: E402
from stackrun import StackRun, group_of, group_order, group_steps  # noqa: E402

V_LO, V_MID, V_HI = 0.35, 0.85, 1.35
TOUCH = (4.70e9, 5.10e9)
F_MID = 4.90e9
START_CODE = 8
TMAX = 16e-12                # docs/notes/ilfd-time-step.md: the phase read within 0.1 deg of 4 ps
WIN_S = divide.MIN_WINDOW_S + 0.5e-9   # R15's 100 ns between the plateau's first and last tank edges
# settling before a window (docs/notes/ilfd-settling.md, 16 ps steps): the divider's phase within
# 0.3 deg of its final value 5 ns after a b0 or vctrl step and 8 ns after the operating point (tt,
# 27 C); after b1 closes the tank is still 30 MHz off at 6 ns and within 0.9 MHz at 15 ns, the
# phase within 0.15 deg (slow, 125 C: the bank's drains fall through the kit's high resistors);
# after b1 opens within 0.9 MHz at 10 ns (docs/notes/ilfd-b1-close-slow.md)
LEAD_S = 10e-9               # from the operating point: the tank's start and the divider's lock
CODE_SETTLE_S = {(0, "open"): 6e-9, (0, "close"): 6e-9, (1, "open"): 10e-9, (1, "close"): 15e-9}
VSTEP_SETTLE_S = 6e-9        # after a 0.5 V step of vctrl (phase within 0.1 deg at 3 ns, slow, 125 C)
SETTLED_DEG = 0.5            # a quarter of R15's bound: the phase's move across a settled window
SETTLED_DF_HZ = 1e6          # the tank's frequency, second half of the window minus the first
# a band end extrapolated from the two nearest measured codes: 4-10 MHz off one and two codes out
# (tt, 27 C, the vco bench's ends, 2026-12-21); the margin grows with the distance
PREDICT_MARGIN_HZ, PREDICT_MARGIN_PER_CODE_HZ = 20e6, 8e6


def claimed_range(points: list[tuple[float, bool]], f_mid: float = F_MID) -> tuple[float, float]:
    """(f_low, f_high) of the unbroken range through f_mid over tested points (frequency, divides).

    Downward: the points at or below f_mid, from the highest down, while they divide; f_low is the
    last of that run (f_mid if the first fails or there is none). Upward likewise above f_mid."""
    if not points:
        raise MeasureError("no tested points")
    for f, ok in points:
        if not (isinstance(f, float) and math.isfinite(f) and f > 0):
            raise MeasureError(f"frequency {f!r} is not a positive number")
    # at one frequency a point that does not divide comes first: it ends the run there
    below = sorted((p for p in points if p[0] <= f_mid), key=lambda p: (-p[0], p[1]))
    above = sorted((p for p in points if p[0] > f_mid), key=lambda p: (p[0], p[1]))
    f_low = f_mid
    for f, ok in below:
        if not ok:
            break
        f_low = f
    f_high = f_mid
    for f, ok in above:
        if not ok:
            break
        f_high = f
    return f_low, f_high


def extrapolate(known: dict[int, float], code: int) -> float:
    """A band end of `code` extrapolated linearly from the two measured codes nearest it on its
    side ({code: Hz}, at one control voltage). MeasureError with fewer than two."""
    side = sorted((c for c in known if (c > code) == (min(known) > code)), key=lambda c: abs(c - code))
    if len(side) < 2:
        raise MeasureError(f"code {code}: fewer than two measured codes beside it ({sorted(known)})")
    c1, c2 = side[0], side[1]
    return known[c1] + (code - c1) * (known[c2] - known[c1]) / (c2 - c1)


def touches(f_lo: float | None, f_hi: float | None) -> bool | None:
    """Whether a band (its 0.35 V and 1.35 V ends, Hz; None where not measured or not oscillating)
    touches 4.70-5.10 GHz: False as soon as one measured end decides it, None while undecided."""
    if f_lo is not None and f_lo > TOUCH[1]:
        return False
    if f_hi is not None and f_hi < TOUCH[0]:
        return False
    if f_lo is not None and f_hi is not None:
        return True
    return None


class IlfdBench:
    def __init__(self) -> None:
        self.run = pll.Run()
        self.sr = StackRun(self.run)
        self.temp = self.sr.run_temp()
        self.sch = f"schematic, corner {self.run.corner}, {self.temp:g} C"
        self.points: dict[tuple[int, float], stackrun.Plateau] = {}
        self.retried: set[tuple[int, float]] = set()
        self.runs: list[stackrun.Result] = []
        self.t0 = time.time()
        self.bias = self.sr.bias_op("ilfd_biasop")

    # ------------------------------------------------------------------ runs

    def transient(self, levels: list[tuple[float, list[int]]], name: str, scale: float = 1.0) -> None:
        """One transient through one group's codes at the levels; every plateau is a point."""
        steps = group_steps(levels, LEAD_S, WIN_S, CODE_SETTLE_S, VSTEP_SETTLE_S, scale)
        for s in steps:
            key = (s.code, s.vctrl)
            if key in self.points and scale == 1.0:
                raise pll.BenchError(f"code {s.code} at {s.vctrl} V would be simulated twice")
        res = self.sr.run_steps(steps, name, r15=True, bias=self.bias, tmax=TMAX, trap_correct=True,
                                first_shift_s=0.5 * TMAX)
        self.runs.append(res)
        for p in res.plateaus:
            if p.oscillating and not p.div.r15:
                raise pll.BenchError(f"{name}: code {p.step.code} at {p.step.vctrl} V: the window was not R15's")
            self.points[(p.step.code, p.step.vctrl)] = p

    def f(self, code: int, v: float) -> float | None:
        p = self.points.get((code, v))
        return p.f_hz if p is not None and p.oscillating else None

    def touching(self, code: int) -> bool | None:
        """Whether code's band touches 4.70-5.10 GHz, from its own measured ends and, for an end not
        measured, its neighbours' (the bands are ordered: a lower code lies higher at both ends, so
        a lower code's 0.35 V end at most 5.10 GHz puts this one's below it, and a higher code's 1.35 V
        end at least 4.70 GHz puts this one's above it). None while undecided."""
        lo, hi = self.f(code, V_LO), self.f(code, V_HI)
        if (code, V_LO) in self.points and lo is None or (code, V_HI) in self.points and hi is None:
            return False                     # an end that does not oscillate: not a band
        # plain bools: a numpy False is not `False` (the tests below compare by identity)
        if lo is None:
            lo_ok = any(c < code and float(self.f(c, V_LO) or math.inf) <= TOUCH[1] for c, v in self.points) or None
        else:
            lo_ok = bool(float(lo) <= TOUCH[1])
        if hi is None:
            hi_ok = any(c > code and float(self.f(c, V_HI) or 0.0) >= TOUCH[0] for c, v in self.points) or None
        else:
            hi_ok = bool(float(hi) >= TOUCH[0])
        if lo_ok is False or hi_ok is False:
            return False
        return True if lo_ok and hi_ok else None

    def side(self, direction: int) -> None:
        """Extend the walk by groups: direction -1 toward lower codes (higher frequencies, decided
        at 0.35 V against 5.10 GHz), +1 toward higher codes (decided at 1.35 V against 4.70 GHz).
        With fewer than two measured ends to extrapolate from, the group's four codes are measured."""
        v_dec = V_LO if direction < 0 else V_HI
        g = group_of(START_CODE) + direction
        while 0 <= g <= 3:
            known = {c: self.f(c, v_dec) for c, v in self.points if v == v_dec and self.f(c, v_dec) is not None}
            cands = []
            for c in range(4 * g, 4 * g + 4):
                if len(known) < 2:
                    self.run.note(f"code {c}: fewer than two measured {v_dec} V ends to extrapolate from: measured")
                    cands.append(c)
                    continue
                f_pred = extrapolate(known, c)
                margin = PREDICT_MARGIN_HZ + PREDICT_MARGIN_PER_CODE_HZ * min(abs(c - k) for k in known)
                inside = (f_pred <= TOUCH[1] + margin if direction < 0 else f_pred >= TOUCH[0] - margin)
                self.run.note(f"code {c}: {v_dec} V end extrapolated to {f_pred / 1e9:.4f} GHz"
                              f" ({'measured' if inside else 'not measured: clearly outside'})")
                if inside:
                    cands.append(c)
            if not cands:
                return
            self.transient([(v_dec, cands)], f"ilfd_g{g}_v{v_dec:.2f}")
            far = 4 * g if direction < 0 else 4 * g + 3
            if far not in cands or not self._decided_touch(far, v_dec):
                return
            g += direction

    def _decided_touch(self, code: int, v_dec: float) -> bool:
        f = self.f(code, v_dec)
        if f is None:
            return False
        return f <= TOUCH[1] if v_dec == V_LO else f >= TOUCH[0]

    def walk(self) -> list[int]:
        """The points (see the module). Returns the codes whose band touches 4.70-5.10 GHz."""
        g0 = group_of(START_CODE)
        codes0 = list(range(4 * g0, 4 * g0 + 4))
        # the start group's 1.35 V ends first: a code whose top lies below 4.70 GHz needs no more
        self.transient([(V_HI, codes0)], f"ilfd_g{g0}_v{V_HI:.2f}")
        lo0 = [c for c in codes0 if self.touching(c) is not False]
        if lo0:
            self.transient([(V_LO, lo0)], f"ilfd_g{g0}_v{V_LO:.2f}")
        self.side(-1)
        self.side(+1)
        # the other end of a code that the order of the bands does not decide, then the rest
        for rnd in range(2):
            open_ = [c for c in sorted({k[0] for k in self.points}) if self.touching(c) is None]
            if not open_:
                break
            for g in sorted({group_of(c) for c in open_}):
                for v in (V_LO, V_HI):
                    cs = [c for c in open_ if group_of(c) == g and (c, v) not in self.points]
                    if cs:
                        self.transient([(v, cs)], f"ilfd_g{g}_v{v:.2f}_end")
        touching = [c for c in sorted({k[0] for k in self.points}) if self.touching(c)]
        undecided = [c for c in sorted({k[0] for k in self.points}) if self.touching(c) is None]
        if undecided:
            raise pll.BenchError(f"codes {undecided}: whether their bands touch 4.70-5.10 GHz is undecided")
        if not touching:
            raise pll.BenchError("no code's band touches 4.70-5.10 GHz")
        for g in sorted({group_of(c) for c in touching}):
            cs = [c for c in touching if group_of(c) == g]
            levels = []
            for v in (V_LO, V_MID, V_HI):
                need = [c for c in cs if (c, v) not in self.points]
                if need:
                    levels.append((v, need))
            if levels:
                # an end already measured: the middle first, then the other end
                levels.sort(key=lambda lv: 0 if lv[0] == V_MID else 1)
                self.transient(levels, f"ilfd_g{g}_rest")
        return touching

    @staticmethod
    def settled(p) -> bool:
        """A point's window began settled: its divider's phase moves by at most SETTLED_DEG between
        the window's first and last tenth, and the tank's frequency by at most SETTLED_DF_HZ between
        its halves. A point that does not divide and whose drift could not be read is judged by R15
        alone."""
        d = p.div.drift_deg
        if not math.isfinite(d):
            return not p.div.locked
        return abs(d) <= SETTLED_DEG and p.df_halves_hz is not None and abs(p.df_halves_hz) <= SETTLED_DF_HZ

    def settle_check(self, touching: list[int]) -> None:
        """Points still settling (divider phase drift over the window > SETTLED_DEG) run again once
        with twice the settling, one transient a group and control voltage."""
        moving = [k for k, p in self.points.items() if p.oscillating and p.div is not None
                  and not self.settled(p)]
        for g in sorted({group_of(c) for c, _ in moving}):
            for v in (V_LO, V_MID, V_HI):
                cs = [c for c, vv in moving if vv == v and group_of(c) == g]
                if not cs:
                    continue
                for c in cs:
                    p = self.points[(c, v)]
                    self.run.note(f"code {c} at {v} V: phase drift {p.div.drift_deg:+.2f} deg, tank drift "
                                  f"{p.df_halves_hz / 1e6:+.2f} MHz over its window (bounds {SETTLED_DEG} deg, "
                                  f"{SETTLED_DF_HZ / 1e6:g} MHz): run again with twice the settling")
                    self.retried.add((c, v))
                self.transient([(v, group_order(cs))], f"ilfd_g{g}_v{v:.2f}_settle", scale=2.0)

    # ------------------------------------------------------------------ figures

    def main(self) -> int:
        touching = self.walk()
        self.settle_check(touching)
        pts, failed = [], []
        worst_pp = worst_drift = 0.0
        for (code, v), p in sorted(self.points.items()):
            if not p.oscillating:
                failed.append(f"code {code} {v:.2f} V: no oscillation")
                continue
            ok = p.div.locked
            reason = p.div.reason
            if ok and not self.settled(p):
                ok, reason = False, (f"not settled with twice the settling: phase drift {p.div.drift_deg:+.2f} deg,"
                                     f" tank drift {p.df_halves_hz / 1e6:+.2f} MHz")
            pts.append((float(p.f_hz), ok))
            self.run.note(f"ilfd code {code} {v:.2f} V {p.f_hz / 1e9:.5f} GHz: "
                          f"{'divides' if ok else 'NOT: ' + reason} (phase {p.div.phase_deg:.1f}, pp "
                          f"{p.div.phase_pp_deg:.3f} deg, drift {p.div.drift_deg:+.3f} deg, {p.div.n_div} divided "
                          f"edges, tank drift {p.df_halves_hz / 1e6:+.3f} MHz)")
            if ok:
                worst_pp = max(worst_pp, p.div.phase_pp_deg)
                worst_drift = max(worst_drift, abs(p.div.drift_deg))
            else:
                failed.append(f"code {code} {v:.2f} V {p.f_hz / 1e9:.4f} GHz: {reason}")
        f_low, f_high = claimed_range(pts)
        sim_ns = sum(r.plateaus[-1].t_to for r in self.runs) * 1e9
        src = (f"ilfd_g*: codes {sorted({c for c, _ in self.points})} (R15 over 100 ns at 0.35/0.85/1.35 V, "
               f"{len(pts)} points, {TMAX * 1e12:g} ps steps; {self.sch})")
        figs = [("f_low_ghz", f_low / 1e9, src + ", lowest end of the unbroken range through 4.9 GHz"),
                ("f_high_ghz", f_high / 1e9, src + ", highest end of the unbroken range through 4.9 GHz"),
                ("points_tested", float(len(pts)), src),
                ("points_failed", float(len(failed)), "; ".join(failed) or "none"),
                ("worst_phase_pp_deg", worst_pp, src + ", largest phase excursion of a dividing point"),
                ("worst_drift_deg", worst_drift, src + ", largest phase drift across the window of a dividing point"),
                ("codes_touching", float(len(touching)), f"codes {touching} ({self.sch})"),
                ("points_rerun", float(len(self.retried)), "points run again with twice the settling"),
                ("sim_ns", sim_ns, f"simulated time of the bench's transients ({len(self.runs)} runs)"),
                ("wall_min", (time.time() - self.t0) / 60, "this bench's wall time, this machine")]
        for name, value, s in figs:
            print(f"{name} = {value:.6g}")
            print(f"  made by: {s}")
        return 0


if __name__ == "__main__":
    try:
        sys.exit(IlfdBench().main())
    except (pll.BenchError, MeasureError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
