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


# ---- benches/corner.py: plateau lengths and the lock point on a swept code

import corner  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_plateau_lengths_follow_what_steps():
    first = corner.plateau_after(None, 7, 0.85)
    assert first.length == corner.T_FIRST
    bit0 = corner.plateau_after(first, 6, 0.85)           # a bank step of bit 0 only
    bit3 = corner.plateau_after(first, 15, 0.85)          # bits 0..3: settles as bit 3
    small = corner.plateau_after(first, 7, 0.90)          # a 50 mV step
    big = corner.plateau_after(first, 7, 1.20)            # a 0.35 V step
    both = corner.plateau_after(first, 15, 0.90)          # code and vctrl: the longer
    assert bit0.length == corner.T_CSTEP[0] and bit3.length == corner.T_CSTEP[3]
    assert small.length == corner.T_VSTEP and big.length == corner.T_VSTEP_BIG
    assert both.length == max(corner.T_CSTEP[3] - corner.W_CSTEP, corner.T_VSTEP - corner.W_VSTEP) + corner.W_VSTEP
    assert bit0.tol == corner.FREQ_TOL_CODE and small.tol == corner.FREQ_TOL
    with pytest.raises(corner.BenchError):
        corner.plateau_after(first, 7, 0.85)


def _swept(vs, f_of, c_of):
    pl = []
    for k, v in enumerate(vs):
        p = corner.Plateau(7, v, 25e-9, 10e-9)
        p.f = f_of(v)
        if k:
            p.v_prev = vs[k - 1]
            p.c_step = c_of(0.5 * (v + vs[k - 1]))
        pl.append(p)
    return pl


def test_lock_from_finds_vctrl_slope_and_capacitance():
    f_of = lambda v: 5.0e9 + 210e6 * (v - 0.7) - 60e6 * (v - 0.7) ** 2   # noqa: E731
    c_of = lambda v: 0.6e-12 + 0.2e-12 * (0.8 - v)                       # noqa: E731
    pl = _swept([0.6, 0.65, 0.7, 0.75, 0.8], f_of, c_of)
    lk = corner.lock_from(pl, 5.0e9)
    assert lk["v_lock"] == pytest.approx(0.7, abs=1e-4)
    assert lk["kvco"] == pytest.approx(210e6, rel=1e-3)
    assert lk["c_stack"] == pytest.approx(c_of(0.7), rel=1e-3)
    # plateaus in another order (a sweep that starts at its R15 point): the same answer
    pl2 = _swept([0.7, 0.6, 0.65, 0.75, 0.8], f_of, c_of)
    lk2 = corner.lock_from(pl2, 5.0e9)
    assert lk2["v_lock"] == pytest.approx(0.7, abs=1e-4) and lk2["kvco"] == pytest.approx(210e6, rel=1e-3)


def test_lock_from_refuses_a_target_outside_or_a_coarse_grid():
    f_of = lambda v: 5.0e9 + 210e6 * (v - 0.7)                           # noqa: E731
    c_of = lambda v: 0.6e-12                                              # noqa: E731
    with pytest.raises(MeasureError):
        corner.lock_from(_swept([0.6, 0.65, 0.7], f_of, c_of), 5.05e9)
    with pytest.raises(MeasureError):
        corner.lock_from(_swept([0.5, 0.6, 0.7, 0.8, 0.9], f_of, c_of), 5.0e9)


def test_lock_from_ignores_coarse_window_points_beside_the_fine_ones():
    f_of = lambda v: 5.0e9 + 200e6 * (v - 1.03)                          # noqa: E731
    c_of = lambda v: 0.53e-12                                             # noqa: E731
    pl = _swept([0.35, 0.5, 0.85, 1.2, 1.35], f_of, c_of) + _swept([0.95, 1.0, 1.05], f_of, c_of)
    lk = corner.lock_from(pl, 5.0e9)
    assert lk["v_lock"] == pytest.approx(1.03, abs=1e-4)
    assert lk["kvco"] == pytest.approx(200e6, rel=1e-3)


def test_retry_plan_runs_each_unsettled_plateau_after_its_predecessor_longer():
    pl = corner.plateau_list([(7, 0.85), (6, 0.85), (4, 0.85), (12, 0.85), (12, 1.2)])
    new, where = corner.retry_plan(pl, [2, 3])
    # run-ins: the plateau before each (6, then 4), each at least a start's length
    # (plateau 2, measured again, is plateau 3's run-in)
    assert [(p.code, p.v) for p in new] == [(6, 0.85), (4, 0.85), (12, 0.85)]
    assert where == [1, 2]
    assert new[0].length >= corner.T_FIRST
    for k, w in zip([2, 3], where):
        assert new[w].length - new[w].window == pytest.approx(2 * (pl[k].length - pl[k].window))
    # the first plateau (the start) again: no run-in
    new0, where0 = corner.retry_plan(pl, [0])
    assert len(new0) == 1 and where0 == [0] and new0[0].length == corner.T_FIRST + (corner.T_FIRST - corner.W_FIRST)


# ---- the loop bench's search: the codes that bracket 5.00 GHz

def test_bracket_finds_the_measured_pair_around_the_target():
    pre = {6: 5.010e9, 7: 4.952e9}
    assert pll.bracket(pre, 5.0e9) == [6, 7]
    # both above the target: no bracket yet (code 8 not measured)
    assert pll.bracket({6: 5.096e9, 7: 5.033e9}, 5.0e9) is None
    # beyond the band's ends, the end code when it is measured
    assert pll.bracket({0: 4.95e9, 1: 4.90e9}, 5.0e9) == [0]
    assert pll.bracket({14: 5.06e9, 15: 5.02e9}, 5.0e9) == [15]
    # a pair of codes that are not neighbours does not bracket
    assert pll.bracket({5: 5.06e9, 7: 4.95e9}, 5.0e9) is None


def test_predict_bracket_from_the_measured_step():
    # 63 MHz a code: 5.00 GHz lies 0.52 codes past code 7 (tt of run loop_tt4) -> codes 7, 8
    assert pll.predict_bracket({6: 5.096e9, 7: 5.033e9}, 5.0e9) == [7, 8]
    # the other side, 1.1 codes before code 6 (slow of run loop_slow2) -> codes 4, 5
    assert pll.predict_bracket({6: 4.928e9, 7: 4.862e9}, 5.0e9) == [4, 5]
    # the same pair given in the other order: the same answer
    assert pll.predict_bracket({7: 4.862e9, 6: 4.928e9}, 5.0e9) == [4, 5]
    # clipped to the band
    assert pll.predict_bracket({0: 4.8e9, 1: 4.74e9}, 5.0e9) == [0, 1]
    # a band that rises with the code is refused
    with pytest.raises(pll.BenchError):
        pll.predict_bracket({6: 4.90e9, 7: 4.96e9}, 5.0e9)


# ---- the model bench's temperature ends: codes derived from the corner's table and the drift

def _band(f_top, step_c):
    return {c: f_top / np.sqrt(1 + step_c * c) for c in range(16)}


def test_drift_table_follows_a_power_law_drift():
    pre0 = _band(5.53e9, 0.0125)
    k_true = 2.4
    d8 = -172e6
    true = {c: pre0[c] + d8 * (pre0[c] / pre0[8]) ** k_true for c in range(16)}
    meas = {c: true[c] for c in (14, 12, 8, 4, 2)}
    tab, k, err = pll.drift_table(pre0, meas)
    assert k == pytest.approx(k_true, abs=1e-6)
    assert set(err) == {4, 12} and max(abs(e) for e in err.values()) < 1.0
    assert all(tab[c] == pytest.approx(true[c], abs=1.0) for c in range(16))
    assert tab[4] == meas[4]                       # measured wins over derived
    # a drift that is not a power law: the error on the check codes shows it (code 4 off by 5 MHz)
    meas2 = dict(meas)
    meas2[4] += 5e6
    _, _, err2 = pll.drift_table(pre0, meas2)
    assert err2[4] == pytest.approx(-5e6, abs=1e3) and abs(err2[12]) < 1.0


def test_drift_table_refuses_mixed_signs_and_missing_codes():
    pre0 = _band(5.53e9, 0.0125)
    meas = {c: pre0[c] + 150e6 for c in (14, 12, 8, 4, 2)}
    meas[14] = pre0[14] - 10e6
    with pytest.raises(pll.BenchError):
        pll.drift_table(pre0, meas)
    with pytest.raises(pll.BenchError):
        pll.drift_table(pre0, {c: pre0[c] + 150e6 for c in (8, 4, 2)})       # code 14 missing


# ---- the model bench's jobs on two workers

def test_run_jobs_respects_needs_and_order():
    import threading
    import time
    seen, lock = [], threading.Lock()

    def job(name, value, needs=(), pause=0.0):
        def fn(r):
            time.sleep(pause)
            with lock:
                seen.append(name)
            return value + sum(r[n] for n in needs)      # a need's result is there when the job runs
        return name, fn, needs

    jobs = [job("a", 1, pause=0.05), job("b", 10, ("a",)), job("c", 100), job("d", 1000, ("b", "c"))]
    res = pll.run_jobs(jobs, workers=2)
    assert seen.index("b") > seen.index("a") and seen[-1] == "d"
    assert res == {"a": 1, "b": 11, "c": 100, "d": 1111}
    # a and c start at once on the two workers; c, the shorter, ends first
    assert seen[:2] == ["c", "a"]
    with pytest.raises(pll.BenchError):
        pll.run_jobs([job("a", 1, ("z",))])                                     # an unknown need


def test_run_jobs_raises_the_first_error():
    def bad(r):
        raise pll.BenchError("no lock point")
    with pytest.raises(pll.BenchError, match="no lock point"):
        pll.run_jobs([("a", bad, ()), ("b", lambda r: 1, ("a",))])


# ---- the release state: the free-running frequency over an even count of periods

def _hold_wave(t_rel, vdd=1.8):
    """A feedback whose periods alternate 6.396 / 6.400 ns and a vctrl relaxing 10 mV with 20 ns."""
    per = [6.396e-9, 6.400e-9]
    e = [1.5e-9]
    while e[-1] < t_rel + 10e-9:
        e.append(e[-1] + per[len(e) % 2])
    e = np.array(e)
    t = np.arange(0, t_rel + 10e-9, 2e-12)
    fb = np.zeros_like(t)
    for x in e:
        fb[(t >= x) & (t < x + 3.2e-9)] = vdd
    vc = 0.69 + 0.01 * np.exp(-t / 20e-9)
    return {"time": t, "v(fb)": fb, "v(vctrl)": vc, "v(xtop.xlpf.nz)": np.full_like(t, 0.69)}, e


def test_state_at_takes_an_even_count_of_periods_and_their_mean_vctrl():
    t_rel = 51.0e-9
    w, e = _hold_wave(t_rel)
    st = pll.state_at(w, 0.9, t_rel)
    # edges after 20 ns and before the release: an even count of periods, so the mean period is the
    # mean of the two alternating ones
    assert st["n_periods"] % 2 == 0 and st["n_periods"] >= 4
    assert st["t_fb"] == pytest.approx(6.398e-9, abs=0.02e-12)
    assert st["f_free"] == pytest.approx(32 / 6.398e-9, rel=1e-5)
    # vc_win: vctrl's mean over the span of those periods, above its value at the release (relaxing)
    a, b = st["last_fb"] - st["n_periods"] * st["t_fb"], st["last_fb"]
    exact = 0.69 + 0.01 * 20e-9 * (np.exp(-a / 20e-9) - np.exp(-b / 20e-9)) / (b - a)
    assert st["vc_win"] == pytest.approx(exact, abs=2e-6)
    assert st["vc_win"] > st["vc"]
    with pytest.raises(pll.BenchError):
        pll.state_at(w, 0.9, 30e-9)                # too few edges after 20 ns


# ---- the trapezoidal rule's shown frequency (the 4 ps pass against the corrected 8 ps tuning)

def test_trap_shown_and_needed_are_inverse_and_slow_by_the_bilinear_map():
    import sys
    sys.path.insert(0, str(pll.ROOT / "benches"))
    import stackrun
    f = 5.0e9
    shown = pll.trap_shown(f, 4e-12)
    # (w h)^2 / 12 slow: 0.13 % at 4 ps and 5 GHz (6.6 MHz), four times that at 8 ps
    assert (f - shown) / f == pytest.approx((2 * np.pi * f * 4e-12) ** 2 / 12, rel=0.01)
    assert 6.0e6 < f - shown < 7.0e6
    assert (f - pll.trap_shown(f, 8e-12)) / (f - shown) == pytest.approx(4.0, rel=0.02)
    assert pll.trap_needed(shown, 4e-12) == pytest.approx(f, rel=1e-12)
    assert pll.trap_needed(5e9, 4e-12) > 5e9          # the pass needs a faster tank to show 5.00 GHz
    # the same map as stackrun.trap_frequency on equal steps
    assert stackrun.trap_frequency(shown, np.full(50, 4e-12)) == pytest.approx(f, rel=1e-9)
    for bad in (float("nan"), -1.0, 0.0, 1e11):
        with pytest.raises(pll.BenchError):
            pll.trap_shown(bad, 4e-12)
        with pytest.raises(pll.BenchError):
            pll.trap_needed(bad, 4e-12)


# ---- the tuning transient at 8 ps, run again at 4 ps where ngspice stops on a breakpoint

class _Q:
    """A measured plateau as stackrun gives it (settled, dividing)."""

    def __init__(self, f):
        from types import SimpleNamespace
        self.oscillating, self.f_hz, self.swing_vpk, self.c_vctrl_f = True, f, 0.48, None
        self.df_halves_hz, self.dswing_rel, self.divides = 0.0, 0.0, True
        self.div = SimpleNamespace(ratio=2.0, r15=False, phase_pp_deg=None, reason="")


def _fake_stackrun(monkeypatch, fail_at: dict):
    import stackrun
    from types import SimpleNamespace
    calls = []

    class FakeSR:
        def __init__(self, run):
            pass

        def run_steps(self, steps, name, temp=None, r15=False, tmax=None, trap_correct=False):
            calls.append((name, tmax, trap_correct))
            msg = fail_at.get(tmax)
            if msg:
                raise pll.BenchError(msg)
            return SimpleNamespace(wall_s=1.0, steps=100, plateaus=[_Q(5e9 - 6e7 * s.code) for s in steps])

    monkeypatch.setattr(stackrun, "StackRun", FakeSR)
    return calls


class _Run:
    costs: list = []

    def note(self, text):
        pass


def test_staircase_runs_at_8ps_and_again_at_4ps_only_on_a_stopped_step(monkeypatch):
    import corner
    plats = corner.plateau_list([(6, 0.85), (7, 0.85)])
    calls = _fake_stackrun(monkeypatch, {})
    corner.staircase(_Run(), "t", plats)
    assert calls == [("steps_t", 8e-12, True)]
    assert plats[1].f == pytest.approx(5e9 - 7 * 6e7)
    plats = corner.plateau_list([(6, 0.85), (7, 0.85)])
    calls = _fake_stackrun(monkeypatch, {8e-12: "steps_t.sp: ngspice failed (exit 1): doAnalyses: TRAN:  "
                                         "Timestep too small; time = 8e-08"})
    corner.staircase(_Run(), "t", plats)
    assert calls == [("steps_t", 8e-12, True), ("steps_t", 4e-12, True)]
    # any other failure is raised, not run again
    plats = corner.plateau_list([(6, 0.85), (7, 0.85)])
    calls = _fake_stackrun(monkeypatch, {8e-12: "steps_t.sp: ngspice failed (exit 1): singular matrix"})
    with pytest.raises(pll.BenchError, match="singular"):
        corner.staircase(_Run(), "t", plats)
    assert len(calls) == 1
    # stopped at 4 ps too: raised
    plats = corner.plateau_list([(6, 0.85), (7, 0.85)])
    _fake_stackrun(monkeypatch, {8e-12: "Timestep too small", 4e-12: "Timestep too small"})
    with pytest.raises(pll.BenchError):
        corner.staircase(_Run(), "t", plats)


# ---- the settling run's edges placed on the pass's, and the count's ten cycles

def test_grid_offset_wraps_each_edge_onto_the_nearest_grid_point():
    per = 6.4e-9
    e = 1.3e-9 + np.arange(5) * per + 27e-12
    assert pll.grid_offset(e, 1.3e-9 + 100 * per, per, 0, 1e-6) == pytest.approx(27e-12, abs=1e-16)
    # early edges read negative, and a grid origin a period away changes nothing
    assert pll.grid_offset(e - 54e-12, 1.3e-9 - per, per, 0, 1e-6) == pytest.approx(-27e-12, abs=1e-16)
    # only the edges inside the window count
    e2 = np.concatenate([e[:2] + 1.0e-9, e[2:]])
    assert pll.grid_offset(e2, 1.3e-9, per, 2 * per, 1e-6) == pytest.approx(27e-12, abs=1e-16)
    with pytest.raises(pll.BenchError):
        pll.grid_offset(e, 1.3e-9, per, 1e-6, 2e-6)                  # no edge in the window
    with pytest.raises(pll.BenchError):
        pll.grid_offset(e2, 1.3e-9, per, 0, 1e-6)                     # two grids, not one


def test_count_window_is_half_a_cycle_off_the_reference_edges():
    tref = T_REF
    ref = 58.5e-9 + np.arange(11) * tref
    ref = np.concatenate([[32.16e-9, 38.56e-9, 44.96e-9], ref])       # the hold's edges before the release
    a, b = pll.count_window(ref, tref, 123.6e-9, t_rel=53.2e-9)
    assert a == pytest.approx(58.5e-9 - tref / 2) and b == pytest.approx(a + 10 * tref)
    # a phase error crossing zero inside: fb late by 100 ps at the first edge, early by 7 ps at the
    # eleventh; the half-cycle bounds count ten either way (bounds on the edges counted eleven)
    fb = ref[3:] + np.linspace(100e-12, -7e-12, 11)
    assert pll.fb_count(fb, a, b) == 10
    assert pll.fb_count(fb, ref[3], ref[13]) == 11
    # without a release: the last ten cycles whose half cycle after ends in the record
    a2, b2 = pll.count_window(ref, tref, 123.6e-9)
    assert b2 == pytest.approx(ref[-2] + tref / 2)
    with pytest.raises(pll.BenchError):
        pll.count_window(ref, tref, 110e-9, t_rel=53.2e-9)             # the record ends too soon
    with pytest.raises(pll.BenchError):
        pll.count_window(ref, tref, 123.6e-9, t_rel=56.0e-9)            # an edge too near the release


def test_grid_drift_reads_the_delay_at_zero_and_the_trains_own_period():
    per = 6.3951e-9
    t_own = per * (1 + 420e-6)                     # a train 420 ppm slow
    e = 29.9e-12 + 7.2e-9 - per + np.arange(8) * t_own     # its first edge 29.9 ps after the grid's
    d, t_act = pll.grid_drift(e, 7.2e-9, per, 1e-9, 60e-9)
    assert t_act == pytest.approx(t_own, rel=1e-9)
    # the line's offset at t = 0: the first edge's 29.9 ps less the drift up to that edge
    assert d == pytest.approx(29.9e-12 - e[0] * (t_own - per) / t_own, abs=1e-15)
    # a fast train: the period shorter, the same delay read
    e2 = 29.9e-12 + np.arange(8) * per * (1 - 300e-6)
    d2, t2 = pll.grid_drift(e2, 0.0, per, 0, 60e-9)
    t2_own = per * (1 - 300e-6)
    assert t2 == pytest.approx(t2_own, rel=1e-9) and t2 < per
    assert d2 == pytest.approx(29.9e-12 - e2[0] * (t2_own - per) / t2_own, abs=1e-15)
    with pytest.raises(pll.BenchError):
        pll.grid_drift(e[:2], 7.2e-9, per, 0, 60e-9)                   # two edges give no period
    e3 = e.copy()
    e3[4] += 12e-12
    with pytest.raises(pll.BenchError):
        pll.grid_drift(e3, 7.2e-9, per, 0, 60e-9)                      # not one free-running train
    # periods alternating by 2 x 4 ps (the logic-clock divider's load) read the same delay and period
    alt = e + 4e-12 * (-1.0) ** np.arange(e.size)
    d3, t3 = pll.grid_drift(alt, 7.2e-9, per, 1e-9, 60e-9)
    assert t3 == pytest.approx(t_own, rel=1e-6) and d3 == pytest.approx(d, abs=0.5e-12)
    with pytest.raises(pll.BenchError):
        pll.grid_drift(e[:3], 7.2e-9, per, 0, 60e-9)                   # three edges: no alternation


def test_track_freq_ppm_from_paired_edges():
    tref = T_REF
    r = 58.5e-9 + np.arange(10) * tref
    # the feedback 1000 ppm fast: each of its periods tref / 1.001, the phase error falling
    fb = r[0] + 100e-12 + np.arange(10) * tref / 1.001
    assert pll.track_freq_ppm(r, fb - r) == pytest.approx(1000.0, rel=1e-9)
    slow = r[0] - 5e-12 + np.arange(10) * tref * 1.0005
    assert pll.track_freq_ppm(r, slow - r) == pytest.approx(1e6 / 1.0005 - 1e6, rel=1e-9)
    assert pll.track_freq_ppm(r, np.full(10, -17e-12)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(pll.BenchError):
        pll.track_freq_ppm(r[:1], [0.0])
    with pytest.raises(pll.BenchError):
        pll.track_freq_ppm(r, (fb - r)[:9])
