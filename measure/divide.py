"""Division by exactly 2 (design review R15): the injection-locked divider's check.

A point divides only if, over a window of at least MIN_WINDOW_S (100 ns) after settling,

  1. the divided edges count exactly one for every two tank edges: the tank periods from the first
     divided edge in the window to the last (phi below, rounded) number exactly 2 x (divided edges
     - 1), and no two consecutive divided edges lie more than 2.5 or less than 1.5 tank periods
     apart; and
  2. their phase to every second tank edge stays constant: the peak-to-peak excursion of that phase
     over the window is at most PHASE_BOUND_DEG (2 degrees of the divided clock, 360 = two tank
     periods).

Phase. For a divided rising edge at time d, with tank rising edges T_j <= d < T_(j+1), the tank's
cycle count at d is phi(d) = j + (d - T_j) / (T_(j+1) - T_j) (a continuous count, linear within a
tank period). For the k-th divided edge of the window, the excess e_k = phi(d_k) - 2 k is constant
when the divider is locked; a pulled divider's e drifts, and each slip moves it by 2 tank cycles
(360 degrees of the divided clock). Its excursion is 180 x (max e - min e) degrees of the divided
clock. The phase printed (phase_deg) is the mean delay of a divided edge after the tank edge before
it, 180 x (phi mod 1), in degrees of the divided clock: 0..180, since which tank edges count as
"every second" is a choice (a divider by 2 locks in either of two states half a divided period apart).

Why 2 degrees. A locked divider's phase is fixed by its detuning from the injection; on a settled
plateau it moves only as the tank's frequency finishes settling. A residual of 0.1 MHz at the tank
(a vctrl step ~20 ns old) moves it by well under 0.1 degree for a locking half-range of 100 MHz or
more at the divided output, even near the range's edge, and the edges are located to ~0.01 ps
(ngspice trap, 4 ps steps): 2 degrees is more than ten times that floor. Measured: the ilfd bench at
tt, 125 C (schematic, stack of commit f5d19a1, 2026-12-21) read 0.02-0.04 degrees on most of its
30 dividing points and 0.41 at the most (code 10 at 0.35 V, 25 ns after the tank's start); the
startup bench's last 100 ns read 1.05 degrees while the tail current was still creeping. At the ilfd
bench's 16 ps steps the edges' timing floor is about 0.3 degrees peak to peak (tt, 27 C, one point,
docs/notes/ilfd-time-step.md) and the bench read 0.25-0.68 degrees on its 34 points at tt, 125 C
and 0.24-0.58 on its 26 points at slow, 125 C (schematic, commits 798a58e and ef80a18,
2026-12-21). Settling shows as drift_deg, the mean phase over the window's last tenth minus its
first: a bench bounds it to judge a window settled. A pulled divider (Adler:
d(theta)/dt = dw - wL sin(theta), |dw| > wL) beats with period T_b and its phase advances a full
360 degrees each beat, so any window at least T_b long holds a slip and fails the count. A beat longer
than the window fails the phase bound unless the window sits on the beat's bottleneck, where the
phase moves by at least 2 a tan(pi W / (2 T_b)) radians over a window W, a = 2 pi / (wL T_b). With
wL = 2 pi x 150 MHz (the divided output's locking half-range) a 200 ns beat moves 3.8 degrees in a
100 ns window and fails; a 300 ns beat moves 1.5 degrees and can pass a 100 ns window: a bench that
must see beats of up to 300 ns uses a 300 ns window (then the count catches it). The window a bench
used is printed with every check (DivideCheck.window_s).

Every input is checked: edges must be finite and strictly increasing, the window at least
MIN_WINDOW_S long and covered by the tank's edges with no gap; otherwise MeasureError. A divider
that stops or runs at another ratio is an answer (locked = False), not an error.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .clock import crossings
from .waveform import MeasureError, as_track, check_window, finite_1d, increasing

MIN_WINDOW_S = 100e-9          # R15: at least 100 ns after settling
PHASE_BOUND_DEG = 2.0          # peak-to-peak phase to every second tank edge (see above)
GAP_FACTOR = 1.5               # a tank period longer than this x the median is a gap in the record


@dataclass(frozen=True)
class DivideCheck:
    """Outcome of one division check over [t_from, t_to]."""
    locked: bool               # divides by exactly 2 (R15) over the window
    r15: bool                  # True: the full R15 check (window >= MIN_WINDOW_S); False: a 1:2 count only
    window_s: float            # the window's length (s)
    n_tank: int                # tank periods from the first to the last divided edge (rounded)
    n_div: int                 # divided rising edges in the window
    slips: int                 # net whole divided cycles gained (+) or lost (-) over the window
    phase_deg: float           # mean delay of a divided edge after the tank edge before it (0..180)
    phase_pp_deg: float        # peak-to-peak of that phase over the window (unwrapped)
    ratio: float               # tank edges per divided edge over the window (2 when dividing)
    reason: str                # why it is not locked ("" when locked)
    drift_deg: float = float("nan")   # mean phase over the window's last tenth minus its first (settling);
                                      # read only where the window counts 1:2 (nan elsewhere)


def _tank_reference(tank_edges, t_from, t_to) -> np.ndarray:
    tk = increasing(tank_edges, "tank edges")
    if tk.size < 3:
        raise MeasureError(f"{tk.size} tank edges; need at least 3")
    a, b = float(t_from), float(t_to)
    if not (np.isfinite(a) and np.isfinite(b)) or not a < b:
        raise MeasureError(f"window [{t_from}, {t_to}] is not an interval")
    # the tank's edges must cover the window with a period to spare either side
    if tk[0] > a or tk[-1] < b:
        raise MeasureError(f"tank edges [{tk[0]}, {tk[-1]}] do not cover the window [{a}, {b}]")
    sel = tk[(tk >= a) & (tk <= b)]
    inside = tk[max(0, np.searchsorted(tk, a) - 1):np.searchsorted(tk, b, side="right") + 1]
    if sel.size < 3:
        raise MeasureError(f"{sel.size} tank edges in the window; need at least 3")
    per = np.diff(inside)
    med = float(np.median(per))
    if per.max() > GAP_FACTOR * med:
        k = int(np.argmax(per))
        raise MeasureError(f"the tank's edges have a gap of {per[k]:.4g} s at {inside[k]:.6g} s "
                           f"(median period {med:.4g} s): no phase reference there")
    return tk


def _check(tank_edges, div_edges, t_from, t_to, r15: bool, bound_deg: float) -> DivideCheck:
    tk = _tank_reference(tank_edges, t_from, t_to)
    a, b = float(t_from), float(t_to)
    dv_all = finite_1d(div_edges, "divided edges") if np.size(div_edges) else np.zeros(0)
    if dv_all.size:
        increasing(dv_all, "divided edges")
    dv = dv_all[(dv_all >= a) & (dv_all <= b)]
    window = b - a
    t_tank = float(np.median(np.diff(tk[(tk >= a) & (tk <= b)])))
    n_expect = window / (2 * t_tank)

    drift = float("nan")

    def unlocked(reason, n_tank=0, slips=0, phase=float("nan"), pp=float("nan"), ratio=float("nan")):
        return DivideCheck(False, r15, window, n_tank, int(dv.size), slips, phase, pp, ratio, reason, drift)

    if dv.size < 3:
        return unlocked(f"{dv.size} divided edges in the window (about {n_expect:.0f} expected)")
    # the divided edges must span the window: a divider that stops or starts late is not dividing
    if dv[0] - a > 2.5 * t_tank or b - dv[-1] > 2.5 * t_tank:
        return unlocked(f"divided edges span only [{dv[0]:.6g}, {dv[-1]:.6g}] s of the window")
    j = np.searchsorted(tk, dv, side="right") - 1
    if j[0] < 0 or j[-1] + 1 >= tk.size:
        raise MeasureError("the tank's edges do not bracket every divided edge of the window")
    phi = j + (dv - tk[j]) / (tk[j + 1] - tk[j])
    gaps = np.diff(phi)
    k = np.arange(dv.size)
    e = phi - 2 * k
    # tank periods from the first divided edge to the last, on the continuous count (an edge that
    # falls on a tank edge cannot be counted twice or missed)
    n_tank = int(np.round(phi[-1] - phi[0]))
    # net whole divided cycles gained or lost: the excess's drift in units of two tank periods
    slips = int(np.round((e[-1] - e[0]) / 2.0))
    pp = float(180.0 * (e.max() - e.min()))
    ang = 2 * np.pi * np.mod(phi, 1.0)
    phase = float(0.5 * (np.degrees(np.angle(np.mean(np.exp(1j * ang)))) % 360.0))
    ratio = float((phi[-1] - phi[0]) / (dv.size - 1))
    # the 1:2 count first: a point that does not count 1:2 does not divide, and its phase drift is
    # left unread (nan), so that a bench never takes it for a point still settling and runs it again
    if n_tank != 2 * (dv.size - 1):
        return unlocked(f"{n_tank} tank edges for {dv.size - 1} divided periods (a 1:2 count needs "
                        f"{2 * (dv.size - 1)})", n_tank, slips, phase, pp, ratio)
    if gaps.max() > 2.5 or gaps.min() < 1.5:
        return unlocked(f"a divided period of {gaps.max() if gaps.max() > 2.5 else gaps.min():.3f} tank "
                        "periods", n_tank, slips, phase, pp, ratio)
    if r15:
        drift = phase_drift(dv, e, a, b)
    if r15 and pp > bound_deg:
        return unlocked(f"the phase to every second tank edge moves {pp:.2f} degrees peak to peak "
                        f"(bound {bound_deg:g})", n_tank, slips, phase, pp, ratio)
    return DivideCheck(True, r15, window, n_tank, int(dv.size), slips, phase, pp, ratio, "", drift)


def phase_drift(div_edges, excess, t_from, t_to, share: float = 0.1) -> float:
    """Settling of a divider's phase over a window: the mean excess phase (degrees of the divided
    clock, 180 x e) of the divided edges in the window's last `share` minus that in its first. A
    divider still settling from a step moves it one way; a locked, settled one holds it within
    its edges' timing noise. MeasureError when either part holds no edge."""
    d = np.asarray(div_edges, dtype=float)
    e = np.asarray(excess, dtype=float)
    span = (float(t_to) - float(t_from)) * share
    first = e[(d >= t_from) & (d <= t_from + span)]
    last = e[(d >= t_to - span) & (d <= t_to)]
    if first.size == 0 or last.size == 0:
        raise MeasureError(f"no divided edge in the window's first or last {share:g}")
    return float(180.0 * (last.mean() - first.mean()))


def check_divide(tank_edges, div_edges, t_from, t_to, min_window: float = MIN_WINDOW_S,
                 bound_deg: float = PHASE_BOUND_DEG) -> DivideCheck:
    """R15's check over [t_from, t_to] from the tank's and the divider's rising edges (s).

    The window must be at least ``min_window`` (100 ns; a shorter one raises MeasureError: it cannot
    decide R15) and covered by the tank's edges. Returns a DivideCheck with r15 = True.
    """
    if float(t_to) - float(t_from) < min_window * (1 - 1e-9):
        raise MeasureError(f"window of {(float(t_to) - float(t_from)) * 1e9:.1f} ns is shorter than "
                           f"R15's {min_window * 1e9:.0f} ns")
    if min_window < MIN_WINDOW_S:
        raise MeasureError(f"min_window {min_window} is below R15's {MIN_WINDOW_S}")
    return _check(tank_edges, div_edges, t_from, t_to, True, bound_deg)


def count_ratio(tank_edges, div_edges, t_from, t_to) -> DivideCheck:
    """The plain 1:2 count over a window of any length: NOT R15 (r15 = False, no phase bound).

    locked is True when the divided edges count exactly one for every two tank edges over the
    window and every divided period lies within 1.5..2.5 tank periods. A bench prints it as a count,
    never as R15's check.
    """
    return _check(tank_edges, div_edges, t_from, t_to, False, float("inf"))


def edges_of(t, v, level: float = 0.0) -> np.ndarray:
    """Rising crossings of ``level`` of a waveform (checked as a track), e.g. a differential pair
    v(p) - v(n) at 0 V."""
    tt, vv = as_track(t, v)
    return crossings(tt, vv, level, "rise")


def check_waveforms(t, v_tank, v_div, t_from, t_to, min_window: float = MIN_WINDOW_S,
                    bound_deg: float = PHASE_BOUND_DEG) -> DivideCheck:
    """R15's check from two differential waveforms sampled on one time axis (zero crossings)."""
    tt, vt = as_track(t, v_tank, "tank")
    _, vd = as_track(t, v_div, "divided")
    check_window(tt, t_from, t_to)
    return check_divide(edges_of(tt, vt), edges_of(tt, vd), t_from, t_to, min_window, bound_deg)
