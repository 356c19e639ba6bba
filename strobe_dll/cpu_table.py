"""CPU seconds of every run of a sign-off, from the cpu_s figure that each command bench prints."""

import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
_CPU = re.compile(r"^cpu_s\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", re.M)


def run_cpu(log):
    """The last cpu_s printed in a run's command.log."""
    found = _CPU.findall(log)
    if not found:
        raise ValueError("no cpu_s figure")
    return float(found[-1])


def collect(spec):
    """{bench: {run: seconds}} over spec/BENCH/RUN/command.log; a run without the figure is None."""
    runs = defaultdict(dict)
    for log in sorted(Path(spec).glob("*/*/command.log")):
        try:
            runs[log.parent.parent.name][log.parent.name] = run_cpu(log.read_text())
        except ValueError:
            runs[log.parent.parent.name][log.parent.name] = None
    if not runs:
        raise ValueError(f"no run logs under {spec}")
    return dict(runs)


def table(runs):
    lines = ["| bench | tt | ss | ff |", "|---|---|---|---|"]
    total = 0.0
    for bench, found in sorted(runs.items(), key=lambda item: -sum(value or 0 for value in item[1].values())):
        cells = []
        for corner in CORNERS:
            values = [found[run] for run in sorted(found) if run.startswith(corner)]
            cells.append(", ".join("not printed" if value is None else f"{value:.0f} s" for value in values))
        total += sum(value or 0 for value in found.values())
        lines.append(f"| `{bench}` | " + " | ".join(cells) + " |")
    missing = sum(value is None for found in runs.values() for value in found.values())
    lines.append(f"\nrows: {total / 60:.1f} CPU minutes over {sum(map(len, runs.values()))} runs"
                 + (f", {missing} without a cpu_s figure" if missing else ""))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: python -m strobe_dll.cpu_table build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        print(table(collect(Path(argv[0]) / "spec")))
    except ValueError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
