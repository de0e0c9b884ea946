"""Known-answer cases for the model and loop benches' own steps (benches/pll.py): the Gray order of
the code staircase, the choice of codes to sweep from a measured curve, the walked codes of the
temperature sweep, the derived tables, and the comparison window from the model's step response."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402
from model import ModelError  # noqa: E402

T_REF = 1 / 156.25e6


def test_gray_order_changes_one_bit_a_step():
    g = pll.gray()
    assert sorted(g) == list(range(16))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(g, g[1:]))


def test_shape_predict_scales_the_curve_by_the_cube():
    v = np.array([0.35, 0.5, 0.85, 1.2, 1.35])
    df = 200e6 * (v - 0.85)                      # the measured code: 200 MHz/V, 5.00 GHz at vpreset
    # a code 10 % lower in frequency: its curve is 0.9^3 = 0.729 as steep
    vh = pll.shape_predict(v, df, 5.0e9, 4.5e9, 4.5e9 + 0.729 * 200e6 * 0.2)
    assert vh == pytest.approx(1.05, abs=1e-9)
    # a target beyond the curve: NaN, never an extrapolation
    assert np.isnan(pll.shape_predict(v, df, 5.0e9, 4.5e9, 4.5e9 + 0.2e9))


def test_derived_table_keeps_measured_points():
    v = [0.35, 0.85, 1.35]
    df = [-100e6, 0.0, 80e6]
    vs, fs = pll.derived_table(v, df, 5.0e9, 5.0e9, measured=([0.8, 0.85], [4.99e9, 5.001e9]))
    assert vs == [0.35, 0.8, 0.85, 1.35]
    assert fs[1] == 4.99e9 and fs[2] == 5.001e9       # measured wins over derived
    assert fs[0] == pytest.approx(4.9e9) and fs[3] == pytest.approx(5.08e9)


def test_walked_codes_span_both_ends_and_both_references():
    # at -40 C the band is 300 MHz higher than at 125 C: 5.00 GHz sits on code 10 cold, 5 hot
    step = 60e6
    cold = {c: 5.6e9 - step * c for c in range(16)}          # 5.00 GHz at code 10
    hot = {c: 5.3e9 - step * c for c in range(16)}           # 5.00 GHz at code 5
    w = pll.walked_codes({-40.0: cold, 125.0: hot})
    # 5.00 GHz: codes 5..10, 4.80 GHz: codes 8 (hot) .. 13 (cold); one more either side of each
    assert w == set(range(4, 15))
    # the same ends given the other way round: the same codes
    assert pll.walked_codes({125.0: hot, -40.0: cold}) == w


def _decaying_track(tau=120e-9, n=400, step=100e-12, final=-15e-12):
    r = np.arange(n) * T_REF
    e = final + (step - final) * np.exp(-r / tau)
    return r, r + e


def test_band_time_of_a_known_decay():
    r, f = _decaying_track()
    # |e - final| = 115 ps exp(-t/tau) < 0.1 x 100 ps from t = tau ln(11.5) = 293 ns
    t = pll.band_time(r, f, 100e-12, 0.10)
    assert 293e-9 - T_REF < t < 293e-9 + T_REF
    # a band twice as wide: tau ln(5.75) = 210 ns
    assert pll.band_time(r, f, 100e-12, 0.20) == pytest.approx(210e-9, abs=T_REF)


def test_band_time_refuses_a_track_that_does_not_settle():
    r = np.arange(100) * T_REF
    f = r + 100e-12 * np.cos(r / 30e-9)
    with pytest.raises(ModelError):
        pll.band_time(r, f, 100e-12, 0.10)


# ---- benches/corner.py: plateau lengths and the lock point on a swept code

import corner  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_plateau_lengths_follow_what_steps():
    first = corner.plateau_after(None, 7, 0.85)
    assert first.length == corner.T_FIRST
    bit0 = corner.plateau_after(first, 6, 0.85)           # a bank step of bit 0 only
    bit3 = corner.plateau_after(first, 15, 0.85)          # bits 0..3: settles as bit 3
    small = corner.plateau_after(first, 7, 0.90)          # a 50 mV step
    big = corner.plateau_after(first, 7, 1.20)            # a 0.35 V step
    both = corner.plateau_after(first, 15, 0.90)          # code and vctrl: the longer
    assert bit0.length == corner.T_CSTEP[0] and bit3.length == corner.T_CSTEP[3]
    assert small.length == corner.T_VSTEP and big.length == corner.T_VSTEP_BIG
    assert both.length == max(corner.T_CSTEP[3] - corner.W_CSTEP, corner.T_VSTEP - corner.W_VSTEP) + corner.W_VSTEP
    assert bit0.tol == corner.FREQ_TOL_CODE and small.tol == corner.FREQ_TOL
    with pytest.raises(corner.BenchError):
        corner.plateau_after(first, 7, 0.85)


def _swept(vs, f_of, c_of):
    pl = []
    for k, v in enumerate(vs):
        p = corner.Plateau(7, v, 25e-9, 10e-9)
        p.f = f_of(v)
        if k:
            p.v_prev = vs[k - 1]
            p.c_step = c_of(0.5 * (v + vs[k - 1]))
        pl.append(p)
    return pl


def test_lock_from_finds_vctrl_slope_and_capacitance():
    f_of = lambda v: 5.0e9 + 210e6 * (v - 0.7) - 60e6 * (v - 0.7) ** 2   # noqa: E731
    c_of = lambda v: 0.6e-12 + 0.2e-12 * (0.8 - v)                       # noqa: E731
    pl = _swept([0.6, 0.65, 0.7, 0.75, 0.8], f_of, c_of)
    lk = corner.lock_from(pl, 5.0e9)
    assert lk["v_lock"] == pytest.approx(0.7, abs=1e-4)
    assert lk["kvco"] == pytest.approx(210e6, rel=1e-3)
    assert lk["c_stack"] == pytest.approx(c_of(0.7), rel=1e-3)
    # plateaus in another order (a sweep that starts at its R15 point): the same answer
    pl2 = _swept([0.7, 0.6, 0.65, 0.75, 0.8], f_of, c_of)
    lk2 = corner.lock_from(pl2, 5.0e9)
    assert lk2["v_lock"] == pytest.approx(0.7, abs=1e-4) and lk2["kvco"] == pytest.approx(210e6, rel=1e-3)


def test_lock_from_refuses_a_target_outside_or_a_coarse_grid():
    f_of = lambda v: 5.0e9 + 210e6 * (v - 0.7)                           # noqa: E731
    c_of = lambda v: 0.6e-12                                              # noqa: E731
    with pytest.raises(MeasureError):
        corner.lock_from(_swept([0.6, 0.65, 0.7], f_of, c_of), 5.05e9)
    with pytest.raises(MeasureError):
        corner.lock_from(_swept([0.5, 0.6, 0.7, 0.8, 0.9], f_of, c_of), 5.0e9)


def test_lock_from_ignores_coarse_window_points_beside_the_fine_ones():
    f_of = lambda v: 5.0e9 + 200e6 * (v - 1.03)                          # noqa: E731
    c_of = lambda v: 0.53e-12                                             # noqa: E731
    pl = _swept([0.35, 0.5, 0.85, 1.2, 1.35], f_of, c_of) + _swept([0.95, 1.0, 1.05], f_of, c_of)
    lk = corner.lock_from(pl, 5.0e9)
    assert lk["v_lock"] == pytest.approx(1.03, abs=1e-4)
    assert lk["kvco"] == pytest.approx(200e6, rel=1e-3)


def test_retry_plan_runs_each_unsettled_plateau_after_its_predecessor_longer():
    pl = corner.plateau_list([(7, 0.85), (6, 0.85), (4, 0.85), (12, 0.85), (12, 1.2)])
    new, where = corner.retry_plan(pl, [2, 3])
    # lead-ins: the plateau before each (6, then 4), each at least a start's length
    # (plateau 2, measured again, is plateau 3's lead-in)
    assert [(p.code, p.v) for p in new] == [(6, 0.85), (4, 0.85), (12, 0.85)]
    assert where == [1, 2]
    assert new[0].length >= corner.T_FIRST
    for k, w in zip([2, 3], where):
        assert new[w].length - new[w].window == pytest.approx(2 * (pl[k].length - pl[k].window))
    # the first plateau (the start) again: no lead-in
    new0, where0 = corner.retry_plan(pl, [0])
    assert len(new0) == 1 and where0 == [0] and new0[0].length == corner.T_FIRST + (corner.T_FIRST - corner.W_FIRST)
