"""The vco, ilfd and startup benches' own arithmetic, without ngspice: the ilfd's claimed range, the
start-up time from a synthetic start-up record, the stack's pair found by its connection."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ilfd  # noqa: E402
import startup  # noqa: E402
import stackrun  # noqa: E402
from measure import MeasureError  # noqa: E402

G = 1e9


def test_claimed_range_all_divide():
    pts = [(4.60 * G, True), (4.75 * G, True), (4.88 * G, True), (4.95 * G, True), (5.20 * G, True)]
    assert ilfd.claimed_range(pts) == (4.60 * G, 5.20 * G)


def test_claimed_range_stops_at_the_first_failure_each_way():
    pts = [(4.60 * G, True), (4.68 * G, False), (4.75 * G, True), (4.88 * G, True),
           (4.95 * G, True), (5.05 * G, False), (5.20 * G, True)]
    lo, hi = ilfd.claimed_range(pts)
    assert lo == 4.75 * G and hi == 4.95 * G
    # the same points in another order give the same answer
    assert ilfd.claimed_range(pts[::-1]) == (lo, hi)


def test_claimed_range_a_failure_at_the_same_frequency_counts():
    # two codes reach 4.75 GHz; one of them does not divide there: the range ends above it
    pts = [(4.60 * G, True), (4.75 * G, True), (4.75 * G, False), (4.88 * G, True), (4.95 * G, True)]
    assert ilfd.claimed_range(pts)[0] == 4.88 * G


def test_claimed_range_nothing_near_the_middle():
    pts = [(4.60 * G, True), (4.88 * G, False), (4.95 * G, True), (5.2 * G, True)]
    lo, hi = ilfd.claimed_range(pts)
    assert lo == 4.9 * G and hi == 5.2 * G        # nothing claimed below 4.9: a failing f_low
    assert ilfd.claimed_range([(4.95 * G, False)]) == (4.9 * G, 4.9 * G)


def test_claimed_range_garbled():
    with pytest.raises(MeasureError):
        ilfd.claimed_range([])
    with pytest.raises(MeasureError):
        ilfd.claimed_range([(float("nan"), True)])


def record(t_rise=300e-9, t_div=None, final=0.35, t_end=700e-9, dt=10e-12, div_ratio=2.0):
    """A tank whose swing rises as a ramp to `final` at t_rise, and a divided clock that divides by
    2 from t_div on (by 3 before it)."""
    t = np.arange(0, t_end, dt)
    f = 4.9e9
    env = final * np.clip((t - 100e-9) / (t_rise - 100e-9), 0.002, 1.0)
    vt = env * np.sin(2 * np.pi * f * t)
    ph = np.where(t < (t_div or 0), 2 * np.pi * f * t / 3, 2 * np.pi * f * t / div_ratio)
    vd = np.sin(ph)
    return t, vt, vd


def test_start_time_known_answer():
    t, vt, vd = record(t_rise=300e-9)
    r = startup.start_time(t, vt, vd)
    # the envelope crosses 90 % at 100 + 0.9 x 200 = 280 ns (1 ns bins)
    assert r["t90"] == pytest.approx(280e-9, abs=1.5e-9)
    assert r["final"] == pytest.approx(0.35, rel=1e-3) and r["settled"]
    assert r["r15"].locked and r["t_div"] < r["t90"]


def test_start_time_waits_for_the_divider():
    t, vt, vd = record(t_rise=300e-9, t_div=400e-9)
    r = startup.start_time(t, vt, vd)
    assert r["t_div"] == pytest.approx(400e-9, abs=2e-9)
    assert max(r["t90"], r["t_div"]) == r["t_div"]


def test_start_time_divider_never_divides():
    t, vt, vd = record(div_ratio=2.5)
    r = startup.start_time(t, vt, vd)
    assert math.isinf(r["t_div"]) and not r["r15"].locked


def test_start_time_unsettled_and_garbled():
    t, vt, vd = record(t_rise=690e-9)
    assert not startup.start_time(t, vt, vd)["settled"]
    with pytest.raises(MeasureError):
        startup.envelope(t[::2000], vt[::2000], t[0], t[-1])       # too few samples a bin


def test_pair_source_by_connection(tmp_path):
    net = tmp_path / "c.spice"
    net.write_text(".subckt stack vdda vss tank_p tank_n\n"
                   "XA tank_p tank_n node_s node_s sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35\n"
                   "XB tank_n tank_p node_s node_s sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35\n"
                   "XC other tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends\n")
    assert stackrun.pair_source(net) == "node_s"
    net.write_text(".subckt stack vdda vss tank_p tank_n\n.ends\n")
    with pytest.raises(stackrun.StackRunError):
        stackrun.pair_source(net)


import vco  # noqa: E402


def band(f_at_035, kvco=240e6):
    return {round(0.35 + 0.05 * k, 4): f_at_035 + kvco * 0.05 * k for k in range(21)}


def test_overlap_known_answer():
    # bands 240 MHz wide, 60 MHz apart: the lower band's top is 180 MHz above the upper's bottom,
    # 300 % of a step
    curves = {7: band(4.90e9), 8: band(4.84e9)}
    ov, c, step, _ = vco.overlap(curves)
    assert c == 7 and step == pytest.approx(60e6) and ov == pytest.approx(300.0)


def test_overlap_picks_the_least_in_either_order():
    # 240 MHz bands; steps of 60 MHz (300 %) and 120 MHz (100 %), the wider step first or last
    a = {7: band(4.90e9), 8: band(4.84e9), 9: band(4.72e9)}
    b = {7: band(4.90e9), 8: band(4.78e9), 9: band(4.72e9)}
    ov_a, c_a, st_a, _ = vco.overlap(a)
    ov_b, c_b, st_b, _ = vco.overlap(b)
    assert (c_a, c_b) == (8, 7)
    assert ov_a == pytest.approx(100.0) and ov_b == pytest.approx(100.0)
    assert st_a == pytest.approx(120e6) and st_b == pytest.approx(120e6)


def test_overlap_gap_is_negative_and_garbled_fails():
    curves = {3: band(5.30e9, kvco=40e6), 4: band(5.20e9, kvco=40e6)}   # 40 MHz wide, 100 MHz apart
    ov, _, step, _ = vco.overlap(curves)
    assert step == pytest.approx(100e6) and ov == pytest.approx(-60.0)
    with pytest.raises(MeasureError):
        vco.overlap({3: band(5.3e9)})
    with pytest.raises(MeasureError):
        vco.overlap({3: band(5.0e9), 4: band(5.1e9)})      # the higher code above: not a bank step
    with pytest.raises(MeasureError):
        vco.overlap({3: {0.35: 5.1e9}, 4: {0.40: 5.0e9}})


# ---------------------------------------------------------------- groups of codes (vco, ilfd)

SETTLE = {(0, "open"): 6e-9, (0, "close"): 7e-9, (1, "open"): 8e-9, (1, "close"): 10e-9}


def test_group_order_and_its_failures():
    assert stackrun.group_order([8, 9, 10, 11]) == [11, 10, 8, 9]
    assert stackrun.group_order([9, 11], reverse=True) == [9, 11]
    for bad in ([], [8, 8], [7, 8], [16]):
        with pytest.raises(stackrun.StackRunError):
            stackrun.group_order(bad)


def test_bit_settle_takes_the_longest_moving_bit():
    assert stackrun.bit_settle(11, 10, SETTLE) == 6e-9           # b0 opens
    assert stackrun.bit_settle(10, 9, SETTLE) == 8e-9            # b1 opens (8), b0 closes (7)
    assert stackrun.bit_settle(9, 10, SETTLE) == 10e-9           # b1 closes (10), b0 opens (6)
    assert stackrun.bit_settle(8, 9, SETTLE) == 7e-9             # b0 closes
    with pytest.raises(stackrun.StackRunError):
        stackrun.bit_settle(8, 8, SETTLE)
    with pytest.raises(stackrun.StackRunError):
        stackrun.bit_settle(8, 12, SETTLE)                       # bit 2: not in the table


def test_group_steps_snake_and_settling():
    st = stackrun.group_steps([(0.35, [8, 9, 10, 11]), (1.35, [8, 9, 10, 11])], 15e-9, 101e-9, SETTLE, 12e-9)
    assert [(s.code, s.vctrl) for s in st] == [(11, 0.35), (10, 0.35), (8, 0.35), (9, 0.35),
                                                (9, 1.35), (8, 1.35), (10, 1.35), (11, 1.35)]
    assert [round(s.settle_s * 1e9, 3) for s in st] == [15, 6, 8, 7, 12, 6, 10, 7]
    assert all(abs(s.hold_s - s.settle_s - 101e-9) < 1e-15 for s in st)
    # a retry doubles every settling, not the window
    st2 = stackrun.group_steps([(0.85, [9, 10])], 15e-9, 101e-9, SETTLE, 12e-9, scale=2.0)
    assert [(s.code, round(s.settle_s * 1e9, 3), round((s.hold_s - s.settle_s) * 1e9, 3)) for s in st2] == \
        [(10, 30, 101), (9, 16, 101)]
    # code and vctrl at once: the longer
    st3 = stackrun.group_steps([(0.35, [11]), (0.85, [8])], 15e-9, 101e-9, SETTLE, 12e-9)
    assert round(st3[1].settle_s * 1e9, 3) == 12
    with pytest.raises(stackrun.StackRunError):
        stackrun.group_steps([(0.35, [9]), (0.35, [9])], 15e-9, 101e-9, SETTLE, 12e-9)
    with pytest.raises(stackrun.StackRunError):
        stackrun.group_steps([], 15e-9, 101e-9, SETTLE, 12e-9)


def test_ilfd_extrapolate_both_sides():
    known = {8: 5.00 * G, 9: 4.94 * G, 10: 4.88 * G, 11: 4.82 * G}
    assert ilfd.extrapolate(known, 7) == pytest.approx(5.06 * G)
    assert ilfd.extrapolate(known, 4) == pytest.approx(5.24 * G)
    assert ilfd.extrapolate(known, 12) == pytest.approx(4.76 * G)
    # unequal steps: the two nearest codes set the slope, whichever order they were measured in
    k2 = {9: 4.94 * G, 8: 5.01 * G, 10: 4.88 * G}
    assert ilfd.extrapolate(k2, 7) == pytest.approx(5.08 * G)
    with pytest.raises(MeasureError):
        ilfd.extrapolate({8: 5.0 * G}, 7)


def test_ilfd_touches():
    assert ilfd.touches(4.60 * G, 4.95 * G) is True
    assert ilfd.touches(5.11 * G, None) is False          # band above 5.10: its low end decides
    assert ilfd.touches(None, 4.69 * G) is False          # band below 4.70: its high end decides
    assert ilfd.touches(5.05 * G, None) is None
    assert ilfd.touches(None, 4.75 * G) is None
    assert ilfd.touches(5.10 * G, 5.40 * G) is True       # the edge itself touches
    assert ilfd.touches(4.40 * G, 4.70 * G) is True


def _bench_with(ends):
    """An ilfd bench holding measured points {(code, vctrl): GHz or None (no oscillation)}."""
    from types import SimpleNamespace as NS
    b = ilfd.IlfdBench.__new__(ilfd.IlfdBench)
    b.points = {k: NS(oscillating=f is not None, f_hz=None if f is None else f * G) for k, f in ends.items()}
    return b


def test_ilfd_touching_from_the_order_of_the_bands():
    b = _bench_with({(8, 1.35): 4.99, (8, 0.35): 4.79, (4, 0.35): 5.02, (3, 0.35): 5.09, (2, 0.35): 5.15,
                     (12, 1.35): 4.77, (14, 1.35): 4.67})
    assert b.touching(8) is True
    assert b.touching(4) is True          # its top from code 8's (a higher code reaching 4.70)
    assert b.touching(3) is True
    assert b.touching(2) is False         # its bottom above 5.10
    assert b.touching(12) is True         # its bottom from code 8's (a lower code below 5.10)
    assert b.touching(14) is False        # its top below 4.70
    # nothing on the other side to infer from: undecided, not a guess
    b2 = _bench_with({(4, 0.35): 5.02, (5, 0.35): 4.97})
    assert b2.touching(4) is None and b2.touching(5) is None
    # an end that does not oscillate is no band
    b3 = _bench_with({(8, 1.35): 4.99, (8, 0.35): None})
    assert b3.touching(8) is False
    # the frequencies come from numpy: a numpy False must still read as False, not undecided
    b4 = _bench_with({(8, 1.35): 4.88, (2, 0.35): 5.123, (11, 1.35): 4.695})
    for k in b4.points:
        b4.points[k].f_hz = np.float64(b4.points[k].f_hz)
    assert b4.touching(2) is False and b4.touching(11) is False


def test_ilfd_settled_by_phase_and_tank_drift_both_signs():
    from types import SimpleNamespace as NS
    ok = lambda d, df, locked=True: ilfd.IlfdBench.settled(NS(div=NS(drift_deg=d, locked=locked), df_halves_hz=df))  # noqa: E731
    assert ok(0.3, 0.4e6) and ok(-0.3, -0.4e6)
    assert not ok(0.6, 0.0) and not ok(-0.6, 0.0)          # the divider's phase still moving
    assert not ok(0.1, 1.5e6) and not ok(0.1, -1.5e6)      # the tank still moving
    assert not ok(0.1, None)                               # no tank drift read: not settled
    assert not ok(float("nan"), 0.0, locked=True)          # a divide with no drift read is not settled
    assert ok(float("nan"), 0.0, locked=False)             # one that does not divide: R15 decides
