"""benches/stackrun.py without ngspice: port parsing, the deck it writes, and its per-plateau
measurements on a synthetic waveform with known answers."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stackrun  # noqa: E402
from stackrun import Step, StackRun, StackRunError  # noqa: E402

STACK_OLD = ".subckt stack vdda vss i_vco vctrl vvar b3 b2 b1 b0 tank_p tank_n ctap div_ip div_in div_qp div_qn\n.ends\n"
STACK_NEW = (".subckt stack vdda vss i_vco vctrl vvar va stup b3 b2 b1 b0 tank_p tank_n ctap\n"
             "+ div_ip div_in div_qp div_qn\n.ends\n")
BIAS_OLD = ".subckt bias vdda vss en i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar\n.ends\n"
BIAS_NEW = ".subckt bias vdda vss en i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup\n.ends\n"
OTHERS = (".subckt outbuf vdda vss ibias inp inn outp outn\n.ends\n"
          ".subckt cml_div2 vddd vss ibias ckp ckn qp qn qbp qbn\n.ends\n"
          ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")


def fake_run(tmp_path, stack=STACK_NEW, bias=BIAS_NEW):
    net = tmp_path / "cells.spice"
    net.write_text(stack + bias + OTHERS)
    hdr = tmp_path / "header.spice"
    hdr.write_text(".temp 27\n.param vdd=1.8\n")
    return SimpleNamespace(netlist=net, header=hdr, dir=tmp_path, vdd=1.8, corner="tt",
                           note=lambda s: None)


def test_ports_follow_the_cells(tmp_path):
    sr = StackRun(fake_run(tmp_path))
    assert sr.stack_ports[5:7] == ["va", "stup"] and sr.stack_ports[-1] == "div_qn"
    assert sr.has_va and sr.has_stup
    sr_old = StackRun(fake_run(tmp_path, STACK_OLD, BIAS_OLD))
    assert not sr_old.has_va


def test_instance_lines_map_by_name(tmp_path):
    sr = StackRun(fake_run(tmp_path))
    path, starts, tstop = sr.deck([Step(7, 0.35, 20e-9, 15e-9), Step(7, 0.40, 5e-9, 4e-9)], "d", None)
    text = path.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("Xstack "))
    assert line.split()[1:8] == ["vdda_stack", "0", "i_vco", "vctrl", "vvar", "va", "stup"]
    bline = next(ln for ln in text.splitlines() if ln.startswith("Xbias "))
    assert bline.split()[-3:-1] == ["va", "stup"]
    assert starts == [0.0, 20e-9] and tstop == pytest.approx(25e-9)
    # code 7 = 0111: b3 low, b0..b2 high, as rail levels into the kit buffers
    assert "Vb3 b3 0 pwl(0 0)" in text and "Vb0 b0 0 pwl(0 1.8)" in text
    # vctrl steps 0.35 -> 0.40 at 20 ns with a 100 ps edge
    assert "Vctl vctrl 0 pwl(0 0.35 2.000000e-08 0.35 2.010000e-08 0.4)" in text
    # no perturbation source unless a step asks for one; no .temp unless asked
    assert "Vp_vvar" not in text and "Ip_vco" not in text and ".temp" not in text


def test_perturbations_and_temperature_are_written(tmp_path):
    sr = StackRun(fake_run(tmp_path))
    steps = [Step(3, 0.85, 20e-9, 15e-9), Step(3, 0.85, 10e-9, 8e-9, dvvar=0.02),
             Step(3, 0.85, 10e-9, 8e-9, dva=0.02), Step(3, 0.85, 10e-9, 8e-9, di_vco=1e-6),
             Step(3, 0.85, 10e-9, 8e-9, vdda=1.85)]
    text = sr.deck(steps, "p", -40.0)[0].read_text()
    assert ".temp -40" in text and "temperature set by this deck" in text
    assert "Vp_vvar vvar_s vvar pwl(" in text and "Vp_va va_s va pwl(" in text
    assert "Ip_vco i_vco 0 pwl(" in text
    assert "Vdda vdda 0 pwl(0 1.8 5.000000e-08 1.8 5.010000e-08 1.85)" in text
    xs = next(ln for ln in text.splitlines() if ln.startswith("Xstack ")).split()
    assert xs[5:7] == ["vvar_s", "va_s"]


def test_unknown_port_or_a_lone_new_port_fails(tmp_path):
    with pytest.raises(StackRunError, match="only"):
        StackRun(fake_run(tmp_path, STACK_NEW, BIAS_OLD))
    odd = STACK_OLD.replace("div_qn\n", "div_qn extra\n")
    sr = StackRun(fake_run(tmp_path, odd, BIAS_OLD))
    with pytest.raises(StackRunError, match="extra"):
        sr.deck([Step(0, 0.35, 20e-9, 15e-9)], "x", None)
    with pytest.raises(StackRunError, match="definitions"):
        StackRun(fake_run(tmp_path, "", BIAS_OLD))


def test_step_validation():
    with pytest.raises(StackRunError):
        Step(16, 0.5, 10e-9, 5e-9)
    with pytest.raises(StackRunError):
        Step(3, 0.5, 10e-9, 10e-9)
    with pytest.raises(StackRunError):
        Step(3, 5.0, 10e-9, 5e-9)


# ---- the per-plateau measurement on a synthetic waveform

FT = 5.0e9


def synthetic(t_end=60e-9, dt=2e-12, v_step_at=30e-9, c_vctrl=600e-15, dv=0.05, tau=1e-9,
              div_ratio=2.0):
    """Tank at 5 GHz with 0.35 V peak on tank_p and 0.30 V on tank_n (the least is 0.30), the
    divider at FT / div_ratio, the buffer with 0.8 Vppd, supplies with known currents, and vctrl
    stepping by dv at v_step_at, its source delivering c_vctrl * dv with time constant tau plus a
    large ripple at 2 FT."""
    t = np.arange(0, t_end, dt)
    ph = 2 * np.pi * FT * t
    w = {"time": t,
         "v(tank_p)": 0.7 + 0.35 * np.sin(ph), "v(tank_n)": 0.7 - 0.30 * np.sin(ph),
         "v(div_ip)": 0.45 + 0.4 * np.tanh(3 * np.sin(ph / div_ratio - 0.6)),
         "v(div_in)": 0.45 - 0.4 * np.tanh(3 * np.sin(ph / div_ratio - 0.6)),
         "v(clk_out_p)": 1.4 + 0.2 * np.sin(ph - 1), "v(clk_out_n)": 1.4 - 0.2 * np.sin(ph - 1),
         "v(vdda)": np.full(t.size, 1.8), "v(tmon)": np.full(t.size, 27.0)}
    on = t >= v_step_at
    w["v(vctrl)"] = 0.60 + dv * on
    # the source's current flows into its + node: the charge delivered to vctrl is -integral
    i_step = np.where(on, c_vctrl * dv / tau * np.exp(-(t - v_step_at) / tau), 0.0)
    w["i(vctl)"] = -i_step + 2e-4 * np.sin(2 * ph)
    for k, am in enumerate(stackrun.SUPPLIES.values()):
        w[f"i({am})"] = np.full(t.size, (k + 1) * 1e-3)
    return w


def test_plateau_known_answers(tmp_path):
    sr = StackRun(fake_run(tmp_path))
    w = synthetic()
    steps = [Step(7, 0.60, 30e-9, 20e-9), Step(7, 0.65, 30e-9, 20e-9)]
    p = sr._plateau(w, steps, [0.0, 30e-9], 1, r15=False)
    assert p.oscillating and p.f_hz == pytest.approx(FT, rel=1e-6)
    assert p.swing_vpk == pytest.approx(0.30, rel=1e-3)            # the lesser side, tank_n
    assert p.swing_p_vpk == pytest.approx(0.35, rel=1e-3)
    assert p.out_vppd == pytest.approx(0.8, rel=1e-3)
    assert p.c_vctrl_f == pytest.approx(600e-15, rel=0.01)          # the ripple integrates out
    assert p.divides and not p.div.r15
    assert p.i_ma["stack"] == pytest.approx(1.0) and p.i_ma["logic"] == pytest.approx(5.0)
    assert abs(p.df_halves_hz) < 1e3
    # the run-in has no step into it: no capacitance
    p0 = sr._plateau(w, steps, [0.0, 30e-9], 0, r15=False)
    assert p0.c_vctrl_f is None


def test_plateau_capacitance_sign_follows_the_step(tmp_path):
    sr = StackRun(fake_run(tmp_path))
    w = synthetic(dv=-0.05)
    steps = [Step(7, 0.65, 30e-9, 20e-9), Step(7, 0.60, 30e-9, 20e-9)]
    p = sr._plateau(w, steps, [0.0, 30e-9], 1, r15=False)
    assert p.c_vctrl_f == pytest.approx(600e-15, rel=0.01)


def test_plateau_reads_a_wrong_ratio_and_a_dead_tank(tmp_path):
    sr = StackRun(fake_run(tmp_path))
    w = synthetic(div_ratio=2.5)
    steps = [Step(7, 0.60, 30e-9, 20e-9), Step(7, 0.65, 30e-9, 20e-9)]
    p = sr._plateau(w, steps, [0.0, 30e-9], 1, r15=False)
    assert not p.divides
    w = synthetic()
    for k in ("v(tank_p)", "v(tank_n)"):
        w[k] = 0.7 + 0.005 * np.sin(2 * np.pi * FT * w["time"])
    p = sr._plateau(w, steps, [0.0, 30e-9], 1, r15=False)
    assert not p.oscillating and p.f_hz is None and p.div is None


def test_r15_on_a_long_plateau(tmp_path):
    sr = StackRun(fake_run(tmp_path))
    w = synthetic(t_end=150e-9, dt=4e-12, v_step_at=20e-9)
    steps = [Step(7, 0.60, 20e-9, 10e-9), Step(7, 0.65, 130e-9, 20e-9)]
    p = sr._plateau(w, steps, [0.0, 20e-9], 1, r15=True)
    assert p.div.r15 and p.divides and p.div.window_s >= 100e-9
