"""Building pll_ctrl for Icarus and running a cocotb module on it (cocotb's runner), for the logic
bench (run.py) and its API (api.py). Anything that keeps a simulation from running, or from leaving
its results, raises LogicSimError; a case that ran and failed is a result, not an error."""

from __future__ import annotations

import os
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = [ROOT / "rtl" / "pll_ctrl.sv"]
TOP = "pll_ctrl"


class LogicSimError(RuntimeError):
    """A simulation that could not run, or left no readable results."""


def _tools() -> None:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicSimError(f"{tool} is not installed (Icarus Verilog is needed)")


_RUNNER = None


def _runner():
    global _RUNNER
    if _RUNNER is None:
        try:
            from cocotb_tools.runner import get_runner
        except ImportError as err:
            raise LogicSimError(f"cocotb's runner cannot be imported: {err}") from err
        _RUNNER = get_runner("icarus")
    return _RUNNER


def build(run_dir: Path) -> Path:
    """Compile the RTL for cocotb into run_dir/sim_build; returns that folder."""
    _tools()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    bdir = run_dir / "sim_build"
    try:
        _runner().build(sources=RTL, hdl_toplevel=TOP, build_dir=bdir, timescale=("1ns", "1ps"),
                        build_args=["-g2012"], always=True, log_file=run_dir / "build.log")
    except (SystemExit, Exception) as err:      # the runner exits on a compile error
        raise LogicSimError(f"Icarus could not compile {RTL[0].name}: see {run_dir / 'build.log'} "
                            f"({err!r})") from None
    return bdir


def run_module(run_dir: Path, module: str, env: dict, testcase=None, log_name: str = "sim.log") -> list:
    """Run the cocotb test module (a file in benches/logic/) on the built RTL; returns
    [(case, passed, message)] from its results file, in the order run."""
    run_dir = Path(run_dir).resolve()
    bdir = run_dir / "sim_build"
    if not (bdir / "sim.vvp").is_file():
        raise LogicSimError(f"no compiled design in {bdir}: build() first")
    results = run_dir / f"results_{module}.xml"
    if results.exists():
        results.unlink()
    for p in (str(HERE), str(ROOT)):
        if p not in sys.path:
            sys.path.insert(0, p)
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)   # the runner judges results under pytest
    try:
        _runner().test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=bdir, test_dir=run_dir,
                       testcase=testcase, extra_env={k: str(v) for k, v in env.items()},
                       results_xml=str(results), log_file=run_dir / log_name, seed=1)
    except SystemExit as err:
        raise LogicSimError(f"the simulation of {module} ended abnormally (exit {err.code}): see "
                            f"{run_dir / log_name}") from None
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved
    return read_results(results)


def read_results(path: Path) -> list:
    if not Path(path).is_file():
        raise LogicSimError(f"no results file {path}: the simulation did not finish")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as err:
        raise LogicSimError(f"{path}: unreadable results ({err})") from None
    out = []
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise LogicSimError(f"{path}: a test case without a name")
        bad = [e for e in tc if e.tag in ("failure", "error")]
        skipped = [e for e in tc if e.tag == "skipped"]
        msg = "; ".join((e.get("message") or e.text or e.tag).strip() for e in bad + skipped)
        out.append((name, not bad and not skipped, msg))
    return out
