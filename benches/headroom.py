#!/usr/bin/env python3
"""Headroom bench (design review R2, R8): runs the plain deck benches/headroom.sp at the corner the
sign-off tool gives and prints its figures, each with the run that made it.

It runs the deck through the loop script's runner (benches/pll.py, Run.ngspice), which accepts the
kit varactor's "out of range for cosh" lines of an operating-point search (a Newton iterate that
ngspice retries) and fails on any other error; the sign-off tool's own deck runner voids a run on
any error line, so this deck is a command bench.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402

FIGURES = ["i_stack_ma", "i_outbuf_ma", "i_div_hi_ma", "i_div_dummy_ma", "i_div_lo_ma", "i_c2c_ma",
           "i_cpump_ma", "i_bias_ma", "v_tail_v", "vds_tail_v", "v_ctap_v", "v_ring_src1_v",
           "v_ring_src2_v", "v_div_ip_dc_v", "swing_tank_vpk", "icp_up_ua", "r1_kohm", "icp_r1_v"]


def main() -> int:
    run = pll.Run()
    text = (ROOT / "benches" / "headroom.sp").read_text()
    text = re.sub(r"(?m)^\.lib .*$", f".include {run.header}\n.include {run.netlist}", text)
    deck = run.dir / "headroom_run.sp"
    deck.write_text(text)
    out = run.ngspice(deck, minutes=20)
    for name in FIGURES:
        print(f"{name} = {pll.echoed(out, name):.6g}")
        print(f"  made by: benches/headroom.sp (schematic, corner {run.corner})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (pll.BenchError, ValueError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
