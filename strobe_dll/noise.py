"""Bench noise: an estimate of the strobe's added random jitter, from the slave path at the lock code.

Every node of the active slave path at the lock code (path_nodes) is kicked with small charges in one
run, one node at a time in consecutive cycles, with one kick ahead of each strobe edge in a cycle, which
gives the node's sensitivity Gamma(tau) in s/C for both edges. Every device on those nodes then gets its drain current noise S(tau)
from .noise with its terminals held at the biases of a kick-free run. The thermal part is the integral of
Gamma^2 S / 2 over tau (S one-sided, no frequency cut, since every edge samples the whole band). The
flicker part is the square of the integral of Gamma sqrt(S_f) over tau, the edge's shift for a slow
current, times the 1/f power from 1 MHz to fWCK/2.

A device counts through the Gamma of its channel's ends, drain less source. The middle node of a stack
takes its far ends' Gamma weighted by the channels' conductance, and any other node that is not kicked
counts as zero, so the estimate covers the devices on the kicked nodes and their stacks alone.

The WCK source and its 200 ohm belong to the PHY, so their noise is not counted. OSDI BSIM-CMG in ngspice
45 gives both thermal and flicker drain noise (the kit's cards leave the noise parameters at their
defaults).
"""

import csv
import math
import re
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from string import Template

import numpy as np

from strobe_dll import codes, measure, spice
from strobe_dll.mismatch import flatten, subcircuits

BOLTZMANN = 1.380649e-23
EDGES = ("rise", "fall")
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
TEMPLATE = spice.ROOT / "benches" / "noise.sp"
SLAVE_CELLS = 5
SLAVE_LINE = ("Xslave wck vdd turn0 turn1 turn2 turn3 turn4 w0 w1 w2 w3 w4 w5 w6 w7 b0 b1 strobe vdd vss "
              "slave_line")
BUFFER = "Xregister strobe register_clock vdd vss ckbuf"
RAILS = {"0", "vdd", "vss", "gnd"}

# band and slave code in lock at 3.2 GHz, checked against the slave's own quarter crossing in every run
LOCK = {
    "tt_0p70v_25c": (0, 15),
    "ss_0p665v_110c": (0, 2),
    "ff_0p735v_m40c": (0, 28),
}

FIRST_EDGE_S = 50e-12
EDGE_S = 18e-12
SETTLE_CYCLES = 1
KICKS_PER_EDGE = 5
KICK_BASE_S = 2e-12
# A kick at the peak of Gamma moves its edge by about 0.1 ps at these charges. Twice the charge on the
# turn node at tt moved the node's jitter by 1 %. The strobe carries 20 fF, so it takes more.
CHARGE_C = {"entry": 25e-18, "forward": 25e-18, "turn": 25e-18, "ret": 40e-18, "y": 60e-18, "tail": 60e-18,
            "strobe": 100e-18}
# the window around a node's transition: where its slope passes this fraction of the peak, then widened
WINDOW_SLOPE = 0.05
WINDOW_PAD = 0.25
WINDOW_PAD_MIN_S = 4e-12
MIN_SWING_V = 1e-3
EDGE_CLEARANCE_S = 0.5e-12
# a kick's shift on an edge it was not placed for, against the node's largest shift
LINGER_LIMIT = 0.25
PERIODIC_TOLERANCE_S = 0.05e-12
# a tap whose input carries this many units of eight or fewer is not kicked
LIGHT_WEIGHT = 1
# ngspice runs of a bench at one time, as the machine is shared
PARALLEL_RUNS = 2

NOISE_SWEEP = "dec 1 1e5 1e11"
NOISE_FREQUENCIES = tuple(10.0 ** exponent for exponent in range(5, 12))
THERMAL_HZ = 1e11
FLICKER_HZ = 1e6
FLICKER_LOW_HZ = 1e6
FLICKER_SLOPE_TOLERANCE = 0.2
NOISE_BATCH = 10
VOLTAGE_GRID = 1e-4


@dataclass(frozen=True)
class Kick:
    node: str
    time: float
    charge: float
    edge: str
    sample: bool = True


@dataclass
class Sensitivity:
    """Gamma of one node by edge: kick times in the reference cycle and s/C at each."""
    node: str
    times: dict = field(default_factory=dict)
    gamma: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    linger: float = 0.0

    def at(self, edge, times):
        """Gamma at the given times: linear between kicks, held from the outer kicks to the window's ends
        and zero outside it."""
        start, end = self.windows[edge]
        times = np.asarray(times, dtype=float)
        inside = (times >= start) & (times <= end)
        return np.where(inside, np.interp(times, self.times[edge], self.gamma[edge]), 0.0)


def level_names(code):
    bits = codes.steering(code, SLAVE_CELLS)
    names = [f"turn{cell}" for cell in range(SLAVE_CELLS)] + [f"w{unit}" for unit in range(codes.STEPS)]
    return dict(zip(names, (*bits.turn, *bits.weight)))


def controls(code, band):
    """Code and band pins tied to the rails, as the code register's outputs hold them while an edge is in."""
    levels = level_names(code)
    levels.update(b0=band & 1, b1=band >> 1)
    return levels


def slave_instance(code, band):
    levels = controls(code, band)
    words = SLAVE_LINE.split()
    return " ".join("vdd" if levels.get(word) else "vss" if word in levels else word for word in words)


def path_nodes(code):
    """Kicked nodes by role at a slave code, in the order the edge meets them: cell 0's entry, the forward
    outputs up to the farthest tap, each tap's turn node, its return chain down to the interpolator input
    and that input's two tails, then y and the strobe.

    A tap whose input carries one unit of eight is left out with its tails. At tt (code 15), in runs that
    kicked them, that tap's turn node and its two return nodes each moved the worse edge's variance by
    less than 0.3 %, its tails moved either edge's by less than 1 %, and yb and rb, which are never
    kicked, moved the worse edge's by less than 0.3 % (doc/failures/noise-cpu-time.md).
    """
    bits = codes.steering(code, SLAVE_CELLS)
    on_b = bits.weight_count
    taps = []
    for cell, turned in enumerate(bits.turn):
        weight = on_b if cell % 2 == 1 else codes.STEPS - on_b
        if turned and weight > LIGHT_WEIGHT:
            taps.append(cell)
    nodes = {"xslave.xcell0.x": "entry", "xslave.xcell0.in": "entry"}
    nodes.update({f"xslave.out{cell}": "forward" for cell in range(max(taps))})
    nodes.update({f"xslave.xcell{tap}.t": "turn" for tap in taps})
    for tap in taps:
        chain = "b" if tap % 2 else "a"
        nodes.update({f"xslave.ret_{chain}{cell}": "ret" for cell in range(tap, -1, -1)})
    for tap in taps:
        chain = "b" if tap % 2 else "a"
        nodes.update({f"xslave.xinterp.{side}tail_{chain}": "tail" for side in "np"})
    nodes.update({"xslave.y": "y", "strobe": "strobe"})
    return nodes


def path_windows(table, node, reference, period, level):
    """A node's kick windows. A tail moves by a few millivolts and only while its legs carry current, so
    it takes the windows of y.

    The strobe's own search starts where y's window starts. From the other edge on, the tail of the
    strobe's previous edge can be steeper than its next edge half a picosecond ahead of the crossing, and
    at ss the window of the rising edge fell on that tail.
    """
    if ".xinterp." in node and "tail_" in node:
        return edge_windows(table, "xslave.y", reference, period, level)
    if node != "strobe":
        return edge_windows(table, node, reference, period, level)
    driver = edge_windows(table, "xslave.y", reference, period, level)
    return {edge: transition_window(table["time"], table[node], driver[edge][0], reference[edge] - EDGE_CLEARANCE_S,
                                    level) for edge in EDGES}


def pwl(kicks):
    """Triangular current pulses, each carrying its kick's charge into the node."""
    points = [(0.0, 0.0)]
    for kick in sorted(kicks, key=lambda kick: kick.time):
        peak = 2 * kick.charge / KICK_BASE_S
        points += [(kick.time - KICK_BASE_S / 2, 0.0), (kick.time, peak), (kick.time + KICK_BASE_S / 2, 0.0)]
    times = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("kicks on one node overlap")
    return "PWL(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def kick_sources(kicks):
    by_node = {}
    for kick in kicks:
        by_node.setdefault(kick.node, []).append(kick)
    return "\n".join(f"Ikick{index} 0 {node} {pwl(found)}" for index, (node, found) in enumerate(by_node.items()))


def deck(env, code, band, kicks, stop, probes):
    period = env.period
    instance = slave_instance(code, band).split()
    return Template(TEMPLATE.read_text()).substitute(
        first=f"{FIRST_EDGE_S:.6e}", width=f"{period / 2 - EDGE_S:.6e}", period=f"{period:.6e}",
        controls=" ".join(instance[3:16]), band=" ".join(instance[16:18]), kicks=kick_sources(kicks),
        stop=f"{stop:.6e}", probes=" ".join(f"v({probe})" for probe in probes))


def crossings(time, wave, level):
    return {edge: measure.crossings(time, wave, level, edge) for edge in EDGES}


def reference_edges(found, period, cycle_start):
    """Rising and falling edge of the reference cycle that starts at cycle_start, checked against the next
    cycle: the deck is periodic, so every later cycle's edges follow by whole periods."""
    edges = {}
    for edge in EDGES:
        times = np.asarray(found[edge])
        here = times[(times >= cycle_start) & (times < cycle_start + period)]
        after = times[(times >= cycle_start + period) & (times < cycle_start + 2 * period)]
        if here.size != 1 or after.size != 1:
            raise spice.SimulationError(f"the reference run has {here.size} and {after.size} {edge} edges in "
                                        "its two last cycles, not one each")
        if abs(after[0] - here[0] - period) > PERIODIC_TOLERANCE_S:
            raise spice.SimulationError(f"the reference {edge} edge moves by {(after[0] - here[0] - period) * 1e12:.3f} "
                                        "ps from one cycle to the next")
        edges[edge] = float(here[0])
    return edges


def shift_after(found, reference, edge, time, period):
    """Shift of the first edge of a direction after a time in a kicked run against the same edge of the
    kick-free run."""
    kicked, free = (np.asarray(edges[edge]) for edges in (found, reference))
    kicked, free = kicked[kicked > time], free[free > time]
    if kicked.size == 0 or free.size == 0:
        raise spice.SimulationError(f"no {edge} strobe edge follows {time * 1e12:.1f} ps")
    shift = kicked[0] - free[0]
    if abs(shift) > period / 8:
        raise spice.SimulationError(f"the {edge} edge after {time * 1e12:.1f} ps lies {shift * 1e12:.1f} ps off "
                                    "the kick-free run's")
    return float(shift)


def transition_window(time, wave, start, end, level):
    """Where a node's move in (start, end) can still shift the edge after it.

    The move is the span about the node's steepest point in which its slope stays above WINDOW_SLOPE of
    the peak. Once the node has passed the next stage's threshold a kick no longer moves the edge, so the
    window ends a little after the node crosses level; it opens a little before the move.
    """
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < 4:
        raise spice.SimulationError(f"too few points between {start * 1e12:.1f} and {end * 1e12:.1f} ps")
    t, v = time[inside], wave[inside]
    if np.ptp(v) < MIN_SWING_V:
        raise spice.SimulationError(f"the node does not move between {start * 1e12:.1f} and {end * 1e12:.1f} ps")
    slope = np.abs(np.gradient(v, t))
    peak = slope.max()
    top = int(np.argmax(slope))
    still = np.nonzero(slope < WINDOW_SLOPE * peak)[0]
    before, after = still[still < top], still[still > top]
    first = t[before[-1]] if before.size else t[0]
    last = t[after[0]] if after.size else t[-1]
    passed = [crossing for edge in EDGES for crossing in measure.crossings(t, v, level, edge)
              if first <= crossing <= last]
    if passed:
        last = min(last, passed[-1] + max(WINDOW_PAD * (passed[-1] - first), WINDOW_PAD_MIN_S))
    pad = max(WINDOW_PAD * (last - first), WINDOW_PAD_MIN_S)
    return max(first - pad, start), min(last, end)


def edge_windows(table, node, reference, period, level):
    """The node's window ahead of each strobe edge of the reference cycle, after the other edge before it."""
    windows = {}
    for edge in EDGES:
        other = "fall" if edge == "rise" else "rise"
        before = reference[other] if reference[other] < reference[edge] else reference[other] - period
        windows[edge] = transition_window(table["time"], table[node], before + EDGE_CLEARANCE_S,
                                          reference[edge] - EDGE_CLEARANCE_S, level)
    return windows


def schedule(node, windows, charge, period, count=KICKS_PER_EDGE, linger=True, start=0):
    """Kicks on one node, at the reference cycle's window times moved on by start and more whole periods.

    With linger, the first cycle holds one kick alone, at the centre of the rising edge's window, so its
    falling edge shows what a kick leaves on the next edge. Each of the next count cycles holds one kick in
    each window, at staggered points.
    """
    windows = dict(windows)
    if windows["fall"][0] < windows["rise"][0]:
        windows["fall"] = tuple(time + period for time in windows["fall"])
    kicks = [Kick(node, sum(windows["rise"]) / 2 + start * period, charge, "rise", sample=False)] if linger else []
    first = start + len(kicks)
    for index in range(count):
        for edge in EDGES:
            low, high = windows[edge]
            kicks.append(Kick(node, low + (index + 0.5) * (high - low) / count + (index + first) * period,
                              charge, edge))
    return kicks


def staggered(windows, charges, period, count=KICKS_PER_EDGE, linger=None):
    """Every node's kicks in one run, node after node in consecutive cycles, with the lone kick on the
    linger node alone. The rising edge after the run's last kick carries no kick, so it shows what the last
    node's falling kick leaves."""
    schedules, start = {}, 0
    for node, charge in charges.items():
        schedules[node] = schedule(node, windows[node], charge, period, count, linger=node == linger, start=start)
        start += count + (node == linger)
    return schedules


def node_sensitivity(node, found, free, reference, kicks, windows, period, trailing=True):
    """Gamma of each sampled kick, from the kicked run's edges against the kick-free run's, with the kick
    times moved into the reference cycle. Also the largest shift a kick leaves on an edge it was not placed
    for, as a fraction of the node's largest shift: after the lone kick, and with trailing after the last
    falling kick, where the next rising edge must carry no other kick. NaN when neither was measured."""
    result = Sensitivity(node, windows=windows)
    sampled = [kick for kick in kicks if kick.sample]
    for edge in EDGES:
        own = sorted((kick for kick in sampled if kick.edge == edge), key=lambda kick: kick.time)
        if not own:
            raise ValueError(f"no kick on {node} samples the {edge} edge")
        result.times[edge] = np.array([reference_time(kick.time, reference[edge], period) for kick in own])
        result.gamma[edge] = np.array([shift_after(found, free, edge, kick.time, period) / kick.charge
                                       for kick in own])
        order = np.argsort(result.times[edge])
        result.times[edge], result.gamma[edge] = result.times[edge][order], result.gamma[edge][order]
    largest = max(np.max(np.abs(result.gamma[edge])) for edge in EDGES)
    if not largest > 0:
        raise spice.SimulationError(f"no kick on {node} moves a strobe edge")
    lingers = []
    for kick in (kick for kick in kicks if not kick.sample):
        other = "fall" if kick.edge == "rise" else "rise"
        lingers.append(abs(shift_after(found, free, other, kick.time, period)) / kick.charge)
    if trailing:
        last = max((kick for kick in sampled if kick.edge == "fall"), key=lambda kick: kick.time)
        lingers.append(abs(shift_after(found, free, "rise", last.time, period)) / last.charge)
    result.linger = max(lingers) / largest if lingers else math.nan
    if result.linger > LINGER_LIMIT:
        raise spice.SimulationError(f"a kick on {node} still moves the next edge by {100 * result.linger:.0f} % "
                                    "of the largest shift")
    return result


def reference_time(time, edge_time, period):
    """A kick time moved by whole periods into the period that ends at its edge's reference time."""
    return edge_time - ((edge_time - time) % period)


def device_terminals(line):
    """Element name, kind, terminals and the rest of a flattened element line."""
    words = line.split()
    kind = words[0].split(".")[0][0] if "." in words[0] else words[0][0]
    count = {"n": 4, "r": 2}.get(kind)
    if count is None:
        raise ValueError(f"{words[0]} is an element the noise decks do not know")
    if len(words) < count + 2:
        raise ValueError(f"{line!r} is short of nodes or a value")
    return words[0], kind, words[1:1 + count], words[1 + count:]


def channel(kind, terminals):
    """The two ends of an element's noisy channel (drain and source, or a resistor's ends)."""
    return (terminals[0], terminals[2]) if kind == "n" else (terminals[0], terminals[1])


def neighbours_of(elements):
    """For each node, the channels that end on it, as (element index, node at the far end)."""
    found = {}
    for index, line in enumerate(elements):
        _, kind, terminals, _ = device_terminals(line)
        one, two = channel(kind, terminals)
        found.setdefault(one, []).append((index, two))
        found.setdefault(two, []).append((index, one))
    return found


def stack_nodes(neighbours, kicked):
    """Nodes that no kick reaches and that lie between exactly two channels, such as the middle of a stack."""
    return [node for node, far in neighbours.items() if node not in kicked and node not in RAILS and len(far) == 2]


def candidates(elements, kicked):
    """Elements whose channel reaches a kicked node, directly or through stack nodes."""
    reached = reached_nodes(elements, kicked, stack_nodes(neighbours_of(elements), kicked))
    return [line for line, found in zip(elements, reached) if found]


def reached_nodes(elements, kicked, stack):
    """For each element, the kicked nodes whose Gamma reaches its channel through stack nodes."""
    neighbours = neighbours_of(elements)
    stack = set(stack)

    def reach(node, seen):
        if node in kicked:
            return {node}
        if node not in stack or node in seen:
            return set()
        return set().union(*(reach(far, seen | {node}) for _, far in neighbours[node]))

    found = []
    for line in elements:
        _, kind, terminals, _ = device_terminals(line)
        found.append(set().union(*(reach(node, frozenset()) for node in channel(kind, terminals))))
    return found


def node_weights(elements, kicked, conductance, stack, rounds=16):
    """Gamma of every node as weights on the kicked nodes' Gamma, {node: {kicked node: weights}}, each an
    array over the sample times.

    A kicked node counts in full and a node that no kick reaches counts as zero, except a node between
    exactly two channels. A charge on such a node leaves through both channels in proportion to their
    conductance, so its Gamma is the mean of its far ends' Gamma weighted by conductance. The thermal
    density of each channel at the sample time stands in for its conductance, since both scale with it.
    """
    neighbours = neighbours_of(elements)
    weights = {node: {node: 1.0} for node in kicked}
    for _ in range(rounds):
        for node in stack:
            (first, far_first), (second, far_second) = neighbours[node]
            total = conductance[first] + conductance[second]
            share = np.divide(conductance[first], total, out=np.full_like(total, 0.5), where=total > 0)
            mixed = {}
            for far, part in ((far_first, share), (far_second, 1 - share)):
                for source, weight in weights.get(far, {}).items():
                    mixed[source] = mixed.get(source, 0.0) + part * weight
            weights[node] = mixed
    return weights


def channel_gamma(line, weights, gammas):
    """Gamma of an element's channel current, drain less source, over the sample times."""
    _, kind, terminals, _ = device_terminals(line)
    one, two = channel(kind, terminals)
    total = 0.0
    for node, sign in ((one, 1.0), (two, -1.0)):
        for source, weight in weights.get(node, {}).items():
            total = total + sign * weight * gammas[source]
    return np.asarray(total, dtype=float)


def noise_instance(index, line, voltages):
    """One element held at its biases by sources, its channel current through a 0 V ammeter into a unit
    transresistance, so that .noise reads the current noise as a voltage."""
    name, kind, terminals, rest = device_terminals(line)
    held = [f"h{index}_{position}" for position in range(len(terminals))]
    lines = [f"Vb{index}_{position} {net} 0 {volts:.6f}" for position, (net, volts) in enumerate(zip(held, voltages))]
    lines.append(f"Vm{index} {held[0]} m{index} 0")
    element = f"{'N' if kind == 'n' else 'R'}{index}"
    lines.append(" ".join([element, f"m{index}", *held[1:], *rest]))
    lines.append(f"H{index} o{index} 0 Vm{index} 1")
    return lines


_NOISE_LINE = re.compile(r"^\"?noise_(\d+) ([^\"\n]*)\"?\s*$", re.M)


def noise_deck(instances):
    """Every instance with a .noise run of its own. KLU breaks .noise, so these decks keep the default
    solver, and a batch stays small because each run solves the whole deck."""
    lines = ["Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    for index, (line, voltages) in enumerate(instances):
        lines += noise_instance(index, line, voltages)
    commands = []
    for index in range(len(instances)):
        commands += [f"noise v(o{index}) Vin {NOISE_SWEEP}", "setplot noise1",
                     f'echo "noise_{index} $&onoise_spectrum"', "destroy all"]
    return "\n".join(lines + [".control", *commands, spice.END_OF_RUN, ".endc"])


def read_noise(log, count):
    """Current noise densities in A^2/Hz at NOISE_FREQUENCIES, one row per instance."""
    rows = {}
    for index, text in _NOISE_LINE.findall(log):
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise spice.SimulationError(f"noise line {index} is garbled: {text[:80]!r}") from None
        if len(values) != len(NOISE_FREQUENCIES):
            raise spice.SimulationError(f"noise line {index} has {len(values)} values, not {len(NOISE_FREQUENCIES)}")
        rows[int(index)] = values
    missing = sorted(set(range(count)) - set(rows))
    if missing:
        raise spice.SimulationError(f"no noise from {len(missing)} instances, first {missing[0]}")
    densities = np.array([rows[index] for index in range(count)]) ** 2
    if not np.all(np.isfinite(densities)):
        raise spice.SimulationError("a noise density is NaN or infinite")
    return densities


def split_density(densities):
    """Thermal density (the top frequency) and flicker density at FLICKER_HZ, both A^2/Hz.

    The flicker band's power is taken for a 1/f density, so a row whose flicker part stands clear of the
    thermal part must fall by a decade from a tenth of FLICKER_HZ, within FLICKER_SLOPE_TOLERANCE.
    """
    densities = np.atleast_2d(densities)
    thermal = densities[:, NOISE_FREQUENCIES.index(THERMAL_HZ)]
    flicker = np.clip(densities[:, NOISE_FREQUENCIES.index(FLICKER_HZ)] - thermal, 0.0, None)
    below = densities[:, NOISE_FREQUENCIES.index(FLICKER_HZ / 10)] - thermal
    clear = flicker > thermal
    if np.any(clear):
        slopes = np.log10(below[clear] / flicker[clear])
        if np.any(np.abs(slopes - 1) > FLICKER_SLOPE_TOLERANCE):
            raise spice.SimulationError(f"flicker noise falls by {slopes.min():.2f} to {slopes.max():.2f} decades "
                                        "a decade, not as 1/f")
    return thermal, flicker


def thermal_variance(gamma, thermal, weights):
    """sum of Gamma^2 S / 2 over the kick grid, S one-sided."""
    return float(np.sum(np.asarray(gamma) ** 2 * np.asarray(thermal) / 2 * np.asarray(weights)))


def flicker_variance(gamma, flicker, weights, band):
    """(integral of Gamma sqrt(S_f)) squared, times the 1/f power from band[0] to band[1] at unit density
    at FLICKER_HZ."""
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"flicker band {band!r} is not a band")
    amplitude = float(np.sum(np.asarray(gamma) * np.sqrt(np.asarray(flicker)) * np.asarray(weights)))
    return amplitude ** 2 * FLICKER_HZ * math.log(high / low)


def grid_weights(times, windows):
    """Widths that sorted sample times stand for by the midpoint rule, each cut to the union of the windows,
    where every Gamma is zero outside."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or np.any(np.diff(times) <= 0):
        raise ValueError("sample times are not sorted and distinct")
    start, end = min(window[0] for window in windows), max(window[1] for window in windows)
    if times[0] < start or times[-1] > end:
        raise ValueError("a sample time lies outside every window")
    bounds = np.concatenate([[start], (times[1:] + times[:-1]) / 2, [end]])
    widths = np.zeros(times.size)
    for low, high in union(windows):
        widths += np.clip(np.minimum(bounds[1:], high) - np.maximum(bounds[:-1], low), 0.0, None)
    return widths


def union(windows):
    """Overlapping windows merged, so that no time counts twice."""
    merged = []
    for low, high in sorted(windows):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(window) for window in merged]


@dataclass
class Estimate:
    by_source: dict
    sigma: dict


def estimate(elements, sensitivities, bias, noise, band):
    """Variance by element and edge from the kicked nodes' Gamma and each element's noise at its biases.

    bias(times) gives {node: voltages} at reference times, and noise(rows) the densities of
    [(element line, voltages)] rows. Every element is sampled at the kick times of all nodes for an edge.
    """
    stack = stack_nodes(neighbours_of(elements), sensitivities)
    reached = reached_nodes(elements, sensitivities, stack)
    picked = [index for index, found in enumerate(reached) if found]
    if not picked:
        raise ValueError("no element sits on a kicked node")
    by_source = {elements[index].split()[0]: {f"{part}_{edge}": 0.0 for part in ("thermal", "flicker")
                                               for edge in EDGES} for index in picked}
    for edge in EDGES:
        times = np.unique(np.concatenate([found.times[edge] for found in sensitivities.values()]))
        widths = grid_weights(times, [found.windows[edge] for found in sensitivities.values()])
        gammas = {node: found.at(edge, times) for node, found in sensitivities.items()}
        voltages = bias(times)
        rows, places = [], []
        for index in picked:
            terminals = device_terminals(elements[index])[2]
            live = np.zeros(times.size, dtype=bool)
            for node in reached[index]:
                start, end = sensitivities[node].windows[edge]
                live |= (times >= start) & (times <= end)
            for sample in np.nonzero(live)[0]:
                rows.append((elements[index], [voltages[terminal][sample] for terminal in terminals]))
                places.append((index, sample))
        thermal = np.zeros((len(elements), times.size))
        flicker = np.zeros((len(elements), times.size))
        found_thermal, found_flicker = split_density(noise(rows))
        for (index, sample), white, pink in zip(places, found_thermal, found_flicker):
            thermal[index, sample], flicker[index, sample] = white, pink
        weights = node_weights(elements, sensitivities, thermal, stack)
        for index in picked:
            gamma = channel_gamma(elements[index], weights, gammas)
            entry = by_source[elements[index].split()[0]]
            entry[f"thermal_{edge}"] += thermal_variance(gamma, thermal[index], widths)
            entry[f"flicker_{edge}"] += flicker_variance(gamma, flicker[index], widths, band)
    by_source = {name: entry for name, entry in by_source.items() if any(value > 0 for value in entry.values())}
    sigma = {}
    for edge in EDGES:
        for part in ("thermal", "flicker"):
            sigma[f"{part}_{edge}"] = math.sqrt(sum(entry[f"{part}_{edge}"] for entry in by_source.values()))
        sigma[edge] = math.hypot(sigma[f"thermal_{edge}"], sigma[f"flicker_{edge}"])
    return Estimate(by_source, sigma)


def worse_edge(sigma):
    """The edge of larger jitter; equal values give the rising edge."""
    for edge in EDGES:
        if edge not in sigma or not np.isfinite(sigma[edge]):
            raise ValueError(f"no jitter for the {edge} edge")
    return "fall" if sigma["fall"] > sigma["rise"] else "rise"


def row_key(line, voltages):
    """A device's model, size and biases on VOLTAGE_GRID: rows with equal keys have equal noise."""
    _, _, _, rest = device_terminals(line)
    model = line.split()[0].split(".")[0][0] + " " + " ".join(rest)
    return model, tuple(round(volts / VOLTAGE_GRID) for volts in voltages)


def dedupe(rows):
    """Rows with voltages rounded to VOLTAGE_GRID, kept once each, and the index of each row's copy."""
    keys, unique, index = {}, [], []
    for line, voltages in rows:
        key = row_key(line, voltages)
        if key not in keys:
            keys[key] = len(unique)
            unique.append((line, [step * VOLTAGE_GRID for step in key[1]]))
        index.append(keys[key])
    return unique, index


class Runner:
    """Runs the noise decks of a bench in batches, two at a time, and keeps every density it has found, so
    that a second estimate over the same devices and times needs no new run."""

    def __init__(self, env, prefix="noise"):
        self.env, self.prefix, self.runs, self.known = env, prefix, 0, {}

    def densities(self, rows):
        if not rows:
            raise ValueError("no element needs a noise density")
        unique, index = dedupe(rows)
        keys = [row_key(*row) for row in unique]
        missing = [row for row, key in zip(unique, keys) if key not in self.known]
        batches = [missing[first:first + NOISE_BATCH] for first in range(0, len(missing), NOISE_BATCH)]
        names = [f"{self.prefix}_{self.runs + number}" for number in range(len(batches))]
        self.runs += len(batches)

        def run(name, batch):
            return read_noise(spice.run(self.env, name, noise_deck(batch)).log, len(batch))

        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            for batch, found in zip(batches, pool.map(run, names, batches)):
                self.known.update(zip((row_key(*row) for row in batch), found))
        return np.array([self.known[key] for key in keys])[index]


def bias_reader(table, period, vdd):
    """Node voltages at reference times, read in the table's last whole period."""
    end = table["time"][-1]

    def bias(times):
        times = np.asarray(times, dtype=float)
        moved = times + np.floor((end - times) / period) * period
        found = {name: np.interp(moved, table["time"], wave) for name, wave in table.items() if name != "time"}
        found.update({rail: np.zeros_like(times) for rail in ("0", "vss", "gnd")}, vdd=np.full_like(times, vdd))
        return found
    return bias


def source_table(found, path):
    """Per-source jitter in ps rms by part and edge, largest first, as a CSV file."""
    rows = []
    for name, entry in found.by_source.items():
        rows.append({"source": name, **{key: math.sqrt(value) * 1e12 for key, value in entry.items()}})
    rows.sort(key=lambda row: -max(math.hypot(row[f"thermal_{edge}"], row[f"flicker_{edge}"]) for edge in EDGES))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["source", "thermal_rise", "flicker_rise", "thermal_fall",
                                                    "flicker_fall"])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if key != "source" else value) for key, value in row.items()})
    return rows


def read_source_table(path):
    rows = []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                rows.append({"source": row["source"], **{key: float(row[key]) for key in
                                                         ("thermal_rise", "flicker_rise", "thermal_fall",
                                                          "flicker_fall")}})
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: unreadable row {row!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no source")
    return rows


def slave_elements(env, code, band):
    """Flattened channel elements of the slave line and the strobe's ckbuf, as ngspice names their nets."""
    library = subcircuits(env.netlist.read_text(), (spice.CELLS / "slave_line.sp").read_text())
    lines = []
    for instance in (slave_instance(code, band), BUFFER):
        lines += flatten(library, instance)
    return [line for line in lines if line[0] in "nr"]


def terminal_nodes(elements):
    nodes = set()
    for line in elements:
        nodes.update(device_terminals(line)[2])
    return sorted(nodes - RAILS)


@dataclass
class Kicked:
    """A periodic deck that takes kicks. text(kicks, stop, probes) gives its body, and output is the node
    whose crossings of level are the edges."""
    env: object
    text: object
    output: str
    level: float
    includes: tuple = ()
    runs: int = 0
    count_lock: object = field(default_factory=threading.Lock)

    def transient(self, name, kicks, stop, probes):
        run = spice.run(self.env, name, self.text(kicks, stop, probes), includes=self.includes)
        with self.count_lock:
            self.runs += 1
        return run.table("waves.txt", probes)

    def edges(self, table):
        return crossings(table["time"], table[self.output], self.level)


def kick_estimate(kicked, nodes, elements, cycle_start, count=KICKS_PER_EDGE, windows=edge_windows, linger=None):
    """The estimate from kick runs on nodes ({node: charge}) of a kicked deck, with each node's windows
    from windows(table, node, reference edges, period, level), and the Gamma of each node.

    A short probe run gives each node's windows in the cycle from cycle_start on and every bias. One run
    then kicks every node in turn (staggered), and one kick-free run carries the same kick sources at zero
    charge, so that both share one set of breakpoints. Against a run without those breakpoints the
    solver's step pattern alone moved the strobe edges by up to 0.2 ps. A cycle holds the kicks of one
    node, so each breakpoint is paid for once.

    Only the linger node (the first node unless given) gets the single kick ahead of its kicks, which
    shows what a rising-edge kick leaves on the falling edge. The last node shows what its last falling
    kick leaves on the next rising edge.
    """
    env, period = kicked.env, kicked.env.period
    spent = [spice.child_cpu()]
    nearby = candidates(elements, nodes)
    probes = list(dict.fromkeys([kicked.output, *nodes, *terminal_nodes(nearby)]))
    table = kicked.transient("probe", [], cycle_start + 2 * period + 5e-12, probes)
    reference = reference_edges(kicked.edges(table), period, cycle_start)

    linger = linger or next(iter(nodes))
    placed = {node: windows(table, node, reference, period, kicked.level) for node in nodes}
    schedules = staggered(placed, nodes, period, count, linger)
    kicks = [kick for found in schedules.values() for kick in found]
    silent = [Kick(kick.node, kick.time, 0.0, kick.edge, kick.sample) for kick in kicks]
    last = max(kick.time for kick in kicks)
    stop = reference["rise"] + math.ceil((last - reference["rise"]) / period) * period + 5e-12

    def run(name, found):
        return kicked.edges(kicked.transient(name, found, stop, [kicked.output]))

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        free, kicked_edges = pool.map(run, ("free", "kicked"), (silent, kicks))
    spent.append(spice.child_cpu())

    sensitivities = {}
    final = list(nodes)[-1]
    for node in nodes:
        sensitivities[node] = node_sensitivity(node, kicked_edges, free, reference, schedules[node], placed[node],
                                               period, trailing=node == final)
        left = sensitivities[node].linger
        print(f"noise: {node}: windows " + ", ".join(f"{edge} {placed[node][edge][0] * 1e12:.1f} to "
                                                       f"{placed[node][edge][1] * 1e12:.1f} ps" for edge in EDGES)
              + ", peak Gamma " + ", ".join(f"{edge} {np.max(np.abs(sensitivities[node].gamma[edge])):.4g} s/C"
                                            for edge in EDGES)
              + ("" if math.isnan(left) else f", kick left on the next edge {100 * left:.1f} %"), file=sys.stderr)

    runner = Runner(env)
    bias = bias_reader(table, period, env.vdd)
    band = (FLICKER_LOW_HZ, env.params["fwck"] / 2)
    result = estimate(elements, sensitivities, bias, runner.densities, band)
    spent.append(spice.child_cpu())
    shares = node_shares(elements, sensitivities, bias, runner.densities, band, result)
    print(f"noise: ngspice CPU {spent[1] - spent[0]:.1f} s in 3 transients of {round(stop / period)} cycles at "
          f"most, {spent[2] - spent[1]:.1f} s in {runner.runs} noise decks", file=sys.stderr)
    return result, sensitivities, shares, kicked.runs + runner.runs


def node_shares(elements, sensitivities, bias, noise, band, total):
    """Each node's share of an edge's variance, {node: {edge: share}}: the part of it that goes when the
    node is no longer kicked. Every density is one the full estimate has already found."""
    shares = {}
    for node in sensitivities:
        others = {other: found for other, found in sensitivities.items() if other != node}
        if not others:
            shares[node] = {edge: 1.0 for edge in EDGES}
            continue
        without = estimate(elements, others, bias, noise, band)
        shares[node] = {edge: 1 - (without.sigma[edge] / total.sigma[edge]) ** 2 for edge in EDGES}
    return shares


def measure_corner(env, band, code, nodes=None, count=KICKS_PER_EDGE, scale=1.0):
    roles = nodes or path_nodes(code)
    charges = {node: CHARGE_C[role] * scale for node, role in roles.items()}

    def text(kicks, stop, probes):
        return deck(env, code, band, kicks, stop, probes)

    kicked = Kicked(env, text, "strobe", env.vdd / 2, includes=("slave_line.sp",))
    cycle_start = FIRST_EDGE_S + SETTLE_CYCLES * env.period
    linger = "xslave.y" if "xslave.y" in charges else None
    return kick_estimate(kicked, charges, slave_elements(env, code, band), cycle_start, count,
                         windows=path_windows, linger=linger)


LOCK_NEIGHBOURS = (-1, 0, 1)
# dll_ctrl's reset threshold, 30 over its 12-update history
SLAVE_HYSTERESIS = 2.5


def lock_code(env):
    if env.corner not in LOCK:
        raise spice.SimulationError(f"no lock code for corner {env.corner}")
    return LOCK[env.corner]


def rising_delay(table, period, cycle_start, level):
    """Delay from the rising WCK edge at the slave's input to the next rising strobe edge, in the cycle from
    cycle_start on, checked against the next cycle's."""
    wck = measure.crossings(table["time"], table["wck"], level, "rise")
    launched = wck[(wck >= cycle_start) & (wck < cycle_start + 2 * period)]
    if launched.size != 2:
        raise spice.SimulationError(f"{launched.size} rising WCK edges in the two cycles from "
                                    f"{cycle_start * 1e12:.1f} ps, not 2")
    delays = measure.delays(launched, measure.crossings(table["time"], table["strobe"], level, "rise"))
    if delays.size != 2 or abs(delays[1] - delays[0]) > PERIODIC_TOLERANCE_S:
        raise spice.SimulationError("the strobe delay is not periodic in the kick-free run")
    return float(delays[0])


def quarter_crossing(env, band, code, bench="noise"):
    """The slave's fractional code at a rising strobe delay of a quarter period, from kick-free runs at the
    code and its neighbours."""
    period = env.period
    cycle_start = FIRST_EDGE_S + SETTLE_CYCLES * period
    near = [code + step for step in LOCK_NEIGHBOURS if 0 <= code + step <= codes.top_code(SLAVE_CELLS)]

    def run(neighbour):
        text = deck(env, neighbour, band, [], cycle_start + 2 * period + 5e-12, ["wck", "strobe"])
        table = spice.run(env, f"code{neighbour}", text, includes=("slave_line.sp",)).table("waves.txt",
                                                                                              ["wck", "strobe"])
        return rising_delay(table, period, cycle_start, env.vdd / 2)

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        delays = list(pool.map(run, near))
    for neighbour, delay in zip(near, delays):
        print(f"{bench}: slave code {neighbour}: rising strobe delay {delay * 1e12:.2f} ps against a quarter of "
              f"{period / 4 * 1e12:.2f} ps", file=sys.stderr)
    return measure.quarter_crossing(near, delays, period / 4)


def holds_slave(code, average):
    """Whether tracking keeps the slave code at a master average: it steps only once |A - 4S| reaches the
    hysteresis."""
    return abs(average - 4 * code) < SLAVE_HYSTERESIS


def check_lock_code(env, band, code, bench):
    """The quarter crossing at the held code. The bench fails when the loop, with its master average at four
    times the crossing, would move the slave off that code."""
    try:
        crossing = quarter_crossing(env, band, code, bench)
    except ValueError as error:
        raise spice.SimulationError(f"slave code {code} is not the lock code at {env.corner}: {error}") from None
    print(f"{bench}: the quarter crossing lies at slave code {crossing:.2f}", file=sys.stderr)
    if not holds_slave(code, 4 * crossing):
        raise spice.SimulationError(f"slave code {code} is not the lock code at {env.corner}: the quarter crossing "
                                    f"lies at {crossing:.2f}, and the loop steps the slave once |A - 4S| reaches "
                                    f"{SLAVE_HYSTERESIS}")
    return crossing


STAGES = ("entry", "forward", "turn", "return", "interpolator", "strobe buffer", "other")
_CELL_DEVICE = re.compile(r"\.xcell\d+\.(n[a-z]+)")


def stage_of(name):
    """The stage of the slave path that a source belongs to, from its flattened name."""
    if ".xinterp." in name:
        return "interpolator"
    if ".xbuffer." in name:
        return "strobe buffer"
    found = _CELL_DEVICE.search(name)
    if not found:
        return "other"
    device = found[1]
    if device in ("nep", "nen", "ngp", "ngn", "nhp", "nhn"):
        return "entry"
    if device in ("ntp", "ntn"):
        return "turn"
    if device in ("nrp", "nrn", "npp", "npn"):
        return "return"
    return "forward"


def stage_shares(found, edge):
    """Each stage's share of an edge's variance, thermal and flicker together."""
    total = {stage: 0.0 for stage in STAGES}
    for name, entry in found.by_source.items():
        total[stage_of(name)] += entry[f"thermal_{edge}"] + entry[f"flicker_{edge}"]
    whole = sum(total.values())
    if not whole > 0:
        raise ValueError(f"no variance on the {edge} edge")
    return {stage: value / whole for stage, value in total.items()}


def node_table(sensitivities, shares, path):
    """Each kicked node's peak Gamma by edge, what its kicks leave on the next edge and its share."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "gamma_rise", "gamma_fall", "linger", "share_rise", "share_fall"])
        for node, found in sensitivities.items():
            writer.writerow([node, *(f"{np.max(np.abs(found.gamma[edge])):.6g}" for edge in EDGES),
                             f"{found.linger:.4g}", *(f"{shares[node][edge]:.4g}" for edge in EDGES)])


def figures_of(found):
    sigma = found.sigma
    worse = worse_edge(sigma)
    result = {"rj_rms_ps": sigma[worse] * 1e12, "worse_edge": float(EDGES.index(worse))}
    for edge in EDGES:
        result[f"rj_{edge}_ps"] = sigma[edge] * 1e12
        for part in ("thermal", "flicker"):
            result[f"{part}_{edge}_ps"] = sigma[f"{part}_{edge}"] * 1e12
    return result


def main():
    started = clock.process_time()
    env = spice.Env.from_environment()
    band, code = lock_code(env)
    print(f"noise: estimate at {env.corner}, band {band}, slave code {code}", file=sys.stderr)
    crossing = check_lock_code(env, band, code, "noise")
    found, sensitivities, shares, runs = measure_corner(env, band, code)
    rows = source_table(found, env.folder / "noise_sources.csv")
    result = figures_of(found)
    for rank, row in enumerate(rows[:3], 1):
        total = max(math.hypot(row[f"thermal_{edge}"], row[f"flicker_{edge}"]) for edge in EDGES)
        print(f"noise: source {rank}: {row['source']}, {total:.4f} ps rms on its worse edge", file=sys.stderr)
        result[f"top{rank}_ps"] = total

    worse = EDGES[int(result["worse_edge"])]
    node_table(sensitivities, shares, env.folder / "noise_nodes.csv")
    for node, share in shares.items():
        print(f"noise: node {node}: without its kicks the variance falls by " +
              ", ".join(f"{100 * share[edge]:.2f} % on the {edge} edge" for edge in EDGES), file=sys.stderr)
    result["least_node_pct"] = 100 * min(max(share.values()) for share in shares.values())
    for stage, share in stage_shares(found, worse).items():
        print(f"noise: stage {stage}: {100 * share:.1f} % of the {worse} edge's variance", file=sys.stderr)
        result[f"stage_{stage.replace(' ', '_')}_pct"] = 100 * share
    print(f"noise: random jitter estimate {result['rj_rms_ps']:.4f} ps rms, on the "
          f"{EDGE_WORDS[EDGES[int(result['worse_edge'])]]} strobe edge", file=sys.stderr)
    result.update(band=float(band), slave_code=float(code), quarter_crossing=crossing, nodes=float(len(sensitivities)),
                  runs=float(runs + len(LOCK_NEIGHBOURS)), sources=float(len(rows)))
    result["cpu_s"] = spice.child_cpu() + clock.process_time() - started
    spice.figures(result)


if __name__ == "__main__":
    spice.command(main, "noise")
