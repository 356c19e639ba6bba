"""The slave path from a bad power-up state of its code register: the strobe must run within two cycles of
reset release."""

import numpy as np

from strobe_dll import measure, spice

BITS = 13
SET_BITS = (0, 1)
HOLD_BEFORE_RESET = 3
RESET_CYCLES = 2
AFTER_RESET = 5
NEVER = AFTER_RESET + 1  # printed when the strobe does not run within the cycles simulated
RUNNING_EDGES = AFTER_RESET - 2
# the short run stops at the strobe's first rise after the WCK rising edge this many periods after the release
ARMED = RUNNING_EDGES - 1
ARRIVED = 0.8
MAX_STEPS_S = (3e-12, 2e-12, 1e-12)


def starts():
    """Register states to start from: each bit opposite its reset value, and every bit clear (no turn bit
    at all, the state that stops the strobe for good without a reset)."""
    opposite = [int(bit not in SET_BITS) for bit in range(BITS)]
    return {"opposite": opposite, "clear": [0] * BITS}


def deck(env, state, short=False, max_step=1e-12):
    """With short, the run stops once the strobe rises after the WCK edge ARMED periods after the release."""
    period = env.period
    release = (HOLD_BEFORE_RESET + RESET_CYCLES) * period
    stop = release + AFTER_RESET * period
    first_text, period_text = f"{period / 4:.4g}", f"{period:.6g}"
    conditions = []
    for bit, value in enumerate(state):
        # q is the inverse of the slave latch node in both kinds of bit
        conditions.append(f"v(xcodes.xbit{bit}.slave)={{{1 - value}*vdd}}")
        conditions.append(f"v(q{bit})={{{value}*vdd}}")
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vwck wck_source 0 pulse(0 {{vdd}} {first_text} 20p 20p {period / 2 - 20e-12:.4g} {period_text})",
        "Rwck wck_source wck {200*rscale}",
        f"Vreset rst_n 0 pwl(0 {{vdd}} {HOLD_BEFORE_RESET * period:.4g} {{vdd}} "
        f"{HOLD_BEFORE_RESET * period + 20e-12:.4g} 0 {release:.4g} 0 {release + 20e-12:.4g} {{vdd}})",
        "Vstby stby 0 0",
        "Vacq acq 0 0",
        "xdivider wck rst_n stby acq uclk en_m hold_m en_s sel ld vdd 0 div8",
        "xslave wck en_s " + " ".join(f"q{bit}" for bit in range(BITS)) + " 0 0 strobe vdd 0 slave_line",
        "xcodes " + " ".join("d0" if bit in SET_BITS else "d_low" for bit in range(BITS))
        + " ld strobe rst_n " + " ".join(f"q{bit}" for bit in range(BITS)) + " vdd 0 code_reg",
        "Vd0 d0 0 {vdd}",
        "Vdlow d_low 0 0",
        "Cstrobe strobe 0 {20f*cscale}",
        ".ic " + " ".join(conditions),
        ".option method=trap klu",
        f".tran 1p {stop:.6g} 0 {max_step:.3g} uic",
    ]
    # ngspice puts a timestep breakpoint at the time of a stop condition, so it arms on a WCK rising edge,
    # which is a breakpoint already
    before = []
    if short:
        edges = HOLD_BEFORE_RESET + RESET_CYCLES + ARMED
        armed = edges * float(period_text) + float(first_text)
        before.append(f"stop when time > {armed!r} when v(strobe) > {ARRIVED * env.vdd:.4g}")
    lines.append(spice.control(spice.wrdata_line("slave.txt", ["v(wck)", "v(strobe)", "v(rst_n)"]), before=before))
    return "\n".join(lines), release


def cycles_to_strobe(table, release, period, vdd):
    """WCK periods from reset release to the strobe's first rising edge, and whether it then runs every cycle."""
    strobe = measure.crossings(table["time"], table["strobe"], vdd / 2, "rise")
    after = strobe[strobe > release]
    if after.size == 0:
        return NEVER, False
    steady = np.diff(after)
    running = after.size >= RUNNING_EDGES and bool(np.all(np.abs(steady - period) < 0.1 * period))
    return (after[0] - release) / period, running


def simulate(env, name, state, short):
    release = deck(env, state, short)[1]
    run = spice.run_stepped(env, f"slave_{name}", lambda max_step: deck(env, state, short, max_step)[0], MAX_STEPS_S,
                            includes=("slave_line.sp",))
    table = run.table("slave.txt", ["wck", "strobe", "rst_n"])
    return table, release, cycles_to_strobe(table, release, env.period, env.vdd)


def start_from(env, name, state):
    """The short run, and the whole AFTER_RESET again when the strobe does not run by the short run's end."""
    found = simulate(env, name, state, short=True)
    if not found[2][1]:
        found = simulate(env, name, state, short=False)
    return found


def main():
    env = spice.Env.from_environment()
    figures = {}
    worst = 0.0
    for name, state in starts().items():
        table, release, (cycles, running) = start_from(env, name, state)
        strobe = measure.crossings(table["time"], table["strobe"], env.vdd / 2, "rise")
        before = strobe[(strobe > env.period) & (strobe < HOLD_BEFORE_RESET * env.period)]
        figures[f"edges_before_reset_{name}"] = float(before.size)
        figures[f"cycles_{name}"] = cycles if running else NEVER
        worst = max(worst, figures[f"cycles_{name}"])
    figures["strobe_cycles"] = worst
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "slave_reset")
