"""Reading ngspice wrdata waveforms and measuring over their windows."""
from pathlib import Path

import numpy as np


def load(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"waves: no waveform at {path}")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if len(header) != len(columns) or data.shape[1] != len(columns) or data.shape[0] < 20:
        raise SystemExit(f"waves: {path} is not the expected waveform ({header})")
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise SystemExit(f"waves: {path} has time running backwards")
    return {name: data[:, k] for k, name in enumerate(columns)}


def mean_over(time, value, t_from, t_to):
    if t_from < time[0] or t_to > time[-1] or t_to <= t_from:
        raise SystemExit(f"waves: window {t_from:.4e}..{t_to:.4e} is outside the run")
    # the exact mean of the piecewise-linear waveform: a fixed grid of points aliases the
    # sub-nanosecond spikes of the clock edges (doc/notes/supply-average-aliasing.md)
    t, v = span(time, value, t_from, t_to)
    return float(np.trapezoid(v, t) / (t_to - t_from))


def span(time, value, t_from, t_to):
    """Samples of a window, with its ends interpolated in."""
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    v = np.concatenate(([np.interp(t_from, time, value)], value[inside], [np.interp(t_to, time, value)]))
    return t, v


def crossing(time, value, level, after, rising):
    """First time after `after` at which value crosses level in the given direction."""
    above = value > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if edges.size == 0:
        return None
    k = edges[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def last_outside(time, value, target, band, t_from, t_to):
    """Last time in the window at which value lies outside target +- band, or t_from."""
    t, v = span(time, value, t_from, t_to)
    outside = np.abs(v - target) > band
    if not outside.any():
        return t_from
    k = np.nonzero(outside)[0][-1]
    if k + 1 < t.size:
        # the exit between sample k and k + 1, by interpolation
        a, b = abs(v[k] - target) - band, abs(v[k + 1] - target) - band
        return float(t[k] + (t[k + 1] - t[k]) * a / (a - b)) if a != b else float(t[k])
    return float(t[k])
