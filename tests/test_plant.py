"""Known-answer cases for the controller's plant (model/plant.py)."""

import json
import math

import numpy as np
import pytest

from model.loop import Filter, LoopParams
from model.plant import ExactFilter, Plant, PlantError, PlantTables, Profile

F_REF = 156.25e6
V = [round(0.35 + 0.05 * k, 3) for k in range(21)]


def line(code, temp, f0=5.0e9, v0=0.698, kv=210e6, step=60e6, drift=-2.3e6):
    return (list(V), [f0 + kv * (v - v0) - step * (code - 7) + drift * (temp - 27.0) for v in V])


def tables(**kw):
    base = dict(corner="test", icp_up=100e-6, icp_dn=100e-6, t_rst=0.2e-9, r1=26.4e3, c1=9.97e-12,
                c2=0.77e-12, i_leak=0.0, t_offset=0.0,
                tuning={t: {c: line(c, t) for c in range(16)} for t in (-40.0, 125.0)},
                t_start=0.0, tau_preset=0.2e-6)
    base.update(kw)
    return PlantTables(**base)


def flat(f_out=32 * F_REF, **kw):
    """Every code runs exactly f_out whatever vctrl: the feedback keeps the phase it starts with."""
    return tables(tuning={27.0: {c: (list(V), [f_out] * len(V)) for c in range(16)}}, **kw)


# ------------------------------------------------------------------ filter

def test_filter_matches_model_filter_and_conserves_charge():
    p = LoopParams(f_ref=F_REF, n_div=32, icp_up=1e-4, icp_dn=1e-4, t_rst=0.2e-9, r1=26.4e3,
                   c1=9.97e-12, c2=0.77e-12, v_table=[0, 1], f_table=[1, 1])
    ex, ref = ExactFilter(p), Filter(p)
    for i, h in ((100e-6, 0.37e-9), (-100e-6, 3.1e-9), (0.0, 40e-9), (5e-6, 1e-6)):
        x = np.array([0.9, 0.6, 0.0])
        want = ref.step(x, i, h)
        vc, v1, vm = ex.step(0.9, 0.6, i, h)
        assert vc == pytest.approx(want[0], abs=1e-9)
        assert v1 == pytest.approx(want[1], abs=1e-9)
        assert vm == pytest.approx(want[2] / h, abs=1e-9)
        # the charge on C1 + C2 grows by i h exactly
        q0 = p.c1 * 0.6 + p.c2 * 0.9
        assert p.c1 * v1 + p.c2 * vc - q0 == pytest.approx(i * h, abs=1e-22)
    # a steady current: vc - v1 settles at i R1 C1 / (C1 + C2) (1.234 V for 50 uA)
    vc, v1, _ = ex.step(0.5, 0.5, 50e-6, 2e-6)
    assert vc - v1 == pytest.approx(50e-6 * 26.4e3 * 9.97 / 10.74, rel=1e-6)


# ------------------------------------------------------------------ tuning tables

def test_interpolation_in_vctrl_and_temperature():
    tb = tables()
    # on a grid point, between two, and halfway between the temperature tables
    assert tb.freq(7, 0.70, -40.0) == pytest.approx(5.0e9 + 210e6 * 0.002 + 2.3e6 * 67, rel=1e-12)
    assert tb.freq(7, 0.725, -40.0) == pytest.approx(0.5 * (tb.freq(7, 0.70, -40.0) + tb.freq(7, 0.75, -40.0)))
    mid = 0.5 * (-40.0 + 125.0)
    assert tb.freq(3, 0.9, mid) == pytest.approx(0.5 * (tb.freq(3, 0.9, -40.0) + tb.freq(3, 0.9, 125.0)))
    # unequal tables: the weight follows the temperature, not the order given
    tb2 = tables(tuning={125.0: {0: ([0.3, 1.4], [4.0e9, 4.0e9])}, -40.0: {0: ([0.3, 1.4], [5.0e9, 5.0e9])}})
    assert tb2.freq(0, 0.85, 1.25) == pytest.approx(4.75e9)     # a quarter of the way from -40 C
    # code sense of the synthetic line: a higher code is a lower frequency
    assert tb.freq(8, 0.85, 27.0) < tb.freq(7, 0.85, 27.0)


def test_never_extrapolated():
    tb = tables()
    with pytest.raises(PlantError, match="outside the tables"):
        tb.freq(7, 0.85, 125.5)
    with pytest.raises(PlantError, match="outside the tables"):
        tb.freq(7, 0.85, -41.0)
    narrow = tables(tuning={27.0: {7: ([0.6, 0.65, 0.7], [4.98e9, 4.99e9, 5.0e9])}})
    with pytest.raises(PlantError, match="outside its table"):
        narrow.freq(7, 0.75, 27.0)


def test_single_point_code_serves_the_search_only():
    tun = {t: {c: line(c, t) for c in range(16)} for t in (-40.0, 125.0)}
    tun[125.0][3] = ([0.85], [tables().freq(3, 0.85, 125.0)])
    tb = tables(tuning=tun)
    assert tb.freq(3, 0.85, 125.0, preset=True) == pytest.approx(tables().freq(3, 0.85, 125.0))
    with pytest.raises(PlantError, match=r"code 3 at 125\.0 C has only its frequency at vpreset"):
        tb.freq(3, 0.85, 100.0)
    with pytest.raises(PlantError, match="code 3 at 125.0 C"):
        tb.loop_params(3, 27.0, F_REF)
    # the plant: preset high on code 3 runs; the loop closed on it raises
    p = Plant(tb, f_ref=F_REF, temp=100.0, vc0=0.85)
    for _ in range(50):
        p.advance(1, 3, 1, 0, 4)
    with pytest.raises(PlantError, match="code 3 at 125.0 C"):
        for _ in range(5):
            p.advance(1, 3, 0, 1, 4)


def test_missing_table_and_garbled_file(tmp_path):
    tb = tables(tuning={27.0: {c: line(c, 27.0) for c in range(15)}})
    with pytest.raises(PlantError, match="code 15 has no table at 27.0 C"):
        tb.freq(15, 0.85, 27.0)
    with pytest.raises(PlantError, match="increase"):
        tables(tuning={27.0: {7: ([0.9, 0.8], [5e9, 5.1e9])}})
    with pytest.raises(PlantError, match="positive"):
        tables(r1=-1.0)
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(PlantError, match="cannot read"):
        PlantTables.from_json(bad)
    short = tmp_path / "short.json"
    d = json.loads(json.dumps({"corner": "x", "icp_up": 1e-4}))
    short.write_text(json.dumps(d))
    with pytest.raises(PlantError):
        PlantTables.from_json(short)


def test_json_round_trip(tmp_path):
    tb = tables(t_start=math.inf, sources={"tuning": "run X"})
    path = tmp_path / "t.json"
    tb.to_json(path, comment="synthetic")
    back = PlantTables.from_json(path)
    assert back == tb
    assert back.t_start == math.inf and back.tuning[125.0][4] == tb.tuning[125.0][4]


def test_lockdet_delay_by_temperature(tmp_path):
    """Measured delays interpolate linearly in temperature, are never extrapolated, survive the
    file, and refuse garbled entries; without them t_lockdet serves everywhere."""
    assert tables().lockdet_delay(80.0) == 1.1e-9
    tb = tables(t_lockdet_at={125.0: 1.3e-9, "-40": 0.9e-9})
    assert list(tb.t_lockdet_at) == [-40.0, 125.0]
    assert tb.lockdet_delay(-40.0) == pytest.approx(0.9e-9)
    assert tb.lockdet_delay(42.5) == pytest.approx(1.1e-9)
    assert tb.lockdet_delay(125.0) == pytest.approx(1.3e-9)
    with pytest.raises(PlantError, match="outside"):
        tb.lockdet_delay(130.0)
    path = tmp_path / "t.json"
    tb.to_json(path)
    assert PlantTables.from_json(path) == tb
    for bad in ({27.0: 0.0}, {27.0: "x"}, {"warm": 1e-9}, [1e-9]):
        with pytest.raises(PlantError):
            tables(t_lockdet_at=bad)


def test_lockdet_window_follows_the_temperature():
    """A feedback edge 1.0 ns late reads unclean with a 1.1 ns delay (0.2 ns reset: 0.9 ns of
    window) and clean where the measured delay at the plant's temperature is 1.3 ns."""
    for at, lk in (({}, 0), ({-40.0: 1.3e-9, 125.0: 1.3e-9}, 1)):
        tb = flat(t_lockdet_at=at)
        p = Plant(tb, f_ref=F_REF, temp=27.0, vc0=0.85)
        p.advance(1, 7, 0, 1, 4)
        delay = (1.0e-9 - p.t) % (1 / F_REF) or 1 / F_REF
        p.phi = 32 - delay * tb.freq(7, 0.85, 27.0)
        run(p, 0.3e-6)
        assert p.levels["lk"] == lk


def test_boost_uses_the_boosted_currents():
    """With boost high the pump delivers the boosted currents: from the same late feedback (0.1 ns,
    held by flat tables) the filter takes twice the charge (C1 v1 + C2 vc) a cycle; boost on tables
    without boosted currents raises."""
    per_cycle = {}
    for boost in (0, 1):
        tb = flat(icp_up_boost=200e-6, icp_dn_boost=200e-6)
        p = Plant(tb, f_ref=F_REF, temp=27.0, vc0=0.85)
        p.advance(1, 7, 0, 1, 4)
        delay = (0.1e-9 - p.t) % (1 / F_REF) or 1 / F_REF
        p.phi = 32 - delay * tb.freq(7, 0.85, 27.0)
        qs = []
        while p.t < 0.05e-6:
            p.advance(1, 7, 0, 1, 4, boost)
            qs.append(tb.c1 * p.v1 + tb.c2 * p.vc)
        per_cycle[boost] = (qs[-1] - qs[1]) / (len(qs) - 2)
    # up for 0.1 ns + t_rst, down for t_rst: 10 fC a cycle at 100 uA, 20 fC at 200 uA
    assert per_cycle[0] == pytest.approx(10e-15, rel=0.02)
    assert per_cycle[1] == pytest.approx(20e-15, rel=0.02)
    p = Plant(flat(), f_ref=F_REF, temp=27.0, vc0=0.85)
    with pytest.raises(PlantError, match="boosted"):
        p.advance(1, 7, 0, 1, 4, 1)


# ------------------------------------------------------------------ the loop

def run(p, t_end, en=1, band=7, preset=0, pfd_en=1, trim=4):
    events = []
    while p.t < t_end:
        events += p.advance(en, band, preset, pfd_en, trim)
    return events


def test_frequency_step_settles_on_the_table():
    """From the search's landing (vctrl 0.85 V on code 7, 32 MHz fast) the loop settles where the
    table runs 5.00 GHz: 0.698 V, in a few microseconds, with no unclean sample at the end."""
    tb = tables()
    p = Plant(tb, f_ref=F_REF, temp=27.0, vc0=0.85)
    run(p, 0.5e-6, preset=1, pfd_en=0)
    assert p.vc == pytest.approx(0.85, abs=1e-3)
    run(p, 8e-6)
    assert p.vc == pytest.approx(0.698, abs=1e-3)
    rt, vc = np.array(p.rec_t), np.array(p.rec_vc)
    settled = rt[np.nonzero(np.abs(vc - 0.698) > 5e-3)[0][-1]]
    assert 0.5e-6 < settled < 4e-6
    f = np.array(p.rec_f)[rt > 6e-6]
    assert abs(f.mean() / 5.0e9 - 1) < 1e-6
    assert sum(np.array(p.rec_unclean)[rt > 6e-6]) == 0


@pytest.mark.parametrize("offset, qu, qd", [(+1.5e-9, True, False), (-1.5e-9, False, True), (0.0, False, False)])
def test_lockdet_samples(offset, qu, qd):
    """A feedback edge 1.5 ns late leaves up high at the reference + 1.1 ns; 1.5 ns early leaves
    dn high at the feedback + 1.1 ns (the reset after the reference has not come yet): both
    unclean, each from its own sample; aligned edges read clean. The tri-state detector pairs edges
    in the order they come, so for the early case the reference starts 1.5 ns after a feedback
    edge (before it, the oscillator runs alone)."""
    tb = flat()
    t_ref = 1 / F_REF
    t1 = 50e-9 if offset < 0 else 0.0
    p = Plant(tb, ref=[(0.0, "stop", F_REF), (t1, "run", F_REF)] if t1 else None,
              f_ref=F_REF, temp=27.0, vc0=0.85)
    p.advance(1, 7, 0, 1, 4)
    # feedback edges at t1 + offset + k t_ref from now on (5.00 GHz exactly: they keep their place)
    delay = (t1 + offset - p.t) % t_ref or t_ref
    p.phi = 32 - delay * tb.freq(7, 0.85, 27.0)
    run(p, 0.3e-6)
    us, ds = [], []
    while p.t < 0.4e-6:
        p.advance(1, 7, 0, 1, 4)
        us.append(p.qu)
        ds.append(p.qd)
    assert all(u == qu for u in us) and all(d == qd for d in ds)
    assert p.levels["lk"] == (0 if (qu or qd) else 1)
    pe = np.array(p.pe[-10:])
    assert pe == pytest.approx(offset, abs=2e-12)


def test_pump_clamps_at_the_window():
    """A dead oscillator with the reference running: up is never reset, vctrl rises and stops at
    1.35 V; a stopped reference with the oscillator running: dn stays on, vctrl stops at 0.35 V."""
    tb = tables()
    p = Plant(tb, f_ref=F_REF, temp=27.0, t_start=math.inf, vc0=0.85)
    run(p, 2e-6)
    assert p.vc == pytest.approx(1.35, abs=1e-12)
    assert max(p.rec_vc) <= 1.35 + 1e-12
    p2 = Plant(tb, ref=[(0.0, "run", F_REF), (0.2e-6, "stop", F_REF)], temp=27.0, vc0=0.85)
    run(p2, 2e-6)
    assert p2.vc == pytest.approx(0.35, abs=1e-12)
    assert p2.levels["lk"] == 0


def test_trim_moves_the_up_current():
    """Feedback 1 ns late on a flat table: each cycle the pump delivers Icp_up (1 ns + t_rst) -
    Icp_dn t_rst = 100 fC at trim 4, and 103.84 fC at trim 6 (2 x 1.6 % more up current); the charge
    on C1 + C2 counts it exactly."""
    got = []
    for trim in (4, 6):
        tb = flat()
        p = Plant(tb, f_ref=F_REF, temp=27.0, vc0=0.5)
        p.advance(1, 7, 0, 1, trim)
        p.phi = 32 - 1e-9 * tb.freq(7, 0.85, 27.0)
        q0 = tb.c1 * p.v1 + tb.c2 * p.vc
        for _ in range(40):
            p.advance(1, 7, 0, 1, trim)
        got.append((tb.c1 * p.v1 + tb.c2 * p.vc - q0) / 40)
    assert got[0] == pytest.approx(100e-15, rel=1e-3)
    assert got[1] == pytest.approx(103.84e-15, rel=1e-3)


def test_preset_time_constant():
    p = Plant(tables(), f_ref=F_REF, temp=27.0, vc0=0.35)
    run(p, 0.2e-6, preset=1, pfd_en=0)
    # one time constant: 63.2 % of the way from 0.35 to 0.85 V
    assert p.vc == pytest.approx(0.85 - 0.5 * math.exp(-p.t / 0.2e-6), abs=1e-6)


def test_reference_modes_and_comparator():
    """clk_ref2 toggles on each reference edge and holds when the reference stops or is held;
    vhi and vlo follow vctrl."""
    tb = tables()
    ref = [(0.0, "run", F_REF), (1e-6, "high", F_REF), (2e-6, "run", F_REF), (3e-6, "low", F_REF)]
    p = Plant(tb, ref=ref, temp=27.0, t_start=math.inf, vc0=0.85)
    ev = run(p, 4e-6, pfd_en=0)
    clk = [(t, v) for t, n, v in ev if n == "clk"]
    assert sum(1 for t, _ in clk if t < 1e-6) == math.ceil(1e-6 * F_REF)
    # held high from 1 us (one event at most, at 1 us), edges again from 2 us, held low from 3 us
    held = [(t, v) for t, v in clk if 1e-6 <= t < 2e-6]
    assert held in ([], [(1e-6, 1)])
    assert p.levels["clk"] == 0 and all(t <= 3e-6 for t, _ in clk)
    assert sum(1 for t, _ in clk if 2e-6 <= t < 3e-6) == math.ceil(1e-6 * F_REF)
    p2 = Plant(tb, f_ref=F_REF, temp=27.0, t_start=math.inf, vc0=0.85)
    run(p2, 2e-6)                             # up held on: vctrl climbs past 1.20 V
    assert p2.levels["vhi"] == 1 and p2.levels["vlo"] == 0
    p3 = Plant(tb, ref=[(0.0, "stop", F_REF)], temp=27.0, vc0=0.85)
    run(p3, 2e-6)
    assert p3.levels["vlo"] == 1 and p3.levels["vhi"] == 0


def test_profile():
    pr = Profile([(1e-6, 20.0), (0.0, -40.0)])
    assert pr(0.5e-6) == pytest.approx(-10.0)
    assert pr(-1.0) == -40.0 and pr(1.0) == 20.0


# ------------------------------------------------------------------ the controller's API

def test_api_refuses_tables_it_cannot_use(tmp_path):
    from benches.logic.api import cold_start
    with pytest.raises(PlantError, match="outside the tables"):
        cold_start(tables(), F_REF, 130.0, tmp_path)
    with pytest.raises(PlantError, match="PlantTables"):
        cold_start({"corner": "tt"}, F_REF, 27.0, tmp_path)


def test_api_cold_start(tmp_path):
    """The RTL closed around the plant at 156.25 MHz, 27 C: lock in 20-40 us (two START windows,
    five search windows of 3.3 us, then acquisition: about 26 us)."""
    import shutil
    from benches.logic.api import cold_start
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed: the controller's API cannot run")
    t = cold_start(tables(), F_REF, 27.0, tmp_path)
    assert 20e-6 < t < 40e-6
    # the landing code (7) measured at vpreset only: the closed loop must fail loudly, naming it
    tun = {t: {c: line(c, t) for c in range(16)} for t in (-40.0, 125.0)}
    for t in tun:
        tun[t][7] = ([0.85], [line(7, t)[1][10]])
    with pytest.raises(PlantError, match="code 7 at -40.0 C has only its frequency at vpreset"):
        cold_start(tables(tuning=tun), F_REF, 27.0, tmp_path)
