import numpy as np
import pytest

from strobe_dll import slave_reset, spice

PERIOD = 312.5e-12


def table_with_strobe(first_edge, cycles=8, vdd=0.7):
    time = np.arange(0, cycles * PERIOD, 0.5e-12)
    phase = np.mod(time - first_edge, PERIOD)
    strobe = np.where((time >= first_edge) & (phase < PERIOD / 2), vdd, 0.0)
    return {"time": time, "strobe": strobe}


def test_cycles_from_release_to_a_running_strobe():
    release = 2 * PERIOD
    cycles, running = slave_reset.cycles_to_strobe(table_with_strobe(release + 0.75 * PERIOD), release, PERIOD, 0.7)
    assert cycles == pytest.approx(0.75, abs=0.01)
    assert running
    later, _ = slave_reset.cycles_to_strobe(table_with_strobe(release + 1.5 * PERIOD), release, PERIOD, 0.7)
    assert later == pytest.approx(1.5, abs=0.01)


def test_a_dead_strobe_never_counts():
    table = table_with_strobe(20 * PERIOD)
    cycles, running = slave_reset.cycles_to_strobe(table, 2 * PERIOD, PERIOD, 0.7)
    assert cycles == slave_reset.NEVER and not running


def test_the_bad_starts_are_the_opposite_and_the_clear_register():
    states = slave_reset.starts()
    assert states["opposite"][:2] == [0, 0] and all(states["opposite"][2:])
    assert not any(states["clear"])


def fake_env():
    from pathlib import Path
    return spice.Env(Path("header"), Path("netlist"), Path("."), "tt", 0.7, 25.0, {"fwck": 3.2e9})


def test_the_short_run_arms_its_stop_on_a_wck_rising_edge_after_the_release():
    body, release = slave_reset.deck(fake_env(), slave_reset.starts()["clear"], short=True)
    stop = [line for line in body.splitlines() if line.startswith("stop when")]
    assert len(stop) == 1
    armed = float(stop[0].split()[4])
    assert armed == pytest.approx(release + (slave_reset.ARMED + 0.25) * PERIOD, abs=0.01e-12)
    pulse = next(line for line in body.splitlines() if line.startswith("Vwck")).split()
    first, period = float(pulse[5]), float(pulse[9].rstrip(")"))
    assert (armed - first) / period == pytest.approx(round((armed - first) / period), abs=1e-9)
    full, _ = slave_reset.deck(fake_env(), slave_reset.starts()["clear"])
    assert "stop when" not in full


@pytest.mark.parametrize("running_when_short, runs", [(False, [True, False]), (True, [True])])
def test_a_strobe_not_running_by_the_short_end_runs_again_in_full(monkeypatch, running_when_short, runs):
    calls = []

    def simulate(env, name, state, short):
        calls.append(short)
        return None, 0.0, (0.4, running_when_short or not short)

    monkeypatch.setattr(slave_reset, "simulate", simulate)
    assert slave_reset.start_from(fake_env(), "clear", [0] * 13)[2] == (0.4, True)
    assert calls == runs


def test_two_edges_after_the_release_are_not_a_running_strobe():
    release = 2 * PERIOD
    table = table_with_strobe(release + 0.5 * PERIOD, cycles=4)
    cycles, running = slave_reset.cycles_to_strobe(table, release, PERIOD, 0.7)
    assert cycles == pytest.approx(0.5, abs=0.01) and not running


def test_the_deck_takes_its_step_ceiling():
    body, _ = slave_reset.deck(fake_env(), slave_reset.starts()["clear"], short=True, max_step=3e-12)
    tran = next(line for line in body.splitlines() if line.startswith(".tran"))
    assert float(tran.split()[4]) == pytest.approx(3e-12)
    assert slave_reset.MAX_STEPS_S[-1] == pytest.approx(1e-12)
