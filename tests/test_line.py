import numpy as np
import pytest

from strobe_dll import line

PS = 1e-12
PERIOD = 300 * PS


def square(time, rises, width):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.0
    return wave


def waves(output_rises):
    time = np.arange(0, 2000) * PS
    clock = square(time, np.arange(100, 2000, 300) * PS, PERIOD / 2)
    return time, clock, square(time, np.asarray(output_rises) * PS, 60 * PS)


def test_each_launch_gets_its_own_edge_across_periods():
    time, clock, output = waves([300.5, 1500.5])
    windows = [(100 * PS, 0.0, 500 * PS), (700 * PS, 150 * PS, 2000 * PS)]
    delays = line.launched_delays(time, clock, output, 0.5, windows, PERIOD)
    assert np.allclose(np.array(delays) / PS, [201.0, 801.0], atol=0.01)


def test_a_glitch_between_windows_is_ignored():
    time, clock, output = waves([300.5, 600.5, 1500.5])
    windows = [(100 * PS, 0.0, 500 * PS), (700 * PS, 150 * PS, 2000 * PS)]
    delays = line.launched_delays(time, clock, output, 0.5, windows, PERIOD)
    assert delays[1] / PS == pytest.approx(801.0, abs=0.01)


def test_a_glitch_inside_a_window_fails():
    time, clock, output = waves([300.5, 1000.5, 1500.5])
    with pytest.raises(ValueError):
        line.launched_delays(time, clock, output, 0.5, [(700 * PS, 150 * PS, 2000 * PS)], PERIOD)


def test_a_missing_edge_fails():
    time, clock, output = waves([300.5])
    with pytest.raises(ValueError):
        line.launched_delays(time, clock, output, 0.5, [(700 * PS, 150 * PS, 2000 * PS)], PERIOD)


def test_a_launch_off_the_clock_fails():
    time, clock, output = waves([300.5])
    with pytest.raises(ValueError):
        line.launched_delays(time, clock, output, 0.5, [(250 * PS, 0.0, 500 * PS)], PERIOD)


def test_summary_known_answer():
    low = {0: 200 * PS, 1: 199 * PS}
    high = {0: 456 * PS, 1: 520 * PS}
    found = line.summary(low, high, 50.5 * PS, 110 * PS)
    assert found["dmin_ps"] == pytest.approx(199)
    assert found["dmax_ps"] == pytest.approx(520)
    assert found["overlap_ps"] == pytest.approx(456 - 199)
    assert found["q0_ps"] == pytest.approx(2.0)
    assert found["q1_ps"] == pytest.approx(321 / 128)
    assert found["ins_m_ps"] == pytest.approx(200)
    assert found["insertion_error_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("tops, expected", [([400, 480, 560], 199), ([500, 380, 560], 178)])
def test_least_overlap_wins_in_either_order(tops, expected):
    bottoms = [200, 201, 202]
    low = {band: bottoms[band] * PS for band in range(3)}
    high = {band: tops[band] * PS for band in range(3)}
    found = line.summary(low, high, 50 * PS, 100 * PS)
    assert found["overlap_ps"] == pytest.approx(expected)


def test_mismatched_bands_fail():
    with pytest.raises(ValueError):
        line.summary({0: 200 * PS}, {1: 400 * PS}, 50 * PS, 100 * PS)
    with pytest.raises(ValueError):
        line.summary({0: 200 * PS, 2: 201 * PS}, {0: 400 * PS, 2: 500 * PS}, 50 * PS, 100 * PS)
