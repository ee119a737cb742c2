import numpy as np
import pytest

from model import measure


def square(t, period, delay=0.0, duty=0.5, low=0.0, high=1.8):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < duty, high, low)


def sine(t, freq, delay=0.0):
    return 0.9 + 0.9 * np.sin(2 * np.pi * freq * (t - delay))


T = np.linspace(0, 20e-9, 200001)


def test_crossings_rise_and_fall():
    v = sine(T, 1e9)
    rises = measure.crossings(T, v, 0.9, "rise")
    falls = measure.crossings(T, v, 0.9, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)
    with pytest.raises(ValueError):
        measure.crossings(T, v, 0.9, "both")


def test_frequency_known_answer():
    assert measure.frequency(T, sine(T, 4.8e9), 0.9) == pytest.approx(4.8e9, rel=1e-6)
    assert measure.frequency(T, sine(T, 2.4e9), 0.9, t_start=5e-9) == pytest.approx(2.4e9, rel=1e-6)


def test_duty_known_answer_and_edge_order():
    t = np.linspace(0, 20e-9, 400001)
    assert measure.duty_pct(t, square(t, 1e-9, duty=0.48), 0.9) == pytest.approx(48.0, abs=0.01)
    assert measure.duty_pct(t, square(t, 1e-9, duty=0.52), 0.9) == pytest.approx(52.0, abs=0.01)
    inverted = 1.8 - square(t, 1e-9, duty=0.3)
    assert measure.duty_pct(t, inverted, 0.9) == pytest.approx(70.0, abs=0.01)


def test_quadrature_sign():
    period = 1 / 2.4e9
    i = sine(T, 2.4e9)
    late_q = sine(T, 2.4e9, delay=period * 93 / 360)
    early_q = sine(T, 2.4e9, delay=period * 88 / 360)
    assert measure.quadrature_error_deg(T, i, late_q, 0.9) == pytest.approx(3.0, abs=0.01)
    assert measure.quadrature_error_deg(T, i, early_q, 0.9) == pytest.approx(-2.0, abs=0.01)
    assert measure.quadrature_error_deg(T, late_q, i, 0.9, t_start=1e-9) == pytest.approx(360 - 93 - 90, abs=0.01)


def test_phase_error_sign_and_pairing():
    ref = np.arange(10) * 6.667e-9
    fb = ref[1:] + 30e-12
    assert np.allclose(measure.phase_error(ref, fb), 30e-12)
    assert np.allclose(measure.phase_error(ref, ref[1:] - 20e-12), -20e-12)


def test_r_squared():
    code = np.arange(17)
    assert measure.r_squared(code, 4.4 + 0.05 * code) == pytest.approx(1.0)
    f = 1 / (2 * np.pi * np.sqrt(1.2e-9 * (1.07e-12 - 0.018e-12 * code)))
    assert 0.99 < measure.r_squared(code, f) < 0.9999
    assert measure.r_squared([0, 1, 2, 3], [0, 1, 0, 1]) == pytest.approx(0.2)


def test_band_overlap_both_orders():
    low = np.array([4.50, 4.55, 4.60])
    high = low + 0.10
    assert measure.band_overlap_pct(low, high) == pytest.approx(100.0)
    falling_low = low[::-1]
    assert measure.band_overlap_pct(falling_low, falling_low + 0.10) == pytest.approx(100.0)
    uneven_low = np.array([4.50, 4.57, 4.62])
    assert measure.band_overlap_pct(uneven_low, uneven_low + 0.10) == pytest.approx(100 * 0.03 / 0.07)
    assert measure.band_overlap_pct(uneven_low[::-1], uneven_low[::-1] + 0.10) == pytest.approx(100 * 0.03 / 0.07)
    gap_low = np.array([4.50, 4.65])
    assert measure.band_overlap_pct(gap_low, gap_low + 0.10) == pytest.approx(-100 * 0.05 / 0.15)


@pytest.mark.parametrize("call", [
    lambda: measure.frequency([], [], 0.9),
    lambda: measure.frequency(T, np.full_like(T, 0.2), 0.9),
    lambda: measure.frequency(T, np.where(T > 1e-9, np.nan, 0.0), 0.9),
    lambda: measure.duty_pct(T[:10], T[:9], 0.9),
    lambda: measure.r_squared([1, 2], [3, 4]),
    lambda: measure.r_squared([1, 2, np.inf], [3, 4, 5]),
    lambda: measure.phase_error([1.0], [1.0]),
    lambda: measure.band_overlap_pct([4.5, 4.5], [4.6, 4.6]),
    lambda: measure.quadrature_error_deg(T, sine(T, 1e9), np.zeros_like(T), 0.9),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
