"""Supply power from a transient: the time average of v * i over a window."""

from __future__ import annotations

import numpy as np

from .waveform import MeasureError, as_track, check_window, integral


def average_power_mw(t, i_supply, v_supply, t_from, t_to) -> float:
    """Average power drawn from a supply over [t_from, t_to], in mW.

    P = 1/(t_to - t_from) * integral of v(t) * i(t) dt, by the trapezoid rule over the samples
    (uneven steps), with p = v * i interpolated linearly at the window's two ends.
    Sign: ``i_supply`` is the current DRAWN from the supply (A), flowing out of its + terminal into
    the circuit; ngspice reports a source's current flowing into its + terminal, so the caller
    passes -i(Vsource). ``v_supply`` (V) is a number or an array on the same times.
    A negative average (the supply is being charged, or the sign was not flipped) raises
    MeasureError; it is not a power figure.
    """
    tt, ii = as_track(t, i_supply, "supply current")
    if np.ndim(v_supply) == 0:
        try:
            vv = np.full_like(tt, float(v_supply))
        except (TypeError, ValueError):
            raise MeasureError(f"supply voltage {v_supply!r} is not a number") from None
        if not np.isfinite(vv[0]):
            raise MeasureError(f"supply voltage {v_supply!r} is not finite")
    else:
        _, vv = as_track(tt, v_supply, "supply voltage")
    a, b = check_window(tt, t_from, t_to)
    p_w = integral(tt, vv * ii, a, b) / (b - a)
    if p_w < 0:
        raise MeasureError(
            f"average power {p_w * 1e3:.6g} mW is negative: the supply is charged "
            "(or the current was not passed as drawn, -i(Vsource))")
    return p_w * 1e3
