"""benches/flow.py's report readers, without the flow: reports the flow and OpenSTA wrote (run
build/flow_try2, a router run stopped after its second pass, the platform's DRC on a GDS with three
planted met1 faults) and hand-edited copies with known answers. A missing corner or a garbled report
must fail."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name: str) -> str:
    return (CASES / name).read_text()


# ---------------------------------------------------------------- slack
def test_slack_as_reported():
    assert flow.worst_slack(case("slack_slow.rpt")) == (0.78, 0.259)
    assert flow.worst_slack(case("slack_fast.rpt")) == (6.4406, 0.0873)


def test_negative_slack_stays_negative():
    text = case("slack_slow.rpt").replace("worst slack max 0.7800", "worst slack max -0.4120")
    text = text.replace("worst slack min 0.2590", "worst slack min -0.0310")
    assert flow.worst_slack(text) == (-0.412, -0.031)


def test_setup_and_hold_not_swapped():
    # max is setup, min is hold, whatever order the lines come in
    text = "worst slack min 0.0873\nworst slack max 6.4406\n"
    assert flow.worst_slack(text) == (6.4406, 0.0873)


@pytest.mark.parametrize("text", [
    "worst slack max 0.7800\n",                                  # no hold line
    "worst slack max 0.7800\nworst slack min\n",                 # cut off
    "worst slack max 0.78ns\nworst slack min 0.2590\n",          # not a number
    "worst slack max INF\nworst slack min 0.2590\n",             # nothing timed
    "worst slack max 0.78\nworst slack max 0.5\nworst slack min 0.2\n",  # two corners in one file
    "",
])
def test_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow.worst_slack(text)


# ---------------------------------------------------------------- derate
def test_derate_read_back():
    # write_sdc folds equal cell and net derates into one line with no kind
    assert flow.derate_pct(case("back_slow.sdc")) == pytest.approx(5.0)


def test_derate_by_kind():
    sdc = ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
           "set_timing_derate -early -net_delay 0.97\nset_timing_derate -late -net_delay 1.10\n")
    assert flow.derate_pct(sdc) == pytest.approx(3.0)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -late 1.05\n",                                        # no early derate
    "set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n",   # nets not late
    "set_timing_derate -early -data 0.95\nset_timing_derate -late -data 1.05\n",   # clocks bare
    "set_timing_derate -early 0.95 [get_cells u1]\nset_timing_derate -late 1.05 [get_cells u1]\n",
    "",
])
def test_missing_derate_reads_zero(sdc):
    assert flow.derate_pct(sdc) == 0.0


def test_later_derate_line_wins():
    sdc = "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\nset_timing_derate -late -rise 1.02\n"
    assert flow.derate_pct(sdc) == pytest.approx(2.0)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate 0.95\n",                         # neither early nor late
    "set_timing_derate -early -late 0.95\n",
    "set_timing_derate -early -bogus 0.95\n",
    "set_timing_derate -early abc\n",
])
def test_garbled_derate_fails(sdc):
    with pytest.raises(FlowError):
        flow.derate_pct(sdc)


# ---------------------------------------------------------------- routing and DRC
def test_router_clean():
    assert flow.router_violations("", case("route_clean.log")) == 0


def test_router_with_violations():
    assert flow.router_violations(case("route_drc_iter1.rpt"), case("route_iter1.log")) == 188


def test_router_report_and_log_disagree():
    with pytest.raises(FlowError):
        flow.router_violations("", case("route_iter1.log"))       # an empty report, 188 in the log
    cut = "\n".join(case("route_drc_iter1.rpt").splitlines()[:-3]) + "\n"
    with pytest.raises(FlowError):
        flow.router_violations(cut, case("route_iter1.log"))


def test_router_did_not_finish():
    log = case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        flow.router_violations("", log)
    with pytest.raises(FlowError):
        flow.router_violations("", "")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.drc_entries("Metal Spacing at (1, 2)\n")


def test_klayout_drc():
    assert flow.klayout_drc_items(case("drc_clean.lyrdb")) == 0
    assert flow.klayout_drc_items(case("drc_three.lyrdb")) == 3


@pytest.mark.parametrize("text", [
    case("drc_three.lyrdb")[:5000],                       # cut off
    "<report-database><items/></report-database>",        # no rule ran
    "",
])
def test_garbled_klayout_drc_fails(text):
    with pytest.raises(FlowError):
        flow.klayout_drc_items(text)


def test_antenna():
    assert flow.antenna_violations(case("check_clean.log")) == 0
    log = case("check_clean.log").replace("Found 0 net", "Found 2 net").replace("Found 0 pin", "Found 3 pin")
    assert flow.antenna_violations(log) == 5
    with pytest.raises(FlowError):
        flow.antenna_violations("flow_check done\n")


def test_drv_violators():
    # a session with a 0.6 ns slew limit set by hand: 8 pins listed
    assert flow.drv_violators(case("drv_tight.rpt")) == 8
    assert flow.drv_violators("") == 0


# ---------------------------------------------------------------- size
def test_cells_and_area():
    n, area = flow.standard_cells(case("cells_slow.rpt"))
    assert n == 38 + 73 + 113 + 18 + 264 + 871 == 1377
    assert area == pytest.approx(802.02 + 558.04 + 424.16 + 133.88 + 6623.85 + 6145.89)
    assert flow.die_area(case("def_head.def")) == pytest.approx(174.655 ** 2)


def test_garbled_cells_fail():
    with pytest.raises(FlowError):
        flow.standard_cells(case("cells_slow.rpt").replace("Total", "Sum"))
    with pytest.raises(FlowError):      # a category lost: the rest no longer add up
        flow.standard_cells(case("cells_slow.rpt").replace("  Inverter ", "  Inverter\n"))
    with pytest.raises(FlowError):
        flow.die_area("VERSION 5.8 ;\n")


# ---------------------------------------------------------------- a whole run folder
def run_folder(tmp: Path) -> Path:
    rd = tmp / "read"
    rep = tmp / "reports" / flow.SUBDIR
    log = tmp / "logs" / flow.SUBDIR
    res = tmp / "results" / flow.SUBDIR
    for d in (rd, rep, log, res):
        d.mkdir(parents=True)
    for c in ("slow", "fast"):
        shutil.copy(CASES / f"slack_{c}.rpt", rd / f"{c}_slack.rpt")
        shutil.copy(CASES / "back_slow.sdc", rd / f"{c}_back.sdc")
        (rd / f"{c}_check_setup.rpt").write_text("")
        (rd / f"{c}_drv.rpt").write_text("")
    shutil.copy(CASES / "cells_slow.rpt", rd / "slow_cells.rpt")
    (rd / "final_drc.rpt").write_text("")
    shutil.copy(CASES / "check_clean.log", rd / "check.log")
    (rep / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "drc_clean.lyrdb", rep / "6_drc.lyrdb")
    shutil.copy(CASES / "route_clean.log", log / "5_2_route.log")
    shutil.copy(CASES / "def_head.def", res / "6_final.def")
    (tmp / "flow_minutes.txt").write_text("5.980\n")
    return tmp


def test_run_folder(tmp_path):
    fig = flow.read_reports(run_folder(tmp_path))
    assert (fig["setup_slow"], fig["hold_slow"], fig["setup_fast"], fig["hold_fast"]) == (0.78, 0.259, 6.4406, 0.0873)
    assert fig["derate_slow"] == fig["derate_fast"] == pytest.approx(5.0)
    assert fig["router"] + fig["checker"] + fig["antenna"] + fig["klayout"] == 0
    assert fig["cells"] == 1377 and fig["minutes"] == pytest.approx(5.98)


@pytest.mark.parametrize("gone", [
    "read/fast_slack.rpt", "read/slow_slack.rpt", "read/fast_back.sdc", "read/final_drc.rpt",
    "read/check.log", "reports/sky130hd/pll_ctrl/base/6_drc.lyrdb",
    "reports/sky130hd/pll_ctrl/base/5_route_drc.rpt", "logs/sky130hd/pll_ctrl/base/5_2_route.log",
    "flow_minutes.txt",
])
def test_missing_report_fails(tmp_path, gone):
    run = run_folder(tmp_path)
    (run / gone).unlink()
    with pytest.raises(FlowError):
        flow.read_reports(run)


def test_planted_drc_counts(tmp_path):
    run = run_folder(tmp_path)
    shutil.copy(CASES / "drc_three.lyrdb", run / "reports" / flow.SUBDIR / "6_drc.lyrdb")
    shutil.copy(CASES / "route_drc_iter1.rpt", run / "reports" / flow.SUBDIR / "5_route_drc.rpt")
    shutil.copy(CASES / "route_iter1.log", run / "logs" / flow.SUBDIR / "5_2_route.log")
    fig = flow.read_reports(run)
    assert (fig["router"], fig["klayout"]) == (188, 3)
