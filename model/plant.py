"""Behavioural plant around the control logic: tuning lines, DAC and its filter, loop filter, pump, dividers and window comparator."""

import math
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm

N_FEEDBACK = 32
COUNT_DIVIDE = 256
BANDS = 16
DAC_STEPS = 64


@dataclass(frozen=True)
class Plant:
    f_ref: float = 150e6
    vdd: float = 1.8
    f_band0: float = 5.134e9
    band_step: float = -39.5e6
    kvco_mid: float = -160e6
    v_centre: float = 0.85
    kvco_power: float = 3.0
    r_dac: float = 100e3
    c_dac: float = 10e-12
    r_park: float = 2e3
    r1: float = 12e3
    c1: float = 30e-12
    c2: float = 1.5e-12
    unit_current: float = 14e-6
    window: float = 14e-3
    cmp_centre: float = 0.0
    release_error: float = 0.2e-9
    rail_margin: float = 0.05

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} must be a finite number, not {value!r}")
        for name in ("f_ref", "vdd", "f_band0", "r_dac", "c_dac", "r_park", "r1", "c1", "c2", "unit_current",
                     "window"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if self.band_step >= 0:
            raise ValueError("band_step must be negative: each unit adds capacitance")
        if self.kvco_mid >= 0:
            raise ValueError("kvco_mid must be negative: the varactor's capacitance rises with vctrl")
        if self.f_band0 + BANDS * self.band_step <= 0:
            raise ValueError("the tuning line reaches zero frequency inside the band codes")
        if abs(self.cmp_centre) >= self.window:
            raise ValueError("cmp_centre must lie inside the window, or the two edges change sides")

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def lsb(self):
        return self.vdd / DAC_STEPS

    def dac_voltage(self, code):
        return self.vdd * code / DAC_STEPS

    @property
    def upper_edge(self):
        """vctrl less the DAC's filtered output at which above sets."""
        return self.window + self.cmp_centre

    @property
    def lower_edge(self):
        """The DAC's filtered output less vctrl at which below sets."""
        return self.window - self.cmp_centre

    def comparator(self, vctrl, dac_out):
        """(above, below) of the window comparator with vctrl against the DAC's filtered output."""
        return vctrl > dac_out + self.upper_edge, vctrl < dac_out - self.lower_edge

    def kvco(self, band):
        """Gain of one band; it follows f^3 across the bands, as the tank's df/dC does."""
        middle = self.f_band0 + BANDS / 2 * self.band_step
        return self.kvco_mid * ((self.f_band0 + band * self.band_step) / middle) ** self.kvco_power

    def frequency(self, band, vctrl):
        _check_band(band)
        return self.f_band0 + band * self.band_step + self.kvco(band) * (vctrl - self.v_centre)

    def lock_voltage(self, band, f_target=None):
        f_target = N_FEEDBACK * self.f_ref if f_target is None else f_target
        return self.v_centre + (f_target - self.f_band0 - band * self.band_step) / self.kvco(band)

    def count(self, band, vctrl, window_cycles):
        """div8 rising edges in a window of logic cycles (the logic clock is f_ref / 2)."""
        return self.frequency(band, vctrl) / COUNT_DIVIDE * window_cycles * 2.0 / self.f_ref

    def icp(self, pump_code):
        if int(pump_code) != pump_code or not 0 <= pump_code <= 15:
            raise ValueError(f"pump code must be 0 to 15, not {pump_code}")
        return (8 + pump_code) * self.unit_current


def _check_band(band):
    if int(band) != band or not 0 <= band <= BANDS:
        raise ValueError(f"band code must be 0 to {BANDS}, not {band}")


def load_plant(path, **overrides):
    """Plant from a TOML file's [plant] table, frequencies in GHz and gains in MHz/V."""
    path = Path(path)
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    if "plant" not in table:
        raise ValueError(f"{path} has no [plant] table")
    values = dict(table["plant"])
    scaled = {"f_ref_mhz": ("f_ref", 1e6), "f_band0_ghz": ("f_band0", 1e9),
              "band_step_mhz": ("band_step", 1e6), "kvco_mhz_per_v": ("kvco_mid", 1e6)}
    for key, (name, scale) in scaled.items():
        if key in values:
            values[name] = float(values.pop(key)) * scale
    known = {field.name for field in fields(Plant)}
    unknown = set(values) - known
    if unknown:
        raise ValueError(f"{path}: unknown plant keys {sorted(unknown)}")
    return replace(Plant(**values), **overrides)


@dataclass
class Inputs:
    """What the logic drives over one step, and whether the reference runs."""
    band: int = 8
    pump_code: int = 7
    osc_on: bool = False
    divider_on: bool = False
    pump_on: bool = False
    park_fraction: float = 1.0
    dac_average: float = 32.0
    reference: bool = True


class Loop:
    """Filter voltages and phase error, stepped one reference cycle at a time when the pump runs.

    v1 is C1, v2 is vctrl on C2 and v3 the DAC's output on its own filter capacitor, which the
    comparator reads and the park switch joins to vctrl. error is the feedback edge's time less
    the reference edge's, as in model/loop.py. The detector's output is the error clipped to
    one reference period, which stands in for a tri-state detector out of lock.
    """

    def __init__(self, plant, vctrl=0.0):
        self.plant = plant
        self.v1 = vctrl
        self.v2 = vctrl
        self.v3 = vctrl
        self.error = 0.0
        self.divider_was_on = False
        self._flows = {}

    @property
    def vctrl(self):
        return self.v2

    @property
    def dac_out(self):
        return self.v3

    def _flow(self, park_fraction, dac_volts, current, dt):
        """Exact update of [v1, v2, v3, 1] over dt, with the park switch on for a fraction of it."""
        key = (park_fraction, dac_volts, current, dt)
        if key not in self._flows:
            p = self.plant
            a = 1.0 / (p.r1 * p.c1)
            b = 1.0 / (p.r1 * p.c2)
            park = park_fraction / p.r_park
            d = 1.0 / (p.r_dac * p.c_dac)
            system = np.array([[-a, a, 0.0, 0.0],
                               [b, -b - park / p.c2, park / p.c2, current / p.c2],
                               [0.0, park / p.c_dac, -d - park / p.c_dac, d * dac_volts],
                               [0.0, 0.0, 0.0, 0.0]])
            if len(self._flows) > 256:
                self._flows.clear()
            self._flows[key] = expm(system * dt).tolist()
        return self._flows[key]

    def _apply(self, flow):
        v1, v2, v3 = self.v1, self.v2, self.v3
        self.v1 = flow[0][0] * v1 + flow[0][1] * v2 + flow[0][2] * v3 + flow[0][3]
        self.v2 = flow[1][0] * v1 + flow[1][1] * v2 + flow[1][2] * v3 + flow[1][3]
        self.v3 = flow[2][0] * v1 + flow[2][1] * v2 + flow[2][2] * v3 + flow[2][3]

    def _clamp(self):
        low, high = self.plant.rail_margin, self.plant.vdd - self.plant.rail_margin
        self.v1 = min(max(self.v1, low), high)
        self.v2 = min(max(self.v2, low), high)

    def step(self, inputs, dt):
        """Advance by dt seconds; returns the mean oscillator frequency (0 when it is off)."""
        if not dt > 0:
            raise ValueError("dt must be positive")
        p = self.plant
        _check_band(inputs.band)
        if not 0.0 <= inputs.park_fraction <= 1.0:
            raise ValueError("park fraction must lie between 0 and 1")
        dac_volts = p.dac_voltage(inputs.dac_average)

        divider = inputs.osc_on and inputs.divider_on
        if divider and not self.divider_was_on:
            self.error = p.release_error
        self.divider_was_on = divider
        detector = divider and inputs.pump_on

        if detector and inputs.reference:
            return self._closed(inputs, dt, dac_volts)

        # with no reference edges the detector holds the pump's slow-down side on
        current = 0.0
        if detector:
            current -= math.copysign(p.icp(inputs.pump_code), p.kvco_mid)
        flow = self._flow(inputs.park_fraction, dac_volts, current, dt)
        self._apply(flow)
        self._clamp()
        if not inputs.osc_on:
            return 0.0
        return p.frequency(inputs.band, self.v2)

    def _closed(self, inputs, dt, dac_volts):
        p = self.plant
        period = p.t_ref
        cycles = max(1, round(dt / period))
        flow = self._flow(inputs.park_fraction, dac_volts, 0.0, period)
        icp = p.icp(inputs.pump_code)
        sign = math.copysign(1.0, p.kvco_mid)
        feedback_time = 0.0
        for _ in range(cycles):
            # the detector's charge lands on C2 at the reference edge
            width = min(max(self.error, -period), period)
            self.v2 += sign * icp * width / p.c2
            self._apply(flow)
            self._clamp()
            f = p.frequency(inputs.band, self.v2)
            feedback_period = N_FEEDBACK / f
            feedback_time += feedback_period
            self.error = min(max(self.error + feedback_period - period, -period), period)
        return N_FEEDBACK * cycles / feedback_time

