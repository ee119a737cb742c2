"""Start-run search of the loop bench's whole deck, against the oscillator lines of run 12."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Wave:
    def __init__(self, f):
        self.f = f

    def frequency(self, t_start):
        return self.f


class Corner:
    """Free-running frequency that is linear in vctrl, with the tune run reading high."""

    band = 3

    def __init__(self, f_at, v_at, kvco, tune_offset):
        self.line = lambda v: f_at + kvco * (v - v_at)
        self.tune_offset = tune_offset
        self.starts = []

    def whole(self, name, t_stop, vctrl, pump_on):
        return Wave(self.line(vctrl) + self.tune_offset)


def fake_start(corner, name, vctrl):
    start = type("Start", (), {})()
    start.vctrl = vctrl
    start.f_free = corner.line(vctrl)
    corner.starts.append(vctrl)
    return start


@pytest.fixture
def bench(monkeypatch):
    module = loop_bench()
    monkeypatch.setattr(module, "Start", fake_start)
    return module


def test_slow_corner_of_run_12_lands_on_the_second_start_run(bench):
    # run 12 at slow: start runs 4.797799 GHz at 0.8136 V and 4.801211 GHz at 0.7962 V
    kvco = (4.801211e9 - 4.797799e9) / (0.7962 - 0.8136)
    corner = Corner(4.797799e9, 0.8136, kvco, tune_offset=4.793869e9 - (4.797799e9 + kvco * (0.8446 - 0.8136)))
    start, slope = bench.whole_start(corner, 0.8446, -196.1e6)
    assert len(corner.starts) == 2
    assert abs(start.f_free - bench.F_LOCK) < bench.FREQUENCY_TOLERANCE
    assert slope == pytest.approx(kvco, rel=1e-6)


def test_close_start_runs_keep_the_fit_slope(bench):
    # the tune run reads 0.57 MHz high, so the second start run is 3 mV from the first:
    # no secant, and the slope stays the fit's
    kvco = -190e6
    corner = Corner(4.8e9, 0.800, kvco, tune_offset=0.0)
    corner.tune_offset = -kvco * 0.003
    start, slope = bench.whole_start(corner, 0.800, -190e6)
    assert abs(start.f_free - bench.F_LOCK) < bench.FREQUENCY_TOLERANCE
    assert corner.starts == pytest.approx([0.803, 0.800])
    assert slope == -190e6


def test_a_wrong_fit_slope_still_converges_once_the_secant_is_taken(bench):
    # fit slope 40 % low: the first step overshoots, the secant mends the second
    kvco = -200e6
    corner = Corner(4.8e9, 0.790, kvco, tune_offset=2e6)
    start, slope = bench.whole_start(corner, 0.805, -120e6)
    assert abs(start.f_free - bench.F_LOCK) < bench.FREQUENCY_TOLERANCE
    assert slope == pytest.approx(kvco, rel=1e-6)


def test_no_convergence_within_the_start_runs_fails(bench):
    # a line that does not tune at all never reaches the tolerance
    corner = Corner(4.79e9, 0.8, 0.0, tune_offset=0.0)
    with pytest.raises(RuntimeError):
        bench.whole_start(corner, 0.8, -196e6)
