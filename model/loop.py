"""Phase-domain linear model of the charge-pump loop, with phase error kept as time (feedback less reference)."""

from dataclasses import dataclass, fields

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

OUTPUT_FREQUENCY = 2.4e9
ONE_DEGREE = 1.0 / (360.0 * OUTPUT_FREQUENCY)


@dataclass(frozen=True)
class Loop:
    icp: float = 210e-6
    kvco: float = 150e6
    r1: float = 12e3
    c1: float = 30e-12
    c2: float = 1.5e-12
    n: float = 32
    f_ref: float = 150e6
    delay: float = 4.3e-9
    # the pump's trim loop, as the charge that a step of vctrl adds to the comparisons after it
    trim_gain: float = 0.0
    trim_next: float = 0.0
    trim_pole_sum: float = 0.0
    trim_pole_product: float = 0.0
    # what each comparison keeps per volt of vctrl once the trim has settled
    trim_level: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not (isinstance(value, (int, float, np.floating, np.integer)) and np.isfinite(value)):
                raise ValueError(f"{field.name} must be a finite number, not {value!r}")
            if field.name.startswith("trim_"):
                continue
            if value < 0 or (value == 0 and field.name != "delay"):
                raise ValueError(f"{field.name} must be positive, not {value}")
        if self.delay < self.period / 2:
            raise ValueError("delay must hold at least the half period of PFD sampling")
        if self.trimmed and np.any(np.abs(np.roots([1.0, -self.trim_pole_sum, self.trim_pole_product])) >= 1):
            raise ValueError("the trim's poles must lie inside the unit circle")

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def latency(self):
        """Divider, PFD and pump delay, the loop delay less the sampling half period."""
        return self.delay - self.period / 2

    @property
    def trimmed(self):
        return self.trim_gain != 0 or self.trim_next != 0 or self.trim_level != 0

    @property
    def zero(self):
        return 1.0 / (2 * np.pi * self.r1 * self.c1)

    @property
    def pole(self):
        return (self.c1 + self.c2) / (2 * np.pi * self.r1 * self.c1 * self.c2)


def loop_delay(f_ref, latency):
    """Loop delay with the PFD's sampling taken as half a reference period."""
    if not (np.isfinite(f_ref) and f_ref > 0 and np.isfinite(latency) and latency >= 0):
        raise ValueError("f_ref must be positive and latency not negative")
    return 0.5 / f_ref + latency


def _frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequencies must be finite, positive and not empty")
    return freq


def filter_impedance(loop, freq):
    """Filter impedance Z = (R1 + 1/sC1) || 1/sC2."""
    s = 2j * np.pi * _frequencies(freq)
    series = loop.r1 + 1.0 / (s * loop.c1)
    return series / (1.0 + s * loop.c2 * series)


def trim_admittance(loop, freq):
    """Current that the pump's trim loop adds to vctrl per volt of vctrl, Y = f_ref (H(z) (1 - 1/z) + level) exp(-s latency).

    The trim's charge q[k] answers the steps d[k] of v(C2) from one reference edge to the
    next (_trim_update), so with z = exp(sT) its transfer is
    H(z) = (gain + (next - sum gain)/z) / (1 - sum/z + product/z^2), and a charge q at each
    edge is a mean current f_ref q below the reference. The charge lands one latency after
    the edge, as the pump's does. Below the trim's poles Y is s times H(1), the sum of its
    charges per volt: a negative capacitance on vctrl. The settled level adds a charge in
    proportion to v(C2) itself at every edge, a conductance of f_ref times the level.
    """
    freq = _frequencies(freq)
    if not loop.trimmed:
        return np.zeros_like(freq, dtype=complex)
    s = 2j * np.pi * freq
    back = np.exp(-s * loop.period)
    h = ((loop.trim_gain + (loop.trim_next - loop.trim_pole_sum * loop.trim_gain) * back)
         / (1.0 - loop.trim_pole_sum * back + loop.trim_pole_product * back**2))
    return loop.f_ref * (h * (1.0 - back) + loop.trim_level) * np.exp(-s * loop.latency)


def trim_factor(loop, freq):
    """Z_seen / Z = 1 / (1 - Z Y): vctrl's impedance with the trim's current beside the filter."""
    return 1.0 / (1.0 - filter_impedance(loop, freq) * trim_admittance(loop, freq))


def impedance(loop, freq):
    """Impedance at vctrl, the filter's with the pump's trim loop beside it (trim_factor)."""
    return filter_impedance(loop, freq) * trim_factor(loop, freq)


def open_loop(loop, freq):
    """G = (Icp / 2 pi) Z (2 pi Kvco / s) / N exp(-s Td)."""
    s = 2j * np.pi * _frequencies(freq)
    return (loop.icp / (2 * np.pi)) * impedance(loop, freq) * (2 * np.pi * loop.kvco / s) / loop.n * np.exp(-s * loop.delay)


def jitter_transfer(loop, freq):
    """N G / (1 + G), output phase over reference phase."""
    gain = open_loop(loop, freq)
    return loop.n * gain / (1.0 + gain)


def crossover(loop):
    """Frequency where |G| = 1."""
    def log_gain(f):
        return np.log(np.abs(open_loop(loop, f)))

    low, high = 1.0, loop.f_ref / 2
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise ValueError("no crossover between 1 Hz and half the reference")
    return brentq(log_gain, low, high, xtol=1e-3, rtol=1e-12)


def phase_margin(loop):
    """180 degrees plus the phase of G at crossover, in degrees.

    The phase is summed from its factors so that the delay never wraps:
    -180 + atan(f/fz) - atan(f/fp) - 360 f Td, and the phase of the trim's factor, which
    stays within a few degrees.
    """
    f = crossover(loop)
    lead = np.arctan(f / loop.zero) - np.arctan(f / loop.pole) + np.angle(trim_factor(loop, f))
    return float(np.degrees(lead) - 360.0 * f * loop.delay)


def bandwidth(loop):
    """-3 dB frequency of the jitter transfer, above its peak."""
    def excess(f):
        return np.abs(jitter_transfer(loop, f)) / loop.n - 1 / np.sqrt(2)

    grid = np.geomspace(1e3, loop.f_ref / 2, 2000)
    level = excess(grid)
    peak = np.argmax(level)
    below = np.nonzero(level[peak:] < 0)[0]
    if level[0] < 0 or below.size == 0:
        raise ValueError("jitter transfer has no -3 dB point below half the reference")
    k = peak + below[0]
    return brentq(excess, grid[k - 1], grid[k], xtol=1e-3, rtol=1e-12)


def pump_code(kvco, target=210e-6 * 150e6, unit=14e-6, codes=16):
    """Pump code whose (8 + code) * unit * Kvco is nearest the design constant."""
    if not (np.isfinite(kvco) and kvco > 0 and np.isfinite(target) and target > 0 and unit > 0):
        raise ValueError("kvco, target and unit must be finite and positive")
    code = np.arange(codes)
    return int(np.argmin(np.abs((8 + code) * unit * kvco - target)))


def pump_current(code, unit=14e-6):
    if int(code) != code or not 0 <= code <= 15:
        raise ValueError(f"pump code must be 0 to 15, not {code}")
    return (8 + code) * unit


# sampled view
#
# Exact at the reference edges. Each edge puts a charge Icp * error on C2 one
# latency later, and the filter and tank run freely between edges. The
# frequency view above instead takes the pump as continuous and counts the
# sampling as half a reference period inside the loop delay.

def _transition(loop):
    """State [v(C1), v(C2), error] from just before one reference edge to just before the next.

    A trimmed loop carries three more states: v(C2) at the edge before and the trim's two.
    """
    if loop.latency >= loop.period:
        raise ValueError("the sampled view needs a latency shorter than a reference period")
    a = 1.0 / (loop.r1 * loop.c1)
    b = 1.0 / (loop.r1 * loop.c2)
    g = loop.kvco / (loop.n * loop.f_ref)
    size = 6 if loop.trimmed else 3
    flow = np.zeros((size, size))
    flow[:3, :3] = [[-a, a, 0.0],
                    [b, -b, 0.0],
                    [0.0, -g, 0.0]]

    # charge Icp * error, and the trim's charge, land on C2 one latency after the edge
    kick = np.zeros((size, size))
    kick[1, 2] = loop.icp / loop.c2
    if loop.trimmed:
        kick[1, 4] = 1.0 / loop.c2
        kick[1, 1] += loop.trim_level / loop.c2

    before = expm(flow * loop.latency)
    after = expm(flow * (loop.period - loop.latency))
    if not loop.trimmed:
        return after @ (before + kick)
    return after @ (before + kick) @ _trim_update(loop)


def _trim_update(loop):
    """The trim's states at an edge, from the step of v(C2) since the edge before.

    The trim's charge q[k] answers the steps d[k] of v(C2) as
    q[k] = sum q[k-1] - product q[k-2] + gain d[k] + (next - sum gain) d[k-1],
    so a single step d gives gain d, next d and then the recurrence. States 4 and 5 hold
    q and the part of the next charge that is known already.
    """
    total, product = loop.trim_pole_sum, loop.trim_pole_product
    first, second = loop.trim_gain, loop.trim_next - loop.trim_pole_sum * loop.trim_gain
    update = np.eye(6)
    update[3] = [0.0, 1.0, 0.0, 0.0, 0.0, 0.0]
    update[4] = [0.0, first, 0.0, -first, total, 1.0]
    update[5] = [0.0, second, 0.0, -second, -product, 0.0]
    return update


def _full_state(loop, start):
    """A start of three states, with the trim at rest at the start's v(C2)."""
    if not loop.trimmed:
        return start
    return np.concatenate([start, [start[1], 0.0, 0.0]])


def _run(loop, state, cycles):
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive integer")
    step = _transition(loop)
    state = _full_state(loop, state)
    errors = np.empty(int(cycles))
    for k in range(int(cycles)):
        errors[k] = state[2]
        state = step @ state
    return errors


def response(loop, start, cycles=200):
    """Error at each reference edge from a start state.

    start holds the C1 and C2 voltages' distance from lock, in volts of a loop with
    positive gain (a voltage above lock makes the oscillator fast), and the first
    edge's error in seconds.
    """
    start = np.asarray(start, dtype=float)
    if start.shape != (3,) or not np.all(np.isfinite(start)):
        raise ValueError("start must be three finite numbers")
    return _run(loop, start.copy(), cycles)


def phase_step(loop, step=30e-12, cycles=200):
    """Phase error at each reference edge after the reference moves later by step.

    Element k is the error at edge k, the first edge after the step being edge 0,
    as feedback less reference time in seconds.
    """
    if not np.isfinite(step):
        raise ValueError("step must be finite")
    return _run(loop, np.array([0.0, 0.0, -step]), cycles)


def closed_loop_poles(loop):
    """Poles of the sampled loop as (time constant, ringing frequency) pairs."""
    poles = np.linalg.eigvals(_transition(loop))
    if np.any(np.abs(poles) >= 1):
        raise ValueError("loop is unstable")
    # the edge's copy of v(C2) in a trimmed loop has a pole at zero
    poles = poles[np.abs(poles) > 0]
    tau = -loop.period / np.log(np.abs(poles))
    ring = np.abs(np.angle(poles)) / (2 * np.pi * loop.period)
    order = np.argsort(-tau)
    return [(float(tau[k]), float(ring[k])) for k in order]


def relock(loop, release=0.25e-9, c1_error=3e-3, c2_error=0.0, tolerance=ONE_DEGREE, limit=20e-6):
    """Worst time, over the signs of both errors, until the error stays within tolerance.

    release is the first feedback edge's error and c1_error, c2_error the capacitor
    voltages' errors from lock when the loop closes on wake.
    """
    for name, value in (("release", release), ("c1_error", c1_error), ("c2_error", c2_error),
                        ("tolerance", tolerance), ("limit", limit)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite")
    if tolerance <= 0 or limit <= 0:
        raise ValueError("tolerance and limit must be positive")

    cycles = int(np.ceil(limit * loop.f_ref))
    worst = 0.0
    for sign_phase in (1, -1):
        for sign_voltage in (1, -1):
            start = np.array([sign_voltage * c1_error, sign_voltage * c2_error, sign_phase * release])
            errors = _run(loop, start, cycles)
            outside = np.nonzero(np.abs(errors) > tolerance)[0]
            if outside.size and outside[-1] >= cycles - loop.f_ref * 1e-6:
                raise ValueError(f"error not settled within {limit} s")
            settled = (outside[-1] + 1) / loop.f_ref if outside.size else 0.0
            worst = max(worst, settled)
    return worst


def lock_window(pump, logic):
    """The narrower of the pump's compliance window and the logic's lock window, each (low, high) in volts."""
    values = np.asarray([*pump, *logic], dtype=float)
    if values.size != 4 or not np.all(np.isfinite(values)):
        raise ValueError("window ends must be four finite numbers")
    for name, (low, high) in (("pump", pump), ("logic", logic)):
        if not high > low:
            raise ValueError(f"the {name} window must have high above low")
    low, high = max(pump[0], logic[0]), min(pump[1], logic[1])
    if not high > low:
        raise ValueError("the pump and logic windows do not overlap")
    return float(low), float(high)


def drift_margin(lock_voltages, low, high):
    """Least distance of any lock voltage to the window's nearer edge, negative when outside."""
    volts = np.asarray(lock_voltages, dtype=float)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise ValueError("lock voltages must be finite and not empty")
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise ValueError("window must be finite with high above low")
    return float(np.min(np.minimum(volts - low, high - volts)))
