"""Sampled model of the ebepll charge-pump loop.

The loop is advanced from event to event (reference edge, feedback edge, PFD reset), which is the
z-domain loop of a charge-pump PLL evaluated exactly between its sampling instants rather than
linearised (the parent thesis, *Design and Implementation of Low-Power Frequency Synthesizer for
5-GHz Wireless Communication System*, chapter 2: open loop G(s), filter F(s)):

  pump        i(t) = +Icp_up while UP, -Icp_dn while DN (both on for the reset time t_rst), plus the
              pump's leakage i_leak into the control node at all times
  filter      C2 dvc/dt = i - (vc - v1)/R1,   C1 dv1/dt = (vc - v1)/R1
  oscillator  dphi/dt = f_vco(vc)  (cycles), from the measured tuning table of the code in use
  divider     a feedback edge each time phi has advanced by N cycles
  detector    tri-state: the reference edge sets UP, the feedback edge sets DN, both set -> both
              cleared t_rst later; the reference acts t_offset after its edge, so that in lock the
              feedback edge sits t_offset after the reference's (t_offset: the measured edge offset
              at which the detector and pump deliver no net charge in a cycle)

Between events the current is constant, so the filter's state follows exactly from the matrix
exponential of its linear system; the oscillator's phase integrates f_vco at the mean control
voltage of each piece (pieces <= h_max), which is second-order exact in the tuning curve.

Continuous-time view (same parameters), the chapter's G(s) and F(s):

  Z(s)  = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
  G(s)  = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N       (phase in radians, Kvco in Hz/V)

Sampled view, from which bandwidth and phase margin are taken (design review R14). The detector
compares edges once a reference period T, and each comparison turns into a charge q_n = Icp e_n
(e_n = t_fb - t_ref) that reaches the filter t_loop after the edges: t_loop is the divider chain's
delay from a tank edge to the feedback edge plus the detector and pump's turn-on. With the filter
and oscillator in state space, x = [vc, v1, p], p = integral of vc dt,

  dx/dt = A x,   A = [[-1/(R1 C2), 1/(R1 C2), 0], [1/(R1 C1), -1/(R1 C1), 0], [1, 0, 0]],
  a charge q adds q b, b = [1/C2, 0, 0], and the feedback edge moves by -T Kvco / N * p,

the open loop from one comparison to the next is, exactly (m0 = floor(t_loop / T),
r = t_loop - m0 T, Phi = exp(A T)),

  L(z)  = Icp T Kvco / N * z^-m0 * c (z I - Phi)^-1 exp(A (T - r)) b,    c = [0, 0, 1]

the impulse-invariant transform of G(s) e^(-s t_loop): at low frequency L(e^(j w T)) -> G(j w)
e^(-j w t_loop), and near the crossover the zero's term lags by about w T / 2 more. The bandwidth
is the frequency below f_ref / 2 where |L| = 1, the margin 180 deg + arg L there.
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from measure.clock import edge_offsets


class ModelError(ValueError):
    """The model was given parameters or a state it cannot use."""


@dataclass
class LoopParams:
    """Measured block parameters at one corner (SI units)."""

    f_ref: float            # reference frequency, Hz
    n_div: int              # feedback division ratio
    icp_up: float           # pump up current, A
    icp_dn: float           # pump down current, A
    t_rst: float            # PFD reset time (UP and DN both on), s
    r1: float               # filter series resistor, ohm
    c1: float               # filter series capacitor, F
    c2: float               # filter shunt capacitor, F
    v_table: np.ndarray     # control voltages of the tuning table, V (increasing)
    f_table: np.ndarray     # oscillator frequency at each, Hz
    f_offset: float = 0.0   # added to the table: the measured free-running frequency minus the table's
    i_leak: float = 0.0     # current into the control node with both pump outputs off, A
    t_offset: float = 0.0   # feedback-minus-reference edge offset at zero net pump charge, s
    t_loop: float = 0.0     # loop delay: tank edge to feedback edge, plus detector and pump turn-on, s

    def __post_init__(self) -> None:
        self.v_table = np.asarray(self.v_table, dtype=float)
        self.f_table = np.asarray(self.f_table, dtype=float)
        for name in ("f_ref", "icp_up", "icp_dn", "r1", "c1", "c2"):
            val = getattr(self, name)
            if not np.isfinite(val) or val <= 0:
                raise ModelError(f"{name} must be positive and finite, got {val!r}")
        if self.t_rst < 0 or not np.isfinite(self.t_rst):
            raise ModelError(f"t_rst must be >= 0, got {self.t_rst!r}")
        if not np.isfinite(self.t_offset) or abs(self.t_offset) >= 0.25 / self.f_ref:
            raise ModelError(f"t_offset must lie within a quarter reference cycle, got {self.t_offset!r}")
        if not np.isfinite(self.t_loop) or self.t_loop < 0:
            raise ModelError(f"t_loop must be >= 0, got {self.t_loop!r}")
        if self.n_div < 1:
            raise ModelError("n_div must be >= 1")
        if self.v_table.ndim != 1 or self.v_table.size < 2 or self.v_table.size != self.f_table.size:
            raise ModelError("tuning table needs >= 2 matching points")
        if np.any(np.diff(self.v_table) <= 0):
            raise ModelError("tuning table voltages must increase")
        if not (np.all(np.isfinite(self.f_table)) and np.all(self.f_table > 0)):
            raise ModelError("tuning table frequencies must be positive and finite")

    @property
    def icp(self) -> float:
        return 0.5 * (self.icp_up + self.icp_dn)

    def f_vco(self, v: float) -> float:
        """Oscillator frequency at control voltage v (clamped to the table's range: the pump's window)."""
        v = min(max(v, self.v_table[0]), self.v_table[-1])
        return float(np.interp(v, self.v_table, self.f_table)) + self.f_offset

    def kvco(self, v: float) -> float:
        """Local slope df/dv (Hz/V) of the table at v: a quadratic through the nearest five points."""
        idx = np.argsort(np.abs(self.v_table - v))[: min(5, self.v_table.size)]
        deg = min(2, idx.size - 1)
        p = np.polyfit(self.v_table[idx] - v, self.f_table[idx], deg)
        return float(p[-2])


@dataclass
class LoopState:
    """The loop's state at a time t: filter voltages, oscillator phase since the last feedback edge,
    and the detector's outputs."""

    t: float
    vc: float               # control voltage (on C2), V
    v1: float               # voltage on C1, V
    phi: float              # oscillator cycles since the last feedback edge, 0 <= phi < N
    up: bool = False
    dn: bool = False
    t_reset: float | None = None   # pending reset of the detector


@dataclass
class Track:
    """Edges and control voltage produced by a model run."""

    ref_edges: list = field(default_factory=list)
    fb_edges: list = field(default_factory=list)
    t: list = field(default_factory=list)
    vc: list = field(default_factory=list)


class Filter:
    """Exact propagation of the filter state x = [vc, v1, integral of vc dt] under a constant current."""

    def __init__(self, p: LoopParams):
        # dx/dt = A x + B i
        g = 1.0 / p.r1
        self.a = np.array([
            [-g / p.c2, g / p.c2, 0.0],
            [g / p.c1, -g / p.c1, 0.0],
            [1.0, 0.0, 0.0],
        ])
        self.b = np.array([1.0 / p.c2, 0.0, 0.0])
        self._cache: dict = {}

    def step(self, x: np.ndarray, i: float, h: float) -> np.ndarray:
        """State after h seconds with constant current i (Van Loan's augmented exponential)."""
        m = self._cache.get(h)
        if m is None:
            aug = np.zeros((4, 4))
            aug[:3, :3] = self.a * h
            aug[:3, 3] = self.b * h
            m = expm(aug)
            if len(self._cache) < 64:
                self._cache[h] = m
        return m[:3, :3] @ x + m[:3, 3] * i


class _Charge:
    """The filter of Filter in closed form, on Python floats (simulate's inner loop): the charge
    C1 v1 + C2 vc integrates the current, so vbar = (C1 v1 + C2 vc) / (C1 + C2) rises by i h /
    (C1 + C2); the difference d = vc - v1 obeys dd/dt = i / C2 - d / tau, tau = R1 C1 C2 / (C1 + C2),
    and relaxes to i R1 C1 / (C1 + C2); vc = vbar + d C1 / (C1 + C2), v1 = vbar - d C2 / (C1 + C2).
    The integral of vc over a piece is exact too (the pieces' mean control voltage)."""

    def __init__(self, p: LoopParams):
        ct = p.c1 + p.c2
        self.ct, self.k1, self.k2 = ct, p.c1 / ct, p.c2 / ct
        self.tau = p.r1 * p.c1 * p.c2 / ct
        self.rd = p.r1 * p.c1 / ct

    def split(self, vc: float, v1: float) -> tuple[float, float]:
        return self.k2 * vc + self.k1 * v1, vc - v1

    def join(self, vbar: float, d: float) -> tuple[float, float]:
        return vbar + self.k1 * d, vbar - self.k2 * d

    def step(self, vbar: float, d: float, i: float, h: float) -> tuple[float, float, float]:
        """(vbar, d) after h seconds at current i, and the integral of vc over them."""
        dinf = i * self.rd
        e1 = -math.expm1(-h / self.tau)           # 1 - exp(-h / tau)
        d1 = d - (d - dinf) * e1
        ivc = vbar * h + 0.5 * i * h * h / self.ct + self.k1 * (dinf * h + (d - dinf) * self.tau * e1)
        return vbar + i * h / self.ct, d1, ivc


def simulate(p: LoopParams, s0: LoopState, t_first_ref: float, t_end: float,
             h_max: float = 50e-12) -> Track:
    """Run the loop from state s0 to t_end. Reference edges fall at t_first_ref + k / f_ref (the first
    one whose detector event, t_offset later, is not before s0.t). The filter is propagated exactly
    (_Charge, the closed form of Filter); the phase advances by f_vco at each piece's mean control
    voltage times its length (pieces <= h_max); a feedback edge is placed where the phase reaches N
    within its piece (a bracketing secant search, to 1e-16 s)."""
    if t_end <= s0.t:
        raise ModelError("t_end must follow the start time")
    if not (0.0 <= s0.phi < p.n_div):
        raise ModelError(f"phase must lie in [0, N), got {s0.phi}")
    flt = _Charge(p)
    vt = [float(x) for x in p.v_table]
    ft = [float(x) for x in p.f_table]
    v_lo, v_hi, f_off = vt[0], vt[-1], float(p.f_offset)
    n_div = float(p.n_div)

    def f_vco(v: float) -> float:           # LoopParams.f_vco on floats: clamped, linear between points
        if v <= v_lo:
            return ft[0] + f_off
        if v >= v_hi:
            return ft[-1] + f_off
        k = bisect.bisect_right(vt, v) - 1
        return ft[k] + (ft[k + 1] - ft[k]) * (v - vt[k]) / (vt[k + 1] - vt[k]) + f_off

    tref = 1.0 / p.f_ref
    k_ref = int(np.ceil((s0.t - p.t_offset - t_first_ref) / tref - 1e-12))
    next_ref = t_first_ref + max(k_ref, 0) * tref      # the reference edge; it acts at next_ref + t_offset
    st = LoopState(**vars(s0))
    vbar, d = flt.split(st.vc, st.v1)
    tr = Track()
    tr.t.append(st.t)
    tr.vc.append(st.vc)
    icp_up, icp_dn, i_leak = p.icp_up, p.icp_dn, p.i_leak

    while st.t < t_end:
        i = (icp_up if st.up else 0.0) - (icp_dn if st.dn else 0.0) + i_leak
        t_evt = min(next_ref + p.t_offset, st.t_reset if st.t_reset is not None else np.inf, t_end)
        # propagate in pieces until the next scheduled event, watching for a feedback edge
        fb_hit = None
        while st.t < t_evt:
            h = min(h_max, t_evt - st.t)
            vb1, d1, ivc = flt.step(vbar, d, i, h)
            phi1 = st.phi + f_vco(ivc / h) * h
            if phi1 >= n_div:
                # the phase reaches N within this piece: g(x) = phi(x) - N rises from g(0) < 0
                def g(x):
                    if x <= 0.0:
                        return st.phi - n_div, (vbar, d, st.phi)
                    b_, d_, iv = flt.step(vbar, d, i, x)
                    ph = st.phi + f_vco(iv / x) * x
                    return ph - n_div, (b_, d_, ph)
                lo, hi = 0.0, h
                g_lo, g_hi = st.phi - n_div, phi1 - n_div
                hit = (vb1, d1, phi1)
                side = 0
                for _ in range(100):
                    if hi - lo < 1e-16:
                        break
                    x = hi - g_hi * (hi - lo) / (g_hi - g_lo) if g_hi != g_lo else 0.5 * (lo + hi)
                    if not lo < x < hi:
                        x = 0.5 * (lo + hi)
                    gx, sx = g(x)
                    if gx >= 0.0:
                        hi, g_hi, hit = x, gx, sx
                        if side == 1:
                            g_lo *= 0.5               # Illinois: the stale end's weight halved
                        side = 1
                    else:
                        lo, g_lo = x, gx
                        if side == -1:
                            g_hi *= 0.5
                        side = -1
                vbar, d, st.phi, st.t = hit[0], hit[1], max(hit[2] - n_div, 0.0), st.t + hi
                fb_hit = st.t
                break
            vbar, d, st.phi, st.t = vb1, d1, phi1, st.t + h
        st.vc, st.v1 = flt.join(vbar, d)
        tr.t.append(st.t)
        tr.vc.append(st.vc)
        if fb_hit is not None:
            tr.fb_edges.append(fb_hit)
            st.dn = True
            if st.up and st.t_reset is None:
                st.t_reset = st.t + p.t_rst
            continue
        if st.t >= t_end:
            break
        if st.t_reset is not None and st.t >= st.t_reset - 1e-18 and st.t_reset <= next_ref + p.t_offset:
            st.up = st.dn = False
            st.t_reset = None
            continue
        if st.t >= next_ref + p.t_offset - 1e-18:
            tr.ref_edges.append(next_ref)
            st.up = True
            if st.dn and st.t_reset is None:
                st.t_reset = st.t + p.t_rst
            next_ref += tref
    return tr


def phase_error_track(ref_edges, fb_edges) -> tuple[np.ndarray, np.ndarray]:
    """e_k = t_fb - t_ref for each reference edge and its nearest feedback edge (positive: feedback
    late); the same pairing as the transistor benches use (measure.clock.edge_offsets)."""
    return edge_offsets(ref_edges, fb_edges)


def settling_time(ref_edges, fb_edges, t0: float, ppm: float = 20.0, cycles: int = 10) -> float:
    """Time from t0 after which the feedback frequency, averaged over `cycles` reference cycles,
    stays within `ppm` of the reference for the rest of the track."""
    r = np.asarray(ref_edges, dtype=float)
    f = np.asarray(fb_edges, dtype=float)
    r = r[r >= t0]
    f = f[f >= t0]
    n = min(r.size, f.size)
    if n <= cycles + 1:
        raise ModelError("track too short to judge settling")
    r, f = r[:n], f[:n]
    err = ((r[cycles:] - r[:-cycles]) / (f[cycles:] - f[:-cycles]) - 1.0) * 1e6
    bad = np.nonzero(np.abs(err) > ppm)[0]
    if bad.size == 0:
        return float(f[cycles] - t0)
    last = bad[-1]
    if last >= err.size - 3 * cycles:
        raise ModelError("the model does not settle within the track")
    return float(f[last + cycles + 1] - t0)


def open_loop(p: LoopParams, v_lock: float, f: np.ndarray) -> np.ndarray:
    """G(j 2 pi f) at the lock point v_lock (phase in, phase out, radians)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c = p.c1 + p.c2
    z = (1 + s * p.r1 * p.c1) / (s * c * (1 + s * p.r1 * p.c1 * p.c2 / c))
    return p.icp / (2 * np.pi) * z * 2 * np.pi * p.kvco(v_lock) / s / p.n_div


def _unity_crossing(f: np.ndarray, mag: np.ndarray, what: str) -> float:
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if k.size != 1 or np.any((mag[:-1] < 1) & (mag[1:] >= 1)):
        raise ModelError(f"{what} does not cross unity gain exactly once between "
                         f"{f[0]:.3g} and {f[-1]:.3g} Hz")
    i = k[0]
    # interpolate in log-frequency
    lf = np.log(f[i]) + (np.log(f[i + 1]) - np.log(f[i])) * np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))
    return float(np.exp(lf))


def continuous_bandwidth_margin(p: LoopParams, v_lock: float) -> tuple[float, float]:
    """Unity-gain frequency (Hz) of the continuous G(s) and the phase margin there (degrees): the
    chapter's figure, with no sampling and no loop delay (for comparison; the benches print the
    sampled figures of bandwidth_margin)."""
    f = np.logspace(4, 9, 20001)
    fc = _unity_crossing(f, np.abs(open_loop(p, v_lock, f)), "G(s)")
    pm = 180.0 + float(np.degrees(np.angle(open_loop(p, v_lock, np.array([fc]))[0])))
    return fc, pm


def sampled_open_loop(p: LoopParams, kvco: float, f) -> np.ndarray:
    """L(e^(j 2 pi f T)) of the sampled loop (module docstring) at frequencies f (Hz), for an
    oscillator gain kvco (Hz/V) and the loop delay p.t_loop."""
    if not np.isfinite(kvco) or kvco <= 0:
        raise ModelError(f"kvco must be positive, got {kvco!r}")
    tref = 1.0 / p.f_ref
    flt = Filter(p)
    a = flt.a
    b = flt.b
    m0 = int(np.floor(p.t_loop / tref))
    r = p.t_loop - m0 * tref
    phi = expm(a * tref)
    u = expm(a * (tref - r)) @ b                 # state one sample after the charge, per coulomb
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * tref)
    eye = np.eye(3)
    out = np.empty(z.shape, dtype=complex)
    for k, zk in enumerate(z.flat):
        x = np.linalg.solve(zk * eye - phi, u)
        out.flat[k] = x[2] * zk ** (-m0)
    return p.icp * tref * kvco / p.n_div * out


def bandwidth_margin(p: LoopParams, v_lock: float) -> tuple[float, float]:
    """Unity-gain frequency (Hz) and phase margin (degrees) of the sampled loop L(z) at the lock
    point v_lock (Kvco the local slope of the table there), with the loop delay p.t_loop: the
    crossing is searched between 10 kHz and f_ref / 2."""
    kv = p.kvco(v_lock)
    f = np.logspace(4, np.log10(0.5 * p.f_ref), 4001)
    fc = _unity_crossing(f, np.abs(sampled_open_loop(p, kv, f)), "the sampled loop")
    # refine the crossing on the exact curve (bisection in log-frequency)
    lo, hi = fc / 1.01, fc * 1.01
    for _ in range(60):
        mid = np.sqrt(lo * hi)
        if abs(sampled_open_loop(p, kv, np.array([mid]))[0]) >= 1:
            lo = mid
        else:
            hi = mid
    fc = float(np.sqrt(lo * hi))
    pm = 180.0 + float(np.degrees(np.angle(sampled_open_loop(p, kv, np.array([fc]))[0])))
    return fc, pm
