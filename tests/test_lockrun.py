import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import lockrun


# vctrl average

def test_window_average_of_a_ramp_and_a_ripple():
    t = np.linspace(0, 10e-9, 10001)
    ramp = 0.8 + 1e6 * t
    assert lockrun.window_average(t, ramp, 6e-9, 1e-9) == pytest.approx(0.8 + 1e6 * 5.5e-9, rel=1e-9)
    ripple = 0.85 + 0.0085 * np.sin(2 * np.pi * 4.8e9 * t)
    # five whole periods cancel the ripple; the last nanosecond of the trace is not the first
    assert lockrun.window_average(t, ripple, 10e-9, 5 / 4.8e9) == pytest.approx(0.85, abs=1e-6)
    assert lockrun.window_average(t, ramp, 10e-9, 1e-9) > lockrun.window_average(t, ramp, 2e-9, 1e-9)


@pytest.mark.parametrize("call", [
    lambda t, v: lockrun.window_average(t, v, 11e-9, 1e-9),
    lambda t, v: lockrun.window_average(t, v, 0.5e-9, 1e-9),
    lambda t, v: lockrun.window_average(t, v, 5e-9, 0.0),
    lambda t, v: lockrun.window_average(t, v[:-1], 5e-9, 1e-9),
    lambda t, v: lockrun.window_average(t[::1000], v[::1000], 5e-9, 1e-9),
    lambda t, v: lockrun.window_average(t, np.where(t > 3e-9, np.nan, v), 5e-9, 1e-9),
])
def test_window_average_refuses_garbled_input(call):
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(ValueError):
        call(t, np.ones_like(t))


# lock voltage

def test_lock_point_interpolates_between_neighbours():
    volts, freqs = [0.75, 0.95], [4.83e9, 4.79e9]
    volt, slope = lockrun.lock_point(volts, freqs, 4.8e9)
    assert volt == pytest.approx(0.90)
    assert slope == pytest.approx(-200e6)
    assert lockrun.lock_point(volts[::-1], freqs[::-1], 4.8e9)[0] == pytest.approx(0.90)


def test_lock_point_uses_the_segment_that_brackets():
    volts, freqs = [0.6, 0.8, 1.0], [4.90e9, 4.86e9, 4.76e9]
    volt, slope = lockrun.lock_point(volts, freqs, 4.80e9)
    assert volt == pytest.approx(0.8 + 0.06e9 / 0.5e9)
    assert slope == pytest.approx(-500e6)


def test_lock_point_extrapolates_only_a_little():
    volts, freqs = [0.75, 0.95], [4.83e9, 4.81e9]
    volt, _ = lockrun.lock_point(volts, freqs, 4.808e9, reach=0.05)
    assert volt == pytest.approx(0.97)
    with pytest.raises(ValueError):
        lockrun.lock_point(volts, freqs, 4.80e9, reach=0.05)


def test_next_point_moves_towards_the_target_and_stops_at_the_largest_step():
    volts, freqs = [0.75, 0.95], [4.83e9, 4.81e9]
    assert lockrun.next_point(volts, freqs, 4.80e9, 0.25) == pytest.approx(1.05)
    assert lockrun.next_point(volts, freqs, 4.70e9, 0.25) == pytest.approx(1.20)
    assert lockrun.next_point(volts, freqs, 4.85e9, 0.25) == pytest.approx(0.55)


@pytest.mark.parametrize("volts, freqs", [
    ([0.8], [4.8e9]),
    ([0.8, 0.8], [4.81e9, 4.79e9]),
    ([0.7, 0.8, 0.9], [4.81e9, 4.79e9, 4.82e9]),
    ([0.7, float("nan")], [4.81e9, 4.79e9]),
    ([0.7, 0.9], [4.81e9]),
])
def test_lock_point_refuses_garbled_input(volts, freqs):
    with pytest.raises(ValueError):
        lockrun.lock_point(volts, freqs, 4.8e9)


# tank cycles between feedback edges

def test_cycle_counts():
    period = 1 / 4.8e9
    tank = np.arange(400) * period + 0.3 * period
    feedback = 10 * period + np.arange(5) * 32 * period
    assert list(lockrun.cycle_counts(tank, feedback)) == [32, 32, 32, 32]
    slipped = feedback.copy()
    slipped[2] += period
    assert list(lockrun.cycle_counts(tank, slipped)) == [32, 33, 31, 32]
    assert list(lockrun.cycle_counts(tank, feedback[:3] + 16 * period)) == [32, 32]


@pytest.mark.parametrize("tank, feedback", [
    (np.arange(10.0), np.array([2.5, 20.0])),
    (np.arange(10.0), np.array([5.5, 2.5])),
    (np.arange(10.0), np.array([2.5])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.5, 2.5])),
])
def test_cycle_counts_refuses_garbled_input(tank, feedback):
    with pytest.raises(ValueError):
        lockrun.cycle_counts(tank, feedback)


# correction sign

def test_correction_sign_with_negative_gain():
    # late feedback edge: the oscillator must speed up, so vctrl must fall when Kvco < 0
    assert lockrun.correction_sign(-165e6, -2e-3, 20e-12) == 1
    assert lockrun.correction_sign(-165e6, 2e-3, 20e-12) == -1
    assert lockrun.correction_sign(-165e6, 2e-3, -20e-12) == 1
    assert lockrun.correction_sign(165e6, 2e-3, 20e-12) == 1


@pytest.mark.parametrize("args", [(0.0, 1e-3, 1e-12), (-1e8, 0.0, 1e-12), (-1e8, 1e-3, float("nan"))])
def test_correction_sign_refuses_zero_or_nan(args):
    with pytest.raises(ValueError):
        lockrun.correction_sign(*args)


# settling figures

def test_residual_and_achieved_step():
    errors = np.concatenate([[33e-12], np.full(30, 3e-12)])
    errors[-4] = 3.5e-12
    assert lockrun.residual(errors) == pytest.approx(0.5e-12)
    assert lockrun.achieved_step(errors) == pytest.approx(30e-12 - 0.05e-12)
    with pytest.raises(ValueError):
        lockrun.achieved_step(errors[:5])


def test_settle_drift_of_an_exponential():
    period, tau = 1 / 150e6, 300e-9
    k = np.arange(150)
    errors = 2e-12 + 5e-12 * np.exp(-k * period / tau)
    remaining = 5e-12 * np.exp(-k[-10:] * period / tau).mean()
    assert lockrun.settle_drift(errors, period, tau) == pytest.approx(remaining, rel=1e-9)
    assert lockrun.settle_drift(-errors, period, tau) == pytest.approx(remaining, rel=1e-9)
    # a settled run has no drift, and a twice longer time constant reads more than twice as much
    assert lockrun.settle_drift(np.full(40, 3e-12), period, tau) == 0.0
    assert lockrun.settle_drift(errors, period, 2 * tau) > 2 * remaining


@pytest.mark.parametrize("args", [(np.ones(19), 1e-9, 1e-7), (np.ones(40), 0.0, 1e-7), (np.ones(40), 1e-9, -1.0)])
def test_settle_drift_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        lockrun.settle_drift(*args)


def test_step_agreement():
    predicted = np.array([30e-12, 20e-12, 10e-12, 0.0])
    errors = predicted + 5e-12
    errors[2] += 3e-12
    assert lockrun.step_agreement(errors, predicted, 5e-12) == pytest.approx(10.0)
    assert lockrun.step_agreement(errors, predicted, 2e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("errors, predicted, offset", [
    (np.array([5e-12, 1e-12]), np.array([0.0, 1e-12]), 5e-12),
    (np.array([5e-12, 1e-12]), np.array([3e-12, 1e-12]), 5e-12),
    (np.array([5e-12, 1e-12, 0.0]), np.array([3e-12, 1e-12]), 0.0),
    (np.array([5e-12, np.nan]), np.array([3e-12, 1e-12]), 0.0),
])
def test_step_agreement_fails_cleanly_on_a_zero_step(errors, predicted, offset):
    with pytest.raises(ValueError):
        lockrun.step_agreement(errors, predicted, offset)


# static error from the probe's jumps

def test_static_error_from_jumps():
    errors = np.array([-20, 20, -10, 10, 0, 40, -40, 60, 80]) * 1e-12 + 4e-12
    jumps = -0.11e9 * (errors - 3e-12)
    static, slope = lockrun.static_error(errors, jumps)
    assert static == pytest.approx(3e-12, abs=1e-18)
    assert slope == pytest.approx(-0.11e9)
    assert lockrun.static_error(errors[::-1], jumps[::-1])[0] == pytest.approx(3e-12, abs=1e-18)


def test_static_error_of_a_pump_that_flattens():
    # steps that saturate for early edges and flatten near lock, as at tt before the detector's repair
    errors = np.array([-23.3, 25.6, -9.2, 16.7, -17.1, 33.7, 50.0, 60.0]) * 1e-12
    jumps = np.array([5.3, 0.9, 4.4, 2.2, 5.5, 0.88, 0.2, -0.3]) * 1e-3
    assert lockrun.static_error(errors, jumps)[0] == pytest.approx(54e-12, abs=1e-15)


@pytest.mark.parametrize("errors, jumps", [
    (np.full(6, 1e-12), np.arange(6.0) - 2.5),
    (np.arange(3.0), np.array([1.0, -1.0, -2.0])),
    (np.arange(6.0) * 1e-12, np.full(6, 1e-3)),
    (np.arange(6.0) * 1e-12, np.array([1.0, -1.0, 1.0, -1.0, -2.0, -3.0])),
    (np.arange(6.0) * 1e-12, np.array([1.0, -1.0, -2.0, np.nan, -3.0, -4.0])),
])
def test_static_error_refuses_garbled_input(errors, jumps):
    with pytest.raises(ValueError):
        lockrun.static_error(errors, jumps)


# delays and worst cases

def test_counted_delay_reads_a_delay_past_the_input_period():
    clock = 0.5 + np.arange(40) * 0.4167
    first = clock[2]
    made = clock[2 + 13] + 0.604
    assert lockrun.counted_delay(clock, [made], first, 14) == pytest.approx(0.604)
    assert lockrun.stage_delay(clock, [made]) == pytest.approx(0.604 - 0.4167)
    assert lockrun.counted_delay(clock, [made, made + 16 * 0.4167], first, 14, ratio=16) == pytest.approx(0.604)
    with pytest.raises(ValueError):
        lockrun.counted_delay(clock, [made], first + 0.1, 14)          # no edge at first
    with pytest.raises(ValueError):
        lockrun.counted_delay(clock, [made], first, 16)                # paired edge after the output
    with pytest.raises(ValueError):
        lockrun.counted_delay(clock, [made, made + 7.0], first, 14, ratio=30)   # count runs past the edges


def test_latest_before():
    edges = np.array([1.0, 2.0, 3.0])
    assert lockrun.latest_before(2.5, edges) == 2.0
    assert lockrun.latest_before(2.0, edges) == 2.0
    with pytest.raises(ValueError):
        lockrun.latest_before(0.5, edges)


def test_stage_delay():
    inputs = np.arange(10) * 1.0
    assert lockrun.stage_delay(inputs, inputs[2:] + 0.3) == pytest.approx(0.3)
    assert lockrun.stage_delay(inputs, np.array([-1.0, 4.25])) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        lockrun.stage_delay(inputs, np.array([-1.0]))


def test_worst_in_either_order():
    assert lockrun.worst([3.0, 12.5]) == 12.5
    assert lockrun.worst([12.5, 3.0]) == 12.5
    with pytest.raises(ValueError):
        lockrun.worst([])
    with pytest.raises(ValueError):
        lockrun.worst([1.0, float("nan")])


# control voltage steps at the comparisons

def filter_trace(kicks, r1=12e3, c1=30e-12, c2=1.86e-12, dt=2e-12, t_stop=60e-9):
    """vctrl and the zero node of R1, C1 and C2, with vctrl kicked by each (time, volts)."""
    t = np.arange(0, t_stop, dt)
    v1, v2 = 0.8, 0.8
    zero, vctrl = np.empty_like(t), np.empty_like(t)
    pending = sorted(kicks)
    for k, now in enumerate(t):
        while pending and pending[0][0] <= now:
            v2 += pending.pop(0)[1]
        current = (v2 - v1) / r1
        v1 += current / c1 * dt
        v2 -= current / c2 * dt
        zero[k], vctrl[k] = v1, v2
    return t, vctrl, zero


def test_control_steps_recover_the_kicks():
    edges = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    errors = np.array([-20e-12, 30e-12, 0.0, 10e-12])
    kicks = [(edge + 0.5e-9, volts) for edge, volts in zip(edges, (3e-3, -2e-3, 0.5e-3, 4e-3))]
    t, vctrl, zero = filter_trace(kicks)
    steps = lockrun.control_steps(t, vctrl, zero, edges, errors, 12e3 * 1.86e-12, 1e-9)
    assert steps == pytest.approx([3e-3, -2e-3, 0.5e-3, 4e-3], abs=2e-5)
    # without the charge through R1 added back the steps read low by several percent
    raw = lockrun.control_steps(t, vctrl, zero, edges, errors, 1e6, 1e-9)
    assert abs(raw[3] - 4e-3) > 1e-4


def test_control_steps_refuse_garbled_input():
    t, vctrl, zero = filter_trace([(10.5e-9, 1e-3)])
    with pytest.raises(ValueError):
        lockrun.control_steps(t, vctrl, zero, [10e-9], [0.0, 1e-12], 2e-8, 1e-9)
    with pytest.raises(ValueError):
        lockrun.control_steps(t, vctrl, zero, [10e-9], [0.0], -2e-8, 1e-9)
    with pytest.raises(ValueError):
        lockrun.control_steps(t, vctrl, zero, [59e-9], [0.0], 2e-8, 1e-9)


def test_probe_correction_with_negative_gain():
    errors = np.array([-20e-12, 20e-12, -10e-12, 10e-12, 0.0, 40e-12])
    jumps = -0.1e-3 * (errors + 9e-12) / 1e-12
    assert lockrun.probe_correction(-200e6, errors, jumps, -9e-12, 30e-12) == 1
    assert lockrun.probe_correction(200e6, errors, jumps, -9e-12, 30e-12) == -1


def test_probe_correction_takes_the_worst_in_either_order():
    errors = np.array([-20e-12, -10e-12, 10e-12, 20e-12])
    jumps = np.array([1e-3, 0.5e-3, -0.5e-3, 0.2e-3])
    assert lockrun.probe_correction(-200e6, errors, jumps, 0.0, 30e-12) == -1
    assert lockrun.probe_correction(-200e6, errors[::-1], jumps[::-1], 0.0, 30e-12) == -1
    # the wrong one lies beyond reach
    assert lockrun.probe_correction(-200e6, errors, jumps, 0.0, 15e-12) == 1


@pytest.mark.parametrize("errors, jumps, static", [
    ([-20e-12, -10e-12], [1e-3, 0.5e-3], 0.0),
    ([-20e-12, 10e-12], [1e-3, float("nan")], 0.0),
    ([-20e-12, 10e-12, 5e-12], [1e-3, -1e-3], 0.0),
    ([-20e-12, 10e-12], [1e-3, -1e-3], float("nan")),
])
def test_probe_correction_refuses_garbled_input(errors, jumps, static):
    with pytest.raises(ValueError):
        lockrun.probe_correction(-200e6, np.array(errors), np.array(jumps), static, 30e-12)
