"""Bench interp: the interpolator as each line uses it, stepped code by code up to the top code on a
five-cell line, in every band and on both strobe edges. The model takes its fractions from the same run."""

import json
import sys
from dataclasses import dataclass
from string import Template

import numpy as np

from strobe_dll import codes, measure, spice

BANDS = range(4)
STEPS = codes.STEPS
LEAD_S = 200e-12
EDGE_S = 18e-12
# step ceilings of this bench's own runs; the model bench measures the interpolator at 1 ps
MAX_STEP_S = 1.5e-12
PROBE_STEP_S = 2e-12

NODES = ["wck", "tap_a", "tap_b", "y", "out"]
CHANGE_CLEAR_S = (15e-12, 30e-12)
# a strobe edge read later than this fraction of a period after its WCK edge could be the previous cycle's
LATEST_DELAY = 0.9
LINE_CELLS = 5


@dataclass(frozen=True)
class Sequence:
    """A run of codes on one line deck. The master-style deck drives the enables, which follow the farthest
    tap as in the master line; the slave line keeps every cell enabled."""
    name: str
    template: str
    codes: tuple
    probes: tuple
    includes: tuple = ()
    enables: bool = True

    @property
    def settling(self):
        """Codes whose turn bits differ from the code's before them: the first codes of pairs and the top
        code."""
        turns = [codes.steering(code, LINE_CELLS).turn for code in self.codes]
        return tuple(code for code, turn, before in zip(self.codes[1:], turns[1:], turns) if turn != before)

    @property
    def boundaries(self):
        return tuple(code for code in self.codes[1:] if code % STEPS == 0)

    @property
    def first_codes(self):
        return tuple(sorted({first_code(code) for code in self.codes}))

    @property
    def probe_codes(self):
        """The first and the last of the first codes. The gaps of the pairs between them follow the taps,
        which come later by nearly the same time at each pair, so they are interpolated."""
        return self.first_codes[0], self.first_codes[-1]


MASTER_PROBES = ("v(wck)", "v(tap_a)", "v(tap_b)", "v(y)", "v(out)")
SLAVE_PROBES = ("v(wck)", "v(xslave.ret_a0)", "v(xslave.ret_b0)", "v(xslave.y)", "v(out)")
TOP = codes.top_code(LINE_CELLS)

# The model's sequence: codes 0 to 24, three pairs and the first code of the fourth. Its steps cross an
# even-to-odd boundary at 8 and 24 and an odd-to-even one at 16, where the idle input moves to the later tap.
PAIRS = Sequence("master", "interp.sp", tuple(range(3 * STEPS + 1)), MASTER_PROBES)
# The row's sequences run on to the top code, whose idle input comes from the dummy cell beyond the line. On
# the master-style deck the last cell stands for the master line's cell 16.
MASTER = Sequence("master", "interp.sp", tuple(range(TOP + 1)), MASTER_PROBES)
SLAVE = Sequence("slave", "interp_slave.sp", tuple(range(TOP + 1)), SLAVE_PROBES,
                 includes=("slave_line.sp",), enables=False)
ROW_SEQUENCES = (MASTER, SLAVE)

def sequence_schedule(sequence=PAIRS):
    """(code, measured) for each WCK cycle of the sequence run, after one settling cycle at code 0. A code
    that starts a pair is held for a settling cycle first: its change moves the idle input to a new tap,
    and where the line's delay passes half a period (ss, band 3) the old tap still passes the edge that
    WCK has already launched, so the first cycle after the change is not the settled one."""
    cycles = [(sequence.codes[0], False)]
    for code in sequence.codes:
        if code in sequence.settling:
            cycles.append((code, False))
        cycles.append((code, True))
    return cycles


def sequence_probe_schedule(sequence=PAIRS):
    """A settling and a read cycle at each probe code."""
    return [(code, measured) for code in sequence.probe_codes for measured in (False, True)]


def first_code(code):
    """The probe code whose taps a code uses: the first code of its pair, or the top code itself."""
    if not isinstance(code, int) or not 0 <= code <= TOP:
        raise ValueError(f"code {code!r} is outside 0..{TOP}")
    return code // STEPS * STEPS


def sequence_deck(env, band, cycles, offsets, tail=1.5, max_step=1e-12, sequence=PAIRS):
    """The template filled for a run of cycles [(code, measured)]; offsets[i] places the steering change
    into cycle i from that cycle's start (the first cycle's steering holds from time 0). The run ends tail
    periods after the start of its last cycle: the falling strobe of code 24 comes up to 205 ps after WCK's
    fall (ss, band 3), past the end of a one-period tail."""
    period = env.period
    starts = [LEAD_S + index * period for index in range(len(cycles))]
    changes = [0.0] + [start + offset for start, offset in zip(starts[1:], offsets[1:])]
    steering = [codes.steering(code, LINE_CELLS) for code, _ in cycles]

    bits = {}
    for cell in range(LINE_CELLS):
        bits[f"t{cell}"] = [(time, state.turn[cell]) for time, state in zip(changes, steering)]
        if sequence.enables:
            bits[f"e{cell}"] = [(time, state.enable[cell]) for time, state in zip(changes, steering)]
    for unit in range(STEPS):
        bits[f"w{unit}"] = [(time, state.weight[unit]) for time, state in zip(changes, steering)]
    lines = []
    for name, points in bits.items():
        lines.append(f"V{name} {name}_src 0 {spice.pwl(points, env.vdd)}")
        lines.append(f"R{name} {name}_src {name} {{200*rscale}}")
    # the master-style deck inverts WCK back in the strobe buffer in front of cell 0
    low, high = ("{vdd}", "0") if sequence.enables else ("0", "{vdd}")
    fields = {
        "wck": f"PULSE({low} {high} {LEAD_S:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {period / 2 - EDGE_S:.6e} {period:.6e})",
        "band0": f"{(band & 1) * env.vdd:.4g}",
        "band1": f"{(band >> 1) * env.vdd:.4g}",
        "codes": "\n".join(lines),
        "stop": f"{starts[-1] + tail * period:.6e}",
        "step": f"{max_step:.4g}",
        "control": spice.control(spice.wrdata_line("edges.txt", list(sequence.probes))),
    }
    template = spice.ROOT / "benches" / sequence.template
    return Template(template.read_text()).substitute(fields), starts, changes


def first_after(edges, time, what):
    later = edges[edges > time]
    if later.size == 0:
        raise spice.SimulationError(f"no {what} after {time * 1e12:.1f} ps")
    return float(later[0])


def sequence_gaps(table, starts, level, sequence=PAIRS):
    """{probe code: (late, early)} from a probe run at code 0, where every leg sits on one tap and the other
    tap is idle and later, and at the first code of the last pair or the top code, whose idle tap is the
    dummy's.
    late, from the next cycle's start, is the latest edge that any code of the pair can leave after WCK's
    fall: the idle tap's fall, y's rise, or y's rise moved by the spacing from the weighted tap to a later
    idle one, as y follows the idle tap once it carries the legs. early, from the cycle's own start, is the
    first rising tap edge."""
    time = table["time"]
    period = starts[1] - starts[0]
    edges = {(name, edge): measure.crossings(time, table[name], level, edge)
             for name in ("tap_a", "tap_b", "y") for edge in ("rise", "fall")}
    gaps = {}
    for start, (code, measured) in zip(starts, sequence_probe_schedule(sequence)):
        if not measured:
            continue
        weighted, idle = ("tap_b", "tap_a") if weighted_taps(code) == ["tap_b"] else ("tap_a", "tap_b")
        fall = start + period / 2
        weighted_fall = first_after(edges[weighted, "fall"], fall, f"falling edge of {weighted}")
        idle_fall = first_after(edges[idle, "fall"], fall, f"falling edge of {idle}")
        y_rise = first_after(edges["y", "rise"], fall, "rising edge of y")
        late = max(idle_fall, y_rise, y_rise + idle_fall - weighted_fall)
        early = min(first_after(edges["tap_a", "rise"], start, "rising edge of tap a"),
                    first_after(edges["tap_b", "rise"], start, "rising edge of tap b"))
        gaps[code] = (late - start - period, early - start)
    return gaps


def pair_gaps(gaps, sequence=PAIRS):
    """{first code: (late, early)} for every pair of the sequence, on the straight line through the gaps
    at the two probe codes."""
    first, last = sequence.probe_codes
    missing = sorted({first, last} - set(gaps))
    if missing:
        raise ValueError(f"no gaps at probe codes {missing}")
    found = {}
    for code in sequence.first_codes:
        share = (code - first) / (last - first)
        found[code] = tuple(start + share * (end - start) for start, end in zip(gaps[first], gaps[last]))
    return found


def wck_arrival(table, starts, level):
    """Time from the start of a probe run's second cycle, which reads code 0, to WCK's rise at cell 0, and
    from the middle of that cycle to WCK's fall."""
    start, period = starts[1], starts[1] - starts[0]
    rise = first_after(measure.crossings(table["time"], table["wck"], level, "rise"), start, "rise of wck")
    fall = first_after(measure.crossings(table["time"], table["wck"], level, "fall"), start + period / 2,
                       "fall of wck")
    return rise - start, fall - start - period / 2


def slave_gaps(gaps, arrival):
    """The master-style probe's gaps moved to the slave deck. Both lines have the same cells, but the
    slave's wck is the source itself, which crosses half way through its edge, while the master-style deck
    passes it through a strobe buffer. The early edges move by the difference in WCK's rise and the late
    ones by that in its fall."""
    rise, fall = arrival
    return {code: (late - fall + EDGE_S / 2, early - rise + EDGE_S / 2) for code, (late, early) in gaps.items()}


def sequence_offsets(gaps, sequence=PAIRS):
    """Offset of each cycle's steering change from its start: the middle of the quiet gap between the last
    edge of the code before and the first edge of the code after, less the clearances that
    check_sequence_changes wants on either side."""
    before, after = CHANGE_CLEAR_S
    cycles = sequence_schedule(sequence)
    offsets = [0.0]
    for (previous, _), (code, _) in zip(cycles, cycles[1:]):
        opens, closes = gaps[first_code(previous)][0], gaps[first_code(code)][1]
        spare = closes - opens - before - after
        if spare < 0:
            raise spice.SimulationError(f"code {code} leaves only {(closes - opens) * 1e12:.1f} ps between "
                                        "edges for its change")
        offsets.append(opens + before + spare / 2)
    return offsets


def weighted_taps(code):
    on_b = codes.steering(code, LINE_CELLS).weight_count
    return [name for name, used in (("tap_a", on_b < STEPS), ("tap_b", on_b > 0)) if used]


def check_sequence_changes(table, changes, level, sequence=PAIRS):
    """Fail if a steering change falls on an edge of y, on an edge just before it of a tap that carries
    weight in the code it leaves, or on an edge about it of a tap that carries weight in the code it enters.
    The input that carries no weight may move at a change, as it does in the master line."""
    before, after = CHANGE_CLEAR_S
    time = table["time"]

    def edges(name):
        return np.concatenate([measure.crossings(time, table[name], level, edge) for edge in ("rise", "fall")])

    found = {name: edges(name) for name in ("tap_a", "tap_b", "y")}
    cycles = sequence_schedule(sequence)
    for change, (previous, _), (code, _) in zip(changes[1:], cycles, cycles[1:]):
        if code == previous:
            continue
        windows = [("y", change + after)]
        windows += [(name, change) for name in weighted_taps(previous)]
        windows += [(name, change + after) for name in weighted_taps(code)]
        for name, end in windows:
            near = found[name][(found[name] > change - before) & (found[name] < end)]
            if near.size:
                raise spice.SimulationError(f"the change to code {code} at {change * 1e12:.1f} ps lands on an "
                                            f"edge of {name} at {near[0] * 1e12:.1f} ps")


def strobe_delays(table, starts, level, edge, cycles):
    """Delay from WCK to the strobe on one edge in each of the cycles (indices into starts), one strobe edge
    a cycle. The reference edges are WCK's within the run's cycles, one a cycle."""
    period = starts[1] - starts[0]
    reference = measure.crossings(table["time"], table["wck"], level, edge)
    reference = reference[(reference > LEAD_S / 2) & (reference < starts[-1] + period)]
    output = measure.crossings(table["time"], table["out"], level, edge)
    if reference.size != len(starts):
        raise spice.SimulationError(f"{reference.size} WCK {edge} edges for {len(starts)} cycles")
    delays = []
    for index in cycles:
        following = output[(output > reference[index]) & (output < reference[index] + period)]
        if following.size != 1:
            raise spice.SimulationError(f"{following.size} strobe {edge} edges in cycle {index}")
        # an edge later than this could be the previous cycle's strobe
        if following[0] - reference[index] > LATEST_DELAY * period:
            raise spice.SimulationError(f"the strobe {edge} edge of cycle {index} comes "
                                        f"{(following[0] - reference[index]) * 1e12:.1f} ps after WCK")
        delays.append(following[0] - reference[index])
    return delays


def sequence_curves(table, starts, level, sequence=PAIRS):
    """{edge: {code: delay from WCK to the strobe}} over the sequence's codes from its run."""
    measured = [(index, code) for index, (code, read) in enumerate(sequence_schedule(sequence)) if read]
    return {edge: dict(zip([code for _, code in measured],
                           strobe_delays(table, starts, level, edge, [index for index, _ in measured])))
            for edge in ("rise", "fall")}


def sequence_steps(delay_by_code, sequence=PAIRS):
    """Steps of one edge over the sequence: the measure.steps figures, DNL of every step against the mean
    step and INL from the end-point line, with the DNL of the steps into each pair boundary code and into
    the top code."""
    missing = sorted(set(sequence.codes) - set(delay_by_code))
    extra = sorted(set(delay_by_code) - set(sequence.codes))
    if missing or extra:
        raise ValueError(f"the sequence lacks codes {missing} or holds codes {extra} outside it")
    curve = [delay_by_code[code] for code in sequence.codes]
    result = measure.steps(curve)
    result["boundary_dnl"] = measure.boundary_dnl(curve, STEPS)
    # the step out of a pair's first code moves by as much as the step into it, the other way
    result["after_boundary_dnl"] = {code: float(result["dnl"][code]) for code in sequence.boundaries
                                    if code < sequence.codes[-1]}
    return result


def sequence_summary(curves, sequence=PAIRS):
    """Row figures over every band and edge; curves are {(band, edge): {code: delay}}."""
    if not curves:
        raise ValueError("no curves")
    found = {key: sequence_steps(curve, sequence) for key, curve in curves.items()}
    figures = summary({key: np.array([curve[code] for code in sequence.codes]) for key, curve in curves.items()})
    about = set(sequence.boundaries) | {code + 1 for code in sequence.boundaries}
    figures["boundary_dnl_lsb"] = max(abs(value) for result in found.values()
                                      for code, value in enumerate(result["dnl"], start=1) if code in about)
    figures["inner_dnl_lsb"] = max(abs(value) for result in found.values()
                                   for code, value in enumerate(result["dnl"], start=1) if code not in about)
    if sequence.codes[-1] == TOP:
        figures["top_dnl_lsb"] = measure.worst([result["boundary_dnl"][TOP] for result in found.values()])
    return figures


def row_summary(curves):
    """Row figures over both sequences, the worse of the two, and each sequence's own under its name;
    curves are {sequence name: {(band, edge): {code: delay}}}."""
    by_name = {sequence.name: sequence for sequence in ROW_SEQUENCES}
    if set(curves) != set(by_name):
        raise ValueError(f"curves for {sorted(curves)}, not {sorted(by_name)}")
    own = {name: sequence_summary(found, by_name[name]) for name, found in curves.items()}
    figures = {
        "monotonic": float(all(found["monotonic"] == 1 for found in own.values())),
        "dnl_lsb": max(found["dnl_lsb"] for found in own.values()),
        "inl_lsb": max(found["inl_lsb"] for found in own.values()),
        "lsb_min_ps": min(found["lsb_min_ps"] for found in own.values()),
        "lsb_max_ps": max(found["lsb_max_ps"] for found in own.values()),
        "boundary_dnl_lsb": max(found["boundary_dnl_lsb"] for found in own.values()),
        "inner_dnl_lsb": max(found["inner_dnl_lsb"] for found in own.values()),
    }
    for name, found in own.items():
        figures.update({f"{name}_{key}": value for key, value in found.items() if key != "monotonic"})
    return figures


def boundary_table(curves, sequence=PAIRS):
    """Lines that give each boundary step in ps and LSB, by band and edge, the step into the top code last."""
    lines = []
    for (band, edge), curve in sorted(curves.items()):
        result = sequence_steps(curve, sequence)
        steps = [f"{code - 1}->{code} {result['step'][code - 1] * 1e12:+.2f} ps ({result['boundary_dnl'][code]:+.2f})"
                 for code in sequence.boundaries]
        steps += [f"{code}->{code + 1} {result['step'][code] * 1e12:+.2f} ps ({value:+.2f})"
                  for code, value in result["after_boundary_dnl"].items()]
        lines.append(f"{sequence.name} band {band} {edge}: mean step {result['lsb'] * 1e12:.2f} ps, steps into and "
                     f"out of the first codes of pairs {', '.join(steps)}")
    return lines


def sequence_probe(env, band, level, max_step=PROBE_STEP_S, sequence=PAIRS):
    """Gaps of every pair of the sequence from a probe run of its deck, and WCK's arrival at cell 0."""
    # each code changes at WCK's fall in its settling cycle, after the read cycle before it has left the line
    schedule = sequence_probe_schedule(sequence)
    body, starts, _ = sequence_deck(env, band, schedule, [env.period / 2] * len(schedule), max_step=max_step,
                                    sequence=sequence)
    run = spice.run(env, f"{run_name(sequence)}_probe{band}", body, includes=sequence.includes)
    table = run.table("edges.txt", NODES)
    return pair_gaps(sequence_gaps(table, starts, level, sequence), sequence), wck_arrival(table, starts, level)


def run_name(sequence):
    return "interp" if sequence.name == "master" else f"interp_{sequence.name}"


def sequence_run(env, band, level, max_step=MAX_STEP_S, sequence=PAIRS, gaps=None):
    """The sequence run of one band, checked for changes on an edge: the sequence run's table and the start
    of each of its cycles. The changes go in gaps, or in those of a probe run of the same deck."""
    if gaps is None:
        gaps, _ = sequence_probe(env, band, level, sequence=sequence)
    offsets = sequence_offsets(gaps, sequence)
    body, starts, changes = sequence_deck(env, band, sequence_schedule(sequence), offsets, max_step=max_step,
                                          sequence=sequence)
    run = spice.run(env, f"{run_name(sequence)}_band{band}", body, includes=sequence.includes)
    table = run.table("edges.txt", NODES)
    check_sequence_changes(table, changes, level, sequence)
    return table, starts


def tap_arrivals(table, starts, level, edge, sequence=PAIRS):
    """{code: {"tap_a": delay, "tap_b": delay}} from WCK to the first edge of each tap within a period in the
    cycle that reads the code. The next cycle's steering change can glitch a tap late in this one, so the
    first edge counts. Tap 4 comes about 210 ps after WCK at ss in band 3, past half a period."""
    period = starts[1] - starts[0]
    reference = measure.crossings(table["time"], table["wck"], level, edge)
    reference = reference[(reference > LEAD_S / 2) & (reference < starts[-1] + period)]
    if reference.size != len(starts):
        raise spice.SimulationError(f"{reference.size} WCK {edge} edges for {len(starts)} cycles")
    edges = {name: measure.crossings(table["time"], table[name], level, edge) for name in ("tap_a", "tap_b")}
    found = {}
    for index, (code, measured) in enumerate(sequence_schedule(sequence)):
        if not measured:
            continue
        found[code] = {}
        for name, crossings in edges.items():
            inside = crossings[(crossings > reference[index]) & (crossings < reference[index] + period)]
            if inside.size == 0:
                raise spice.SimulationError(f"no {edge} edge of {name} in the cycle of code {code}")
            found[code][name] = float(inside[0] - reference[index])
    return found


def code0_tap_delay(table, starts, level, sequence=PAIRS):
    """Tap a to strobe, rising edges, in the cycle of code 0."""
    index = sequence_schedule(sequence).index((0, True))
    tap = measure.crossings(table["time"], table["tap_a"], level, "rise")
    out = measure.crossings(table["time"], table["out"], level, "rise")
    tap = tap[(tap > starts[index]) & (tap < starts[index + 1])]
    if tap.size != 1:
        raise spice.SimulationError(f"{tap.size} rising edges of tap a in the code-0 cycle")
    return float(measure.delays(tap, out)[0])


def summary(curves_by_band):
    """Figures over every curve of delay against code."""
    monotonic, dnl, inl, lsb = [], [], [], []
    for curve in curves_by_band.values():
        result = measure.steps(curve)
        monotonic.append(result["monotonic"])
        dnl.append(np.max(np.abs(result["dnl"])))
        inl.append(np.max(np.abs(result["inl"])))
        lsb.append(abs(result["lsb"]))
    return {
        "monotonic": float(all(monotonic)),
        "dnl_lsb": float(max(dnl)),
        "inl_lsb": float(max(inl)),
        "lsb_min_ps": min(lsb) * 1e12,
        "lsb_max_ps": max(lsb) * 1e12,
    }


def largest_steps(curves):
    """Largest fine step of each band in ps, over every curve of the band; keys start with the band."""
    found = {}
    for (band, *_), curve in curves.items():
        step = float(np.max(np.abs(measure.steps(curve)["step"])))
        found[band] = max(found.get(band, 0.0), step)
    if not found:
        raise ValueError("no curves")
    return {f"step_max_b{band}_ps": value * 1e12 for band, value in sorted(found.items())}


def main():
    env = spice.Env.from_environment()
    level = env.vdd / 2
    found = {sequence.name: {} for sequence in ROW_SEQUENCES}
    for band in BANDS:
        # the slave deck takes its gaps from the master-style probe, which saves a probe run a band
        gaps, arrival = sequence_probe(env, band, level, sequence=MASTER)
        for sequence in ROW_SEQUENCES:
            moved = gaps if sequence is MASTER else slave_gaps(gaps, arrival)
            table, starts = sequence_run(env, band, level, sequence=sequence, gaps=moved)
            for edge, curve in sequence_curves(table, starts, level, sequence).items():
                found[sequence.name][band, edge] = curve
            if sequence is MASTER and band == 0:
                delay = code0_tap_delay(table, starts, level, sequence)
    for sequence in ROW_SEQUENCES:
        for text in boundary_table(found[sequence.name], sequence):
            print(text, file=sys.stderr)

    record = {f"{name} band{band} {edge}": [curve[code] * 1e12 for code in sorted(curve)]
              for name, curves in found.items() for (band, edge), curve in curves.items()}
    (env.folder / "curves.json").write_text(json.dumps(record, indent=1))
    figures = row_summary(found)
    figures.update(largest_steps({(band, name, edge): np.array([curve[code] for code in sorted(curve)])
                                  for name, curves in found.items() for (band, edge), curve in curves.items()}))
    figures["delay_ps"] = delay * 1e12
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "interp")
