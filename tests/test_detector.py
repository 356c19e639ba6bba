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
    listed update."""
    time = np.arange(0, 3 * detector.CYCLES * PERIOD, 0.5e-12)
    first = PERIOD / 4 + 10e-12
    phase = np.mod(time - first + 8e-12, PERIOD)
    ref = VDD * (np.clip(phase / 16e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 16e-12, 0, 1))
    hold = np.zeros_like(time)
    level = 0.0
    for update, delay in delays.items():
        start = first + update * detector.CYCLES * PERIOD
        level = VDD - level
        hold = np.where(time >= start + delay, level, hold)
    hold = np.convolve(hold, np.ones(9) / 9, mode="same")
    return {"time": time, "ref": ref, "xdetector.hold": hold}


@pytest.mark.parametrize("delays", [{1: 30e-12, 2: 22e-12}, {1: 22e-12, 2: 30e-12}])
def test_resolve_time_takes_the_slower_flip(delays):
    table = flipping_table(delays)
    assert detector.resolve_time(table, PERIOD, VDD, [1, 2]) == pytest.approx(30e-12, abs=0.3e-12)


def test_resolve_time_fails_when_the_latch_keeps_its_state():
    table = flipping_table({1: 30e-12})
    with pytest.raises(spice.SimulationError):
        detector.resolve_time(table, PERIOD, VDD, [1, 2])
