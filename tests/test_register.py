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


def short_run(offset, delay=45e-12, late=0.0, period=312.5e-12):
    """A rising and a falling reference, a setup_rise test whose d rises `offset` before the strobe falls,
    and a closing preset cut half a period in, as the bench's deck ends. q follows each strobe fall after
    `delay`, and `late` more in the test, on every bit."""
    time = np.arange(0, 3.5 * period, 0.5e-12)

    def ramp(at):
        return VDD * np.clip((time - at) / 10e-12 + 0.5, 0, 1)

    clk = sum(ramp((cycle + 0.25) * period) - ramp((cycle + 0.75) * period) for cycle in range(3)) + ramp(3.25 * period)
    table = {"time": time, "clk": clk, "rst_n": np.full(time.size, VDD)}
    for bit in range(register.BITS):
        table[f"d{bit}"] = ramp(0.1 * period) - ramp(1.1 * period) + ramp(2.75 * period - offset)
        table[f"q{bit}"] = (ramp(0.75 * period + delay) - ramp(1.75 * period + delay)
                            + ramp(2.75 * period + delay + late))
    plan = [("reference", 1, None), ("reference", 0, None), ("setup_rise", 1, None), ("preset", 1, None)]
    return table, plan


def test_timing_reads_a_run_that_ends_inside_its_closing_preset():
    table, plan = short_run(20e-12)
    results, nominal = register.timing(table, plan, 0, 312.5e-12, VDD)
    assert len(nominal) == 2 * register.BITS
    assert list(nominal.values()) == pytest.approx([45e-12] * len(nominal), abs=0.2e-12)
    measured, passed = zip(*results["setup_rise"])
    assert measured == pytest.approx([20e-12] * register.BITS, abs=0.5e-12)
    assert set(passed) == {1}
    table, plan = short_run(-20e-12, late=10e-12)
    failed, _ = register.timing(table, plan, 0, 312.5e-12, VDD)
    assert {ok for _, ok in failed["setup_rise"]} == {0}


def test_a_test_cycle_without_its_strobe_fall_fails():
    table, plan = short_run(20e-12)
    cut = {name: wave[table["time"] < 2.7 * 312.5e-12] for name, wave in table.items()}
    with pytest.raises(register.spice.SimulationError):
        register.timing(cut, plan, 0, 312.5e-12, VDD)


def test_the_deck_ends_where_the_last_test_window_closes():
    from pathlib import Path
    env = register.spice.Env(Path("header"), Path("netlist"), Path("."), "tt", VDD, 25.0, {"fwck": 3.2e9})
    offsets = {kind: np.zeros(register.BITS) for kind in register.TESTS}
    plan = register.test_plan(offsets, offsets)
    body, cycles = register.deck(env, [], plan, register.SHIFT_GUESS)
    stop = float(next(line for line in body.splitlines() if line.startswith(".tran")).split()[2])
    assert plan[-1][0] == "preset" and cycles == len(plan)
    assert stop == pytest.approx((len(plan) - 2 + 1.5) * 312.5e-12, abs=1e-15)


def test_the_deck_takes_its_step_ceiling():
    from pathlib import Path
    env = register.spice.Env(Path("header"), Path("netlist"), Path("."), "tt", VDD, 25.0, {"fwck": 3.2e9})
    offsets = {kind: np.zeros(register.BITS) for kind in register.TESTS}
    body, _ = register.deck(env, [], register.test_plan(offsets, offsets), register.SHIFT_GUESS, 2e-12)
    tran = next(line for line in body.splitlines() if line.startswith(".tran"))
    assert float(tran.split()[4]) == pytest.approx(2e-12)
    assert register.MAX_STEPS_S[-1] == pytest.approx(1e-12)
