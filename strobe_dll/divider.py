"""Divider bench: every div8 output against its cycle timing in tracking, acquisition and standby."""

import sys

import numpy as np

from strobe_dll import measure, spice

CYCLES = 8
EDGE = 17e-12
FAST_WCK = 4e9
RESET_CYCLES = 1
INPUT_DELAY = 0.4
NOMINAL_SCHEDULE = ["acq", "stby", "track"]
FAST_SCHEDULE = ["stby", "acq", "track"]
NOMINAL_CYCLES = 29
FAST_CYCLES = 24
POWER_CYCLE = 21
SETTLED = 0.1
SAMPLE_GUARD = 2e-12
OUTPUTS = ["uclk", "en_m", "hold_m", "en_s", "sel", "ld"]
PROBES = ["wck", "rst_n"] + OUTPUTS
RESET_STATE = {"uclk": 0, "en_m": 1, "hold_m": 0, "en_s": 1, "sel": 0, "ld": 0}
RISING_HALF = {"uclk", "sel", "ld"}
MAX_STEPS_S = (2e-12, 1e-12)


def modes_by_cycle(schedule, count):
    """Mode in force in each cycle: the logic sets it after uclk rises and div8 takes it at cycle 4."""
    modes = []
    current = "track"
    for cycle in range(count):
        update, phase = divmod(cycle, CYCLES)
        if phase == CYCLES // 2 and update < len(schedule):
            current = schedule[update]
        modes.append(current)
    return modes


def master_gate(mode, phase):
    """en_m set in the low half of a cycle."""
    return {"track": 1, "stby": 0, "acq": int(phase == 0)}[mode]


def expected(schedule, count):
    """Level of each output at the end of the high and of the low half of every cycle."""
    modes = modes_by_cycle(schedule, count)
    levels = {name: np.zeros((count, 2), dtype=int) for name in OUTPUTS}
    for cycle, mode in enumerate(modes):
        phase = cycle % CYCLES
        before = modes[cycle - 1] if cycle else "track"
        start = modes[cycle - phase]
        levels["uclk"][cycle] = int(phase < CYCLES // 2)
        levels["ld"][cycle] = int(phase == 4)
        levels["sel"][cycle] = int((mode == "track" and phase == 6) or (mode == "acq" and phase == 2))
        levels["en_s"][cycle] = (int(before != "stby"), int(mode != "stby"))
        opened = master_gate(before, (phase - 1) % CYCLES) if cycle else 1
        levels["en_m"][cycle] = (opened, master_gate(mode, phase))
        holding = start == "acq" and 1 <= phase <= 4
        levels["hold_m"][cycle] = (int(holding), int(holding and phase != 4))
    return levels


def source(name, points):
    body = " ".join(f"{time:.6g} {level}" for time, level in points)
    return f"V{name} {name}_source 0 pwl({body})"


def deck(env, period, schedule, count, max_step=1e-12):
    """Reset, then one mode an update; acq and stby move shortly after each uclk rising edge. The run
    starts from zero with rst_n low (uic), since the operating point does not converge at ff -40 C."""
    first_rise = period / 4 + EDGE / 2
    release = first_rise + (RESET_CYCLES - 0.25) * period
    cycle0 = first_rise + RESET_CYCLES * period
    # the last cycle ends at the WCK rising edge after it
    stop = cycle0 + count * period + EDGE

    inputs = {}
    for name in ("acq", "stby"):
        points = [(0, 0)]
        level = 0
        for update, mode in enumerate(schedule):
            wanted = int(mode == name)
            if wanted != level:
                change = cycle0 + (update * CYCLES + INPUT_DELAY) * period
                points += [(change, "{vdd}" if level else 0), (change + EDGE, 0 if level else "{vdd}")]
                level = wanted
        inputs[name] = points
    power_start = cycle0 + POWER_CYCLE * period

    lines = [
        "Vdd vdd 0 {vdd}",
        "Vload load 0 {vdd}",
        f"Vwck wck_source 0 pulse(0 {{vdd}} {period / 4:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} "
        f"{period:.6g})",
        "Rwck wck_source wck {200*rscale}",
        source("rst_n", [(0, 0), (release - EDGE / 2, 0), (release + EDGE / 2, "{vdd}")]),
        "Rrst_n rst_n_source rst_n {200*rscale}",
        source("acq", inputs["acq"]),
        "Racq acq_source acq {200*rscale}",
        source("stby", inputs["stby"]),
        "Rstby stby_source stby {200*rscale}",
        "Xdivider wck rst_n stby acq uclk en_m hold_m en_s sel ld vdd 0 div8",
        "",
        "* entry gate inputs of the master and slave lines",
        "Nmp en_m_load en_m load load pmos_slvt nfin=4",
        "Nmn en_m_load en_m 0 0 nmos_slvt nfin=4",
        "Nsp en_s_load en_s load load pmos_slvt nfin=4",
        "Nsn en_s_load en_s 0 0 nmos_slvt nfin=4",
        "",
        "* hold inverter of the master entry gate",
        "Nhp hold_load hold_m load load pmos_slvt nfin=2",
        "Nhn hold_load hold_m 0 0 nmos_slvt nfin=2",
        "",
        "* detector select and register load gates",
        "Ndp sel_load sel load load pmos_lvt nfin=2",
        "Ndn sel_load sel 0 0 nmos_lvt nfin=2",
        "Nrp ld_load ld load load pmos_lvt nfin=1",
        "Nrn ld_load ld 0 0 nmos_lvt nfin=1",
        "",
        "* logic clock pin and its wire",
        "Cuclk uclk 0 {1f*cscale}",
        "",
        ".option method=trap klu",
        f".tran 1p {stop:.6g} 0 {max_step:.3g} uic",
        f".meas tran supply avg i(Vdd) from={power_start:.6g} to={min(power_start + CYCLES * period, stop):.6g}",
        spice.control(spice.wrdata_line("divider.txt", [f"v({name})" for name in PROBES])),
    ]
    return "\n".join(lines)


def edges(time, voltage, level):
    return np.sort(np.concatenate([measure.crossings(time, voltage, level, edge) for edge in ("rise", "fall")]))


def check(table, schedule, count, vdd):
    """Failures against the expected levels and change windows, and the least margin of any change
    to the end of its half cycle."""
    time = table["time"]
    level = vdd / 2
    rises = measure.crossings(time, table["wck"], level, "rise")
    falls = measure.crossings(time, table["wck"], level, "fall")
    release = measure.crossings(time, table["rst_n"], level, "rise")
    if release.size != 1:
        raise spice.SimulationError(f"rst_n rose {release.size} times")
    rises = rises[rises > release[0]]
    levels = expected(schedule, count)
    if rises.size < count + 1:
        raise spice.SimulationError(f"{rises.size} WCK edges for {count} cycles")

    failures = []
    before = time < release[0]
    for name, wanted in RESET_STATE.items():
        if abs(table[name][before][-1] - wanted * vdd) > SETTLED * vdd:
            failures.append(f"{name} is not {wanted} in reset")

    bounds = []
    for cycle in range(count):
        fall = falls[(falls > rises[cycle]) & (falls < rises[cycle + 1])]
        if fall.size != 1:
            raise spice.SimulationError(f"WCK has {fall.size} falling edges in cycle {cycle}")
        bounds.append((rises[cycle], fall[0], rises[cycle + 1]))

    margin = np.inf
    delays = {}
    for name in OUTPUTS:
        wave = table[name]
        changes = edges(time, wave, level)
        changes = changes[changes > release[0]]
        expected_changes = 0
        previous = RESET_STATE[name]
        for cycle, (rise, fall, end) in enumerate(bounds):
            for half, (start, finish) in enumerate(((rise, fall), (fall, end))):
                wanted = levels[name][cycle][half]
                sample = np.interp(finish - SAMPLE_GUARD, time, wave)
                if abs(sample - wanted * vdd) > SETTLED * vdd:
                    failures.append(f"{name} is {sample:.3f} V at the end of half {half} of cycle {cycle}")
                inside = changes[(changes > start) & (changes <= finish)]
                if wanted != previous:
                    expected_changes += 1
                    allowed = 0 if name in RISING_HALF or (name == "hold_m" and wanted) else 1
                    if half != allowed:
                        failures.append(f"{name} changes in half {half} of cycle {cycle}")
                    if inside.size:
                        margin = min(margin, finish - inside[-1])
                        delays.setdefault(name, []).append(inside[-1] - start)
                previous = wanted
        seen = changes[changes < bounds[-1][2]].size
        if seen != expected_changes:
            failures.append(f"{name} changes {seen} times, not {expected_changes}")
    return failures, margin, delays


def simulate(env, name, period, schedule, count):
    run = spice.run_stepped(env, name, lambda max_step: deck(env, period, schedule, count, max_step), MAX_STEPS_S)
    table = run.table("divider.txt", [f"v({probe})" for probe in PROBES])
    table = {key.removeprefix("v(").removesuffix(")"): values for key, values in table.items()}
    failures, margin, delays = check(table, schedule, count, env.vdd)
    for failure in failures[:10]:
        print(f"{name}: {failure}", file=sys.stderr)
    return run, not failures, margin, delays


def main():
    env = spice.Env.from_environment()
    figures = {}

    run, nominal_ok, nominal_margin, delays = simulate(env, "nominal", env.period, NOMINAL_SCHEDULE,
                                                       NOMINAL_CYCLES)
    figures["ok_fwck"] = int(nominal_ok)
    figures["power_uw"] = -run.values["supply"] * env.vdd * 1e6

    _, fast_ok, fast_margin, _ = simulate(env, "fast", 1 / FAST_WCK, FAST_SCHEDULE, FAST_CYCLES)
    figures["ok_4ghz"] = int(fast_ok)
    figures["margin_fwck_ps"] = nominal_margin * 1e12
    figures["margin_4ghz_ps"] = fast_margin * 1e12
    for name in OUTPUTS:
        figures[f"{name}_delay_ps"] = max(delays[name]) * 1e12
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "div8")
