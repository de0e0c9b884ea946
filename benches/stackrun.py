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
symmetric ring needs: docs/notes/stack-noiseless-start.md); the first step is the run-in.

API (used by the vco, ilfd and startup benches, and by the model and loop benches):

    from stackrun import StackRun, Step, StackRunError
    sr = StackRun(run)                          # run: benches/pll.py's Run (the sign-off environment)
    res = sr.run(steps, "name", temp=None, r15=False)
    res = sr.staircase(code, vctrls, "name", hold_s=..., settle_s=..., lead_s=...)   # vctrl stepped
    res = sr.code_steps(codes, vctrl, "name", ...)                                   # code stepped
    for p in res.plateaus: p.f_hz, p.swing_vpk, p.div, p.out_vppd, p.c_vctrl_f, p.i_ma, ...
    steps = group_steps([(vctrl, codes), ...], lead_s, win_s, {(bit, "open"|"close"): s}, vstep_s)
                                                # one transient through a group's codes (b3 b2 fixed)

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


def trap_frequency(f_num: float, h) -> float:
    """The continuous-time frequency (Hz) of an oscillation that the trapezoidal rule, with the
    time steps h (s) of a window, shows at f_num (Hz; from its zero crossings on the steps' time
    axis). Each step of an undamped oscillation at angular frequency w advances the integrator's
    phase by 2 atan(w h / 2), not w h (the bilinear map), so the record runs slow by about
    (w h)^2 / 12: 0.13 % at 4 ps and 5 GHz, 0.53 % at 8 ps. w solves
    sum_k 2 atan(w h_k / 2) = 2 pi f_num sum_k h_k; for equal steps f = tan(pi f_num h) / (pi h).
    Measured on the bench circuit (tt, 27 C, code 8, 0.85 V, schematic, 2026-12-21): the raw
    frequency read 4.89599, 4.89133, 4.87308 and 4.85963 GHz at 2, 4, 8 and 10 ps; corrected
    4.89753, 4.89750, 4.89760 and 4.89775 GHz (docs/notes/vco-trap-step.md). Raises MeasureError
    on a step of a quarter period or more, or a garbled input."""
    hh = np.asarray(h, dtype=float).ravel()
    if hh.size < 2 or not np.all(np.isfinite(hh)) or np.any(hh <= 0):
        raise MeasureError("the window's time steps are missing or not positive")
    f = float(f_num)
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"frequency {f_num!r} is not a positive number")
    if f * hh.max() >= 0.25:
        raise MeasureError(f"a step of {hh.max():.3g} s is a quarter period or more at {f:.4g} Hz")
    target = 2 * math.pi * f * hh.sum()
    lo, hi = 2 * math.pi * f, math.pi / hh.max() * 0.999
    g = lambda w: float(np.sum(2 * np.arctan(w * hh / 2))) - target  # noqa: E731
    if g(hi) < 0:
        raise MeasureError(f"no continuous-time frequency gives {f:.4g} Hz on these steps")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if g(mid) > 0:
            hi = mid
        else:
            lo = mid
        if hi - lo < 1e-12 * hi:
            break
    return 0.5 * (lo + hi) / (2 * math.pi)


def peak_values(t, v, a: float, b: float) -> tuple[float, float]:
    """(max, min) of a sampled waveform over [a, b], each refined by the parabola through the
    extreme sample and its two neighbours (the samples of a 5 GHz wave 8 ps apart miss its peak by
    up to 0.8 %); an extreme at the window's edge, or a parabola that does not bend the right way,
    keeps the sample. MeasureError with fewer than 3 samples in the window."""
    idx = np.flatnonzero((t >= a) & (t <= b))
    if idx.size < 3:
        raise MeasureError(f"window [{a}, {b}] holds {idx.size} samples")
    out = []
    for sign in (1.0, -1.0):
        k = int(idx[np.argmax(sign * v[idx])])
        val = float(v[k])
        if idx[0] < k < idx[-1]:
            x = t[k - 1:k + 2] - t[k]
            y = sign * v[k - 1:k + 2]
            c2, c1, c0 = np.polyfit(x / (x[2] - x[0]), y, 2)
            if c2 < 0:
                top = c0 - c1 * c1 / (4 * c2)
                if top >= sign * val:
                    val = sign * top
        out.append(val)
    return out[0], out[1]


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


METERED = ("i_vco", "i_buf", "i_div_hi")     # the bias block's current outputs into blocks of the bench


def _devices(netlist: Path, cell: str) -> list[tuple[str, str, list[str], str]]:
    """(name, kind, nodes, line) of each element of a subcircuit: kind 'r' (a resistor: the kit's res_*
    with its two ends, or an R element), 'c' (the kit's cap_mim or a C element), 'm' (anything
    else: transistors, bipolars, sources)."""
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise StackRunError(f"no subcircuit {cell}")
    out = []
    for ln in m.group(0).splitlines()[1:-1]:
        f = ln.split()
        if not f or f[0][0] in "*.":
            continue
        head = f[0][0].lower()
        if head == "x":
            nodes = [x for x in f[1:] if "=" not in x]
            model = nodes.pop().lower()
            if "__res_" in model:
                out.append((f[0], "r", nodes[:2], ln))
            elif "__cap_mim" in model:
                out.append((f[0], "c", nodes[:2], ln))
            else:
                out.append((f[0], "m", nodes, ln))
        elif head in "rc":
            out.append((f[0], head, f[1:3], ln))
        else:
            out.append((f[0], "m", [x for x in f[1:] if "=" not in x][:4], ln))
    return out


def output_network(netlist: Path, cell: str, port: str) -> tuple[str, list[str], list[str]]:
    """The passive network behind one output port of a cell: the chain of resistors from the port
    inward, through nodes that carry only that chain (and capacitors), to the first node that a
    transistor drives or where the chain branches (the source node), and the capacitors on the
    port and on the chain. Returns (source node, the resistors' and capacitors' device names in
    chain order, the chain's inner nodes). An output with no resistor on it has an empty chain
    and is its own source node."""
    devs = _devices(netlist, cell)
    by_node: dict[str, list] = {}
    for d in devs:
        for n in set(d[2]):
            by_node.setdefault(n.lower(), []).append(d)
    cur, used, chain, inner = port.lower(), set(), [], []
    if cur not in by_node:
        raise StackRunError(f"{cell} has no node {port}")
    while True:
        res = [d for d in by_node[cur] if d[1] == "r" and d[0] not in used]
        if cur != port.lower():
            if any(d[1] == "m" for d in by_node[cur]) or len(res) != 1:
                break
            inner.append(cur)
        elif len(res) > 1:
            raise StackRunError(f"{cell}.{port}: {len(res)} resistors on the port")
        if not res:
            break
        d = res[0]
        used.add(d[0])
        chain.append(d[3])
        cur = [n for n in d[2] if n.lower() != cur][0].lower()
    nodes = {port.lower(), *inner}
    caps = [d[3] for d in devs if d[1] == "c" and {n.lower() for n in d[2]} & nodes]
    return cur, chain + caps, inner


@dataclass
class BiasOp:
    """The real bias block's outputs at an operating point of the whole bench circuit (the stack,
    its next stages, the bias block), for the bias stand-in: a deck with these DC values in
    place of the block (StackRun.deck's bias=)."""
    temp_c: float
    deck: str                        # the operating point's deck in the run folder
    i_vco: float                     # A sunk from the stack's diode
    i_buf: float                     # A sourced into the output buffer's diode
    i_div_hi: float                  # A sourced into the hi CML divider's diode
    v_src: dict                      # port -> V at the source node of its filter (vvar, va)
    v_port: dict                     # port -> V on the port itself (vvar, va, stup)
    sources: dict                    # port -> the bias block's source node of that port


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
    f_raw_hz: float | None = None              # the record's frequency, before trap_correct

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


# ---------------------------------------------------------------------- groups of codes
# One transient visits several codes that share b3 b2 (a group), so that no step moves bit 2 or 3,
# whose banks settle over 30-40 ns (docs/notes/vco-code-steps.md): from the operating point with
# b1 b0 closed (code 4g + 3), open b0, open b1, close b0 again (4g + 2, 4g, 4g + 1). The vco and
# ilfd benches build their transients from these.

GROUP_ORDER = (3, 2, 0, 1)      # b1 b0 of the codes of a group, in the order a transient visits them


def group_of(code: int) -> int:
    """The group (b3 b2) of a band code."""
    if not 0 <= int(code) <= 15 or int(code) != code:
        raise StackRunError(f"code {code} is not 0..15")
    return int(code) >> 2


def group_order(codes, reverse: bool = False) -> list[int]:
    """Codes of one group in the order a transient visits them (GROUP_ORDER; reversed on request).
    StackRunError when the codes are empty, repeated or span more than one group."""
    cs = [int(c) for c in codes]
    if not cs or len(set(cs)) != len(cs):
        raise StackRunError(f"codes {codes}: empty or repeated")
    if len({group_of(c) for c in cs}) != 1:
        raise StackRunError(f"codes {codes} span more than one group (b3 b2)")
    out = sorted(cs, key=lambda c: GROUP_ORDER.index(c & 3))
    return out[::-1] if reverse else out


def bit_settle(prev: int, code: int, table: dict) -> float:
    """Settling (s) after the band code moves from prev to code: the longest, in table
    ({(bit, "open" | "close"): s}), of the bits that move. StackRunError on no move or a bit the
    table lacks."""
    moved = [(b, "close" if (code >> b) & 1 else "open") for b in range(4) if ((prev ^ code) >> b) & 1]
    if not moved:
        raise StackRunError(f"code {code} after itself")
    missing = [m for m in moved if m not in table]
    if missing:
        raise StackRunError(f"no settling time for {missing}")
    return max(table[m] for m in moved)


def group_steps(levels, lead_s: float, win_s: float, code_settle: dict, vstep_settle_s: float,
                scale: float = 1.0) -> list[Step]:
    """The plateaus of one transient through one group's codes at one or more control voltages.
    levels: [(vctrl, codes), ...], visited in order; at each level the codes go in group order,
    reversed at every second level, so that the code held across a vctrl step is the one the last
    level ended on when it is in both. Each plateau is its settling plus win_s, measured over
    win_s: the first settles lead_s (the tank's start from the operating point), a code step
    bit_settle(code_settle), a vctrl step vstep_settle_s, both at once the longer. scale
    multiplies every settling (a retry)."""
    if not levels:
        raise StackRunError("no levels")
    steps: list[Step] = []
    for k, (v, codes) in enumerate(levels):
        order = group_order(codes, reverse=bool(k % 2))
        if steps and steps[-1].code in order and order[0] != steps[-1].code:
            order = group_order(codes, reverse=not bool(k % 2))
        for c in order:
            if not steps:
                st = lead_s
            else:
                prev = steps[-1]
                st = max(bit_settle(prev.code, c, code_settle) if c != prev.code else 0.0,
                         vstep_settle_s if abs(v - prev.vctrl) > 1e-9 else 0.0)
                if st == 0.0:
                    raise StackRunError(f"code {c} at {v} V twice in a row")
            st *= scale
            steps.append(Step(c, v, st + win_s, st))
    if len({(s.code, round(s.vctrl, 6)) for s in steps}) != len(steps):
        raise StackRunError("a point appears twice in one transient")
    return steps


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
             kicks: bool = True, bias: BiasOp | None = None, meter_bias: bool = False,
             tmax: float | None = None, shift_s: float = 0.0) -> tuple[Path, list[float], float]:
        """Write the deck: the bench circuit with the steps' sources, and a transient (or, with
        control, the given .control lines; extra lines go before the circuit). ramp_s: vdda, vddd
        and en rise together from 0 over ramp_s (the start-up bench; steps then set code and vctrl
        only). kicks=False leaves out the tank's and the ring's kicks. bias: the bias block stood
        in for by DC sources from its operating point (bias_op; see standin_lines). meter_bias: 0 V
        ammeters on the bias block's current outputs (bias_op's deck). tmax: the transient's
        largest time step (T_STEP unless given). shift_s: the stepped edges shifted by up to this (s), each by its
        own share (the retry after an accidental "timestep too small", see run_steps)."""
        run = self.run
        vdd = run.vdd
        starts = [0.0]
        for s in steps[:-1]:
            starts.append(starts[-1] + s.hold_s)
        tstop = starts[-1] + steps[-1].hold_s
        # the retry's shift differs from edge to edge (a fixed sequence): what made ngspice stop is
        # the distance from one breakpoint to the next, which an equal shift would keep
        edges = [x + shift_s * ((0.618034 * k) % 1.0) for k, x in enumerate(starts)]
        vdda = [s.vdda if s.vdda is not None else vdd for s in steps]
        pert_vvar = any(s.dvvar for s in steps)
        pert_va = any(s.dva for s in steps)
        pert_i = any(s.di_vco for s in steps)
        pert_t = any(s.di_tail for s in steps)
        if pert_va and not self.has_va:
            raise StackRunError("a va perturbation asked of a stack without a va port")
        if bias is not None:
            if ramp_s is not None:
                raise StackRunError("the start-up deck keeps the real bias block")
            t_deck = temp if temp is not None else self.run_temp()
            if abs(bias.temp_c - t_deck) > 1e-6:
                raise StackRunError(f"{name}: the bias stand-in is from {bias.temp_c} C, the deck runs at {t_deck} C")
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
              (f"Vdda vdda 0 {self._pwl(edges, vdda)}" if ramp_s is None else
               f"Vdda vdda 0 pwl(0 0 {ramp_s:.6e} {vdd:.6g})"),
              (f"Vddd vddd 0 {vdd:.6g}" if ramp_s is None else f"Vddd vddd 0 pwl(0 0 {ramp_s:.6e} {vdd:.6g})"),
              "Vm_stack vdda vdda_stack 0", "Vm_bias vdda vdda_bias 0", "Vm_obuf vdda vdda_obuf 0",
              "Vm_divhi vddd vddd_divhi 0", "Vm_logic vddd vddd_logic 0"]
        if bias is None:
            bnets = dict(BIAS_NETS)
            if meter_bias:
                for port in METERED:
                    bnets[port] = port + "_m"
            L += [("* en high from the start, through the logic's kit buffer" if ramp_s is None else
                   "* en rises with the supplies, through the logic's kit buffer"),
                  (f"Ven en 0 {vdd:.6g}" if ramp_s is None else f"Ven en 0 pwl(0 0 {ramp_s:.6e} {vdd:.6g})"),
                  "Xben en 0 0 vddd_logic vddd_logic en_b sky130_fd_sc_hd__buf_1",
                  instance("Xbias", "bias", self.bias_ports, bnets),
                  "* bias outputs whose blocks are not here: NMOS diodes standing in for their receivers",
                  "Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  "Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  "Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
            if meter_bias:
                L += ["* 0 V ammeters on the bias block's current outputs (positive: the block's sink on"
                      " i_vco, its source into the others)",
                      "Vmi_vco i_vco i_vco_m 0", "Vmi_buf i_buf_m i_buf 0", "Vmi_div_hi i_div_hi_m i_div_hi 0"]
        else:
            L += self.standin_lines(bias)
        L += ["* bias row to the stack ~300 um (pll_top)",
              "cw_i_vco i_vco 0 45f", "cw_vvar vvar 0 45f"]
        if self.has_va:
            L += ["cw_va va 0 45f", "cw_stup stup 0 45f"]
        # vvar, va: straight from the bias block, or through a perturbation source in series
        snets = dict(STACK_NETS)
        if pert_vvar:
            L.append(f"Vp_vvar vvar_s vvar {self._pwl(edges, [s.dvvar for s in steps])}")
        else:
            snets["vvar"] = "vvar"
        if pert_va:
            L.append(f"Vp_va va_s va {self._pwl(edges, [s.dva for s in steps])}")
        else:
            snets["va"] = "va"
        if pert_i:
            L.append(f"Ip_vco i_vco 0 {self._pwl(edges, [s.di_vco for s in steps])}")
        if pert_t:
            node = pair_source(run.netlist)
            L += ["* a current step into the pair's common source beside the tail (read by Vm_stack)",
                  f"Ip_tail vdda_stack xstack.{node} {self._pwl(edges, [s.di_tail for s in steps])}"]
        L.append("* band code from rail-level sources through the logic's kit buffers, ~450 um of wire")
        for b in range(3, -1, -1):
            lv = [((s.code >> b) & 1) * vdd for s in steps]
            L += [f"Vb{b} b{b} 0 {self._pwl(edges, lv)}",
                  f"Xbb{b} b{b} 0 0 vddd_logic vddd_logic b{b}_b sky130_fd_sc_hd__buf_1",
                  f"cw_b{b} b{b}_b 0 68f"]
        L += ["* control voltage held by the bench (the pump and filter's place), ~150 um of wire",
              f"Vctl vctrl 0 {self._pwl(edges, [s.vctrl for s in steps])}",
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
                  f"tran {tmax or T_STEP:g} {tstop:.6e} 0 {tmax or T_STEP:g}", "rusage all",
                  f"wrdata {name}.txt " + " ".join(vecs),
                  f'echo "deck_temp = {temp if temp is not None else float("nan")}"',
                  ".endc", ".end"]
        else:
            L += control + [".end"]
        path = run.dir / f"{name}.sp"
        path.write_text("\n".join(x for x in L if x) + "\n")
        return path, starts, tstop

    # ------------------------------------------------------------------ the bias stand-in

    def filtered_ports(self) -> list[str]:
        """The bias block's voltage outputs into the stack (vvar, and va when there is one)."""
        return ["vvar"] + (["va"] if self.has_va else [])

    def bias_op(self, name: str, code: int = 8, vctrl: float = 0.85, temp: float | None = None) -> BiasOp:
        """The real bias block's outputs at the operating point of the whole bench circuit (the
        stack on code, vctrl; its next stages; the bias block with en high) at the run's
        temperature or temp: the currents into the stack's diode, the buffer's and the hi
        divider's (0 V ammeters), the voltages at the source nodes of the vvar and va filters and
        on the ports. One ngspice process, one operating point."""
        srcs = {port: output_network(self.run.netlist, "bias", port)[0] for port in self.filtered_ports()}
        ctl = [".control", "op",
               'echo "op_i_vco = $&i(vmi_vco)"', 'echo "op_i_buf = $&i(vmi_buf)"',
               'echo "op_i_div_hi = $&i(vmi_div_hi)"']
        for port, node in srcs.items():
            ctl += [f'echo "op_src_{port} = $&v(xbias.{node})"', f'echo "op_port_{port} = $&v({port})"']
        if self.has_stup:
            ctl.append('echo "op_port_stup = $&v(stup)"')
        ctl.append(".endc")
        deck = self.deck([Step(code, vctrl, 1e-9, 0.5e-9)], name, temp, ctl, meter_bias=True, kicks=False)[0]
        out = self.run.ngspice(deck, minutes=5)
        e = lambda k: pll.echoed(out, k)  # noqa: E731
        op = BiasOp(temp if temp is not None else self.run_temp(), deck.name, e("op_i_vco"), e("op_i_buf"),
                    e("op_i_div_hi"), {port: e(f"op_src_{port}") for port in srcs},
                    {port: e(f"op_port_{port}") for port in srcs}, srcs)
        if self.has_stup:
            op.v_port["stup"] = e("op_port_stup")
        for k, v in (("i_vco", op.i_vco), ("i_buf", op.i_buf), ("i_div_hi", op.i_div_hi)):
            if not 1e-6 < v < 1e-3:
                raise StackRunError(f"{name}: the bias block's {k} reads {v} A at its operating point")
        self.run.note(f"{name}: bias operating point at {op.temp_c:g} C: i_vco {op.i_vco * 1e6:.3f} uA, i_buf "
                      f"{op.i_buf * 1e6:.3f} uA, i_div_hi {op.i_div_hi * 1e6:.3f} uA, "
                      + ", ".join(f"{k} {op.v_src[k]:.5f} V ({srcs[k]})" for k in srcs)
                      + (f", stup {op.v_port['stup']:.4g} V" if self.has_stup else ""))
        return op

    def standin_lines(self, bias: BiasOp) -> list[str]:
        """The bias block stood in for (the vco and ilfd benches): DC sources at the values of its
        operating point in this run (bias_op, same corner and temperature), i_vco sunk from the
        stack's diode, i_buf and i_div_hi sourced from vdda into the buffer's and the divider's
        diodes, stup at its value; vvar and va each from a DC source at its filter's source node
        through the block's own filter (its resistors and capacitors, copied from the bias cell,
        so that the stack sees the real network). The block's other outputs feed no block here."""
        L = [f"* bias block stood in for: DC sources set from the real block's operating point "
             f"({bias.deck}, corner {self.run.corner}, {bias.temp_c:g} C, this run); vvar and va "
             "through the block's own filter elements",
             f"Isi_vco i_vco 0 dc {bias.i_vco:.9g}",
             f"Isi_buf vdda_bias i_buf dc {bias.i_buf:.9g}",
             f"Isi_div_hi vdda_bias i_div_hi dc {bias.i_div_hi:.9g}"]
        if self.has_stup:
            L.append(f"Vsi_stup stup 0 dc {bias.v_port['stup']:.9g}")
        for port in self.filtered_ports():
            src, elems, inner = output_network(self.run.netlist, "bias", port)
            if src != bias.sources[port]:
                raise StackRunError(f"the bias block's {port} filter source moved: {bias.sources[port]} -> {src}")
            if not elems:
                L.append(f"Vsi_{port} {BIAS_NETS[port]} 0 dc {bias.v_src[port]:.9g}")
                continue
            names = {port.lower(): BIAS_NETS[port], src.lower(): f"sb_{port}_src", "vss": "0",
                     "vdda": "vdda_bias"}
            names.update({n: f"sb_{port}_{n}" for n in inner})
            L.append(f"Vsi_{port} sb_{port}_src 0 dc {bias.v_src[port]:.9g}")
            for ln in elems:
                f = ln.split()
                # a kit device: its nodes up to the model's name; an R or C element: two nodes
                model_at = (next((i for i in range(1, len(f)) if "__" in f[i]), None) if f[0][0].lower() == "x"
                            else 3)
                if model_at is None:
                    raise StackRunError(f"the bias block's {port} filter element {f[0]}: no kit model")
                nodes = f[1:model_at]
                bad = [n for n in nodes if n.lower() not in names]
                if bad:
                    raise StackRunError(f"the bias block's {port} filter element {f[0]} reaches {bad}")
                L.append(" ".join([f"{f[0]}_si"] + [names[n.lower()] for n in nodes] + f[model_at:]))
        return L

    # ------------------------------------------------------------------ running and measuring

    def run_steps(self, steps: list[Step], name: str, temp: float | None = None, r15: bool = False,
                  keep_wave: bool = False, minutes: float = 60, bias: BiasOp | None = None,
                  tmax: float | None = None, trap_correct: bool = False,
                  first_shift_s: float = 0.0) -> Result:
        """One transient through the steps (see the module's description). bias: the bias block
        stood in for (standin_lines); tmax: the largest time step (T_STEP unless given);
        trap_correct: each plateau's frequency corrected for the trapezoidal rule's slowing
        (trap_frequency, on the window's own steps; Plateau.f_raw_hz keeps the record's).
        first_shift_s: the stepped edges shifted (deck's shift_s) from the first attempt on (the
        ilfd bench: its plateaus of whole ns put every edge on a multiple of the step, where 8 ps
        steps stopped with "timestep too small" on most runs and ran again)."""
        if not steps:
            raise StackRunError("no steps")
        t0 = time.time()
        attempts = (first_shift_s, first_shift_s + 0.5 * (tmax or T_STEP))
        for shift in attempts:
            deck, starts, tstop = self.deck(steps, name, temp, bias=bias, tmax=tmax, shift_s=shift)
            try:
                out = self.run.ngspice(deck, minutes=minutes)
                break
            except pll.BenchError as err:
                # ngspice's step can land within rounding of a source's breakpoint and stop with a
                # step of 1e-23 s (seen at 8 ps on a bit's edge at 80 ns, 39.9 ns after the edge
                # before it, and again with both shifted by 2.96 ps; an edge 37 fs later ran): the
                # same deck with the edges moved by different fractions of a step. Once, then it fails.
                if shift == attempts[-1] or "Timestep too small" not in str(err):
                    raise
                self.run.note(f"{name}: {err}; run again with the edges up to {0.5 * (tmax or T_STEP) * 1e12:.2f} ps later")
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
        plats = [self._plateau(w, steps, starts, k, r15, trap_correct) for k in range(len(steps))]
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

    def _plateau(self, w: dict, steps: list[Step], starts: list[float], k: int, r15: bool,
                 trap_correct: bool = False) -> Plateau:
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
        ptp = lambda v, lo=a, hi=b: float(np.subtract(*peak_values(t, v, lo, hi)))  # noqa: E731
        sw_p, sw_n, sw_d = ptp(vp) / 2, ptp(vn) / 2, ptp(vd) / 2
        out = ptp(w["v(clk_out_p)"] - w["v(clk_out_n)"])
        i_ma = {blk: 1e3 * waveform.time_average(t, w[f"i({am})"], a, b) for blk, am in SUPPLIES.items()}
        tank_e = clock.crossings(t, vd, 0.0, "rise")
        in_win = tank_e[(tank_e >= a) & (tank_e <= b)]
        osc = sw_d >= MIN_OSC_VPK and in_win.size >= 3
        f = df = dsw = f_raw = None
        div = None
        c_v = None

        def freq(lo, hi):
            fr = clock.frequency(t, vd, 0.0, lo, hi)
            if not trap_correct:
                return fr
            e = tank_e[(tank_e >= lo) & (tank_e <= hi)]
            return trap_frequency(fr, np.diff(t[(t >= e[0]) & (t <= e[-1])]))
        if osc:
            f_raw = clock.frequency(t, vd, 0.0, a, b)
            f = freq(a, b)
            if b - a >= 4e-9 * (1 - 1e-6):   # halves of 2 ns or more: at least 3 edges each
                mid = 0.5 * (a + b)
                df = freq(mid, b) - freq(a, mid)
                q = (b - a) / 4
                dsw = ptp(vd, b - q, b) / ptp(vd, a, a + q) - 1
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
                       waveform.time_average(t, w["v(vctrl)"], a, b), f_raw)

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
                       f_lo: float = 3e9, f_hi: float = 7e9, points: int = 801,
                       bias: BiasOp | None = None) -> dict:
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

        out1 = self.run.ngspice(self.deck(step, name + "_with", temp, control("with"), probe, bias=bias)[0],
                                minutes=5)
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
        out2 = self.run.ngspice(self.deck(step, name + "_cut", temp, control("cut", f0), probe + cut, bias=bias,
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
