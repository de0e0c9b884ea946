"""measure.tuning: local slope of a known tuning curve (design-review R3) and its inverse."""

import numpy as np
import pytest

from measure import MeasureError
from measure.tuning import interp_v_for_f, local_slope

VC = 0.85


def cubic(v):
    """A tuning curve that flattens at high vctrl: 4.9 GHz at 0.85 V."""
    x = v - VC
    return 4.9e9 + 200e6 * x - 150e6 * x**2 + 80e6 * x**3


def dcubic(v):
    x = v - VC
    return 200e6 - 300e6 * x + 240e6 * x**2


def grid(step):
    return np.round(np.arange(0.35, 1.35 + step / 2, step), 9)


@pytest.mark.parametrize("v0", [0.85, 1.2, 1.237, 0.41, 0.35, 1.35])
def test_local_slope_of_a_known_cubic(v0):
    v = grid(0.025)
    assert local_slope(v, cubic(v), v0) == pytest.approx(dcubic(v0), rel=5e-3)


def test_local_slope_is_not_the_window_chord():
    # R3: a chord over 0.40..1.30 V reads 216 MHz/V where the local slope at 1.2 V is 124 MHz/V
    v = grid(0.025)
    s = local_slope(v, cubic(v), 1.2)
    chord = (cubic(1.30) - cubic(0.40)) / 0.90
    assert s == pytest.approx(124.4e6, rel=5e-3)
    assert chord / s > 1.6


def test_local_slope_exact_on_a_quadratic_unsorted_input():
    v = grid(0.05)
    f = 5.0e9 - 120e6 * (v - 1.0) + 40e6 * (v - 1.0) ** 2   # falling: negative slope
    order = np.random.default_rng(3).permutation(v.size)
    s = local_slope(v[order], f[order], 0.93)
    assert s == pytest.approx(-120e6 + 80e6 * (0.93 - 1.0), rel=1e-9)


@pytest.mark.parametrize("step", [0.100, 0.060])
def test_local_slope_refuses_a_grid_coarser_than_50_mv(step):
    v = grid(step)
    with pytest.raises(MeasureError, match="mV"):
        local_slope(v, cubic(v), 0.85)


def test_local_slope_refuses_coarse_points_only_near_v0():
    # fine (25 mV) from 0.70 to 1.00 V, 100 mV elsewhere
    v = np.unique(np.round(np.concatenate((grid(0.1), np.arange(0.70, 1.0001, 0.025))), 9))
    assert local_slope(v, cubic(v), 0.85) == pytest.approx(dcubic(0.85), rel=5e-3)
    with pytest.raises(MeasureError, match="mV"):
        local_slope(v, cubic(v), 1.2)


@pytest.mark.parametrize("v, f, v0", [
    ([0.8, 0.85], [1.0, 2.0], 0.82),                            # too few points
    ([0.8, 0.85, 0.9], [1.0, 2.0, 3.0], 0.95),                  # v0 outside the sweep
    ([0.8, 0.85, 0.85, 0.9], [1.0, 2.0, 2.1, 3.0], 0.85),       # repeated voltage
    ([0.8, 0.85, 0.9], [1.0, np.nan, 3.0], 0.85),               # NaN
    ([0.8, 0.85, 0.9], [1.0, 2.0], 0.85),                       # lengths differ
])
def test_local_slope_refuses_bad_sweeps(v, f, v0):
    with pytest.raises(MeasureError):
        local_slope(v, f, v0)


def test_interp_v_for_f_rising_and_falling():
    v = grid(0.05)
    f = 4.8e9 + 200e6 * (v - 0.35)                       # 4.9 GHz at 0.85 V
    assert interp_v_for_f(v, f, 4.9e9) == pytest.approx(0.85, abs=1e-9)
    assert interp_v_for_f(v, f, 4.83e9) == pytest.approx(0.50, abs=1e-9)
    g = 5.1e9 - 200e6 * (v - 0.35)                       # falling curve: 5.0 GHz at 0.85 V
    assert interp_v_for_f(v, g, 5.0e9) == pytest.approx(0.85, abs=1e-9)
    assert interp_v_for_f(v, g, 4.95e9) == pytest.approx(1.10, abs=1e-9)


def test_interp_v_for_f_on_the_cubic():
    v = grid(0.025)
    got = interp_v_for_f(v, cubic(v), cubic(1.111))
    assert got == pytest.approx(1.111, abs=1e-3)


def test_interp_v_for_f_outside_range_raises():
    v = grid(0.05)
    f = 4.8e9 + 200e6 * (v - 0.35)
    with pytest.raises(MeasureError, match="outside"):
        interp_v_for_f(v, f, 5.01e9)
    with pytest.raises(MeasureError, match="outside"):
        interp_v_for_f(v, f, 4.79e9)


def test_interp_v_for_f_not_monotonic_raises():
    v = grid(0.05)
    f = 4.9e9 - 100e6 * (v - 0.85) ** 2                  # peak at 0.85 V
    with pytest.raises(MeasureError, match="monotonic"):
        interp_v_for_f(v, f, 4.89e9)
    flat = np.where(v < 0.6, 4.8e9 + 100e6 * v, 4.8e9 + 60e6)  # flat above 0.6 V
    with pytest.raises(MeasureError, match="monotonic"):
        interp_v_for_f(v, flat, 4.81e9)
