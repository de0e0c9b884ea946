"""measure.compare.model_error_pct: known differences between a model and a transistor track."""

import numpy as np
import pytest

from measure import MeasureError
from measure.compare import model_error_pct

T_REF = 1 / 156.25e6
STEP = 200e-12                                   # a 200 ps phase step


def tr_track():
    """Phase error at each reference edge after a step: damped, about 1 us to settle."""
    t = 0.2e-6 + np.arange(1, 200) * T_REF + 0.11e-9       # ref edges after release (buffered)
    x = (t - 0.2e-6) / 1e-6
    e = STEP * np.exp(-4 * x) * np.cos(9 * x)
    return t, e


def model_grid(t_tr):
    """The model's own sample times: finer than and not aligned with the reference edges."""
    return np.arange(0.2e-6, t_tr[-1] + 2e-9, 1e-9)


def bump(t, centre, width=40e-9):
    return np.exp(-0.5 * ((t - centre) / width) ** 2)


def _model(t_tr, e_tr_fn, extra):
    tm = model_grid(t_tr)
    return tm, e_tr_fn(tm) + extra(tm)


def e_fn(t):
    x = (t - 0.2e-6) / 1e-6
    return STEP * np.exp(-4 * x) * np.cos(9 * x)


def test_identical_tracks_read_about_zero():
    t, e = tr_track()
    tm = model_grid(t)
    err = model_error_pct(t, e, tm, e_fn(tm), STEP, t[0], 1.2e-6)
    assert err < 0.05                              # linear interpolation of a smooth track only


def test_thirty_percent_difference_reads_thirty():
    t, e = tr_track()
    tm = model_grid(t)
    centre = t[60]                                 # on a transistor sample
    em = e_fn(tm) + 0.30 * STEP * bump(tm, centre)
    err = model_error_pct(t, e, tm, em, STEP, t[0], 1.2e-6)
    assert err > 20.0
    assert err == pytest.approx(30.0, abs=0.3)


@pytest.mark.parametrize("first, second", [(+0.30, -0.10), (-0.30, +0.10), (+0.10, -0.30),
                                           (-0.10, +0.30)])
def test_worst_of_two_differences_in_either_order_and_sign(first, second):
    t, e = tr_track()
    tm = model_grid(t)
    em = e_fn(tm) + first * STEP * bump(tm, t[30]) + second * STEP * bump(tm, t[120])
    err = model_error_pct(t, e, tm, em, STEP, t[0], t[-1])
    assert err == pytest.approx(30.0, abs=0.3)


def test_negative_step_same_figure():
    t, e = tr_track()
    tm = model_grid(t)
    em = e_fn(tm) + 0.3 * STEP * bump(tm, t[60])
    a = model_error_pct(t, e, tm, em, STEP, t[0], 1.2e-6)
    b = model_error_pct(t, -e, tm, -em, -STEP, t[0], 1.2e-6)
    assert a == pytest.approx(b)


def test_window_excludes_a_difference_outside_it():
    t, e = tr_track()
    tm = model_grid(t)
    em = e_fn(tm) + 0.5 * STEP * bump(tm, t[180], width=10e-9)   # late, after the window
    assert model_error_pct(t, e, tm, em, STEP, t[0], 1.0e-6) < 0.05
    assert model_error_pct(t, e, tm, em, STEP, t[0], t[-1]) == pytest.approx(50.0, abs=0.5)


def test_model_interpolated_at_transistor_times():
    # the model is a straight line sampled coarsely; the transistor track is that line offset by a
    # known 0.2 * step: interpolation must give exactly 20 %
    t = np.linspace(1e-9, 99e-9, 37)
    tm = np.array([0.0, 100e-9])
    em = np.array([0.0, STEP])
    e = STEP * t / 100e-9 - 0.2 * STEP
    assert model_error_pct(t, e, tm, em, STEP, 1e-9, 99e-9) == pytest.approx(20.0, rel=1e-9)


def test_zero_step_is_an_error():
    t, e = tr_track()
    with pytest.raises(MeasureError, match="step"):
        model_error_pct(t, e, t, e, 0.0, t[0], t[-1])


def test_window_outside_either_track_is_an_error():
    t, e = tr_track()
    tm = model_grid(t)
    with pytest.raises(MeasureError, match="transistor"):
        model_error_pct(t, e, tm, e_fn(tm), STEP, t[0] - 1e-9, t[-1])
    with pytest.raises(MeasureError, match="model"):
        model_error_pct(t, e, tm[tm < 1.0e-6], e_fn(tm[tm < 1.0e-6]), STEP, t[0], 1.1e-6)


def test_garbled_tracks_are_errors():
    t, e = tr_track()
    tm = model_grid(t)
    bad = e.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        model_error_pct(t, bad, tm, e_fn(tm), STEP, t[0], t[-1])
    with pytest.raises(MeasureError):
        model_error_pct(t[::-1], e, tm, e_fn(tm), STEP, t[0], t[-1])
    with pytest.raises(MeasureError):
        model_error_pct(t, e, tm, e_fn(tm)[:-1], STEP, t[0], t[-1])


# ---- the row judged on the larger of two comparisons (the two-run form's ten cycles and window)

def test_worst_of_picks_the_larger_in_either_order():
    from measure.compare import worst_of
    assert worst_of({"transistors": 7.5, "settling": 12.25}) == ("settling", 12.25)
    assert worst_of({"settling": 12.25, "transistors": 7.5}) == ("settling", 12.25)
    assert worst_of({"transistors": 18.0, "settling": 4.0}) == ("transistors", 18.0)
    assert worst_of({"settling": 4.0, "transistors": 18.0}) == ("transistors", 18.0)


def test_worst_of_refuses_missing_or_garbled_figures():
    from measure.compare import worst_of
    with pytest.raises(MeasureError):
        worst_of({})
    with pytest.raises(MeasureError):
        worst_of({"transistors": 5.0, "settling": float("nan")})
    with pytest.raises(MeasureError):
        worst_of({"transistors": "n/a", "settling": 3.0})
