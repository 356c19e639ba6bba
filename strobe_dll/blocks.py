"""Block measurement for the loop model at the run's corner."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from strobe_dll import codes, detector, interp, line, measure, spice
from strobe_dll.model import Blocks

TEMPLATE = spice.ROOT / "benches" / "model" / "lines.sp"
ANCHOR_TEMPLATE = spice.ROOT / "benches" / "model" / "anchors.sp"
MASTER_ANCHOR_TEMPLATE = spice.ROOT / "benches" / "model" / "master_anchors.sp"
LAUNCH_TEMPLATE = spice.ROOT / "benches" / "model" / "launch.sp"
MASTER_CELLS = line.MASTER_CELLS
SLAVE_CELLS = line.SLAVE_CELLS
MASTER_TOP = codes.top_code(MASTER_CELLS)
SLAVE_TOP = codes.top_code(SLAVE_CELLS)
SEARCH_CODE = MASTER_TOP - line.SEARCH_OFFSET
EDGE_S = line.EDGE_S
STEPS = codes.STEPS

# The first launch waits for the power-up settling wave to run well ahead of it down the forward chain.
LEAD_S = 300e-12
# The anchor decks do not measure their first launch, so it need not wait for the wave.
RUNNING_LEAD_S = 100e-12
DRAIN_S = 0.75e-9
LONGEST_DRAIN_S = 1.25e-9
SHORT_DRAIN_S = 0.45e-9
GLITCH_S = 0.15e-9
AGREEMENT_S = 1e-12
WINDOW_AHEAD_S = 2e-12
WINDOW_CLEAR_S = 20e-12
FAR_SKEW = 2e-12
NEAR_SWEEP = np.array([-4e-12, 0.0, 4e-12])
# the interp bench's own ceiling: the boundary steps near lock came within 0.03 ps of a 1 ps run at every corner
INTERP_STEP_S = interp.MAX_STEP_S
DRAIN_GROWTH = 1.3
NEAR_SKEW = 0.5e-12
EXIT_MARGIN_S = 40e-12
LOOP_EDGE_S = 20e-12
# A lines run with the band-search check ends early when fb at the search code comes this far ahead of the
# next ref edge. The deck reads crossings to the step ceiling, so the bench then asks for half of it on the
# composed delay, and a band inside that margin is measured in full.
SEARCH_MARGIN_S = 2e-12
# The master anchor reads the second launch of its first code and one launch of every later code: two
# launches a code moved no step by more than 0.012 ps at ss.
FIRST_HOLD = 2
HOLD = 1
AVERAGED = 2
# en_m crosses half supply this long after WCK does when it opens and closes in an acquisition update
# (div8 at tt, 3.2 GHz)
GATE_OPEN_S = 32e-12
GATE_CLOSE_S = 37e-12
GATE_EDGE_S = 20e-12
# The gated launch's delay grows with the line's idle time for about eight periods, and an acquisition
# update launches once in eight WCK cycles.
GATED_SPACING = 8
# the first running edge after power-up comes early, so the launch deck reads the second
LAUNCH_RUNNING = 2
LAUNCH_STEP_S = 1e-12

WATCHED = ["wck", "out", "fb", "ref", "strobe"]
MASTER_BITS = ([f"mturn{cell}" for cell in range(MASTER_CELLS)] + [f"men{cell}" for cell in range(MASTER_CELLS)]
               + [f"mw{unit}" for unit in range(STEPS)])
MASTER_FORWARD = [f"xmaster.out{cell}" for cell in range(MASTER_CELLS - 1)]
MASTER_CHAINS = {"a": [f"xmaster.ret_a{cell}" for cell in range(MASTER_CELLS)],
                 "b": [f"xmaster.ret_b{cell}" for cell in range(MASTER_CELLS - 1)]}
SLAVE_FORWARD = [f"xslave.out{cell}" for cell in range(SLAVE_CELLS - 1)]
SLAVE_CHAINS = {"a": [f"xslave.ret_a{cell}" for cell in range(SLAVE_CELLS)],
                "b": [f"xslave.ret_b{cell}" for cell in range(SLAVE_CELLS - 1)]}
NODES = WATCHED + MASTER_FORWARD + MASTER_CHAINS["a"] + MASTER_CHAINS["b"] + SLAVE_FORWARD + SLAVE_CHAINS["a"] \
    + SLAVE_CHAINS["b"]
NEAR_NODES = ["xmaster.ret_a0", "xmaster.ret_b0", "out", "fb", "xslave.ret_a0", "xslave.ret_b0", "strobe"]
# in launch A, taps 16 and 15 arrive at the ends of chains A and B
LAST_TAPS = (MASTER_CHAINS["a"][0], MASTER_CHAINS["b"][0])
SEARCH_NODES = [*LAST_TAPS, "out", "fb", SLAVE_CHAINS["a"][0], "strobe"]


def searched(period):
    """The logic's band search: it stops in the first band whose delay at the search code reaches the
    period."""
    return lambda table: table[SEARCH_CODE] >= period


@dataclass(frozen=True)
class Schedule:
    """Launch A with the last two cells of each line turned, then launch B at code 0 once the line has
    drained."""
    first: float
    change: float
    second: float
    stop: float
    period: float

    @classmethod
    def make(cls, period, drain, short=SHORT_DRAIN_S):
        """drain must cover launch A's pulse and short the code-0 pulse, each from its falling edge."""
        first = LEAD_S
        change = first + period / 2 + drain
        # the code change sends a glitch down the return chains of the idle line; it must clear first
        second = first + period * math.ceil((change + max(drain / 4, GLITCH_S) - first) / period)
        stop = second + period / 2 + short
        return cls(first, change, second, stop, period)

    def gate(self):
        period = self.period
        return [(0.0, 1), (self.first + 0.7 * period, 0), (self.second - 0.3 * period, 1),
                (self.second + 0.7 * period, 0)]


def launch_steering(cells):
    """Launch A's bits: the last two cells turned with no weight on b, and every cell but the last enabled.
    The dummy beyond the line stays off, so chain B turns at the last odd cell and every tap's arrival can be
    read off the two chains. The top code itself turns the last cell alone; the table builds it as the first
    code of an even pair."""
    return codes.Steering(turn=tuple(int(cell >= cells - 2) for cell in range(cells)),
                          enable=tuple(int(cell < cells - 1) for cell in range(cells)), weight=(0,) * STEPS)


def code_sources(change):
    """Master and slave code nets from launch A to code 0. Every master enable of launch A holds from the
    start, so no enable changes while an edge runs."""
    bits = {}
    for prefix, cells in (("m", MASTER_CELLS), ("s", SLAVE_CELLS)):
        before, after = launch_steering(cells), codes.steering(0, cells)
        for cell in range(cells):
            bits[f"{prefix}turn{cell}"] = [(0.0, before.turn[cell]), (change, after.turn[cell])]
        for unit in range(STEPS):
            bits[f"{prefix}w{unit}"] = [(0.0, before.weight[unit]), (change, after.weight[unit])]
    bits.update({f"men{cell}": [(0.0, bit)] for cell, bit in enumerate(launch_steering(MASTER_CELLS).enable)})
    return bits


def deck(env, band, schedule, search=False):
    period = env.period
    bits = code_sources(schedule.change)
    master = ([f"mturn{cell}" for cell in range(MASTER_CELLS)] + [f"men{cell}" for cell in range(MASTER_CELLS)]
              + [f"mw{unit}" for unit in range(STEPS)])
    slave = [f"sturn{cell}" for cell in range(SLAVE_CELLS)] + [f"sw{unit}" for unit in range(STEPS)]
    fields = {
        "wck": f"PULSE(0 {{vdd}} {schedule.first:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {period / 2 - EDGE_S:.6e} "
               f"{period:.6e})",
        "gate": spice.pwl(schedule.gate(), env.vdd, EDGE_S),
        "band0": f"{(band & 1) * env.vdd:.4g}",
        "band1": f"{(band >> 1) * env.vdd:.4g}",
        "codes": "\n".join(f"V{name} {name} 0 {spice.pwl(points, env.vdd, EDGE_S)}" for name, points in bits.items()),
        "master_bits": " ".join(master),
        "slave_bits": " ".join(slave),
        "stop": f"{schedule.stop:.6e}",
    }
    vectors = [f"v({name})" for name in NODES]
    write, saved = spice.wrdata_line("nodes.txt", vectors), "save " + " ".join(vectors)
    fields["control"] = search_control(env, schedule, write, saved) if search else spice.control(write, before=[saved])
    return Template(TEMPLATE.read_text()).substitute(fields)


def search_control(env, schedule, write, saved):
    """Control lines that end the run once launch A has reached fb, if fb at the search code came clearly
    ahead of the next ref edge so that the band search passes over the band; otherwise the run goes on to its
    end. fb at the search code is fb of launch A less the spacing of taps 16 and 15.

    The first pause falls on the launch, a corner of the WCK source, and a pause on a node voltage leaves the
    time steps alone, so a run that goes on is the same as one without the check. resume after the end of
    the run would start the whole analysis again, so a run that fb never paused is not resumed.
    """
    level = f"{env.vdd / 2:.4g}"
    launch = f"{schedule.first:.6e}"

    def arrival(node):
        return f"vecmin(time + 1 - launched * (v({node}) gt {level}))"

    lines = [
        "delete all",
        f"stop when v(fb) > {level}",
        "resume",
        "delete all",
        f"let launched = time gt {launch}",
        f"let fb_top = {arrival('fb')}",
        f"let tap_top = {arrival(LAST_TAPS[0])}",
        f"let tap_next = {arrival(LAST_TAPS[1])}",
        f"let ref_edge = {arrival('ref')}",
        "let found = (tap_next lt tap_top) * (tap_top lt fb_top) * (fb_top lt 1)",
        f"let ahead = ref_edge + {env.period:.6e} - (fb_top - tap_top + tap_next)",
        f"let ended = time[length(time) - 1] gt {schedule.stop - 1e-12:.6e}",
        f"if (1 - found * (ahead gt {SEARCH_MARGIN_S:.3g})) * (1 - ended)",
        "resume",
        "end",
        write,
    ]
    return spice.control(*lines, before=[saved, f"stop when time > {launch}"])


def launch_edges(table, name, start, stop, period, level):
    """Transitions of a node for the rising and the falling edge of one launched WCK pulse.

    The last two crossings inside the window are taken, because the power-up settling wave can still be
    passing at its start. They must have opposite directions, lie about half a period apart and be clear
    of the window's end.
    """
    time, wave = table["time"], table[name]
    found = [(edge_time, 1) for edge_time in measure.crossings(time, wave, level, "rise")]
    found += [(edge_time, 0) for edge_time in measure.crossings(time, wave, level, "fall")]
    inside = sorted(item for item in found if start < item[0] < stop)
    if len(inside) < 2:
        raise spice.SimulationError(f"{name}: {len(inside)} transitions for a launched pulse")
    (rise, first_way), (fall, second_way) = inside[-2:]
    if first_way == second_way or not period / 4 < fall - rise < 3 * period / 4:
        raise spice.SimulationError(f"{name}: the launched pulse's transitions at {rise * 1e12:.1f} and "
                                    f"{fall * 1e12:.1f} ps do not pair")
    if fall > stop - WINDOW_CLEAR_S:
        raise spice.SimulationError(f"{name}: the launched pulse has not cleared the window at {stop * 1e12:.1f} ps")
    return rise, fall


def wck_edges(table, launch, level):
    """The source's rising crossing at a launch and the falling one after it."""
    time, wave = table["time"], table["wck"]
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    rise = rises[np.abs(rises - launch) < EDGE_S + WINDOW_AHEAD_S]
    if rise.size != 1:
        raise spice.SimulationError(f"no single WCK rising edge at {launch * 1e12:.1f} ps")
    fall = falls[falls > rise[0]]
    if fall.size == 0:
        raise spice.SimulationError("no WCK falling edge after the launch")
    return rise[0], fall[0]


def window_times(table, names, start, stop, period, level):
    """{node: (rise, fall)} for one launched pulse, relative to the WCK rising and falling edges."""
    reference = wck_edges(table, start, level)
    found = {}
    for name in names:
        rise, fall = launch_edges(table, name, start - WINDOW_AHEAD_S, stop, period, level)
        found[name] = (rise - reference[0], fall - reference[1])
    return found


def reference_buffer(table, level):
    wck = measure.crossings(table["time"], table["wck"], level, "rise")
    ref = measure.crossings(table["time"], table["ref"], level, "rise")
    return float(np.median(measure.delays(wck[wck > LEAD_S / 2], ref)))


def tap_times(far, near, forward, chains, cells, edge):
    """Arrival of every tap's edge at the line's first cell, one edge (0 rise, 1 fall) of the pulse.

    far holds the node times of launch A, whose taps are the last two cells, and near those at code 0,
    whose taps are cells 0 and 1. A tap c in between arrives when the top tap of its chain
    does, less the forward cells it does not pass and the return cells it skips.
    """
    top = {cells - 1: "a" if (cells - 1) % 2 == 0 else "b", cells - 2: "a" if (cells - 2) % 2 == 0 else "b"}
    turns = {chain: cell for cell, chain in top.items()}
    taps = np.zeros(cells)
    taps[0] = near[chains["a"][0]][edge]
    taps[1] = near[chains["b"][0]][edge]
    for cell in range(2, cells):
        chain = "a" if cell % 2 == 0 else "b"
        turn = turns[chain]
        nodes = chains[chain]
        skipped_return = far[nodes[cell]][edge] - far[nodes[turn]][edge]
        skipped_forward = far[forward[turn - 1]][edge] - far[forward[cell - 1]][edge]
        taps[cell] = far[nodes[0]][edge] - skipped_return - skipped_forward
    return taps


# Pair 0 starts on cell 0's own turn, and pair 2 is the first even pair whose taps both come back down
# the return chains, as in every later even pair.
KIND_PAIRS = {"first": 0, "odd": 1, "even": 2}


def pair_kind(coarse):
    if coarse == 0:
        return "first"
    return "odd" if coarse % 2 else "even"


@dataclass(frozen=True)
class Interpolator:
    """The interpolator as the line steps it, by kind of pair ('first', 'odd', 'even') and edge ('rise',
    'fall'), from the interp bench's master-style sequence. fraction holds the delay of fine codes 0 to 7
    above the pair's first code as a fraction of the spacing from the pair's first tap to the next pair's.
    end holds the delay from the first tap to the output at the pair's first code, where every leg sits on
    that tap and the idle input is the later tap, less the same delay at code 0."""
    fraction: dict
    end: dict

    def code_delays(self, taps, top, edge, end):
        """Delay of every code 0..top from the tap arrivals. end holds the path's own delay from tap to
        output at code 0 ('base'). The top code's idle input comes from the dummy cell beyond the last tap,
        so it is built as the first code of an even pair."""
        cells = len(taps)
        delays = []
        for code in range(top + 1):
            coarse, fine = divmod(code, STEPS)
            if coarse == cells - 1:
                delays.append(taps[coarse] + end["base"] + self.end[pair_kind(coarse), edge])
                continue
            kind = pair_kind(coarse)
            spacing = taps[coarse + 1] - taps[coarse]
            delays.append(taps[coarse] + end["base"] + self.end[kind, edge] + self.fraction[kind, edge][fine] * spacing)
        return np.array(delays)


def interpolator_from_sequence(table, starts, level):
    """Fractions and end stages from one sequence run of the interp bench's deck. The taps are timed in
    the cycles of the pairs' first codes, where every leg sits on the earlier tap and the later one is idle,
    as in the line runs' launches."""
    delays = interp.sequence_curves(table, starts, level)
    fraction, end = {}, {}
    for edge in ("rise", "fall"):
        arrivals = interp.tap_arrivals(table, starts, level, edge)

        def first_tap(pair):
            code = pair * STEPS
            return arrivals[code]["tap_b" if pair % 2 else "tap_a"]

        base = delays[edge][0] - first_tap(0)
        for kind, pair in KIND_PAIRS.items():
            first = pair * STEPS
            spacing = first_tap(pair + 1) - first_tap(pair)
            if spacing <= 0:
                raise spice.SimulationError(f"pair {pair}: the next pair's tap comes {-spacing * 1e12:.1f} ps "
                                            f"before this one's on the {edge} edge")
            fraction[kind, edge] = np.array([(delays[edge][first + fine] - delays[edge][first]) / spacing
                                             for fine in range(STEPS)])
            end[kind, edge] = delays[edge][first] - first_tap(pair) - base
    return Interpolator(fraction, end)


def measure_interpolator(env, band, level):
    table, starts = interp.sequence_run(env, band, level, max_step=INTERP_STEP_S)
    return interpolator_from_sequence(table, starts, level)


@dataclass(frozen=True)
class LineRun:
    far: dict
    near: dict
    reference: float

    def end_stage(self, path):
        """Interpolator and strobe buffer from tap a at weight 0 on path, at code 0 ('base') and in launch A
        ('top'), whose idle input is the earlier tap, for the rising and the falling edge. Both paths drive
        20 fF and one ckbuf, while the interp bench's output has no ckbuf."""
        output, chain = ("out", MASTER_CHAINS["a"][0]) if path == "master" else ("strobe", SLAVE_CHAINS["a"][0])
        return [{"base": self.near[output][index] - self.near[chain][index],
                 "top": self.far[output][index] - self.far[chain][index]} for index in (0, 1)]

    def master_output(self, interpolator):
        """WCK to the master line's output for codes 0..128, with the slave's end stage, so that the master's
        own launched delays check the build."""
        taps = tap_times(self.far, self.near, MASTER_FORWARD, MASTER_CHAINS, MASTER_CELLS, 0)
        return interpolator.code_delays(taps, MASTER_TOP, "rise", self.end_stage("slave")[0])

    def master(self, interpolator):
        """Dm for codes 0..128: WCK to the detector's data pin, less the reference buffer."""
        feedback = self.far["fb"][0] - self.far["out"][0]
        return self.master_output(interpolator) + feedback - self.reference

    def slave(self, interpolator, edge):
        index = 0 if edge == "rise" else 1
        taps = tap_times(self.far, self.near, SLAVE_FORWARD, SLAVE_CHAINS, SLAVE_CELLS, index)
        return interpolator.code_delays(taps, SLAVE_TOP, edge, self.end_stage("master")[index])

    def direct(self):
        """Launched delays to the master output (rise) and the strobe (both edges), at code 0 and in launch A."""
        return {"master": (self.near["out"][0], self.far["out"][0]),
                "slave rise": (self.near["strobe"][0], self.far["strobe"][0]),
                "slave fall": (self.near["strobe"][1], self.far["strobe"][1])}

    def composed_tap1(self):
        """Tap 1 of the master built from launch A, less its own arrival at code 0."""
        turn = MASTER_CELLS - 2
        far, nodes = self.far, MASTER_CHAINS["b"]
        built = (far[nodes[0]][0] - (far[nodes[1]][0] - far[nodes[turn]][0])
                 - (far[MASTER_FORWARD[turn - 1]][0] - far[MASTER_FORWARD[0]][0]))
        return built - self.near[nodes[0]][0]


def run_lines(env, band, drain, short=SHORT_DRAIN_S, search=False):
    """A LineRun, or with search a SearchRun if the deck ended at the band-search check."""
    schedule = Schedule.make(env.period, drain, short)
    run = spice.run(env, f"lines_band{band}", deck(env, band, schedule, search),
                    includes=("master_line.sp", "slave_line.sp"))
    table = read_nodes(run.folder / "nodes.txt")
    if search and table["time"][-1] < schedule.stop - 1e-12:
        return analyse_search(table, schedule, env.vdd / 2)
    return analyse_lines(table, schedule, env.vdd / 2)


def read_nodes(path):
    table = spice.read_table(path, [f"v({name})" for name in NODES])
    return {name.removeprefix("v(").removesuffix(")"): values for name, values in table.items()}


@dataclass(frozen=True)
class SearchRun:
    """A lines run that ended at the band-search check: the arrival of launch A's rising edge at SEARCH_NODES
    against the WCK edge, and the reference buffer."""
    far: dict
    reference: float

    def master(self, interpolator, top_less_base):
        """Dm at the codes of the master's last interpolator pair (120 to 128), built as LineRun.master builds
        them; the codes below need the code-0 launch and are NaN. The end stage at code 0 is that of launch A
        less top_less_base, taken from a band measured in full."""
        taps = np.full(MASTER_CELLS, np.nan)
        taps[-1], taps[-2] = self.far[LAST_TAPS[0]], self.far[LAST_TAPS[1]]
        top = self.far["strobe"] - self.far[SLAVE_CHAINS["a"][0]]
        end = {"base": top - top_less_base, "top": top}
        feedback = self.far["fb"] - self.far["out"]
        return interpolator.code_delays(taps, MASTER_TOP, "rise", end) + feedback - self.reference


def analyse_search(table, schedule, level):
    """The last rising crossing of each search node after the launch. The run ended just after fb rose, so the
    settling wave is long past and every node upstream of fb has taken the launched edge."""
    launch = wck_edges(table, schedule.first, level)[0]
    far = {}
    for name in SEARCH_NODES:
        rises = measure.crossings(table["time"], table[name], level, "rise")
        rises = rises[rises > schedule.first - WINDOW_AHEAD_S]
        if rises.size == 0:
            raise spice.SimulationError(f"{name}: no rising edge after the launch in a run ended at the band search")
        far[name] = float(rises[-1] - launch)
    order = [far[name] for name in (LAST_TAPS[1], LAST_TAPS[0], "out", "fb")]
    if not np.all(np.diff(order) > 0):
        raise spice.SimulationError("taps 15 and 16, out and fb do not arrive in turn in a run ended at the band search")
    return SearchRun(far, reference_buffer(table, level))


def analyse_lines(table, schedule, level):
    far_nodes = [name for name in NODES if name not in ("wck", "ref")]
    far = window_times(table, far_nodes, schedule.first, schedule.change, schedule.period, level)
    near = window_times(table, NEAR_NODES, schedule.second, schedule.stop, schedule.period, level)
    return LineRun(far, near, reference_buffer(table, level))


def cross_check(run, interpolator):
    """Composed against launched delays at code 0 and in launch A of each path, each built with the other
    path's end stage; more than 1 ps apart fails."""
    master_out = run.master_output(interpolator)
    slave_end, master_end = run.end_stage("slave"), run.end_stage("master")
    composed = {"master": (master_out[0], run.far[MASTER_CHAINS["a"][0]][0] + slave_end[0]["top"])}
    for index, edge in enumerate(("rise", "fall")):
        slave = run.slave(interpolator, edge)
        composed[f"slave {edge}"] = (slave[0], run.far[SLAVE_CHAINS["a"][0]][index] + master_end[index]["top"])
    differences = {}
    for name, (low, high) in run.direct().items():
        differences[name] = (composed[name][0] - low, composed[name][1] - high)
        worst = max(abs(value) for value in differences[name])
        if worst > AGREEMENT_S:
            raise spice.SimulationError(f"{name}: composed and launched delays at the end codes differ by "
                                        f"{worst * 1e12:.2f} ps")
    return differences


def measure_lines(env, band, drain, short, search=False):
    try:
        return run_lines(env, band, drain, short, search)
    except spice.SimulationError as error:
        print(f"band {band}: {error}; again with longer drains", file=sys.stderr)
        return run_lines(env, band, LONGEST_DRAIN_S, SHORT_DRAIN_S)


def measure_search_slave(env, band, longest):
    """Strobe delays (rise, fall) at slave code 0, where reset leaves the slave while the band search runs, from
    one launch that waits for the power-up settling wave as the lines run's first launch does."""
    body, launches, closes = anchor_deck(env, band, [0], longest, lead=LEAD_S)
    run = spice.run(env, f"search_slave_band{band}", body, includes=("slave_line.sp",))
    table = run.table("strobe.txt", ["wck", "strobe"])
    return window_times(table, ["strobe"], launches[0], closes[0], env.period, env.vdd / 2)["strobe"]


def passed_over_tables(run, strobe, interpolator, top_less_base):
    """Tables of a band the band search passes over, holding only what the search reads there: Dm at the search
    code, and the strobe at slave code 0. Every other code is NaN."""
    master = np.full(MASTER_TOP + 1, np.nan)
    master[SEARCH_CODE] = run.master(interpolator, top_less_base)[SEARCH_CODE]
    rise, fall = np.full(SLAVE_TOP + 1, np.nan), np.full(SLAVE_TOP + 1, np.nan)
    rise[0], fall[0] = strobe
    return master, rise, fall


def measure_band(env, band):
    """Every code of one band with its own interp run, for a band that a model run reached unmeasured."""
    run = measure_lines(env, band, LONGEST_DRAIN_S, SHORT_DRAIN_S)
    interpolator = measure_interpolator(env, band, env.vdd / 2)
    return build_band(band, run, interpolator)


def build_band(band, run, interpolator):
    """Per-code tables of one band and the worst differences (ps) of the build's checks."""
    differences = cross_check(run, interpolator)
    for name, (low, high) in differences.items():
        print(f"band {band} {name}: composed less launched {low * 1e12:+.2f} ps at the lowest code, "
              f"{high * 1e12:+.2f} ps at the top", file=sys.stderr)
    checks = {"end_code_check_ps": measure.worst([value for pair in differences.values() for value in pair]) * 1e12,
              "tap1_check_ps": run.composed_tap1() * 1e12}
    tables = (run.master(interpolator), run.slave(interpolator, "rise"), run.slave(interpolator, "fall"))
    return tables, checks


LINEAR = Interpolator({(kind, edge): np.arange(STEPS) / STEPS for kind in KIND_PAIRS for edge in ("rise", "fall")},
                      {(kind, edge): 0.0 for kind in KIND_PAIRS for edge in ("rise", "fall")})


def pair_ends(top=SLAVE_TOP):
    """First and last code of every interpolator pair; the last pair also takes the top code."""
    ends = [(start, start + STEPS - 1) for start in range(0, top, STEPS)]
    ends[-1] = (ends[-1][0], top)
    return ends


def anchor_codes(top=SLAVE_TOP):
    return sorted({code for pair in pair_ends(top) for code in pair})


def anchored(table, launched):
    """The composed table moved onto launched delays at the end codes of every pair, the correction
    running linearly across each pair."""
    table = np.asarray(table, dtype=float)
    corrected = table.copy()
    for first, last in pair_ends(len(table) - 1):
        if first not in launched or last not in launched:
            raise ValueError(f"no launched delay at code {first if first not in launched else last}")
        low, high = launched[first] - table[first], launched[last] - table[last]
        span = np.arange(first, last + 1)
        corrected[span] = table[span] + low + (high - low) * (span - first) / (last - first)
    return corrected


def anchor_sources(sequence, changes):
    """Slave code nets stepping through sequence at the change times."""
    bits = {}
    for cell in range(SLAVE_CELLS):
        bits[f"sturn{cell}"] = [(0.0, codes.steering(sequence[0], SLAVE_CELLS).turn[cell])]
    for unit in range(STEPS):
        bits[f"sw{unit}"] = [(0.0, codes.steering(sequence[0], SLAVE_CELLS).weight[unit])]
    for time, code in zip(changes, sequence[1:]):
        steering = codes.steering(code, SLAVE_CELLS)
        for cell in range(SLAVE_CELLS):
            bits[f"sturn{cell}"].append((time, steering.turn[cell]))
        for unit in range(STEPS):
            bits[f"sw{unit}"].append((time, steering.weight[unit]))
    return bits


def anchor_deck(env, band, sequence, longest, lead=RUNNING_LEAD_S):
    """One launch per code of sequence, the code changing once the falling edge has left the line and the
    glitch of the change clearing before the next launch."""
    period = env.period
    exit_time = period / 2 + longest + EXIT_MARGIN_S
    spacing = period * math.ceil((exit_time + GLITCH_S) / period)
    launches = [lead + index * spacing for index in range(len(sequence))]
    changes = [launch + exit_time for launch in launches[:-1]]
    gate = [(0.0, 1)]
    for launch in launches:
        gate += [(launch - 0.3 * period, 1), (launch + 0.7 * period, 0)]
    fields = {
        "wck": f"PULSE(0 {{vdd}} {lead:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {period / 2 - EDGE_S:.6e} {period:.6e})",
        "gate": spice.pwl(gate, env.vdd, EDGE_S),
        "band0": f"{(band & 1) * env.vdd:.4g}",
        "band1": f"{(band >> 1) * env.vdd:.4g}",
        "codes": "\n".join(f"V{name} {name} 0 {spice.pwl(points, env.vdd, EDGE_S)}"
                           for name, points in anchor_sources(sequence, changes).items()),
        "slave_bits": " ".join([f"sturn{cell}" for cell in range(SLAVE_CELLS)] + [f"sw{unit}" for unit in range(STEPS)]),
        "stop": f"{launches[-1] + exit_time:.6e}",
        "control": spice.control(spice.wrdata_line("strobe.txt", ["v(wck)", "v(strobe)"]),
                                 before=["save v(wck) v(strobe)"]),
    }
    return Template(ANCHOR_TEMPLATE.read_text()).substitute(fields), launches, changes + [launches[-1] + exit_time]


def anchor_sequence(top=SLAVE_TOP):
    """The pair end codes from the top down, after one settling launch at the top code. The first launch
    after power-up comes out early on the rising edge, so it is not used."""
    found = anchor_codes(top)[::-1]
    return [found[0], *found]


def launched_strobe(table, sequence, launches, closes, period, level):
    """{code: (rise, fall)} of the strobe for every launch but the settling one."""
    found = {}
    for code, launch, close in list(zip(sequence, launches, closes))[1:]:
        found[code] = window_times(table, ["strobe"], launch, close, period, level)["strobe"]
    return found


def measure_anchors(env, band, longest):
    sequence = anchor_sequence()
    body, launches, closes = anchor_deck(env, band, sequence, longest)
    run = spice.run(env, f"anchors_band{band}", body, includes=("slave_line.sp",))
    table = run.table("strobe.txt", ["wck", "strobe"])
    return launched_strobe(table, sequence, launches, closes, env.period, env.vdd / 2)


def lock_codes(table, period):
    """The codes on either side of the table's crossing of one period."""
    table = np.asarray(table, dtype=float)
    above = np.flatnonzero(table >= period)
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the master table does not cross {period * 1e12:.1f} ps inside its codes")
    lock = int(above[0])
    return [lock - 1, lock]


def master_anchor_sources(sequence, changes):
    """Master code nets stepping through sequence at the change times."""
    bits = {}
    for time, code in zip([0.0, *changes], sequence):
        steering = codes.steering(code, MASTER_CELLS)
        for cell in range(MASTER_CELLS):
            bits.setdefault(f"mturn{cell}", []).append((time, steering.turn[cell]))
            bits.setdefault(f"men{cell}", []).append((time, steering.enable[cell]))
        for unit in range(STEPS):
            bits.setdefault(f"mw{unit}", []).append((time, steering.weight[unit]))
    return bits


def master_anchor_deck(env, band, sequence, step=1e-12, holds=None):
    """WCK runs from the start and every code holds for a few periods, changing a quarter period after a
    rising edge as the update clock does. The edge launched just before a change counts with the new code,
    as in the loop, and its delay was found settled. Dm of a code comes from the last launches of its hold,
    read at the ref edges one period later, and the first launch of the first hold is not read. holds gives
    each code's periods; by default the first code holds FIRST_HOLD and the rest HOLD."""
    period = env.period

    # the first edge after power-up comes out about 0.7 ps early at ss, so it is never read
    holds = [FIRST_HOLD] + [HOLD] * (len(sequence) - 1) if holds is None else list(holds)
    if len(holds) != len(sequence) or min(holds) < 1 or holds[0] < 2:
        raise ValueError(f"holds {holds} do not fit {len(sequence)} codes")
    starts = RUNNING_LEAD_S + period * np.concatenate([[0], np.cumsum(holds)])
    changes = [float(start + period / 4) for start in starts[1:-1]]
    reads = [min(holds[0] - 1, AVERAGED)] + [min(hold, AVERAGED) for hold in holds[1:]]
    windows = [(float(end - (count - 1) * period), float(end + period), count) for end, count in zip(starts[1:], reads)]
    fields = {
        "wck": wck_pulse(period),
        "band0": f"{(band & 1) * env.vdd:.4g}",
        "band1": f"{(band >> 1) * env.vdd:.4g}",
        "codes": "\n".join(f"V{name} {name} 0 {spice.pwl(points, env.vdd, EDGE_S)}"
                           for name, points in master_anchor_sources(sequence, changes).items()),
        "master_bits": " ".join(MASTER_BITS),
        "stop": f"{starts[-1] + period / 2:.6e}",
        "step": f"{step:.3g}",
        "control": spice.control(spice.wrdata_line("detector.txt", ["v(wck)", "v(ref)", "v(fb)"])),
    }
    return Template(MASTER_ANCHOR_TEMPLATE.read_text()).substitute(fields), windows


def wck_pulse(period):
    return (f"PULSE(0 {{vdd}} {RUNNING_LEAD_S:.6e} {LOOP_EDGE_S:.3e} {LOOP_EDGE_S:.3e} "
            f"{period / 2 - LOOP_EDGE_S:.6e} {period:.6e})")


def running_delays(table, windows, period, level):
    """Dm in each window (start, stop, launches): one period plus the mean of fb less the nearest ref, both
    rising, over the ref edges inside it."""
    time = table["time"]
    ref = measure.crossings(time, table["ref"], level, "rise")
    fb = measure.crossings(time, table["fb"], level, "rise")
    found = []
    for start, stop, count in windows:
        edges = ref[(ref > start) & (ref < stop)]
        if edges.size != count:
            raise spice.SimulationError(f"{edges.size} ref edges between {start * 1e12:.0f} and {stop * 1e12:.0f} ps, "
                                        f"not {count}")
        skews = []
        for edge in edges:
            near = fb[np.abs(fb - edge) < period / 2]
            if near.size != 1:
                raise spice.SimulationError(f"{near.size} fb edges within half a period of ref at {edge * 1e12:.0f} ps")
            skews.append(near[0] - edge)
        if np.ptp(skews) > AGREEMENT_S:
            raise spice.SimulationError(f"fb - ref still moves by {np.ptp(skews) * 1e12:.2f} ps between "
                                        f"{start * 1e12:.0f} and {stop * 1e12:.0f} ps")
        found.append(period + float(np.mean(skews)))
    return found


def boundary_codes(lock, top=MASTER_TOP):
    """The first code of the odd pair and that of the even pair nearest the lock code. The steps into them
    cross both kinds of pair boundary, even to odd and odd to even."""
    found = []
    for kind in (1, 0):
        firsts = [code for code in range(STEPS, top, STEPS) if code // STEPS % 2 == kind]
        found.append(min(firsts, key=lambda code: (abs(code - lock), code)))
    return found


def master_anchor_codes(table, period):
    """The lock codes about the table's crossing of one period, and the two boundary codes nearest them with
    the code below each, in ascending order."""
    lock = lock_codes(table, period)
    boundaries = boundary_codes(lock[1])
    return lock, boundaries, sorted({*lock, *(code - 1 for code in boundaries), *boundaries})


def measure_master_anchor(env, band, sequence, step=1e-12, holds=None):
    """{code: Dm} with WCK running at the codes of sequence, at a step ceiling of step."""
    body, windows = master_anchor_deck(env, band, sequence, step, holds)
    run = spice.run(env, f"master_anchors_band{band}", body, includes=("master_line.sp",))
    found = running_delays(run.table("detector.txt", ["wck", "ref", "fb"]), windows, env.period, env.vdd / 2)
    return dict(zip(sequence, found))


def launch_deck(env, band, code, before, step=LAUNCH_STEP_S):
    """WCK runs through the open gate at code for LAUNCH_RUNNING periods. The gate then shuts and opens for
    a single edge GATED_SPACING periods after the last running one, crossing half supply as div8's en_m
    does. The line idles at the code before and takes code three quarters of a period ahead of the launch,
    as the update clock sets it. Returns the deck and the WCK times of the last running edge and of the
    gated launch."""
    period = env.period
    running = RUNNING_LEAD_S + (LAUNCH_RUNNING - 1) * period
    launch = running + GATED_SPACING * period
    gate = [(0.0, 1)]
    for edge in (running, launch):
        fall = edge + period / 2 + LOOP_EDGE_S / 2
        if edge == launch:
            gate.append((fall - period + GATE_OPEN_S - GATE_EDGE_S / 2, 1))
        gate.append((fall + GATE_CLOSE_S - GATE_EDGE_S / 2, 0))
    changes = [running + 1.25 * period, launch - 0.75 * period]
    fields = {
        "wck": wck_pulse(period),
        "gate": spice.pwl(gate, env.vdd, GATE_EDGE_S),
        "band0": f"{(band & 1) * env.vdd:.4g}",
        "band1": f"{(band >> 1) * env.vdd:.4g}",
        "codes": "\n".join(f"V{name} {name} 0 {spice.pwl(points, env.vdd, EDGE_S)}"
                           for name, points in master_anchor_sources([code, before, code], changes).items()),
        "master_bits": " ".join(MASTER_BITS),
        "stop": f"{launch + 1.25 * period:.6e}",
        "step": f"{step:.3g}",
        "control": spice.control(spice.wrdata_line("launch.txt", ["v(wck)", "v(fb)"])),
    }
    return Template(LAUNCH_TEMPLATE.read_text()).substitute(fields), running, launch


def launch_delays(table, running, launch, period, level):
    """WCK to fb, both rising, of the last running edge and of the gated launch. Each fb edge must come
    alone between half a period and 1.25 periods after its WCK edge, and fb must stay still in the idle
    between them."""
    time = table["time"]
    wck = measure.crossings(time, table["wck"], level, "rise")
    fb = measure.crossings(time, table["fb"], level, "rise")
    found = []
    for nominal in (running, launch):
        edge = wck[np.abs(wck - nominal) < LOOP_EDGE_S + WINDOW_AHEAD_S]
        if edge.size != 1:
            raise spice.SimulationError(f"no single WCK edge at {nominal * 1e12:.0f} ps")
        arrived = fb[(fb > edge[0] + period / 2) & (fb < edge[0] + 1.25 * period)]
        if arrived.size != 1:
            raise spice.SimulationError(f"{arrived.size} fb edges after the WCK edge at {nominal * 1e12:.0f} ps, not 1")
        found.append(float(arrived[0] - edge[0]))
    idle = fb[(fb > running + 1.25 * period) & (fb < launch + period / 2)]
    if idle.size:
        raise spice.SimulationError(f"fb rose at {idle[0] * 1e12:.0f} ps while the gate was shut")
    return found[0], found[1]


def measure_launch_offset(env, band, lock, step=LAUNCH_STEP_S):
    """{code: gated less running delay} at the lock code below the period, set after the one above it.
    Only that code is launched. Dm there falls short of the period by less than a step, so a late launch
    can turn its acquisition decision, and it cannot turn the decision at the code above."""
    code, before = lock
    body, running, launch = launch_deck(env, band, code, before, step)
    run = spice.run(env, f"launch_band{band}_code{code}", body, includes=("master_line.sp",))
    early, gated = launch_delays(run.table("launch.txt", ["wck", "fb"]), running, launch, env.period, env.vdd / 2)
    return {code: gated - early}


def launch_offset(offsets):
    """Mean of the offsets measured at the lock codes."""
    values = list(offsets.values())
    if not values:
        raise ValueError("no launch offset was measured")
    if not np.all(np.isfinite(values)):
        raise ValueError("a launch offset is not a number")
    return float(np.mean(values))


def boundary_errors(table, running, boundaries):
    """{code: table step less launched step} for the step into each boundary code."""
    table = np.asarray(table, dtype=float)
    errors = {}
    for code in boundaries:
        if code - 1 not in running or code not in running:
            raise ValueError(f"no running master delay at codes {code - 1} and {code}")
        errors[code] = float((table[code] - table[code - 1]) - (running[code] - running[code - 1]))
    return errors


def shifted(table, running):
    """The table moved by the mean of the running less the composed delays at the anchor codes."""
    table = np.asarray(table, dtype=float)
    if not running:
        raise ValueError("no running master delay")
    offset = float(np.mean([delay - table[code] for code, delay in running.items()]))
    return table + offset, offset


def measure_detector(env):
    """Tracking threshold at the detector's pins, and the metastable window from two resolve times.

    The first sweep holds three skews about zero, since the threshold lies within a few ps, and the detector
    bench's full sweep follows only if they do not bracket it.
    """
    calibration = detector.sweep(env, "bbpd_calibration", "tracking", [detector.DRIVER_LEAD])
    shift = detector.DRIVER_LEAD - calibration[0][0]
    found = calibration + detector.sweep(env, "bbpd_tracking", "tracking", list(NEAR_SWEEP + shift))
    decisions = {decision for _, _, decision in found}
    if decisions != {0, 1}:
        found += detector.sweep(env, "bbpd_tracking_wide", "tracking", list(detector.COARSE + shift))
    found = detector.refine(env, "tracking", found, shift)
    at_inputs, at_pins = detector.split(found)

    # the latch flips up at the far skew and down at the near one
    centre = at_inputs + shift
    table = detector.resolve(env, "bbpd_resolve", centre + detector.GUARD, centre - FAR_SKEW, centre + NEAR_SKEW)
    far = detector.resolve_time(table, env.period, env.vdd, [detector.FLIPS[0]])
    near = detector.resolve_time(table, env.period, env.vdd, [detector.FLIPS[1]])
    buffer = reference_buffer(table, env.vdd / 2)
    return at_pins, metastable_window(far, near, env.period / 2 - buffer)


def metastable_window(far, near, available):
    """Width of the skew window in which the latch is still undecided when the retiming edge comes.

    A regenerative latch resolves in t0 + tau ln(1/|skew|), so tau comes from the resolve times at the two
    skews and the window from the time available.
    """
    if not 0 < far < near:
        raise spice.SimulationError(f"resolve times {far * 1e12:.1f} ps at {FAR_SKEW * 1e12:g} ps and "
                                    f"{near * 1e12:.1f} ps at {NEAR_SKEW * 1e12:g} ps do not grow as the skew shrinks")
    tau = (near - far) / math.log(FAR_SKEW / NEAR_SKEW)
    return 2 * NEAR_SKEW * math.exp(-(available - near) / tau)


def linear_table(run):
    """Dm with a linear interpolator, as the band loop reads it before the interp run. A run ended at the
    band search takes the end stage of launch A for code 0's, which is the longer of the two at every
    corner, so a band near the period is measured in full rather than passed over."""
    return run.master(LINEAR, 0.0) if isinstance(run, SearchRun) else run.master(LINEAR)


def measure_blocks(env, bands, enough=None, anchor_step=1e-12, search=False, slave_anchors=True):
    """Blocks for the model at the run's corner, in the order of bands, up to the first band for which
    enough(master table) holds, with the CPU seconds of each block and the worst differences (ps) of the
    build's checks: built less launched delays at code 0 and in launch A, and tap 1 built from launch A less
    its launched arrival.

    Only the last band gets its own interp run, and the bands before it, which the band search can only
    reject at its code, take the same fractions. Their tables are exact at the end codes and within about
    0.2 ps at the band-search code. The last band's slave tables are also moved onto launched delays at
    the end codes of every interpolator pair, so the step from one pair to the next is a launched one,
    unless slave_anchors is false, for a caller that reads no strobe delay.

    With search, the lines run of every band but the last in bands ends at the band-search check when the
    band search passes over the band, and such a band keeps only the codes the search reads there.
    """
    runs, passed = {}, {}
    usage = {}
    started = spice.child_cpu()
    drain, short = DRAIN_S, SHORT_DRAIN_S
    for band in bands:
        run = measure_lines(env, band, drain, short, search and band != bands[-1])
        table = linear_table(run)
        if isinstance(run, SearchRun) and table[SEARCH_CODE] > env.period - SEARCH_MARGIN_S / 2:
            print(f"band {band}: {table[SEARCH_CODE] * 1e12:.2f} ps at the search code is too near the period "
                  "to pass over, so it is measured in full", file=sys.stderr)
            run = measure_lines(env, band, drain, short)
            table = linear_table(run)
        if isinstance(run, SearchRun):
            passed[band] = (run, measure_search_slave(env, band, run.far["strobe"]))
        else:
            runs[band] = run
            if enough is not None and enough(table):
                break
            short = min(SHORT_DRAIN_S, 1.25 * table[0] + 50e-12)
        drain = min(LONGEST_DRAIN_S, DRAIN_GROWTH * table[-1] + 30e-12)
    usage["lines_cpu_s"] = spice.child_cpu() - started

    # The sequence runs at the run's own rate: at ss its steps into the first codes of pairs came out 0.2 to
    # 0.3 ps shorter at 2.4 GHz than at 3.2 GHz.
    started = spice.child_cpu()
    last = list(runs)[-1]
    interpolator = measure_interpolator(env, last, env.vdd / 2)
    usage["interp_cpu_s"] = spice.child_cpu() - started

    master, rise, fall, checks = {}, {}, {}, {}
    for band, run in runs.items():
        (master[band], rise[band], fall[band]), found = build_band(band, run, interpolator)
        for name, value in found.items():
            checks[name] = measure.worst([value, checks.get(name, 0.0)])
    slave_end = runs[last].end_stage("slave")[0]
    for band, (run, strobe) in passed.items():
        master[band], rise[band], fall[band] = passed_over_tables(run, strobe, interpolator,
                                                                  slave_end["top"] - slave_end["base"])

    # slave anchors
    if slave_anchors:
        started = spice.child_cpu()
        longest = max(runs[last].far["strobe"])
        launched = measure_anchors(env, last, longest)
        corrections = []
        for index, tables in enumerate((rise, fall)):
            edge = {code: pair[index] for code, pair in launched.items()}
            corrections += [edge[code] - tables[last][code] for code in edge]
            tables[last] = anchored(tables[last], edge)
        checks["anchor_check_ps"] = measure.worst(corrections) * 1e12
        usage["anchors_cpu_s"] = spice.child_cpu() - started

    # An edge that follows others down the line arrives about 1.2 ps later at ss than an isolated launch,
    # so the last band's master table is moved onto Dm measured with WCK running at the codes about lock.
    # The same run launches the steps into the nearest boundary of each kind, and the table's steps there
    # must match them. Steps are compared because the offset of launched delays cancels in them.
    started = spice.child_cpu()
    lock, boundaries, sequence = master_anchor_codes(master[last], env.period)
    running = measure_master_anchor(env, last, sequence, anchor_step)
    for code, delay in running.items():
        print(f"band {last} master code {code}: {delay * 1e12:.2f} ps with WCK running", file=sys.stderr)
    errors = boundary_errors(master[last], running, boundaries)
    for code, error in errors.items():
        print(f"band {last} master step {code - 1}->{code}: table {(master[last][code] - master[last][code - 1]) * 1e12:.2f} "
              f"ps, launched {(running[code] - running[code - 1]) * 1e12:.2f} ps", file=sys.stderr)
    master[last], offset = shifted(master[last], {code: running[code] for code in lock})
    checks["master_anchor_ps"] = offset * 1e12
    checks["boundary_step_err_ps"] = measure.worst(list(errors.values())) * 1e12
    usage["master_anchor_cpu_s"] = spice.child_cpu() - started

    # A single edge let through the gate after an acquisition update's idle comes later than running edges,
    # and the model adds the mean at the lock codes to Dm in acquisition decisions.
    started = spice.child_cpu()
    offsets = measure_launch_offset(env, last, lock)
    for code, late in offsets.items():
        print(f"band {last} master code {code}: gated launch {late * 1e12:+.3f} ps on running edges", file=sys.stderr)
    gated_offset = launch_offset(offsets)
    checks["launch_offset_ps"] = gated_offset * 1e12
    usage["launch_cpu_s"] = spice.child_cpu() - started

    started = spice.child_cpu()
    threshold, window = measure_detector(env)
    usage["detector_cpu_s"] = spice.child_cpu() - started
    about = {"corner": env.corner, "fwck": env.params["fwck"], "vdd": env.vdd, "temp": env.temp,
             "interpolator_band": last, "interpolator_fwck": env.params["fwck"], "slave_anchored": slave_anchors}
    return Blocks(master, rise, fall, threshold, window, gated_offset, about, frozenset(passed)), {**usage, **checks}


def write(blocks, folder):
    path = Path(folder) / "blocks.json"
    path.write_text(blocks.to_json() + "\n")
    return path
