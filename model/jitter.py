"""Jitter budget of ebepll: the output's phase noise from each source through its own transfer, and
its integral from 10 kHz to 40 MHz, the reference taken as clean.

The loop is model/loop.py's (the parent thesis, *Design and Implementation of Low-Power Frequency
Synthesizer for 5-GHz Wireless Communication System*, chapter 2: open loop G(s), filter F(s)), in its
sampled form with the measured loop delay (design review R14):

  L(f)     = L(e^(j 2 pi f T)), loop.sampled_open_loop: a timing error at the detector, around the
             loop once, back at the detector (dimensionless, T = 1 / f_ref)
  H_hp(f)  = 1 / (1 + L)          what enters at the oscillator: its own noise, its control voltage's
  H_lp(f)  = L / (1 + L)          what enters where the reference does: the pump's charge, the
                                  feedback edge's timing

Every source is written as the output's single-sideband phase noise S(f) = S_phi(f) / 2, with
S_phi the one-sided density of the output's phase (rad^2/Hz), f the offset:

  oscillator  S_osc(f) |H_hp|^2
              S_osc: the free-running oscillator's L(f), every term of benches/oscnoise.py but the
              control voltage's (counted here as R1's and the pump's, through the loop) and the
              supply's (outside the IP)
  pump        S_phi,in = S_i(f) (2 pi / Icp)^2       (the detector's gain Icp / 2 pi, A/rad)
              S(f)     = N^2 |H_lp|^2 S_phi,in / 2
              S_i: the on-state output noise current of the pump (up and dn both on, as in the
              reset overlap each cycle) gated by the time it is on, t_on = d T:
              S_i(f) = sum_k |c_k|^2 S_on(|f - k f_ref|),  c_k = d sinc(k d)
              which is d S_on for white noise (Parseval: sum_k |c_k|^2 = d) and d^2 S_on for noise
              slower than the reference (the charge of one pulse is i_n t_on)
  edges       each reference cycle's comparison late by a white timing error of variance
              sigma_fb^2: the sum of the per-edge variances of the divider stages' edges that make
              the feedback edge and of the detector's output edges that set the pump's charge
              (sigma = noise voltage at the crossing / slew):
              S_t = 2 sigma_fb^2 / f_ref one-sided,  S(f) = (2 pi f_out)^2 S_t |H_lp|^2 / 2
  R1          S_v = 4 k T R1 in series with R1; the pump open (a current source), it reaches vctrl as
              v_c = v_n Z2 / (R1 + Z1 + Z2),  Z1 = 1 / (s C1),  Z2 = 1 / (s C2)
              and the oscillator's phase as 2 pi Kvco v_c / s:
              S(f) = S_v |Z2 / (R1 + Z1 + Z2)|^2 (Kvco / f)^2 |H_hp|^2 / 2
  buffer      each output edge late by a white timing error of variance sigma_b^2, outside the loop:
              S(f) = (2 pi f_out)^2 sigma_b^2 / f_out

Bounds, printed beside the budget (`Budget.bound`): the pump's density simply times the duty (d S_on,
which overstates its noise slower than the reference by 1/d), and each edge's noise voltage sampled
at its crossings rather than spread white: the timing sequence's density is sum_k S_v(|f - k f_e|) /
slew^2 (f_e the edges' rate), which keeps a slow noise voltage's variance in band (a static operating
point at a high-gain crossing overstates that slow part; a slow noise on a balanced output moves its
rising and falling crossings apart, not the fundamental's phase).

Integral (both sidebands):  sigma_phi^2 = 2 * integral of S(f) df,  sigma_t = sigma_phi / (2 pi f_out);
the total is the root sum of the sources' variances (the sources are independent).

The sampled L holds below f_ref / 2 (78 MHz at 156.25 MHz): the band ends at 40 MHz. The output's
phase between the detector's samples is taken as the sampled sequence's (no aliasing of the
oscillator's noise above f_ref / 2 into the band).

Every input is checked: a missing, non-finite, negative or garbled value raises JitterError.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .loop import LoopParams, ModelError, sampled_open_loop

K_BOLTZMANN = 1.380649e-23      # J/K
F_LO, F_HI = 10e3, 40e6         # the specification's band, Hz
GRID_POINTS = 4001              # log-spaced points of the integral over the band
# the oscillator's terms the budget leaves out: vctrl's noise is R1's and the pump's, counted
# through the loop; the supply's is outside the IP
OSC_EXCLUDED = ("vctrl", "vdda")
SOURCES = ("osc", "pump", "div", "r1", "buf")


class JitterError(ModelError):
    """The budget was given an input it cannot use."""


def _positive(name: str, val) -> float:
    try:
        x = float(val)
    except (TypeError, ValueError):
        raise JitterError(f"{name} = {val!r} is not a number") from None
    if not math.isfinite(x) or x <= 0:
        raise JitterError(f"{name} must be positive and finite, got {val!r}")
    return x


def _non_negative(name: str, val) -> float:
    try:
        x = float(val)
    except (TypeError, ValueError):
        raise JitterError(f"{name} = {val!r} is not a number") from None
    if not math.isfinite(x) or x < 0:
        raise JitterError(f"{name} must be >= 0 and finite, got {val!r}")
    return x


def band(f_lo: float = F_LO, f_hi: float = F_HI, n: int = GRID_POINTS) -> np.ndarray:
    """The integral's frequencies: n log-spaced points from f_lo to f_hi (Hz)."""
    f_lo, f_hi = _positive("f_lo", f_lo), _positive("f_hi", f_hi)
    if f_hi <= f_lo or n < 3:
        raise JitterError(f"band {f_lo}..{f_hi} Hz with {n} points")
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


def integral(f, s) -> float:
    """The integral of s over f (f increasing, log-spaced or not): the trapezoidal rule in ln f, on
    s f (exact for s ~ 1/f, within 1e-6 of a smooth spectrum on the band's 4001 points)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.size < 2 or s.shape != f.shape:
        raise JitterError("a spectrum needs matching frequencies and densities, two points or more")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise JitterError("frequencies must be positive, finite and increasing")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise JitterError("a density must be finite and >= 0")
    u = np.log(f)
    y = s * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(u)))


def rms_phase(f, l_ssb) -> float:
    """sigma_phi (rad) of a single-sideband phase noise L(f) over f: sqrt(2 * integral L df)."""
    return math.sqrt(2.0 * integral(f, l_ssb))


def rms_jitter(f, l_ssb, f_out: float) -> float:
    """sigma_t (s) = sigma_phi / (2 pi f_out)."""
    return rms_phase(f, l_ssb) / (2 * math.pi * _positive("f_out", f_out))


@dataclass
class Density:
    """A one-sided noise density measured at points (ngspice .noise): frequencies (Hz, increasing)
    and values (unit^2/Hz), read between the points by log-log interpolation, never outside them."""

    f: np.ndarray
    s: np.ndarray
    what: str = "density"

    def __post_init__(self) -> None:
        self.f = np.asarray(self.f, dtype=float)
        self.s = np.asarray(self.s, dtype=float)
        if self.f.ndim != 1 or self.f.size < 2 or self.s.shape != self.f.shape:
            raise JitterError(f"{self.what}: matching frequencies and values, two points or more")
        if not (np.all(np.isfinite(self.f)) and np.all(self.f > 0) and np.all(np.diff(self.f) > 0)):
            raise JitterError(f"{self.what}: frequencies must be positive, finite and increasing")
        if not (np.all(np.isfinite(self.s)) and np.all(self.s > 0)):
            raise JitterError(f"{self.what}: values must be positive and finite")

    def __call__(self, f) -> np.ndarray:
        f = np.asarray(f, dtype=float)
        lo, hi = self.f[0], self.f[-1]
        if np.any(f < lo * (1 - 1e-9)) or np.any(f > hi * (1 + 1e-9)):
            raise JitterError(f"{self.what}: read at {f.min():.4g}..{f.max():.4g} Hz, measured "
                              f"{lo:.4g}..{hi:.4g} Hz only")
        x = np.log(np.clip(f, lo, hi))
        return np.exp(np.interp(x, np.log(self.f), np.log(self.s)))


# ---------------------------------------------------------------- the loop's transfers

def transfers(p: LoopParams, kvco: float, f) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(L, H_hp, H_lp) at f (Hz): the sampled open loop at the oscillator gain kvco (Hz/V) and the
    loop delay p.t_loop, 1 / (1 + L) and L / (1 + L)."""
    f = np.asarray(f, dtype=float)
    if np.any(f >= 0.5 * p.f_ref):
        raise JitterError(f"the sampled loop holds below f_ref / 2 = {0.5 * p.f_ref:.4g} Hz only")
    big_l = sampled_open_loop(p, _positive("kvco", kvco), f)
    return big_l, 1.0 / (1.0 + big_l), big_l / (1.0 + big_l)


# ---------------------------------------------------------------- each source at the output

def osc_output(l_osc, h_hp) -> np.ndarray:
    """The oscillator's L(f) high-passed by the loop: L_osc |H_hp|^2."""
    return np.asarray(l_osc, dtype=float) * np.abs(h_hp) ** 2


def gated(s_on: Density, duty: float, f_ref: float, f) -> np.ndarray:
    """The mean density of a noise current S_on passed only while on, a share `duty` of each
    reference period (a rectangular gate): sum over k of (d sinc(k d))^2 S_on(|f - k f_ref|), the
    harmonics k up to the density's last point, the rest of the gate's power (d less the sum) at the
    density's last value (white above its last point)."""
    d = _positive("duty", duty)
    if d >= 1:
        raise JitterError(f"duty {duty} must be below 1")
    f_ref = _positive("f_ref", f_ref)
    f = np.asarray(f, dtype=float)
    k_max = int(math.floor((s_on.f[-1] - f.max()) / f_ref))
    if k_max < 1:
        raise JitterError(f"{s_on.what}: measured to {s_on.f[-1]:.4g} Hz, not past the reference's first harmonic")
    out = d * d * s_on(f)
    power = d * d
    for k in range(1, k_max + 1):
        c2 = (d * np.sinc(k * d)) ** 2
        out = out + c2 * (s_on(np.abs(f - k * f_ref)) + s_on(f + k * f_ref))
        power += 2 * c2
    rest = d - power
    if rest < -1e-12 * d:
        raise JitterError("the gate's harmonics add to more than its duty")
    return out + max(rest, 0.0) * s_on(np.array([s_on.f[-1]]))[0]


def pump_output(s_i, icp: float, n_div: int, h_lp) -> np.ndarray:
    """The pump's mean noise current density S_i (A^2/Hz) at the output: S_phi,in = S_i (2 pi /
    Icp)^2, N^2 |H_lp|^2 S_phi,in / 2."""
    icp = _positive("icp", icp)
    n = _positive("n_div", n_div)
    s_phi_in = np.asarray(s_i, dtype=float) * (2 * math.pi / icp) ** 2
    return 0.5 * n * n * np.abs(h_lp) ** 2 * s_phi_in


def edge_sigma(f, s_v, slew: float) -> float:
    """One edge's timing noise (s): the rms noise voltage at the crossing, the root of the .noise
    density s_v (V^2/Hz at f) integrated over f, over the edge's slew (V/s)."""
    return math.sqrt(integral(f, s_v)) / _positive("slew", slew)


def edges_output(sigma_fb: float, f_ref: float, f_out: float, h_lp) -> np.ndarray:
    """A white timing error sigma_fb (s) on each feedback edge at the output: (2 pi f_out)^2 (2
    sigma^2 / f_ref) |H_lp|^2 / 2."""
    sig = _non_negative("sigma_fb", sigma_fb)
    s_t = 2 * sig * sig / _positive("f_ref", f_ref)
    return 0.5 * (2 * math.pi * _positive("f_out", f_out)) ** 2 * s_t * np.abs(h_lp) ** 2


def sampled(s_v: Density, f_rate: float, f) -> np.ndarray:
    """The one-sided density of a noise voltage S_v read once each 1 / f_rate at the band's
    offsets f: sum over k of S_v(|f - k f_rate|), the harmonics k up to the density's last point."""
    f_rate = _positive("f_rate", f_rate)
    f = np.asarray(f, dtype=float)
    k_max = int(math.floor((s_v.f[-1] - f.max()) / f_rate))
    out = s_v(f)
    for k in range(1, k_max + 1):
        out = out + s_v(np.abs(f - k * f_rate)) + s_v(f + k * f_rate)
    return out


def sampled_edges_output(edges: dict, f_edge: float, f_out: float, h, f) -> np.ndarray:
    """Edges whose noise voltages (name: (Density, slew)) are read at each crossing, f_edge a
    second, at the output: (2 pi f_out)^2 S_t |H|^2 / 2, S_t = sum over the edges of sampled(S_v) /
    slew^2."""
    f_out = _positive("f_out", f_out)
    if not edges:
        raise JitterError("no edge's noise density")
    s_t = 0.0
    for name, (dens, slew) in edges.items():
        if not isinstance(dens, Density):
            raise JitterError(f"the noise density of edge {name} is missing")
        s_t = s_t + sampled(dens, f_edge, f) / _positive(f"slew of {name}", slew) ** 2
    return 0.5 * (2 * math.pi * f_out) ** 2 * s_t * np.abs(h) ** 2


def r1_output(r1: float, temp_c: float, c1: float, c2: float, kvco: float, h_hp, f) -> np.ndarray:
    """R1's thermal noise 4 k T R1 (T the corner's, Celsius in) through the filter to vctrl, the
    oscillator's gain and the loop: S_v |Z2 / (R1 + Z1 + Z2)|^2 (Kvco / f)^2 |H_hp|^2 / 2."""
    r1, c1, c2, kvco = (_positive(n, v) for n, v in (("r1", r1), ("c1", c1), ("c2", c2), ("kvco", kvco)))
    t_k = float(temp_c) + 273.15
    if not math.isfinite(t_k) or t_k <= 0:
        raise JitterError(f"temperature {temp_c!r} C")
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    z1, z2 = 1 / (s * c1), 1 / (s * c2)
    to_vc = np.abs(z2 / (r1 + z1 + z2)) ** 2
    s_v = 4 * K_BOLTZMANN * t_k * r1
    return 0.5 * s_v * to_vc * (kvco / f) ** 2 * np.abs(h_hp) ** 2


def buffer_output(sigma_b: float, f_out: float, f) -> np.ndarray:
    """A white timing error sigma_b (s) on each output edge, outside the loop: (2 pi f_out)^2
    sigma_b^2 / f_out at every offset."""
    sig = _non_negative("sigma_b", sigma_b)
    f_out = _positive("f_out", f_out)
    return np.full(np.shape(f), (2 * math.pi * f_out) ** 2 * sig * sig / f_out)


# ---------------------------------------------------------------- the budget

@dataclass
class BudgetInputs:
    """What the budget is made of, at one lock point (SI units).

    p, kvco: the loop (model/loop.py) and the oscillator's local gain (Hz/V); f_out: the output;
    osc: the free-running oscillator's noise (an object with terms {name: (a2, a3)} and l_ssb(f,
    names)), or None where it was not measured: the other shares are given, no total; pump_on: the pump's on-state output noise current density (A^2/Hz); duty: its on time
    over the reference period; sigma_edges: each divider stage's per-edge timing noise (s);
    temp_c: the corner's temperature (R1's); sigma_buf: the output buffer's per-edge timing noise."""

    p: LoopParams
    kvco: float
    f_out: float
    osc: object
    pump_on: Density
    duty: float
    sigma_edges: dict
    temp_c: float
    sigma_buf: float
    osc_excluded: tuple = OSC_EXCLUDED
    edge_noise: dict | None = None      # for the bounds: each stage's (Density of S_v, slew)
    buf_noise: tuple | None = None      # the buffer's (Density of S_v, slew)


@dataclass
class Budget:
    """The output's phase noise from each source (S[name], 1/Hz, over f) and its rms jitter (s)."""

    f: np.ndarray
    f_out: float
    ssb: dict = field(default_factory=dict)
    jitter: dict = field(default_factory=dict)
    osc_terms: list = field(default_factory=list)
    sigma_fb: float = 0.0
    bound: dict = field(default_factory=dict)     # the bounds' shares (module docstring) and total

    @property
    def total(self) -> float:
        """The root sum of squares of every source's share; JitterError where one is missing."""
        missing = [n for n in SOURCES if n not in self.jitter]
        if missing:
            raise JitterError(f"no total: the shares of {', '.join(missing)} are missing")
        return math.sqrt(sum(v * v for v in self.jitter.values()))

    def ssb_total(self) -> np.ndarray:
        if any(n not in self.ssb for n in SOURCES):
            raise JitterError("no total: a source's phase noise is missing")
        return sum(self.ssb.values())


def osc_terms(osc, excluded=OSC_EXCLUDED) -> list[str]:
    """The oscillator's terms the budget counts: every term but `excluded`; at least one."""
    terms = getattr(osc, "terms", None)
    if not isinstance(terms, dict) or not terms:
        raise JitterError("the oscillator's noise has no terms")
    for name, ab in terms.items():
        try:
            a2, a3 = (float(x) for x in ab)
        except (TypeError, ValueError):
            raise JitterError(f"oscillator term {name!r} = {ab!r} is not (a2, a3)") from None
        if not (math.isfinite(a2) and math.isfinite(a3)) or a2 < 0 or a3 < 0:
            raise JitterError(f"oscillator term {name!r} = {ab!r}: coefficients must be finite and >= 0")
    names = [n for n in terms if n not in excluded]
    if not names:
        raise JitterError(f"the oscillator's noise has no term but {sorted(terms)}")
    return names


def budget(inp: BudgetInputs, f=None) -> Budget:
    """Each source's output phase noise over the band and its rms jitter (see the module's
    docstring)."""
    f = band() if f is None else np.asarray(f, dtype=float)
    p = inp.p
    f_out = _positive("f_out", inp.f_out)
    big_l, h_hp, h_lp = transfers(p, inp.kvco, f)
    names: list = []
    if inp.osc is not None:
        names = osc_terms(inp.osc, inp.osc_excluded)
        f0 = getattr(inp.osc, "f0_hz", None)
        try:
            f0 = float(f0)
        except (TypeError, ValueError):
            raise JitterError(f"the oscillator's noise names no carrier (f0_hz = {f0!r})") from None
        if not math.isfinite(f0) or abs(f0 / f_out - 1) > 0.02:
            raise JitterError(f"the oscillator's noise was measured at {f0!r} Hz, not at the output's {f_out:.6g} Hz")
        l_osc = np.asarray(inp.osc.l_ssb(f, names), dtype=float)
        if l_osc.shape != f.shape or not np.all(np.isfinite(l_osc)) or np.any(l_osc < 0):
            raise JitterError("the oscillator's L(f) is not a finite density over the band")
    if not isinstance(inp.pump_on, Density):
        raise JitterError("the pump's on-state density is missing")
    if not inp.sigma_edges:
        raise JitterError("no divider stage's edge noise")
    var_fb = 0.0
    for name, sig in inp.sigma_edges.items():
        var_fb += _non_negative(f"edge noise of {name}", sig) ** 2
    out = Budget(f=f, f_out=f_out, osc_terms=names, sigma_fb=math.sqrt(var_fb))
    if inp.osc is not None:
        out.ssb["osc"] = osc_output(l_osc, h_hp)
    out.ssb["pump"] = pump_output(gated(inp.pump_on, inp.duty, p.f_ref, f), p.icp, p.n_div, h_lp)
    out.ssb["div"] = edges_output(out.sigma_fb, p.f_ref, f_out, h_lp)
    out.ssb["r1"] = r1_output(p.r1, inp.temp_c, p.c1, p.c2, inp.kvco, h_hp, f)
    out.ssb["buf"] = buffer_output(inp.sigma_buf, f_out, f)
    for name in SOURCES:
        if name in out.ssb:
            out.jitter[name] = rms_jitter(f, out.ssb[name], f_out)
    if inp.edge_noise is not None and inp.buf_noise is not None:
        l_b = {"pump": pump_output(_positive("duty", inp.duty) * inp.pump_on(f), p.icp, p.n_div, h_lp),
               "div": sampled_edges_output(inp.edge_noise, p.f_ref, f_out, h_lp, f),
               "buf": sampled_edges_output({"buf": inp.buf_noise}, f_out, f_out, np.ones(f.size), f)}
        for name, l in l_b.items():
            out.bound[name] = rms_jitter(f, l, f_out)
        if inp.osc is not None:
            rest = [out.jitter[n] for n in SOURCES if n not in l_b]
            out.bound["total"] = math.sqrt(sum(v * v for v in list(out.bound.values()) + rest))
    return out
