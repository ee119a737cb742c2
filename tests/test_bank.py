from pathlib import Path

import pytest

from model import bank

CASES = Path(__file__).parent / "cases"


def test_known_answer_from_a_printed_run():
    # codes 0 to 16 at 10 fF a step, with step 8 to 9 five fF wider
    values = bank.capacitances((CASES / "bank_run_wide_step.log").read_text())
    assert values[0] == 100 and values[16] == 265
    mean = 165 / 16
    assert bank.step_dnl_pct(values) == pytest.approx(100 * (15 - mean) / mean)


def test_equal_steps_give_zero():
    assert bank.step_dnl_pct([50 + 20 * code for code in range(17)]) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("pair", [(4.0, 14.0), (14.0, 4.0), (7.0, 19.0), (19.0, 7.0)])
def test_unequal_steps_in_both_orders(pair):
    # two odd steps among steps of 10 fF, either order, either one the larger departure
    unit_steps = [10.0] * 16
    unit_steps[2], unit_steps[13] = pair
    values = [80.0]
    for step in unit_steps:
        values.append(values[-1] + step)
    mean = sum(unit_steps) / 16
    worst = max(abs(step - mean) for step in pair)
    assert worst > min(abs(step - mean) for step in pair) + 1
    assert bank.step_dnl_pct(values) == pytest.approx(100 * worst / mean)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        bank.capacitances((CASES / "bank_run_garbled.log").read_text())


def test_missing_code_fails():
    text = "\n".join(f"bank_c_ff_{code} = {100 + code}" for code in range(16))
    with pytest.raises(ValueError):
        bank.capacitances(text)


def test_repeated_code_fails():
    text = "\n".join(f"bank_c_ff_{code} = {100 + code}" for code in [*range(17), 5])
    with pytest.raises(ValueError):
        bank.capacitances(text)


def test_falling_step_fails():
    values = [100.0 + 10 * code for code in range(17)]
    values[9] = values[8] - 1
    with pytest.raises(ValueError):
        bank.step_dnl_pct(values)
