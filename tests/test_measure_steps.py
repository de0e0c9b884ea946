"""Known-answer cases for measure/steps.py: charge on a step, a pulse's centroid, a chain's delay."""

import numpy as np
import pytest

from measure import MeasureError
from measure.steps import chain_delay, charge_centroid, clean_edge, stage_delay, step_charge


def _rc_step(c=0.7e-12, tau=8e-9, dv=0.05, i_dc=3e-9, ripple=2e-3, f_rip=10e9, t_step=20e-9):
    t = np.arange(0, 60e-9, 2e-12)
    i = np.where(t >= t_step, c * dv / tau * np.exp(-(t - t_step) / tau), 0.0) + i_dc
    i = i + ripple * np.sin(2 * np.pi * f_rip * t)
    marks = np.arange(0, 60e-9, 1 / f_rip * 2)         # one mark a tank period (half the ripple's)
    return t, i, marks


def test_step_charge_gives_the_capacitance_through_ripple():
    t, i, marks = _rc_step()
    q = step_charge(t, i, 20e-9, 59e-9, 50e-9, marks)
    # C dv, less the tail beyond 39 ns (e^-4.9 of it): 35 fC within 1 %
    assert q / 0.05 == pytest.approx(0.7e-12 * (1 - np.exp(-39 / 8)), rel=0.01)
    # the same step downward reads a negative charge
    t2, i2, _ = _rc_step(dv=-0.05)
    assert step_charge(t2, i2, 20e-9, 59e-9, 50e-9, marks) == pytest.approx(-q, rel=0.01)


def test_step_charge_without_marks_is_spoiled_by_ripple():
    # a 2 mA ripple integrated over a partial period dwarfs 35 fC: the marks are what make it work
    t, i, marks = _rc_step()
    q_marks = step_charge(t, i, 20.013e-9, 59.03e-9, 50.01e-9, marks)
    q_plain = step_charge(t, i, 20.013e-9, 59.03e-9, 50.01e-9)
    q_ref = step_charge(t, i, 20e-9, 59e-9, 50e-9, marks)
    assert q_marks == pytest.approx(q_ref, rel=0.01)
    assert abs(q_plain - q_ref) > 0.2 * abs(q_ref)


def test_step_charge_refuses_bad_windows():
    t, i, marks = _rc_step()
    with pytest.raises(MeasureError):
        step_charge(t, i, 30e-9, 20e-9, 25e-9, marks)
    with pytest.raises(MeasureError):
        step_charge(t, i, 20e-9, 59e-9, 50e-9, marks[:3])
    with pytest.raises(MeasureError):
        step_charge(t[:10], i, 20e-9, 59e-9, 50e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_charge_centroid_of_a_pulse(sign):
    t = np.arange(0, 6.4e-9, 1e-12)
    i = np.where((t >= 2.1e-9) & (t < 2.2e-9), sign * 100e-6, 0.0) + 1e-9
    q, tc = charge_centroid(t, i, 0.5e-9, 6e-9, i_base=1e-9)
    assert q == pytest.approx(sign * 10e-15, rel=0.02)
    assert tc == pytest.approx(2.15e-9, abs=2e-12)


def test_charge_centroid_refuses_no_charge():
    t = np.arange(0, 6.4e-9, 1e-12)
    i = np.where((t >= 2.1e-9) & (t < 2.2e-9), 100e-6, 0.0) - np.where((t >= 3.1e-9) & (t < 3.2e-9), 100e-6, 0.0)
    with pytest.raises(MeasureError):
        charge_centroid(t, i, 0.5e-9, 6e-9)


def test_chain_delay_sums_stages_and_refuses_an_ambiguous_one():
    tank = np.arange(100) * 200e-12
    div = tank[::2] + 37e-12                     # divide by 2, 37 ps later
    hi = div[::2] + 55e-12                       # again, 55 ps later
    fb = hi[::2] + 310e-12
    total, ds = chain_delay([(tank, div, 100e-12), (div, hi, 200e-12), (hi, fb, 800e-12)])
    assert ds == pytest.approx([37e-12, 55e-12, 310e-12], abs=1e-15)
    assert total == pytest.approx(402e-12, abs=1e-15)
    # a stage whose delay exceeds its bound (the latest input edge is not the cause) fails
    with pytest.raises(MeasureError):
        stage_delay(hi, fb, 300e-12)
    with pytest.raises(MeasureError):
        stage_delay(tank, tank[:2] + 1e-12, 100e-12)


def _walk(edge, start=0.4e-9, step=20e-12, n=40, sign=1.0, start_bad=2):
    o = sign * (start + step * np.arange(n))
    c = np.abs(o) < edge
    c[:start_bad] = False          # the detector's first cycles read unclean
    return o, c


def test_clean_edge_known_answer_both_directions():
    o, c = _walk(0.77e-9)
    assert clean_edge(o, c) == pytest.approx(0.77e-9, abs=11e-12)
    o, c = _walk(1.13e-9, sign=-1.0)
    assert clean_edge(o, c) == pytest.approx(1.13e-9, abs=11e-12)
    # a factor of two is seen
    o, c = _walk(1.5e-9, n=70)
    assert clean_edge(o, c) == pytest.approx(1.5e-9, abs=11e-12)


def test_clean_edge_refuses_undecided_walks():
    o, c = _walk(2.0e-9)                      # clean to the end: wider than the walk
    with pytest.raises(MeasureError, match="wider"):
        clean_edge(o, c)
    o, c = _walk(0.41e-9)                     # unclean from the start
    with pytest.raises(MeasureError, match="narrower"):
        clean_edge(o, c)
    o, c = _walk(0.8e-9)
    c[30] = True                              # clean again past the edge
    with pytest.raises(MeasureError, match="clean again"):
        clean_edge(o, c)
    o, c = _walk(0.8e-9)
    with pytest.raises(MeasureError, match="booleans"):
        clean_edge(o, c.astype(float))
    with pytest.raises(MeasureError, match="move away"):
        clean_edge(o[::-1], c[::-1])
    with pytest.raises(MeasureError, match="offsets and"):
        clean_edge(o[:-1], c)
