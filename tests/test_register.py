import numpy as np
import pytest

from strobe_dll import register

VDD = 0.7


def test_boundary_halfway_between_the_nearest_results():
    assert register.boundary([-6e-12, -2e-12, 1e-12, 5e-12], [0, 0, 1, 1]) == pytest.approx(-0.5e-12)
    assert register.boundary([5e-12, 1e-12, -6e-12, -2e-12], [1, 1, 0, 0]) == pytest.approx(-0.5e-12)


@pytest.mark.parametrize("offsets, passed", [
    ([1e-12, 2e-12], [1, 1]),
    ([1e-12, 2e-12], [1, 0]),
    ([1e-12, 2e-12, 3e-12], [0, 1, 0]),
    ([1e-12, np.nan], [0, 1]),
    ([1e-12, 2e-12], [0]),
    ([1e-12, 2e-12], [0, 2]),
])
def test_boundary_rejects_unbracketed_or_garbled_input(offsets, passed):
    with pytest.raises(ValueError):
        register.boundary(offsets, passed)


def step(delay, rising=True, glitch=False):
    time = np.arange(0, 300e-12, 0.5e-12)
    edge = np.clip((time - 100e-12 - delay) / 10e-12 + 0.5, 0, 1)
    q = VDD * (edge if rising else 1 - edge)
    if glitch:
        q = np.where((time > 200e-12) & (time < 215e-12), VDD - q, q)
    return time, q


def test_captured_within_the_pushout_limit():
    time, q = step(30e-12)
    assert register.captured(time, q, 100e-12, 290e-12, True, 28e-12, VDD)
    time, q = step(30e-12, rising=False)
    assert register.captured(time, q, 100e-12, 290e-12, False, 28e-12, VDD)


def test_not_captured_when_late_reversed_or_glitching():
    time, q = step(35e-12)
    assert not register.captured(time, q, 100e-12, 290e-12, True, 28e-12, VDD)
    time, q = step(30e-12)
    assert not register.captured(time, q, 100e-12, 290e-12, False, 28e-12, VDD)
    time, q = step(30e-12, glitch=True)
    assert not register.captured(time, q, 100e-12, 290e-12, True, 28e-12, VDD)


def test_a_plan_without_references_opens_with_a_clearing_preset():
    offsets = {kind: np.zeros(register.BITS) for kind in register.TESTS}
    full = register.test_plan(offsets, offsets)
    short = register.test_plan(offsets, offsets, references=False)
    assert [kind for kind, _, _ in full[:3]] == ["reference"] * 3
    assert short[0] == ("preset", 0, None)
    assert "reference" not in [kind for kind, _, _ in short]
    assert short[1:] == full[3:]


def setup_rise_table(offset, delay=45e-12, period=312.5e-12):
    """A preset cycle, then a setup_rise cycle whose d rises `offset` before the strobe falls and whose q
    follows `delay` after it, on every bit."""
    time = np.arange(0, 2.5 * period, 0.5e-12)
    fall = 1.75 * period

    def ramp(at, rising=True):
        edge = np.clip((time - at) / 10e-12 + 0.5, 0, 1)
        return VDD * (edge if rising else 1 - edge)

    table = {"time": time, "clk": ramp(0.25 * period) - ramp(0.75 * period) + ramp(1.25 * period)
             - ramp(fall) + ramp(2.25 * period), "rst_n": np.full(time.size, VDD)}
    for bit in range(register.BITS):
        table[f"d{bit}"] = ramp(fall - offset)
        table[f"q{bit}"] = ramp(fall + delay)
    return table


def test_timing_takes_given_nominal_delays_for_a_plan_without_references():
    offsets = {kind: np.full(register.BITS, 20e-12) for kind in register.TESTS}
    plan = register.test_plan(offsets, offsets, references=False)[:2]
    nominal = {(bit, level): 45e-12 for bit in range(register.BITS) for level in (0, 1)}
    results, found = register.timing(setup_rise_table(20e-12), plan, 0, 312.5e-12, VDD, nominal)
    assert found == nominal
    measured, passed = zip(*results["setup_rise"])
    assert measured == pytest.approx([20e-12] * register.BITS, abs=0.5e-12)
    assert set(passed) == {1}
    late, _ = register.timing(setup_rise_table(20e-12, delay=60e-12), plan, 0, 312.5e-12, VDD, nominal)
    assert {ok for _, ok in late["setup_rise"]} == {0}
    with pytest.raises(register.spice.SimulationError):
        register.timing(setup_rise_table(20e-12), plan, 0, 312.5e-12, VDD)


def test_the_deck_ends_where_the_last_test_window_closes():
    from pathlib import Path
    env = register.spice.Env(Path("header"), Path("netlist"), Path("."), "tt", VDD, 25.0, {"fwck": 3.2e9})
    offsets = {kind: np.zeros(register.BITS) for kind in register.TESTS}
    plan = register.test_plan(offsets, offsets, references=False)
    body, cycles = register.deck(env, [], plan, register.SHIFT_GUESS)
    stop = float(next(line for line in body.splitlines() if line.startswith(".tran")).split()[2])
    last_test = len(plan) - 2
    assert plan[-1][0] == "preset"
    assert stop == pytest.approx((last_test + 1.5) * 312.5e-12, abs=1e-15)
