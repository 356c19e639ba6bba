import re
from types import SimpleNamespace

import numpy as np
import pytest

from strobe_dll import acquisition, line, spice
from strobe_dll.acquisition import Launch

PS = 1e-12
PERIOD = 312.5 * PS
VDD = 0.7
EDGE = 10 * PS
BUFFER = 15 * PS
RELEASE = acquisition.RESET_CYCLES * PERIOD


def pulses(time, spans):
    """A wave of pulses whose edges cross VDD/2 exactly at the given (rise, fall) times."""
    wave = np.zeros_like(time)
    for rise, fall in spans:
        wave += np.clip((time - rise) / EDGE + 0.5, 0, 1) * np.clip((fall - time) / EDGE + 0.5, 0, 1)
    return VDD * wave


def launch_time(update):
    return acquisition.update_start(PERIOD, update) + PERIOD


def table(skews, ups, extra_fb=(), drop=None, up_level=None):
    """Waves of a run with one launch an update from update 1, arriving `skew` after the reference edge one
    period later, and up taking each decision in cycle 2."""
    count = len(skews)
    stop = acquisition.update_start(PERIOD, count + 1) + PERIOD
    time = np.arange(0, stop, 0.25 * PS)
    first = acquisition.update_start(PERIOD, 0)
    wck_rises = first + PERIOD * np.arange(-1, 8 * (count + 1) + 1)
    uclk_rises = acquisition.update_start(PERIOD, np.arange(count + 2)) + 25 * PS

    spans = []
    for index, skew in enumerate(skews):
        if index != drop:
            arrival = launch_time(index + 1) + PERIOD + BUFFER + skew
            spans.append((arrival, launch_time(index + 1) + 3.6 * PERIOD))
    spans += list(extra_fb)

    up = np.zeros_like(time)
    for index, decision in enumerate(ups):
        retimed = launch_time(index + 1) + 1.5 * PERIOD + 20 * PS
        up = np.where(time > retimed, decision * VDD, up)
    if up_level is not None:
        up = np.where(time > launch_time(count) + 1.5 * PERIOD + 20 * PS, up_level, up)

    return {
        "time": time,
        "wck": pulses(time, [(rise, rise + PERIOD / 2) for rise in wck_rises]),
        "ref": pulses(time, [(rise + BUFFER, rise + BUFFER + PERIOD / 2) for rise in wck_rises]),
        "fb": pulses(time, spans),
        "uclk": pulses(time, [(rise, rise + 4 * PERIOD) for rise in uclk_rises]),
        "up": up,
    }


def decide(waves, count):
    return acquisition.decisions(waves, VDD, acquisition.quiet_starts(PERIOD, count), RELEASE, PERIOD)


def test_each_launch_is_paired_with_its_arrival_and_the_next_update():
    skews = [2 * PERIOD / 2, -3 * PS, 4 * PS, -0.5 * PS]
    found = decide(table(skews, [0, 1, 0, 1]), 4)
    assert [decision.skew / PS for decision in found] == pytest.approx([PERIOD / PS, -3, 4, -0.5], abs=0.01)
    assert [decision.up for decision in found] == [0, 1, 0, 1]
    assert [decision.launch for decision in found] == pytest.approx(
        [launch_time(update) for update in range(1, 5)], abs=0.01 * PS)


def test_the_decision_comes_from_its_own_update():
    found = decide(table([-3 * PS, 4 * PS], [0, 1]), 2)
    assert [decision.up for decision in found] == [0, 1]


def test_a_missing_arrival_fails():
    with pytest.raises(ValueError, match="0 fb rising"):
        decide(table([-3 * PS, 4 * PS, -2 * PS], [1, 0, 1], drop=1), 3)


def test_a_second_arrival_fails():
    late = launch_time(1) + 4.5 * PERIOD
    with pytest.raises(ValueError, match="2 fb rising"):
        decide(table([-3 * PS, 4 * PS], [1, 0], extra_fb=[(late, late + 40 * PS)]), 2)


def test_a_second_arrival_before_the_last_decision_is_read_fails():
    launch = launch_time(2)
    pair = [(launch + 1.05 * PERIOD, launch + 1.2 * PERIOD), (launch + 1.6 * PERIOD, launch + 1.8 * PERIOD)]
    with pytest.raises(ValueError, match="2 fb rising"):
        decide(table([-3 * PS, 4 * PS], [1, 0], drop=1, extra_fb=pair), 2)


def test_the_last_decision_is_read_before_the_next_update():
    waves = table([-3 * PS, 4 * PS], [1, 0])
    early = waves["time"] < acquisition.update_start(PERIOD, 2) + (1 + acquisition.LAST_READ + 0.25) * PERIOD
    found = decide({name: values[early] for name, values in waves.items()}, 2)
    assert [decision.up for decision in found] == [1, 0]
    assert found[1].skew / PS == pytest.approx(4, abs=0.01)


def test_a_run_that_ends_before_the_last_decision_is_read_fails():
    waves = table([-3 * PS, 4 * PS], [1, 0])
    early = waves["time"] < launch_time(2) + (acquisition.LAST_READ - 0.1) * PERIOD
    with pytest.raises(ValueError, match="ends before"):
        decide({name: values[early] for name, values in waves.items()}, 2)


def test_a_pulse_just_after_a_code_change_is_counted():
    glitch = acquisition.quiet_starts(PERIOD, 2)[1] + PERIOD / 2
    found = decide(table([-3 * PS, 4 * PS], [1, 0], extra_fb=[(glitch, glitch + 40 * PS)]), 2)
    assert [decision.settled for decision in found] == [0, 2]
    assert found[1].skew / PS == pytest.approx(4, abs=0.01)


def test_a_pulse_in_the_cycle_before_a_launch_fails():
    glitch = launch_time(2) - 0.8 * PERIOD
    with pytest.raises(ValueError, match="moved in the cycle before"):
        decide(table([-3 * PS, 4 * PS], [1, 0], extra_fb=[(glitch, glitch + 40 * PS)]), 2)


def test_up_between_the_rails_fails():
    with pytest.raises(ValueError, match="between the rails"):
        decide(table([-3 * PS, 4 * PS], [1, 0], up_level=VDD / 2), 2)


def test_a_run_that_ends_early_fails():
    waves = table([-3 * PS, 4 * PS], [1, 0])
    short = waves["time"] < acquisition.update_start(PERIOD, 2)
    with pytest.raises(ValueError, match="uclk rose"):
        decide({name: values[short] for name, values in waves.items()}, 2)


def test_judge_known_answer():
    found = acquisition.judge([-5 * PS, 3 * PS, -2 * PS, 0.4 * PS, 300 * PS], [1, 0, 1, 1, 0], 2 * PS)
    assert found == {"correct": 1, "judged": 4, "short_margin_ps": pytest.approx(2),
                     "long_margin_ps": pytest.approx(3)}


@pytest.mark.parametrize("ups", [[0, 0, 1, 0], [1, 1, 1, 0], [1, 0, 0, 0], [1, 0, 1, 1]])
def test_one_wrong_decision_fails(ups):
    assert acquisition.judge([-5 * PS, 3 * PS, -2 * PS, 300 * PS], ups, 2 * PS)["correct"] == 0


def test_within_half_a_step_is_not_judged_on_either_side():
    found = acquisition.judge([-5 * PS, -0.9 * PS, 0.9 * PS, 300 * PS], [1, 0, 1, 0], 2 * PS)
    assert (found["correct"], found["judged"]) == (1, 2)


@pytest.mark.parametrize("skews", [[-4, -2, 3, 7], [7, 3, -2, -4]])
def test_margins_are_the_nearest_judged_on_each_side_in_any_order(skews):
    found = acquisition.judge(np.array(skews) * PS, [int(skew < 0) for skew in skews], 2 * PS)
    assert (found["short_margin_ps"], found["long_margin_ps"]) == (pytest.approx(2), pytest.approx(3))


@pytest.mark.parametrize("skews, ups, step", [
    ([-5 * PS, -3 * PS], [1, 1], 2 * PS),
    ([-5 * PS, 0.5 * PS], [1, 0], 2 * PS),
    ([-5 * PS, np.nan], [1, 0], 2 * PS),
    ([-5 * PS, 3 * PS], [1, 2], 2 * PS),
    ([-5 * PS, 3 * PS], [1], 2 * PS),
    ([-5 * PS, 3 * PS], [1, 0], 0.0),
    ([], [], 2 * PS),
])
def test_judge_rejects_garbled_or_one_sided_input(skews, ups, step):
    with pytest.raises(ValueError):
        acquisition.judge(skews, ups, step)


def test_local_step_is_the_slope_of_arrival_on_code():
    assert acquisition.local_step([10, 14, 11, 13], np.array([-4, 4, -2, 2]) * 2.1 * PS) == pytest.approx(4.2 * PS)


@pytest.mark.parametrize("codes, skews", [([10, 11], [2 * PS, -2 * PS]), ([10, 10], [1 * PS, 2 * PS]),
                                          ([10, 11, 12], [1 * PS, 2 * PS])])
def test_local_step_rejects_a_line_that_does_not_lengthen(codes, skews):
    with pytest.raises(ValueError):
        acquisition.local_step(codes, skews)


def test_crossing_interpolates_between_two_codes():
    assert acquisition.crossing(40, 48, 300 * PS, 320 * PS, PERIOD) == pytest.approx(45)
    assert acquisition.crossing(0, 128, 200 * PS, 456 * PS, 2 * PERIOD) == pytest.approx(212.5)


@pytest.mark.parametrize("delays", [(320 * PS, 300 * PS), (300 * PS, 300 * PS)])
def test_crossing_rejects_a_delay_that_does_not_lengthen(delays):
    with pytest.raises(ValueError):
        acquisition.crossing(40, 48, *delays, PERIOD)


@pytest.mark.parametrize("centre, near", [(45.0, [43, 47]), (45.3, [43, 47]), (44.4, [42, 46]), (2.5, [1, 4]),
                                          (125.5, [124, 127])])
def test_plan_clears_the_estimate_on_both_sides_after_the_long_launch(centre, near):
    lead, launches = acquisition.plan(1, centre, Launch(3, 128))
    assert lead == [Launch(1, near[0] - 1), Launch(1, near[1] + 1)]
    assert launches == [Launch(3, 128)] + [Launch(1, code) for code in near]


def test_long_launch_reaches_two_periods_in_its_band_when_it_can():
    found = acquisition.long_launch(1, 200 * PS, 200 * PS + 128 * 3.5 * PS, PERIOD)
    assert found == Launch(1, round((2 * PERIOD - 200 * PS) / (3.5 * PS)))


def test_long_launch_takes_the_top_of_band_3_when_the_band_is_short():
    assert acquisition.long_launch(0, 200 * PS, 456 * PS, PERIOD) == Launch(3, 128)


@pytest.mark.parametrize("centre", [2.4, 125.6])
def test_plan_rejects_a_period_at_the_end_of_the_line(centre):
    with pytest.raises(ValueError):
        acquisition.plan(0, centre, Launch(3, 128))


def test_codes_change_only_in_the_quiet_stretch_before_each_launch():
    quiet = acquisition.quiet_starts(PERIOD, 3)
    for update, start in enumerate(quiet, 1):
        assert launch_time(update - 1) + 4 * PERIOD < start < launch_time(update) - PERIOD


def source_steps(deck, name):
    """(time, level) of each step of a PWL bit source in a deck, with the level at time 0 first."""
    points = re.search(rf"^V{name} {name} 0 PWL\((.*)\)$", deck, re.M)[1].split()
    values = [float(value) for value in points]
    steps = [(0.0, round(values[1] / VDD))]
    for index in range(2, len(values), 4):
        steps.append((values[index], round(values[index + 3] / VDD)))
    return steps


def test_lead_codes_and_launches_are_set_in_turn():
    lead = [Launch(0, 53), Launch(0, 59)]
    launches = [Launch(3, 128), Launch(0, 54), Launch(0, 58)]
    deck = acquisition.vectors(SimpleNamespace(period=PERIOD, vdd=VDD), lead, launches, 2e-12)
    quiet = acquisition.quiet_starts(PERIOD, 3)

    # weight unit 5 is off at 53, 59 and 128 and on at 54 and 58, and only 128 is in band 3
    assert source_steps(deck, "mw5") == [(0.0, 0), (pytest.approx(quiet[1]), 1)]
    assert source_steps(deck, "b1") == [(0.0, 0), (pytest.approx(quiet[0]), 1), (pytest.approx(quiet[1]), 0)]
    changes = [PERIOD / 2, quiet[1], quiet[2]]
    assert source_steps(deck, "mturn6") == [(0.0, 1)] + [(pytest.approx(time), level)
                                                         for time, level in zip(changes, [0, 1, 0])]
    stop = float(re.search(r"^\.tran 1p (\S+) ", deck, re.M)[1])
    last_launch = launch_time(3)
    assert last_launch + acquisition.LAST_READ * PERIOD < stop < last_launch + (acquisition.LAST_READ + 0.5) * PERIOD


def gated_table(arrivals):
    time = np.arange(0, 2500 * PS, 0.25 * PS)
    wck_rises = 100 * PS + PERIOD * np.arange(8)
    return {
        "time": time,
        "wck": pulses(time, [(rise, rise + PERIOD / 2) for rise in wck_rises]),
        "ref": pulses(time, [(rise + BUFFER, rise + BUFFER + PERIOD / 2) for rise in wck_rises]),
        "fb": pulses(time, [(arrival, arrival + 60 * PS) for arrival in arrivals]),
    }


def test_gated_launches_are_measured_at_the_detector_pins_on_both_sides():
    first, second = 100 * PS, 100 * PS + 3 * PERIOD
    arrivals = [first + PERIOD + BUFFER - 2.5 * PS, second + PERIOD + BUFFER + 6 * PS]
    windows = [(first, 0.0, first + 1.1 * PERIOD), (second, 200 * PS, 2500 * PS)]
    skews = acquisition.launch_skews(gated_table(arrivals), VDD, windows, PERIOD)
    assert np.array(skews) / PS == pytest.approx([-2.5, 6], abs=0.01)


def test_a_gated_launch_without_an_arrival_fails():
    first = 100 * PS
    with pytest.raises(ValueError):
        acquisition.launch_skews(gated_table([]), VDD, [(first, 0.0, first + 1.1 * PERIOD)], PERIOD)


class Captured(Exception):
    pass


def gated_control(monkeypatch, armed):
    """The control block of a gated deck at tt, 3.2 GHz."""
    def capture(env, name, part, body):
        raise Captured(body(2e-12))

    monkeypatch.setattr(acquisition, "run_stepped", capture)
    env = SimpleNamespace(period=PERIOD, vdd=VDD)
    with pytest.raises(Captured) as deck:
        acquisition.gated_skews(env, "gated", 0, 0, 128, 0.75e-9, 128, armed=armed)
    return str(deck.value).split(".control")[1]


def test_an_armed_range_run_stops_at_fb_after_the_second_reference_edge(monkeypatch):
    second = line.schedule(PERIOD)[1]
    stops = re.findall(r"^stop when v\(fb\) > (\S+) when time > (\S+)$", gated_control(monkeypatch, True), re.M)
    assert len(stops) == 1
    level, armed = map(float, stops[0])
    assert level == pytest.approx(line.ARRIVED * VDD, abs=1e-3)
    assert second + PERIOD + BUFFER < armed < second + 1.5 * PERIOD


def test_an_unarmed_range_run_has_no_stop(monkeypatch):
    assert "stop" not in gated_control(monkeypatch, False)


class FakeRuns:
    def __init__(self, errors):
        self.errors = list(errors)
        self.steps = []

    def __call__(self, env, name, body, includes=()):
        self.steps.append(name)
        error = self.errors.pop(0)
        if error:
            raise spice.SimulationError(error)
        return name


def stepped(monkeypatch, errors):
    runs = FakeRuns(errors)
    monkeypatch.setattr(spice, "run", runs)
    monkeypatch.setattr(acquisition, "deck", lambda part, body: body)
    return runs, acquisition.run_stepped(None, "deck", "part.sp", lambda step: f"{step}")


def test_a_step_too_long_is_run_again_shorter(monkeypatch):
    runs, found = stepped(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", None])
    assert runs.steps == ["deck_2ps", "deck_1ps"] and found == "deck_1ps"


@pytest.mark.parametrize("errors", [["deck.sp: measure delay failed"],
                                    ["Timestep too small; time = 1e-9", "Timestep too small; time = 2e-9"]])
def test_other_failures_and_a_failure_at_the_shortest_step_fail(monkeypatch, errors):
    with pytest.raises(spice.SimulationError):
        stepped(monkeypatch, errors)
