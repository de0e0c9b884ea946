"""Measurements on stepped sources and edge chains: the charge a source delivers on a step (the
capacitance it sees), the time centroid of a charge pulse (a turn-on delay), and the delay of a
chain of edge-triggered stages, and the edge of a detector's clean window from a walk of edge
offsets.

Times in seconds, currents in amperes, charges in coulombs. Every failure raises MeasureError.
"""

from __future__ import annotations

import numpy as np

from .waveform import MeasureError, as_track, check_window, increasing, integral


def step_charge(t, i, t_step, t_end, t_dc, period_marks=None) -> float:
    """Charge (C) delivered by a source current i on a step at t_step, net of its steady current.

        Q = integral from a to b of (i - i_dc) dt,   i_dc = mean of i over [t_dc, b]

    where b = t_end and [t_dc, t_end] is the settled part of the step's plateau (t_step < t_dc <
    t_end). When the current carries a periodic ripple (the tank's frequency through the varactor
    wells), ``period_marks`` gives one time a period (rising zero crossings of the tank): then a is
    the last mark at or before t_step (before the step only the steady current flows) and b, t_dc
    snap to marks too, so the ripple integrates over whole periods only. i is the current *into* the node (sign as given). A capacitance is
    Q / (v_after - v_before).
    """
    tt, ii = as_track(t, i, "source current")
    a, b = float(t_step), float(t_end)
    c = float(t_dc)
    if not (a < c < b):
        raise MeasureError(f"need t_step < t_dc < t_end, got {a}, {c}, {b}")
    if period_marks is not None:
        m = increasing(period_marks, "period marks")
        before = m[m <= a]
        inside = m[(m > c) & (m <= b)]
        if before.size == 0 or inside.size < 2:
            raise MeasureError("too few period marks around the step's plateau")
        a = float(before[-1])
        b = float(inside[-1])
        cm = m[(m >= c) & (m < b)]
        c = float(cm[0]) if cm.size else c
        if not a < c < b:
            raise MeasureError("the settled window holds no whole period")
    check_window(tt, a, b, "step window")
    i_dc = integral(tt, ii, c, b) / (b - c)
    return float(integral(tt, ii, a, b) - i_dc * (b - a))


def charge_centroid(t, i, t_from, t_to, i_base=0.0) -> tuple[float, float]:
    """(Q, t_c): the net charge of i - i_base over [t_from, t_to] and its time centroid
    t_c = integral of t (i - i_base) dt / Q. A pulse of current I from t0 to t1 gives Q = I (t1 - t0)
    and t_c = (t0 + t1) / 2, whatever its sign. A charge too small to place (|Q| below 1 % of
    the window's absolute charge) raises MeasureError."""
    tt, ii = as_track(t, i, "current")
    a, b = check_window(tt, t_from, t_to, "pulse window")
    y = ii - float(i_base)
    q = integral(tt, y, a, b)
    q_abs = integral(tt, np.abs(y), a, b)
    if q_abs == 0 or abs(q) < 1e-2 * q_abs:
        raise MeasureError("no net charge in the window to place")
    return float(q), float(integral(tt, tt * y, a, b) / q)


def stage_delay(t_in, t_out, max_delay: float) -> float:
    """Mean delay of a stage: for each output edge, the time since the latest input edge before
    it. Every such delay must be positive and below ``max_delay`` (the stage's own bound, e.g. half
    its input period, so that the latest input edge is the one that caused the output edge), and
    at least three output edges must have an input edge before them."""
    ei = increasing(t_in, "input edges")
    eo = increasing(t_out, "output edges")
    eo = eo[eo > ei[0]]
    if eo.size < 3:
        raise MeasureError(f"{eo.size} output edges after the first input edge; need 3")
    j = np.searchsorted(ei, eo) - 1
    d = eo - ei[j]
    if np.any(d <= 0) or np.any(d >= max_delay):
        raise MeasureError(f"stage delays {d.min() * 1e12:.1f} to {d.max() * 1e12:.1f} ps are not all "
                           f"inside (0, {max_delay * 1e12:.1f}) ps")
    return float(np.mean(d))


def chain_delay(stages) -> tuple[float, list[float]]:
    """Total delay of a chain of stages, each given as (input edges, output edges, max_delay): the
    sum of stage_delay over the stages, and the list of each stage's delay."""
    ds = [stage_delay(a, b, m) for a, b, m in stages]
    if not ds:
        raise MeasureError("no stages")
    return float(sum(ds)), ds


def clean_edge(offsets, clean, skip: int = 3) -> float:
    """Edge of a detector's clean window from a walk: ``offsets`` are the cycles' edge offsets
    (s), moving away from zero in one direction at one step a cycle, and ``clean`` whether each
    cycle read clean. The first ``skip`` cycles (the detector's start) are left out; the rest must
    begin clean and turn unclean once, never clean again: the edge is the midpoint between the last
    clean offset and the first unclean one, returned as a magnitude."""
    o = np.asarray(offsets, dtype=float)
    c = np.asarray(clean)
    if o.ndim != 1 or c.shape != o.shape:
        raise MeasureError(f"{o.size} offsets and {c.size} clean readings")
    if not np.all(np.isfinite(o)):
        raise MeasureError("offsets must be finite")
    if c.dtype != bool:
        raise MeasureError("clean readings must be booleans")
    o, c = np.abs(o[skip:]), c[skip:]
    if o.size < 4:
        raise MeasureError(f"{o.size} cycles after the first {skip}; need 4")
    d = np.diff(o)
    if np.any(d <= 0):
        raise MeasureError("the offsets do not move away from zero every cycle")
    if not c[0]:
        raise MeasureError(f"the walk starts unclean at {o[0] * 1e12:.0f} ps: the window is narrower")
    bad = np.nonzero(~c)[0]
    if bad.size == 0:
        raise MeasureError(f"every cycle up to {o[-1] * 1e12:.0f} ps reads clean: the window is wider")
    k = int(bad[0])
    if np.any(c[k:]):
        raise MeasureError(f"clean again after the first unclean cycle at {o[k] * 1e12:.0f} ps")
    return float(0.5 * (o[k - 1] + o[k]))
