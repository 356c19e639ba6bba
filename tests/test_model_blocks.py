import math
import re

import numpy as np
import pytest

from strobe_dll import blocks, codes, interp, spice
from strobe_dll.blocks import Interpolator, LineRun

PS = 1e-12
PERIOD = 312.5 * PS
FORWARD = 17 * PS
RETURN = 5 * PS
TURN = {"a": 20 * PS, "b": 23 * PS}
INPUT = 150 * PS
FALL_LATER = 2 * PS


def line_nodes(forward_names, chains, cells):
    """Node times of a line with known stage delays: far launch at the top code, near launch at code 0."""
    def edges(time):
        return (time, time + FALL_LATER)

    forward = [INPUT + (cell + 1) * FORWARD for cell in range(cells - 1)]
    far = {name: edges(forward[cell]) for cell, name in enumerate(forward_names)}
    for chain, turn in (("a", cells - 1 if (cells - 1) % 2 == 0 else cells - 2),
                        ("b", cells - 1 if (cells - 1) % 2 else cells - 2)):
        for cell, name in enumerate(chains[chain]):
            if cell <= turn:
                far[name] = edges(forward[turn - 1] + TURN[chain] + (turn - cell) * RETURN)
    near = {chains["a"][0]: edges(INPUT + TURN["a"]), chains["b"][0]: edges(forward[0] + TURN["b"] + RETURN)}
    return far, near


def expected_taps(cells):
    taps = [INPUT + TURN["a"]]
    for cell in range(1, cells):
        taps.append(INPUT + cell * FORWARD + TURN["a" if cell % 2 == 0 else "b"] + cell * RETURN)
    return np.array(taps)


@pytest.mark.parametrize("edge", [0, 1])
def test_master_taps_from_the_top_code_launch(edge):
    far, near = line_nodes(blocks.MASTER_FORWARD, blocks.MASTER_CHAINS, blocks.MASTER_CELLS)
    taps = blocks.tap_times(far, near, blocks.MASTER_FORWARD, blocks.MASTER_CHAINS, blocks.MASTER_CELLS, edge)
    assert np.allclose(taps, expected_taps(blocks.MASTER_CELLS) + edge * FALL_LATER, atol=1e-16)


def test_slave_taps_from_the_top_code_launch():
    far, near = line_nodes(blocks.SLAVE_FORWARD, blocks.SLAVE_CHAINS, blocks.SLAVE_CELLS)
    taps = blocks.tap_times(far, near, blocks.SLAVE_FORWARD, blocks.SLAVE_CHAINS, blocks.SLAVE_CELLS, 0)
    assert np.allclose(taps, expected_taps(blocks.SLAVE_CELLS), atol=1e-16)
    assert np.diff(taps) == pytest.approx([FORWARD + RETURN + TURN["b"] - TURN["a"],
                                           FORWARD + RETURN + TURN["a"] - TURN["b"]] * 2)


def test_a_slower_forward_stage_moves_only_the_taps_beyond_it():
    far, near = line_nodes(blocks.MASTER_FORWARD, blocks.MASTER_CHAINS, blocks.MASTER_CELLS)
    for cell in range(5, 16):
        name = blocks.MASTER_FORWARD[cell]
        far[name] = tuple(time + 3 * PS for time in far[name])
    for chain in ("a", "b"):
        for name in blocks.MASTER_CHAINS[chain]:
            if name in far:
                far[name] = tuple(time + 3 * PS for time in far[name])
    taps = blocks.tap_times(far, near, blocks.MASTER_FORWARD, blocks.MASTER_CHAINS, blocks.MASTER_CELLS, 0)
    shift = taps - expected_taps(blocks.MASTER_CELLS)
    assert np.allclose(shift[:6], 0, atol=1e-16)
    assert np.allclose(shift[6:], 3 * PS, rtol=0, atol=1e-16)


LINEAR = blocks.LINEAR
KINDS = ("first", "odd", "even")


def test_a_linear_interpolator_splits_every_pair_into_eight_steps():
    taps = 100 * PS + 18 * PS * np.arange(17)
    delays = LINEAR.code_delays(taps, 128, "rise", {"base": 30 * PS, "top": 30 * PS})
    assert delays.size == 129
    assert np.allclose(delays, 130 * PS + 18 * PS / 8 * np.arange(129), rtol=0, atol=1e-16)


def odd_pair_build(taps):
    """A five-cell line whose odd pairs bow at fine code 4 and whose odd first codes come 0.9 ps early, whose
    even first codes come 0.4 ps late, and whose launch A has an end stage 1 ps longer than code 0's, as
    measured at ss."""
    fraction, end = dict(LINEAR.fraction), dict(LINEAR.end)
    bowed = np.arange(8) / 8
    bowed[4] += 0.25
    fraction["odd", "rise"] = bowed
    end["odd", "rise"] = -0.9 * PS
    end["even", "rise"] = 0.4 * PS
    return Interpolator(fraction, end).code_delays(taps, 32, "rise", {"base": 30 * PS, "top": 31 * PS})


@pytest.mark.parametrize("spacings", [(20, 17, 20, 17), (-20, -17, -20, -17)])
def test_an_odd_pair_runs_from_its_first_tap_with_its_own_end_stage(spacings):
    taps = 100 * PS + PS * np.concatenate([[0], np.cumsum(spacings)])
    delays = odd_pair_build(taps)
    for pair in (1, 3):
        bowed = np.arange(8) / 8
        bowed[4] += 0.25
        expected = taps[pair] + 30 * PS - 0.9 * PS + bowed * (taps[pair + 1] - taps[pair])
        assert delays[8 * pair:8 * pair + 8] == pytest.approx(expected, abs=1e-18)
    for pair, late in ((0, 0.0), (2, 0.4)):
        expected = taps[pair] + (30 + late) * PS + np.arange(8) / 8 * (taps[pair + 1] - taps[pair])
        assert delays[8 * pair:8 * pair + 8] == pytest.approx(expected, abs=1e-18)
    # the top code's idle input is the dummy's later tap, as at an even pair's first code, not launch A's
    assert delays[32] == pytest.approx(taps[4] + 30.4 * PS, abs=1e-18)
    # the step into an odd pair's first code carries its end stage, and the step out of it the bow
    assert delays[8] - delays[7] == pytest.approx((taps[1] - taps[0]) / 8 - 0.9 * PS, abs=1e-18)


def square(time, pulses, edge=4 * PS):
    wave = np.zeros_like(time)
    for rise, fall in pulses:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return 0.7 * wave


# a known sequence run: taps by cell and edge, and each kind's bow and end stage
SEQUENCE_TAPS = {"rise": [20.0, 39.0, 57.5, 77.0, 95.0], "fall": [22.0, 41.5, 60.0, 80.0, 98.5]}
BOWS = {"first": 0.0, "odd": 0.06, "even": -0.04}
ENDS = {"first": 0.0, "odd": -0.75, "even": 0.3}


def known_fraction(kind):
    return np.arange(8) / 8 + BOWS[kind] * np.sin(np.pi * np.arange(8) / 8)


def sequence_output(code, edge, taps=SEQUENCE_TAPS):
    """Strobe delay of a code in ps: the pair's first tap, 28 ps (31 ps falling) of end stage, the kind's
    end stage and its fraction of the spacing to the next pair's first tap."""
    taps = taps[edge]
    pair, fine = divmod(code, 8)
    base = 28.0 if edge == "rise" else 31.0
    if code not in interp.PAIRS.codes:
        raise ValueError(f"code {code} is outside the sequence")
    if pair == 3:
        return taps[3] + base + ENDS["odd"]
    kind = blocks.pair_kind(pair)
    return taps[pair] + base + ENDS[kind] + known_fraction(kind)[fine] * (taps[pair + 1] - taps[pair])


def sequence_table(drop=None, taps=SEQUENCE_TAPS):
    """wck, both taps and the strobe of a sequence run; a tap that carries no leg still arrives on time.
    drop leaves the strobe out of one cycle."""
    cycles = interp.sequence_schedule()
    starts = [interp.LEAD_S + index * PERIOD for index in range(len(cycles))]
    time = np.arange(0, starts[-1] + 1.5 * PERIOD, 0.25 * PS)
    pulses = {name: [] for name in interp.NODES}
    for index, (start, (code, _)) in enumerate(zip(starts, cycles)):
        steering = codes.steering(code, interp.LINE_CELLS)
        cells = [cell for cell, turn in enumerate(steering.turn) if turn]
        a = next(cell for cell in cells if cell % 2 == 0)
        b = next(cell for cell in cells if cell % 2 == 1)
        pulses["wck"].append((start, start + PERIOD / 2))
        for name, cell in (("tap_a", a), ("tap_b", b)):
            pulses[name].append((start + taps["rise"][cell] * PS, start + PERIOD / 2 + taps["fall"][cell] * PS))
        if index != drop:
            pulses["out"].append((start + sequence_output(code, "rise", taps) * PS,
                                  start + PERIOD / 2 + sequence_output(code, "fall", taps) * PS))
    pulses["y"] = pulses["out"]
    return {"time": time, **{name: square(time, times) for name, times in pulses.items()}}, starts


def test_interpolator_from_a_known_sequence_run():
    table, starts = sequence_table()
    found = blocks.interpolator_from_sequence(table, starts, 0.35)
    for kind in KINDS:
        for edge in ("rise", "fall"):
            assert found.fraction[kind, edge] == pytest.approx(known_fraction(kind), abs=0.003)
            assert found.end[kind, edge] == pytest.approx(ENDS[kind] * PS, abs=0.05 * PS)

    # built back on the same taps, every code of the sequence comes out where it was launched
    for edge in ("rise", "fall"):
        taps = np.array(SEQUENCE_TAPS[edge]) * PS
        base = (28.0 if edge == "rise" else 31.0) * PS
        built = found.code_delays(taps, 32, edge, {"base": base, "top": base - 0.75 * PS})
        expected = [sequence_output(code, edge) * PS for code in interp.PAIRS.codes]
        assert built[:len(expected)] == pytest.approx(expected, abs=0.05 * PS)


def test_a_sequence_run_with_a_missing_strobe_or_taps_out_of_turn_fails():
    index = interp.sequence_schedule().index((12, True))
    table, starts = sequence_table(drop=index)
    with pytest.raises(spice.SimulationError):
        blocks.interpolator_from_sequence(table, starts, 0.35)
    # tap 2 ahead of tap 1 on the falling edge
    table, starts = sequence_table(taps={"rise": SEQUENCE_TAPS["rise"], "fall": [22.0, 41.5, 40.0, 80.0, 98.5]})
    with pytest.raises(spice.SimulationError):
        blocks.interpolator_from_sequence(table, starts, 0.35)


def node_table(pulses, stop=1000 * PS):
    time = np.arange(0, stop, 0.5 * PS)
    return {"time": time, "node": square(time, pulses)}


def test_launch_edges_skip_the_settling_wave():
    table = node_table([(0.0, 40 * PS), (300 * PS, 455 * PS)])
    rise, fall = blocks.launch_edges(table, "node", 100 * PS, 900 * PS, PERIOD, 0.35)
    assert rise == pytest.approx(300 * PS, abs=0.3 * PS)
    assert fall == pytest.approx(455 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("pulses, stop", [
    ([(300 * PS, 2000 * PS)], 900 * PS),
    ([(300 * PS, 455 * PS)], 465 * PS),
    ([(300 * PS, 320 * PS)], 900 * PS),
    ([], 900 * PS),
])
def test_launch_edges_fail_on_a_missing_late_or_short_pulse(pulses, stop):
    with pytest.raises(spice.SimulationError):
        blocks.launch_edges(node_table(pulses, stop=1000 * PS), "node", 100 * PS, stop, PERIOD, 0.35)


def test_the_metastable_window_from_two_resolve_times():
    tau, t0 = 5 * PS, 30 * PS
    def resolve(skew):
        return t0 + tau * math.log(blocks.FAR_SKEW / skew)
    available = 141 * PS
    width = blocks.metastable_window(resolve(blocks.FAR_SKEW), resolve(blocks.NEAR_SKEW), available)
    half = blocks.FAR_SKEW * math.exp(-(available - t0) / tau)
    assert width == pytest.approx(2 * half, rel=1e-9)
    assert resolve(width / 2) == pytest.approx(available)


def test_resolve_times_that_do_not_grow_fail():
    with pytest.raises(spice.SimulationError):
        blocks.metastable_window(30 * PS, 29 * PS, 141 * PS)
    with pytest.raises(spice.SimulationError):
        blocks.metastable_window(0.0, 29 * PS, 141 * PS)


# the top code's end stage is longer than code 0's, as at every corner
TOP_LONGER = 1 * PS


def line_run(near_out_shift=0.0):
    far, near = line_nodes(blocks.MASTER_FORWARD, blocks.MASTER_CHAINS, blocks.MASTER_CELLS)
    slave_far, slave_near = line_nodes(blocks.SLAVE_FORWARD, blocks.SLAVE_CHAINS, blocks.SLAVE_CELLS)
    far.update(slave_far)
    near.update(slave_near)
    master = expected_taps(blocks.MASTER_CELLS)
    slave = expected_taps(blocks.SLAVE_CELLS)
    end = 30 * PS
    top = end + TOP_LONGER
    far.update(out=(master[16] + top, master[16] + top + FALL_LATER), fb=(master[16] + top + 12 * PS, 0.0),
               strobe=(slave[4] + top, slave[4] + top + FALL_LATER))
    near.update(out=(master[0] + end + near_out_shift, master[0] + end + FALL_LATER),
                fb=(master[0] + end + 12 * PS, 0.0),
                strobe=(slave[0] + end, slave[0] + end + FALL_LATER))
    return LineRun(far, near, 14 * PS)


def test_the_master_table_runs_to_the_detector_pins():
    table = line_run().master(LINEAR)
    taps = expected_taps(blocks.MASTER_CELLS)
    assert table[0] == pytest.approx(taps[0] + 30 * PS + 12 * PS - 14 * PS, abs=1e-18)
    # the top code is built as an even pair's first code, without launch A's longer end stage
    assert table[128] == pytest.approx(taps[16] + 30 * PS + 12 * PS - 14 * PS, abs=1e-18)


def test_the_cross_check_passes_a_consistent_run_and_fails_past_one_ps():
    differences = blocks.cross_check(line_run(), LINEAR)
    assert all(abs(value) < 1e-15 for pair in differences.values() for value in pair)
    with pytest.raises(spice.SimulationError):
        blocks.cross_check(line_run(near_out_shift=1.2 * PS), LINEAR)
    blocks.cross_check(line_run(near_out_shift=0.8 * PS), LINEAR)
    # launch A is checked with the slave's end stage of the same launch
    run = line_run()
    far = dict(run.far, out=(run.far["out"][0] + 1.2 * PS, run.far["out"][1]))
    with pytest.raises(spice.SimulationError):
        blocks.cross_check(LineRun(far, run.near, run.reference), LINEAR)


def test_the_schedule_drains_before_the_code_change():
    schedule = blocks.Schedule.make(PERIOD, 0.75e-9)
    assert schedule.change - schedule.first == pytest.approx(PERIOD / 2 + 0.75e-9)
    assert (schedule.second - schedule.first) / PERIOD == pytest.approx(round((schedule.second - schedule.first) / PERIOD))
    assert schedule.second - schedule.change >= max(0.75e-9 / 4, blocks.GLITCH_S)
    assert schedule.stop - schedule.second == pytest.approx(PERIOD / 2 + blocks.SHORT_DRAIN_S)
    short = blocks.Schedule.make(PERIOD, 0.4e-9, 0.2e-9)
    assert short.second - short.change >= blocks.GLITCH_S
    assert short.stop - short.second == pytest.approx(PERIOD / 2 + 0.2e-9)
    gate = schedule.gate()
    assert gate[1][0] > schedule.first + PERIOD / 2 and gate[2][0] > schedule.change


def test_pair_ends_of_the_slave():
    assert blocks.pair_ends(32) == [(0, 7), (8, 15), (16, 23), (24, 32)]
    assert blocks.anchor_codes(32) == [0, 7, 8, 15, 16, 23, 24, 32]
    sequence = blocks.anchor_sequence(32)
    assert sequence[:2] == [32, 32] and sorted(sequence[1:]) == blocks.anchor_codes(32)


def test_anchoring_removes_an_error_linear_across_each_pair():
    truth = np.cumsum(np.full(33, 2.0 * PS))
    error = np.zeros(33)
    for (first, last), low, high in zip(blocks.pair_ends(32), (0.4, -0.3, 0.1, 0.0), (0.5, 0.2, -0.4, 0.3)):
        span = np.arange(first, last + 1)
        error[span] = (low + (high - low) * (span - first) / (last - first)) * PS
    composed = truth + error
    launched = {code: truth[code] for code in blocks.anchor_codes(32)}
    assert np.allclose(blocks.anchored(composed, launched), truth, atol=1e-18)
    later = {code: value + 1 * PS for code, value in launched.items()}
    assert np.allclose(blocks.anchored(composed, later), truth + 1 * PS, atol=1e-18)


def test_anchoring_keeps_a_table_that_meets_its_launches_and_needs_every_end():
    table = np.linspace(70, 140, 33) * PS
    launched = {code: table[code] for code in blocks.anchor_codes(32)}
    assert np.array_equal(blocks.anchored(table, launched), table)
    del launched[23]
    with pytest.raises(ValueError):
        blocks.anchored(table, launched)


def test_launched_strobe_edges_by_code():
    period = 416.7 * PS
    sequence = [32, 32, 7, 8]
    delays = {32: (137 * PS, 141 * PS), 7: (82 * PS, 86 * PS), 8: (85 * PS, 90 * PS)}
    launches = [300 * PS + index * 2 * period for index in range(len(sequence))]
    closes = [launch + period / 2 + 161 * PS for launch in launches]
    wck, strobe = [], []
    for launch, code in zip(launches, sequence):
        wck.append((launch, launch + period / 2))
        strobe.append((launch + delays[code][0], launch + period / 2 + delays[code][1]))
    time = np.arange(0, launches[-1] + 2 * period, 0.25 * PS)
    table = {"time": time, "wck": square(time, wck), "strobe": square(time, strobe)}
    found = blocks.launched_strobe(table, sequence, launches, closes, period, 0.35)
    assert sorted(found) == [7, 8, 32]
    for code, (rise, fall) in found.items():
        assert rise == pytest.approx(delays[code][0], abs=0.3 * PS)
        assert fall == pytest.approx(delays[code][1], abs=0.3 * PS)
    table["strobe"] = square(time, strobe[:-1])
    with pytest.raises(spice.SimulationError):
        blocks.launched_strobe(table, sequence, launches, closes, period, 0.35)


def test_the_anchor_deck_changes_codes_only_on_an_idle_line():
    env = spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 3.2e9})
    sequence = blocks.anchor_sequence()
    body, launches, closes = blocks.anchor_deck(env, 0, sequence, 141 * PS)
    assert len(launches) == len(sequence) == len(closes)
    for launch, close, following in zip(launches, closes, launches[1:]):
        assert close - launch >= env.period / 2 + 141 * PS
        assert following - close >= blocks.GLITCH_S
    assert "Vsturn4 sturn4 0" in body and "$" not in body


def test_the_master_anchor_windows_read_the_last_launches_of_each_hold():
    """Every launch takes the code set by a quarter period after it, the first launch after power-up comes
    out 0.7 ps early, and the deck's stop must leave every measured fb edge in the run."""
    env = spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 3.2e9})
    period = env.period
    sequence = [73, 74, 75]
    extra = {73: 1.0 * PS, 74: 3.0 * PS, 75: -2.0 * PS}
    body, windows = blocks.master_anchor_deck(env, 0, sequence)
    stop = float(re.search(r"^\.tran 1p (\S+) ", body, re.M)[1])
    holds = [blocks.FIRST_HOLD] + [blocks.HOLD] * (len(sequence) - 1)
    changes = blocks.RUNNING_LEAD_S + period * np.cumsum(holds)[:-1] + period / 4
    launches = blocks.RUNNING_LEAD_S + period * np.arange(sum(holds) + 2)
    ref = launches + 15 * PS
    code = [sequence[np.searchsorted(changes, launch + period / 4, side="right")] for launch in launches]
    fb = ref + period + np.array([extra[value] for value in code])
    fb[0] -= 0.7 * PS
    time = np.arange(0, stop, 0.25 * PS)
    table = {"time": time, "ref": square(time, [(edge, edge + period / 2) for edge in ref]),
             "fb": square(time, [(edge, edge + period / 2) for edge in fb])}
    found = blocks.running_delays(table, windows, period, 0.35)
    assert found == pytest.approx([period + extra[value] for value in sequence], abs=0.02 * PS)


def test_lock_codes_bracket_the_crossing_of_one_period():
    table = 290 * PS + 2 * PS * np.arange(129)
    assert blocks.lock_codes(table, 312.5 * PS) == [11, 12]
    assert blocks.lock_codes(table, 313.5 * PS) == [11, 12]
    assert blocks.lock_codes(table, table[-1]) == [127, 128]
    for period in (280 * PS, 600 * PS):
        with pytest.raises(ValueError):
            blocks.lock_codes(table, period)


def running_table(period, skews, cycles):
    """ref rising at every WCK edge plus 15 ps, fb arriving skews[index] after it in cycle index."""
    time = np.arange(0, (cycles + 1) * period, 0.25 * PS)
    ref = [(index * period + 15 * PS, index * period + 15 * PS + period / 2) for index in range(cycles)]
    fb = [(start + skews[index], fall + skews[index]) for index, (start, fall) in enumerate(ref)]
    return {"time": time, "ref": square(time, ref), "fb": square(time, fb)}


@pytest.mark.parametrize("skew", [-1.7 * PS, 2.3 * PS])
def test_running_delays_from_fb_less_ref(skew):
    period = 312.5 * PS
    skews = [skew + 3 * PS] * 4 + [skew] * 4 + [-skew] * 4
    table = running_table(period, skews, 12)
    windows = [(5 * period, 8 * period, 3), (9 * period, 12 * period, 3), (11 * period, 12 * period, 1)]
    found = blocks.running_delays(table, windows, period, 0.35)
    assert found[0] == pytest.approx(period + skew, abs=0.05 * PS)
    assert found[1] == pytest.approx(period - skew, abs=0.05 * PS)
    assert found[2] == pytest.approx(period - skew, abs=0.05 * PS)


def test_running_delays_fail_on_a_moving_missing_or_doubled_fb():
    period = 312.5 * PS
    window = [(5 * period, 8 * period, 3)]
    with pytest.raises(spice.SimulationError):
        blocks.running_delays(running_table(period, [0.0] * 10, 10), [(5 * period, 8 * period, 2)], period, 0.35)
    moving = running_table(period, [0, 0, 0, 0, 0, 0, 1.5 * PS, 3 * PS, 0, 0], 10)
    with pytest.raises(spice.SimulationError):
        blocks.running_delays(moving, window, period, 0.35)
    table = running_table(period, [0.0] * 10, 10)
    ref = table["ref"].copy()
    table["fb"] = np.zeros_like(table["fb"])
    with pytest.raises(spice.SimulationError):
        blocks.running_delays(table, window, period, 0.35)
    table["fb"], table["ref"] = ref, np.zeros_like(ref)
    with pytest.raises(spice.SimulationError):
        blocks.running_delays(table, window, period, 0.35)


def test_the_master_table_moves_by_the_mean_running_offset():
    table = 300 * PS + 2 * PS * np.arange(129)
    moved, offset = blocks.shifted(table, {19: table[19] + 1.0 * PS, 20: table[20] + 1.6 * PS})
    assert offset == pytest.approx(1.3 * PS)
    assert moved == pytest.approx(table + 1.3 * PS)
    moved, offset = blocks.shifted(table, {20: table[20] - 0.4 * PS})
    assert offset == pytest.approx(-0.4 * PS)
    with pytest.raises(ValueError):
        blocks.shifted(table, {})


def test_the_master_anchor_deck_holds_each_code_and_loads_wck_as_the_loop():
    env = spice.Env(None, None, None, "ss", 0.665, 110.0, {"fwck": 3.2e9})
    body, windows = blocks.master_anchor_deck(env, 0, [19, 20, 21])
    assert "$" not in body and "div8" in body and "Vmen16 men16 0" in body and "Vmw7 mw7 0" in body
    assert len(windows) == 3
    assert windows[0][0] - blocks.RUNNING_LEAD_S >= 2 * env.period
    changes = [blocks.RUNNING_LEAD_S + (blocks.FIRST_HOLD + index * blocks.HOLD) * env.period + env.period / 4
               for index in range(2)]
    for (start, stop, count), change in zip(windows[1:], changes):
        assert start - change >= env.period / 2 and count == min(blocks.HOLD, blocks.AVERAGED)
    sources = blocks.master_anchor_sources([19, 20, 21], changes)
    assert [level for _, level in sources["mw3"]] == [0, 1, 1]
    assert [level for _, level in sources["mw4"]] == [0, 0, 1]


def search_run(reference=14 * PS):
    far = line_run().far
    return blocks.SearchRun({name: far[name][0] for name in blocks.SEARCH_NODES}, reference)


def test_a_run_ended_at_the_band_search_builds_the_last_pair_as_the_full_run():
    full = line_run().master(LINEAR)
    found = search_run().master(LINEAR, TOP_LONGER)
    assert found[blocks.SEARCH_CODE:] == pytest.approx(full[blocks.SEARCH_CODE:], abs=1e-18)
    assert np.all(np.isnan(found[:blocks.SEARCH_CODE]))
    assert search_run(15 * PS).master(LINEAR, TOP_LONGER)[blocks.SEARCH_CODE] == pytest.approx(
        full[blocks.SEARCH_CODE] - PS)
    # before the interp run the band loop takes code 0's end stage as long as the top code's
    assert blocks.linear_table(search_run())[blocks.SEARCH_CODE] == pytest.approx(full[blocks.SEARCH_CODE] + TOP_LONGER)


def search_table(arrivals, stop=800 * PS, launch=300 * PS):
    """A lines run ended just after fb rose: WCK and ref pulses, and every search node settling high and low
    before the launch, then rising at its arrival and falling half a period later."""
    time = np.arange(0, stop, 0.5 * PS)
    table = {"time": time, "wck": square(time, [(launch, launch + PERIOD / 2)]),
             "ref": square(time, [(launch + 14 * PS, launch + PERIOD / 2 + 14 * PS)])}
    for name in blocks.SEARCH_NODES:
        table[name] = square(time, [(40 * PS, 60 * PS), (launch + arrivals[name], launch + arrivals[name] + PERIOD / 2)])
    return table


ARRIVALS = {blocks.LAST_TAPS[1]: 290 * PS, blocks.LAST_TAPS[0]: 305 * PS, "out": 330 * PS, "fb": 342 * PS,
            blocks.SLAVE_CHAINS["a"][0]: 60 * PS, "strobe": 90 * PS}


def test_the_search_arrivals_are_the_launched_rising_edges():
    schedule = blocks.Schedule.make(PERIOD, 0.75e-9)
    run = blocks.analyse_search(search_table(ARRIVALS, stop=300 * PS + 345 * PS), schedule, 0.35)
    for name, arrival in ARRIVALS.items():
        assert run.far[name] == pytest.approx(arrival, abs=0.3 * PS)
    assert run.reference == pytest.approx(14 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("change", [{"fb": 900 * PS}, {blocks.LAST_TAPS[0]: 280 * PS}, {"out": 350 * PS}])
def test_search_arrivals_missing_or_out_of_turn_fail(change):
    schedule = blocks.Schedule.make(PERIOD, 0.75e-9)
    with pytest.raises(spice.SimulationError):
        blocks.analyse_search(search_table({**ARRIVALS, **change}, stop=300 * PS + 345 * PS), schedule, 0.35)


def test_a_passed_over_band_holds_only_what_the_band_search_reads():
    master, rise, fall = blocks.passed_over_tables(search_run(), (40 * PS, 43 * PS), LINEAR, TOP_LONGER)
    assert np.flatnonzero(np.isfinite(master)).tolist() == [blocks.SEARCH_CODE]
    assert master[blocks.SEARCH_CODE] == line_run().master(LINEAR)[blocks.SEARCH_CODE]
    assert np.flatnonzero(np.isfinite(rise)).tolist() == [0] and rise[0] == 40 * PS
    assert np.flatnonzero(np.isfinite(fall)).tolist() == [0] and fall[0] == 43 * PS
    assert master.size == blocks.MASTER_TOP + 1 and rise.size == fall.size == blocks.SLAVE_TOP + 1


def test_the_band_search_check_pauses_on_the_launch_and_then_on_fb():
    env = spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 2.4e9})
    schedule = blocks.Schedule.make(env.period, 0.75e-9)
    body = blocks.deck(env, 1, schedule, search=True)
    lines = body.splitlines()
    stops = [text for text in lines if text.startswith("stop when")]
    assert stops == [f"stop when time > {schedule.first:.6e}", "stop when v(fb) > 0.35"]
    pulse = next(text for text in lines if text.startswith("Vwck")).split()
    assert float(pulse[5]) == float(stops[0].split()[-1])
    assert lines.index(stops[0]) < lines.index("run") < lines.index(stops[1])
    assert lines.index("if (1 - found * (ahead gt 2e-12)) * (1 - ended)") < lines.index("resume", lines.index(stops[1]) + 2)
    assert lines.index("end") < next(index for index, text in enumerate(lines) if text.startswith("wrdata"))
    plain = blocks.deck(env, 1, schedule)
    assert "stop when" not in plain and "resume" not in plain
    assert [text for text in plain.splitlines() if text.startswith("wrdata")] == \
        [text for text in lines if text.startswith("wrdata")]
    for text in (lines, plain.splitlines()):
        control = text[text.index(".control"):]
        written = next(line for line in control if line.startswith("wrdata")).split()[2:]
        assert control[1] == "save " + " ".join(written)
        assert len(written) == len(blocks.NODES) and {"v(fb)", "v(ref)", f"v({blocks.LAST_TAPS[1]})"} <= set(written)


def test_the_slave_search_deck_launches_once_after_the_settling_lead():
    env = spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 2.4e9})
    body, launches, closes = blocks.anchor_deck(env, 2, [0], 120 * PS, lead=blocks.LEAD_S)
    assert launches == [blocks.LEAD_S]
    assert closes[0] == pytest.approx(blocks.LEAD_S + env.period / 2 + 120 * PS + blocks.EXIT_MARGIN_S)
    pulse = next(text for text in body.splitlines() if text.startswith("Vwck")).split()
    assert float(pulse[5]) == blocks.LEAD_S
    assert "Vband0 b0 0 0\n" in body and "Vband1 b1 0 0.7\n" in body
    assert ".control\nsave v(wck) v(strobe)\nrun\nwrdata strobe.txt v(wck) v(strobe)\n" in body


# near the delay of line_run() at the search code
SEARCH_PERIOD = 530 * PS
LAUNCH_LATE = 1.7 * PS


def fake_blocks_bench(monkeypatch, answers):
    """measure_blocks around fake runs: answers[(band, search)] holds the kind of run measure_lines returns and
    its delay at the search code less the period."""
    from dataclasses import replace

    calls, slaves = [], []
    composed = {"search": blocks.linear_table(search_run())[blocks.SEARCH_CODE],
                "full": blocks.linear_table(line_run())[blocks.SEARCH_CODE]}

    def measure_lines(env, band, drain, short, search=False):
        calls.append((band, search))
        kind, offset = answers[band, search]
        reference = composed[kind] + 14 * PS - SEARCH_PERIOD - offset
        return search_run(reference) if kind == "search" else replace(line_run(), reference=reference)

    def measure_search_slave(env, band, longest):
        slaves.append(band)
        return 40 * PS, 43 * PS

    def measure_anchors(env, band, longest):
        tables = [line_run().slave(LINEAR, edge) for edge in ("rise", "fall")]
        return {code: (tables[0][code], tables[1][code]) for code in blocks.anchor_codes()}

    monkeypatch.setattr(blocks, "measure_lines", measure_lines)
    monkeypatch.setattr(blocks, "measure_search_slave", measure_search_slave)
    monkeypatch.setattr(blocks, "measure_interpolator", lambda env, band, level: LINEAR)
    monkeypatch.setattr(blocks, "measure_anchors", measure_anchors)
    monkeypatch.setattr(blocks, "measure_master_anchor", lambda env, band, sequence, step, holds=None:
                        {code: line_run().master(LINEAR)[code] for code in sequence})
    monkeypatch.setattr(blocks, "measure_launch_offset", lambda env, band, lock:
                        {lock[0]: LAUNCH_LATE + 0.1 * PS})
    monkeypatch.setattr(blocks, "measure_detector", lambda env: (0.0, 0.0))
    return calls, slaves


def band_env():
    return spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 1 / SEARCH_PERIOD})


def test_the_band_loop_passes_over_bands_and_measures_the_rest_in_full(monkeypatch):
    answers = {(0, True): ("search", -5 * PS), (1, True): ("search", -0.4 * PS), (1, False): ("full", -0.4 * PS),
               (2, True): ("full", 10 * PS)}
    calls, slaves = fake_blocks_bench(monkeypatch, answers)
    found, usage = blocks.measure_blocks(band_env(), (0, 1, 2, 3), lambda table: table[120] >= SEARCH_PERIOD, search=True)
    assert calls == [(0, True), (1, True), (1, False), (2, True)]
    assert slaves == [0]
    assert found.passed_over == frozenset({0}) and found.bands == [0, 1, 2]
    assert np.flatnonzero(np.isfinite(found.master[0])).tolist() == [blocks.SEARCH_CODE]
    # the table takes code 0's end stage from the band measured in full, shorter than the top code's
    assert found.master[0][blocks.SEARCH_CODE] == pytest.approx(SEARCH_PERIOD - 5 * PS - TOP_LONGER, abs=1e-18)
    assert found.strobe_delay(0, 0) == 40 * PS
    assert found.launch_offset == pytest.approx(LAUNCH_LATE + 0.1 * PS, abs=1e-18)
    assert usage["launch_offset_ps"] == pytest.approx(1.8) and "launch_cpu_s" in usage
    assert np.all(np.isfinite(found.master[1])) and found.about["interpolator_band"] == 2
    assert "lines_cpu_s" in usage


def test_the_last_band_and_a_measurement_without_search_skip_the_band_search_check(monkeypatch):
    answers = {(0, True): ("search", -5 * PS), (1, False): ("full", -3 * PS)}
    calls, slaves = fake_blocks_bench(monkeypatch, answers)
    found, _ = blocks.measure_blocks(band_env(), (0, 1), lambda table: table[120] >= SEARCH_PERIOD, search=True)
    assert calls == [(0, True), (1, False)] and slaves == [0]
    assert found.passed_over == frozenset({0}) and found.about["interpolator_band"] == 1

    answers = {(0, False): ("full", -5 * PS), (1, False): ("full", -3 * PS), (2, False): ("full", 2 * PS)}
    calls, slaves = fake_blocks_bench(monkeypatch, answers)
    found, _ = blocks.measure_blocks(band_env(), (0, 1, 2, 3), lambda table: table[120] >= SEARCH_PERIOD)
    assert calls == [(0, False), (1, False), (2, False)] and slaves == []
    assert found.passed_over == frozenset() and found.bands == [0, 1, 2]


@pytest.mark.parametrize("lock, expected", [(9, [8, 16]), (61, [56, 64]), (117, [120, 112]), (4, [8, 16]),
                                            (12, [8, 16]), (13, [8, 16]), (125, [120, 112])])
def test_the_nearest_boundary_of_each_kind(lock, expected):
    # even to odd first, then odd to even; a tie goes to the lower code
    assert blocks.boundary_codes(lock) == expected


def test_the_master_anchor_codes_join_the_lock_codes_and_the_boundary_steps():
    table = 290 * PS + 2.5 * PS * np.arange(129)
    lock, boundaries, sequence = blocks.master_anchor_codes(table, 312.5 * PS)
    assert lock == [8, 9] and boundaries == [8, 16]
    assert sequence == [7, 8, 9, 15, 16]
    table = 100 * PS + 1.8 * PS * np.arange(129)
    assert blocks.master_anchor_codes(table, 312.5 * PS)[2] == [111, 112, 118, 119, 120]


def test_boundary_errors_are_table_steps_less_launched_steps():
    table = 300 * PS + 2 * PS * np.arange(129)
    table[8:] += 1.3 * PS
    table[16:] -= 0.8 * PS
    running = {7: 310.0 * PS, 8: 312.6 * PS, 15: 328.0 * PS, 16: 331.0 * PS}
    errors = blocks.boundary_errors(table, running, [8, 16])
    assert errors[8] == pytest.approx((3.3 - 2.6) * PS, abs=1e-18)
    assert errors[16] == pytest.approx((1.2 - 3.0) * PS, abs=1e-18)
    assert list(blocks.boundary_errors(table, running, [16, 8])) == [16, 8]
    with pytest.raises(ValueError):
        blocks.boundary_errors(table, {8: 312.6 * PS, 15: 328.0 * PS, 16: 331.0 * PS}, [8, 16])


def pwl_level(text, when):
    values = [float(value) for value in re.search(r"PWL\(([^)]*)\)", text)[1].split()]
    return float(np.interp(when, values[0::2], values[1::2]))


def test_the_launch_deck_runs_then_passes_one_edge_after_an_acquisition_idle():
    env = spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 3.2e9})
    period = env.period
    body, running, launch = blocks.launch_deck(env, 0, 60, 61)
    assert "$" not in body and "master_line" in body and "div8" not in body
    assert running == pytest.approx(blocks.RUNNING_LEAD_S + period, abs=1e-18)
    assert launch - running == pytest.approx(8 * period, abs=1e-18)
    stop = float(re.search(r"^\.tran 1p (\S+) ", body, re.M)[1])
    assert launch + period < stop < launch + 1.5 * period

    # open at both running edges and at the launch, shut at every edge between
    gate = re.search(r"^Vgate gate_src 0 (.*)$", body, re.M)[1]
    edges = blocks.RUNNING_LEAD_S + period * np.arange(10)
    for index, edge in enumerate(edges):
        assert pwl_level(gate, edge + 0.1 * period) == pytest.approx(0.7 if index in (0, 1, 9) else 0.0)
    # en_m opens 32 ps and shuts 37 ps after WCK falls
    fall = launch + period / 2 + blocks.LOOP_EDGE_S / 2
    assert pwl_level(gate, fall - period + 32 * PS) == pytest.approx(0.35)
    assert pwl_level(gate, fall + 37 * PS) == pytest.approx(0.35)

    # the code runs, idles at its neighbour and comes back three quarters of a period before the launch
    before, after = codes.steering(61, 17).weight, codes.steering(60, 17).weight
    unit = next(unit for unit in range(codes.STEPS) if before[unit] != after[unit])
    weight = re.search(rf"^Vmw{unit} mw{unit} 0 (.*)$", body, re.M)[1]
    assert pwl_level(weight, running + period) == pytest.approx(0.7 * after[unit])
    assert pwl_level(weight, running + 1.25 * period + blocks.EDGE_S) == pytest.approx(0.7 * before[unit])
    assert pwl_level(weight, launch - 0.75 * period - 1 * PS) == pytest.approx(0.7 * before[unit])
    assert pwl_level(weight, launch - 0.75 * period + blocks.EDGE_S) == pytest.approx(0.7 * after[unit])
    assert pwl_level(weight, launch) == pytest.approx(0.7 * after[unit])


def launch_table(period, delays, idle=None, lead=blocks.RUNNING_LEAD_S):
    """WCK from the deck's times with the gate's edges only, fb delays after the running edges and the
    launch, and an optional fb edge in the idle."""
    running = [lead, lead + period]
    launch = lead + (1 + blocks.GATED_SPACING) * period
    stop = launch + 1.25 * period
    time = np.arange(0, stop, 0.25 * PS)
    wck = lead + period * np.arange(int(stop / period))
    wck = wck[wck < stop - period / 2]
    fb = [edge + delay for edge, delay in zip([*running, launch], delays)]
    if idle is not None:
        fb.append(idle)
    return {"time": time, "wck": square(time, [(edge, edge + period / 2) for edge in wck]),
            "fb": square(time, [(edge, edge + 0.4 * period) for edge in sorted(fb)])}, running[-1], launch


@pytest.mark.parametrize("running, gated", [(316.95 * PS, 318.59 * PS), (318.59 * PS, 316.95 * PS)])
def test_launch_delays_read_the_last_running_edge_and_the_gated_one(running, gated):
    period = 312.5 * PS
    table, last, launch = launch_table(period, [running - 0.2 * PS, running, gated])
    found = blocks.launch_delays(table, last, launch, period, 0.35)
    assert found == pytest.approx((running, gated), abs=0.02 * PS)


def test_launch_delays_fail_on_a_missing_doubled_or_idle_fb():
    period = 312.5 * PS
    delays = [316.8 * PS, 316.95 * PS, 318.59 * PS]
    table, last, launch = launch_table(period, delays, idle=last_idle(period))
    with pytest.raises(spice.SimulationError):
        blocks.launch_delays(table, last, launch, period, 0.35)
    table, last, launch = launch_table(period, delays, idle=blocks.RUNNING_LEAD_S + 9.6 * period)
    with pytest.raises(spice.SimulationError):
        blocks.launch_delays(table, last, launch, period, 0.35)
    table, last, launch = launch_table(period, delays)
    table["fb"] = np.zeros_like(table["fb"])
    with pytest.raises(spice.SimulationError):
        blocks.launch_delays(table, last, launch, period, 0.35)
    table, last, launch = launch_table(period, delays)
    with pytest.raises(spice.SimulationError):
        blocks.launch_delays(table, last, launch + period / 2, period, 0.35)
    table, last, launch = launch_table(period, [316.8 * PS, 316.95 * PS, 1.4 * period])
    with pytest.raises(spice.SimulationError):
        blocks.launch_delays(table, last, launch, period, 0.35)


def last_idle(period):
    return blocks.RUNNING_LEAD_S + 5.3 * period


def test_the_launch_offset_is_the_mean_over_the_lock_codes():
    assert blocks.launch_offset({60: 1.567 * PS, 61: 1.456 * PS}) == pytest.approx(1.5115 * PS, abs=1e-18)
    assert blocks.launch_offset({61: 1.456 * PS, 60: 1.567 * PS}) == pytest.approx(1.5115 * PS, abs=1e-18)
    assert blocks.launch_offset({60: -0.66 * PS}) == pytest.approx(-0.66 * PS, abs=1e-18)
    for garbled in ({}, {60: math.nan}, {60: 1.5 * PS, 61: math.inf}):
        with pytest.raises(ValueError):
            blocks.launch_offset(garbled)


def test_master_anchor_holds_must_fit_the_codes():
    env = spice.Env(None, None, None, "ss", 0.665, 110.0, {"fwck": 3.2e9})
    body, windows = blocks.master_anchor_deck(env, 0, [19, 20, 21], holds=[3, 1, 2])
    assert [count for _, _, count in windows] == [2, 1, 2]
    for holds in ([3, 1], [3, 0, 2], [1, 1, 1]):
        with pytest.raises(ValueError):
            blocks.master_anchor_deck(env, 0, [19, 20, 21], holds=holds)


@pytest.mark.parametrize("cells", [5, 17])
def test_launch_a_turns_the_last_two_cells_and_leaves_the_dummy_off(cells):
    bits = blocks.launch_steering(cells)
    assert bits.turn == (0,) * (cells - 2) + (1, 1)
    assert bits.enable == (1,) * (cells - 1) + (0,)
    assert bits.weight_count == 0
    # the top code itself turns the last cell alone, which the line decodes into the dummy's turn
    assert codes.steering(codes.top_code(cells), cells).turn[-2:] == (0, 1)


def test_the_line_decks_step_from_launch_a_to_code_0():
    bits = blocks.code_sources(1e-9)
    assert bits["mturn15"] == [(0.0, 1), (1e-9, 0)] and bits["mturn16"] == [(0.0, 1), (1e-9, 0)]
    assert bits["sturn3"] == [(0.0, 1), (1e-9, 0)] and bits["sturn0"] == [(0.0, 0), (1e-9, 1)]
    assert bits["men16"] == [(0.0, 0)] and bits["men15"] == [(0.0, 1)]
    assert all(points[0][1] == 0 for name, points in bits.items() if name.startswith(("mw", "sw")))
