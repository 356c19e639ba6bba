"""Bench line_mismatch: the slave's quarter against the master at the lock code on both strobe edges, under
threshold mismatch."""

import hashlib
import re
import sys
from dataclasses import dataclass, field
from string import Template

import numpy as np

from strobe_dll import blocks, codes, line, spice
from strobe_dll.loop import Fit, choose

SIGMA_ONE_FIN = 25e-3
SEEDS = tuple(range(1, 21))
NOMINAL_SEED = 0
TEMPLATE = spice.ROOT / "benches" / "line_mismatch.sp"
PARENTS = ("master_line.sp", "slave_line.sp")
MATCHED = ("xmaster", "xfeedback", "xreference", "xslave")
TERMINALS = {"n": 4, "c": 2, "r": 2}
PROBES = ["wck", "ref", "fb", "strobe"]
DUMMY = "xdummy"

MASTER_CELLS = line.MASTER_CELLS
SLAVE_CELLS = line.SLAVE_CELLS
LOW, HIGH = line.LOW, line.HIGH
BANDS = line.BANDS
SEARCH_CODE = blocks.SEARCH_CODE
EDGES = ("rise", "fall")
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
LEAD_S = 50e-12
EDGE_S = line.EDGE_S
SHORT_LIMIT_S = 0.33e-9
# A seed run ends once fb falls, or this long after a period past the falling edge. The master's falling
# delay came out 6.3 ps above its rising delay in the nominal run at ff, and with 25 ps a seed ran out
# before its fb fell.
LOCK_MARGIN_S = 75e-12
SETTLE_PERIODS = 1
MIN_SPREAD_PS = 0.1
FB_HIGH = 0.75
FB_LOW = 0.25
# The nominal runs keep 1 ps, because the lock code can lie within a few hundredths of a code of the next
# code's boundary (116.48 at ff) and a longer step lengthens Dm.
NOMINAL_CEILING_S = 1e-12
# The pulse that power-up sends through the master line can still hold fb high at a nominal run's launch
# (at ss with doubled wire loads it does), and the stop condition would fire on it. The nominal runs
# therefore arm the stop and take fb's edge from this long after the launch, which is below the shortest
# master delay of any corner (about 140 ps, band 0 code 0 at ff).
NOMINAL_EARLIEST_S = 100e-12
# A longer step lengthens Dm and Ds in about the same proportion, so the quarter error hardly moves. Beyond
# 1.5 ps the master's sigma shrinks with the step, which would understate the spread.
SEED_CEILING_S = 1.5e-12


@dataclass
class Subcircuit:
    ports: list
    elements: list = field(default_factory=list)


def logical_lines(text):
    """Lines in lower case with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = re.split(r"\s\$", raw, maxsplit=1)[0].strip().lower()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation {raw.strip()!r} follows no line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(*texts):
    """Subcircuit definitions by name from netlist texts. A name defined twice must be defined alike."""
    found = {}
    for text in texts:
        name, current = None, None
        for line_text in logical_lines(text):
            words = line_text.split()
            keyword = words[0]
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {words[1:2]} opens inside {name}")
                if len(words) < 3:
                    raise ValueError(f"{line_text!r} names no ports")
                if any("=" in word or word == "params:" for word in words):
                    raise ValueError(f"subcircuit {words[1]} takes parameters, which are not passed down")
                name, current = words[1], Subcircuit(words[2:])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends with no subcircuit open")
                if name in found and found[name] != current:
                    raise ValueError(f"subcircuit {name} is defined twice, differently")
                found[name], name, current = current, None, None
            elif current is not None:
                if keyword.startswith("."):
                    raise ValueError(f"{line_text!r} inside subcircuit {name}")
                current.elements.append(line_text)
        if current is not None:
            raise ValueError(f"subcircuit {name} has no .ends")
    return found


def flatten(library, instance, path=""):
    """Element lines of one instance with every level expanded. Inner nets and element names carry the
    instance path as ngspice writes it (n.xmaster.xcell0.nfp1, xmaster.xcell0.out)."""
    words = instance.lower().split()
    if len(words) < 3 or words[0][0] != "x":
        raise ValueError(f"{instance!r} is not a subcircuit instance")
    name, cell = words[0], words[-1]
    nodes = ["0" if node == "gnd" else node for node in words[1:-1]]
    if cell not in library:
        raise ValueError(f"{name} uses {cell}, which no netlist defines")
    definition = library[cell]
    if len(nodes) != len(definition.ports):
        raise ValueError(f"{name} has {len(nodes)} nodes and {cell} {len(definition.ports)} ports")

    here = path + name
    nets = dict(zip(definition.ports, nodes))

    def net(node):
        if node in ("0", "gnd"):
            return "0"
        return nets.get(node, f"{here}.{node}")

    lines = []
    for element in definition.elements:
        parts = element.split()
        kind = parts[0][0]
        if kind == "x":
            lines += flatten(library, " ".join([parts[0], *map(net, parts[1:-1]), parts[-1]]), here + ".")
        elif kind in TERMINALS:
            count = TERMINALS[kind]
            if len(parts) < count + 2:
                raise ValueError(f"{element!r} in {cell} is short of nodes or a value")
            terminals = [net(node) for node in parts[1:1 + count]]
            lines.append(" ".join([f"{kind}.{here}.{parts[0]}", *terminals, *parts[1 + count:]]))
        else:
            raise ValueError(f"{element!r} in {cell} is an element the flattening does not know")
    return lines


def idle_cells(code):
    """Master cells beyond the farthest tap at a code. They are disabled and never turn, so they hold their
    levels while an edge is in the line."""
    steering = codes.steering(code, MASTER_CELLS)
    farthest = max(cell for cell, bit in enumerate(steering.turn) if bit)
    return list(range(farthest + 1, MASTER_CELLS))


def without_cells(library, idle):
    """The library with the master line's idle cells left out, the dummy cell beyond the line with them.

    An idle cell returns its rti level inverted on rto and its rpi level inverted on rpo, and the dummy
    does the same while its turn is low. The idle chain therefore hands the cell before it the levels of the
    dummy's own rti and rpi nets (vdd and vss), which that cell takes in place of the chain.
    """
    if not idle:
        return library
    if list(idle) != list(range(idle[0], MASTER_CELLS)) or idle[0] < 1:
        raise ValueError(f"cells {list(idle)} are not the end of the master line")
    definition = library["master_line"]
    cells = {element.split()[0]: element.split() for element in definition.elements}
    names = [f"xcell{cell}" for cell in range(MASTER_CELLS)]
    missing = [name for name in names if name not in cells]
    if missing:
        raise ValueError(f"master_line has no {', '.join(missing)}")

    def port(words, name):
        return library[words[-1]].ports.index(name) + 1

    if DUMMY not in cells:
        raise ValueError(f"master_line has no {DUMMY}")
    boundary, end = cells[names[idle[0] - 1]], cells[DUMMY]
    for name in ("rti", "rpi"):
        boundary[port(boundary, name)] = end[port(end, name)]
    dropped = {names[cell] for cell in idle} | {DUMMY}
    elements = [" ".join(cells[element.split()[0]]) for element in definition.elements
                if element.split()[0] not in dropped]
    return {**library, "master_line": Subcircuit(definition.ports, elements)}


def fins(device):
    found = re.search(r"\bnfin\s*=\s*(\S+)", device)
    if not found:
        raise ValueError(f"{device.split()[0]} gives no nfin")
    try:
        count = float(found[1])
    except ValueError:
        raise ValueError(f"{device.split()[0]} has nfin {found[1]!r}, not a number") from None
    if count < 1:
        raise ValueError(f"{device.split()[0]} has {count} fins")
    return count


def offsets(lines, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """Threshold offset in volts for every transistor, with sigma sigma_one_fin / sqrt(nfin).

    Each device draws from its own stream, keyed by the seed and its name, so a device keeps its value when
    others are added or removed.
    """
    found = {}
    for device in lines:
        name = device.split()[0]
        if name[0] != "n":
            continue
        if "delvtrand" in device:
            raise ValueError(f"{name} already carries a threshold offset")
        if name in found:
            raise ValueError(f"{name} appears twice")
        sigma = sigma_one_fin / np.sqrt(fins(device))
        key = int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")
        stream = np.random.default_rng([seed, key])
        found[name] = 0.0 if seed == NOMINAL_SEED else float(sigma * stream.standard_normal())
    if not found:
        raise ValueError("no transistor to offset")
    return found


def with_offsets(lines, values):
    return [f"{device} delvtrand={values[device.split()[0]]:.6e}" if device.split()[0] in values else device
            for device in lines]


def statistics(errors):
    """Mean, sample sigma and the larger of |mean + 3 sigma| and |mean - 3 sigma|."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise ValueError(f"{errors.size} samples are too few for a sigma")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a sample is NaN or infinite")
    mean, sigma = float(errors.mean()), float(errors.std(ddof=1))
    return mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def code_sources(master_code, slave_code, vdd):
    master = codes.steering(master_code, MASTER_CELLS)
    slave = codes.steering(slave_code, SLAVE_CELLS)
    levels = {}
    levels.update({f"mturn{cell}": bit for cell, bit in enumerate(master.turn)})
    levels.update({f"men{cell}": bit for cell, bit in enumerate(master.enable)})
    levels.update({f"mw{unit}": bit for unit, bit in enumerate(master.weight)})
    levels.update({f"sturn{cell}": bit for cell, bit in enumerate(slave.turn)})
    levels.update({f"sw{unit}": bit for unit, bit in enumerate(slave.weight)})
    return "\n".join(f"V{name} {name} 0 {level * vdd:.4g}" for name, level in levels.items())


def deck(env, band, master_code, slave_code, gate, stop, window, ceiling, falling_first=False, last="rise"):
    """The bench deck from its template, with the matched instances still as written. WCK starts low and
    rises at LEAD_S, or with falling_first starts high and falls there. The run ends at stop, or earlier
    once fb has made its last edge after window (high for a rising last edge, low for a falling one)."""
    if last not in EDGES:
        raise ValueError(f"the last edge must be rise or fall, not {last!r}")
    period = env.period
    master_nets = ([f"mturn{cell}" for cell in range(MASTER_CELLS)] + [f"men{cell}" for cell in range(MASTER_CELLS)]
                   + [f"mw{unit}" for unit in range(codes.STEPS)])
    slave_nets = [f"sturn{cell}" for cell in range(SLAVE_CELLS)] + [f"sw{unit}" for unit in range(codes.STEPS)]
    return Template(TEMPLATE.read_text()).substitute(
        start="{vdd}" if falling_first else "0", end="0" if falling_first else "{vdd}", first=f"{LEAD_S:.6e}",
        width=f"{period / 2 - EDGE_S:.6e}", period=f"{period:.6e}",
        gate=spice.pwl(gate, env.vdd, EDGE_S), band0=f"{(band & 1) * env.vdd:.4g}",
        band1=f"{(band >> 1) * env.vdd:.4g}", codes=code_sources(master_code, slave_code, env.vdd),
        master_codes=" ".join(master_nets), slave_codes=" ".join(slave_nets), stop=f"{stop:.6e}",
        ceiling=f"{ceiling:.3e}", window=f"{window:.6e}", sense=">" if last == "rise" else "<",
        fb_level=f"{(FB_HIGH if last == 'rise' else FB_LOW) * env.vdd:.4g}",
        probes=" ".join(f"v({probe})" for probe in PROBES))


def expand(text, library, values, idle=()):
    """The deck with every matched instance replaced by its flattened devices and their offsets."""
    out = []
    for line_text in text.splitlines():
        words = line_text.split()
        if words and words[0].lower() in MATCHED:
            devices = with_offsets(flatten(library, line_text), values)
            left_out = f" less idle cells {idle[0]} to {idle[-1]}" if idle and words[0].lower() == "xmaster" else ""
            out += [f"* {line_text}, flattened{left_out}", *devices]
        else:
            out.append(line_text)
    return "\n".join(out)


def matched_devices(library, text):
    lines = []
    for line_text in text.splitlines():
        words = line_text.split()
        if words and words[0].lower() in MATCHED:
            lines += flatten(library, line_text)
    found = [device for device in lines if device[0] == "n"]
    names = {device.split()[0].split(".")[1] for device in found}
    if names != set(MATCHED):
        raise ValueError(f"the deck matches {sorted(names)}, not {sorted(MATCHED)}")
    return lines


def edges(table, launch, period, level, earliest=0.0, edge="rise"):
    """Master delay Dm as the detector sees it (fb less ref) and slave delay Ds of the WCK edge at launch,
    every crossing taken in the direction of that edge.

    The feedback edge is taken after earliest, so an edge still in the master line from an earlier launch
    is not paired with this one.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    # falling crossings are read as the rising crossings of the negated waves
    sign = 1.0 if edge == "rise" else -1.0
    time, stop = table["time"], table["time"][-1]
    wck = sign * np.asarray(table["wck"])

    def delay(probe, earliest, close):
        wave = sign * np.asarray(table[probe])
        return line.launched_delays(time, wck, wave, sign * level, [(launch, earliest, close)], period)[0]

    reference = delay("ref", 0.0, launch + period / 2)
    feedback = delay("fb", earliest, stop)
    strobe = delay("strobe", 0.0, launch + period / 2)
    return feedback - reference, strobe


def lock_start(band, dm0, step, period):
    """Lock code in the band that the band search took, on the straight line through the nominal delays at
    codes 0 and 128."""
    table = dm0 + step * np.arange(HIGH + 1)
    return choose(Fit({band: table}), period, (0,), False, test=lambda _: True)


@dataclass
class Bench:
    env: object
    library: dict
    runs: int = 0
    devices: int = 0

    def run(self, name, band, master_code, slave_code, seed, gate, stop, ceiling, window, falling_first=False,
            idle=(), last="rise"):
        """One deck's probe table."""
        text = deck(self.env, band, master_code, slave_code, gate, stop, window, ceiling, falling_first, last)
        library = without_cells(self.library, idle)
        values = offsets(matched_devices(library, text), seed)
        self.devices = len(values)
        result = spice.run(self.env, name, expand(text, library, values, idle))
        self.runs += 1
        return result.table("edges.txt", PROBES)

    def master(self, band, code, limit):
        """Nominal master delay of one WCK edge through a line that has settled since power-up."""
        period, level = self.env.period, self.env.vdd / 2
        launch = LEAD_S + SETTLE_PERIODS * period
        gate = [(0.0, 0), (launch - 0.3 * period, 1), (launch + 0.7 * period, 0)]
        name = f"band{band}_code{code}"

        def delay(limit):
            table = self.run(name, band, code, 0, NOMINAL_SEED, gate, launch + limit, NOMINAL_CEILING_S,
                             launch + NOMINAL_EARLIEST_S)
            return edges(table, launch, period, level, NOMINAL_EARLIEST_S)[0]

        try:
            return delay(limit)
        except ValueError:
            if limit >= line.LONGEST_S:
                raise
            return delay(line.LONGEST_S)

    def lock(self):
        """Band and lock code as the band search would find them, from the master's nominal delays.

        Every band is run at the search code first, and one that the search passes over costs that run
        alone. The band taken is then run at codes 128 and 0 for the lock code.
        """
        period = self.env.period
        test = blocks.searched(period)
        limit = line.FIRST_LIMIT_S
        searched = {}
        for band in BANDS:
            table = np.full(HIGH + 1, np.nan)
            table[SEARCH_CODE] = searched[band] = self.master(band, SEARCH_CODE, limit)
            limit = min(line.LONGEST_S, 1.35 * searched[band] + 25e-12)
            if not test(table):
                continue
            high = self.master(band, HIGH, limit)
            dm0 = {band: self.master(band, LOW, SHORT_LIMIT_S)}
            step = {band: (high - dm0[band]) / HIGH}
            return lock_start(band, dm0[band], step[band], period), dm0, step, searched
        raise ValueError("no band reaches the period at the search code")

    def quarter(self, band, master_code, seed, ceiling):
        """Dm, Ds and the quarter error by edge, of a rising WCK edge and the falling edge after it, in
        tracking, where every WCK edge enters both lines. Each edge's error is its Ds less a quarter of the
        rising Dm, which the loop holds at the period, so the falling error carries the master's own
        difference between its edges.

        WCK starts high, so the measured rising edge follows a falling edge by half a period as in tracking,
        and the lines have settled from power-up by then. The master's power-up edge reaches fb before
        three quarters of a period after the launch, where the window for the measured edge opens. The
        falling edge's window opens as long after its own launch, past the fb fall of the first WCK edge,
        which comes out just after that launch.

        The master's idle cells are left out here but not in the nominal runs. Leaving them out moved the
        code-0 delay at ff by 0.02 ps of solver noise, and the lock code at ff lies closer than that to the
        next code's boundary.
        """
        period, level = self.env.period, self.env.vdd / 2
        launch = LEAD_S + period / 2
        fall = launch + period / 2
        earliest = 0.75 * period
        # The falling edge half a period after the launch is measured, so the run goes on until its fb falls,
        # about half a period past the rising fb edge. The falling edge before the launch would cost nothing,
        # but it is the first edge after power-up, which comes out short.
        stop = fall + period + LOCK_MARGIN_S
        table = self.run(f"seed{seed}", band, master_code, codes.slave_code(master_code), seed, [(0.0, 1)], stop,
                         ceiling, fall + earliest, falling_first=True, idle=idle_cells(master_code), last="fall")
        # the loop locks the master's rising delay to the period, so both strobe edges are judged against it
        launches = {"rise": launch, "fall": fall}
        found = {edge: edges(table, at, period, level, earliest, edge) for edge, at in launches.items()}
        locked = found["rise"][0]
        return {edge: (master, slave, slave - locked / 4) for edge, (master, slave) in found.items()}


def load_library(env):
    texts = [env.netlist.read_text()] + [(spice.CELLS / parent).read_text() for parent in PARENTS]
    return subcircuits(*texts)


def per_edge(sample):
    if not isinstance(sample, dict) or sorted(sample) != sorted(EDGES):
        raise ValueError(f"a run gives edges {sorted(sample) if isinstance(sample, dict) else sample!r}, "
                         f"not {list(EDGES)}")
    return sample


def summary(nominal, samples):
    """Figures in ps from the nominal run and each seed's Dm, Ds and quarter error in seconds, by strobe
    edge. quarter_3sigma_ps is the worse edge's.

    A model that ignored delvtrand would give every seed the nominal delays and a figure of the mean alone,
    so a master delay that does not spread over the seeds fails.
    """
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} seeds are too few for a sigma")
    nominal = per_edge(nominal)
    samples = [per_edge(sample) for sample in samples]
    by_edge = {}
    for edge in EDGES:
        masters, slaves, errors = (np.array(column, dtype=float) * 1e12
                                   for column in zip(*(sample[edge] for sample in samples)))
        mean, sigma, worst = statistics(errors)
        if masters.std(ddof=1) < MIN_SPREAD_PS:
            raise ValueError(f"the master delay of the {EDGE_WORDS[edge]} edge spreads by {masters.std(ddof=1):.3g} ps "
                             "over the seeds")
        by_edge[edge] = {
            "quarter_3sigma": worst,
            "quarter_mean": mean,
            "quarter_sigma": sigma,
            "quarter_nominal": nominal[edge][2] * 1e12,
            "master_sigma": float(masters.std(ddof=1)),
            "slave_sigma": float(slaves.std(ddof=1)),
        }
    worse = max(EDGES, key=lambda edge: by_edge[edge]["quarter_3sigma"])
    found = {"quarter_3sigma_ps": by_edge[worse]["quarter_3sigma"], "worse_edge": float(EDGES.index(worse))}
    for edge in EDGES:
        found.update({f"{name}_{edge}_ps": value for name, value in by_edge[edge].items()})
    found["seeds"] = float(len(samples))
    return found


def measure(env, seeds=SEEDS):
    bench = Bench(env, load_library(env))
    start, dm0, step, searched = bench.lock()
    band, code = start.band, start.lock_code
    for tried, delay in searched.items():
        print(f"line_mismatch: band {tried} at the search code {SEARCH_CODE}: {delay * 1e12:.2f} ps against "
              f"the period {env.period * 1e12:.2f} ps", file=sys.stderr)
    print(f"line_mismatch: band {band}, lock code {code}, slave code {codes.slave_code(code)}, "
          f"dm0 {dm0[band] * 1e12:.2f} ps, step {step[band] * 1e12:.3f} ps, "
          f"seed step ceiling {SEED_CEILING_S * 1e12:.3f} ps", file=sys.stderr)

    def report(label, found):
        text = "; ".join(f"{edge} Dm {master * 1e12:.2f} ps, Ds {slave * 1e12:.2f} ps, error {error * 1e12:+.3f} ps"
                         for edge, (master, slave, error) in found.items())
        print(f"line_mismatch: {label}: {text}", file=sys.stderr)

    nominal = bench.quarter(band, code, NOMINAL_SEED, SEED_CEILING_S)
    report("nominal", nominal)
    samples = []
    for seed in seeds:
        samples.append(bench.quarter(band, code, seed, SEED_CEILING_S))
        report(f"seed {seed}", samples[-1])

    found = summary(nominal, samples)
    for edge in EDGES:
        print(f"line_mismatch: {EDGE_WORDS[edge]} strobe edge: mean {found[f'quarter_mean_{edge}_ps']:+.3f} ps, "
              f"sigma {found[f'quarter_sigma_{edge}_ps']:.3f} ps, "
              f"|mean +- 3 sigma| {found[f'quarter_3sigma_{edge}_ps']:.3f} ps", file=sys.stderr)
    print(f"line_mismatch: quarter_3sigma_ps {found['quarter_3sigma_ps']:.3f} ps, from the "
          f"{EDGE_WORDS[EDGES[int(found['worse_edge'])]]} edge", file=sys.stderr)
    found.update(band=float(band), lock_code=float(code), slave_code=float(codes.slave_code(code)),
                 devices=float(bench.devices), sigma_one_fin_mv=SIGMA_ONE_FIN * 1e3, runs=float(bench.runs))
    return found


def main():
    env = spice.Env.from_environment()
    found = measure(env)
    found["deck_cpu_s"] = spice.child_cpu()
    spice.figures(found)


if __name__ == "__main__":
    spice.command(main, "line_mismatch")
