"""measure.waveform: the wrdata reader on a real ngspice file and on broken copies of it."""

from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError
from measure.waveform import integral, peak_to_peak, read_wrdata, time_average

CASES = Path(__file__).parent / "cases" / "measure"
RC = CASES / "wrdata_rc.txt"          # written by ngspice-45 from wrdata_rc.sp beside it


def _lines():
    return RC.read_text().splitlines()


def _write(tmp_path, lines, name="w.txt"):
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return p


def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)
    assert measure.MeasureError is MeasureError


def test_reads_real_ngspice_file():
    d = read_wrdata(RC)
    assert list(d) == ["time", "v(a)", "v(b)", "i(vdd)"]
    t = d["time"]
    assert t.size == 59                                  # "No. of Data Rows : 59"
    assert t[0] == 0.0 and t[-1] == pytest.approx(2e-9, abs=1e-18)
    assert (np.diff(t) > 0).all()
    assert np.ptp(np.diff(t)) > 1e-11                    # ngspice's steps are uneven
    # the sine source: 0.9 V at t = 0, 0.9 + 0.9 sin(2 pi 1 GHz t) at every sample
    assert np.allclose(d["v(a)"], 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t), atol=1e-6)
    # 1 kohm on 1.8 V: ngspice reports the current into the + node, -1.8 mA
    assert np.allclose(d["i(vdd)"], -1.8e-3, rtol=1e-9)
    # the RC output lags and is smaller than its input at 1 GHz (tau = 100 ps)
    assert 0.5 < np.ptp(d["v(b)"]) < np.ptp(d["v(a)"])


def test_names_selected_without_regard_to_case_or_branch_form():
    d = read_wrdata(str(RC), names=["V(b)", "vdd#branch"])
    assert list(d) == ["time", "V(b)", "vdd#branch"]
    assert d["vdd#branch"][0] == pytest.approx(-1.8e-3)


def test_missing_name_raises():
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(RC, names=["v(a)", "v(c)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(_write(tmp_path, [""]))


def test_truncated_last_row_raises(tmp_path):
    lines = _lines()
    lines[-1] = " ".join(lines[-1].split()[:-1])         # the run stopped mid-row
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(_write(tmp_path, lines))


def test_row_with_an_extra_column_raises(tmp_path):
    lines = _lines()
    lines[12] = lines[12] + " 1.0000000000e-03"
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(_write(tmp_path, lines))


def test_garbled_number_raises(tmp_path):
    lines = _lines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    with pytest.raises(MeasureError, match="number"):
        read_wrdata(_write(tmp_path, lines))


def test_nan_raises(tmp_path):
    lines = _lines()
    cols = lines[20].split()
    cols[2] = "nan"
    lines[20] = "  ".join(cols)
    with pytest.raises(MeasureError, match="nan"):
        read_wrdata(_write(tmp_path, lines))


def test_time_not_increasing_raises(tmp_path):
    lines = _lines()
    lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(MeasureError, match="strictly increasing"):
        read_wrdata(_write(tmp_path, lines))


def test_repeated_time_raises(tmp_path):
    lines = _lines()
    lines.insert(31, lines[30])
    with pytest.raises(MeasureError, match="strictly increasing"):
        read_wrdata(_write(tmp_path, lines))


def test_no_header_raises(tmp_path):
    # what ngspice writes without 'set wr_vecnames'
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(_write(tmp_path, _lines()[1:]))


def test_scale_per_column_raises(tmp_path):
    # what ngspice writes without 'set wr_singlescale': time repeated before each vector
    lines = [" time v(a) time v(b)",
             " 0.0e+00 9.0e-01 0.0e+00 9.0e-01",
             " 1.0e-13 9.1e-01 1.0e-13 9.0e-01"]
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(_write(tmp_path, lines))


def test_one_row_raises(tmp_path):
    with pytest.raises(MeasureError, match="at least 2"):
        read_wrdata(_write(tmp_path, _lines()[:2]))


def test_blank_line_inside_raises(tmp_path):
    lines = _lines()
    lines.insert(15, "")
    with pytest.raises(MeasureError, match="blank"):
        read_wrdata(_write(tmp_path, lines))


def test_first_column_must_be_time(tmp_path):
    lines = _lines()
    lines[0] = lines[0].replace("time", "frequency")
    with pytest.raises(MeasureError, match="time"):
        read_wrdata(_write(tmp_path, lines))


def test_peak_to_peak_window():
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.where(t < 5e-9, 0.2 * np.sin(2e9 * np.pi * t), 0.5 * np.sin(2e9 * np.pi * t))
    assert peak_to_peak(t, v, 0.0, 4.9e-9) == pytest.approx(0.4, rel=1e-3)
    assert peak_to_peak(t, v, 5.0e-9, 10e-9) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        peak_to_peak(t, v, 5e-9, 11e-9)


def test_integral_of_a_ramp_on_uneven_steps_window_between_samples():
    # y = 2 t on uneven samples; from 0.15 to 0.85: t^2 = 0.7225 - 0.0225 = 0.7 (exact for a line)
    t = np.array([0.0, 0.1, 0.13, 0.5, 0.52, 0.9, 1.0])
    y = 2 * t
    assert integral(t, y, 0.15, 0.85) == pytest.approx(0.7, rel=1e-12)
    assert time_average(t, y, 0.15, 0.85) == pytest.approx(1.0, rel=1e-12)


def test_time_average_weights_time_not_samples():
    # 1 for the first 10 % of the window on 100 dense samples, 0 for the rest on 3 samples
    t = np.concatenate((np.linspace(0.0, 0.1, 100), [0.1 + 1e-9, 0.5, 1.0]))
    y = np.concatenate((np.ones(100), [0.0, 0.0, 0.0]))
    assert time_average(t, y, 0.0, 1.0) == pytest.approx(0.1, abs=1e-6)


def test_a_ripple_averages_to_its_offset_over_whole_periods():
    t = np.linspace(0.0, 10e-9, 4001)
    y = 0.7 + 0.0125 * np.sin(2 * np.pi * 5e9 * t)
    assert time_average(t, y, 1e-9, 7e-9) == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("t_from, t_to", [(-1.0, 0.5), (0.5, 2.0), (0.6, 0.4)])
def test_integral_window_outside_or_reversed_raises(t_from, t_to):
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        integral(t, t, t_from, t_to)


def test_integral_of_garbled_input_raises():
    with pytest.raises(MeasureError):
        integral([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, 2.0)
    with pytest.raises(MeasureError):
        integral([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 2.0)
