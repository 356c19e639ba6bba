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


# the row's sequence across pair boundaries

def sequence_table(steps_ps, sequence=interp.PAIRS):
    """{code: delay} over the sequence for the given steps in ps, starting at 50 ps."""
    delays = 50.0 + np.concatenate([[0.0], np.cumsum(steps_ps)])
    if len(delays) != len(sequence.codes):
        raise ValueError("steps for another sequence")
    return {code: value * PS for code, value in zip(sequence.codes, delays)}


def test_the_sequence_crosses_three_pairs_and_both_kinds_of_boundary():
    assert interp.PAIRS.codes == tuple(range(25))
    assert interp.PAIRS.boundaries == interp.PAIRS.settling == (8, 16, 24)
    turns = [interp.codes.steering(code, interp.LINE_CELLS) for code in interp.PAIRS.codes]
    # at every boundary the input that carries no weight in the new pair moves two taps later
    for code in interp.PAIRS.boundaries:
        assert turns[code].turn != turns[code - 1].turn
    assert [code for code, measured in interp.sequence_schedule() if measured] == list(interp.PAIRS.codes)
    assert interp.sequence_schedule()[0] == (0, False)


def test_the_row_sequences_run_both_lines_to_the_top_code():
    for sequence in interp.ROW_SEQUENCES:
        assert sequence.codes == tuple(range(33))
        # the top code moves the idle input to the dummy cell, so it is held a cycle as a pair's first code
        assert sequence.settling == (8, 16, 24, 32)
        assert sequence.first_codes == (0, 8, 16, 24, 32)
        assert sequence.probe_codes == (0, 32)
        cycles = interp.sequence_schedule(sequence)
        assert cycles.index((32, True)) == cycles.index((32, False)) + 1
        assert len(cycles) == 1 + 33 + 4
    assert {sequence.name for sequence in interp.ROW_SEQUENCES} == {"master", "slave"}
    assert interp.MASTER.enables and not interp.SLAVE.enables
    assert interp.SLAVE.includes == ("slave_line.sp",)


def test_the_enables_follow_the_farthest_tap_as_in_the_master_line():
    for code in interp.MASTER.codes:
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
    cycles = interp.sequence_schedule()
    before, after = interp.CHANGE_CLEAR_S
    assert len(offsets) == len(cycles)

    def middle(opens, closes):
        return opens + before + (closes - opens - before - after) / 2

    assert offsets[cycles.index((0, True))] == pytest.approx(middle(20 * PS, 150 * PS))
    assert offsets[cycles.index((8, False))] == pytest.approx(middle(20 * PS, 100 * PS))   # from code 7
    assert offsets[cycles.index((16, False))] == pytest.approx(middle(20 * PS, 150 * PS))  # from 15, pair 8
    assert offsets[cycles.index((17, True))] == pytest.approx(middle(60 * PS, 150 * PS))   # from 16
    assert offsets[cycles.index((24, False))] == pytest.approx(middle(60 * PS, 150 * PS))  # from 23, pair 16


def test_the_first_code_of_each_pair_is_held_a_cycle_and_read_in_the_second():
    cycles = interp.sequence_schedule()
    for code in interp.PAIRS.settling:
        index = cycles.index((code, False))
        assert cycles[index + 1] == (code, True)
        assert cycles[index - 1] == (code - 1, True)
    assert len(cycles) == 1 + len(interp.PAIRS.codes) + len(interp.PAIRS.settling)
    assert interp.first_code(31) == 24 and interp.first_code(32) == 32
    with pytest.raises(ValueError):
        interp.first_code(33)


def test_a_gap_too_short_for_a_change_fails():
    gaps = {code: (20 * PS, 150 * PS) for code in interp.PAIRS.first_codes}
    gaps[16] = (20 * PS, 60 * PS)
    with pytest.raises(spice.SimulationError):
        interp.sequence_offsets(gaps)


def quiet_run():
    cycles = interp.sequence_schedule()
    starts = [interp.LEAD_S + index * 312.5 * PS for index in range(len(cycles))]
    changes = [0.0] + [start - 60 * PS for start in starts[1:]]
    time = np.arange(0, starts[-1] + 312.5 * PS, 0.5 * PS)
    quiet = {"time": time, "tap_a": np.zeros_like(time), "tap_b": np.zeros_like(time), "y": np.zeros_like(time)}
    return cycles, changes, time, quiet


def test_a_change_on_a_weighted_tap_edge_fails_and_on_the_idle_one_does_not():
    cycles, changes, time, quiet = quiet_run()
    interp.check_sequence_changes(quiet, changes, 0.35)
    index = cycles.index((8, False))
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
    # the held cycle of code 8 changes nothing, so an edge of y at its nominal change time passes
    held = cycles.index((8, True))
    pulse = (time > changes[held] + 10 * PS) & (time < changes[held] + 20 * PS)
    interp.check_sequence_changes({**quiet, "y": np.where(pulse, 0.7, 0.0)}, changes, 0.35)


# synthetic waveforms with a known answer

PERIOD_PS = 312.5


def square(time, starts, rises, falls, high=0.7):
    """High from start + rise to start + T/2 + fall in each cycle, times in ps."""
    wave = np.zeros_like(time)
    for start, rise, fall in zip(starts, rises, falls):
        wave[(time >= start + rise * PS) & (time < start + (PERIOD_PS / 2 + fall) * PS)] = high
    return wave


def test_the_deck_holds_each_change_at_its_time_and_runs_past_the_last_falling_strobe():
    env = spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 3.2e9})
    cycles = interp.sequence_schedule()
    offsets = [-40 * PS] * len(cycles)
    body, starts, changes = interp.sequence_deck(env, 2, cycles, offsets, max_step=interp.MAX_STEP_S)
    tran = next(text for text in body.splitlines() if text.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(starts[-1] + 1.5 * PERIOD_PS * PS)
    assert float(tran[4]) == pytest.approx(interp.MAX_STEP_S)
    assert changes[1:] == pytest.approx([start - 40 * PS for start in starts[1:]])
    # turn 2 rises at the change into code 8 and falls at the change into code 24
    turn2 = next(text for text in body.splitlines() if text.startswith("Vt2 "))
    times = [float(value) for value in turn2.split("(")[1].rstrip(")").split()[2::2]]
    assert times[0] == pytest.approx(changes[cycles.index((8, False))])
    assert times[2] == pytest.approx(changes[cycles.index((24, False))])
    assert "Vband0 band0_src 0 0" in body and "Vband1 band1_src 0 0.7" in body
    assert "PULSE({vdd} 0" in body and "Xdrive wck_in wck vdd vss strobe_buf" in body


def synthetic_run(rise_ps, fall_ps, drop=None):
    """wck and a strobe whose rising and falling delays depend on the code of each cycle."""
    cycles = interp.sequence_schedule()
    starts = [interp.LEAD_S + index * PERIOD_PS * PS for index in range(len(cycles))]
    time = np.arange(0, starts[-1] + 1.5 * PERIOD_PS * PS, 0.25 * PS)
    table = {"time": time, "wck": square(time, starts, [0.0] * len(cycles), [0.0] * len(cycles))}
    rises = [rise_ps(code) for code, _ in cycles]
    falls = [fall_ps(code) for code, _ in cycles]
    table["out"] = square(time, starts, rises, falls)
    if drop is not None:
        table["out"][(time > starts[drop]) & (time < starts[drop] + PERIOD_PS * PS)] = 0.0
    return table, starts


def test_sequence_curves_pair_each_strobe_edge_with_its_own_wck_edge():
    # rising strobe 60 ps + 1.5 ps a code, falling 150 ps + 2 ps a code: from code 4 on the falling
    # edge comes after the next WCK rise
    table, starts = synthetic_run(lambda code: 60 + 1.5 * code, lambda code: 150 + 2 * code)
    found = interp.sequence_curves(table, starts, 0.35)
    assert set(found) == {"rise", "fall"}
    for code in (0, 8, 24):
        assert found["rise"][code] == pytest.approx((60 + 1.5 * code) * PS, abs=0.3 * PS)
        assert found["fall"][code] == pytest.approx((150 + 2 * code) * PS, abs=0.3 * PS)
    assert interp.sequence_steps(found["fall"])["lsb"] == pytest.approx(2 * PS, rel=1e-3)
    assert interp.sequence_steps(found["rise"])["lsb"] == pytest.approx(1.5 * PS, rel=1e-3)


def test_sequence_curves_fail_on_a_missing_strobe_or_one_too_late_to_pair():
    _, starts = synthetic_run(lambda code: 60, lambda code: 60)
    index = interp.sequence_schedule().index((9, True))
    table, starts = synthetic_run(lambda code: 60, lambda code: 60, drop=index)
    with pytest.raises(spice.SimulationError):
        interp.sequence_curves(table, starts, 0.35)
    table, starts = synthetic_run(lambda code: 60 if code < 20 else 290, lambda code: 60)
    with pytest.raises(spice.SimulationError):
        interp.sequence_curves(table, starts, 0.35)


def probe_run(weighted_fall, idle_fall, y_rise, first_rise):
    """A probe run's taps and y: at each probe code the weighted tap falls weighted_fall ps after WCK's
    fall and the idle one idle_fall ps, y rises y_rise ps after it, and the taps rise first_rise and
    first_rise + 30 ps after the cycle's start."""
    cycles = interp.sequence_probe_schedule()
    starts = [interp.LEAD_S + index * PERIOD_PS * PS for index in range(len(cycles))]
    time = np.arange(0, starts[-1] + 1.5 * PERIOD_PS * PS, 0.25 * PS)
    b_weighted = [interp.weighted_taps(code) == ["tap_b"] for code, _ in cycles]
    a_falls = [idle_fall if b else weighted_fall for b in b_weighted]
    b_falls = [weighted_fall if b else idle_fall for b in b_weighted]
    table = {"time": time,
             "tap_a": square(time, starts, [first_rise + 30 * b for b in b_weighted], a_falls),
             "tap_b": square(time, starts, [first_rise + 30 * (not b) for b in b_weighted], b_falls),
             "y": 0.7 - square(time, starts, [first_rise + 10] * len(cycles), [y_rise] * len(cycles))}
    return table, starts


def test_the_probe_takes_the_idle_tap_and_y_moved_by_the_spacing_as_the_late_edge():
    # weighted tap falls 40 ps after WCK's fall, the idle one 75 ps, y 52 ps: y can come as late as
    # 52 + 35 ps once the idle tap carries the legs
    table, starts = probe_run(40, 75, 52, 25)
    gaps = interp.sequence_gaps(table, starts, 0.35)
    assert set(gaps) == set(interp.PAIRS.probe_codes)
    for code, (late, early) in gaps.items():
        assert late == pytest.approx((PERIOD_PS / 2 + 87 - PERIOD_PS) * PS, abs=0.3 * PS)
        assert early == pytest.approx(25 * PS, abs=0.3 * PS)
    # with y well behind the idle tap, the idle tap's own fall no longer decides
    table, starts = probe_run(40, 140, 10, 25)
    for late, _ in interp.sequence_gaps(table, starts, 0.35).values():
        assert late == pytest.approx((PERIOD_PS / 2 + 140 - PERIOD_PS) * PS, abs=0.3 * PS)


def test_an_earlier_idle_tap_leaves_y_as_the_late_edge():
    # the top code's idle tap falls before the weighted one, so y's own rise is the latest edge
    table, starts = probe_run(40, 20, 52, 25)
    for late, _ in interp.sequence_gaps(table, starts, 0.35).values():
        assert late == pytest.approx((PERIOD_PS / 2 + 52 - PERIOD_PS) * PS, abs=0.3 * PS)


def test_the_row_probe_reads_code_0_and_the_top_code_only():
    assert interp.sequence_probe_schedule(interp.MASTER) == [(0, False), (0, True), (32, False), (32, True)]
    assert interp.PAIRS.probe_codes == (0, 24)


def test_the_pairs_between_the_probe_codes_take_gaps_on_the_line_through_them():
    gaps = {0: (-80 * PS, 40 * PS), 32: (40 * PS, 160 * PS)}
    found = interp.pair_gaps(gaps, interp.MASTER)
    assert set(found) == {0, 8, 16, 24, 32}
    for code, (late, early) in {8: (-50, 70), 16: (-20, 100), 24: (10, 130)}.items():
        assert found[code][0] == pytest.approx(late * PS)
        assert found[code][1] == pytest.approx(early * PS)
    assert interp.pair_gaps({0: gaps[0], 24: gaps[32]})[16][0] == pytest.approx(0)


def test_pair_gaps_fail_without_both_probe_codes():
    with pytest.raises(ValueError):
        interp.pair_gaps({0: (-80 * PS, 40 * PS), 24: (40 * PS, 160 * PS)}, interp.MASTER)
    with pytest.raises(ValueError):
        interp.pair_gaps({32: (40 * PS, 160 * PS)}, interp.MASTER)


def test_wck_arrival_times_each_edge_from_its_own_half_of_the_cycle():
    starts = [interp.LEAD_S + index * PERIOD_PS * PS for index in range(4)]
    time = np.arange(0, starts[-1] + PERIOD_PS * PS, 0.25 * PS)
    table = {"time": time, "wck": square(time, starts, [23.5] * 4, [21.0] * 4)}
    rise, fall = interp.wck_arrival(table, starts, 0.35)
    assert rise == pytest.approx(23.5 * PS, abs=0.3 * PS)
    assert fall == pytest.approx(21.0 * PS, abs=0.3 * PS)
    table["wck"] = np.zeros_like(time)
    with pytest.raises(spice.SimulationError):
        interp.wck_arrival(table, starts, 0.35)


def test_the_slave_gaps_move_by_the_master_decks_later_wck():
    # wck crosses 23.5 ps after the rise and 21 ps after the fall on the master-style deck, and half way
    # through the source's own edge on the slave deck
    moved = interp.slave_gaps({8: (-50 * PS, 70 * PS)}, (23.5 * PS, 21.0 * PS))
    half = interp.EDGE_S / 2
    assert moved[8][0] == pytest.approx(-50 * PS - 21.0 * PS + half)
    assert moved[8][1] == pytest.approx(70 * PS - 23.5 * PS + half)


def test_code0_tap_delay_reads_tap_a_not_tap_b():
    cycles = interp.sequence_schedule()
    starts = [interp.LEAD_S + index * PERIOD_PS * PS for index in range(len(cycles))]
    time = np.arange(0, starts[-1] + PERIOD_PS * PS, 0.25 * PS)
    ones = [0.0] * len(cycles)
    table = {"time": time, "tap_a": square(time, starts, [20.0] * len(cycles), ones),
             "tap_b": square(time, starts, [35.0] * len(cycles), ones),
             "out": square(time, starts, [50.0] * len(cycles), ones)}
    assert interp.code0_tap_delay(table, starts, 0.35) == pytest.approx(30 * PS, abs=0.3 * PS)


def tap_run(tap_a_ps, tap_b_ps, drop=None):
    """wck and the two taps, each a code-dependent delay behind WCK on both edges; drop empties tap b in
    one cycle."""
    cycles = interp.sequence_schedule()
    starts = [interp.LEAD_S + index * PERIOD_PS * PS for index in range(len(cycles))]
    time = np.arange(0, starts[-1] + 1.5 * PERIOD_PS * PS, 0.25 * PS)
    zeros = [0.0] * len(cycles)
    table = {"time": time, "wck": square(time, starts, zeros, zeros),
             "tap_a": square(time, starts, *[[tap_a_ps(code) for code, _ in cycles]] * 2),
             "tap_b": square(time, starts, *[[tap_b_ps(code) for code, _ in cycles]] * 2)}
    if drop is not None:
        table["tap_b"][(time > starts[drop]) & (time < starts[drop] + PERIOD_PS * PS)] = 0.0
    return table, starts


def test_tap_arrivals_by_code_on_both_edges():
    # tap a of code 24 comes past half a period, as tap 4 does at ss in band 3
    table, starts = tap_run(lambda code: 20 + code if code < 24 else 215, lambda code: 45 - code / 2)
    for edge in ("rise", "fall"):
        found = interp.tap_arrivals(table, starts, 0.35, edge)
        assert sorted(found) == list(interp.PAIRS.codes)
        for code in (0, 8, 17):
            assert found[code]["tap_a"] == pytest.approx((20 + code) * PS, abs=0.3 * PS)
        assert found[24]["tap_a"] == pytest.approx(215 * PS, abs=0.3 * PS)
        for code in (0, 8, 17, 24):
            assert found[code]["tap_b"] == pytest.approx((45 - code / 2) * PS, abs=0.3 * PS)


def test_tap_arrivals_fail_on_a_missing_tap_edge_or_wck_edge():
    index = interp.sequence_schedule().index((16, True))
    table, starts = tap_run(lambda code: 20, lambda code: 45, drop=index)
    with pytest.raises(spice.SimulationError):
        interp.tap_arrivals(table, starts, 0.35, "rise")
    table, starts = tap_run(lambda code: 20, lambda code: 45)
    table["wck"] = np.zeros_like(table["wck"])
    with pytest.raises(spice.SimulationError):
        interp.tap_arrivals(table, starts, 0.35, "rise")


def test_the_slave_deck_drives_turn_and_weight_bits_and_an_upright_wck():
    env = spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 3.2e9})
    cycles = interp.sequence_schedule(interp.SLAVE)
    body, starts, changes = interp.sequence_deck(env, 1, cycles, [-40 * PS] * len(cycles), sequence=interp.SLAVE)
    assert "PULSE(0 {vdd}" in body and "slave_line" in body
    assert "Vt4 " in body and "Vw7 " in body and "Ve0 " not in body
    assert "wrdata edges.txt v(wck) v(xslave.ret_a0) v(xslave.ret_b0) v(xslave.y) v(out)" in body
    # turn 3 falls at the change into the top code, which turns cell 4 alone
    turn3 = next(text for text in body.splitlines() if text.startswith("Vt3 "))
    times = [float(value) for value in turn3.split("(")[1].rstrip(")").split()[2::2]]
    assert times[-2] == pytest.approx(changes[cycles.index((32, False))])


def top_table(top_step_ps, sequence):
    steps = [2.0] * 32
    steps[31] = top_step_ps
    return sequence_table(steps, sequence)


def test_the_step_into_the_top_code_counts_in_the_row():
    found = interp.sequence_summary({(0, "fall"): top_table(3.5, interp.SLAVE)}, interp.SLAVE)
    lsb = (31 * 2.0 + 3.5) / 32
    assert found["top_dnl_lsb"] == pytest.approx(3.5 / lsb - 1)
    assert found["dnl_lsb"] == pytest.approx(3.5 / lsb - 1)
    assert found["boundary_dnl_lsb"] == pytest.approx(3.5 / lsb - 1)
    # a short top step keeps its sign
    found = interp.sequence_summary({(0, "fall"): top_table(1.0, interp.SLAVE)}, interp.SLAVE)
    assert found["top_dnl_lsb"] == pytest.approx(1.0 / ((31 * 2.0 + 1.0) / 32) - 1)
    assert "top_dnl_lsb" not in interp.sequence_summary({(0, "rise"): sequence_table([2.0] * 24)})


def test_the_row_takes_the_worse_line_in_either_order():
    good = {(0, "rise"): top_table(2.0, interp.MASTER)}
    bad = {(0, "rise"): top_table(3.5, interp.SLAVE)}
    worst = 3.5 / ((31 * 2.0 + 3.5) / 32) - 1
    for curves in ({"master": good, "slave": bad},
                   {"master": {(0, "rise"): top_table(3.5, interp.MASTER)},
                    "slave": {(0, "rise"): top_table(2.0, interp.SLAVE)}}):
        found = interp.row_summary(curves)
        assert found["dnl_lsb"] == pytest.approx(worst)
        assert found["inl_lsb"] == pytest.approx(max(found["master_inl_lsb"], found["slave_inl_lsb"]))
    found = interp.row_summary({"master": good, "slave": bad})
    assert found["slave_top_dnl_lsb"] == pytest.approx(worst)
    assert found["master_top_dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert found["monotonic"] == 1


def test_the_row_fails_without_both_lines_or_on_a_backward_step():
    with pytest.raises(ValueError):
        interp.row_summary({"master": {(0, "rise"): top_table(2.0, interp.MASTER)}})
    backward = {(0, "rise"): top_table(-0.5, interp.SLAVE)}
    found = interp.row_summary({"master": {(0, "rise"): top_table(2.0, interp.MASTER)}, "slave": backward})
    assert found["monotonic"] == 0
