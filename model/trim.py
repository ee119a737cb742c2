"""The pump's trim loop as vctrl sees it: the charge that a step of vctrl adds to the comparisons after it."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


@dataclass(frozen=True)
class Trim:
    """Charge per volt of step at each comparison after it, in C/V.

    g[0] = gain, g[1] = next and g[j] = pole_sum g[j-1] - pole_product g[j-2] after that,
    so the poles are the roots of z^2 - pole_sum z + pole_product.
    """
    gain: float
    next: float
    pole_sum: float
    pole_product: float
    misfit: float = 0.0

    def response(self, cycles):
        return response(self.gain, self.next, self.pole_sum, self.pole_product, cycles)

    def total(self):
        """Sum of the charges per volt over every comparison after the step: H(1)."""
        return (self.gain + self.next - self.pole_sum * self.gain) / (1.0 - self.pole_sum + self.pole_product)

    def poles(self):
        return np.roots([1.0, -self.pole_sum, self.pole_product])

    def loop_fields(self):
        """The Loop's trim fields."""
        return {"trim_gain": self.gain, "trim_next": self.next, "trim_pole_sum": self.pole_sum,
                "trim_pole_product": self.pole_product}


def response(gain, next_, pole_sum, pole_product, cycles):
    if int(cycles) != cycles or cycles < 2:
        raise ValueError("cycles must be a whole number of 2 or more")
    charge = np.empty(int(cycles))
    charge[0], charge[1] = gain, next_
    for j in range(2, int(cycles)):
        charge[j] = pole_sum * charge[j - 1] - pole_product * charge[j - 2]
    return charge


def fit(charges, step):
    """Trim from the extra charge of each comparison after a step of vctrl, the first comparison first.

    The recurrence is first solved by least squares over the whole response (Prony), and all
    four figures are then refined against it together.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 8 or not np.all(np.isfinite(charges)):
        raise ValueError("the trim needs eight or more finite charges")
    if not (np.isfinite(step) and step != 0):
        raise ValueError("the step must be finite and not zero")
    per_volt = charges / step
    scale = np.max(np.abs(per_volt))
    if scale == 0:
        raise ValueError("the step added no charge")

    # Prony: g[j] = s g[j-1] - p g[j-2] for j >= 2
    history = np.column_stack([per_volt[1:-1], -per_volt[:-2]])
    pole_sum, pole_product = np.linalg.lstsq(history, per_volt[2:], rcond=None)[0]
    start = np.array([per_volt[0], per_volt[1], pole_sum, pole_product])

    def misfit(x):
        return (response(*x, per_volt.size) - per_volt) / scale

    found = least_squares(misfit, start, x_scale=[scale, scale, 1.0, 1.0])
    trim = Trim(*found.x, misfit=float(np.max(np.abs(misfit(found.x)))) * scale)
    if np.any(np.abs(trim.poles()) >= 1):
        raise ValueError(f"the trim's fitted poles {trim.poles()} do not all decay")
    return trim
