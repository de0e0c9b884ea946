"""Known-answer cases for the loop model (model/loop.py)."""

import numpy as np
import pytest

from model import (LoopParams, LoopState, ModelError, bandwidth_margin, continuous_bandwidth_margin,
                   open_loop, phase_error_track, sampled_open_loop, settling_time, simulate)
from model.loop import Filter

F_REF = 156.25e6
T_REF = 1 / F_REF


def params(**kw):
    v = np.arange(0.35, 1.3501, 0.05)
    base = dict(f_ref=F_REF, n_div=32, icp_up=100e-6, icp_dn=100e-6, t_rst=0.2e-9, r1=26.4e3,
                c1=9.95e-12, c2=0.67e-12, v_table=v, f_table=5.0e9 + 200e6 * (v - 0.85))
    base.update(kw)
    return LoopParams(**base)


def test_filter_conserves_charge():
    p = params()
    flt = Filter(p)
    x = np.array([0.5, 0.5, 0.0])
    i, t = 10e-6, 2e-6          # 20 pC into C1 + C2 = 10.62 pF: +1.8832 V once settled
    for _ in range(200):
        x = flt.step(x, i, t / 200)
    # the series resistor carries the current into C1: vc - v1 = i R1 C1/(C1+C2) in steady state
    total = p.c2 * (x[0] - 0.5) + p.c1 * (x[1] - 0.5)
    assert total == pytest.approx(i * t, rel=1e-9)
    assert x[0] - x[1] == pytest.approx(i * p.r1 * p.c1 / (p.c1 + p.c2), rel=1e-6)


def test_bandwidth_and_margin_of_gamma_4_loop():
    # zero at fc/4 and pole at 4 fc: the margin is atan(4) - atan(1/4) = 61.93 deg
    fc, gamma = 2.45e6, 4.0
    wc = 2 * np.pi * fc
    c1 = 10e-12
    c2 = c1 / (gamma ** 2 - 1)
    r1 = gamma / (wc * c1)
    kv = 200e6
    # |G(j wc)| = 1 sets Icp
    s = 1j * wc
    c = c1 + c2
    z = (1 + s * r1 * c1) / (s * c * (1 + s * r1 * c1 * c2 / c))
    icp = 1 / abs(z / (2 * np.pi) * 2 * np.pi * kv / s / 32)
    v = np.arange(0.35, 1.3501, 0.05)
    p = params(icp_up=icp, icp_dn=icp, r1=r1, c1=c1, c2=c2, v_table=v, f_table=5e9 + kv * (v - 0.85))
    f, pm = continuous_bandwidth_margin(p, 0.85)
    assert f == pytest.approx(fc, rel=0.005)
    assert pm == pytest.approx(np.degrees(np.arctan(4) - np.arctan(0.25)), abs=0.2)
    # half the pump current: about half the bandwidth, not the same
    p2 = params(icp_up=icp / 2, icp_dn=icp / 2, r1=r1, c1=c1, c2=c2, v_table=v, f_table=5e9 + kv * (v - 0.85))
    f2, _ = continuous_bandwidth_margin(p2, 0.85)
    assert 0.4 * fc < f2 < 0.75 * fc


def _start(p, offset):
    """A state at 5.00 GHz whose first feedback edge lags the first reference edge by offset."""
    first_ref = 1e-9
    phi = 32 - (first_ref + offset) * 5.0e9
    return LoopState(t=0.0, vc=0.85, v1=0.85, phi=phi), first_ref


@pytest.mark.parametrize("offset", [200e-12, -200e-12])
def test_phase_step_pulls_the_right_way(offset):
    p = params()
    s0, first = _start(p, offset)
    tr = simulate(p, s0, first, 3e-6)
    _, e = phase_error_track(tr.ref_edges, tr.fb_edges)
    # the pairing keeps reference edges inside the feedback train: the first is the step itself or,
    # when the feedback lags, the next cycle's
    assert np.sign(e[0]) == np.sign(offset) and abs(e[0]) <= abs(offset) + 1e-12
    assert abs(e[0]) > 0.9 * abs(offset)
    vc = np.asarray(tr.vc)
    # feedback late -> pump up -> control voltage rises first; early -> falls
    assert np.sign(vc[1:40].mean() - 0.85) == np.sign(offset)
    assert abs(e[5]) < abs(e[0])
    assert abs(e[-1]) < 1e-12


@pytest.mark.parametrize("t_off", [-15e-12, 25e-12])
def test_static_offset_is_the_lock_phase_error(t_off):
    # the detector acts on the reference t_offset late: in lock the feedback edge sits t_offset after
    # the reference's, whatever the start (a dropped or reversed offset reads 0 or -t_offset)
    p = params(t_offset=t_off)
    s0, first = _start(p, 100e-12)
    tr = simulate(p, s0, first, 4e-6)
    r, e = phase_error_track(tr.ref_edges, tr.fb_edges)
    # reference edges are recorded where they fall, not where the detector acts on them
    k = (r - first) / T_REF
    assert np.allclose(k, np.round(k), atol=1e-6)
    assert e[-1] == pytest.approx(t_off, abs=0.2e-12)


def test_settling_time_finds_the_last_excursion():
    ref = np.arange(400) * T_REF
    fb = ref.copy()
    fb[150:] += 147e-12            # a phase step of 147 ps at edge 150, then steady
    t_s = settling_time(ref, fb, 0.0, ppm=20, cycles=10)
    assert ref[150] < t_s < ref[170]
    # edges that never settle
    drift = ref * (1 + 100e-6)
    with pytest.raises(ModelError):
        settling_time(ref, drift, 0.0)


def test_phase_error_pairs_nearest_edge_both_signs():
    ref = np.arange(5) * T_REF
    r, e = phase_error_track(ref, ref + 100e-12)
    assert np.allclose(e, 100e-12)
    r, e = phase_error_track(ref, ref - 100e-12)
    assert np.allclose(e, -100e-12)


@pytest.mark.parametrize("bad", [dict(r1=-1.0), dict(c2=0.0), dict(t_rst=-1e-12),
                                 dict(v_table=np.array([1.0, 0.5]), f_table=np.array([5e9, 5.1e9])),
                                 dict(t_offset=2e-9), dict(t_offset=float("nan"))])
def test_bad_parameters_are_refused(bad):
    with pytest.raises(ModelError):
        params(**bad)


# ---- the sampled loop (design review R14)

def _second_order(t_loop=0.0, kv=200e6, fc_target=2.5e6):
    """A charge-pump loop with R1 and C1 only (C2 a vanishing 1e-18 F): its sampled open loop has a
    closed form. A charge q at r = t_loop - m0 T after a comparison moves the feedback edge m
    comparisons later by -K T (m T - t_loop + R1 C1) per unit of Icp e_n, K = Icp Kvco / (N C1), so

        L(z) = K T z^-m0 [ T z / (z - 1)^2 + (R1 C1 - r) / (z - 1) ]

    (sum over m >= m0 + 1). Icp is set so that the continuous loop crosses unity near fc_target with
    its zero at a quarter of it."""
    wc = 2 * np.pi * fc_target
    c1 = 10e-12
    r1 = 4.0 / (wc * c1)
    s = 1j * wc
    g_per_icp = abs(kv / 32 * (1 + s * r1 * c1) / (s * s * c1))
    icp = 1 / g_per_icp
    v = np.arange(0.35, 1.3501, 0.05)
    p = params(icp_up=icp, icp_dn=icp, r1=r1, c1=c1, c2=1e-18, v_table=v, f_table=5e9 + kv * (v - 0.85),
               t_loop=t_loop)
    tref = 1 / F_REF
    k = icp * kv / (32 * c1)
    m0 = int(np.floor(t_loop / tref))
    r = t_loop - m0 * tref

    def closed(f):
        z = np.exp(2j * np.pi * np.asarray(f) * tref)
        return k * tref * z ** (-m0) * (tref * z / (z - 1) ** 2 + (r1 * c1 - r) / (z - 1))
    return p, closed


def _crossing(fun):
    lo, hi = 1e5, 0.5 * F_REF
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        if abs(fun(mid)) >= 1:
            lo = mid
        else:
            hi = mid
    return lo, 180 + np.degrees(np.angle(fun(lo)))


@pytest.mark.parametrize("t_loop", [0.0, 0.7e-9, T_REF + 0.3e-9])
def test_sampled_second_order_loop_known_answer(t_loop):
    p, closed = _second_order(t_loop)
    f_exp, pm_exp = _crossing(closed)
    fc, pm = bandwidth_margin(p, 0.85)
    assert fc == pytest.approx(f_exp, rel=1e-3)
    assert pm == pytest.approx(pm_exp, abs=0.05)
    # the known answer lies ~3 deg (w T / 2 on the zero's term) and more below the continuous
    # loop's: the extraction must see it
    _, pm_cont = continuous_bandwidth_margin(p, 0.85)
    assert pm_cont - pm > 2.5


def test_sampled_loop_is_g_at_low_frequency():
    # with the filter's C2 (gamma = 4 sizes) and a delay, L(e^jwT) -> G(jw) e^(-jw t_loop) as w T -> 0
    p = params(t_loop=0.5e-9)
    f = np.array([1e4, 3e4])
    ratio = sampled_open_loop(p, p.kvco(0.85), f) / (open_loop(p, 0.85, f) * np.exp(-2j * np.pi * f * p.t_loop))
    assert np.allclose(ratio, 1.0, atol=2e-4)


def test_sampled_loop_bandwidth_follows_gain():
    p = params()
    fc, _ = bandwidth_margin(p, 0.85)
    fc2, _ = bandwidth_margin(params(icp_up=50e-6, icp_dn=50e-6), 0.85)
    assert 0.4 * fc < fc2 < 0.75 * fc


def test_sampled_loop_refuses_no_crossing_and_bad_delay():
    with pytest.raises(ModelError):
        bandwidth_margin(params(icp_up=1e-12, icp_dn=1e-12), 0.85)
    with pytest.raises(ModelError):
        params(t_loop=-1e-12)
    with pytest.raises(ModelError):
        params(t_loop=float("nan"))


def test_closed_form_filter_is_the_matrix_exponential():
    # simulate's filter (model.loop._Charge) against Filter (expm of the augmented system): the same
    # vc, v1 and integral of vc after pieces of 1 ps to 20 ns, charging and discharging
    from model.loop import _Charge
    p = params()
    flt, cf = Filter(p), _Charge(p)
    for vc, v1, i, h in [(0.85, 0.80, 100e-6, 50e-12), (0.70, 0.72, -100e-6, 1e-12),
                         (0.60, 0.61, 0.0, 20e-9), (1.10, 1.00, 2e-9, 6.4e-9)]:
        x = flt.step(np.array([vc, v1, 0.0]), i, h)
        vb, d, ivc = cf.step(*cf.split(vc, v1), i, h)
        vc1, v11 = cf.join(vb, d)
        assert vc1 == pytest.approx(x[0], abs=1e-12) and v11 == pytest.approx(x[1], abs=1e-12)
        assert ivc == pytest.approx(x[2], rel=1e-9, abs=1e-22)
    # a swapped C1 / C2 reads differently (the closed form keeps each capacitor's place)
    q = _Charge(params(c1=0.67e-12, c2=9.95e-12))
    vb, d, _ = q.step(*q.split(0.85, 0.80), 100e-6, 50e-12)
    assert abs(q.join(vb, d)[0] - flt.step(np.array([0.85, 0.80, 0.0]), 100e-6, 50e-12)[0]) > 1e-3
