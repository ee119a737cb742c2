"""The lock check's DAC glide, the charge it puts on vctrl, and that charge as a periodic phase error."""

import numpy as np

from model import ngspice, noise

CLOCK_HZ = 75e6
CYCLE_S = 1 / CLOCK_HZ
LOCK_LOG2 = 14
WINDOW_CYCLES = 2**LOCK_LOG2
HALF_CYCLES = WINDOW_CYCLES // 2
WINDOW_S = WINDOW_CYCLES * CYCLE_S

# the glide moves one sixteenth of a code every frame of 16 cycles, and the comparator is read
# only after the position has rested this long at its target
FRAME_CYCLES = 16
REST_CYCLES = 1024


# code sequence

def dither_code(position, phase):
    """DAC code of a position in sixteenths at a dither phase (0 to 15), as odilc_ctrl computes dither_code."""
    position = np.asarray(position, dtype=int)
    phase = np.asarray(phase, dtype=int)
    if np.any(position < 0) or np.any(position > 1023) or np.any(phase < 0) or np.any(phase > 15):
        raise ValueError("position must lie in 0 to 1023 and phase in 0 to 15")
    high = (position & 15) >> 1
    high = high + ((position & 1) & (phase < 8))
    return (position >> 4) + ((phase & 7) < high)


def glide_positions(start, target, cycles):
    """Position in sixteenths on each cycle of a half window that glides from start to target.

    The position steps one sixteenth on the first cycle of every 16-cycle frame (dither phase
    0), the first step on the half's first cycle. In the logic a half need not start on a
    frame, which moves the glide by less than a frame.
    """
    if cycles < 1:
        raise ValueError("a glide needs at least one cycle")
    frames = np.arange(cycles) // FRAME_CYCLES
    distance = abs(target - start)
    return start + np.sign(target - start) * np.minimum(frames + 1, distance)


def glide_codes(start, target, cycles):
    """DAC code on each cycle of a half window that glides from start to target (positions in sixteenths)."""
    positions = glide_positions(start, target, cycles)
    if np.any(positions == target) and (cycles - np.argmax(positions == target)) < REST_CYCLES:
        raise ValueError("the glide rests at its target for less than the comparator's wait")
    return dither_code(positions, np.arange(cycles) % FRAME_CYCLES)


def jump_codes(start, target, cycles, at):
    """Codes of the check without a glide: start before cycle at, target from it."""
    codes = np.full(cycles, start)
    codes[at:] = target
    return codes


def bit_waves(codes, vdd, edge_s, width=6):
    """PWL corner lists (time, volts) of each code bit, MSB first, changing only at cycle boundaries."""
    codes = np.asarray(codes, dtype=int)
    waves = []
    for bit in reversed(range(width)):
        level = (codes >> bit) & 1
        points = [(0.0, level[0] * vdd)]
        for cycle in np.flatnonzero(np.diff(level)) + 1:
            t = cycle * CYCLE_S
            points += [(t, level[cycle - 1] * vdd), (t + edge_s, level[cycle] * vdd)]
        waves.append(points)
    return waves


# charge

def read_current(path, names=("time", "i(vhold)")):
    """Time and current of a wrdata file; the time must rise and the file must hold more than a few points."""
    data = ngspice.read_wrdata(path, list(names))
    t, current = data[names[0]], data[names[1]]
    if len(t) < 10 or np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time does not rise through the run")
    return t, current


def cumulative_charge(t, current):
    """Charge since the first point, trapezoidal on the simulator's own steps."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and every value must be finite")
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])


def integral_at(t, value, at):
    """Integral of a piecewise-linear waveform from its first point to each time of at.

    Between points the waveform is linear, so the integral is exact there too; before the
    first point and after the last the waveform is zero.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    integral = cumulative_charge(t, value)
    at = np.clip(np.asarray(at, dtype=float), t[0], t[-1])
    k = np.clip(np.searchsorted(t, at, side="right") - 1, 0, len(t) - 2)
    into = at - t[k]
    slope = (value[k + 1] - value[k]) / (t[k + 1] - t[k])
    return integral[k] + value[k] * into + 0.5 * slope * into**2


def largest_window_charge(t, current, width, step=None):
    """Largest |charge| in any interval of the given width inside the run, and the interval's start.

    The intervals start on a grid of step (width / 100 by default).
    """
    t = np.asarray(t, dtype=float)
    cumulative_charge(t, current)
    if not width > 0 or t[-1] - t[0] < width:
        raise ValueError("the run is shorter than the interval")
    step = step or width / 100
    starts = np.arange(t[0], t[-1] - width + 0.5 * step, step)
    moved = integral_at(t, current, starts + width) - integral_at(t, current, starts)
    k = int(np.argmax(np.abs(moved)))
    return float(moved[k]), float(starts[k])


def mean_current_peak(t, current, width):
    """Largest |mean current| over an interval of the given width (the charge in it over the width)."""
    charge, _ = largest_window_charge(t, current, width)
    return charge / width


# periodic error in the jitter band

def periodic_rms(t, value, period, band, transfer=None, bins=None):
    """RMS of a periodic waveform's harmonics that fall inside the band, each through transfer.

    transfer, when given, maps the harmonics' frequencies to the gain that each sees.
    t and value give one period, and the waveform is taken as zero where t does not reach.
    Each harmonic comes from the waveform's integral, so a spike keeps its area however few
    points carry it. The integral is read on a grid of bins (by default the power of two that
    makes a bin a sixty-fourth of the band's top period or shorter), whose averaging loses under
    0.1 % of a harmonic at the band's top.
    """
    t = np.asarray(t, dtype=float)
    low, high = band
    if not (0 < low < high) or not period > 0:
        raise ValueError("band and period must be positive and the band must rise")
    if t[0] < -1e-12 * period or t[-1] > period * (1 + 1e-12):
        raise ValueError("the samples reach outside one period")
    if bins is None:
        bins = 2 ** int(np.ceil(np.log2(64 * high * period)))
    if high * period / bins > 1 / 60:
        raise ValueError("too few bins for the band's top")
    edges = np.linspace(0.0, period, bins + 1)
    binned = np.diff(integral_at(t, value, edges)) / (period / bins)
    spectrum = np.fft.rfft(binned) / bins
    harmonics = np.arange(len(spectrum)) / period
    inside = (harmonics >= low) & (harmonics <= high)
    if not np.any(inside):
        raise ValueError("no harmonic falls inside the band")
    lines = np.abs(spectrum[inside])
    if transfer is not None:
        gain = np.abs(np.asarray(transfer(harmonics[inside]), dtype=complex))
        if gain.shape != lines.shape or not np.all(np.isfinite(gain)):
            raise ValueError("the transfer gives no finite gain at every harmonic")
        lines = lines * gain
    return float(np.sqrt(2 * np.sum(lines**2)))


def window_current(checks, half=HALF_CYCLES * CYCLE_S):
    """One lock window's current on one time axis, from its two checks' runs.

    checks holds (t, current) of each half window, each on its own axis from the half's
    start; the second is moved into the window's second half.
    """
    if len(checks) != 2:
        raise ValueError("a lock window holds two checks")
    times, currents = [], []
    for k, (t, current) in enumerate(checks):
        t = np.asarray(t, dtype=float)
        if t[0] < -1e-12 * half or t[-1] > half * (1 + 1e-9):
            raise ValueError("a check's run reaches outside its half window")
        times.append(t + k * half)
        currents.append(np.asarray(current, dtype=float))
    # where the second run starts on the first one's last point, its first point moves on by a
    # millionth of its first step, so that the current steps there
    if times[1][0] <= times[0][-1] and len(times[1]) > 1:
        times[1][0] = times[0][-1] + 1e-6 * (times[1][1] - times[0][-1])
    t = np.concatenate(times)
    if np.any(np.diff(t) <= 0):
        raise ValueError("the two checks' runs overlap")
    return t, np.concatenate(currents)


# the jitter estimate with the check beside the device noise

def clock_jitter(t, current, system, band=noise.BAND):
    """In-band rms of the time error that a lock window's current on vctrl leaves at the clock (s).

    Each harmonic goes through the loop's transfer from pump current to output phase. Below the
    bandwidth that is the static error i T_ref / Icp that the pump leaves to cancel the
    current; the dither's lines above it are filtered by the loop.
    """
    def transfer(freq):
        return np.abs(noise.pump_transfer(system, freq)) / (2 * np.pi * noise.OSCILLATOR_FREQUENCY)

    return periodic_rms(t, current, WINDOW_S, band, transfer)


def with_periodic(total, shares, name, rms):
    """Total jitter and shares (percent of variance) with a periodic error's in-band rms added."""
    if not (np.isfinite(rms) and rms >= 0 and np.isfinite(total) and total > 0):
        raise ValueError("the totals must be finite and positive")
    if name in shares:
        raise ValueError(f"{name} is already a source")
    combined = float(np.hypot(total, rms))
    scale = (total / combined) ** 2
    out = {source: share * scale for source, share in shares.items()}
    out[name] = 100 * (rms / combined) ** 2
    return combined, out
