import json
import re
from dataclasses import replace

import pytest

from strobe_dll import logic, logic_checks as checks
from strobe_dll.logic_checks import Checks, Update

PS = 1e-12
PERIOD = 312.5 * PS
STEP = 2.5 * PS
TOLERANCE = checks.LOCK_STEPS * STEP


def update(index, m=100, s=25, locked=0, master=PERIOD, strobe=PERIOD / 4, **fields):
    return Update(index, fields.pop("period", PERIOD), m, s, fields.pop("band", 0), fields.pop("acq", 0),
                  fields.pop("gates_off", 0), locked, fields.pop("cal_fail", 0), master, strobe,
                  fields.pop("fall", strobe), TOLERANCE, **fields)


def locked_trace(count=20, **fields):
    return [update(index + 1, locked=int(index >= 4), **fields) for index in range(count)]


def test_a_clean_lock_passes():
    trace = locked_trace()
    assert checks.false_locks(trace) == []
    assert checks.history_errors(trace) == []
    assert checks.range_errors(trace) == []
    assert checks.unknown_outputs(trace) == []
    assert checks.rises(trace, "locked") == 4


@pytest.mark.parametrize("master", [PERIOD + 3.5 * STEP, PERIOD - 3.5 * STEP, 2 * PERIOD])
def test_a_flag_off_lock_is_caught(master):
    found = checks.false_locks(locked_trace(master=master))
    assert found and found[0][0] == 5
    assert "Dm - T" in found[0][1]


def test_a_flag_just_inside_the_tolerance_passes():
    assert checks.false_locks(locked_trace(master=PERIOD + 2.9 * STEP)) == []


@pytest.mark.parametrize("error", [5.2 * PS, -5.2 * PS])
def test_a_flag_with_the_strobe_off_its_quarter_is_caught(error):
    found = checks.false_locks(locked_trace(strobe=PERIOD / 4 + error))
    assert found and "Ds - T/4" in found[0][1]
    assert checks.false_locks(locked_trace(strobe=PERIOD / 4 + 0.96 * error)) == []


def test_the_rising_edge_is_judged_and_the_falling_edge_is_not():
    assert checks.false_locks(locked_trace(fall=PERIOD / 4 - 5.2 * PS)) == []
    found = checks.false_locks(locked_trace(strobe=PERIOD / 4 - 5.2 * PS, fall=PERIOD / 4))
    assert found and "Ds - T/4 = -5.20 ps" in found[0][1]
    trace = locked_trace(strobe=PERIOD / 4 + 4 * PS, fall=PERIOD / 4 - 4.5 * PS)
    assert trace[0].quarter_error == pytest.approx(4 * PS)
    assert trace[0].fall_error == pytest.approx(-4.5 * PS)


def test_the_detector_threshold_moves_the_lock_point():
    trace = locked_trace(master=PERIOD + 10 * PS, threshold=10 * PS)
    assert checks.false_locks(trace) == []
    assert checks.false_locks(locked_trace(master=PERIOD + 10 * PS)) != []


def test_standby_is_left_out_but_its_exit_is_not():
    trace = [update(index + 1, locked=1, gates_off=int(index < 5), master=PERIOD + 20 * PS) for index in range(8)]
    found = checks.false_locks(trace)
    assert [index for index, _ in found] == [6, 7, 8]


def test_a_period_step_gets_its_settling_time_but_a_rising_flag_does_not():
    settle = checks.HISTORY + 4
    trace = locked_trace(count=40)
    for position in range(10, 40):
        trace[position].period = PERIOD * 1.05
    assert checks.false_locks(trace)[0][0] == 10 + settle + 1
    rising = locked_trace(count=40)
    for position in range(10, 40):
        rising[position].period = PERIOD * 1.05
        rising[position].locked = int(position >= 12)
    assert checks.false_locks(rising)[0][0] == 13
    rising[11].locked = 1
    assert checks.false_locks(rising)[0][0] == 10 + settle + 1


def test_the_slave_history_bound():
    codes = [100] * 12 + [101] * 12
    trace = [update(index + 1, m=code, s=25, locked=1) for index, code in enumerate(codes)]
    assert checks.history_errors(trace) == []
    far = [update(index + 1, m=code, s=24, locked=1) for index, code in enumerate(codes)]
    found = checks.history_errors(far)
    assert found and found[0][0] == 1
    assert "A = 100.00, S = 24" in found[0][1]
    # A moves by 10/12 an update after the jump and crosses 102.5 on the sixth code of 108
    close = [update(index + 1, m=code, s=25, locked=1) for index, code in enumerate([98] * 12 + [108] * 12)]
    assert [index for index, _ in checks.history_errors(close)][0] == 18


def test_the_history_is_loaded_at_restore_and_at_the_end_of_acquisition():
    trace = [update(1, m=60, s=15), update(2, m=100, s=25, locked=1, event="restore")]
    assert checks.history_errors(trace) == []
    trace = [update(1, m=60, s=15, acq=1), update(2, m=100, s=25, locked=1)]
    assert checks.history_errors(trace) == []
    trace = [update(1, m=60, s=15), update(2, m=100, s=25, locked=1)]
    assert checks.history_errors(trace) != []


def test_the_history_is_filled_where_a_relock_ends():
    relock = checks.RELOCK_STATE
    codes = [60] * 14
    trace = [update(index + 1, m=code, s=15, state=5) for index, code in enumerate(codes)]
    trace += [update(15, m=64, s=16, state=relock), update(16, m=66, s=16, state=relock),
              update(17, m=67, s=17, state=relock), update(18, m=68, s=17, locked=1, state=5)]
    assert checks.history_errors(trace) == []
    # the same codes without the RELOCK state leave A near 60 at the flag
    plain = [replace(entry, state=5) for entry in trace]
    assert [index for index, _ in checks.history_errors(plain)] == [18]


def test_a_slave_step_of_two_codes_is_caught_but_not_at_a_load():
    trace = [update(1, s=20), update(2, s=21), update(3, s=22)]
    assert checks.slave_jumps(trace) == []
    trace = [update(1, s=20), update(2, s=22)]
    assert [index for index, _ in checks.slave_jumps(trace)] == [2]
    trace = [update(1, s=22), update(2, s=20)]
    assert [index for index, _ in checks.slave_jumps(trace)] == [2]
    assert checks.slave_jumps([update(1, s=20), update(2, s=25, event="restore")]) == []
    assert checks.slave_jumps([update(1, s=20, acq=1), update(2, s=25)]) == []


@pytest.mark.parametrize("event, limit", [("lock", 128), ("relock after the return", 32), ("fast relock after +2 %", 9),
                                          ("fast relock after the return", 9), ("fast relock with no step", 7)])
def test_each_sweep_event_has_its_own_limit(event, limit):
    assert checks.flag_limit(event) == limit


@pytest.mark.parametrize("fields", [dict(m=129), dict(m=-1), dict(s=33), dict(band=4)])
def test_codes_out_of_range_are_caught(fields):
    assert checks.range_errors([update(1), update(2, **fields)])[0][0] == 2


def test_unknown_outputs_are_listed():
    trace = [update(1), update(2, unknown=("m_code", "locked"))]
    assert checks.unknown_outputs(trace) == [(2, "m_code, locked")]


def test_settling_needs_lock_or_cal_fail_within_the_bound():
    trace = [update(index + 1) for index in range(300)]
    assert not checks.settles(trace, 0)
    trace[200].cal_fail = 1
    assert checks.settles(trace, 0)
    assert not checks.settles(trace, 0, bound=150)
    trace[200].cal_fail = 0
    trace[100].locked = 1
    trace[100].gates_off = 1
    assert not checks.settles(trace, 0)


def test_checks_are_counted_one_by_one(tmp_path):
    results = Checks()
    results.check("case", "first", True)
    results.check("case", "second", False, "detail")
    results.check("case", "third", 0)
    assert [result.name for result in results.failures] == ["second", "third"]
    path = tmp_path / "checks.jsonl"
    results.save(path, "test")
    loaded = checks.load_results(path)
    assert [(test, result.passed) for test, result in loaded] == [("test", True), ("test", False),
                                                                   ("test", False)]


@pytest.mark.parametrize("text", ["{", '{"test": "t"}\n', '{"test": "t", "case": "c", "name": "n", "passed": 1}\n'])
def test_a_garbled_results_file_fails(tmp_path, text):
    path = tmp_path / "checks.jsonl"
    path.write_text(text)
    with pytest.raises(ValueError):
        checks.load_results(path)
    with pytest.raises(ValueError):
        checks.load_results(tmp_path / "missing.jsonl")


def results_xml(tests, failed=0):
    cases = "".join(f'<testcase name="{test}">{"<failure/>" if index < failed else ""}</testcase>'
                    for index, test in enumerate(tests))
    return f"<testsuites><testsuite>{cases}</testsuite></testsuites>"


def write_run(folder, tests, failed=0, passed=True):
    (folder / "results.xml").write_text(results_xml(tests, failed))
    with (folder / "checks.jsonl").open("w") as file:
        for test in tests:
            file.write(json.dumps({"test": test, "case": "c", "name": "n", "passed": passed}) + "\n")


def test_the_tally_counts_checks_and_failures(tmp_path):
    write_run(tmp_path, logic.TESTS)
    assert logic.tally(tmp_path) == (len(logic.TESTS), 0)
    write_run(tmp_path, logic.TESTS, passed=False)
    assert logic.tally(tmp_path) == (len(logic.TESTS), len(logic.TESTS))


def test_a_crashed_or_silent_test_fails_the_run(tmp_path):
    with pytest.raises(logic.spice.SimulationError):
        logic.tally(tmp_path)
    write_run(tmp_path, logic.TESTS, failed=1)
    with pytest.raises(logic.spice.SimulationError):
        logic.tally(tmp_path)
    write_run(tmp_path, logic.TESTS[1:])
    with pytest.raises(logic.spice.SimulationError):
        logic.tally(tmp_path)


class Recorded:
    def __init__(self, updates):
        self.updates = updates


def tracking_run(ups, m=100, **fields):
    """Updates in tracking with the given decisions, and a band search at the last."""
    updates = [update(index + 1, m=m, up=up) for index, up in enumerate(ups)]
    for field, value in fields.items():
        setattr(updates[-1], field, value)
    return Recorded(updates)


def test_the_run_up_to_a_restart_is_counted():
    from strobe_dll.logic_bench import decision_run

    ups = [0, 1, 0, 1] + [0] * 16
    assert decision_run(tracking_run(ups, acq=1), len(ups) - 1) == 16
    assert decision_run(tracking_run(ups[:-1], acq=1), len(ups) - 2) == 15
    # the run stops at a RESTORE, which clears the last decision
    recorded = tracking_run([0] * 20, acq=1)
    recorded.updates[6].event = "restore"
    assert decision_run(recorded, 19) == 12


def test_the_run_at_a_clamp_counts_outward_decisions_there_only():
    from strobe_dll.logic_bench import decision_run

    recorded = tracking_run([1] * 20, m=checks.MASTER_TOP, acq=1)
    for position in range(3):
        recorded.updates[position].m = 125 + position
    assert decision_run(recorded, 19, checks.MASTER_TOP) == 16
    assert decision_run(recorded, 19, 0) == 0
    recorded.updates[10].up = 0
    assert decision_run(recorded, 19, checks.MASTER_TOP) == 9


def sweep_flags(**changes):
    """A flag for every point of the sweep, 20 updates to lock, 10 to relock, 7 to a FAST relock after a step,
    6 to one with no step and 1 ps on either edge, with the changes given as {(corner, rate, event): fields}."""
    counts = {"lock": 20, "fast relock with no step": 6}
    flags = []
    for corner in checks.SWEEP_CORNERS:
        for rate in checks.SWEEP_RATES:
            for event in checks.SWEEP_EVENTS:
                updates = counts.get(event, 7 if event.startswith("fast") else 10)
                fields = {"updates": updates, "rise": 1 * PS, "fall": 1 * PS}
                fields.update(changes.get("points", {}).get((corner, rate, event), {}))
                flags.append(checks.Flag(corner, rate, event, **fields))
    return flags


def test_the_sweep_figures_pick_the_largest_counts_and_the_worst_errors():
    points = {("ss", 2.4, "lock"): {"updates": 31, "rise": -4.2 * PS, "fall": 2 * PS},
              ("ff", 3.1, "relock after -2 %"): {"updates": 14, "rise": 3.9 * PS, "fall": -5.6 * PS},
              ("tt", 2.8, "relock after +2 %"): {"updates": 12, "rise": 4.1 * PS, "fall": 5.5 * PS}}
    figures = checks.sweep_figures(sweep_flags(points=points))
    assert figures["sweep_lock_updates"][0] == 31
    assert figures["sweep_relock_updates"][0] == 14
    assert figures["sweep_fast_relock_updates"][0] == 7 and figures["sweep_fast_relock_unchanged_updates"][0] == 6
    assert figures["sweep_rise_err_ps"][0] == pytest.approx(-4.2)
    assert figures["sweep_fall_err_ps"][0] == pytest.approx(-5.6)
    assert figures["sweep_fall_err_ps"][1].where == "ff, 3.1 GHz, relock after -2 %"
    assert figures["sweep_rise_err_ps"][1].where == "ss, 2.4 GHz, lock"


@pytest.mark.parametrize("first, second", [(-3 * PS, 2.5 * PS), (2.5 * PS, -3 * PS), (3 * PS, -2.5 * PS)])
def test_the_worst_strobe_error_keeps_its_sign_in_either_order(first, second):
    points = {("tt", 2.4, "lock"): {"rise": first, "fall": second},
              ("ff", 3.2, "relock after the return"): {"rise": second, "fall": first}}
    figures = checks.sweep_figures(sweep_flags(points=points))
    worst = max(first, second, key=abs) / PS
    assert figures["sweep_rise_err_ps"][0] == pytest.approx(worst)
    assert figures["sweep_fall_err_ps"][0] == pytest.approx(worst)


@pytest.mark.parametrize("first, second", [(8, 9), (9, 8)])
def test_the_fast_relock_counts_are_kept_apart(first, second):
    points = {("ss", 2.6, "fast relock after +2 %"): {"updates": first},
              ("ff", 3.0, "fast relock after the return"): {"updates": second},
              ("tt", 3.2, "fast relock with no step"): {"updates": 7},
              ("tt", 2.4, "relock after +2 %"): {"updates": 12}}
    figures = checks.sweep_figures(sweep_flags(points=points))
    assert figures["sweep_fast_relock_updates"][0] == 9
    assert figures["sweep_fast_relock_updates"][1].where == ("ss, 2.6 GHz, fast relock after +2 %" if first == 9
                                                             else "ff, 3.0 GHz, fast relock after the return")
    assert figures["sweep_fast_relock_unchanged_updates"][0] == 7
    assert figures["sweep_relock_updates"][0] == 12


def test_a_missing_flag_counts_one_past_its_limit():
    points = {("tt", 2.4, "lock"): {"updates": None, "rise": None, "fall": None},
              ("ss", 3.0, "relock after -2 %"): {"updates": None, "rise": None, "fall": None}}
    figures = checks.sweep_figures(sweep_flags(points=points))
    assert figures["sweep_lock_updates"][0] == checks.LOCK_UPDATES + 1
    assert figures["sweep_relock_updates"][0] == checks.RELOCK_UPDATES + 1
    assert figures["sweep_relock_updates"][1].where == "ss, 3.0 GHz, relock after -2 %"
    points = {("tt", 2.4, "fast relock with no step"): {"updates": None, "rise": None, "fall": None},
              ("ff", 2.9, "fast relock after -2 %"): {"updates": None, "rise": None, "fall": None}}
    figures = checks.sweep_figures(sweep_flags(points=points))
    assert figures["sweep_fast_relock_unchanged_updates"][0] == checks.FAST_UNCHANGED_UPDATES + 1
    assert figures["sweep_fast_relock_updates"][0] == checks.FAST_RELOCK_UPDATES + 1


def test_the_sweep_file_round_trip(tmp_path):
    path = tmp_path / checks.SWEEP_FILE
    flags = sweep_flags(points={("tt", 2.5, "lock"): {"updates": None, "rise": None, "fall": None}})
    checks.save_flags(path, flags)
    assert checks.load_flags(path) == flags


def garble(lines, kind):
    if kind == "missing point":
        return lines[:-1]
    if kind == "repeated point":
        return lines + lines[-1:]
    if kind == "not json":
        return lines[:-1] + ["{"]
    if kind == "unknown field":
        return lines[:-1] + [lines[-1].replace('"fall"', '"edge"')]
    if kind == "count as text":
        return lines[:-1] + [re.sub(r'"updates": (\d+)', r'"updates": "\1"', lines[-1])]
    if kind == "flag without error":
        return lines[:-1] + [lines[-1].replace('"rise": 1e-12', '"rise": null')]
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["missing point", "repeated point", "not json", "unknown field", "count as text",
                                  "flag without error"])
def test_a_garbled_or_short_sweep_file_fails(tmp_path, kind):
    path = tmp_path / checks.SWEEP_FILE
    checks.save_flags(path, sweep_flags())
    path.write_text("\n".join(garble(path.read_text().splitlines(), kind)) + "\n")
    with pytest.raises(ValueError):
        checks.load_flags(path)


def test_a_sweep_without_any_flag_or_file_fails(tmp_path):
    path = tmp_path / checks.SWEEP_FILE
    with pytest.raises(ValueError):
        checks.load_flags(path)
    none = {(corner, rate, event): {"updates": None, "rise": None, "fall": None} for corner in checks.SWEEP_CORNERS
            for rate in checks.SWEEP_RATES for event in checks.SWEEP_EVENTS}
    checks.save_flags(path, sweep_flags(points=none))
    with pytest.raises(ValueError):
        checks.load_flags(path)


def test_the_sweep_prints_every_figure_and_each_corner(capsys):
    points = {("ff", 2.4, "lock"): {"updates": 30, "rise": -2.5 * PS, "fall": 4.25 * PS}}
    logic.print_sweep(sweep_flags(points=points))
    lines = capsys.readouterr().out.splitlines()
    assert "sweep_lock_updates = 30" in lines
    assert "sweep_lock_updates at ff, 2.4 GHz, lock" in lines
    assert "sweep_fall_err_ps = 4.25" in lines
    assert "sweep_rise_err_ps_ff = -2.50" in lines
    assert "sweep_lock_updates_tt = 20" in lines
    assert "sweep_relock_updates_ss = 10" in lines
    assert "sweep_fast_relock_updates = 7" in lines and "sweep_fast_relock_unchanged_updates_ff = 6" in lines
    assert len(lines) == 12 + 6 * len(checks.SWEEP_CORNERS)
