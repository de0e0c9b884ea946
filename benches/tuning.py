#!/usr/bin/env python3
"""Tuning curves of the stack at one corner, from the vco bench: every band code over the
control-voltage window at both temperature ends, and a PNG of them.

    python3 benches/tuning.py OUT_DIR [CORNER]     (CORNER: tt, slow or fast; default tt)
    python3 benches/tuning.py --plot OUT_DIR [CORNER] [RUN]   the plot alone, from a vco run already in
                                                              OUT_DIR (a sign-off run's folder too), RUN naming it

It runs `signoff sim signoff/ebepll.toml vco --corner CORNER --out OUT_DIR` (the vco bench at -40
and 125 C: benches/vco.py; the title names the stack's view the run simulated), reads the tables the bench leaves in its run folders
(vco_table.csv: both ends of every code's window, and the 50 mV staircase at the 5.00 GHz lock point;
the plot joins a code's points by straight lines, which claim nothing between them) and writes
OUT_DIR/tuning.png. It fails when the bench fails or a table is missing.
"""

from __future__ import annotations

import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def read_table(path: Path) -> dict[int, list[tuple[float, float]]]:
    rows: dict[int, list[tuple[float, float]]] = {}
    with open(path) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    for r in csv.DictReader(lines):
        f = float(r["f_ghz"])
        if f == f:                                   # a plateau with no oscillation is left out
            rows.setdefault(int(r["code"]), []).append((float(r["vctrl_v"]), f))
    if not rows:
        raise SystemExit(f"{path}: no oscillating plateau")
    return {c: sorted(v) for c, v in rows.items()}


def main(out_dir: str, corner: str = "tt", run: bool = True, run_name: str = "this run") -> int:
    out = Path(out_dir)
    if run:
        res = subprocess.run(["signoff", "sim", "signoff/ebepll.toml", "vco", "--corner", corner, "--out",
                              str(out)], cwd=ROOT)
        if res.returncode != 0:
            raise SystemExit(f"signoff sim vco --corner {corner} failed ({res.returncode})")
    tables = sorted((out / "spec" / "vco").glob(f"{corner}_temp_*/vco_table.csv"),
                    key=lambda p: float(p.parent.name.split("_temp_")[1]))
    if len(tables) != 2:
        raise SystemExit(f"expected the vco bench's tables at two temperatures, found {tables}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(9.6, 4.4), sharey=True)
    for ax, path in zip(axes, tables):
        temp = path.parent.name.split("_temp_")[1]
        for code, pts in sorted(read_table(path).items()):
            v, f = zip(*pts)
            ax.plot(v, f, marker="." if len(v) > 2 else "o", lw=0.8, ms=3, color=plt.cm.viridis(code / 15),
                    label=str(code) if code % 3 == 0 else None)
        ax.axhspan(4.8, 5.0, color="grey", alpha=0.15, lw=0)
        ax.set_xlabel("vctrl (V)")
        ax.set_title(f"{corner}, {temp} C", fontsize=9)
    axes[0].set_ylabel("oscillator frequency (GHz)")
    axes[0].legend(title="code", fontsize=7, ncol=2)
    # the stack's view from the netlist the run simulated (cells.spice beside each run's table)
    sys.path.insert(0, str(ROOT / "benches"))
    from stack_swing import stack_view  # noqa: PLC0415
    views = {stack_view((p.parent / "cells.spice").read_text()) for p in tables}
    if len(views) != 1:
        raise SystemExit(f"the two runs simulated different views of the stack: {sorted(views)}")
    fig.suptitle(f"ebepll stack tuning ({views.pop()} stack): vco bench, benches/vco.py, {run_name}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "tuning.png", dpi=90)
    return 0


if __name__ == "__main__":
    args = sys.argv[1:]
    plot_only = bool(args) and args[0] == "--plot"
    if plot_only:
        args = args[1:]
    if len(args) not in (1, 2, 3) or (len(args) == 3 and not plot_only):
        sys.exit(__doc__)
    sys.exit(main(*args[:2], run=not plot_only, run_name=args[2] if len(args) == 3 else "this run"))
