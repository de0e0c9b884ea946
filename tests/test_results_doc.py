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
    return subprocess.run([sys.executable, str(ROOT / "benches/results.py"), str(run), str(out)],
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
