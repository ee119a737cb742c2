"""Coarse band sizing from the closed-form R-squared of S. Abdullah, "Design of a Linear LC
Digitally Controlled Oscillator Using Topographical Field Maps" (MASc thesis, Carleton
University, 2018), Sections 4.2 to 4.6."""

from dataclasses import dataclass

import numpy as np

from .measure import band_overlap_pct


def _positive(name, value):
    value = np.asarray(value, dtype=float)
    if value.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ValueError(f"{name} must be finite and positive")
    return value


def frequency(inductance, capacitance):
    """f = 1 / (2 pi sqrt(L C))."""
    inductance = _positive("inductance", inductance)
    capacitance = _positive("capacitance", capacitance)
    return 1.0 / (2.0 * np.pi * np.sqrt(inductance * capacitance))


def capacitance(inductance, freq):
    """C = 1 / (4 pi^2 f^2 L)."""
    inductance = _positive("inductance", inductance)
    freq = _positive("frequency", freq)
    return 1.0 / (4.0 * np.pi**2 * freq**2 * inductance)


def r_squared_span(c_low, c_high):
    """R-squared of the straight line through f(C) over a uniform span of C.

    Section 4.2 turns the sums of the discrete fit into integrals over [Cl, Cu].
    With D = Cu - Cl and f = delta / sqrt(C) they are

        cov  = delta (D (2/3)(Cu^1.5 - Cl^1.5) - (Cu^2 - Cl^2)(sqrt Cu - sqrt Cl))
        varx = D (Cu^3 - Cl^3)/3 - (Cu^2 - Cl^2)^2/4
        vary = delta^2 (D ln(Cu/Cl) - 4 (sqrt Cu - sqrt Cl)^2)

    and R^2 = cov^2 / (varx vary). Scale to Cl = 1, put u = sqrt(Cu) and z = (u - 1)/(u + 1),
    which is half the tuning range of Section 4.6. Then cov = -delta (u-1)^4 (u+1)/3,
    varx = (u^2-1)^4/12, vary = 4 delta^2 (u-1)(u+1)(atanh z - z), and

        R^2 = z^3 / (3 (atanh z - z)),   about 1 - 3 z^2 / 5.

    delta and L cancel, so R-squared depends on the tuning range alone (Table 1).
    """
    c_low = _positive("c_low", c_low)
    c_high = _positive("c_high", c_high)
    if np.any(c_high <= c_low):
        raise ValueError("c_high must exceed c_low")

    root = np.sqrt(c_high / c_low)
    return tuning_r_squared(2.0 * (root - 1.0) / (root + 1.0))


def tuning_r_squared(tuning_range):
    """R-squared of equal capacitance steps over a tuning range (fraction of the centre)."""
    tuning_range = np.asarray(tuning_range, dtype=float)
    if tuning_range.size == 0:
        raise ValueError("tuning range is empty")
    if not np.all(np.isfinite(tuning_range)) or np.any(tuning_range <= 0) or np.any(tuning_range >= 2):
        raise ValueError("tuning range must lie between 0 and 2")
    z = tuning_range / 2

    # atanh z - z cancels for small z, so the series is summed there
    excess = np.arctanh(z) - z
    small = z < 0.1
    series = sum(z**power / power for power in range(3, 30, 2))
    excess = np.where(small, series, excess)
    return z**3 / (3.0 * excess)


def code_frequencies(inductance, c_fixed, unit, units=16):
    """Frequency of every code 0..units, code k adding k equal units."""
    if int(units) != units or units < 2:
        raise ValueError("units must be an integer of two or more")
    c_fixed = _positive("c_fixed", c_fixed)
    unit = _positive("unit", unit)
    codes = np.arange(int(units) + 1)
    return frequency(inductance, c_fixed + codes * unit)


def r_squared_codes(inductance, c_fixed, unit, units=16):
    """R-squared of the least-squares line through frequency against code."""
    freqs = code_frequencies(inductance, c_fixed, unit, units)
    codes = np.arange(freqs.size, dtype=float)
    slope, offset = np.polyfit(codes, freqs, 1)
    residual = freqs - (slope * codes + offset)
    return 1.0 - np.sum(residual**2) / np.sum((freqs - freqs.mean()) ** 2)


def tuning_range_span(f_centre, tuning_range):
    """Section 4.6: capacitance span for a tuning range (fraction) about a centre frequency.

    Returns (c_low, c_high) with 1/(4 pi^2 L) left out, so the pair only sets R-squared.
    """
    f_centre = _positive("f_centre", f_centre)
    if not (np.isfinite(tuning_range) and 0 < tuning_range < 2):
        raise ValueError("tuning range must lie between 0 and 2")
    f_high = f_centre * (1 + tuning_range / 2)
    f_low = f_centre * (1 - tuning_range / 2)
    return 1.0 / f_high**2, 1.0 / f_low**2


def field_map(inductance, c_fixed, unit, units=16):
    """Linearity field map over a grid of fixed capacitance and unit step.

    Returns R-squared of the span (Section 4.3) and the frequencies of the first
    and last code, each of shape (unit.size, c_fixed.size).
    """
    c_fixed = _positive("c_fixed", c_fixed)
    unit = _positive("unit", unit)
    if c_fixed.ndim != 1 or unit.ndim != 1:
        raise ValueError("c_fixed and unit must be 1-D")
    fixed, step = np.meshgrid(c_fixed, unit)
    c_top = fixed + units * step

    return {
        "r_squared": r_squared_span(fixed, c_top),
        "f_top": frequency(inductance, fixed),
        "f_bottom": frequency(inductance, c_top),
    }


@dataclass(frozen=True)
class Bank:
    inductance: float
    units: int
    c_fixed: float
    unit: float

    @property
    def frequencies(self):
        return code_frequencies(self.inductance, self.c_fixed, self.unit, self.units)

    @property
    def steps(self):
        return -np.diff(self.frequencies)

    @property
    def r_squared(self):
        return float(r_squared_span(self.c_fixed, self.c_fixed + self.units * self.unit))

    @property
    def r_squared_codes(self):
        return float(r_squared_codes(self.inductance, self.c_fixed, self.unit, self.units))


def pick_bank(inductance, f_bottom, f_top, units=16):
    """Fixed capacitance and unit step that put code 0 at f_top and the last code at f_bottom.

    The unit step is Section 4.5.2's Cmax - Cmin for equal steps. The fixed
    capacitance is the whole tank at code 0, with the off units and the
    varactor at the middle of its span.
    """
    if not (np.isfinite(f_bottom) and np.isfinite(f_top)) or f_top <= f_bottom:
        raise ValueError("f_top must exceed f_bottom")
    c_fixed = float(capacitance(inductance, f_top))
    c_all = float(capacitance(inductance, f_bottom))
    return Bank(float(inductance), int(units), c_fixed, (c_all - c_fixed) / units)


def tank_margin(f_bottom, f_top, f_cover_low, f_cover_high):
    """How far the whole tank may move, as a fraction of frequency each way, before the cover is lost."""
    if not (f_bottom < f_cover_low < f_cover_high < f_top):
        raise ValueError("the cover must lie inside the span")
    return min(f_cover_low / f_bottom - 1.0, 1.0 - f_cover_high / f_top)


def band_edges(bank, varactor):
    """Each code's lowest and highest frequency with the varactor across its span."""
    varactor = float(_positive("varactor", varactor))
    centre = bank.c_fixed + np.arange(bank.units + 1) * bank.unit
    f_low = frequency(bank.inductance, centre + varactor / 2)
    f_high = frequency(bank.inductance, centre - varactor / 2)
    return f_low, f_high


def varactor_span(bank, steps=2.5):
    """Varactor capacitance span of a given number of unit steps."""
    if not (np.isfinite(steps) and steps > 0):
        raise ValueError("steps must be finite and positive")
    return steps * bank.unit


def overlap_pct(bank, varactor):
    """Least overlap of adjacent bands, in percent of a step."""
    return band_overlap_pct(*band_edges(bank, varactor))


def kvco(bank, varactor, window):
    """Mean gain of every code over a control window (volts), in Hz/V."""
    window = float(_positive("window", window))
    f_low, f_high = band_edges(bank, varactor)
    return (f_high - f_low) / window
