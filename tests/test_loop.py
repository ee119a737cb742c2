import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop


def textbook(delay_extra=0.0):
    """Type-2 loop with C2 and delay negligible and K = 1.5 wz, so wc = sqrt(3) wz and PM = 60 degrees."""
    r1, c1, n, kvco = 10e3, 100e-12, 32, 100e6
    wz = 1 / (r1 * c1)
    icp = 1.5 * wz * n / (kvco * r1)
    f_ref = 1e12
    return loop.Loop(icp=icp, kvco=kvco, r1=r1, c1=c1, c2=1e-20, n=n, f_ref=f_ref,
                     delay=0.5 / f_ref + delay_extra), wz


# frequency view

def test_textbook_crossover_and_margin():
    system, wz = textbook()
    assert loop.crossover(system) == pytest.approx(np.sqrt(3) * wz / (2 * np.pi), rel=1e-6)
    assert loop.phase_margin(system) == pytest.approx(60.0, abs=0.01)


def test_delay_takes_phase():
    system, wz = textbook(delay_extra=20e-9)
    fc = np.sqrt(3) * wz / (2 * np.pi)
    assert loop.crossover(system) == pytest.approx(fc, rel=1e-6)
    assert loop.phase_margin(system) == pytest.approx(60.0 - 360 * fc * 20e-9, abs=0.01)


def test_textbook_bandwidth():
    system, wz = textbook()
    k = 1.5 * wz
    wn = np.sqrt(k * wz)
    zeta = k / (2 * wn)
    a = 1 + 2 * zeta**2
    w3 = wn * np.sqrt(a + np.sqrt(a**2 + 1))
    assert loop.bandwidth(system) == pytest.approx(w3 / (2 * np.pi), rel=1e-5)


def test_impedance_limits():
    system = loop.Loop()
    low = loop.impedance(system, 1.0)
    assert np.abs(low) == pytest.approx(1 / (2 * np.pi * (system.c1 + system.c2)), rel=1e-3)
    mid = loop.impedance(system, np.sqrt(system.zero * system.pole) * 1.0)
    assert abs(np.abs(mid) - system.r1) < 0.3 * system.r1


def test_design_loop():
    system = loop.Loop()
    assert loop.crossover(system) == pytest.approx(1.81e6, rel=0.01)
    assert loop.phase_margin(system) == pytest.approx(62.4, abs=0.2)
    assert 2.25e6 < loop.bandwidth(system) < 3.46e6


# sampled view

def test_sampled_poles_match_continuous_when_sampling_is_fast():
    system = loop.Loop(f_ref=150e9, n=32 * 1000, kvco=150e6 * 1000, delay=0.5 / 150e9)
    c = system.c1 + system.c2
    tp = system.r1 * system.c1 * system.c2 / c
    k = system.icp * system.kvco / system.n
    roots = np.roots([c * tp, c, k * system.r1 * system.c1, k])
    expected = sorted(-1 / roots.real)
    taus = sorted(tau for tau, _ in loop.closed_loop_poles(system))
    assert taus == pytest.approx(expected, rel=0.01)


def test_phase_step_sign_and_settling():
    errors = loop.phase_step(loop.Loop(), step=30e-12, cycles=600)
    assert errors[0] == -30e-12
    assert errors[1] > errors[0]
    assert np.max(errors) > 0
    assert abs(errors[-1]) < 1e-15
    late = loop.phase_step(loop.Loop(), step=-30e-12, cycles=600)
    assert late == pytest.approx(-errors)


def test_relock_scales_with_error():
    system = loop.Loop()
    assert loop.relock(system, release=0.0, c1_error=0.0) == 0.0
    once = loop.relock(system, release=0.25e-9, c1_error=3e-3)
    twice = loop.relock(system, release=0.5e-9, c1_error=6e-3, tolerance=2 * loop.ONE_DEGREE)
    assert once == pytest.approx(twice)
    assert loop.relock(system, release=0.5e-9, c1_error=3e-3) > once
    assert loop.ONE_DEGREE == pytest.approx(1.157e-12, rel=1e-3)


# pump trim and drift

def test_pump_code():
    assert loop.pump_code(150e6) == 7
    assert loop.pump_code(120e6) == 11
    assert loop.pump_code(1e9) == 0
    assert loop.pump_code(50e6) == 15
    assert loop.pump_current(7) == pytest.approx(210e-6)


def test_lock_window_takes_the_narrower_end_on_each_side():
    # tt: the logic's low edge (code 17 less 14 mV) is inside the pump's, its high edge outside
    assert loop.lock_window((0.45, 1.25), (0.4638, 1.2516)) == pytest.approx((0.4638, 1.25))
    assert loop.lock_window((0.45, 1.25), (0.40, 1.20)) == pytest.approx((0.45, 1.20))
    assert loop.lock_window((0.45, 1.25), (0.50, 1.10)) == pytest.approx((0.50, 1.10))


def test_drift_margin_inside_either_order():
    assert loop.drift_margin([0.50, 1.22], 0.45, 1.25) == pytest.approx(0.03)
    assert loop.drift_margin([1.22, 0.50], 0.45, 1.25) == pytest.approx(0.03)
    assert loop.drift_margin([0.90], 0.4638, 1.25) == pytest.approx(0.35)


def test_drift_margin_outside_is_negative():
    assert loop.drift_margin([0.60, 1.30], 0.45, 1.25) == pytest.approx(-0.05)
    assert loop.drift_margin([0.455, 0.9], 0.4638, 1.25) == pytest.approx(-0.0088)
    # a case beyond the sweep is counted at its rail
    assert loop.drift_margin([0.0, 0.9], 0.4638, 1.25) == pytest.approx(-0.4638)


# garbled input

@pytest.mark.parametrize("call", [
    lambda: loop.Loop(r1=-12e3),
    lambda: loop.Loop(kvco=float("nan")),
    lambda: loop.Loop(c1=0.0),
    lambda: loop.Loop(delay=1e-9),
    lambda: loop.phase_step(loop.Loop(delay=20e-9)),
    lambda: loop.open_loop(loop.Loop(), np.array([])),
    lambda: loop.open_loop(loop.Loop(), -1e6),
    lambda: loop.phase_step(loop.Loop(), step=float("nan")),
    lambda: loop.phase_step(loop.Loop(), cycles=0),
    lambda: loop.relock(loop.Loop(), release=float("nan")),
    lambda: loop.relock(loop.Loop(), limit=0.3e-6),
    lambda: loop.pump_code(-150e6),
    lambda: loop.pump_current(16),
    lambda: loop.drift_margin([], 0.45, 1.25),
    lambda: loop.drift_margin([0.8, float("nan")], 0.45, 1.25),
    lambda: loop.drift_margin([0.8], 1.25, 0.45),
    lambda: loop.drift_margin([0.8], float("nan"), 1.25),
    lambda: loop.lock_window((0.45, 1.25), (float("nan"), 1.25)),
    lambda: loop.lock_window((0.45, 1.25), (1.25, 0.46)),
    lambda: loop.lock_window((0.45, 1.25), (1.30, 1.40)),
    lambda: loop.lock_window((0.45, 1.25), (0.46,)),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


# relock, known answers

def ode_errors(system, start, cycles):
    """The sampled loop integrated as differential equations, edge by edge."""
    from scipy.integrate import solve_ivp

    a, b = 1 / (system.r1 * system.c1), 1 / (system.r1 * system.c2)
    g = system.kvco / (system.n * system.f_ref)

    def flow(_, x):
        return [a * (x[1] - x[0]), b * (x[0] - x[1]), -g * x[1] * 1e12]

    # error in picoseconds keeps the tolerances sensible
    state = np.array([start[0], start[1], start[2] * 1e12])
    errors = []
    for _ in range(cycles):
        errors.append(state[2] * 1e-12)
        sampled = state[2] * 1e-12
        state = solve_ivp(flow, (0, system.latency), state, rtol=1e-10, atol=1e-13).y[:, -1]
        state[1] += system.icp / system.c2 * sampled
        state = solve_ivp(flow, (system.latency, system.period), state, rtol=1e-10, atol=1e-13).y[:, -1]
    return np.array(errors)


def test_response_matches_the_differential_equations():
    system = loop.Loop()
    start = [2e-3, -1e-3, 40e-12]
    assert loop.response(system, start, 40) == pytest.approx(ode_errors(system, start, 40), abs=1e-16)


def test_relock_is_zero_from_within_a_degree():
    degree = 1 / (360 * 2.4e9)
    assert loop.relock(loop.Loop(), release=0.5 * degree, c1_error=0.0) == 0.0


def test_relock_is_the_edge_after_the_last_one_outside():
    system = loop.Loop()
    degree = 1 / (360 * 2.4e9)
    release, c1_error = 0.25e-9, 3e-3
    latest = 0
    for phase in (1, -1):
        for volts in (1, -1):
            errors = loop.response(system, [volts * c1_error, 0.0, phase * release], 3000)
            outside = [k for k, error in enumerate(errors) if abs(error) > degree]
            latest = max(latest, outside[-1] + 1)
    expected = latest / 150e6
    assert 0.5e-6 < expected < 3e-6
    assert loop.relock(system, release=release, c1_error=c1_error) == pytest.approx(expected, rel=1e-12)
    assert loop.relock(system, release=release, c1_error=c1_error, tolerance=2 * degree) < expected - 3 / 150e6


def test_response_from_a_fast_start_pulls_the_edge_early_then_back():
    system = loop.Loop()
    errors = loop.response(system, [1e-3, 1e-3, 0.0], 600)
    # 1 mV at 150 MHz/V is 150 kHz fast: the second edge comes 150e3 / 4.8e9 of a period early
    assert errors[1] == pytest.approx(-150e3 / 4.8e9 / 150e6, rel=0.02)
    assert np.min(errors) < 2 * errors[1]
    assert abs(errors[-1]) < 1e-15
    assert loop.response(system, [0.0, 0.0, 30e-12], 50) == pytest.approx(loop.phase_step(system, -30e-12, 50))


@pytest.mark.parametrize("start", [[0.0, 0.0], [0.0, float("nan"), 1e-12], "abc"])
def test_response_refuses_a_garbled_start(start):
    with pytest.raises(ValueError):
        loop.response(loop.Loop(), start, 10)
