#!/usr/bin/env python3
"""startup bench (row osc_start; design review R7, R11): from en, with the supplies and en rising
from 0 and every node at 0, to the tank's swing at 90 % of its final amplitude with the ILFD
dividing. A command bench on benches/stackrun.py's bench circuit (bias, stack, coil, next-stage
loads), at the corner and temperature the sign-off tool gives.

 1. Noise (two small-signal runs at the operating point, supplies up, oscillator at rest): the
    input-referred noise current density of all the circuit's noise sources, as a current across
    the tank at its small-signal resonance f0 (where the imaginary part of the tank's differential
    admittance crosses zero), and across the ring's outputs at f0 / 2.
 2. One transient with `uic` (every node at 0): vdda, vddd and en rise together from 0 to vdd over
    RAMP_S (50 ns), vctrl with them to vpreset (0.85 V: the search starts there, preset on), on code
    8 (the search's first code). Two seeded trrandom current sources (Gaussian, a new value every
    TS_NOISE = 50 ps; ngspice's trnoise cannot be seeded) across the tank and across the ring carry
    those densities: sigma = S_i / sqrt(2 TS) / sinc(pi f TS), so that the sampled-and-held noise
    has the measured density at f0 (and f0 / 2). Time steps of at most TMAX_S = 8 ps (25 a tank
    cycle: the bench reads amplitude and division, not frequency); tstop TSTOP_S, fixed before the run.
 3. The tank's differential peak swing in 1 ns bins; its final value is the mean over the last
    100 ns, which must agree with the 50 ns before within 2 % (or the run was too short: the bench
    fails). t90 is the start of the first bin after which every bin stays >= 90 % of final. The
    ILFD divides from t_div on: the last divided period outside 1.5-2.5 tank periods, or 1:2 count
    break, ends before t_div; and R15's check (measure.divide) over the last 100 ns must pass.
    start_ns = max(t90, t_div) - t_en, with t_en = 0, the start of en's rise (conservative: en
    crosses half of vdd 25 ns later). A tank or divider that has not started by tstop prints
    start_ns = tstop in ns, a failing figure.
"""

from __future__ import annotations

import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402
import stackrun  # noqa: E402
from measure import MeasureError, clock, divide, read_wrdata  # noqa: E402
from stackrun import StackRun, Step  # noqa: E402

CODE, V_PRESET = 8, 0.85
RAMP_S = 50e-9
TSTOP_S = 2.5e-6
TMAX_S = 8e-12
TS_NOISE = 50e-12
BIN_S = 1e-9
FINAL_S = 100e-9
SETTLED_REL = 0.02


def envelope(t, v, t0, t1, bin_s=BIN_S) -> tuple[np.ndarray, np.ndarray]:
    """Peak swing (max - min) / 2 of v in consecutive bins of bin_s from t0 to t1: (bin starts, swing).
    Every bin must hold at least 3 samples."""
    edges = np.arange(t0, t1 - bin_s / 2, bin_s)
    if edges.size < 2:
        raise MeasureError("fewer than two bins")
    idx = np.searchsorted(t, np.append(edges, edges[-1] + bin_s))
    sw = []
    for a, b in zip(idx[:-1], idx[1:]):
        if b - a < 3:
            raise MeasureError(f"a {bin_s * 1e9:g} ns bin holds {b - a} samples")
        seg = v[a:b]
        sw.append(0.5 * (seg.max() - seg.min()))
    return edges, np.array(sw)


def start_time(t, v_tank, v_div, t_end_check: float = FINAL_S) -> dict:
    """t90, t_div and the final swing of a start-up record (see the module's step 3)."""
    starts, sw = envelope(t, v_tank, t[0], t[-1])
    n_fin = int(round(FINAL_S / BIN_S))
    final = float(np.mean(sw[-n_fin:]))
    before = float(np.mean(sw[-n_fin - n_fin // 2:-n_fin // 2]))
    settled = abs(before / final - 1) <= SETTLED_REL if final > 0 else False
    low = np.flatnonzero(sw < 0.9 * final)
    t90 = float(starts[low[-1] + 1]) if low.size else float(starts[0])
    if low.size and low[-1] + 1 >= sw.size:
        t90 = math.inf
    tk = clock.crossings(t, v_tank, 0.0, "rise")
    dv = clock.crossings(t, v_div, 0.0, "rise")
    t_div = math.inf
    r15 = None
    if tk.size > 10 and dv.size > 10:
        dv_after = dv[dv > tk[0]]
        j = np.searchsorted(tk, dv_after, side="right") - 1
        ok = (j + 1) < tk.size
        dv_after, j = dv_after[ok], j[ok]
        phi = j + (dv_after - tk[j]) / (tk[j + 1] - tk[j])
        gaps = np.diff(phi)
        bad = np.flatnonzero((gaps < 1.5) | (gaps > 2.5))
        t_div = float(dv_after[bad[-1] + 1]) if bad.size else float(dv_after[0])
        a, b = t[-1] - (divide.MIN_WINDOW_S + 5e-9), t[-1] - 2e-9
        r15 = divide.check_divide(tk, dv, a, b)
        if not r15.locked:
            t_div = math.inf
    return dict(final=final, before=before, settled=settled, t90=t90, t_div=t_div, r15=r15)


class StartupBench:
    def __init__(self) -> None:
        self.run = pll.Run()
        self.sr = StackRun(self.run)
        self.temp = self.sr.run_temp()
        self.sch = f"schematic, corner {self.run.corner}, {self.temp:g} C"
        self.t0 = time.time()

    def noise_density(self, ring: bool, name: str) -> tuple[float, float]:
        """Input-referred noise current (A/rtHz) across the tank (or across the ring's outputs) at
        the tank's small-signal resonance f0 (f0 / 2 for the ring), from .noise at the operating
        point; f0 from an AC run of the tank's differential admittance (Itk, 1 A AC across the tank;
        set to 0 before the ring's noise run, Iring to 1)."""
        step = [Step(CODE, V_PRESET, 1e-9, 0.5e-9)]
        probe = ["Itk tank_p tank_n dc 0 ac 1", f"Iring div_ip div_in dc 0 ac 0"]
        ctl = [".control", "op", 'echo "op_ctap = $&v(ctap)"',
               "ac lin 801 3e9 7e9", "let y = 1/(v(tank_n)-v(tank_p))", "let yi = imag(y)",
               "meas ac f0 when yi=0 cross=1", 'echo "tank_f0 = $&f0"']
        if ring:
            ctl += ["let fn = f0 / 2", "alter itk acmag = 0", "alter iring acmag = 1",
                    "noise v(div_in,div_ip) iring lin 1 $&fn $&fn"]
        else:
            ctl += ["let fn = f0", "noise v(tank_n,tank_p) itk lin 1 $&fn $&fn"]
        ctl += ["setplot noise1", "let s_in = inoise_spectrum", "let s_out = onoise_spectrum",
                'echo "in_noise = $&s_in"', 'echo "out_noise = $&s_out"', ".endc"]
        out = self.run.ngspice(self.sr.deck(step, name, None, ctl, probe, kicks=False)[0], minutes=5)
        return pll.echoed(out, "tank_f0"), pll.echoed(out, "in_noise")

    def main(self) -> int:
        f0, s_tank = self.noise_density(False, "startup_noise_tank")
        _, s_ring = self.noise_density(True, "startup_noise_ring")
        if not (s_tank > 0 and s_ring > 0):
            raise pll.BenchError(f"noise densities {s_tank}, {s_ring} A/rtHz")

        def sigma(s, f):
            x = math.pi * f * TS_NOISE
            return s / math.sqrt(2 * TS_NOISE) / (math.sin(x) / x)
        sig_t, sig_r = sigma(s_tank, f0), sigma(s_ring, f0 / 2)
        self.run.note(f"start-up noise: f0 {f0 / 1e9:.4f} GHz, tank {s_tank:.3e} A/rtHz -> sigma {sig_t:.3e} A; "
                      f"ring {s_ring:.3e} A/rtHz -> sigma {sig_r:.3e} A")
        noise = ["* seeded noise (trrandom, Gaussian, a value every 50 ps), sized from .noise",
                 f"Intank tank_n tank_p dc 0 trrandom(2 {TS_NOISE:g} 0 {sig_t:.6e} 0)",
                 f"Inring div_in div_ip dc 0 trrandom(2 {TS_NOISE:g} 0 {sig_r:.6e} 0)"]
        vecs = ["v(tank_p)", "v(tank_n)", "v(div_ip)", "v(div_in)", "v(vdda)", "v(en_b)"]
        name = "startup_tran"
        ctl = [".save " + " ".join(vecs), ".control", "set wr_vecnames", "set wr_singlescale",
               f"tran {TMAX_S:g} {TSTOP_S:.6e} 0 {TMAX_S:g} uic", "rusage all",
               f"wrdata {name}.txt " + " ".join(vecs), ".endc"]
        # vctrl rises with the supplies to vpreset (preset on during the search's start)
        step = [Step(CODE, V_PRESET, TSTOP_S, TSTOP_S / 2)]
        deck, _, _ = self.sr.deck(step, name, None, ctl, noise, ramp_s=RAMP_S, kicks=False)
        text = deck.read_text().replace(f"Vctl vctrl 0 pwl(0 {V_PRESET:g})",
                                        f"Vctl vctrl 0 pwl(0 0 {RAMP_S:.6e} {V_PRESET:g})")
        if f"Vctl vctrl 0 pwl(0 0 {RAMP_S:.6e}" not in text:
            raise pll.BenchError("could not ramp vctrl in the start-up deck")
        deck.write_text(text)
        t1 = time.time()
        out = self.run.ngspice(deck, minutes=60)
        wall_tran = time.time() - t1
        w = read_wrdata(self.run.dir / f"{name}.txt", vecs)
        t = w["time"]
        if t[-1] < TSTOP_S * (1 - 1e-6):
            raise pll.BenchError(f"the start-up transient ended at {t[-1]}")
        r = start_time(t, w["v(tank_p)"] - w["v(tank_n)"], w["v(div_ip)"] - w["v(div_in)"])
        if not r["settled"]:
            raise pll.BenchError(f"the swing has not settled by {TSTOP_S * 1e6:.2f} us: {r['before']:.3f} V "
                                 f"then {r['final']:.3f} V over the last 150 ns")
        t_start = max(r["t90"], r["t_div"])
        src = f"startup_tran.sp: uic, supplies and en ramped over {RAMP_S * 1e9:.0f} ns, code {CODE}, " \
              f"vctrl to {V_PRESET} V, seeded noise kick ({self.sch})"
        figs = [("start_ns", (t_start if math.isfinite(t_start) else TSTOP_S) * 1e9,
                 src + ("" if math.isfinite(t_start) else "; NOT started by tstop: printed as tstop")),
                ("t90_ns", (r["t90"] if math.isfinite(r["t90"]) else TSTOP_S) * 1e9, src + ", swing >= 90 % of final from here"),
                ("t_div_ns", (r["t_div"] if math.isfinite(r["t_div"]) else TSTOP_S) * 1e9, src + ", dividing 1:2 from here"),
                ("final_swing_vpk", r["final"], src + ", differential peak, mean of the last 100 ns"),
                ("noise_tank_pa_rthz", s_tank * 1e12, f"startup_noise_tank.sp, .noise at {f0 / 1e9:.3f} GHz"),
                ("noise_ring_pa_rthz", s_ring * 1e12, f"startup_noise_ring.sp, .noise at {f0 / 2e9:.3f} GHz"),
                ("tran_min", wall_tran / 60, "the transient's wall time, this machine"),
                ("wall_min", (time.time() - self.t0) / 60, "this bench's wall time, this machine")]
        if r["r15"] is not None:
            figs.append(("div_phase_pp_deg", r["r15"].phase_pp_deg, src + ", R15 over the last 100 ns"))
        for nm, val, s in figs:
            print(f"{nm} = {val:.6g}")
            print(f"  made by: {s}")
        return 0


if __name__ == "__main__":
    try:
        sys.exit(StartupBench().main())
    except (pll.BenchError, MeasureError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
