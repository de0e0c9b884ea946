"""Model against transistors: the largest difference of two phase-error tracks."""

from __future__ import annotations

import numpy as np

from .waveform import MeasureError, as_track, check_window


def model_error_pct(t_tr, e_tr, t_model, e_model, step, t_from, t_to) -> float:
    """Worst model error on a phase-step response, as a percentage of the step.

        err_pct = 100 * max_k |e_model(t_k) - e_tr[k]| / |step|

    over the transistor track's samples t_k with t_from <= t_k <= t_to. e_model(t_k) is the
    model's track linearly interpolated onto those times (the model's own sample times need not
    match). e_tr, e_model and step are phase errors in seconds (edge offsets, as from
    clock.edge_offsets); the sign of ``step`` does not matter, a zero step raises MeasureError.
    The window must lie inside both tracks' spans (no extrapolation) and hold at least 2 of the
    transistor track's samples.
    """
    tt, et = as_track(t_tr, e_tr, "transistor track")
    tm, em = as_track(t_model, e_model, "model track")
    try:
        s = abs(float(step))
    except (TypeError, ValueError):
        raise MeasureError(f"step {step!r} is not a number") from None
    if not np.isfinite(s) or s == 0.0:
        raise MeasureError(f"step {step!r} must be finite and non-zero")
    a, b = check_window(tt, t_from, t_to, "window on the transistor track")
    check_window(tm, a, b, "window on the model track")
    sel = (tt >= a) & (tt <= b)
    if sel.sum() < 2:
        raise MeasureError(f"window [{a}, {b}] holds fewer than 2 transistor samples")
    diff = np.interp(tt[sel], tm, em) - et[sel]
    return float(100.0 * np.max(np.abs(diff)) / s)


def worst_of(named: dict) -> tuple[str, float]:
    """The largest of several named figures (the row is judged on the larger error): (name, value).
    An empty set, or a value that is not a finite number, raises MeasureError."""
    if not named:
        raise MeasureError("no figure to judge")
    vals = {}
    for k, v in named.items():
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise MeasureError(f"{k}: {v!r} is not a number") from None
        if not np.isfinite(x):
            raise MeasureError(f"{k}: {v!r} is not finite")
        vals[k] = x
    k = max(vals, key=vals.get)
    return k, vals[k]
