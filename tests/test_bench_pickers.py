"""Figures that the osc and divider benches pick from their runs."""

import importlib.util
from pathlib import Path

import pytest

from model import measure

ROOT = Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_worst_quadrature_takes_the_larger_magnitude_in_either_order():
    assert measure.worst_quadrature_deg([-2.9, 1.2]) == pytest.approx(2.9)
    assert measure.worst_quadrature_deg([1.2, -2.9]) == pytest.approx(2.9)
    assert measure.worst_quadrature_deg([0.4, 3.1]) == pytest.approx(3.1)


@pytest.mark.parametrize("errors", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_worst_quadrature_refuses_garbled_input(errors):
    with pytest.raises(ValueError):
        measure.worst_quadrature_deg(errors)


def tuning_grid(osc, top, slope):
    """Frequencies of each code at the window's points: f = top - 47 MHz per code + slope * (v - 0.85)."""
    return {v: {code: {"f": top - 47e6 * code + slope * (v - 0.85)} for code in osc.CODES}
            for v in osc.WINDOW}


def test_osc_crossing_point_known_answer():
    osc = bench("osc")
    # code 8 gives 4.81 GHz at 0.85 V and falls 200 MHz/V, so 4.8 GHz lies 50 mV above the centre
    code, volts = osc.crossing_point(tuning_grid(osc, 5.186e9, -200e6))
    assert code == 8
    assert volts == pytest.approx(0.90, abs=1e-9)


@pytest.mark.parametrize("top, code_expected, volts_expected", [
    (5.1796e9, 8, 0.868),   # code 8 crosses 18 mV above the centre, code 9 far below
    (5.2195e9, 9, 0.8325),  # code 9 crosses 17.5 mV below the centre, code 8 far above
])
def test_osc_crossing_point_prefers_the_crossing_nearest_the_centre(top, code_expected, volts_expected):
    osc = bench("osc")
    code, volts = osc.crossing_point(tuning_grid(osc, top, -200e6))
    assert code == code_expected
    assert volts == pytest.approx(volts_expected, abs=1e-6)


def test_osc_crossing_point_without_a_crossing_fails():
    osc = bench("osc")
    grid = {v: {code: {"f": 6e9} for code in osc.CODES} for v in osc.WINDOW}
    with pytest.raises(ValueError):
        osc.crossing_point(grid)
