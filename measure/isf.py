"""An oscillator's phase noise from its impulse sensitivity function (ISF) and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise
is an estimate from two simulations (Hajimiri and Lee's linear time-varying model):

- the ISF of each node that noise enters: small charge kicks into the node at spread phases of one
  transient, each kick's phase shift read from the tank's zero crossings (kick_response);
- each device's noise at the cycle's bias points: .noise at K phases of the steady cycle, as the
  short-circuit current into each of those nodes, held at its instantaneous voltage (covariance).

Conventions. Phase x (rad, 0..2 pi) is the oscillation's phase at the kick: 0 at a rising zero
crossing of the tank's differential voltage. A phase shift is positive when the oscillation advances
(its crossings come earlier). s_n(x) = dphi / dq (rad/C) is the sensitivity of node n to a charge q
injected into it; the dimensionless ISF is Gamma = s * q_max for a stated q_max. Densities are
one-sided: current noise in A^2/Hz, phase noise L(f) single-sideband in 1/Hz, L = S_phi / 2.

White noise (its density flat over the harmonics that the ISF weights) gives

    S_phi(f) = mean_k [ s(x_k)^T C(x_k) s(x_k) ] / (2 pi f)^2,   L(f) = a2 / f^2,
    a2 = mean_k [ s^T C s ] / (8 pi^2)

with C(x_k) the covariance (A^2/Hz) of the short-circuit noise currents into the nodes at phase
x_k: the cyclostationary sum over nodes and phases (white_a2). A slow source (flicker, or any noise
far below the carrier) is up-converted only through the mean of its effective ISF: for one
generator whose current into the nodes at phase x_k is the signed vector g(x_k) (A/rtHz at f_lo),

    L(f) = a3 / f^3,   a3 = (mean_k [ s(x_k) . g(x_k) ])^2 f_lo / (8 pi^2)      (flicker_a3)

and a white generator's share of that mean (its 1/f^2 part near DC) is mean_a2. A node whose
noise voltage v (V/rtHz) tunes the oscillator by K (Hz/V) adds L(f) = K^2 S_v(f) / (2 f^2)
(bias_terms). Every function refuses a missing, non-finite or misshapen input (MeasureError).
"""

from __future__ import annotations

import math

import numpy as np

from .waveform import MeasureError, finite_1d, increasing

TWO_PI = 2.0 * math.pi
MIN_EDGES = 4                 # crossings at least in each window a kick's shift is read from


# ---------------------------------------------------------------------- kicks and phase shifts

class KickFit:
    """The phase shift of each kick of one transient (kick_response)."""

    def __init__(self, x, dphi, period, resid_rms, n_used, t_kicks, t_dev=None, dev=None):
        self.x = x                    # rad, the oscillation's phase at each kick, 0..2 pi
        self.dphi = dphi              # rad, each kick's phase shift (advance positive)
        self.period = period          # s, the smooth record's period at each kick
        self.resid_rms = resid_rms    # s, rms of the fit's residual over the crossings used
        self.n_used = n_used          # crossings used
        self.t_kicks = t_kicks
        self.t_dev = t_dev            # s, every crossing from the fit's start (kicks' windows too)
        self.dev = dev                # rad, its phase against the unkicked oscillation (P and c)


def _legendre(u: np.ndarray, degree: int) -> np.ndarray:
    cols = [np.ones_like(u), u]
    for k in range(1, degree):
        cols.append(((2 * k + 1) * u * cols[k] - k * cols[k - 1]) / (k + 1))
    return np.stack(cols[:degree + 1], axis=1)


def kick_response(t_edges, t_kicks, relax, lead: float, degree: int = 4) -> KickFit:
    """Each kick's phase shift from the rising zero crossings t_edges (s) of a transient in which
    charge kicks came at t_kicks (s), each followed by `relax` s in which the amplitude relaxes
    (one value, or one a kick).

    One least-squares model of every crossing from `lead` s before the first kick to the end,
    except those within `relax` after a kick: crossing n (its index in t_edges) at
        t_n = P(n) + c (-1)^n + sum_k D_k [t_n > t_k]
    P a polynomial of `degree` in n (the unkicked oscillation, its slow frequency drift
    included), c the alternation of odd and even periods (the divider below the tank loads
    them unequally), D_k the k-th kick's step in time. The shift is dphi_k = -2 pi D_k / T_k
    (T_k = dP/dn at the kick), its phase x_k = 2 pi (t_k - m) / T_k with m the unkicked model's
    crossing before t_k. MeasureError when a window holds fewer than MIN_EDGES crossings, the
    kicks are not inside the record, or the model is singular."""
    e = increasing(t_edges, "crossing times")
    k_t = increasing(t_kicks, "kick times")
    rl = np.broadcast_to(np.asarray(relax, dtype=float), k_t.shape).copy() if np.ndim(relax) == 0 \
        else finite_1d(relax, "relaxation times")
    lead = float(lead)
    if rl.shape != k_t.shape:
        raise MeasureError(f"{rl.size} relaxation times for {k_t.size} kicks")
    if not (np.all(rl > 0) and np.all(np.isfinite(rl)) and lead > 0 and math.isfinite(lead)):
        raise MeasureError(f"relax {relax} s and lead {lead} s must be positive")
    if e.size < 8:
        raise MeasureError(f"{e.size} crossings")
    t0 = k_t[0] - lead
    if t0 < e[0] or k_t[-1] + rl[-1] >= e[-1]:
        raise MeasureError(f"kicks from {k_t[0]} to {k_t[-1]} s are not inside the record "
                           f"[{e[0]}, {e[-1]}] s with {lead} s before and {relax} s after")
    use = e >= t0
    for tk, r in zip(k_t, rl):
        use &= ~((e > tk) & (e < tk + r))
    bounds = np.concatenate([[t0], k_t, [e[-1] + 1.0]])
    for j in range(k_t.size + 1):
        lo = bounds[j] + (rl[j - 1] if j else 0.0)
        hi = bounds[j + 1]
        cnt = int(np.count_nonzero(use & (e >= lo) & (e < hi)))
        if cnt < MIN_EDGES:
            raise MeasureError(f"{cnt} crossings between {lo:.4e} and {hi:.4e} s (window {j}): "
                               f"need {MIN_EDGES}")
    n = np.flatnonzero(use)
    tn = e[n]
    n_lo, n_hi = float(n[0]), float(n[-1])
    u = 2.0 * (n - n_lo) / (n_hi - n_lo) - 1.0
    poly = _legendre(u, degree)
    parity = np.where(n % 2 == 0, 1.0, -1.0)[:, None]
    steps = (tn[:, None] > k_t[None, :]).astype(float)
    a = np.hstack([poly, parity, steps])
    # scale the time axis so that the solve is well conditioned
    scale = float(np.median(np.diff(e)))
    coef, _, rank, _ = np.linalg.lstsq(a, (tn - tn[0]) / scale, rcond=None)
    if rank < a.shape[1]:
        raise MeasureError(f"the kick model is singular (rank {rank} of {a.shape[1]})")
    resid = (a @ coef) * scale + tn[0] - tn
    p = coef[:degree + 1]
    d = coef[degree + 2:] * scale
    # P and its slope at each kick's crossing index
    xs, dph, per = [], [], []
    for j, tk in enumerate(k_t):
        n0 = int(np.flatnonzero(e <= tk)[-1])
        uu = np.array([2.0 * (n0 - n_lo) / (n_hi - n_lo) - 1.0])
        h = 1e-3
        v0 = float((_legendre(uu, degree) @ p)[0]) * scale + tn[0]
        v1 = float((_legendre(uu + h, degree) @ p)[0]) * scale + tn[0]
        t_per = (v1 - v0) / (h * (n_hi - n_lo) / 2.0)
        if not t_per > 0:
            raise MeasureError(f"kick {j}: the fitted period is {t_per} s")
        m = v0 + float(np.sum(d[:j]))
        xs.append(((tk - m) / t_per * TWO_PI) % TWO_PI)
        dph.append(-TWO_PI * d[j] / t_per)
        per.append(t_per)
    # every crossing's phase against the unkicked model (steps show as the kicks' shifts)
    na = np.flatnonzero(e >= t0)
    ua = 2.0 * (na - n_lo) / (n_hi - n_lo) - 1.0
    base = (_legendre(ua, degree) @ p + coef[degree + 1] * np.where(na % 2 == 0, 1.0, -1.0)) * scale + tn[0]
    dev = -TWO_PI * (e[na] - base) / float(np.median(per))
    return KickFit(np.array(xs), np.array(dph), np.array(per), float(np.sqrt(np.mean(resid ** 2))),
                   int(n.size), k_t, e[na], dev)


# ---------------------------------------------------------------------- the ISF as a Fourier series

def fourier_fit(x, y, nh: int) -> np.ndarray:
    """Least-squares Fourier series y(x) = c0 + sum_{h=1..nh} (a_h cos hx + b_h sin hx) through the
    points (x rad, y): [c0, a1, b1, ..., a_nh, b_nh]. At least 2 nh + 2 points (one more than the
    coefficients), spread so that the fit is not singular."""
    xx = finite_1d(x, "phases")
    yy = finite_1d(y, "values")
    if xx.size != yy.size:
        raise MeasureError(f"{xx.size} phases but {yy.size} values")
    nh = int(nh)
    if nh < 0 or xx.size < 2 * nh + 2:
        raise MeasureError(f"{xx.size} points for {nh} harmonics: need {2 * nh + 2}")
    a = _fourier_matrix(xx, nh)
    coef, _, rank, _ = np.linalg.lstsq(a, yy, rcond=None)
    if rank < a.shape[1]:
        raise MeasureError(f"the phases do not determine {nh} harmonics (rank {rank})")
    return coef


def _fourier_matrix(x: np.ndarray, nh: int) -> np.ndarray:
    cols = [np.ones_like(x)]
    for h in range(1, nh + 1):
        cols += [np.cos(h * x), np.sin(h * x)]
    return np.stack(cols, axis=1)


def fourier_eval(coef, x) -> np.ndarray:
    c = finite_1d(coef, "coefficients")
    if c.size % 2 != 1:
        raise MeasureError(f"{c.size} Fourier coefficients: expected 2 nh + 1")
    return _fourier_matrix(finite_1d(x, "phases"), (c.size - 1) // 2) @ c


def fourier_mean_rms(coef) -> tuple[float, float]:
    """The mean and the rms over a cycle of a Fourier series."""
    c = finite_1d(coef, "coefficients")
    if c.size % 2 != 1:
        raise MeasureError(f"{c.size} Fourier coefficients: expected 2 nh + 1")
    return float(c[0]), float(math.sqrt(c[0] ** 2 + 0.5 * float(np.sum(c[1:] ** 2))))


# ---------------------------------------------------------------------- the noise currents

def covariance(single, pairs, nodes) -> np.ndarray:
    """The covariance (A^2/Hz, real part) of the noise currents into `nodes` from one generator
    (or a group of independent ones), from densities read as outputs: single[n], the density of
    the current into n alone; pairs[(n, m)], the density of the sum of the currents into n and m.
    Every density is a power (A^2/Hz), finite and not negative. C_nm = (P_n+m - P_n - P_m) / 2."""
    nodes = list(nodes)
    if not nodes:
        raise MeasureError("no nodes")
    c = np.zeros((len(nodes), len(nodes)))
    for i, n in enumerate(nodes):
        if n not in single:
            raise MeasureError(f"no density for node {n}")
        v = float(single[n])
        if not (math.isfinite(v) and v >= 0):
            raise MeasureError(f"density {v!r} for node {n}")
        c[i, i] = v
    for i, n in enumerate(nodes):
        for j in range(i + 1, len(nodes)):
            m = nodes[j]
            key = (n, m) if (n, m) in pairs else (m, n)
            if key not in pairs:
                raise MeasureError(f"no density for the pair {n}, {m}")
            v = float(pairs[key])
            if not (math.isfinite(v) and v >= 0):
                raise MeasureError(f"density {v!r} for the pair {n}, {m}")
            c[i, j] = c[j, i] = 0.5 * (v - c[i, i] - c[j, j])
    return c


def signed_vectors(covs, ref: int | None = None) -> np.ndarray:
    """For one generator, its signed current into each node at each phase (A/rtHz) from its
    covariances covs (K x N x N, rank one): g_ref = +sqrt(C_ref,ref), g_n = C_n,ref / g_ref. `ref`,
    the node the sign is taken from at every phase, is by default the node with the largest mean
    density (a generator's current into one node keeps its sign over the cycle). A phase where
    the generator is silent on ref gives zeros."""
    c = np.asarray(covs, dtype=float)
    if c.ndim != 3 or c.shape[1] != c.shape[2] or c.shape[0] < 1:
        raise MeasureError(f"covariances of shape {c.shape}: expected K x N x N")
    if not np.all(np.isfinite(c)):
        raise MeasureError("a covariance is not finite")
    diag = np.einsum("kii->ki", c)
    if np.any(diag < 0):
        raise MeasureError("a negative density")
    r = int(np.argmax(diag.mean(axis=0))) if ref is None else int(ref)
    g = np.zeros(c.shape[:2])
    for k in range(c.shape[0]):
        if diag[k, r] > 0:
            gr = math.sqrt(diag[k, r])
            g[k] = c[k, :, r] / gr
    return g


def _check_s(s, n_nodes: int | None = None) -> np.ndarray:
    a = np.asarray(s, dtype=float)
    if a.ndim != 2 or a.shape[0] < 1:
        raise MeasureError(f"sensitivities of shape {a.shape}: expected K x N")
    if n_nodes is not None and a.shape[1] != n_nodes:
        raise MeasureError(f"sensitivities for {a.shape[1]} nodes, noise for {n_nodes}")
    if not np.all(np.isfinite(a)):
        raise MeasureError("a sensitivity is not finite")
    return a


def white_a2(s, covs) -> float:
    """a2 (Hz) of L(f) = a2 / f^2 from white noise: mean_k s_k^T C_k s_k / (8 pi^2); s: K x N
    sensitivities (rad/C) at the K phases, covs: K x N x N covariances (A^2/Hz)."""
    c = np.asarray(covs, dtype=float)
    if c.ndim != 3 or c.shape[1] != c.shape[2]:
        raise MeasureError(f"covariances of shape {c.shape}: expected K x N x N")
    ss = _check_s(s, c.shape[1])
    if ss.shape[0] != c.shape[0]:
        raise MeasureError(f"{ss.shape[0]} phases of sensitivity, {c.shape[0]} of noise")
    if not np.all(np.isfinite(c)):
        raise MeasureError("a covariance is not finite")
    q = np.einsum("ki,kij,kj->k", ss, c, ss)
    return float(np.mean(q) / (8 * math.pi ** 2))


def mean_a2(s, g) -> float:
    """The part of a white generator's a2 that its effective ISF's mean carries (the noise near
    DC, up-converted): (mean_k s_k . g_k)^2 / (8 pi^2); g: K x N signed currents (A/rtHz)."""
    ss = _check_s(s)
    gg = _check_s(g, ss.shape[1])
    if gg.shape[0] != ss.shape[0]:
        raise MeasureError(f"{ss.shape[0]} phases of sensitivity, {gg.shape[0]} of noise")
    return float(np.mean(np.einsum("ki,ki->k", ss, gg)) ** 2 / (8 * math.pi ** 2))


def flicker_a3(s, g, f_lo: float) -> float:
    """a3 (Hz^2) of L(f) = a3 / f^3 from one flicker generator whose signed current into the
    nodes at f_lo (Hz) is g (K x N, A/rtHz), its density falling as 1/f: (mean_k s_k . g_k)^2
    f_lo / (8 pi^2)."""
    f = float(f_lo)
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"f_lo {f_lo!r}")
    return mean_a2(s, g) * f


def white_flicker(f1: float, s1: float, f2: float, s2: float) -> tuple[float, float]:
    """(W, F) of a density S(f) = W + F / f through (f1, s1) and (f2, s2), f1 != f2, exact at f1
    always: a spectrum that falls with frequency faster than 1/f between them is all F (W = 0),
    one that rises with frequency is all W (F = 0)."""
    vals = [float(v) for v in (f1, s1, f2, s2)]
    if not all(math.isfinite(v) for v in vals):
        raise MeasureError(f"non-finite density or frequency in {vals}")
    f1, s1, f2, s2 = vals
    if not (f1 > 0 and f2 > 0 and f1 != f2) or s1 < 0 or s2 < 0:
        raise MeasureError(f"densities {s1}, {s2} at {f1}, {f2} Hz")
    flick = (s1 - s2) / (1.0 / f1 - 1.0 / f2)
    white = s1 - flick / f1
    if flick < 0:
        return s1, 0.0
    if white < 0:
        return 0.0, s1 * f1
    return white, flick


def bias_terms(k_hz_per_unit: float, w: float, f: float) -> tuple[float, float]:
    """(a2, a3) of a node that tunes the oscillator by k (Hz per its unit) and carries noise of
    density W + F / f (unit^2/Hz): L(f) = k^2 (W + F/f) / (2 f^2)."""
    k = float(k_hz_per_unit)
    if not all(math.isfinite(v) for v in (k, w, f)) or w < 0 or f < 0:
        raise MeasureError(f"sensitivity {k_hz_per_unit!r}, densities {w!r}, {f!r}")
    return 0.5 * k * k * w, 0.5 * k * k * f


def l_ssb(terms: dict, freq, names=None) -> np.ndarray:
    """Single-sideband L(f) (1/Hz, linear) at offsets freq (Hz) summed over the named terms
    ({name: (a2, a3)}; every term by default): sum a2 / f^2 + a3 / f^3."""
    f = np.atleast_1d(np.asarray(freq, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("offsets must be positive and finite")
    use = list(terms) if names is None else list(names)
    missing = [n for n in use if n not in terms]
    if missing:
        raise MeasureError(f"no term {missing}")
    tot = np.zeros_like(f)
    for n in use:
        a2, a3 = (float(v) for v in terms[n])
        if not (math.isfinite(a2) and math.isfinite(a3) and a2 >= 0 and a3 >= 0):
            raise MeasureError(f"term {n}: ({a2}, {a3})")
        tot += a2 / f ** 2 + a3 / f ** 3
    return tot


# ---------------------------------------------------------------------- ngspice's noise output

def read_noise(path) -> tuple[np.ndarray, dict]:
    """An ngspice noise plot written by ``wrdata FILE all`` (with wr_vecnames, wr_singlescale):
    a header line whose first name is 'frequency', then one row a frequency point. Returns the
    frequencies (Hz) and {vector: densities}, every value finite and not negative (the noise
    vectors are densities in V/rtHz). A missing file, a header without 'frequency', a short row
    or a garbled number raises MeasureError."""
    import os  # noqa: PLC0415
    p = os.fspath(path)
    try:
        with open(p, "r", encoding="ascii") as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{p}: cannot read ({exc})") from None
    if len(lines) < 2:
        raise MeasureError(f"{p}: {len(lines)} lines, need a header and a row")
    head = lines[0].split()
    if not head or head[0].lower() != "frequency":
        raise MeasureError(f"{p}: first column is {head[:1]}, expected 'frequency'")
    rows = []
    for k, ln in enumerate(lines[1:]):
        r = ln.split()
        if len(r) != len(head):
            raise MeasureError(f"{p}: line {k + 2}: {len(r)} columns, header has {len(head)}")
        rows.append(r)
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"{p}: a value does not parse ({exc})") from None
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise MeasureError(f"{p}: a density is negative or not finite")
    freq = data[:, 0]
    if np.any(freq <= 0):
        raise MeasureError(f"{p}: a frequency is not positive")
    out = {}
    for j, h in enumerate(head[1:], start=1):
        out.setdefault(h.lower(), data[:, j])
    return freq, out


FLICKER_TAGS = ("1overf", "flicker")


def generators(names) -> list[tuple[str, str, str]]:
    """The noise generators among ngspice's output noise vectors: (vector, device, 'flicker' or
    'white') for each vector that is a component of a device's total. ngspice names a device's
    total 'onoise.<device>' (or 'onoise_<device>') and its generators that name followed by '.' or
    '_' and the generator ('id', '1overf', 'thermal', ...). A device whose total has no component
    counts as one white generator. The spectrum's and the totals' own vectors are left out."""
    on = [n.lower() for n in names if n.lower().startswith(("onoise.", "onoise_"))]
    on = [n for n in on if n not in ("onoise_spectrum",) and not n.startswith("onoise_total")]
    pool = set(on)
    comps, parents = [], set()
    for n in on:
        for k in range(len(n) - 1, len("onoise."), -1):
            if n[k] in "._" and n[:k] in pool and "." not in n[k + 1:]:
                gen = n[k + 1:]
                comps.append((n, n[len("onoise."):k], "flicker" if gen in FLICKER_TAGS else "white"))
                parents.add(n[:k])
                break
    out = comps + [(n, n[len("onoise."):], "white") for n in on
                   if n not in parents and n not in {c[0] for c in comps}]
    return out
