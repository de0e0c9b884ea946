"""The cocotb side of benches/logic/api.py: one run of pll_ctrl around the plant, as the request in
$LOGIC_API_REQUEST asks, its answer written to $LOGIC_API_RESULT (JSON)."""

from __future__ import annotations

import json
import math
import os

import cocotb

from harness import Bench, BenchError, failed_or_locked, locked_for, sweep, tables_from_env
from model.plant import PlantError

T_MAX = 100e-6          # a cold start that has not locked by then has failed


def request() -> dict:
    path = os.environ.get("LOGIC_API_REQUEST")
    if not path:
        raise BenchError("LOGIC_API_REQUEST is not set")
    with open(path) as fh:
        return json.load(fh)


def answer(d: dict) -> None:
    with open(os.environ["LOGIC_API_RESULT"], "w") as fh:
        json.dump(d, fh)


async def cold(dut, f_ref: float, temp: float):
    b = Bench(dut, tables_from_env(), f_ref=f_ref, temp=temp)
    await b.reset()
    await b.run(T_MAX, until=lambda b: failed_or_locked(b) or locked_for(2e-6)(b))
    t_lock = b.first("lock", 1) - b.first("en", 1)
    return b, t_lock


@cocotb.test(timeout_time=300, timeout_unit="us")
async def api_cold_start(dut):
    """Cold start at f_ref and temp: the time from en to lock (inf when lock never rose)."""
    r = request()
    try:
        b, t_lock = await cold(dut, r["f_ref"], r["temp"])
    except PlantError as err:            # tables the plant cannot use: the caller is told so
        answer({"plant_error": str(err)})
        return
    answer({"lock_time_s": t_lock if math.isfinite(t_lock) else "inf", "band": b.out["band"],
            "cal_fail": b.out["cal_fail"], "vctrl": b.vc_at(b.t)})


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def api_temp_hold(dut):
    """Calibrated at t_from, then swept to t_to at `rate` K/s: the span held (K)."""
    r = request()
    try:
        b, t_lock = await cold(dut, r["f_ref"], r["t_from"])
        if not math.isfinite(t_lock) or b.out["lock"] != 1:
            answer({"held_k": 0.0, "locked": 0})
            return
        res = await sweep(b, r["t_from"], r["t_to"], r["rate"])
    except PlantError as err:
        answer({"plant_error": str(err)})
        return
    answer({"locked": 1, "lock_time_s": t_lock, **res})
