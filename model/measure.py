"""Waveform measurements shared by the benches."""

import numpy as np


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _trace(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    if not np.isfinite(level):
        raise ValueError("level is not finite")

    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges_after(t, v, level, edge, t_start, least):
    times = crossings(t, v, level, edge)
    times = times[times >= t_start]
    if times.size < least:
        raise ValueError(f"only {times.size} {edge} crossings of {level} after {t_start}")
    return times


def frequency(t, v, level, t_start=0.0):
    """Mean frequency from the rising crossings after t_start."""
    rises = _edges_after(t, v, level, "rise", t_start, 3)
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_pct(t, v, level, t_start=0.0):
    """High time as a share of whole periods, rising edge to rising edge."""
    rises = _edges_after(t, v, level, "rise", t_start, 2)
    falls = crossings(t, v, level, "fall")

    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {start}")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])


def quadrature_error_deg(t, i, q, level, t_start=0.0):
    """I-to-Q phase less 90 degrees; positive when Q lags I by more than a quarter period."""
    t, i = _trace(t, i)
    _, q = _trace(t, q)
    rise_i = _edges_after(t, i, level, "rise", t_start, 3)
    rise_q = _edges_after(t, q, level, "rise", t_start, 3)

    period = (rise_i[-1] - rise_i[0]) / (rise_i.size - 1)
    lags = []
    for edge in rise_i[:-1]:
        later = rise_q[rise_q > edge]
        if later.size == 0:
            break
        lags.append(later[0] - edge)
    if len(lags) < 2:
        raise ValueError("too few I and Q edge pairs")

    lag_deg = 360.0 * np.mean(lags) / period
    return lag_deg - 90.0



def worst_quadrature_deg(errors):
    """Largest magnitude among the signed quadrature errors of the I-Q pairs."""
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("quadrature errors must be finite and not empty")
    return float(np.max(np.abs(values)))

def phase_error(ref_edges, fb_edges):
    """Feedback less reference time, each feedback edge paired with the nearest reference edge."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.ndim != 1 or fb.ndim != 1 or ref.size < 2 or fb.size < 1:
        raise ValueError("need two reference edges or more and one feedback edge or more")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise ValueError("edge list holds a non-finite value")
    if np.any(np.diff(ref) <= 0):
        raise ValueError("reference edges are not increasing")

    right = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    left = right - 1
    nearest = np.where(fb - ref[left] <= ref[right] - fb, ref[left], ref[right])
    return fb - nearest


def r_squared(x, y):
    """Coefficient of determination of the least-squares line through (x, y)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("need three points or more in equal 1-D arrays")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("data hold a non-finite value")
    if np.ptp(x) == 0 or np.ptp(y) == 0:
        raise ValueError("x or y does not vary")

    slope, offset = np.polyfit(x, y, 1)
    residual = y - (slope * x + offset)
    return 1.0 - np.sum(residual**2) / np.sum((y - y.mean()) ** 2)


def band_overlap_pct(f_low, f_high):
    """Least overlap of adjacent bands, in percent of the step between their centres.

    f_low and f_high hold each code's frequencies at the two ends of the control
    window, in code order. A band that falls short of its neighbour gives a
    negative overlap.
    """
    low = np.asarray(f_low, dtype=float)
    high = np.asarray(f_high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise ValueError("need two bands or more in equal 1-D arrays")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("band edges hold a non-finite value")

    bottom = np.minimum(low, high)
    top = np.maximum(low, high)
    centre = 0.5 * (bottom + top)
    step = np.diff(centre)
    if np.any(step == 0) or np.any(np.sign(step) != np.sign(step[0])):
        raise ValueError("band centres do not move monotonically with code")

    overlap = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    return float(np.min(100.0 * overlap / np.abs(step)))
