"""The pump's trim loop as vctrl sees it: the charge that a step of vctrl adds to the comparisons after it."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


# A response is taken as settled when its last quarter spans less than a tenth of its
# largest excursion from the settled level, or less than 0.01 fC/mV, half a percent of C2
# as vctrl sees it (about 2 pF), which the loop cannot feel. The same floor bounds the misfit.
FLOOR = 1e-14


@dataclass(frozen=True)
class Trim:
    """Charge per volt of step at each comparison after it, in C/V.

    g[j] = level + h[j], with h[0] = gain, h[1] = next and h[j] = pole_sum h[j-1] -
    pole_product h[j-2] after that, so the poles are the roots of z^2 - pole_sum z +
    pole_product. level is what every comparison keeps after the trim has settled: the
    pump's net charge moving with its output voltage.
    """
    gain: float
    next: float
    pole_sum: float
    pole_product: float
    misfit: float = 0.0
    level: float = 0.0

    def response(self, cycles):
        return response(self.gain, self.next, self.pole_sum, self.pole_product, cycles) + self.level

    def total(self):
        """Sum of the decaying part's charges per volt over every comparison after the step: H(1)."""
        return (self.gain + self.next - self.pole_sum * self.gain) / (1.0 - self.pole_sum + self.pole_product)

    def poles(self):
        return np.roots([1.0, -self.pole_sum, self.pole_product])

    def describe(self):
        """One line of the fitted figures, as the model and loop benches print them."""
        return (f"pump trim: {self.gain * 1e12:.4f} and {self.next * 1e12:.4f} fC/mV at the first two comparisons "
                f"after a step of vctrl, poles {', '.join(f'{pole:.4f}' for pole in self.poles())} a cycle, "
                f"{self.total() * 1e12:.3f} fC/mV in all, level {self.level * 1e12:.4f} fC/mV, "
                f"misfit {self.misfit * 1e12:.4f} fC/mV (cp_trim deck)")

    def loop_fields(self):
        """The Loop's trim fields."""
        return {"trim_gain": self.gain, "trim_next": self.next, "trim_pole_sum": self.pole_sum,
                "trim_pole_product": self.pole_product, "trim_level": self.level}


def response(gain, next_, pole_sum, pole_product, cycles):
    if int(cycles) != cycles or cycles < 2:
        raise ValueError("cycles must be a whole number of 2 or more")
    charge = np.empty(int(cycles))
    charge[0], charge[1] = gain, next_
    for j in range(2, int(cycles)):
        charge[j] = pole_sum * charge[j - 1] - pole_product * charge[j - 2]
    return charge


# z^2 - s z + p has both roots inside the unit circle when |p| < 1 and |s| < 1 + p, so the
# fit moves over a and b with p = R tanh(b) and s = (1 + p) R tanh(a), which cannot leave it.
_R = 0.999


def _poles_from(a, b):
    product = _R * np.tanh(b)
    return (1.0 + product) * _R * np.tanh(a), product


def _poles_to(pole_sum, pole_product):
    product = np.clip(pole_product, -0.95, 0.95)
    total = np.clip(pole_sum, -0.95 * (1.0 + product), 0.95 * (1.0 + product))
    return np.arctanh(total / ((1.0 + product) * _R)), np.arctanh(product / _R)


def fit(charges, step):
    """Trim from the extra charge of each comparison after a step of vctrl, the first comparison first.

    The settled level is first read from the last quarter, the recurrence of what is left is
    solved by least squares (Prony), and all five figures are then refined together with
    poles that cannot leave the unit circle.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 8 or not np.all(np.isfinite(charges)):
        raise ValueError("the trim needs eight or more finite charges")
    if not (np.isfinite(step) and step != 0):
        raise ValueError("the step must be finite and not zero")
    per_volt = charges / step
    if np.max(np.abs(per_volt)) == 0:
        raise ValueError("the step added no charge")
    tail = per_volt[-(per_volt.size // 4):]
    level = float(np.mean(tail))
    excursion = np.max(np.abs(per_volt - level))
    if np.ptp(tail) > max(0.1 * excursion, FLOOR):
        raise ValueError(f"the trim has not settled: its last quarter spans {np.ptp(tail):.3g} C/V "
                         f"against {excursion:.3g} C/V of excursion")
    scale = max(excursion, FLOOR)

    # Prony on the decaying part: h[j] = s h[j-1] - p h[j-2] for j >= 2
    part = per_volt - level
    history = np.column_stack([part[1:-1], -part[:-2]])
    pole_sum, pole_product = np.linalg.lstsq(history, part[2:], rcond=None)[0]
    start = np.array([part[0], part[1], *_poles_to(pole_sum, pole_product), level])

    def shape(x):
        return response(x[0], x[1], *_poles_from(x[2], x[3]), per_volt.size) + x[4]

    def misfit(x):
        return (shape(x) - per_volt) / scale

    found = least_squares(misfit, start, x_scale=[scale, scale, 1.0, 1.0, scale])
    worst = float(np.max(np.abs(shape(found.x) - per_volt)))
    if worst > max(0.1 * excursion, FLOOR):
        raise ValueError(f"the trim's fit misses its response by {worst:.3g} C/V against {excursion:.3g} C/V")
    return Trim(found.x[0], found.x[1], *_poles_from(found.x[2], found.x[3]), misfit=worst, level=found.x[4])
