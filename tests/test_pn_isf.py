"""measure.isf: the ISF from kicks, and the ISF and noise arithmetic against closed forms (an ideal LC
tank with a sinusoidal ISF and white current noise: Leeson's formula; a DC-shifted ISF with flicker:
the frequency modulation it gives), tight enough that a factor of 2 in the kick or the density
shows; garbled or missing inputs must fail."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, isf

CASES = Path(__file__).resolve().parent / "cases" / "pn"
KT = 1.380649e-23 * 398.15          # J at 125 C
F0 = 5e9
C_NODE, V_PK, R_P = 2.0e-12, 0.35, 300.0


def leeson_lc(r, c, v, fm):
    """L(fm) of a parallel RLC tank with only its resistor's noise: 4kTR/V^2 (f0/(2 Q fm))^2,
    Q = w0 R C (no device noise factor): kT / (R C^2 V^2 (2 pi fm)^2)."""
    q = 2 * math.pi * F0 * r * c
    return 4 * KT * r / v ** 2 * (F0 / (2 * q * fm)) ** 2


# ---------------------------------------------------------------------- white noise, closed form

@pytest.mark.parametrize("k_phases", [8, 16, 31])
def test_white_single_node_is_leeson(k_phases):
    x = 2 * np.pi * np.arange(k_phases) / k_phases
    s = (np.sin(x) / (C_NODE * V_PK))[:, None]            # an ideal tank: Gamma = sin, q_max = C V
    cov = np.full((k_phases, 1, 1), 4 * KT / R_P)
    a2 = isf.white_a2(s, cov)
    for fm in (1e5, 1e6, 1e7):
        got = float(isf.l_ssb({"t": (a2, 0.0)}, fm)[0])
        assert got == pytest.approx(leeson_lc(R_P, C_NODE, V_PK, fm), rel=1e-9)


def test_white_factor_two_in_density_or_kick_shows():
    x = 2 * np.pi * np.arange(16) / 16
    s = (np.sin(x) / (C_NODE * V_PK))[:, None]
    cov = np.full((16, 1, 1), 4 * KT / R_P)
    base = isf.white_a2(s, cov)
    assert isf.white_a2(s, 2 * cov) == pytest.approx(2 * base, rel=1e-12)
    # a kick of twice the charge read as the same shift: half the sensitivity, a quarter of L
    assert isf.white_a2(s / 2, cov) == pytest.approx(base / 4, rel=1e-12)
    assert abs(10 * math.log10(isf.white_a2(s, 2 * cov) / base) - 3.01) < 0.01


def test_white_differential_tank_is_leeson():
    # two nodes of C each, the resistor R_d across them (its current +i into p, -i into n), the
    # differential swing 2 V: the tank's C_d = C/2, Q = w0 R_d C/2: kT/(R_d C^2 V^2 w^2)
    k = 24
    x = 2 * np.pi * np.arange(k) / k
    s = np.stack([np.cos(x), -np.cos(x)], axis=1) / (2 * C_NODE * V_PK)
    sd = 4 * KT / R_P
    single = {"p": sd, "n": sd}
    pairs = {("p", "n"): 0.0}                               # i_p + i_n = 0: fully anticorrelated
    c = isf.covariance(single, pairs, ["p", "n"])
    assert c[0, 1] == pytest.approx(-sd)
    a2 = isf.white_a2(s, np.repeat(c[None], k, axis=0))
    fm = 1e6
    v_d, c_d = 2 * V_PK, C_NODE / 2
    q = 2 * math.pi * F0 * R_P * c_d
    closed = 4 * KT * R_P / v_d ** 2 * (F0 / (2 * q * fm)) ** 2
    assert float(isf.l_ssb({"t": (a2, 0)}, fm)[0]) == pytest.approx(closed, rel=1e-9)
    # the same source read as uncorrelated currents into the two nodes gives half the noise
    c_unc = isf.covariance(single, {("p", "n"): 2 * sd}, ["p", "n"])
    assert isf.white_a2(s, np.repeat(c_unc[None], k, axis=0)) == pytest.approx(a2 / 2, rel=1e-9)


def test_cyclostationary_weighting():
    # noise only while the ISF is near its peak: more than the stationary average; near its zero: less
    k = 64
    x = 2 * np.pi * np.arange(k) / k
    s = (np.cos(x) / (C_NODE * V_PK))[:, None]
    on_peak = (np.abs(np.cos(x)) > 0.9).astype(float) * 4 * KT / R_P
    on_zero = (np.abs(np.cos(x)) < 0.3).astype(float) * 4 * KT / R_P
    mean = np.mean(on_peak)
    flat = isf.white_a2(s, np.full((k, 1, 1), mean))
    assert isf.white_a2(s, on_peak[:, None, None]) > 1.8 * flat
    assert isf.white_a2(s, on_zero[:, None, None]) < 0.2 * isf.white_a2(s, np.full((k, 1, 1), np.mean(on_zero)))


# ---------------------------------------------------------------------- flicker through the ISF's mean

def test_flicker_through_the_mean_is_fm():
    k = 16
    x = 2 * np.pi * np.arange(k) / k
    c0 = 0.1
    s = ((c0 + np.sin(x)) / (C_NODE * V_PK))[:, None]
    kf = 1e-16                                             # A^2: S_i(f) = kf / f
    f_lo = 1e6
    g = np.full((k, 1), math.sqrt(kf / f_lo))
    a3 = isf.flicker_a3(s, g, f_lo)
    fm = 3e5
    # a DC current I shifts w by c0 I / (C V): S_w = (c0/(CV))^2 S_i, L = S_w / (2 wm^2)
    closed = (c0 / (C_NODE * V_PK)) ** 2 * (kf / fm) / (2 * (2 * math.pi * fm) ** 2)
    assert float(isf.l_ssb({"f": (0, a3)}, fm)[0]) == pytest.approx(closed, rel=1e-9)
    assert isf.flicker_a3(2 * s, g, f_lo) == pytest.approx(4 * a3, rel=1e-12)
    # a sinusoidal ISF with no mean up-converts no flicker
    s0 = (np.sin(x) / (C_NODE * V_PK))[:, None]
    assert isf.flicker_a3(s0, g, f_lo) < 1e-20 * a3


def test_signed_vectors_and_the_mean():
    # one generator: +g into p and -g into n at every phase, its size following the phase
    k = 12
    x = 2 * np.pi * np.arange(k) / k
    amp = 1e-11 * (1.5 + np.cos(x))
    g_true = np.stack([amp, -amp], axis=1)
    covs = np.einsum("ki,kj->kij", g_true, g_true)
    g = isf.signed_vectors(covs)
    assert np.allclose(np.abs(g), np.abs(g_true), rtol=1e-12)
    assert np.all(g[:, 0] * g[:, 1] < 0)                     # the two nodes keep opposite signs
    s = np.stack([np.full(k, 2.0), np.full(k, 1.0)], axis=1) * 1e11
    m = np.mean(np.sum(s * g_true, axis=1))
    assert isf.mean_a2(s, g) == pytest.approx(m * m / (8 * math.pi ** 2), rel=1e-12)
    # the sign is taken from a fixed node: a generator that is silent there at a phase gives zeros
    covs[3] = 0
    assert np.all(isf.signed_vectors(covs)[3] == 0)


# ---------------------------------------------------------------------- bias nodes

def test_bias_terms_closed_form():
    # 10 nV/rtHz through 100 MHz/V: 1 Hz/rtHz of frequency noise, L = 1 / (2 fm^2) = -123 dBc/Hz at 1 MHz
    a2, a3 = isf.bias_terms(100e6, (10e-9) ** 2, 0.0)
    assert 10 * math.log10(isf.l_ssb({"b": (a2, a3)}, 1e6)[0]) == pytest.approx(-123.0103, abs=1e-3)
    a2b, _ = isf.bias_terms(200e6, (10e-9) ** 2, 0.0)
    assert a2b == pytest.approx(4 * a2)


def test_white_flicker_split():
    w, f = 3e-17, 5e-11
    s = lambda fr: w + f / fr  # noqa: E731
    assert isf.white_flicker(1e6, s(1e6), 1e7, s(1e7)) == pytest.approx((w, f), rel=1e-9)
    # falling faster than 1/f (a filter's pole): all 1/f, exact at the first frequency
    ww, ff = isf.white_flicker(1e6, 1e-16, 1e7, 1e-19)
    assert ww == 0 and ff / 1e6 == pytest.approx(1e-16)
    # rising: all white
    assert isf.white_flicker(1e6, 1e-16, 1e7, 2e-16) == (1e-16, 0.0)
    # in either order, exact at the first frequency
    assert isf.white_flicker(1e7, s(1e7), 1e6, s(1e6)) == pytest.approx((w, f), rel=1e-9)
    ww, ff = isf.white_flicker(1e6, 1e-16, 1e5, 1e-13)      # rising faster than 1/f towards DC
    assert ww == 0 and ff / 1e6 == pytest.approx(1e-16)
    with pytest.raises(MeasureError):
        isf.white_flicker(1e6, 1e-16, 1e6, 1e-16)
    with pytest.raises(MeasureError):
        isf.white_flicker(1e6, float("nan"), 1e7, 1e-16)


def test_l_ssb_sums_and_refuses():
    terms = {"a": (1.0, 0.0), "b": (0.0, 1e6)}
    assert isf.l_ssb(terms, 1e6)[0] == pytest.approx(2e-12)
    assert isf.l_ssb(terms, 1e6, ["a"])[0] == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        isf.l_ssb(terms, 1e6, ["c"])
    with pytest.raises(MeasureError):
        isf.l_ssb(terms, [0.0])
    with pytest.raises(MeasureError):
        isf.l_ssb({"a": (float("nan"), 0)}, 1e6)


# ---------------------------------------------------------------------- kicks

def synthetic_crossings(kicks, dphi, period=200e-12, t_end=60e-9, drift=2e-18, parity=0.3e-15,
                        relax=2e-9, ringing=True):
    """Rising crossings of an oscillation with a slow frequency drift, an odd/even alternation and
    a phase step dphi at each kick; inside each kick's relaxation window the crossings wobble (the
    amplitude's relaxation), which the fit must leave out."""
    n = np.arange(int(t_end / period))
    t = 0.37e-12 + n * period + drift * n ** 2 / 1e3 + parity * np.where(n % 2 == 0, 1, -1)
    for tk, d in zip(kicks, dphi):
        after = t > tk
        t[after] -= d / (2 * math.pi) * period
        if ringing:
            w = after & (t < tk + relax)
            t[w] += 0.5e-12 * np.exp(-(t[w] - tk) / 0.4e-9)
    return t


def test_kick_response_recovers_the_shifts_and_phases():
    kicks = np.array([10e-9, 14.05e-9, 18.12e-9, 22.0e-9, 26.17e-9, 30.11e-9])
    dphi = np.array([5e-3, -3e-3, 1e-3, -6e-3, 2e-3, 4e-3])
    t = synthetic_crossings(kicks, dphi)
    kf = isf.kick_response(t, kicks, 2e-9, 3e-9, degree=4)
    assert np.allclose(kf.dphi, dphi, atol=2e-6)
    # the phase of each kick: the time since the unkicked crossing before it, in cycles
    n0 = np.floor((kicks - 0.37e-12) / 200e-12)
    x_true = 2 * np.pi * ((kicks - 0.37e-12) / 200e-12 - n0)
    assert np.allclose(np.unwrap(kf.x), np.unwrap(x_true), atol=2e-2)
    assert kf.resid_rms < 1e-16


def test_kick_response_twice_the_charge():
    kicks = np.array([10e-9, 14e-9, 18e-9])
    kf1 = isf.kick_response(synthetic_crossings(kicks, [2e-3, 2e-3, 2e-3]), kicks, 2e-9, 3e-9)
    kf2 = isf.kick_response(synthetic_crossings(kicks, [4e-3, 4e-3, 4e-3]), kicks, 2e-9, 3e-9)
    assert np.allclose(kf2.dphi / kf1.dphi, 2.0, atol=2e-3)
    # a swapped sign reads as a swapped sign
    kf3 = isf.kick_response(synthetic_crossings(kicks, [-2e-3, 2e-3, -2e-3]), kicks, 2e-9, 3e-9)
    assert np.allclose(kf3.dphi, [-2e-3, 2e-3, -2e-3], atol=2e-6)


def test_kick_response_needs_its_windows():
    kicks = np.array([10e-9, 11e-9])                      # 1 ns apart: nothing between relaxations
    t = synthetic_crossings(kicks, [1e-3, 1e-3])
    with pytest.raises(MeasureError):
        isf.kick_response(t, kicks, 2e-9, 3e-9)
    with pytest.raises(MeasureError):                    # a kick after the record
        isf.kick_response(t, np.array([10e-9, 59.5e-9]), 2e-9, 3e-9)
    with pytest.raises(MeasureError):                    # garbled crossings
        bad = synthetic_crossings(np.array([10e-9]), [1e-3])
        bad[50] = np.nan
        isf.kick_response(bad, np.array([20e-9]), 2e-9, 3e-9)
    with pytest.raises(MeasureError):                    # crossings out of order
        bad = synthetic_crossings(np.array([10e-9]), [1e-3])
        bad[[40, 41]] = bad[[41, 40]]
        isf.kick_response(bad, np.array([20e-9]), 2e-9, 3e-9)


# ---------------------------------------------------------------------- Fourier series

def test_fourier_fit_mean_rms():
    x = np.linspace(0, 2 * np.pi, 12, endpoint=False) + 0.1
    y = 0.2 + np.cos(x) - 0.5 * np.sin(2 * x)
    c = isf.fourier_fit(x, y, 3)
    assert np.allclose(isf.fourier_eval(c, x), y, atol=1e-12)
    mean, rms = isf.fourier_mean_rms(c)
    assert mean == pytest.approx(0.2)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5 + 0.125))
    with pytest.raises(MeasureError):
        isf.fourier_fit(x[:7], y[:7], 3)                   # 7 points for 7 coefficients
    with pytest.raises(MeasureError):
        isf.fourier_fit(np.zeros(10), np.ones(10), 2)      # every kick at one phase


# ---------------------------------------------------------------------- ngspice's noise output

def test_read_noise_and_generators():
    freq, dens = isf.read_noise(CASES / "noise_two_devices.txt")
    assert list(freq) == [1e6, 5e9]
    gens = isf.generators(dens)
    names = {(d, k) for _, d, k in gens}
    assert ("m.xstack.x4.msky130_fd_pr__pfet_01v8_lvt", "flicker") in names
    assert ("m.xstack.x4.msky130_fd_pr__pfet_01v8_lvt", "white") in names
    assert ("r.xcoil.r1", "white") in names and ("r.xcoil.r1", "flicker") in names
    # the components add up to the spectrum
    tot = sum(dens[g][0] ** 2 for g, _, _ in gens)
    assert tot == pytest.approx(dens["onoise_spectrum"][0] ** 2, rel=1e-6)


@pytest.mark.parametrize("case", ["noise_garbled_number.txt", "noise_short_row.txt", "noise_no_header.txt",
                                  "noise_negative.txt", "no_such_file.txt"])
def test_read_noise_refuses(case):
    with pytest.raises(MeasureError):
        isf.read_noise(CASES / case)


def test_covariance_refuses_missing_or_negative():
    with pytest.raises(MeasureError):
        isf.covariance({"p": 1.0}, {}, ["p", "n"])
    with pytest.raises(MeasureError):
        isf.covariance({"p": 1.0, "n": 1.0}, {}, ["p", "n"])
    with pytest.raises(MeasureError):
        isf.covariance({"p": -1.0, "n": 1.0}, {("p", "n"): 1.0}, ["p", "n"])
    with pytest.raises(MeasureError):
        isf.white_a2(np.ones((4, 2)), np.ones((3, 2, 2)))
