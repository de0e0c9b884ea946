"""measure.clock: crossings, frequency, duty cycle, edge offsets and frequency error on signals
with known answers."""

import numpy as np
import pytest

from measure import MeasureError
from measure.clock import crossings, duty_cycle, edge_offsets, freq_err_ppm, frequency

RNG = np.random.default_rng(20240611)      # fixed seed: uneven time steps


def uneven_time(t_stop, mean_step, spread=0.6):
    """Time points from 0 to t_stop, steps drawn in mean_step * [1 - spread, 1 + spread] (seeded)."""
    n = int(1.2 * t_stop / mean_step) + 10
    steps = mean_step * (1.0 + spread * (2.0 * RNG.random(n) - 1.0))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop - 0.1 * mean_step], t_stop)


def square(t, f, t_edge, duty=0.5, lo=0.0, hi=1.8):
    """Trapezoidal clock: period 1/f, rise and fall t_edge, high for duty of the period
    (measured at mid-level); first rising mid-level crossing at t = 1/(4 f)."""
    period = 1.0 / f
    ph = np.mod(t - period / 4 + t_edge / 2, period)       # ph = t_edge/2 at the mid crossing
    th = duty * period                                     # time above mid-level
    up = np.clip(ph / t_edge, 0, 1)
    down = np.clip((ph - th) / t_edge, 0, 1)
    return lo + (hi - lo) * (up - down)


# ---- crossings -------------------------------------------------------------------------------

def test_crossings_of_a_ramp():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9])
    v = np.array([0.0, 0.5, 1.5, 2.0])                     # 0.5 V/ns
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.8e-9], abs=1e-21)
    assert crossings(t, v, 0.9, "fall").size == 0
    fall = crossings(t, 2.0 - v, 0.9, "fall")              # 2 - 0.5 t = 0.9 at 2.2 ns
    assert fall == pytest.approx([2.2e-9], abs=1e-21)
    assert crossings(t, 2.0 - v, 0.9, "rise").size == 0


def test_crossings_of_a_sine_alternate():
    t = uneven_time(10e-9, 20e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    r = crossings(t, v, 0.9, "rise")
    f = crossings(t, v, 0.9, "fall")
    assert r == pytest.approx(np.arange(1, 10) * 1e-9, abs=0.1e-12)
    assert f == pytest.approx(np.arange(10) * 1e-9 + 0.5e-9, abs=0.1e-12)


def test_crossings_bad_edge_name():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "rising")


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0, 2.0], [0, 1, 0, 1]),                 # repeated time
    ([0.0, 2.0, 1.0, 3.0], [0, 1, 0, 1]),                 # time goes back
    ([0.0, 1.0, 2.0, 3.0], [0, np.nan, 0, 1]),            # NaN
    ([0.0, 1.0, 2.0], [0, 1, 0, 1]),                      # lengths differ
    ([0.0], [0.0]),                                        # one sample
    ([], []),                                              # nothing
])
def test_crossings_refuse_bad_tracks(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


# ---- frequency -------------------------------------------------------------------------------

def test_frequency_of_a_sine_uneven_steps():
    f0 = 4.9e9
    t = uneven_time(10e-9, 4e-12)                          # about 50 points a cycle
    v = 0.75 + 0.4 * np.sin(2 * np.pi * f0 * t + 0.3)
    f = frequency(t, v, 0.75, 1e-9, 9.5e-9)
    assert f == pytest.approx(f0, rel=1e-5)


def test_frequency_of_a_square_uneven_steps():
    f0 = 156.25e6
    t = uneven_time(200e-9, 50e-12)
    v = square(t, f0, 120e-12)
    assert frequency(t, v, 0.9, 0.0, 200e-9) == pytest.approx(f0, rel=1e-5)


def test_frequency_uses_only_the_window():
    # 1 GHz until 50 ns, then 1.25 GHz: each window reads its own segment
    t = uneven_time(100e-9, 10e-12)
    phase = np.where(t < 50e-9, 1e9 * t, 50.0 + 1.25e9 * (t - 50e-9))
    v = np.sin(2 * np.pi * phase)
    assert frequency(t, v, 0.0, 1e-9, 49e-9) == pytest.approx(1.00e9, rel=1e-4)
    assert frequency(t, v, 0.0, 51e-9, 99e-9) == pytest.approx(1.25e9, rel=1e-4)


def test_frequency_too_few_edges():
    t = np.linspace(0, 2.5e-9, 500)
    v = np.sin(2 * np.pi * 1e9 * t - 0.1)                  # rising at ~0.016 and ~1.016 ns, ~2.016 ns
    assert frequency(t, v, 0.0, 0.0, 2.5e-9) == pytest.approx(1e9, rel=1e-4)
    with pytest.raises(MeasureError, match="at least 3"):
        frequency(t, v, 0.0, 0.5e-9, 2.5e-9)               # two rising crossings


def test_frequency_flat_signal_raises():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        frequency(t, np.full_like(t, 0.3), 0.9, 0.0, 1e-9)


@pytest.mark.parametrize("t_from, t_to", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 4e-9)])
def test_frequency_window_outside_data(t_from, t_to):
    t = np.linspace(0, 10e-9, 2000)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0, t_from, t_to)


# ---- duty cycle ------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_duty_cycle(duty):
    t = uneven_time(50e-9, 10e-12)
    v = square(t, 625e6 / 2, 60e-12, duty=duty)
    assert duty_cycle(t, v, 0.9, 0.0, 50e-9) == pytest.approx(duty, abs=1e-4)


# ---- edge offsets ----------------------------------------------------------------------------

T_REF = 1 / 156.25e6


def test_offsets_feedback_late_is_positive():
    ref = np.arange(20) * T_REF
    fb = ref + 50e-12                                      # feedback lags by 50 ps
    t, e = edge_offsets(ref, fb)
    assert t == pytest.approx(ref[1:])                     # ref[0] precedes the first fb edge
    assert e == pytest.approx(np.full(19, 50e-12), abs=1e-18)


def test_offsets_feedback_early_is_negative():
    ref = np.arange(20) * T_REF + 1e-9
    fb = ref - 80e-12
    t, e = edge_offsets(ref, fb)
    assert e == pytest.approx(np.full(e.size, -80e-12), abs=1e-18)
    assert t[0] == pytest.approx(ref[0])


def test_offsets_pick_the_nearest_edge_either_side():
    ref = np.arange(1, 11) * T_REF
    # feedback 0.4 T late: nearest is the late one; 0.6 T late: nearest is the one before (-0.4 T)
    _, e_late = edge_offsets(ref, np.arange(0, 12) * T_REF + 0.4 * T_REF)
    _, e_early = edge_offsets(ref, np.arange(0, 12) * T_REF + 0.6 * T_REF)
    assert e_late == pytest.approx(np.full(e_late.size, 0.4 * T_REF))
    assert e_early == pytest.approx(np.full(e_early.size, -0.4 * T_REF))


def test_offsets_track_a_settling_error():
    ref = np.arange(100) * T_REF
    err = 200e-12 * np.exp(-np.arange(100) / 15.0) * np.cos(np.arange(100) / 6.0)
    fb = ref + err                                         # first edge 200 ps late: ref[0] unused
    t, e = edge_offsets(ref, fb)
    k = np.rint(t / T_REF).astype(int)
    assert k[0] == 1 and k[-1] == 98                       # ref[99] is after the last fb edge
    assert e == pytest.approx(err[k], abs=1e-18)


def test_offsets_refuse_bad_input():
    with pytest.raises(MeasureError):
        edge_offsets([], [1.0, 2.0])
    with pytest.raises(MeasureError):
        edge_offsets([1.0, 0.5], [0.0, 2.0])
    with pytest.raises(MeasureError, match="span"):
        edge_offsets([5.0, 6.0], [1.0, 2.0])


# ---- frequency error -------------------------------------------------------------------------

def _trains(ppm, offset=37e-12, n_ref=40, n_fb=40):
    ref = 2e-9 + np.arange(n_ref) * T_REF
    fb = 2e-9 + offset + np.arange(n_fb) * T_REF / (1 + ppm * 1e-6)
    return ref, fb


@pytest.mark.parametrize("ppm", [100.0, -100.0, 0.0, 2.5])
def test_freq_err_ppm_known(ppm):
    ref, fb = _trains(ppm)
    assert freq_err_ppm(ref, fb, 32) == pytest.approx(ppm, abs=1e-4)


def test_freq_err_ppm_independent_of_n_div_and_record_ends():
    ref, fb = _trains(100.0, offset=-3e-9, n_ref=30, n_fb=31)   # fb leads, one edge past ref
    a = freq_err_ppm(ref, fb, 32, cycles=10)
    b = freq_err_ppm(ref, fb, 1, cycles=20)
    assert a == pytest.approx(100.0, abs=1e-4) and b == pytest.approx(100.0, abs=1e-4)
    ref, fb = _trains(-100.0, offset=+3e-9, n_ref=31, n_fb=30)  # fb lags, ends first
    assert freq_err_ppm(ref, fb, 32) == pytest.approx(-100.0, abs=1e-4)


def test_freq_err_ppm_reads_the_end_of_the_record():
    # 1000 ppm fast for 20 cycles, then exact: the last 10 cycles read 0
    ref = np.arange(40) * T_REF
    per = np.where(np.arange(39) < 20, T_REF / 1.001, T_REF)
    fb = np.concatenate(([10e-12], 10e-12 + np.cumsum(per)))
    assert freq_err_ppm(ref, fb, 32) == pytest.approx(0.0, abs=1e-6)
    # and the reverse: exact first, 1000 ppm fast at the end
    per = per[::-1]
    fb = np.concatenate(([10e-12], 10e-12 + np.cumsum(per)))
    assert freq_err_ppm(ref, fb, 32) == pytest.approx(1000.0, rel=1e-6)


def test_freq_err_ppm_too_few_edges():
    ref, fb = _trains(0.0, n_ref=10, n_fb=40)
    with pytest.raises(MeasureError, match="at least 11"):
        freq_err_ppm(ref, fb, 32, cycles=10)
    ref, fb = _trains(0.0, n_ref=40, n_fb=10)
    with pytest.raises(MeasureError, match="at least 11"):
        freq_err_ppm(ref, fb, 32, cycles=10)


def test_freq_err_ppm_stopped_clock_raises():
    ref, fb = _trains(0.0, n_ref=60, n_fb=30)              # feedback dies half-way
    with pytest.raises(MeasureError, match="feedback stops"):
        freq_err_ppm(ref, fb, 32)
    ref, fb = _trains(0.0, n_ref=30, n_fb=60)              # reference dies half-way
    with pytest.raises(MeasureError, match="reference stops"):
        freq_err_ppm(ref, fb, 32)


@pytest.mark.parametrize("n_div, cycles", [(0, 10), (32.5, 10), (32, 0), (32, 2.5)])
def test_freq_err_ppm_bad_arguments(n_div, cycles):
    ref, fb = _trains(0.0)
    with pytest.raises(MeasureError):
        freq_err_ppm(ref, fb, n_div, cycles)
