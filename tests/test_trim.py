"""The pump's trim state: its fit and the loop model that carries it."""

import numpy as np
import pytest
from scipy.linalg import expm

from model import blocks, loop, trim

# about the tt figures of the cp_trim deck: C/V at the first two comparisons, then the recurrence
TT = trim.Trim(gain=1.10e-13, next=2.61e-13, pole_sum=1.31, pole_product=0.4435)


def test_response_follows_the_recurrence():
    charge = TT.response(5)
    assert charge[:2] == pytest.approx([1.10e-13, 2.61e-13])
    assert charge[2] == pytest.approx(1.31 * 2.61e-13 - 0.4435 * 1.10e-13)
    assert charge[4] == pytest.approx(1.31 * charge[3] - 0.4435 * charge[2])


@pytest.mark.parametrize("known", [
    TT,
    trim.Trim(gain=5.1e-14, next=2.1e-13, pole_sum=1.4844, pole_product=0.5512),   # poles nearly real
    trim.Trim(gain=1.0e-13, next=1.1e-13, pole_sum=1.2, pole_product=0.35),        # 3e-13 0.7^j - 2e-13 0.5^j
])
def test_fit_known_answer(known):
    step = 3e-3
    found = trim.fit(known.response(30) * step, step)
    assert found.gain == pytest.approx(known.gain, rel=1e-6)
    assert found.next == pytest.approx(known.next, rel=1e-6)
    assert found.pole_sum == pytest.approx(known.pole_sum, rel=1e-6)
    assert found.pole_product == pytest.approx(known.pole_product, rel=1e-6)
    assert found.misfit < 1e-6 * np.max(np.abs(known.response(30)))


def test_fit_separates_the_settled_level():
    # the pump as run with its replica follower at tt: a short reply, then the output's own slope
    known = trim.Trim(gain=-1.6e-14, next=-1.0e-15, pole_sum=0.3, pole_product=0.02, level=-1.0e-15)
    step = 3e-3
    found = trim.fit(known.response(30) * step, step)
    assert found.level == pytest.approx(known.level, rel=1e-5)
    assert found.gain == pytest.approx(known.gain, rel=1e-5)
    assert found.total() == pytest.approx(known.total(), rel=1e-4)


def test_fit_takes_noise_under_the_floor():
    # a reply ten times the floor, with noise of a fifth of the floor every fourth comparison
    known = trim.Trim(gain=1e-13, next=2e-14, pole_sum=0.4, pole_product=0.04, level=-2e-15)
    charges = known.response(30)
    charges[::4] += 0.2 * trim.FLOOR
    found = trim.fit(charges * 3e-3, 3e-3)
    assert found.misfit <= trim.FLOOR
    assert np.all(np.abs(found.poles()) < 1)
    assert found.gain == pytest.approx(known.gain, rel=0.05)


def test_fit_reads_a_falling_step_the_same():
    found = trim.fit(-TT.response(30) * 3e-3, -3e-3)
    assert found.gain == pytest.approx(TT.gain, rel=1e-6)
    assert found.pole_product == pytest.approx(TT.pole_product, rel=1e-6)


@pytest.mark.parametrize("charges, step", [
    (np.ones(5) * 1e-16, 3e-3),                       # too short
    (np.r_[np.ones(29), np.nan] * 1e-16, 3e-3),       # not finite
    (TT.response(30) * 3e-3, 0.0),                    # no step
    (np.zeros(30), 3e-3),                             # no charge
    (1e-16 * 1.05 ** np.arange(30), 3e-3),            # grows
    (TT.response(30)[::-1] * 3e-3, 3e-3),             # has not settled
    (1e-13 * np.sin(np.arange(30) * 2.0), 3e-3),       # rings without decay
])
def test_fit_refuses_garbled_responses(charges, step):
    with pytest.raises(ValueError):
        trim.fit(charges, step)


def test_loop_without_trim_gives_the_same_response():
    plain = loop.Loop()
    for other in (loop.Loop(trim_pole_sum=1.31, trim_pole_product=0.4435), loop.Loop(**trim.Trim(0, 0, 0, 0).loop_fields())):
        assert not other.trimmed
        assert np.array_equal(loop.phase_step(other), loop.phase_step(plain))
        assert np.array_equal(loop.response(other, [3e-3, 1e-3, 2e-11], 300), loop.response(plain, [3e-3, 1e-3, 2e-11], 300))
        assert loop.closed_loop_poles(other) == loop.closed_loop_poles(plain)
        assert loop.relock(other) == loop.relock(plain)


def brute_force(system, start, cycles):
    """The plain loop, with the trim's charge added at each edge as the sum over all earlier steps of v(C2)."""
    a = 1 / (system.r1 * system.c1)
    b = 1 / (system.r1 * system.c2)
    g = system.kvco / (system.n * system.f_ref)
    flow = np.array([[-a, a, 0], [b, -b, 0], [0, -g, 0]])
    before, after = expm(flow * system.latency), expm(flow * (system.period - system.latency))
    shape = trim.response(system.trim_gain, system.trim_next, system.trim_pole_sum, system.trim_pole_product, cycles)
    shape = shape + system.trim_level
    state, last, steps, errors = np.array(start, dtype=float), start[1], [], []
    for k in range(cycles):
        errors.append(state[2])
        steps.append(state[1] - last)
        last = state[1]
        # a trim at rest at the start's v(C2) already keeps its settled level for it
        charge = sum(shape[j] * steps[k - j] for j in range(k + 1)) + system.trim_level * start[1]
        state = before @ state
        state[1] += (system.icp * errors[-1] + charge) / system.c2
        state = after @ state
    return np.array(errors)


@pytest.mark.parametrize("known", [TT, trim.Trim(gain=-1.7e-14, next=-1e-15, pole_sum=0.2, pole_product=0.01, level=-1e-15)])
def test_trimmed_loop_matches_the_sum_over_earlier_steps(known):
    system = loop.Loop(**known.loop_fields())
    assert system.trimmed
    for start in ([0.0, 0.0, -30e-12], [5e-3, 5e-3, 0.0], [2e-3, -1e-3, 1e-11]):
        assert loop.response(system, start, 150) == pytest.approx(brute_force(system, start, 150), abs=1e-18)


def test_trim_moves_the_phase_step_response():
    plain, trimmed = loop.phase_step(loop.Loop()), loop.phase_step(loop.Loop(**TT.loop_fields()))
    assert trimmed[:2] == pytest.approx(plain[:2], abs=1e-18)
    assert np.max(np.abs(trimmed - plain)) > 1e-12
    assert len(loop.closed_loop_poles(loop.Loop(**TT.loop_fields()))) > len(loop.closed_loop_poles(loop.Loop()))


def test_loop_refuses_a_trim_that_grows():
    with pytest.raises(ValueError):
        loop.Loop(trim_gain=1e-13, trim_next=1e-13, trim_pole_sum=2.1, trim_pole_product=1.1)
    with pytest.raises(ValueError):
        loop.Loop(trim_gain=float("nan"))


def deck_run(monkeypatch, tmp_path, found):
    monkeypatch.setattr(blocks, "_runs", {})
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(blocks.ngspice, "run_block_deck",
                        lambda deck, folder, header, netlist, params=None, wanted=(): found)
    return blocks.pump_trim(tmp_path, 4, 0.789)


def test_pump_trim_reads_the_deck(monkeypatch, tmp_path):
    charges = TT.response(30) * 3e-3 * 1e15
    found = deck_run(monkeypatch, tmp_path, {"trim_q_fc": list(charges), "trim_dv_mv": [3.0]})
    assert found.gain == pytest.approx(TT.gain, rel=1e-6)
    assert found.pole_sum == pytest.approx(TT.pole_sum, rel=1e-6)


@pytest.mark.parametrize("found", [
    {"trim_dv_mv": [3.0]},                                             # no charges
    {"trim_q_fc": [0.3, 0.8, 0.9, 0.8, 0.7, 0.5, 0.4, 0.3, 0.2]},       # no step
    {"trim_q_fc": [0.3, 0.8, 0.9], "trim_dv_mv": [3.0]},               # too few charges
    {"trim_q_fc": [0.3] * 30, "trim_dv_mv": [3.0, 3.0]},               # two steps
])
def test_pump_trim_fails_on_a_missing_echo(monkeypatch, tmp_path, found):
    with pytest.raises(ValueError):
        deck_run(monkeypatch, tmp_path, found)


def test_pump_trim_fails_without_its_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "_runs", {})
    monkeypatch.setattr(blocks, "BENCHES", tmp_path)
    with pytest.raises(RuntimeError):
        blocks.pump_trim(tmp_path, 4, 0.789)


# the frequency view

def test_untrimmed_impedance_is_the_filters():
    plain = loop.Loop()
    freq = np.geomspace(1e3, 70e6, 50)
    assert np.array_equal(loop.impedance(plain, freq), loop.filter_impedance(plain, freq))
    assert np.array_equal(loop.trim_admittance(plain, freq), np.zeros(50))


def test_trim_is_a_negative_capacitance_below_its_poles():
    system = loop.Loop(c2=10e-12, **TT.loop_fields())
    total = TT.total()
    assert total == pytest.approx(np.sum(TT.response(400)), rel=1e-9)
    smaller = loop.Loop(c2=10e-12 - total)
    for f in (1e3, 1e5):
        assert loop.impedance(system, f) == pytest.approx(loop.filter_impedance(smaller, f), rel=1e-3)


def test_trimmed_margin_is_the_open_loop_phase():
    system = loop.Loop(**TT.loop_fields())
    fc = loop.crossover(system)
    assert np.abs(loop.open_loop(system, fc)) == pytest.approx(1.0, rel=1e-6)
    assert loop.phase_margin(system) == pytest.approx(180 + np.degrees(np.angle(loop.open_loop(system, fc))), abs=1e-6)
    assert loop.phase_margin(system) != pytest.approx(loop.phase_margin(loop.Loop()), abs=0.1)


def test_a_trim_without_memory_takes_its_charge_off_c2():
    # one cycle's charge g d[k] and nothing after it: at the loop's frequencies a C2 smaller by g
    g = 0.2e-12
    fast = loop.Loop(trim_gain=g)
    smaller = loop.Loop(c2=loop.Loop().c2 - g)
    assert loop.bandwidth(fast) == pytest.approx(loop.bandwidth(smaller), rel=0.02)
    assert loop.phase_margin(fast) == pytest.approx(loop.phase_margin(smaller), abs=1.0)


def test_describe_names_the_fitted_figures():
    line = trim.Trim(gain=1.1e-13, next=2.6e-13, pole_sum=1.31, pole_product=0.4435, misfit=1e-15, level=-1e-15).describe()
    assert line.startswith("pump trim: 0.1100 and 0.2600 fC/mV")
    assert "level -0.0010 fC/mV" in line and line.endswith("(cp_trim deck)")
