"""The whole loop on transistors from reset to the lock flag, and through standby and a WCK step to relock,
each recorded against the model's runs at the same corner and rate."""

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from strobe_dll import blocks, loop, measure, model_bench, spice

BEYOND_UPDATES = 4
HOLD_UPDATES = 2
STANDBY_UPDATES = 8
FREQUENCY_STEP = 0.02
# updates past the model's count before a run that has not reached its flag is given up
SLACK_UPDATES = 12
# the transistor relock runs with FAST at its reset value of 1, so it is set beside the FAST = 1 model run
MODEL_RELOCK = "fast_relock_up"
RESTORE_UPDATES = 16
CYCLES = 8
PROBES = loop.PROBES + ["b0", "b1", "acq", "gates_off", "stby"]
PROGRESS_S = 180.0


@dataclass
class Update:
    """One update of a transistor run: the outputs set at its uclk edge and both strobe edges' quarter
    errors over the WCK cycles up to the next uclk edge."""
    index: int
    time_ns: float
    m: int
    s: int
    band: int
    locked: int
    acq: int
    gates_off: int
    stby: int
    period_ps: float
    rise_ps: float
    fall_ps: float


def phase(text):
    print(text, flush=True)


def updates_done(simulated, period):
    """Whole updates from reset release up to a simulated time."""
    return max(int((simulated - loop.RESET_CYCLES * period) // (CYCLES * period)), 0)


def progress_line(label, simulated, stop, period, seconds):
    """One line of the transistor run's progress; simulated None (no progress line from ngspice yet) says so."""
    minutes = seconds / 60
    if simulated is None:
        return f"{label}: transistor run, {minutes:.1f} min, no simulated time reported yet"
    if not 0 <= simulated <= stop * 1.001:
        raise ValueError(f"simulated time {simulated:.4g} s lies outside the run of {stop:.4g} s")
    total = updates_done(stop, period)
    return (f"{label}: transistor run at {simulated * 1e9:.2f} of {stop * 1e9:.2f} ns, "
            f"{updates_done(simulated, period)} of {total} updates, {minutes:.1f} min")


@dataclass
class Progress:
    """Prints the transistor run's progress every interval_s from ngspice's own progress lines."""
    label: str
    stop: float
    period: float
    interval_s: float = PROGRESS_S

    def __call__(self, seconds, simulated):
        try:
            phase(progress_line(self.label, simulated, self.stop, self.period, seconds))
        except ValueError as error:
            phase(f"{self.label}: progress not read ({error})")


def stage(condition, then=(), last="tstop"):
    """Control lines that arm one breakpoint and resume, skipped once the run has reached its end."""
    return ["let last = length(time) - 1", f"if time[last] lt {last}", *then, "delete all",
            f"stop when {condition}", "resume", "end"]


def reset_control(stop, period, level, written):
    """Run to the lock flag, then BEYOND_UPDATES updates more."""
    lines = [".control", f"let tstop = {stop * 0.999:.6g}", f"stop when v(locked) > {level:.4g}", "run"]
    lines += stage("time > $&tend", [f"let tend = time[last] + {BEYOND_UPDATES * CYCLES * period:.6g}"])
    lines += [written, spice.END_OF_RUN, ".endc"]
    return "\n".join(lines)


def relock_control(stop, period, vdd, written):
    """From the RESTORE write to the lock flag, HOLD_UPDATES more, standby over STANDBY_UPDATES, then WCK
    steps up by FREQUENCY_STEP and standby ends in the same WCK low phase, and the run goes on to the new
    flag and BEYOND_UPDATES beyond."""
    level = vdd / 2
    faster = period / (1 + FREQUENCY_STEP)
    lines = [".control", f"let tstop = {stop * 0.999:.6g}", f"stop when v(locked) > {level:.4g}", "run"]
    lines += stage("time > $&thold", [f"let thold = time[last] + {HOLD_UPDATES * CYCLES * period:.6g}"])
    # The source is replaced in a WCK low phase, a quarter period before its next rising edge would begin,
    # with a new delay at exactly that edge, so that no edge is cut short.
    lines += stage("time > $&tstep", [f"alter vstby dc = {vdd:.4g}",
                                      f"let k = ceil(time[last] / {period:.6g} + {STANDBY_UPDATES * CYCLES})",
                                      f"let tstep = k * {period:.6g}"])
    lines += stage(f"v(locked) < {level:.4g}", [
        f"let td = tstep + {period / 4:.6g}",
        f"alter @vwck[pulse] = [ 0 {vdd:.4g} $&td 20p 20p {faster / 2 - 20e-12:.6g} {faster:.6g} ]",
        "alter vstby dc = 0"])
    lines += stage(f"v(locked) > {level:.4g}")
    lines += stage("time > $&tend", [f"let tend = time[last] + {BEYOND_UPDATES * CYCLES * faster:.6g}"])
    lines += [written, spice.END_OF_RUN, ".endc"]
    return "\n".join(lines)


def deck(env, start, cycles, relock):
    """The whole loop from reset, with nothing written (start None) or with the start codes written through
    RESTORE, under the run's own control block."""
    written = spice.wrdata_line("loop.txt", [f"v({name})" for name in PROBES] + ["i(vdd)"])
    stop = cycles * env.period
    if relock:
        control = relock_control(stop, env.period, env.vdd, written)
    else:
        control = reset_control(stop, env.period, env.vdd / 2, written)
    written_codes = start if start is not None else loop.Start(0, 0, 0)
    return loop.deck(env, written_codes, cycles, control=control, restore=start is not None)


def quarter_error(table, start, stop, period, vdd, edge):
    """Mean strobe delay less a quarter period over the WCK edges from start to stop that a strobe edge
    follows within a period; NaN while the strobe is gated off."""
    wck = measure.crossings(table["time"], table["wck"], vdd / 2, edge)
    strobe = measure.crossings(table["time"], table["strobe"], vdd / 2, edge)
    launched = wck[(wck >= start) & (wck < stop)]
    index = np.searchsorted(strobe, launched, side="right")
    delays = [strobe[at] - when for at, when in zip(index, launched) if at < strobe.size
              and strobe[at] - when < period]
    return (float(np.mean(delays)) - period / 4) * 1e12 if delays else math.nan


def updates(table, period, vdd):
    """Every update from the first uclk edge after reset release, with the codes it set and both quarter
    errors over the WCK cycles up to the next uclk edge."""
    table = dict(table, vdd=vdd)
    release = loop.RESET_CYCLES * period
    uclk = measure.crossings(table["time"], table["uclk"], vdd / 2, "rise")
    uclk = uclk[uclk > release]
    if uclk.size < 2:
        raise ValueError(f"only {uclk.size} update clock edges after reset release")
    wck = measure.crossings(table["time"], table["wck"], vdd / 2, "rise")
    found = []
    for index, (edge, following) in enumerate(zip(uclk[:-1], uclk[1:])):
        local = float(np.median(np.diff(wck[(wck >= edge) & (wck <= following)])))
        when = edge + 1.5 * local

        def bit(name, at=when):
            return int(np.interp(at, table["time"], table[name]) > vdd / 2)

        found.append(Update(index + 1, edge * 1e9, loop.code_at(table, loop.MASTER_BITS, when),
                            loop.code_at(table, loop.SLAVE_BITS, when), bit("b0") + 2 * bit("b1"), bit("locked"),
                            bit("acq"), bit("gates_off"), bit("stby", edge), local * 1e12,
                            quarter_error(table, edge, following, local, vdd, "rise"),
                            quarter_error(table, edge, following, local, vdd, "fall")))
    return found


def first(records, test, after=0):
    """Index of the first record from `after` on that passes test, or None."""
    for index in range(after, len(records)):
        if test(records[index]):
            return index
    return None


def judge_reset(records):
    flag = first(records, lambda update: update.locked)
    if flag is None:
        return {"locked": 0.0, "lock_updates": float(len(records))}
    beyond = records[flag + 1:]
    held = all(update.locked for update in beyond) and len(beyond) >= BEYOND_UPDATES - 1
    return {"locked": float(held), "lock_updates": float(records[flag].index),
            "lock_ns": records[flag].index * CYCLES * records[flag].period_ps * 1e-3,
            **after_flag(records, flag)}


def after_flag(records, flag, prefix="", stop=None):
    """Codes at the flag, both quarter errors in the update that raised it, and their means over the updates
    after it up to stop (the standby request, where the strobe is soon gated off)."""
    beyond = records[flag + 1:stop] or records[flag:flag + 1]
    return {f"{prefix}band": float(records[flag].band), f"{prefix}master_code": float(records[flag].m),
            f"{prefix}slave_code": float(records[flag].s), f"{prefix}flag_rise_ps": records[flag].rise_ps,
            f"{prefix}flag_fall_ps": records[flag].fall_ps,
            f"{prefix}quarter_err_rise_ps": float(np.mean([update.rise_ps for update in beyond])),
            f"{prefix}quarter_err_fall_ps": float(np.mean([update.fall_ps for update in beyond]))}


def judge_relock(records):
    """Updates from the RESTORE write to the flag, then from the standby exit at the stby pin to the new
    flag, counted as the model counts them."""
    flag = first(records, lambda update: update.locked)
    if flag is None:
        return {"locked": 0.0, "restore_updates": float(len(records))}
    entry = first(records, lambda update: update.stby, flag)
    figures = {"restore_updates": float(records[flag].index), **after_flag(records, flag, "restore_", entry)}
    gates = first(records, lambda update: update.gates_off, flag)
    if entry is None or gates is None:
        return {**figures, "locked": 0.0, "standby_gates_off": 0.0}
    exit_ = first(records, lambda update: not update.stby, entry)
    if exit_ is None:
        return {**figures, "locked": 0.0, "standby_gates_off": 1.0}
    cleared = first(records, lambda update: not update.locked, exit_)
    relocked = None if cleared is None else first(records, lambda update: update.locked, cleared)
    figures.update(standby_gates_off=1.0, retained_code=float(records[exit_ - 1].m),
                   step_period_ps=records[-1].period_ps)
    if relocked is None:
        return {**figures, "locked": 0.0, "relock_updates": float(len(records) - exit_)}
    count = relocked - exit_ + 1
    beyond = records[relocked + 1:]
    return {**figures, "locked": float(all(update.locked for update in beyond)), "relock_updates": float(count),
            "relock_ns": count * CYCLES * records[relocked].period_ps * 1e-3, **after_flag(records, relocked)}


def model_record(folder, name):
    """A model run's record from the last model folder, which a band measured late adds."""
    folders = sorted(Path(folder).glob("model*/results"), key=lambda path: len(path.parent.name))
    path = folders[-1] / f"{name}.json" if folders else None
    if path is None or not path.is_file():
        raise spice.SimulationError(f"the model run {name} left no record")
    return json.loads(path.read_text())


def model_figures(folder):
    """The model's lock from reset and relock after +2 % with FAST = 1 on the same blocks, for the record
    beside the transistor run."""
    lock, relock = model_record(folder, "lock"), model_record(folder, MODEL_RELOCK)
    if relock.get("fast") is not True:
        raise spice.SimulationError(f"the model run {MODEL_RELOCK} did not run with FAST = 1")
    if not lock["locked"] or not relock["locked"]:
        raise spice.SimulationError("the model did not lock or relock")
    return {"model_lock_updates": float(lock["updates"]), "model_relock_updates": float(relock["updates"]),
            "model_band": float(lock["band"]), "model_master_code": float(lock["code"]),
            "model_flag_rise_ps": lock["strobe_error"] * 1e12, "model_flag_fall_ps": lock["strobe_fall_error"] * 1e12,
            "model_relock_code": float(relock["code"]), "model_relock_flag_rise_ps": relock["strobe_error"] * 1e12,
            "model_relock_flag_fall_ps": relock["strobe_fall_error"] * 1e12}


def judged(folder):
    """The figures of a finished run read again from its folder: the model's records and the transistor
    run's updates."""
    folder = Path(folder)
    relock = (folder / "relock" / "updates.json").is_file()
    path = folder / ("relock" if relock else "lock") / "updates.json"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    records = [Update(**update) for update in json.loads(path.read_text())["updates"]]
    return {**model_figures(folder), **(judge_relock(records) if relock else judge_reset(records))}


def print_codes(label, codes):
    print(f"{label} " + " ".join(str(code) for code in codes), file=sys.stderr)


def main(relock=False):
    env = spice.Env.from_environment()
    name = "relock" if relock else "lock"
    test = blocks.searched(env.period)
    phase(f"{name}: block measurement at {env.corner}, {env.params['fwck'] * 1e-9:.2f} GHz")
    measured, usage = blocks.measure_blocks(env, loop.BANDS, test, anchor_step=loop.MAX_STEP, search=True)
    phase(f"{name}: model runs")
    rows, missing, measured, usage = model_bench.model_rows(env, measured, usage)
    if missing:
        raise spice.SimulationError(f"the model runs did not give {', '.join(sorted(set(missing)))}")
    model_lock = model_record(env.folder, "lock")
    model_relock = model_record(env.folder, MODEL_RELOCK)
    figures = model_figures(env.folder)
    print_codes("model lock: master codes", [update["m"] for update in model_lock["trace"]])

    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    loop.build_logic(folder)
    if relock:
        start = loop.Start(model_lock["band"], model_lock["code"], model_lock["code"])
        total = (RESTORE_UPDATES + HOLD_UPDATES + STANDBY_UPDATES + model_relock["updates"] + SLACK_UPDATES
                 + BEYOND_UPDATES)
        figures["restore_code"] = float(start.code)
    else:
        start = None
        total = int(rows["lock_cycles"]) + SLACK_UPDATES + BEYOND_UPDATES
    cycles = loop.RESET_CYCLES + 1 + CYCLES * total
    started = spice.child_cpu()
    stop = cycles * env.period
    phase(f"{name}: transistor run over {stop * 1e9:.2f} ns, {updates_done(stop, env.period)} updates, "
          f"a progress line every {PROGRESS_S / 60:.0f} min")
    run = spice.run(env, name, deck(env, start, cycles, relock), includes=loop.PARENTS,
                    watch=Progress(name, stop, env.period))
    phase(f"{name}: transistor run ended after {(spice.child_cpu() - started) / 60:.1f} CPU min")
    figures["deck_cpu_s"] = spice.child_cpu() - started
    records = updates(run.table("loop.txt", [*PROBES, "supply"]), env.period, env.vdd)
    (folder / "updates.json").write_text(json.dumps({"updates": [asdict(update) for update in records],
                                                     "model": model_relock["trace"] if relock
                                                     else model_lock["trace"]}))
    print_codes(f"{name}: master codes", [update.m for update in records])
    print_codes(f"{name}: slave codes ", [update.s for update in records])
    print(f"{name}: lock flag    " + "".join(str(update.locked) for update in records), file=sys.stderr)

    figures.update(judge_relock(records) if relock else judge_reset(records))
    figures.update(usage)
    spice.figures(figures)


def judge_again(folder):
    for name, value in judged(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--judge"] and len(sys.argv) == 3:
        spice.command(judge_again, "whole_loop", sys.argv[2])
    else:
        spice.command(main, "whole_loop", sys.argv[1:2] == ["--relock"])
