import numpy as np
import pytest

from model import oscstart

T = np.linspace(0, 200e-9, 400001)
F = 4.8e9


def growing(t_on, tau, peak):
    envelope = peak / (1 + np.exp(-(T - t_on - 20e-9) / tau))
    envelope[T < t_on] = 0.0
    return envelope * np.sin(2 * np.pi * F * T)


def test_startup_known_answer():
    # logistic envelope reaches 90 % at its midpoint plus tau ln 9
    delay, final = oscstart.startup_time(T, growing(2e-9, 3e-9, 1.0), 2e-9, 10e-9)
    assert delay == pytest.approx(20e-9 + 3e-9 * np.log(9), abs=0.2e-9)
    assert final == pytest.approx(1.0, rel=1e-3)


def test_startup_scales_with_tau():
    fast, _ = oscstart.startup_time(T, growing(2e-9, 2e-9, 0.8), 2e-9, 10e-9)
    slow, _ = oscstart.startup_time(T, growing(2e-9, 4e-9, 0.8), 2e-9, 10e-9)
    assert slow - fast == pytest.approx(2e-9 * np.log(9), abs=0.2e-9)


def test_startup_unsettled_fails():
    ramp = (T / T[-1]) * np.sin(2 * np.pi * F * T)
    with pytest.raises(ValueError):
        oscstart.startup_time(T, ramp, 2e-9, 10e-9)


def test_startup_garbled_input_fails():
    with pytest.raises(ValueError):
        oscstart.startup_time(T[::-1], growing(2e-9, 3e-9, 1.0), 2e-9, 10e-9)
    with pytest.raises(ValueError):
        oscstart.startup_time(T, growing(2e-9, 3e-9, 1.0)[:-1], 2e-9, 10e-9)
    with pytest.raises(ValueError):
        oscstart.startup_time(T[:10], growing(2e-9, 3e-9, 1.0)[:10], 2e-9, 10e-9)


def decay(step, tau, start=10e-9):
    ripple = 0.05 * np.sin(2 * np.pi * 2 * F * T)
    offset = np.where(T >= start, step * np.exp(-(T - start) / tau), 0.0)
    return 0.3 + offset + ripple


def test_settle_known_answer():
    # 0.4 V decaying with 25 ns falls under 5 mV after 25 ns ln 80 = 109.6 ns
    found = oscstart.settle_time(T, decay(0.4, 25e-9), 10e-9, 2e-9, 5e-3)
    assert found == pytest.approx(25e-9 * np.log(80), abs=5e-9)


def test_settle_sign_and_order():
    up = oscstart.settle_time(T, decay(0.4, 25e-9), 10e-9, 2e-9, 5e-3)
    down = oscstart.settle_time(T, decay(-0.4, 25e-9), 10e-9, 2e-9, 5e-3)
    short = oscstart.settle_time(T, decay(0.4, 12.5e-9), 10e-9, 2e-9, 5e-3)
    assert down == pytest.approx(up, abs=5e-9)
    assert short == pytest.approx(up / 2, abs=5e-9)


def test_settle_unsettled_fails():
    with pytest.raises(ValueError):
        oscstart.settle_time(T, decay(0.4, 200e-9), 10e-9, 2e-9, 5e-3)
    with pytest.raises(ValueError):
        oscstart.settle_time(T, decay(0.4, 25e-9), 10e-9, -2e-9, 5e-3)
