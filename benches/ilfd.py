#!/usr/bin/env python3
"""ilfd bench: does the stack's injection-locked divider divide by exactly 2 (design review R9,
R15) on every code whose band touches 4.70-5.10 GHz, with its bank on that code, at both ends and
the middle of the control-voltage window? A command bench on benches/stackrun.py's bench circuit
(stack, coil, bias, next-stage loads), at the corner and temperature the sign-off tool gives;
prints "name = number" figures, each followed by the run that made it.

Each code is one ngspice transient: a lead-in at 0.35 V (the tank's start, 25 ns), then 0.85 V and
1.35 V, each point settled for 25 ns and then judged by measure.divide.check_divide (R15) over a
100 ns window: the divided edges count exactly one for every two tank edges and their phase to
every second tank edge stays within 2 degrees peak to peak. After a 0.5 V step the tank's
frequency still moves by ~1 MHz at 25 ns (docs/notes/vco-plateaus.md), which moves a locked
divider's phase by well under a degree; a 100 ns window catches every beat of up to 100 ns by its
count, and slower beats by their phase unless the window sits on the beat's bottleneck
(measure/divide.py says how far). Codes are walked outward from code 8; a code whose band lies above the
last one touches while its low end (0.35 V) is at most 5.10 GHz, one below while its high end
(1.35 V) is at least 4.70 GHz; that end is probed first (one plateau) unless the neighbour's band,
shifted by the last step, makes it clear, and the walk stops in each direction at the first code
that does not touch.

Figures (schematic):
  f_low_ghz, f_high_ghz   the unbroken range through 4.9 GHz. Tested points are ordered by their
                          tank frequency; the range is claimed only between tested points, and
                          only over a run of consecutive points that all divide: f_low is the
                          lowest frequency reached downward from 4.9 GHz before the first point
                          that does not divide (or the lowest tested point), f_high likewise
                          upward. Between two tested points nothing is claimed beyond them: the
                          range ends at a tested point. When the tested point nearest 4.9 GHz on
                          one side does not divide, nothing is claimed on that side and the figure
                          is 4.9 (it fails its row). Points of every code count: at a frequency
                          two codes reach, both must divide.
  points_tested, points_failed, worst_phase_pp_deg   the count, the failures, the largest phase
                          excursion among the points that divide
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
from stackrun import StackRun, Step  # noqa: E402

V_POINTS = (0.35, 0.85, 1.35)
TOUCH = (4.70e9, 5.10e9)
F_MID = 4.90e9
LEAD_S = 25e-9
SETTLE_S = 25e-9
WINDOW_S = divide.MIN_WINDOW_S + 2e-9      # a little over R15's 100 ns (the tank edges bracket it)
PROBE_S, PROBE_WIN_S = 25e-9, 5e-9
PREDICT_MARGIN_HZ = 40e6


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


class IlfdBench:
    def __init__(self) -> None:
        self.run = pll.Run()
        self.sr = StackRun(self.run)
        self.temp = self.sr.run_temp()
        self.sch = f"schematic, corner {self.run.corner}, {self.temp:g} C"
        self.points: dict[int, list] = {}
        self.sim_ns = 0.0
        self.t0 = time.time()

    def code_run(self, code: int) -> list:
        steps = [Step(code, V_POINTS[0], LEAD_S + WINDOW_S, LEAD_S)]
        steps += [Step(code, v, SETTLE_S + WINDOW_S, SETTLE_S) for v in V_POINTS[1:]]
        res = self.sr.run_steps(steps, f"ilfd_c{code}", r15=True)
        self.sim_ns += res.plateaus[-1].t_to * 1e9
        self.points[code] = res.plateaus
        return res.plateaus

    def probe(self, code: int, v: float) -> float | None:
        res = self.sr.run_steps([Step(code, v, PROBE_S, PROBE_S - PROBE_WIN_S)], f"ilfd_probe_c{code}")
        self.sim_ns += res.plateaus[-1].t_to * 1e9
        return res.plateaus[0].f_hz

    @staticmethod
    def band(plats) -> tuple[float, float]:
        f = [p.f_hz for p in plats if p.oscillating]
        if not f:
            raise pll.BenchError(f"code {plats[0].step.code}: no oscillation at any tested point")
        return min(f), max(f)

    def walk(self) -> None:
        lo, hi = self.band(self.code_run(8))
        if not (hi >= TOUCH[0] and lo <= TOUCH[1]):
            raise pll.BenchError(f"code 8's band {lo / 1e9:.3f}-{hi / 1e9:.3f} GHz does not touch 4.70-5.10 GHz")
        for direction in (-1, +1):
            prev, c, step = 8, 8 + direction, 65e6
            while 0 <= c <= 15:
                lo_p, hi_p = self.band(self.points[prev])
                # a band above the last touches while its low end is <= 5.10 GHz, one below while
                # its high end is >= 4.70 GHz (probed unless clearly so)
                if direction < 0:
                    clear = lo_p + step <= TOUCH[1] - PREDICT_MARGIN_HZ
                else:
                    clear = hi_p - step >= TOUCH[0] + PREDICT_MARGIN_HZ
                if not clear:
                    f = self.probe(c, V_POINTS[0] if direction < 0 else V_POINTS[-1])
                    if f is None or (f > TOUCH[1] if direction < 0 else f < TOUCH[0]):
                        break
                lo, hi = self.band(self.code_run(c))
                if not (hi >= TOUCH[0] and lo <= TOUCH[1]):
                    break
                step = abs(0.5 * (lo + hi) - 0.5 * (lo_p + hi_p))
                prev, c = c, c + direction

    def main(self) -> int:
        self.walk()
        pts = []
        failed = []
        worst_pp = 0.0
        for code in sorted(self.points):
            for p in self.points[code]:
                if not p.oscillating:
                    failed.append(f"code {code} {p.step.vctrl:.2f} V: no oscillation")
                    continue
                if not p.div.r15:
                    raise pll.BenchError(f"code {code} {p.step.vctrl} V: the window was not R15's")
                pts.append((float(p.f_hz), p.div.locked))
                self.run.note(f"ilfd code {code} {p.step.vctrl:.2f} V {p.f_hz / 1e9:.5f} GHz: "
                              f"{'divides' if p.div.locked else 'NOT: ' + p.div.reason} (phase {p.div.phase_deg:.1f},"
                              f" pp {p.div.phase_pp_deg:.3f} deg, {p.div.n_div} divided edges)")
                if p.div.locked:
                    worst_pp = max(worst_pp, p.div.phase_pp_deg)
                else:
                    failed.append(f"code {code} {p.step.vctrl:.2f} V {p.f_hz / 1e9:.4f} GHz: {p.div.reason}")
        f_low, f_high = claimed_range(pts)
        codes = sorted(self.points)
        src = (f"ilfd_c{codes[0]}..c{codes[-1]} (R15 over 100 ns at 0.35/0.85/1.35 V, {len(pts)} points; {self.sch})")
        figs = [("f_low_ghz", f_low / 1e9, src + ", lowest end of the unbroken range through 4.9 GHz"),
                ("f_high_ghz", f_high / 1e9, src + ", highest end of the unbroken range through 4.9 GHz"),
                ("points_tested", float(len(pts)), src),
                ("points_failed", float(len(failed)), "; ".join(failed) or "none"),
                ("worst_phase_pp_deg", worst_pp, src + ", largest phase excursion of a dividing point"),
                ("sim_ns", self.sim_ns, "simulated time of the bench's transients"),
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
