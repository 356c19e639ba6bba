"""Bench model: the loop model around the real logic, on blocks measured at the run's corner."""

import json
import sys
from dataclasses import replace

import numpy as np

from strobe_dll import blocks as block_bench
from strobe_dll import codes, harness, measure, model, model_runs, spice

BANDS = (0, 1, 2, 3)
STATES = {1: "band_search", 2: "zero_check", 3: "coarse", 4: "fine", 5: "tracking", 8: "relock_search"}
FAST_STEPS = ("up", "down")
FAST_RUNS = tuple(f"fast_relock_{step}" for step in FAST_STEPS) + ("fast_relock_unchanged",)
RUNS = ("lock", "relock_up", "relock_down", *FAST_RUNS, "dither")


def run_model(blocks_path, period, folder):
    results = folder / "results"
    harness.simulate("strobe_dll.model_runs", folder, {"MODEL_BLOCKS": blocks_path, "MODEL_PERIOD": repr(period),
                                                       "MODEL_RESULTS": results})
    found = {}
    for name in RUNS:
        path = results / f"{name}.json"
        if not path.is_file():
            raise spice.SimulationError(f"the model run {name} wrote no result")
        found[name] = json.loads(path.read_text())
    return found


def unmeasured(results):
    """Bands in which a model run read a code that the block data does not hold."""
    return sorted({record["unmeasured"]["band"] for record in results.values() if "unmeasured" in record})


def with_band(blocks, band, tables):
    """blocks with every code of band taken from tables (master, slave rise, slave fall)."""
    master, rise, fall = ({**old, band: new} for old, new in zip((blocks.master, blocks.slave_rise, blocks.slave_fall),
                                                                  tables))
    return replace(blocks, master=master, slave_rise=rise, slave_fall=fall, passed_over=blocks.passed_over - {band})


def phases(trace):
    counts = {name: 0 for name in STATES.values()}
    for update in trace:
        if update["state"] in STATES:
            counts[STATES[update["state"]]] += 1
    return {f"{name}_updates": float(count) for name, count in counts.items()}


def summary(results, blocks):
    """Figures of the three runs; a run that could not be judged is named in the returned list."""
    figures, missing = {}, []
    lock = results["lock"]
    figures["lock_cycles"] = float(lock["updates"])
    if not lock["locked"]:
        print(f"model: no lock within {model_runs.LOCK_LIMIT} updates (cal_fail {lock['cal_fail']})", file=sys.stderr)
        return figures, ["relock_cycles", "fast_relock_cycles", "fast_relock_unchanged_cycles", "dither_pp_ps"]
    band = lock["band"]
    figures.update(band=float(band), lock_code=float(lock["code"]), **phases(lock["trace"]))

    errors, fall_errors = [lock["strobe_error"]], [lock["strobe_fall_error"]]
    relocks = []
    for direction in ("up", "down"):
        record = results[f"relock_{direction}"]
        if "error" in record:
            print(f"model: relock {direction}: {record['error']}", file=sys.stderr)
            missing.append("relock_cycles")
            continue
        if record.get("fast") is not False:
            raise ValueError(f"the model run relock_{direction} did not run with FAST = 0")
        figures[f"relock_{direction}_cycles"] = float(record["updates"])
        relocks.append(record["updates"])
        if record["locked"]:
            errors.append(record["strobe_error"])
            fall_errors.append(record["strobe_fall_error"])
    if len(relocks) == 2:
        figures["relock_cycles"] = float(max(relocks))
    figures["flag_strobe_err_ps"] = measure.worst(errors) / model.PS
    figures["flag_strobe_fall_err_ps"] = measure.worst(fall_errors) / model.PS
    fast_figures, fast_missing = fast_summary(results)
    figures.update(fast_figures)
    missing += fast_missing

    dither = results["dither"]
    if "error" in dither:
        print(f"model: dither: {dither['error']}", file=sys.stderr)
        missing.append("dither_pp_ps")
    else:
        figures["dither_pp_ps"] = dither["largest_step"] / model.PS
        figures.update(dither_slave_low=float(dither["slave_low"]), dither_slave_high=float(dither["slave_high"]),
                       dither_unlocked_updates=float(dither["unlocked_updates"]))

    figures["fine_step_max_ps"] = float(np.abs(blocks.fine_steps(band)).max()) / model.PS
    figures["slave_step_max_ps"] = float(np.abs(blocks.slave_steps(band)).max()) / model.PS
    boundaries = boundary_steps(blocks, band)
    for text in boundary_lines(boundaries, band):
        print(text, file=sys.stderr)
    figures["master_boundary_dnl_lsb"] = max(abs(value) for value in boundaries["master"].values())
    figures["slave_boundary_dnl_lsb"] = max(abs(value) for name in ("slave rise", "slave fall")
                                            for value in boundaries[name].values())
    return figures, missing


def fast_summary(results):
    """Relock counts of the FAST = 1 runs, the worse of the two steps, and both strobe edges at their flags;
    a run that did not relock counts one past the lock limit and gives no strobe figure."""
    figures, missing = {}, []
    rise, fall = [], []
    for name in FAST_RUNS:
        record = results[name]
        if "error" in record:
            print(f"model: {name.replace('_', ' ')}: {record['error']}", file=sys.stderr)
            missing.append("fast_relock_unchanged_cycles" if name.endswith("unchanged") else "fast_relock_cycles")
            continue
        if record.get("fast") is not True:
            raise ValueError(f"the model run {name} did not run with FAST = 1")
        figures[f"{name}_cycles"] = float(record["updates"])
        if record["locked"]:
            rise.append(record["strobe_error"])
            fall.append(record["strobe_fall_error"])
    steps = [figures[f"fast_relock_{step}_cycles"] for step in FAST_STEPS if f"fast_relock_{step}_cycles" in figures]
    if len(steps) == len(FAST_STEPS):
        figures["fast_relock_cycles"] = max(steps)
    if rise:
        figures["fast_flag_strobe_err_ps"] = measure.worst(rise) / model.PS
        figures["fast_flag_strobe_fall_err_ps"] = measure.worst(fall) / model.PS
    else:
        missing.append("fast_flag_strobe_err_ps")
    record = results["fast_relock_up"]
    if "trace" in record and "released" in record:
        for name, count in phases(record["trace"][record["released"]:]).items():
            if count:
                figures[f"fast_relock_up_{name}"] = count
    return figures, missing


def boundary_steps(blocks, band):
    """DNL of the step into every first code of an interpolator pair in the band's tables, against each table's
    mean step, by table ('master', 'slave rise', 'slave fall'), for comparison with the interp bench."""
    return {name: measure.boundary_dnl(table, codes.STEPS) for name, table in blocks.band_tables(band).items()}


def boundary_lines(boundaries, band):
    return [f"band {band} {name} table: pair boundaries " + ", ".join(f"{code - 1}->{code} {value:+.2f}"
                                                                      for code, value in found.items())
            for name, found in boundaries.items()]


def model_rows(env, measured, usage):
    """Figures of the model runs on measured blocks, the figures that could not be judged, the blocks as last
    run and usage with the model's CPU and the checks of any band added. A run that reaches codes left
    unmeasured gets their band in full, and the model runs again."""
    usage = dict(usage)
    started = spice.child_cpu()
    results = run_model(block_bench.write(measured, env.folder), env.period, env.folder / "model")
    usage["model_cpu_s"] = spice.child_cpu() - started

    added = []
    while wanted := unmeasured(results):
        for band in wanted:
            if band in added:
                raise spice.SimulationError(f"band {band} was measured in full and a model run still lacks a code")
            print(f"model: a run reached unmeasured codes of band {band}, which is now measured in full",
                  file=sys.stderr)
            started = spice.child_cpu()
            tables, checks = block_bench.measure_band(env, band)
            measured = with_band(measured, band, tables)
            added.append(band)
            usage["added_bands_cpu_s"] = usage.get("added_bands_cpu_s", 0.0) + spice.child_cpu() - started
            for name, value in checks.items():
                usage[name] = measure.worst([value, usage.get(name, 0.0)])
        started = spice.child_cpu()
        results = run_model(block_bench.write(measured, env.folder), env.period, env.folder / f"model_{len(added)}")
        usage["model_cpu_s"] += spice.child_cpu() - started

    figures, missing = summary(results, measured)
    return figures, missing, measured, usage


def main():
    env = spice.Env.from_environment()
    # a later band than the one the search stops in is measured only once a model run reaches it
    measured, usage = block_bench.measure_blocks(env, BANDS, block_bench.searched(env.period), search=True)
    figures, missing, measured, usage = model_rows(env, measured, usage)
    figures.update(offset_ps=measured.threshold / model.PS, window_ps=measured.window / model.PS,
                   bands_measured=float(len(measured.bands) - len(measured.passed_over)),
                   bands_passed_over=float(len(measured.passed_over)), **usage)
    spice.figures(figures)
    if missing:
        raise spice.SimulationError(f"not judged: {', '.join(sorted(set(missing)))}")


if __name__ == "__main__":
    spice.command(main, "model")
