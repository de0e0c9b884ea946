#!/usr/bin/env python3
"""Tuning curves of the stack at one corner: every band code over the control-voltage window, with
the loop script's tuning deck (benches/loop/tune.sp: the stack with its coil, bias and next stages,
each point from its operating point with a 1 fC kick), and a PNG of them.

    python3 benches/tuning.py OUT_DIR [CORNER]     (CORNER: tt, slow or fast; default tt)

It runs outside the sign-off tool: the corner's models come from the kit's combined library
(`.lib ... sky130.lib.spice tt|ss|ff`, nominal resistors and capacitors) and the cells from design/.
OUT_DIR receives the decks, logs, tuning.csv and tuning.png. One ngspice process at a time.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402

CORNERS = {"tt": ("tt", 1.8, 27, 11), "slow": ("ss", 1.71, 125, 10), "fast": ("ff", 1.89, -40, 12)}
CELLS = ["stack", "cml_div2", "cml2cmos", "tspc_div2", "pfd", "lockdet", "cpump", "lpf", "bias", "outbuf"]
V_POINTS = [0.35, 0.55, 0.75, 0.95, 1.15, 1.35]


def prepare(out: Path, corner: str) -> None:
    lib, vdd, temp, q = CORNERS[corner]
    out.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (out / "header.spice").write_text(
        f"* {corner}: the kit's combined library, nominal resistors and capacitors\n"
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {lib}\n"
        f".temp {temp}\n.param vdd={vdd}\n.param coil_q={q}\n")
    (out / "cells.spice").write_text(
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
        + "".join(f".include {ROOT}/design/{c}.spice\n" for c in CELLS))
    os.environ.update(SIGNOFF_HEADER=str(out / "header.spice"), SIGNOFF_NETLIST=str(out / "cells.spice"),
                      SIGNOFF_DIR=str(out), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=corner)


def main(out_dir: str, corner: str = "tt") -> int:
    out = Path(out_dir).resolve()
    prepare(out, corner)
    run = pll.Run()
    rows = []
    for code in range(16):
        f = pll.tune(run, code, V_POINTS, "curve")
        rows.append(f)
    table = np.array(rows)
    with open(out / "tuning.csv", "w") as fh:
        fh.write("# stack tuning, corner %s (schematic, benches/tuning.py): f in GHz\n" % corner)
        fh.write("code," + ",".join(f"{v:.2f}" for v in V_POINTS) + "\n")
        for code, f in enumerate(table):
            fh.write(f"{code}," + ",".join(f"{x / 1e9:.5f}" for x in f) + "\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    for code, f in enumerate(table):
        ax.plot(V_POINTS, f / 1e9, marker=".", lw=0.8, label=str(code) if code % 3 == 0 else None)
    ax.axhspan(4.8, 5.0, color="grey", alpha=0.15, lw=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("oscillator frequency (GHz)")
    ax.set_title(f"ebepll stack tuning, 16 band codes, corner {corner}\n"
                 "schematic, benches/tuning.py (tune.sp: stack, coil, bias, next stages)", fontsize=9)
    ax.legend(title="code", fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "tuning.png", dpi=90)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (pll.BenchError, pll.MeasureError) as err:
        print(f"tuning failed: {err}", file=sys.stderr)
        sys.exit(1)
