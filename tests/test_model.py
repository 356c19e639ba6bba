import json

import numpy as np
import pytest

from strobe_dll import model
from strobe_dll.model import Blocks, Detector, Loop, Outputs

PS = model.PS
PERIOD = 312.5 * PS
STEP = 2.5 * PS


def line_blocks(insertion=200 * PS, step=STEP, threshold=0.0, window=0.0, slave_step=STEP, launch_offset=0.0):
    master = insertion + step * np.arange(model.MASTER_CODES)
    slave = 50 * PS + slave_step * np.arange(model.SLAVE_CODES)
    return Blocks({0: master, 1: master + 40 * PS}, {0: slave, 1: slave}, {0: slave + PS, 1: slave + PS},
                  threshold, window, launch_offset, {"case": "test"})


def test_a_known_line_locks_at_its_code_from_either_side():
    blocks = line_blocks(insertion=200.6 * PS)
    # Dm = T at code 44.76, so tracking settles on 44 and 45
    for start in (30, 60):
        errors = model.tracking_response(blocks, 0, start, PERIOD, 40)
        codes = np.round((errors + PERIOD - 200.6 * PS) / STEP).astype(int)
        assert set(codes[-10:]) == {44, 45}
        assert np.abs(errors[-10:]).max() < STEP


def test_the_ramp_has_the_step_size_and_the_right_direction():
    blocks = line_blocks()
    rising = model.tracking_response(blocks, 0, 30, PERIOD, 6)
    falling = model.tracking_response(blocks, 0, 60, PERIOD, 6)
    assert np.allclose(np.diff(rising), STEP, rtol=0, atol=1e-16)
    assert np.allclose(np.diff(falling), -STEP, rtol=0, atol=1e-16)


@pytest.mark.parametrize("skew, up", [(-0.3 * PS, 1), (0.3 * PS, 0), (-0.45 * PERIOD, 1), (0.45 * PERIOD, 0),
                                      (0.6 * PERIOD, 1), (-0.6 * PERIOD, 0)])
def test_tracking_decision_sign_and_wrap(skew, up):
    detector = Detector(0.0, 0.0, seed=1)
    assert detector.tracking(PERIOD + skew, PERIOD) == up


def test_the_threshold_moves_the_decision_both_ways():
    late = Detector(1 * PS, 0.0, seed=1)
    early = Detector(-1 * PS, 0.0, seed=1)
    assert late.tracking(PERIOD + 0.5 * PS, PERIOD) == 1
    assert early.tracking(PERIOD - 0.5 * PS, PERIOD) == 0


@pytest.mark.parametrize("delay, up", [(0.5, 1), (0.99, 1), (1.01, 0), (2.0, 0), (4.9, 0)])
def test_acquisition_reads_dm_against_one_period_up_to_five(delay, up):
    assert Detector(0.0, 0.0, seed=1).acquisition(delay * PERIOD, PERIOD) == up


def test_acquisition_past_five_periods_fails():
    with pytest.raises(ValueError):
        Detector(0.0, 0.0, seed=1).acquisition(5.1 * PERIOD, PERIOD)


def test_the_metastable_bit_is_seeded_and_repeatable():
    def bits(seed):
        detector = Detector(0.0, 2 * PS, seed)
        return [detector.tracking(PERIOD + 0.5 * PS, PERIOD) for _ in range(64)]

    assert bits(3) == bits(3)
    assert bits(3) != bits(4)
    assert set(bits(3)) == {0, 1}
    outside = Detector(0.0, 2 * PS, seed=3)
    assert [outside.tracking(PERIOD + 1.5 * PS, PERIOD) for _ in range(8)] == [0] * 8
    assert outside.random_bits == 0


def limit_cycle_codes(latency):
    blocks = line_blocks(insertion=200.6 * PS)
    errors = model.tracking_response(blocks, 0, 41, PERIOD, 60, latency=latency)
    return model.limit_cycle(errors, 20) / STEP


def test_one_extra_update_of_latency_widens_the_limit_cycle():
    assert limit_cycle_codes(1) == pytest.approx(1)
    assert limit_cycle_codes(2) == pytest.approx(3)


def test_latency_delays_the_first_reversal():
    blocks = line_blocks(insertion=200.6 * PS)
    first = [int(np.argmax(np.diff(model.tracking_response(blocks, 0, 41, PERIOD, 20, latency=latency)) < 0))
             for latency in (1, 2)]
    assert first[1] == first[0] + 1


def outputs(m=40, acq=0, gates_off=0, band=0):
    return Outputs(m, int(m / 4 + 0.5), band, acq, gates_off)


def test_a_mode_change_acts_from_the_next_update():
    blocks = line_blocks()
    loop = Loop(blocks, PERIOD, before=outputs(m=0))
    # acq rises at edge 0 with a code far too long; the first acquisition decision is seen at edge 2
    assert loop.after_edge(outputs(m=120, acq=1)) == 0
    loop.up = 1
    assert loop.after_edge(outputs(m=120, acq=1)) == 0
    assert loop.after_edge(outputs(m=10, acq=1)) == 1


def test_an_update_without_a_select_keeps_the_decision():
    blocks = line_blocks()
    loop = Loop(blocks, PERIOD, before=outputs(m=10))
    assert loop.after_edge(outputs(m=10)) == 1
    # tracking to acquisition: cycle 2 still tracks and cycle 6 acquires, so neither selects
    assert loop.after_edge(outputs(m=120, acq=1)) == 1
    assert loop.after_edge(outputs(m=120, gates_off=1, acq=0)) == 0
    assert loop.after_edge(outputs(m=10, gates_off=1)) == 0


@pytest.mark.parametrize("offset, code, acquired, tracked", [(3 * PS, 44, 0, 1), (-3 * PS, 46, 1, 0)])
def test_the_launch_offset_moves_acquisition_decisions_and_not_tracking(offset, code, acquired, tracked):
    # Dm - T is -2.5 ps at code 44 and +2.5 ps at code 46
    blocks = line_blocks(launch_offset=offset)
    assert Loop(blocks, PERIOD, before=outputs(m=code, acq=1)).after_edge(outputs(m=code, acq=1)) == acquired
    assert Loop(blocks, PERIOD, before=outputs(m=code)).after_edge(outputs(m=code)) == tracked
    plain = line_blocks()
    assert Loop(plain, PERIOD, before=outputs(m=code, acq=1)).after_edge(outputs(m=code, acq=1)) == tracked
    assert blocks.acquisition_delay(0, code) == pytest.approx(plain.master_delay(0, code) + offset)
    assert np.array_equal(model.tracking_response(blocks, 0, code, PERIOD, 12),
                          model.tracking_response(plain, 0, code, PERIOD, 12))


def test_the_largest_strobe_step_takes_either_edge_in_either_order():
    rise = [100.0, 102.0, 102.0, 104.5]
    fall = [101.0, 104.0, 104.0, 104.1]
    assert model.largest_strobe_step(rise, fall, [1, 2, 2, 3]) == pytest.approx(3.0)
    assert model.largest_strobe_step(fall, rise, [1, 2, 2, 3]) == pytest.approx(3.0)
    assert model.largest_strobe_step([100, 100.5, 100], [101, 101, 101], [5, 6, 5]) == pytest.approx(0.5)


def test_a_slave_that_never_moves_fails():
    with pytest.raises(ValueError):
        model.largest_strobe_step([100.0, 100.0], [101.0, 101.0], [7, 7])


def test_blocks_round_trip_through_json():
    blocks = line_blocks(threshold=-0.6 * PS, window=1e-6 * PS)
    again = Blocks.from_json(blocks.to_json())
    assert again.bands == [0, 1]
    assert again.master_delay(1, 10) == pytest.approx(265 * PS)
    assert again.strobe_delay(0, 2, "fall") == pytest.approx(56 * PS)
    assert again.threshold == pytest.approx(-0.6 * PS)


@pytest.mark.parametrize("offset", [1.59 * PS, -19.9 * PS, 19.9 * PS])
def test_the_launch_offset_round_trips_through_json(offset):
    assert Blocks.from_json(line_blocks(launch_offset=offset).to_json()).launch_offset == pytest.approx(offset)


def garbled(change):
    record = json.loads(line_blocks().to_json())
    change(record)
    return json.dumps(record)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    garbled(lambda record: record.pop("detector")),
    garbled(lambda record: record["bands"]["0"].pop("slave_fall_ps")),
    garbled(lambda record: record["bands"]["0"]["master_ps"].pop()),
    garbled(lambda record: record["bands"]["0"]["slave_rise_ps"].__setitem__(3, None)),
    garbled(lambda record: record["bands"]["0"]["master_ps"].__setitem__(3, -1.0)),
    garbled(lambda record: record["detector"].__setitem__("window_ps", -1.0)),
    garbled(lambda record: record["bands"].__setitem__("7", record["bands"]["0"])),
    garbled(lambda record: record.__setitem__("bands", {})),
    garbled(lambda record: record.pop("launch_offset_ps")),
    garbled(lambda record: record.__setitem__("launch_offset_ps", "late")),
    garbled(lambda record: record.__setitem__("launch_offset_ps", None)),
    garbled(lambda record: record.__setitem__("launch_offset_ps", float("nan"))),
    garbled(lambda record: record.__setitem__("launch_offset_ps", 20.5)),
    garbled(lambda record: record.__setitem__("launch_offset_ps", -20.5)),
])
def test_garbled_block_data_fails(text):
    with pytest.raises(ValueError):
        Blocks.from_json(text)


def test_missing_block_data_fails(tmp_path):
    with pytest.raises(ValueError):
        Blocks.load(tmp_path / "blocks.json")


def test_an_unmeasured_band_fails():
    with pytest.raises(ValueError):
        line_blocks().master_delay(2, 10)


def passed_over_blocks():
    """Band 0 passed over by the band search, measured only at code 120 and slave code 0, and band 1 in full."""
    full = line_blocks()
    master = np.full(model.MASTER_CODES, np.nan)
    master[120] = 290 * PS
    slave = np.full(model.SLAVE_CODES, np.nan)
    slave[0] = 50 * PS
    return Blocks({0: master, 1: full.master[1]}, {0: slave, 1: full.slave_rise[1]},
                  {0: slave + PS, 1: full.slave_fall[1]}, 0.0, 0.0, 0.0, {}, frozenset({0}))


def test_a_passed_over_band_reads_its_measured_codes_and_no_other():
    blocks = passed_over_blocks()
    assert blocks.master_delay(0, 120) == pytest.approx(290 * PS)
    assert blocks.strobe_delay(0, 0, "fall") == pytest.approx(51 * PS)
    with pytest.raises(model.Unmeasured) as missing:
        blocks.master_delay(0, 0)
    assert (missing.value.table, missing.value.band, missing.value.code) == ("master", 0, 0)
    with pytest.raises(model.Unmeasured) as missing:
        blocks.strobe_delay(0, 5, "rise")
    assert (missing.value.table, missing.value.band, missing.value.code) == ("slave rise", 0, 5)
    with pytest.raises(model.Unmeasured) as missing:
        blocks.master_delay(3, 120)
    assert missing.value.band == 3
    with pytest.raises(ValueError):
        blocks.fine_steps(0)
    assert blocks.fine_steps(1) == pytest.approx(np.full(128, STEP))


def test_a_passed_over_band_round_trips_through_json():
    blocks = passed_over_blocks()
    text = blocks.to_json()
    assert "NaN" not in text
    again = Blocks.from_json(text)
    assert again.passed_over == frozenset({0}) and again.bands == [0, 1]
    assert again.master_delay(0, 120) == pytest.approx(290 * PS)
    assert np.isnan(again.master[0][119])
    record = json.loads(text)
    record["bands"]["0"].pop("passed_over")
    with pytest.raises(ValueError):
        Blocks.from_json(json.dumps(record))


def test_a_passed_over_band_needs_a_measured_code():
    blocks = passed_over_blocks()
    with pytest.raises(ValueError):
        Blocks({0: np.full(model.MASTER_CODES, np.nan)}, {0: blocks.slave_rise[0]}, {0: blocks.slave_fall[0]},
               0.0, 0.0, 0.0, {}, frozenset({0}))
    with pytest.raises(ValueError):
        Blocks(blocks.master, blocks.slave_rise, blocks.slave_fall, 0.0, 0.0, 0.0, {}, frozenset({2}))
