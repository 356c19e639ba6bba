import shutil
from dataclasses import replace

import numpy as np
import pytest

from strobe_dll import blocks, loop, model, spice
from strobe_dll.harness_tests import ideal_blocks

PERIOD = 312.5e-12
VDD = 0.7


def square(time, period, offset, edge=10e-12, high=None):
    """A clock rising at offset + k * period and falling `high` later (half a period by default)."""
    high = period / 2 if high is None else high
    phase = np.mod(time - offset + edge / 2, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1))


UCLK_DELAY = 30e-12
REF_DELAY = 12e-12


def recorded_run(codes, flags, strobe_delay, current=-1e-3, fall_delay=None, errors=None):
    """A made-up loop record: one code, lock flag and Dm - T an update, a strobe at fixed delays after WCK."""
    updates = len(codes)
    fall_delay = strobe_delay if fall_delay is None else fall_delay
    time = np.arange(0, (updates * 8 + 4) * PERIOD, 0.5e-12)
    index = np.clip(((time - PERIOD / 4 - UCLK_DELAY) // (8 * PERIOD)).astype(int), 0, updates - 1)
    errors = np.zeros(updates) if errors is None else np.asarray(errors)
    table = {"time": time, "wck": square(time, PERIOD, PERIOD / 4),
             "strobe": square(time, PERIOD, PERIOD / 4 + strobe_delay, high=PERIOD / 2 + fall_delay - strobe_delay),
             "uclk": square(time, 8 * PERIOD, PERIOD / 4 + UCLK_DELAY), "supply": np.full(time.size, current),
             "xdll.ref": square(time, PERIOD, PERIOD / 4 + REF_DELAY),
             "xdll.fb": square(time - errors[index], PERIOD, PERIOD / 4 + REF_DELAY)}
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


def linear(dm0, step):
    return loop.Fit({band: dm0[band] + step[band] * np.arange(loop.MASTER_TOP + 1) for band in dm0})


def test_band_and_code_choice():
    dm0 = {0: 200e-12, 1: 201e-12, 2: 202e-12, 3: 203e-12}
    step = {0: 0.7e-12, 1: 0.9e-12, 2: 1.1e-12, 3: 1.3e-12}
    start = loop.choose(linear(dm0, step), PERIOD)
    assert start.band == 2
    assert start.lock_code == round((PERIOD - 202e-12) / 1.1e-12)
    assert start.code == start.lock_code - 2
    assert loop.choose(linear(dm0, step), PERIOD, (-8,), match_slave=False).code == start.lock_code - 8
    with pytest.raises(ValueError):
        loop.choose(linear(dm0, {band: 0.5e-12 for band in dm0}), PERIOD)


@pytest.mark.parametrize("crossing, lock, slave, start", [
    (48.7, 49, 12, 46), (49.3, 49, 12, 46), (49.7, 50, 12, 47), (50.2, 50, 13, 53), (51.4, 51, 13, 53),
    (51.6, 52, 13, 50), (18.6, 19, 5, 21), (73.7, 74, 18, 71)])
def test_the_start_loads_the_slave_code_held_in_lock(crossing, lock, slave, start):
    step = 2.3e-12
    fit = linear({0: PERIOD - crossing * step}, {0: step})
    chosen = loop.choose(fit, PERIOD)
    assert (chosen.lock_code, chosen.code) == (lock, start)
    assert loop.lock_slave(fit.master[0], PERIOD, lock) == slave
    assert loop.restored_slave(chosen.code) == slave
    assert abs(chosen.code - lock) in (2, 3)


def test_the_lock_code_is_the_nearest_measured_code_not_the_straight_line():
    fit = linear({0: 200e-12}, {0: 2.3e-12})
    fit.master[0][40:] += 1.5e-12
    assert loop.choose(fit, PERIOD).lock_code == 48
    assert loop.choose(linear({0: 200e-12}, {0: 2.3e-12}), PERIOD).lock_code == 49


def test_a_band_the_search_passed_over_is_skipped():
    full = linear({0: 200e-12, 1: 205e-12}, {0: 0.7e-12, 1: 1.1e-12})
    passed = np.full(loop.MASTER_TOP + 1, np.nan)
    passed[blocks.SEARCH_CODE] = full.master[0][blocks.SEARCH_CODE]
    fit = loop.Fit({0: passed, 1: full.master[1]})
    for test in (blocks.searched(PERIOD), None, lambda table: True):
        start = loop.choose(fit, PERIOD, test=test)
        assert (start.band, start.lock_code) == (1, 98)
    with pytest.raises(ValueError):
        loop.choose(loop.Fit({0: passed}), PERIOD, test=blocks.searched(PERIOD))


def test_the_fit_of_blocks_with_a_passed_over_band_chooses_the_band_the_search_stops_in():
    measured = ideal_blocks()
    passed = np.full(loop.MASTER_TOP + 1, np.nan)
    passed[blocks.SEARCH_CODE] = PERIOD - 5e-12
    slave = np.full(model.SLAVE_CODES, np.nan)
    slave[0] = measured.slave_rise[0][0]
    measured = replace(measured, master={0: passed, 1: measured.master[1]},
                       slave_rise={0: slave, 1: measured.slave_rise[1]}, slave_fall={0: slave, 1: measured.slave_fall[1]},
                       passed_over=frozenset({0}))
    start = loop.choose(loop.Fit.from_blocks(measured), PERIOD, test=blocks.searched(PERIOD))
    assert start.band == 1
    assert start.lock_code == int(np.argmin(np.abs(measured.master[1] - PERIOD)))


ROWS = {"lock_cycles": 24.0, "band": 0.0, "lock_code": 44.0, "relock_cycles": 12.0, "flag_strobe_err_ps": 1.9,
        "flag_strobe_fall_err_ps": -2.2, "dither_pp_ps": 1.8, "fine_step_max_ps": 2.5}
OWN = {"band": 1.0, "lock_code": 45.0, "start_code": 42.0, "locked": 1.0, "quarter_err_ps": 3.0}
USAGE = {"lines_cpu_s": 40.0, "interp_cpu_s": 20.0, "anchors_cpu_s": 10.0, "model_cpu_s": 90.0,
         "end_code_check_ps": -0.4, "boundary_step_err_ps": 0.3, "master_anchor_ps": 0.2}


def test_a_model_figure_that_the_bench_already_prints_is_prefixed():
    figures = loop.bench_figures(OWN, USAGE, ROWS)
    assert figures["band"] == 1 and figures["model_band"] == 0
    assert figures["lock_code"] == 45 and figures["model_lock_code"] == 44
    for name in ("lock_cycles", "relock_cycles", "dither_pp_ps", "flag_strobe_err_ps", "flag_strobe_fall_err_ps"):
        assert figures[name] == ROWS[name] and f"model_{name}" not in figures
    assert figures["fine_step_max_ps"] == 2.5 and figures["locked"] == 1


def test_the_block_checks_and_cpu_pass_through():
    figures = loop.bench_figures(OWN, USAGE, ROWS)
    for name, value in USAGE.items():
        assert figures[name] == value
    assert figures["blocks_cpu_s"] == 70
    assert loop.bench_figures(OWN, {"lines_cpu_s": 40.0}, {})["blocks_cpu_s"] == 40
    assert loop.bench_figures(OWN, {"model_cpu_s": 90.0}, {})["blocks_cpu_s"] == 0


def test_a_block_figure_does_not_take_the_place_of_the_bench_own():
    figures = loop.bench_figures(OWN, {"locked": 0.0}, {"locked": 0.0})
    assert figures["locked"] == 1 and figures["model_locked"] == 0


def test_too_short_a_record_fails():
    table = recorded_run([49, 48], [1, 1], PERIOD / 4)
    with pytest.raises(ValueError):
        loop.analyse(table, PERIOD, VDD)


FIT = linear({band: 200e-12 for band in range(4)}, {band: 2.3e-12 for band in range(4)})
START = loop.Start(0, 49, 46)
RAMP = [46, 47, 48, 49, 48, 49]


def phase(codes):
    return [FIT.master_delay(0, code) - PERIOD for code in codes]


def test_a_check_run_that_ramps_to_the_lock_code_and_dithers():
    table = recorded_run([0] + RAMP + [48], [0] * 8, PERIOD / 4 + 1.0e-12, errors=phase([0] + RAMP + [48]))
    figures, master, errors = loop.judge_check(table, FIT, START, PERIOD, VDD)
    assert list(master) == RAMP
    assert figures["check_count_ok"] == 1
    assert figures["check_sign_ok"] == 1
    assert figures["check_held"] == 1
    assert figures["check_decisions"] == 5
    assert figures["check_slave_code"] == 12
    assert figures["quarter_err_ps"] == pytest.approx(1.0, abs=0.05)
    assert np.allclose(errors, phase(RAMP), atol=0.05e-12)


def test_the_per_update_phase_error_follows_each_code():
    offsets = [0, -7e-12, -5e-12, 3e-12, -1e-12, 2e-12, 4e-12, 0]
    table = recorded_run([0] + RAMP + [48], [0] * 8, PERIOD / 4, errors=offsets)
    _, _, errors = loop.judge_check(table, FIT, START, PERIOD, VDD)
    assert np.allclose(errors, offsets[1:7], atol=0.05e-12)


def test_both_strobe_edges_and_the_worse_of_them():
    table = recorded_run([0] + RAMP + [48], [0] * 8, PERIOD / 4 - 2.5e-12, fall_delay=PERIOD / 4 + 1.4e-12)
    figures, _, _ = loop.judge_check(table, FIT, START, PERIOD, VDD)
    assert figures["quarter_err_rise_ps"] == pytest.approx(-2.5, abs=0.05)
    assert figures["quarter_err_fall_ps"] == pytest.approx(1.4, abs=0.05)
    assert figures["quarter_err_ps"] == pytest.approx(-2.5, abs=0.05)
    table = recorded_run([0] + RAMP + [48], [0] * 8, PERIOD / 4 + 1.4e-12, fall_delay=PERIOD / 4 - 2.5e-12)
    figures, _, _ = loop.judge_check(table, FIT, START, PERIOD, VDD)
    assert figures["quarter_err_rise_ps"] == pytest.approx(1.4, abs=0.05)
    assert figures["quarter_err_ps"] == pytest.approx(-2.5, abs=0.05)


def test_updates_before_the_start_codes_are_not_judged():
    table = recorded_run([0, 0] + RAMP + [48], [0] * 9, PERIOD / 4)
    figures, master, _ = loop.judge_check(table, FIT, START, PERIOD, VDD)
    assert list(master) == RAMP
    assert figures["check_held"] == 1 and figures["check_count_ok"] == 1
    with pytest.raises(ValueError):
        loop.judge_check(recorded_run([0] * 8, [0] * 8, PERIOD / 4), FIT, START, PERIOD, VDD)
    with pytest.raises(ValueError):
        loop.judge_check(recorded_run([0] + RAMP[:3], [0] * 4, PERIOD / 4), FIT, START, PERIOD, VDD)


def test_a_correction_of_the_wrong_sign_or_a_drift_is_caught():
    falling = [46, 45, 44, 43, 42, 41]
    figures, _, _ = loop.judge_check(recorded_run([0] + falling + [40], [0] * 8, PERIOD / 4), FIT, START,
                                     PERIOD, VDD)
    assert figures["check_sign_ok"] == 0
    assert figures["check_held"] == 0
    overshoot = [46, 47, 48, 49, 50, 51]
    figures, _, _ = loop.judge_check(recorded_run([0] + overshoot + [52], [0] * 8, PERIOD / 4), FIT, START,
                                     PERIOD, VDD)
    assert figures["check_sign_ok"] == 0
    assert figures["check_held"] == 0
    wander = [46, 47, 48, 49, 48, 47, 46]
    figures, _, _ = loop.judge_check(recorded_run([0] + wander, [0] * 8, PERIOD / 4), FIT, START, PERIOD, VDD)
    assert figures["check_held"] == 0


def cut(table, updates):
    """A made-up record ended where the deck ends after a number of updates. The deck's first update clock
    edge comes about half a cycle after reset, the record's one update after its start."""
    start_edge = PERIOD / 4 + UCLK_DELAY + 8 * PERIOD
    stop = start_edge + (loop.check_cycles(updates) - loop.RESET_CYCLES - 0.5) * PERIOD
    return {name: wave[table["time"] < stop] for name, wave in table.items()}


TWO_OFF = loop.Start(0, 49, 47)


def test_a_run_that_turns_in_five_updates_is_judged_in_five():
    overshoot = [47, 48, 49, 50, 49]
    table = recorded_run([0] + overshoot + [50, 49], [0] * 8, PERIOD / 4 + 1.0e-12, errors=phase([0] + overshoot + [50, 49]))
    figures, master, errors = loop.judge_check(cut(table, 5), FIT, TWO_OFF, PERIOD, VDD)
    assert list(master) == overshoot
    assert figures["check_sign_ok"] == 1 and figures["check_held"] == 1 and figures["check_count_ok"] == 1
    assert figures["check_decisions"] == 4
    assert np.allclose(errors, phase(overshoot), atol=0.05e-12)
    assert figures["quarter_err_ps"] == pytest.approx(1.0, abs=0.05)


def test_a_run_cut_before_the_sampled_cycle_of_update_five_fails():
    overshoot = [47, 48, 49, 50, 49]
    table = recorded_run([0] + overshoot + [50, 49], [0] * 8, PERIOD / 4, errors=phase([0] + overshoot + [50, 49]))
    early = cut(table, 5)
    early = {name: wave[early["time"] < early["time"][-1] - 0.6 * PERIOD] for name, wave in early.items()}
    with pytest.raises(ValueError):
        loop.judge_check(early, FIT, TWO_OFF, PERIOD, VDD)


def test_codes_that_have_not_turned_in_five_updates_are_no_hold():
    climbing = [47, 48, 49, 50, 51]
    table = recorded_run([0] + climbing + [50, 49], [0] * 8, PERIOD / 4)
    figures, _, _ = loop.judge_check(cut(table, 5), FIT, TWO_OFF, PERIOD, VDD)
    assert figures["check_held"] == 0
    assert figures["check_sign_ok"] == 0


def test_a_run_that_goes_on_is_judged_in_six_updates():
    past = [46, 47, 48, 49, 50, 49]
    table = recorded_run([0] + past + [50], [0] * 8, PERIOD / 4, errors=phase([0] + past + [50]))
    figures, master, errors = loop.judge_check(cut(table, 6), FIT, START, PERIOD, VDD)
    assert list(master) == past
    assert figures["check_held"] == 1 and figures["check_decisions"] == 5
    assert np.allclose(errors, phase(past), atol=0.05e-12)


def test_the_check_deck_pauses_after_five_updates_and_goes_on_four_codes_from_the_start(tmp_path):
    env = spice.Env(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7, 25.0,
                    {"fwck": 1 / PERIOD})
    text = loop.deck(env, loop.Start(2, 49, 46), loop.check_cycles(6), loop.check_cycles(5))
    lines = text.splitlines()
    control = lines[lines.index(".control"):]
    assert loop.check_cycles(5) == pytest.approx(38.0)
    assert control[2] == f"stop when time > {38.0 * PERIOD:.6g}"
    assert control[3] == "run"
    code = next(line for line in control if line.startswith("let code"))
    assert "128 * (v(mc7)[last] gt 0.35)" in code and "1 * (v(mc0)[last] gt 0.35)" in code
    resume = control.index("resume")
    assert control[resume - 2:resume + 2] == ["if abs(code - 46) eq 4", "delete all", "resume", "end"]
    assert control[resume + 2].startswith("wrdata loop.txt") and control[-2:] == [spice.END_OF_RUN, ".endc"]
    saved = control[1].split()
    assert saved[0] == "save" and set(saved[1:]) == set(control[resume + 2].split()[2:])
    assert {f"v(mc{bit})" for bit in range(8)} <= set(saved)
    plain = loop.deck(env, loop.Start(2, 49, 46), loop.check_cycles(6)).splitlines()
    assert not any(line.startswith("stop") for line in plain) and "run" in plain
    control = plain[plain.index(".control"):]
    written = next(line for line in control if line.startswith("wrdata")).split()[2:]
    assert control[1] == "save " + " ".join(written) and control[2] == "run" and "i(vdd)" in written


def test_a_wrong_update_count_is_caught():
    table = recorded_run([0] + RAMP + [48], [0] * 8, PERIOD / 4)
    table["uclk"] = square(table["time"], 7 * PERIOD, PERIOD / 4 + UCLK_DELAY)
    figures, _, _ = loop.judge_check(table, FIT, START, PERIOD, VDD)
    assert figures["check_count_ok"] == 0


def test_a_missing_feedback_edge_fails():
    table = recorded_run([0] + RAMP + [48], [0] * 8, PERIOD / 4)
    table["xdll.fb"] = np.where(table["time"] > 40 * PERIOD, 0.0, table["xdll.fb"])
    with pytest.raises(ValueError):
        loop.judge_check(table, FIT, START, PERIOD, VDD)


def test_fit_from_the_measured_master_tables():
    measured = ideal_blocks()
    fit = loop.Fit.from_blocks(measured)
    assert fit.master_delay(1, 0) == pytest.approx(measured.master[1][0])
    assert fit.mean_step(0) == pytest.approx(2.5e-12)
    assert fit.master_delay(1, 10) == pytest.approx(measured.master[1][10])
    assert loop.reaches(PERIOD)(measured.master[0])
    assert not loop.reaches(600e-12)(measured.master[0])


def settle_trace(codes, flags, start_band=0):
    return [{"band": start_band, "m": code, "s": (code + 2) // 4, "locked": flag} for code, flag in zip(codes, flags)]


SETTLE_START = loop.Start(0, 45, 42)


def test_a_settling_run_that_locks_and_holds():
    codes = [42, 43, 44, 45, 46, 45, 46, 45, 46] + [45, 46] * 9
    flags = [0] * 8 + [1] * 19
    figures = loop.judge_settling(settle_trace(codes, flags), SETTLE_START, PERIOD)
    assert figures["locked"] == 1
    assert figures["settle_updates"] == 8
    assert figures["slave_code"] == 12
    assert "quarter_err_ps" not in figures


def test_a_settling_run_that_loses_the_flag_wanders_or_never_locks():
    codes = [42, 43, 44, 45, 46, 45, 46, 45, 46] + [45, 46] * 9
    dropped = [0] * 8 + [1] * 10 + [0] + [1] * 8
    assert loop.judge_settling(settle_trace(codes, dropped), SETTLE_START, PERIOD)["locked"] == 0
    wander = codes[:20] + [48] + codes[21:]
    assert loop.judge_settling(settle_trace(wander, [0] * 8 + [1] * 19), SETTLE_START, PERIOD)["locked"] == 0
    short = loop.judge_settling(settle_trace(codes[:12], [0] * 8 + [1] * 4), SETTLE_START, PERIOD)
    assert short["locked"] == 0
    never = loop.judge_settling(settle_trace(codes, [0] * 27), SETTLE_START, PERIOD)
    assert never["locked"] == 0 and never["settle_updates"] == 27


def test_a_settling_run_from_other_codes_or_empty_fails():
    with pytest.raises(ValueError):
        loop.judge_settling(settle_trace([41, 42], [0, 0]), SETTLE_START, PERIOD)
    with pytest.raises(ValueError):
        loop.judge_settling(settle_trace([42, 43], [0, 0], start_band=1), SETTLE_START, PERIOD)
    with pytest.raises(ValueError):
        loop.judge_settling([], SETTLE_START, PERIOD)


def test_the_model_agrees_with_itself_and_one_more_update_of_latency_fails():
    measured = ideal_blocks()
    start = loop.Start(0, 45, 42)
    transistors = model.tracking_response(measured, 0, 42, PERIOD, loop.CHECK_UPDATES + 1)
    assert loop.agreement(measured, start, PERIOD, transistors) == pytest.approx(0)
    assert loop.agreement(measured, start, PERIOD, transistors, latency=2) > 20


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_the_logic_settles_around_the_model(tmp_path):
    measured = ideal_blocks()
    env = spice.Env(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "ideal", 0.7, 25.0,
                    {"fwck": 1 / PERIOD})
    path = blocks.write(measured, tmp_path)
    figures = loop.settling_run(env, path, loop.Start(0, 45, 42))
    assert figures["locked"] == 1
    assert figures["settle_updates"] <= 16


def test_a_record_that_stops_at_the_last_sampled_cycle_is_enough():
    table = recorded_run([0] + RAMP + [48], [0] * 8, PERIOD / 4, errors=phase([0] + RAMP + [48]))
    update_six = PERIOD / 4 + UCLK_DELAY + 8 * 6 * PERIOD
    kept = table["time"] < update_six + (loop.SAMPLE_CYCLE + 0.6) * PERIOD
    figures, master, errors = loop.judge_check({name: wave[kept] for name, wave in table.items()}, FIT, START,
                                               PERIOD, VDD)
    assert list(master) == RAMP
    assert figures["check_count_ok"] == 1 and figures["check_held"] == 1
    assert np.allclose(errors, phase(RAMP), atol=0.05e-12)
    kept = table["time"] < update_six + (loop.SAMPLE_CYCLE - 0.5) * PERIOD
    _, master, _ = loop.judge_check({name: wave[kept] for name, wave in table.items()}, FIT, START, PERIOD, VDD)
    assert list(master) == RAMP[:5]
    kept = table["time"] < update_six - 8 * PERIOD + (loop.SAMPLE_CYCLE - 0.5) * PERIOD
    with pytest.raises(ValueError):
        loop.judge_check({name: wave[kept] for name, wave in table.items()}, FIT, START, PERIOD, VDD)


def test_a_short_update_clock_pulse_at_power_up_is_not_an_update():
    table = recorded_run([0] + RAMP + [48], [0] * 8, PERIOD / 4, errors=phase([0] + RAMP + [48]))
    glitch = (table["time"] > 5 * PERIOD) & (table["time"] < 5 * PERIOD + 20e-12)
    table["uclk"] = np.where(glitch, VDD, table["uclk"])
    figures, master, errors = loop.judge_check(table, FIT, START, PERIOD, VDD)
    assert list(master) == RAMP
    assert figures["check_count_ok"] == 1


def test_the_deck_writes_the_start_codes_and_closes_the_gates_through_div8(tmp_path):
    env = spice.Env(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7, 25.0,
                    {"fwck": 1 / PERIOD})
    text = loop.deck(env, loop.Start(2, 49, 46), loop.check_cycles(6))
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    inputs = lines["alogic"].split("]")[0].split("[")[1].split()
    outputs = lines["alogic"].split("[")[2].split("]")[0].split()
    assert len(inputs) == 15 and inputs[0] == "d_sb1" and inputs[-1] == "d_uclk"
    assert inputs[-5:] == ["d_start", "d_stby", "d_up", "d_rst_n", "d_uclk"]
    assert len(outputs) == 75 and outputs[0] == "q_cal_fail"
    assert outputs[15:18] == ["q_gates_off", "q_acq", "q_locked"]
    assert [lines[f"Vsm{bit}"].split()[3] for bit in range(8)] == ["{0*vdd}", "{1*vdd}", "{1*vdd}", "{1*vdd}",
                                                                   "{0*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}"]
    assert lines["Vsb1"].split()[3] == "{1*vdd}" and lines["Vsb0"].split()[3] == "{0*vdd}"
    assert lines["xdll"].split()[-8:] == ["acq", "gates_off", "up", "uclk", "strobe", "vdd", "0", "dll_analog"]
    assert f"{loop.check_cycles(6) * PERIOD:.6g} 0 1.25e-12 uic" in lines[".tran"]


def test_the_band_search_test_reads_code_120():
    table = np.linspace(150e-12, 330e-12, loop.MASTER_TOP + 1)
    assert table[120] == pytest.approx(318.75e-12)
    assert blocks.searched(312.5e-12)(table)
    assert not blocks.searched(320e-12)(table)
    # the top-code margin rejects the same band
    assert not loop.reaches(312.5e-12)(table)


def test_choose_takes_the_band_search_test_when_given():
    dm0 = {0: 150e-12, 1: 151e-12}
    step = {0: 180e-12 / 128, 1: 2.0e-12}
    fit = linear(dm0, step)
    assert loop.choose(fit, 312.5e-12).band == 1
    chosen = loop.choose(fit, 312.5e-12, test=blocks.searched(312.5e-12))
    assert chosen.band == 0
    assert chosen.lock_code == int(np.argmin(np.abs(fit.master[0] - 312.5e-12)))
    with pytest.raises(ValueError, match="no band"):
        loop.choose(linear({0: 150e-12}, {0: 1e-12}), 312.5e-12, test=blocks.searched(312.5e-12))


@pytest.mark.parametrize("offset, threshold, taken", [(1.5e-12, 0.0, True), (-1.5e-12, 0.0, False),
                                                      (1.5e-12, 1.0e-12, False), (1.5e-12, -1.0e-12, True)])
def test_the_band_search_reads_the_launched_edge_against_the_threshold(offset, threshold, taken):
    # the search code reads 1 ps short of the period on the table alone
    measured = replace(ideal_blocks(), launch_offset=offset, threshold=threshold)
    table = np.full(loop.MASTER_TOP + 1, PERIOD - 1e-12)
    assert bool(loop.band_search(measured, PERIOD)(table)) == taken
    table[blocks.SEARCH_CODE] = PERIOD + 3e-12
    assert loop.band_search(measured, PERIOD)(table)
