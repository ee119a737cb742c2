import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import lockcheck, loop  # noqa: E402

CASES = Path(__file__).parent / "cases"


# code sequence

def test_dither_puts_the_odd_cycle_in_the_first_period():
    # position 16 * 28 + 2 * 3 + 1: code 29 on four cycles of the first period and three of the second
    codes = lockcheck.dither_code(np.full(16, 16 * 28 + 7), np.arange(16))
    assert list(codes) == [29] * 4 + [28] * 4 + [29] * 3 + [28] * 5


def test_dither_of_the_top_odd_position_fills_the_first_period():
    codes = lockcheck.dither_code(np.full(16, 16 * 30 + 15), np.arange(16))
    assert list(codes) == [31] * 8 + [31] * 7 + [30]


def test_glide_means_follow_the_position_and_rest_at_the_target():
    positions = lockcheck.glide_positions(17 * 16, 44 * 16, lockcheck.HALF_CYCLES)
    codes = lockcheck.glide_codes(17 * 16, 44 * 16, lockcheck.HALF_CYCLES)
    frames = codes.reshape(-1, 16).mean(axis=1)
    assert np.allclose(frames, positions[::16] / 16)
    assert positions[0] == 17 * 16 + 1 and positions[-1] == 44 * 16
    assert np.count_nonzero(positions == 44 * 16) >= lockcheck.REST_CYCLES


def test_glide_falls_as_well():
    codes = lockcheck.glide_codes(44 * 16, 17 * 16, lockcheck.HALF_CYCLES)
    assert codes[0] == 44 and codes[-1] == 17 and np.all(np.diff(codes.reshape(-1, 16).mean(axis=1)) <= 0)


def test_glide_without_its_rest_fails():
    with pytest.raises(ValueError):
        lockcheck.glide_codes(17 * 16, 44 * 16, 7000)


def test_bit_waves_change_only_where_the_code_does():
    waves = lockcheck.bit_waves([1, 1, 2, 2], 1.8, 100e-12, width=2)
    high, low = waves
    assert high == [(0.0, 0.0), (2 * lockcheck.CYCLE_S, 0.0), (2 * lockcheck.CYCLE_S + 100e-12, 1.8)]
    assert low == [(0.0, 1.8), (2 * lockcheck.CYCLE_S, 1.8), (2 * lockcheck.CYCLE_S + 100e-12, 0.0)]


# charge

def test_pulse_of_known_charge():
    t, current = lockcheck.read_current(CASES / "lockcheck_current_ok.txt")
    # 2 nA for 3 us
    assert lockcheck.cumulative_charge(t, current)[-1] == pytest.approx(6e-15, rel=1e-5)
    charge, start = lockcheck.largest_window_charge(t, current, 1e-6)
    assert charge == pytest.approx(2e-15, rel=1e-5)
    assert 1e-6 - 1e-8 <= start <= 3e-6 + 1e-8
    assert lockcheck.mean_current_peak(t, current, 0.5e-6) == pytest.approx(2e-9, rel=1e-5)


def test_time_that_runs_back_fails():
    with pytest.raises(ValueError):
        lockcheck.read_current(CASES / "lockcheck_current_backwards.txt")


def test_cut_line_fails():
    with pytest.raises(ValueError):
        lockcheck.read_current(CASES / "lockcheck_current_cut.txt")


def test_missing_file_fails():
    with pytest.raises(ValueError):
        lockcheck.read_current(CASES / "lockcheck_no_such_run.txt")


def test_run_shorter_than_the_interval_fails():
    with pytest.raises(ValueError):
        lockcheck.largest_window_charge([0.0, 0.5e-6], [1e-9, 1e-9], 1e-6)


def test_non_finite_current_fails():
    with pytest.raises(ValueError):
        lockcheck.cumulative_charge([0.0, 1e-6, 2e-6], [0.0, np.nan, 0.0])


# periodic error in the band

def square(amplitude, period):
    # +A for the first half period and -A for the second
    t = np.array([0.0, 0.5, 0.5 + 1e-12, 1.0]) * period
    return t, np.array([amplitude, amplitude, -amplitude, -amplitude])


def test_square_wave_in_band():
    # odd harmonics of amplitude 4 A / (pi k); 500 Hz to 10.5 kHz holds k = 1, 3, 5, 7, 9 of 1 kHz
    amplitude, period = 1e-12, 1e-3
    expected = np.sqrt(sum((4 * amplitude / (np.pi * k)) ** 2 / 2 for k in (1, 3, 5, 7, 9)))
    t, value = square(amplitude, period)
    assert lockcheck.periodic_rms(t, value, period, (500, 10.5e3)) == pytest.approx(expected, rel=1e-3)


def test_band_above_the_fundamental_leaves_it_out():
    amplitude, period = 1e-12, 1e-3
    expected = np.sqrt(sum((4 * amplitude / (np.pi * k)) ** 2 / 2 for k in (3, 5, 7, 9)))
    t, value = square(amplitude, period)
    assert lockcheck.periodic_rms(t, value, period, (2e3, 10.5e3)) == pytest.approx(expected, rel=1e-3)


def test_triangle_through_a_transfer():
    # a triangle of peak A has odd harmonics 8 A / (pi k)^2; a flat gain of 3 scales them all
    amplitude, period = 1.0, 1e-3
    t = np.array([0.0, 0.25, 0.75, 1.0]) * period
    value = np.array([0.0, amplitude, -amplitude, 0.0])
    expected = np.sqrt(sum((8 * amplitude / (np.pi * k) ** 2) ** 2 / 2 for k in (1, 3, 5)))
    found = lockcheck.periodic_rms(t, value, period, (500, 5.5e3), transfer=lambda freq: np.full(freq.shape, 3.0))
    assert found == pytest.approx(3 * expected, rel=1e-3)


def test_samples_outside_the_period_fail():
    t, value = square(1.0, 1e-3)
    with pytest.raises(ValueError):
        lockcheck.periodic_rms(t * 1.5, value, 1e-3, (500, 10.5e3))


def test_band_without_a_harmonic_fails():
    t, value = square(1.0, 1e-3)
    with pytest.raises(ValueError):
        lockcheck.periodic_rms(t, value, 1e-3, (1.2e3, 1.8e3))


def test_transfer_with_no_finite_gain_fails():
    t, value = square(1.0, 1e-3)
    with pytest.raises(ValueError):
        lockcheck.periodic_rms(t, value, 1e-3, (500, 10.5e3), transfer=lambda freq: np.full(freq.shape, np.inf))


def test_slow_current_leaves_the_static_error():
    # a 10 kHz square current, far below the loop's bandwidth, sits at i T_ref / Icp
    system = loop.Loop()
    period = lockcheck.WINDOW_S
    amplitude = 1e-9
    t = np.array([0.0, 0.5, 0.5 + 1e-12, 1.0]) * period
    value = np.array([amplitude, amplitude, -amplitude, -amplitude])
    fundamental = lockcheck.periodic_rms(t, value, period, (4e3, 5e3))
    seen = lockcheck.clock_jitter(t, value, system, band=(4e3, 5e3))
    assert seen == pytest.approx(fundamental / system.f_ref / system.icp, rel=1e-3)


# window and sum

def test_window_joins_the_two_checks():
    half = lockcheck.HALF_CYCLES * lockcheck.CYCLE_S
    first = (np.array([0.0, half]), np.array([1e-9, 1e-9]))
    second = (np.array([0.0, half]), np.array([-1e-9, -1e-9]))
    t, current = lockcheck.window_current([first, second])
    assert t[-1] == pytest.approx(2 * half)
    assert lockcheck.cumulative_charge(t, current)[-1] == pytest.approx(0.0, abs=1e-18)


def test_check_past_its_half_fails():
    half = lockcheck.HALF_CYCLES * lockcheck.CYCLE_S
    run = (np.array([0.0, 1.5 * half]), np.array([0.0, 0.0]))
    with pytest.raises(ValueError):
        lockcheck.window_current([run, run])


def test_periodic_source_adds_in_quadrature():
    total, shares = lockcheck.with_periodic(3.0, {"pump": 60.0, "tail": 40.0}, "lock_check", 4.0)
    assert total == pytest.approx(5.0)
    assert shares["lock_check"] == pytest.approx(64.0)
    assert shares["pump"] == pytest.approx(60.0 * 9 / 25)
    assert sum(shares.values()) == pytest.approx(100.0)


def test_periodic_source_twice_fails():
    with pytest.raises(ValueError):
        lockcheck.with_periodic(3.0, {"lock_check": 100.0}, "lock_check", 1.0)


def test_estimate_takes_the_check_as_one_more_source():
    from model import jitter

    grid = np.geomspace(1e3, 1e9, 601)
    pump = {"i_source": 207e-6, "i_sink": 208e-6, "freq": grid, "on_psd": np.full(grid.shape, 1e-22),
            "off_psd": np.full(grid.shape, 1e-24)}
    edges = {"up_width": 360e-12, "dn_width": 368e-12, "fb_slew": 2e10, "up_slew": 3e10, "dn_slew": 3e10,
             "up_rise": 70e-12, "dn_rise": 68e-12}
    gates = {"fb": (1e-23, 20e-15), "up": (1e-23, 10e-15), "dn": (1e-23, 10e-15)}
    inputs = (pump, edges, gates, (grid, np.full(grid.shape, 1e-16)), 1e-2 / jitter.GRID**2,
              {"tail": 1e-3 / jitter.GRID**2})
    system = loop.Loop()
    alone, shares, _, _ = jitter.estimate(system, 1.8, *inputs)

    # 100 nA either way for half a window each
    t = np.array([0.0, 0.5, 0.5 + 1e-12, 1.0]) * lockcheck.WINDOW_S
    current = np.array([1e-7, 1e-7, -1e-7, -1e-7])
    total, with_check, _, _ = jitter.estimate(system, 1.8, *inputs, lock_check=(t, current))
    check = lockcheck.clock_jitter(t, current, system)
    assert total**2 == pytest.approx(alone**2 + check**2, rel=1e-9)
    assert set(with_check) == set(shares) | {"lock_check"}
    assert with_check["lock_check"] == pytest.approx(100 * check**2 / total**2, rel=1e-9)
