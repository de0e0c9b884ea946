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
