"""Phase-domain noise of the loop: each source through its own closed-loop transfer, summed at the oscillator."""

from dataclasses import replace

import numpy as np
from scipy.special import erfc

from model import loop, measure

BOLTZMANN = 1.380649e-23
OSCILLATOR_FREQUENCY = 4.8e9
CLOCK_FREQUENCY = 2.4e9
BAND = (10e3, 30e6)


def _grid(freq):
    return np.atleast_1d(loop._frequencies(freq))


def _spectrum(freq, psd, name="psd"):
    freq = _grid(freq)
    psd = np.broadcast_to(np.asarray(psd, dtype=float), freq.shape)
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError(f"{name} must be finite and not negative")
    return freq, psd


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, not {value!r}")


# transfers to the oscillator's output phase (rad at 4.8 GHz)

def closed_loop(system, freq):
    """1 / (1 + G), the high-pass that the oscillator's own noise sees."""
    return 1.0 / (1.0 + loop.open_loop(system, freq))


def reference_transfer(system, freq):
    """Output phase per reference phase: N G / (1 + G)."""
    return loop.jitter_transfer(system, freq)


def control_transfer(system, freq):
    """Output phase per volt of open-loop noise on vctrl: (2 pi Kvco / s) / (1 + G)."""
    s = 2j * np.pi * _grid(freq)
    return 2 * np.pi * system.kvco / s * closed_loop(system, freq)


def pump_transfer(system, freq):
    """Output phase per ampere of pump current noise: Z (2 pi Kvco / s) / (1 + G)."""
    return loop.impedance(system, freq) * control_transfer(system, freq)


def resistor_transfer(system, freq):
    """Output phase per volt in series with R1: the divider onto C2, then as on vctrl."""
    s = 2j * np.pi * _grid(freq)
    on_c2 = (1.0 / (s * system.c2)) / (system.r1 + 1.0 / (s * system.c1) + 1.0 / (s * system.c2))
    return on_c2 * control_transfer(system, freq)


# sources

def crystal(freq, floor_dbc=-150.0, corner=20e3):
    """Reference phase PSD (rad^2/Hz, one-sided) of a crystal oscillator: white floor and a 1/f^3 rise below the corner."""
    freq = _grid(freq)
    _positive(corner=corner)
    if not np.isfinite(floor_dbc):
        raise ValueError("floor must be finite")
    return 2 * 10 ** (floor_dbc / 10) * (1 + (corner / freq) ** 3)


def edge_jitter(freq, sigma, f_ref):
    """Reference phase PSD of white time jitter sigma on each edge at f_ref."""
    freq = _grid(freq)
    _positive(f_ref=f_ref)
    if not (np.isfinite(sigma) and sigma >= 0):
        raise ValueError("sigma must be finite and not negative")
    return np.full(freq.shape, (2 * np.pi * f_ref) ** 2 * 2 * sigma**2 / f_ref)


def edge_sigma(current_psd, capacitance, slew, swing):
    """RMS time error of one edge.

    The driving gate's noise current (white, A^2/Hz at its switching point) is
    integrated on the node's capacitance for the edge's duration swing/slew,
    and the voltage error is divided by the slew.
    """
    _positive(capacitance=capacitance, slew=slew, swing=swing)
    if not (np.isfinite(current_psd) and current_psd >= 0):
        raise ValueError("current PSD must be finite and not negative")
    charge = np.sqrt(current_psd * (swing / slew) / 2)
    return float(charge / capacitance / slew)


def resistor(r, temp_c):
    """Thermal noise 4kTR in V^2/Hz."""
    _positive(r=r, kelvin=temp_c + 273.15)
    return 4 * BOLTZMANN * (temp_c + 273.15) * r


def static_offset(reset, i_source, i_sink):
    """Lock offset that balances the pump's charge: the weaker side stays on longer.

    Positive when the sink must stay on longer (source stronger).
    """
    _positive(reset=reset, i_source=i_source, i_sink=i_sink)
    return reset * (i_source - i_sink) / min(i_source, i_sink)


def pump_share(reset, period, offset=0.0):
    """Fraction of the reference period in which pump units reach the output."""
    _positive(reset=reset, period=period)
    share = (reset + abs(offset)) / period
    if share > 1:
        raise ValueError("pump on-time exceeds the reference period")
    return share


def detector_gain(reset, dead_zone, error_rms):
    """Detector gain near lock relative to Icp.

    A pulse narrower than the dead zone delivers no charge, so errors smaller
    than dead_zone - reset are lost. With the reset pulse at least as wide as
    the dead zone the gain is whole.
    """
    for name, value in (("reset", reset), ("dead_zone", dead_zone), ("error_rms", error_rms)):
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be finite and not negative")
    gap = dead_zone - reset
    if gap <= 0:
        return 1.0
    if error_rms == 0:
        return 0.0
    return float(erfc(gap / (np.sqrt(2) * error_rms)))


def with_detector_gain(system, gain):
    if not (np.isfinite(gain) and 0 < gain <= 1):
        raise ValueError(f"detector gain must be in (0, 1], not {gain}")
    return replace(system, icp=system.icp * gain)


# oscillator, from the impulse sensitivity function

def cycle_weights(phases):
    """Weights of samples at unevenly spaced phases of one cycle (periodic trapezoid), summing to 1."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 4 or not np.all(np.isfinite(phases)):
        raise ValueError("need four phases or more")
    wrapped = np.mod(phases, 2 * np.pi)
    order = np.argsort(wrapped)
    sorted_phases = wrapped[order]
    gaps = np.diff(np.concatenate([sorted_phases, [sorted_phases[0] + 2 * np.pi]]))
    if np.any(gaps <= 0) or np.max(gaps) > np.pi / 2:
        raise ValueError("phases must be distinct and cover the cycle")
    weights = np.empty_like(sorted_phases)
    weights[order] = 0.5 * (gaps + np.roll(gaps, 1)) / (2 * np.pi)
    return weights


def oscillator(freq, phases, isf, white, flicker=None):
    """Free-running phase PSD (rad^2/Hz, one-sided) of the oscillator.

    isf is the phase shift per injected charge (rad/C) at each phase, white the
    noise current PSD (A^2/Hz) at that phase and flicker its 1/f coefficient
    (A^2). White noise enters through the mean of isf^2 * white, flicker through
    the square of the cycle's mean of isf * sqrt(flicker) (Hajimiri and Lee,
    "A General Theory of Phase Noise in Electrical Oscillators", Sections III and IV).
    """
    freq = _grid(freq)
    weights = cycle_weights(phases)
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.zeros_like(white) if flicker is None else np.asarray(flicker, dtype=float)
    for name, values in (("isf", isf), ("white", white), ("flicker", flicker)):
        if values.shape != weights.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} must be finite with one value per phase")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")

    white_part = np.sum(weights * isf**2 * white)
    flicker_part = np.sum(weights * isf * np.sqrt(flicker)) ** 2
    return (white_part + flicker_part / freq) / (2 * np.pi * freq) ** 2


def isf_rms(phases, isf):
    return float(np.sqrt(np.sum(cycle_weights(phases) * np.asarray(isf, dtype=float) ** 2)))


# sum and integral

def output_psd(system, freq, sources):
    """Output phase PSD at the oscillator from each source, by name.

    sources maps a name to (kind, psd): kind "reference" takes reference phase
    (rad^2/Hz), "pump" current (A^2/Hz), "resistor" volts in series with R1,
    "control" open-loop volts on vctrl and "oscillator" free-running phase.
    """
    transfers = {"reference": reference_transfer, "pump": pump_transfer, "resistor": resistor_transfer,
                 "control": control_transfer, "oscillator": closed_loop}
    out = {}
    for name, (kind, psd) in sources.items():
        if kind not in transfers:
            raise ValueError(f"unknown source kind {kind!r}")
        freq, psd = _spectrum(freq, psd, name)
        out[name] = psd * np.abs(transfers[kind](system, freq)) ** 2
    return out


def ssb_dbc(phase_psd, divide=1):
    """L(f) in dBc/Hz from a one-sided phase PSD, after a divide-by-`divide`."""
    phase_psd = np.asarray(phase_psd, dtype=float)
    if np.any(phase_psd <= 0) or not np.all(np.isfinite(phase_psd)):
        raise ValueError("phase PSD must be finite and positive")
    return 10 * np.log10(phase_psd / 2 / divide**2)


def integrate(freq, psd, band=BAND):
    """Integral of a PSD over the band, trapezoidal in log frequency."""
    freq, psd = _spectrum(freq, psd)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must increase")
    low, high = band
    if not (0 < low < high) or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError("the PSD does not cover the band")
    grid = np.geomspace(low, high, 4000)
    if np.all(psd > 0):
        values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))
    else:
        values = np.interp(np.log(grid), np.log(freq), psd)
    return float(np.trapezoid(values * grid, np.log(grid)))


def jitter(freq, oscillator_psd, band=BAND):
    """RMS time jitter at 2.4 GHz from the phase PSD at 4.8 GHz.

    L(f) is referred to 2.4 GHz (-6 dB) and integrated as 2 L(f) over the band.
    """
    freq, oscillator_psd = _spectrum(freq, oscillator_psd)
    clock_ssb = oscillator_psd / 2 / (OSCILLATOR_FREQUENCY / CLOCK_FREQUENCY) ** 2
    return np.sqrt(integrate(freq, 2 * clock_ssb, band)) / (2 * np.pi * CLOCK_FREQUENCY)


def budget(freq, psds, band=BAND):
    """Total jitter (s) and each source's share of its variance in percent."""
    parts = {name: jitter(freq, psd, band) ** 2 for name, psd in psds.items()}
    total = sum(parts.values())
    if not total > 0:
        raise ValueError("no noise in the band")
    return float(np.sqrt(total)), {name: 100 * part / total for name, part in parts.items()}


def resample(freq, psd, grid):
    """PSD on another frequency grid, interpolated in log-log; the grid must lie inside the data."""
    freq, psd = _spectrum(freq, psd)
    grid = _grid(grid)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must increase")
    if grid.min() < freq[0] * (1 - 1e-9) or grid.max() > freq[-1] * (1 + 1e-9):
        raise ValueError("grid reaches outside the simulated frequencies")
    if np.any(psd <= 0):
        raise ValueError("PSD must be positive to interpolate in log-log")
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))


def flicker_coefficient(freq, psd):
    """F of a least-squares fit psd = W + F / f, not negative."""
    freq, psd = _spectrum(freq, psd)
    if freq.size < 2:
        raise ValueError("need two frequencies or more")
    (white, flicker), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(freq), 1 / freq]), psd, rcond=None)
    return max(float(flicker), 0.0)


# waveform measurements

def edge_slew(t, v, vdd, after=0.0):
    """Slope (V/s) of the first rising edge through VDD/2 after a time, fitted from 30 to 70 % of VDD."""
    t, v = measure._trace(t, v)
    mid = vdd / 2
    index = np.nonzero((v[:-1] < mid) & (v[1:] >= mid) & (t[:-1] >= after))[0]
    if index.size == 0:
        raise ValueError(f"no rising edge through {mid:.3f} V after {after}")
    low = high = index[0]
    while low > 0 and v[low - 1] > 0.3 * vdd and v[low - 1] < v[low]:
        low -= 1
    high += 1
    while high < v.size - 1 and v[high + 1] < 0.7 * vdd and v[high + 1] > v[high]:
        high += 1
    slope = np.polyfit(t[low:high + 1], v[low:high + 1], 1)[0]
    if not slope > 0:
        raise ValueError("edge does not rise")
    return float(slope)


def pulse_widths(t, v, level, after=0.0):
    """Width of each high pulse (rising to the next falling crossing) that starts after a time."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for rise in rises[rises >= after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError(f"no whole pulse through {level} after {after}")
    return np.array(widths)


def rise_time(t, v, vdd, after=0.0):
    """10 to 90 % rise time of the first rising edge after a time."""
    low = measure.crossings(t, v, 0.1 * vdd, "rise")
    high = measure.crossings(t, v, 0.9 * vdd, "rise")
    low = low[low >= after]
    if low.size == 0:
        raise ValueError(f"no rising edge after {after}")
    high = high[high > low[0]]
    if high.size == 0:
        raise ValueError("the edge never reaches 90 % of VDD")
    return float(high[0] - low[0])


def cycle_phase(t, v, times):
    """Phase (rad) within the cycle at each time, from the rising zero crossings around it."""
    rises = measure.crossings(t, v, 0.0, "rise")
    times = np.asarray(times, dtype=float)
    before = np.searchsorted(rises, times, side="right") - 1
    if np.any(before < 0) or np.any(before >= rises.size - 1):
        raise ValueError("a time lies outside the whole cycles of the trace")
    start, stop = rises[before], rises[before + 1]
    return 2 * np.pi * (times - start) / (stop - start)


def _crossings_both(t, v):
    return np.sort(np.concatenate([measure.crossings(t, v, 0.0, "rise"), measure.crossings(t, v, 0.0, "fall")]))


def kick_phase_shifts(t_free, v_free, t_kicked, v_kicked, times, period):
    """Phase shift (rad) that each kick adds, against the unkicked run, and how settled it is.

    Each kick's shift is read from the zero crossings in the last two cycles
    before the next kick, less the shift read there for the kick before. The
    second figure compares the shift read in the two cycles before those with
    that, in percent of the largest shift, to show how far the shifts had
    settled.
    """
    free = _crossings_both(t_free, v_free)
    kicked = _crossings_both(t_kicked, v_kicked)
    times = np.asarray(times, dtype=float)
    if times.size < 2 or np.any(np.diff(times) < 5 * period):
        raise ValueError("kicks must be at least five cycles apart")

    def shift(start, stop):
        inside = free[(free >= start) & (free <= stop)]
        if inside.size < 2:
            raise ValueError(f"too few crossings between {start} and {stop}")
        nearest = kicked[np.clip(np.searchsorted(kicked, inside), 1, kicked.size - 1)]
        other = kicked[np.clip(np.searchsorted(kicked, inside) - 1, 0, kicked.size - 1)]
        nearest = np.where(np.abs(nearest - inside) < np.abs(other - inside), nearest, other)
        delay = nearest - inside
        if np.max(np.abs(delay)) > period / 4:
            raise ValueError("kicked run moved more than a quarter period")
        return -2 * np.pi * np.mean(delay) / period

    gap = np.diff(times).min()
    previous = shift(times[0] - 2 * period, times[0] - 0.1 * period)
    late, early = [], []
    for time in times:
        settled = shift(time + gap - 2 * period, time + gap - 0.1 * period)
        early.append(shift(time + gap - 4 * period, time + gap - 2.1 * period) - previous)
        late.append(settled - previous)
        previous = settled
    late, early = np.array(late), np.array(early)
    return late, float(100 * np.max(np.abs(early - late)) / np.max(np.abs(late)))
