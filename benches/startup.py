#!/usr/bin/env python3
"""startup bench (row osc_start; design review R7, R11): from en, with the supplies and en rising
from 0 and every node at 0, to the tank's swing at 90 % of its final amplitude with the ILFD
dividing. A command bench on benches/stackrun.py's bench circuit (bias, stack, coil, next-stage
loads), at the corner and temperature the sign-off tool gives.

 1. Noise (two small-signal runs at the operating point, supplies up, oscillator at rest): the
    input-referred noise current density of all the circuit's noise sources, as a current across
    the tank at its small-signal resonance f0 (where the imaginary part of the tank's differential
    admittance crosses zero), and across the ring's outputs at f0 / 2.
 2. The start-up transient, with `uic` (every node at 0): vdda, vddd and en rise together from 0 to
    vdd over RAMP_S (50 ns), vctrl with them to vpreset (0.85 V: the search starts there, preset
    on), on code 8 (the search's first code). The noise is a seeded sum of sine currents (no
    breakpoints: a trrandom source breaks the time step at each of its samples, which cost a third
    of the steps at 8 ps and would cost half of them at 16 ps; docs/notes/startup-bench-cost.md):
    N_TONES across the tank in f0 x [1 - BAND, 1 + BAND], N_TONES across the ring in the same band
    about f0 / 2, one tone at a seeded place in each of N_TONES equal slots with a seeded phase,
    each of amplitude S sqrt(2 B / N) (B the band's width), so that the density over the band is
    the measured S. Time steps of at most TMAX_S (20 ps: t90, t_div, the swing and the divider's
    phase read the same from 8 to 24 ps, docs/notes/startup-bench-cost.md); tstop TSTOP_S, fixed
    before the run.
 3. The tank's differential peak swing in 1 ns bins (each bin's extremes refined by a parabola);
    the record's final value is the mean over its last FINAL_S (100 ns), whose halves must agree
    within SETTLED_REL, or move toward the steady swing of step 4 (above it and falling, or below
    it and rising: the boost's overshoot decays for ~1 us at fast, 125 C), or the swing has not
    settled in the record. The ILFD divides from t_div
    on: the last divided period outside 1.5-2.5 tank periods ends before t_div, and R15's check
    (measure.divide) over the record's last 100 ns must pass.
 4. The steady state (stup low, the tail filter in place, every bias settled): one more transient
    from the operating point with en high, code 8, vctrl 0.85 V, the stack's 200 fC kick, STEADY_S
    long; its swing over the last half of it, the same 1 ns bins, whose halves must agree within
    SETTLED_REL, and the ILFD dividing 1:2 there (a count; otherwise no start can come: the bench
    fails). The final amplitude is the larger of the record's and the steady one (the record
    ends while the bias block's start-up flag is still high: its timer runs 2.1-3.5 us), so that
    a swing that stays high while stup is high cannot hide a lower one after it, nor the reverse.
    t90 is the start of the first bin after which every bin of the record stays >= 90 % of the
    final amplitude; start_ns = max(t90, t_div) - t_en, with t_en = 0, the start of en's rise
    (conservative: en crosses half of vdd 25 ns later).
 5. A start is seen only if it comes at least FINAL_S before the record's end. If it is not seen
    in TSTOP_S, the transient runs once more, the same deck to TSTOP_LONG_S (past the row's
    1000 ns by the final window), and is judged there; a start not seen by then prints start_ns =
    TSTOP_LONG_S in ns, a failing figure. A record that has not settled fails the bench.

Cost (measured, schematic, 2026-12-21, the machine shared; docs/notes/startup-bench-cost.md): a
run of 2.7-4.4 minutes of one core (30 000-37 000 accepted steps for the 600 ns record, 15-20 s for
the steady run, 4 s for the noise runs): tt 4.3 / 4.4 / 3.7 at 27 / -40 / 125 C, slow 3.8 / 2.7 at
-40 / 125 C, fast 3.6 / 3.4 (against 24-36 minutes before, and a budget of 3). The second record,
run only when the first shows no start, adds about twice the first's time (10.4 minutes in all at
fast, 125 C before the record was judged toward the steady swing).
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
from measure import MeasureError, clock, divide, read_wrdata  # noqa: E402
from stackrun import StackRun, Step, peak_values  # noqa: E402

CODE, V_PRESET = 8, 0.85
RAMP_S = 50e-9
TSTOP_S = 600e-9            # the record: starts seen up to 500 ns (see step 5 for later ones)
TSTOP_LONG_S = 1120e-9      # the second record, when the first shows no start: the row's 1000 ns + FINAL_S + 20 ns
TMAX_S = 20e-12             # ~10 a tank cycle: the bench reads amplitude and division, not frequency; at
                            # 24 ps the step control holds it near 19 ps anyway (docs/notes/startup-bench-cost.md)
STEADY_S = 60e-9            # the steady-state run from the operating point
BIN_S = 1e-9
FINAL_S = 100e-9
SETTLED_REL = 0.02
N_TONES = 96                # sine currents a noise source
BAND = 0.25                 # each noise band: its centre x [1 - BAND, 1 + BAND]
SEED = 20261221


def envelope(t, v, t0, t1, bin_s=BIN_S) -> tuple[np.ndarray, np.ndarray]:
    """Peak swing (max - min) / 2 of v in consecutive bins of bin_s from t0 to t1, each extreme
    refined by the parabola through it and its neighbours (stackrun.peak_values): (bin starts, swing).
    Only whole bins inside [t0, t1]; every bin must hold at least 3 samples."""
    edges = t0 + bin_s * np.arange(int(math.floor((t1 - t0) / bin_s + 1e-6)))
    if edges.size < 2:
        raise MeasureError("fewer than two bins")
    sw = []
    for a in edges:
        hi, lo = peak_values(t, v, a, a + bin_s)
        sw.append(0.5 * (hi - lo))
    return edges, np.array(sw)


def settled_final(sw: np.ndarray, n_fin: int) -> tuple[float, float, bool]:
    """(final, relative step between the halves of the last n_fin bins, settled): final is the mean
    of the last n_fin bins; settled when the halves' means agree within SETTLED_REL."""
    if sw.size < n_fin or n_fin < 2:
        raise MeasureError(f"{sw.size} bins for a final window of {n_fin}")
    last = sw[-n_fin:]
    h1, h2 = float(np.mean(last[:n_fin // 2])), float(np.mean(last[n_fin // 2:]))
    if not (h1 > 0 and h2 > 0):
        return float(np.mean(last)), math.inf, False
    step = h2 / h1 - 1
    return float(np.mean(last)), step, abs(step) <= SETTLED_REL


def t90_of(starts: np.ndarray, sw: np.ndarray, final: float) -> float:
    """Start of the first bin after which every bin stays >= 90 % of final (inf when the last bin
    is below it)."""
    if not final > 0:
        raise MeasureError(f"final swing {final}")
    low = np.flatnonzero(sw < 0.9 * final)
    if not low.size:
        return float(starts[0])
    if low[-1] + 1 >= sw.size:
        return math.inf
    return float(starts[low[-1] + 1])


def divide_start(t, v_tank, v_div) -> tuple[float, divide.DivideCheck | None]:
    """(t_div, R15's check over the record's last 100 ns): t_div follows the last divided period
    outside 1.5-2.5 tank periods (inf when R15's check fails or the edges are too few)."""
    tk = clock.crossings(t, v_tank, 0.0, "rise")
    dv = clock.crossings(t, v_div, 0.0, "rise")
    if tk.size <= 10 or dv.size <= 10:
        return math.inf, None
    dv_after = dv[dv > tk[0]]
    j = np.searchsorted(tk, dv_after, side="right") - 1
    ok = (j + 1) < tk.size
    dv_after, j = dv_after[ok], j[ok]
    phi = j + (dv_after - tk[j]) / (tk[j + 1] - tk[j])
    gaps = np.diff(phi)
    bad = np.flatnonzero((gaps < 1.5) | (gaps > 2.5))
    t_div = float(dv_after[bad[-1] + 1]) if bad.size else float(dv_after[0])
    a, b = t[-1] - (divide.MIN_WINDOW_S + 5e-9), t[-1] - 2e-9
    try:
        r15 = divide.check_divide(tk, dv, a, b)
    except MeasureError:
        return math.inf, None          # the tank does not cover the window: no division there
    return (t_div if r15.locked else math.inf), r15


def start_time(t, v_tank, v_div, steady: float | None = None) -> dict:
    """t90, t_div, the record's final swing and whether it settled (see the module's steps 3-5);
    steady: the steady-state run's swing (None: the record's final alone). settled: the halves of
    the last FINAL_S agree within SETTLED_REL, or the record moves toward the steady swing
    (toward)."""
    starts, sw = envelope(t, v_tank, t[0], t[-1])
    n_fin = int(round(FINAL_S / BIN_S))
    final, step, settled = settled_final(sw, n_fin)
    ref = max(final, steady) if steady is not None else final
    t90 = t90_of(starts, sw, ref)
    # a record still moving at its end is judged only when it moves toward the steady swing (the
    # boost's overshoot decaying toward it from above, or a swing still rising toward it), with
    # the 90 % line at the larger of the two: it cannot cross that line later
    toward = steady is not None and ((final > steady and step < 0) or (final < steady and step > 0))
    settled = bool(settled or toward)
    t_div, r15 = divide_start(t, v_tank, v_div)
    t_start = max(t90, t_div)
    seen = math.isfinite(t_start) and t_start <= t[-1] - FINAL_S
    return dict(final=final, step=step, settled=settled, toward=toward, ref=ref, t90=t90, t_div=t_div, r15=r15,
                t_start=t_start, seen=seen, starts=starts, swing=sw)


def tones(name: str, node_p: str, node_n: str, density: float, f_c: float, seed: int,
          n: int = N_TONES, band: float = BAND) -> list[str]:
    """n seeded sine currents, each an I element `node_p node_n` (its current flows from node_p
    through the source into node_n), one in each of n equal slots of f_c x [1 - band, 1 + band] at a seeded
    place and phase, each of amplitude density * sqrt(2 B / n): the sum's density over the band is
    `density` (A/rtHz, one-sided). Sine sources set no breakpoints."""
    if not (density > 0 and f_c > 0 and 0 < band < 1 and n >= 8):
        raise MeasureError(f"noise tones: density {density}, centre {f_c}, band {band}, n {n}")
    rng = np.random.default_rng(seed)
    f_lo, width = f_c * (1 - band), 2 * band * f_c
    slot = width / n
    amp = density * math.sqrt(2 * width / n)
    f = f_lo + slot * (np.arange(n) + rng.uniform(0.0, 1.0, n))
    ph = rng.uniform(0.0, 360.0, n)
    return [f"I{name}{k} {node_p} {node_n} dc 0 sin(0 {amp:.6e} {fk:.6e} 0 0 {pk:.3f})"
            for k, (fk, pk) in enumerate(zip(f, ph))]


class StartupBench:
    def __init__(self, tstop: float = TSTOP_S, tmax: float = TMAX_S, noise: str = "tones") -> None:
        self.run = pll.Run()
        self.sr = StackRun(self.run)
        self.temp = self.sr.run_temp()
        self.sch = f"schematic, corner {self.run.corner}, {self.temp:g} C"
        self.t0 = time.time()
        self.tstop, self.tmax, self.noise = tstop, tmax, noise

    def noise_density(self, ring: bool, name: str) -> tuple[float, float]:
        """Input-referred noise current (A/rtHz) across the tank (or across the ring's outputs) at
        the tank's small-signal resonance f0 (f0 / 2 for the ring), from .noise at the operating
        point; f0 from an AC run of the tank's differential admittance (Itk, 1 A AC across the tank;
        set to 0 before the ring's noise run, Iring to 1)."""
        step = [Step(CODE, V_PRESET, 1e-9, 0.5e-9)]
        probe = ["Itk tank_p tank_n dc 0 ac 1", "Iring div_ip div_in dc 0 ac 0"]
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

    def noise_lines(self, f0: float, s_tank: float, s_ring: float) -> list[str]:
        if self.noise == "tones":
            return ([f"* seeded noise: {N_TONES} sine currents a source over +-{BAND * 100:g} % of f0 "
                     "(tank) and f0 / 2 (ring), densities from .noise"]
                    + tones("ntank", "tank_n", "tank_p", s_tank, f0, SEED)
                    + tones("nring", "div_in", "div_ip", s_ring, f0 / 2, SEED + 1))
        if self.noise == "trrandom":   # the earlier form, for the comparison of docs/notes/startup-bench-cost.md
            ts = 50e-12

            def sigma(s, f):
                x = math.pi * f * ts
                return s / math.sqrt(2 * ts) / (math.sin(x) / x)
            return ["* seeded noise (trrandom, Gaussian, a value every 50 ps), sized from .noise",
                    f"Intank tank_n tank_p dc 0 trrandom(2 {ts:g} 0 {sigma(s_tank, f0):.6e} 0)",
                    f"Inring div_in div_ip dc 0 trrandom(2 {ts:g} 0 {sigma(s_ring, f0 / 2):.6e} 0)"]
        raise pll.BenchError(f"noise form {self.noise}")

    def transient(self, name: str, tstop: float, noise: list[str]) -> tuple[dict, float, int]:
        vecs = ["v(tank_p)", "v(tank_n)", "v(div_ip)", "v(div_in)", "v(vdda)", "v(en_b)", "v(stup)"]
        ctl = [".save " + " ".join(vecs), ".control", "set wr_vecnames", "set wr_singlescale",
               f"tran {self.tmax:g} {tstop:.6e} 0 {self.tmax:g} uic", "rusage all",
               f"wrdata {name}.txt " + " ".join(vecs), ".endc"]
        # vctrl rises with the supplies to vpreset (preset on during the search's start)
        step = [Step(CODE, V_PRESET, tstop, tstop / 2)]
        deck, _, _ = self.sr.deck(step, name, None, ctl, noise, ramp_s=RAMP_S, kicks=False)
        text = deck.read_text().replace(f"Vctl vctrl 0 pwl(0 {V_PRESET:g})",
                                        f"Vctl vctrl 0 pwl(0 0 {RAMP_S:.6e} {V_PRESET:g})")
        if f"Vctl vctrl 0 pwl(0 0 {RAMP_S:.6e}" not in text:
            raise pll.BenchError("could not ramp vctrl in the start-up deck")
        deck.write_text(text)
        t1 = time.time()
        out = self.run.ngspice(deck, minutes=60)
        wall = time.time() - t1
        steps = accepted(out)
        w = read_wrdata(self.run.dir / f"{name}.txt", vecs)
        if w["time"][-1] < tstop * (1 - 1e-6):
            raise pll.BenchError(f"{name}: the transient ended at {w['time'][-1]} s")
        self.run.note(f"{name}: {wall:.1f} s wall, {steps} steps to {tstop * 1e9:.0f} ns at {self.tmax * 1e12:g} ps")
        return w, wall, steps

    def steady(self) -> tuple[float, float, float]:
        """The steady state's swing (differential peak, mean over the last half of STEADY_S in 1 ns
        bins), the relative step between that half's halves, and the stack's transient wall s. The
        steady state must oscillate and divide 1:2 over that half (a count: R15's 100 ns is the ilfd
        bench's, at every code), or no start can come and the bench fails."""
        res = self.sr.run_steps([Step(CODE, V_PRESET, STEADY_S, STEADY_S / 2)], "startup_steady",
                                tmax=self.tmax, keep_wave=True)
        p = res.plateaus[0]
        if not (p.oscillating and p.divides):
            # the state the start must reach does not oscillate or divide: no start, at any time
            raise pll.BenchError(f"the steady state does not start: {p.describe()}")
        w = res.wave
        t = w["time"]
        sel = t >= STEADY_S / 2 - 1e-15
        starts, sw = envelope(t[sel], (w["v(tank_p)"] - w["v(tank_n)"])[sel], STEADY_S / 2, t[-1])
        final, step, ok = settled_final(sw, sw.size - sw.size % 2)
        if not ok:
            raise pll.BenchError(f"the steady run's swing has not settled: {step * 100:+.2f} % between "
                                 f"the halves of its last {STEADY_S * 0.5e9:.0f} ns")
        return final, step, res.wall_s

    def main(self) -> int:
        f0, s_tank = self.noise_density(False, "startup_noise_tank")
        _, s_ring = self.noise_density(True, "startup_noise_ring")
        if not (s_tank > 0 and s_ring > 0):
            raise pll.BenchError(f"noise densities {s_tank}, {s_ring} A/rtHz")
        self.run.note(f"start-up noise: f0 {f0 / 1e9:.4f} GHz, tank {s_tank:.3e} A/rtHz, ring {s_ring:.3e} A/rtHz")
        noise = self.noise_lines(f0, s_tank, s_ring)
        steady, steady_step, wall_steady = self.steady()
        w, wall_tran, n_steps = self.transient("startup_tran", self.tstop, noise)
        tstop, name = self.tstop, "startup_tran"
        r = self.judge(w, steady, last=False)
        if not (r["seen"] and r["settled"]):
            self.run.note(f"no start seen in {tstop * 1e9:.0f} ns (t90 {r['t90']}, t_div {r['t_div']}): "
                          f"the record runs again to {TSTOP_LONG_S * 1e9:.0f} ns")
            tstop, name = TSTOP_LONG_S, "startup_tran_long"
            w, wall2, n2 = self.transient(name, tstop, noise)
            wall_tran, n_steps = wall_tran + wall2, n_steps + n2
            r = self.judge(w, steady)
        src = (f"{name}.sp: uic, supplies and en ramped over {RAMP_S * 1e9:.0f} ns, code {CODE}, vctrl to "
               f"{V_PRESET} V, seeded noise ({self.noise}), {tstop * 1e9:.0f} ns at {self.tmax * 1e12:g} ps ({self.sch})")
        seen = r["seen"]
        fig = lambda x: x * 1e9 if (seen and math.isfinite(x)) else tstop * 1e9  # noqa: E731
        figs = [("start_ns", fig(r["t_start"]),
                 src + ("" if seen else "; NOT started with a settled final window by tstop: printed as tstop")),
                ("t90_ns", fig(r["t90"]), src + ", swing >= 90 % of the final amplitude from here"),
                ("t_div_ns", fig(r["t_div"]), src + ", dividing 1:2 from here"),
                ("final_swing_vpk", r["ref"], "the larger of the record's and the steady run's"),
                ("record_swing_vpk", r["final"], src + ", differential peak, mean of the last 100 ns (stup high)"),
                ("record_settle_pct", 100 * r["step"], src + ", the last 100 ns's second half over its first"
                 + (" (moving toward the steady swing)" if r["toward"] and abs(r["step"]) > SETTLED_REL else "")),
                ("steady_swing_vpk", steady, f"startup_steady.sp: from the operating point (stup low), code {CODE}, "
                                             f"{V_PRESET} V, 200 fC kick, last {STEADY_S * 0.5e9:.0f} ns ({self.sch})"),
                ("steady_settle_pct", 100 * steady_step, "startup_steady.sp, the second half over the first"),
                ("noise_tank_pa_rthz", s_tank * 1e12, f"startup_noise_tank.sp, .noise at {f0 / 1e9:.3f} GHz"),
                ("noise_ring_pa_rthz", s_ring * 1e12, f"startup_noise_ring.sp, .noise at {f0 / 2e9:.3f} GHz"),
                ("tran_steps", n_steps, "the start-up transient's accepted time points"),
                ("tran_min", wall_tran / 60, "the start-up transient's wall time, this machine"),
                ("wall_min", (time.time() - self.t0) / 60, "this bench's wall time, this machine")]
        if r["r15"] is not None:
            figs.append(("div_phase_pp_deg", r["r15"].phase_pp_deg, src + ", R15 over the last 100 ns"))
        for nm, val, s in figs:
            print(f"{nm} = {val:.6g}")
            print(f"  made by: {s}")
        return 0

    def judge(self, w: dict, steady: float, last: bool = True) -> dict:
        """The record's figures (start_time); on the last record, a swing that has not settled
        fails the bench."""
        t = w["time"]
        r = start_time(t, w["v(tank_p)"] - w["v(tank_n)"], w["v(div_ip)"] - w["v(div_in)"], steady)
        if last and not r["settled"]:
            raise pll.BenchError(f"the swing has not settled by {t[-1] * 1e9:.0f} ns: {r['step'] * 100:+.2f} % "
                                 f"between the halves of the last {FINAL_S * 1e9:.0f} ns")
        return r


def accepted(out: str) -> int:
    """ngspice's count of accepted time points (`rusage all`)."""
    import re
    m = re.search(r"Accepted timepoints\s*=\s*(\d+)", out)
    if not m:
        raise pll.BenchError("no accepted time points in the log")
    return int(m.group(1))


if __name__ == "__main__":
    try:
        sys.exit(StartupBench().main())
    except (pll.BenchError, MeasureError) as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
