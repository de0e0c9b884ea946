"""measure.power: average supply power on currents with known averages."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from measure.power import average_power_mw

RNG = np.random.default_rng(7)                 # fixed seed: uneven time steps


def test_constant_current_from_a_real_file():
    # 1 kohm on 1.8 V: ngspice's i(vdd) = -1.8 mA; drawn current 1.8 mA; P = 3.24 mW
    d = read_wrdata(Path(__file__).parent / "cases" / "measure" / "wrdata_rc.txt")
    t = d["time"]
    assert average_power_mw(t, -d["i(vdd)"], 1.8, 0.0, t[-1]) == pytest.approx(3.24, rel=1e-9)
    assert average_power_mw(t, -d["i(vdd)"], 1.8, 0.3e-9, 1.7e-9) == pytest.approx(3.24, rel=1e-9)


def test_ngspice_sign_not_flipped_is_an_error():
    d = read_wrdata(Path(__file__).parent / "cases" / "measure" / "wrdata_rc.txt")
    with pytest.raises(MeasureError, match="negative"):
        average_power_mw(d["time"], d["i(vdd)"], 1.8, 0.0, 1e-9)


def test_ramp_current_uneven_steps_window_between_samples():
    # i = 1 mA + 1 mA/ns * t on 1.8 V; over [a, b] the mean current is 1 mA + 1 mA/ns * (a + b)/2
    t = np.concatenate(([0.0], np.cumsum(RNG.uniform(1e-12, 30e-12, 400))))
    i = 1e-3 + 1e6 * t
    a, b = 0.7777e-9, 3.3333e-9
    expect = 1.8 * (1e-3 + 1e6 * (a + b) / 2) * 1e3
    assert average_power_mw(t, i, 1.8, a, b) == pytest.approx(expect, rel=1e-9)


def test_pulsed_current_weighted_by_time_not_by_samples():
    # 10 mA for the first 1 ns sampled densely, 0 mA for the next 3 ns sampled sparsely:
    # the time average is 2.5 mA (a sample average would read about 9 mA)
    t = np.concatenate((np.linspace(0, 1e-9, 201), np.linspace(1.001e-9, 4e-9, 4)))
    i = np.where(t <= 1e-9, 10e-3, 0.0)
    p = average_power_mw(t, i, 2.0, 0.0, 4e-9)
    # the step from 10 mA to 0 is a 1 ps ramp in the piecewise-linear track
    assert p == pytest.approx(2.0 * 2.5e-3 * 1e3, rel=2e-3)


def test_sine_on_dc_over_whole_periods_and_varying_supply():
    t = np.sort(np.concatenate(([0.0, 10e-9], RNG.uniform(0, 10e-9, 4000))))
    i = 5e-3 + 4e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert average_power_mw(t, i, 1.8, 0.0, 10e-9) == pytest.approx(9.0, rel=1e-3)
    # supply dipping in phase with the current: <v i> = 1.8*5m + 0.1*4m/2 = 9.2 mW
    v = 1.8 + 0.1 * np.sin(2 * np.pi * 1e9 * t)
    assert average_power_mw(t, i, v, 0.0, 10e-9) == pytest.approx(9.2, rel=1e-3)


def test_charged_supply_is_an_error():
    t = np.linspace(0, 1e-9, 11)
    i = np.full_like(t, -2e-3)                  # current flows back into the supply
    with pytest.raises(MeasureError, match="negative"):
        average_power_mw(t, i, 1.8, 0.0, 1e-9)


@pytest.mark.parametrize("t_from, t_to", [(-1e-9, 0.5e-9), (0.5e-9, 2e-9), (0.6e-9, 0.4e-9)])
def test_window_outside_data(t_from, t_to):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        average_power_mw(t, np.full_like(t, 1e-3), 1.8, t_from, t_to)


def test_garbled_inputs():
    t = np.linspace(0, 1e-9, 11)
    i = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError):
        average_power_mw(t, np.where(t > 0.5e-9, np.nan, i), 1.8, 0, 1e-9)
    with pytest.raises(MeasureError):
        average_power_mw(t[::-1], i, 1.8, 0, 1e-9)
    with pytest.raises(MeasureError):
        average_power_mw(t, i, float("nan"), 0, 1e-9)
    with pytest.raises(MeasureError):
        average_power_mw(t, i, np.full(5, 1.8), 0, 1e-9)
