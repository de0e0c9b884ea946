#!/usr/bin/env python3
"""The logic bench: pll_ctrl's cases under cocotb around the plant, and its reset test in Icarus.

    python3 benches/logic/run.py [CASE ...]     (all cases when none is named)

Run by the sign-off tool as a command bench with no corners (an RTL simulation: no analog corner
bears on it); its plant parameters are the synthetic typical-corner tables in
tests/cases/logic/tables_tt.json. Works in $SIGNOFF_DIR, or build/logic by hand. Prints

    failures = N            cases of benches/logic/cases.py that failed (each named on a line)
    cases = M               cases that ran
    unknown_outputs = K     output bits of pll_ctrl ever X or Z after reset (benches/logic/reset_tb.sv)

and the cases' own figures (lock times, tracking). Exits non-zero when a simulation cannot run or
leaves no results; a case that ran and failed is counted, never dropped.
"""

from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

from sim import RTL, LogicSimError, build, run_module  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "logic" / "tables_tt.json"


def case_names() -> list:
    """The cases of cases.py, in file order (every function under @cocotb.test)."""
    src = (HERE / "cases.py").read_text()
    names = re.findall(r"^@cocotb\.test\([^)]*\)\s*\nasync def (\w+)\(", src, re.M)
    if not names:
        raise LogicSimError("no cases found in cases.py")
    return names


def reset_test(run_dir: Path) -> int:
    vvp = run_dir / "reset.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp), str(HERE / "reset_tb.sv")] + [str(p) for p in RTL]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        raise LogicSimError(f"Icarus could not compile the reset test: {res.stderr.strip()[:400]}")
    res = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "reset.log").write_text(res.stdout + res.stderr)
    m = re.findall(r"^unknown_outputs = (\d+)$", res.stdout, re.M)
    if res.returncode != 0 or len(m) != 1:
        raise LogicSimError(f"the reset test did not finish (exit {res.returncode}): see {run_dir / 'reset.log'}")
    for line in res.stdout.splitlines():
        if line.startswith("unknown:"):
            print(f"reset test: {line}")
    return int(m[0])


def main(argv: list) -> int:
    t0 = time.time()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    names = case_names()
    wanted = argv or names
    unknown = [n for n in wanted if n not in names]
    if unknown:
        raise LogicSimError(f"no such case: {', '.join(unknown)}")
    figures = run_dir / "figures.jsonl"
    if figures.exists():
        figures.unlink()
    build(run_dir)
    env = {"LOGIC_TABLES": TABLES, "LOGIC_FIGURES": figures}
    results = run_module(run_dir, "cases", env, testcase=None if not argv else wanted, log_name="cases.log")
    t_cases = time.time() - t0
    got = {}
    for name, ok, msg in results:
        if name in got:
            raise LogicSimError(f"case {name} reported twice")
        got[name] = (ok, msg)
    failed = []
    for n in wanted:
        if n not in got:
            failed.append((n, "did not run (no result)"))
        elif not got[n][0]:
            failed.append((n, got[n][1]))
    stray = [n for n in got if n not in wanted]
    if stray:
        raise LogicSimError(f"results for cases not asked for: {stray}")
    n_unknown = reset_test(run_dir)
    if figures.exists():
        for line in figures.read_text().splitlines():
            d = json.loads(line)
            print(f"{d['name']} = {d['value']:.6g}")
            print(f"  made by: {d['source']}")
    for n, msg in failed:
        print(f"failed case: {n}")
        print(f"  why: {msg}")
    print(f"failures = {len(failed)}")
    print(f"  made by: benches/logic/cases.py under cocotb in Icarus, plant {TABLES.relative_to(ROOT)} (synthetic tt)")
    print(f"cases = {sum(1 for n in wanted if n in got)}")
    print(f"unknown_outputs = {n_unknown}")
    print("  made by: benches/logic/reset_tb.sv in Icarus")
    print(f"wall time: cases {t_cases:.0f} s, all {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except LogicSimError as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
