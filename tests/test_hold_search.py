"""Hold-run search of the loop bench's whole deck, on lines that stand in for the settled tank."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import lockrun

ROOT = Path(__file__).resolve().parents[1]


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Corner:
    band = 7
    pump_code = 0

    # the start takes 12 mV of vctrl, of which C1 / (C1 + C2) comes off C1 when vctrl is not lifted
    draw = 12e-3
    share = 1.9 / 31.9

    def __init__(self, line, release):
        self.line, self.release = line, release
        self.holds = []


def alone(f_at, v_at, kvco):
    """Oscillator-alone tuning points on a line, 0.1 V either side of v_at."""
    return [{"v": v_at + dv, "f": f_at + kvco * dv} for dv in (-0.1, -0.05, 0.0, 0.05, 0.1)]


def fake_hold(corner, name, vctrl, lift):
    """Settled vctrl sits at the preset less what the start took off the lift, C1 level with it."""
    hold = type("Hold", (), {})()
    hold.vctrl, hold.lift = vctrl, lift
    settled = vctrl - max(corner.draw - lift, 0.0) * corner.share
    hold.settled = {"vctrl": settled, "c1": settled}
    hold.f_free = corner.line(settled)
    hold.release_error = corner.release(vctrl)
    hold.t_release, hold.t_enable, hold.first_edge, hold.divider_latency = 60e-9, 70e-9, 75e-9, 180e-12
    corner.holds.append((vctrl, lift))
    return hold


@pytest.fixture
def bench(monkeypatch):
    module = loop_bench()
    monkeypatch.setattr(module, "Hold", fake_hold)
    return module


def test_two_holds_give_the_secant_preset_and_its_release_error(bench):
    # run 22 at tt: oscillator alone 0.8163 V, whole deck near 0.79 V at -198 MHz/V
    corner = Corner(lambda v: 4.8e9 - 198e6 * (v - 0.7900), lambda v: -60e-12 + 3e-9 * (v - 0.79))
    # the oscillator alone is 5.1 MHz faster at every voltage, with a slope 25 % low
    start, slope = bench.hold_search(corner, 0.8163, alone(4.8e9, 0.8163, -150e6), c1=30e-12, c2=1.9e-12)
    assert len(corner.holds) == bench.HOLD_RUNS == 3
    assert corner.holds[0][1] == 0.0
    lift = (30e-12 + 1.9e-12) * 12e-3 * 1.9 / 31.9 / 1.9e-12
    assert [hold[1] for hold in corner.holds[1:]] == pytest.approx([lift, lift])
    assert slope == pytest.approx(-198e6, rel=1e-6)
    assert start.vctrl == pytest.approx(0.7900, abs=1e-6)
    assert start.lift == pytest.approx(lift)
    assert start.release_error == pytest.approx(-60e-12, abs=1e-15)
    assert abs(start.f_free - bench.F_LOCK) < bench.HOLD_TOLERANCE


def test_a_hold_within_the_tolerance_is_taken_as_it_is(bench):
    corner = Corner(lambda v: 4.8e9 - 198e6 * (v - 0.79), lambda v: -50e-12)
    start, _ = bench.hold_search(corner, 0.8, alone(4.8e9, 0.8, -198e6), c1=30e-12, c2=1.9e-12)
    assert len(corner.holds) == 2
    assert start.vctrl == pytest.approx(0.79, abs=1e-6)
    assert abs(start.f_free - bench.F_LOCK) < bench.HOLD_TOLERANCE


def test_a_preset_outside_the_window_fails(bench):
    # 4.8 GHz lies at 2.0 V, past the pump's window
    corner = Corner(lambda v: 5.0e9 - 100e6 * v, lambda v: 0.0)
    with pytest.raises((RuntimeError, ValueError)):
        bench.hold_search(corner, 1.2, alone(4.8e9, 1.2, -191e6), c1=30e-12, c2=1.9e-12)


def test_peak_agreement_takes_the_models_largest_error():
    predicted = np.array([0.0, 10e-12, 20e-12, 10e-12])
    errors = predicted + 2e-12 + np.array([0.0, 1e-12, -2e-12, 0.0])
    assert lockrun.peak_agreement(errors, predicted, 2e-12) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        lockrun.peak_agreement(errors, np.zeros(4), 0.0)


def test_a_near_preset_takes_no_further_hold_and_moves_the_release_error(bench):
    # the oscillator alone 5 % low in slope: the second hold misses by a few hundred kHz
    corner = Corner(lambda v: 4.8e9 - 198e6 * (v - 0.7900), lambda v: -60e-12)
    start, _ = bench.hold_search(corner, 0.8163, alone(4.8e9, 0.8163, -190e6), c1=30e-12, c2=1.9e-12)
    near = corner.holds[-1]
    miss = corner.line(near[0] - max(corner.draw - near[1], 0.0) * corner.share) - bench.F_LOCK
    assert bench.HOLD_TOLERANCE < abs(miss) <= bench.RELEASE_DRIFT * bench.F_LOCK / 75e-9
    assert len(corner.holds) == 2
    assert start.vctrl == pytest.approx(0.7900, abs=2e-6)
    # the tank's edges come later by 75 ns times the relative step
    assert start.release_error == pytest.approx(-60e-12 + 75e-9 * miss / bench.F_LOCK, abs=2e-15)


def test_a_far_preset_takes_a_further_hold(bench):
    corner = Corner(lambda v: 4.8e9 - 198e6 * (v - 0.7900), lambda v: -60e-12)
    bench.hold_search(corner, 0.8163, alone(4.8e9, 0.8163, -150e6), c1=30e-12, c2=1.9e-12)
    assert len(corner.holds) == 3
