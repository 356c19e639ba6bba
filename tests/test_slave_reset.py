import numpy as np
import pytest

from strobe_dll import slave_reset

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
