import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import wake

T_REF = 1 / 150e6
DEGREE = 1 / (360 * 2.4e9)


def decaying(tau, start=30e-12, final=2e-12, cycles=600, t_first=0.3e-6):
    edges = t_first + T_REF * np.arange(cycles)
    return edges, final + start * np.exp(-(edges - edges[0]) / tau)


# relock

def test_relock_of_a_known_decay():
    edges, errors = decaying(0.3e-6)
    # 30 ps decays to one degree after tau * ln(30 / 1.157)
    expected = 0.3e-6 * np.log(30e-12 / DEGREE)
    relock, final = wake.relock_time(edges, errors, 0.0, DEGREE)
    assert final == pytest.approx(2e-12, abs=1e-15)
    assert relock - 0.3e-6 == pytest.approx(expected, abs=T_REF)


def test_relock_counts_from_the_wake_and_follows_the_time_constant():
    edges, errors = decaying(0.3e-6)
    assert wake.relock_time(edges, errors, 0.1e-6, DEGREE)[0] == pytest.approx(
        wake.relock_time(edges, errors, 0.0, DEGREE)[0] - 0.1e-6)
    fast = wake.relock_time(*decaying(0.15e-6), 0.0, DEGREE)[0]
    slow = wake.relock_time(*decaying(0.3e-6), 0.0, DEGREE)[0]
    assert slow - 0.3e-6 == pytest.approx(2 * (fast - 0.3e-6), rel=0.05)


def test_relock_is_the_same_for_either_sign_and_counts_a_late_excursion():
    edges, errors = decaying(0.3e-6)
    plus = wake.relock_time(edges, errors, 0.0, DEGREE)[0]
    minus = wake.relock_time(edges, 4e-12 - errors, 0.0, DEGREE)[0]
    assert minus == pytest.approx(plus)
    late = errors.copy()
    late[400] += 3 * DEGREE
    assert wake.relock_time(edges, late, 0.0, DEGREE)[0] == pytest.approx(edges[401])
    assert wake.relock_time(edges, errors, 0.0, 2 * DEGREE)[0] < plus


@pytest.mark.parametrize("call", [
    lambda e, x: wake.relock_time(e[:60], x[:60], 0.0, DEGREE),
    lambda e, x: wake.relock_time(e, x[:-1], 0.0, DEGREE),
    lambda e, x: wake.relock_time(e[::-1], x, 0.0, DEGREE),
    lambda e, x: wake.relock_time(e, np.where(e > 1e-6, np.nan, x), 0.0, DEGREE),
    lambda e, x: wake.relock_time(e, x, 1e-3, DEGREE),
    lambda e, x: wake.relock_time(e, x, 0.0, 0.0),
    lambda e, x: wake.relock_time(e[:5], x[:5], 0.0, DEGREE),
])
def test_relock_refuses_an_unsettled_or_garbled_run(call):
    edges, errors = decaying(0.3e-6)
    with pytest.raises(ValueError):
        call(edges, errors)


# supply power window

def test_window_mean_of_a_ramp_and_a_dither():
    t = np.linspace(0, 1e-6, 100001)
    assert wake.window_mean(t, 2 + 1e6 * t, 0.2e-6, 0.4e-6) == pytest.approx(2.4, rel=1e-9)
    square = np.where((t % 213.333e-9) < 53.333e-9, 4e-6, 0.0)
    assert wake.window_mean(t, square, 0.1e-6, 213.333e-9) == pytest.approx(1e-6, rel=2e-3)
    assert wake.window_mean(t, 2 + 1e6 * t, 0.6e-6, 0.2e-6) > wake.window_mean(t, 2 + 1e6 * t, 0.2e-6, 0.2e-6)


@pytest.mark.parametrize("call", [
    lambda t, v: wake.window_mean(t, v, 0.9e-6, 0.2e-6),
    lambda t, v: wake.window_mean(t, v, -0.1e-6, 0.2e-6),
    lambda t, v: wake.window_mean(t, v, 0.1e-6, 0.0),
    lambda t, v: wake.window_mean(t, v[:-1], 0.1e-6, 0.2e-6),
    lambda t, v: wake.window_mean(t[::-1], v, 0.1e-6, 0.2e-6),
    lambda t, v: wake.window_mean(t, np.where(t > 0.5e-6, np.inf, v), 0.1e-6, 0.2e-6),
])
def test_window_mean_refuses_a_bad_window_or_trace(call):
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        call(t, 1.0 + t)


# logic log

LOG = """cosim: state 8 at 0.000 ns, precharge 512, dac x
cosim: preset released at 53.336 ns, state 8, band 9, pump 3, precharge 512
cosim: state 10 at 2046.719 ns, precharge 512, dac 44
cosim: state 11 at 63569.795 ns, precharge 512, dac 33
cosim: state 15 at 118292.531 ns, precharge 548, dac 36
cosim: state 12 at 125132.873 ns, precharge 548, dac 34
"""


def test_state_changes_and_entries():
    changes = wake.state_changes(LOG)
    assert [state for state, _, _ in changes] == [8, 10, 11, 15, 12]
    time, code = wake.entered(changes, 12)
    assert time == pytest.approx(125.132873e-6)
    assert code == 548
    assert wake.entered(changes, 11)[1] == 512
    assert wake.entered(changes, 13) is None


@pytest.mark.parametrize("log", ["", "cosim: preset released at 53.336 ns", "state 12 at 5 ns, precharge 548"])
def test_state_changes_refuse_a_log_without_states(log):
    with pytest.raises(ValueError):
        wake.state_changes(log)
