"""measure.divide: R15's division check on synthetic edge trains with known answers.

The trains: a tank at 4.9 GHz; a divided clock locked to every second tank edge, pulled (Adler's
equation, beating), slipping once, off by a constant frequency, or dividing by another ratio.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from measure.divide import (MIN_WINDOW_S, PHASE_BOUND_DEG, check_divide, check_waveforms,
                            count_ratio)

CASES = Path(__file__).parent / "cases" / "divide"
FT = 4.9e9
TT = 1 / FT
T_END = 230e-9
A, B = 20e-9, 220e-9                  # a 200 ns window


def tank_edges(t_end=T_END):
    return np.arange(1, int(t_end * FT)) * TT


def divided_from_phase(theta, t):
    """Rising edges of a divided clock whose phase is pi f_t t + theta(t) (radians of the divided
    clock): the times at which that phase crosses 2 pi n."""
    ph = np.pi * FT * t + theta
    n = np.floor(ph / (2 * np.pi))
    i = np.flatnonzero(np.diff(n) > 0)
    # linear interpolation of the crossing of 2 pi (n + 1)
    lev = 2 * np.pi * (n[i] + 1)
    return t[i] + (lev - ph[i]) * (t[i + 1] - t[i]) / (ph[i + 1] - ph[i])


def locked_edges(phase_deg=90.0, jitter_ps=0.0, seed=1):
    t = np.arange(0, T_END, 0.5e-12)
    d = divided_from_phase(np.full(t.size, -np.radians(phase_deg)), t)
    if jitter_ps:
        d = d + np.random.default_rng(seed).normal(0, jitter_ps * 1e-12, d.size)
    return d


def adler_edges(beat_s, t_start_deg=0.0, wl=2 * np.pi * 150e6):
    """A divider pulled just outside its locking range: d theta/dt = dw - wL sin(theta), with dw
    chosen for a beat period beat_s (theta advances 2 pi a beat)."""
    dw = np.sqrt(wl**2 + (2 * np.pi / beat_s) ** 2)
    dt = 0.5e-12
    t = np.arange(0, T_END, dt)
    th = np.empty(t.size)
    x = np.radians(t_start_deg)
    for k in range(t.size):            # Heun's method, 0.5 ps steps
        th[k] = x
        k1 = dw - wl * np.sin(x)
        k2 = dw - wl * np.sin(x + dt * k1)
        x += 0.5 * dt * (k1 + k2)
    return divided_from_phase(-th, t)


def test_locked_passes_with_its_phase():
    r = check_divide(tank_edges(), locked_edges(90.0), A, B)
    assert r.locked and r.r15 and r.reason == ""
    assert r.phase_deg == pytest.approx(90.0, abs=0.2)
    assert r.phase_pp_deg < 0.1
    assert r.ratio == pytest.approx(2.0, abs=1e-6)
    assert r.n_tank == 2 * (r.n_div - 1) and r.slips == 0
    assert r.window_s == pytest.approx(200e-9)


def test_locked_phase_is_not_mirrored():
    # a phase of 30 degrees must not read as 330 (a swapped sign) nor as 15 or 60 (a factor 2)
    r = check_divide(tank_edges(), locked_edges(30.0), A, B)
    assert r.locked and r.phase_deg == pytest.approx(30.0, abs=0.2)
    # which tank edges are "every second" is a choice: 300 degrees reads as 300 - 180
    r = check_divide(tank_edges(), locked_edges(300.0), A, B)
    assert r.locked and r.phase_deg == pytest.approx(120.0, abs=0.2)


def test_locked_with_edge_noise_passes():
    # 0.05 ps rms of edge noise is 0.04 degrees of the divided clock: far inside the bound
    r = check_divide(tank_edges(), locked_edges(45.0, jitter_ps=0.05), A, B)
    assert r.locked and r.phase_pp_deg < PHASE_BOUND_DEG / 4


def test_beat_shorter_than_the_window_reads_unlocked():
    # a 150 ns beat in a 200 ns window: at least one whole slip, the count fails
    r = check_divide(tank_edges(), adler_edges(150e-9), A, B)
    assert not r.locked
    assert abs(r.slips) >= 1
    assert "tank edges for" in r.reason
    # the count is judged first: a point that does not count 1:2 has no drift read (a bench must
    # not take it for one still settling and run it again)
    assert math.isnan(r.drift_deg)


def test_slow_beat_with_no_whole_slip_reads_unlocked():
    # a 1 us beat: the window sees the phase creep toward its bottleneck (~6 degrees), no slip
    d = adler_edges(1e-6, t_start_deg=-150.0)
    r = check_divide(tank_edges(), d, A, B)
    assert not r.locked and r.slips == 0
    assert r.phase_pp_deg > 2 * PHASE_BOUND_DEG
    assert "peak to peak" in r.reason
    # it counts 1:2, so its drift is read: the creep toward the bottleneck, the bench's cue that the
    # window may not be settled
    assert math.isfinite(r.drift_deg) and abs(r.drift_deg) > 1.0
    # the plain count cannot see it: that is why a short plateau's count is not R15
    assert count_ratio(tank_edges(), d, A, B).locked


def test_one_slip_in_200ns_reads_unlocked_both_ways():
    t = np.arange(0, T_END, 0.5e-12)
    for sign in (+1, -1):
        # locked at 90 degrees, then one fast slip (2 pi over 3 ns) at 120 ns
        ramp = np.clip((t - 120e-9) / 3e-9, 0, 1)
        theta = -np.radians(90.0) + sign * 2 * np.pi * ramp
        r = check_divide(tank_edges(), divided_from_phase(theta, t), A, B)
        assert not r.locked
        assert r.slips == -sign          # phase pushed later: one divided cycle lost
    assert r.n_tank != 2 * (r.n_div - 1)


def test_constant_frequency_error_reads_unlocked():
    # divided 0.1 % fast: 72 degrees over 200 ns
    d = np.arange(1, int(T_END * FT / 2)) * 2 * TT / 1.001 + 0.25 * TT
    r = check_divide(tank_edges(), d, A, B)
    assert not r.locked and r.phase_pp_deg > 60


@pytest.mark.parametrize("n", [1, 4])
def test_other_ratios_read_unlocked(n):
    # divide by 1 or by 4 (a factor of 2 either way) is not division by 2
    d = np.arange(1, int(T_END * FT / n)) * n * TT + 0.3 * TT
    r = check_divide(tank_edges(), d, A, B)
    assert not r.locked
    assert r.ratio == pytest.approx(n, rel=1e-3)


def test_divider_that_stops_reads_unlocked():
    d = locked_edges()
    r = check_divide(tank_edges(), d[d < 150e-9], A, B)
    assert not r.locked and "span only" in r.reason
    r = check_divide(tank_edges(), np.array([]), A, B)
    assert not r.locked and "0 divided edges" in r.reason


def test_too_short_a_window_raises_and_the_count_says_it_is_not_r15():
    with pytest.raises(MeasureError, match="shorter than"):
        check_divide(tank_edges(), locked_edges(), A, A + 60e-9)
    c = count_ratio(tank_edges(), locked_edges(), A, A + 12e-9)
    assert c.locked and not c.r15
    with pytest.raises(MeasureError):
        check_divide(tank_edges(), locked_edges(), A, B, min_window=50e-9)
    assert MIN_WINDOW_S == pytest.approx(100e-9)


def test_garbled_edges_raise():
    tk, d = tank_edges(), locked_edges()
    bad = d.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        check_divide(tk, bad, A, B)
    swapped = d.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(MeasureError, match="increasing"):
        check_divide(tk, swapped, A, B)
    with pytest.raises(MeasureError, match="cover"):
        check_divide(tk[tk > 30e-9], d, A, B)          # the tank record starts late
    gap = np.concatenate([tk[tk < 100e-9], tk[tk > 101e-9]])
    with pytest.raises(MeasureError, match="gap"):
        check_divide(gap, d, A, B)
    with pytest.raises(MeasureError):
        check_divide(tk, d, B, A)                      # an inverted window
    with pytest.raises(MeasureError):
        check_divide("garbage", d, A, B)


def test_waveform_files_short_and_garbled():
    w = read_wrdata(CASES / "short_locked.txt", ["v(tank)", "v(div)"])
    t = w["time"]
    with pytest.raises(MeasureError, match="shorter than"):
        check_waveforms(t, w["v(tank)"], w["v(div)"], 2e-9, t[-1] - 1e-9)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled.txt", ["v(tank)", "v(div)"])


def test_waveforms_locked_pair():
    # sine tank and a squared divided clock, 10 samples a tank cycle, 130 ns
    t = np.arange(0, 130e-9, TT / 10)
    vt = 0.3 * np.sin(2 * np.pi * FT * t)
    vd = np.tanh(3 * np.sin(np.pi * FT * t - 0.9))
    r = check_waveforms(t, vt, vd, 10e-9, 125e-9)
    assert r.locked and r.phase_deg == pytest.approx(np.degrees(0.9), abs=0.5)


def settling_edges(step_deg, tau_s, sign=+1):
    """A divider locked at 90 degrees that settles by step_deg (sign: later or earlier) with time
    constant tau_s from t = 0: theta(t) = -(90 + sign step (1 - exp(-t / tau))) degrees."""
    t = np.arange(0, T_END, 0.5e-12)
    th = -np.radians(90.0 + sign * step_deg * (1 - np.exp(-t / tau_s)))
    return divided_from_phase(th, t)


def test_drift_known_answer_and_sign():
    # settled: no drift beyond the edges' timing
    r = check_divide(tank_edges(), locked_edges(90.0), A, B)
    assert abs(r.drift_deg) < 0.01
    # still settling with tau = 40 ns from 20 ns: first tenth (20-40 ns) ~ 33 % of the way, last
    # tenth (200-220 ns) ~ 100 %: the drift reads about 2 x 0.66 = 1.3 degrees, its sign the move's
    for sign in (+1, -1):
        r = check_divide(tank_edges(), settling_edges(2.0, 40e-9, sign), A, B)
        expect = 2.0 * (np.mean(np.exp(-np.linspace(20e-9, 40e-9, 50) / 40e-9))
                        - np.mean(np.exp(-np.linspace(200e-9, 220e-9, 50) / 40e-9)))
        assert r.drift_deg == pytest.approx(sign * expect, abs=0.03)
        assert r.locked                  # 1.3 degrees peak to peak is inside R15's 2


def test_drift_only_on_r15_windows_and_needs_edges():
    from measure.divide import phase_drift
    assert math.isnan(count_ratio(tank_edges(), locked_edges(90.0), A, A + 4e-9).drift_deg)
    with pytest.raises(MeasureError):
        phase_drift(np.array([30e-9, 31e-9]), np.array([0.1, 0.1]), 20e-9, 220e-9)
