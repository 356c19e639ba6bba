import numpy as np
import pytest

from strobe_dll import interp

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
