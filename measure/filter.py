"""The loop filter's elements from its measured admittance.

The filter is C2 from vctrl to ground in parallel with R1 in series with C1:

    Y(w) = j w C2 + j w C1 / (1 + j w R1 C1)

At a low frequency w_lo (w_lo R1 C1 << 1) Im Y / w_lo = C1 + C2 = C_tot. At a frequency w near the
zero, 1 / (Y - j w C2) = R1 + 1 / (j w C1): its real part is R1 and its imaginary part is
-1 / (w C1) = -1 / (w (C_tot - C2)), one equation in C2, solved by bisection. Further frequencies
check the fit.
"""

from __future__ import annotations

import numpy as np

from .waveform import MeasureError


def admittance(r1: float, c1: float, c2: float, f) -> np.ndarray:
    """Y(j 2 pi f) of the filter (siemens)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)


def rc_from_admittance(freqs, y, tol: float = 0.02) -> tuple[float, float, float]:
    """(R1, C1, C2) from the admittance y (complex) at freqs (Hz, increasing, at least three).

    freqs[0] must lie well below the zero (its R1 effect under 0.1 %), freqs[1] near the zero;
    every further point must agree with the fit within tol (relative |Y| error), or the data is
    not this filter and MeasureError is raised.
    """
    f = np.asarray(freqs, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.size < 3 or y.shape != f.shape:
        raise MeasureError("need at least three frequencies with one admittance each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y.real)) and np.all(np.isfinite(y.imag))):
        raise MeasureError("admittance data is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must be positive and increasing")
    w = 2 * np.pi * f
    c_tot = y[0].imag / w[0]
    if c_tot <= 0:
        raise MeasureError("the low-frequency admittance is not capacitive")
    wm, ym = w[1], y[1]

    def g(c2: float) -> float:
        z = 1 / (ym - 1j * wm * c2)
        return z.imag + 1 / (wm * (c_tot - c2))

    lo, hi = 0.0, c_tot * (1 - 1e-9)
    glo, ghi = g(lo), g(hi)
    if np.sign(glo) == np.sign(ghi):
        raise MeasureError("no C2 in (0, C1 + C2) fits the mid-frequency admittance")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        gm = g(mid)
        if np.sign(gm) == np.sign(glo):
            lo, glo = mid, gm
        else:
            hi = mid
    c2 = 0.5 * (lo + hi)
    c1 = c_tot - c2
    r1 = float((1 / (ym - 1j * wm * c2)).real)
    if r1 <= 0:
        raise MeasureError("the fitted series resistance is not positive")
    fit = admittance(r1, c1, c2, f)
    err = np.abs(fit - y) / np.abs(y)
    if np.max(err[2:]) > tol:
        raise MeasureError(f"the R-C-C fit misses a check point by {100 * np.max(err[2:]):.1f} %")
    if abs(r1 * c1 * w[0]) > 0.03:
        raise MeasureError("the lowest frequency is not far enough below the filter's zero")
    return r1, float(c1), float(c2)
