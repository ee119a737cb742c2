"""Reference spur from the control-voltage ripple and the oscillator's gain."""

import math

import numpy as np

from model import measure


def _trace(t, v):
    t, v = measure._trace(t, v)
    if t.size < 8:
        raise ValueError("time and voltage must be equal 1-D arrays of at least 8 points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def tone_amplitude(t, v, freq, t_start, periods, points_per_period=400, harmonics=10):
    """Peak amplitude of the component at freq over whole periods from t_start. A straight
    line and the harmonics up to the given order are fitted with it, so that the window's
    drift and the ripple's sharp edges do not leak into it."""
    t, v = _trace(t, v)
    if freq <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("freq must be positive and periods a whole number")
    t_stop = t_start + periods / freq
    if t_start < t[0] or t_stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s lies outside the trace")

    count = int(periods * points_per_period)
    phase = 2 * np.pi * np.arange(count) / points_per_period
    samples = np.interp(t_start + phase / (2 * np.pi * freq), t, v)
    columns = [np.ones(count), phase / phase[-1]]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def gain_hz_per_v(f_low_v, f_high_v, v_low, v_high):
    """Slope of frequency against control voltage from two points."""
    if v_high == v_low:
        raise ValueError("the two control voltages are equal")
    for value in (f_low_v, f_high_v, v_low, v_high):
        if not math.isfinite(value):
            raise ValueError("a point is not finite")
    return (f_high_v - f_low_v) / (v_high - v_low)


def spur_dbc(kvco_hz_per_v, ripple_v, f_ref, divide=2):
    """Level of one FM sideband at f_ref offset: 20 log10(|Kvco| V / (2 f_ref)) at the
    oscillator, less 20 log10(divide) at the divided output."""
    if f_ref <= 0 or divide < 1:
        raise ValueError("f_ref must be positive and divide at least 1")
    if not (math.isfinite(kvco_hz_per_v) and math.isfinite(ripple_v)) or ripple_v < 0:
        raise ValueError("the gain and ripple must be finite and the ripple not negative")
    if ripple_v == 0 or kvco_hz_per_v == 0:
        raise ValueError("a zero ripple or gain has no level in dB")
    beta = abs(kvco_hz_per_v) * ripple_v / f_ref
    return 20 * math.log10(beta / 2) - 20 * math.log10(divide)


def cycle_charge(t, i, t_edge, period):
    """Charge of the cycle centred on t_edge, by the trapezoidal rule over the samples and
    the window's two ends."""
    t, i = _trace(t, i)
    if period <= 0:
        raise ValueError("period must be positive")
    start, stop = t_edge - period / 2, t_edge + period / 2
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the cycle at {t_edge:.4g} s lies outside the trace")
    inside = (t > start) & (t < stop)
    if inside.sum() < 4:
        raise ValueError(f"the cycle at {t_edge:.4g} s holds too few samples")
    grid = np.concatenate(([start], t[inside], [stop]))
    current = np.interp(grid, t, i)
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)))
