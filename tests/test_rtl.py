import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "tb_dll_ctrl.sv"
COSIM_BENCH = ROOT / "tests" / "rtl" / "tb_dll_cosim.sv"
CASES = ROOT / "tests" / "cases"


def compile_top(top, sources, output):
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(output), *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, f"iverilog failed for {top}:\n{result.stdout}{result.stderr}"


def bench_figures(log):
    figures = dict(re.findall(r"^(checks|failures) = (\d+)$", log, re.MULTILINE))
    if set(figures) != {"checks", "failures"}:
        raise ValueError("the bench printed no summary")
    return int(figures["checks"]), int(figures["failures"])


def test_bench_summary_parsing():
    assert bench_figures("FAIL at 5 ps: x\nchecks = 12\nfailures = 1\n") == (12, 1)
    for garbled in ("", "checks = 12\n", "checks = twelve\nfailures = 0\n"):
        try:
            bench_figures(garbled)
        except ValueError:
            continue
        raise AssertionError(f"accepted {garbled!r}")


def test_code_tables_match_reference():
    result = subprocess.run(
        [sys.executable, str(ROOT / "tests" / "gen_code_table.py"), "--check"],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr


def test_cosim_wrapper_compiles(tmp_path):
    compile_top("dll_cosim", RTL, tmp_path / "dll_cosim.vvp")


def run_bench(top, bench, folder):
    program = folder / f"{top}.vvp"
    compile_top(top, [*RTL, bench], program)

    result = subprocess.run(
        ["vvp", "-n", str(program), f"+cases={CASES}"],
        capture_output=True, text=True, timeout=300, cwd=folder,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    checks, failures = bench_figures(log)
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert checks > 0, "the bench ran no check"
    assert failures == 0 and not failed, "\n".join(failed[:20])


def test_dll_ctrl_bench(tmp_path):
    run_bench("tb_dll_ctrl", BENCH, tmp_path)


def test_cosim_vectors_and_start_write(tmp_path):
    run_bench("tb_dll_cosim", COSIM_BENCH, tmp_path)
