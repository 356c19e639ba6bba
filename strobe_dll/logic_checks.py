"""Checks of the logic's behaviour on a trace of updates, one record per uclk edge."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

PS = 1e-12
MASTER_TOP = 128
SLAVE_TOP = 32
HISTORY = 12
HYSTERESIS = 2.5
QUARTER_LIMIT = 5 * PS
LOCK_STEPS = 3
LOCK_UPDATES = 128
RELOCK_UPDATES = 32
FAST_RELOCK_UPDATES = 9
FAST_UNCHANGED_UPDATES = 7
RELOCK_STATE = 8
SETTLE_UPDATES = 256
LOSS_DECISIONS = 16
DECISION_LATENCY = 2
SWEEP_FILE = "sweep.jsonl"
SWEEP_CORNERS = ("tt", "ss", "ff")
SWEEP_RATES = tuple(round(2.4 + 0.1 * step, 1) for step in range(9))
SWEEP_EVENTS = ("lock", "relock after +2 %", "relock after the return", "relock after -2 %",
                "fast relock after the return", "fast relock with no step", "fast relock after +2 %",
                "fast relock after the second return", "fast relock after -2 %")


@dataclass
class Update:
    """The logic's outputs after one uclk edge, with the delays that the model gives for them."""
    index: int
    period: float
    m: int
    s: int
    band: int
    acq: int
    gates_off: int
    locked: int
    cal_fail: int
    master_delay: float
    strobe_rise: float
    strobe_fall: float
    lock_tolerance: float
    threshold: float = 0.0
    unknown: tuple = ()
    event: str = ""
    up: int = 0
    state: int = None

    @property
    def phase_error(self):
        return self.master_delay - self.period - self.threshold

    @property
    def quarter_error(self):
        """Rising strobe delay less a quarter period, as the quarter-error row takes it. The falling edge
        also carries the strobe path's duty-cycle distortion, which this design does not correct."""
        return self.strobe_rise - self.period / 4

    @property
    def fall_error(self):
        return self.strobe_fall - self.period / 4


@dataclass
class Result:
    case: str
    name: str
    passed: bool
    detail: str = ""


@dataclass
class Checks:
    results: list = field(default_factory=list)

    def check(self, case, name, passed, detail=""):
        self.results.append(Result(case, name, bool(passed), detail))
        return bool(passed)

    @property
    def failures(self):
        return [result for result in self.results if not result.passed]

    def save(self, path, test):
        with Path(path).open("a") as file:
            for result in self.results:
                file.write(json.dumps({"test": test, **asdict(result)}) + "\n")


def load_results(path):
    """Every check recorded in a results file, with the tests that wrote them; a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} was not written")
    results = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            results.append((record["test"], Result(record["case"], record["name"], record["passed"],
                                                   record.get("detail", ""))))
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ValueError(f"{path} line {number} is garbled: {error!r}") from None
        if not isinstance(results[-1][1].passed, bool):
            raise ValueError(f"{path} line {number} has no pass or fail")
    return results


def rises(trace, name, start=0):
    """Index into trace of the first update at or after start where the flag goes from 0 to 1."""
    for position in range(max(start, 1), len(trace)):
        if getattr(trace[position], name) and not getattr(trace[position - 1], name):
            return position
    if start == 0 and trace and getattr(trace[0], name):
        return 0
    return None


def first(trace, name, start=0):
    """Index of the first update at or after start where the flag is set."""
    for position in range(start, len(trace)):
        if getattr(trace[position], name):
            return position
    return None


def lock_fault(update):
    """Why a raised lock flag is wrong at this update, or an empty string."""
    reasons = []
    if abs(update.phase_error) > update.lock_tolerance:
        reasons.append(f"Dm - T = {(update.master_delay - update.period) / PS:.1f} ps")
    if abs(update.quarter_error) > QUARTER_LIMIT:
        reasons.append(f"Ds - T/4 = {update.quarter_error / PS:.2f} ps")
    return ", ".join(reasons)


def false_locks(trace, settle=HISTORY + 4):
    """Updates where the flag is up while the loop is off lock or the strobe is off its quarter.

    Standby is left out because the flag is only cleared at its exit. After a period step a flag that
    was already up is left alone for settle updates, since it is kept through a step smaller than the
    loss-of-lock rule and tracking needs a few updates to follow. A flag that rises is judged at once,
    unless the step came after the decision that raised it.
    """
    found = []
    last_step = None
    for position, update in enumerate(trace):
        if position and update.period != trace[position - 1].period:
            last_step = position
        if not update.locked or update.gates_off:
            continue
        rose = position == 0 or not trace[position - 1].locked or trace[position - 1].gates_off
        since = position - last_step if last_step is not None else None
        if since is not None and since < (DECISION_LATENCY if rose else settle):
            continue
        reason = lock_fault(update)
        if reason:
            found.append((update.index, reason))
    return found


def history_errors(trace):
    """Updates where the flag is up and |A - 4S| is 2.5 or more, with A the mean of the last 12 master
    codes that tracking took. The history is loaded with M at a RESTORE write, where acquisition ends and
    where a relock ends, and stands still in standby and on the edges that enter and leave it."""
    found = []
    history = []
    for position, update in enumerate(trace):
        before = trace[position - 1] if position else None
        ended = before is not None and before.acq and not update.acq
        relocked = before is not None and before.state == RELOCK_STATE and update.state != RELOCK_STATE
        tracking = before is not None and not (before.acq or before.gates_off or before.cal_fail
                                               or update.gates_off)
        if update.event == "restore" or ended or relocked or not history:
            history = [update.m] * HISTORY
        elif tracking:
            history = history[1:] + [update.m]
        average = sum(history) / HISTORY
        if update.locked and abs(average - 4 * update.s) >= HYSTERESIS:
            found.append((update.index, f"A = {average:.2f}, S = {update.s}"))
    return found


def slave_jumps(trace):
    """Updates where S moved by more than one code, other than the loads at a RESTORE write and where
    acquisition ends."""
    return [(update.index, f"S = {before.s} then {update.s}") for before, update in zip(trace, trace[1:])
            if abs(update.s - before.s) > 1 and update.event != "restore" and not before.acq]


def range_errors(trace):
    return [(update.index, f"M = {update.m}, S = {update.s}, band = {update.band}") for update in trace
            if not (0 <= update.m <= MASTER_TOP and 0 <= update.s <= SLAVE_TOP and 0 <= update.band <= 3)]


def unknown_outputs(trace):
    return [(update.index, ", ".join(update.unknown)) for update in trace if update.unknown]


def settles(trace, start, bound=SETTLE_UPDATES):
    """True when the loop is locked or calibration has failed within bound updates after start."""
    for update in trace[start:start + bound + 1]:
        if (update.locked and not update.gates_off) or update.cal_fail:
            return True
    return False


def summary(found, limit=3):
    """A short text of the first few (index, reason) pairs."""
    if not found:
        return ""
    text = "; ".join(f"update {index}: {reason}" for index, reason in found[:limit])
    return text + (f" and {len(found) - limit} more" if len(found) > limit else "")


@dataclass
class Flag:
    """Where a lock flag of the sweep rose: updates to it and both strobe edges less T/4 there, or no
    flag (updates None)."""
    corner: str
    rate: float
    event: str
    updates: int = None
    rise: float = None
    fall: float = None

    @property
    def where(self):
        return f"{self.corner}, {self.rate:.1f} GHz, {self.event}"


def save_flags(path, flags):
    with Path(path).open("a") as file:
        for flag in flags:
            file.write(json.dumps(asdict(flag)) + "\n")


def valid(flag):
    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    if flag.updates is None:
        return flag.rise is None and flag.fall is None
    return isinstance(flag.updates, int) and not isinstance(flag.updates, bool) and number(flag.rise) \
        and number(flag.fall)


def load_flags(path):
    """The sweep's flags from a file; a garbled line, a flag missing or given twice, or a sweep with no
    flag at all fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} was not written")
    flags = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            flag = Flag(**json.loads(line))
        except (json.JSONDecodeError, TypeError) as error:
            raise ValueError(f"{path} line {number} is garbled: {error!r}") from None
        if not valid(flag):
            raise ValueError(f"{path} line {number} has a count or strobe error that is not a number")
        key = (flag.corner, flag.rate, flag.event)
        if key in flags:
            raise ValueError(f"{path} line {number} repeats {flag.where}")
        flags[key] = flag
    expected = {(corner, rate, event) for corner in SWEEP_CORNERS for rate in SWEEP_RATES for event in SWEEP_EVENTS}
    if set(flags) != expected:
        missing = sorted(expected - set(flags))
        raise ValueError(f"{path} misses {len(missing)} and has {len(set(flags) - expected)} unknown sweep points"
                         + (f", first missing {missing[0]}" if missing else ""))
    if not any(flag.updates is not None for flag in flags.values()):
        raise ValueError(f"{path} holds no lock flag")
    return list(flags.values())


def flag_limit(event):
    """Updates allowed to the flag of a sweep event."""
    if event == "lock":
        return LOCK_UPDATES
    if event == "fast relock with no step":
        return FAST_UNCHANGED_UPDATES
    return FAST_RELOCK_UPDATES if event.startswith("fast") else RELOCK_UPDATES


def sweep_figures(flags):
    """The largest lock, relock and FAST relock counts, a missing flag counting as one past its limit, and
    the worst rising and falling strobe errors at a flag with their sign, each with where it came from."""
    def count(flag):
        return flag_limit(flag.event) + 1 if flag.updates is None else flag.updates

    def largest(test):
        chosen = max((flag for flag in flags if test(flag.event)), key=count)
        return count(chosen), chosen

    raised = [flag for flag in flags if flag.updates is not None]
    rise = max(raised, key=lambda flag: abs(flag.rise))
    fall = max(raised, key=lambda flag: abs(flag.fall))
    return {"sweep_lock_updates": largest(lambda event: event == "lock"),
            "sweep_relock_updates": largest(lambda event: event.startswith("relock")),
            "sweep_fast_relock_updates": largest(lambda event: event.startswith("fast relock after")),
            "sweep_fast_relock_unchanged_updates": largest(lambda event: event == "fast relock with no step"),
            "sweep_rise_err_ps": (rise.rise / PS, rise), "sweep_fall_err_ps": (fall.fall / PS, fall)}
