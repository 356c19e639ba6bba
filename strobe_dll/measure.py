"""Edge times, delays and step linearity from simulated waveforms."""

import numpy as np


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} is empty or not a series")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def crossings(time, voltage, level, edge):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    time, voltage = _series(time, "time"), _series(voltage, "voltage")
    if time.size != voltage.size:
        raise ValueError(f"time has {time.size} points and voltage {voltage.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")

    above = voltage >= level
    if edge == "rise":
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[starts], voltage[starts + 1]
    t0, t1 = time[starts], time[starts + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delays(reference, output):
    """Each reference edge paired with the first output edge after it."""
    reference, output = _series(reference, "reference edges"), _series(output, "output edges")
    index = np.searchsorted(output, reference, side="right")
    kept = index < output.size
    if not np.any(kept):
        raise ValueError("no output edge follows a reference edge")
    return output[index[kept]] - reference[kept]


def steps(delay_by_code):
    """Step sizes, end-point DNL and INL in LSB, and monotonicity of a delay against its code."""
    delay = _series(delay_by_code, "delay by code")
    if delay.size < 3:
        raise ValueError("a transfer curve needs three codes or more")
    span = delay[-1] - delay[0]
    if span == 0:
        raise ValueError("the delay does not move over the codes")
    lsb = span / (delay.size - 1)
    step = np.diff(delay)
    ideal = delay[0] + lsb * np.arange(delay.size)
    return {
        "lsb": lsb,
        "step": step,
        "dnl": step / lsb - 1,
        "inl": (delay - ideal) / lsb,
        "monotonic": bool(np.all(step * np.sign(span) > 0)),
    }


def boundary_dnl(delay_by_code, pair_steps):
    """DNL against the mean step of the steps into each code that starts an interpolator pair (every
    pair_steps codes after code 0), as {code: dnl}; the table holds codes 0, 1, 2 ... in order."""
    result = steps(delay_by_code)
    count = result["step"].size
    if count % pair_steps:
        raise ValueError(f"{count} steps are not whole pairs of {pair_steps}")
    return {code: float(result["dnl"][code - 1]) for code in range(pair_steps, count + 1, pair_steps)}


def peak_to_peak(values):
    values = _series(values, "values")
    return float(values.max() - values.min())


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _series(values, "values")
    return float(values[np.argmax(np.abs(values))])


def switch_point(sweep, outcome, first):
    """Sweep value at which a 0/1 outcome turns once from `first` to the other value, halfway between the
    two nearest points. The sweep must bracket the turn, and the outcome must not turn back."""
    sweep = np.asarray(sweep, dtype=float)
    outcome = np.asarray(outcome)
    if sweep.size != outcome.size or sweep.size < 2:
        raise ValueError(f"{sweep.size} sweep points against {outcome.size} outcomes")
    if not np.all(np.isfinite(sweep)):
        raise ValueError("a sweep point is NaN or infinite")
    if not np.all(np.isin(outcome, (0, 1))):
        raise ValueError("an outcome is neither 0 nor 1")
    order = np.argsort(sweep)
    sweep, changed = sweep[order], outcome[order].astype(int) != first
    if changed[0] or not changed[-1]:
        raise ValueError("the sweep does not bracket the turn")
    turn = int(np.argmax(changed))
    if not np.all(changed[turn:]):
        raise ValueError("the outcome turns more than once")
    return 0.5 * (sweep[turn - 1] + sweep[turn])


def phase_errors(reference, feedback, marks, period):
    """Feedback edge less reference edge at each mark: the first reference edge at or after the mark, paired
    with the nearest feedback edge, which may lie before the mark. A pair wider than half a period fails,
    because the detector's decision is only valid inside it."""
    reference, feedback = _series(reference, "reference edges"), _series(feedback, "feedback edges")
    marks = _series(marks, "marks")
    errors = []
    for mark in marks:
        after = reference[reference >= mark]
        if after.size == 0 or after[0] - mark >= period:
            raise ValueError(f"no reference edge within a period after {mark * 1e12:.1f} ps")
        edge = after[0]
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) >= period / 2:
            raise ValueError(f"no feedback edge within half a period of the reference edge at {edge * 1e12:.1f} ps")
        errors.append(nearest - edge)
    return np.array(errors)


def threshold_crossing(ramp, threshold):
    """Fractional update at which a ramp of Dm - T reaches the detector threshold, interpolated between the
    two updates either side of it. A ramp that turns short of the threshold, as a loop whose detector decides
    a hair away from the bench's threshold does, is extended from its last update at its mean slope."""
    ramp = _series(ramp, "ramp")
    if ramp.size < 2:
        raise ValueError("a ramp needs two updates or more")
    direction = np.sign(ramp[-1] - ramp[0])
    if direction == 0 or np.any(np.diff(ramp) * direction < 0):
        raise ValueError("the ramp does not move one way")
    beyond = (ramp - threshold) * direction
    if beyond[0] >= 0:
        raise ValueError(f"the ramp starts at {ramp[0] * 1e12:.2f} ps, past the threshold it moves towards")
    reached = np.nonzero(beyond >= 0)[0]
    if reached.size == 0:
        last = ramp.size - 1
        return last + (threshold - ramp[last]) / ((ramp[last] - ramp[0]) / last)
    last = int(reached[0])
    return last - 1 + (threshold - ramp[last - 1]) / (ramp[last] - ramp[last - 1])


def step_response(errors, threshold, accuracy, after=None):
    """Ramp slope (per update), the update of the turn and peak to peak from the first reversal on, from a
    phase error sampled once an update from the start codes on. The turn is the ramp's threshold crossing,
    plus one for every update that lay past the threshold by more than the tables' accuracy and still did
    not turn the loop, so that one more update of latency adds one while a decision within the accuracy of
    the threshold adds only its fraction. after limits the peak to peak to that many updates from the
    reversal on."""
    errors = _series(errors, "phase errors")
    moves = np.sign(np.diff(errors))
    if moves.size == 0 or moves[0] == 0:
        raise ValueError("the first update makes no correction")
    reversed_at = np.nonzero(moves == -moves[0])[0]
    if reversed_at.size == 0:
        raise ValueError(f"no reversal in {errors.size} updates")
    first = int(reversed_at[0])
    after = errors.size - first if after is None else after
    if after < 2 or first + after > errors.size:
        raise ValueError(f"too few updates after the first reversal at {first}")
    crossing = threshold_crossing(errors[:first + 1], threshold)
    late = int(np.sum((errors[:first] - threshold) * moves[0] > accuracy))
    return {
        "slope": (errors[first] - errors[0]) / first,
        "turn": crossing + late,
        "peak_to_peak": peak_to_peak(errors[first:first + after]),
        "reversal": first,
    }


def agreement(model, transistors, threshold, accuracy):
    """Worst relative difference, in percent, of the model's step response from the transistors', both
    sampled once an update from the same start: ramp slope, turn and limit-cycle peak to peak. The model may
    run longer, since a slower model reverses later, and its peak to peak spans as many updates after its
    reversal as the transistors' does."""
    found = step_response(transistors, threshold, accuracy)
    after = len(transistors) - found["reversal"]
    predicted = step_response(model, threshold, accuracy, after)
    return max(100 * abs(predicted[name] - found[name]) / abs(found[name])
               for name in ("slope", "turn", "peak_to_peak"))


def quarter_crossing(codes, delays, quarter):
    """Fractional code at which a delay that rises with its code reaches a quarter period, interpolated
    between the two neighbouring codes either side of it. The codes must be consecutive, and the quarter must
    lie within their delays."""
    codes, delays = _series(codes, "codes"), _series(delays, "delays")
    if codes.size != delays.size or codes.size < 2:
        raise ValueError(f"{codes.size} codes against {delays.size} delays")
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    if np.any(np.diff(codes) != 1) or np.any(codes != np.round(codes)):
        raise ValueError(f"codes {codes.tolist()} are not consecutive")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the delay does not rise with the code")
    if not delays[0] <= quarter <= delays[-1]:
        raise ValueError(f"the quarter, {quarter * 1e12:.2f} ps, lies outside the delays of codes {int(codes[0])} to "
                         f"{int(codes[-1])} ({delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps)")
    return float(np.interp(quarter, delays, codes))


def nearest_quarter_code(codes, delays, quarter):
    """The code whose delay lies nearest a quarter period, by the interpolated crossing."""
    return int(np.floor(quarter_crossing(codes, delays, quarter) + 0.5))
