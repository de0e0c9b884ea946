"""The spur bench's own arithmetic (benches/spur.py), without ngspice: the code's figure, the
offset predicted for a trim code, and the check that every process of a run saw one sample."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spur as bench  # noqa: E402

F_REF = 156.25e6


def test_figure_is_the_largest_of_n_1_to_3_without_the_half_rate_tone():
    kv = 175e6
    c0 = {0.5: 30e-6, 1: 8e-6, 2: 15e-6 + 1e-6j, 3: 18e-6}
    fig, sp = bench.code_figure(c0, kv)
    assert fig == pytest.approx(max(sp[1], sp[2], sp[3]))
    assert sp[0.5] > fig                                   # the larger tone, left out
    assert sp[1] == pytest.approx(20 * math.log10(kv * 8e-6 / F_REF / 2))
    assert sp[3] == pytest.approx(20 * math.log10(kv * 18e-6 / (3 * F_REF) / 2))


def test_offset_prediction_follows_the_up_current():
    base = dict(tau0=-15e-12, w_up=200e-12, slope=100e-6)
    trim = dict(i_up={3: 98e-6, 4: 100e-6, 5: 102e-6})
    # 2 uA more up current for 200 ps is 0.4 fC a cycle: the feedback 4 ps earlier pays it back
    assert bench.predict_tau(5, base, trim) == pytest.approx(-19e-12)
    assert bench.predict_tau(3, base, trim) == pytest.approx(-11e-12)


def test_one_sample_in_every_process():
    fp = {n: 0.8 + 0.01 * k for k, n in enumerate(bench.FP_NAMES)}
    same = [dict(name="a", fp=dict(fp)), dict(name="b", fp={n: v + 5e-6 for n, v in fp.items()})]
    bench.check_fp(same)
    other = dict(name="c", fp=dict(fp, vpreset=fp["vpreset"] + 3e-3))
    with pytest.raises(bench.BenchError):
        bench.check_fp(same + [other])
