"""Waveform input: ngspice ``wrdata`` files and the checks every measurement shares.

A track is a pair of 1-D float arrays (t, v) of equal length, at least two samples, every value
finite, t strictly increasing (ngspice's time steps are uneven; nothing here assumes a fixed step).
A window [t_from, t_to] must lie inside the track's time span and have t_from < t_to.
Anything that does not meet these rules raises MeasureError; no function returns 0, NaN or a
default in place of a figure it could not decide.
"""

from __future__ import annotations

import os

import numpy as np


class MeasureError(ValueError):
    """A waveform or an argument from which the requested figure cannot be decided."""


def finite_1d(x, what: str) -> np.ndarray:
    """Return x as a 1-D float array, refusing empty, non-numeric or non-finite data."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{what}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise MeasureError(f"{what}: expected a 1-D array, got shape {a.shape}")
    if a.size == 0:
        raise MeasureError(f"{what}: empty")
    bad = ~np.isfinite(a)
    if bad.any():
        raise MeasureError(f"{what}: non-finite value at index {int(np.argmax(bad))}")
    return a


def increasing(x, what: str = "times") -> np.ndarray:
    """Return x as a 1-D finite float array that is strictly increasing (at least one value)."""
    a = finite_1d(x, what)
    if a.size > 1:
        d = np.diff(a)
        if not (d > 0).all():
            k = int(np.argmax(d <= 0))
            raise MeasureError(
                f"{what}: not strictly increasing at index {k + 1} "
                f"({a[k]!r} then {a[k + 1]!r})")
    return a


def as_track(t, v, what: str = "waveform") -> tuple[np.ndarray, np.ndarray]:
    """Check and return (t, v) as a track: equal lengths >= 2, finite, t strictly increasing."""
    tt = increasing(t, f"{what}: time")
    vv = finite_1d(v, f"{what}: values")
    if tt.size != vv.size:
        raise MeasureError(f"{what}: {tt.size} times but {vv.size} values")
    if tt.size < 2:
        raise MeasureError(f"{what}: fewer than 2 samples")
    return tt, vv


def check_window(t: np.ndarray, t_from, t_to, what: str = "window") -> tuple[float, float]:
    """Check that t[0] <= t_from < t_to <= t[-1]; return the two bounds as floats."""
    try:
        a, b = float(t_from), float(t_to)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: bounds not numeric ({t_from!r}, {t_to!r})") from None
    if not (np.isfinite(a) and np.isfinite(b)):
        raise MeasureError(f"{what}: non-finite bound ({a}, {b})")
    if not a < b:
        raise MeasureError(f"{what}: t_from {a} is not before t_to {b}")
    if a < t[0] or b > t[-1]:
        raise MeasureError(
            f"{what}: [{a}, {b}] is outside the data [{t[0]}, {t[-1]}]")
    return a, b


def _is_number(s: str) -> bool:
    try:
        float(s)
    except ValueError:
        return False
    return True


def _canonical(name: str) -> str:
    """ngspice writes names in lower case and a source's current as i(x) or x#branch."""
    n = name.strip().lower()
    if n.endswith("#branch"):
        n = f"i({n[:-len('#branch')]})"
    return n


def read_wrdata(path, names=None) -> dict[str, np.ndarray]:
    """Read an ngspice ``wrdata`` file written with ``set wr_vecnames`` and ``set wr_singlescale``.

    Format (checked): one header line of whitespace-separated vector names, the first ``time``;
    then one row a time point, one whitespace-separated number a column, every row as wide as the
    header. At least 2 rows; every number finite; time strictly increasing. Blank lines are allowed
    only at the end (a blank line inside the data means several plots in one file).

    Returns {'time': t, name: values, ...}. Without ``names`` every column is returned under its
    header name. With ``names`` the result holds 'time' and each requested name, spelled as the
    caller spelled it; names match without regard to case, and ``i(vdd)`` matches ``vdd#branch``.
    A requested name that is absent raises MeasureError, as does any breach of the format.
    """
    p = os.fspath(path)
    try:
        with open(p, "r", encoding="ascii") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{p}: cannot read ({exc})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{p}: empty file")
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{p}: first line is blank, expected the vector names")
    if _is_number(header[0]):
        raise MeasureError(f"{p}: no header line (write it with 'set wr_vecnames')")
    if header[0].lower() != "time":
        raise MeasureError(f"{p}: first column is {header[0]!r}, expected the scale 'time'")
    canon = [_canonical(h) for h in header]
    if len(set(canon)) != len(canon):
        raise MeasureError(
            f"{p}: repeated column names {header} (write it with 'set wr_singlescale')")

    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{p}: {len(body)} data row(s), need at least 2")
    width = len(header)
    rows = [ln.split() for ln in body]
    for k, r in enumerate(rows):
        if len(r) != width:
            what = "blank line inside the data" if not r else f"{len(r)} columns, header has {width}"
            raise MeasureError(f"{p}: line {k + 2}: {what}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"{p}: a value does not parse as a number ({exc})") from None
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise MeasureError(f"{p}: line {r + 2}, column {header[c]!r}: {data[r, c]}")
    increasing(data[:, 0], f"{p}: time")

    cols = {h: data[:, j].copy() for j, h in enumerate(header)}
    if names is None:
        return cols
    if isinstance(names, str):
        names = [names]
    by_canon = {c: header[j] for j, c in enumerate(canon)}
    out = {"time": cols[header[0]]}
    missing = []
    for n in names:
        key = by_canon.get(_canonical(n))
        if key is None:
            missing.append(n)
        else:
            out[n] = cols[key]
    if missing:
        raise MeasureError(f"{p}: missing vector(s) {missing}; the file has {header}")
    return out


def peak_to_peak(t, v, t_from, t_to) -> float:
    """max(v) - min(v) over the samples with t_from <= t <= t_to (same units as v).

    The window must hold at least 2 samples. A differential swing (Vppd) is the peak-to-peak of
    v(p) - v(n), which the caller forms.
    """
    tt, vv = as_track(t, v)
    a, b = check_window(tt, t_from, t_to)
    sel = (tt >= a) & (tt <= b)
    if sel.sum() < 2:
        raise MeasureError(f"window [{a}, {b}] holds fewer than 2 samples")
    w = vv[sel]
    return float(w.max() - w.min())


def integral(t, y, t_from, t_to) -> float:
    """Integral of the piecewise-linear y(t) over [t_from, t_to] (trapezoid rule over the uneven
    samples, y interpolated at the window's two ends). Units: those of y times seconds."""
    tt, yy = as_track(t, y)
    a, b = check_window(tt, t_from, t_to)
    inner = (tt > a) & (tt < b)
    tw = np.concatenate(([a], tt[inner], [b]))
    yw = np.concatenate(([np.interp(a, tt, yy)], yy[inner], [np.interp(b, tt, yy)]))
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)))


def time_average(t, y, t_from, t_to) -> float:
    """Time-weighted mean of y over [t_from, t_to]: integral / (t_to - t_from)."""
    return integral(t, y, t_from, t_to) / (float(t_to) - float(t_from))
