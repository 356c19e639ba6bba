"""Copy the block data of a logic_blocks run into tests/cases for the logic bench.

    make logic-cases

runs logic_blocks at the three corners into build/signoff/logic-blocks and then

    python tests/gen_logic_cases.py RUN_FOLDER REVISION

which writes tests/cases/blocks_{tt,ss,ff}.json for every corner of the run. A run measured on other sources
than the tree holds (strobe_dll.logic.BLOCK_DATA_SOURCES) is refused, and tests/test_logic_cases.py fails
once the sources move on from the recorded hash.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from strobe_dll.logic import block_data_hash  # noqa: E402
from strobe_dll.model import Blocks  # noqa: E402

CORNERS = {"tt_0p70v_25c": "tt", "ss_0p665v_110c": "ss", "ff_0p735v_m40c": "ff"}


def case_record(path, revision, sources):
    """The case file's content for one corner's blocks.json, with where it came from."""
    corner = path.parent.name
    if corner not in CORNERS:
        raise SystemExit(f"{corner} is not a corner of the project")
    blocks = Blocks.load(path)
    if blocks.bands != [0, 1, 2, 3]:
        raise SystemExit(f"{path} holds bands {blocks.bands}, not all four")
    record = json.loads(path.read_text())
    measured = record["about"].get("sources_sha256")
    if measured != sources:
        raise SystemExit(f"{path} was measured on sources {measured}, and the tree's are now {sources}")
    record["about"].update({
        "generated": "by tests/gen_logic_cases.py (make logic-cases) from the blocks.json of a logic_blocks run",
        "run": f"signoff sim signoff/strobe_dll.toml logic_blocks --corner {corner}",
        "revision": revision,
    })
    return CORNERS[corner], record


def main(run, revision):
    found = sorted(Path(run).glob("spec/logic_blocks/*/blocks.json"))
    if not found:
        raise SystemExit(f"{run} holds no block file")
    sources = block_data_hash()
    records = [case_record(path, revision, sources) for path in found]
    for corner, record in records:
        target = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
        target.write_text(json.dumps(record, indent=1) + "\n")
        print(f"{target.relative_to(ROOT)}: bands 0 to 3 at {record['about']['corner']}, sources {sources[:12]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
