"""Bench interp: interpolator steps on real coarse-line taps, every band, both pairs and both edges."""

import json
import sys

import numpy as np

from strobe_dll import codes, measure, spice

CELLS = 3
BANDS = range(4)
STEPS = codes.STEPS
LEAD_S = 200e-12
EDGE_S = 18e-12
# step ceilings of this bench's own runs; the model bench measures the interpolator at 1 ps
MAX_STEP_S = 1.5e-12
PROBE_STEP_S = 2e-12

# The odd pair takes the steering of code 8 (a = tap 2, b = tap 1), the even pair that of code 0.
PAIRS = {"even": codes.steering(0, CELLS), "odd": codes.steering(STEPS, CELLS)}

NODES = ["wck", "tap_a", "tap_b", "y", "out"]
CHANGE_CLEAR_S = (15e-12, 30e-12)


def schedule():
    """(pair, weight, measured) for each WCK cycle of a run; one settling cycle starts each pair."""
    cycles = []
    for pair in PAIRS:
        cycles.append((pair, 0, False))
        cycles += [(pair, weight, True) for weight in range(STEPS + 1)]
    return cycles


def probe_schedule():
    return [(pair, 0, measured) for pair in PAIRS for measured in (False, True)]




def deck(env, band, cycles, offsets, tail=1.0, max_step=1e-12):
    """The run ends tail periods after the start of its last cycle."""
    period = env.period
    starts = [LEAD_S + index * period for index in range(len(cycles))]
    changes = [start + offsets[pair] for start, (pair, _, _) in zip(starts, cycles)]

    bits = {}
    for index in range(STEPS):
        bits[f"w{index}"] = [(time, int(index < weight)) for time, (_, weight, _) in zip(changes, cycles)]
    for cell in range(CELLS):
        bits[f"t{cell}"] = [(time, PAIRS[pair].turn[cell]) for time, (pair, _, _) in zip(changes, cycles)]
        bits[f"e{cell}"] = [(time, PAIRS[pair].enable[cell]) for time, (pair, _, _) in zip(changes, cycles)]
    bits["band0"] = [(0.0, band & 1)]
    bits["band1"] = [(0.0, band >> 1)]

    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    lines.append(f"Vwck wck_src 0 PULSE(0 {{vdd}} {LEAD_S:.6e} {EDGE_S:.3e} {EDGE_S:.3e} "
                 f"{period / 2 - EDGE_S:.6e} {period:.6e})")
    lines.append("Rwck wck_src wck {200*rscale}")
    for name, points in bits.items():
        lines.append(f"V{name} {name}_src 0 {spice.pwl(points, env.vdd)}")
        lines.append(f"R{name} {name}_src {name} {{200*rscale}}")

    lines += [
        "",
        "* coarse line, tap a from chain A and tap b from chain B",
        "X0 wck vdd vss f0 ca1 tap_a cb1 tap_b e0 t0 band0 band1 vdd vss dcell0",
        "X1 f0 f1 cb2 cb1 ca2 ca1 e1 t1 band0 band1 vdd vss dcell",
        "X2 f1 f2 vdd ca2 vss cb2 e2 t2 band0 band1 vdd vss dcell",
        "",
        "* interpolator and strobe buffer with the strobe load",
        "Xi tap_a tap_b w0 w1 w2 w3 w4 w5 w6 w7 y vdd vss dcei",
        "Xb y out vdd vss strobe_buf",
        "Cload out vss {20f*cscale}",
        "",
    ]
    stop = starts[-1] + tail * period
    # uic skips the operating point, which fails at ff -40 C (the models return NaN there); the lead cycle
    # lets every node settle before the first edge.
    lines += [".option klu", f".tran 1p {stop:.6e} 0 {max_step:.4g} uic"]
    lines.append(spice.control(spice.wrdata_line("edges.txt", [f"v({name})" for name in NODES])))
    return "\n".join(lines), starts, changes


def change_offsets(table, starts, level):
    """Middle of the quiet gap before each pair's rising window, from WCK, found in a probe run.

    A weight change is hitless only while both taps are static and y has settled, and where that gap sits
    depends on the band, the pair and the corner.
    """
    time = table["time"]
    late = [measure.crossings(time, table[name], level, edge)
            for name, edge in (("tap_a", "fall"), ("tap_b", "fall"), ("y", "rise"))]
    early = [measure.crossings(time, table[name], level, "rise") for name in ("tap_a", "tap_b")]
    offsets = {}
    for index, (pair, _, measured) in enumerate(probe_schedule()):
        if not measured:
            continue
        start = starts[index]
        opens = max(edges[(edges > start - starts[1] + starts[0]) & (edges < start)].max() for edges in late)
        closes = min(edges[edges > start].min() for edges in early)
        # check_changes wants no edge within `before` ahead of a change or `after` behind it: the change
        # goes where the spare time of the gap is split evenly on both sides
        before, after = CHANGE_CLEAR_S
        spare = closes - opens - before - after
        if spare < 0:
            raise spice.SimulationError(f"the {pair} pair leaves only {(closes - opens) * 1e12:.1f} ps "
                                        "between edges for a weight change")
        offsets[pair] = opens + before + spare / 2 - start
    return offsets


def check_changes(table, changes, level):
    """Fail if a weight change before a measured cycle falls on an edge of the taps or of y."""
    edges = []
    for name in ("tap_a", "tap_b", "y"):
        for edge in ("rise", "fall"):
            edges.append(measure.crossings(table["time"], table[name], level, edge))
    edges = np.sort(np.concatenate(edges))
    before, after = CHANGE_CLEAR_S
    for change, (_, _, measured) in zip(changes, schedule()):
        near = edges[(edges > change - before) & (edges < change + after)]
        if measured and near.size:
            raise spice.SimulationError(f"a weight change at {change * 1e12:.1f} ps lands on an edge at "
                                        f"{near[0] * 1e12:.1f} ps")


def curves(table, starts, level):
    """Delay from WCK to the strobe, by pair and edge, for each weight of the measured cycles."""
    period = starts[1] - starts[0]
    found = {}
    for edge in ("rise", "fall"):
        reference = measure.crossings(table["time"], table["wck"], level, edge)
        reference = reference[reference > LEAD_S / 2]
        output = measure.crossings(table["time"], table["out"], level, edge)
        if reference.size != len(starts):
            raise spice.SimulationError(f"{reference.size} WCK {edge} edges for {len(starts)} cycles")
        delay = {}
        for index, (pair, weight, measured) in enumerate(schedule()):
            if not measured:
                continue
            following = output[(output > reference[index]) & (output < reference[index] + period)]
            if following.size != 1:
                raise spice.SimulationError(f"{following.size} strobe {edge} edges in cycle {index}")
            delay.setdefault(pair, []).append(following[0] - reference[index])
        for pair, values in delay.items():
            found[pair, edge] = np.array(values)
    return found


def summary(curves_by_band):
    """Figures over every band, pair and edge; curves are delays against weight 0..8."""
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
    """Largest fine step of each band in ps, over both pairs and both edges; keys are (band, pair, edge)."""
    found = {}
    for (band, _, _), curve in curves.items():
        step = float(np.max(np.abs(measure.steps(curve)["step"])))
        found[band] = max(found.get(band, 0.0), step)
    if not found:
        raise ValueError("no curves")
    return {f"step_max_b{band}_ps": value * 1e12 for band, value in sorted(found.items())}


def probe(env, band, level, max_step=1e-12):
    # the offsets need only the first tap edges of the last cycle, which come within half a period
    body, starts, _ = deck(env, band, probe_schedule(), {pair: 0.0 for pair in PAIRS}, tail=0.5, max_step=max_step)
    run = spice.run(env, f"interp_probe{band}", body)
    return change_offsets(run.table("edges.txt", NODES), starts, level)


def code0_delay(table, starts, level):
    """Tap a to strobe, rising edges, in the first measured cycle of the even pair (weight 0)."""
    index = schedule().index(("even", 0, True))
    tap = measure.crossings(table["time"], table["tap_a"], level, "rise")
    out = measure.crossings(table["time"], table["out"], level, "rise")
    tap = tap[(tap > starts[index]) & (tap < starts[index + 1])]
    if tap.size != 1:
        raise spice.SimulationError(f"{tap.size} rising edges of tap a in the code-0 cycle")
    return float(measure.delays(tap, out)[0])


def main():
    env = spice.Env.from_environment()
    level = env.vdd / 2
    found = {}
    for band in BANDS:
        offsets = probe(env, band, level, PROBE_STEP_S)
        body, starts, changes = deck(env, band, schedule(), offsets, max_step=MAX_STEP_S)
        run = spice.run(env, f"interp_band{band}", body)
        table = run.table("edges.txt", NODES)
        check_changes(table, changes, level)
        for (pair, edge), curve in curves(table, starts, level).items():
            found[band, pair, edge] = curve
            result = measure.steps(curve)
            print(f"band {band} {pair} {edge}: lsb {result['lsb'] * 1e12:.2f} ps, "
                  f"dnl {np.max(np.abs(result['dnl'])):.3f}, inl {np.max(np.abs(result['inl'])):.3f}",
                  file=sys.stderr)
        if band == 0:
            delay = code0_delay(table, starts, level)

    record = {f"band{band} {pair} {edge}": [value * 1e12 for value in curve] for (band, pair, edge), curve in found.items()}
    (env.folder / "curves.json").write_text(json.dumps(record, indent=1))
    figures = summary(found)
    figures.update(largest_steps(found))
    figures["delay_ps"] = delay * 1e12
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "interp")
