"""Tests of the crossings runner's reading and judging (benches/crossings/run.py).

Inputs are signoff sim's printed row lines and spec/values.csv, copied from a run of the cml2cmos
bench at slow_cold (benches/crossings/cases/).
"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import run  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def rows_c2c():
    return [
        {"name": "cml2cmos_duty", "bench": "cml2cmos", "figure": "duty_pct", "min": 45, "max": 55,
         "unit": "%", "about": "", "npoints": 1},
        {"name": "cml2cmos_freq", "bench": "cml2cmos", "figure": "f_out_mhz", "min": 624.9,
         "max": 625.1, "unit": "MHz", "about": "", "npoints": 1},
        {"name": "cml2cmos_rise", "bench": "cml2cmos", "figure": "tr_ps", "min": None, "max": 70,
         "unit": "ps", "about": "", "npoints": 1},
        {"name": "cml2cmos_fall", "bench": "cml2cmos", "figure": "tf_ps", "min": None, "max": 70,
         "unit": "ps", "about": "", "npoints": 1},
    ]


def row_ratio_at():
    return {"name": "cml_div2_hi_ratio", "bench": "cml_div2", "figure": "ratio_hi", "min": 1.998,
            "max": 2.002, "unit": "", "about": "", "npoints": 3}


def test_verdicts_known():
    v = run.parse_verdicts(read("sim_stdout.txt"))
    assert v == {"cml2cmos_duty": "met on the schematic", "cml2cmos_freq": "met on the schematic",
                 "cml2cmos_rise": "missed on the schematic", "cml2cmos_fall": "met on the schematic"}


def test_verdicts_twice_fails():
    text = read("sim_stdout.txt")
    line = "row cml2cmos_rise, met on the schematic: 60 ps (at most 70) at slow_cold\n"
    with pytest.raises(run.CrossingError):
        run.parse_verdicts(text + line)


def test_values_known():
    v = run.parse_values(read("values.csv"), "slow_cold")
    assert v[("cml2cmos_rise", "")] == pytest.approx(72.021)
    assert v[("cml2cmos_fall", "")] == pytest.approx(47.952)
    assert len(v) == 4


def test_values_other_corner_fails():
    with pytest.raises(run.CrossingError):
        run.parse_values(read("values.csv"), "tt")


def test_values_garbled_fails():
    with pytest.raises(run.CrossingError):
        run.parse_values(read("values_garbled.csv"), "slow_cold")


def test_values_no_header_fails():
    with pytest.raises(run.CrossingError):
        run.parse_values("cml2cmos_duty,slow_cold,50.9\n", "slow_cold")
    with pytest.raises(run.CrossingError):
        run.parse_values("", "slow_cold")


def test_judge_known():
    j = run.judge(rows_c2c(), run.parse_verdicts(read("sim_stdout.txt")),
                  run.parse_values(read("values.csv"), "slow_cold"))
    assert j[("cml2cmos_rise", "")] == (pytest.approx(72.021), False)
    assert j[("cml2cmos_fall", "")] == (pytest.approx(47.952), True)
    assert j[("cml2cmos_duty", "")][1] is True


def test_judge_verdict_against_value_fails():
    # rise and fall swapped in the values: signoff's verdicts no longer fit them
    vals = run.parse_values(read("values.csv"), "slow_cold")
    r, f = ("cml2cmos_rise", ""), ("cml2cmos_fall", "")
    vals[r], vals[f] = vals[f], vals[r]
    with pytest.raises(run.CrossingError):
        run.judge(rows_c2c(), run.parse_verdicts(read("sim_stdout.txt")), vals)


def test_judge_factor_of_two_caught():
    # a duty read at half its value (a factor of 2) disagrees with 'met'
    vals = run.parse_values(read("values.csv"), "slow_cold")
    vals[("cml2cmos_duty", "")] /= 2
    with pytest.raises(run.CrossingError):
        run.judge(rows_c2c(), run.parse_verdicts(read("sim_stdout.txt")), vals)


def test_judge_not_measured_fails():
    rows = [{"name": "tspc_div2_ratio", "bench": "tspc_div2", "figure": "ratio", "min": 3.998,
             "max": 4.002, "unit": "", "about": "", "npoints": 1},
            {"name": "tspc_div2_current", "bench": "tspc_div2", "figure": "i_two_stages_ua",
             "min": None, "max": 100, "unit": "uA", "about": "", "npoints": 1}]
    verdicts = run.parse_verdicts(read("sim_stdout_not_measured.txt"))
    assert verdicts["tspc_div2_current"] == "not measured"
    with pytest.raises(run.CrossingError):
        run.judge(rows, verdicts, {("tspc_div2_ratio", ""): 4.0})


def test_judge_missing_verdict_or_value_fails():
    verdicts = run.parse_verdicts(read("sim_stdout.txt"))
    vals = run.parse_values(read("values.csv"), "slow_cold")
    del verdicts["cml2cmos_freq"]
    with pytest.raises(run.CrossingError):
        run.judge(rows_c2c(), verdicts, vals)
    verdicts = run.parse_verdicts(read("sim_stdout.txt"))
    del vals[("cml2cmos_freq", "")]
    with pytest.raises(run.CrossingError):
        run.judge(rows_c2c(), verdicts, vals)


def test_within_limits_both_ends():
    row = {"min": 150, "max": 300}
    assert run.within(row, 150) and run.within(row, 300)
    assert not run.within(row, 149.9) and not run.within(row, 300.1)
    assert run.within({"min": None, "max": 70}, -5)
    assert not run.within({"min": 0.9, "max": None}, 0.5)


def test_config_rows_read():
    corners, benches, rows = run.load_config(os.path.join(HERE, "crossings.toml"))
    for c in run.REFERENCE + run.CROSSINGS + ["slow", "fast"]:
        assert c in corners
    assert corners["fast_hot_lv"]["process"] == "ff" and corners["fast_hot_lv"]["vdd"] == 1.71
    assert corners["ss_rc_low"]["res"] == "low" and corners["ff_rc_high"]["cap"] == "high"
    read = {r["bench"] for r in rows}
    assert read <= set(benches)
    for b in ["cml_div2", "cml2cmos", "tspc_div2", "pfd", "cpump", "lockdet", "vwin", "bias",
              "outbuf", "stack"]:
        assert b in read


def test_fmt():
    assert run.fmt(72.021) == "72.02"
    assert run.fmt(0.0023413) == "0.002341"
    assert run.fmt(-10.47) == "-10.47"
    assert run.fmt(1.0) == "1.000"
    assert run.fmt(0) == "0"


def test_printed_known():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "i_cp_ua = 25.0312\n"
            "r1_kohm = 26.43\n"
            "upr                 =  2.441936e-08\n"
            "upr                 =  2.462097e-08\n"
            "iavg = -5.6e-05 from= 2.3e-08 to= 3.6e-08\n")
    got = run.parse_printed(text, ["i_cp_ua", "r1_kohm", "upr", "iavg", "absent"])
    assert got == {"i_cp_ua": pytest.approx(25.0312), "r1_kohm": pytest.approx(26.43)}


def test_values_sweep_points():
    v = run.parse_values(read("values_at.csv"), "fast_hot_lv")
    assert set(v) == {("cml_div2_hi_ratio", "fin=2.35e+09"), ("cml_div2_hi_ratio", "fin=2.5e+09"),
                      ("cml_div2_hi_ratio", "fin=2.55e+09")}
    with pytest.raises(run.CrossingError):
        run.parse_values(read("values_at.csv"), "fast")


def test_judge_sweep_points():
    vals = run.parse_values(read("values_at.csv"), "fast_hot_lv")
    # one slip at 2.55 GHz: signoff's one verdict for the row is 'missed'
    j = run.judge([row_ratio_at()], {"cml_div2_hi_ratio": "missed on the schematic"}, vals)
    assert j[("cml_div2_hi_ratio", "fin=2.55e+09")] == (pytest.approx(2.05), False)
    assert j[("cml_div2_hi_ratio", "fin=2.35e+09")][1] is True
    # 'met' with a point outside, or a point missing, cannot be read
    with pytest.raises(run.CrossingError):
        run.judge([row_ratio_at()], {"cml_div2_hi_ratio": "met on the schematic"}, vals)
    del vals[("cml_div2_hi_ratio", "fin=2.35e+09")]
    with pytest.raises(run.CrossingError):
        run.judge([row_ratio_at()], {"cml_div2_hi_ratio": "missed on the schematic"}, vals)
