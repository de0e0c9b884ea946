"""The free-running oscillator's phase noise at one corner, band code and control voltage: an
estimate from its impulse sensitivity function (ISF) and each device's .noise at the cycle's bias
points (ngspice has no periodic noise analysis, and its devices are silent in transient), plus the
bias nodes' shares from their measured tuning sensitivities (design review R13). Used by the pn
bench (benches/pn.py, the slow corner) and by the model bench's jitter budget (every corner).

    from oscnoise import OscNoise, oscillator_noise
    on = oscillator_noise(run, code, v_ctrl, tag)      # run: corner.Run (the sign-off environment)
    on.l_dbc(1e6)                                      # dBc/Hz at 1 MHz, every term
    on.terms["tail"]                                   # (a2, a3): L(f) = a2 / f^2 + a3 / f^3

The circuit is the vco bench's (benches/stackrun.py: the stack as the sign-off tool gives it, with
its coil, bias and next-stage loads), at the run's corner and temperature, band `code`, vctrl held
at v_ctrl by the bench's source. What runs (pll.run_jobs: two ngspice processes at once at most):

 1. the bias block's operating point (stand-in for the transients, StackRun.bias_op);
 2. the ISF: two transients at 1 ps steps (200 a cycle), each a 25 ns run-in and then 24 charge
    kicks of KICK_Q (10 fC, about 1.4 % of a tank node's charge swing at slow), 5 ns apart: tank_p
    and vt in one, tank_n and ctap in the other, each node's kicks planned at spread phases, and
    two of them on each tank node again at twice the charge (the linearity check). Each kick's
    phase shift is read from the tank's rising zero crossings once the amplitude has relaxed
    (RELAX after it), against the unkicked oscillation extrapolated across it (one least-squares
    model of the whole record: measure.isf.kick_response); the last kick's is read again 8 ns on
    (the slow nodes' share). The nodes: tank_p and tank_n (the tank: the pair's drains, the coil's
    and every load's loss), vt (the pair's common source: the tail's current and the pair's
    sources enter there, at twice the carrier), ctap (the coil's centre tap: the ring divider's
    current enters the tank there). The varactor gates, the bank's switch drains and the ring's
    nodes reach the tank through capacitors or resistors: their noise is read as current into the
    four nodes (3.), and their slow noise is the bias nodes' shares (5.);
 3. the cycle's bias points: one transient (2 ps steps) records every node of the stack over a
    cycle after the same run-in; at K phases each node's instantaneous voltage is held in an
    operating point (the four ISF nodes by voltage sources, whose currents are the noise read;
    every other node of the stack by a source through 1 MH, which holds its DC and leaves it free
    at the noise frequencies), with the real bias block, and .noise (no KLU) reads, per device
    generator, the density of the current into each ISF node and into each pair of them (their
    covariance: measure.isf.covariance) at 1 MHz (flicker) and at the carrier (white);
 4. the ISF terms: tank_thermal, every white generator's cyclostationary sum over nodes and phases
    (measure.isf.white_a2), less the tail's share near DC (counted in 5.); tank_flicker, every
    flicker generator but the tail's through the effective ISF's mean (flicker_a3);
 5. the bias nodes' shares, each its measured tuning sensitivity (one 8 ps transient: the vco
    bench's method, +-20 mV on vctrl, vdda, vvar and va, +-0.2 mA into the pair's common source,
    on 30 ns plateaus) times its noise density as loaded at 1 MHz and 100 kHz (S = W + F/f through
    both, exact at 1 MHz): vctrl, the filter's R1 and the pump with
    its switches off (benches/pn/vctrl_noise.sp, the stack's measured capacitance on vctrl); vvar
    and va, the mean of the two gates of each varactor group (the bias block's output, its filter
    and the gates' own bias resistors: benches/pn/bias_noise.sp at the bench's operating point);
    tail, the tail group's current into vt near DC from 3. (the tail, its gate filter and mirror
    and the bias block), per ampere injected there; vdda, an assumed supply density
    (SUPPLY_NOISE_V), the supply being an ideal source in the bench.

Anything that does not run, a missing or garbled output, a kick that does not relax, raises
corner.BenchError.
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _p in (str(ROOT), str(ROOT / "benches")):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import corner  # noqa: E402
import pll  # noqa: E402
import stack_swing  # noqa: E402
import stackrun  # noqa: E402
import vco  # noqa: E402
from corner import BenchError  # noqa: E402
from measure import MeasureError, clock, isf, read_wrdata  # noqa: E402
from stackrun import StackRun, Step  # noqa: E402

DECKS = ROOT / "benches" / "pn"

# ---- the ISF transients
KICK_Q = 10e-15              # C a kick: ~1.4 % of a tank node's q_max (2.06 pF x 0.35 V at slow)
KICK_EDGE, KICK_FLAT = 2e-12, 2e-12   # trapezoid: the charge is I x (EDGE + FLAT)
T_RUNIN = 25e-9              # before the first kick (the tank and its slow nodes settled: the
                             # frequency moves < 3 kHz/ns by then at slow)
GAP = 5e-9                   # from kick to kick
RELAX = 3e-9                 # after a kick, left out of the phase fit: the amplitude has relaxed
                             # within 0.1 %, and a shift read 3 ns after moves < 1 % by 8 ns (at
                             # tt a vt kick's shift still grew 1-2 % from 2 to 3 ns after it)
LEAD = 3e-9                  # unkicked record before the first kick in the fit
TAIL = 10e-9                 # after the last kick (its shift read again LATE after it)
LATE = 8e-9
TMAX_ISF = 1e-12             # 200 steps a cycle (phase)
FIT_DEGREE = 7               # the unkicked oscillation's drift over the record (Legendre degree:
                             # 5 left 1.1 fs rms of residual at tt, 7 leaves 0.2-0.4 fs)
# kicks a node and harmonics of its fitted ISF: (node, kicks, harmonics, phase offset in cycles)
PLAN = {"a": [("tank_p", 12, 4, 0.0), ("vt", 10, 3, 0.05)],
        "b": [("tank_n", 12, 4, 0.0), ("ctap", 10, 3, 0.05)]}
LIN_AT = (0, 3)              # the tank node's kicks repeated at twice the charge (90 deg apart)
LIN_TOL = 0.10               # twice the charge must give twice the shift within this share

# ---- the cycle's bias points and .noise
K_PHASES = 16
TMAX_SNAP = 2e-12
L_HOLD = 1e6                 # H: holds a node's DC, free at 1 MHz (6e12 Ohm) and above
F_LO = 1e6                   # Hz: the flicker generators' density is read here
N_HARM = 4                   # harmonics of the carrier at which the resistors' white noise is read
ISF_NODES = ("tank_p", "tank_n", "vt", "ctap")
# ---- the bias nodes
# Hz: the bias nodes' densities, S = W + F/f through both, exact at the first (the row's offset); the
# second below it, where the filter's R1 noise on vctrl is still flat (its pole with C2 lies at
# ~6 MHz: a fit through 10 MHz read that roll-off as 1/f and grew it 1/f^3 below 1 MHz)
F_BIAS = (1e6, 1e5)
SUPPLY_NOISE_V = 20e-9       # V/rtHz: the ASSUMED supply noise on vdda (an on-chip regulator's
                             # order of magnitude; the bench's supply is an ideal source)
GROUPS = ("pair", "tail", "coil", "varactor", "bank", "ring", "loads")
# the sensitivities' plateaus: the vco bench's steps (+-20 mV, +-0.2 mA, vco.D_V, vco.D_I), held longer
# than its 12 ns: a step on vctrl or on a varactor bias reaches the gates through their 8.1 kOhm
# bias resistors (~8 ns), and 9-12 ns after the step Kvco read 141.5 MHz/V where the lock sweep's
# staircase read 148.9 (slow, 125 C, code 6, run pn_a1); 26-30 ns after it the residual is a few %
SENS_HOLD_S, SENS_WIN_S = 30e-9, 4e-9


@dataclass
class OscNoise:
    f0_hz: float                                 # the carrier at the point measured
    terms: dict[str, tuple[float, float]]        # source -> (a2, a3): L(f) = a2/f**2 + a3/f**3, 1/Hz
    source: str                                  # what made it
    detail: dict = field(default_factory=dict)   # the figures behind the terms (ISF, densities, ...)

    def l_ssb(self, f, names=None) -> np.ndarray:
        """Linear single-sideband L(f) (1/Hz) at offsets f (Hz), summed over `names` (every term
        by default)."""
        try:
            return isf.l_ssb(self.terms, f, names)
        except MeasureError as err:
            raise BenchError(str(err)) from err

    def l_dbc(self, f, names=None) -> np.ndarray:
        return 10 * np.log10(self.l_ssb(f, names))


# ---------------------------------------------------------------------- the stack's nodes

INTERIOR_OK = {"c", "r"}


def stack_nodes(netlist: Path) -> tuple[dict, dict]:
    """The stack's nodes held at the cycle's bias points and the group of each device.

    Returns (held, groups): held {node: deck net} of every node on a transistor, varactor or MIM
    terminal except the supplies, the DC inputs and the ISF nodes (ports by their bench net,
    inner nodes as xstack.<node>); groups {device: group} by connection: the pair (drains and gates
    crossed on the tank), the tail (the pair's common source, the tail gate's filter, the mirror's
    diode and its start-up devices), the varactors (their gates and bias resistors), the ring
    (its nodes and the divider's bank copy), the bank (its switch drains and the bits' inverters),
    else 'loads'. A resistor inside a chain of resistors (its nodes on nothing but resistors and
    capacitors) takes the group of the chain's named ends."""
    devs = stackrun._devices(netlist, "stack")
    ports = {p.lower() for p in stackrun.subckt_ports(netlist, "stack")}
    vt = stackrun.pair_source(netlist).lower()
    on = {}
    for name, kind, nodes, _ in devs:
        for n in nodes:
            on.setdefault(n.lower(), set()).add(kind)
    interior = {n for n, kinds in on.items() if kinds <= INTERIOR_OK and n not in ports
                and any(k == "r" for k in kinds)}
    dc_inputs = {"vss", "vdda", "vctrl", "vvar", "va", "i_vco", "stup", "b0", "b1", "b2", "b3"}
    held = {}
    for name, kind, nodes, _ in devs:
        if kind == "r":
            continue
        for n in (x.lower() for x in nodes):
            if n in dc_inputs or n in ISF_NODES or n == vt or n in interior:
                continue
            held[n] = stackrun.STACK_NETS[n] if n in ports else f"xstack.{n}"
    # a resistor's named ends: walk its chain through interior nodes
    by_node: dict = {}
    for d in devs:
        if d[1] == "r":
            for n in d[2][:2]:
                by_node.setdefault(n.lower(), []).append(d)

    def ends(dev):
        seen, todo, out = {dev[0]}, [n.lower() for n in dev[2][:2]], set()
        while todo:
            n = todo.pop()
            if n not in interior:
                out.add(n)
                continue
            for d in by_node.get(n, []):
                if d[0] not in seen:
                    seen.add(d[0])
                    todo += [x.lower() for x in d[2][:2]]
        return out

    tail_nodes = {vt, "tg", "i_vco", "dbd", "stupb", "stupbd"}
    var_nodes = {"gap", "gan", "gbp", "gbn"}
    ring_nodes = {"t1g", "t2g", "s1", "s1b", "s2", "s2b", "g1p", "g1n", "g2p", "g2n",
                  "div_ip", "div_in", "div_qp", "div_qn"}
    groups = {}
    for name, kind, nodes, line in devs:
        nn = ends((name, kind, nodes, line)) if kind == "r" else {x.lower() for x in nodes}
        f = line.split()
        if kind == "m" and len(f) > 5 and {f[1].lower(), f[2].lower()} == {"tank_p", "tank_n"}:
            g = "pair"
        elif nn & tail_nodes:
            g = "tail"
        elif nn & var_nodes:
            g = "varactor"
        elif nn & ring_nodes or any(re.fullmatch(r"r[12][0-3][pn]", n) for n in nn):
            g = "ring"
        elif any(re.fullmatch(r"(d[0-3][pn]|bb[0-3])", n) for n in nn):
            g = "bank"
        else:
            g = "loads"
        groups[name.lower()] = g
    return held, groups


def device_group(device: str, groups: dict) -> str:
    """The group of a noise generator's device path as ngspice names it (m.xstack.x4.m...,
    r.xcoil.r1, xbias...): the stack's devices by `groups`, the coil, the bias block (its
    current feeds the tail), everything else a load."""
    parts = device.split(".")
    if parts and len(parts[0]) == 1 and len(parts) > 1:
        parts = parts[1:]
    if not parts:
        return "loads"
    if parts[0] == "xstack" and len(parts) > 1:
        return groups.get(parts[1], "loads")
    if parts[0] == "xcoil" or parts[0] in ("r1", "r2", "rsia", "rsib"):
        return "coil"
    if parts[0] == "xbias" or parts[0].startswith("xbias"):
        return "tail"
    return "loads"


# ---------------------------------------------------------------------- decks

def noise_freqs(f0: float) -> np.ndarray:
    """The phase decks' frequencies: F_LO, then F_LO + h (f0 - F_LO) for h = 1..N_HARM."""
    return F_LO + np.arange(N_HARM + 1) * (f0 - F_LO)


def kick_plan(runname: str, t_period: float) -> list[tuple[str, float, float, float]]:
    """(node, time s, charge C, planned phase in cycles) of each kick of one ISF transient: the
    plan's nodes interleaved, each node's kicks at phases spread over a cycle (relative to the
    oscillation's phase at t = 0, which the record measures), the tank node's kicks LIN_AT
    repeated at twice the charge right after their first. The times hold GAP apart to within a
    period, each moved within its period onto its planned phase."""
    plan = PLAN[runname]
    seqs = []
    for node, count, _, off in plan:
        seq = []
        for j in range(count):
            ph = (j / count + off) % 1.0
            seq.append((node, KICK_Q, ph))
            if node.startswith("tank") and j in LIN_AT:
                seq.append((node, 2 * KICK_Q, ph))
        seqs.append(seq)
    order = []
    while any(seqs):
        for s in seqs:
            if s:
                order.append(s.pop(0))
                if s and s[0][1] != KICK_Q:
                    order.append(s.pop(0))
    out = []
    for i, (node, q, ph) in enumerate(order):
        t = T_RUNIN + i * GAP
        cyc = math.floor(t / t_period)
        out.append((node, (cyc + ph) * t_period, q, ph))
    return out


def kick_lines(kicks, vt_net: str) -> list[str]:
    """One PWL current source a node: a trapezoid of charge q at each of its kick times, injected
    into the node from ground."""
    by_node: dict = {}
    for node, t, q, _ in kicks:
        by_node.setdefault(node, []).append((t, q))
    lines = ["* ISF kicks: charge into each node from ground, trapezoids of "
             f"{KICK_EDGE * 1e12:g} ps edges and {KICK_FLAT * 1e12:g} ps flat"]
    for node, ks in by_node.items():
        net = vt_net if node == "vt" else node
        pts = ["0 0"]
        for t, q in sorted(ks):
            i = q / (KICK_EDGE + KICK_FLAT)
            pts += [f"{t:.6e} 0", f"{t + KICK_EDGE:.6e} {i:.6g}", f"{t + KICK_EDGE + KICK_FLAT:.6e} {i:.6g}",
                    f"{t + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
        lines.append(f"Ikick_{node} 0 {net} pwl({' '.join(pts)})")
    return lines


def tran_control(name: str, tstop: float, tmax: float, vecs: list[str], tstart: float = 0.0) -> list[str]:
    return [".control", "set wr_vecnames", "set wr_singlescale",
            f"tran {tmax:g} {tstop:.6e} {tstart:.6e} {tmax:g}", "rusage all",
            f"wrdata {name}.txt " + " ".join(vecs), ".endc"]


# ---------------------------------------------------------------------- the estimate

class Estimate:
    """One oscillator_noise call: its run, circuit and results."""

    def __init__(self, run: corner.Run, code: int, v_ctrl: float, tag: str) -> None:
        self.run = run
        self.sr = StackRun(run)
        self.code, self.v = int(code), float(v_ctrl)
        self.tag = tag
        self.temp = self.sr.run_temp()
        self.vt = stackrun.pair_source(run.netlist).lower()
        self.vt_net = f"xstack.{self.vt}"
        self.held, self.groups = stack_nodes(run.netlist)
        view = stack_swing.stack_view(run.netlist.read_text())
        self.view = ("extracted stack, other cells schematic" if view == "extracted" else "schematic")
        self.steps = 0

    def note(self, s: str) -> None:
        self.run.note(f"{self.tag}: {s}")

    # ------------------------------------------------------------------ jobs

    def bias_op(self):
        return self.sr.bias_op(f"{self.tag}_biasop", code=self.code, vctrl=self.v)

    def isf_run(self, which: str, bias) -> dict:
        """One ISF transient: its kicks' phases and shifts per node."""
        t_per = 1.0 / pll.trap_shown(corner.F_REFS[1] * corner.N_DIV, TMAX_ISF)
        kicks = kick_plan(which, t_per)
        tstop = kicks[-1][1] + TAIL
        name = f"{self.tag}_isf_{which}"
        vecs = ["v(tank_p)", "v(tank_n)", f"v({self.vt_net})", "v(ctap)"]
        steps = [Step(self.code, self.v, tstop, tstop / 2)]
        deck = self.sr.deck(steps, name, None, control=tran_control(name, tstop, TMAX_ISF, vecs),
                            extra=[".save " + " ".join(vecs)] + kick_lines(kicks, self.vt_net),
                            bias=bias, tmax=TMAX_ISF)[0]
        out = self.run.ngspice(deck, minutes=40)
        self.steps += corner.accepted_steps(out, deck.name)
        try:
            w = read_wrdata(self.run.dir / f"{name}.txt", vecs)
            t = w["time"]
            if t[-1] < tstop * (1 - 1e-6):
                raise BenchError(f"{name}: the transient ended at {t[-1]} s, not {tstop} s")
            vd = w["v(tank_p)"] - w["v(tank_n)"]
            edges = clock.crossings(t, vd, 0.0, "rise")
            tk = np.array([k[1] for k in kicks])
            fit = isf.kick_response(edges, tk, RELAX, LEAD, FIT_DEGREE)
            late = isf.kick_response(edges, tk, [RELAX] * (tk.size - 1) + [LATE], LEAD, FIT_DEGREE)
        except MeasureError as err:
            raise BenchError(f"{name}: {err}") from err
        self.note(f"{name}: {len(kicks)} kicks, fit residual {fit.resid_rms * 1e15:.3f} fs rms over "
                  f"{fit.n_used} crossings")
        # amplitude relaxed: the differential peak over the cycle before each window's start
        # against the cycle before the kick
        amp = []
        for (node, t_k, q, ph), x, d in zip(kicks, fit.x, fit.dphi):
            a0 = _peak(t, vd, t_k - 2 * t_per, t_k)
            a1 = _peak(t, vd, t_k + RELAX - t_per, t_k + RELAX)
            amp.append(a1 / a0 - 1)
            self.note(f"  kick {node} q {q * 1e15:.0f} fC at {t_k * 1e9:.4f} ns: x {math.degrees(x):6.1f} deg,"
                      f" dphi {d * 1e3:+.4f} mrad, amplitude {RELAX * 1e9:g} ns after {100 * amp[-1]:+.3f} %")
        return dict(kicks=kicks, x=fit.x, dphi=fit.dphi, resid=fit.resid_rms, late=late.dphi[-1],
                    early=fit.dphi[-1], amp=np.array(amp), t=t, vd=vd, edges=edges, fit=fit)

    def snapshot(self, bias) -> dict:
        """Every held node's voltage at K_PHASES phases of one steady cycle (after T_RUNIN)."""
        name = f"{self.tag}_cycle"
        t_per = 1.0 / pll.trap_shown(corner.F_REFS[1] * corner.N_DIV, TMAX_SNAP)
        t0, tstop = T_RUNIN, T_RUNIN + 2.3 * t_per
        nets = ["tank_p", "tank_n", "ctap", self.vt_net] + sorted(set(self.held.values()))
        vecs = [f"v({n})" for n in nets]
        steps = [Step(self.code, self.v, tstop, tstop / 2)]
        deck = self.sr.deck(steps, name, None, control=tran_control(name, tstop, TMAX_SNAP, vecs, t0),
                            extra=[".save " + " ".join(vecs)], bias=bias, tmax=TMAX_SNAP)[0]
        out = self.run.ngspice(deck, minutes=20)
        self.steps += corner.accepted_steps(out, deck.name)
        try:
            w = read_wrdata(self.run.dir / f"{name}.txt", vecs)
            t = w["time"]
            e = clock.crossings(t, w["v(tank_p)"] - w["v(tank_n)"], 0.0, "rise")
        except MeasureError as err:
            raise BenchError(f"{name}: {err}") from err
        if e.size < 2:
            raise BenchError(f"{name}: {e.size} rising crossings in the recorded cycle")
        period = float(e[1] - e[0])
        x = 2 * math.pi * np.arange(K_PHASES) / K_PHASES
        tk = e[0] + period * np.arange(K_PHASES) / K_PHASES
        volts = {n: np.interp(tk, t, w[f"v({n})"]) for n in nets}
        self.note(f"{name}: period {period * 1e12:.3f} ps at {TMAX_SNAP * 1e12:g} ps steps; "
                  f"tank_p {volts['tank_p'].min():.3f}..{volts['tank_p'].max():.3f} V, vt "
                  f"{volts[self.vt_net].min():.3f}..{volts[self.vt_net].max():.3f} V")
        return dict(x=x, volts=volts, period=period)

    def outputs(self) -> list[tuple[str, tuple[str, ...]]]:
        """The .noise outputs of a phase deck: each ISF node's current alone, then each pair."""
        out = [(f"o_{n}", (n,)) for n in ISF_NODES]
        for i, n in enumerate(ISF_NODES):
            for m in ISF_NODES[i + 1:]:
                out.append((f"o_{n}_{m}", (n, m)))
        return out

    def noise_phase(self, k: int, snap: dict, f0: float) -> dict:
        """One phase's .noise: every generator's density (A/rtHz) of each output's current at
        F_LO and near the carrier's first N_HARM harmonics (F_LO + h (f0 - F_LO), h = 1..N_HARM: one
        linear sweep; within 0.1 % of h f0)."""
        name = f"{self.tag}_nz{k:02d}"
        v = {n: float(a[k]) for n, a in snap["volts"].items()}
        net = {"tank_p": "tank_p", "tank_n": "tank_n", "ctap": "ctap", "vt": self.vt_net}
        L = [f"* phase {k} of {K_PHASES}: the stack held at its instantaneous voltages (the ISF nodes by"
             " sources whose currents are the noise read, every other node through 1 MH)"]
        for n in ISF_NODES:
            L.append(f"Vh_{n} {net[n]} 0 dc {v[net[n]]:.9g}")
        for i, (node, nn) in enumerate(sorted(self.held.items())):
            L += [f"Vq{i} hq{i} 0 dc {v[nn]:.9g}", f"Lq{i} {nn} hq{i} {L_HOLD:g}"]
        L += ["* the noise analyses' input (no path to the outputs)", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
        outs = self.outputs()
        for o, nodes in outs:
            if len(nodes) == 1:
                L.append(f"H{o} {o} 0 Vh_{nodes[0]} 1")
            else:
                L += [f"H{o}a {o} {o}_m Vh_{nodes[0]} 1", f"H{o}b {o}_m 0 Vh_{nodes[1]} 1"]
        freqs = noise_freqs(f0)
        ctl = [".control", "set wr_vecnames", "set wr_singlescale", "op", 'echo "nz_i_stack = $&i(vm_stack)"']
        for i, (o, _) in enumerate(outs):
            ctl += [f"noise v({o}) vnin lin {freqs.size} {freqs[0]:.9e} {freqs[-1]:.9e} 1",
                    f"setplot noise{2 * i + 1}", f"wrdata {name}_{o}.txt all"]
        ctl.append(".endc")
        deck = self.sr.deck([Step(self.code, self.v, 1e-9, 0.5e-9)], name, None, control=ctl, extra=L,
                            kicks=False)[0]
        log = self.run.ngspice(deck, minutes=10)
        res = {"i_stack": corner.echoed(log, "nz_i_stack")}
        try:
            for o, nodes in outs:
                freq, dens = isf.read_noise(self.run.dir / f"{name}_{o}.txt")
                if freq.size != freqs.size or np.max(np.abs(freq / freqs - 1)) > 1e-6:
                    raise BenchError(f"{name}_{o}: frequencies {freq}, expected {freqs}")
                res[nodes] = dens
        except MeasureError as err:
            raise BenchError(f"{name}: {err}") from err
        return res

    def sensitivities(self, bias) -> dict:
        """Tuning sensitivities at the point (the vco bench's method: one 8 ps transient from the
        operating point, plateaus of +-20 mV on vctrl, vdda, vvar and va and +-0.2 mA into the
        pair's common source, each SENS_HOLD_S long and read over its last SENS_WIN_S, central
        differences): Hz/V (Hz/A for the tail, per ampere injected), the carrier, the swing, the
        stack's current and the capacitance on vctrl."""
        h, sw = SENS_HOLD_S, SENS_HOLD_S - SENS_WIN_S
        vdd = self.run.vdd
        knobs = [("vctrl", dict(vctrl=self.v + vco.D_V), dict(vctrl=self.v - vco.D_V), vco.D_V),
                 ("vdda", dict(vdda=vdd + vco.D_V), dict(vdda=vdd - vco.D_V), vco.D_V),
                 ("vvar", dict(dvvar=vco.D_V), dict(dvvar=-vco.D_V), vco.D_V)]
        if self.sr.has_va:
            knobs.append(("va", dict(dva=vco.D_V), dict(dva=-vco.D_V), vco.D_V))
        knobs.append(("tail", dict(di_tail=vco.D_I), dict(di_tail=-vco.D_I), vco.D_I))
        steps = [Step(self.code, self.v, vco.LEAD_S, vco.LEAD_S - vco.WIN_S)]
        for _, up, dn, _ in knobs:
            for kw in (up, dn):
                kw = dict(kw)
                v = kw.pop("vctrl", self.v)
                steps.append(Step(self.code, v, h, sw, **kw))
        res = self.sr.run_steps(steps, f"{self.tag}_sens", bias=bias, tmax=vco.TMAX, trap_correct=True,
                                first_shift_s=0.5 * vco.TMAX)
        self.steps += res.steps
        pl = res.plateaus
        if not all(p.oscillating for p in pl):
            raise BenchError(f"{self.tag}_sens: a plateau does not oscillate")
        out = {}
        for k, (name, _, _, d) in enumerate(knobs):
            pu, pd = pl[1 + 2 * k], pl[2 + 2 * k]
            out[name] = (pu.f_hz - pd.f_hz) / (2 * d)
        cs = [p.c_vctrl_f for p in pl[1:3] if p.c_vctrl_f is not None]
        if len(cs) != 2:
            raise BenchError(f"{self.tag}_sens: the vctrl steps gave {len(cs)} capacitances")
        for p in pl:
            self.note(f"  sens: {p.describe()}")
        return dict(k=out, f0=pl[0].f_hz, swing=pl[0].swing_vpk, c_vctrl=float(np.mean(cs)),
                    i_stack_ma=pl[0].i_ma["stack"])

    def bias_noise(self) -> dict:
        """Noise on the varactor gates (the mean of each group's two gates) at F_BIAS, at the bench's
        operating point with the real bias block."""
        name = f"{self.tag}_biasnoise"
        L = ["* the mean of each varactor group's two gates (the frequency follows their sum)",
             "Eva1 ya1 0 xstack.gap 0 0.5", "Eva2 ya ya1 xstack.gan 0 0.5",
             "Evb1 yb1 0 xstack.gbp 0 0.5", "Evb2 yb yb1 xstack.gbn 0 0.5",
             "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
        ctl = [".control", "set wr_vecnames", "set wr_singlescale", "op"]
        outs = [("vvar", "yb"), ("va", "ya")] if self.sr.has_va else [("vvar", "yb")]
        for i, (_, y) in enumerate(outs):
            ctl += [f"noise v({y}) vnin lin 2 {min(F_BIAS):.6e} {max(F_BIAS):.6e} 1", f"setplot noise{2 * i + 1}",
                    f"wrdata {name}_{y}.txt all"]
        ctl.append(".endc")
        deck = self.sr.deck([Step(self.code, self.v, 1e-9, 0.5e-9)], name, None, control=ctl, extra=L,
                            kicks=False)[0]
        self.run.ngspice(deck, minutes=10)
        out = {}
        try:
            for key, y in outs:
                freq, dens = isf.read_noise(self.run.dir / f"{name}_{y}.txt")
                s = dens["onoise_spectrum"] ** 2
                out[key] = dict(f=freq, s=s, top=_top(dens, s, freq))
        except (MeasureError, KeyError) as err:
            raise BenchError(f"{name}: {err}") from err
        return out

    def vctrl_noise(self, c_well: float) -> dict:
        """Noise on vctrl from the filter's R1 and the pump with its switches off, the stack's wells
        as the capacitance measured on vctrl (benches/pn/vctrl_noise.sp)."""
        name = f"{self.tag}_vctrlnoise"
        deck = self.run.deck("vctrl_noise.sp", name + ".sp", folder=DECKS, VCTRL=f"{self.v:.4f}",
                             CWELL=f"{c_well:.6e}", F1=f"{min(F_BIAS):.6e}", F2=f"{max(F_BIAS):.6e}",
                             OUT=name + ".txt", LHOLD=f"{L_HOLD:g}")
        out = self.run.ngspice(deck, minutes=10)
        try:
            freq, dens = isf.read_noise(self.run.dir / f"{name}.txt")
            s = dens["onoise_spectrum"] ** 2
        except (MeasureError, KeyError) as err:
            raise BenchError(f"{name}: {err}") from err
        v_dc = corner.echoed(out, "vctrl_dc_v")
        if abs(v_dc - self.v) > 1e-3:
            raise BenchError(f"{name}: vctrl sits at {v_dc:.4f} V, not {self.v:.4f} V")
        return dict(f=freq, s=s, top=_top(dens, s, freq), v_dc=v_dc)


    # ------------------------------------------------------------------ the terms

    def combine(self, res: dict, wall_s: float) -> OscNoise:
        nodes = list(ISF_NODES)
        runs = [res["isf_a"], res["isf_b"]]
        fits = isf_fits(runs)
        missing = [n for n in nodes if n not in fits["nodes"]]
        if missing:
            raise BenchError(f"no kicks on {missing}")
        snap, sens = res["snap"], res["sens"]
        f0 = sens["f0"]
        coefs = np.array([harmonics(fits["nodes"][n]["coef"], N_HARM) for n in nodes])
        s_k = np.stack([isf.fourier_eval(fits["nodes"][n]["coef"], snap["x"]) for n in nodes], axis=1)
        phases = [res[f"nz{k:02d}"] for k in range(K_PHASES)]
        nt = noise_terms(s_k, coefs, phases, self.groups, nodes.index("vt"))
        k = sens["k"]
        terms = {"tank_thermal": (float(sum(nt["a2"].values())), 0.0),
                 "tank_flicker": (0.0, float(sum(nt["a3"].values())))}
        terms["tail"] = isf.bias_terms(k["tail"], nt["tail_w"], nt["tail_f"])
        dens = {"tail": math.sqrt(nt["tail_w"] + nt["tail_f"] / F_LO)}
        bn = res["biasnoise"]
        for key in ("vvar", "va"):
            if key not in bn:
                raise BenchError(f"no noise read on {key}")
            s1, s2 = at_bias_freqs(bn[key], key)
            terms[key] = isf.bias_terms(k[key], *isf.white_flicker(F_BIAS[0], s1, F_BIAS[1], s2))
            dens[key] = math.sqrt(s1)
        vn = res["vctrlnoise"]
        s1, s2 = at_bias_freqs(vn, "vctrl")
        terms["vctrl"] = isf.bias_terms(k["vctrl"], *isf.white_flicker(F_BIAS[0], s1, F_BIAS[1], s2))
        dens["vctrl"] = math.sqrt(s1)
        terms["vdda"] = isf.bias_terms(k["vdda"], SUPPLY_NOISE_V ** 2, 0.0)
        dens["vdda"] = SUPPLY_NOISE_V
        # checks: linearity, relaxation, the slow nodes
        lin_ok = []
        for node, x, ratio, pred in fits["lin"]:
            fn = fits["nodes"][node]
            peak = np.max(np.abs(isf.fourier_eval(fn["coef"], np.linspace(0, 2 * math.pi, 73)))) * 2 * KICK_Q
            judged = abs(pred) >= 0.3 * peak
            self.note(f"linearity {node} at {math.degrees(x):.0f} deg: twice the charge gives {ratio:.4f} x the shift "
                      f"that the 1x kicks' ISF gives ({pred * 1e3:+.3f} mrad){'' if judged else ' (near a zero: not judged)'}")
            if judged:
                lin_ok.append(ratio)
                if abs(ratio - 1) > LIN_TOL:
                    raise BenchError(f"the ISF is not linear on {node} at {math.degrees(x):.0f} deg: twice the "
                                     f"charge gave {ratio:.3f} x the shift the 1x kicks predict")
        if not lin_ok:
            raise BenchError("no linearity pair landed where the ISF is large enough to judge")
        amp = max(float(np.max(np.abs(r["amp"]))) for r in runs)
        i_cyc = np.array([p["i_stack"] for p in phases]) * 1e3
        self.note(f"the stack's current at the {K_PHASES} held bias points: {i_cyc.min():.3f}..{i_cyc.max():.3f} mA, "
                  f"mean {i_cyc.mean():.3f} mA (the transient's mean {sens['i_stack_ma']:.3f} mA)")
        c_se = 2.0 / ((2 * math.pi * f0) ** 2 * coil_lab())
        q_max = c_se * sens["swing"]
        isf_stats = {}
        for n in nodes:
            fn = fits["nodes"][n]
            mean, rms = isf.fourier_mean_rms(fn["coef"])
            isf_stats[n] = dict(mean=mean * q_max, rms=rms * q_max, resid=fn["resid"], kicks=int(fn["x"].size))
            self.note(f"ISF {n}: Gamma rms {rms * q_max:.4f}, mean {mean * q_max:+.4f} (q_max {q_max * 1e15:.1f} fC), "
                      f"fit residual {100 * fn['resid']:.1f} % of its rms, {fn['x'].size} kicks")
        slow = [(r["kicks"][-1][0], r["early"], r["late"]) for r in runs]
        for r in runs:                    # the records are plotted from the fit; the waveforms stay on disk
            for key in ("t", "vd", "edges"):
                r.pop(key, None)
        for node, e, l in slow:
            self.note(f"last kick on {node}: {e * 1e3:+.4f} mrad {RELAX * 1e9:g} ns after, {l * 1e3:+.4f} mrad "
                      f"{LATE * 1e9:g} ns after")
        for g in GROUPS:
            self.note(f"ISF group {g}: a2 {nt['a2'][g]:.4e} Hz, a3 {nt['a3'][g]:.4e} Hz^2")
        for key, b in bn.items():
            self.note(f"{key} noise top generators at 1 MHz: " + ", ".join(f"{v} {100 * sh:.0f} %" for sh, v in b["top"]))
        self.note("vctrl noise top generators at 1 MHz: " + ", ".join(f"{v} {100 * sh:.0f} %" for sh, v in vn["top"]))
        n_kicks = sum(len(r["kicks"]) for r in runs)
        src = (f"{n_kicks} charge kicks of {KICK_Q * 1e15:g}/{2 * KICK_Q * 1e15:g} fC in 2 transients at "
               f"{TMAX_ISF * 1e12:g} ps (ISF of {', '.join(nodes)}) and .noise at {K_PHASES} phases of the "
               f"cycle, bias nodes by their measured sensitivities; run folder {self.run.dir}, corner "
               f"{self.run.corner}, {self.temp:g} C, code {self.code}, vctrl {self.v:.4f} V; {self.view}; "
               "an estimate from the ISF and .noise (ngspice's devices are silent in transient)")
        detail = dict(code=self.code, v_ctrl=self.v, corner=self.run.corner, temp_c=self.temp, view=self.view,
                      run_dir=str(self.run.dir), swing_vpk=sens["swing"], i_stack_ma=sens["i_stack_ma"],
                      k=k, c_vctrl_f=sens["c_vctrl"], dens_1mhz=dens, groups_a2=nt["a2"], groups_a3=nt["a3"],
                      isf=isf_stats, q_max=q_max, lin=[(n, x, r) for n, x, r, _ in fits["lin"]],
                      lin_judged=lin_ok, amp_relax=amp, slow=slow, kicks=n_kicks,
                      k_phases=K_PHASES, n_generators=nt["n_gen"], steps=self.steps, wall_s=wall_s,
                      supply_noise_v=SUPPLY_NOISE_V, isf_runs=runs, fits=fits, snap=snap, s_k=s_k,
                      fit_resid_fs=[r["resid"] * 1e15 for r in runs], i_cycle_ma=i_cyc,
                      per_phase=nt["per_phase"])
        return OscNoise(f0_hz=f0, terms=terms, source=src, detail=detail)

def at_bias_freqs(b: dict, what: str) -> tuple[float, float]:
    """A bias node's densities at F_BIAS[0] and F_BIAS[1] from its sweep (b: f, s)."""
    f, sv = np.asarray(b["f"]), np.asarray(b["s"])
    out = []
    for fb in F_BIAS:
        i = int(np.argmin(np.abs(f / fb - 1)))
        if abs(f[i] / fb - 1) > 1e-6:
            raise BenchError(f"{what}: no density at {fb:g} Hz (the sweep read {list(f)})")
        out.append(float(sv[i]))
    return out[0], out[1]


def _peak(t, v, a, b) -> float:
    mx, mn = stackrun.peak_values(t, v, a, b)
    return mx - mn


def _top(dens: dict, total, freq) -> list:
    """The largest generators at F_BIAS[0]: [(share of the total power, vector)]."""
    gens = isf.generators(dens)
    i = int(np.argmin(np.abs(np.asarray(freq) - F_BIAS[0])))
    tot = float(total[i])
    if not tot > 0:
        return []
    rows = sorted(((float(dens[g][i]) ** 2 / tot, g) for g, _, _ in gens), reverse=True)
    return rows[:5]


# ---------------------------------------------------------------------- the arithmetic

def coil_lab(path: Path = ROOT / "design" / "coil.spice") -> float:
    """The coil model's differential inductance (H), its default 'lab' parameter."""
    m = re.search(r"^\.subckt\s+coil\s.*\blab=([0-9.eE+-]+)([a-z]?)", path.read_text(), re.M | re.I)
    if not m:
        raise BenchError(f"{path}: no lab= on the coil's subcircuit line")
    scale = {"": 1.0, "n": 1e-9, "p": 1e-12, "u": 1e-6}[m.group(2).lower()]
    return float(m.group(1)) * scale


def isf_fits(runs: list[dict]) -> dict:
    """Each ISF node's sensitivity (rad/C) as a Fourier series through its kicks of KICK_Q in the
    runs: {node: dict(coef, x, s, q, nh, resid)}; and the linearity check, each kick of another
    charge against the series at its own phase: [(node, x, its shift over the series' shift for
    its charge, the series' shift)]."""
    pts: dict = {}
    other = []
    for r in runs:
        for i, (node, _, q, _) in enumerate(r["kicks"]):
            row = (float(r["x"][i]), float(r["dphi"][i]), q)
            (pts.setdefault(node, []) if q == KICK_Q else other).append((node, *row) if q != KICK_Q else row)
    nh = {n: h for plan in PLAN.values() for n, _, h, _ in plan}
    out = {}
    for node, p in pts.items():
        x = np.array([a[0] for a in p])
        sv = np.array([a[1] / a[2] for a in p])
        try:
            coef = isf.fourier_fit(x, sv, nh[node])
            fit = isf.fourier_eval(coef, x)
        except MeasureError as err:
            raise BenchError(f"ISF of {node}: {err}") from err
        resid = float(np.sqrt(np.mean((fit - sv) ** 2)) / max(np.sqrt(np.mean(sv ** 2)), 1e-30))
        out[node] = dict(coef=coef, x=x, s=sv, q=np.array([a[2] for a in p]), nh=nh[node], resid=resid)
    lin = []
    for node, x, d, q in other:
        if node not in out:
            raise BenchError(f"a {q * 1e15:g} fC kick on {node}, which has no ISF")
        pred = float(isf.fourier_eval(out[node]["coef"], [x])[0]) * q
        lin.append((node, x, d / pred if pred else float("inf"), pred))
    return dict(nodes=out, lin=lin)


def harmonics(coef, n_harm: int) -> np.ndarray:
    """A Fourier series' coefficients padded to n_harm harmonics: [c0, a1, b1, ...]."""
    c = np.zeros(2 * n_harm + 1)
    c[:min(c.size, len(coef))] = coef[:c.size]
    return c


def noise_terms(s_k: np.ndarray, coefs: np.ndarray, phases: list[dict], groups: dict,
                vt_index: int) -> dict:
    """The ISF terms from the phase decks. s_k: K x N sensitivities (rad/C) at the decks' phases;
    coefs: N x (2 N_HARM + 1) Fourier coefficients of each node's sensitivity; phases: K dicts
    {nodes: {vector: densities at noise_freqs}} (the outputs: one node or a pair).

    Returns per group (a2 white, a3 flicker) and the tail's current into vt near DC:
    - a device's white generator (cyclostationary, its current into the nodes flat in frequency):
      the quasi-static sum at the carrier, mean_k s^T C s, its share near DC (the mean's square)
      taken at F_LO instead (left out for the tail and the varactors: their slow noise is a bias
      node's share);
    - a resistor's white generator (stationary, its current into the nodes filtered by the
      network): each harmonic h of the sensitivities with the phase-averaged covariance at h f0,
      c0^T C(F_LO) c0 + sum_h (a_h^T C a_h + b_h^T C b_h) / 2 (h = 0 left out as above);
    - every flicker generator but the tail's and the varactors': (mean_k s . g)^2 F_LO;
    - the tail group's generators: their mean current into vt at F_LO, white and flicker."""
    K = len(phases)
    nodes = list(ISF_NODES)
    N = len(nodes)
    single = [(n,) for n in nodes]
    pairs = [(a, b) for i, a in enumerate(nodes) for b in nodes[i + 1:]]
    names = sorted(phases[0][single[0]].keys())
    gens = isf.generators(names)
    if not gens:
        raise BenchError("no noise generator in the phase decks' output")
    vec = [g[0] for g in gens]
    F = len(phases[0][single[0]]["onoise_spectrum"])
    # P[k, output, generator, frequency]: power densities (A^2/Hz)
    P = np.zeros((K, N + len(pairs), len(vec), F))
    for k, ph in enumerate(phases):
        for o, key in enumerate(single + pairs):
            d = ph.get(key)
            if d is None:
                raise BenchError(f"phase {k}: no output for {key}")
            try:
                P[k, o] = np.array([d[v] for v in vec]) ** 2
            except KeyError as err:
                raise BenchError(f"phase {k}, output {key}: no generator {err}") from err
    C = np.zeros((K, len(vec), F, N, N))
    for i in range(N):
        C[..., i, i] = P[:, i]
    for o, (a, b) in enumerate(pairs):
        i, j = nodes.index(a), nodes.index(b)
        c = 0.5 * (P[:, N + o] - P[:, i] - P[:, j])
        C[..., i, j] = c
        C[..., j, i] = c
    grp = [device_group(g[1], groups) for g in gens]
    slow_share = {"tail", "varactor"}       # their noise near DC is a bias node's share
    a2 = {g: 0.0 for g in GROUPS}
    a3 = {g: 0.0 for g in GROUPS}
    tail_w, tail_f = 0.0, 0.0
    k2 = 8 * math.pi ** 2
    c0 = coefs[:, 0]
    cos_h = [coefs[:, 2 * h - 1] for h in range(1, N_HARM + 1)]
    sin_h = [coefs[:, 2 * h] for h in range(1, N_HARM + 1)]
    res_cov = {g: np.zeros((F, N, N)) for g in GROUPS}
    per_phase = {g: np.zeros(K) for g in GROUPS}       # quasi-static white at the carrier (a picture)
    for j, (v, dev, kind) in enumerate(gens):
        g = grp[j]
        cj = C[:, j]                                   # K x F x N x N
        if not np.any(cj):
            continue
        if kind == "white":
            per_phase[g] += np.einsum("ki,kij,kj->k", s_k, cj[:, 1], s_k) / k2
        try:
            g_lo = isf.signed_vectors(cj[:, 0], ref=vt_index if g == "tail" else None)
        except MeasureError as err:
            raise BenchError(f"generator {v}: {err}") from err
        if g == "tail":
            m = float(np.mean(g_lo[:, vt_index]))
            if kind == "flicker":
                tail_f += m * m * F_LO
            else:
                tail_w += m * m
        if kind == "flicker":
            if g not in slow_share:
                a3[g] += isf.flicker_a3(s_k, g_lo, F_LO)
            continue
        if dev.startswith("r."):
            res_cov[g] += cj.mean(axis=0)
            continue
        qs = isf.white_a2(s_k, cj[:, 1])
        g_f0 = isf.signed_vectors(cj[:, 1])
        dc_f0 = isf.mean_a2(s_k, g_f0)
        dc_lo = 0.0 if g in slow_share else isf.mean_a2(s_k, g_lo)
        a2[g] += max(qs - dc_f0, 0.0) + dc_lo
    for g, cc in res_cov.items():
        tot = 0.0 if g in slow_share else float(c0 @ cc[0] @ c0)
        for h in range(1, N_HARM + 1):
            tot += 0.5 * (float(cos_h[h - 1] @ cc[h] @ cos_h[h - 1]) + float(sin_h[h - 1] @ cc[h] @ sin_h[h - 1]))
        a2[g] += tot / k2
    return dict(a2=a2, a3=a3, tail_w=tail_w, tail_f=tail_f, n_gen=len(gens), per_phase=per_phase)


def oscillator_noise(run: corner.Run, code: int, v_ctrl: float, tag: str, *, workers: int = 2) -> OscNoise:
    """The free-running oscillator's phase noise at the run's corner and temperature, band `code`,
    vctrl held at v_ctrl (V): the ISF of each noisy tank node from charge kicks in one transient and
    each device's .noise at the cycle's bias points (terms "tank_thermal", "tank_flicker"), plus the
    bias nodes' shares (design review R13) as terms named "vctrl", "vvar", "va", "tail", "vdda".
    At most two ngspice processes at once; raises corner.BenchError on any failed or garbled
    simulation. `tag` prefixes the run folder's file names. `workers`: ngspice processes at once (1
    when the caller already runs one of its own beside it). See the module's description."""
    import time  # noqa: PLC0415
    t_start = time.time()
    est = Estimate(run, code, v_ctrl, tag)
    jobs = [("bias", lambda r: est.bias_op(), []),
            ("isf_a", lambda r: est.isf_run("a", r["bias"]), ["bias"]),
            ("isf_b", lambda r: est.isf_run("b", r["bias"]), ["bias"]),
            ("snap", lambda r: est.snapshot(r["bias"]), ["bias"]),
            ("sens", lambda r: est.sensitivities(r["bias"]), ["bias"]),
            ("biasnoise", lambda r: est.bias_noise(), [])]
    for k in range(K_PHASES):
        jobs.append((f"nz{k:02d}", lambda r, k=k: est.noise_phase(k, r["snap"], 1.0 / r["snap"]["period"]),
                     ["snap"]))
    jobs.append(("vctrlnoise", lambda r: est.vctrl_noise(r["sens"]["c_vctrl"]), ["sens"]))
    if workers not in (1, 2):
        raise BenchError(f"workers {workers}: one or two ngspice processes at once")
    res = pll.run_jobs(jobs, workers=workers)
    try:
        return est.combine(res, time.time() - t_start)
    except MeasureError as err:
        raise BenchError(f"{tag}: {err}") from err
