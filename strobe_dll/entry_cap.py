"""Bench entry_cap: switching input capacitance of the pins that a strobe buffer drives."""

import numpy as np

from strobe_dll import spice

EDGE_S = 20e-12
RISE_S = 100e-12
FALL_S = 400e-12
LEAD_S = 20e-12
WINDOW_S = 300e-12

# pin name, instance, probe source
PINS = {
    "entry": ["Xentry pin_entry vdd vss e_out e_ra1 e_tap_a e_rb1 e_tap_b vdd vdd vss vss vdd vss dcell0",
              "Xentry1 e_out e_out1 vdd e_rb1 vss e_ra1 vdd vdd vss vss vdd vss dcell"],
    "clock": ["Xregister " + " ".join(["vss"] * 13) + " vdd pin_clock vdd " + " ".join(f"q{bit}" for bit in range(13))
              + " vdd vss code_reg"],
    "clock_idle": ["Xidle " + " ".join(["vss"] * 13) + " vss pin_clock_idle vdd "
                   + " ".join(f"p{bit}" for bit in range(13)) + " vdd vss code_reg"],
    "ckbuf": ["Xbuffer pin_ckbuf ckbuf_out vdd vss ckbuf"],
}


def deck():
    ramp = (f"PWL(0 0 {RISE_S:.4e} 0 {RISE_S + EDGE_S:.4e} {{vdd}} {FALL_S:.4e} {{vdd}} "
            f"{FALL_S + EDGE_S:.4e} 0)")
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    for name, instances in PINS.items():
        lines.append(f"* {name} pin")
        lines.append(f"Vpin_{name} pin_{name} 0 {ramp}")
        lines += instances
        lines.append("")
    stop = FALL_S - LEAD_S + WINDOW_S + EDGE_S
    lines += [".option method=trap", f".tran 0.2p {stop:.4e} 0 0.2p",
              spice.control(spice.wrdata_line("current.txt", [f"i(vpin_{name})" for name in PINS]))]
    return "\n".join(lines)


def capacitance(time, current, swing, rise, fall, window):
    """Charge drawn from a pin's ramp source on each edge over the swing, as (rising, falling) in farads.

    The probe source's current is positive into its plus node, so the charge that it delivers on the
    rising edge comes out negative.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise ValueError(f"{time.size} times against {current.size} currents")
    if not np.all(np.isfinite(current)):
        raise ValueError("the pin current holds NaN or infinity")
    if swing <= 0:
        raise ValueError(f"a swing of {swing} V")
    found = []
    for start, sign in ((rise, -1), (fall, 1)):
        stop = start + window
        if time[0] > start or time[-1] < stop:
            raise ValueError(f"the run does not cover {start * 1e12:.0f} to {stop * 1e12:.0f} ps")
        inside = (time >= start) & (time <= stop)
        charge = np.trapezoid(current[inside], time[inside])
        found.append(sign * charge / swing)
    if min(found) <= 0:
        raise ValueError("a pin drew no charge on one of its edges")
    return tuple(found)


def main():
    env = spice.Env.from_environment()
    run = spice.run(env, "entry_cap", deck())
    names = list(PINS)
    table = run.table("current.txt", names)
    figures = {}
    for name in names:
        rising, falling = capacitance(table["time"], table[name], env.vdd, RISE_S - LEAD_S, FALL_S - LEAD_S,
                                      WINDOW_S)
        figures[f"{name}_ff"] = (rising + falling) / 2 * 1e15
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "entry_cap")
