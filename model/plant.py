"""The analog loop of ebepll as the controller (pll_ctrl) sees it: the plant of its cocotb bench.

Built on the loop model's equations (model/loop.py): the same pump, filter, oscillator, divider and
detector, stepped one reference cycle at a time for the controller's bench, with what the controller
drives and reads around it:

  reference   edges at t0 + k / f_ref in each running segment of a profile; a segment may stop the
              reference, or hold it high or low, and a later one bring it back (design review R6, S2)
  detector    tri-state, as model/loop.py: the reference acts t_offset after its edge and sets UP, a
              feedback edge sets DN, both set -> both cleared t_rst later; pfd_en low holds both off
  pump        i = +Icp_up (UP) - Icp_dn (DN) + i_leak, with the boosted currents icp_up_boost and
              icp_dn_boost while the controller's boost is high; cp_trim moves Icp_up by trim_step a step from
              the nominal code 4; with en low (bias off) no current
  filter      C2 dvc/dt = i - (vc - v1)/R1, C1 dv1/dt = (vc - v1)/R1, solved exactly over each piece
              (the system of model.loop.Filter in closed form: the charge C1 v1 + C2 vc integrates i,
              the difference vc - v1 relaxes with tau = R1 C1 C2 / (C1 + C2)); vc and v1 clamp at the
              pump's compliance window v_window
  preset      while preset is high the pump's current goes to its dump and vc, v1 relax toward
              v_preset with the time constant tau_preset
  oscillator  dphi/dt = f(code, vc, T) cycles/s, integrated at the mean control voltage of each piece
              (pieces <= 1 ns while the detector is quiet, <= 0.25 ns while a pump output is on);
              it runs t_start after en rises and stops when en falls
  dividers    a feedback edge every n_div oscillator cycles; fb_div2 toggles on each feedback edge,
              clk_ref2 on each reference edge
  lockdet     up is sampled at the reference edge + t_lockdet, dn at the feedback edge + t_lockdet
              (t_lockdet at the slot's temperature where the tables give it by temperature);
              lk = 1 only while both samples are low (design/lockdet.spice, case S1)
  vwin        vhi while vc > v_hi, vlo while vc < v_lo (the mean of vc over each reference cycle,
              2.5 mV of hysteresis); both low with en low

Frequency at (code, vctrl, T): linear in vctrl within the code's table, linear in T between the two
tables that bracket T; never extrapolated (PlantError). A code whose table has one point (its
frequency at vpreset, for the search) serves only with preset high; a closed loop on it raises.
"""

from __future__ import annotations

import bisect
import heapq
import json
import math
import random
from dataclasses import asdict, dataclass, field

import numpy as np

from model.loop import Filter, LoopParams, ModelError


class PlantError(ModelError):
    """The plant was given tables or a state it cannot use (an under-measured corner fails here)."""


def _bracket(ts: list, temp: float, what: str) -> tuple:
    """(t_a, t_b, w) with temp = (1 - w) t_a + w t_b between the two of the sorted temperatures ts
    that bracket it; outside ts it raises (never extrapolated)."""
    if not math.isfinite(temp) or temp < ts[0] - 1e-9 or temp > ts[-1] + 1e-9:
        raise PlantError(f"temperature {temp} C outside {what} {ts[0]}..{ts[-1]} C (never extrapolated)")
    if len(ts) == 1:
        return ts[0], ts[0], 0.0
    k = min(max(bisect.bisect_right(ts, temp) - 1, 0), len(ts) - 2)
    ta, tb = ts[k], ts[k + 1]
    return ta, tb, min(max((temp - ta) / (tb - ta), 0.0), 1.0)


@dataclass
class PlantTables:
    corner: str
    icp_up: float; icp_dn: float; t_rst: float        # A, A, s
    r1: float; c1: float; c2: float                   # ohm, F, F (c2: all capacitance on vctrl)
    i_leak: float; t_offset: float                    # A into vctrl with the pump off; s (fb - ref at zero charge)
    tuning: dict                                      # {temp_C: {code: (vctrl_list_V, freq_list_Hz)}}
    t_start: float                                    # s, en to a running oscillator and divider chain
    tau_preset: float                                 # s, vctrl toward vpreset while preset is high
    v_preset: float = 0.85
    t_lockdet: float = 1.1e-9                         # lockdet's sampling delay (design/lockdet.spice)
    t_lockdet_at: dict = field(default_factory=dict)  # {temp_C: s}, measured; when given, t_lockdet
                                                      # at a temperature is interpolated from it
    v_hi: float = 1.20; v_lo: float = 0.50            # vwin thresholds (docs/blocks.md)
    v_window: tuple = (0.35, 1.35)                    # the pump's compliance: vctrl clamps here
    trim_step: float = 0.016                          # relative up-current change per trim step
    icp_up_boost: float = 0.0; icp_dn_boost: float = 0.0   # A with the pump's boost high; 0: not measured
    n_div: int = 32
    sources: dict = field(default_factory=dict)       # figure name -> the run that made it

    def __post_init__(self) -> None:
        for name in ("icp_up", "icp_dn", "r1", "c1", "c2", "tau_preset", "t_lockdet"):
            val = getattr(self, name)
            if not isinstance(val, (int, float)) or not math.isfinite(val) or val <= 0:
                raise PlantError(f"{name} must be positive and finite, got {val!r}")
        for name in ("icp_up_boost", "icp_dn_boost"):
            val = getattr(self, name)
            if not isinstance(val, (int, float)) or not math.isfinite(val) or val < 0:
                raise PlantError(f"{name} must be >= 0 and finite (0: not measured), got {val!r}")
        for name in ("t_rst", "t_start"):
            val = getattr(self, name)
            if not isinstance(val, (int, float)) or math.isnan(val) or val < 0:
                raise PlantError(f"{name} must be >= 0, got {val!r}")
        for name in ("i_leak", "t_offset", "v_preset", "v_hi", "v_lo", "trim_step"):
            val = getattr(self, name)
            if not isinstance(val, (int, float)) or not math.isfinite(val):
                raise PlantError(f"{name} must be finite, got {val!r}")
        self.v_window = tuple(float(v) for v in self.v_window)
        if len(self.v_window) != 2 or not self.v_window[0] < self.v_lo < self.v_hi < self.v_window[1]:
            raise PlantError(f"need v_window[0] < v_lo < v_hi < v_window[1], got {self.v_window}, "
                             f"{self.v_lo}, {self.v_hi}")
        if int(self.n_div) != self.n_div or self.n_div < 1:
            raise PlantError(f"n_div must be a positive integer, got {self.n_div!r}")
        if not isinstance(self.t_lockdet_at, dict):
            raise PlantError("t_lockdet_at must map temperatures to delays")
        ld = {}
        for temp, val in self.t_lockdet_at.items():
            try:
                t, v = float(temp), float(val)
            except (TypeError, ValueError) as err:
                raise PlantError(f"t_lockdet_at: {temp!r}: {val!r} is not a temperature and a delay") from err
            if not (math.isfinite(t) and math.isfinite(v) and v > 0):
                raise PlantError(f"t_lockdet_at: {temp!r}: {val!r} must be a finite temperature and a positive delay")
            ld[t] = v
        self.t_lockdet_at = dict(sorted(ld.items()))
        if not isinstance(self.tuning, dict) or not self.tuning:
            raise PlantError("tuning is empty")
        clean: dict = {}
        for temp, codes in self.tuning.items():
            t = float(temp)
            if not math.isfinite(t) or not isinstance(codes, dict) or not codes:
                raise PlantError(f"tuning at {temp!r} C: no codes")
            clean[t] = {}
            for code, pair in codes.items():
                c = int(code)
                if not 0 <= c <= 15 or float(code) != c:
                    raise PlantError(f"tuning at {t} C: code {code!r} is not 0..15")
                try:
                    vs, fs = pair
                    vs = [float(v) for v in vs]
                    fs = [float(f) for f in fs]
                except (TypeError, ValueError) as err:
                    raise PlantError(f"code {c} at {t} C: a table is (vctrl list, frequency list)") from err
                if not vs or len(vs) != len(fs):
                    raise PlantError(f"code {c} at {t} C: {len(vs)} voltages, {len(fs)} frequencies")
                if any(b <= a for a, b in zip(vs, vs[1:])):
                    raise PlantError(f"code {c} at {t} C: control voltages must increase")
                if not all(math.isfinite(v) for v in vs):
                    raise PlantError(f"code {c} at {t} C: control voltages must be finite")
                if not all(math.isfinite(f) and f > 0 for f in fs):
                    raise PlantError(f"code {c} at {t} C: frequencies must be positive and finite")
                clean[t][c] = (vs, fs)
        self.tuning = clean

    # ------------------------------------------------------------ files
    def to_json(self, path, comment: str | None = None) -> None:
        """One key a line, one code's table a line; `comment` goes under "_comment" (ignored on
        reading)."""
        d = asdict(self)
        d["v_window"] = list(self.v_window)
        d["t_start"] = self.t_start if math.isfinite(self.t_start) else "inf"
        d.pop("tuning")
        lines = []
        if comment:
            lines.append(f' "_comment": {json.dumps(comment)}')
        lines += [f" {json.dumps(k)}: {json.dumps(v)}" for k, v in d.items()]
        temps = []
        for t, codes in sorted(self.tuning.items()):
            rows = [f'   "{c}": {json.dumps([list(vs), list(fs)])}' for c, (vs, fs) in sorted(codes.items())]
            temps.append(f'  "{t!r}": {{\n' + ",\n".join(rows) + "\n  }")
        lines.append(' "tuning": {\n' + ",\n".join(temps) + "\n }")
        with open(path, "w") as fh:
            fh.write("{\n" + ",\n".join(lines) + "\n}\n")

    @classmethod
    def from_json(cls, path) -> "PlantTables":
        try:
            with open(path) as fh:
                d = json.load(fh)
        except (OSError, json.JSONDecodeError) as err:
            raise PlantError(f"{path}: cannot read the tables ({err})") from err
        if not isinstance(d, dict):
            raise PlantError(f"{path}: not a table of plant parameters")
        d = {k: v for k, v in d.items() if not k.startswith("_")}     # "_comment" and the like
        if d.get("t_start") == "inf":
            d["t_start"] = math.inf
        try:
            return cls(**d)
        except TypeError as err:
            raise PlantError(f"{path}: {err}") from err

    # ------------------------------------------------------------ lock detector
    def lockdet_delay(self, temp: float) -> float:
        """lockdet's sampling delay at temp: t_lockdet, or linear between the two measured
        temperatures of t_lockdet_at that bracket temp (never extrapolated)."""
        if not self.t_lockdet_at:
            return self.t_lockdet
        ta, tb, w = _bracket(list(self.t_lockdet_at), temp, "the lock detector's")
        return (1.0 - w) * self.t_lockdet_at[ta] + w * self.t_lockdet_at[tb]

    # ------------------------------------------------------------ tuning
    @property
    def temps(self) -> list:
        return sorted(self.tuning)

    def bracket(self, temp: float) -> tuple:
        """(t_a, t_b, w): temp = (1 - w) t_a + w t_b between the two tables that bracket it."""
        return _bracket(self.temps, temp, "the tables'")

    def table(self, code: int, temp_table: float) -> tuple:
        codes = self.tuning[temp_table]
        if code not in codes:
            raise PlantError(f"code {code} has no table at {temp_table} C")
        return codes[code]

    def freq(self, code: int, v: float, temp: float, preset: bool = False) -> float:
        """Oscillator frequency (Hz) of a code at control voltage v and temperature temp."""
        ta, tb, w = self.bracket(temp)
        if w == 1.0:
            return _lookup(self.table(code, tb), v, code, tb, preset)
        fa = _lookup(self.table(code, ta), v, code, ta, preset)
        if w == 0.0:
            return fa
        return (1.0 - w) * fa + w * _lookup(self.table(code, tb), v, code, tb, preset)

    def closed_table(self, code: int, temp: float) -> tuple:
        """The code's tuning curve at temp (np arrays), on the union of the bracketing tables' grids
        inside both; raises for a code measured at vpreset only."""
        ta, tb, w = self.bracket(temp)
        grids = []
        for tt in ([ta] if w == 0.0 else [tb] if w == 1.0 else [ta, tb]):
            vs, _ = self.table(code, tt)
            if len(vs) < 2:
                raise PlantError(f"code {code} at {tt} C has only its frequency at vpreset: a closed "
                                 "loop on it needs its tuning curve")
            grids.append(vs)
        lo = max(g[0] for g in grids)
        hi = min(g[-1] for g in grids)
        v = np.array(sorted({x for g in grids for x in g if lo - 1e-12 <= x <= hi + 1e-12}))
        return v, np.array([self.freq(code, x, temp) for x in v])

    def loop_params(self, code: int, temp: float, f_ref: float) -> LoopParams:
        """model.loop's parameters for a closed loop on `code` at `temp` (nominal trim)."""
        v, f = self.closed_table(code, temp)
        return LoopParams(f_ref=f_ref, n_div=int(self.n_div), icp_up=self.icp_up, icp_dn=self.icp_dn,
                          t_rst=self.t_rst, r1=self.r1, c1=self.c1, c2=self.c2, v_table=v, f_table=f,
                          i_leak=self.i_leak, t_offset=self.t_offset)

    def lock_vctrl(self, code: int, temp: float, f_out: float) -> float:
        """The control voltage at which `code` runs at f_out (nan if outside its table's reach)."""
        v, f = self.closed_table(code, temp)
        order = np.argsort(f)
        if not f[order[0]] <= f_out <= f[order[-1]]:
            return math.nan
        return float(np.interp(f_out, f[order], v[order]))


def _lookup(tab: tuple, v: float, code: int, temp: float, preset: bool) -> float:
    vs, fs = tab
    if len(vs) == 1:
        if not preset:
            raise PlantError(f"code {code} at {temp} C has only its frequency at vpreset: a closed "
                             "loop on it needs its tuning curve")
        return fs[0]
    if v < vs[0] - 1e-6 or v > vs[-1] + 1e-6:
        raise PlantError(f"code {code} at {temp} C: vctrl {v:.4f} V outside its table "
                         f"({vs[0]:.3f}..{vs[-1]:.3f} V)")
    k = min(max(bisect.bisect_right(vs, v) - 1, 0), len(vs) - 2)
    return fs[k] + (fs[k + 1] - fs[k]) * (v - vs[k]) / (vs[k + 1] - vs[k])


class ExactFilter:
    """The filter of model.loop.Filter (state vc on C2, v1 on C1, through R1) solved in closed form,
    for arbitrary piece lengths at the cost of one exponential: the total charge C1 v1 + C2 vc
    integrates the current, and the difference d = vc - v1 relaxes as dd/dt = i / C2 - d / tau."""

    def __init__(self, p: LoopParams):
        a = Filter(p).a
        self.c1, self.c2 = p.c1, p.c2
        self.ct = p.c1 + p.c2
        # the relaxation rate of vc - v1 is the trace of Filter's 2 x 2 block
        self.tau = -1.0 / (a[0, 0] + a[1, 1])

    def step(self, vc: float, v1: float, i: float, h: float) -> tuple:
        """(vc, v1, mean of vc) after h seconds of constant current i into vctrl."""
        c1, c2, ct, tau = self.c1, self.c2, self.ct, self.tau
        q = c1 * v1 + c2 * vc
        d = vc - v1
        a = -math.expm1(-h / tau)          # 1 - exp(-h / tau), exact for small h
        k = i * tau / c2
        dn = d * (1.0 - a) + k * a
        vcn = (q + i * h + c1 * dn) / ct
        if h > 0:
            int_q = q * h + 0.5 * i * h * h
            int_d = d * tau * a + k * (h - tau * a)
            vm = (int_q + c1 * int_d) / (ct * h)
        else:
            vm = vc
        return vcn, vcn - dn, vm


class Profile:
    """A quantity piecewise linear in time through (t, value) points, constant beyond the ends."""

    def __init__(self, points):
        if isinstance(points, (int, float)):
            points = [(0.0, float(points))]
        pts = sorted((float(t), float(v)) for t, v in points)
        if not pts:
            raise PlantError("an empty profile")
        self.t = [p[0] for p in pts]
        self.v = [p[1] for p in pts]

    def __call__(self, t: float) -> float:
        ts, vs = self.t, self.v
        if t <= ts[0]:
            return vs[0]
        if t >= ts[-1]:
            return vs[-1]
        k = bisect.bisect_right(ts, t) - 1
        return vs[k] + (vs[k + 1] - vs[k]) * (t - ts[k]) / (ts[k + 1] - ts[k])


REF_MODES = ("run", "stop", "high", "low")


class Plant:
    """The loop around the controller, one reference cycle a call.

    `advance(en, band, preset, pfd_en, cp_trim, boost)` takes the controller's outputs as they stand at
    the plant's time and runs the loop to the next reference edge (or, with the reference stopped, one
    nominal cycle); it returns the events for the controller, [(t, name, value)] in time order,
    name one of clk (clk_ref2), fb_clk (fb_div2), lk, vhi, vlo, each given only when it changes.

    ref: [(t, mode, f_ref)], mode run (edges from t at f_ref), stop (no edges; clk_ref2 holds),
    high or low (no edges; clk_ref2 held at that level). temp: a number or [(t, T_C)].
    t_start: overrides the tables' (math.inf: an oscillator that never starts).
    """

    H_QUIET = 1e-9       # piece length while the detector is quiet
    H_ACTIVE = 0.25e-9   # piece length while a pump output is on

    def __init__(self, tables: PlantTables, f_ref: float | None = None, ref=None, temp=27.0,
                 t_start: float | None = None, seed: int = 1, vc0: float = 0.0):
        self.tb = tables
        if ref is None:
            if f_ref is None:
                raise PlantError("give f_ref or a reference profile")
            ref = [(0.0, "run", f_ref)]
        self.ref = sorted((float(t), m, float(f)) for t, m, f in ref)
        for t, m, f in self.ref:
            if m not in REF_MODES:
                raise PlantError(f"reference mode {m!r} is not one of {REF_MODES}")
            if not (math.isfinite(f) and f > 0):
                raise PlantError(f"reference frequency {f!r} at {t} s")
        self.temp = Profile(temp)
        self.t_ld = tables.lockdet_delay(self.temp(0.0))   # lockdet's delay, kept at the slot's temperature
        self.t_start = tables.t_start if t_start is None else float(t_start)
        self.rng = random.Random(seed)
        # the filter's parameters as model.loop takes them, with the first code that has a curve
        curves = [(t, c) for t in tables.temps for c, (vs, _) in sorted(tables.tuning[t].items())
                  if len(vs) >= 2]
        if not curves:
            raise PlantError("no code has a tuning curve: the loop cannot be closed on any")
        self.flt = ExactFilter(tables.loop_params(curves[0][1], curves[0][0], self.ref[0][2]))
        lo, hi = tables.v_window
        self.vmin, self.vmax = lo, hi
        self.t = 0.0
        self.vc = self.v1 = min(max(vc0, lo), hi)
        # oscillator and divider
        self.en = False
        self.t_osc = math.inf           # when the oscillator runs
        self.osc = False
        self.phi = 0.0
        # detector, pump, lock detector, comparator
        self.up = self.dn = False
        self.t_up = self.t_dn = 0.0
        self.t_reset = math.inf
        self.qu = self.qd = False
        self.levels = {"clk": 0, "fb_clk": 0, "lk": 1, "vhi": 0, "vlo": 0}
        # scheduled events: (time, order, kind, value)
        self.evq: list = []
        self._n = 0
        self._ref_i = 0
        self._ref_k = 0
        for t, m, _ in self.ref:
            if m in ("high", "low"):
                self._push(t, "level", 1 if m == "high" else 0)
        self._seg_t = [s[0] for s in self.ref]
        self._act_for = None
        self.next_edge = self._find_edge(0.0)
        self.t_nominal = 1.0 / self.ref[0][2]
        # records for the benches
        self.rec_t: list = []          # slot ends
        self.rec_vc: list = []         # mean vc over the slot
        self.rec_f: list = []          # oscillator frequency at the slot's mean vc (0: stopped)
        self.rec_temp: list = []
        self.rec_code: list = []
        self.rec_unclean: list = []    # unclean lockdet samples in the slot
        self.pe_t: list = []           # detector resets: time, and fb - ref of the two edges
        self.pe: list = []
        self.ref_edges: list = []
        self.fb_edges: list = []
        self.keep_edges = False

    # ------------------------------------------------------------ changes during a run
    def change_ref(self, t: float, mode: str, f_ref: float | None = None) -> None:
        """From time t (not before the plant's time) the reference runs at f_ref, stops, or is held
        high or low; segments after t are dropped."""
        if t < self.t:
            raise PlantError(f"a reference change at {t} s is in the plant's past ({self.t} s)")
        if mode not in REF_MODES:
            raise PlantError(f"reference mode {mode!r} is not one of {REF_MODES}")
        f = float(f_ref) if f_ref is not None else self.ref[-1][2]
        if not (math.isfinite(f) and f > 0):
            raise PlantError(f"reference frequency {f!r}")
        self.ref = [s for s in self.ref if s[0] < t] + [(float(t), mode, f)]
        self._seg_t = [s[0] for s in self.ref]
        if mode in ("high", "low"):
            self._push(t, "level", 1 if mode == "high" else 0)
        # a detector act scheduled ahead of an edge (t_offset < 0) is scheduled again
        self.evq = [e for e in self.evq if e[2] != "act"]
        heapq.heapify(self.evq)
        self._act_for = None
        self._ref_i, self._ref_k = 0, 0
        self.next_edge = self._find_edge(self.t - 1e-15)

    def set_temp(self, temp) -> None:
        """A new temperature profile: a number or [(t, T_C)]."""
        self.temp = Profile(temp)

    def stop_oscillator(self) -> None:
        """The oscillator dies now and never starts again (a fault)."""
        self.osc = False
        self.t_osc = math.inf
        self.t_start = math.inf

    def set_start(self, t_start: float) -> None:
        """A new oscillator start delay (math.inf: it never starts), from the next rise of en."""
        self.t_start = float(t_start)

    # ------------------------------------------------------------ reference timing
    def _find_edge(self, after: float) -> float:
        """The first reference edge at or after `after` (inf if none)."""
        segs = self.ref
        while self._ref_i < len(segs):
            t0, mode, f = segs[self._ref_i]
            t_end = segs[self._ref_i + 1][0] if self._ref_i + 1 < len(segs) else math.inf
            if mode == "run":
                while True:
                    te = t0 + self._ref_k / f
                    if te >= t_end:
                        break
                    if te >= after - 1e-18:
                        return te
                    self._ref_k += 1
            self._ref_i += 1
            self._ref_k = 0
        return math.inf

    def _push(self, t: float, kind: str, value=None) -> None:
        self._n += 1
        heapq.heappush(self.evq, (t, self._n, kind, value))

    # ------------------------------------------------------------ one slot
    def advance(self, en: int, band: int, preset: int, pfd_en: int, cp_trim: int, boost: int = 0) -> list:
        tb = self.tb
        out: list = []
        t = self.t
        en, preset, pfd_en = bool(en), bool(preset), bool(pfd_en)
        band, cp_trim = int(band), int(cp_trim)
        self.t_ld = tb.lockdet_delay(self.temp(t))
        if en and not self.en:
            self.t_osc = t + self.t_start
        if not en and self.en:
            self.osc = False
            self.t_osc = math.inf
        self.en = en
        pfd_on = en and pfd_en and not preset
        if not pfd_on and (self.up or self.dn):
            self.up = self.dn = False
            self.t_reset = math.inf
        # the slot ends at the next reference edge after the one at its start
        if self.next_edge <= t + 1e-18:
            te = self.next_edge
            self.next_edge = self._find_edge(te + 1e-15)
            self._ref_edge(te, out)
        t_end = self.next_edge
        if t_end > t + 1.5 * self.t_nominal:
            t_end = t + self.t_nominal
        elif tb.t_offset < 0 and self._act_for != t_end:
            # the reference acts before its edge: its act falls inside this slot
            self._push(max(t_end + tb.t_offset, t), "act")
            self._act_for = t_end
        # the slot's conditions
        temp = self.temp(t)
        ta, tb_, w = tb.bracket(temp)
        if w == 1.0:
            ta, w = tb_, 0.0
        tab_a = tb.table(band, ta)
        tab_b = tb.table(band, tb_) if w > 0.0 else tab_a
        if boost:
            if not (tb.icp_up_boost > 0 and tb.icp_dn_boost > 0):
                raise PlantError("the controller raised the pump's boost, and these tables have no boosted currents")
            icp_up = tb.icp_up_boost * (1.0 + tb.trim_step * (cp_trim - 4))
            icp_dn = tb.icp_dn_boost
        else:
            icp_up = tb.icp_up * (1.0 + tb.trim_step * (cp_trim - 4))
            icp_dn = tb.icp_dn
        leak = tb.i_leak
        flt = self.flt
        vmin, vmax = self.vmin, self.vmax
        n_div = tb.n_div

        def fosc(v: float) -> float:
            v = vmin if v < vmin else vmax if v > vmax else v
            fa = _lookup(tab_a, v, band, ta, preset)
            return fa if w == 0.0 else (1.0 - w) * fa + w * _lookup(tab_b, v, band, tb_, preset)

        e_tau, vp = tb.tau_preset, tb.v_preset

        def piece(vc: float, v1: float, h: float) -> tuple:
            if not en:
                return vc, v1, vc
            if preset:
                a = -math.expm1(-h / e_tau)
                vcn = vc + (vp - vc) * a
                v1n = v1 + (vp - v1) * a
                vm = vp + (vc - vp) * (e_tau * a / h) if h > 0 else vc
                return vcn, v1n, vm
            i = leak
            if self.up:
                i += icp_up
            if self.dn:
                i -= icp_dn
            vcn, v1n, vm = flt.step(vc, v1, i, h)
            if vm < vmin:
                vm = vmin
            elif vm > vmax:
                vm = vmax
            if vcn < vmin:
                vcn = vmin
            elif vcn > vmax:
                vcn = vmax
            if v1n < vmin:
                v1n = vmin
            elif v1n > vmax:
                v1n = vmax
            return vcn, v1n, vm

        vc, v1, phi = self.vc, self.v1, self.phi
        int_vc = 0.0
        int_f = 0.0
        unclean = 0
        while t < t_end:
            if not self.osc and t >= self.t_osc - 1e-18:
                self.osc = True
                self.phi = phi = self.rng.random() * n_div
            t_evt = t_end
            if self.evq and self.evq[0][0] < t_evt:
                t_evt = self.evq[0][0]
            if self.t_reset < t_evt:
                t_evt = self.t_reset
            if not self.osc and self.t_osc < t_evt:
                t_evt = self.t_osc
            # integrate to t_evt in pieces, watching for a feedback edge
            fb_hit = False
            while t < t_evt:
                h = min(self.H_ACTIVE if (self.up or self.dn) else self.H_QUIET, t_evt - t)
                vcn, v1n, vm = piece(vc, v1, h)
                if self.osc:
                    f = fosc(vm)
                    if phi + f * h >= n_div:
                        # the edge inside the piece: solve phi + f(vmean(hx)) hx = n_div
                        hx = (n_div - phi) / f
                        for _ in range(3):
                            hx = min(max(hx, 0.0), h)
                            vcn, v1n, vm = piece(vc, v1, hx)
                            f = fosc(vm)
                            hx = (n_div - phi) / f
                        hx = min(max(hx, 0.0), h)
                        vcn, v1n, vm = piece(vc, v1, hx)
                        int_vc += vm * hx
                        int_f += f * hx
                        vc, v1, t = vcn, v1n, t + hx
                        phi = 0.0
                        fb_hit = True
                        break
                    phi += f * h
                    int_f += f * h
                int_vc += vm * h
                vc, v1, t = vcn, v1n, t + h
            if fb_hit:
                self._fb_edge(t, pfd_on, out)
                continue
            # scheduled events due now
            if self.t_reset <= t + 1e-18:
                self._reset(t)
            while self.evq and self.evq[0][0] <= t + 1e-18:
                _, _, kind, value = heapq.heappop(self.evq)
                if kind == "act":
                    if pfd_on and self.en:
                        if not self.up:
                            self.up = True
                            self.t_up = t
                            if self.dn and self.t_reset == math.inf:
                                self.t_reset = t + tb.t_rst
                elif kind == "sample_u":
                    self.qu = self.up
                    unclean += self._lk(t, out)
                elif kind == "sample_d":
                    self.qd = self.dn
                    unclean += self._lk(t, out)
                elif kind == "level":
                    self._set(out, t, "clk", value)
        span = t - self.t if t > self.t else 1e-15
        vmean = int_vc / span
        self.vc, self.v1, self.phi = vc, v1, phi
        # the window comparator on the slot's mean control voltage
        if en:
            hys = 2.5e-3
            vhi = 1 if vmean > tb.v_hi + (-hys if self.levels["vhi"] else hys) else 0
            vlo = 1 if vmean < tb.v_lo + (hys if self.levels["vlo"] else -hys) else 0
        else:
            vhi = vlo = 0
        self._set(out, t, "vhi", vhi)
        self._set(out, t, "vlo", vlo)
        self.rec_t.append(t)
        self.rec_vc.append(vmean)
        self.rec_f.append(int_f / span if self.osc else 0.0)
        self.rec_temp.append(temp)
        self.rec_code.append(band)
        self.rec_unclean.append(unclean)
        self.t = t
        out.sort(key=lambda e: e[0])
        return out

    # ------------------------------------------------------------ events
    def _set(self, out: list, t: float, name: str, value: int) -> None:
        if self.levels[name] != value:
            self.levels[name] = value
            out.append((t, name, value))

    def _lk(self, t: float, out: list) -> int:
        lk = 0 if (self.qu or self.qd) else 1
        self._set(out, t, "lk", lk)
        return 1 - lk

    def _ref_edge(self, te: float, out: list) -> None:
        self._set(out, te, "clk", 1 - self.levels["clk"])
        if self._act_for != te:
            self._push(te + max(self.tb.t_offset, 0.0), "act")
            self._act_for = te
        self._push(te + self.t_ld, "sample_u")
        self.t_nominal = 1.0 / self._seg_f(te)
        if self.keep_edges:
            self.ref_edges.append(te)

    def _seg_f(self, t: float) -> float:
        i = max(bisect.bisect_right(self._seg_t, t) - 1, 0)
        return self.ref[i][2]

    def _fb_edge(self, t: float, pfd_on: bool, out: list) -> None:
        self._set(out, t, "fb_clk", 1 - self.levels["fb_clk"])
        if pfd_on and not self.dn:
            self.dn = True
            self.t_dn = t
            if self.up and self.t_reset == math.inf:
                self.t_reset = t + self.tb.t_rst
        self._push(t + self.t_ld, "sample_d")
        if self.keep_edges:
            self.fb_edges.append(t)

    def _reset(self, t: float) -> None:
        if self.up and self.dn:
            self.pe_t.append(t)
            self.pe.append(self.t_dn - self.t_up)
        self.up = self.dn = False
        self.t_reset = math.inf
