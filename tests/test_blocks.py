import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, ngspice


def test_figures_keep_every_value_in_order():
    log = "title\nicp_ua = 210.5\nwake_ns=153\nicp_ua = 98.25\nnote: x = 3 4\nbad = nan\nr1_kohm = 1.2e1\n"
    found = ngspice.figures(log)
    assert found == {"icp_ua": [210.5, 98.25], "wake_ns": [153.0], "r1_kohm": [12.0]}


def test_set_params_replaces_only_the_named_values():
    deck = "title\n.param code=7 vout={0.85}\n.param vdd_scale=1\n"
    text = ngspice.set_params(deck, {"vout": 1.1, "code": 3})
    assert ".param code=3 vout=1.1" in text
    assert ".param vdd_scale=1" in text
    with pytest.raises(ValueError):
        ngspice.set_params(deck, {"nokit": 1})


def test_one_value_per_figure():
    assert blocks.one({"c1_pf": [30.1]}, "c1_pf", "lpf") == 30.1
    with pytest.raises(ValueError):
        blocks.one({"c1_pf": [30.1, 29.0]}, "c1_pf", "lpf")
    with pytest.raises(ValueError):
        blocks.one({}, "c1_pf", "lpf")


def test_worst_of_in_either_order():
    assert blocks.worst_of([540.0, 910.0]) == 910.0
    assert blocks.worst_of([910.0, 540.0]) == 910.0
    with pytest.raises(ValueError):
        blocks.worst_of([])
    with pytest.raises(ValueError):
        blocks.worst_of([1.0, float("inf")])


def test_release_error_takes_the_worst_side(tmp_path, monkeypatch):
    def deck(name, folder, params=None, wanted=(), edit=None, sample=None):
        return {"release_early_ps": [-310.0], "release_late_ps": [120.0]}

    monkeypatch.setattr(blocks, "corner_deck", deck)
    assert blocks.release_error(tmp_path) == pytest.approx(310e-12)

    def swapped(name, folder, params=None, wanted=(), edit=None, sample=None):
        return {"release_early_ps": [120.0], "release_late_ps": [-310.0]}

    monkeypatch.setattr(blocks, "corner_deck", swapped)
    assert blocks.release_error(tmp_path) == pytest.approx(310e-12)


def no_decks(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "BENCHES", tmp_path)
    monkeypatch.setattr(blocks, "_runs", {})
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


INPUTS = [
    lambda folder: blocks.filter_values(folder),
    lambda folder: blocks.control_load(folder, 0.85, 7),
    lambda folder: blocks.pump_current(folder, 7, 0.85),
    lambda folder: blocks.pump_wake(folder),
    lambda folder: blocks.release_error(folder),
    lambda folder: blocks.first_feedback(folder),
    lambda folder: blocks.refbuf_latency(folder),
    lambda folder: blocks.pfd_latency(folder),
    lambda folder: blocks.divider_latency(folder),
    lambda folder: blocks.window_thresholds(folder, (17, 44, 30)),
    lambda folder: blocks.precharge_errors(folder, (17, 44, 30), 1.8, (1, 2)),
]


@pytest.mark.parametrize("figure", INPUTS)
def test_a_missing_deck_fails(tmp_path, monkeypatch, figure):
    no_decks(tmp_path / "benches", monkeypatch)
    with pytest.raises(RuntimeError, match="is missing"):
        figure(tmp_path / "run")


@pytest.mark.parametrize("figure", INPUTS)
def test_a_changed_echo_fails(tmp_path, monkeypatch, figure):
    # the real decks, each printing a figure of a name that no input reads
    monkeypatch.setattr(blocks, "_runs", {})
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "header.spice").write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    monkeypatch.setattr(blocks.ngspice, "run_block_deck",
                        lambda deck, folder, header, netlist, params=None, wanted=(): {"renamed_figure": [1.0]})
    with pytest.raises(ValueError):
        figure(tmp_path / "run")


def test_precharge_error_takes_the_worst_seed(tmp_path, monkeypatch):
    def deck(name, folder, params=None, wanted=(), edit=None, sample=None):
        if name == "precharge":
            return {"c1_error_mv": [-0.96], "c2_error_mv": [-0.97]}
        centre = {None: 0.0, 1: 3.45, 2: 4.27, 3: -3.85}[sample]
        return {"above_mv": [14.0, 14.0, 14.0 + centre], "below_mv": [-14.0, -14.0, -14.0 + centre],
                "dac_ref_v": [17 / 64 * 1.8, 44 / 64 * 1.8, 30 / 64 * 1.8]}

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(blocks, "corner_deck", deck)
    found = blocks.precharge_errors(tmp_path, (17, 44, 30), 1.8, (1, 2, 3))
    assert found["seed"] == 2
    assert found["c1"] == pytest.approx(-5.23e-3)
    assert found["c2"] == pytest.approx(-5.24e-3)
    assert found["c1_nominal"] == pytest.approx(-0.96e-3)
    with pytest.raises(ValueError):
        blocks.precharge_errors(tmp_path, (17, 44, 31), 1.8, (1,))


def test_precharge_wake_echoes_c2():
    text = blocks.precharge_wake((blocks.BENCHES / "precharge.sp").read_text())
    lines = text.splitlines()
    c1 = lines.index("let c1_error_mv = (c1_wake - lock_v) * 1000")
    assert lines[c1 + 1:c1 + 3] == ["meas tran c2_wake avg v(vctrl) from=$&t_from to=$&t_end",
                                    "let c2_error_mv = (c2_wake - lock_v) * 1000"]
    assert lines[lines.index("echo c1_error_mv = $&c1_error_mv") + 1] == "echo c2_error_mv = $&c2_error_mv"
    with pytest.raises(ValueError):
        blocks.precharge_wake("title\n.control\necho c1_error_mv = $&c1_error_mv\n.endc\n")


def test_mismatch_header_switches_mismatch_on_with_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = blocks.mismatch_header(header, 4, tmp_path / "run").read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    assert ".option seed=4 " in text
    with pytest.raises(ValueError):
        blocks.mismatch_header(header, 0, tmp_path)
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=1\n")
    with pytest.raises(ValueError):
        blocks.mismatch_header(header, 2, tmp_path)


def test_divider_and_detector_edits_know_their_decks():
    divider = blocks.divider_latency_run((blocks.BENCHES / "divider.sp").read_text()).splitlines()
    run = divider.index("run")
    assert divider[run - 1] == f"stop when time > {blocks.DIVIDER_STOP_S:g}"
    assert divider[run + 1].startswith("wrdata latency.txt v(in_p)")
    assert divider.index("xfbinv2 fb_mid 0 0 vdd_cnt vdd_cnt fb_pfd sky130_fd_sc_hd__clkinv_4") < divider.index(".control")
    pfd = blocks.pfd_latency_run((blocks.BENCHES / "pfd.sp").read_text()).splitlines()
    assert pfd.index("echo pfd_latency_ps = $&pfd_latency_ps") < pfd.index("echo up_upb_skew_ps = $&up_upb_skew_ps")
    with pytest.raises(ValueError):
        blocks.divider_latency_run("title\n.control\nrun\n.endc\n")
    with pytest.raises(ValueError):
        blocks.pfd_latency_run("title\n.control\necho up_upb_skew_ps = 1\n.endc\n")


def test_garbled_deck_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "corner_deck", lambda *args, **kwargs: {"release_early_ps": [], "release_late_ps": []})
    with pytest.raises(ValueError):
        blocks.release_error(tmp_path)


def ripple_divider(stage=100e-12, out=200e-12, cml=30e-12, buffer=184e-12, released=3.4e-9, state=5):
    """Waveforms of a tank, CML divider, I buffer and tspc16 released in state 5, on a 1 ps grid."""
    time = np.arange(0.0, 13e-9, 1e-12)
    period = 1 / 4.8e9

    def square(rises, falls, high=1.8):
        wave = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            wave[(time >= rise) & (time < fall)] = high
        return wave

    tank = np.sin(2 * np.pi * time / period)
    toggle_rises = np.arange(0, 70, 2) * period + cml
    toggle = square(toggle_rises, toggle_rises + period) - 0.9
    clock_rises = toggle_rises + buffer
    clock = square(clock_rises, clock_rises + period)
    # released 147 ps before an I edge by default, clear of the race that blocks.RELEASE_RACE_S allows for
    release = square([released], [1.0])

    # each counted I edge steps the count down; stage k follows stage k - 1 rising
    counted = clock_rises[clock_rises > released + 20e-12]
    bits = [[(0.0, (state >> k) & 1)] for k in range(4)]
    for edge in counted:
        new = (state - 1) % 16
        for k in range(4):
            if (new >> k) & 1 != (state >> k) & 1:
                bits[k].append((edge + (k + 1) * stage, (new >> k) & 1))
        state = new
    stages = []
    for changes in bits:
        wave = np.zeros_like(time)
        for (start, level), (end, _) in zip(changes, changes[1:] + [(1.0, 0)]):
            wave[(time >= start) & (time < end)] = 1.8 * level
        stages.append(wave)
    q4_falls = [at for (at, level) in bits[3][1:] if level == 0]
    feedback = square(np.array(q4_falls) + out, np.array(q4_falls) + out + 8 / 2.4e9)
    return time, tank, toggle, clock, release, feedback, stages


def test_divider_latency_is_paired_with_its_cause():
    tank_to_i, i_to_feedback = blocks.paired_divider_latency(*ripple_divider())
    assert tank_to_i == pytest.approx(214e-12, abs=1.5e-12)
    assert i_to_feedback == pytest.approx(600e-12, abs=1.5e-12)


def test_divider_latency_with_a_counted_racing_edge_and_a_short_path():
    # released 47 ps before an I edge that the counter takes, with the ripple shorter than an I
    # period, so the race's later start would pair the feedback edge with an I edge after it
    tank_to_i, i_to_feedback = blocks.paired_divider_latency(*ripple_divider(stage=30e-12, out=100e-12,
                                                                              released=3.5e-9))
    assert i_to_feedback == pytest.approx(220e-12, abs=1.5e-12)


def test_divider_latency_after_a_racing_release_that_slipped_a_count():
    # released 47 ps before an I edge with the counter one count ahead of its preset, as a q1
    # that toggles and toggles back at the release leaves it: the ripple's delay stands
    tank_to_i, i_to_feedback = blocks.paired_divider_latency(*ripple_divider(released=3.5e-9, state=4))
    assert i_to_feedback == pytest.approx(600e-12, abs=1.5e-12)


def test_divider_latency_fails_on_a_slipped_count_clear_of_the_race():
    with pytest.raises(ValueError, match="preset"):
        blocks.paired_divider_latency(*ripple_divider(state=4))


def test_divider_latency_fails_on_another_preset(monkeypatch):
    monkeypatch.setattr(blocks, "FIRST_FEEDBACK_COUNT", 13)
    with pytest.raises(ValueError, match="preset"):
        blocks.paired_divider_latency(*ripple_divider())
