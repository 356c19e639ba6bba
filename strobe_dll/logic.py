"""The logic bench: the reset test in Icarus, then the self-checking cocotb bench around the loop model."""

import hashlib
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from strobe_dll import spice
from strobe_dll.logic_checks import SWEEP_CORNERS, SWEEP_FILE, load_flags, sweep_figures

BENCH = spice.ROOT / "benches" / "logic" / "tb_reset.sv"
TESTS = ("sweep_cases", "standby_cases", "fast_relock_cases", "loss_of_lock_cases", "band_three_case",
         "calibration_failure_cases", "clamp_cases", "hysteresis_case", "register_cases", "random_sequences")
TIMEOUT_S = 600
BLOCK_DATA_SOURCES = ("cells/*.sp", "benches/model/*.sp", "benches/interp.sp", "strobe_dll/blocks.py",
                      "strobe_dll/interp.py", "strobe_dll/detector.py", "strobe_dll/line.py", "strobe_dll/codes.py")


def block_data_sources(root=spice.ROOT):
    """The files under root that the block data come from, ordered by their paths relative to root.

    These are the cell netlists, the deck templates of the model benches and of the interp bench's sequence,
    the table builder (blocks.py, with the sequence run of interp.py, the detector deck of detector.py and
    the code nets of line.py) and the code map in codes.py. The logic bench reads the model by code, and the
    RTL map and its .mem tables are checked against codes.py by the RTL testbench, so they are left out. A
    pattern that matches no file raises.
    """
    root = Path(root)
    paths = set()
    for pattern in BLOCK_DATA_SOURCES:
        found = [path for path in root.glob(pattern) if path.is_file()]
        if not found:
            raise ValueError(f"{root} holds no {pattern}")
        paths.update(found)
    return sorted(paths, key=lambda path: path.relative_to(root).as_posix())


def block_data_hash(root=spice.ROOT):
    """sha256 over the path relative to root, the length and the bytes of every block data source."""
    root = Path(root)
    digest = hashlib.sha256()
    for path in block_data_sources(root):
        content = path.read_bytes()
        digest.update(f"{path.relative_to(root).as_posix()}\0{len(content)}\0".encode())
        digest.update(content)
    return digest.hexdigest()


def synthesisable_sources():
    return [path for path in sorted((spice.ROOT / "rtl").glob("*.sv")) if path.stem != "dll_cosim"]


def unknown_outputs(log):
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", log, re.M)
    if len(found) != 1:
        raise ValueError("the reset test printed no count")
    return int(found[0])


def reset_test():
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "reset.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), str(BENCH),
                                *map(str, synthesisable_sources())], capture_output=True, text=True)
        if built.returncode != 0:
            raise spice.SimulationError(f"iverilog: {built.stderr.strip()[:300]}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    if ran.returncode != 0:
        raise spice.SimulationError(f"vvp exit code {ran.returncode}")
    return unknown_outputs(ran.stdout)


def simulate(folder):
    """Every cocotb test of the bench on dll_ctrl, in folder; run in a child process to time it out."""
    from strobe_dll import harness

    folder = Path(folder).resolve()
    harness.simulate("strobe_dll.logic_bench", folder, {"LOGIC_BENCH_RESULTS": folder / "checks.jsonl"})


def tally(folder):
    """Checks and failures of a finished bench run; a test that crashed or wrote nothing fails the run."""
    from strobe_dll import harness
    from strobe_dll.logic_checks import load_results

    folder = Path(folder)
    crashed, ran = harness.test_results(folder / "results.xml")
    if crashed or not ran:
        raise spice.SimulationError(f"{crashed} of {ran} cocotb tests stopped with an error")
    results = load_results(folder / "checks.jsonl")
    missing = set(TESTS) - {test for test, _ in results}
    if missing:
        raise spice.SimulationError(f"no checks from {', '.join(sorted(missing))}")
    for test, result in results:
        if not result.passed:
            print(f"failed: {test}: {result.case}: {result.name}: {result.detail}")
    return len(results), sum(not result.passed for _, result in results)


def print_sweep(flags):
    """The sweep's figures over every corner with where each came from, then each corner's own."""
    def line(name, value):
        return f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}"

    for name, (value, flag) in sweep_figures(flags).items():
        print(line(name, value))
        print(f"{name} at {flag.where}")
    for corner in SWEEP_CORNERS:
        for name, (value, _) in sweep_figures([flag for flag in flags if flag.corner == corner]).items():
            print(line(f"{name}_{corner}", value))


def measure_blocks():
    """Block data of every band at the run's corner for tests/cases. The model bench stops at the first
    band that holds the period and shares one interpolator run among its bands, while the logic bench
    locks in any band, so each band here gets its own interpolator run."""
    from strobe_dll import blocks
    from strobe_dll.model import Blocks

    env = spice.Env.from_environment()
    sources = block_data_hash()
    tables = {"master": {}, "rise": {}, "fall": {}}
    checks = {}
    drain, short = blocks.DRAIN_S, blocks.SHORT_DRAIN_S
    for band in range(4):
        run = blocks.measure_lines(env, band, drain, short)
        interpolator = blocks.measure_interpolator(env, band, env.vdd / 2)
        built, found = blocks.build_band(band, run, interpolator)
        for name, table in zip(tables, built):
            tables[name][band] = table
        for name, value in found.items():
            checks[name] = max(value, checks.get(name, 0.0), key=abs)
        drain = min(blocks.LONGEST_DRAIN_S, 1.15 * built[0][-1] + 30e-12)
        short = min(blocks.SHORT_DRAIN_S, 1.25 * built[0][0] + 50e-12)
    threshold, window = blocks.measure_detector(env)

    # gated launches in the band that the band search takes at the run's rate
    band = next((band for band in range(4) if blocks.searched(env.period)(tables["master"][band])), 3)
    lock = blocks.lock_codes(tables["master"][band], env.period)
    offset = blocks.launch_offset(blocks.measure_launch_offset(env, band, lock))
    checks["launch_offset_ps"] = offset * 1e12

    about = {"corner": env.corner, "fwck": env.params["fwck"], "vdd": env.vdd, "temp": env.temp,
             "wire_factor": env.params.get("wire_factor"), "interpolator_band": "each band its own",
             "launch_band": band, "sources_sha256": sources}
    blocks.write(Blocks(tables["master"], tables["rise"], tables["fall"], threshold, window, offset, about),
                 env.folder)
    spice.figures({"bands_measured": 4.0, **checks, "cpu_s": spice.child_cpu()})


def main():
    print(f"reset_unknown_outputs = {reset_test()}", flush=True)
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()) / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("checks.jsonl", SWEEP_FILE, "results.xml"):
        (folder / name).unlink(missing_ok=True)
    try:
        ran = subprocess.run([sys.executable, "-m", "strobe_dll.logic", "--simulate", str(folder)],
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"the cocotb bench ran past {TIMEOUT_S} s") from None
    (folder / "bench.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise spice.SimulationError(f"the cocotb bench exited with code {ran.returncode}, see {folder}/bench.log")
    checks, failures = tally(folder)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print_sweep(load_flags(folder / SWEEP_FILE))
    print(f"cpu_s = {spice.child_cpu():.1f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--simulate"]:
        spice.command(simulate, "logic", sys.argv[2])
    elif sys.argv[1:2] == ["--blocks"]:
        spice.command(measure_blocks, "logic_blocks")
    else:
        spice.command(main, "logic")
