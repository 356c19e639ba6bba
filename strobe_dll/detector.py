"""Bang-bang detector bench: decision threshold in tracking and in acquisition, and the time to resolve."""

import numpy as np

from strobe_dll import measure, spice

EDGE = 17e-12
SELECT_DELAY = 20e-12
# An update here is two cycles, not the logic's eight. The decision depends only on the cycle ahead of the
# select, which repeats the skew in tracking and leaves fb low in acquisition.
CYCLES = 2
SELECT_CYCLE = 1
# the launched fb stays high past the sample window and the retiming edge, and falls before the next update
HIGH_CYCLES = 0.75
COARSE = np.arange(-12, 12.5, 4) * 1e-12
# the stand-in strobe driver delays fb by about 27 ps at tt, and more at ss, so one update at this lead
# measures the offset from the fb source to the buffer input before the sweep is placed
DRIVER_LEAD = -27e-12
# the threshold is bracketed to 0.04 ps, so it and the resolve skews placed on it hold to 0.02 ps
FINE_STEP = 0.04e-12
NEARBY_STEP = 0.15e-12
GUARD = 6e-12
RESOLVE_SKEW = 1e-12
# The guard update sets the latch, and the next two flip it in their first cycle. The select must have
# ended a cycle before a flip, because the mux load slows the flip by about 5 ps. The second flip follows a
# whole eight-cycle update in the other state, because the latch flips about 0.2 ps sooner after a shorter
# one.
RESOLVE_CYCLES = (3, 8, 2)
FLIPS = (3, 11)
PROBES = ["wck", "fb_line", "ref", "fb", "up", "xdetector.hold"]


def interleave(skews):
    """Skews ordered from both ends inwards, so neighbouring updates mostly fall on opposite sides."""
    ordered = sorted(skews)
    picked = []
    while ordered:
        picked.append(ordered.pop(0))
        if ordered:
            picked.append(ordered.pop())
    return picked


def threshold(skews, decisions):
    """Skew at which the decision turns from up (fb early) to down."""
    return measure.switch_point(skews, decisions, 1)

def edge_times(period, cycles):
    """Midpoint times of the WCK source's rising edges."""
    return period / 4 + EDGE / 2 + period * np.arange(cycles + 1)


def pwl(name, plus, minus, points):
    # at six digits the source times of a 20 ns deck fall on a 0.1 ps grid
    body = " ".join(f"{time:.9g} {level}" for time, level in points)
    return f"{name} {plus} {minus} pwl({body})"


def pulse(start, stop, low, high):
    """Points of one pulse whose edges cross midway at start and stop."""
    return [(start - EDGE / 2, low), (start + EDGE / 2, high), (stop - EDGE / 2, high), (stop + EDGE / 2, low)]


def deck(env, mode, skews, lengths=None):
    """One update for every skew, of CYCLES WCK cycles unless lengths gives each its own. The fb source is
    inverted by the stand-in strobe driver."""
    period = env.period
    if lengths is None:
        lengths = [CYCLES] * len(skews)
    starts = np.concatenate([[0], np.cumsum(lengths)]).astype(int)
    edges = edge_times(period, starts[-1])

    vdd = env.vdd
    fb_points = [(0, vdd)]
    sel_points = [(0, 0)]
    for skew, first, end in zip(skews, starts, starts[1:]):
        chosen = first + SELECT_CYCLE
        if mode == "tracking":
            for cycle in range(first, end):
                fb_points += pulse(edges[cycle] + skew, edges[cycle] + skew + period / 2, vdd, 0)
        else:
            rise = edges[chosen] + skew
            fb_points += pulse(rise, rise + HIGH_CYCLES * period, vdd, 0)
        sel_points += pulse(edges[chosen] + SELECT_DELAY, edges[chosen + 1] + SELECT_DELAY, 0, vdd)

    stop = edges[starts[-1]] - EDGE
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vwck wck_source 0 pulse(0 {{vdd}} {period / 4:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} "
        f"{period:.6g})",
        "Rwck wck_source wck {200*rscale}",
        "Xreference wck ref vdd 0 ckbuf",
        "",
        "* stand-in for the master strobe_buf and its 20 fF",
        pwl("Vfb", "fb_source", "0", fb_points),
        "Rfb fb_source fb_gate {200*rscale}",
        "Nfbp fb_line fb_gate vdd vdd pmos_slvt nfin=8",
        "Nfbn fb_line fb_gate 0 0 nmos_slvt nfin=8",
        "Cstrobe fb_line 0 {20f*cscale}",
        "Xfeedback fb_line fb vdd 0 ckbuf",
        "",
        pwl("Vsel", "sel_source", "0", sel_points),
        "Rsel sel_source sel {200*rscale}",
        "Xdetector ref fb wck sel up vdd 0 bbpd",
        "",
        "* logic input pin and its wire",
        "Cup up 0 {1f*cscale}",
        "",
        ".option method=trap",
        f".tran 1p {stop:.6g} 0 1p",
        spice.control(spice.wrdata_line("detector.txt", [f"v({name})" for name in PROBES])),
    ]
    return "\n".join(lines)


def simulate(env, name, mode, skews, lengths=None):
    run = spice.run(env, name, deck(env, mode, skews, lengths))
    table = run.table("detector.txt", [f"v({name})" for name in PROBES])
    return {name.removeprefix("v(").removesuffix(")"): values for name, values in table.items()}


def nearest(times, when):
    index = np.argmin(np.abs(times - when))
    return times[index]


def decisions(table, mode, count, period, vdd):
    """Skew at the buffer inputs and at the detector pins, and the decision, for every update."""
    time = table["time"]
    level = vdd / 2
    wck = measure.crossings(time, table["wck"], level, "rise")
    fb_line = measure.crossings(time, table["fb_line"], level, "rise")
    ref = measure.crossings(time, table["ref"], level, "rise")
    fb = measure.crossings(time, table["fb"], level, "rise")
    up_edges = np.sort(np.concatenate([measure.crossings(time, table["up"], level, edge)
                                       for edge in ("rise", "fall")]))
    if wck.size < count * CYCLES:
        raise spice.SimulationError(f"{mode}: {wck.size} WCK edges for {count} updates")

    found = []
    for update in range(count):
        edge = wck[update * CYCLES + SELECT_CYCLE]
        sampled = edge + period / 2
        moves = [change for change in up_edges if edge < change < edge + period * CYCLES - period / 2]
        if any(not sampled < change < sampled + period / 4 for change in moves):
            raise spice.SimulationError(f"{mode}: up moved outside its retiming edge in update {update}")
        end = edge + (CYCLES - SELECT_CYCLE) * period - period / 4
        decision = int(np.interp(end, time, table["up"]) > level)
        input_skew = nearest(fb_line, edge) - edge
        reference_pin = nearest(ref, edge)
        found.append((input_skew, nearest(fb, reference_pin) - reference_pin, decision))
    return found


def resolve(env, name, guard, first, second):
    """The resolve deck's table: the latch set at the guard skew, then flipped at the other two."""
    return simulate(env, name, "tracking", [guard, first, second], RESOLVE_CYCLES)


def resolve_time(table, period, vdd, cycles):
    """Reference pin rising to the hold latch output crossing midway, the slowest of the listed cycles, each
    of which must flip the latch."""
    time = table["time"]
    level = vdd / 2
    ref = measure.crossings(time, table["ref"], level, "rise")
    hold = np.sort(np.concatenate([measure.crossings(time, table["xdetector.hold"], level, edge)
                                   for edge in ("rise", "fall")]))
    times = []
    for cycle in cycles:
        start = ref[ref > period * cycle][0]
        after = hold[(hold > start) & (hold < start + period)]
        if after.size == 0:
            raise spice.SimulationError(f"the hold latch did not flip in cycle {cycle}")
        times.append(after[0] - start)
    return max(times)


def sweep(env, name, mode, skews):
    table = simulate(env, name, mode, interleave(skews))
    return decisions(table, mode, len(skews), env.period, env.vdd)


def bracket(found):
    """The nearest skews either side of the flip, at the buffer inputs."""
    early = max(skew for skew, _, decision in found if decision == 1)
    late = min(skew for skew, _, decision in found if decision == 0)
    return early, late


def refine(env, mode, found, shift):
    """Three more skews inside the bracket a run until it is no wider than one fine step."""
    rounds = 0
    while np.subtract(*reversed(bracket(found))) > 1.01 * FINE_STEP:
        early, late = bracket(found)
        inside = early + (late - early) * np.arange(1, 4) / 4
        found += sweep(env, f"{mode}_{rounds}", mode, list(inside + shift))
        rounds += 1
        if rounds > 6:
            raise spice.SimulationError(f"{mode}: the bracket did not close")
    return found


def split(found):
    inputs, pins, decided = zip(*found)
    return threshold(inputs, decided), threshold(pins, decided)


def main():
    env = spice.Env.from_environment()
    figures = {}

    calibration = sweep(env, "calibration", "tracking", [DRIVER_LEAD])
    shift = DRIVER_LEAD - calibration[0][0]
    coarse = calibration + sweep(env, "tracking", "tracking", list(COARSE + shift))
    tracking, pins = split(refine(env, "tracking", coarse, shift))

    centre = tracking + shift
    table = resolve(env, "resolve", centre + GUARD, centre - RESOLVE_SKEW, centre + RESOLVE_SKEW)
    figures["resolve_ps"] = resolve_time(table, env.period, env.vdd, FLIPS) * 1e12

    nearby = NEARBY_STEP * (np.arange(-3, 3) + 0.5)
    acquisition = sweep(env, "acquisition", "acquisition", [centre - GUARD, centre + GUARD] + list(centre + nearby))

    # A launch after a cycle with fb low leaves the driver up to 0.16 ps slower than in tracking (ss), so the
    # refine takes its offset from the first update, which carries the lowest skew.
    launch_shift = centre - GUARD - acquisition[0][0]
    acquired, _ = split(refine(env, "acquisition", acquisition, launch_shift))

    figures["offset_ps"] = tracking * 1e12
    figures["acq_threshold_ps"] = acquired * 1e12
    figures["mode_gap_ps"] = abs(acquired - tracking) * 1e12
    figures["pin_offset_ps"] = pins * 1e12
    figures["buffer_mismatch_ps"] = (pins - tracking) * 1e12
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "bbpd")
