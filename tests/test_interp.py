import numpy as np
import pytest

from strobe_dll import interp, spice

PS = 1e-12


def ramp(step_ps, count=9):
    return np.arange(count) * step_ps * PS


def test_a_straight_curve_has_no_error():
    found = interp.summary({"a": ramp(2.0)})
    assert found["monotonic"] == 1
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["lsb_min_ps"] == pytest.approx(2.0)


def test_one_long_step_gives_known_dnl_and_inl():
    curve = np.array([0, 1, 2, 3, 4, 6, 7, 8, 9]) * PS
    found = interp.summary({"a": curve})
    assert found["lsb_max_ps"] == pytest.approx(9 / 8)
    assert found["dnl_lsb"] == pytest.approx(2 / (9 / 8) - 1)
    assert found["inl_lsb"] == pytest.approx((4 * 9 / 8 - 4) / (9 / 8))


def test_the_worst_curve_wins_in_either_order():
    good, bad = ramp(2.0), np.array([0, 1, 2, 3, 4, 6, 7, 8, 9]) * PS
    for order in ({"x": good, "y": bad}, {"y": bad, "x": good}):
        found = interp.summary(order)
        assert found["dnl_lsb"] == pytest.approx(2 / (9 / 8) - 1)
        assert found["lsb_min_ps"] == pytest.approx(9 / 8)
        assert found["lsb_max_ps"] == pytest.approx(2.0)


def test_a_falling_curve_counts_as_monotonic_and_a_reversal_does_not():
    assert interp.summary({"odd": ramp(-1.5)})["monotonic"] == 1
    assert interp.summary({"odd": ramp(-1.5)})["lsb_min_ps"] == pytest.approx(1.5)
    curve = ramp(1.0)
    curve[4] = curve[5] + 0.1 * PS
    assert interp.summary({"even": ramp(1.0), "odd": curve})["monotonic"] == 0


def test_missing_or_garbled_curves_fail():
    with pytest.raises(ValueError):
        interp.summary({})
    curve = ramp(1.0)
    curve[3] = np.nan
    with pytest.raises(ValueError):
        interp.summary({"a": curve})


def test_each_pair_steps_every_weight_after_one_settling_cycle():
    cycles = interp.schedule()
    for pair in interp.PAIRS:
        mine = [cycle for cycle in cycles if cycle[0] == pair]
        assert mine[0][2] is False
        assert [weight for _, weight, measured in mine if measured] == list(range(9))


def test_largest_step_per_band_over_pairs_and_edges():
    long_step = np.array([0, 1, 2, 3, 4, 6, 7, 8, 9]) * PS
    curves = {(0, "even", "rise"): ramp(2.0), (0, "odd", "fall"): -long_step,
              (1, "even", "rise"): ramp(3.0), (1, "odd", "rise"): ramp(2.5)}
    found = interp.largest_steps(curves)
    assert found == pytest.approx({"step_max_b0_ps": 2.0, "step_max_b1_ps": 3.0})
    reordered = dict(reversed(list(curves.items())))
    assert interp.largest_steps(reordered) == pytest.approx(found)


def test_the_largest_step_is_not_the_mean_step():
    curve = np.array([0, 1, 2, 3, 4, 7.5, 8.5, 9.5, 10.5]) * PS
    found = interp.largest_steps({(2, "odd", "rise"): curve})
    assert found["step_max_b2_ps"] == pytest.approx(3.5)


def test_largest_steps_fail_without_curves_or_on_a_garbled_one():
    with pytest.raises(ValueError):
        interp.largest_steps({})
    curve = ramp(1.0)
    curve[2] = np.inf
    with pytest.raises(ValueError):
        interp.largest_steps({(0, "even", "rise"): curve})


def test_a_deck_ends_its_tail_after_the_last_start_at_its_step_ceiling():
    env = spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 3.2e9})
    offsets = {pair: -30 * PS for pair in interp.PAIRS}
    for tail, step in ((1.0, 1e-12), (0.5, interp.PROBE_STEP_S), (1.0, interp.MAX_STEP_S)):
        body, starts, _ = interp.deck(env, 0, interp.probe_schedule(), offsets, tail=tail, max_step=step)
        tran = next(text for text in body.splitlines() if text.startswith(".tran")).split()
        assert float(tran[2]) == pytest.approx(starts[-1] + tail * 312.5 * PS)
        assert float(tran[4]) == pytest.approx(step)
        assert ".option klu" in body
    assert starts[-1] == pytest.approx(interp.LEAD_S + 3 * 312.5 * PS)


# placement of the weight changes from a probe run

def probe_table(gap_ps, period_ps=312.5):
    """Square waves in each cycle: the taps fall 30 ps before the cycle starts and the inverting y rises
    20 ps after them; the taps rise gap_ps after y's rise and y falls 10 ps after them."""
    starts = [interp.LEAD_S + index * period_ps * PS for index in range(len(interp.probe_schedule()))]
    time = np.arange(0, starts[-1] + period_ps * PS, 0.1 * PS)
    phase = ((time - interp.LEAD_S) / PS + period_ps / 2) % period_ps - period_ps / 2
    table = {"time": time}
    low = (phase >= -30.0) & (phase < gap_ps - 10.0)
    table["tap_a"] = table["tap_b"] = np.where(low, 0.0, 0.7)
    table["y"] = np.where((phase >= -10.0) & (phase < gap_ps), 0.7, 0.0)
    return table, starts


def test_a_weight_change_sits_after_the_last_late_edge_and_before_the_first_early_edge():
    table, starts = probe_table(gap_ps=80.0)
    offsets = interp.change_offsets(table, starts, 0.35)
    before, after = interp.CHANGE_CLEAR_S
    spare = 80e-12 - before - after
    assert spare > 0
    for pair in interp.PAIRS:
        # y's rise is the last late edge, 10 ps before the cycle starts
        assert offsets[pair] == pytest.approx(-10e-12 + before + spare / 2, abs=0.2e-12)


def test_a_gap_shorter_than_both_clearances_fails():
    table, starts = probe_table(gap_ps=40.0)
    with pytest.raises(spice.SimulationError):
        interp.change_offsets(table, starts, 0.35)


# the row's sequence across pair boundaries

def sequence_table(steps_ps):
    """{code: delay} over the sequence for the given steps in ps, starting at 50 ps."""
    delays = 50.0 + np.concatenate([[0.0], np.cumsum(steps_ps)])
    return {code: value * PS for code, value in zip(interp.SEQUENCE, delays)}


def test_the_sequence_crosses_three_pairs_and_both_kinds_of_boundary():
    assert interp.SEQUENCE == tuple(range(25))
    assert interp.BOUNDARIES == (8, 16, 24)
    turns = [interp.codes.steering(code, interp.LINE_CELLS) for code in interp.SEQUENCE]
    # at every boundary the input that carries no weight in the new pair moves two taps later
    for code in interp.BOUNDARIES:
        assert turns[code].turn != turns[code - 1].turn
    assert [code for code, measured in interp.sequence_schedule() if measured] == list(interp.SEQUENCE)
    assert interp.sequence_schedule()[0] == (0, False)


def test_the_enables_follow_the_farthest_tap_as_in_the_master_line():
    for code in interp.SEQUENCE:
        steering = interp.codes.steering(code, interp.LINE_CELLS)
        master = interp.codes.steering(code, 17)
        assert steering.turn == master.turn[:interp.LINE_CELLS]
        assert steering.enable == master.enable[:interp.LINE_CELLS]
        assert steering.weight == master.weight


def test_one_compressed_boundary_step_gives_its_dnl():
    steps = [2.0] * 24
    steps[15] = 0.5  # code 15 to 16, odd to even
    found = interp.sequence_steps(sequence_table(steps))
    lsb = 46.5 / 24
    assert found["lsb"] == pytest.approx(lsb * PS)
    assert found["boundary_dnl"][16] == pytest.approx(0.5 / lsb - 1)
    assert found["boundary_dnl"][8] == pytest.approx(2.0 / lsb - 1)
    summary = interp.sequence_summary({(0, "rise"): sequence_table(steps)})
    assert summary["dnl_lsb"] == pytest.approx(1 - 0.5 / lsb)
    assert summary["boundary_dnl_lsb"] == pytest.approx(1 - 0.5 / lsb)
    assert summary["inner_dnl_lsb"] == pytest.approx(2.0 / lsb - 1)
    # INL from the end-point line: code 15 stands 15 * (2 - lsb) ps above it
    assert summary["inl_lsb"] == pytest.approx(15 * (2.0 - lsb) / lsb)


def test_the_same_pairs_in_the_other_order_give_the_same_figure():
    inner = {"even": [2.2, 2.0, 1.9, 1.8, 1.9, 2.0, 2.1], "odd": [1.8, 2.0, 2.1, 2.0, 2.1, 2.0, 1.9]}
    forward = inner["even"] + [0.4] + inner["odd"] + [2.0] + inner["even"] + [2.0]
    reverse = inner["odd"] + [2.0] + inner["even"] + [0.4] + inner["odd"] + [2.0]
    one = interp.sequence_summary({(1, "fall"): sequence_table(forward)})
    other = interp.sequence_summary({(1, "fall"): sequence_table(reverse)})
    assert one["dnl_lsb"] == pytest.approx(other["dnl_lsb"])
    assert one["boundary_dnl_lsb"] == pytest.approx(other["boundary_dnl_lsb"])
    assert one["dnl_lsb"] == pytest.approx(1 - 0.4 * 24 / sum(forward))
    # the worst of two curves wins whichever comes first
    good = sequence_table([2.0] * 24)
    for order in ({(0, "rise"): good, (0, "fall"): sequence_table(forward)},
                  {(0, "fall"): sequence_table(forward), (0, "rise"): good}):
        assert interp.sequence_summary(order)["dnl_lsb"] == pytest.approx(one["dnl_lsb"])


def test_a_falling_sequence_keeps_the_sign_of_its_dnl():
    steps = [-2.0] * 24
    steps[7] = -3.0  # code 7 to 8, a long step
    found = interp.sequence_steps(sequence_table(steps))
    assert found["boundary_dnl"][8] == pytest.approx(3.0 / (49.0 / 24) - 1)
    assert found["monotonic"]


def test_a_sequence_with_a_missing_or_extra_or_garbled_code_fails():
    table = sequence_table([2.0] * 24)
    del table[13]
    with pytest.raises(ValueError):
        interp.sequence_steps(table)
    table = sequence_table([2.0] * 24)
    table[25] = 100 * PS
    with pytest.raises(ValueError):
        interp.sequence_steps(table)
    table = sequence_table([2.0] * 24)
    table[4] = np.nan
    with pytest.raises(ValueError):
        interp.sequence_summary({(0, "rise"): table})
    with pytest.raises(ValueError):
        interp.sequence_summary({})


def test_each_change_sits_in_the_middle_of_the_gap_between_the_codes_it_joins():
    # late edges 20 ps after the next start at the first two pairs, 60 ps at the third and the top code;
    # first rising edges 150 ps after the start at every pair but the second (100 ps)
    gaps = {0: (20 * PS, 150 * PS), 8: (20 * PS, 100 * PS), 16: (60 * PS, 150 * PS), 24: (60 * PS, 150 * PS)}
    offsets = interp.sequence_offsets(gaps)
    before, after = interp.CHANGE_CLEAR_S
    assert len(offsets) == len(interp.sequence_schedule())

    def middle(opens, closes):
        return opens + before + (closes - opens - before - after) / 2

    assert offsets[1] == pytest.approx(middle(20 * PS, 150 * PS))     # into code 0, from code 0
    assert offsets[9] == pytest.approx(middle(20 * PS, 100 * PS))     # into code 8, from code 7
    assert offsets[17] == pytest.approx(middle(20 * PS, 150 * PS))    # into code 16, from code 15 (pair 8)
    assert offsets[18] == pytest.approx(middle(60 * PS, 150 * PS))    # into code 17, from code 16
    assert offsets[25] == pytest.approx(middle(60 * PS, 150 * PS))    # into code 24


def test_a_gap_too_short_for_a_change_fails():
    gaps = {code: (20 * PS, 150 * PS) for code in interp.PROBE_CODES}
    gaps[16] = (20 * PS, 60 * PS)
    with pytest.raises(spice.SimulationError):
        interp.sequence_offsets(gaps)


def test_a_change_on_a_weighted_tap_edge_fails_and_on_the_idle_one_does_not():
    cycles = interp.sequence_schedule()
    starts = [interp.LEAD_S + index * 312.5 * PS for index in range(len(cycles))]
    changes = [0.0] + [start - 60 * PS for start in starts[1:]]
    time = np.arange(0, starts[-1] + 312.5 * PS, 0.5 * PS)
    quiet = {"time": time, "tap_a": np.zeros_like(time), "tap_b": np.zeros_like(time), "y": np.zeros_like(time)}
    interp.check_sequence_changes(quiet, changes, 0.35)
    index = interp.sequence_schedule().index((8, True))
    # code 8 leaves tap a idle: a pulse on it 10 ps after the change is allowed, one on tap b is not
    pulse = (time > changes[index] + 10 * PS) & (time < changes[index] + 20 * PS)
    interp.check_sequence_changes({**quiet, "tap_a": np.where(pulse, 0.7, 0.0)}, changes, 0.35)
    with pytest.raises(spice.SimulationError):
        interp.check_sequence_changes({**quiet, "tap_b": np.where(pulse, 0.7, 0.0)}, changes, 0.35)
    with pytest.raises(spice.SimulationError):
        interp.check_sequence_changes({**quiet, "y": np.where(pulse, 0.7, 0.0)}, changes, 0.35)
    # tap a carried weight at code 7, so an edge of it just before the change fails
    early = (time > changes[index] - 10 * PS) & (time < changes[index] + 20 * PS)
    with pytest.raises(spice.SimulationError):
        interp.check_sequence_changes({**quiet, "tap_a": np.where(early, 0.7, 0.0)}, changes, 0.35)
