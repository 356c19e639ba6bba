import math

import numpy as np
import pytest

from strobe_dll import whole_loop
from strobe_dll.whole_loop import Update

PERIOD = 312.5e-12
VDD = 0.7


def square(time, first_rise, period, high):
    """A clock of period `period` whose rising edges start at first_rise and that stays high for `high`."""
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < high), VDD, 0.0)


def clocks(rise_late, fall_late, cycles=12):
    time = np.arange(0, cycles * PERIOD, 0.25e-12)
    wck = square(time, 50e-12, PERIOD, PERIOD / 2)
    # the strobe's rising edge lands rise_late after a quarter period, its falling edge fall_late
    width = PERIOD / 2 + fall_late - rise_late
    strobe = square(time, 50e-12 + PERIOD / 4 + rise_late, PERIOD, width)
    return {"time": time, "wck": wck, "strobe": strobe}


@pytest.mark.parametrize("rise_late, fall_late", [(3e-12, -2e-12), (-2e-12, 3e-12)])
def test_quarter_error_of_each_edge(rise_late, fall_late):
    table = clocks(rise_late, fall_late)
    rise = whole_loop.quarter_error(table, 0, 10 * PERIOD, PERIOD, VDD, "rise")
    fall = whole_loop.quarter_error(table, 0, 10 * PERIOD, PERIOD, VDD, "fall")
    assert rise == pytest.approx(rise_late * 1e12, abs=0.2)
    assert fall == pytest.approx(fall_late * 1e12, abs=0.2)


def test_a_gated_strobe_has_no_quarter_error():
    table = clocks(0, 0)
    table["strobe"] = np.zeros_like(table["time"])
    assert math.isnan(whole_loop.quarter_error(table, 0, 10 * PERIOD, PERIOD, VDD, "rise"))


def record(index, locked=0, stby=0, gates_off=0, m=60, rise=1.0, fall=3.0, period=312.5):
    return Update(index, index * 2.5, m, m // 4, 0, locked, 0, gates_off, stby, period, rise, fall)


def test_lock_from_reset_counts_to_the_flag():
    records = [record(index, locked=int(index >= 24), rise=0.5 * index, fall=-0.25 * index)
               for index in range(1, 29)]
    found = whole_loop.judge_reset(records)
    assert found["locked"] == 1
    assert found["lock_updates"] == 24
    assert found["lock_ns"] == pytest.approx(24 * 8 * 0.3125)
    # the errors are the mean of the updates after the flag, 25 to 28, each edge its own
    assert found["quarter_err_rise_ps"] == pytest.approx(0.5 * 26.5)
    assert found["quarter_err_fall_ps"] == pytest.approx(-0.25 * 26.5)


def test_a_flag_that_falls_again_or_never_rises_is_no_lock():
    dropped = [record(index, locked=int(index in (10, 11))) for index in range(1, 20)]
    assert whole_loop.judge_reset(dropped)["locked"] == 0
    never = [record(index) for index in range(1, 20)]
    assert whole_loop.judge_reset(never) == {"locked": 0.0, "lock_updates": 19.0}


def relock_records(relock_at=30):
    """RESTORE flag at 12, stby from 16 to 23, the strobe gated from 19 to 25, relock flag at relock_at."""
    records = []
    for index in range(1, relock_at + 5):
        stby = int(16 <= index < 24)
        gates = int(18 <= index < 26)
        locked = int(12 <= index < 27 or index >= relock_at)
        period = 312.5 if index < 24 else 306.4
        gated = 19 <= index < 26
        rise = math.nan if gated else (0.5 if index < 24 else 2.0)
        fall = math.nan if gated else (3.0 if index < 24 else 4.5)
        records.append(record(index, locked=locked, stby=stby, gates_off=gates, m=60 if index < 24 else 59,
                              period=period, rise=rise, fall=fall))
    return records


def test_relock_counts_from_the_standby_exit_at_the_pin():
    found = whole_loop.judge_relock(relock_records())
    assert found["restore_updates"] == 12
    assert found["standby_gates_off"] == 1
    # stby falls before update 24, which is the first the model counts
    assert found["relock_updates"] == 30 - 24 + 1
    assert found["relock_ns"] == pytest.approx(7 * 8 * 0.3064)
    assert found["retained_code"] == 60
    assert found["locked"] == 1


def test_relock_strobe_figures_skip_the_gated_updates():
    found = whole_loop.judge_relock(relock_records())
    # the restore window ends at the standby request, before the strobe is gated off
    assert found["restore_quarter_err_rise_ps"] == pytest.approx(0.5)
    assert found["restore_quarter_err_fall_ps"] == pytest.approx(3.0)
    assert found["flag_rise_ps"] == pytest.approx(2.0)
    assert found["quarter_err_fall_ps"] == pytest.approx(4.5)
    assert all(math.isfinite(value) for value in found.values())


def test_a_relock_that_never_comes_is_no_lock():
    records = [update for update in relock_records() if update.index < 30]
    found = whole_loop.judge_relock(records)
    assert found["locked"] == 0
    assert "relock_ns" not in found


def test_standby_that_never_closes_the_gates_is_no_lock():
    records = [record(index, locked=int(index >= 12), stby=int(index >= 16)) for index in range(1, 30)]
    found = whole_loop.judge_relock(records)
    assert found["locked"] == 0
    assert found["standby_gates_off"] == 0


def test_too_few_update_clock_edges_fail():
    time = np.arange(0, 4e-9, 1e-12)
    table = {"time": time, **{name: np.zeros_like(time) for name in whole_loop.PROBES}, "supply": time * 0}
    with pytest.raises(ValueError):
        whole_loop.updates(table, PERIOD, VDD)


def test_a_finished_run_is_judged_again_from_its_folder(tmp_path):
    import json
    from dataclasses import asdict

    results = tmp_path / "model" / "results"
    results.mkdir(parents=True)
    lock = {"locked": True, "updates": 24, "band": 0, "code": 61, "strobe_error": 0.4e-12,
            "strobe_fall_error": 2.7e-12}
    (results / "lock.json").write_text(json.dumps(lock))
    (results / "relock_up.json").write_text(json.dumps({**lock, "updates": 12, "code": 56, "fast": False}))
    (results / "fast_relock_up.json").write_text(json.dumps({**lock, "updates": 7, "code": 57, "fast": True}))
    (tmp_path / "relock").mkdir()
    (tmp_path / "relock" / "updates.json").write_text(
        json.dumps({"updates": [asdict(update) for update in relock_records()]}))
    found = whole_loop.judged(tmp_path)
    assert found["model_relock_updates"] == 7 and found["relock_updates"] == 7
    assert found["model_relock_code"] == 57 and found["model_flag_fall_ps"] == pytest.approx(2.7)

    # a FAST = 0 record in place of the FAST = 1 run, then none at all
    (results / "fast_relock_up.json").write_text(json.dumps({**lock, "updates": 12, "code": 56, "fast": False}))
    with pytest.raises(whole_loop.spice.SimulationError):
        whole_loop.judged(tmp_path)
    (results / "fast_relock_up.json").unlink()
    with pytest.raises(whole_loop.spice.SimulationError):
        whole_loop.judged(tmp_path)


def test_progress_counts_updates_from_reset_release():
    stop = (2 + 1 + 8 * 40) * PERIOD
    simulated = (2 + 8 * 5 + 3) * PERIOD
    line = whole_loop.progress_line("lock", simulated, stop, PERIOD, 600)
    assert line == "lock: transistor run at 14.06 of 100.94 ns, 5 of 40 updates, 10.0 min"
    assert whole_loop.updates_done(PERIOD, PERIOD) == 0


def test_progress_without_a_time_says_so_and_a_time_past_the_end_fails():
    assert "no simulated time" in whole_loop.progress_line("lock", None, 1e-7, PERIOD, 60)
    with pytest.raises(ValueError):
        whole_loop.progress_line("lock", 2e-7, 1e-7, PERIOD, 60)
    with pytest.raises(ValueError):
        whole_loop.progress_line("lock", -1e-9, 1e-7, PERIOD, 60)
