#!/usr/bin/env python3
"""Plots of the pn bench (benches/pn.py), drawn from its run folder.

    python3 benches/plot_pn.py RUN_DIR OUT.png     phase noise by source from RUN_DIR/pn_terms.json

plot(): L(f) of each term (benches/oscnoise.py OscNoise: a2/f^2 + a3/f^3) from 10 kHz to 40 MHz, the
oscillator's own sum (every term but those the JSON lists as excluded) and the limit at 1 MHz; its
title names the run, the commit, the corner and says "extracted stack, estimate". plot_isf(): the
waveform behind the ISF (each node's sensitivity against phase with its Fourier fit, and each ISF
transient's phase against the unkicked oscillation, the kicks' steps and relaxations) for the run
folder, not for the docs.
"""

from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import isf  # noqa: E402

LIMIT_DBC = -110.0
F_PLOT = (1e4, 4e7)


def plot(json_path: Path, png: Path) -> None:
    import matplotlib  # noqa: PLC0415
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt  # noqa: PLC0415
    d = json.loads(Path(json_path).read_text())
    terms = {k: tuple(v) for k, v in d["terms"].items()}
    excl = d.get("excluded", [])
    own = [t for t in terms if t not in excl]
    f = np.logspace(math.log10(F_PLOT[0]), math.log10(F_PLOT[1]), 300)
    fig, ax = plt.subplots(figsize=(8.5, 5.6))
    for t in terms:
        style = "--" if t in excl else "-"
        lab = t + (f" (assumed {d['supply_noise_v'] * 1e9:g} nV/rtHz, not in the sum)" if t == "vdda" else "")
        ax.semilogx(f, 10 * np.log10(isf.l_ssb(terms, f, [t])), style, lw=1.2, label=lab)
    ax.semilogx(f, 10 * np.log10(isf.l_ssb(terms, f, own)), "k", lw=2.2, label="the oscillator's own sum")
    ax.plot([1e6], [LIMIT_DBC], "rv", ms=9, label="osc_pn limit at 1 MHz (-110 dBc/Hz)")
    ax.axvline(1e6, color="0.7", lw=0.8)
    l1 = 10 * math.log10(float(isf.l_ssb(terms, 1e6, own)[0]))
    ax.annotate(f"{l1:.1f} dBc/Hz at 1 MHz", (1e6, l1), xytext=(1.6e6, l1 + 12), arrowprops=dict(arrowstyle="->"))
    lo = min(-170.0, math.floor(10 * np.log10(isf.l_ssb(terms, F_PLOT[1], own)[0]) / 10) * 10 - 10)
    ax.set_ylim(lo, max(-40.0, l1 + 50))
    ax.set_xlim(*F_PLOT)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", color="0.9")
    ax.legend(fontsize=7.5, loc="lower left")
    ax.set_title(f"Oscillator phase noise by source at {d['f0_hz'] / 1e9:.3f} GHz: {d['corner']} corner, "
                 f"{d['vdd']:g} V, {d['temp_c']:g} C, code {d['code']}, vctrl {d['v_ctrl']:.3f} V\n"
                 f"run {d['run']} ({d['commit']}): extracted stack, estimate (ISF and .noise, bias nodes by "
                 "their sensitivities)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def plot_isf(detail: dict, png: Path) -> None:
    import matplotlib  # noqa: PLC0415
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt  # noqa: PLC0415
    fits, q = detail["fits"]["nodes"], detail["q_max"]
    runs = detail["isf_runs"]
    fig, axs = plt.subplots(len(runs) + 2, 1, figsize=(9, 3.2 * (len(runs) + 2)))
    xx = np.linspace(0, 2 * math.pi, 181)
    for n, fn in fits.items():
        line = axs[0].plot(np.degrees(xx), isf.fourier_eval(fn["coef"], xx) * q, lw=1, label=n)
        axs[0].plot(np.degrees(fn["x"]), fn["s"] * q, "o", ms=4, color=line[0].get_color())
    for node, x, r in detail["lin"]:
        axs[0].annotate(f"2x: {r:.3f}", (math.degrees(x), 0), fontsize=7)
    axs[0].set_xlabel("phase at the kick (deg; 0 = tank_p - tank_n rising through zero)")
    axs[0].set_ylabel("Gamma = dphi/dq x q_max")
    axs[0].legend(fontsize=8)
    axs[0].grid(True, color="0.9")
    axs[0].set_title(f"ISF, q_max {q * 1e15:.0f} fC ({detail['view']}, corner {detail['corner']}, "
                     f"{detail['temp_c']:g} C, code {detail['code']}, vctrl {detail['v_ctrl']:.3f} V)", fontsize=9)
    snap, xd = detail["snap"], np.degrees(detail["snap"]["x"])
    ax = axs[1]
    for n, lab in (("tank_p", "tank_p"), ("tank_n", "tank_n"), ("ctap", "ctap")):
        ax.plot(xd, snap["volts"][n], ".-", lw=1, label=lab)
    vt = [k for k in snap["volts"] if k.endswith(".vt") or k.endswith("vt")][0]
    ax.plot(xd, snap["volts"][vt], ".-", lw=1, label="vt")
    ax.set_ylabel("held voltage (V)")
    ax.set_xlabel("phase of the .noise bias points (deg)")
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, color="0.9")
    ax2 = ax.twinx()
    for g, v in detail["per_phase"].items():
        if np.max(v) > 0.02 * max(np.max(w) for w in detail["per_phase"].values()):
            ax2.plot(xd, v, "--", lw=1, label=f"{g}: s^T C s / 8 pi^2 (Hz)")
    ax2.set_ylabel("white, ISF-weighted, at the carrier")
    ax2.legend(fontsize=7, loc="upper right")
    for ax, r in zip(axs[2:], runs):
        kf = r["fit"]
        ax.plot(kf.t_dev * 1e9, kf.dev * 1e3, ".", ms=2)
        for node, t, qq, _ in r["kicks"]:
            ax.axvline(t * 1e9, color="0.85", lw=0.6)
            ax.annotate(f"{node}{'x2' if qq > min(k[2] for k in r['kicks']) else ''}", (t * 1e9, 0), fontsize=6,
                        rotation=90)
        ax.set_ylabel("phase against the\nunkicked fit (mrad)")
        ax.set_xlabel("time (ns)")
        ax.grid(True, color="0.9")
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    plot(Path(sys.argv[1]) / "pn_terms.json", Path(sys.argv[2]))
