"""Oscillator tuning curves f(v): local gain and the control voltage for a frequency."""

from __future__ import annotations

import numpy as np

from .waveform import MeasureError, finite_1d, increasing

MAX_STEP_V = 0.050      # design-review R3: the sweep near the lock point is 50 mV or finer
_STEP_TOL_V = 1e-9      # a 0.05 V grid from floating arithmetic still counts as 50 mV


def _curve(v, f) -> tuple[np.ndarray, np.ndarray]:
    vv = finite_1d(v, "control voltage")
    ff = finite_1d(f, "frequency")
    if vv.size != ff.size:
        raise MeasureError(f"{vv.size} voltages but {ff.size} frequencies")
    order = np.argsort(vv, kind="stable")
    vv, ff = vv[order], ff[order]
    increasing(vv, "control voltage (sorted)")        # refuses repeated voltages
    return vv, ff


def local_slope(v, f, v0, max_step: float = MAX_STEP_V) -> float:
    """Local tuning gain df/dv at v0 (Hz/V when f is in Hz and v in V).

    Definition: take the (up to) five sweep points nearest to v0 (at least 3), fit
    f ~ a + b (v - v0) + c (v - v0)^2 by least squares (exact through 3 points) and return b,
    the derivative of that quadratic at v0. Never a chord over the window (design-review R3).
    The points may come in any order. v0 must lie inside the sweep, and the points used must be
    no more than ``max_step`` (50 mV) apart: a coarser grid near v0 raises MeasureError.
    Sign: positive when the frequency rises with v.
    """
    vv, ff = _curve(v, f)
    x0 = float(finite_1d([v0], "v0")[0])
    if vv.size < 3:
        raise MeasureError(f"{vv.size} sweep points; need at least 3")
    if not vv[0] <= x0 <= vv[-1]:
        raise MeasureError(f"v0 = {x0} is outside the sweep [{vv[0]}, {vv[-1]}]")
    k = np.sort(np.argsort(np.abs(vv - x0), kind="stable")[:5])
    x, y = vv[k] - x0, ff[k]
    gaps = np.diff(vv[k])
    if gaps.max() > max_step + _STEP_TOL_V:
        raise MeasureError(
            f"sweep points near v0 = {x0} are {gaps.max() * 1e3:.1f} mV apart; "
            f"the slope needs {max_step * 1e3:.0f} mV or finer")
    # scale x for conditioning; the coefficient of x is then b * scale
    scale = max(np.abs(x).max(), 1e-12)
    a_mat = np.stack([np.ones_like(x), x / scale, (x / scale) ** 2], axis=1)
    coef, *_ = np.linalg.lstsq(a_mat, y, rcond=None)
    return float(coef[1] / scale)


def interp_v_for_f(v, f, f_target) -> float:
    """Control voltage at which a tuning curve reaches f_target (linear between sweep points).

    The curve, ordered by v, must be strictly monotonic in f (rising or falling) and f_target must
    lie within [min f, max f]; otherwise MeasureError. Units as given (V, Hz).
    """
    vv, ff = _curve(v, f)
    ft = float(finite_1d([f_target], "f_target")[0])
    d = np.diff(ff)
    if (d > 0).all():
        fs, vs = ff, vv
    elif (d < 0).all():
        fs, vs = ff[::-1], vv[::-1]
    else:
        k = int(np.argmax(d * np.sign(d[0]) <= 0)) if d[0] != 0 else 0
        raise MeasureError(f"tuning curve is not strictly monotonic near v = {vv[k + 1]}")
    if not fs[0] <= ft <= fs[-1]:
        raise MeasureError(f"f_target = {ft} is outside the curve's range [{fs[0]}, {fs[-1]}]")
    return float(np.interp(ft, fs, vs))
