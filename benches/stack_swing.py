#!/usr/bin/env python3
"""stack bench of signoff/stack.toml: the least single-ended peak swing of the tank over every code
whose frequency at vctrl 0.85 V lies within 4.70-5.10 GHz, each judged with its divider (row
stack_swing of signoff/stack.limits.toml: a code that does not oscillate, or whose ILFD does not
divide by exactly 2, reads 0). A command bench on benches/stackrun.py's bench circuit: the stack
(extracted once drawn, as $SIGNOFF_NETLIST gives it) with its coil, the bias block stood in for from
its own operating point in this run, and its next stages (the output buffer into 200 fF, the hi CML
divider and the dummy on the Q phases, the band bits and en through the logic's kit buffers); at the
corner and temperature the sign-off tool gives. Prints "name = number" figures, each followed by the
run that made it; any simulation that fails, any missing or garbled output, exits non-zero.

The next stages' cells are not cells of signoff/stack.toml (only the stack is drawn and judged
there): the bench takes their schematics from design/ (bias, outbuf, cml_div2) and the kit buffer
from the kit's standard-cell netlist beside the corner's models, and writes them beside
$SIGNOFF_NETLIST into one netlist in the run folder (bench_cells.spice); a cell that
$SIGNOFF_NETLIST already defines is taken from it.

What it runs (every transient at 0.85 V, steps of at most TMAX = 16 ps, each frequency corrected for
the trapezoidal rule: stackrun.trap_frequency; the ilfd bench's settling table and R15 window):
 1. the survey: one transient a group of codes (the four codes sharing b3 b2; stackrun.group_steps,
    no step moves bit 2 or 3), each code settled and measured over 4 ns: its 0.85 V frequency.
    It starts with code 8's group and walks outward by groups until, on each side, a surveyed code
    lies outside 4.70-5.10 GHz (or the codes end). In a group beside those surveyed, the codes are
    taken from the near end, each predicted from the two nearest surveyed codes (ilfd.extrapolate),
    up to and including the first predicted outside by more than PREDICT_MARGIN_HZ; a code not
    surveyed is decided by the order of the bands (a lower code lies higher), which the surveyed
    codes must show (else every code is surveyed). A plateau that does not oscillate after one that
    did not either (nothing to keep it running) is run again alone, from its own kick.
 2. the judgement: every code whose surveyed frequency lies within 4.70-5.10 GHz widened by
    RUN_MARGIN_HZ, one transient a group, from the operating point (the 200 fC kick of stackrun
    into the tank, 2 fC into the ring), each plateau settled (LEAD_S from the operating point,
    ilfd.CODE_SETTLE_S after a code step) and measured over WIN_S (R15's 100 ns between its first
    and last tank edges). A code counts when this run's 0.85 V frequency lies within 4.70-5.10 GHz.
    On each: the swing (least_peak below), R15 (measure.divide.check_divide: an exact 1:2 count and
    the phase to every second tank edge within 2 degrees), and the settling: a point whose divider
    phase moves by more than SETTLED_DEG between its window's first and last tenth, whose tank moves
    by more than SETTLED_DF_HZ between the window's halves, or whose least peak (swing_drift) moves
    by more than SETTLED_SWING_V between the window's first and last tenth, is run again once with
    twice the settling; a point whose divider is still moving then does not divide (R15 asks for a
    settled window), and one whose swing is still moving keeps its least peak over the window.
 3. a code that does not oscillate at 0.85 V has no frequency: it counts (and reads 0) when its
    neighbours bracket the range (the nearest oscillating codes on either side, the higher-frequency
    one at or above 4.70 GHz and the lower at or below 5.10 GHz; a side with no oscillating code is
    extrapolated from the two nearest on the other side, with PREDICT_MARGIN_HZ toward the range).
    Such a code is run once from its own kick (unless its plateau already was a transient's first).

Swing (least_peak): for tank_p and tank_n each, over the settled window cut into the tank's periods
at the rising zero crossings of tank_p - tank_n, each period's maximum and minimum (the parabola
through the extreme sample and its neighbours, stackrun.peak_values) about that period's mean; the
least of every period's excursion above and below its mean, of both sides.
A code's figure is that swing when its tank oscillates and its divider divides by exactly 2 and is
settled, and 0 otherwise.

Figures (schematic or extracted as $SIGNOFF_NETLIST gives the stack):
  swing_min_vpk          the row's figure: the least over the codes judged (0 when any reads 0)
  worst_code             the code that sets it
  codes_judged, code_first, code_last   how many codes count, the lowest and highest code
  f_ghz_cNN, swing_vpk_cNN, divides_cNN (1/0), oscillates_cNN (1/0)   each code judged: its 0.85 V
                         frequency (not printed where it does not oscillate), its figure, its
                         divider's R15 verdict, whether it oscillates
  swing_half_pp_min_vpk  the same codes' least (max - min) / 2 over the window (stackrun's swing,
                         the vco bench's tank_swing), beside the row's figure
  worst_phase_pp_deg     the largest phase excursion of a judged divider that divides
  points_surveyed, points_rerun, sim_ns, wall_min   the survey's codes, the points run again, the
                         simulated time and the wall time

Cost: the survey's 48-54 ns a group and R15's 100 ns a judged code, 5-8 codes a run: 765-1273
simulated ns, 0.15-0.3 s a simulated ns (16 ps steps, the bias stood in for). Measured with
`signoff sim signoff/stack.toml stack --schematic` at each corner and both temperature ends
(commit 19466b0, 2026-12-21, this machine shared with other designers' runs, two of these runs at
once; run folders build/sw_CORNER_TEMP):

| run | codes judged | simulated ns | wall min | swing_min_vpk (code) |
|-----|--------------|--------------|----------|----------------------|
| tt, -40 C | 9-15 | 877.5 | 3.1 | 0.4345 (15) |
| tt, 125 C | 2-8 | 1162.5 (one point run again) | 4.1 | 0.4029 (8) |
| slow, -40 C | 10-15 | 765 | 2.6 | 0.3363 (15) |
| slow, 125 C | 5-9 | 881.5 | 2.9 | 0.3439 (9) |
| fast, -40 C | 6-13 | 1273 (one point run again) | 5.0 | 0.4961 (13) |
| fast, 125 C | 0-6 | 1042 | 3.4 | 0.4571 (6) |

Every judged code divided (R15) in these runs; schematic stack, no layout yet.
"""

from __future__ import annotations

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ilfd  # noqa: E402  (extrapolate, its settling table and R15 window)
import pll  # noqa: E402
import stackrun  # noqa: E402
from measure import MeasureError, clock, divide, waveform  # noqa: E402
from stackrun import StackRun, Step, group_of, group_order, group_steps, peak_values  # noqa: E402

V_MID = 0.85
TOUCH = (4.70e9, 5.10e9)
START_CODE = 8
TMAX = ilfd.TMAX                     # 16 ps: the divider's phase within 0.1 deg of 4 ps
LEAD_S = ilfd.LEAD_S                 # 10 ns from the operating point
# settling after a code step, by the bank bit that moves (bits 0 and 1 in a group): ilfd's table
# (the divider's phase and the tank's frequency), but 12 ns after b0 closes, where the tank's upper
# peak (about the window's mean) dips 11 mV 4-6 ns after the step and is within 1.2 mV at 10 ns,
# 0.6 mV at 12 ns (slow, 125 C, codes 5 and 9, schematic, run sw_slow_125 of commit 01ee224,
# 2026-12-21): the least peak over a window that began 6 ns after the step read 0.3358 V where the
# settled swing is 0.3444 V
CODE_SETTLE_S = dict(ilfd.CODE_SETTLE_S)
CODE_SETTLE_S[(0, "close")] = 12e-9
VSTEP_SETTLE_S = ilfd.VSTEP_SETTLE_S  # unused here (vctrl is held at 0.85 V), group_steps asks for it
WIN_S = ilfd.WIN_S                   # R15's 100 ns between the plateau's first and last tank edges
SURVEY_WIN_S = 4e-9                  # 20 periods: a frequency, halves of 2 ns for the drift
SETTLED_DEG = ilfd.SETTLED_DEG       # 0.5 deg: a quarter of R15's bound
SETTLED_DF_HZ = ilfd.SETTLED_DF_HZ   # 1 MHz between the window's halves
SETTLED_SWING_V = 2e-3               # least peak over the window's last tenth minus its first (swing_drift)
# a surveyed frequency against the same code settled over 100 ns: within ~1 MHz (the survey's
# settling, ilfd's table); the judgement runs every code within this of the range
RUN_MARGIN_HZ = 15e6
# a code's 0.85 V frequency predicted from the two nearest surveyed codes (a band step is 40-90 MHz)
PREDICT_MARGIN_HZ = 30e6
ORDER_TOL_HZ = 5e6                   # surveyed codes must fall in frequency with the code by more than -this


def least_peak(t, v, edges, t_from: float, t_to: float) -> tuple[float, float, float, float]:
    """The least single-ended peak of a tank node about its mean over [t_from, t_to].

    edges: the tank's rising edges (s; the differential zero crossings). The window is cut into
    the whole periods between the edges inside it; in each period, the excursions of its maximum
    and minimum (stackrun.peak_values) about that period's own mean (its time average), so that the
    node's DC settling (the centre tap's, a few mV over the first 20 ns from the operating point at
    slow, -40 C) does not read as swing. Returns (least excursion of any period above or below its
    mean, least above, least below, the mean over the whole periods) in V. MeasureError with fewer
    than 3 whole periods, edges that do not increase, or a garbled waveform."""
    tt, vv = waveform.as_track(t, v, "tank node")
    e = waveform.finite_1d(edges, "tank edges")
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size < 4:
        raise MeasureError(f"{max(e.size - 1, 0)} whole tank periods in [{t_from}, {t_to}]; need at least 3")
    waveform.increasing(e, "tank edges")
    if e[0] < tt[0] or e[-1] > tt[-1]:
        raise MeasureError("the tank's edges lie outside the record")
    ups, dns = [], []
    for a, b in zip(e[:-1], e[1:]):
        m = waveform.time_average(tt, vv, float(a), float(b))
        hi, lo = peak_values(tt, vv, float(a), float(b))
        ups.append(hi - m)
        dns.append(m - lo)
    up, dn = float(min(ups)), float(min(dns))
    return min(up, dn), up, dn, waveform.time_average(tt, vv, float(e[0]), float(e[-1]))


def swing_drift(t, v, edges, t_from: float, t_to: float, share: float = 0.1) -> float:
    """Settling of a tank node's swing over a window: least_peak over the window's last `share`
    minus least_peak over its first (V; a swing still growing reads positive). MeasureError as
    least_peak, on either part."""
    span = (float(t_to) - float(t_from)) * share
    return (least_peak(t, v, edges, t_to - span, t_to)[0]
            - least_peak(t, v, edges, t_from, t_from + span)[0])


def code_counts(f_hz: float | None, f_above: float | None, f_below: float | None) -> bool:
    """Whether a code counts: by its own 0.85 V frequency (Hz) when it oscillates (within
    4.70-5.10 GHz, ends included); when it does not (f_hz None), by its neighbours: f_above is the
    frequency of the nearest oscillating code that lies higher (a lower code), f_below of the nearest
    that lies lower, either an estimate where that side has none. It counts when they bracket the
    range: f_above >= 4.70 GHz and f_below <= 5.10 GHz. MeasureError on a garbled frequency or a
    missing neighbour for a code with no frequency."""
    def ok(x, what):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
            raise MeasureError(f"{what} {x!r} is not a positive frequency")
        return float(x)
    if f_hz is not None:
        f = ok(f_hz, "frequency")
        return TOUCH[0] <= f <= TOUCH[1]
    if f_above is None or f_below is None:
        raise MeasureError("a code with no frequency needs both neighbours' (or their estimates)")
    return ok(f_above, "higher neighbour") >= TOUCH[0] and ok(f_below, "lower neighbour") <= TOUCH[1]


def least_over_codes(values: dict[int, float]) -> tuple[float, int]:
    """(least figure, its code) over the codes judged ({code: V}); at equal figures the lower code.
    MeasureError when there is none or a figure is not a finite non-negative number."""
    if not values:
        raise MeasureError("no code judged")
    for c, v in values.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise MeasureError(f"code {c}: figure {v!r}")
    c = min(values, key=lambda k: (values[k], k))
    return float(values[c]), int(c)


def subckt_text(text: str, cell: str) -> str | None:
    """The `.subckt cell ... .ends` block of a netlist's text (None when it has none). StackRunError
    when it has more than one, or one with no end."""
    pat = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", re.M | re.S | re.I)
    found = pat.findall(text)
    starts = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I)
    if len(starts) != len(found):
        raise stackrun.StackRunError(f"subcircuit {cell}: a definition with no .ends")
    if len(found) > 1:
        raise stackrun.StackRunError(f"{len(found)} definitions of subcircuit {cell}")
    return found[0] if found else None


DESIGN_CELLS = ("bias", "outbuf", "cml_div2")
KIT_CELLS = ("sky130_fd_sc_hd__buf_1",)
KIT_SC_NETLIST = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def stack_view(netlist_text: str) -> str:
    """What the sign-off tool gave as the stack: "schematic" when its subcircuit is design/stack.spice's
    (element lines compared, comments and blank lines left out), else "extracted" (the drawn cell's
    netlist: the configuration lists no other view). StackRunError when it has no stack."""
    def lines(text):
        body = subckt_text(text, "stack")
        if body is None:
            raise stackrun.StackRunError("no stack subcircuit")
        return [" ".join(ln.split()).lower() for ln in body.replace("\n+", " ").splitlines()
                if ln.strip() and not ln.lstrip().startswith("*")]
    same = lines(netlist_text) == lines((ROOT / "design" / "stack.spice").read_text())
    return "schematic" if same else "extracted"


def kit_root(header_text: str) -> Path:
    """The kit's folder (the one holding libs.tech) from the corner header's model includes."""
    roots = {m.group(1) for m in re.finditer(r"^\.(?:include|lib)\s+\"?(\S+?)/libs\.tech/", header_text, re.M | re.I)}
    if len(roots) != 1:
        raise stackrun.StackRunError(f"the corner header names {len(roots)} kit folders: {sorted(roots)}")
    return Path(roots.pop())


def bench_netlist(run: pll.Run) -> Path:
    """One netlist in the run folder: $SIGNOFF_NETLIST and, for each next stage it does not define,
    its schematic from design/ or the kit's standard-cell netlist."""
    text = run.netlist.read_text()
    parts = [f"* bench_cells: {run.netlist} (the sign-off tool's cells), then the bench's next stages", text]
    for cell in DESIGN_CELLS:
        if subckt_text(text, cell) is None:
            src = ROOT / "design" / f"{cell}.spice"
            body = subckt_text(src.read_text(), cell)
            if body is None:
                raise stackrun.StackRunError(f"{src} defines no subcircuit {cell}")
            parts += [f"* {cell}: schematic, design/{cell}.spice", body]
    kit_net = None
    for cell in KIT_CELLS:
        if subckt_text(text, cell) is None:
            if kit_net is None:
                kit_net = kit_root(run.header.read_text()) / KIT_SC_NETLIST
                if not kit_net.is_file():
                    raise stackrun.StackRunError(f"no kit standard-cell netlist {kit_net}")
                kit_text = kit_net.read_text()
            body = subckt_text(kit_text, cell)
            if body is None:
                raise stackrun.StackRunError(f"{kit_net} defines no {cell}")
            parts += [f"* {cell}: the kit's, {kit_net}", body]
    out = run.dir / "bench_cells.spice"
    out.write_text("\n".join(parts) + "\n")
    return out


class SwingBench:
    def __init__(self) -> None:
        self.run = pll.Run()
        self.tool_netlist = self.run.netlist
        self.run.netlist = bench_netlist(self.run)
        self.sr = StackRun(self.run)
        self.temp = self.sr.run_temp()
        self.view = f"{stack_view(self.tool_netlist.read_text())}, corner {self.run.corner}, {self.temp:g} C"
        self.t0 = time.time()
        self.runs: list[stackrun.Result] = []
        self.survey: dict[int, stackrun.Plateau] = {}
        self.judged: dict[int, dict] = {}       # code -> the judgement's record (see judge)
        self.rerun: set[int] = set()
        self.bias = self.sr.bias_op("swing_biasop", code=START_CODE, vctrl=V_MID)

    # ------------------------------------------------------------------ runs

    def transient(self, steps: list[Step], name: str) -> stackrun.Result:
        res = self.sr.run_steps(steps, name, r15=True, bias=self.bias, tmax=TMAX, trap_correct=True,
                                first_shift_s=0.5 * TMAX, keep_wave=True)
        self.runs.append(res)
        return res

    def survey_codes(self, codes: list[int], name: str) -> None:
        """One transient through codes of one group at 0.85 V, 4 ns windows; a plateau dead after a
        dead one is run again alone from its own kick."""
        steps = group_steps([(V_MID, codes)], LEAD_S, SURVEY_WIN_S, CODE_SETTLE_S, VSTEP_SETTLE_S)
        res = self.transient(steps, name)
        res.wave = None
        again = []
        for k, p in enumerate(res.plateaus):
            self.survey[p.step.code] = p
            if not p.oscillating and k > 0 and not res.plateaus[k - 1].oscillating:
                again.append(p.step.code)
        for c in again:
            self.run.note(f"survey: code {c} did not oscillate after a plateau that did not: run alone")
            r = self.transient([Step(c, V_MID, LEAD_S + SURVEY_WIN_S, LEAD_S)], f"{name}_c{c}")
            r.wave = None
            self.survey[c] = r.plateaus[0]

    def f_survey(self, c: int) -> float | None:
        p = self.survey.get(c)
        return float(p.f_hz) if p is not None and p.oscillating else None

    def ordered(self) -> bool:
        """The surveyed codes fall in frequency as the code rises (ORDER_TOL_HZ)."""
        fs = [(c, self.f_survey(c)) for c in sorted(self.survey) if self.f_survey(c) is not None]
        return all(f1 - f0 < ORDER_TOL_HZ for (_, f0), (_, f1) in zip(fs, fs[1:]))

    def side_done(self, direction: int) -> bool:
        """A surveyed code outside the range on this side (direction -1: lower codes, above
        5.10 GHz; +1: higher codes, below 4.70 GHz), or no code left there."""
        edge = min(self.survey) if direction < 0 else max(self.survey)
        if edge == (0 if direction < 0 else 15):
            return True
        for c in self.survey:
            f = self.f_survey(c)
            if f is not None and (f > TOUCH[1] if direction < 0 else f < TOUCH[0]):
                return True
        return False

    def walk(self) -> None:
        g0 = group_of(START_CODE)
        self.survey_codes(list(range(4 * g0, 4 * g0 + 4)), f"swing_survey_g{g0}")
        for direction in (-1, +1):
            while not self.side_done(direction):
                edge = min(self.survey) if direction < 0 else max(self.survey)
                nxt = edge + direction
                g = group_of(nxt)
                cands = [c for c in (range(nxt, 4 * g - 1, -1) if direction < 0 else range(nxt, 4 * g + 4))]
                known = {c: f for c in self.survey if (f := self.f_survey(c)) is not None}
                pick = []
                for c in cands:
                    pick.append(c)
                    if len(known) < 2:
                        continue
                    f_pred = ilfd.extrapolate(known, c)
                    self.run.note(f"survey: code {c} predicted at {f_pred / 1e9:.4f} GHz")
                    if (f_pred > TOUCH[1] + PREDICT_MARGIN_HZ if direction < 0 else f_pred < TOUCH[0] - PREDICT_MARGIN_HZ):
                        break
                self.survey_codes(group_order(pick), f"swing_survey_g{g}_{'lo' if direction < 0 else 'hi'}{nxt}")
        if not self.ordered():
            rest = [c for c in range(16) if c not in self.survey]
            self.run.note(f"survey: the surveyed codes are not ordered in frequency; every code surveyed ({rest} left)")
            for g in sorted({group_of(c) for c in rest}):
                self.survey_codes(group_order([c for c in rest if group_of(c) == g]), f"swing_survey_g{g}_all")
            if not self.ordered():
                self.run.note("survey: the bands are not ordered in frequency; each code decided by its own frequency")

    # ------------------------------------------------------------------ judgement

    def neighbours(self, c: int, f_of) -> tuple[float | None, float | None]:
        """The frequencies of the nearest oscillating codes that lie higher (lower code) and lower
        (higher code) than code c, by f_of(code); a side with none extrapolated from the two nearest
        on the other side, PREDICT_MARGIN_HZ toward the range; None when it cannot be."""
        known = {k: f for k in range(16) if (f := f_of(k)) is not None}
        above = [k for k in known if k < c]
        below = [k for k in known if k > c]
        f_above = known[max(above)] if above else None
        f_below = known[min(below)] if below else None
        try:
            if f_above is None:
                f_above = ilfd.extrapolate(known, c) + PREDICT_MARGIN_HZ
            if f_below is None:
                f_below = ilfd.extrapolate(known, c) - PREDICT_MARGIN_HZ
        except MeasureError:
            return None, None
        return f_above, f_below

    def candidates(self) -> tuple[list[int], list[int]]:
        """(codes to run for the judgement: surveyed within the range +- RUN_MARGIN_HZ; codes that
        do not oscillate and count by their neighbours)."""
        run, dead = [], []
        for c in sorted(self.survey):
            f = self.f_survey(c)
            if f is not None:
                if TOUCH[0] - RUN_MARGIN_HZ <= f <= TOUCH[1] + RUN_MARGIN_HZ:
                    run.append(c)
                continue
            fa, fb = self.neighbours(c, self.f_survey)
            if fa is None:
                raise pll.BenchError(f"code {c} does not oscillate and has no neighbours to decide it by")
            if code_counts(None, fa, fb):
                dead.append(c)
        return run, dead

    def judge_result(self, res: stackrun.Result) -> None:
        w = res.wave
        t = w["time"]
        vd = w["v(tank_p)"] - w["v(tank_n)"]
        tank_e = clock.crossings(t, vd, 0.0, "rise")
        for k, p in enumerate(res.plateaus):
            c = p.step.code
            rec = dict(p=p, res=res.name, first=(k == 0), prev_dead=(k > 0 and not res.plateaus[k - 1].oscillating))
            if p.oscillating:
                if not p.div.r15:
                    raise pll.BenchError(f"{res.name}: code {c}: the window was not R15's")
                sides = [w[f"v({n})"] for n in ("tank_p", "tank_n")]
                sw = [least_peak(t, v, tank_e, p.t_from, p.t_to) for v in sides]
                drift = [swing_drift(t, v, tank_e, p.t_from, p.t_to) for v in sides]
                rec.update(swing=min(s[0] for s in sw), sides=sw, drift=max(drift, key=abs))
            self.judged[c] = rec
        res.wave = None

    def judge_codes(self, codes: list[int], tag: str, scale: float = 1.0) -> None:
        for g in sorted({group_of(c) for c in codes}):
            cs = group_order([c for c in codes if group_of(c) == g])
            steps = group_steps([(V_MID, cs)], LEAD_S, WIN_S, CODE_SETTLE_S, VSTEP_SETTLE_S, scale)
            self.judge_result(self.transient(steps, f"swing_{tag}_g{g}"))

    def judge_alone(self, c: int, tag: str) -> None:
        self.judge_result(self.transient([Step(c, V_MID, LEAD_S + WIN_S, LEAD_S)], f"swing_{tag}_c{c}"))

    def settled(self, c: int) -> bool:
        """ilfd's settling judgement (divider phase, tank frequency) and the swing's (swing_drift)."""
        r = self.judged[c]
        return ilfd.IlfdBench.settled(r["p"]) and abs(r["drift"]) <= SETTLED_SWING_V

    def judge(self) -> None:
        run, dead = self.candidates()
        if not run and not dead:
            raise pll.BenchError("no code's 0.85 V frequency lies near 4.70-5.10 GHz: nothing to judge")
        self.judge_codes(run, "r15")
        # a plateau dead after a dead one had nothing to keep it running: alone, from its kick
        for c in [c for c in run if not self.judged[c]["p"].oscillating and self.judged[c]["prev_dead"]]:
            self.judge_alone(c, "r15")
        for c in dead:
            if self._survey_first(c):
                # its survey plateau started from the kick: that is its judgement
                self.judged[c] = dict(p=self.survey[c], res="survey", first=True, prev_dead=False)
            else:
                self.judge_alone(c, "dead")
        moving = [c for c, r in self.judged.items() if r["p"].oscillating and not self.settled(c)]
        for c in moving:
            p = self.judged[c]["p"]
            self.run.note(f"code {c}: phase drift {p.div.drift_deg:+.2f} deg, tank drift "
                          f"{(p.df_halves_hz or 0) / 1e6:+.2f} MHz, swing drift {self.judged[c]['drift'] * 1e3:+.2f} mV "
                          "over its window: run again with twice the settling")
            self.rerun.add(c)
        if moving:
            self.judge_codes(moving, "settle", scale=2.0)

    def _survey_first(self, c: int) -> bool:
        """The code's survey plateau was its transient's first (started from the kick)."""
        for r in self.runs:
            if r.plateaus and r.plateaus[0] is self.survey.get(c):
                return True
        return False

    # ------------------------------------------------------------------ figures

    def f_judged(self, c: int) -> float | None:
        r = self.judged.get(c)
        if r is None:
            return self.f_survey(c)
        return float(r["p"].f_hz) if r["p"].oscillating else None

    def main(self) -> int:
        self.walk()
        self.judge()
        for name, value, s in self.figures():
            print(f"{name} = {value:.6g}")
            print(f"  made by: {s}")
        return 0

    def figures(self) -> list[tuple[str, float, str]]:
        """The figures (name, value, the run that made it) from the survey and the judgement."""
        values, rows, failed = {}, [], []
        worst_pp = 0.0
        half_pp = []
        for c in range(16):
            r = self.judged.get(c)
            f = self.f_judged(c)
            if r is None:
                if f is not None and code_counts(f, None, None):
                    raise pll.BenchError(f"code {c}: surveyed at {f / 1e9:.4f} GHz inside the range, not judged")
                continue
            p = r["p"]
            if f is None:
                fa, fb = self.neighbours(c, self.f_judged)
                if fa is None:
                    raise pll.BenchError(f"code {c} does not oscillate and has no neighbours to decide it by")
                if not code_counts(None, fa, fb):
                    continue
                values[c] = 0.0
                rows.append((c, None, 0.0, False, False))
                failed.append(f"code {c}: no oscillation (neighbours {fa / 1e9:.4f} / {fb / 1e9:.4f} GHz)")
                self.run.note(f"swing code {c}: no oscillation at 0.85 V; neighbours bracket the range: reads 0")
                continue
            if not code_counts(f, None, None):
                self.run.note(f"swing code {c}: {f / 1e9:.5f} GHz at 0.85 V, outside 4.70-5.10 GHz: not judged")
                continue
            ok = p.div.locked and ilfd.IlfdBench.settled(p)
            why = p.div.reason if not p.div.locked else ("" if ok else
                  f"not settled with twice the settling: phase drift {p.div.drift_deg:+.2f} deg, "
                  f"tank drift {(p.df_halves_hz or 0) / 1e6:+.2f} MHz")
            value = r["swing"] if ok else 0.0
            values[c] = value
            half_pp.append(p.swing_vpk)
            rows.append((c, f, value, ok, True))
            if ok:
                worst_pp = max(worst_pp, p.div.phase_pp_deg)
            else:
                failed.append(f"code {c} {f / 1e9:.4f} GHz: {why}")
            (pu, pup, pdn, pm), (nu, nup, ndn, nm) = r["sides"]
            self.run.note(f"swing code {c} ({r['res']}): {f / 1e9:.5f} GHz, least peak {r['swing']:.4f} V (p +{pup:.4f}"
                          f"/-{pdn:.4f} about {pm:.4f} V, n +{nup:.4f}/-{ndn:.4f} about {nm:.4f} V; half pp "
                          f"{p.swing_vpk:.4f} V), {'divides' if ok else 'NOT: ' + why} (phase pp {p.div.phase_pp_deg:.3f} "
                          f"deg, drift {p.div.drift_deg:+.3f} deg, swing drift {r['drift'] * 1e3:+.2f} mV): {value:.4f} V")
        least, worst = least_over_codes(values)
        codes = sorted(values)
        sim_ns = sum(r.plateaus[-1].t_to for r in self.runs) * 1e9
        src = (f"swing_r15_g*: codes {codes} at 0.85 V, R15 over 100 ns, {TMAX * 1e12:g} ps steps; {self.view}")
        figs = [("swing_min_vpk", least, src + (f"; {'; '.join(failed)}" if failed else "")),
                ("worst_code", float(worst), src),
                ("codes_judged", float(len(codes)), src),
                ("code_first", float(codes[0]), src),
                ("code_last", float(codes[-1]), src)]
        for c, f, value, ok, osc in rows:
            if osc:
                figs.append((f"f_ghz_c{c:02d}", f / 1e9, f"code {c} at 0.85 V, trap-corrected"))
            figs += [(f"swing_vpk_c{c:02d}", value, f"code {c}: least single-ended peak about each period's mean, 0 when it does not divide or oscillate"),
                     (f"divides_c{c:02d}", 1.0 if ok else 0.0, f"code {c}: R15 over 100 ns, settled"),
                     (f"oscillates_c{c:02d}", 1.0 if osc else 0.0, f"code {c} at 0.85 V")]
        if half_pp:
            figs.append(("swing_half_pp_min_vpk", min(half_pp), src + ", (max - min) / 2 of each side over the window"))
        figs += [("worst_phase_pp_deg", worst_pp, src + ", largest phase excursion of a dividing code"),
                 ("points_surveyed", float(len(self.survey)), f"codes {sorted(self.survey)} surveyed at 0.85 V over 4 ns"),
                 ("points_rerun", float(len(self.rerun)), "codes run again with twice the settling"),
                 ("sim_ns", sim_ns, f"simulated time of the bench's transients ({len(self.runs)} runs)"),
                 ("wall_min", (time.time() - self.t0) / 60, "this bench's wall time, this machine")]
        for name, value, s in figs:
            if not math.isfinite(float(value)):
                raise pll.BenchError(f"figure {name} is {value}")
        return figs


if __name__ == "__main__":
    try:
        sys.exit(SwingBench().main())
    except (pll.BenchError, MeasureError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
