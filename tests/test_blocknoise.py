"""Known-answer cases for the jitter budget's block-noise readers (benches/blocknoise.py): the .noise
spectrum file, an edge's slew, the chain run's file, the clock's level at an output edge, and a
failed job that must fail the budget."""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocknoise as bn  # noqa: E402
from corner import BenchError  # noqa: E402
from model.jitter import edge_sigma  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"


def test_spectrum_of_known_integral():
    # 10 nV/sqrt(Hz) with a pole at 1 GHz, 1 kHz-100 GHz: 1e-7 (atan(100) - atan(1e-6)) V^2
    f, s = bn.read_spectrum(CASES / "flat_pole.txt")
    assert f.size == 81 and s[0] == pytest.approx(1e-16)
    want = math.sqrt(1e-7 * (math.atan(100) - math.atan(1e-6))) / 1e10
    assert edge_sigma(f, s, 1e10) == pytest.approx(want, rel=0.01)


@pytest.mark.parametrize("name", ["garbled.txt", "not_noise.txt", "missing.txt"])
def test_garbled_or_missing_spectrum_fails(name):
    with pytest.raises(BenchError):
        bn.read_spectrum(CASES / name)


def trapezoid(rise=60e-12, fall=120e-12, period=1e-9, dt=4e-12, n=10, slow_one=None):
    """A 1.8 V clock: rising in `rise`, high, falling in `fall`, low; edge k rising in slow_one[1]
    instead where slow_one = (k, rise)."""
    t = np.arange(0, n * period + 1e-15, dt)
    k = np.floor(t / period + 1e-9).astype(int)
    ph = t - k * period
    r = np.full(t.size, rise)
    if slow_one is not None:
        r[k == slow_one[0]] = slow_one[1]
    v = np.where(ph < r, ph / r * 1.8, np.where(ph < 500e-12, 1.8,
                 np.where(ph < 500e-12 + fall, 1.8 - (ph - 500e-12) / fall * 1.8, 0.0)))
    return t, v


def test_slew_of_known_edges():
    t, v = trapezoid()
    rise, n = bn.slew(t, v, 0.9, "rise")
    fall, _ = bn.slew(t, v, 0.9, "fall")
    assert rise == pytest.approx(1.8 / 60e-12, rel=0.01) and n >= 8
    # the falling edges are half as fast: a swapped edge shows as a factor of 2
    assert fall == pytest.approx(1.8 / 120e-12, rel=0.01)
    # from t_from on only
    _, n2 = bn.slew(t, v, 0.9, "rise", t_from=5e-9)
    assert n2 < n


def test_slew_refuses_an_unsteady_train_and_too_few_edges():
    t, v = trapezoid(slow_one=(4, 120e-12))
    with pytest.raises(BenchError):
        bn.slew(t, v, 0.9, "rise")
    t, v = trapezoid(n=2)
    with pytest.raises(BenchError):
        bn.slew(t, v, 0.9, "rise")
    with pytest.raises(BenchError):
        bn.slew(t, np.full(t.size, 1.8), 0.9, "rise")


def test_chain_file_is_the_last_attempt(tmp_path):
    run = SimpleNamespace(dir=tmp_path)
    with pytest.raises(BenchError):
        bn.chain_file(run, 8)
    for name in ("chain_c8.txt", "chain_c8_2.txt", "chain_c9_3.txt", "chain_c8_x.txt"):
        (tmp_path / name).write_text("")
    assert bn.chain_file(run, 8).name == "chain_c8_2.txt"


def test_last_attempt_of_the_offset_run(tmp_path):
    run = SimpleNamespace(dir=tmp_path)
    with pytest.raises(BenchError):
        bn.last_attempt(run, "pfd_offset")
    for name in ("pfd_offset_1.txt", "pfd_offset_3.txt", "pfd_offset_2.txt", "pfd_offset_x.txt"):
        (tmp_path / name).write_text("")
    assert bn.last_attempt(run, "pfd_offset").name == "pfd_offset_3.txt"


def test_clock_level_at_the_output_edge():
    # a 0.4 V-peak differential sinusoid clock; the output rises 60 degrees after the clock's rising
    # crossing: the clock is then at 0.4 sin(60 deg), 0.2 sin(60 deg) a pin
    t = np.arange(0, 20e-9, 1e-12)
    f = 2.5e9
    clk = 0.4 * np.sin(2 * np.pi * f * t)
    out = np.sin(2 * np.pi * f / 2 * (t - 1 / (6 * f)))
    assert bn.clock_level(t, clk, out) == pytest.approx(0.2 * math.sin(math.pi / 3), rel=0.01)


def test_a_failed_job_fails_the_budget():
    run = SimpleNamespace(corner="tt", temp=27.0, dir=Path("."))
    res = {"jit_pump": bn.Failed(BenchError("noise_pump.sp: ngspice failed")), "jit_div": {}, "jit_pfd": {},
           "jit_buf": {}, "jit_osc": None}
    with pytest.raises(BenchError, match="noise_pump.sp"):
        bn.figures(run, print, res, {}, {}, None)
    with pytest.raises(BenchError, match="jit_osc"):
        bn.figures(run, print, {"jit_pump": {}, "jit_div": {}, "jit_pfd": {}, "jit_buf": {}}, {}, {}, None)
    job = bn._kept(lambda r: bn.read_spectrum(CASES / "garbled.txt"))
    assert isinstance(job({}), bn.Failed)
