import numpy as np
import pytest

from strobe_dll import measure


def clock(period, offset, edge_time=20e-12, cycles=6, points=4000, vdd=0.7):
    """A trapezoid clock whose rising edge crosses vdd/2 at offset + k * period."""
    time = np.linspace(0, cycles * period, points)
    phase = np.mod(time - offset + edge_time / 2, period)
    rising = np.clip(phase / edge_time, 0, 1)
    falling = np.clip((phase - period / 2) / edge_time, 0, 1)
    return time, vdd * (rising - falling)


def test_crossings_find_known_rising_edges():
    time, voltage = clock(312.5e-12, 40e-12)
    found = measure.crossings(time, voltage, 0.35, "rise")
    expected = 40e-12 + 312.5e-12 * np.arange(found.size)
    assert found.size >= 5
    assert np.allclose(found, expected, atol=0.05e-12)


def test_crossings_tell_falling_from_rising():
    time, voltage = clock(312.5e-12, 40e-12)
    rising = measure.crossings(time, voltage, 0.35, "rise")
    falling = measure.crossings(time, voltage, 0.35, "fall")
    assert np.allclose(falling[:3] - rising[:3], 312.5e-12 / 2, atol=0.1e-12)


def test_delay_of_a_known_offset_and_its_sign():
    time, reference = clock(312.5e-12, 40e-12)
    _, output = clock(312.5e-12, 118e-12)
    ref_edges = measure.crossings(time, reference, 0.35, "rise")
    out_edges = measure.crossings(time, output, 0.35, "rise")
    assert np.allclose(measure.delays(ref_edges, out_edges), 78e-12, atol=0.05e-12)
    backwards = measure.delays(out_edges, ref_edges)
    assert np.allclose(backwards, 312.5e-12 - 78e-12, atol=0.05e-12)


def test_steps_of_a_straight_line_and_a_wide_step():
    straight = measure.steps(10e-12 + 2.5e-12 * np.arange(9))
    assert straight["lsb"] == pytest.approx(2.5e-12)
    assert np.allclose(straight["dnl"], 0, atol=1e-9)
    assert straight["monotonic"]

    bent = 2.5e-12 * np.array([0, 1, 2, 3, 4.6, 5.6, 6.6, 7.6, 8.0])
    result = measure.steps(bent)
    assert result["dnl"][3] == pytest.approx(0.6 / 1.0, abs=1e-9)
    assert result["inl"][4] == pytest.approx(0.6, abs=1e-9)
    assert result["monotonic"]


def test_steps_catch_a_reversal_in_either_direction():
    rising = np.array([0.0, 1.0, 2.0, 1.9, 4.0])
    assert not measure.steps(rising)["monotonic"]
    assert not measure.steps(rising[::-1])["monotonic"]
    assert measure.steps(np.array([4.0, 3.0, 2.0, 1.0, 0.0]))["monotonic"]


def test_worst_and_peak_to_peak_in_both_orders():
    assert measure.worst([0.1, -0.4, 0.3]) == pytest.approx(-0.4)
    assert measure.worst([0.3, -0.4, 0.1][::-1]) == pytest.approx(-0.4)
    assert measure.worst([0.45, -0.4]) == pytest.approx(0.45)
    assert measure.peak_to_peak([3.0, 1.0, 2.5]) == pytest.approx(2.0)
    assert measure.peak_to_peak([2.5, 1.0, 3.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        measure.peak_to_peak(bad)
    with pytest.raises(ValueError):
        measure.steps(bad)


def test_crossings_reject_mismatched_or_backward_time():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")


def test_delays_need_a_later_output_edge():
    with pytest.raises(ValueError):
        measure.delays([5.0, 6.0], [1.0, 2.0])


def test_switch_point_in_both_directions_and_orders():
    sweep = [-2e-12, -1e-12, 1e-12, 2e-12]
    assert measure.switch_point(sweep, [1, 1, 0, 0], 1) == pytest.approx(0.0)
    assert measure.switch_point(sweep[::-1], [0, 0, 1, 1], 1) == pytest.approx(0.0)
    assert measure.switch_point(sweep, [0, 1, 1, 1], 0) == pytest.approx(-1.5e-12)
    assert measure.switch_point(sweep, [1, 1, 1, 0], 1) == pytest.approx(1.5e-12)


@pytest.mark.parametrize("outcome", [[1, 0, 1, 0], [0, 0, 0, 0], [0, 1, 1, 1], [1, 1, 2, 0]])
def test_switch_point_refuses_a_sweep_it_cannot_judge(outcome):
    with pytest.raises(ValueError):
        measure.switch_point([1.0, 2.0, 3.0, 4.0], outcome, 1)


def test_phase_errors_of_a_known_offset_in_both_directions():
    period = 312.5e-12
    reference = 30e-12 + period * np.arange(40)
    marks = 20e-12 + 8 * period * np.arange(4)
    late = measure.phase_errors(reference, reference + 7.5e-12, marks, period)
    early = measure.phase_errors(reference, reference - 4.0e-12, marks, period)
    assert np.allclose(late, 7.5e-12, atol=1e-15)
    assert np.allclose(early, -4.0e-12, atol=1e-15)


def test_phase_errors_pair_across_an_update_boundary():
    period = 312.5e-12
    reference = 30e-12 + period * np.arange(40)
    feedback = reference - 25e-12
    marks = reference[[8, 16, 24]] - 10e-12
    found = measure.phase_errors(reference, feedback, marks, period)
    assert np.allclose(found, -25e-12, atol=1e-15)
    edges = measure.crossings(*clock(period, 30e-12, cycles=12), 0.35, "rise")
    shifted = measure.crossings(*clock(period, 30e-12 - 25e-12, cycles=12), 0.35, "rise")
    assert np.allclose(measure.phase_errors(edges, shifted, [edges[4] - 1e-12], period), -25e-12, atol=0.1e-12)


def test_phase_errors_follow_a_step_between_updates():
    period = 312.5e-12
    reference = 30e-12 + period * np.arange(24)
    offset = np.where(np.arange(24) < 12, -6e-12, 3e-12)
    marks = [reference[6] - 1e-12, reference[18] - 1e-12]
    assert np.allclose(measure.phase_errors(reference, reference + offset, marks, period), [-6e-12, 3e-12],
                       atol=1e-15)


def test_phase_errors_fail_on_a_missing_edge():
    period = 312.5e-12
    reference = 30e-12 + period * np.arange(24)
    feedback = np.delete(reference + 5e-12, 6)
    with pytest.raises(ValueError):
        measure.phase_errors(reference, feedback, [reference[6] - 1e-12], period)
    with pytest.raises(ValueError):
        measure.phase_errors(reference[:5], reference[:5], [reference[6] - 1e-12], period)
    with pytest.raises(ValueError):
        measure.phase_errors(reference, [], [reference[3]], period)


def bang_bang(start, step, updates, latency=1, offset=0.3e-12):
    """Phase error of an ideal bang-bang loop, one decision an update, acting `latency` updates late."""
    errors = [start]
    for update in range(1, updates):
        seen = errors[max(update - latency, 0)] + offset
        errors.append(errors[-1] - step * np.sign(seen))
    return np.array(errors)


# bang_bang decides on error + offset, so its threshold in Dm - T is -offset
THRESHOLD = -0.3e-12
ACCURACY = 0.2e-12


def test_step_response_of_a_plain_ramp():
    found = measure.step_response(bang_bang(-3 * 2.3e-12, 2.3e-12, 6), THRESHOLD, ACCURACY)
    assert found["slope"] == pytest.approx(2.3e-12)
    assert found["reversal"] == 3
    assert found["turn"] == pytest.approx(2 + 2.0 / 2.3)
    assert found["peak_to_peak"] == pytest.approx(2.3e-12)
    falling = measure.step_response(bang_bang(3 * 2.3e-12, 2.3e-12, 6), THRESHOLD, ACCURACY)
    assert falling["slope"] == pytest.approx(-2.3e-12)
    assert falling["turn"] == pytest.approx(2 + 2.6 / 2.3)


def test_step_response_needs_a_reversal_and_clean_input():
    with pytest.raises(ValueError):
        measure.step_response(bang_bang(-8 * 2.3e-12, 2.3e-12, 6), THRESHOLD, ACCURACY)
    with pytest.raises(ValueError):
        measure.step_response(bang_bang(-3 * 2.3e-12, 2.3e-12, 4), THRESHOLD, ACCURACY)
    with pytest.raises(ValueError):
        measure.step_response([1e-12, np.nan, 0, 1e-12], THRESHOLD, ACCURACY)
    with pytest.raises(ValueError):
        measure.step_response([], THRESHOLD, ACCURACY)


def test_threshold_crossing_interpolates_in_either_direction():
    assert measure.threshold_crossing([-4e-12, -2e-12, 0.0, 2e-12], -1e-12) == pytest.approx(1.5)
    assert measure.threshold_crossing([4e-12, 2e-12, 0.0, -2e-12], -1e-12) == pytest.approx(2.5)
    assert measure.threshold_crossing([-4e-12, -3e-12, -2e-12, 2e-12], 1e-12) == pytest.approx(2.75)


def test_a_ramp_that_turns_short_of_the_threshold_is_extended_at_its_mean_slope():
    assert measure.threshold_crossing([6e-12, 4e-12, 2e-12, 0.0], -0.5e-12) == pytest.approx(3.25)
    assert measure.threshold_crossing([-6e-12, -4e-12, -2e-12, 0.0], 0.5e-12) == pytest.approx(3.25)


def test_threshold_crossing_fails_on_a_ramp_that_starts_past_it_or_wanders():
    with pytest.raises(ValueError):
        measure.threshold_crossing([-4e-12, -2e-12, 0.0], -5e-12)
    with pytest.raises(ValueError):
        measure.threshold_crossing([-4e-12, -2e-12, -3e-12, 0.0], -1e-12)
    with pytest.raises(ValueError):
        measure.threshold_crossing([-4e-12, -4e-12], -1e-12)
    with pytest.raises(ValueError):
        measure.threshold_crossing([-4e-12], -1e-12)


def test_agreement_of_a_model_with_itself_and_with_a_small_step_error():
    transistors = bang_bang(-3 * 2.3e-12, 2.3e-12, 6)
    assert measure.agreement(bang_bang(-3 * 2.3e-12, 2.3e-12, 12), transistors, THRESHOLD, ACCURACY) == pytest.approx(0)
    close = bang_bang(-3 * 2.3e-12, 2.4e-12, 12)
    assert measure.agreement(close, transistors, THRESHOLD, ACCURACY) == pytest.approx(100 * 0.1 / 2.3)


def test_one_extra_update_of_latency_fails_the_comparison():
    transistors = bang_bang(-3 * 2.3e-12, 2.3e-12, 6)
    late = bang_bang(-3 * 2.3e-12, 2.3e-12, 12, latency=2)
    assert measure.agreement(late, transistors, THRESHOLD, ACCURACY) == pytest.approx(100)
    assert measure.agreement(bang_bang(-3 * 2.3e-12, 2.3e-12, 12), late[:6], THRESHOLD, ACCURACY) > 20


def test_agreement_catches_a_doubled_step_in_either_order():
    small = bang_bang(-3 * 2.3e-12, 2.3e-12, 12)
    large = bang_bang(-3 * 2.3e-12, 4.6e-12, 12, offset=-0.3e-12)
    assert measure.agreement(large, small[:6], THRESHOLD, ACCURACY) > 20
    assert measure.agreement(small, large[:6], THRESHOLD, ACCURACY) > 20


def test_agreement_fails_on_a_short_or_garbled_model():
    transistors = bang_bang(-3 * 2.3e-12, 2.3e-12, 6)
    with pytest.raises(ValueError):
        measure.agreement(transistors[:5], transistors, THRESHOLD, ACCURACY)
    with pytest.raises(ValueError):
        measure.agreement(np.full(6, np.nan), transistors, THRESHOLD, ACCURACY)


def test_ramps_that_straddle_the_threshold_agree_though_they_reverse_an_update_apart():
    threshold = -0.075e-12
    transistors = np.array([-6.69, -4.49, -2.29, -0.09, 2.11, -0.09]) * 1e-12
    model = np.array([-6.66, -4.46, -2.26, -0.06, -2.26, -0.06, -2.26, -0.06]) * 1e-12
    assert measure.step_response(transistors, threshold, ACCURACY)["reversal"] == 4
    assert measure.step_response(model, threshold, ACCURACY)["reversal"] == 3
    assert measure.agreement(model, transistors, threshold, ACCURACY) < 2
    assert measure.agreement(transistors, model[:5], threshold, ACCURACY) < 2


def test_a_late_model_is_judged_on_its_own_reversal():
    transistors = bang_bang(-3 * 2.3e-12, 2.3e-12, 6, offset=-0.3e-12)
    late = bang_bang(-3 * 2.3e-12, 2.3e-12, 12, latency=2, offset=-0.3e-12)
    assert measure.step_response(transistors, -THRESHOLD, ACCURACY)["reversal"] == 4
    assert measure.step_response(late, -THRESHOLD, ACCURACY)["reversal"] == 5
    assert measure.agreement(late, transistors, -THRESHOLD, ACCURACY) == pytest.approx(100 / (3 + 0.3 / 2.3))
    with pytest.raises(ValueError):
        measure.agreement(late[:6], transistors, -THRESHOLD, ACCURACY)


def test_boundary_dnl_reads_the_step_into_each_first_code_of_a_pair():
    steps = np.full(32, 2.0)
    steps[15] = 1.0  # 15 to 16
    steps[23] = 3.0  # 23 to 24
    curve = np.concatenate([[0.0], np.cumsum(steps)])
    found = measure.boundary_dnl(curve, 8)
    assert list(found) == [8, 16, 24, 32]
    assert found[16] == pytest.approx(1.0 / 2.0 - 1)
    assert found[24] == pytest.approx(3.0 / 2.0 - 1)
    assert found[8] == pytest.approx(0.0)
    # a falling table gives the same figures
    assert measure.boundary_dnl(-curve, 8) == pytest.approx(found)


def test_boundary_dnl_fails_on_part_of_a_pair_or_a_garbled_table():
    with pytest.raises(ValueError):
        measure.boundary_dnl(np.arange(30.0), 8)
    curve = np.arange(33.0)
    curve[5] = np.nan
    with pytest.raises(ValueError):
        measure.boundary_dnl(curve, 8)


def test_quarter_crossing_interpolates_between_neighbours_in_either_order():
    quarter = 78.125e-12
    delays = [75.0e-12, 77.5e-12, 80.0e-12]
    assert measure.quarter_crossing([14, 15, 16], delays, quarter) == pytest.approx(15.25)
    assert measure.quarter_crossing([16, 15, 14], delays[::-1], quarter) == pytest.approx(15.25)
    assert measure.nearest_quarter_code([14, 15, 16], delays, quarter) == 15
    assert measure.quarter_crossing([27, 28, 29], [76.0e-12, 77.625e-12, 80.125e-12], quarter) == pytest.approx(28.2)
    assert measure.nearest_quarter_code([1, 2, 3], [70e-12, 76e-12, 79e-12], quarter) == 3


@pytest.mark.parametrize("codes, delays", [
    ([14, 15, 16], [79e-12, 80e-12, 81e-12]),
    ([14, 15, 16], [70e-12, 71e-12, 72e-12]),
    ([14, 15, 16], [80e-12, 77e-12, 75e-12]),
    ([14, 16, 17], [75e-12, 77e-12, 80e-12]),
    ([14, 15, 16], [75e-12, float("nan"), 80e-12]),
    ([14, 15], [75e-12, 77e-12, 80e-12]),
    ([15], [78e-12]),
])
def test_quarter_crossing_fails_off_its_codes_or_on_garbled_delays(codes, delays):
    with pytest.raises(ValueError):
        measure.quarter_crossing(codes, delays, 78.125e-12)
