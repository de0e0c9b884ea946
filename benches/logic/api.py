"""The controller and the plant for the model bench: pll_ctrl (rtl/pll_ctrl.sv) in Icarus under
cocotb, closed around model/plant.py with a corner's measured tables.

    from benches.logic.api import cold_start, temp_hold        (or with benches/logic on sys.path)

    cold_start(tables, f_ref, temp, run_dir) -> float
        tables   model.plant.PlantTables of the corner (its tuning must cover temp)
        f_ref    reference frequency, Hz
        temp     die temperature, C (constant)
        run_dir  a folder for the build, the logs and the exchange files (made if missing)
        returns  the time from en rising to lock rising, s; math.inf if lock has not risen 100 us
                 after en (cal_fail, or no lock)

    temp_hold(tables, f_ref, t_from, t_to, run_dir, rate=1.65e6) -> float
        a cold start at t_from, then the temperature swept linearly to t_to at `rate` K/s
        returns  the span of temperature, K, from t_from over which lock was held: the controller's
                 lock high, every lk sample clean and vctrl (the mean of each reference cycle) more
                 than 10 mV inside the pump's window; abs(t_to - t_from) if it held throughout, 0.0
                 if the cold start did not lock

Both raise LogicSimError (from benches/logic/sim.py) when the simulation cannot run or leaves no
answer, and model.plant.PlantError for tables the plant cannot use (a closed loop on a code measured
at vpreset only, a temperature outside the tables). Each call builds the RTL in run_dir and runs one
simulation (about 10 s for a cold start, 30 s for a 165 K sweep on this machine).
"""

from __future__ import annotations

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
for _p in (str(HERE), str(HERE.parents[1])):
    if _p not in sys.path:
        sys.path.insert(0, _p)

from model.plant import PlantError, PlantTables  # noqa: E402
from sim import LogicSimError, build, run_module  # noqa: E402

__all__ = ["cold_start", "temp_hold", "LogicSimError", "PlantError"]


def _run(kind: str, tables: PlantTables, req: dict, run_dir) -> dict:
    if not isinstance(tables, PlantTables):
        raise PlantError(f"tables must be a PlantTables, got {type(tables).__name__}")
    for k in ("f_ref",):
        if not (isinstance(req[k], (int, float)) and math.isfinite(req[k]) and req[k] > 0):
            raise PlantError(f"{k} must be positive, got {req[k]!r}")
    temps = [req[k] for k in ("temp", "t_from", "t_to") if k in req]
    for t in temps:
        tables.bracket(float(t))              # PlantError outside the tables
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tpath, qpath, apath = (run_dir / f"api_{kind}_{n}.json" for n in ("tables", "request", "answer"))
    tables.to_json(tpath)
    qpath.write_text(json.dumps(req))
    if apath.exists():
        apath.unlink()
    build(run_dir)
    res = run_module(run_dir, "api_cases", {"LOGIC_TABLES": tpath, "LOGIC_API_REQUEST": qpath,
                                            "LOGIC_API_RESULT": apath},
                     testcase=f"api_{kind}", log_name=f"api_{kind}.log")
    if len(res) != 1 or not res[0][1]:
        raise LogicSimError(f"api_{kind} did not complete: {res[0][2] if res else 'no result'} "
                            f"(see {run_dir / f'api_{kind}.log'})")
    if not apath.is_file():
        raise LogicSimError(f"api_{kind} left no answer in {apath}")
    a = json.loads(apath.read_text())
    if "plant_error" in a:
        raise PlantError(a["plant_error"])
    return a


def cold_start(tables: PlantTables, f_ref: float, temp: float, run_dir) -> float:
    """Time from en to lock, s (math.inf if no lock within 100 us); see the module's text."""
    a = _run("cold_start", tables, {"f_ref": float(f_ref), "temp": float(temp)}, run_dir)
    t = a["lock_time_s"]
    return math.inf if t == "inf" else float(t)


def temp_hold(tables: PlantTables, f_ref: float, t_from: float, t_to: float, run_dir,
              rate: float = 1.65e6) -> float:
    """Span of temperature (K) over which lock held; see the module's text."""
    if not (math.isfinite(rate) and rate > 0):
        raise PlantError(f"rate must be positive, got {rate!r}")
    a = _run("temp_hold", tables, {"f_ref": float(f_ref), "t_from": float(t_from),
                                   "t_to": float(t_to), "rate": float(rate)}, run_dir)
    return float(a["held_k"])
