import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import band


def direct_fit(c_low, c_high, inductance, points=20001):
    c = np.linspace(c_low, c_high, points)
    f = band.frequency(inductance, c)
    slope, offset = np.polyfit(c, f, 1)
    residual = f - (slope * c + offset)
    return 1.0 - np.sum(residual**2) / np.sum((f - f.mean()) ** 2)


# closed form against a dense least-squares fit

@pytest.mark.parametrize("ratio", [1.01, 1.2, 1.3659, 2.0, 10.0])
@pytest.mark.parametrize("inductance", [0.47e-9, 1.2e-9])
def test_closed_form_matches_direct_fit(ratio, inductance):
    c_low = 0.78e-12
    expected = direct_fit(c_low, ratio * c_low, inductance)
    assert band.r_squared_span(c_low, ratio * c_low) == pytest.approx(expected, abs=1e-3 * (1 - expected))


def test_flat_span_is_linear():
    assert band.r_squared_span(1e-12, 1.000001e-12) == pytest.approx(1.0, abs=1e-12)


def test_series_and_direct_branches_meet():
    just_below = band.tuning_r_squared(0.2 * (1 - 1e-13))
    just_above = band.tuning_r_squared(0.2 * (1 + 1e-13))
    assert just_below == pytest.approx(just_above, abs=1e-12)


def test_tuning_range_table():
    # Table 1 and Figure 33 of the reference thesis, Section 4.6
    assert band.r_squared_span(*band.tuning_range_span(6.5e9, 0.15)) == pytest.approx(0.997, abs=5e-4)
    assert band.r_squared_span(*band.tuning_range_span(200e6, 0.15)) == pytest.approx(0.997, abs=5e-4)
    assert band.r_squared_span(*band.tuning_range_span(6.5e9, 0.25)) == pytest.approx(0.99, abs=1e-3)


# chosen bank

def test_pick_bank_hits_span():
    bank = band.pick_bank(1.2e-9, 4.45e9, 5.20e9)
    assert bank.c_fixed == pytest.approx(1 / (4 * np.pi**2 * 1.2e-9 * 5.20e9**2), rel=1e-12)
    assert bank.c_fixed == pytest.approx(0.7806e-12, rel=1e-3)
    assert bank.unit == pytest.approx(17.83e-15, rel=1e-3)
    assert bank.frequencies[0] == pytest.approx(5.20e9, rel=1e-12)
    assert bank.frequencies[-1] == pytest.approx(4.45e9, rel=1e-12)
    assert bank.steps[0] == pytest.approx(58.4e6, rel=5e-3)
    assert bank.steps[-1] == pytest.approx(37.7e6, rel=5e-3)


def test_seventeen_codes_below_closed_form():
    bank = band.pick_bank(1.2e-9, 4.45e9, 5.20e9)
    assert bank.r_squared == pytest.approx(0.99637, abs=1e-5)
    assert bank.r_squared_codes == pytest.approx(0.99596, abs=1e-5)


def test_tank_margin_picks_nearer_edge():
    assert band.tank_margin(4.45e9, 5.20e9, 4.70e9, 4.90e9) == pytest.approx(4.70 / 4.45 - 1)
    assert band.tank_margin(4.45e9, 5.00e9, 4.70e9, 4.90e9) == pytest.approx(1 - 4.90 / 5.00)


def test_overlap_of_varactor_span():
    bank = band.pick_bank(1.2e-9, 4.45e9, 5.20e9)
    assert band.overlap_pct(bank, bank.unit) == pytest.approx(0.0, abs=1e-6)
    assert band.overlap_pct(bank, band.varactor_span(bank, 2.5)) == pytest.approx(150.0, abs=2.0)
    assert band.overlap_pct(bank, 0.5 * bank.unit) < 0


def test_kvco_grows_with_frequency():
    bank = band.pick_bank(1.2e-9, 4.45e9, 5.20e9)
    gain = band.kvco(bank, band.varactor_span(bank), 0.8)
    assert np.all(np.diff(gain) < 0)
    assert gain[8] == pytest.approx(2.5 * np.mean(bank.steps[7:9]) / 0.8, rel=0.01)


# garbled input

@pytest.mark.parametrize("call", [
    lambda: band.frequency(-1.2e-9, 1e-12),
    lambda: band.frequency(1.2e-9, np.array([])),
    lambda: band.capacitance(1.2e-9, np.nan),
    lambda: band.r_squared_span(1e-12, 1e-12),
    lambda: band.r_squared_span(2e-12, 1e-12),
    lambda: band.r_squared_span(np.nan, 1e-12),
    lambda: band.tuning_r_squared(np.array([])),
    lambda: band.field_map(1.2e-9, np.array([]), np.array([1e-14])),
    lambda: band.pick_bank(1.2e-9, 5.2e9, 4.45e9),
    lambda: band.pick_bank(0.0, 4.45e9, 5.2e9),
    lambda: band.code_frequencies(1.2e-9, 1e-12, 1e-14, units=1),
    lambda: band.tank_margin(4.45e9, 5.2e9, 4.3e9, 4.9e9),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()
