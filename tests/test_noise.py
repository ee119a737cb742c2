import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import jitter, loop, noise  # noqa: E402

spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = Path(__file__).parent / "cases"
GRID = np.geomspace(1e3, 1e8, 801)


# integrals with closed forms

def test_white_through_one_pole():
    s0, fc = 1e-12, 1e6
    psd = s0 / (1 + (GRID / fc) ** 2)
    expected = s0 * fc * (np.arctan(30e6 / fc) - np.arctan(10e3 / fc))
    assert noise.integrate(GRID, psd) == pytest.approx(expected, rel=1e-4)


def test_white_oscillator_phase_to_jitter():
    # S at 4.8 GHz over 30 MHz less 10 kHz, as time: sqrt(S B) / (2 pi 4.8 GHz)
    s0 = 1e-12
    expected = np.sqrt(s0 * (30e6 - 10e3)) / (2 * np.pi * 4.8e9)
    assert noise.jitter(GRID, np.full(GRID.shape, s0)) == pytest.approx(expected, rel=1e-4)


def test_doubling_psd_scales_jitter_by_root_two():
    psd = 1e-12 / (1 + (GRID / 2e6) ** 2)
    single = noise.jitter(GRID, psd)
    assert noise.jitter(GRID, 2 * psd) == pytest.approx(np.sqrt(2) * single, rel=1e-9)


def test_budget_shares_in_both_orders():
    small, large = np.full(GRID.shape, 1e-13), np.full(GRID.shape, 3e-13)
    total, shares = noise.budget(GRID, {"a": small, "b": large})
    assert shares["a"] == pytest.approx(25.0) and shares["b"] == pytest.approx(75.0)
    _, swapped = noise.budget(GRID, {"a": large, "b": small})
    assert swapped["a"] == pytest.approx(75.0)
    assert total == pytest.approx(noise.jitter(GRID, small + large), rel=1e-9)


def test_clock_phase_noise_is_six_db_below():
    assert noise.ssb_dbc(2e-10, divide=2) == pytest.approx(-100 - 20 * np.log10(2), abs=1e-9)


# transfers

def test_reference_in_band_is_multiplied_by_n():
    system = loop.Loop()
    out = noise.output_psd(system, [1e3], {"ref": ("reference", 1e-15)})["ref"]
    assert out[0] == pytest.approx(system.n**2 * 1e-15, rel=0.01)


def test_oscillator_out_of_band_passes_and_in_band_is_suppressed():
    system = loop.Loop()
    out = noise.output_psd(system, [1e3, 1e8], {"osc": ("oscillator", 1.0)})["osc"]
    assert out[1] == pytest.approx(1.0, rel=0.02)
    assert out[0] < 1e-4


def test_pump_in_band_is_referred_through_icp():
    system = loop.Loop()
    out = noise.output_psd(system, [1e3], {"pump": ("pump", 1e-22)})["pump"]
    assert out[0] == pytest.approx(1e-22 * (2 * np.pi * system.n / system.icp) ** 2, rel=0.01)


def test_resistor_reaches_vctrl_through_the_capacitor_divider():
    system = loop.Loop()
    f = np.array([1e3])
    ratio = np.abs(noise.resistor_transfer(system, f) / noise.control_transfer(system, f))
    assert ratio[0] == pytest.approx(system.c1 / (system.c1 + system.c2), rel=1e-3)


def test_resistor_noise():
    assert noise.resistor(12e3, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 12e3)


# sources

def test_crystal_floor_and_corner():
    assert noise.crystal(1e8)[0] == pytest.approx(2e-15, rel=1e-6)
    assert noise.crystal(20e3, corner=20e3)[0] == pytest.approx(4e-15)


def test_edge_jitter_in_band_gives_back_sigma():
    # white time error sigma at f_ref, over the whole Nyquist band, is sigma of output time
    f_ref, sigma = 150e6, 1e-12
    grid = np.geomspace(1, f_ref / 2, 2001)
    phase = noise.integrate(grid, noise.edge_jitter(grid, sigma, f_ref), (1, f_ref / 2))
    assert np.sqrt(phase) / (2 * np.pi * f_ref) == pytest.approx(sigma, rel=1e-4)


def test_edge_sigma():
    # 1e-23 A^2/Hz over 100 ps on 10 fF at 1e10 V/s
    expected = np.sqrt(1e-23 * 1e-10 / 2) / 10e-15 / 1e10
    assert noise.edge_sigma(1e-23, 10e-15, 1e10, 1.0) == pytest.approx(expected)


def test_static_offset_sign_and_share():
    assert noise.static_offset(200e-12, 105e-6, 100e-6) == pytest.approx(10e-12)
    assert noise.static_offset(200e-12, 100e-6, 105e-6) == pytest.approx(-10e-12)
    assert noise.pump_share(200e-12, 1e-9, -100e-12) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        noise.pump_share(200e-12, 100e-12)


def test_detector_gain():
    assert noise.detector_gain(300e-12, 150e-12, 1e-12) == 1.0
    assert noise.detector_gain(100e-12, 150e-12, 0.0) == 0.0
    narrow = noise.detector_gain(100e-12, 150e-12, 50e-12)
    assert narrow == pytest.approx(0.3173, abs=1e-3)
    assert noise.detector_gain(100e-12, 150e-12, 25e-12) < narrow


# oscillator

def even_phases(count=32):
    return 2 * np.pi * np.arange(count) / count


def test_hajimiri_white_cosine_isf():
    phases = even_phases()
    amplitude, white = 1e12, 1e-22
    psd = noise.oscillator([1e6], phases, amplitude * np.cos(phases), np.full(32, white))
    assert psd[0] == pytest.approx(amplitude**2 / 2 * white / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert noise.isf_rms(phases, amplitude * np.cos(phases)) == pytest.approx(amplitude / np.sqrt(2))


def test_flicker_enters_through_the_mean_of_the_isf():
    phases = even_phases()
    flat = noise.oscillator([1e4], phases, np.full(32, -2e12), np.zeros(32), np.full(32, 1e-16))
    assert flat[0] == pytest.approx(4e24 * 1e-16 / 1e4 / (2 * np.pi * 1e4) ** 2, rel=1e-9)
    odd = noise.oscillator([1e4], phases, 2e12 * np.cos(phases), np.zeros(32), np.full(32, 1e-16))
    assert odd[0] < 1e-6 * flat[0]


def test_cycle_weights_for_uneven_phases():
    phases = np.array([0.0, 1.0, 2.0, 3.5, 5.0])
    weights = noise.cycle_weights(phases[::-1])
    assert weights.sum() == pytest.approx(1.0)
    assert weights[::-1][3] == pytest.approx((1.5 + 1.5) / 2 / (2 * np.pi))


def test_isf_from_kicks():
    f0, shifts = 4.8e9, [0.01, -0.02, 0.005]
    period = 1 / f0
    t = np.arange(0, 24 * period, period / 200)
    kicks = np.array([3, 9, 15]) * period + 0.2 * period
    phase = np.zeros_like(t)
    for kick, shift in zip(kicks, shifts):
        phase += np.where(t > kick + 0.3 * period, shift, 0.0)
    free = np.sin(2 * np.pi * f0 * t)
    kicked = np.sin(2 * np.pi * f0 * t + phase)
    measured, settle = noise.kick_phase_shifts(t, free, t, kicked, kicks, period)
    assert measured == pytest.approx(shifts, abs=1e-4)
    assert settle < 1.0
    assert noise.cycle_phase(t, free, kicks) == pytest.approx(np.full(3, 0.4 * np.pi), abs=1e-3)


def test_edge_measurements():
    t = np.linspace(0, 1e-9, 1001)
    ramp = np.clip((t - 0.2e-9) * 1e10, 0, 1.8) - np.clip((t - 0.6e-9) * 1e10, 0, 1.8)
    assert noise.edge_slew(t, ramp, 1.8) == pytest.approx(1e10, rel=1e-6)
    assert noise.pulse_widths(t, ramp, 0.9) == pytest.approx([0.4e-9], rel=1e-6)
    assert noise.rise_time(t, ramp, 1.8) == pytest.approx(0.8 * 1.8 / 1e10, rel=1e-6)


def test_flicker_fit_and_resample():
    f = np.geomspace(1e5, 1e7, 5)
    assert noise.flicker_coefficient(f, 1e-22 + 1e-16 / f) == pytest.approx(1e-16, rel=1e-6)
    assert noise.resample(f, 1e-16 / f, [3e5])[0] == pytest.approx(1e-16 / 3e5, rel=1e-6)


# garbled or missing inputs

@pytest.mark.parametrize("call", [
    lambda: noise.integrate(GRID, -np.ones(GRID.shape)),
    lambda: noise.integrate(GRID, np.full(GRID.shape, np.nan)),
    lambda: noise.integrate(np.geomspace(1e5, 1e8, 10), np.ones(10)),
    lambda: noise.jitter(GRID, np.ones(GRID.size - 1)),
    lambda: noise.output_psd(loop.Loop(), GRID, {"x": ("spur", np.ones(GRID.shape))}),
    lambda: noise.oscillator([1e6], [0.0, 0.1, 0.2, 0.3], np.ones(4), np.ones(4)),
    lambda: noise.oscillator([1e6], even_phases(8), np.ones(7), np.ones(8)),
    lambda: noise.resample([1e3, 1e6], [1.0, 1.0], [1e7]),
    lambda: noise.edge_slew(np.linspace(0, 1, 10), np.zeros(10), 1.8),
    lambda: noise.rise_time(np.linspace(0, 1, 10), np.linspace(0, 1.0, 10), 1.8),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_bench_reads_a_spectrum_and_rejects_a_garbled_one():
    freq, psd = bench.spectrum(CASES / "noise_spectrum_ok.txt")
    assert freq[0] == 1e3 and psd[0] == pytest.approx(4e-20)
    with pytest.raises(ValueError):
        bench.spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(RuntimeError):
        bench.echoed("figure i_source 1e-4\nfigure i_sink nan\n", ["i_source", "i_sink"])
    with pytest.raises(RuntimeError):
        bench.echoed("figure i_source 1e-4\n", ["i_source", "i_bias"])


def test_pump_devices_ranked_and_garbled_raw_fails():
    ranked = bench.device_shares(CASES / "noise_devices_ascii.txt")
    assert [name for name, _ in ranked] == ["xcp.xmrn", "xcp.xmupo"]
    assert ranked[0][1] == pytest.approx(90.0) and ranked[1][1] == pytest.approx(10.0)
    with pytest.raises(RuntimeError):
        bench.device_shares(CASES / "noise_devices_garbled.txt")


def test_device_spectra_by_device_and_group():
    freq, total, devices = bench.device_spectra(CASES / "noise_tail_ascii.txt")
    assert list(freq) == [1e3, 1e4, 1e5]
    assert set(devices) == {"xbias.xmn1", "xbias.xrs", "xvco.xm4"}
    assert devices["xbias.xrs"][0] == pytest.approx(2e-18)
    assert devices["xbias.xmn1"] == pytest.approx([9e-18, 9e-19, 9e-20])
    assert total[0] == pytest.approx(20e-18)
    parts = jitter.split(total, {"tail_ref": devices["xbias.xmn1"] + devices["xbias.xrs"], "tail": devices["xvco.xm4"]})
    assert parts["tail_ref"][0] == pytest.approx(11e-18) and parts["tail"][0] == pytest.approx(9e-18)
    assert parts["tail"][2] / total[2] == pytest.approx(9 / 11.09, rel=1e-6)


def garbled_raw(tmp_path, text):
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    return path


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("\t3.000000000000000e-09\n\t3.000000000000000e-09\n\t4.4721", "\t3.000000000000000e-09\n\t3.000000000000000e-09\n\t9.4721"),
    lambda text: text.replace("onoise.m.xvco.xm4.msky130_fd_pr__pfet_01v8\t", "onoise.q.xvco.xq4\t"),
    lambda text: text.rsplit("\n", 4)[0] + "\n",
    lambda text: text.replace("1.000000000000000e+04", "nan", 1),
    lambda text: text.replace("1.000000000000000e+04", "ten", 1),
    lambda text: text.replace("onoise_spectrum", "outnoise"),
    lambda text: text.split("Values:")[0],
])
def test_device_spectra_refuse_a_garbled_raw_file(tmp_path, edit):
    text = (CASES / "noise_tail_ascii.txt").read_text()
    with pytest.raises(RuntimeError):
        bench.device_spectra(garbled_raw(tmp_path, edit(text)))


def test_device_spectra_skip_a_nan_in_a_part_of_a_device(tmp_path):
    # ngspice writes -nan for the .id part of some switches that are off
    text = (CASES / "noise_tail_ascii.txt").read_text().splitlines()
    row = text.index(" 0\t1.000000000000000e+03") + 8
    text[row] = "\t-nan"
    freq, total, devices = bench.device_spectra(garbled_raw(tmp_path, "\n".join(text) + "\n"))
    assert devices["xvco.xm4"][0] == pytest.approx(9e-18)
    text[row - 1] = "\t-nan"
    with pytest.raises(RuntimeError):
        bench.device_spectra(garbled_raw(tmp_path, "\n".join(text) + "\n"))


def test_missing_deck_outputs_fail(tmp_path):
    with pytest.raises(RuntimeError):
        bench.device_spectra(tmp_path / "tail_noise.raw")
    with pytest.raises(ValueError):
        bench.spectrum(tmp_path / "low_0.txt")
    with pytest.raises(RuntimeError):
        bench.echoed("figure i_source 1e-4\n", ["tail_a"])


# jitter sums

def test_tail_phase_is_frequency_noise_over_f_squared():
    # 1 nA/rtHz at -55 kHz/uA is 55 Hz/rtHz of frequency noise, 55^2 / f^2 of phase
    psd = jitter.tail_phase([1e5, 1e6], 1e-18, -55e3 / 1e-6)
    assert psd == pytest.approx([55.0**2 / 1e10, 55.0**2 / 1e12], rel=1e-9)
    assert jitter.tail_sensitivity(4.8e9 + 2.75e6, 4.8e9 - 2.75e6, 50e-6) == pytest.approx(-55e9)


@pytest.mark.parametrize("call", [
    lambda: jitter.tail_phase([1e5], -1e-18, 5e10),
    lambda: jitter.tail_phase([1e5], 1e-18, float("nan")),
    lambda: jitter.tail_sensitivity(4.8e9, 4.81e9, 0.0),
    lambda: jitter.split(np.array([1.0, 1.0]), {"a": np.array([0.5, 0.5]), "b": np.array([0.2, 0.5])}),
    lambda: jitter.split(np.array([1.0]), {}),
    lambda: jitter.coil_noise("* no coil here\n", 4.8e9, 27.0),
])
def test_garbled_jitter_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_coil_noise_from_the_coil_model():
    text = (ROOT / "netlist" / "coil.spice").read_text()
    current, inductance = jitter.coil_noise(text, 4.8e9, 27.0)
    assert 0.5e-9 < inductance < 5e-9
    assert 0 < current < 1e-20


EDGES = {"up_width": 360e-12, "dn_width": 368e-12, "fb_slew": 2e10, "up_slew": 3e10, "dn_slew": 3e10,
         "up_rise": 70e-12, "dn_rise": 68e-12}
GATES = {"fb": (1e-23, 20e-15), "up": (1e-23, 10e-15), "dn": (1e-23, 10e-15)}


def sum_inputs(tail_scale=1.0):
    pump = {"i_source": 207e-6, "i_sink": 208e-6, "freq": GRID, "on_psd": np.full(GRID.shape, 1e-22),
            "off_psd": np.full(GRID.shape, 1e-24)}
    control = (GRID, np.full(GRID.shape, 1e-16))
    oscillator = 1e-2 / jitter.GRID**2
    tail = {"tail_ref": tail_scale * 3e-3 / jitter.GRID**2, "tail": tail_scale * 1e-3 / jitter.GRID**2}
    return pump, control, oscillator, tail


def test_estimate_counts_every_source_once():
    system = loop.Loop()
    pump, control, oscillator, tail = sum_inputs()
    total, shares, psds, edge = jitter.estimate(system, 1.8, pump, EDGES, GATES, control, oscillator, tail)
    assert set(shares) == {"ref", "pump", "r1", "divider", "osc", "tail_ref", "tail"}
    assert sum(shares.values()) == pytest.approx(100.0)
    assert shares["tail_ref"] == pytest.approx(3 * shares["tail"], rel=1e-9)
    assert edge["reset"] == pytest.approx(364e-12) and edge["gain"] == 1.0
    assert total == pytest.approx(noise.budget(jitter.GRID, psds)[0])

    # a tail with twice the noise adds its own part again
    louder, louder_shares, _, _ = jitter.estimate(system, 1.8, pump, EDGES, GATES, control, oscillator,
                                                  sum_inputs(2.0)[3])
    tail_part = total**2 * (shares["tail_ref"] + shares["tail"]) / 100
    assert louder**2 == pytest.approx(total**2 + tail_part, rel=1e-9)


def test_estimate_refuses_a_missing_edge_figure():
    pump, control, oscillator, tail = sum_inputs()
    edges = {name: value for name, value in EDGES.items() if name != "up_rise"}
    with pytest.raises(KeyError):
        jitter.estimate(loop.Loop(), 1.8, pump, edges, GATES, control, oscillator, tail)
