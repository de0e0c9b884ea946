"""The divider chain's count: does every feedback period hold exactly N tank periods?

The chain bench (benches/chain.py) runs the stack with the whole divider chain and asks, over a
window once started, whether the feedback follows the tank by N = 32 in every period, not only on
average. For each whole feedback period in the window (from one rising feedback edge to the next,
between the first and the last rising edge inside [t_from, t_to]) its length is expressed in tank
periods, the tank's period being its mean over the same span (first to last feedback edge):

    n_k = (fb[k+1] - fb[k]) / T_tank

A chain that divides by N reads n_k = N in every period (within the edges' timing noise, a few
thousandths); one tank edge slipped in one period reads N - 1 or N + 1 there; a chain that does not
follow the tank (a stage running at its own rate) reads its own ratio, e.g. 22.8. The figure is
the n_k farthest from N (`worst`), with its sign kept: 33.4 and 31 in one window give 33.4.

Each period's whole tank edges (rising edges in [fb[k], fb[k+1])) are counted as well, for the
bench's table of the periods; the figure is the length, which also shows a period that a tank
edge close to a feedback edge would put on the wrong side of the count.

Every input is checked: edges finite and strictly increasing, at least `min_periods` whole feedback
periods in the window, the tank's edges covering the span with no gap (a period longer than
GAP_FACTOR x the median); otherwise MeasureError. A figure is never a default.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError, increasing

GAP_FACTOR = 1.5          # a tank period longer than this x the median is a gap in the record
MIN_PERIODS = 12          # whole feedback periods a count needs (the chain bench's floor)


@dataclass(frozen=True)
class ChainCount:
    """Feedback periods in tank periods over one window."""
    worst: float              # the period farthest from n_div, in tank periods (sign kept)
    worst_index: int          # its index in `periods`
    periods: np.ndarray       # each whole feedback period's length / the tank's mean period
    counts: np.ndarray        # tank rising edges in [fb[k], fb[k+1]) for each period (integers)
    mean: float               # mean feedback period / the tank's mean period
    tank_period_s: float      # the tank's mean period over [first, last] feedback edge (s)
    t_first: float            # first and last feedback edge of the count (s)
    t_last: float
    n_div: int


def _edges(x, what: str) -> np.ndarray:
    if x is None:
        raise MeasureError(f"{what}: none given")
    return increasing(x, what)


def mean_period_tanks(tank_edges, edges, t_from, t_to, what: str = "edges") -> float:
    """Mean period of a train of rising edges over [t_from, t_to] (its whole periods from the first
    to the last edge inside), in units of the tank's mean period over the same span. At least 3
    edges of the train and tank edges covering the span with no gap; otherwise MeasureError."""
    a, b = _window(t_from, t_to)
    e = _edges(edges, what)
    e = e[(e >= a) & (e <= b)]
    if e.size < 3:
        raise MeasureError(f"{what}: {e.size} rising edges in [{a:.6g}, {b:.6g}] s; need at least 3")
    tp = tank_period(tank_edges, float(e[0]), float(e[-1]))
    return float((e[-1] - e[0]) / (e.size - 1) / tp)


def _window(t_from, t_to) -> tuple[float, float]:
    try:
        a, b = float(t_from), float(t_to)
    except (TypeError, ValueError):
        raise MeasureError(f"window bounds not numeric ({t_from!r}, {t_to!r})") from None
    if not (np.isfinite(a) and np.isfinite(b)) or not a < b:
        raise MeasureError(f"window [{t_from}, {t_to}] is not an interval")
    return a, b


def tank_period(tank_edges, a: float, b: float) -> float:
    """The tank's mean period (s) over [a, b], from its rising edges inside: they must reach within
    GAP_FACTOR of a period of both ends and hold no gap; otherwise MeasureError."""
    tk = _edges(tank_edges, "tank edges")
    sel = tk[(tk >= a) & (tk <= b)]
    if sel.size < 3:
        raise MeasureError(f"{sel.size} tank edges in [{a:.6g}, {b:.6g}] s; need at least 3")
    per = np.diff(sel)
    med = float(np.median(per))
    if per.max() > GAP_FACTOR * med:
        k = int(np.argmax(per))
        raise MeasureError(f"the tank's edges have a gap of {per[k]:.4g} s at {sel[k]:.6g} s "
                           f"(median period {med:.4g} s)")
    if sel[0] - a > GAP_FACTOR * med or b - sel[-1] > GAP_FACTOR * med:
        raise MeasureError(f"the tank's edges [{sel[0]:.6g}, {sel[-1]:.6g}] s do not cover "
                           f"[{a:.6g}, {b:.6g}] s")
    return float((sel[-1] - sel[0]) / (sel.size - 1))


def fb_periods(tank_edges, fb_edges, t_from, t_to, n_div: int = 32,
               min_periods: int = MIN_PERIODS) -> ChainCount:
    """Every whole feedback period in [t_from, t_to] in tank periods, and the one farthest from
    n_div (see the module's description). MeasureError on fewer than min_periods whole periods,
    an empty or garbled input, or a tank record that does not cover the span."""
    a, b = _window(t_from, t_to)
    if int(n_div) != n_div or n_div < 1:
        raise MeasureError(f"n_div {n_div!r} is not a positive integer")
    if int(min_periods) != min_periods or min_periods < 1:
        raise MeasureError(f"min_periods {min_periods!r} is not a positive integer")
    fb = _edges(fb_edges, "feedback edges")
    fb = fb[(fb >= a) & (fb <= b)]
    if fb.size - 1 < min_periods:
        raise MeasureError(f"{max(fb.size - 1, 0)} whole feedback periods in [{a:.6g}, {b:.6g}] s; "
                           f"need at least {min_periods}")
    tk = _edges(tank_edges, "tank edges")
    tp = tank_period(tk, float(fb[0]), float(fb[-1]))
    periods = np.diff(fb) / tp
    k = int(np.argmax(np.abs(periods - n_div)))
    counts = (np.searchsorted(tk, fb[1:], side="left") - np.searchsorted(tk, fb[:-1], side="left"))
    return ChainCount(worst=float(periods[k]), worst_index=k, periods=periods, counts=counts.astype(int),
                      mean=float(np.mean(periods)), tank_period_s=tp, t_first=float(fb[0]),
                      t_last=float(fb[-1]), n_div=int(n_div))
