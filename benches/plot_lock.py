#!/usr/bin/env python3
"""Lock-transient plot of a loop bench run: vctrl and the reference-to-feedback phase error against
time, transistors (loop_main.sp), the model started from the same release state and, in the
two-run form, the settling run (loop_settle.sp, behavioural oscillator and dividers) started from it.

    python3 benches/plot_lock.py RUN_DIR OUT.png [RUN_NAME]

RUN_NAME (e.g. "run loop_tt, commit 204bdc0") goes into the title.

RUN_DIR is the loop bench's run folder (the sign-off tool's SIGNOFF_DIR for bench loop), which holds
tracks.npz written by benches/pll.py and the transistor deck's waveform loop_main.txt. vctrl carries
the tank's 5 GHz through the varactor wells (tens of mV), so the transistors' vctrl is drawn as its
mean over each 1 ns, from the full waveform. The figure names the run that made it.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import read_wrdata, waveform  # noqa: E402

BIN = 1e-9          # vctrl is averaged over this


def binned_mean(t: np.ndarray, v: np.ndarray, width: float) -> tuple[np.ndarray, np.ndarray]:
    """Time-weighted mean of v over consecutive bins of `width`, at each bin's centre."""
    edges = np.arange(t[0], t[-1], width)
    means = [waveform.time_average(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])]
    return 0.5 * (edges[1:] + edges[:-1]), np.array(means)


def main(run_dir: str, out: str, name: str = "") -> int:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    d = Path(run_dir)
    tr = np.load(d / "tracks.npz")
    corner = d.name
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.0, 5.2), sharex=True)
    w = read_wrdata(d / "loop_main.txt", ["v(vctrl)"])
    tb, vb = binned_mean(w["time"], w["v(vctrl)"], BIN)
    a1.plot(tb * 1e6, vb, lw=0.8, label="transistors (loop_main.sp), 1 ns mean")
    a1.plot(tr["tm"] * 1e6, tr["vm"], lw=0.8, ls="--", label="model from the release state")
    settle = (d / "tracks_settle.npz").is_file()
    if settle:
        from pll import SETTLE_PRE  # noqa: PLC0415  (the settling run's time before the release)
        ts = read_wrdata(d / "loop_settle.txt", ["v(vctrl)"])
        shift = float(tr["t_rel"]) - SETTLE_PRE
        a1.plot((ts["time"] + shift) * 1e6, ts["v(vctrl)"], lw=0.8, ls=":",
                label="settling run (behavioural oscillator and dividers)")
    a1.axvline(float(tr["t_rel"]) * 1e6, color="grey", lw=0.6)
    a1.set_ylabel("vctrl (V)")
    a1.legend(fontsize=8, loc="best")
    a2.plot(tr["rt"] * 1e6, tr["et"] * 1e12, ".", ms=2, label="transistors")
    a2.plot(tr["rm"] * 1e6, tr["em"] * 1e12, lw=0.8, label="model")
    if settle:
        st = np.load(d / "tracks_settle.npz")
        a2.plot(st["r"] * 1e6, st["e"] * 1e12, lw=0.8, ls=":", label="settling run")
    a2.axvline(float(tr["t_rel"]) * 1e6, color="grey", lw=0.6)
    a2.set_ylabel("t_fb - t_ref (ps)")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=8, loc="best")
    fig.suptitle(f"ebepll lock transient, corner {corner}{', ' + name if name else ''}:\ntransistors, "
                 f"the stack extracted (bench loop, benches/pll.py), model" + (", settling run" if settle else ""),
                 fontsize=9)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
