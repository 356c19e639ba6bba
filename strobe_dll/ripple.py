"""Slave line and strobe buffer under supply ripple: the strobe delay's peak-to-peak shift over a ripple
period."""

import math

import numpy as np

from strobe_dll import codes, measure, noise, spice

RIPPLE_PP = 14e-3
RIPPLE_HZ = 100e6
# the ripple's phase counts from here on the WCK time base
RIPPLE_START = 1e-9
# each window deck reads its first edge this long after power-up
LEAD = 0.3e-9
SLAVE_CELLS = 5
# supply peak and trough, as fractions of the ripple period
EXTREMES = {"peak": 0.25, "trough": 0.75}
SIDE_EDGES = 1


def window(period, extreme):
    """(skipped, first, count) for the WCK edges about a supply extreme.

    The delay follows the supply within a WCK period, so the extreme delays lie at the edges nearest the
    supply's peak and trough. Each window deck therefore starts `skipped` whole periods into the ripple
    with the supply at its phase there, settles for LEAD, and reads `count` edges from its own edge
    `first` on.
    """
    centre = round((RIPPLE_START + extreme / RIPPLE_HZ - period / 4) / period)
    first = math.ceil((LEAD - period / 4) / period)
    return centre - SIDE_EDGES - first, first, 2 * SIDE_EDGES + 1


def supply(skipped, period):
    """The rippled supply of a deck that starts `skipped` periods into a ripple starting at RIPPLE_START."""
    start = skipped * period
    delay = max(RIPPLE_START - start, 0.0)
    phase = 360 * RIPPLE_HZ * max(start - RIPPLE_START, 0.0)
    return f"sin({{vdd}} {RIPPLE_PP / 2:.4g} {RIPPLE_HZ:.4g} {delay:.6g} 0 {phase:.6g})"


def deck(env, skipped, stop, code, band):
    period = env.period
    bits = codes.steering(code, SLAVE_CELLS)
    lines = [
        "Vclean clean 0 {vdd}",
        f"Vdd vdd 0 {supply(skipped, period)}",
        f"Vwck wck_source 0 pulse(0 {{vdd}} {period / 4:.4g} 20p 20p {period / 2 - 20e-12:.4g} {period:.6g})",
        "Rwck wck_source wck_in {200*rscale}",
        # the clock arrives from a driver on the clean supply
        "xclock wck_in wck clean 0 ckbuf",
    ]
    # static codes tied to the rippled supply, as the code register's outputs would be
    controls = ["vdd" if level else "0" for level in (*bits.turn, *bits.weight, band & 1, band >> 1)]
    lines += [
        "xslave wck vdd " + " ".join(controls) + " strobe vdd 0 slave_line",
        "Cstrobe strobe 0 {20f*cscale}",
        ".option method=trap klu",
        f".tran 1p {stop:.6g} 0 1p uic",
        spice.control(spice.wrdata_line("ripple.txt", ["v(wck)", "v(strobe)"])),
    ]
    return "\n".join(lines)


def window_delays(table, vdd, period, first, count):
    """Delay from each WCK rising edge of the window, at the slave's input, to the next strobe rising edge.
    The middle edge must hold the window's largest or smallest delay, or the extreme may lie outside it."""
    level = vdd / 2
    wck = measure.crossings(table["time"], table["wck"], level, "rise")
    strobe = measure.crossings(table["time"], table["strobe"], level, "rise")
    delays = []
    for edge in range(first, first + count):
        launch = period / 4 + edge * period
        near = wck[(wck > launch) & (wck < launch + period / 2)]
        if near.size != 1:
            raise spice.SimulationError(f"{near.size} WCK rising edges at the slave after {launch * 1e12:.1f} ps")
        out = strobe[strobe > near[0]]
        if out.size == 0:
            raise spice.SimulationError(f"no strobe edge follows the WCK edge at {near[0] * 1e12:.1f} ps")
        delays.append(out[0] - near[0])
    delays = np.array(delays)
    middle = delays[count // 2]
    if middle not in (delays.min(), delays.max()):
        raise spice.SimulationError(f"the delay has no extreme inside the window of edges {first} to "
                                    f"{first + count - 1}")
    return delays


def delay_shift(delays):
    """Peak-to-peak shift and mean of the delays of every window."""
    delays = np.concatenate(delays)
    return measure.peak_to_peak(delays), float(np.mean(delays))


def main():
    env = spice.Env.from_environment()
    period = env.period
    band, code = noise.lock_code(env)
    crossing = noise.check_lock_code(env, band, code, "ripple")
    found = []
    for name, extreme in EXTREMES.items():
        skipped, first, count = window(period, extreme)
        stop = period / 4 + (first + count - 1) * period + period / 2
        run = spice.run(env, f"ripple_{name}", deck(env, skipped, stop, code, band), includes=("slave_line.sp",))
        found.append(window_delays(run.table("ripple.txt", ["wck", "strobe"]), env.vdd, period, first, count))
    shift, mean = delay_shift(found)
    spice.figures({"shift_pp_ps": shift * 1e12, "delay_ps": mean * 1e12,
                   "sensitivity_ps_per_mv": shift * 1e12 / (RIPPLE_PP * 1e3), "band": float(band),
                   "slave_code": float(code), "quarter_crossing": crossing})


if __name__ == "__main__":
    spice.command(main, "ripple")
