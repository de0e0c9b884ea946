"""benches/results.py writes docs/results.md from a sign-off run's files; a run with no figures,
or a bench run whose log is missing, stops it."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_run(tmp: Path, values: str, with_log: bool = True) -> Path:
    run = tmp / "run"
    (run / "spec/vco/tt_temp_125.0").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(
        {"version": "x", "verdict": "SIGNOFF OPEN", "checks": {"spec": {"status": "fail", "seconds": 3.0}}}))
    (run / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (run / "spec/vco/tt_temp_125.0/command.log.cmd").write_text("python3 benches/vco.py\n")
    if with_log:
        (run / "spec/vco/tt_temp_125.0/command.log").write_text("done\n")
    return run


def generate(run: Path, out: Path):
    """results.py on a made-up run, its datasheet a copy beside `out`: the project's
    docs/datasheet.md is never the target of a test."""
    sheet = out.parent / "datasheet.md"
    sheet.write_text((ROOT / "docs/datasheet.md").read_text())
    return subprocess.run([sys.executable, str(ROOT / "benches/results.py"), str(run), str(out), str(sheet)],
                          capture_output=True, text=True)


def test_table_holds_each_figure_at_its_place(tmp_path):
    run = make_run(tmp_path, "bank_top,tt_temp_125.0,5.054,GHz,schematic\n"
                             "bank_top,slow_temp_-40.0,6.166,GHz,schematic\n")
    out = tmp_path / "results.md"
    res = generate(run, out)
    assert res.returncode == 0, res.stderr
    text = out.read_text()
    row = [ln for ln in text.splitlines() if ln.startswith("| bank_top |")][0]
    # tt before slow, each value under its own place
    assert row.index("5.054") < row.index("6.166")
    assert ">= 5 GHz" in row
    assert "| vco |" in text


@pytest.mark.parametrize("values,with_log", [("", True), ("bank_top,tt,5.0,GHz,schematic\n", False)])
def test_missing_figures_or_log_stop_it(tmp_path, values, with_log):
    run = make_run(tmp_path, values, with_log)
    out = tmp_path / "results.md"
    assert generate(run, out).returncode != 0
    assert not out.exists()


def _results_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("results", ROOT / "benches/results.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_datasheet_rows_take_values_then_printed_figures_and_mark_open():
    res = _results_module()
    rows = {"bank_top": {"name": "bank_top", "figure": "vco.f_top_ghz", "min": 5.0, "unit": "GHz",
                         "at": {"temp": [-40, 125]}},
            "power": {"name": "power", "figure": "loop.power_mw", "max": 36, "unit": "mW", "corners": ["tt"]}}
    values = {"power": {"tt": "23.74"}}
    # bank_top has no recorded value (its bench stopped at slow, 125 C): the printed figures stand in
    figs = {"vco": {"f_top_ghz": {"tt temp=-40": "5.675", "tt temp=125": "5.284", "slow temp=-40": "5.895"}}}
    out = res.datasheet_rows(rows, values, figs, {"bank_top"}, "SIGNOFF OPEN", "run Z", ["tt", "slow", "fast"])
    bank = [ln for ln in out if ln.startswith("| bank_top |")][0]
    assert "5.675 (-40 °C); 5.284 (125 °C)" in bank
    assert "5.895 (-40 °C); no value (125 °C)" in bank
    assert bank.rstrip().endswith("| open |")
    assert "extracted stack" in bank and ">= 5 GHz" in bank
    pw = [ln for ln in out if ln.startswith("| power |")][0]
    assert "| 23.74 | — | — | met |" in pw
    # a verdict that is not OPEN or PASS marks nothing met
    out = res.datasheet_rows(rows, values, figs, set(), "SIGNOFF FAIL", "run Z", ["tt", "slow", "fast"])
    assert [ln for ln in out if ln.startswith("| power |")][0].endswith("|  |")


def test_datasheet_markers_must_be_there_once(tmp_path):
    res = _results_module()
    page = tmp_path / "datasheet.md"
    page.write_text("# sheet\n" + res.BEGIN + "\nold\n" + res.END + "\ntail\n")
    res.write_datasheet(page, [res.BEGIN, "new", res.END])
    assert page.read_text() == "# sheet\n" + res.BEGIN + "\nnew\n" + res.END + "\ntail\n"
    page.write_text("# sheet without markers\n")
    with pytest.raises(SystemExit):
        res.write_datasheet(page, [res.BEGIN, "new", res.END])


def test_a_mismatch_row_shows_its_worst_sample():
    res = _results_module()
    rows = {"ref_spur_mismatch": {"name": "ref_spur_mismatch", "figure": "spur.ref_spur_dbc", "max": -40,
                                  "unit": "dBc", "samples": 3}}
    # two samples recorded by the tool, the third only printed (run folder tt_sample_3)
    values = {"ref_spur_mismatch": {"tt sample 1": "-98.8", "tt sample 2": "-108.6"}}
    figs = {"spur": {"ref_spur_dbc": {res.place("tt_sample_3"): "-110.9"}}}
    out = res.datasheet_rows(rows, values, figs, set(), "SIGNOFF OPEN", "run Z", ["tt", "slow", "fast"])
    row = [ln for ln in out if ln.startswith("| ref_spur_mismatch |")][0]
    # the worst against a max is the largest
    assert "-98.8 (worst of 3 samples; -110.9 to -98.8)" in row
    assert "| — | — | met |" in row
