"""Bench line: master delay range per band."""

from strobe_dll import codes, spice
from strobe_dll.measure import crossings

MASTER_CELLS = 17
SLAVE_CELLS = 5
BANDS = (0, 1, 2, 3)
LOW, HIGH = 0, codes.top_code(MASTER_CELLS)
EDGE_S = 18e-12
# The first launch waits for the power-up wave to leave the line. At 100 ps after the supply ramp the
# code-0 delays read 3.8 ps short on the master and 1.4 ps on the slave (tt). They keep drifting after
# 300 ps, so the lead is part of what they mean. A launch at 400 ps read 0.38 ps longer (tt, band 3).
LEAD_S = 300e-12
SECOND_LAUNCH = 3
FIRST_LIMIT_S = 0.75e-9
LONGEST_S = 1.1e-9
ARRIVED = 0.8
# The band decks take a 1.5 ps step ceiling, which lengthens the code-128 delays by under 1 ps. The
# insertion bench keeps 1 ps on the same deck.
CEILING_S = 1.5e-12
SEARCH_OFFSET = 8
RATES_HZ = (2.4e9, 3.2e9)


def schedule(period):
    """Launch times of the two measured WCK edges, the code change between them and the gate windows.

    One edge a code passes the entry gate, so the pairing of launched and arriving edges holds even when
    the delay spans several periods. The code changes once the first edge has left cell 0. The forward
    chain still carries the first pulse, which turns at the new cells and comes out one code-128 delay
    after its launch, so the second launch waits three periods and its window opens one code-0 delay after
    it. Two periods were not enough at ss in band 3, and at tt they shortened every code-128 delay by
    0.55 ps. Four lengthened the code-128 delay of band 3 by 0.41 ps at tt.
    """
    first = LEAD_S
    second = LEAD_S + SECOND_LAUNCH * period
    change = LEAD_S + 1.1 * period
    gate = [(0.0, 1), (first + 0.7 * period, 0), (second - 0.3 * period, 1), (second + 0.7 * period, 0)]
    return first, second, change, gate


def armed_periods(period, high_below):
    """Whole periods after the second launch from which a rising output ends the run: none in the first
    band, and within the band below's code-128 delay otherwise. The first edge's echo has passed by then,
    and the second edge is still in the line."""
    return 0 if high_below is None else int(high_below // period)


def control_bits(prefix, low, high, cells, change, enables=True):
    """Turn, enable and weight nets of one line as {net: [(time, level)]}, stepping from low to high.

    The enables of the high code hold from the start. Changing them on an idle line sends a transition
    down the forward chain and back through the new turn, which reaches the output as a pulse after
    about one line delay. At the low code the extra enabled cells carry no turn, and the code-0 delay
    moved by less than 0.3 ps at tt when this was introduced.
    """
    before, after = codes.steering(low, cells), codes.steering(high, cells)
    bits = {}
    for cell in range(cells):
        bits[f"{prefix}turn{cell}"] = [(0.0, before.turn[cell]), (change, after.turn[cell])]
        if enables:
            bits[f"{prefix}en{cell}"] = [(0.0, after.enable[cell])]
    for unit in range(codes.STEPS):
        bits[f"{prefix}w{unit}"] = [(0.0, before.weight[unit]), (change, after.weight[unit])]
    return bits


def deck(env, band, stop, armed=None):
    _, _, change, gate = schedule(env.period)
    bits = control_bits("m", LOW, HIGH, MASTER_CELLS, change)
    return paths_deck(env, band, gate, bits, False, stop, None if armed is None else SECOND_LAUNCH + armed,
                      CEILING_S)


def paths_deck(env, band, gate, bits, with_slave, stop, stop_after=None, ceiling=1e-12):
    """The master path and, with_slave, the slave path, launched from LEAD_S. With stop_after the run stops at
    the first rising master output that many periods after the first launch."""
    period = env.period
    first_text, period_text = f"{LEAD_S:.6e}", f"{period:.6e}"
    lines = ["Vdd vdd 0 PWL(0 0 40p {vdd})", "Vss vss 0 0", ""]
    lines.append(f"Vwck wck_src 0 PULSE(0 {{vdd}} {first_text} {EDGE_S:.3e} {EDGE_S:.3e} "
                 f"{period / 2 - EDGE_S:.6e} {period_text})")
    lines.append("Rwck wck_src wck {200*rscale}")
    lines.append(f"Vgate gate_src 0 {spice.pwl(gate, env.vdd, EDGE_S)}")
    lines.append("Rgate gate_src gate {200*rscale}")
    lines.append(f"Vband0 b0 0 {(band & 1) * env.vdd:.4g}")
    lines.append(f"Vband1 b1 0 {(band >> 1) * env.vdd:.4g}")

    # The code nets are ideal because they are still while an edge is in the line.
    for name, points in bits.items():
        lines.append(f"V{name} {name} 0 {spice.pwl(points, env.vdd, EDGE_S)}")

    master = " ".join([f"mturn{cell}" for cell in range(MASTER_CELLS)] + [f"men{cell}" for cell in range(MASTER_CELLS)]
                      + [f"mw{unit}" for unit in range(codes.STEPS)])
    lines += ["", "* master path, loaded by the feedback buffer",
              f"Xmaster wck gate vss {master} b0 b1 out vdd vss master_line",
              "Xfeedback out fb vdd vss ckbuf"]
    probes = ["v(wck)", "v(out)"]
    if with_slave:
        slave = " ".join([f"sturn{cell}" for cell in range(SLAVE_CELLS)] + [f"sw{unit}" for unit in range(codes.STEPS)])
        lines += ["", "* slave path, with a ckbuf standing in for the code register clock pin",
                  f"Xslave wck gate {slave} b0 b1 strobe vdd vss slave_line",
                  "Cstrobe strobe vss {20f*cscale}",
                  "Xregister strobe register_clock vdd vss ckbuf"]
        probes.append("v(strobe)")

    # uic skips the operating point, which does not converge on the full master path. The supply ramps
    # up in the lead time instead.
    lines += ["", ".option method=trap klu", f".tran 1p {stop:.6e} 0 {ceiling:.3e} uic"]
    # ngspice puts a timestep breakpoint at the time of a stop condition, and a new one moved code-128
    # delays by up to 0.05 ps. The condition therefore arms on a WCK rising edge, which is a breakpoint
    # already, computed from the numbers in the deck to merge with it.
    before = ["save " + " ".join(probes)]
    if stop_after is not None:
        edge = stop_after * float(period_text) + float(first_text)
        before.append(f"stop when time > {edge!r} when v(out) > {ARRIVED * env.vdd:.4g}")
    lines.append(spice.control(spice.wrdata_line("edges.txt", probes), before=before))
    return "\n".join(lines), probes


def path_waves(env, name, body, probes):
    """Run a paths deck; {"master": wave, "slave": wave} for the outputs probed, each wave as the
    (time, WCK, output, level) that launched_delays takes."""
    run = spice.run(env, name, body, includes=("master_line.sp", "slave_line.sp"))
    table = run.table("edges.txt", [probe[2:-1] for probe in probes])
    return {path: (table["time"], table["wck"], table[output], env.vdd / 2)
            for path, output in (("master", "out"), ("slave", "strobe")) if output in table}


def launched_delays(time, launch_wave, output_wave, level, windows, period):
    """Delay of each launched rising edge to the single output rising edge in its window.

    windows holds (launch, earliest, close) times. Output edges outside every window are ignored, which
    drops the glitch that a code change leaves on the idle line. A window with no edge or with two raises
    ValueError.
    """
    reference = crossings(time, launch_wave, level, "rise")
    output = crossings(time, output_wave, level, "rise")
    delays = []
    for launch, earliest, close in windows:
        near = reference[abs(reference - launch) < period / 4]
        if near.size != 1:
            raise ValueError(f"no single WCK edge near the launch at {launch * 1e12:.1f} ps")
        arrivals = output[(output > near[0] + earliest) & (output < close)]
        if arrivals.size != 1:
            raise ValueError(f"{arrivals.size} output edges follow the launch at {launch * 1e12:.1f} ps")
        delays.append(arrivals[0] - near[0])
    return delays


def run_band(env, band, limit, armed=None):
    """Master delays at codes 0 and 128. With armed periods the run stops once the second edge is out, and
    otherwise at the limit."""
    first, second, change, _ = schedule(env.period)
    stop = second + limit
    wave = path_waves(env, f"band{band}", *deck(env, band, stop, armed))["master"]
    low = launched_delays(*wave, [(first, 0.0, change)], env.period)[0]
    high = launched_delays(*wave, [(second, low, stop)], env.period)[0]
    return low, high


def chosen_band(low_by_band, high_by_band, period):
    """The band that the band search takes at a period, or -1 if none reaches it.

    The search takes the fastest band whose delay at the top code less SEARCH_OFFSET is at least the
    period. That delay is read off the straight line between codes 0 and 128.
    """
    if not low_by_band or sorted(low_by_band) != sorted(high_by_band):
        raise ValueError("codes 0 and 128 need the same bands")
    for band in sorted(low_by_band):
        low, high = low_by_band[band], high_by_band[band]
        if low + (high - low) * (HIGH - SEARCH_OFFSET) / HIGH >= period:
            return band
    return -1


def summary(low_by_band, high_by_band):
    """Figures in ps from delays in seconds, keyed by band, at codes 0 and 128."""
    bands = sorted(low_by_band)
    if not bands or sorted(high_by_band) != bands:
        raise ValueError("codes 0 and 128 need the same bands")
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"bands {bands} are not adjacent")
    delays = [*low_by_band.values(), *high_by_band.values()]
    figures = {
        "dmin_ps": min(delays) * 1e12,
        "dmax_ps": max(delays) * 1e12,
    }
    if len(bands) > 1:
        figures["overlap_ps"] = min(high_by_band[band] - low_by_band[band + 1] for band in bands[:-1]) * 1e12
    for band in bands:
        figures[f"q{band}_ps"] = (high_by_band[band] - low_by_band[band]) / HIGH * 1e12
        figures[f"dm0_{band}_ps"] = low_by_band[band] * 1e12
        figures[f"dm128_{band}_ps"] = high_by_band[band] * 1e12
    for rate in RATES_HZ:
        figures[f"band_{rate / 1e6:.0f}mhz"] = float(chosen_band(low_by_band, high_by_band, 1 / rate))
    return figures


def measure(env, bands=BANDS):
    """Master delay at codes 0 and 128 for each band, as figures in ps."""
    low, high = {}, {}
    for band in bands:
        armed = armed_periods(env.period, high.get(band - 1))
        # a run that stops on the wrong edge is repeated at full length
        try:
            low[band], high[band] = run_band(env, band, LONGEST_S, armed)
        except ValueError:
            low[band], high[band] = run_band(env, band, LONGEST_S)
    return summary(low, high)


def main():
    env = spice.Env.from_environment()
    figures = measure(env)
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "line")
