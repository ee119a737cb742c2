import sys
from pathlib import Path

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
    def deck(name, folder, params=None, wanted=(), edit=None):
        return {"release_early_ps": [-310.0], "release_late_ps": [120.0]}

    monkeypatch.setattr(blocks, "corner_deck", deck)
    assert blocks.release_error(tmp_path) == (pytest.approx(310e-12), "release deck")

    def swapped(name, folder, params=None, wanted=(), edit=None):
        return {"release_early_ps": [120.0], "release_late_ps": [-310.0]}

    monkeypatch.setattr(blocks, "corner_deck", swapped)
    assert blocks.release_error(tmp_path)[0] == pytest.approx(310e-12)


def test_missing_decks_leave_the_allowance(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "corner_deck", lambda *args, **kwargs: None)
    monkeypatch.setattr(blocks, "prints", lambda *args: False)
    assert blocks.release_error(tmp_path) == (blocks.RELEASE_S, "allowance (no release deck)")
    assert blocks.precharge_error(tmp_path)[0] == blocks.C1_ERROR_V
    assert blocks.pump_wake(tmp_path)[0] == blocks.PUMP_WAKE_S
    icp, source = blocks.pump_current(tmp_path, 7, 0.85, 1.8, 12e3)
    assert icp == pytest.approx(210e-6)
    assert source.startswith("allowance")
    with pytest.raises(RuntimeError):
        blocks.filter_values(tmp_path)


def test_precharge_error_is_the_worst_of_the_decks(tmp_path, monkeypatch):
    figures = {"precharge": {"c1_error_mv": [-1.9], "c1_standby_mv": [7.0]}, "wincmp": {"precharge_err_mv": [0.8]},
               "dac": {"precharge_err_mv": [1.2]}}
    monkeypatch.setattr(blocks, "prints", lambda *args: True)
    monkeypatch.setattr(blocks, "corner_deck", lambda name, *args, **kwargs: figures[name])
    assert blocks.precharge_error(tmp_path) == (pytest.approx(1.9e-3), "precharge deck and wincmp deck and dac deck")
    figures["precharge"]["c1_error_mv"] = [0.5]
    assert blocks.precharge_error(tmp_path)[0] == pytest.approx(1.2e-3)
    figures["dac"] = {"offset_mv": [4.0]}
    with pytest.raises(ValueError):
        blocks.precharge_error(tmp_path)


def test_prints_reads_the_deck():
    assert blocks.prints("lpf", "c2_pf")
    assert not blocks.prints("lpf", "icp_ua")
    assert not blocks.prints("nokit", "c2_pf")


def test_garbled_deck_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "corner_deck", lambda *args, **kwargs: {"release_early_ps": [], "release_late_ps": []})
    with pytest.raises(ValueError):
        blocks.release_error(tmp_path)
