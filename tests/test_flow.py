from pathlib import Path

import pytest

from strobe_dll import flow, spice

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing_slow.rpt").read_text()
POWER = (CASES / "flow_power.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()

MARKER = """violation type: Short
	srcs: net123 net456
	bbox = ( 10.2, 4.32 ) - ( 10.25, 4.34 ) on Layer M2
"""


def test_worst_slacks_of_a_known_report():
    assert flow.worst_slacks(TIMING) == (77.63, 47.63)


@pytest.mark.parametrize("broken", [
    TIMING.replace("worst slack min 47.63\n", ""),
    TIMING.replace("worst slack max 77.63", "worst slack max 77.63.1"),
    TIMING.replace(" time 1ps", " time 1ns"),
    TIMING + "worst slack max 12.00\n",
    "",
])
def test_worst_slacks_reject_a_missing_or_garbled_report(broken):
    with pytest.raises(ValueError):
        flow.worst_slacks(broken)


def test_worst_over_corners_picks_the_least_in_both_orders():
    assert flow.worst_over_corners({"slow": (77.6, 47.6), "fast": (281.6, 21.0)}) == (77.6, 21.0)
    assert flow.worst_over_corners({"slow": (281.6, 21.0), "fast": (77.6, 47.6)}) == (77.6, 21.0)
    assert flow.worst_over_corners({"slow": (-5.0, 3.0), "fast": (8.0, -2.0)}) == (-5.0, -2.0)


def test_worst_over_corners_needs_both_corners():
    with pytest.raises(ValueError):
        flow.worst_over_corners({"slow": (77.6, 47.6)})


def test_route_violations_of_a_clean_route():
    assert flow.route_violations(ROUTE, "") == 0


def test_route_violations_take_the_last_iteration():
    log = ROUTE.replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.route_violations(log, 2 * MARKER) == 2


@pytest.mark.parametrize("log, report", [
    (ROUTE, MARKER),
    (ROUTE.replace("Number of violations = 0.", "Number of violations = 2."), MARKER),
    (ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""), ""),
    (ROUTE.replace("Number of violations", "Violations"), ""),
])
def test_route_violations_reject_a_mismatch_or_an_unfinished_route(log, report):
    with pytest.raises(ValueError):
        flow.route_violations(log, report)


def test_total_power_of_a_known_report():
    assert flow.total_power_w(POWER) == pytest.approx(2.4178e-4, rel=1e-6)


@pytest.mark.parametrize("broken", [
    POWER.replace("Power (Watts)", "Power"),
    POWER.replace("2.4178e-04 100.0%", "4.8356e-04 100.0%"),
    POWER.replace("Total                1.6075e-04", "Total                1.6075e-0x"),
    POWER.replace("Total ", "Sum "),
])
def test_total_power_rejects_a_garbled_report(broken):
    with pytest.raises(ValueError):
        flow.total_power_w(broken)


def test_annotation_and_size_of_a_known_report():
    assert flow.annotation(POWER) == (6644, 0)
    assert flow.size(POWER) == (1889, 221.69)


@pytest.mark.parametrize("broken", [
    POWER.replace("logic cells 1889\n", ""),
    POWER.replace("logic area 221.69 um2", "logic area 221.69"),
])
def test_size_rejects_a_garbled_report(broken):
    with pytest.raises(ValueError):
        flow.size(broken)


def test_annotation_rejects_a_garbled_report():
    with pytest.raises(ValueError):
        flow.annotation(POWER.replace("unannotated     0", "unannotated"))


ACTIVITY_LOG = """window_updates = 512
tracking_updates = 512
locked_updates = 512
slave_moves = 4
master_span = 9
code_trace = 4048462088
"""


def test_activity_runs_that_agree_pass():
    values = flow.bench_values(ACTIVITY_LOG, flow.ACTIVITY)
    assert values["code_trace"] == 4048462088
    flow.check_activity(values, dict(values))


@pytest.mark.parametrize("change", [
    {"code_trace": 4048462089},
    {"tracking_updates": 500},
    {"slave_moves": 0},
])
def test_activity_runs_that_differ_or_stand_still_fail(change):
    rtl = flow.bench_values(ACTIVITY_LOG, flow.ACTIVITY)
    with pytest.raises(spice.SimulationError):
        flow.check_activity(rtl, {**rtl, **change})


def test_activity_log_without_a_value_fails():
    with pytest.raises(ValueError):
        flow.bench_values(ACTIVITY_LOG.replace("slave_moves = 4\n", ""), flow.ACTIVITY)
