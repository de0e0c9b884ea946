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
