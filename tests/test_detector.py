import re

import numpy as np
import pytest

from strobe_dll import detector, spice

PERIOD = 312.5e-12
VDD = 0.7


def test_threshold_lies_between_the_nearest_opposite_decisions():
    skews = [-3e-12, -1e-12, -0.5e-12, 0.25e-12, 2e-12]
    assert detector.threshold(skews, [1, 1, 1, 0, 0]) == pytest.approx(-0.125e-12)


def test_threshold_ignores_the_order_of_updates():
    skews = [2e-12, -0.5e-12, -3e-12, 0.25e-12, -1e-12]
    assert detector.threshold(skews, [0, 1, 1, 0, 1]) == pytest.approx(-0.125e-12)


def test_threshold_has_the_sign_of_the_skew():
    skews = np.array([-2, -1, 1, 2]) * 1e-12 + 4e-12
    assert detector.threshold(skews, [1, 1, 0, 0]) == pytest.approx(4e-12)
    assert detector.threshold(-skews, [0, 0, 1, 1]) == pytest.approx(-4e-12)


@pytest.mark.parametrize("decisions", [[1, 0, 1, 0], [0, 0, 0, 0], [1, 1, 1, 1], [0, 0, 1, 1]])
def test_threshold_rejects_decisions_that_do_not_flip_once(decisions):
    with pytest.raises(ValueError):
        detector.threshold([-2e-12, -1e-12, 1e-12, 2e-12], decisions)


@pytest.mark.parametrize("skews, decisions", [
    ([-1e-12, np.nan], [1, 0]),
    ([-1e-12, 1e-12], [1, 2]),
    ([-1e-12, 1e-12, 2e-12], [1, 0]),
    ([], []),
])
def test_threshold_rejects_garbled_input(skews, decisions):
    with pytest.raises(ValueError):
        detector.threshold(skews, decisions)


def test_interleave_alternates_from_both_ends():
    assert detector.interleave([3, 1, 2, 5, 4]) == [1, 5, 2, 4, 3]


def flipping_table(delays):
    """A reference clock and a hold output that flips a known time after the first reference edge of each
    listed cycle."""
    time = np.arange(0, 14 * PERIOD, 0.5e-12)
    first = PERIOD / 4 + 10e-12
    phase = np.mod(time - first + 8e-12, PERIOD)
    ref = VDD * (np.clip(phase / 16e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 16e-12, 0, 1))
    hold = np.zeros_like(time)
    level = 0.0
    for cycle, delay in delays.items():
        start = first + cycle * PERIOD
        level = VDD - level
        hold = np.where(time >= start + delay, level, hold)
    hold = np.convolve(hold, np.ones(9) / 9, mode="same")
    return {"time": time, "ref": ref, "xdetector.hold": hold}


@pytest.mark.parametrize("delays", [{3: 30e-12, 11: 22e-12}, {3: 22e-12, 11: 30e-12}])
def test_resolve_time_takes_the_slower_flip(delays):
    table = flipping_table(delays)
    assert detector.resolve_time(table, PERIOD, VDD, detector.FLIPS) == pytest.approx(30e-12, abs=0.3e-12)


def test_resolve_time_fails_when_the_latch_keeps_its_state():
    table = flipping_table({3: 30e-12})
    with pytest.raises(spice.SimulationError):
        detector.resolve_time(table, PERIOD, VDD, detector.FLIPS)


def test_the_resolve_deck_flips_after_the_updates_before_them():
    assert detector.FLIPS == (detector.RESOLVE_CYCLES[0], sum(detector.RESOLVE_CYCLES[:2]))


def ramps(time, rises, width, edge=10e-12):
    """Pulses of a given width whose linear edges cross midway at the listed rise times."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return VDD * level


def steps(time, changes, start=0):
    """A level that moves to each listed value at its time, with 10 ps edges crossing midway there."""
    level = np.full_like(time, start * VDD)
    before = start
    for when, value in changes:
        level += (value - before) * VDD * np.clip((time - when) / 10e-12 + 0.5, 0, 1)
        before = value
    return level


def tracking_table(skews, decided, late=None):
    """Buffer inputs and pins, and up, for tracking updates at known skews and decisions. The pins trail the
    inputs by 8 ps (ref) and 9 ps (fb). late moves the change of up in that update off its retiming edge."""
    cycles = detector.CYCLES * len(skews)
    time = np.arange(0, (cycles + 1) * PERIOD, 0.25e-12)
    edges = detector.edge_times(PERIOD, cycles)[:cycles]
    rises = [edge + skews[cycle // detector.CYCLES] for cycle, edge in enumerate(edges)]
    changes = []
    for update, decision in enumerate(decided):
        sampled = edges[update * detector.CYCLES + detector.SELECT_CYCLE] + PERIOD / 2
        changes.append((sampled + (PERIOD / 3 if update == late else 15e-12), decision))
    return {"time": time, "wck": ramps(time, edges, PERIOD / 2), "fb_line": ramps(time, rises, PERIOD / 2),
            "ref": ramps(time, edges + 8e-12, PERIOD / 2), "fb": ramps(time, np.array(rises) + 9e-12, PERIOD / 2),
            "up": steps(time, changes)}


def test_decisions_give_the_skews_and_the_retimed_up_of_every_update():
    found = detector.decisions(tracking_table([-3e-12, 2e-12], [1, 0]), "tracking", 2, PERIOD, VDD)
    assert [decision for _, _, decision in found] == [1, 0]
    assert [skew for skew, _, _ in found] == pytest.approx([-3e-12, 2e-12], abs=0.01e-12)
    assert [pins for _, pins, _ in found] == pytest.approx([-2e-12, 3e-12], abs=0.01e-12)


def test_decisions_fail_when_up_moves_off_its_retiming_edge():
    with pytest.raises(spice.SimulationError):
        detector.decisions(tracking_table([-3e-12, 2e-12], [1, 0], late=1), "tracking", 2, PERIOD, VDD)


def test_decisions_fail_without_the_edges_of_every_update():
    with pytest.raises(spice.SimulationError):
        detector.decisions(tracking_table([-3e-12, 2e-12], [1, 0]), "tracking", 3, PERIOD, VDD)


def source_points(text, name):
    body = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", text, re.M)[1].split()
    return np.array(body[0::2], dtype=float), np.array(body[1::2], dtype=float)


def midpoints(times, levels, falling):
    """Times at which a PWL source crosses midway in one direction."""
    found = []
    for index in range(len(times) - 1):
        if (levels[index] > levels[index + 1]) == falling and levels[index] != levels[index + 1]:
            found.append((times[index] + times[index + 1]) / 2)
    return np.array(found)


ENV = spice.Env(None, None, None, "tt", VDD, 25.0, {"fwck": 1 / PERIOD})


def test_the_deck_selects_cycle_1_of_every_update_of_its_own_length():
    text = detector.deck(ENV, "tracking", [-1e-12, 1e-12, 2e-12], detector.RESOLVE_CYCLES)
    edges = detector.edge_times(PERIOD, sum(detector.RESOLVE_CYCLES))
    selects = midpoints(*source_points(text, "Vsel"), falling=False)
    assert selects == pytest.approx(edges[[1, 4, 12]] + detector.SELECT_DELAY, abs=1e-15)
    launches = midpoints(*source_points(text, "Vfb"), falling=True)
    skews = np.repeat([-1e-12, 1e-12, 2e-12], detector.RESOLVE_CYCLES)
    assert launches == pytest.approx(edges[:-1] + skews, abs=1e-15)


def test_an_acquisition_update_launches_fb_once_in_its_select_cycle():
    text = detector.deck(ENV, "acquisition", [-2e-12, 3e-12])
    edges = detector.edge_times(PERIOD, 2 * detector.CYCLES)
    times, levels = source_points(text, "Vfb")
    launches = midpoints(times, levels, falling=True)
    assert launches == pytest.approx(edges[[1, 3]] + [-2e-12, 3e-12], abs=1e-15)
    ends = midpoints(times, levels, falling=False)
    assert ends == pytest.approx(launches + detector.HIGH_CYCLES * PERIOD, abs=1e-15)
    assert ends[0] < edges[2]
