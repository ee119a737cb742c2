"""Figures of the closed-loop transient runs, phase error kept as feedback less reference time."""

import numpy as np


def _finite(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} needs {least} values or more in a 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def window_average(t, v, t_end, width):
    """Time average of v over [t_end - width, t_end], trapezoidal."""
    t = _finite("time", t, 2)
    v = _finite("value", v, 2)
    if t.shape != v.shape or np.any(np.diff(t) < 0):
        raise ValueError("time and value must match and time must not fall")
    if not (np.isfinite(t_end) and np.isfinite(width) and width > 0):
        raise ValueError("window end and width must be finite, width positive")
    if t_end - width < t[0] or t_end > t[-1]:
        raise ValueError("window reaches outside the trace")

    inside = (t > t_end - width) & (t < t_end)
    times = np.concatenate([[t_end - width], t[inside], [t_end]])
    values = np.interp(times, t, v)
    if times.size < 10:
        raise ValueError("fewer than ten points in the window")
    return float(np.trapezoid(values, times) / width)


def lock_point(volts, freqs, target, reach=0.05):
    """Control voltage for the target and the tuning slope there.

    Between two neighbouring points the line through them is used. Beyond the ends
    the end segment is extended by at most reach volts; further out it raises.
    """
    volts = _finite("volts", volts, 2)
    freqs = _finite("freqs", freqs, 2)
    if volts.shape != freqs.shape:
        raise ValueError("volts and freqs must be equal in length")
    if not (np.isfinite(target) and np.isfinite(reach) and reach >= 0):
        raise ValueError("target and reach must be finite, reach not negative")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) == 0):
        raise ValueError("two points share a control voltage")
    slopes = np.diff(freqs) / np.diff(volts)
    if np.any(slopes == 0) or np.any(np.sign(slopes) != np.sign(slopes[0])):
        raise ValueError("frequency is not monotonic in the control voltage")

    for k in range(volts.size - 1):
        low, high = sorted((freqs[k], freqs[k + 1]))
        if low <= target <= high:
            return volts[k] + (target - freqs[k]) / slopes[k], float(slopes[k])

    end = 0 if abs(target - freqs[0]) < abs(target - freqs[-1]) else -1
    slope = slopes[0] if end == 0 else slopes[-1]
    volt = volts[end] + (target - freqs[end]) / slope
    if abs(volt - volts[end]) > reach:
        raise ValueError(f"lock voltage {volt:.3f} V lies {abs(volt - volts[end]):.3f} V outside the points")
    return float(volt), float(slope)


def next_point(volts, freqs, target, largest_step):
    """Where to run the next point when the target lies outside: the end slope's guess, limited."""
    volts = _finite("volts", volts, 2)
    freqs = _finite("freqs", freqs, 2)
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    end = 0 if abs(target - freqs[0]) < abs(target - freqs[-1]) else -1
    other = 1 if end == 0 else -2
    slope = (freqs[other] - freqs[end]) / (volts[other] - volts[end])
    if not np.isfinite(slope) or slope == 0:
        raise ValueError("the end points do not tune")
    step = (target - freqs[end]) / slope
    return float(volts[end] + np.clip(step, -largest_step, largest_step))


def cycle_counts(tank_rises, feedback):
    """Oscillator rising crossings after each feedback edge up to and including the next."""
    tank = _finite("tank crossings", tank_rises, 2)
    edges = _finite("feedback edges", feedback, 2)
    if np.any(np.diff(tank) <= 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must increase")
    if tank[0] > edges[0] or tank[-1] < edges[-1]:
        raise ValueError("the oscillator trace does not cover the feedback edges")
    upto = np.searchsorted(tank, edges, side="right")
    return np.diff(upto).astype(int)


def correction_sign(kvco, vctrl_change, error_from_lock):
    """1 where the control voltage moved the frequency the way that pulls the error in, else -1.

    A late feedback edge (positive error) needs a faster oscillator, so kvco times the
    control voltage's change must have the sign of the error.
    """
    for name, value in (("kvco", kvco), ("vctrl change", vctrl_change), ("error", error_from_lock)):
        if not np.isfinite(value) or value == 0:
            raise ValueError(f"{name} must be finite and not zero")
    return 1 if np.sign(kvco * vctrl_change) == np.sign(error_from_lock) else -1


def probe_correction(kvco, errors, jumps, static, reach):
    """Worst correction sign of the comparisons within reach of the static error, on both sides.

    Each comparison's jump of vctrl is judged as correction_sign judges a change, against
    its error less the static error; -1 if any of them moved the wrong way.
    """
    errors = _finite("errors", errors, 2)
    jumps = _finite("jumps", jumps, 2)
    if errors.shape != jumps.shape:
        raise ValueError("errors and jumps must be equal in length")
    if not (np.isfinite(static) and np.isfinite(reach) and reach > 0):
        raise ValueError("static error and reach must be finite, reach positive")
    offsets = errors - static
    near = (np.abs(offsets) <= reach) & (offsets != 0)
    if not (np.any(near & (offsets < 0)) and np.any(near & (offsets > 0))):
        raise ValueError("no comparison within reach on one side of the static error")
    return min(correction_sign(kvco, jump, offset) for jump, offset in zip(jumps[near], offsets[near]))


def residual(errors, cycles=10):
    """Spread of the error over the last cycles."""
    errors = _finite("errors", errors, cycles)
    return float(np.ptp(errors[-cycles:]))


def settle_drift(errors, period, tau, cycles=10):
    """Distance still to go after the last window, from the last two windows' means.

    The mean moved by d from one window to the next, cycles periods apart. An
    exponential approach with time constant tau then has d / (exp(cycles T / tau) - 1)
    still to go.
    """
    errors = _finite("errors", errors, 2 * cycles)
    if not (np.isfinite(period) and period > 0 and np.isfinite(tau) and tau > 0):
        raise ValueError("period and tau must be finite and positive")
    change = np.mean(errors[-cycles:]) - np.mean(errors[-2 * cycles:-cycles])
    return float(abs(change) / np.expm1(cycles * period / tau))


def achieved_step(errors, cycles=10):
    """First comparison's error less the mean of the last cycles."""
    errors = _finite("errors", errors, cycles + 1)
    return float(errors[0] - np.mean(errors[-cycles:]))


def _gap(errors, predicted, offset):
    """Largest distance of the run's errors from the model's, offset added to the model."""
    errors = _finite("errors", errors, 2)
    predicted = _finite("predicted", predicted, 2)
    if errors.shape != predicted.shape:
        raise ValueError("run and model must have the same number of edges")
    if not np.isfinite(offset):
        raise ValueError("offset must be finite")
    return errors, predicted, float(np.max(np.abs(errors - offset - predicted)))


def step_agreement(errors, predicted, offset):
    """Largest gap of the run from the model, in percent of the model's start error.

    errors are the run's errors and predicted the model's, which has no static error,
    so offset (the static error known before the run) is added to the model.
    """
    errors, predicted, gap = _gap(errors, predicted, offset)
    if predicted[0] == 0 or errors[0] == offset:
        raise ValueError("a step of zero has no agreement")
    return float(100 * gap / abs(predicted[0]))


def peak_agreement(errors, predicted, offset):
    """Largest gap of the run from the model, in percent of the model's largest error.

    For a start without a phase step (a frequency step from phase lock), where the model's
    start error is zero.
    """
    _, predicted, gap = _gap(errors, predicted, offset)
    peak = np.max(np.abs(predicted))
    if peak == 0:
        raise ValueError("a model that never leaves lock has no agreement")
    return float(100 * gap / peak)


def static_error(errors, jumps):
    """Error at which the pump leaves no net charge, from the control voltage jumps at each comparison.

    The jumps are sorted by error and the zero is interpolated between the two neighbours
    whose jumps differ in sign, so a pump that is not linear far from lock still gives its
    lock point. The slope of a line through all points is returned too.
    """
    errors = _finite("errors", errors, 4)
    jumps = _finite("jumps", jumps, 4)
    if errors.shape != jumps.shape:
        raise ValueError("errors and jumps must be equal in length")
    if np.ptp(errors) == 0:
        raise ValueError("errors do not spread")
    order = np.argsort(errors)
    errors, jumps = errors[order], jumps[order]
    crossing = np.nonzero(np.sign(jumps[:-1]) != np.sign(jumps[1:]))[0]
    if crossing.size == 0:
        raise ValueError(f"the jumps keep one sign from {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps")
    if crossing.size > 1:
        raise ValueError("the jumps change sign more than once")
    k = crossing[0]
    static = errors[k] - jumps[k] * (errors[k + 1] - errors[k]) / (jumps[k + 1] - jumps[k])
    slope = np.polyfit(errors, jumps, 1)[0]
    return float(static), float(slope)


def stage_delay(inputs, outputs):
    """Mean delay from each output edge back to the latest input edge before it.

    Right only for a stage faster than its input's period: a longer delay reads modulo that
    period. counted_delay pairs the edges by count instead.
    """
    inputs = _finite("input edges", inputs, 1)
    outputs = _finite("output edges", outputs, 1)
    before = np.searchsorted(inputs, outputs, side="right") - 1
    keep = before >= 0
    if not np.any(keep):
        raise ValueError("no output edge follows an input edge")
    return float(np.mean(outputs[keep] - inputs[before[keep]]))


def latest_before(time, edges):
    """The latest of edges at or before time."""
    edges = _finite("edges", edges, 1)
    if not np.isfinite(time):
        raise ValueError("time must be finite")
    k = np.searchsorted(edges, time, side="right") - 1
    if k < 0:
        raise ValueError(f"no edge comes before {time * 1e9:.3f} ns")
    return float(edges[k])


def counted_delay(inputs, outputs, first, count, ratio=1):
    """Mean delay of each output edge from the input edge that the count says made it.

    first is the time of the first counted input edge, which counts as 1. Output edge m
    (from 0) comes on input edge count + m * ratio, so a delay longer than an input period
    reads in full.
    """
    inputs = _finite("input edges", inputs, 1)
    outputs = _finite("output edges", outputs, 1)
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise ValueError("edges must increase")
    if int(count) != count or count < 1 or int(ratio) != ratio or ratio < 1:
        raise ValueError("count and ratio must be whole and positive")
    start = np.nonzero(np.isclose(inputs, first, rtol=0.0, atol=1e-15))[0]
    if start.size != 1:
        raise ValueError(f"no input edge at {first * 1e9:.4f} ns to count from")
    paired = start[0] + int(count) - 1 + int(ratio) * np.arange(outputs.size)
    if paired[-1] >= inputs.size:
        raise ValueError("the input edges end before the count reaches the last output edge")
    delays = outputs - inputs[paired]
    if np.any(delays <= 0):
        raise ValueError("an output edge comes before the input edge that the count pairs it with")
    return float(np.mean(delays))


def worst(values):
    """Largest of several figures, each of which must be a finite number."""
    values = _finite("figures", values, 1)
    return float(np.max(values))


def control_steps(t, vctrl, zero, edges, errors, r1c2, width, settled=2e-9):
    """Step of vctrl's average across each comparison, with the charge that left through R1 added back.

    edges are the feedback edges and errors their errors, so the reference edge is at
    edge - error. The average before ends 0.2 ns ahead of the earlier edge and the one
    after ends settled plus width after the later edge. Between the two windows' middles,
    C2 loses (vctrl - zero) / R1, which is added back.
    """
    edges = _finite("edges", edges, 1)
    errors = _finite("errors", errors, 1)
    if edges.shape != errors.shape:
        raise ValueError("edges and errors must be equal in length")
    if not (np.isfinite(r1c2) and r1c2 > 0 and np.isfinite(width) and width > 0 and settled >= 0):
        raise ValueError("r1c2 and width must be positive, settled not negative")
    leak = np.asarray(vctrl, dtype=float) - np.asarray(zero, dtype=float)
    steps = []
    for edge, error in zip(edges, errors):
        first, last = edge - max(error, 0.0), edge - min(error, 0.0)
        before, after = first - 0.2e-9, last + settled + width
        span = after - before
        drained = window_average(t, leak, after - width / 2, span) * span / r1c2
        steps.append(window_average(t, vctrl, after, width) - window_average(t, vctrl, before, width) + drained)
    return np.array(steps)
