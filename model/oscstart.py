"""Start-up of the oscillator after its enable: envelope and bias settling."""

import numpy as np

from model import measure


def _trace(t, v):
    t, v = measure._trace(t, v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly rising")
    return t, v


def window_means(t, v, start, width):
    """Ends and time averages of v over consecutive windows from start to the end of the trace."""
    t, v = _trace(t, v)
    if not width > 0:
        raise ValueError("window width must be positive")
    ends, means = [], []
    left = start
    while left + width <= t[-1] * (1 + 1e-12):
        grid = np.linspace(left, left + width, 201)
        means.append(np.trapezoid(np.interp(grid, t, v), grid) / width)
        ends.append(left + width)
        left += width
    if len(ends) < 3:
        raise ValueError("trace holds fewer than three windows after start")
    return np.array(ends), np.array(means)


def startup_time(t, vd, t_on, window, fraction=0.9, drift=0.03):
    """Time from t_on until |vd| first reaches fraction of its final peak.

    The final peak is the largest |vd| in the last window; the window before it must agree
    within drift, or the swing has not settled and the run is too short.
    """
    t, vd = _trace(t, vd)
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    last = t >= t[-1] - window
    before = (t >= t[-1] - 2 * window) & ~last
    if t[-1] - 2 * window < t_on or not before.any():
        raise ValueError("trace too short for two windows after the enable")
    final = np.max(np.abs(vd[last]))
    earlier = np.max(np.abs(vd[before]))
    if final <= 0 or abs(final - earlier) > drift * final:
        raise ValueError(f"swing not settled: {earlier:.4g} then {final:.4g}")
    reached = np.nonzero((t >= t_on) & (np.abs(vd) >= fraction * final))[0]
    return float(t[reached[0]] - t_on), float(final)


def settle_time(t, v, start, width, tolerance):
    """Time from start until the window averages of v stay within tolerance of the last one.

    Every window in the last quarter of the trace must already lie within tolerance, or the
    run is too short to name a final value.
    """
    ends, means = window_means(t, v, start, width)
    final = means[-1]
    tail = means[ends >= ends[-1] - 0.25 * (ends[-1] - start)]
    if np.max(np.abs(tail - final)) > tolerance:
        raise ValueError(f"not settled over the last quarter of the trace: {tail[0]:.4g} then {final:.4g}")
    away = np.nonzero(np.abs(means - final) > tolerance)[0]
    if away.size == 0:
        return float(ends[0] - start)
    return float(ends[away[-1] + 1] - start)
