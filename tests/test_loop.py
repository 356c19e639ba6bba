import numpy as np
import pytest

from strobe_dll import loop

PERIOD = 312.5e-12
VDD = 0.7


def square(time, period, offset, edge=10e-12):
    phase = np.mod(time - offset + edge / 2, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def recorded_run(codes, flags, strobe_delay, current=-1e-3, updates=None):
    """A made-up loop record: one code and lock flag an update, a strobe at a fixed delay after WCK."""
    updates = len(codes)
    time = np.arange(0, (updates * 8 + 4) * PERIOD, 0.5e-12)
    table = {"time": time, "wck": square(time, PERIOD, PERIOD / 4),
             "strobe": square(time, PERIOD, PERIOD / 4 + strobe_delay),
             "uclk": square(time, 8 * PERIOD, PERIOD / 4), "supply": np.full(time.size, current)}
    index = np.clip(((time - PERIOD / 4) // (8 * PERIOD)).astype(int), 0, updates - 1)
    for bit in range(8):
        table[f"mc{bit}"] = VDD * ((np.array(codes)[index] >> bit) & 1)
    for bit in range(6):
        table[f"sc{bit}"] = VDD * ((np.array(codes)[index] // 4 >> bit) & 1)
    table["locked"] = VDD * np.array(flags)[index]
    return table


def test_a_held_lock_with_known_quarter_error_and_power():
    codes = [41, 42, 43, 44, 45, 46, 47, 48, 49, 48, 49, 48, 49, 48, 49]
    flags = [0] * 9 + [1] * 6
    figures, master, _, _ = loop.analyse(recorded_run(codes, flags, PERIOD / 4 + 2.0e-12), PERIOD, VDD)
    assert figures["locked"] == 1
    assert figures["quarter_err_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["power_uw"] == pytest.approx(700, rel=0.01)
    assert list(master[:3]) == [41, 42, 43]


def test_an_early_strobe_gives_a_negative_error():
    codes, flags = [49, 48] * 6, [1] * 12
    figures, *_ = loop.analyse(recorded_run(codes, flags, PERIOD / 4 - 3.0e-12), PERIOD, VDD)
    assert figures["quarter_err_ps"] == pytest.approx(-3.0, abs=0.05)


def test_a_flag_that_drops_or_a_wandering_code_is_no_lock():
    codes = [49, 48] * 6
    dropped = [1] * 10 + [0, 1]
    figures, *_ = loop.analyse(recorded_run(codes, dropped, PERIOD / 4), PERIOD, VDD)
    assert figures["locked"] == 0
    wandering = [49, 48, 49, 48, 49, 48, 49, 52, 49, 48, 49, 48]
    figures, *_ = loop.analyse(recorded_run(wandering, [1] * 12, PERIOD / 4), PERIOD, VDD)
    assert figures["locked"] == 0


def test_band_and_code_choice():
    dm0 = {0: 200e-12, 1: 201e-12, 2: 202e-12, 3: 203e-12}
    step = {0: 0.7e-12, 1: 0.9e-12, 2: 1.1e-12, 3: 1.3e-12}
    start = loop.choose(dm0, step, PERIOD)
    assert start.band == 2
    assert start.lock_code == round((PERIOD - 202e-12) / 1.1e-12)
    assert start.preset == start.lock_code - 8
    with pytest.raises(ValueError):
        loop.choose(dm0, {band: 0.5e-12 for band in dm0}, PERIOD)


def test_too_short_a_record_fails():
    table = recorded_run([49, 48], [1, 1], PERIOD / 4)
    with pytest.raises(ValueError):
        loop.analyse(table, PERIOD, VDD)


FIT = loop.Fit(50e-12, {band: 200e-12 for band in range(4)}, {band: 2.3e-12 for band in range(4)})
IN_LOCK = loop.Start(0, 49, 49)


def test_a_check_run_that_dithers_about_the_lock_code():
    table = recorded_run([49, 48, 49, 48, 49, 48], [0] * 6, PERIOD / 4 + 1.0e-12)
    figures, master = loop.judge_check(table, FIT, IN_LOCK, PERIOD, VDD)
    assert list(master[:3]) == [49, 48, 49]
    assert figures["check_count_ok"] == 1
    assert figures["check_sign_ok"] == 1
    assert figures["check_held"] == 1
    assert figures["quarter_err_ps"] == pytest.approx(1.0, abs=0.05)


def test_updates_before_the_preset_load_are_not_judged():
    table = recorded_run([0, 49, 48, 49, 48, 49], [0] * 6, PERIOD / 4)
    figures, master = loop.judge_check(table, FIT, IN_LOCK, PERIOD, VDD)
    assert list(master) == [49, 48, 49, 48, 49]
    assert figures["check_held"] == 1 and figures["check_count_ok"] == 1
    with pytest.raises(ValueError):
        loop.judge_check(recorded_run([0, 0, 0, 0, 0, 0], [0] * 6, PERIOD / 4), FIT, IN_LOCK, PERIOD, VDD)


def test_a_correction_of_the_wrong_sign_or_a_drift_is_caught():
    table = recorded_run([49, 48, 47, 46, 45, 44], [0] * 6, PERIOD / 4)
    figures, _ = loop.judge_check(table, FIT, IN_LOCK, PERIOD, VDD)
    assert figures["check_sign_ok"] == 0
    assert figures["check_held"] == 0
    rising = recorded_run([47, 48, 49, 50, 51, 52], [0] * 6, PERIOD / 4)
    figures, _ = loop.judge_check(rising, FIT, IN_LOCK, PERIOD, VDD)
    assert figures["check_sign_ok"] == 0


def test_a_wrong_update_count_is_caught():
    table = recorded_run([49, 48, 49, 48, 49, 48], [0] * 6, PERIOD / 4)
    time = table["time"]
    table["uclk"] = square(time, 7 * PERIOD, PERIOD / 4)
    figures, _ = loop.judge_check(table, FIT, IN_LOCK, PERIOD, VDD)
    assert figures["check_count_ok"] == 0


def test_fit_parameters_are_in_femtoseconds():
    found = {"ins_s_ps": 49.2, **{f"dm0_{band}_ps": 199.8 for band in range(4)},
             **{f"q{band}_ps": 2.3 + 0.3 * band for band in range(4)}}
    fit = loop.Fit.from_line(found)
    parameters = fit.parameters()
    assert parameters["INS_S"] == pytest.approx(49.2e3)
    assert parameters["T_C3"] == pytest.approx(8 * 3.2e3)
    assert fit.master_delay(1, 10) == pytest.approx(199.8e-12 + 26e-12)
