"""Slave code register bench: reset state, load gating, and setup and hold of d against the falling strobe."""

import numpy as np

from strobe_dll import measure, spice

BITS = 13
SET_BITS = (0, 1)
EDGE = 17e-12
LOAD_PHASE = 0.15
PUSHOUT = 1.1
SETTLED = 0.2
SETUP_COARSE = np.linspace(-64e-12, 32e-12, BITS)
HOLD_COARSE = np.linspace(-32e-12, 64e-12, BITS)
FINE_STEP = 1e-12
SHIFT_GUESS = 23e-12
MAX_STEPS_S = (2e-12, 1e-12)
PROBES = ["clk", "rst_n"] + [f"d{bit}" for bit in range(BITS)] + [f"q{bit}" for bit in range(BITS)]

# function run, a cycle each: ld, d of every bit, and rst_n held low or pulsed
FUNCTION_CYCLES = [
    (1, 1, "held"),
    (0, 1, None),
    (1, 1, None),
    (0, 0, None),
    (0, 0, "pulse"),
    (1, 0, None),
    (0, 0, "pulse"),
    (0, 1, None),
]
TESTS = ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]


def reset_code():
    return np.array([int(bit in SET_BITS) for bit in range(BITS)])


def boundary(offsets, passed):
    """Offset at which a timing check turns from failing to passing."""
    return measure.switch_point(offsets, passed, 0)

def captured(time, q, start, stop, rising, nominal, vdd):
    """True when q moves once to its new level within the pushout limit of its nominal clock-to-q delay
    and stays there until the next load."""
    level = vdd / 2
    window = (time > start) & (time < stop)
    edges = np.sort(np.concatenate([measure.crossings(time[window], q[window], level, edge)
                                    for edge in ("rise", "fall")]))
    if edges.size != 1:
        return False
    change = edges[0]
    if (np.interp(change + 1e-12, time, q) > level) != rising:
        return False
    if change - start > PUSHOUT * nominal:
        return False
    after = (time > change + 0.5 * nominal) & (time < stop)
    target = vdd if rising else 0.0
    return bool(np.all(np.abs(q[after] - target) < SETTLED * vdd))


def test_plan(setup_offsets, hold_offsets):
    """Cycles of the timing run: references for the nominal delays, then each test after a cycle that
    loads the opposite level. Each entry is (kind, level loaded, offsets)."""
    return [
        ("reference", 0, None),
        ("reference", 1, None),
        ("reference", 0, None),
        ("setup_rise", 1, setup_offsets["setup_rise"]),
        ("preset", 1, None),
        ("setup_fall", 0, setup_offsets["setup_fall"]),
        ("preset", 0, None),
        ("hold_rise", 1, hold_offsets["hold_rise"]),
        ("preset", 1, None),
        ("hold_fall", 0, hold_offsets["hold_fall"]),
        ("preset", 0, None),
    ]


def strobe_points(period, cycles):
    """Source of the inverting strobe stand-in: the strobe rises a quarter period into each cycle."""
    points = [(0, "{vdd}")]
    for cycle in range(cycles):
        rise = (cycle + 0.25) * period
        fall = (cycle + 0.75) * period
        points += [(rise - EDGE / 2, "{vdd}"), (rise + EDGE / 2, 0)]
        points += [(fall - EDGE / 2, 0), (fall + EDGE / 2, "{vdd}")]
    return points


def step(points, time, level):
    """Append a clean edge to a level, crossing midway at time."""
    high = "{vdd}"
    now = points[-1][1]
    if now == (high if level else 0):
        return
    points += [(time - EDGE / 2, now), (time + EDGE / 2, high if level else 0)]


def pwl(name, points):
    body = " ".join(f"{time:.6g} {level}" for time, level in points)
    return f"V{name} {name}_source 0 pwl({body})"


def sources(period, function, plan, shift):
    """ld, rst_n and d sources. The function cycles come first, then the timing plan. shift is the
    strobe falling edge at the register pin less the source edge, measured or estimated."""
    ld = [(0, 0)]
    rst_n = [(0, 0)]
    data = [[(0, 0)] for _ in range(BITS)]
    cycle = 0
    for load, level, reset in function:
        start = cycle * period
        if reset == "held":
            step(rst_n, start + 1.1 * period, 1)
        elif reset == "pulse":
            step(rst_n, start + 0.4 * period, 0)
            step(rst_n, start + 0.6 * period, 1)
        step(ld, start + LOAD_PHASE * period, load)
        for points in data:
            step(points, start + 0.1 * period, level)
        cycle += 1
    if not function:
        step(rst_n, 0.1 * period, 1)

    for kind, level, offsets in plan:
        start = cycle * period
        fall = start + 0.75 * period + shift
        step(ld, start + LOAD_PHASE * period, 1)
        for bit, points in enumerate(data):
            if kind in ("reference", "preset"):
                step(points, start + 0.1 * period, level)
            elif kind.startswith("setup"):
                step(points, fall - offsets[bit], level)
            else:
                step(points, start + 0.1 * period, level)
                step(points, fall + offsets[bit], 1 - level)
        cycle += 1
    return ld, rst_n, data, cycle


def deck(env, function, plan, shift, max_step=1e-12):
    """The run starts from zero with rst_n low (uic), since the operating point does not converge at
    ff -40 C."""
    period = env.period
    ld, rst_n, data, cycles = sources(period, function, plan, shift)
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vload load 0 {vdd}",
        "",
        "* stand-in for the slave strobe_buf and its 20 fF",
        pwl("clk", strobe_points(period, cycles)),
        "Rclk clk_source clk_gate {200*rscale}",
        "Nsp clk clk_gate load load pmos_slvt nfin=8",
        "Nsn clk clk_gate 0 0 nmos_slvt nfin=8",
        "Cstrobe clk 0 {20f*cscale}",
        "",
        pwl("ld", ld),
        "Rld ld_source ld {200*rscale}",
        pwl("rst_n", rst_n),
        "Rrst_n rst_n_source rst_n {200*rscale}",
    ]
    for bit in range(BITS):
        lines += [pwl(f"d{bit}", data[bit]), f"Rd{bit} d{bit}_source d{bit} {{200*rscale}}"]
    lines += [
        "Xregister " + " ".join(f"d{bit}" for bit in range(BITS)) + " ld clk rst_n "
        + " ".join(f"q{bit}" for bit in range(BITS)) + " vdd 0 code_reg",
        "",
        "* turn and weight inputs of the slave line",
    ]
    for bit in range(BITS):
        lines += [f"Nqp{bit} q{bit}_load q{bit} load load pmos_slvt nfin=4",
                  f"Nqn{bit} q{bit}_load q{bit} 0 0 nmos_slvt nfin=4"]
    lines += [
        "",
        ".option method=trap klu",
        # the last test's window closes half a period into the closing preset cycle
        f".tran 1p {(cycles - 0.5) * period:.6g} 0 {max_step:.3g} uic",
        spice.control(spice.wrdata_line("register.txt", [f"v({name})" for name in PROBES])),
    ]
    return "\n".join(lines), cycles


def simulate(env, name, function, plan, shift):
    cycles = deck(env, function, plan, shift)[1]
    run = spice.run_stepped(env, name, lambda max_step: deck(env, function, plan, shift, max_step)[0], MAX_STEPS_S)
    table = run.table("register.txt", [f"v({probe})" for probe in PROBES])
    return {key.removeprefix("v(").removesuffix(")"): values for key, values in table.items()}, cycles


def levels_at(table, when, vdd):
    """q of every bit at a time, as 0 or 1, or -1 where it sits between the rails."""
    found = []
    for bit in range(BITS):
        value = np.interp(when, table["time"], table[f"q{bit}"])
        found.append(1 if value > (1 - SETTLED) * vdd else 0 if value < SETTLED * vdd else -1)
    return np.array(found)


def function_checks(table, period, vdd):
    """reset_ok and gated_ok: q just after each reset pulse and after every strobe fall, against the
    register's expected contents. A load while rst_n is held low must leave the reset code."""
    reset_ok = gated_ok = True
    state = reset_code()
    for cycle, (load, level, reset) in enumerate(FUNCTION_CYCLES):
        start = cycle * period
        end = levels_at(table, start + 1.35 * period, vdd)
        if reset == "held":
            reset_ok &= np.array_equal(end, reset_code())
            continue
        if reset == "pulse":
            reset_ok &= np.array_equal(levels_at(table, start + 0.59 * period, vdd), reset_code())
            state = reset_code()
        if load:
            state = np.full(BITS, level)
        gated_ok &= np.array_equal(end, state)
    return bool(reset_ok), bool(gated_ok)


def timing(table, plan, first_cycle, period, vdd):
    """Measured offsets and pass or fail of every bit in every test of the plan."""
    time = table["time"]
    level = vdd / 2
    falls = measure.crossings(time, table["clk"], level, "fall")
    nominal = {}
    results = {}
    for index, (kind, loaded, offsets) in enumerate(plan):
        if kind == "preset":
            continue
        cycle = first_cycle + index
        start = cycle * period + 0.5 * period
        stop = start + period
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise spice.SimulationError(f"the strobe fell {fall.size} times in cycle {cycle}")
        fall = fall[0]
        for bit in range(BITS):
            q = table[f"q{bit}"]
            if kind == "reference":
                edges = measure.crossings(time, q, level, "rise" if loaded else "fall")
                after = edges[(edges > fall) & (edges < stop)]
                if after.size == 1:
                    nominal[(bit, loaded)] = after[0] - fall
            else:
                d = table[f"d{bit}"]
                edge = "rise" if (loaded if kind.startswith("setup") else not loaded) else "fall"
                d_edges = measure.crossings(time, d, level, edge)
                d_edge = d_edges[np.argmin(np.abs(d_edges - fall))]
                offset = fall - d_edge if kind.startswith("setup") else d_edge - fall
                if (bit, loaded) not in nominal:
                    raise spice.SimulationError(f"bit {bit} has no reference delay for level {loaded}")
                ok = captured(time, q, fall, stop, loaded == 1, nominal[(bit, loaded)], vdd)
                results.setdefault(kind, []).append((offset, int(ok)))
    return results, nominal


def main():
    env = spice.Env.from_environment()
    period = env.period
    figures = {}

    programmed = {"setup_rise": SETUP_COARSE, "setup_fall": SETUP_COARSE,
                  "hold_rise": HOLD_COARSE, "hold_fall": HOLD_COARSE}
    coarse_plan = test_plan(programmed, programmed)
    table, _ = simulate(env, "coarse", FUNCTION_CYCLES, coarse_plan, SHIFT_GUESS)
    reset_ok, gated_ok = function_checks(table, period, env.vdd)
    coarse, nominal = timing(table, coarse_plan, len(FUNCTION_CYCLES), period, env.vdd)

    centres = {}
    shifts = []
    for kind in TESTS:
        offsets, passed = zip(*coarse[kind])
        centres[kind] = boundary(offsets, passed)
        shifts.append(np.mean(np.array(offsets) - programmed[kind]) * (1 if kind.startswith("hold") else -1))
    shift = SHIFT_GUESS - np.mean(shifts)
    fine_offsets = {kind: centres[kind] + FINE_STEP * np.arange(-(BITS // 2), BITS // 2 + 1) for kind in TESTS}
    fine_plan = test_plan(fine_offsets, fine_offsets)
    table, _ = simulate(env, "fine", [], fine_plan, shift)
    fine, _ = timing(table, fine_plan, 0, period, env.vdd)

    # the two runs can disagree by a picosecond near the boundary, so the fine run decides when it brackets it
    found = {}
    for kind in TESTS:
        try:
            found[kind] = boundary(*zip(*fine[kind]))
        except ValueError:
            found[kind] = boundary(*zip(*(coarse[kind] + fine[kind])))
    setup = max(found["setup_rise"], found["setup_fall"])
    hold = max(found["hold_rise"], found["hold_fall"])

    figures["reset_ok"] = int(reset_ok)
    figures["gated_ok"] = int(gated_ok)
    figures["setup_ps"] = setup * 1e12
    figures["hold_ps"] = hold * 1e12
    figures["setup_hold_ps"] = (setup + hold) * 1e12
    figures["clk_to_q_ps"] = max(nominal.values()) * 1e12
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "code_reg")
