"""The stack bench's own arithmetic (benches/stack_swing.py), without ngspice: the least peak about
the mean, which codes count, the least over codes, and the bench netlist's pieces."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stack_swing as sw  # noqa: E402
import stackrun  # noqa: E402
from measure import MeasureError  # noqa: E402

G = 1e9
F = 4.9e9


def tank(amp_p=0.40, amp_n=0.40, dc=0.75, t_end=20e-9, dt=16e-12, h2=0.0, dip=None):
    """tank_p, tank_n and their rising differential edges: sines about dc, tank_n in antiphase,
    h2 a second harmonic on both (unequal peaks above and below), dip=(k, a) lowers period k's
    peak of tank_p by a."""
    t = np.arange(0, t_end, dt)
    ph = 2 * np.pi * F * t
    vp = dc + amp_p * np.sin(ph) + h2 * np.cos(2 * ph)
    vn = dc - amp_n * np.sin(ph) + h2 * np.cos(2 * ph)
    if dip is not None:
        k, a = dip
        sel = (t >= k / F) & (t < (k + 1) / F)
        vp = vp - a * np.where(sel, np.clip(np.sin(ph), 0, None), 0.0)
    edges = np.arange(1, int(t_end * F) - 1) / F      # rising zero crossings of vp - vn
    return t, vp, vn, edges


def test_least_peak_sine_known_answer():
    t, vp, vn, e = tank(amp_p=0.40, dc=0.75)
    least, up, dn, mean = sw.least_peak(t, vp, e, 2e-9, 18e-9)
    # 16 ps samples of a 4.9 GHz sine miss its peak by up to 3 %: the parabola recovers it
    assert least == pytest.approx(0.40, abs=2e-3)
    assert up == pytest.approx(0.40, abs=2e-3) and dn == pytest.approx(0.40, abs=2e-3)
    assert mean == pytest.approx(0.75, abs=1e-3)


def test_least_peak_takes_the_smaller_side_about_the_mean():
    # a second harmonic h2 cos(2 ph) is -h2 at both the sine's peak and its trough: the peak above
    # the mean is 0.40 - 0.05, the one below ~0.40 + 0.05; the mean stays at dc
    t, vp, vn, e = tank(amp_p=0.40, h2=0.05)
    least, up, dn, mean = sw.least_peak(t, vp, e, 2e-9, 18e-9)
    assert mean == pytest.approx(0.75, abs=2e-3)
    assert up == pytest.approx(0.35, abs=3e-3) and dn == pytest.approx(0.45, abs=3e-3)
    assert least == pytest.approx(0.35, abs=3e-3)
    # the other sign: the smaller side is below the mean
    _, vp2, _, _ = tank(amp_p=0.40, h2=-0.05)
    least, up, dn, mean = sw.least_peak(t, vp2, e, 2e-9, 18e-9)
    assert up == pytest.approx(0.45, abs=3e-3) and dn == pytest.approx(0.35, abs=3e-3)
    assert least == pytest.approx(0.35, abs=3e-3)


def test_least_peak_one_short_period_sets_it():
    # period 40's upper half lowered by 0.1 sin: its peak falls to 0.30 and its own mean by
    # 0.1 / pi, so about that mean it reaches 0.30 + 0.1 / pi above and 0.40 - 0.1 / pi below
    t, vp, vn, e = tank(amp_p=0.40, dip=(40, 0.1))
    least, up, dn, _ = sw.least_peak(t, vp, e, 2e-9, 18e-9)
    assert up == pytest.approx(0.30 + 0.1 / math.pi, abs=3e-3)
    assert dn == pytest.approx(0.40 - 0.1 / math.pi, abs=3e-3)
    assert least == pytest.approx(0.30 + 0.1 / math.pi, abs=3e-3)
    # the dip outside the window does not count
    assert sw.least_peak(t, vp, e, 10e-9, 18e-9)[0] == pytest.approx(0.40, abs=3e-3)


def test_least_peak_garbled():
    t, vp, vn, e = tank()
    with pytest.raises(MeasureError):
        sw.least_peak(t, vp, e, 2e-9, 2.5e-9)              # fewer than 3 whole periods
    with pytest.raises(MeasureError):
        sw.least_peak(t, vp, e[::-1], 2e-9, 18e-9)         # edges out of order
    bad = vp.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        sw.least_peak(t, bad, e, 2e-9, 18e-9)
    with pytest.raises(MeasureError):
        sw.least_peak(t, vp[:-5], e, 2e-9, 18e-9)          # time and values of unequal length
    with pytest.raises(MeasureError):
        sw.least_peak(t, vp, np.array([]), 2e-9, 18e-9)


def test_code_counts_by_its_frequency():
    assert sw.code_counts(4.70 * G, None, None) is True
    assert sw.code_counts(5.10 * G, None, None) is True
    assert sw.code_counts(4.699 * G, None, None) is False
    assert sw.code_counts(5.101 * G, None, None) is False


def test_code_counts_by_its_neighbours():
    # a dead code between 5.05 (the code below it) and 4.98 GHz counts
    assert sw.code_counts(None, 5.05 * G, 4.98 * G) is True
    # neighbours both above the range (the dead code lies below 5.15 but above 5.12): not
    assert sw.code_counts(None, 5.20 * G, 5.12 * G) is False
    # both below the range
    assert sw.code_counts(None, 4.68 * G, 4.60 * G) is False
    # straddling one end: it may lie inside, it counts
    assert sw.code_counts(None, 5.15 * G, 5.05 * G) is True
    assert sw.code_counts(None, 4.72 * G, 4.65 * G) is True


def test_code_counts_garbled():
    with pytest.raises(MeasureError):
        sw.code_counts(float("nan"), None, None)
    with pytest.raises(MeasureError):
        sw.code_counts(-4.9 * G, None, None)
    with pytest.raises(MeasureError):
        sw.code_counts(None, 5.0 * G, None)
    with pytest.raises(MeasureError):
        sw.code_counts(None, None, 4.9 * G)


def test_least_over_codes_both_orders():
    a = {7: 0.41, 9: 0.35, 11: 0.44}
    assert sw.least_over_codes(a) == (0.35, 9)
    assert sw.least_over_codes(dict(reversed(list(a.items())))) == (0.35, 9)
    # a zero (no oscillation, no division) wins, wherever it is
    assert sw.least_over_codes({7: 0.0, 9: 0.35}) == (0.0, 7)
    assert sw.least_over_codes({9: 0.35, 12: 0.0}) == (0.0, 12)
    # equal figures: the lower code, in either order
    assert sw.least_over_codes({10: 0.3, 8: 0.3}) == (0.3, 8)


def test_least_over_codes_garbled():
    with pytest.raises(MeasureError):
        sw.least_over_codes({})
    with pytest.raises(MeasureError):
        sw.least_over_codes({7: float("nan")})
    with pytest.raises(MeasureError):
        sw.least_over_codes({7: -0.1})


NET = """* two cells
.subckt aa x y
R1 x y 1k
.ends aa
.subckt bb p q
+ r
C1 p q 1f
.ends
"""


def test_subckt_text():
    assert sw.subckt_text(NET, "aa").splitlines() == [".subckt aa x y", "R1 x y 1k", ".ends aa"]
    assert sw.subckt_text(NET, "bb").endswith(".ends")
    assert sw.subckt_text(NET, "a") is None
    assert sw.subckt_text(NET, "cc") is None


def test_subckt_text_garbled():
    with pytest.raises(stackrun.StackRunError):
        sw.subckt_text(NET + NET, "aa")
    with pytest.raises(stackrun.StackRunError):
        sw.subckt_text(".subckt aa x y\nR1 x y 1k\n", "aa")


def test_kit_root():
    hdr = (".include /opt/kitx/sky130A/libs.tech/combined/continuous/models_fet.spice\n"
           ".include /opt/kitx/sky130A/libs.tech/combined/corners/tt.spice\n.temp 27\n")
    assert sw.kit_root(hdr) == Path("/opt/kitx/sky130A")
    with pytest.raises(stackrun.StackRunError):
        sw.kit_root(".temp 27\n")
    with pytest.raises(stackrun.StackRunError):
        sw.kit_root(hdr + ".include /elsewhere/nokit/libs.tech/x.spice\n")


def test_swing_drift():
    t, vp, vn, e = tank(t_end=40e-9)
    assert abs(sw.swing_drift(t, vp, e, 2e-9, 38e-9)) < 1e-3
    # a swing growing from 0.39 to 0.41 V across the window reads about +20 mV (last tenth minus
    # first), one falling reads about -20 mV: the sign tells which
    ramp = 0.39 + 0.02 * (t - 2e-9) / 36e-9
    grow = 0.75 + ramp * np.sin(2 * np.pi * F * t)
    fall = 0.75 + (0.80 - ramp) * np.sin(2 * np.pi * F * t)
    d = sw.swing_drift(t, grow, e, 2e-9, 38e-9)
    assert 0.015 < d < 0.022
    assert -0.022 < sw.swing_drift(t, fall, e, 2e-9, 38e-9) < -0.015
    with pytest.raises(MeasureError):
        sw.swing_drift(t, vp, e, 2e-9, 6e-9)              # a tenth of 4 ns holds no 3 periods


def test_least_peak_a_drifting_mean_is_not_swing():
    # the node's DC falls 20 mV across the window (a centre tap settling): each period's own mean
    # follows it, the swing still reads 0.40 V; a mean over the whole window would read ~0.39
    t, vp, vn, e = tank(amp_p=0.40)
    drifting = vp - 0.02 * t / t[-1]
    assert sw.least_peak(t, drifting, e, 2e-9, 18e-9)[0] == pytest.approx(0.40, abs=2e-3)


def test_stack_view():
    text = (ROOT / "design" / "stack.spice").read_text()
    assert sw.stack_view(text) == "schematic"
    # comments and spacing do not make another view; one more element does
    assert sw.stack_view("* the tool's header\n" + text.replace(" w=", "  w=")) == "schematic"
    assert sw.stack_view(text.replace(".ends stack", "C0 tank_p vss 1.2f\n.ends stack", 1)) == "extracted"
    with pytest.raises(stackrun.StackRunError):
        sw.stack_view(".subckt bias a b\n.ends\n")


# ---------------------------------------------------------------------- the walk and the figures,
# on made-up plateaus (no ngspice): which codes are surveyed, run and judged, and what they read

from types import SimpleNamespace as NS  # noqa: E402


class FakeRun:
    def __init__(self):
        self.lines = []

    def note(self, text):
        self.lines.append(text)


def plateau(code, f_ghz, locked=True, swing=0.4, drift_deg=0.0, df=0.0):
    osc = f_ghz is not None
    div = NS(locked=locked, reason="" if locked else "a slip", phase_pp_deg=0.3, drift_deg=drift_deg) if osc else None
    return NS(step=NS(code=code), oscillating=osc, f_hz=f_ghz * G if osc else None, div=div,
              df_halves_hz=df, swing_vpk=swing + 0.005)


def bench(table):
    """A SwingBench whose survey reads its frequencies from table ({code: GHz or None})."""
    b = object.__new__(sw.SwingBench)
    b.run, b.survey, b.judged, b.runs, b.rerun = FakeRun(), {}, {}, [], set()
    b.view, b.t0, b.surveyed = "made-up plateaus", 0.0, []

    def survey_codes(codes, name):
        b.surveyed.append(list(codes))
        for c in codes:
            b.survey[c] = plateau(c, table[c])
    b.survey_codes = survey_codes
    return b


LINE = {c: 5.31 - 0.06 * c for c in range(16)}        # 5.31 GHz at code 0, 60 MHz a code


def test_walk_surveys_until_a_code_lies_outside_on_each_side():
    b = bench(LINE)
    b.walk()
    assert sorted(b.surveyed[0]) == [8, 9, 10, 11]         # code 8's group
    # code 8 lies inside: the walk goes to lower codes, group 1 whole (none predicted past
    # 5.13 GHz), then group 0 from its near end to the first predicted past it (code 2, 5.19)
    assert sorted(b.surveyed[1]) == [4, 5, 6, 7]
    assert sorted(b.surveyed[2]) == [2, 3]
    assert len(b.surveyed) == 3                            # code 11 (4.65 GHz) closed the other side
    run, dead = b.candidates()
    assert run == [4, 5, 6, 7, 8, 9, 10] and dead == []    # 5.07 ... 4.71 GHz; 5.13 and 4.65 outside


def test_walk_surveys_every_code_when_the_bands_are_not_ordered():
    t = dict(LINE)
    t[9], t[10] = t[10], t[9]                             # codes 9 and 10 swapped: not ordered
    b = bench(t)
    b.walk()
    assert sorted(b.survey) == list(range(16))


def test_a_dead_code_counts_by_its_neighbours():
    t = dict(LINE)
    t[6] = None                                            # between 5.01 and 4.89 GHz: counts
    t[2] = None                                            # between 5.25 and 5.13 GHz: does not
    b = bench(t)
    b.walk()
    run, dead = b.candidates()
    assert dead == [6]
    assert 2 not in run and 6 not in run


def judged(b, code, p, swing=0.4, drift=0.0):
    b.judged[code] = dict(p=p, res="made-up", first=False, prev_dead=False, swing=swing, drift=drift,
                          sides=[(swing, swing, swing + 0.01, 0.8)] * 2)


def figs(b):
    return {name: value for name, value, _ in b.figures()}


def test_figures_least_over_the_codes_that_count():
    b = bench(LINE)
    for c, sv in ((5, 0.41), (6, 0.37), (7, 0.39)):
        judged(b, c, plateau(c, LINE[c]), swing=sv)
    judged(b, 11, plateau(11, LINE[11]), swing=0.30)        # 4.65 GHz: outside, not judged
    f = figs(b)
    assert f["swing_min_vpk"] == pytest.approx(0.37) and f["worst_code"] == 6
    assert f["codes_judged"] == 3 and f["code_first"] == 5 and f["code_last"] == 7
    assert f["f_ghz_c06"] == pytest.approx(4.95) and f["divides_c06"] == 1
    assert "swing_vpk_c11" not in f
    # the same codes entered in the other order read the same
    b2 = bench(LINE)
    for c, sv in ((7, 0.39), (6, 0.37), (5, 0.41)):
        judged(b2, c, plateau(c, LINE[c]), swing=sv)
    assert figs(b2)["swing_min_vpk"] == pytest.approx(0.37) and figs(b2)["worst_code"] == 6


def test_figures_a_code_that_does_not_divide_or_oscillate_reads_0():
    b = bench(LINE)
    judged(b, 5, plateau(5, LINE[5]), swing=0.41)
    judged(b, 6, plateau(6, None))                          # dead, neighbours 5.01 / 4.89 GHz
    judged(b, 7, plateau(7, LINE[7], locked=False), swing=0.39)
    f = figs(b)
    assert f["swing_min_vpk"] == 0.0 and f["worst_code"] == 6
    assert f["oscillates_c06"] == 0 and "f_ghz_c06" not in f and f["swing_vpk_c06"] == 0
    assert f["divides_c07"] == 0 and f["swing_vpk_c07"] == 0 and f["oscillates_c07"] == 1
    # a divider still moving after the second try does not divide either
    b = bench(LINE)
    judged(b, 5, plateau(5, LINE[5], drift_deg=1.5), swing=0.41)
    assert figs(b)["swing_min_vpk"] == 0.0 and figs(b)["divides_c05"] == 0


def test_figures_garbled():
    b = bench(LINE)
    with pytest.raises(MeasureError):
        b.figures()                                        # nothing judged
    b = bench(LINE)
    b.survey[6] = plateau(6, LINE[6])                      # surveyed inside, never judged
    judged(b, 5, plateau(5, LINE[5]))
    with pytest.raises(sw.pll.BenchError):
        b.figures()
