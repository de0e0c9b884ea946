"""layout/merge_fingers.py: parallel fingers become one multiplied device, with the same total
junctions; nothing else changes; a garbled device line fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers as mf  # noqa: E402


def _dev(lines, name):
    return [ln for ln in lines if ln.split()[0] == name][0]


def test_fingers_either_way_round_merge_with_their_junctions():
    lines = [
        ".subckt c d g s b",
        "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.15",
        "X1 s g d b sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=10 w=4 l=0.15",
        "X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15",
        "Cw0 d s 1e-15",
        ".ends c",
    ]
    out = mf.merge_lines(lines)
    x0 = _dev(out, "X0").split()
    assert x0[1:5] == ["d", "g", "s", "b"]
    p = dict(w.split("=") for w in x0 if "=" in w)
    # X1 drawn the other way round: its as (5) is on d, its ad (3) on s
    assert float(p["ad"]) == pytest.approx((1 + 5) / 2)
    assert float(p["as"]) == pytest.approx((2 + 3) / 2)
    assert float(p["pd"]) == pytest.approx((4 + 10) / 2)
    assert float(p["ps"]) == pytest.approx((6 + 8) / 2)
    assert p["m"] == "2" and p["w"] == "4"
    assert "m=" not in _dev(out, "X2")          # another width stays its own device
    assert "Cw0 d s 1e-15" in out and out[0] == ".subckt c d g s b" and out[-1] == ".ends c"


def test_existing_multipliers_add_and_caps_keep_their_plate_order():
    lines = [
        "X0 a b sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 m=2",
        "X1 a b sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9",
        "X2 b a sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9",
    ]
    out = mf.merge_lines(lines)
    assert out[0].endswith("m=3") and out[0].split()[1:3] == ["a", "b"]
    assert out[1].split()[1:3] == ["b", "a"] and "m=" not in out[1]


def test_series_resistor_pieces_stay_apart():
    lines = ["X0 a n1 vss sky130_fd_pr__res_high_po_0p35 l=20 w=0.35",
             "X1 n1 b vss sky130_fd_pr__res_high_po_0p35 l=20 w=0.35"]
    assert mf.merge_lines(lines) == lines


def test_spice_suffixes_are_read():
    out = mf.merge_lines(["X0 a g b a sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=968.89 ps=6.76552k w=24 l=1",
                          "X1 a g b a sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2.5meg w=24 l=1"])
    p = dict(w.split("=") for w in out[0].split() if "=" in w)
    assert float(p["ps"]) == pytest.approx((6765.52 + 2.5e6) / 2)


def test_garbled_device_lines_fail():
    with pytest.raises(mf.MergeError):
        mf.merge_lines(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=x w=1 l=0.15"])
    with pytest.raises(mf.MergeError):
        mf.merge_lines(["X0 sky130_fd_pr__nfet_01v8"])
    with pytest.raises(mf.MergeError):
        mf.merge_lines(["X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1.5"])


def test_a_file_without_a_subcircuit_fails(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(mf.MergeError):
        mf.main(["merge_fingers.py", str(src), str(tmp_path / "out.spice")])
