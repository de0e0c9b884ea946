"""benches/oscnoise.py without ngspice: the kick plan, the stack's nodes and device groups, and the
assembly of the ISF terms from the phase decks' per-generator densities on synthetic inputs with a
known answer (a resistor's and a device's white noise, a device's flicker, the tail's noise near DC
that belongs to the tail's own term); missing outputs must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import oscnoise  # noqa: E402
from corner import BenchError  # noqa: E402
from measure import isf  # noqa: E402

C, V = 2.0e-12, 0.35
K = 16
X = 2 * np.pi * np.arange(K) / K
NODES = list(oscnoise.ISF_NODES)


def test_kick_plan():
    t_per = 200e-12
    for which, plan in oscnoise.PLAN.items():
        ks = oscnoise.kick_plan(which, t_per)
        counts = {n: c for n, c, _, _ in plan}
        lin = [k for k in ks if k[2] == 2 * oscnoise.KICK_Q]
        assert len(ks) == sum(counts.values()) + len(lin)
        assert 20 <= len(ks) <= 50
        for node, c in counts.items():
            assert sum(1 for k in ks if k[0] == node and k[2] == oscnoise.KICK_Q) == c
        assert len(lin) == len(oscnoise.LIN_AT)
        for i, k in enumerate(ks):
            if k[2] != oscnoise.KICK_Q:       # right after its 1x partner, at the same planned phase
                assert ks[i - 1][0] == k[0] and ks[i - 1][3] == k[3]
        t = np.array([k[1] for k in ks])
        assert np.all(np.diff(t) > oscnoise.GAP - 2 * t_per)
        assert t[0] >= oscnoise.T_RUNIN - t_per
        # the planned phases of a node spread over the whole cycle
        ph = np.sort([k[3] for k in ks if k[0] == plan[0][0] and k[2] == oscnoise.KICK_Q])
        assert np.max(np.diff(np.concatenate([ph, [ph[0] + 1]]))) <= 1.0 / counts[plan[0][0]] + 1e-9


STACK = """.subckt stack vdda vss i_vco vctrl vvar va stup b3 b2 b1 b0 tank_p tank_n ctap div_ip div_in
+ div_qp div_qn
X0 vt tg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 m=240
X4 tank_p tank_n vt vt sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=28
X19 tank_n tank_p vt vt sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=28
X5 net_1 i_vco vss sky130_fd_pr__res_high_po_0p35 l=125
X6 net_1 tg vss sky130_fd_pr__res_high_po_0p35 l=125
X10 gap vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 m=46
X11 tank_p gap sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X12 gap va vss sky130_fd_pr__res_high_po_0p69 l=16
X36 s1 t1g vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=7
X1 div_in g1p s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=5
X29 ctap div_in vss sky130_fd_pr__res_high_po_5p73 l=3
X62 d0n b0 d0p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=5
X63 net_2 bb0 vss sky130_fd_pr__res_high_po_0p69 l=12
X64 d0p net_2 vss sky130_fd_pr__res_high_po_0p69 l=12
X68 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Cw1 tank_p tank_n 1e-15
Cw2 net_1 vss 1e-16
.ends
"""


def test_stack_nodes_and_groups(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(STACK)
    held, groups = oscnoise.stack_nodes(net)
    assert groups["x4"] == groups["x19"] == "pair"
    assert groups["x0"] == groups["x5"] == groups["x6"] == "tail"      # the gate filter's chain too
    assert groups["x10"] == groups["x11"] == groups["x12"] == "varactor"
    assert groups["x36"] == groups["x1"] == groups["x29"] == "ring"
    assert groups["x62"] == groups["x63"] == groups["x64"] == groups["x68"] == "bank"
    assert held["tg"] == "xstack.tg" and held["gap"] == "xstack.gap" and held["div_in"] == "div_in"
    for n in ("vt", "tank_p", "ctap", "vdda", "vss", "vctrl", "va", "i_vco", "b0", "net_1", "net_2"):
        assert n not in held
    assert oscnoise.device_group("m.xstack.x4.msky130_fd_pr__pfet_01v8_lvt", groups) == "pair"
    assert oscnoise.device_group("r.xstack.x5.x0.rbody", groups) == "tail"
    assert oscnoise.device_group("r.xcoil.r1", groups) == "coil"
    assert oscnoise.device_group("q.xbias.xq2.qsky130_fd_pr__pnp_05v5", groups) == "tail"
    assert oscnoise.device_group("m.xobuf.xm1.msky130_fd_pr__nfet_01v8", groups) == "loads"


# ---------------------------------------------------------------------- the ISF terms' assembly

def coefs_and_s():
    """Sensitivities (rad/C): the tank nodes sinusoidal and opposite, vt a constant (a DC ISF, as the
    bench finds it) with a 2nd harmonic, ctap zero."""
    nh = oscnoise.N_HARM
    c = np.zeros((4, 2 * nh + 1))
    c[0, 1] = 1 / (2 * C * V)           # tank_p: cos x
    c[1, 1] = -1 / (2 * C * V)          # tank_n: -cos x
    c[2, 0] = -0.2 / (C * V)            # vt: a mean
    c[2, 3] = 0.05 / (C * V)            # and a little cos 2x
    s = np.stack([isf.fourier_eval(ci, X) for ci in c], axis=1)
    return c, s


PAIR = "onoise.m.xstack.x4.msky130_fd_pr__pfet_01v8_lvt"
TAIL = "onoise.m.xstack.x0.msky130_fd_pr__pfet_01v8_lvt"
COIL = "onoise_r.xcoil.r1"


def phases(g_pair, g_flick, g_tail, d_coil, drop=None):
    """Per-phase outputs: the coil's resistor into tank_p alone (flat in frequency), the pair's
    channel noise (white g_pair(x), flicker g_flick(x)) out of tank_p and into vt, the tail's into
    vt (g_tail, white)."""
    F = oscnoise.N_HARM + 1
    out = []
    for k in range(K):
        cur = {}            # generator -> current vector into the nodes (A/rtHz), at every frequency
        cur[PAIR + ".id"] = np.array([-g_pair[k], 0, g_pair[k], 0])
        cur[PAIR + ".1overf"] = np.array([-g_flick[k], 0, g_flick[k], 0])
        cur[TAIL + ".id"] = np.array([0, 0, g_tail, 0])
        cur[COIL + "_thermal"] = np.array([d_coil, 0, 0, 0])
        ph = {}
        keys = [(n,) for n in NODES] + [(a, b) for i, a in enumerate(NODES) for b in NODES[i + 1:]]
        for key in keys:
            if key == drop:
                continue
            idx = [NODES.index(n) for n in key]
            dens = {g: np.full(F, abs(sum(v[i] for i in idx))) for g, v in cur.items()}
            if "1overf" in dens:
                pass
            # flicker only at F_LO (index 0); white flat
            dens[PAIR + ".1overf"] = dens[PAIR + ".1overf"] * np.array([1.0] + [0.0] * (F - 1))
            dens[PAIR] = np.sqrt(dens[PAIR + ".id"] ** 2 + dens[PAIR + ".1overf"] ** 2)
            dens[TAIL] = dens[TAIL + ".id"]
            dens[COIL] = dens[COIL + "_thermal"]
            dens["onoise_spectrum"] = np.sqrt(sum(v ** 2 for g, v in dens.items() if g.endswith((".id", ".1overf", "_thermal"))))
            ph[key] = dens
        out.append(ph)
    return out


GROUPS = {"x4": "pair", "x0": "tail"}


def test_noise_terms_against_closed_forms():
    c, s = coefs_and_s()
    g_pair = 3e-11 * (1 + np.cos(X)) / 2                 # the pair's noise follows its current
    g_flick = 5e-11 * (1 + np.cos(X)) / 2
    g_tail, d_coil = 2e-11, 2.5e-11
    nt = oscnoise.noise_terms(s, c, phases(g_pair, g_flick, g_tail, d_coil), GROUPS, NODES.index("vt"))
    k2 = 8 * math.pi ** 2
    # the coil's resistor (stationary, flat): mean over the cycle of s_p^2 d^2
    assert nt["a2"]["coil"] == pytest.approx(np.mean(s[:, 0] ** 2) * d_coil ** 2 / k2, rel=1e-9)
    # the pair (cyclostationary, between tank_p and vt): quasi-static mean of ((s_vt - s_p) g)^2
    assert nt["a2"]["pair"] == pytest.approx(np.mean(((s[:, 2] - s[:, 0]) * g_pair) ** 2) / k2, rel=1e-9)
    # its flicker through the mean of its effective ISF
    m = np.mean((s[:, 2] - s[:, 0]) * g_flick)
    assert nt["a3"]["pair"] == pytest.approx(m * m * oscnoise.F_LO / k2, rel=1e-9)
    # the tail: its noise near DC goes to the tail's term (mean current into vt), the ISF keeps the rest
    assert nt["tail_w"] == pytest.approx(g_tail ** 2, rel=1e-12)
    sv = s[:, 2] * g_tail
    assert nt["a2"]["tail"] == pytest.approx((np.mean(sv ** 2) - np.mean(sv) ** 2) / k2, rel=1e-6)
    # a factor of 2 in a density shows as 4 in its term
    nt2 = oscnoise.noise_terms(s, c, phases(g_pair, g_flick, g_tail, 2 * d_coil), GROUPS, NODES.index("vt"))
    assert nt2["a2"]["coil"] == pytest.approx(4 * nt["a2"]["coil"], rel=1e-9)
    assert nt2["a2"]["pair"] == pytest.approx(nt["a2"]["pair"], rel=1e-9)


def test_noise_terms_refuse_a_missing_output():
    c, s = coefs_and_s()
    ph = phases(np.full(K, 1e-11), np.full(K, 1e-11), 1e-11, 1e-11, drop=("tank_p", "vt"))
    with pytest.raises(BenchError):
        oscnoise.noise_terms(s, c, ph, GROUPS, NODES.index("vt"))
    ph = phases(np.full(K, 1e-11), np.full(K, 1e-11), 1e-11, 1e-11)
    del ph[3][("ctap",)][PAIR + ".id"]
    with pytest.raises(BenchError):
        oscnoise.noise_terms(s, c, ph, GROUPS, NODES.index("vt"))


def test_oscnoise_sums_its_terms():
    on = oscnoise.OscNoise(5e9, {"tank_thermal": (2.0, 0.0), "tank_flicker": (0.0, 1e6), "vdda": (1.0, 0.0)}, "test")
    assert on.l_ssb(1e6)[0] == pytest.approx(4e-12)
    assert on.l_dbc(1e6, ["tank_thermal"])[0] == pytest.approx(10 * math.log10(2e-12))
    with pytest.raises(BenchError):
        on.l_ssb(1e6, ["tail"])


def test_coil_lab():
    assert oscnoise.coil_lab() == pytest.approx(0.98e-9)
