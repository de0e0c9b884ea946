"""Known-answer cases for the jitter budget (model/jitter.py): the integral on synthetic spectra of
known jitter, the loop's transfers on a known second-order loop, factors of 2 that must show, and
inputs that must be refused."""

import math
from dataclasses import dataclass, field

import numpy as np
import pytest

from model import LoopParams
from model.jitter import (OSC_EXCLUDED, BudgetInputs, Density, JitterError, band, budget, buffer_output,
                          edge_sigma, edges_output, gated, integral, osc_output, pump_output, r1_output,
                          rms_jitter, rms_phase, sampled, sampled_edges_output, transfers)

F_OUT = 5.0e9


@dataclass
class Osc:
    """The interface of benches/oscnoise.py's OscNoise, written here: L(f) = a2/f^2 + a3/f^3 a term."""

    f0_hz: float = F_OUT
    terms: dict = field(default_factory=dict)
    source: str = "made up for a test"

    def l_ssb(self, f, names=None):
        f = np.asarray(f, dtype=float)
        names = list(self.terms) if names is None else names
        return sum(self.terms[n][0] / f ** 2 + self.terms[n][1] / f ** 3 for n in names)

    def l_dbc(self, f, names=None):
        return 10 * np.log10(self.l_ssb(f, names))


def params(**kw):
    v = np.arange(0.35, 1.3501, 0.05)
    base = dict(f_ref=156.25e6, n_div=32, icp_up=100e-6, icp_dn=100e-6, t_rst=0.2e-9, r1=26.4e3,
                c1=9.95e-12, c2=0.77e-12, v_table=v, f_table=5.0e9 + 175e6 * (v - 0.85), t_loop=0.9e-9)
    base.update(kw)
    return LoopParams(**base)


def inputs(**kw):
    f_on = np.logspace(3, 11, 81)
    base = dict(p=params(), kvco=175e6, f_out=F_OUT,
                osc=Osc(terms={"tank_thermal": (10 ** -11.5 * 1e12, 0.0), "tank_flicker": (0.0, 1e-12 * 1e18),
                               "vctrl": (1e3, 0.0), "vdda": (1e3, 0.0)}),
                pump_on=Density(f_on, 1e-22 * (1 + 1e5 / f_on)), duty=0.035,
                sigma_edges={"cml_hi": 50e-15, "tspc_2": 80e-15}, temp_c=27.0, sigma_buf=30e-15)
    base.update(kw)
    return BudgetInputs(**base)


# ---------------------------------------------------------------- the integral

def test_flat_spectrum_over_a_band():
    # L(f) = c from f1 to f2: sigma_phi^2 = 2 c (f2 - f1)
    f1, f2, c = 10e3, 40e6, 1e-12
    f = band(f1, f2)
    assert rms_phase(f, np.full(f.shape, c)) == pytest.approx(math.sqrt(2 * c * (f2 - f1)), rel=0.01)
    assert rms_phase(f, np.full(f.shape, c)) == pytest.approx(math.sqrt(2 * c * (f2 - f1)), rel=1e-6)


def test_one_over_f2_spectrum():
    # L(f) = a / f^2: sigma_phi^2 = 2 a (1/f1 - 1/f2); -110 dBc/Hz at 1 MHz
    a = 1e-11 * 1e12
    f = band()
    want = math.sqrt(2 * a * (1 / 10e3 - 1 / 40e6))
    assert rms_phase(f, a / f ** 2) == pytest.approx(want, rel=1e-6)
    # and in time at 5 GHz: sigma_t = sigma_phi / (2 pi f0)
    assert rms_jitter(f, a / f ** 2, F_OUT) == pytest.approx(want / (2 * math.pi * F_OUT), rel=1e-6)


def test_one_over_f3_spectrum():
    a = 1e3
    f = band()
    want = math.sqrt(2 * a * 0.5 * (1 / 10e3 ** 2 - 1 / 40e6 ** 2))
    assert rms_phase(f, a / f ** 3) == pytest.approx(want, rel=1e-5)


def test_factor_of_2_in_density_or_frequency_shows():
    f = band()
    l = 1e-12 * np.ones(f.size)
    assert rms_phase(f, 2 * l) / rms_phase(f, l) == pytest.approx(math.sqrt(2), rel=1e-9)
    assert rms_jitter(f, l, 2 * F_OUT) / rms_jitter(f, l, F_OUT) == pytest.approx(0.5, rel=1e-9)


def test_garbled_spectra_are_refused():
    f = band()
    with pytest.raises(JitterError):
        integral(f, np.full(f.size - 1, 1e-12))            # lengths differ
    with pytest.raises(JitterError):
        integral(f[::-1], np.full(f.size, 1e-12))          # not increasing
    s = np.full(f.size, 1e-12)
    s[100] = np.nan
    with pytest.raises(JitterError):
        integral(f, s)
    s[100] = -1e-12
    with pytest.raises(JitterError):
        integral(f, s)


# ---------------------------------------------------------------- the loop's transfers

def second_order(f_ref=20e9):
    """A type-2 second-order loop: R1, C1 and a C2 too small to act, sampled so fast that L is G(s):
    G = K (1 + s tau) / s^2, tau = R1 C1, K = Icp R1 Kvco / (N tau) ... written through wn and zeta."""
    c1, r1, icp, kv, n = 10e-12, 20e3, 100e-6, 200e6, 32
    c2 = c1 * 1e-5
    v = np.arange(0.35, 1.3501, 0.05)
    p = LoopParams(f_ref=f_ref, n_div=n, icp_up=icp, icp_dn=icp, t_rst=1e-12, r1=r1, c1=c1, c2=c2,
                   v_table=v, f_table=5e9 + kv * (v - 0.85))
    wn = math.sqrt(icp * kv / (n * (c1 + c2)))        # Kvco in Hz/V: 2 pi Kvco Icp / (2 pi N C)
    zeta = 0.5 * r1 * c1 * wn
    return p, kv, wn, zeta


def test_transfers_on_a_known_second_order_loop():
    p, kv, wn, zeta = second_order()
    f = np.logspace(4, 8, 401)
    big_l, h_hp, h_lp = transfers(p, kv, f)
    s = 2j * np.pi * f
    g = (2 * zeta * wn * s + wn ** 2) / s ** 2
    assert np.allclose(np.abs(1 + big_l), np.abs(1 + g), rtol=0.01)
    h = (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    assert np.allclose(np.abs(h_lp), np.abs(h), rtol=0.01)
    assert np.allclose(np.abs(h_hp), np.abs(1 - h), rtol=0.01)
    # the closed loop's peak: |H|^2 max of a type-2 loop, from its closed form on a fine grid
    fg = np.logspace(4, 8, 20001)
    sg = 2j * np.pi * fg
    peak = np.max(np.abs((2 * zeta * wn * sg + wn ** 2) / (sg ** 2 + 2 * zeta * wn * sg + wn ** 2)))
    _, _, h_lp_g = transfers(p, kv, fg)
    assert np.max(np.abs(h_lp_g)) == pytest.approx(peak, rel=0.005)
    assert peak > 1.05         # a peak to find: zeta ~0.7


def test_sampled_loop_beyond_half_the_reference_is_refused():
    with pytest.raises(JitterError):
        transfers(params(), 175e6, np.array([1e6, 80e6]))


# ---------------------------------------------------------------- each source

def test_oscillator_is_high_passed():
    p = params()
    f = np.array([1e4, 1e5, 40e6])
    _, h_hp, _ = transfers(p, 175e6, f)
    l = osc_output(np.ones(3), h_hp)
    assert l[0] < 1e-3 and l[1] < 0.05            # well inside the loop's bandwidth: suppressed
    assert l[2] == pytest.approx(1.0, rel=0.05)   # far outside: passed


def test_gated_white_noise_is_duty_times_density():
    f_on = np.logspace(3, 11.3, 200)
    s_on = Density(f_on, np.full(f_on.size, 1e-22))
    f = band()
    for d in (0.035, 0.07):
        assert np.allclose(gated(s_on, d, 156.25e6, f), d * 1e-22, rtol=0.01)


def test_gated_slow_noise_is_duty_squared():
    # 1/f noise with a corner far above the band and a small white floor: in band the gate passes d^2
    # of the slow part, and its harmonics fold (d - d^2) of the floor
    f_on = np.logspace(3, 11.3, 400)
    w, a = 1e-24, 1e-13
    s_on = Density(f_on, w + a / f_on)
    f = band()
    d = 0.035
    got = gated(s_on, d, 156.25e6, f)
    want = d * d * (w + a / f) + (d - d * d) * w
    assert np.allclose(got, want, rtol=0.01)
    # and not the duty times the density, which is ~30 times more at 10 kHz
    assert got[0] < 0.1 * d * (w + a / f[0])


def test_gated_needs_the_density_past_the_reference():
    with pytest.raises(JitterError):
        gated(Density([1e3, 1e8], [1e-22, 1e-22]), 0.035, 156.25e6, band())
    with pytest.raises(JitterError):
        gated(Density([1e3, 1e11], [1e-22, 1e-22]), 0.0, 156.25e6, band())


def test_pump_factor_of_2_in_density_and_in_n():
    h = np.full(5, 1.0 + 0j)
    base = pump_output(np.full(5, 1e-24), 100e-6, 32, h)
    # S_phi,in = S_i (2 pi / Icp)^2, times N^2, halved
    assert base[0] == pytest.approx(0.5 * 32 ** 2 * 1e-24 * (2 * math.pi / 100e-6) ** 2, rel=1e-12)
    assert pump_output(np.full(5, 2e-24), 100e-6, 32, h)[0] == pytest.approx(2 * base[0], rel=1e-12)
    assert pump_output(np.full(5, 1e-24), 100e-6, 64, h)[0] == pytest.approx(4 * base[0], rel=1e-12)
    assert pump_output(np.full(5, 1e-24), 200e-6, 32, h)[0] == pytest.approx(base[0] / 4, rel=1e-12)


def test_edge_sigma_from_a_flat_density():
    # 1e-15 V^2/Hz over 1 kHz..10 GHz: 3.16 mV rms; over 1e10 V/s: 316 fs
    f = np.logspace(3, 10, 71)
    s = np.full(f.size, 1e-15)
    assert edge_sigma(f, s, 1e10) == pytest.approx(math.sqrt(1e-15 * (1e10 - 1e3)) / 1e10, rel=1e-3)
    assert edge_sigma(f, s, 2e10) == pytest.approx(0.5 * edge_sigma(f, s, 1e10), rel=1e-12)
    with pytest.raises(JitterError):
        edge_sigma(f, s, 0.0)


def test_edges_in_band_and_the_rate():
    # unity H: S = (2 pi f_out)^2 sigma^2 / f_ref; over the band sigma_t^2 = 2 sigma^2 (f2 - f1) / f_ref
    f = band()
    sig = 100e-15
    l = edges_output(sig, 156.25e6, F_OUT, np.ones(f.size))
    want = sig * math.sqrt(2 * (40e6 - 10e3) / 156.25e6)
    assert rms_jitter(f, l, F_OUT) == pytest.approx(want, rel=1e-6)
    assert rms_jitter(f, edges_output(2 * sig, 156.25e6, F_OUT, np.ones(f.size)), F_OUT) == pytest.approx(2 * want)


def test_sampled_white_noise_is_the_white_edge():
    # a flat noise voltage to 100 GHz read at 156.25 MHz: its variance spread flat over the band, as
    # the white per-edge form has it
    f_v = np.logspace(3, 11, 161)
    n0, slew = 1e-15, 1e10
    dens = Density(f_v, np.full(f_v.size, n0))
    f = band()
    h = np.ones(f.size)
    sig = edge_sigma(f_v, dens.s, slew)
    white = edges_output(sig, 156.25e6, F_OUT, h)
    got = sampled_edges_output({"a": (dens, slew)}, 156.25e6, F_OUT, h, f)
    assert np.allclose(got, white, rtol=0.01)
    # twice the slew: a quarter
    got2 = sampled_edges_output({"a": (dens, 2 * slew)}, 156.25e6, F_OUT, h, f)
    assert np.allclose(got2, got / 4, rtol=1e-9)


def test_sampled_slow_noise_stays_in_band():
    # noise only below ~1 MHz: read once a cycle it stays where it is, S_v(f), not spread over f_ref / 2
    f_v = np.logspace(3, 11, 161)
    s_v = 1e-12 / (1 + (f_v / 1e6) ** 4) + 1e-30
    dens = Density(f_v, s_v)
    f = band()
    got = sampled(dens, 156.25e6, f)
    assert np.allclose(got[f < 3e5], dens(f[f < 3e5]), rtol=0.01)
    sig = edge_sigma(f_v, s_v, 1.0)
    white = 2 * sig ** 2 / 156.25e6
    assert got[0] > 30 * white            # the white form would put ~60 times less at 10 kHz


def test_r1_at_low_offsets():
    # below the zero the filter is a capacitive divider: |vc / vn|^2 = (C1 / (C1 + C2))^2
    f = np.array([1e3, 2e3])
    r1, c1, c2, kv = 26.4e3, 9.95e-12, 0.77e-12, 175e6
    l = r1_output(r1, 27.0, c1, c2, kv, np.ones(2), f)
    want = 0.5 * 4 * 1.380649e-23 * 300.15 * r1 * (c1 / (c1 + c2)) ** 2 * (kv / f) ** 2
    assert np.allclose(l, want, rtol=1e-3)
    # twice the resistance: twice the density there; 2 x Kvco: 4 x
    assert np.allclose(r1_output(2 * r1, 27.0, c1, c2, kv, np.ones(2), f), 2 * want, rtol=2e-3)
    assert np.allclose(r1_output(r1, 27.0, c1, c2, 2 * kv, np.ones(2), f), 4 * want, rtol=1e-3)
    # hotter: the kelvins' ratio
    assert r1_output(r1, 125.0, c1, c2, kv, np.ones(2), f)[0] / l[0] == pytest.approx(398.15 / 300.15)


def test_buffer_is_white_and_unfiltered():
    f = band()
    l = buffer_output(30e-15, F_OUT, f)
    assert np.all(l == l[0])
    assert rms_jitter(f, l, F_OUT) == pytest.approx(30e-15 * math.sqrt(2 * (40e6 - 10e3) / F_OUT), rel=1e-6)


# ---------------------------------------------------------------- the budget

def test_budget_total_is_the_root_sum_of_squares():
    b = budget(inputs())
    assert set(b.jitter) == {"osc", "pump", "div", "r1", "buf"}
    assert b.bound == {}                  # no densities given for the bounds
    assert b.total == pytest.approx(math.sqrt(sum(v * v for v in b.jitter.values())))
    assert rms_jitter(b.f, b.ssb_total(), F_OUT) == pytest.approx(b.total, rel=1e-9)
    assert b.sigma_fb == pytest.approx(math.hypot(50e-15, 80e-15))
    # a sensible size for these made-up inputs: a fraction of a picosecond
    assert 0.05e-12 < b.total < 2e-12


def test_budget_bounds():
    f_v = np.logspace(3, 11, 161)
    white = Density(f_v, np.full(f_v.size, 1e-15))
    edges = {"cml_hi": (white, 1e10), "tspc_2": (white, 1e10)}
    sig = edge_sigma(f_v, white.s, 1e10)
    b = budget(inputs(sigma_edges={"cml_hi": sig, "tspc_2": sig}, edge_noise=edges, buf_noise=(white, 1e10),
                      sigma_buf=sig))
    # white voltages: the sampled bounds are the white forms
    assert b.bound["div"] == pytest.approx(b.jitter["div"], rel=0.01)
    assert b.bound["buf"] == pytest.approx(b.jitter["buf"], rel=0.02)
    # the pump's plain duty form is above the gated one (its density has a 1/f part)
    assert b.bound["pump"] > b.jitter["pump"]
    assert b.bound["total"] >= b.total * 0.999


def test_budget_without_the_oscillator_gives_no_total():
    a = budget(inputs())
    b = budget(inputs(osc=None))
    assert set(b.jitter) == {"pump", "div", "r1", "buf"}
    for n in b.jitter:
        assert b.jitter[n] == pytest.approx(a.jitter[n], rel=1e-12)
    with pytest.raises(JitterError):
        b.total
    with pytest.raises(JitterError):
        b.ssb_total()


def test_budget_leaves_out_vctrl_and_vdda():
    assert OSC_EXCLUDED == ("vctrl", "vdda")
    a = budget(inputs())
    osc = inputs().osc
    bare = Osc(terms={k: v for k, v in osc.terms.items() if k not in ("vctrl", "vdda")})
    b = budget(inputs(osc=bare))
    assert a.osc_terms == ["tank_thermal", "tank_flicker"]
    assert a.jitter["osc"] == pytest.approx(b.jitter["osc"], rel=1e-12)


def test_budget_shows_a_factor_of_2():
    base = budget(inputs())
    osc = inputs().osc
    twice = Osc(terms={k: (2 * a2, 2 * a3) for k, (a2, a3) in osc.terms.items()})
    assert budget(inputs(osc=twice)).jitter["osc"] / base.jitter["osc"] == pytest.approx(math.sqrt(2))
    pump = inputs().pump_on
    b2 = budget(inputs(pump_on=Density(pump.f, 2 * pump.s)))
    assert b2.jitter["pump"] / base.jitter["pump"] == pytest.approx(math.sqrt(2))
    assert budget(inputs(duty=0.07)).jitter["pump"] > 1.2 * base.jitter["pump"]
    b3 = budget(inputs(sigma_edges={"cml_hi": 100e-15, "tspc_2": 160e-15}))
    assert b3.jitter["div"] / base.jitter["div"] == pytest.approx(2.0)
    assert budget(inputs(sigma_buf=60e-15)).jitter["buf"] / base.jitter["buf"] == pytest.approx(2.0)
    # N doubled: the pump's N^2 and a loop gain halved; the pump's share must move
    b4 = budget(inputs(p=params(n_div=64)))
    assert abs(b4.jitter["pump"] / base.jitter["pump"] - 1) > 0.3


@pytest.mark.parametrize("bad", [
    dict(osc=Osc(terms={})),
    dict(osc=Osc(terms={"vctrl": (1.0, 0.0), "vdda": (1.0, 0.0)})),
    dict(osc=Osc(terms={"tank": (float("nan"), 0.0)})),
    dict(osc=Osc(terms={"tank": (-1.0, 0.0)})),
    dict(osc=Osc(terms={"tank": "garbled"})),
    dict(pump_on=None),
    dict(duty=0.0),
    dict(duty=float("nan")),
    dict(sigma_edges={}),
    dict(sigma_edges={"cml_hi": float("nan")}),
    dict(sigma_buf=-1e-15),
    dict(kvco=0.0),
    dict(temp_c=float("nan")),
    dict(f_out=0.0),
    dict(osc=Osc(f0_hz=4.8e9, terms={"tank": (1.0, 0.0)})),
    dict(osc=Osc(f0_hz=None, terms={"tank": (1.0, 0.0)})),
])
def test_missing_or_garbled_inputs_fail(bad):
    with pytest.raises(JitterError):
        budget(inputs(**bad))


def test_density_refuses_garbled_points():
    with pytest.raises(JitterError):
        Density([1e3, 1e4, 1e4], [1, 2, 3])
    with pytest.raises(JitterError):
        Density([1e3, 1e4], [1e-22, 0.0])
    with pytest.raises(JitterError):
        Density([1e3, 1e4], [1e-22])
    d = Density([1e3, 1e5], [1e-20, 1e-22])
    assert d(np.array([1e4]))[0] == pytest.approx(1e-21)      # log-log between points
    with pytest.raises(JitterError):
        d(np.array([1e6]))                                    # never outside them
