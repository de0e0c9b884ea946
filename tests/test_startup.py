"""benches/startup.py without ngspice: the envelope, the settled final, t90, the divider's start
and the seeded noise tones, on synthetic waveforms with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402
from measure import MeasureError  # noqa: E402

F = 4.8e9
DT = 16e-12


def grown(t, t_on=200e-9, tau=10e-9, a_fin=0.8, a0=1e-4):
    """A tank swing that grows exponentially from a0 at t_on with time constant tau and limits at
    a_fin (a logistic envelope): its 90 % point is t_on + tau ln(9 (a_fin / a0 - 1))."""
    g = np.clip((t - t_on) / tau, -50, 50)
    return a_fin / (1 + (a_fin / a0 - 1) * np.exp(-g))


def t90_exact(t_on=200e-9, tau=10e-9, a_fin=0.8, a0=1e-4):
    return t_on + tau * math.log(9 * (a_fin / a0 - 1))


def record(t_end=600e-9, div=True, slip_at=None, **kw):
    t = np.arange(0, t_end, DT)
    env = grown(t, **kw)
    tank = env * np.sin(2 * np.pi * F * t)
    # the divider: half the tank's phase, a fixed offset; slip_at: it runs free (at 0.35 F, a
    # divided period of 2.86 tank periods) until then
    ph = np.pi * F * t + 0.3
    if slip_at is not None:
        free = 2 * np.pi * 0.35 * F * t
        ph = np.where(t < slip_at, free, ph - np.pi * F * slip_at + 2 * np.pi * 0.35 * F * slip_at)
    dv = 0.3 * np.sin(ph) if div else 1e-3 * np.ones_like(t)
    return t, tank, dv


def test_envelope_reads_the_amplitude_at_coarse_steps():
    t = np.arange(0, 50e-9, DT)
    st, sw = startup.envelope(t, 0.5 * np.sin(2 * np.pi * F * t + 0.4), 0, t[-1])
    assert st.size == 49 and st[-1] == pytest.approx(48e-9)
    # refined extremes: within 0.3 % (an extreme at a bin edge keeps its sample) at 13 samples a cycle (unrefined samples miss by up to 2.7 %)
    assert np.all(np.abs(sw / 0.5 - 1) < 3e-3)


def test_envelope_needs_samples():
    t = np.arange(0, 20e-9, 0.6e-9)
    with pytest.raises(MeasureError):
        startup.envelope(t, np.sin(2 * np.pi * F * t), 0, t[-1])
    with pytest.raises(MeasureError):
        startup.envelope(t, np.sin(2 * np.pi * F * t), 0, 1.2e-9)


def test_settled_final_both_orders():
    flat = np.r_[np.zeros(50), np.full(100, 0.5)]
    fin, step, ok = startup.settled_final(flat, 100)
    assert fin == pytest.approx(0.5) and step == pytest.approx(0) and ok
    rising = np.r_[np.full(50, 0.48), np.full(50, 0.50)]     # +4.2 %: not settled
    falling = rising[::-1]                                    # -4.0 %: not settled
    for sw, sign in ((rising, 1), (falling, -1)):
        fin, step, ok = startup.settled_final(sw, 100)
        assert not ok and np.sign(step) == sign and fin == pytest.approx(0.49)
    small = np.r_[np.full(50, 0.50), np.full(50, 0.505)]      # +1 %: settled
    assert startup.settled_final(small, 100)[2]
    with pytest.raises(MeasureError):
        startup.settled_final(np.ones(10), 100)


def test_t90_known_step_and_dip():
    st = np.arange(10) * 1e-9
    sw = np.array([0, 0, 0.1, 0.5, 0.95, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert startup.t90_of(st, sw, 1.0) == pytest.approx(4e-9)
    dip = sw.copy()
    dip[7] = 0.85                  # a later dip below 90 % moves t90 past it
    assert startup.t90_of(st, dip, 1.0) == pytest.approx(8e-9)
    assert startup.t90_of(st, dip, 0.5) == pytest.approx(3e-9)     # a smaller final: earlier
    last_low = sw.copy()
    last_low[-1] = 0.5
    assert startup.t90_of(st, last_low, 1.0) == math.inf
    with pytest.raises(MeasureError):
        startup.t90_of(st, sw, 0.0)


def test_start_time_on_a_logistic_start():
    t, tank, dv = record()
    r = startup.start_time(t, tank, dv)
    assert r["settled"] and r["seen"] and r["r15"].locked
    assert r["final"] == pytest.approx(0.8, rel=2e-3)
    # the bin whose start follows the last bin that dipped below 90 %: within one bin of the exact point
    assert 0 <= r["t90"] - t90_exact() <= 1.01e-9
    assert r["t_div"] < r["t90"] and r["t_start"] == r["t90"]


def test_start_time_divider_late_and_steady_reference():
    t, tank, dv = record(slip_at=400e-9)
    r = startup.start_time(t, tank, dv)
    assert 399e-9 <= r["t_div"] <= 401e-9 and r["t_start"] == r["t_div"] and r["seen"]
    # a larger steady-state swing raises the 90 % line: t90 later (the swing at the line is 0.9 x 0.85)
    t, tank, dv = record()
    r0 = startup.start_time(t, tank, dv)
    r1 = startup.start_time(t, tank, dv, steady=0.85)
    assert r1["ref"] == pytest.approx(0.85) and r1["t90"] > r0["t90"]
    # a smaller steady swing does not lower it (the record's own final stands)
    r2 = startup.start_time(t, tank, dv, steady=0.6)
    assert r2["ref"] == pytest.approx(r0["final"]) and r2["t90"] == r0["t90"]
    # a steady swing that the record never reaches: no start
    r3 = startup.start_time(t, tank, dv, steady=1.0)
    assert r3["t90"] == math.inf and not r3["seen"]


def test_start_time_too_late_or_not_dividing():
    # a start inside the final window is not seen (and has not settled)
    t, tank, dv = record(t_on=480e-9)
    r = startup.start_time(t, tank, dv)
    assert not r["seen"]
    t, tank, dv = record(div=False)
    r = startup.start_time(t, tank, dv)
    assert r["t_div"] == math.inf and not r["seen"]
    # a divider that runs free to the end fails R15 over the last 100 ns
    t, tank, dv = record(slip_at=1e-6)
    r = startup.start_time(t, tank, dv)
    assert r["r15"] is not None and not r["r15"].locked and not r["seen"]


def test_tones_density_and_seed():
    s, f0 = 1.3e-11, 4.8e9
    lines = startup.tones("nt", "tank_n", "tank_p", s, f0, seed=7)
    assert len(lines) == startup.N_TONES and lines == startup.tones("nt", "tank_n", "tank_p", s, f0, seed=7)
    assert lines != startup.tones("nt", "tank_n", "tank_p", s, f0, seed=8)
    f = np.array([float(x.split("sin(")[1].split()[2]) for x in lines])
    a = np.array([float(x.split("sin(")[1].split()[1]) for x in lines])
    band = 2 * startup.BAND * f0
    assert f.min() >= f0 * (1 - startup.BAND) and f.max() <= f0 * (1 + startup.BAND)
    # power over the band = density^2 x band (a factor of 2 in amplitude would read 4x)
    assert np.sum(a ** 2 / 2) == pytest.approx(s ** 2 * band, rel=1e-6)
    # every slot holds one tone: no two closer than the spread allows to cluster at one end
    assert np.all(np.diff(np.sort(f)) > 0) and abs(np.mean(f) / f0 - 1) < 0.05
    assert lines[0].startswith("Int0 tank_n tank_p dc 0 sin(0 ")


def test_tones_refuse_garbage():
    for args in ((0.0, 4.8e9), (1e-11, -1.0), (float("nan"), 4.8e9)):
        with pytest.raises(MeasureError):
            startup.tones("x", "a", "b", *args, seed=1)
    with pytest.raises(MeasureError):
        startup.tones("x", "a", "b", 1e-11, 4.8e9, seed=1, band=1.5)


def test_accepted_steps_from_the_log():
    assert startup.accepted("Transient timepoints = 40808\nAccepted timepoints = 33724\n") == 33724
    with pytest.raises(startup.pll.BenchError):
        startup.accepted("Total analysis time (seconds) = 222.54\n")


def test_divide_start_needs_edges():
    t = np.arange(0, 300e-9, DT)
    tank = 0.5 * np.sin(2 * np.pi * F * t)
    t_div, r15 = startup.divide_start(t, tank, 1e-3 * np.ones_like(t))     # a divider at rest
    assert t_div == math.inf and r15 is None
    # a tank that stops 50 ns before the end: R15's window is not covered, no division there
    stopped = np.where(t < 250e-9, tank, 0.0)
    t_div, r15 = startup.divide_start(t, stopped, 0.3 * np.sin(np.pi * F * t + 0.3))
    assert t_div == math.inf and r15 is None


def decaying(t_end=600e-9, a_end=0.95, slope=-0.5e6):
    """A record that starts at 200 ns and then moves linearly by slope (V/s) up to a_end at its end
    (the boost's overshoot decaying when slope < 0)."""
    t = np.arange(0, t_end, DT)
    env = np.where(t < 200e-9, 1e-4, a_end + slope * (t - t_end))
    return t, env * np.sin(2 * np.pi * F * t), 0.3 * np.sin(np.pi * F * t + 0.3)


def test_a_moving_record_counts_only_toward_the_steady_swing():
    # falling by ~2.5 % a half: not settled on its own
    t, tank, dv = decaying()
    r = startup.start_time(t, tank, dv)
    assert not r["settled"] and r["step"] < -0.02
    # above the steady swing and falling toward it: judged, the 90 % line at the record's final
    r = startup.start_time(t, tank, dv, steady=0.80)
    assert r["settled"] and r["toward"] and r["seen"] and r["ref"] == pytest.approx(r["final"])
    # below the steady swing and falling away from it: not judged
    r = startup.start_time(t, tank, dv, steady=1.05)
    assert not r["settled"] and not r["toward"]
    # rising: toward a steady swing above it, away from one below it
    t, tank, dv = decaying(a_end=0.95, slope=+0.5e6)
    assert startup.start_time(t, tank, dv, steady=1.00)["toward"]
    assert not startup.start_time(t, tank, dv, steady=0.80)["settled"]
