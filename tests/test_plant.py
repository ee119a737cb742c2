import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.plant import Inputs, Loop, Plant, load_plant

CASES = Path(__file__).resolve().parent / "cases"


# tuning lines and counts

def test_lines_and_sign():
    plant = Plant(f_band0=5.0e9, band_step=-40e6, kvco_mid=-150e6, v_centre=0.85, kvco_power=0.0)
    assert plant.frequency(0, 0.85) == pytest.approx(5.0e9)
    assert plant.frequency(16, 0.85) == pytest.approx(5.0e9 - 640e6)
    assert plant.frequency(8, 0.95) - plant.frequency(8, 0.85) == pytest.approx(-15e6)


def test_gain_follows_f_cubed():
    plant = Plant(f_band0=5.2e9, band_step=-40e6, kvco_mid=-150e6)
    ratio = plant.kvco(0) / plant.kvco(16)
    assert ratio == pytest.approx((5.2e9 / (5.2e9 - 640e6)) ** 3)


def test_lock_voltage_inverts_the_line():
    plant = Plant()
    for band in (0, 8, 16):
        assert plant.frequency(band, plant.lock_voltage(band)) == pytest.approx(32 * plant.f_ref)


def test_count_at_lock_is_a_quarter_window():
    plant = Plant(f_ref=150e6)
    band = 8
    volts = plant.lock_voltage(band)
    assert plant.count(band, volts, 4096) == pytest.approx(1024)
    assert plant.count(band, volts, 1 << 17) == pytest.approx(32768)


# DAC, its filter and the park switch

def test_dac_output_charges_through_its_filter():
    plant = Plant(vdd=1.8)
    loop = Loop(plant, vctrl=0.6)
    loop.v3 = 0.0
    tau = plant.r_dac * plant.c_dac
    loop.step(Inputs(park_fraction=0.0, dac_average=32), tau)
    assert loop.dac_out == pytest.approx(0.9 * (1 - math.exp(-1)), rel=1e-3)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-12)


def test_open_park_switch_leaves_vctrl_alone():
    plant = Plant()
    loop = Loop(plant, vctrl=0.7)
    loop.step(Inputs(park_fraction=0.0, dac_average=50), 50e-6)
    assert loop.vctrl == pytest.approx(0.7, abs=1e-9)
    assert loop.dac_out == pytest.approx(plant.dac_voltage(50), abs=1e-6)


def test_parked_dac_settles_at_the_code():
    plant = Plant(vdd=1.71)
    loop = Loop(plant, vctrl=0.3)
    loop.step(Inputs(park_fraction=1.0, dac_average=40.5), 100e-6)
    assert loop.vctrl == pytest.approx(1.71 * 40.5 / 64, abs=1e-6)
    assert loop.v1 == pytest.approx(loop.vctrl, abs=1e-6)


def test_parked_code_step_needs_the_settling_wait():
    # 8 codes onto C1 + C2 through 100 kohm: within 1/16 LSB after 3072 logic cycles (41 us), not after 1024
    plant = Plant()
    cycle = 2.0 / plant.f_ref
    errors = []
    for cycles in (1024, 3072):
        loop = Loop(plant, vctrl=plant.dac_voltage(28))
        loop.step(Inputs(park_fraction=1.0, dac_average=36), cycles * cycle)
        errors.append(abs(loop.v1 - plant.dac_voltage(36)) / plant.lsb)
    assert errors[0] > 1 / 16
    assert errors[1] < 1 / 16


def test_half_park_halves_the_switch_conductance():
    plant = Plant(r_dac=1e12, c1=1e-18, r1=1.0)
    full, half = Loop(plant, vctrl=0.0), Loop(plant, vctrl=0.0)
    for loop in (full, half):
        loop.v3 = 1.0
    tau = plant.r_park * plant.c2 * plant.c_dac / (plant.c2 + plant.c_dac)
    full.step(Inputs(park_fraction=1.0, dac_average=0), tau / 2)
    half.step(Inputs(park_fraction=0.5, dac_average=0), tau)
    assert half.vctrl == pytest.approx(full.vctrl, rel=1e-6)


def test_comparator_edges():
    plant = Plant(window=14e-3, cmp_centre=6e-3)
    assert plant.upper_edge == pytest.approx(20e-3)
    assert plant.lower_edge == pytest.approx(8e-3)
    assert plant.comparator(0.821, 0.8) == (True, False)
    assert plant.comparator(0.819, 0.8) == (False, False)
    assert plant.comparator(0.791, 0.8) == (False, True)
    assert plant.comparator(0.793, 0.8) == (False, False)


# closed loop

def locked_inputs(band=8):
    return Inputs(band=band, pump_code=7, osc_on=True, divider_on=True, pump_on=True,
                  park_fraction=0.0, dac_average=32)


def test_loop_pulls_in_to_the_lock_voltage():
    plant = Plant()
    target = plant.lock_voltage(8)
    for start in (target - 0.05, target + 0.05):
        loop = Loop(plant, vctrl=start)
        loop.step(locked_inputs(), 1e-9)
        loop.step(locked_inputs(), 30e-6)
        frequency = loop.step(locked_inputs(), 1e-6)
        assert loop.vctrl == pytest.approx(target, abs=1e-3)
        assert frequency == pytest.approx(32 * plant.f_ref, abs=2e3)


def test_late_feedback_lowers_vctrl():
    # feedback late means a slow oscillator; with negative Kvco the pump must pull vctrl down
    plant = Plant(release_error=100e-12)
    target = plant.lock_voltage(8)
    loop = Loop(plant, vctrl=target)
    loop.step(locked_inputs(), plant.t_ref)
    assert loop.vctrl < target - 1e-3


def test_lost_reference_runs_to_the_slow_rail():
    plant = Plant()
    loop = Loop(plant, vctrl=plant.lock_voltage(8))
    inputs = locked_inputs()
    inputs.reference = False
    frequency = loop.step(inputs, 2e-6)
    assert loop.vctrl == pytest.approx(plant.vdd - plant.rail_margin)
    assert frequency < 32 * plant.f_ref


def test_oscillator_off_gives_no_frequency():
    loop = Loop(Plant(), vctrl=0.8)
    assert loop.step(Inputs(osc_on=False), 1e-6) == 0.0


# inputs that must fail

@pytest.mark.parametrize("values", [
    {"band_step": 40e6},
    {"kvco_mid": 150e6},
    {"c2": 0.0},
    {"c_dac": -1e-12},
    {"cmp_centre": 15e-3},
    {"f_ref": math.nan},
    {"vdd": "1.8"},
])
def test_bad_plant(values):
    with pytest.raises(ValueError):
        Plant(**values)


def test_bad_codes():
    plant = Plant()
    with pytest.raises(ValueError):
        plant.frequency(17, 0.8)
    with pytest.raises(ValueError):
        plant.icp(16)
    with pytest.raises(ValueError):
        Loop(plant).step(Inputs(park_fraction=1.5), 1e-9)
    with pytest.raises(ValueError):
        Loop(plant).step(Inputs(), 0.0)


def test_load_scales_units(tmp_path):
    path = tmp_path / "plant.toml"
    path.write_text("[plant]\nf_band0_ghz = 5.0\nband_step_mhz = -40\nkvco_mhz_per_v = -150\nvdd = 1.71\n")
    plant = load_plant(path)
    assert plant.f_band0 == pytest.approx(5.0e9)
    assert plant.band_step == pytest.approx(-40e6)
    assert plant.kvco_mid == pytest.approx(-150e6)
    assert plant.vdd == 1.71


def test_case_files_load():
    for path in sorted(CASES.glob("logic_plant_*.toml")):
        plant = load_plant(path)
        assert 4.0e9 < plant.frequency(16, 1.25) < plant.frequency(0, 0.45) < 5.5e9


def test_load_rejects_bad_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_plant(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[plant\nf_band0_ghz = ")
    with pytest.raises(ValueError):
        load_plant(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("[other]\nx = 1\n")
    with pytest.raises(ValueError):
        load_plant(empty)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text("[plant]\nf_band0_ghz = 5.0\nq = 3\n")
    with pytest.raises(ValueError):
        load_plant(unknown)
