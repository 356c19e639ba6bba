import numpy as np
import pytest

from strobe_dll import divider

PERIOD = 312.5e-12
VDD = 0.7
EDGE = 10e-12


def test_tracking_levels():
    levels = divider.expected([], 16)
    assert levels["en_m"].min() == 1 and levels["en_s"].min() == 1
    assert levels["hold_m"].max() == 0
    assert list(np.nonzero(levels["sel"][:, 0])[0]) == [6, 14]
    assert list(np.nonzero(levels["ld"][:, 0])[0]) == [4, 12]
    assert list(np.nonzero(levels["uclk"][:, 0])[0]) == [0, 1, 2, 3, 8, 9, 10, 11]


def test_acquisition_opens_one_edge_and_holds_four_cycles():
    levels = divider.expected(["acq"], 16)
    assert list(np.nonzero(levels["en_m"][8:, 1])[0] + 8) == [8]
    assert list(np.nonzero(levels["en_m"][8:, 0])[0] + 8) == [9]
    assert list(np.nonzero(levels["hold_m"][:, 0])[0]) == [9, 10, 11, 12]
    assert list(np.nonzero(levels["hold_m"][:, 1])[0]) == [9, 10, 11]
    assert list(np.nonzero(levels["sel"][:, 0])[0]) == [10]
    assert levels["en_m"][4, 0] == 1 and levels["en_m"][4, 1] == 0


def test_standby_closes_both_gates_in_the_low_half_of_cycle_4():
    levels = divider.expected(["stby"], 12)
    assert levels["en_s"][4, 0] == 1 and levels["en_s"][4, 1] == 0
    assert levels["en_m"][5:, :].max() == 0 and levels["en_s"][5:, :].max() == 0
    assert levels["sel"][6:, 0].max() == 0


def synthetic(schedule, count, moved=None, late=0.0):
    """Waveforms that follow the expected levels, each change 40 ps after its half starts."""
    first = PERIOD
    release = first - 0.25 * PERIOD
    time = np.arange(0, first + (count + 0.75) * PERIOD, 0.5e-12)
    phase = np.mod(time - first + EDGE / 2, PERIOD)
    wck = VDD * (np.clip(phase / EDGE, 0, 1) - np.clip((phase - PERIOD / 2) / EDGE, 0, 1))
    table = {"time": time, "wck": wck, "rst_n": VDD * np.clip((time - release) / EDGE + 0.5, 0, 1)}
    levels = divider.expected(schedule, count)
    for name in divider.OUTPUTS:
        wave = np.full(time.size, divider.RESET_STATE[name] * VDD)
        for cycle in range(count):
            for half in range(2):
                start = first + (cycle + 0.5 * half) * PERIOD
                delay = 40e-12 + (late if name == moved else 0.0)
                ramp = np.clip((time - start - delay) / EDGE + 0.5, 0, 1)
                target = levels[name][cycle][half] * VDD
                wave = np.where(time > start + delay - EDGE, wave + (target - wave) * ramp, wave)
        table[name] = wave
    return table


def test_check_passes_clean_waveforms_with_known_margin():
    failures, margin, delays = divider.check(synthetic(["acq", "stby"], 16), ["acq", "stby"], 16, VDD)
    assert failures == []
    assert margin == pytest.approx(PERIOD / 2 - 40e-12, abs=1e-12)
    assert max(delays["en_m"]) == pytest.approx(40e-12, abs=1e-12)


@pytest.mark.parametrize("name", ["en_m", "hold_m", "sel"])
def test_check_fails_a_change_in_the_wrong_half(name):
    table = synthetic(["acq"], 16, moved=name, late=PERIOD / 2)
    failures, _, _ = divider.check(table, ["acq"], 16, VDD)
    assert any(name in failure for failure in failures)


def test_check_fails_without_reset_release():
    table = synthetic([], 8)
    table["rst_n"] = np.zeros_like(table["time"])
    with pytest.raises(Exception):
        divider.check(table, [], 8, VDD)


def test_the_check_reads_nothing_past_the_last_rising_edge():
    count = 16
    table = synthetic(["acq", "stby"], count)
    last = PERIOD + count * PERIOD
    cut = {name: wave[table["time"] <= last + EDGE] for name, wave in table.items()}
    failures, _, _ = divider.check(cut, ["acq", "stby"], count, VDD)
    assert failures == []
    short = {name: wave[table["time"] <= last - EDGE] for name, wave in table.items()}
    with pytest.raises(divider.spice.SimulationError):
        divider.check(short, ["acq", "stby"], count, VDD)


def test_the_deck_stops_just_after_the_last_rising_edge():
    from pathlib import Path
    env = divider.spice.Env(Path("header"), Path("netlist"), Path("."), "tt", VDD, 25.0, {"fwck": 3.2e9})
    body = divider.deck(env, PERIOD, ["acq"], 8)
    stop = float(next(line for line in body.splitlines() if line.startswith(".tran")).split()[2])
    last = PERIOD / 4 + divider.EDGE / 2 + (divider.RESET_CYCLES + 8) * PERIOD
    assert last < stop <= last + divider.EDGE


def test_the_deck_takes_its_step_ceiling():
    from pathlib import Path
    env = divider.spice.Env(Path("header"), Path("netlist"), Path("."), "tt", VDD, 25.0, {"fwck": 3.2e9})
    tran = next(line for line in divider.deck(env, PERIOD, ["acq"], 8, 2e-12).splitlines() if line.startswith(".tran"))
    assert float(tran.split()[4]) == pytest.approx(2e-12)
    assert divider.MAX_STEPS_S[-1] == pytest.approx(1e-12)
