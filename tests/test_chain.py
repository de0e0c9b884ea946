"""The chain bench's count (measure.chain) on synthetic edge trains with known answers, and the
tuning staircase's need_divide keyword (benches/corner.py) that the chain bench alone turns off.

The trains: a tank at 5.00 GHz; a feedback clock from it dividing by exactly 32, slipping one tank
edge in one period, running at its own rate (tank / 22.8), or with two unequal deviations."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.chain import fb_periods, mean_period_tanks, tank_period  # noqa: E402

FT = 5.0e9
TT = 1 / FT
A, B = 50e-9, 170e-9                 # the bench's window


def tank_edges(t_end=175e-9, jitter_ps=0.0, seed=3):
    e = np.arange(1, int(t_end * FT)) * TT + 0.037e-12
    if jitter_ps:
        e = e + np.random.default_rng(seed).normal(0, jitter_ps * 1e-12, e.size)
    return e


def fb_from_periods(periods_tanks, t0=51.3e-9):
    """Feedback rising edges from a list of period lengths in tank periods, from t0 (a fixed delay
    after a tank edge, as a chain's)."""
    return t0 + np.concatenate(([0.0], np.cumsum(periods_tanks))) * TT


def test_a_chain_dividing_by_32_reads_32():
    tk = tank_edges()
    fb = fb_from_periods([32] * 18)
    c = fb_periods(tk, fb, A, B)
    assert c.worst == pytest.approx(32.0, abs=1e-9)
    assert c.mean == pytest.approx(32.0, abs=1e-9)
    assert c.periods.size == 18
    assert np.all(c.counts == 32)
    assert c.tank_period_s == pytest.approx(TT, rel=1e-12)


def test_edges_timing_noise_stays_within_a_few_thousandths():
    tk = tank_edges(jitter_ps=0.05)
    fb = fb_from_periods([32] * 18) + np.random.default_rng(5).normal(0, 0.2e-12, 19)
    c = fb_periods(tk, fb, A, B)
    assert abs(c.worst - 32) < 0.005


def test_a_slip_of_one_tank_edge_in_one_period_reads_33_or_31():
    tk = tank_edges()
    c = fb_periods(tk, fb_from_periods([32] * 7 + [33] + [32] * 9), A, B)
    assert c.worst == pytest.approx(33.0, abs=1e-9)
    assert c.worst_index == 7
    assert c.counts[7] == 33 and np.count_nonzero(c.counts != 32) == 1
    c = fb_periods(tk, fb_from_periods([32] * 3 + [31] + [32] * 14), A, B)
    assert c.worst == pytest.approx(31.0, abs=1e-9)
    assert c.worst_index == 3


def test_a_feedback_at_its_own_rate_reads_its_own_ratio():
    tk = tank_edges()
    fb = 50.7e-9 + np.arange(0, 40) * 22.8 * TT
    c = fb_periods(tk, fb, A, B)
    assert c.worst == pytest.approx(22.8, abs=1e-9)
    assert c.mean == pytest.approx(22.8, abs=1e-9)


@pytest.mark.parametrize("order", [(31.0, 33.4), (33.4, 31.0)])
def test_the_worst_of_unequal_deviations_wins_in_either_order(order):
    tk = tank_edges()
    per = [32.0] * 16
    per[4], per[11] = order
    c = fb_periods(tk, fb_from_periods(per), A, B)
    assert c.worst == pytest.approx(33.4, abs=1e-9)
    assert c.worst_index == (11 if order[1] == 33.4 else 4)


def test_only_whole_periods_inside_the_window_count():
    tk = tank_edges()
    fb = fb_from_periods([32] * 20, t0=45e-9)          # edges from before the window's start
    c = fb_periods(tk, fb, A, B)
    assert c.t_first >= A and c.t_last <= B
    assert c.periods.size == int(np.sum((fb >= A) & (fb <= B))) - 1


def test_too_few_feedback_edges_raise():
    tk = tank_edges()
    with pytest.raises(MeasureError, match="whole feedback periods"):
        fb_periods(tk, fb_from_periods([32] * 11), A, B)       # 11 whole periods
    assert fb_periods(tk, fb_from_periods([32] * 12), A, B).periods.size == 12
    with pytest.raises(MeasureError, match="whole feedback periods"):
        fb_periods(tk, fb_from_periods([32] * 30, t0=171e-9), A, B)   # none inside
    with pytest.raises(MeasureError):
        fb_periods(tk, [], A, B)


@pytest.mark.parametrize("bad", [
    None,
    [],
    [float("nan")] * 20,
    np.linspace(60e-9, 50e-9, 20),                 # decreasing
    np.array([[1e-9, 2e-9], [3e-9, 4e-9]]),        # not 1-D
    ["a", "b"],
])
def test_garbled_or_empty_edges_raise(bad):
    tk = tank_edges()
    fb = fb_from_periods([32] * 16)
    with pytest.raises(MeasureError):
        fb_periods(tk, bad, A, B)
    with pytest.raises(MeasureError):
        fb_periods(bad, fb, A, B)


def test_a_tank_record_with_a_gap_or_short_of_the_span_raises():
    tk = tank_edges()
    fb = fb_from_periods([32] * 16)
    gap = tk[(tk < 80e-9) | (tk > 81e-9)]
    with pytest.raises(MeasureError, match="gap"):
        fb_periods(gap, fb, A, B)
    short = tk[tk < 120e-9]
    with pytest.raises(MeasureError, match="cover"):
        fb_periods(short, fb, A, B)


def test_window_and_arguments_are_checked():
    tk = tank_edges()
    fb = fb_from_periods([32] * 16)
    for a, b in ((B, A), (float("nan"), B), ("x", B)):
        with pytest.raises(MeasureError):
            fb_periods(tk, fb, a, b)
    with pytest.raises(MeasureError):
        fb_periods(tk, fb, A, B, n_div=0)
    with pytest.raises(MeasureError):
        fb_periods(tk, fb, A, B, min_periods=0)


def test_mean_period_of_a_stage_in_tank_periods():
    tk = tank_edges()
    ring = 50.02e-9 + np.arange(0, 590) * 2 * TT
    assert mean_period_tanks(tk, ring, A, B) == pytest.approx(2.0, abs=1e-9)
    cml = 50.05e-9 + np.arange(0, 200) * 2.856 * TT
    assert mean_period_tanks(tk, cml, A, B) == pytest.approx(2.856, abs=1e-9)
    with pytest.raises(MeasureError, match="need at least 3"):
        mean_period_tanks(tk, [60e-9, 61e-9], A, B)
    assert tank_period(tk, A, B) == pytest.approx(TT, rel=1e-12)


# ---- corner.staircase: a plateau whose ILFD does not divide raises, unless need_divide is off

class _Q:
    """A measured plateau as stackrun gives it: settled, oscillating, dividing or not."""

    def __init__(self, f, divides):
        self.oscillating, self.f_hz, self.swing_vpk, self.c_vctrl_f = True, f, 0.48, None
        self.df_halves_hz, self.dswing_rel, self.divides = 0.0, 0.0, divides
        self.div = SimpleNamespace(ratio=2.0 if divides else 1.0124, r15=False, phase_pp_deg=None,
                                   reason="" if divides else "44 tank edges for 45 divided periods")


class _Run:
    costs: list = []

    def note(self, text):
        pass


def _fake_stackrun(monkeypatch, dividing_codes):
    import stackrun

    class FakeSR:
        def __init__(self, run):
            pass

        def run_steps(self, steps, name, temp=None, r15=False, tmax=None, trap_correct=False):
            return SimpleNamespace(wall_s=1.0, steps=100, plateaus=[
                _Q(5e9 - 6e7 * s.code, s.code in dividing_codes) for s in steps])

    monkeypatch.setattr(stackrun, "StackRun", FakeSR)


def test_staircase_raises_on_a_plateau_that_does_not_divide_by_default(monkeypatch):
    import corner
    _fake_stackrun(monkeypatch, {6})
    with pytest.raises(pll.BenchError, match="does not divide"):
        corner.staircase(_Run(), "t", corner.plateau_list([(6, 0.85), (8, 0.85)]))
    with pytest.raises(pll.BenchError, match="does not divide"):
        corner.search_table(_Run(), [6, 8], "t")
    with pytest.raises(pll.BenchError, match="does not divide"):
        corner.sweep(_Run(), 8, [0.8, 0.85, 0.9], "t")


def test_staircase_keeps_a_non_dividing_plateau_with_need_divide_off(monkeypatch):
    import corner
    _fake_stackrun(monkeypatch, {6})
    plats = corner.staircase(_Run(), "t", corner.plateau_list([(6, 0.85), (8, 0.85)]), need_divide=False)
    assert plats[1].f == pytest.approx(5e9 - 8 * 6e7)
    assert plats[1].ratio == pytest.approx(1.0124)
    assert plats[1].notes and "does not divide" in plats[1].notes[0]
    assert plats[0].ratio == 2.0 and not plats[0].notes
    table, _ = corner.search_table(_Run(), [6, 8], "t", need_divide=False)
    assert table[8] == pytest.approx(5e9 - 8 * 6e7)
    sw = corner.sweep(_Run(), 8, [0.8, 0.85, 0.9], "t", need_divide=False)
    assert [p.v for p in sw] == [0.8, 0.85, 0.9]
