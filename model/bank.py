"""Step uniformity of the switched bank from its capacitance at each code."""

import math
import re

CODES = 17
LINE = re.compile(r"^\s*bank_c_ff_(\d+)\s*=\s*(\S+)\s*$")


def capacitances(text):
    """Capacitance in fF at codes 0 to 16 from the bank deck's printed lines."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            if "bank_c_ff_" in line:
                raise ValueError(f"unreadable bank line: {line!r}")
            continue
        code = int(match.group(1))
        value = float(match.group(2))
        if code in found:
            raise ValueError(f"code {code} printed twice")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"code {code}: capacitance {value} is not a positive number")
        found[code] = value
    missing = [code for code in range(CODES) if code not in found]
    if missing or len(found) != CODES:
        raise ValueError(f"codes missing or extra: missing {missing}, read {sorted(found)}")
    return [found[code] for code in range(CODES)]


def steps(values):
    """One-unit steps; each must add capacitance."""
    if len(values) != CODES:
        raise ValueError(f"{len(values)} values, not {CODES}")
    result = [high - low for low, high in zip(values[:-1], values[1:])]
    if min(result) <= 0:
        raise ValueError("a step does not add capacitance")
    return result


def step_dnl_pct(values):
    """Largest departure of a one-unit step from the mean step, in percent of the mean."""
    unit_steps = steps(values)
    mean = (values[-1] - values[0]) / (CODES - 1)
    return 100 * max(abs(step - mean) for step in unit_steps) / mean
