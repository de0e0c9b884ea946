"""The stack's bench circuit and its transient runner: one ngspice transient a staircase.

The circuit (built here from the cells' own port lists, so that it follows the stack's and the bias
block's ports and sizes): the stack with its coil (design/coil.spice), the real `bias` block (its
en through the logic's kit buffer), and the stack's next stages as design/pll_top.spice has them:
the output buffer into the converter's 200 fF differential input, the hi CML divider on div_i, the
dummy CML divider (no current) on div_q, the band bits from rail-level sources through the logic's
sky130_fd_sc_hd__buf_1 and their wire loads, and the inter-block wire loads (cw_*). The bias
outputs whose blocks are not here (i_div_lo, i_c2c, i_cp) go into NMOS diodes that stand in for their
receivers. vctrl is held by the bench's source Vctl (the pump and filter's place), on the stack's
wells and the 150 um wire to them. Each block's supply current is read by its own 0 V ammeter.

One transient runs a list of steps (plateaus): at each step's start the code, vctrl, vdda and the
perturbations below change with 100 ps edges (the bits through their kit buffers); the tank keeps
oscillating from one plateau to the next. Each fresh process has one operating point and one
transient (a second operating point in one session lands elsewhere: docs/notes/loop-tune-fresh-op.md).
The tank and the ring start from kicks in the first 10 ns (200 fC into the tank, so that it reaches
its swing within a few ns even at slow, where a 1 fC kick took ~50 ns:
docs/notes/loop-tune-slow-start.md; 2 fC into the ring at 0.2, 4.2 and 8.2 ns, which a noiseless
symmetric ring needs: docs/notes/stack-noiseless-start.md); the first step is the lead-in.

API (used by the vco, ilfd and startup benches, and by the model and loop benches):

    from stackrun import StackRun, Step, StackRunError
    sr = StackRun(run)                          # run: benches/pll.py's Run (the sign-off environment)
    res = sr.run(steps, "name", temp=None, r15=False)
    res = sr.staircase(code, vctrls, "name", hold_s=..., settle_s=..., lead_s=...)   # vctrl stepped
    res = sr.code_steps(codes, vctrl, "name", ...)                                   # code stepped
    for p in res.plateaus: p.f_hz, p.swing_vpk, p.div, p.out_vppd, p.c_vctrl_f, p.i_ma, ...

Step(code, vctrl, hold_s, settle_s, vdda=None, dvvar=0, dva=0, di_vco=0, di_tail=0): a plateau of
hold_s seconds, measured over its last hold_s - settle_s. dvvar / dva (V) are offsets in series with
the bias block's vvar / va outputs, di_vco (A) an extra current sunk from the stack's i_vco diode
(the tail mirrors it x160, behind the tail gate's filter), di_tail (A) a current added into the
pair's common source beside the tail (the node is found by the pair's connection, not by name):
small steps for the tuning sensitivities. A deck that uses none of them has
no such source in it. temp (deg C), when given, overrides the corner's temperature: the deck sets it
after the corner's header and prints it (deck_temp), and the run checks what ngspice used.

Each plateau (Plateau) gives, over its measuring window: the tank's frequency (rising zero crossings
of tank_p - tank_n), the least single-ended peak swing of tank_p and tank_n ((max - min) / 2 each),
the division check (measure.divide: R15's when r15 is asked and the window is >= 100 ns, otherwise
the plain 1:2 count, flagged r15 = False), the buffer's differential peak-to-peak into 200 fF, the
capacitance on vctrl from the charge the vctrl source delivers on the step into the plateau (None
when vctrl did not step into it), each supply's mean current, and the frequency's and swing's drift
between the window's halves (the settling check). A plateau where the tank does not oscillate (less
than 20 mV of differential peak swing, or fewer than 3 rising edges in the window) has
oscillating = False and no frequency. The drifts between the window's halves are taken on windows
of 4 ns or more (None on shorter ones).

Anything that does not run, a missing vector, a garbled file, an ngspice error line, raises
StackRunError (a BenchError) or MeasureError.
"""

from __future__ import annotations

import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402  (Run: the sign-off environment and the ngspice runner)
from measure import MeasureError, clock, read_wrdata, waveform  # noqa: E402
from measure import divide  # noqa: E402

T_STEP = 4e-12              # max time step: 50 steps a cycle at 5 GHz (trap)
EDGE = 100e-12              # rise / fall of every stepped source
KICK_TANK_A, KICK_W = 10e-3, 20e-12   # 200 fC into the tank at 0.2 ns
KICK_RING_A = 0.1e-3                  # 2 fC into the ring at 0.2, 4.2, 8.2 ns
MIN_OSC_VPK = 0.02          # below this differential peak swing the tank is not oscillating
N_DIV_VCO = 160             # tail : diode of the stack's mirror (design/stack.spice)

STACK_NETS = {"vdda": "vdda_stack", "vss": "0", "i_vco": "i_vco", "vctrl": "vctrl", "vvar": "vvar_s",
              "va": "va_s", "stup": "stup", "b3": "b3_b", "b2": "b2_b", "b1": "b1_b", "b0": "b0_b",
              "tank_p": "tank_p", "tank_n": "tank_n", "ctap": "ctap", "div_ip": "div_ip",
              "div_in": "div_in", "div_qp": "div_qp", "div_qn": "div_qn"}
BIAS_NETS = {"vdda": "vdda_bias", "vss": "0", "en": "en_b", "i_vco": "i_vco", "i_div_hi": "i_div_hi",
             "i_div_lo": "i_div_lo", "i_c2c": "i_c2c", "i_buf": "i_buf", "i_cp": "i_cp",
             "vpreset": "vpreset", "vvar": "vvar", "va": "va", "stup": "stup"}
SUPPLIES = {"stack": "vm_stack", "bias": "vm_bias", "outbuf": "vm_obuf", "div_hi": "vm_divhi",
            "logic": "vm_logic"}
TRAN_VECTORS = ["v(tank_p)", "v(tank_n)", "v(div_ip)", "v(div_in)", "v(clk_out_p)", "v(clk_out_n)",
                "v(vctrl)", "v(vdda)", "i(vctl)", "v(tmon)"] + [f"i({a})" for a in SUPPLIES.values()]


class StackRunError(pll.BenchError):
    """A stack transient that did not run, or whose output is missing or garbled."""


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The port names of `.subckt cell ...` in a netlist (continuation lines joined)."""
    text = netlist.read_text()
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    found = [ln.split()[2:] for ln in lines if re.match(rf"\.subckt\s+{re.escape(cell)}\s", ln, re.I)]
    if len(found) != 1:
        raise StackRunError(f"{netlist}: {len(found)} definitions of subcircuit {cell}")
    return [p for p in found[0] if "=" not in p]


def pair_source(netlist: Path) -> str:
    """The common source node of the stack's cross-coupled pair, found by its connection (drain on
    one tank node, gate on the other), not by a device name: the tail current flows into it."""
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+stack\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise StackRunError("no stack subcircuit")
    srcs = set()
    for ln in m.group(0).splitlines():
        f = ln.split()
        if len(f) > 5 and f[0][0] in "Xx" and "fet" in f[5].lower() and {f[1], f[2]} == {"tank_p", "tank_n"}:
            srcs.add(f[3])
    if len(srcs) != 1:
        raise StackRunError(f"the stack's cross-coupled pair's source: found {sorted(srcs)}")
    return srcs.pop()


def instance(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    missing = [p for p in ports if p.lower() not in nets]
    if missing:
        raise StackRunError(f"{cell} has ports the bench does not know: {missing}")
    return f"{name} " + " ".join(nets[p.lower()] for p in ports) + f" {cell}"


@dataclass
class Step:
    """One plateau: code and control voltage (and optional supply and bias perturbations)."""
    code: int
    vctrl: float
    hold_s: float
    settle_s: float
    vdda: float | None = None       # None: the corner's vdd
    dvvar: float = 0.0              # V in series with the bias block's vvar output
    dva: float = 0.0                # V in series with the bias block's va output
    di_vco: float = 0.0             # A sunk from i_vco besides the bias block's current
    di_tail: float = 0.0            # A added into the pair's common source (the tail's output)

    def __post_init__(self):
        if not 0 <= int(self.code) <= 15 or int(self.code) != self.code:
            raise StackRunError(f"code {self.code} is not 0..15")
        if not (0 < self.settle_s < self.hold_s):
            raise StackRunError(f"plateau of {self.hold_s} s with settling {self.settle_s} s")
        if not (0.0 <= self.vctrl <= 1.9):
            raise StackRunError(f"vctrl {self.vctrl} V out of any sense")


@dataclass
class Plateau:
    step: Step
    index: int
    t_start: float
    t_from: float
    t_to: float
    oscillating: bool
    f_hz: float | None
    swing_vpk: float                 # least single-ended peak swing of tank_p and tank_n
    swing_p_vpk: float
    swing_n_vpk: float
    swing_diff_vpk: float
    div: divide.DivideCheck | None   # None when the tank does not oscillate
    out_vppd: float
    c_vctrl_f: float | None          # None: vctrl did not step into this plateau
    i_ma: dict = field(default_factory=dict)   # mean supply current of each block (mA)
    df_halves_hz: float | None = None          # f(second half) - f(first half) of the window
    dswing_rel: float | None = None            # differential swing, last quarter / first quarter - 1
    vdda_v: float | None = None                # mean vdda over the window
    vctrl_v: float | None = None               # mean vctrl over the window

    @property
    def divides(self) -> bool:
        return self.div is not None and self.div.locked

    def describe(self) -> str:
        s = self.step
        f = f"{self.f_hz / 1e9:.5f} GHz" if self.f_hz else "no oscillation"
        d = ("-" if self.div is None else
             f"{'R15' if self.div.r15 else 'count'} {'divides' if self.div.locked else 'NOT: ' + self.div.reason}")
        c = f", C(vctrl) {self.c_vctrl_f * 1e15:.1f} fF" if self.c_vctrl_f is not None else ""
        return (f"code {s.code} vctrl {s.vctrl:.3f} V [{self.t_from * 1e9:.1f}, {self.t_to * 1e9:.1f}] ns: "
                f"{f}, swing {self.swing_vpk:.3f} V pk (p {self.swing_p_vpk:.3f}, n {self.swing_n_vpk:.3f}),"
                f" out {self.out_vppd:.3f} Vppd, {d}{c}, stack {self.i_ma.get('stack', float('nan')):.3f} mA"
                + (f", drift {self.df_halves_hz / 1e6:+.3f} MHz" if self.df_halves_hz is not None else ""))


@dataclass
class Result:
    name: str
    deck: Path
    temp_c: float
    plateaus: list[Plateau]
    wall_s: float
    steps: int
    wave: dict | None = None


class StackRun:
    """The stack's bench circuit in one corner's run (a pll.Run)."""

    def __init__(self, run: pll.Run) -> None:
        self.run = run
        self.stack_ports = subckt_ports(run.netlist, "stack")
        self.bias_ports = subckt_ports(run.netlist, "bias")
        for cell in ("outbuf", "cml_div2", "sky130_fd_sc_hd__buf_1"):
            subckt_ports(run.netlist, cell)            # present once, or StackRunError
        sp, bp = {p.lower() for p in self.stack_ports}, {p.lower() for p in self.bias_ports}
        for port in ("va", "stup"):
            if (port in sp) != (port in bp):
                raise StackRunError(f"port {port} is on {'stack' if port in sp else 'bias'} only")
        self.has_va = "va" in sp
        self.has_stup = "stup" in sp

    # ------------------------------------------------------------------ the deck

    def _pwl(self, times: list[float], values: list[float]) -> str:
        pts = [f"0 {values[0]:.6g}"]
        for t, v0, v1 in zip(times[1:], values[:-1], values[1:]):
            if v1 != v0:
                pts.append(f"{t:.6e} {v0:.6g} {t + EDGE:.6e} {v1:.6g}")
        return "pwl(" + " ".join(pts) + ")"

    def deck(self, steps: list[Step], name: str, temp: float | None, control: list[str] | None = None,
             extra: list[str] | None = None, stack_cell: str = "stack", ramp_s: float | None = None,
             kicks: bool = True) -> tuple[Path, list[float], float]:
        """Write the deck: the bench circuit with the steps' sources, and a transient (or, with
        control, the given .control lines; extra lines go before the circuit). ramp_s: vdda, vddd
        and en rise together from 0 over ramp_s (the start-up bench; steps then set code and vctrl
        only). kicks=False leaves out the tank's and the ring's kicks."""
        run = self.run
        vdd = run.vdd
        starts = [0.0]
        for s in steps[:-1]:
            starts.append(starts[-1] + s.hold_s)
        tstop = starts[-1] + steps[-1].hold_s
        vdda = [s.vdda if s.vdda is not None else vdd for s in steps]
        pert_vvar = any(s.dvvar for s in steps)
        pert_va = any(s.dva for s in steps)
        pert_i = any(s.di_vco for s in steps)
        pert_t = any(s.di_tail for s in steps)
        if pert_va and not self.has_va:
            raise StackRunError("a va perturbation asked of a stack without a va port")
        L = [f"* stackrun deck {name}: the stack's bench circuit (benches/stackrun.py), "
             + ("one transient" if control is None else "small signal"),
             f"* {len(steps)} plateaus, {tstop * 1e9:.1f} ns; corner {run.corner}, schematic",
             f".include {run.header}", f".include {run.netlist}", ".include design/coil.spice"]
        L += extra or []
        if temp is not None:
            L += [f"* temperature set by this deck, not the corner's: {temp:g} C", f".temp {temp:g}"]
        L += ["* the temperature ngspice uses, read back by the script",
              "Btmon tmon 0 V=temper", "Rtmon tmon 0 1meg",
              "* supplies: vdda (stepped when a plateau asks), vddd; one 0 V ammeter a block",
              (f"Vdda vdda 0 {self._pwl(starts, vdda)}" if ramp_s is None else
               f"Vdda vdda 0 pwl(0 0 {ramp_s:.6e} {vdd:.6g})"),
              (f"Vddd vddd 0 {vdd:.6g}" if ramp_s is None else f"Vddd vddd 0 pwl(0 0 {ramp_s:.6e} {vdd:.6g})"),
              "Vm_stack vdda vdda_stack 0", "Vm_bias vdda vdda_bias 0", "Vm_obuf vdda vdda_obuf 0",
              "Vm_divhi vddd vddd_divhi 0", "Vm_logic vddd vddd_logic 0",
              ("* en high from the start, through the logic's kit buffer" if ramp_s is None else
               "* en rises with the supplies, through the logic's kit buffer"),
              (f"Ven en 0 {vdd:.6g}" if ramp_s is None else f"Ven en 0 pwl(0 0 {ramp_s:.6e} {vdd:.6g})"),
              "Xben en 0 0 vddd_logic vddd_logic en_b sky130_fd_sc_hd__buf_1",
              instance("Xbias", "bias", self.bias_ports, BIAS_NETS),
              "* bias outputs whose blocks are not here: NMOS diodes standing in for their receivers",
              "Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "* bias row to the stack ~300 um (pll_top)",
              "cw_i_vco i_vco 0 45f", "cw_vvar vvar 0 45f"]
        if self.has_va:
            L += ["cw_va va 0 45f", "cw_stup stup 0 45f"]
        # vvar, va: straight from the bias block, or through a perturbation source in series
        snets = dict(STACK_NETS)
        if pert_vvar:
            L.append(f"Vp_vvar vvar_s vvar {self._pwl(starts, [s.dvvar for s in steps])}")
        else:
            snets["vvar"] = "vvar"
        if pert_va:
            L.append(f"Vp_va va_s va {self._pwl(starts, [s.dva for s in steps])}")
        else:
            snets["va"] = "va"
        if pert_i:
            L.append(f"Ip_vco i_vco 0 {self._pwl(starts, [s.di_vco for s in steps])}")
        if pert_t:
            node = pair_source(run.netlist)
            L += ["* a current step into the pair's common source beside the tail (read by Vm_stack)",
                  f"Ip_tail vdda_stack xstack.{node} {self._pwl(starts, [s.di_tail for s in steps])}"]
        L.append("* band code from rail-level sources through the logic's kit buffers, ~450 um of wire")
        for b in range(3, -1, -1):
            lv = [((s.code >> b) & 1) * vdd for s in steps]
            L += [f"Vb{b} b{b} 0 {self._pwl(starts, lv)}",
                  f"Xbb{b} b{b} 0 0 vddd_logic vddd_logic b{b}_b sky130_fd_sc_hd__buf_1",
                  f"cw_b{b} b{b}_b 0 68f"]
        L += ["* control voltage held by the bench (the pump and filter's place), ~150 um of wire",
              f"Vctl vctrl 0 {self._pwl(starts, [s.vctrl for s in steps])}",
              "cw_vctrl vctrl 0 22.5f",
              instance("Xstack", stack_cell, self.stack_ports, snets),
              "Xcoil tank_p tank_n ctap coil",
              "* tank to the coil and the buffer, ~90 um",
              "cw_tank_p tank_p 0 13.5f", "cw_tank_n tank_n 0 13.5f",
              "Xobuf vdda_obuf 0 i_buf tank_p tank_n clk_out_p clk_out_n outbuf",
              "* the converter's differential clock input",
              "c_conv_in clk_out_p clk_out_n 200f",
              "Xdivhi vddd_divhi 0 i_div_hi div_ip div_in hq_p hq_n hqb_p hqb_n cml_div2",
              "Xdivq vddd 0 0 div_qp div_qn dq_p dq_n dqb_p dqb_n cml_div2",
              "* stack to the CML dividers <= 80 um",
              "cw_div_ip div_ip 0 12f", "cw_div_in div_in 0 12f", "cw_div_qp div_qp 0 12f",
              "cw_div_qn div_qn 0 12f", "cw_hq_p hq_p 0 3f", "cw_hq_n hq_n 0 3f",
              ".options method=trap"]
        if kicks:
            L += ["* kicks: 200 fC into the tank at 0.2 ns, 2 fC into the ring at 0.2, 4.2 and 8.2 ns",
                  f"Ikick tank_n tank_p pulse(0 {KICK_TANK_A:g} 0.2n 5p 5p {KICK_W:g} 1)",
                  f"Ikickr div_in div_ip pulse(0 {KICK_RING_A:g} 0.2n 5p 5p {KICK_W:g} 4n 3)"]
        if control is None:
            vecs = TRAN_VECTORS
            L.append(".save " + " ".join(vecs))
            L += [".control", "set wr_vecnames", "set wr_singlescale",
                  f"tran {T_STEP:g} {tstop:.6e} 0 {T_STEP:g}", "rusage all",
                  f"wrdata {name}.txt " + " ".join(vecs),
                  f'echo "deck_temp = {temp if temp is not None else float("nan")}"',
                  ".endc", ".end"]
        else:
            L += control + [".end"]
        path = run.dir / f"{name}.sp"
        path.write_text("\n".join(x for x in L if x) + "\n")
        return path, starts, tstop

    # ------------------------------------------------------------------ running and measuring

    def run_steps(self, steps: list[Step], name: str, temp: float | None = None, r15: bool = False,
                  keep_wave: bool = False, minutes: float = 60) -> Result:
        if not steps:
            raise StackRunError("no steps")
        deck, starts, tstop = self.deck(steps, name, temp)
        t0 = time.time()
        out = self.run.ngspice(deck, minutes=minutes)
        wall = time.time() - t0
        m = re.search(r"Accepted timepoints\s*=\s*(\d+)", out)
        nsteps = int(m.group(1)) if m else -1
        w = read_wrdata(self.run.dir / f"{name}.txt", TRAN_VECTORS)
        t = w["time"]
        if t[-1] < tstop * (1 - 1e-6):
            raise StackRunError(f"{name}: the transient ended at {t[-1]} s, not {tstop} s")
        temp_used = float(np.median(w["v(tmon)"]))
        want = temp if temp is not None else float(self.run_temp())
        if abs(temp_used - want) > 0.01:
            raise StackRunError(f"{name}: ngspice ran at {temp_used} C, not {want} C")
        plats = [self._plateau(w, steps, starts, k, r15) for k in range(len(steps))]
        self.run.note(f"{name}: {wall:.1f} s wall, {nsteps} steps, {tstop * 1e9:.1f} ns at {temp_used:g} C")
        for p in plats:
            self.run.note(f"  {name} #{p.index}: {p.describe()}")
        return Result(name, deck, temp_used, plats, wall, nsteps, w if keep_wave else None)

    def run_temp(self) -> float:
        import os
        v = os.environ.get("SIGNOFF_TEMP")
        if v is None:
            m = re.search(r"^\.temp\s+(\S+)", self.run.header.read_text(), re.M)
            if not m:
                raise StackRunError("no temperature in the environment or the header")
            v = m.group(1)
        return float(v)

    def _plateau(self, w: dict, steps: list[Step], starts: list[float], k: int, r15: bool) -> Plateau:
        s = steps[k]
        t = w["time"]
        t_start = starts[k]
        a, b = t_start + s.settle_s, t_start + s.hold_s
        b = min(b, t[-1])
        vp, vn = w["v(tank_p)"], w["v(tank_n)"]
        vd = vp - vn
        sel = (t >= a) & (t <= b)
        if sel.sum() < 10:
            raise StackRunError(f"plateau {k}: {sel.sum()} samples in its window")
        sw_p = float(np.ptp(vp[sel]) / 2)
        sw_n = float(np.ptp(vn[sel]) / 2)
        sw_d = float(np.ptp(vd[sel]) / 2)
        out = waveform.peak_to_peak(t, w["v(clk_out_p)"] - w["v(clk_out_n)"], a, b)
        i_ma = {blk: 1e3 * waveform.time_average(t, w[f"i({am})"], a, b) for blk, am in SUPPLIES.items()}
        tank_e = clock.crossings(t, vd, 0.0, "rise")
        in_win = tank_e[(tank_e >= a) & (tank_e <= b)]
        osc = sw_d >= MIN_OSC_VPK and in_win.size >= 3
        f = df = dsw = None
        div = None
        c_v = None
        if osc:
            f = clock.frequency(t, vd, 0.0, a, b)
            if b - a >= 4e-9:          # halves of 2 ns or more: at least 3 edges each
                mid = 0.5 * (a + b)
                df = clock.frequency(t, vd, 0.0, mid, b) - clock.frequency(t, vd, 0.0, a, mid)
                q = (b - a) / 4
                s1 = (t >= a) & (t <= a + q)
                s4 = (t >= b - q) & (t <= b)
                dsw = float(np.ptp(vd[s4]) / np.ptp(vd[s1]) - 1)
            div_e = clock.crossings(t, w["v(div_ip)"] - w["v(div_in)"], 0.0, "rise")
            # the tank's edges must bracket the window for the division check
            a_d = max(a, float(tank_e[0]) + 1e-12)
            b_d = min(b, float(tank_e[-1]) - 1e-12)
            if r15 and (b_d - a_d) >= divide.MIN_WINDOW_S:
                div = divide.check_divide(tank_e, div_e, a_d, b_d)
            else:
                div = divide.count_ratio(tank_e, div_e, a_d, b_d)
            dv = s.vctrl - steps[k - 1].vctrl if k > 0 else 0.0
            if abs(dv) > 1e-3:
                c_v = self._c_vctrl(t, w, tank_e, t_start, b, dv)
        return Plateau(s, k, t_start, a, b, osc, f, min(sw_p, sw_n), sw_p, sw_n, sw_d, div, out, c_v,
                       i_ma, df, dsw, waveform.time_average(t, w["v(vdda)"], a, b),
                       waveform.time_average(t, w["v(vctrl)"], a, b))

    @staticmethod
    def _c_vctrl(t, w, tank_e, t_step, t_end, dv) -> float:
        """Capacitance on vctrl (F) from the charge the vctrl source delivers on a step of dv:
        the integral of its current from a tank edge 0.5 ns before the step to the last tank edge
        of the plateau, over an even count of tank periods, so that the tank's ripple on the wells
        (at the tank's and the divider's frequencies) integrates to zero. ngspice's i(vctl) flows
        into the source's + node, so the charge delivered to vctrl is its negative."""
        before = tank_e[tank_e <= t_step - 0.5e-9]
        after = tank_e[tank_e <= t_end]
        if before.size == 0 or after.size == 0:
            raise StackRunError("no tank edge to bound the vctrl charge's window")
        i0 = int(np.flatnonzero(tank_e == before[-1])[0])
        i1 = int(np.flatnonzero(tank_e == after[-1])[0])
        if (i1 - i0) % 2:
            i1 -= 1
        if i1 - i0 < 20:
            raise StackRunError("too short a window for the vctrl charge")
        q = -waveform.integral(t, w["i(vctl)"], tank_e[i0], tank_e[i1])
        return float(q / dv)

    # ------------------------------------------------------------------ start-up margin (small signal)

    def startup_margin(self, code: int, vctrl: float, name: str, temp: float | None = None,
                       f_lo: float = 3e9, f_hi: float = 7e9, points: int = 801) -> dict:
        """-gm/2 of the pair over the tank's loss at the operating point (the oscillator at rest,
        where it must start), from two AC runs of the differential admittance between tank_p and
        tank_n (a 1 A AC current source across them): with the pair, Y_with; with the pair's gates
        held at their operating-point voltages by DC sources (its gm cut, its output conductance
        and capacitances kept), Y_cut. At f0, where Im(Y_with) crosses zero (the small-signal
        oscillation frequency), G_loss = Re(Y_cut) and gm/2 = Re(Y_cut) - Re(Y_with); the margin is
        their ratio (above 1 the oscillator starts). The pair is found by its connection (drains
        and gates crossed on tank_p / tank_n), the copy of the stack named stack_cut. The two
        operating points must agree (tail and centre-tap voltages within 1 mV), or StackRunError."""
        step = [Step(code, vctrl, 1e-9, 0.5e-9)]
        ac = f"ac lin {points} {f_lo:g} {f_hi:g}"
        probe = ["Iac tank_p tank_n dc 0 ac 1"]
        node = pair_source(self.run.netlist)

        def control(tag, f0=None):
            c = [".control", "op",
                 f'echo "{tag}_tank_p = $&v(tank_p)"', f'echo "{tag}_tank_n = $&v(tank_n)"',
                 f'echo "{tag}_vt = $&v(xstack.{node})"', f'echo "{tag}_ctap = $&v(ctap)"',
                 ac, "let y = 1/(v(tank_n)-v(tank_p))", "let yr = real(y)", "let yi = imag(y)"]
            if f0 is None:
                c += ["meas ac f0 when yi=0 cross=1", "meas ac gr find yr at=f0",
                      f'echo "{tag}_f0 = $&f0"', f'echo "{tag}_g = $&gr"']
            else:
                c += [f"meas ac gr find yr at={f0:.6e}", f'echo "{tag}_g = $&gr"']
            return c + [".endc"]

        out1 = self.run.ngspice(self.deck(step, name + "_with", temp, control("with"), probe)[0], minutes=5)
        e = lambda out, k: pll.echoed(out, k)  # noqa: E731
        f0, g_with = e(out1, "with_f0"), e(out1, "with_g")
        vp, vn = e(out1, "with_tank_p"), e(out1, "with_tank_n")
        cut = [".subckt stack_cut " + " ".join(self.stack_ports)]
        text = self.run.netlist.read_text().replace("\n+", " ")
        body = re.search(r"^\.subckt\s+stack\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
        n_cut = 0
        for ln in body.splitlines():
            f = ln.split()
            if len(f) > 5 and f[0][0] in "Xx" and "fet" in f[5].lower() and {f[1], f[2]} == {"tank_p", "tank_n"}:
                f[2] = "gcut_p" if f[2] == "tank_p" else "gcut_n"
                ln = " ".join(f)
                n_cut += 1
            cut.append(ln)
        if n_cut != 2:
            raise StackRunError(f"{n_cut} pair devices found in the stack, not 2")
        cut += [f"* the pair's gates held at the operating point's tank voltages: gm cut at AC",
                f"Vcut_p gcut_p 0 {vp:.9g}", f"Vcut_n gcut_n 0 {vn:.9g}", ".ends stack_cut"]
        out2 = self.run.ngspice(self.deck(step, name + "_cut", temp, control("cut", f0), probe + cut,
                                          stack_cell="stack_cut")[0], minutes=5)
        for k in ("vt", "ctap", "tank_p"):
            a, b = e(out1, f"with_{k}"), e(out2, f"cut_{k}")
            if abs(a - b) > 1e-3:
                raise StackRunError(f"{name}: the cut pair's operating point moved: {k} {a:.4f} -> {b:.4f} V")
        g_cut = e(out2, "cut_g")
        if not g_cut > 0:
            raise StackRunError(f"{name}: the tank's loss without the pair reads {g_cut} S")
        gm2 = g_cut - g_with
        return dict(f0=f0, g_loss=g_cut, gm_half=gm2, margin=gm2 / g_cut, g_with=g_with)

    # ------------------------------------------------------------------ the common shapes

    def staircase(self, code: int, vctrls: list[float], name: str, hold_s: float, settle_s: float,
                  lead_s: float, lead_settle_s: float | None = None, temp: float | None = None,
                  r15: bool = False, **kw) -> Result:
        """One code, vctrl stepped through vctrls; the first plateau (lead_s long) also holds the
        tank's start."""
        steps = [Step(code, vctrls[0], lead_s, lead_settle_s or (lead_s - (hold_s - settle_s)))]
        steps += [Step(code, v, hold_s, settle_s) for v in vctrls[1:]]
        return self.run_steps(steps, name, temp=temp, r15=r15, **kw)

    def code_steps(self, codes: list[int], vctrl: float, name: str, hold_s: float, settle_s: float,
                   lead_s: float, temp: float | None = None, r15: bool = False, **kw) -> Result:
        """vctrl fixed, the code stepped through codes (the search's table). A step that closes a
        bank switch settles slowly (its drains discharge through the 28.8 kOhm drain bias): bit 3
        was still 224 MHz off 15 ns after closing at tt (docs/notes/vco-code-steps.md); size
        hold_s from that (40 ns or more after bit 2 or 3 closes)."""
        steps = [Step(codes[0], vctrl, lead_s, lead_s - (hold_s - settle_s))]
        steps += [Step(c, vctrl, hold_s, settle_s) for c in codes[1:]]
        return self.run_steps(steps, name, temp=temp, r15=r15, **kw)
