"""measure.spur: vctrl's ripple at the reference's harmonics, drift removed, and the spur it makes."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from measure import spur

CASES = Path(__file__).parent / "cases" / "spur"
F_REF = 156.25e6
TREF = 1 / F_REF


def db(x):
    return 20 * math.log10(x)


def uneven_times(t_end, n, seed=1):
    """Strictly increasing, uneven time points from 0 to t_end (as a solver's steps)."""
    h = np.random.default_rng(seed).uniform(0.2, 1.8, n)
    t = np.concatenate(([0.0], np.cumsum(h) / h.sum() * t_end))
    t[-1] = t_end
    return t


def tone(t, amp, k=1.0, phase=0.4):
    return amp * np.sin(2 * np.pi * k * F_REF * t + phase)


def test_tone_of_known_level_on_ngspice_steps():
    # written by ngspice from tone_ramp.sp: 50 uV at f_ref, 20 uV at 2 f_ref, 10 uV at f_ref / 2,
    # on 0.85 V with a ramp of 2 mV/us
    w = read_wrdata(CASES / "tone_ramp.txt", ["v(a)"])
    r = spur.ripple(w["time"], w["v(a)"], F_REF, 3.3e-9, 4, orders=(0.5, 1, 2, 3))
    assert abs(db(r["amp"][1] / 50e-6)) < 0.1
    assert abs(db(r["amp"][2] / 20e-6)) < 0.1
    assert abs(db(r["amp"][0.5] / 10e-6)) < 0.1
    assert r["amp"][3] < 0.5e-6
    assert r["drift"] == pytest.approx(2e3, rel=0.02)


def test_ramp_is_removed_where_a_plain_transform_would_read_it():
    t = uneven_times(8 * TREF, 4000)
    v = 0.85 + 5e3 * t + tone(t, 30e-6)          # 5 mV/us: 128 uV over the window
    r = spur.ripple(t, v, F_REF, 0.0, 8)
    assert abs(db(r["amp"][1] / 30e-6)) < 0.1
    assert r["drift"] == pytest.approx(5e3, rel=1e-3)
    # the same window with no drift removed reads the ramp's sawtooth as a tone (guard: the case bites)
    y = v * np.exp(-2j * np.pi * F_REF * t)
    plain = abs(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) * 2 / (8 * TREF))
    assert abs(db(plain / 30e-6)) > 1.0


def test_factor_two_in_amplitude_is_six_db():
    t = uneven_times(4 * TREF, 3000)
    a1 = spur.ripple(t, 0.7 + tone(t, 20e-6), F_REF, 0.0, 4)["amp"][1]
    a2 = spur.ripple(t, 0.7 + tone(t, 40e-6), F_REF, 0.0, 4)["amp"][1]
    s1 = spur.spur_dbc(200e6, a1, 1, F_REF)
    s2 = spur.spur_dbc(200e6, a2, 1, F_REF)
    assert s2 - s1 == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_of_known_ripple():
    # Kvco 200 MHz/V, 1 mV at f_ref: beta = 200e6 * 1e-3 / 156.25e6 = 1.28e-3 rad, sideband beta / 2
    assert spur.spur_dbc(200e6, 1e-3, 1, F_REF) == pytest.approx(20 * math.log10(0.64e-3), abs=1e-9)
    # the same amplitude at the second harmonic: half the phase deviation
    assert spur.spur_dbc(200e6, 1e-3, 2, F_REF) == pytest.approx(20 * math.log10(0.32e-3), abs=1e-9)


def test_harmonics_are_kept_apart():
    t = uneven_times(4 * TREF, 3000)
    r = spur.ripple(t, 0.5 + tone(t, 25e-6, k=2), F_REF, 0.0, 4, orders=(0.5, 1, 2, 3))
    assert abs(db(r["amp"][2] / 25e-6)) < 0.1
    assert r["amp"][1] < 0.05e-6 and r["amp"][3] < 0.05e-6 and r["amp"][0.5] < 0.05e-6


def test_alternating_cycles_read_at_half_rate():
    # a cycle-to-cycle alternation (+d, -d) is a square wave at f_ref / 2: fundamental 4 d / pi
    t = uneven_times(8 * TREF, 6000)
    d = 10e-6
    v = 0.9 + 1e3 * t + np.where(np.floor(t / TREF) % 2 == 0, d, -d)
    r = spur.ripple(t, v, F_REF, 0.0, 8, orders=(0.5, 1))
    assert r["amp"][0.5] == pytest.approx(4 * d / math.pi, rel=0.01)
    assert r["amp"][1] < 0.05 * d
    assert r["drift"] == pytest.approx(1e3, rel=0.01)


def test_step_is_seen_as_residual():
    t = uneven_times(8 * TREF, 4000)
    v = 0.8 + tone(t, 10e-6) + np.where(t > 4.5 * TREF, 200e-6, 0.0)
    assert spur.ripple(t, v, F_REF, 0.0, 8)["residual"] > 50e-6
    assert spur.ripple(t, 0.8 + tone(t, 10e-6), F_REF, 0.0, 8)["residual"] < 0.5e-6


def test_zero_charge_interpolation():
    # c_k(q) = c_k(0) + D_k q, read at two charges either side of zero and at two on one side
    c0 = {1: 3e-6 + 1e-6j, 2: -2e-6j}
    dk = {1: (4e-6 - 2e-6j) / 0.1e-15, 2: 1e-6 / 0.1e-15}
    for qs in ((-0.08e-15, 0.11e-15), (0.05e-15, 0.2e-15)):
        coefs = [{k: c0[k] + dk[k] * q for k in c0} for q in qs]
        got, slope = spur.zero_charge(qs, coefs)
        for k in c0:
            assert abs(got[k] - c0[k]) < 1e-12
            assert abs(slope[k] - dk[k]) < 1e-3 * abs(dk[k])


def test_zero_charge_refuses_what_it_cannot_decide():
    with pytest.raises(MeasureError):
        spur.zero_charge([0.1e-15], [{1: 1e-6}])
    with pytest.raises(MeasureError):
        spur.zero_charge([0.1e-15, 0.1e-15], [{1: 1e-6}, {1: 2e-6}])
    with pytest.raises(MeasureError):
        spur.zero_charge([0.1e-15, 0.2e-15], [{1: 1e-6}, {2: 2e-6}])
    with pytest.raises(MeasureError):
        spur.zero_charge([0.1e-15, float("nan")], [{1: 1e-6}, {1: 2e-6}])


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])
    lines = (CASES / "tone_ramp.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:400] + [lines[400].split()[0]] + lines[401:]) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(cut, ["v(a)"])
    t = uneven_times(4 * TREF, 3000)
    v = 0.8 + tone(t, 10e-6)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        spur.ripple(t, bad, F_REF, 0.0, 4)
    back = t.copy()
    back[50], back[51] = back[51], back[50]
    with pytest.raises(MeasureError):
        spur.ripple(back, v, F_REF, 0.0, 4)
    with pytest.raises(MeasureError):                       # the window beyond the record
        spur.ripple(t, v, F_REF, 0.5 * TREF, 4)
    with pytest.raises(MeasureError):                       # too few points a cycle
        spur.ripple(t[::400], v[::400], F_REF, 0.0, 4)
    with pytest.raises(MeasureError):                       # the half-rate tone on an odd count
        spur.ripple(t, v, F_REF, 0.0, 3, orders=(0.5, 1))
    with pytest.raises(MeasureError):
        spur.ripple(t, v[:-1], F_REF, 0.0, 4)
    with pytest.raises(MeasureError):                       # a dead node is not a figure
        spur.spur_dbc(200e6, 0.0, 1, F_REF)
    with pytest.raises(MeasureError):
        spur.spur_dbc(-200e6, 1e-6, 1, F_REF)
    with pytest.raises(MeasureError):
        spur.spur_dbc(200e6, float("inf"), 1, F_REF)
