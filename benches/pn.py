#!/usr/bin/env python3
"""pn bench: the oscillator's phase noise at 1 MHz from 5.00 GHz (row osc_pn, run at the slow corner
only), an estimate from the impulse sensitivity function and .noise (ngspice has no periodic noise
analysis and its devices are silent in transient), with each source's share (design review R13,
R20). A command bench: prints "name = number" figures, each followed by the run that made it; a
simulation that fails, or an output missing or garbled, exits non-zero.

 1. the lock point: the code nearest 5.00 GHz at vpreset (benches/pll.py find_lock_code: codes 6
    and 7 first, then the pair their step predicts, never every code) and its 50 mV sweep around
    5.00 GHz (lock_sweep): the control voltage at 5.00 GHz and Kvco there;
 2. the estimate there (benches/oscnoise.py oscillator_noise: the ISF of tank_p, tank_n, vt and
    ctap from 48 charge kicks in two transients, .noise at 16 phases of the cycle, the bias nodes'
    measured sensitivities times their noise as loaded);
 3. the figures, the terms as JSON (pn_terms.json) and the plot of phase noise by source from
    10 kHz to 40 MHz (benches/plot_pn.py: pn.png in the run folder; `make pn` copies it to
    docs/img/pn_slow.png).

pn_1mhz_dbc is the oscillator's own noise: every term but vdda's (the supply is an ideal source in
the bench; its share is printed from an ASSUMED supply density, oscnoise.SUPPLY_NOISE_V). vctrl's
share is the filter's R1 and the pump with its switches off, the loop open (the free-running
oscillator); pn_1mhz_no_vctrl_dbc leaves it out as well.
"""

from __future__ import annotations

import json
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _p in (str(ROOT), str(ROOT / "benches")):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import oscnoise  # noqa: E402
import pll  # noqa: E402
from measure import MeasureError  # noqa: E402

F_OFFSET = 1e6
OWN_EXCLUDED = ("vdda",)                 # not the oscillator's own noise
TERM_WORDS = {"tank_thermal": "the tank's white noise through the ISF (every device)",
              "tank_flicker": "flicker through the ISF's mean (the pair, the ring, the loads)",
              "tail": "the tail current's noise near DC times its measured sensitivity",
              "vvar": "group B's varactor gates (bias output and gate resistors) times kvvar",
              "va": "group A's varactor gates (bias output and gate resistors) times kva",
              "vctrl": "the filter's R1 and the pump (switches off), loop open, times Kvco",
              "vdda": "an ASSUMED supply density times the supply pushing (not in pn_1mhz_dbc)"}


def run_name(run_dir: Path) -> str:
    """The run's name: the --out folder above spec/ in the run folder's path."""
    parts = run_dir.parts
    return parts[parts.index("spec") - 1] if "spec" in parts and parts.index("spec") > 0 else run_dir.name


def commit() -> str:
    try:
        h = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                           text=True, timeout=20).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=20).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown commit"
    return (h or "unknown commit") + (" with local changes" if dirty else "")


def main() -> int:
    t0 = time.time()
    run = pll.Run()
    figs: list[tuple[str, float, str]] = []

    def fig(name, value, src):
        value = float(value)
        if not math.isfinite(value):
            raise pll.BenchError(f"figure {name} is {value}")
        figs.append((name, value, src))
        sys.stdout.write(f"{name} = {value:.6g}\n  made by: {src}\n")
        sys.stdout.flush()

    code, pre, searched = pll.find_lock_code(run)
    lk = pll.lock_sweep(run, code, pre[code], pll.F_TARGET, "lock")
    v5 = float(lk["v_lock"])
    on = oscnoise.oscillator_noise(run, code, v5, "pn")
    d = on.detail
    name = run_name(run.dir)
    where = (f"run {name}, corner {run.corner}, {d['temp_c']:g} C, code {code}, vctrl {v5:.4f} V; {d['view']}")
    est = f"an estimate from sensitivities and device noise (ngspice's devices are silent in transient); {where}"
    own = [t for t in on.terms if t not in OWN_EXCLUDED]
    l1 = {t: float(on.l_ssb(F_OFFSET, [t])[0]) for t in on.terms}
    fig("pn_1mhz_dbc", on.l_dbc(F_OFFSET, own)[0],
        f"sum of {', '.join(own)} at 1 MHz (vdda's share left out: the supply is outside the oscillator); {est}")
    quiet = [t for t in own if t != "vctrl"]
    fig("pn_1mhz_no_vctrl_dbc", on.l_dbc(F_OFFSET, quiet)[0],
        f"the same without vctrl's share (the filter's R1 with the loop open); {est}")
    for t, v in l1.items():
        fig(f"pn_share_{t}_dbc", 10 * math.log10(v), f"{TERM_WORDS.get(t, t)}; {est}")
    for g in oscnoise.GROUPS:
        v = d["groups_a2"][g] / F_OFFSET ** 2 + d["groups_a3"][g] / F_OFFSET ** 3
        if v > 0:
            fig(f"pn_isf_{g}_dbc", 10 * math.log10(v), f"the {g} devices' share of tank_thermal and tank_flicker "
                "(white through the ISF over nodes and phases, flicker through its mean); " + est)
    srcl = f"lock_sweep {pll.F_TARGET / 1e9:.2f} GHz, 8 ps steps, trap-corrected; {where}"
    fig("carrier_ghz", on.f0_hz / 1e9, f"pn_sens.sp's run-in at the lock point (8 ps steps, trap-corrected, "
        f"the bias block stood in for); {where}")
    fig("code_5g", code, f"find_lock_code: {'; '.join(searched)}; the code nearest 5.00 GHz at 0.85 V; {where}")
    fig("vctrl_5g_v", v5, srcl + ", interpolated")
    fig("kvco_mhz_per_v", lk["kvco"] / 1e6, srcl + ", local slope (R3)")
    fig("tank_swing_vpk", d["swing_vpk"], f"least single-ended peak of tank_p, tank_n at the lock point (pn_sens.sp "
        f"run-in); {where}")
    fig("i_stack_ma", d["i_stack_ma"], f"the stack's supply current at the lock point (pn_sens.sp); {where}")
    fig("cycle_i_stack_ma", float(np.mean(d["i_cycle_ma"])), f"the same as the mean over the {d['k_phases']} "
        f"bias points held in the .noise decks (a check of those points: {np.min(d['i_cycle_ma']):.3f}.."
        f"{np.max(d['i_cycle_ma']):.3f} mA over the cycle); {where}")
    for n, st in d["isf"].items():
        sfx = "" if n == "tank_p" else f"_{n}"
        src = (f"{st['kicks']} kicks on {n}, Fourier fit (residual {100 * st['resid']:.1f} % of its rms), "
               f"Gamma = dphi/dq x q_max, q_max = {d['q_max'] * 1e15:.1f} fC (2/(w0^2 L) x the swing); {where}")
        fig(f"isf_rms{sfx}", st["rms"], src)
        fig(f"isf_mean{sfx}", st["mean"], src)
    fig("isf_kicks", d["kicks"], f"charge kicks in the two ISF transients (pn_isf_a, pn_isf_b, 1 ps steps); {where}")
    fig("isf_linearity", max(d["lin_judged"], key=lambda r: abs(r - 1)),
        f"twice the charge over the 1x kicks' ISF at the same phase, the worst of {len(d['lin_judged'])} judged; {where}")
    fig("isf_amp_relaxed_pct", 100 * d["amp_relax"], f"largest amplitude change {oscnoise.RELAX * 1e9:g} ns after a "
        f"kick, where its shift is read; {where}")
    slow = max(abs(l / e - 1) for _, e, l in d["slow"])
    fig("isf_slow_pct", 100 * slow, f"the last kick of each transient read {oscnoise.LATE * 1e9:g} ns after against "
        f"{oscnoise.RELAX * 1e9:g} ns after (the slow nodes' share), the larger change; {where}")
    fig("k_phases", d["k_phases"], f".noise phases of the cycle (pn_nz*.sp, every stack node held at its voltage "
        f"there, {d['n_generators']} generators); {where}")
    k = d["k"]
    srcs = (f"pn_sens.sp: +-20 mV / +-0.2 mA plateaus of {oscnoise.SENS_HOLD_S * 1e9:g} ns at the lock point (the "
            f"vco bench's method), central differences; {where}")
    fig("kvco_sens_mhz_per_v", k["vctrl"] / 1e6, srcs + "; vctrl's share uses this one")
    fig("push_vdda_mhz_per_v", k["vdda"] / 1e6, srcs)
    fig("kvvar_mhz_per_v", k["vvar"] / 1e6, srcs)
    fig("kva_mhz_per_v", k["va"] / 1e6, srcs)
    fig("ktail_mhz_per_ma", k["tail"] / 1e9, srcs + "; per mA injected into the pair's common source")
    s_vt = d["isf"]["vt"]["mean"] / d["q_max"]
    fig("ktail_isf_mhz_per_ma", s_vt / (2 * math.pi) / 1e9, f"the same from vt's ISF mean (a DC current into vt: "
        f"df = mean(dphi/dq) I / 2 pi), a check; {where}")
    dn = d["dens_1mhz"]
    fig("vctrl_noise_nv", dn["vctrl"] * 1e9, f"benches/pn/vctrl_noise.sp at 1 MHz: lpf, cpump off, bias, the stack's "
        f"{d['c_vctrl_f'] * 1e12:.3f} pF on vctrl; {where}")
    fig("vvar_noise_nv", dn["vvar"] * 1e9, f"pn_biasnoise.sp at 1 MHz: the mean of group B's two gates; {where}")
    fig("va_noise_nv", dn["va"] * 1e9, f"pn_biasnoise.sp at 1 MHz: the mean of group A's two gates; {where}")
    fig("tail_noise_pa", dn["tail"] * 1e12, f"pn_nz*.sp at 1 MHz: the tail group's current into vt, its mean over "
        f"the cycle; {where}")
    fig("supply_noise_assumed_nv", dn["vdda"] * 1e9, "ASSUMED white supply noise on vdda for its share (the bench's "
        "supply is an ideal source); not in pn_1mhz_dbc")
    fig("sim_steps", d["steps"], f"accepted time steps of the estimate's transients (2 ISF at 1 ps, the cycle at 2 ps, "
        f"the sensitivities at 8 ps); the lock search's are in pll.log; {where}")
    fig("estimate_wall_min", d["wall_s"] / 60, "oscnoise.oscillator_noise's wall time, two ngspice processes at once")
    out = dict(run=name, commit=commit(), corner=run.corner, temp_c=d["temp_c"], vdd=run.vdd, code=code,
               v_ctrl=v5, f0_hz=on.f0_hz, view=d["view"], source=on.source, terms=on.terms,
               excluded=list(OWN_EXCLUDED), supply_noise_v=d["supply_noise_v"],
               groups={g: (d["groups_a2"][g], d["groups_a3"][g]) for g in oscnoise.GROUPS},
               pn_1mhz_dbc=float(on.l_dbc(F_OFFSET, own)[0]))
    (run.dir / "pn_terms.json").write_text(json.dumps(out, indent=1))
    import plot_pn  # noqa: PLC0415
    plot_pn.plot(run.dir / "pn_terms.json", run.dir / "pn.png")
    plot_pn.plot_isf(d, run.dir / "pn_isf.png")
    fig("bench_wall_min", (time.time() - t0) / 60, f"this bench's wall time at corner {run.corner}, lock search "
        "included, two ngspice processes at once")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (pll.BenchError, MeasureError, RuntimeError) as err:
        print(f"bench failed: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
