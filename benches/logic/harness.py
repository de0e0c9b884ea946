"""The controller (pll_ctrl, in Icarus under cocotb) closed around the plant (model/plant.py).

`Bench` drives the RTL's inputs from the plant one reference cycle at a time: at each reference edge
it reads the controller's outputs (en, band, preset, pfd_en, cp_trim, boost) as they stand, advances the
plant to the next edge, and plays the plant's events (clk_ref2, fb_div2, lk, vhi, vlo) into the
simulator at their times (1 ps resolution). Register accesses run on the falling edges of clk, so that
the rising edge samples settled values. Everything it sees is recorded for the cases.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.plant import Plant, PlantTables  # noqa: E402

OUTPUTS = ("en", "band", "preset", "pfd_en", "cp_trim", "boost", "lock", "cal_fail")
INPUTS = ("clk", "fb_clk", "lk", "vhi", "vlo")

# register map (rtl/pll_ctrl.sv)
CTRL, BAND_OVR, CP_TRIM, STATUS, BAND, ERR = 0, 1, 2, 3, 4, 5
ST_NAMES = {0: "RESET", 1: "START", 2: "SEARCH", 3: "CLOSE", 4: "ACQUIRE", 5: "LOCKED", 6: "FAIL"}


class BenchError(RuntimeError):
    """The bench could not do what a case asked (a stuck bus, an unknown output)."""


def tables_from_env() -> PlantTables:
    path = os.environ.get("LOGIC_TABLES")
    if not path:
        raise BenchError("LOGIC_TABLES is not set: the plant has no tables")
    return PlantTables.from_json(path)


class Bench:
    def __init__(self, dut, tables: PlantTables, **plant_kw):
        self.dut = dut
        self.tb = tables
        self.plant = Plant(tables, **plant_kw)
        self.t0_ps = int(get_sim_time("ps"))
        self.now_ps = self.t0_ps
        self.h_in = {n: getattr(dut, n) for n in INPUTS}
        self.h_out = {n: getattr(dut, n) for n in OUTPUTS}
        self.ops: list = []          # pending bus operations: [kind, addr, data, phase, result]
        self.out = {}                # the outputs as last read
        self.changes = {n: [] for n in OUTPUTS}   # (t, value) at each change
        self.lk_samples = []         # not kept by default (see keep_lk)
        self.slots = 0

    # ------------------------------------------------------------ time
    @property
    def t(self) -> float:
        """The plant's time, s."""
        return self.plant.t

    def sim_t(self) -> float:
        return (int(get_sim_time("ps")) - self.t0_ps) * 1e-12

    async def _to(self, t: float) -> None:
        tps = self.t0_ps + int(round(t * 1e12))
        if tps > self.now_ps:
            await Timer(tps - self.now_ps, unit="ps")
            self.now_ps = tps

    # ------------------------------------------------------------ reset
    async def reset(self, hold: float = 50e-9) -> None:
        """rst_n low with every input at a known level, then released; the clocks come from the
        plant once run() starts."""
        d = self.dut
        d.rst_n.value = 0
        for n, v in self.plant.levels.items():
            self.h_in[n].value = v
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.reg_we.value = 0
        await Timer(1, unit="ns")
        self._read()
        await Timer(int(hold * 1e9), unit="ns")
        d.rst_n.value = 1
        await Timer(1, unit="ns")
        # the plant's time zero is now
        self.t0_ps = int(get_sim_time("ps"))
        self.now_ps = self.t0_ps

    def _read(self) -> tuple:
        vals = {}
        for n, h in self.h_out.items():
            v = h.value
            if not v.is_resolvable:
                raise BenchError(f"output {n} is {v} at {self.sim_t() * 1e6:.3f} us")
            vals[n] = int(v)
        if vals != self.out:
            for n, v in vals.items():
                if self.out.get(n) != v:
                    self.changes[n].append((self.plant.t, v))
            self.out = vals
        return vals

    # ------------------------------------------------------------ the loop
    async def run(self, t_stop: float, until=None) -> None:
        """Run the loop to plant time t_stop, or until until(self) is true (checked each cycle)."""
        p = self.plant
        h_in = self.h_in
        while p.t < t_stop:
            await self._to(p.t)
            o = self._read()
            if until is not None and until(self):
                return
            events = p.advance(o["en"], o["band"], o["preset"], o["pfd_en"], o["cp_trim"], o["boost"])
            self.slots += 1
            for t, name, val in events:
                await self._to(t)
                h_in[name].value = val
                if name == "clk" and val == 0 and self.ops:
                    self._bus()
        await self._to(p.t)
        self._read()

    def _bus(self) -> None:
        """One phase of the oldest bus operation, at a falling edge of clk."""
        d = self.dut
        op = self.ops[0]
        kind, addr, data, phase = op[0], op[1], op[2], op[3]
        if phase == 0:
            d.reg_addr.value = addr
            if kind == "w":
                d.reg_wdata.value = data
                d.reg_we.value = 1
            op[3] = 1
        else:
            if kind == "w":
                d.reg_we.value = 0
            else:
                v = d.reg_rdata.value
                if not v.is_resolvable:
                    raise BenchError(f"reg_rdata is {v} reading address {addr}")
                op[4] = int(v)
            op[3] = 2
            self.ops.pop(0)

    async def _op(self, op: list, cycles: int = 16) -> list:
        self.ops.append(op)
        t_lim = self.plant.t + cycles * 2.5 * self.plant.t_nominal
        await self.run(t_lim, until=lambda b: op[3] == 2)
        if op[3] != 2:
            raise BenchError(f"bus operation {op[:3]} did not complete (is clk running?)")
        return op

    async def write(self, addr: int, data: int) -> None:
        await self._op(["w", addr, data, 0, None])

    async def read(self, addr: int) -> int:
        return (await self._op(["r", addr, 0, 0, None]))[4]

    async def status(self) -> dict:
        v = await self.read(STATUS)
        return dict(lock=v & 1, cal_fail=(v >> 1) & 1, cause=(v >> 2) & 1, lol=(v >> 3) & 1,
                    ref_lost=(v >> 4) & 1, state=ST_NAMES.get(v >> 5, str(v >> 5)))

    # ------------------------------------------------------------ what was seen
    def first(self, name: str, value: int, after: float = 0.0) -> float:
        """Plant time of the first change of output `name` to `value` after `after` (inf if none)."""
        for t, v in self.changes[name]:
            if t >= after and v == value:
                return t
        return math.inf

    def level_at(self, name: str, t: float) -> int:
        """The output's level at plant time t (as read once a reference cycle)."""
        v = None
        for tc, vc in self.changes[name]:
            if tc > t:
                break
            v = vc
        if v is None:
            raise BenchError(f"no reading of {name} before {t}")
        return v

    def high_time(self, name: str, t_from: float, t_to: float) -> float:
        """Time the output spent high between t_from and t_to."""
        total, level, t_last = 0.0, self.level_at(name, t_from), t_from
        for tc, vc in self.changes[name]:
            if tc <= t_from:
                continue
            if tc >= t_to:
                break
            if level:
                total += tc - t_last
            level, t_last = vc, tc
        if level:
            total += t_to - t_last
        return total

    def vc_at(self, t: float) -> float:
        """Mean control voltage of the reference cycle ending at or after t."""
        import bisect
        k = min(bisect.bisect_left(self.plant.rec_t, t), len(self.plant.rec_t) - 1)
        return self.plant.rec_vc[k]

    def window(self, t_from: float, t_to: float) -> dict:
        """The plant's records between two times: vc range, unclean samples, phase offsets."""
        import numpy as np
        p = self.plant
        rt = np.asarray(p.rec_t)
        sel = (rt > t_from) & (rt <= t_to)
        vc = np.asarray(p.rec_vc)[sel]
        pt = np.asarray(p.pe_t)
        pe = np.asarray(p.pe)[(pt > t_from) & (pt <= t_to)]
        return dict(vc_min=float(vc.min()) if vc.size else math.nan,
                    vc_max=float(vc.max()) if vc.size else math.nan,
                    unclean=int(np.asarray(p.rec_unclean)[sel].sum()),
                    pe_max=float(np.abs(pe).max()) if pe.size else math.nan,
                    f_mean=float(np.asarray(p.rec_f)[sel].mean()) if vc.size else math.nan)


def locked_for(hold: float):
    """until(): lock has been high for `hold` seconds."""
    def f(b):
        if b.out.get("lock") != 1:
            return False
        return b.t >= b.changes["lock"][-1][0] + hold
    return f


def failed_or_locked(b) -> bool:
    """until(): cal_fail is set."""
    return b.out.get("cal_fail") == 1


SWEEP_RATE = 1.65e6          # K/s: the 165 K of -40..125 C in 100 us


async def sweep(b: Bench, t_from: float, t_to: float, rate: float = SWEEP_RATE) -> dict:
    """Sweep the plant's temperature from t_from to t_to at `rate` (K/s), starting now, and run 2 us
    past the end. Lock is held while the controller's lock stays high, no lk sample is unclean and
    the mean vctrl of each reference cycle stays over 10 mV inside the pump's window; held_k is the
    span of temperature from t_from to the first moment any of these fails (all of it if none)."""
    t0 = b.t
    dur = abs(t_to - t_from) / rate
    b.plant.set_temp([(t0, t_from), (t0 + dur, t_to)])
    await b.run(t0 + dur + 2e-6)
    p = b.plant
    lock_low = (b.t - t0) - b.high_time("lock", t0, b.t)
    w = b.window(t0, b.t)
    t_bad = b.first("lock", 0, t0)
    lo, hi = b.tb.v_window
    for t, u, vc in zip(p.rec_t, p.rec_unclean, p.rec_vc):
        if t > t0 and (u or vc <= lo + 0.01 or vc >= hi - 0.01):
            t_bad = min(t_bad, t)
            break
    t_end = min(t_bad, t0 + dur)
    held = abs(p.temp(t_end) - t_from)
    steps = sum(1 for t, _ in b.changes["band"] if t > t0)
    return dict(lock_low_us=lock_low * 1e6, unclean=w["unclean"], vc_min=w["vc_min"],
                vc_max=w["vc_max"], held_k=held, steps=steps, pe_max_ps=w["pe_max"] * 1e12)


def log_figure(name: str, value: float, source: str) -> None:
    """A figure for the runner to print: one JSON line in $LOGIC_FIGURES."""
    import json
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        return
    with open(path, "a") as fh:
        fh.write(json.dumps({"name": name, "value": value, "source": source}) + "\n")


def start_soon(coro):
    return cocotb.start_soon(coro)
