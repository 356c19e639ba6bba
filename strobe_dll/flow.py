"""Flow bench: the logic through the kit's stock OpenROAD flow, judged on its final database."""

import os
import re
import subprocess
from pathlib import Path

from strobe_dll import spice

SCRIPT = spice.ROOT / "flow" / "run.sh"
RESULTS = Path("results") / "asap7" / "dll_ctrl" / "base"
CORNERS = ("slow", "fast")
TIMEOUT_S = 3600

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _single(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} matches, not one")
    return found[0]


def worst_slacks(report):
    """Worst setup and hold slack (ps) of a timing report written by flow/timing.tcl."""
    _single(r"^\s*time (1ps)\s*$", report, "time unit")
    setup = float(_single(rf"^worst slack max ({_NUMBER})\s*$", report, "worst setup slack"))
    hold = float(_single(rf"^worst slack min ({_NUMBER})\s*$", report, "worst hold slack"))
    return setup, hold


def worst_over_corners(slacks):
    """The least setup and the least hold slack of {corner: (setup, hold)}."""
    if set(slacks) != set(CORNERS):
        raise ValueError(f"slack of corners {sorted(slacks)}, not {sorted(CORNERS)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def route_violations(log, drc_report):
    """Violations left by the detailed router: the count of its last iteration, which must match the
    markers of its DRC report."""
    if "Complete detail routing." not in log:
        raise ValueError("the detailed router did not finish")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise ValueError("the detailed router printed no violation count")
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if markers != int(counts[-1]):
        raise ValueError(f"the router counted {counts[-1]} violations and its report holds {markers}")
    return markers


def total_power_w(report):
    """Total power (W) of an OpenSTA report_power table."""
    if "Power (Watts)" not in report:
        raise ValueError("the power report gives no unit")
    row = _single(rf"^Total\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+100\.0%\s*$", report,
                  "total power")
    internal, switching, leakage, total = map(float, row)
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ValueError("the power report's total is not the sum of its parts")
    return total


def annotation(report):
    """Pins annotated from the VCD, and pins left without activity."""
    annotated = int(_single(r"^vcd\s+(\d+)\s*$", report, "annotated pins"))
    missing = int(_single(r"^unannotated\s+(\d+)\s*$", report, "unannotated pins"))
    return annotated, missing


def size(report):
    """Cells without fillers and taps, and their area (um2)."""
    cells = int(_single(r"^logic cells (\d+)\s*$", report, "cell count"))
    area = float(_single(rf"^logic area ({_NUMBER}) um2\s*$", report, "cell area"))
    return cells, area


def bench_values(log, names):
    """The named 'name = integer' lines of an activity run."""
    found = {name: int(_single(rf"^{name} = (\d+)\s*$", log, name)) for name in names}
    return found


ACTIVITY = ("window_updates", "tracking_updates", "locked_updates", "slave_moves", "master_span", "code_trace")


def check_activity(rtl, gates):
    """The gate-level run must retrace the RTL run, and both must track with the slave moving."""
    if rtl["code_trace"] != gates["code_trace"]:
        raise spice.SimulationError("the routed netlist left other codes than the RTL in the activity run")
    if gates["tracking_updates"] != gates["window_updates"] or gates["slave_moves"] < 2:
        raise spice.SimulationError("the activity run was not in tracking with the slave moving")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "flow")
    try:
        done = subprocess.run(["bash", str(SCRIPT), str(folder)], capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"{SCRIPT} ran out of time") from None
    if done.returncode != 0:
        raise spice.SimulationError(f"{SCRIPT}: exit code {done.returncode}: {done.stderr.strip()[-300:]}")

    slacks = {corner: worst_slacks(read(folder / f"timing_{corner}.rpt")) for corner in CORNERS}
    setup, hold = worst_over_corners(slacks)
    violations = route_violations(read(folder / "logs" / "asap7" / "dll_ctrl" / "base" / "5_2_route.log"),
                                  read(folder / "reports" / "asap7" / "dll_ctrl" / "base" / "5_route_drc.rpt"))

    rtl = bench_values(read(folder / "activity_rtl.log"), ACTIVITY)
    gates = bench_values(read(folder / "activity_gates.log"), ACTIVITY)
    check_activity(rtl, gates)
    power = read(folder / "power.rpt")
    annotated, missing = annotation(power)
    if missing:
        raise spice.SimulationError(f"{missing} pins have no activity from the VCD")
    cells, area = size(power)

    figures = {"setup_slack_ps": setup, "hold_slack_ps": hold}
    for corner, (corner_setup, corner_hold) in slacks.items():
        figures[f"setup_slack_{corner}_ps"] = corner_setup
        figures[f"hold_slack_{corner}_ps"] = corner_hold
    figures.update({"route_violations": violations, "power_uw": total_power_w(power) * 1e6, "cells": cells,
                    "area_um2": area, "annotated_pins": annotated, "slave_moves": gates["slave_moves"]})
    spice.figures(figures)


if __name__ == "__main__":
    spice.command(main, "flow")
