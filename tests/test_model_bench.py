"""Band search and tuning sweep of the model bench, and its cut of the release deck."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import blocks

ROOT = Path(__file__).resolve().parents[1]


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tank(codes, bend=0.0):
    """Park frequency of an LC tank that gains one capacitor unit a code, bent by a small square term."""
    codes = np.asarray(codes, dtype=float)
    return 5.2e9 / np.sqrt(1 + 0.0185 * codes + bend * codes**2)


def scan(bench, target, bend=0.0):
    """Run park_codes to the end against a full table; the codes run and the code kept."""
    table = dict(zip(bench.CODES, tank(bench.CODES, bend)))
    found = {}
    while True:
        wanted = bench.park_codes(found, target)
        if not wanted:
            return found, bench.band_code(found, target)
        assert not wanted & found.keys()
        found.update({code: table[code] for code in wanted})


@pytest.mark.parametrize("bend", [0.0, 2e-4, -2e-4])
def test_park_scan_keeps_the_full_scan_code(bend):
    bench = model_bench()
    table = dict(zip(bench.CODES, tank(bench.CODES, bend)))
    for target in np.linspace(4.4e9, 5.3e9, 91):
        found, code = scan(bench, target, bend)
        assert code == bench.band_code(table, target)
        assert len(found) <= 8


@pytest.mark.parametrize("shift", [-2.5, -1.0, 0.0, 0.6, 2.0])
def test_park_scan_from_another_temperature_keeps_the_full_scan_code(shift):
    bench = model_bench()
    table = dict(zip(bench.CODES, tank(np.array(bench.CODES) + shift)))
    for target in np.linspace(4.4e9, 5.3e9, 46):
        seed = set().union(*(bench.park_codes(dict(zip([0, 16], tank([0, 16]))), t) for t in bench.TARGETS))
        found = {code: table[code] for code in seed}
        while True:
            wanted = bench.park_codes(found, target)
            if not wanted:
                break
            assert not wanted & found.keys()
            found.update({code: table[code] for code in wanted})
        assert bench.band_code(found, target) == bench.band_code(table, target)


class ParkOscillator:
    def __init__(self, tables):
        self.tables, self.freqs, self.rounds = tables, {}, 0

    def run(self, wanted):
        self.rounds += 1
        self.freqs.update({(temp, volts, code): self.tables[temp][code] for temp, volts, code in wanted})

    def at(self, temp, volts):
        return {code: f for (t, v, code), f in self.freqs.items() if t == temp and v == volts}


def test_park_scan_runs_the_ends_at_the_first_temperature_only():
    bench = model_bench()
    tables = {temp: dict(zip(bench.CODES, tank(np.array(bench.CODES) + shift)))
              for temp, shift in ((-40.0, -1.3), (27.0, 0.0), (125.0, 1.6))}
    oscillator = ParkOscillator(tables)
    park = bench.park_scan(oscillator, sorted(tables), 0.9, 27.0)
    for temp, table in tables.items():
        for target in bench.TARGETS:
            assert bench.band_code(park[temp], target) == bench.band_code(table, target)
    assert {0, 16} <= park[27.0].keys()
    assert not {0, 16} & (park[-40.0].keys() | park[125.0].keys())


def test_park_scan_known_answer():
    bench = model_bench()
    # code 10 sits at 4.7769 GHz and code 11 at 4.7400 GHz
    found, code = scan(bench, 4.77e9)
    assert code == 10
    assert {0, 16, 10, 11} <= found.keys()


def test_park_scan_takes_the_nearer_neighbour_in_both_orders():
    bench = model_bench()
    f10, f11 = tank([10, 11])
    assert scan(bench, f10 - 0.3 * (f10 - f11))[1] == 10
    assert scan(bench, f10 - 0.7 * (f10 - f11))[1] == 11


def test_park_scan_beyond_the_ends_keeps_an_end_code():
    bench = model_bench()
    ends = {0: 5.2e9, 16: 4.5e9}
    assert bench.park_codes({}, 4.8e9) == {0, 16}
    assert bench.park_codes(ends, 5.3e9) == set()
    assert bench.band_code(ends, 5.3e9) == 0
    assert bench.park_codes(ends, 4.4e9) == set()
    assert bench.band_code(ends, 4.4e9) == 16


@pytest.mark.parametrize("freqs, target", [
    ({0: 5.2e9, 8: 5.3e9, 16: 4.5e9}, 4.8e9),          # frequency rises with the code
    ({0: 5.2e9, 8: float("nan"), 16: 4.5e9}, 4.8e9),
    ({0: 5.2e9, 16: 4.5e9}, float("nan")),
])
def test_park_scan_refuses_garbled_frequencies(freqs, target):
    with pytest.raises(ValueError):
        model_bench().park_codes(freqs, target)


def curve(volts):
    """A tuning curve falling 150 to 250 MHz/V, bent like a varactor's."""
    volts = np.asarray(volts, dtype=float)
    return 4.9e9 - 200e6 * (volts - 0.85) - 60e6 * (volts - 0.85) ** 2 + 40e6 * np.sin(3 * volts)


class Sweeper:
    def __init__(self, bench, curves):
        self.bench, self.curves = bench, curves
        self.freqs, self.rounds = {}, 0

    def run(self, wanted):
        missing = set(wanted) - self.freqs.keys()
        if missing:
            self.rounds += 1
        for temp, volts, code in missing:
            self.freqs[(temp, volts, code)] = float(self.curves[code](volts))


GRID_PARK = 0.9


def test_park_voltage_and_grid():
    bench = model_bench()
    assert bench.park_voltage(1.8) == pytest.approx(0.90)
    assert bench.park_voltage(1.71) == pytest.approx(0.855)
    assert bench.park_voltage(1.89) == pytest.approx(0.945)
    grid = bench.sweep_grid()
    assert grid[0] == pytest.approx(0.35) and grid[-1] == pytest.approx(1.35)
    assert 0.85 in grid and 0.95 in grid and len(grid) == 11


@pytest.mark.parametrize("target, span", [
    (4.90e9, 0.1125),   # lock near the centre
    (4.97e9, 0.1125),   # lock near the low end, trim step inside the sweep
    (4.77e9, 0.0),      # lock near the high end, past the window
    (5.20e9, 0.0),      # far beyond the low end
    (4.60e9, 0.0),      # far beyond the high end
])
def test_sweep_gives_the_full_grid_figures(target, span):
    bench = model_bench()
    grid = bench.sweep_grid()
    sweeper = Sweeper(bench, {5: curve})
    sweeper.run({(27.0, GRID_PARK, 5)})
    tuning = bench.sweep(sweeper, {(27.0, 5): ([target], span)}, grid, GRID_PARK)[(27.0, 5)]
    full = bench.Tuning({v: float(curve(v)) for v in grid})

    lock, short, end = full.reach(target)
    found = tuning.reach(target)
    if lock is None:
        assert found[0] is None
        assert found[1] == pytest.approx(short) and found[2] == end
    else:
        assert found[0] == pytest.approx(lock, abs=2e-6)
        assert tuning.slope(lock) == pytest.approx(full.slope(lock), rel=1e-9)
        for volts in (lock - span, lock + span):
            assert tuning(volts) == pytest.approx(full(volts), rel=1e-12)
    assert len(sweeper.freqs) < len(grid)


@pytest.mark.parametrize("target", [5.20e9, 4.60e9, 4.88e9])
def test_sweep_without_a_park_point_gives_the_full_grid_lock(target):
    bench = model_bench()
    grid = bench.sweep_grid()
    sweeper = Sweeper(bench, {9: curve})
    tuning = bench.sweep(sweeper, {(125.0, 9): ([target], 0.0)}, grid, GRID_PARK)[(125.0, 9)]
    full = bench.Tuning({v: float(curve(v)) for v in grid})
    assert tuning.reach(target)[0] == pytest.approx(full.reach(target)[0], abs=2e-6)
    assert tuning.reach(target)[1] == pytest.approx(full.reach(target)[1])


def test_tuning_volts_known_answer():
    bench = model_bench()
    grid = bench.sweep_grid()
    line = bench.Tuning({0.35: 5.0e9, 0.85: 4.9e9, 1.35: 4.8e9})
    # 4.905 GHz locks at 0.825 V, on the interval from 0.75 V
    assert bench.tuning_volts(line, [4.905e9], grid) == {0.65, 0.75, 0.85, 0.95}
    # beyond the sweep's end nothing more is needed
    assert bench.tuning_volts(line, [5.5e9], grid) == {0.35}
    assert bench.tuning_volts(line, [4.5e9], grid) == {1.35}
    # beyond the points run so far, around the lock voltage that the end pair extrapolates to
    near = bench.Tuning({0.75: 4.92e9, 0.85: 4.9e9, 0.95: 4.88e9})
    assert bench.tuning_volts(near, [4.95e9], grid) == {0.45, 0.55, 0.65, 0.75}
    assert bench.tuning_volts(near, [4.85e9], grid) == {0.95, 1.05, 1.15, 1.25}
    assert bench.tuning_volts(near, [6.0e9], grid) == {0.35, 0.45, 0.55}


def test_tuning_gives_the_shortfall_beyond_the_sweep_and_never_extends_it():
    bench = model_bench()
    line = bench.Tuning({0.35: 5.0e9, 0.85: 4.9e9, 1.35: 4.8e9})
    assert line.reach(4.9e9)[0] == pytest.approx(0.85, abs=1e-5)
    assert line.reach(5.03e9) == (None, pytest.approx(30e6), 0.35)
    assert line.reach(4.75e9) == (None, pytest.approx(50e6), 1.35)
    for call in (lambda: line.lock(5.03e9), lambda: line(1.40), lambda: line.slope(0.30),
                 lambda: line.reach(float("nan"))):
        with pytest.raises(ValueError):
            call()


def test_drift_case_inside_outside_and_beyond():
    bench = model_bench()
    line = bench.Tuning({0.35: 5.0e9, 0.85: 4.9e9, 1.35: 4.8e9})
    window = (0.4638, 1.25)
    volts, text = bench.drift_case(line, 4.9e9, 0.9, 1.8, window)
    assert volts == pytest.approx(0.85, abs=1e-5) and "high edge" not in text and "low edge" in text

    # a real lock past the window's high edge
    volts, text = bench.drift_case(line, 4.81e9, 0.9, 1.8, window)
    assert volts > 1.25 and "-" in text.split("mV")[0]

    # beyond the sweep: counted at the rail, never better than the end of the sweep
    volts, text = bench.drift_case(line, 5.03e9, 0.9, 1.8, window)
    assert volts == 0.0 and "30.0 MHz short at 0.35 V" in text
    volts, text = bench.drift_case(line, 4.75e9, 0.9, 1.8, window)
    assert volts == 1.8 and "50.0 MHz short at 1.35 V" in text


def test_tuning_refuses_a_curve_that_turns():
    with pytest.raises(ValueError):
        model_bench().Tuning({0.45: 5.0e9, 0.85: 4.9e9, 1.25: 4.95e9})


def test_window_levels_edit_the_comparator_deck():
    deck = (ROOT / "benches" / "wincmp.sp").read_text()
    text = blocks.WindowLevels((17, 44), 1.8)(deck)
    lines = text.splitlines()
    assert "let levels[0] = 0.478125" in lines
    assert "let levels[1] = 1.237500" in lines and "let levels[2] = 1.237500" in lines
    assert "let nominal = 0" in lines
    ref = lines.index("  let refv = v(ref)")
    assert lines[ref + 1] == "  echo dac_ref_v = $&refv"
    assert text.count("echo dac_ref_v") == 1
    assert blocks.WindowLevels((17, 44), 1.8) == blocks.WindowLevels((17, 44), 1.8)


@pytest.mark.parametrize("text", [
    "title\n.control\nlet levels[0] = 0.45\nwhile k < 3\nend\n.endc\n",     # no nominal switch, too few levels
    (ROOT / "benches" / "wincmp.sp").read_text().replace("let nominal = v(mm) lt 0.5", "let nominal = 1"),
    (ROOT / "benches" / "wincmp.sp").read_text().replace("let refv = v(ref)", "let refv = v(dac)"),
])
def test_window_levels_refuse_a_deck_they_cannot_edit(text):
    with pytest.raises(ValueError):
        blocks.WindowLevels((17, 44), 1.8)(text)


def window_run(monkeypatch, found):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    def deck(name, folder, params=None, wanted=(), edit=None, sample=None):
        if found is None:
            raise RuntimeError("benches/wincmp.sp is missing")
        return found

    monkeypatch.setattr(blocks, "corner_deck", deck)
    return blocks.window_thresholds("run", (17, 44))


def test_window_thresholds_known_answer(monkeypatch):
    found = {"above_mv": [14.37, 14.22, 14.22], "below_mv": [-14.28, -14.23, -14.23],
             "dac_ref_v": [0.478077, 1.23739, 1.23739]}
    result = window_run(monkeypatch, found)
    assert result[17] == {"ref_v": 0.478077, "above_mv": 14.37, "below_mv": -14.28}
    assert result[44]["above_mv"] == 14.22


@pytest.mark.parametrize("found", [
    None,                                                                                     # no deck
    {"above_mv": [14.37, 14.22], "below_mv": [-14.28, -14.23, -14.23], "dac_ref_v": [0.478, 1.237, 1.237]},
    {"above_mv": [14.37, 14.22, 14.22], "below_mv": [-14.28, -14.23, -14.23], "dac_ref_v": [0.9, 1.237, 1.237]},
])
def test_window_thresholds_refuse_a_missing_or_garbled_figure(monkeypatch, found):
    with pytest.raises((RuntimeError, ValueError)):
        window_run(monkeypatch, found)


def test_window_thresholds_fail_when_the_deck_prints_none(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_runs", {})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(blocks.ngspice, "run_block_deck",
                        lambda deck, folder, header, netlist, params=None, wanted=(): {"above_mv": [14.0] * 3})
    with pytest.raises(ValueError):
        blocks.window_thresholds(tmp_path, (17, 44))


def test_release_sweep_cuts_the_toggle_check_and_shortens_the_runs():
    text = blocks.release_sweep((ROOT / "benches" / "release.sp").read_text())
    runs = [line.split() for line in text.splitlines() if line.strip().startswith("tran ")]
    assert len(runs) == 1
    assert blocks.spice_number(runs[0][2]) == pytest.approx(blocks.RELEASE_STOP_S)
    assert blocks.spice_number(runs[0][4]) == pytest.approx(blocks.RELEASE_STEP_S)
    assert "toggle_ratio" not in text
    assert "release_early_ps" in text and "release_late_ps" in text
    assert "if bad > 0" in text
    lines = [line.strip() for line in text.splitlines()]
    error = lines.index("let error = t_fb - t_cmp")
    assert lines[error + 1:error + 3] == ["let first_fb_ps = (t_fb - t_rel) * 1e12", 'echo "first_fb_ps = $&first_fb_ps"']
    assert lines.index("end", error) < lines.index("if bad > 0")


GARBLED_RELEASE = [
    "title\n.control\ntran 5p 24n 0 5p\nif bad > 0\nquit 1\nend\n.endc\n",                    # no phase loop
    "title\n.control\nwhile count < 8\ntran 5p 24n 0 5p\nend\nquit\n.endc\n",                 # no check after it
    "title\n.control\nwhile count < 8\ntran 5p 24n 10n 5p\nend\nif bad > 0\nend\n.endc\n",    # late start
    "title\n.control\nwhile count < 8\ntran 5p 12n 0 5p\nend\nif bad > 0\nend\n.endc\n",      # ends too soon
    "title\n.control\nwhile count < 8\nlet x = 1\nend\nif bad > 0\nend\n.endc\n",             # no transient
    "title\n.control\nwhile count < 8\ntran 5p 24n 0 5p\nend\nif bad > 0\nend\n.endc\n",      # no error taken
]


@pytest.mark.parametrize("text", GARBLED_RELEASE)
def test_release_sweep_refuses_a_deck_it_cannot_cut(text):
    with pytest.raises(ValueError):
        blocks.release_sweep(text)


def test_spice_numbers():
    assert blocks.spice_number("24n") == pytest.approx(24e-9)
    assert blocks.spice_number("1.7e-08") == pytest.approx(17e-9)
    assert blocks.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        blocks.spice_number("24x")


def test_corner_deck_runs_the_edited_text(tmp_path, monkeypatch):
    (tmp_path / "release.sp").write_text("title\ntran 5p 24n 0 5p\n")
    monkeypatch.setattr(blocks, "BENCHES", tmp_path)
    monkeypatch.setattr(blocks, "_runs", {})
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    seen = []

    def run(deck, folder, header, netlist, params=None, wanted=()):
        seen.append((Path(deck).name, Path(deck).read_text()))
        return {"release_early_ps": [-1.0]}

    monkeypatch.setattr(blocks.ngspice, "run_block_deck", run)
    blocks.corner_deck("release", tmp_path / "run", edit=lambda text: text.replace("24n", "17n"))
    blocks.corner_deck("release", tmp_path / "run")
    assert seen == [("release.sp", "title\ntran 5p 17n 0 5p\n"), ("release.sp", "title\ntran 5p 24n 0 5p\n")]


def test_pump_operating_points_drops_only_the_wake_runs():
    deck = (ROOT / "benches" / "cp.sp").read_text()
    text = blocks.pump_operating_points(deck)
    assert text.splitlines()[0] == deck.splitlines()[0]
    assert not [line for line in text.splitlines() if line.strip().startswith("tran ")]
    assert "wake" not in "\n".join(text.splitlines()[1:])
    assert 'echo "icp_ua = $icp_at"' in text
    assert text.count("\nop\n") + text.count(" op\n") == deck.count("\nop\n") + deck.count(" op\n")


GARBLED_PUMP = [
    "title\n.control\nop\necho icp_ua = 1\n.endc\n",                                                # no wake loop
    "title\n.control\nforeach n $wake_names\ntran 1n 1u\nend\ntran 1n 1u\necho icp_ua = 1\n.endc\n",  # a second run
    "title\n.control\nforeach n $wake_names\ntran 1n 1u\nend\n.endc\n",                            # no pump current
]


@pytest.mark.parametrize("text", GARBLED_PUMP)
def test_pump_operating_points_refuses_a_deck_it_cannot_cut(text):
    with pytest.raises(ValueError):
        blocks.pump_operating_points(text)


OSC_LINES = ["odilc oscillator", ".param code=0", "vctrl vctrl 0 {vctrl_v}", ".control", "set num_threads=1",
             "alterparam code=16", "reset", "op", "ac lin 401 3.5g 6.5g", "echo startup_ratio 1", "destroy all",
             "foreach c 0 1 2", "  alterparam code=$c", "  reset", "  tran 1p 7.5n 5n 3.5p",
             "  wrdata code_{$c}.txt vp vn", "  destroy all", "end", "quit", ".endc", ".end"]


class FakeOsc:
    def __init__(self, lines, real):
        self.lines = lines
        self.without_margin = real.without_margin

    def deck_lines(self):
        return list(self.lines)


def osc_deck(tmp_path, monkeypatch, lines, groups):
    bench = model_bench()
    real = bench.bench_module("osc")
    monkeypatch.setattr(bench, "bench_module", lambda name: FakeOsc(lines, real))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return bench.write_osc_deck(tmp_path, groups).read_text().splitlines()


def code_loop(temp, volts, codes):
    return [f"alterparam vctrl_v={volts:.4f}", "foreach c " + codes, "  alterparam code=$c", "  reset",
            f"  option temp={temp}", "  tran 1p 7.5n 5n 3.5p",
            f"  wrdata t{temp}_v{int(round(volts * 1000)):04d}_code_{{$c}}.txt vp vn", "  destroy all", "end"]


def test_osc_deck_repeats_the_code_loop_for_each_voltage(tmp_path, monkeypatch):
    text = osc_deck(tmp_path, monkeypatch, OSC_LINES, {125.0: {1.25: {3}, 0.45: {8, 5}}})
    assert ".temp 125" in text
    start = text.index(".control")
    assert text[start:] == ([".control", "set num_threads=1"] + code_loop(125, 0.45, "5 8")
                            + code_loop(125, 1.25, "3") + ["quit", ".endc", ".end"])


def test_osc_deck_runs_every_temperature_without_the_margin_check(tmp_path, monkeypatch):
    text = osc_deck(tmp_path, monkeypatch, OSC_LINES, {125.0: {0.9: {4}}, -40.0: {0.9: {0, 16}}, 27.0: {0.85: {9}}})
    assert ".temp -40" in text and ".param vctrl_v=0.8500" in text
    assert not {"op", "reset", "alterparam code=16"} & set(text[:text.index("foreach c 0 16") - 1])
    start = text.index(".control")
    assert text[start:] == ([".control", "set num_threads=1"] + code_loop(-40, 0.9, "0 16") + code_loop(27, 0.85, "9")
                            + code_loop(125, 0.9, "4") + ["quit", ".endc", ".end"])


@pytest.mark.parametrize("lines", [
    [line for line in OSC_LINES if not line.startswith("foreach")],
    [line for line in OSC_LINES if "wrdata" not in line],
    OSC_LINES[:16] + OSC_LINES[15:],
    [line for line in OSC_LINES if line != "  reset"],
])
def test_osc_deck_refuses_a_deck_it_cannot_repeat(tmp_path, monkeypatch, lines):
    with pytest.raises((RuntimeError, ValueError)):
        osc_deck(tmp_path, monkeypatch, lines, {27.0: {0.85: {8}}})


def test_pump_wake_runs_keep_only_the_enable_runs():
    deck = (ROOT / "benches" / "cp.sp").read_text()
    text = blocks.pump_wake_runs(deck)
    assert "set wake_names = ( en_up en_dn )" in text
    assert "wake_hold" not in text
    assert 'echo "wake_ns = $&val"' in text
    assert len(text.splitlines()) == len(deck.splitlines()) - 2


@pytest.mark.parametrize("line", [
    "set wake_names = ( hold_up en_up en_dn )",     # enable runs not first
    "set wake_names = ( hold_up hold_dn )",         # no enable run
    "set wake_list = ( en_up en_dn )",              # no list of wake runs
])
def test_pump_wake_runs_refuse_a_list_they_cannot_cut(line):
    text = f"title\n.control\n{line}\nforeach name $wake_names\nend\n.endc\n"
    with pytest.raises(ValueError):
        blocks.pump_wake_runs(text)


def test_wake_count_follows_the_rtl(tmp_path):
    cycles = model_bench().logic_wake_cycles(tmp_path)
    wait = cycles["wake_cycles_reset"]
    assert cycles["osc_en_cycles"] == 3
    assert cycles["dac_release_cycles"] == cycles["osc_en_cycles"] + wait
    assert cycles["divider_release_cycles"] == cycles["dac_release_cycles"] + 1


def test_wake_timeline_waits_for_the_slowest_start():
    bench = model_bench()
    cycles = {"osc_en_cycles": 3, "dac_release_cycles": 23, "divider_release_cycles": 24}
    times, close = bench.wake_timeline(cycles, refbuf=0.3e-9, first_feedback=6.9e-9, pump_wake=150e-9, startup=60e-9)
    assert times["divider_release"] == pytest.approx(24 * 2 / 150e6 + 1 / 150e6 + 0.3e-9)
    assert close == pytest.approx(times["divider_release"] + 6.9e-9)
    _, slow_pump = bench.wake_timeline(cycles, refbuf=0.3e-9, first_feedback=6.9e-9, pump_wake=400e-9, startup=60e-9)
    assert slow_pump == pytest.approx(3 * 2 / 150e6 + 400e-9)


def test_oscillator_start_up_without_its_deck_fails(monkeypatch):
    bench = model_bench()
    monkeypatch.setattr(bench, "bench_module", lambda name: object())
    with pytest.raises(RuntimeError):
        bench.oscillator_startup(Path("run"))
