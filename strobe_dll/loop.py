"""The closed loop on transistors: every analog block with the logic cosimulated, from start codes off lock."""

import json
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from strobe_dll import blocks, harness, line, measure, model, model_bench, spice

BAND_MARGIN = 20e-12
# three codes off where the slave code that RESTORE loads is the one held in lock, else nearer
START_OFFSETS = (-3, 3, -2, 2, -1, 1)
DIRECT_OFFSET = -8
MASTER_TOP = 128
BANDS = (0, 1, 2, 3)
HELD_UPDATES = 4
WINDOW_UPDATES = 4
DIRECT_UPDATES = 20
CHECK_UPDATES = 5
MODEL_UPDATES = 16
CHECK_WINDOW = 2
# Dm - T is read in cycle 3, not at the detector's select in cycle 6, to end the run sooner. Cycle 1 still
# compares the edge launched before the code change, and cycles 2 to 7 agreed within 3 fs at tt.
SAMPLE_CYCLE = 3
RESET_CYCLES = 2
MAX_STEP = 1.25e-12
HOLD_CODES = 2
# The model's tables lay within 0.16 ps of the transistor loop at every code that the check run visited at ss
# and ff, so a decision on a code nearer the threshold than this can go either way in the two.
TABLE_ACCURACY = 0.2e-12

MASTER_BITS = [f"mc{bit}" for bit in range(8)]
SLAVE_BITS = [f"sc{bit}" for bit in range(6)]
CONTROL_INPUTS = (["uclk", "rst_n", "up", "stby", "start"] + [f"sm{bit}" for bit in range(8)]
                  + ["sb0", "sb1"])
OUTPUTS = ([f"mt{bit}" for bit in range(17)] + [f"me{bit}" for bit in range(17)] + [f"mw{bit}" for bit in range(8)]
           + ["b0", "b1"] + [f"sd{bit}" for bit in range(13)] + ["locked", "acq", "gates_off"]
           + MASTER_BITS + SLAVE_BITS + ["cal_fail"])
PARENTS = ("dll_analog.sp", "master_line.sp", "slave_line.sp")
PROBES = ["wck", "strobe", "uclk", "locked", "xdll.fb", "xdll.ref"] + MASTER_BITS + SLAVE_BITS


@dataclass
class Start:
    band: int
    lock_code: int
    code: int


def restored_slave(code):
    """Slave code that a RESTORE write of master code `code` loads."""
    return (code + 2) // 4


def lock_slave(table, period, code):
    """Slave code held in lock: a quarter of the fractional master code at which Dm crosses the period,
    rounded, from the lock code and its neighbour on the far side of the crossing."""
    other = code + 1 if table[code] < period else code - 1
    other = min(max(other, 0), MASTER_TOP)
    crossing = code if other == code else code + (period - table[code]) / (table[other] - table[code]) * (other - code)
    return int(np.floor(crossing / 4 + 0.5))


def choose(fit, period, offsets=START_OFFSETS, match_slave=True, test=None):
    """Band, lock code and start code. The band is the fastest that passes test (by default reaches(), a
    margin at the top code) and the lock code the one whose measured delay is nearest the period. The start
    code is the first offset from the lock code whose RESTORE write loads the slave code held in lock, so
    that the strobe is judged at its own lock code."""
    test = reaches(period) if test is None else test
    for band in sorted(fit.master):
        table = fit.master[band]
        # a band the band search passed over holds NaN but at the codes the search reads
        if not np.all(np.isfinite(table)) or not test(table):
            continue
        code = int(np.argmin(np.abs(table - period)))
        slave = lock_slave(table, period, code)
        for offset in offsets:
            start = min(max(code + offset, 0), MASTER_TOP)
            if not match_slave or restored_slave(start) == slave:
                return Start(band, code, start)
        raise ValueError(f"no start offset loads slave code {slave} at lock code {code}")
    raise ValueError("no band reaches the period")


def deck(env, start, cycles, pause_cycles=None, control=None, restore=True):
    """The whole loop from reset release over a number of WCK cycles, with the start codes written through
    the register port at the first update clock edge unless restore is False. With pause_cycles the run stops
    there unless the master code is still four codes from the start, as it is when the codes have not turned
    in five updates. control replaces the .control block."""
    period = env.period
    stop = cycles * period
    constants = dict(stby=0, start=int(restore), **{f"sm{bit}": (start.code >> bit) & 1 for bit in range(8)},
                     **{f"sb{bit}": (start.band >> bit) & 1 for bit in range(2)})
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vwck wck_source 0 pulse(0 {{vdd}} {period / 4:.4g} 20p 20p {period / 2 - 20e-12:.4g} {period:.6g})",
        "Rwck wck_source wck {200*rscale}",
        f"Vreset rst_n 0 pwl(0 0 {RESET_CYCLES * period:.4g} 0 {RESET_CYCLES * period + 20e-12:.4g} {{vdd}})",
        "Cstrobe strobe 0 {20f*cscale}",
        *(f"V{name} {name} 0 {{{value}*vdd}}" for name, value in constants.items()),
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p",
        bridge("aread", CONTROL_INPUTS, [f"d_{name}" for name in CONTROL_INPUTS], "to_logic"),
        bridge("alogic", [f"d_{name}" for name in CONTROL_INPUTS], [f"q_{name}" for name in OUTPUTS], "logic"),
        '.model logic d_cosim simulation="ivlng" sim_args=["dll.vvp"] delay=20e-12',
        bridge("awrite", [f"q_{name}" for name in OUTPUTS], OUTPUTS, "from_logic"),
        "xdll wck rst_n " + " ".join(OUTPUTS[:57]) + " acq gates_off up uclk strobe vdd 0 dll_analog",
    ]
    # uic: a power-up start under reset, because the latches give the operating point no unique solution.
    # The step ceiling sets the run time. At 1.5 ps it moved Dm - T by 0.45 ps against a 1 ps run at tt.
    lines += [".option method=trap klu", f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g} uic"]
    vectors = [f"v({name})" for name in PROBES] + ["i(vdd)"]
    written = spice.wrdata_line("loop.txt", vectors)
    # ngspice otherwise keeps every node of the whole loop at every time point
    saved = "save " + " ".join(vectors)
    if control is not None:
        lines.append(control)
    elif pause_cycles is None:
        lines.append(spice.control(written, before=[saved]))
    else:
        lines.append(paused_control(pause_cycles * period, start.code, env.vdd / 2, written, saved))
    return "\n".join(lines)


def paused_control(pause, code, level, written, saved):
    """A .control block that pauses the run, reads the master code at the pause and resumes only if that
    code lies four codes from code."""
    bits = " + ".join(f"{1 << bit} * (v({name})[last] gt {level:.4g})" for bit, name in enumerate(MASTER_BITS))
    return "\n".join([".control", saved, f"stop when time > {pause:.6g}", "run", "let last = length(time) - 1",
                      f"let code = {bits}", f"if abs(code - {code}) eq 4", "delete all", "resume", "end",
                      written, spice.END_OF_RUN, ".endc"])


def bridge(name, inputs, outputs, model):
    """An XSPICE instance on vectors; d_cosim takes the highest bit first, so both lists are reversed."""
    return f"{name} [{' '.join(reversed(inputs))}] [{' '.join(reversed(outputs))}] {model}"


def code_at(table, names, when):
    bits = [np.interp(when, table["time"], table[name]) > table["vdd"] / 2 for name in names]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def quarter_errors(table, start, stop, period, vdd):
    """Mean strobe delay less a quarter period for the rising and the falling edge, each against the same
    edge of WCK, over the WCK edges from start to stop."""
    found = {}
    for edge in ("rise", "fall"):
        wck = measure.crossings(table["time"], table["wck"], vdd / 2, edge)
        strobe = measure.crossings(table["time"], table["strobe"], vdd / 2, edge)
        launched = wck[(wck >= start) & (wck < stop)]
        if launched.size == 0:
            raise ValueError(f"no WCK {edge} edge between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
        found[edge] = (measure.delays(launched, strobe).mean() - period / 4) * 1e12
    return found


def in_lock(table, start, stop, period, vdd):
    """Quarter errors of both strobe edges, the worse of them, and supply power, over whole updates."""
    errors = quarter_errors(table, start, stop, period, vdd)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    current = -np.trapezoid(table["supply"][inside], table["time"][inside]) / (stop - start)
    return {"quarter_err_ps": measure.worst([errors["rise"], errors["fall"]]),
            "quarter_err_rise_ps": errors["rise"], "quarter_err_fall_ps": errors["fall"],
            "power_uw": current * vdd * 1e6}


def analyse(table, period, vdd):
    """Per-update codes and lock flag, then lock, quarter error and power over the locked window."""
    table = dict(table, vdd=vdd)
    uclk = measure.crossings(table["time"], table["uclk"], vdd / 2, "rise")
    if uclk.size < HELD_UPDATES + 2:
        raise ValueError(f"only {uclk.size} update clock edges")
    samples = uclk[1:] - period / 2
    master = np.array([code_at(table, [f"mc{bit}" for bit in range(8)], when) for when in samples])
    slave = np.array([code_at(table, [f"sc{bit}" for bit in range(6)], when) for when in samples])
    flag = np.array([np.interp(when, table["time"], table["locked"]) > vdd / 2 for when in samples])

    cleared = np.nonzero(~flag)[0]
    first_held = 0 if cleared.size == 0 else cleared[-1] + 1
    held = flag.size - first_held
    wander = np.abs(master[first_held:] - np.median(master[first_held:])) if held else np.array([99])
    locked = held >= HELD_UPDATES and wander.max() <= 1

    return {
        "locked": float(locked),
        "settle_updates": float(first_held if held else flag.size),
        **in_lock(table, uclk[-1 - WINDOW_UPDATES], uclk[-1], period, vdd),
        "master_code": float(master[-1]),
        "slave_code": float(slave[-1]),
    }, master, slave, flag


def compile_verilog(target, top, sources, options=()):
    done = subprocess.run(["iverilog", "-g2012", *options, "-s", top, "-o", str(target), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on {top}: {done.stderr.strip()[:300]}")


def build_logic(folder):
    compile_verilog(folder / "dll.vvp", "dll_cosim", sorted((spice.ROOT / "rtl").glob("*.sv")))


def report(start, master, slave, flag, label):
    print(f"{label}: band {start.band}, lock code {start.lock_code}, start code {start.code}", file=sys.stderr)
    print(f"{label}: master codes " + " ".join(map(str, master)), file=sys.stderr)
    print(f"{label}: slave codes  " + " ".join(map(str, slave)), file=sys.stderr)
    print(f"{label}: lock flag    " + "".join(str(int(bit)) for bit in flag), file=sys.stderr)


def probe_table(run):
    return run.table("loop.txt", [*PROBES, "supply"])


@dataclass
class Fit:
    """Master delay of every code by band, from the fb pin less the reference buffer, as the loop sees it."""
    master: dict

    @classmethod
    def from_blocks(cls, measured):
        return cls({band: np.asarray(table) for band, table in measured.master.items()})

    def master_delay(self, band, code):
        return float(self.master[band][code])

    def mean_step(self, band):
        return (self.master[band][-1] - self.master[band][0]) / MASTER_TOP


def band_search(measured, period):
    """The band search as the logic runs it: the single launched edge at the search code, the table plus
    the launch offset, reads at or above the detector's threshold past the period."""
    return lambda table: table[blocks.SEARCH_CODE] + measured.launch_offset - period >= measured.threshold


def reaches(period):
    """A band test on a line's top code alone, with a margin for the band search's offset."""
    return lambda table: table[-1] - BAND_MARGIN >= period



def judge_settling(trace, start, period):
    """Lock of the model's settling run: the flag rises and stays, and the code holds within one of its
    median, over every update after the flag. The strobe is judged on the check run, so the settling run's
    slave tables are not anchored and its strobe is not read."""
    if not trace:
        raise ValueError("the settling run recorded no update")
    if (trace[0]["band"], trace[0]["m"]) != (start.band, start.code):
        raise ValueError(f"the settling run started at band {trace[0]['band']}, code {trace[0]['m']}")
    flags = np.array([update["locked"] for update in trace], dtype=bool)
    if not flags.any():
        return {"locked": 0.0, "settle_updates": float(flags.size)}
    rose = int(np.argmax(flags))
    held = trace[rose:]
    codes = np.array([update["m"] for update in held])
    locked = (flags[rose:].all() and len(held) > HELD_UPDATES and np.abs(codes - np.median(codes)).max() <= 1)
    return {"locked": float(locked), "settle_updates": float(rose), "slave_code": float(trace[-1]["s"])}


def settling_run(env, blocks_path, start, name="settle"):
    """The real logic under cocotb around the loop model of this corner's blocks, from the start codes."""
    folder = env.folder / name
    harness.simulate("strobe_dll.loop_runs", folder, {"MODEL_BLOCKS": blocks_path, "MODEL_PERIOD": repr(env.period),
                                                      "MODEL_RESULTS": folder, "LOOP_BAND": start.band,
                                                      "LOOP_START": start.code})
    path = folder / "settle.json"
    if not path.is_file():
        raise spice.SimulationError("the settling run wrote no trace")
    trace = json.loads(path.read_text())
    master = [update["m"] for update in trace]
    flag = [update["locked"] for update in trace]
    report(start, master, [update["s"] for update in trace], flag, name)
    return judge_settling(trace, start, env.period)


def agreement(measured, start, period, errors, latency=1):
    """Model against transistors on the step response from the same start codes, in percent."""
    predicted = model.tracking_response(measured, start.band, start.code, period, errors.size + MODEL_UPDATES,
                                        latency=latency)
    print("model: Dm - T (ps)   " + " ".join(f"{error * 1e12:.2f}" for error in predicted[:errors.size]),
          file=sys.stderr)
    return measure.agreement(predicted, errors, measured.threshold, TABLE_ACCURACY)


def direct_run(env, start, updates, name="loop"):
    """Every analog block on transistors with the logic cosimulated, from the start codes."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    build_logic(folder)
    run = spice.run(env, name, deck(env, start, updates * 8 + 4), includes=PARENTS)
    figures, master, slave, flag = analyse(probe_table(run), env.period, env.vdd)
    report(start, master, slave, flag, name)
    return figures


def update_errors(table, update_starts, period, vdd):
    """Dm - T once an update, from the detector's own inputs at the reference edge of the sampled cycle. The
    first WCK edge at or before each update clock edge opens cycle 0."""
    wck = measure.crossings(table["time"], table["wck"], vdd / 2, "rise")
    opening = []
    for when in update_starts:
        before = wck[wck <= when]
        if before.size == 0:
            raise ValueError(f"no WCK edge before the update clock edge at {when * 1e12:.0f} ps")
        opening.append(before[-1])
    ref = measure.crossings(table["time"], table["xdll.ref"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["xdll.fb"], vdd / 2, "rise")
    marks = np.array(opening) + (SAMPLE_CYCLE - 0.25) * period
    return measure.phase_errors(ref, fb, marks, period)


def check_cycles(updates):
    """Run length in WCK cycles: reset, then the updates from the start codes up to half a cycle past the
    sampled cycle of the last one. The first update clock edge comes about half a cycle after reset
    release, and the sampled reference edge about a quarter cycle into its cycle."""
    return RESET_CYCLES + 0.5 + 8 * (updates - 1) + SAMPLE_CYCLE + 0.5


def judge_check(table, fit, start, period, vdd):
    """Count, sign of every correction, hold and phase error of each update of a transistor run from the
    start codes, five or six updates as the record holds, and both quarter errors over whole updates before
    the last."""
    table = dict(table, vdd=vdd)
    uclk = measure.crossings(table["time"], table["uclk"], vdd / 2, "rise")
    uclk = uclk[uclk + SAMPLE_CYCLE * period < table["time"][-1]]
    # a short first update clock period at power-up must not borrow the codes of the next update
    samples = np.minimum(uclk + SAMPLE_CYCLE * period, np.append(uclk[1:], np.inf) - period / 2)
    master = np.array([code_at(table, MASTER_BITS, when) for when in samples])

    # the logic's outputs stay at 0 until the update that writes the start codes
    loaded = np.nonzero(master == start.code)[0]
    if loaded.size == 0:
        raise ValueError("the start code never reached the master line")
    master, uclk = master[loaded[0]:], uclk[loaded[0]:]
    if master.size < CHECK_UPDATES:
        raise ValueError(f"only {master.size} updates from the start code, not {CHECK_UPDATES}")
    master, uclk = master[:CHECK_UPDATES + 1], uclk[:CHECK_UPDATES + 1]

    delay = np.array([fit.master_delay(start.band, code) for code in master[:-1]])
    moves = np.sign(np.diff(master))
    expected = np.sign(period - delay)
    judged = np.abs(delay - period) > fit.mean_step(start.band) / 2
    errors = update_errors(table, uclk, period, vdd)
    turned = np.nonzero(moves == -moves[0])[0]
    dither = master[turned[0]:] if turned.size else master[-1:]

    return {
        "check_count_ok": float(np.all(np.abs(np.diff(uclk) / period - 8) < 0.05)),
        "check_sign_ok": float(np.all(moves[judged] == expected[judged]) and np.all(moves != 0)),
        "check_held": float(turned.size > 0 and np.ptp(dither) <= 1
                            and np.abs(dither - start.lock_code).max() <= HOLD_CODES),
        "check_decisions": float(moves.size),
        "check_slave_code": float(code_at(table, SLAVE_BITS, uclk[-1] - period / 2)),
        **in_lock(table, uclk[-1 - CHECK_WINDOW], uclk[-1], period, vdd),
    }, master, errors


def check_run(env, fit, start, name="check"):
    """Every analog block on transistors with the logic acting, from the start codes for a few updates."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    build_logic(folder)
    # The run pauses after five updates and goes on through a sixth only if the codes have not turned. A loop
    # whose crossing lies past the lock code turns one code beyond it, which from three codes off is update 6.
    body = deck(env, start, check_cycles(CHECK_UPDATES + 1), check_cycles(CHECK_UPDATES))
    run = spice.run(env, name, body, includes=PARENTS)
    figures, master, errors = judge_check(probe_table(run), fit, start, env.period, env.vdd)
    print(f"{name}: master codes " + " ".join(map(str, master)), file=sys.stderr)
    print(f"{name}: Dm - T (ps)   " + " ".join(f"{error * 1e12:.2f}" for error in errors), file=sys.stderr)
    return figures, errors


def bench_figures(own, usage, rows):
    """The bench's own figures with every entry of the block measurement's usage, their CPU summed as
    blocks_cpu_s but for the model's own, and the model rows' figures, one whose name is already taken
    getting a model_ prefix."""
    figures = {**usage, **own, "blocks_cpu_s": sum(value for name, value in usage.items()
                                                   if name.endswith("_cpu_s") and name != "model_cpu_s")}
    figures.update({(f"model_{name}" if name in figures else name): value for name, value in rows.items()})
    return figures


def main(direct=False):
    """Two runs in place of the whole loop, whose transistor deck takes over 30 CPU minutes a corner: the
    settling run of the logic around the loop model, and a transistor run from three codes off lock. The
    model rows run first on the same block data. direct=True runs the whole transistor loop from eight codes
    off instead."""
    env = spice.Env.from_environment()
    # The master anchor runs at the check run's step ceiling, which moves Dm by +0.1 to +0.45 ps against 1 ps,
    # so that the model and the check run it is compared with carry the same numerical offset.
    # The band test applies to the launched tables, where the block measurement stops, and again to the
    # tables moved onto Dm with WCK running, where the band is chosen. A margin at the top code alone gave
    # different answers on the two at ff with doubled wire loads, where band 0 tops out 20 ps over the period.
    test = blocks.searched(env.period)
    if direct:
        measured, usage = blocks.measure_blocks(env, BANDS, test, anchor_step=MAX_STEP, slave_anchors=False)
    else:
        measured, usage = blocks.measure_blocks(env, BANDS, test, anchor_step=MAX_STEP, search=True)
    blocks_path = blocks.write(measured, env.folder)

    # model rows
    rows, missing = {}, []
    if not direct:
        rows, missing, measured, usage = model_bench.model_rows(env, measured, usage)

    # The blocks stop at the first band whose launched table reaches the period, before the launch offset is
    # known. A band passed over there that the offset would have the logic take leaves no table to lock on.
    chosen = band_search(measured, env.period)
    wrong = [band for band in sorted(measured.passed_over) if chosen(measured.master[band])]
    if wrong:
        raise spice.SimulationError(f"the band search would stop in band {wrong[0]}, which was passed over")
    fit = Fit.from_blocks(measured)
    start = (choose(fit, env.period, (DIRECT_OFFSET,), False, chosen) if direct
             else choose(fit, env.period, test=chosen))
    figures = {"band": float(start.band), "lock_code": float(start.lock_code), "start_code": float(start.code),
               "lock_slave_code": float(lock_slave(fit.master[start.band], env.period, start.lock_code))}
    if direct:
        figures.update(direct_run(env, start, DIRECT_UPDATES))
    else:
        settled = settling_run(env, blocks_path, start)
        checked, errors = check_run(env, fit, start)
        figures.update({f"settle_{key}": value for key, value in settled.items()})
        figures.update(checked)
        figures["agree_pct"] = agreement(measured, start, env.period, errors)
        figures["locked"] = float(settled["locked"] == 1 and checked["check_count_ok"] == 1
                                  and checked["check_sign_ok"] == 1 and checked["check_held"] == 1)
    figures["deck_cpu_s"] = spice.child_cpu()
    spice.figures(bench_figures(figures, usage, rows))
    if missing:
        raise spice.SimulationError(f"not judged: {', '.join(sorted(set(missing)))}")


if __name__ == "__main__":
    spice.command(main, "loop", sys.argv[1:2] == ["--direct"])
