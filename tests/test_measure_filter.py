"""Known-answer cases for the filter extraction (measure/filter.py)."""

import numpy as np
import pytest

from measure import MeasureError
from measure.filter import admittance, rc_from_admittance

F = np.array([1e3, 1e6, 4e6, 20e6])


def test_recovers_the_elements():
    y = admittance(26.4e3, 9.95e-12, 0.67e-12, F)
    r1, c1, c2 = rc_from_admittance(F, y)
    assert r1 == pytest.approx(26.4e3, rel=1e-4)
    assert c1 == pytest.approx(9.95e-12, rel=1e-4)
    assert c2 == pytest.approx(0.67e-12, rel=1e-3)


def test_swapped_capacitors_read_swapped():
    # C1 and C2 exchanged is a different filter: the extraction must not return the first one
    y = admittance(26.4e3, 0.67e-12, 9.95e-12, F)
    r1, c1, c2 = rc_from_admittance(F, y)
    assert c1 == pytest.approx(0.67e-12, rel=1e-3)
    assert c2 == pytest.approx(9.95e-12, rel=1e-4)


def test_doubled_resistor_reads_double():
    r1, _, _ = rc_from_admittance(F, admittance(52.8e3, 9.95e-12, 0.67e-12, F))
    assert r1 == pytest.approx(52.8e3, rel=1e-4)


def test_not_this_filter_is_refused():
    # a plain capacitor: no resistor to find
    y = 1j * 2 * np.pi * F * 10e-12
    with pytest.raises(MeasureError):
        rc_from_admittance(F, y)
    # a check point 10 % off
    y = admittance(26.4e3, 9.95e-12, 0.67e-12, F)
    y[3] *= 1.1
    with pytest.raises(MeasureError):
        rc_from_admittance(F, y)


@pytest.mark.parametrize("bad", ["nan", "short", "order"])
def test_garbled_input_is_refused(bad):
    f = F.copy()
    y = admittance(26.4e3, 9.95e-12, 0.67e-12, F)
    if bad == "nan":
        y[1] = np.nan
    elif bad == "short":
        f, y = f[:2], y[:2]
    else:
        f = f[::-1]
    with pytest.raises(MeasureError):
        rc_from_admittance(f, y)
