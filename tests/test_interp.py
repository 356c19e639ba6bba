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
