"""Copy the block data of a logic_blocks run into tests/cases for the logic bench.

    signoff sim signoff/strobe_dll.toml logic_blocks --corner CORNER --out RUN_FOLDER
    python tests/gen_logic_cases.py RUN_FOLDER
"""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from strobe_dll.model import Blocks  # noqa: E402

CORNERS = {"tt_0p70v_25c": "tt", "ss_0p665v_110c": "ss", "ff_0p735v_m40c": "ff"}


def last_commit(path):
    found = subprocess.run(["git", "log", "-1", "--format=%H", "--", path], cwd=ROOT, capture_output=True,
                           text=True, check=True)
    return found.stdout.strip()


def main(run):
    run = Path(run)
    found = sorted(run.glob("spec/logic_blocks/*/blocks.json"))
    if len(found) != 1:
        raise SystemExit(f"{run} holds {len(found)} block files, not one")
    corner = found[0].parent.name
    if corner not in CORNERS:
        raise SystemExit(f"{corner} is not a corner of the project")
    blocks = Blocks.load(found[0])
    if blocks.bands != [0, 1, 2, 3]:
        raise SystemExit(f"{found[0]} holds bands {blocks.bands}, not all four")
    record = json.loads(found[0].read_text())
    record["about"].update({
        "generated": "by tests/gen_logic_cases.py from the blocks.json of a logic_blocks run",
        "run": f"signoff sim signoff/strobe_dll.toml logic_blocks --corner {corner}",
        "cells_commit": last_commit("cells"),
    })
    target = ROOT / "tests" / "cases" / f"blocks_{CORNERS[corner]}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{target.relative_to(ROOT)}: bands {blocks.bands} at {corner}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
