import asyncio
import shutil
from dataclasses import replace

import numpy as np
import pytest

from strobe_dll import blocks, harness, model, model_bench, model_runs, spice
from strobe_dll.harness_tests import PERIOD, ideal_blocks


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_the_harness_on_the_logic(tmp_path):
    harness.simulate("strobe_dll.harness_tests", tmp_path, {})


def test_a_results_file_with_a_failed_test_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                    "</testsuite></testsuites>")
    assert harness.test_results(path) == (1, 2)
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(spice.SimulationError):
        harness.test_results(path)
    with pytest.raises(spice.SimulationError):
        harness.test_results(tmp_path / "none.xml")


def update(state=5, locked=0):
    return {"state": state, "locked": locked}


def results(lock_updates=30, up=11, down=14, locked=True, dither_error=None, fast_up=7, fast_down=8):
    lock = {"locked": locked, "updates": lock_updates if locked else model_runs.LOCK_LIMIT + 1, "cal_fail": 0,
            "trace": [update(1), update(1), update(3), update(4), update(5)]}
    if locked:
        lock.update(code=45, band=0, strobe_error=1.5e-12, strobe_fall_error=4.5e-12)
    dither = {"error": dither_error} if dither_error else {"largest_step": 2.6e-12, "slave_low": 1, "slave_high": 31,
                                                           "unlocked_updates": 0}
    return {"lock": lock, "dither": dither,
            "relock_up": {"locked": True, "updates": up, "fast": False, "strobe_error": -2.5e-12,
                          "strobe_fall_error": 1e-12},
            "relock_down": {"locked": True, "updates": down, "fast": False, "strobe_error": 0.5e-12,
                            "strobe_fall_error": -5e-12},
            "fast_relock_up": {"locked": True, "updates": fast_up, "fast": True, "strobe_error": 1.5e-12,
                               "strobe_fall_error": -3.5e-12, "released": 2,
                               "trace": [update(5, 1), update(6, 1), update(6), update(8), update(8), update(5, 1)]},
            "fast_relock_down": {"locked": True, "updates": fast_down, "fast": True, "strobe_error": -2e-12,
                                 "strobe_fall_error": 3e-12},
            "fast_relock_unchanged": {"locked": True, "updates": 7, "fast": True, "strobe_error": 0.5e-12,
                                      "strobe_fall_error": 0.5e-12}}


@pytest.mark.parametrize("up, down", [(11, 14), (14, 11)])
def test_relock_takes_the_worse_step(up, down):
    figures, missing = model_bench.summary(results(up=up, down=down), ideal_blocks())
    assert figures["relock_cycles"] == 14
    assert figures["lock_cycles"] == 30 and figures["coarse_updates"] == 1 and figures["band_search_updates"] == 2
    assert figures["flag_strobe_err_ps"] == pytest.approx(-2.5)
    assert figures["flag_strobe_fall_err_ps"] == pytest.approx(-5.0)
    assert figures["dither_pp_ps"] == pytest.approx(2.6)
    assert figures["fine_step_max_ps"] == pytest.approx(2.5)
    assert not missing


@pytest.mark.parametrize("up, down", [(7, 9), (9, 7)])
def test_fast_relock_takes_the_worse_step_and_both_edges_of_every_flag(up, down):
    figures, missing = model_bench.summary(results(fast_up=up, fast_down=down), ideal_blocks())
    assert figures["fast_relock_cycles"] == 9 and figures["fast_relock_unchanged_cycles"] == 7
    assert figures["fast_relock_up_cycles"] == up and figures["fast_relock_down_cycles"] == down
    assert figures["fast_flag_strobe_err_ps"] == pytest.approx(-2.0)
    assert figures["fast_flag_strobe_fall_err_ps"] == pytest.approx(-3.5)
    assert figures["flag_strobe_err_ps"] == pytest.approx(-2.5)
    assert figures["fast_relock_up_relock_search_updates"] == 2 and figures["fast_relock_up_tracking_updates"] == 1
    assert "fast_relock_up_band_search_updates" not in figures
    assert not missing


def test_a_relock_run_in_the_wrong_mode_fails():
    for name, fast in (("relock_up", True), ("fast_relock_down", False)):
        found = results()
        found[name]["fast"] = fast
        with pytest.raises(ValueError):
            model_bench.summary(found, ideal_blocks())
        del found[name]["fast"]
        with pytest.raises(ValueError):
            model_bench.summary(found, ideal_blocks())


def test_a_fast_relock_that_failed_is_named():
    found = results()
    found["fast_relock_unchanged"] = {"error": "the lock flag stayed high through the standby exit"}
    figures, missing = model_bench.summary(found, ideal_blocks())
    assert missing == ["fast_relock_unchanged_cycles"] and "fast_relock_unchanged_cycles" not in figures
    assert figures["fast_relock_cycles"] == 8
    found["fast_relock_up"] = {"error": "no lock from reset"}
    figures, missing = model_bench.summary(found, ideal_blocks())
    assert "fast_relock_cycles" in missing and "fast_relock_cycles" not in figures


def test_no_lock_prints_a_failing_count_and_judges_nothing_else():
    figures, missing = model_bench.summary(results(locked=False), ideal_blocks())
    assert figures["lock_cycles"] > 128
    assert set(missing) == {"relock_cycles", "fast_relock_cycles", "fast_relock_unchanged_cycles", "dither_pp_ps"}


def test_a_slave_that_never_moved_is_not_judged():
    figures, missing = model_bench.summary(results(dither_error="the slave code never moved"), ideal_blocks())
    assert "dither_pp_ps" not in figures and missing == ["dither_pp_ps"]


def test_the_band_search_code_decides_whether_a_band_is_found():
    period = 312.5e-12
    found = blocks.searched(period)
    table = [0.0] * 129
    table[120] = period
    assert found(table)
    table[120] = 0.99 * period
    table[128] = 1.1 * period
    assert not found(table)


def test_the_bands_a_run_read_unmeasured():
    found = results()
    assert model_bench.unmeasured(found) == []
    found["relock_down"] = {"unmeasured": {"table": "master", "band": 2, "code": 120}}
    found["dither"] = {"unmeasured": {"table": "slave rise", "band": 1, "code": 12}}
    assert model_bench.unmeasured(found) == [1, 2]


def test_a_band_measured_in_full_leaves_the_passed_over_bands():
    passed = ideal_blocks()
    partial = np.full(129, np.nan)
    partial[120] = 300e-12
    slave = np.full(33, np.nan)
    slave[0] = 50e-12
    passed = replace(passed, master={**passed.master, 1: partial}, slave_rise={**passed.slave_rise, 1: slave},
                     slave_fall={**passed.slave_fall, 1: slave}, passed_over=frozenset({1}))
    full = ideal_blocks()
    tables = (full.master[0] + 40e-12, full.slave_rise[0], full.slave_fall[0])
    added = model_bench.with_band(passed, 1, tables)
    assert added.passed_over == frozenset()
    assert added.master_delay(1, 3) == pytest.approx(full.master_delay(0, 3) + 40e-12)
    assert added.master[0] is passed.master[0]


def test_a_run_that_reads_an_unmeasured_code_saves_which_one(monkeypatch):
    saved = {}
    monkeypatch.setattr(model_runs, "save", lambda name, record, trace: saved.update({name: record}))

    async def run(dut):
        raise model.Unmeasured("slave fall", 2, 0)

    asyncio.run(model_runs.reporting("relock_up")(run)(None))
    assert saved == {"relock_up": {"unmeasured": {"table": "slave fall", "band": 2, "code": 0}}}

    async def failing(dut):
        raise ValueError("master delay 2000.0 ps is past the acquisition range of 5 periods")

    with pytest.raises(ValueError):
        asyncio.run(model_runs.reporting("lock")(failing)(None))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_every_run_names_the_code_it_lacks(tmp_path):
    """Band 0 holds only what the band search reads while passing over it, but the search stops there, so
    every run reads code 0 of its master at the zero check."""
    full = ideal_blocks()
    master = np.full(129, np.nan)
    master[120] = full.master[0][120]
    slave = np.full(33, np.nan)
    slave[0] = full.slave_rise[0][0]
    blocks = replace(full, master={**full.master, 0: master}, slave_rise={**full.slave_rise, 0: slave},
                     slave_fall={**full.slave_fall, 0: slave}, passed_over=frozenset({0}))
    path = tmp_path / "blocks.json"
    path.write_text(blocks.to_json())
    found = model_bench.run_model(path, PERIOD, tmp_path / "model")
    assert found["lock"]["unmeasured"] == {"table": "master", "band": 0, "code": 0}
    assert all("unmeasured" in record for record in found.values())
    assert model_bench.unmeasured(found) == [0]


def partial_bands(full, *bands):
    """full with each of bands holding only what the band search reads while passing over it."""
    master, rise, fall = dict(full.master), dict(full.slave_rise), dict(full.slave_fall)
    for band in bands:
        master[band] = np.full(129, np.nan)
        master[band][120] = full.master[band][120]
        rise[band], fall[band] = np.full(33, np.nan), np.full(33, np.nan)
        rise[band][0], fall[band][0] = full.slave_rise[band][0], full.slave_fall[band][0]
    return replace(full, master=master, slave_rise=rise, slave_fall=fall, passed_over=frozenset(bands))


def fake_rows(monkeypatch, answers, checks):
    """model_rows around fake runs: run_model gives answers in turn and records the block data it was given,
    and measure_band gives the ideal tables of a band with checks."""
    given, measured = [], []

    def run_model(path, period, folder):
        given.append((folder.name, model.Blocks.load(path)))
        return answers[len(given) - 1]

    def measure_band(env, band):
        measured.append(band)
        full = ideal_blocks()
        return (full.master[band], full.slave_rise[band], full.slave_fall[band]), checks

    monkeypatch.setattr(model_bench, "run_model", run_model)
    monkeypatch.setattr(blocks, "measure_band", measure_band)
    return given, measured


def row_env(folder):
    return spice.Env(None, None, folder, "tt", 0.7, 25.0, {"fwck": 1 / PERIOD})


def reached(band):
    found = results()
    found["dither"] = {"unmeasured": {"table": "slave rise", "band": band, "code": 3}}
    return found


def test_the_model_rows_on_blocks_that_hold_every_code_a_run_reads(monkeypatch, tmp_path):
    given, measured = fake_rows(monkeypatch, [results()], {})
    usage = {"lines_cpu_s": 12.0, "end_code_check_ps": 0.3}
    figures, missing, found, after = model_bench.model_rows(row_env(tmp_path), ideal_blocks(), usage)
    assert measured == [] and [name for name, _ in given] == ["model"]
    assert figures["lock_cycles"] == 30 and figures["relock_cycles"] == 14 and not missing
    assert after["end_code_check_ps"] == 0.3 and after["lines_cpu_s"] == 12.0 and "model_cpu_s" in after
    assert "added_bands_cpu_s" not in after and "model_cpu_s" not in usage
    assert (tmp_path / "blocks.json").is_file()


@pytest.mark.parametrize("before, added, worst", [(0.4, -0.7, -0.7), (-0.7, 0.4, -0.7)])
def test_a_run_that_reaches_unmeasured_codes_adds_their_band(monkeypatch, tmp_path, before, added, worst):
    given, measured = fake_rows(monkeypatch, [reached(1), results(up=9, down=10)],
                                {"end_code_check_ps": added, "tap1_check_ps": 0.2})
    usage = {"lines_cpu_s": 12.0, "end_code_check_ps": before, "tap1_check_ps": -0.1}
    figures, missing, found, after = model_bench.model_rows(row_env(tmp_path), partial_bands(ideal_blocks(), 1), usage)
    assert measured == [1]
    assert [name for name, _ in given] == ["model", "model_1"]
    assert given[0][1].passed_over == frozenset({1}) and given[1][1].passed_over == frozenset()
    assert found.passed_over == frozenset() and found.master_delay(1, 3) == pytest.approx(ideal_blocks().master[1][3])
    assert figures["relock_cycles"] == 10 and not missing
    assert after["end_code_check_ps"] == worst and after["tap1_check_ps"] == 0.2
    assert "added_bands_cpu_s" in after


def test_two_bands_reached_in_one_pass_are_both_added(monkeypatch, tmp_path):
    both = reached(1)
    both["relock_up"] = {"unmeasured": {"table": "master", "band": 2, "code": 60}}
    given, measured = fake_rows(monkeypatch, [both, results()], {})
    _, _, found, _ = model_bench.model_rows(row_env(tmp_path), partial_bands(ideal_blocks(), 1, 2), {})
    assert measured == [1, 2] and [name for name, _ in given] == ["model", "model_2"]
    assert found.passed_over == frozenset()


def test_a_second_miss_in_a_band_measured_in_full_fails(monkeypatch, tmp_path):
    given, measured = fake_rows(monkeypatch, [reached(1), reached(1)], {})
    with pytest.raises(spice.SimulationError):
        model_bench.model_rows(row_env(tmp_path), partial_bands(ideal_blocks(), 1), {})
    assert measured == [1] and len(given) == 2


def test_a_garbled_model_result_fails(monkeypatch, tmp_path):
    garbled = results()
    del garbled["lock"]["updates"]
    fake_rows(monkeypatch, [garbled], {})
    with pytest.raises(KeyError):
        model_bench.model_rows(row_env(tmp_path), ideal_blocks(), {})
