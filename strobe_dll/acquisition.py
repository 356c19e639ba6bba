"""Acquisition decisions on transistors: the divider launches one WCK edge an update into the master path and
the detector samples it one period later."""

import sys
from dataclasses import dataclass

import numpy as np

from strobe_dll import codes, line, measure, spice

MASTER_CELLS = 17
TOP = codes.top_code(MASTER_CELLS)
CYCLES = 8
EDGE_S = 18e-12
RESET_CYCLES = 1
CHANGE_CYCLE = 6.25
GUARD = 1.5
LONG_TARGET = 2.0
SETTLED = 0.1
STILL_CYCLES = 1
# the last decision is read this many periods after its launch, half a period after the retiming edge
LAST_READ = 2
MAX_STEPS_S = (2e-12, 1e-12)
BENCHES = spice.ROOT / "benches"
PROBES = ["wck", "ref", "fb", "up", "uclk"]


@dataclass(frozen=True)
class Launch:
    band: int
    code: int


@dataclass(frozen=True)
class Decision:
    launch: float
    skew: float
    up: int
    settled: int


def update_start(period, update):
    """Midpoint of the WCK source's rising edge that starts an update; update 0 follows reset release."""
    return period / 4 + EDGE_S / 2 + (RESET_CYCLES + CYCLES * update) * period


def crossing(low, high, delay_low, delay_high, target):
    """Code at which a delay reaches a target, interpolated between two codes."""
    if not delay_high > delay_low:
        raise ValueError(f"the delay does not lengthen from code {low} to code {high}")
    return low + (target - delay_low) / (delay_high - delay_low) * (high - low)


def long_launch(band, dm0, dm_top, period):
    """A launch near two periods in the band if it reaches that far, else at the top code of band 3."""
    if dm_top >= LONG_TARGET * period:
        return Launch(band, int(round(crossing(0, TOP, dm0, dm_top, LONG_TARGET * period))))
    return Launch(3, TOP)


def plan(band, centre, last):
    """The codes set before the first launch, and the long launch, then launches in the band at the nearest
    code on each side of the period that clears its estimate by GUARD, short first. The long launch goes
    first, so the run can end soon after the last decision, which comes a period after its launch.

    A skew moved by up to 0.35 ps with the codes set before its launch, most at ff with the code held at
    power-up and at ss with the code just before. The line therefore powers up at the code below the short
    launch and takes the code above the long launch during reset, so that each launch near the period
    follows a code on the other side of it.
    """
    short = int(np.floor(centre - GUARD))
    long = int(np.ceil(centre + GUARD))
    if short < 1 or long + 1 > TOP:
        raise ValueError(f"band {band} reaches the period at code {centre:.1f}, too near the end of the line")
    return [Launch(band, short - 1), Launch(band, long + 1)], [last, Launch(band, short), Launch(band, long)]


def quiet_starts(period, count):
    """Times from which the line must be still before each launch, which are also the code changes."""
    return [update_start(period, update - 1) + CHANGE_CYCLE * period for update in range(1, count + 1)]


def vectors(env, lead, launches, max_step):
    """Code and band sources for the two lead codes, set at power-up and half a period later, and launches in
    updates 1, 2 and on, the transient and the probes. Nothing is measured before update 1.

    The enables of the longest code are held from the start, since turning a cell on at an idle line sends an
    edge down the forward chain that comes back out like a launch. Turn, weight and band bits change in the
    quiet end of the update before their launch. A change of tap can still send a short pulse to fb, which
    must be over a cycle before the launch.
    """
    period = env.period
    times = [0.0, period / 2, *quiet_starts(period, len(launches))]
    settings = [*lead, *launches]

    bits = {f"b{bit}": [(time, (setting.band >> bit) & 1) for time, setting in zip(times, settings)]
            for bit in range(2)}
    enable = codes.steering(max(setting.code for setting in settings), MASTER_CELLS).enable
    steering = [codes.steering(setting.code, MASTER_CELLS) for setting in settings]
    for cell in range(MASTER_CELLS):
        bits[f"mturn{cell}"] = [(time, steer.turn[cell]) for time, steer in zip(times, steering)]
        bits[f"men{cell}"] = [(0.0, enable[cell])]
    for unit in range(codes.STEPS):
        bits[f"mw{unit}"] = [(time, steer.weight[unit]) for time, steer in zip(times, steering)]

    stop = update_start(period, len(launches)) + (1 + LAST_READ + 0.25) * period
    lines = ["", wck_source(period, period / 4), "", "* master codes and band"]
    lines += [f"V{name} {name} 0 {spice.pwl(points, env.vdd, EDGE_S)}" for name, points in bits.items()]
    lines += ["", f".tran 1p {stop:.6e} 0 {max_step:.3e} uic",
              spice.control(spice.wrdata_line("acquisition.txt", [f"v({name})" for name in PROBES]))]
    return "\n".join(lines)


def wck_source(period, delay):
    return (f"Vwck wck_source 0 PULSE(0 {{vdd}} {delay:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {period / 2 - EDGE_S:.6e} "
            f"{period:.6e})")


def deck(part, body):
    return (BENCHES / "acquisition.sp").read_text() + (BENCHES / part).read_text() + body


def run_stepped(env, name, part, body):
    """Run a deck at the longest maximum step that gets through. A 2 ps step halves the CPU time against 1 ps,
    and the 1 ps run is kept for a deck that still stops with a time step too small."""
    return spice.run_stepped(env, name, lambda max_step: deck(part, body(max_step)), MAX_STEPS_S,
                             includes=("master_line.sp",))


def simulate(env, lead, launches):
    def body(max_step):
        return vectors(env, lead, launches, max_step)

    run = run_stepped(env, "acquisition", "acquisition_divider.sp", body)
    table = run.table("acquisition.txt", [f"v({probe})" for probe in PROBES])
    return {key.removeprefix("v(").removesuffix(")"): values for key, values in table.items()}


def rises(table, name, vdd):
    return measure.crossings(table["time"], table[name], vdd / 2, "rise")


def level(table, name, when, vdd):
    """Logic level of a probe at a time; a level between the rails fails."""
    value = np.interp(when, table["time"], table[name])
    if SETTLED * vdd < value < (1 - SETTLED) * vdd:
        raise ValueError(f"{name} is {value:.3f} V at {when * 1e12:.1f} ps, between the rails")
    return int(value > vdd / 2)


def decisions(table, vdd, quiet, release, period):
    """Each launched edge paired with its arrival at fb, the reference edge one period later and up at the
    next update.

    Update 0 starts at the first uclk rise after reset release and the launches are in updates 1 and on. The
    launch is the first WCK rising edge after uclk rises, which starts cycle 1. Its arrival is the only fb
    rising edge from the launch to the next quiet start. fb must be low and still for STILL_CYCLES before the
    launch, and the edges that a code change sends out earlier in the quiet stretch are counted. up is read
    at the next uclk rise, as the logic takes it, and after the last launch, where the run ends sooner, at
    LAST_READ periods from the launch, which also closes that launch's window.
    """
    wck, ref, fb, uclk = (rises(table, name, vdd) for name in ("wck", "ref", "fb", "uclk"))
    fb_edges = np.sort(np.concatenate([fb, measure.crossings(table["time"], table["fb"], vdd / 2, "fall")]))
    uclk = uclk[uclk > release]
    count = len(quiet)
    if uclk.size < count + 1:
        raise ValueError(f"uclk rose {uclk.size} times after reset, {count + 1} needed")

    found = []
    for index in range(count):
        update = index + 1
        after = wck[wck > uclk[update]]
        if after.size < 2:
            raise ValueError(f"no launch in update {update}")
        launch, sample = after[0], after[1]
        still = launch - STILL_CYCLES * period
        if np.any((fb_edges > still) & (fb_edges < launch)) or level(table, "fb", launch, vdd):
            raise ValueError(f"fb moved in the cycle before the launch of update {update}")
        settled = int(np.sum((fb_edges > quiet[index]) & (fb_edges <= still)))

        if index + 1 < count:
            close, read = quiet[index + 1], uclk[update + 1]
        else:
            close = read = launch + LAST_READ * period
            if table["time"][-1] < read:
                raise ValueError(f"the run ends before the decision of update {update} is read")
        arrivals = fb[(fb > launch) & (fb < close)]
        if arrivals.size != 1:
            raise ValueError(f"{arrivals.size} fb rising edges follow the launch of update {update}")
        reference = ref[ref > sample]
        if reference.size == 0:
            raise ValueError(f"no reference edge after the launch of update {update}")
        up = level(table, "up", read, vdd)
        found.append(Decision(launch, arrivals[0] - reference[0], up, settled))
    return found


def local_step(launched, skews):
    """Fine step in the run, as the slope of arrival against code."""
    launched, skews = np.asarray(launched, dtype=float), np.asarray(skews, dtype=float)
    if launched.size != skews.size or np.unique(launched).size < 2:
        raise ValueError(f"{launched.size} codes against {skews.size} skews, two different codes needed")
    step = np.polyfit(launched, skews, 1)[0]
    if not step > 0:
        raise ValueError(f"the delay does not lengthen with the code ({step * 1e12:.2f} ps a code)")
    return step


def judge(skews, ups, step):
    """Correctness of every decision more than half a step from the period, and the nearest judged skew on
    each side of it."""
    skews = np.asarray(skews, dtype=float)
    ups = np.asarray(ups)
    if skews.size == 0 or skews.size != ups.size or not np.all(np.isfinite(skews)):
        raise ValueError(f"{skews.size} skews against {ups.size} decisions")
    if not np.all(np.isin(ups, (0, 1))):
        raise ValueError("a decision is neither 0 nor 1")
    if not step > 0:
        raise ValueError(f"fine step {step} is not positive")
    judged = np.abs(skews) > step / 2
    short = skews[judged & (skews < 0)]
    long = skews[judged & (skews > 0)]
    if short.size == 0 or long.size == 0:
        raise ValueError("the judged launches do not lie on both sides of the period")
    correct = np.all(ups[judged] == (skews[judged] <= 0))
    return {"correct": int(correct), "judged": int(judged.sum()),
            "short_margin_ps": -short.max() * 1e12, "long_margin_ps": long.min() * 1e12}


def launch_skews(table, vdd, windows, period):
    """Arrival at fb of each launched edge less the reference edge one period after its launch, for launch
    windows as in the line bench."""
    time = table["time"]
    delays = line.launched_delays(time, table["wck"], table["fb"], vdd / 2, windows, period)
    wck, ref = rises(table, "wck", vdd), rises(table, "ref", vdd)
    skews = []
    for (launch, _, _), delay in zip(windows, delays):
        launched = wck[np.argmin(np.abs(wck - launch))]
        reference = ref[ref > launched + period / 2]
        if reference.size == 0:
            raise ValueError(f"no reference edge after the launch at {launch * 1e12:.1f} ps")
        skews.append(launched + delay - reference[0])
    return skews


def gated_skews(env, name, band, low, high, limit, enable_code, armed=False):
    """Skew at the detector pins in a band at two codes, with the entry gate opened for one edge a code as in
    the line bench and the enables of enable_code, as in the acquisition run.

    When armed, the run ends at the first fb rise past line.ARRIVED from a quarter period after the second
    launch's reference edge. The first edge and its echo have left the line by then.
    """
    period = env.period
    first, second, change, gate = line.schedule(period)
    stop = second + limit
    lines = ["", wck_source(period, first), f"Vgate gate_source 0 {spice.pwl(gate, env.vdd, EDGE_S)}",
             f"Vb0 b0 0 {(band & 1) * env.vdd:.4g}", f"Vb1 b1 0 {(band >> 1) * env.vdd:.4g}"]
    bits = line.control_bits("m", low, high, MASTER_CELLS, change, enables=False)
    enable = codes.steering(enable_code, MASTER_CELLS).enable
    bits.update({f"men{cell}": [(0.0, enable[cell])] for cell in range(MASTER_CELLS)})
    lines += [f"V{net} {net} 0 {spice.pwl(points, env.vdd, EDGE_S)}" for net, points in bits.items()]

    before = []
    if armed:
        before.append(f"stop when v(fb) > {line.ARRIVED * env.vdd:.4g} when time > {second + 1.25 * period:.6e}")

    def body(max_step):
        probes = spice.wrdata_line("gated.txt", ["v(wck)", "v(ref)", "v(fb)"])
        return "\n".join(lines + ["", f".tran 1p {stop:.6e} 0 {max_step:.3e} uic",
                                   spice.control(probes, before=before)])

    run = run_stepped(env, name, "acquisition_gate.sp", body)
    table = run.table("gated.txt", ["wck", "ref", "fb"])
    low_skew = launch_skews(table, env.vdd, [(first, 0.0, change)], period)[0]
    high_skew = launch_skews(table, env.vdd, [(second, low_skew + period, stop)], period)[0]
    return low_skew, high_skew


def band_range(env, band):
    """Skews at codes 0 and TOP; a run that stops on the wrong edge is repeated at full length."""
    try:
        return gated_skews(env, f"gated_band{band}", band, 0, TOP, line.FIRST_LIMIT_S, TOP, armed=True)
    except ValueError:
        return gated_skews(env, f"gated_band{band}", band, 0, TOP, line.LONGEST_S, TOP)


def nominal(env):
    """The band that the band search takes, the code at which it reaches the period and the long launch. Each
    band from the fastest is run over its whole range until one is taken.

    The code comes from a straight line through codes 0 and TOP. The acquisition run measures the skew of
    every launch itself, so the estimate only has to place the launches GUARD clear of the period.
    """
    period = env.period
    for band in line.BANDS:
        skew0, skew_top = band_range(env, band)
        if line.chosen_band({band: skew0 + period}, {band: skew_top + period}, period) == band:
            break
    else:
        raise ValueError("no band reaches the period")
    last = long_launch(band, skew0 + period, skew_top + period, period)
    centre = crossing(0, TOP, skew0, skew_top, 0.0)
    print(f"nominal: band {band} reaches the period at code {centre:.2f} over its range", file=sys.stderr)
    return band, centre, last


def report(launches, found, step):
    print(f"{'band':>4} {'code':>4} {'Dm-T ps':>8} {'up':>3} {'expected':>8} {'settled':>7}", file=sys.stderr)
    for launch, decision in zip(launches, found):
        expected = "-" if abs(decision.skew) <= step / 2 else str(int(decision.skew <= 0))
        print(f"{launch.band:>4} {launch.code:>4} {decision.skew * 1e12:>8.2f} {decision.up:>3} {expected:>8} "
              f"{decision.settled:>7}", file=sys.stderr)


def main():
    env = spice.Env.from_environment()
    lead, launches = plan(*nominal(env))
    nominal_cpu = spice.child_cpu()
    table = simulate(env, lead, launches)
    found = decisions(table, env.vdd, quiet_starts(env.period, len(launches)), RESET_CYCLES * env.period,
                      env.period)
    step = local_step([launch.code for launch in launches[1:]], [decision.skew for decision in found[1:]])
    report(launches, found, step)

    figures = judge([decision.skew for decision in found], [decision.up for decision in found], step)
    figures["step_ps"] = step * 1e12
    figures["long_ratio"] = 1 + found[0].skew / env.period
    figures["nominal_cpu_s"] = nominal_cpu
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "acquisition")
