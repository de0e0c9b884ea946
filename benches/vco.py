#!/usr/bin/env python3
"""vco bench: the stack's oscillator over its 16 band codes and the control-voltage window, with
its next stages' loads (benches/stackrun.py's bench circuit), at the corner and temperature that the
sign-off tool gives. A command bench: prints "name = number" figures, each followed by the run that
made it; any simulation that fails, any missing or garbled output, exits non-zero.

What it runs (schematic; each code one ngspice transient, vctrl stepped inside it):
 1. codes whose band touches 4.70-5.10 GHz: vctrl from 0.35 to 1.35 V in 50 mV steps (a lead-in
    plateau at 0.35 V that holds the tank's start, then 20 plateaus). Found outward from code 8:
    a code whose band lies above the last one touches while its low end (0.35 V) is at most
    5.10 GHz, one below while its high end (1.35 V) is at least 4.70 GHz; that end is probed first
    (one plateau) unless the neighbour's band, shifted by the last code step, puts it clearly
    inside; the walk in each direction stops at the first code that does not touch.
 2. every other code: one plateau at the window end that bank_top / bank_bottom read (1.35 V for
    codes above the touching ones, 0.35 V below), so that all 16 codes are measured.
 3. at the 5.00 GHz lock point (the touching code whose frequency at vpreset 0.85 V is nearest
    5.00 GHz, and its vctrl there): one transient at this temperature with the supply, vvar, va and
    the tail current stepped (the tuning sensitivities), one at the other temperature end (drift).
 4. the start-up margin: -gm/2 over the tank's loss at the operating point (two AC runs,
    StackRun.startup_margin) on the lowest-frequency code that reaches 4.80 GHz, at 0.35, 0.85 and
    1.35 V; the least is printed.

Plateaus (measured at tt, schematic, benches/stackrun.py on commit 2b8757d: docs/notes/vco-plateaus.md):
after a 50 mV vctrl step the frequency is within 1.2 MHz of its final value at 2 ns, 0.6 MHz at
5 ns, 0.3 MHz at 10 ns and 0.1 MHz at 20 ns (a 10.6 MHz step; the varactor gates' ~9 ns
recovery through their bias resistors). A staircase plateau is 6 ns, measured over its last 1.5 ns:
in a continuous staircase the residual adds up to about 1 MHz, a lag of ~5 mV in vctrl, which
leaves Kvco and the overlap unchanged and reads each band's top end ~1 MHz low. The bench measures
that lag on code 8's staircase at every run (a 40 ns hold at its last point) and prints it
(staircase_lag_mhz). The lead-in is 25 ns, measured over its last 5 ns; a lead-in whose frequency
still moves by more than 0.5 MHz between its window's halves is run again twice as long (twice at
most), then the bench fails.

Figures:
  f_top_ghz, f_bottom_ghz   highest / lowest oscillating frequency over every code and measured vctrl
  overlap_pct               least overlap of adjacent codes whose bands both touch 4.80-5.00 GHz, as
                            a share of the step between them (the mean frequency difference over
                            the 50 mV grid): 100 x (top of the lower band - bottom of the upper) / step
  out_swing_vppd            least buffer output (differential peak to peak into 200 fF) over the
                            plateaus between 4.80 and 5.00 GHz
  tank_swing_vpk            least single-ended peak swing (tank_p, tank_n) over every plateau of the
                            codes whose band reaches into 4.80-5.00 GHz (their whole window)
  startup_margin            -gm/2 over the tank's loss (above 1 the tank starts), least of the three
  code_5g, vctrl_5g_v, kvco_5g_mhz_per_v, c_vctrl_5g_pf   the lock point, the local slope there (R3),
                            the capacitance on vctrl from the step into the plateau nearest it
  drift_mhz_per_k           (f at the other temperature end - f here) / (T_other - T_here), same
                            code and vctrl, both from a settled lead-in plateau
  push_vdda_mhz_per_v, kvvar_mhz_per_v, kva_mhz_per_v, ktail_mhz_per_ma   the tuning sensitivities
                            at the lock point: +-20 mV on vdda, vvar, va and +-0.2 mA into the tail's
                            output, each as a central difference over 12 ns plateaus (measured over
                            their last 3 ns): the response within ~10 ns of a step, above the bias
                            block's filter corners; the tail's MHz/mA is over the stack's own
                            measured supply-current change
  dead_points               plateaus in the window where the tank does not oscillate (0 expected)
"""

from __future__ import annotations

import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402
import stackrun  # noqa: E402
from measure import MeasureError, tuning  # noqa: E402
from stackrun import StackRun, Step  # noqa: E402

V_LO, V_HI, STEP_V = 0.35, 1.35, 0.05
GRID = [round(V_LO + k * STEP_V, 4) for k in range(int(round((V_HI - V_LO) / STEP_V)) + 1)]
V_PRESET = 0.85
TOUCH = (4.70e9, 5.10e9)
USE = (4.80e9, 5.00e9)
F_LOCK = 5.00e9
LEAD_S, LEAD_WIN_S, LEAD_TRIES = 25e-9, 5e-9, 3
LEAD_DRIFT_HZ = 0.5e6
HOLD_S, WIN_S = 6e-9, 1.5e-9
LAG_HOLD_S, LAG_WIN_S = 34e-9, 3e-9
SENS_HOLD_S, SENS_WIN_S = 12e-9, 3e-9
D_V, D_I = 0.020, 0.2e-3
PREDICT_MARGIN_HZ = 40e6
T_ENDS = (-40.0, 125.0)


def overlap(curves: dict[int, dict[float, float]]) -> tuple[float, int, float, list]:
    """Least overlap of adjacent codes (c, c + 1) both in curves ({code: {vctrl: f}}), as a share
    of the step between them. Code c's band lies above c + 1's. The step is the mean of
    f_c(v) - f_(c+1)(v) over the control voltages both were measured at; the overlap is
    100 x (top of c + 1's band - bottom of c's band) / step. Returns (least %, its lower code, its
    step, [(code, %, step) for every pair]). MeasureError when no pair or no common grid."""
    pairs = []
    for c in sorted(curves):
        if c + 1 not in curves:
            continue
        fu, fd = curves[c], curves[c + 1]
        common = sorted(set(fu) & set(fd))
        if len(common) < 2:
            raise MeasureError(f"codes {c}, {c + 1}: fewer than two common control voltages")
        step = float(np.mean([fu[v] - fd[v] for v in common]))
        if not step > 0:
            raise MeasureError(f"codes {c}, {c + 1}: code {c + 1}'s band is not below code {c}'s")
        pairs.append((c, 100.0 * (max(fd.values()) - min(fu.values())) / step, step))
    if not pairs:
        raise MeasureError(f"no adjacent pair among codes {sorted(curves)}")
    c, ov, st = min(pairs, key=lambda x: x[1])
    return ov, c, st, pairs


class VcoBench:
    def __init__(self) -> None:
        self.run = pll.Run()
        self.sr = StackRun(self.run)
        self.temp = self.sr.run_temp()
        self.sch = f"schematic, corner {self.run.corner}, {self.temp:g} C"
        self.bands: dict[int, list] = {}     # code -> plateaus of its full staircase
        self.probes: dict[int, list] = {}    # code -> plateaus of its one-plateau probes
        self.runs: list[stackrun.Result] = []
        self.t0 = time.time()

    # ------------------------------------------------------------------ runs

    def lead(self, code: int, v: float, name: str, extra: list[Step] = (), temp=None) -> stackrun.Result:
        """A transient whose first plateau is the lead-in at (code, v); lengthened while unsettled."""
        lead = LEAD_S
        for attempt in range(LEAD_TRIES):
            steps = [Step(code, v, lead, lead - LEAD_WIN_S)] + list(extra)
            res = self.sr.run_steps(steps, name + (f"_{attempt + 1}" if attempt else ""), temp=temp)
            self.runs.append(res)
            p = res.plateaus[0]
            if not p.oscillating or abs(p.df_halves_hz) <= LEAD_DRIFT_HZ:
                return res
            self.run.note(f"{name}: lead-in still moving {p.df_halves_hz / 1e6:+.2f} MHz at {lead * 1e9:.0f} ns")
            lead *= 2
        raise pll.BenchError(f"{name}: the lead-in at code {code}, {v} V has not settled at {lead / 2 * 1e9:.0f} ns")

    def staircase(self, code: int, lag: bool = False) -> list:
        """The code's 50 mV staircase, upward from 0.35 V; if the tank does not start at 0.35 V,
        downward from 1.35 V instead (an oscillating tank may hold where it cannot start)."""
        for grid, tag in ((GRID, ""), (GRID[::-1], "_down")):
            extra = [Step(code, v, HOLD_S, HOLD_S - WIN_S) for v in grid[1:]]
            if lag:
                extra.append(Step(code, grid[-1], LAG_HOLD_S, LAG_HOLD_S - LAG_WIN_S))
            res = self.lead(code, grid[0], f"vco_c{code}{tag}", extra)
            if res.plateaus[0].oscillating:
                break
            self.run.note(f"code {code}: no oscillation from the lead-in at {grid[0]} V")
        self.bands[code] = sorted(res.plateaus[:len(GRID)], key=lambda p: p.step.vctrl)
        if lag:
            self.lag_plateaus = (res.plateaus[len(GRID) - 1], res.plateaus[len(GRID)], grid[-1])
        return res.plateaus

    def probe(self, code: int, v: float) -> float | None:
        res = self.lead(code, v, f"vco_probe_c{code}_v{v:.2f}")
        self.probes.setdefault(code, []).append(res.plateaus[0])
        return res.plateaus[0].f_hz

    # ------------------------------------------------------------------ the walk over codes

    @staticmethod
    def ends(plats) -> tuple[float, float]:
        f = [p.f_hz for p in plats if p.oscillating]
        if not f:
            raise pll.BenchError(f"code {plats[0].step.code}: the tank oscillates nowhere in the window")
        return min(f), max(f)

    @staticmethod
    def touches(lo, hi, rng) -> bool:
        return hi >= rng[0] and lo <= rng[1]

    def walk(self) -> None:
        self.staircase(8, lag=True)
        lo8, hi8 = self.ends(self.bands[8])
        if not self.touches(lo8, hi8, TOUCH):
            raise pll.BenchError(f"code 8's band {lo8 / 1e9:.3f}-{hi8 / 1e9:.3f} GHz does not touch "
                                 "4.70-5.10 GHz: the walk from code 8 has nowhere to start")
        for direction in (-1, +1):         # -1: toward code 0 (higher frequencies)
            prev, c = 8, 8 + direction
            step_hz = None
            while 0 <= c <= 15:
                lo_p, hi_p = self.ends(self.bands[prev])
                # a lower code adds less bank capacitance: its band lies higher
                guess = 65e6 if step_hz is None else step_hz
                pred = (lo_p + guess, hi_p + guess) if direction < 0 else (lo_p - guess, hi_p - guess)
                # a band above the last one touches while its low end (0.35 V) is <= 5.10 GHz, a band
                # below while its high end (1.35 V) is >= 4.70 GHz: probe that end unless the
                # prediction is clear by PREDICT_MARGIN_HZ
                if direction < 0:
                    inner_v, clearly_in = V_LO, pred[0] <= TOUCH[1] - PREDICT_MARGIN_HZ
                else:
                    inner_v, clearly_in = V_HI, pred[1] >= TOUCH[0] + PREDICT_MARGIN_HZ
                if not clearly_in:
                    f = self.probe(c, inner_v)
                    if f is None or (f > TOUCH[1] if direction < 0 else f < TOUCH[0]):
                        break                    # c does not touch: the walk ends here
                self.staircase(c)
                lo, hi = self.ends(self.bands[c])
                if not self.touches(lo, hi, TOUCH):
                    break
                step_hz = abs(0.5 * (lo + hi) - 0.5 * (lo_p + hi_p))
                prev, c = c, c + direction
            # every code beyond: one plateau at its outer end (bank_top / bank_bottom)
            outer_v = V_HI if direction < 0 else V_LO
            while 0 <= c <= 15:
                if c not in self.bands:
                    self.probe(c, outer_v)
                c += direction

    # ------------------------------------------------------------------ figures

    def main(self) -> int:
        figs: list[tuple[str, float, str]] = []

        def fig(name, value, src):
            if value is None or not math.isfinite(float(value)):
                raise pll.BenchError(f"figure {name} is {value}")
            figs.append((name, float(value), src))

        self.walk()
        self.write_table()
        touching = sorted(c for c in self.bands if self.touches(*self.ends(self.bands[c]), TOUCH))
        for c in touching:
            f = [p.f_hz for p in self.bands[c] if p.oscillating]
            if len(f) == len(GRID) and not np.all(np.diff(f) > 0):
                raise pll.BenchError(f"code {c}: frequency not rising with vctrl on the 50 mV grid")
        all_p = [p for c in self.bands for p in self.bands[c]] + [p for ps in self.probes.values() for p in ps]
        osc = [p for p in all_p if p.oscillating]
        dead = [p for p in all_p if not p.oscillating]
        for p in dead:
            self.run.note(f"dead: {p.describe()}")
        codes_seen = sorted(set(touching) | set(self.probes))
        if codes_seen != list(range(16)):
            raise pll.BenchError(f"codes measured: {codes_seen}, not all 16")
        src = f"vco staircases (codes {sorted(self.bands)}) and end probes ({self.sch})"
        fig("f_top_ghz", max(p.f_hz for p in osc) / 1e9, src + ", highest oscillating point")
        fig("f_bottom_ghz", min(p.f_hz for p in osc) / 1e9, src + ", lowest oscillating point")
        fig("dead_points", len(dead), src + ", plateaus with no oscillation")
        fig("codes_touching", len(touching), f"codes {touching} touch 4.70-5.10 GHz ({self.sch})")

        # overlap of adjacent codes whose bands both touch 4.80-5.00 GHz
        use = [c for c in touching if self.touches(*self.ends(self.bands[c]), USE)]
        curves = {c: {p.step.vctrl: p.f_hz for p in self.bands[c] if p.oscillating} for c in use}
        worst = overlap(curves)
        for c, ov, step in worst[3]:
            self.run.note(f"overlap codes {c}/{c + 1}: step {step / 1e6:.2f} MHz, overlap {ov:.1f} %")
        fig("overlap_pct", worst[0], f"codes {worst[1]}/{worst[1] + 1}, step {worst[2] / 1e6:.1f} MHz "
            f"(least over codes {use}; {self.sch})")
        in_use = [p for p in osc if USE[0] <= p.f_hz <= USE[1]]
        if not in_use:
            raise pll.BenchError("no plateau between 4.80 and 5.00 GHz")
        w = min(in_use, key=lambda p: p.out_vppd)
        fig("out_swing_vppd", w.out_vppd, f"code {w.step.code}, {w.step.vctrl:.2f} V, {w.f_hz / 1e9:.4f} GHz: "
            f"least over the plateaus in 4.80-5.00 GHz ({self.sch})")
        reach = [c for c in touching if self.touches(*self.ends(self.bands[c]), USE)]
        sw = [p for c in reach for p in self.bands[c]]
        wsw = min(sw, key=lambda p: p.swing_vpk)
        fig("tank_swing_vpk", wsw.swing_vpk, f"code {wsw.step.code}, {wsw.step.vctrl:.2f} V: least "
            f"single-ended peak over codes {reach}, whole window ({self.sch})")

        # lock point
        def f_at(c, v):
            p = [p for p in self.bands[c] if abs(p.step.vctrl - v) < 1e-6 and p.oscillating]
            return p[0].f_hz if p else None
        cands = [(abs(f_at(c, V_PRESET) - F_LOCK), c) for c in touching if f_at(c, V_PRESET)]
        if not cands:
            raise pll.BenchError("no touching code oscillates at vpreset")
        code5 = min(cands)[1]
        pl = [p for p in self.bands[code5] if p.oscillating]
        v_tab = np.array([p.step.vctrl for p in pl])
        f_tab = np.array([p.f_hz for p in pl])
        try:
            v5 = tuning.interp_v_for_f(v_tab, f_tab, F_LOCK)
            kv = tuning.local_slope(v_tab, f_tab, v5)
        except MeasureError as err:
            raise pll.BenchError(f"code {code5}: no 5.00 GHz lock point ({err})") from err
        near = min((p for p in pl if p.c_vctrl_f is not None), key=lambda p: abs(p.step.vctrl - v5))
        srcl = f"vco_c{code5} staircase ({self.sch})"
        fig("code_5g", code5, srcl + ", code whose 0.85 V point is nearest 5.00 GHz")
        fig("vctrl_5g_v", v5, srcl + ", interpolated on the 50 mV grid")
        fig("kvco_5g_mhz_per_v", kv / 1e6, srcl + ", local slope (R3)")
        fig("c_vctrl_5g_pf", near.c_vctrl_f * 1e12, srcl + f", charge on the step into {near.step.vctrl:.2f} V, "
            "tank oscillating (wells and 150 um of wire)")
        # the staircase's lag, measured on code 8's staircase (a 40 ns hold at its last point)
        a, b, v_end = self.lag_plateaus
        if not (a.oscillating and b.oscillating):
            raise pll.BenchError("vco_c8: no oscillation at its last point")
        fig("staircase_lag_mhz", (a.f_hz - b.f_hz) / 1e6, f"vco_c8: f at {v_end} V after 6 ns of the "
            f"staircase minus after 40 ns ({self.sch})")
        # sensitivities and drift at the lock point
        vlock = round(v5, 4)
        sens = self.sensitivities(code5, vlock)
        for k, (val, s) in sens.items():
            fig(k, val, s)
        other = T_ENDS[1] if self.temp < 0.5 * sum(T_ENDS) else T_ENDS[0]
        f_here = self.f_lead_here
        res = self.lead(code5, vlock, "vco_drift", temp=other)
        f_there = res.plateaus[0].f_hz
        if f_there is None:
            raise pll.BenchError(f"no oscillation at {other} C, code {code5}, {vlock} V")
        fig("drift_mhz_per_k", (f_there - f_here) / (other - self.temp) / 1e6,
            f"code {code5}, {vlock:.4f} V: {f_here / 1e9:.5f} GHz here, {f_there / 1e9:.5f} GHz at {other:g} C "
            f"(vco_drift.sp sets the temperature; {self.sch})")
        # start-up margin on the lowest-frequency code that reaches 4.80 GHz
        c48 = max(c for c in codes_seen if self.top_end(c) is not None and self.top_end(c) >= USE[0])
        ms = []
        for v in (V_LO, V_PRESET, V_HI):
            m = self.sr.startup_margin(c48, v, f"vco_margin_c{c48}_v{v:.2f}")
            self.run.note(f"start-up margin code {c48} {v} V: f0 {m['f0'] / 1e9:.4f} GHz, loss {m['g_loss'] * 1e3:.3f} mS,"
                          f" gm/2 {m['gm_half'] * 1e3:.3f} mS, margin {m['margin']:.3f}")
            ms.append((m["margin"], v, m))
        mw = min(ms)
        fig("startup_margin", mw[0], f"code {c48} (lowest-frequency code reaching 4.80 GHz), least of 0.35/0.85/1.35 V"
            f" at {mw[1]:.2f} V: gm/2 {mw[2]['gm_half'] * 1e3:.2f} mS over the tank's loss {mw[2]['g_loss'] * 1e3:.2f} mS"
            f" at {mw[2]['f0'] / 1e9:.3f} GHz (AC at the operating point, {self.sch})")
        sim_ns = sum(r.plateaus[-1].t_to for r in self.runs) * 1e9
        fig("sim_ns", sim_ns, f"simulated time of the bench's transients ({len(self.runs)} runs)")
        fig("wall_min", (time.time() - self.t0) / 60, "this bench's wall time, this machine")
        for name, value, s in figs:
            print(f"{name} = {value:.6g}")
            print(f"  made by: {s}")
        return 0

    def write_table(self) -> None:
        """Every plateau of the walk, for the tuning plot (benches/tuning.py): vco_table.csv in the
        run folder."""
        with open(self.run.dir / "vco_table.csv", "w") as fh:
            fh.write(f"# vco bench plateaus, {self.sch}\n")
            fh.write("kind,code,vctrl_v,f_ghz,swing_vpk,out_vppd,c_vctrl_ff,count_1to2\n")
            for kind, table in (("staircase", self.bands), ("probe", self.probes)):
                for c in sorted(table):
                    for p in table[c]:
                        f = f"{p.f_hz / 1e9:.6f}" if p.oscillating else "nan"
                        cv = f"{p.c_vctrl_f * 1e15:.2f}" if p.c_vctrl_f is not None else "nan"
                        d = ("nan" if p.div is None else str(int(p.div.locked)))
                        fh.write(f"{kind},{c},{p.step.vctrl:.4f},{f},{p.swing_vpk:.4f},{p.out_vppd:.4f},{cv},{d}\n")

    def top_end(self, c):
        ps = self.bands.get(c) or self.probes.get(c) or []
        f = [p.f_hz for p in ps if p.oscillating]
        return max(f) if f else None

    def sensitivities(self, code: int, v: float) -> dict:
        h, sw = SENS_HOLD_S, SENS_HOLD_S - SENS_WIN_S
        vdd = self.run.vdd
        knobs = [("push_vdda_mhz_per_v", dict(vdda=vdd + D_V), dict(vdda=vdd - D_V), D_V),
                 ("kvvar_mhz_per_v", dict(dvvar=D_V), dict(dvvar=-D_V), D_V)]
        if self.sr.has_va:
            knobs.append(("kva_mhz_per_v", dict(dva=D_V), dict(dva=-D_V), D_V))
        knobs.append(("ktail_mhz_per_ma", dict(di_tail=D_I), dict(di_tail=-D_I), None))
        extra = []
        for _, up, dn, _ in knobs:
            extra += [Step(code, v, h, sw, **up), Step(code, v, h, sw, **dn)]
        res = self.lead(code, v, "vco_sens", extra)
        self.f_lead_here = res.plateaus[0].f_hz
        out = {}
        src = f"vco_sens.sp, code {code}, {v:.4f} V, +-20 mV / +-0.2 mA, 12 ns plateaus ({self.sch})"
        for k, (name, _, _, dv) in enumerate(knobs):
            pu, pd = res.plateaus[1 + 2 * k], res.plateaus[2 + 2 * k]
            if not (pu.oscillating and pd.oscillating):
                raise pll.BenchError(f"vco_sens: no oscillation on the {name} plateaus")
            df = pu.f_hz - pd.f_hz
            if dv is None:
                di = pu.i_ma["stack"] - pd.i_ma["stack"]
                if abs(di) < 0.2:
                    raise pll.BenchError(f"vco_sens: the stack's current moved only {di:.3f} mA")
                out[name] = (df / 1e6 / di, src + f"; stack current {di:+.3f} mA")
            else:
                out[name] = (df / 1e6 / (2 * dv), src)
        if not self.sr.has_va:
            self.run.note("kva_mhz_per_v: the stack has no va port; not measured")
        return out


if __name__ == "__main__":
    try:
        sys.exit(VcoBench().main())
    except (pll.BenchError, MeasureError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
