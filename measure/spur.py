"""The reference spur from the control voltage's ripple (the spur bench, benches/spur.py).

A loop in lock leaves on vctrl, besides its mean, a ripple that repeats every reference cycle (the
pump's pulses into the filter) and, while its net charge a cycle is not quite zero, a drift.
`ripple` takes vctrl over a whole number of reference cycles, removes the drift and returns the
amplitude of each harmonic asked for:

    drift:  the line through the per-period means (least squares; each mean the time-weighted
            mean of the piecewise-linear waveform over one cycle, or over two where the half-rate
            tone is asked for). A periodic waveform plus a ramp has those means exactly on a line
            of the ramp's slope, so the line takes out the ramp and leaves every periodic part;
    A_k:    |2/T_w * integral over the window of (v - line) exp(-j 2 pi k f_ref t) dt|, the
            peak amplitude (V) of the component at k f_ref, T_w the window (k n_cycles a whole
            number: 1, 2, 3, and 0.5 on an even count of cycles, the half-rate tone); its complex
            value (time origin at the window's start) is kept for zero_charge.

The integral is exact for the waveform linear between ngspice's own (uneven) time points
(fourier_integral), with the waveform interpolated at the window's ends; a quadrature rule on
uneven steps lets the waveform's mean leak into the tones (0.85 V on 40 ps steps read a 50 uV
tone as 54.6 uV).

`spur_dbc` is narrowband FM: a ripple of amplitude A_n (V) at n f_ref on a tuning gain Kvco (Hz/V)
moves the output frequency by Kvco A_n peak, a phase deviation beta_n = Kvco A_n / (n f_ref) (rad
peak); each sideband is beta_n / 2 of the carrier, spur_n = 20 log10(beta_n / 2) dBc.

Every failure raises MeasureError: a missing, short or garbled waveform, a window outside it, a
count of cycles that does not hold the harmonic whole, too few time points a cycle, a non-positive
gain or frequency, a ripple of exactly zero (a dead node, not a clean loop).
"""

from __future__ import annotations

import math

import numpy as np

from .waveform import MeasureError, as_track, check_window

MIN_POINTS_PER_CYCLE = 16        # fewer time points a reference cycle is not a waveform to read


def _window(t: np.ndarray, v: np.ndarray, a: float, b: float) -> tuple[np.ndarray, np.ndarray]:
    """The samples inside [a, b] with the waveform interpolated at both ends."""
    inner = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inner], [b]))
    vw = np.concatenate(([np.interp(a, t, v)], v[inner], [np.interp(b, t, v)]))
    return tw, vw


def fourier_integral(t: np.ndarray, v: np.ndarray, w: float) -> complex:
    """The integral of v(t) exp(-j w t) dt over [t[0], t[-1]], v linear between its samples: exact
    segment by segment (no quadrature error, so that a large mean does not leak into a tone on
    uneven steps). On a segment of length h, x = w h:
        integral = h exp(-j w t0) (v0 g0(x) + (v1 - v0) g1(x)),
        g0 = integral_0^1 exp(-j x u) du,  g1 = integral_0^1 u exp(-j x u) du,
    each from its closed form, or its Taylor series where x is small (the closed forms cancel)."""
    h = np.diff(t)
    x = w * h
    g0 = np.empty(x.size, dtype=complex)
    g1 = np.empty(x.size, dtype=complex)
    small = np.abs(x) < 1e-2
    xs = x[small]
    g0[small] = 1 - 1j * xs / 2 - xs ** 2 / 6 + 1j * xs ** 3 / 24 + xs ** 4 / 120
    g1[small] = 0.5 - 1j * xs / 3 - xs ** 2 / 8 + 1j * xs ** 3 / 30 + xs ** 4 / 144
    xl = x[~small]
    e = np.exp(-1j * xl)
    g0[~small] = (1 - e) / (1j * xl)
    g1[~small] = (e * (1 + 1j * xl) - 1) / xl ** 2
    seg = h * np.exp(-1j * w * t[:-1]) * (v[:-1] * g0 + (v[1:] - v[:-1]) * g1)
    return complex(np.sum(seg))


def cycle_means(t, v, f_ref: float, t_start: float, n_cycles: int) -> np.ndarray:
    """The time-weighted mean of v over each of n_cycles reference cycles from t_start."""
    tt, vv = as_track(t, v, "ripple")
    tref = 1.0 / f_ref
    out = []
    for k in range(n_cycles):
        a, b = t_start + k * tref, t_start + (k + 1) * tref
        tw, vw = _window(tt, vv, a, b)
        out.append(float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw))) / tref)
    return np.array(out)


def ripple(t, v, f_ref: float, t_start: float, n_cycles: int, orders=(1, 2, 3)) -> dict:
    """The ripple of v at multiples of f_ref over n_cycles whole cycles from t_start, drift removed.

    Returns {'amp': {k: A_k (V peak)}, 'drift': the line's slope (V/s), 'means': the cycle means
    (V), 'mean': their average, 'residual': the largest distance of a cycle mean from the line
    (V; a ramp leaves none, a settling exponential or a step does)}."""
    try:
        f0 = float(f_ref)
    except (TypeError, ValueError):
        raise MeasureError(f"reference frequency {f_ref!r} is not a number") from None
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"reference frequency {f_ref!r} is not positive")
    if int(n_cycles) != n_cycles or n_cycles < 2:
        raise MeasureError(f"{n_cycles!r} cycles: need a whole number of at least 2")
    n_cycles = int(n_cycles)
    tt, vv = as_track(t, v, "ripple")
    tref = 1.0 / f0
    a, b = check_window(tt, t_start, t_start + n_cycles * tref, "ripple window")
    inside = np.count_nonzero((tt >= a) & (tt <= b))
    if inside < MIN_POINTS_PER_CYCLE * n_cycles:
        raise MeasureError(f"{inside} time points over {n_cycles} cycles: fewer than "
                           f"{MIN_POINTS_PER_CYCLE} a cycle")
    for k in orders:
        if not (k > 0 and abs(k * n_cycles - round(k * n_cycles)) < 1e-9):
            raise MeasureError(f"harmonic {k!r} is not whole over {n_cycles} cycles")
    # the drift's period: one cycle, or two where the half-rate tone is asked for (a waveform that
    # alternates from cycle to cycle has its means on a line only over pairs of cycles)
    per = 2 if any(abs(k - round(k)) > 1e-9 for k in orders) else 1
    if n_cycles % per:
        raise MeasureError(f"{n_cycles} cycles: the half-rate tone needs an even count")
    means = cycle_means(tt, vv, f0 / per, a, n_cycles // per)
    centres = a + (np.arange(n_cycles // per) + 0.5) * per * tref
    if means.size >= 2:
        slope, icpt = np.polyfit(centres - a, means, 1)
    else:
        raise MeasureError("the half-rate tone over 2 cycles leaves one mean: no drift to fit")
    resid = float(np.max(np.abs(means - (icpt + slope * (centres - a)))))
    tw, vw = _window(tt, vv, a, b)
    vd = vw - (icpt + slope * (tw - a))
    coef = {k: 2.0 / (b - a) * fourier_integral(tw - a, vd, 2 * np.pi * k * f0) for k in orders}
    return dict(amp={k: abs(c) for k, c in coef.items()}, coef=coef, drift=float(slope), means=means,
                mean=float(np.mean(means)), residual=resid)


def zero_charge(qs, coefs) -> tuple[dict, dict]:
    """The ripple at zero net charge a cycle, from runs at several feedback offsets.

    A net charge q a cycle adds to the ripple a tone at every harmonic of about 2 q / T_ref times
    the node's impedance (the charge's own staircase, drift removed), which at the fundamental
    outweighs the ripple of a loop in lock: 0.01 fC a cycle is ~4 uV on ~0.75 pF. A loop in lock
    sits where q is zero; the ripple there is read from runs near it. Each harmonic's complex
    coefficient (the same window, the same time origin in every run) is linear in q over a few
    ps of offset: c_k(q) = c_k(0) + D_k q, fitted by least squares over the runs (two or more, at
    least two charges apart). Returns ({k: c_k(0)}, {k: D_k (V/C)})."""
    q = np.array([float(x) for x in qs])
    if q.size < 2 or q.size != len(coefs):
        raise MeasureError(f"{q.size} charges for {len(coefs)} runs: need two or more of each")
    if not np.all(np.isfinite(q)):
        raise MeasureError("a net charge is not finite")
    if np.ptp(q) <= 1e-6 * np.max(np.abs(q)) or np.ptp(q) == 0:
        raise MeasureError("the runs' net charges are equal: no slope to interpolate on")
    keys = set(coefs[0])
    if any(set(c) != keys for c in coefs):
        raise MeasureError("the runs do not hold the same harmonics")
    c0, dk = {}, {}
    scale = float(np.max(np.abs(q)))            # charges of ~1e-16 C: fitted in units of the largest
    a = np.vstack([np.ones_like(q), q / scale]).T
    for k in sorted(keys):
        y = np.array([complex(c[k]) for c in coefs])
        if not np.all(np.isfinite(y)):
            raise MeasureError(f"harmonic {k}: a coefficient is not finite")
        sol = np.linalg.lstsq(a.astype(complex), y, rcond=None)[0]
        c0[k], dk[k] = complex(sol[0]), complex(sol[1]) / scale
    return c0, dk


def spur_dbc(kvco: float, amp: float, n: float, f_ref: float) -> float:
    """The sideband (dBc) that a ripple of amp (V peak) at n f_ref makes on an oscillator of gain
    kvco (Hz/V): narrowband FM, 20 log10(kvco amp / (n f_ref) / 2)."""
    vals = dict(kvco=kvco, amp=amp, n=n, f_ref=f_ref)
    for name, x in vals.items():
        try:
            vals[name] = float(x)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} {x!r} is not a number") from None
        if not math.isfinite(vals[name]):
            raise MeasureError(f"{name} is not finite")
    if vals["kvco"] <= 0 or vals["n"] <= 0 or vals["f_ref"] <= 0:
        raise MeasureError(f"kvco {kvco!r}, n {n!r} and f_ref {f_ref!r} must be positive")
    if vals["amp"] <= 0:
        raise MeasureError(f"ripple amplitude {amp!r}: none at all is a dead node, not a figure")
    beta = vals["kvco"] * vals["amp"] / (vals["n"] * vals["f_ref"])
    if beta >= 0.2:
        raise MeasureError(f"beta {beta:.3g} rad: not narrowband FM, the formula does not hold")
    return 20.0 * math.log10(beta / 2.0)
