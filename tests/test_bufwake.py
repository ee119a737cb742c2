import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bufwake = bench("bufwake")
standby_power = bench("standby_power")

PERIOD = 1 / 2.4e9


def square(duties, t_first=1e-9, points=200):
    """A clock whose k-th period, from t_first, is high for duties[k] % of it."""
    t, v = [0.0], [0.0]
    for k, duty in enumerate(duties):
        start = t_first + k * PERIOD
        fall = start + PERIOD * duty / 100
        for edge, low, high in ((start, 0.0, 1.0), (fall, 1.0, 0.0)):
            t += [edge - 1e-12, edge + 1e-12]
            v += [low, high]
    end = t_first + len(duties) * PERIOD
    t += [end - 1e-12, end + 1e-12, end + 2e-12]
    v += [0.0, 1.0, 1.0]
    fine = np.linspace(0, t[-1], points * len(duties))
    return fine, np.interp(fine, t, v)


# buffer wake

def test_wake_of_a_known_settling():
    duties = [70.0, 60.0, 53.0, 51.5, 49.0, 47.5, 50.5] + [50.0] * 30
    t, v = square(duties)
    periods = bufwake.period_duties(t, v, 0.5, 0.0)
    assert [duty for _, duty in periods[:7]] == pytest.approx(duties[:7], abs=0.1)
    # the last period outside 48-52 % is the sixth, so the wake ends at the seventh rising edge
    assert bufwake.wake_time(periods, 0.5e-9) == pytest.approx(1e-9 + 6 * PERIOD - 0.5e-9, abs=2e-12)


def test_wake_fails_when_the_run_ends_outside_the_band():
    t, v = square([50.0] * 25 + [53.0] * 3 + [50.0] * 5)
    with pytest.raises(ValueError, match="last"):
        bufwake.wake_time(bufwake.period_duties(t, v, 0.5, 0.0), 0.0)


def test_wake_fails_on_too_few_periods():
    t, v = square([50.0] * 5)
    with pytest.raises(ValueError, match="whole periods"):
        bufwake.wake_time(bufwake.period_duties(t, v, 0.5, 0.0), 0.0)


def test_a_garbled_trace_is_refused():
    t, v = square([50.0] * 30)
    v = v.copy()
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        bufwake.period_duties(t, v, 0.5, 0.0)


# standby power

def test_dither_of_a_known_position():
    # 453 sixteenths is 16 * 28 + 2 * 2 + 1: code 29 on three of the first eight cycles and two of the next
    assert standby_power.dither_codes(453) == [29, 29, 29] + [28] * 5 + [29, 29] + [28] * 6
    assert standby_power.dither_codes(16 * 30 + 8) == ([31] * 4 + [30] * 4) * 2


def test_parked_position_always_dithers():
    assert standby_power.parked_position(30 / 64 * 1.71, 1.71) == 30 * 16 + 1
    assert standby_power.parked_position(0.7959, 1.8) == 453


def test_dither_refuses_a_position_outside_the_dac():
    with pytest.raises(ValueError):
        standby_power.dither_codes(63 * 16)


def test_window_mean_refuses_a_short_run():
    t = np.linspace(0, 100e-9, 1001)
    assert standby_power.window_mean(t, np.full_like(t, 2.0), 20e-9, 50e-9) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="does not cover"):
        standby_power.window_mean(t, np.ones_like(t), 80e-9, 40e-9)
