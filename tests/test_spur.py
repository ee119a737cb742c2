import math

import numpy as np
import pytest

from model import spur

F_REF = 150e6


def ripple_trace(amplitude, drift=0.0, harmonic=0.0, cycles=6, points=3000):
    # uneven steps, as a transient writes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t *= cycles / F_REF / t[-1]
    v = 0.85 + amplitude * np.sin(2 * np.pi * F_REF * t + 0.4) + drift * t
    v += harmonic * np.cos(2 * np.pi * 2 * F_REF * t)
    return t, v


def test_sine_amplitude_is_recovered():
    t, v = ripple_trace(1e-4)
    assert spur.tone_amplitude(t, v, F_REF, 1 / F_REF, 4) == pytest.approx(1e-4, rel=2e-3)


def test_drift_and_harmonic_are_rejected():
    t, v = ripple_trace(1e-4, drift=2e3, harmonic=3e-4)
    assert spur.tone_amplitude(t, v, F_REF, 1 / F_REF, 4) == pytest.approx(1e-4, rel=2e-2)


def test_window_outside_trace_fails():
    t, v = ripple_trace(1e-4, cycles=3)
    with pytest.raises(ValueError):
        spur.tone_amplitude(t, v, F_REF, 1 / F_REF, 4)


def test_garbled_trace_fails():
    t, v = ripple_trace(1e-4)
    v[100] = np.nan
    with pytest.raises(ValueError):
        spur.tone_amplitude(t, v, F_REF, 0.0, 4)
    with pytest.raises(ValueError):
        spur.tone_amplitude(t[::-1], v, F_REF, 0.0, 4)
    with pytest.raises(ValueError):
        spur.tone_amplitude(t[:5], v[:5], F_REF, 0.0, 1)


def test_known_level():
    # 150 MHz/V and 100 uV: beta = 1e-4, sideband -86.02 dBc at 4.8 GHz, -92.04 at 2.4 GHz
    assert spur.spur_dbc(150e6, 1e-4, F_REF, divide=1) == pytest.approx(20 * math.log10(0.5e-4), abs=1e-9)
    assert spur.spur_dbc(150e6, 1e-4, F_REF) == pytest.approx(-92.041, abs=1e-3)


def test_factor_of_two_moves_six_db():
    base = spur.spur_dbc(150e6, 1e-4, F_REF)
    assert spur.spur_dbc(150e6, 2e-4, F_REF) - base == pytest.approx(6.0206, abs=1e-4)
    assert spur.spur_dbc(300e6, 1e-4, F_REF) - base == pytest.approx(6.0206, abs=1e-4)
    assert spur.spur_dbc(150e6, 1e-4, 2 * F_REF) - base == pytest.approx(-6.0206, abs=1e-4)


def test_negative_gain_counts_by_magnitude():
    assert spur.spur_dbc(-150e6, 1e-4, F_REF) == spur.spur_dbc(150e6, 1e-4, F_REF)


def test_bad_level_inputs_fail():
    for args in ((150e6, 0.0, F_REF), (150e6, -1e-4, F_REF), (float("nan"), 1e-4, F_REF), (150e6, 1e-4, 0.0)):
        with pytest.raises(ValueError):
            spur.spur_dbc(*args)


def test_gain_sign_follows_points():
    assert spur.gain_hz_per_v(4.81e9, 4.795e9, 0.80, 0.90) == pytest.approx(-150e6)
    assert spur.gain_hz_per_v(4.795e9, 4.81e9, 0.80, 0.90) == pytest.approx(150e6)
    with pytest.raises(ValueError):
        spur.gain_hz_per_v(4.8e9, 4.81e9, 0.85, 0.85)


def test_cycle_charge_of_known_pulses():
    # 210 uA for 20 ps early in one cycle, 200 uA out for 20 ps in the next
    t = np.linspace(0.0, 3 / F_REF, 30001)
    i = np.zeros_like(t)
    period = 1 / F_REF
    i[(t > 1.0 * period) & (t <= 1.0 * period + 20e-12)] = 210e-6
    i[(t > 2.0 * period - 100e-12) & (t <= 2.0 * period - 80e-12)] = -200e-6
    assert spur.cycle_charge(t, i, period, period) == pytest.approx(4.2e-15, rel=0.02)
    assert spur.cycle_charge(t, i, 2 * period, period) == pytest.approx(-4.0e-15, rel=0.02)


def test_cycle_charge_outside_or_garbled_fails():
    t = np.linspace(0.0, 2 / F_REF, 2001)
    i = np.full_like(t, 1e-6)
    with pytest.raises(ValueError):
        spur.cycle_charge(t, i, 2 / F_REF, 1 / F_REF)
    i[5] = np.inf
    with pytest.raises(ValueError):
        spur.cycle_charge(t, i, 1 / F_REF, 1 / F_REF)
