"""The logic's reset test in Icarus: every output known while reset is held with unknown inputs, and after
release."""

import re
import subprocess
import tempfile
from pathlib import Path

from strobe_dll import spice

BENCH = spice.ROOT / "benches" / "logic" / "tb_reset.sv"


def synthesisable_sources():
    return [path for path in sorted((spice.ROOT / "rtl").glob("*.sv")) if path.stem != "dll_cosim"]


def unknown_outputs(log):
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", log, re.M)
    if len(found) != 1:
        raise ValueError("the reset test printed no count")
    return int(found[0])


def main():
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "reset.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), str(BENCH),
                                *map(str, synthesisable_sources())], capture_output=True, text=True)
        if built.returncode != 0:
            raise spice.SimulationError(f"iverilog: {built.stderr.strip()[:300]}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    if ran.returncode != 0:
        raise spice.SimulationError(f"vvp exit code {ran.returncode}")
    print(f"reset_unknown_outputs = {unknown_outputs(ran.stdout)}")


if __name__ == "__main__":
    spice.command(main, "logic")
