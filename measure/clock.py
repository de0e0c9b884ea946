"""Clock measurements: threshold crossings, frequency, duty cycle, phase offsets, frequency error.

Times are in seconds, frequencies in Hz. Edges are threshold crossings found by linear
interpolation between the two samples that straddle the level; a sample exactly at the level counts
as above it, so rising and falling crossings always alternate.
"""

from __future__ import annotations

import numpy as np

from .waveform import MeasureError, as_track, check_window, increasing


def crossings(t, v, level, edge: str = "rise") -> np.ndarray:
    """Times at which v crosses ``level``, in order.

    A sample is "above" when v >= level. A rising crossing lies between samples i and i+1 with
    v[i] below and v[i+1] above; a falling crossing the other way round. Its time is the linear
    interpolation t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i]).
    ``edge`` is 'rise' or 'fall'. Returns a (possibly empty) array: no crossing is an answer here;
    the functions that need edges refuse too few of them.
    """
    tt, vv = as_track(t, v)
    try:
        lev = float(level)
    except (TypeError, ValueError):
        raise MeasureError(f"level {level!r} is not a number") from None
    if not np.isfinite(lev):
        raise MeasureError(f"level {lev} is not finite")
    above = vv >= lev
    if edge == "rise":
        i = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        i = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = vv[i], vv[i + 1]
    t0, t1 = tt[i], tt[i + 1]
    return t0 + (lev - v0) * (t1 - t0) / (v1 - v0)


def _edges_in(t, v, level, t_from, t_to, edge):
    tt, vv = as_track(t, v)
    a, b = check_window(tt, t_from, t_to)
    e = crossings(tt, vv, level, edge)
    return e[(e >= a) & (e <= b)], a, b


def frequency(t, v, level, t_from, t_to) -> float:
    """Mean frequency (Hz) from the rising crossings of ``level`` inside [t_from, t_to].

    f = (n - 1) / (t_last - t_first) over the n >= 3 rising crossings in the window, i.e. whole
    periods between the first and last crossing only (no partial period at either end).
    """
    e, a, b = _edges_in(t, v, level, t_from, t_to, "rise")
    if e.size < 3:
        raise MeasureError(
            f"{e.size} rising crossing(s) of {level} in [{a}, {b}]; need at least 3")
    return float((e.size - 1) / (e[-1] - e[0]))


def duty_cycle(t, v, level, t_from, t_to) -> float:
    """Mean duty cycle (fraction of the period above ``level``, 0..1) inside [t_from, t_to].

    Over the whole periods between the first and the last rising crossing in the window (at least
    3 rising crossings): the summed time from each rising crossing to the next falling crossing,
    divided by (t_last_rise - t_first_rise).
    """
    r, a, b = _edges_in(t, v, level, t_from, t_to, "rise")
    if r.size < 3:
        raise MeasureError(
            f"{r.size} rising crossing(s) of {level} in [{a}, {b}]; need at least 3")
    f = crossings(t, v, level, "fall")
    f = f[(f > r[0]) & (f < r[-1])]
    # crossings alternate, so between consecutive rises there is exactly one fall
    if f.size != r.size - 1:
        raise MeasureError(f"{f.size} falling crossings between {r.size} rising ones")
    return float(np.sum(f - r[:-1]) / (r[-1] - r[0]))


def edge_offsets(t_ref_edges, t_fb_edges) -> tuple[np.ndarray, np.ndarray]:
    """Phase error as time: for each reference edge, the offset of the nearest feedback edge.

    e[k] = t_fb[j] - t_ref[k], where t_fb[j] is the feedback edge nearest to t_ref[k] (a tie goes
    to the earlier feedback edge). Sign: e > 0 means the feedback edge is late, i.e. the
    oscillator is slow (or lags) and the pump should push the frequency up; e < 0 means it leads.
    Only reference edges with t_fb[0] <= t_ref <= t_fb[-1] are used, because only there is the
    nearest feedback edge certain to be among the recorded ones. Returns (t, e) with t the
    reference edge times used. Both inputs must be strictly increasing and finite; no reference
    edge inside the feedback span raises MeasureError.
    """
    r = increasing(t_ref_edges, "reference edges")
    f = increasing(t_fb_edges, "feedback edges")
    r = r[(r >= f[0]) & (r <= f[-1])]
    if r.size == 0:
        raise MeasureError("no reference edge lies inside the span of the feedback edges")
    if f.size == 1:                        # then every kept r equals f[0]
        return r, f[0] - r
    j = np.clip(np.searchsorted(f, r), 1, f.size - 1)   # f[j-1] <= r <= f[j]
    before, after = f[j - 1], f[j]
    near = np.where(after - r < r - before, after, before)
    return r, near - r


def _stopped(edges: np.ndarray, other_last: float, ref_period: float) -> bool:
    """True when an edge train ends long before the other record does (the clock stopped)."""
    own_period = edges[-1] - edges[-2]
    gap = other_last - edges[-1]
    return gap > 2.0 * max(own_period, ref_period)


def freq_err_ppm(ref_edges, fb_edges, n_div, cycles: int = 10) -> float:
    """Frequency error of the loop's output against n_div times the reference, in ppm.

    Definition. Let T_end = min(ref[-1], fb[-1]), the last time both records cover, and j the last
    reference edge with ref[j] <= T_end. The window is the last ``cycles`` reference cycles,
    [ref[j - cycles], ref[j]], and f_ref = cycles / (ref[j] - ref[j - cycles]). Let m be the last
    feedback edge inside the window (fb[m] <= ref[j]); f_fb = cycles / (fb[m] - fb[m - cycles]),
    the same count of feedback cycles ending at that edge. The output frequency is n_div * f_fb
    and its target n_div * f_ref, so

        err_ppm = (n_div * f_fb / (n_div * f_ref) - 1) * 1e6 = (f_fb / f_ref - 1) * 1e6,

    exact for any n_div (32 x fb against 32 x ref), with no nominal frequency assumed.
    Sign: positive when the output runs fast. Needs at least cycles + 1 edges of each inside the
    common span; a record whose clock stops (its last edge more than two periods before the other
    record ends) raises MeasureError instead of reporting the frequency it had before it stopped.
    """
    try:
        n = int(n_div)
        c = int(cycles)
    except (TypeError, ValueError):
        raise MeasureError(f"n_div {n_div!r} and cycles {cycles!r} must be integers") from None
    if n != n_div or n < 1:
        raise MeasureError(f"n_div must be a positive integer, not {n_div!r}")
    if c != cycles or c < 1:
        raise MeasureError(f"cycles must be a positive integer, not {cycles!r}")
    r = increasing(ref_edges, "reference edges")
    f = increasing(fb_edges, "feedback edges")
    if r.size < c + 1 or f.size < c + 1:
        raise MeasureError(
            f"{r.size} reference and {f.size} feedback edges; need at least {c + 1} of each")
    t_end = min(r[-1], f[-1])
    j = int(np.searchsorted(r, t_end, side="right")) - 1
    if j < c:
        raise MeasureError(f"only {j + 1} reference edges up to {t_end}; need {c + 1}")
    t_ref_period = (r[j] - r[j - c]) / c
    if _stopped(f, r[-1], t_ref_period):
        raise MeasureError(f"the feedback stops at {f[-1]} but the reference runs to {r[-1]}")
    if _stopped(r, f[-1], t_ref_period):
        raise MeasureError(f"the reference stops at {r[-1]} but the feedback runs to {f[-1]}")
    m = int(np.searchsorted(f, r[j], side="right")) - 1
    if m < 0 or f[m] < r[j - c]:
        raise MeasureError(f"no feedback edge in the window [{r[j - c]}, {r[j]}]")
    if m < c:
        raise MeasureError(f"only {m + 1} feedback edges up to {f[m]}; need {c + 1}")
    f_ref = c / (r[j] - r[j - c])
    f_fb = c / (f[m] - f[m - c])
    return float((n * f_fb / (n * f_ref) - 1.0) * 1e6)
