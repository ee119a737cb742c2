"""Figures of a wake from standby: relock time, supply power over a window, the precharge code."""

import re

import numpy as np


def relock_time(edges, errors, t_wake, tolerance, tail=10):
    """Time from t_wake to the first feedback edge after which every error stays within tolerance of the final one.

    The final phase is the mean error of the last tail comparisons, which must span less than
    tolerance, or the run ended before the loop settled.
    """
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.ndim != 1 or edges.shape != errors.shape:
        raise ValueError("edges and errors must be one-dimensional and of equal length")
    if edges.size < tail + 1 or not np.all(np.isfinite(edges)) or not np.all(np.isfinite(errors)):
        raise ValueError(f"need at least {tail + 1} finite comparisons")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("feedback edges must rise")
    if not tolerance > 0 or not np.isfinite(t_wake) or t_wake > edges[0]:
        raise ValueError("tolerance must be positive and the wake must come before the first edge")

    final = np.mean(errors[-tail:])
    if np.ptp(errors[-tail:]) > tolerance:
        raise ValueError("the error has not settled by the end of the run")
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    return float(edges[first] - t_wake), float(final)


def window_mean(t, value, start, width):
    """Time average of value over [start, start + width], which the trace must cover."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != value.shape or t.size < 2:
        raise ValueError("time and value must be one-dimensional, of equal length and at least two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(value)) or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and every sample be finite")
    # the last sample may fall a rounding error short of the stop time it was asked for
    slack = 1e-9 * (t[-1] - t[0])
    if not width > 0 or start < t[0] - slack or start + width > t[-1] + slack:
        raise ValueError("the window must lie inside the trace")
    start = max(start, t[0])
    width = min(width, t[-1] - start)
    grid = np.linspace(start, start + width, 2001)
    inside = (t > start) & (t < start + width)
    grid = np.union1d(grid, t[inside])
    return float(np.trapezoid(np.interp(grid, t, value), grid) / width)


STATE_LINE = re.compile(r"cosim: state (\d+) at ([0-9.]+) ns, precharge (\d+)")


def state_changes(log):
    """Every (state, time in s, precharge code) that the logic wrapper printed, in order."""
    changes = [(int(state), float(ns) * 1e-9, int(code)) for state, ns, code in STATE_LINE.findall(log)]
    if not changes:
        raise ValueError("the log holds no state of the control logic")
    return changes


def entered(changes, state):
    """Time and precharge code at the first entry into state, or None."""
    for number, time, code in changes:
        if number == state:
            return time, code
    return None
