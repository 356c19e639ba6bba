import hashlib
import json
import shutil
import sys

import pytest

from strobe_dll import blocks, interp, logic, spice

CASES = spice.ROOT / "tests" / "cases"
sys.path.insert(0, str(spice.ROOT / "tests"))

import gen_logic_cases  # noqa: E402

# a small tree with every kind of covered file, in the order of their paths
COVERED = {
    "benches/interp.sp": "* sequence run\n",
    "benches/model/lines.sp": "* lines\n",
    "cells/a.sp": "* a\n",
    "cells/b.sp": "* b\n",
    "strobe_dll/blocks.py": "builder\n",
    "strobe_dll/codes.py": "code map\n",
    "strobe_dll/detector.py": "detector deck\n",
    "strobe_dll/interp.py": "sequence run\n",
    "strobe_dll/line.py": "code nets\n",
}
UNCOVERED = {
    "cells/notes.txt": "x",
    "benches/strobe_buf.sp": "* strobe buffer\n",
    "benches/model/notes.txt": "x",
    "strobe_dll/logic.py": "bench\n",
    "rtl/dll_code_map.sv": "module dll_code_map;\n",
    "tests/cases/code_map_master.mem": "00011\n",
}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_block_data_were_measured_on_the_present_sources(corner):
    about = json.loads((CASES / f"blocks_{corner}.json").read_text())["about"]
    assert about.get("sources_sha256") == logic.block_data_hash(), \
        (f"blocks_{corner}.json was measured on other cells, decks, table builder or code map than the tree "
         "holds, so it is stale; run make logic-cases")
    assert about["revision"].startswith("make logic-cases at ")


def write_tree(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


@pytest.fixture
def tree(tmp_path):
    return write_tree(tmp_path / "tree", {**COVERED, **UNCOVERED})


def test_the_hash_covers_paths_lengths_and_bytes_in_path_order(tree):
    stream = b""
    for name, text in COVERED.items():
        stream += name.encode() + b"\0" + str(len(text.encode())).encode() + b"\0" + text.encode()
    assert logic.block_data_hash(tree) == hashlib.sha256(stream).hexdigest()
    assert [path.relative_to(tree).as_posix() for path in logic.block_data_sources(tree)] == list(COVERED)


@pytest.mark.parametrize("name", COVERED)
def test_a_change_to_a_covered_file_changes_the_hash(tree, name):
    before = logic.block_data_hash(tree)
    (tree / name).write_text(COVERED[name] + "*\n")
    assert logic.block_data_hash(tree) != before


@pytest.mark.parametrize("name", UNCOVERED)
def test_a_change_to_an_uncovered_file_leaves_the_hash(tree, name):
    before = logic.block_data_hash(tree)
    (tree / name).write_text(UNCOVERED[name] + "changed\n")
    assert logic.block_data_hash(tree) == before


def test_renaming_or_adding_a_cell_changes_the_hash(tree):
    before = logic.block_data_hash(tree)
    (tree / "cells" / "b.sp").rename(tree / "cells" / "c.sp")
    renamed = logic.block_data_hash(tree)
    assert renamed != before
    (tree / "cells" / "d.sp").write_text("* d\n")
    assert logic.block_data_hash(tree) not in (before, renamed)


def test_moving_bytes_between_files_changes_the_hash(tmp_path):
    one = write_tree(tmp_path / "one", {**COVERED, "cells/a.sp": "* ab", "cells/b.sp": "c"})
    two = write_tree(tmp_path / "two", {**COVERED, "cells/a.sp": "* a", "cells/b.sp": "bc"})
    assert logic.block_data_hash(one) != logic.block_data_hash(two)


@pytest.mark.parametrize("name", ["cells", "benches/model", *(name for name in COVERED if name.endswith(".py"))])
def test_a_missing_covered_folder_or_file_fails(tree, name):
    if (tree / name).is_dir():
        shutil.rmtree(tree / name)
    else:
        (tree / name).unlink()
    with pytest.raises(ValueError):
        logic.block_data_hash(tree)


def test_a_folder_without_cells_fails(tree):
    for path in (tree / "cells").glob("*.sp"):
        path.unlink()
    with pytest.raises(ValueError):
        logic.block_data_hash(tree)


def test_the_hash_of_the_project_covers_the_builder_and_its_templates():
    covered = set(logic.block_data_sources())
    templates = {blocks.TEMPLATE, blocks.ANCHOR_TEMPLATE, blocks.MASTER_ANCHOR_TEMPLATE,
                 spice.ROOT / "benches" / interp.PAIRS.template}
    assert templates <= covered
    assert set((spice.ROOT / "cells").glob("*.sp")) <= covered
    assert {spice.ROOT / "strobe_dll" / name for name in ("blocks.py", "interp.py", "codes.py")} <= covered


def run_folder(tmp_path, corner, sources, key="sources_sha256"):
    record = json.loads((CASES / "blocks_tt.json").read_text())
    record["about"].pop("cells_sha256", None)
    record["about"].pop("sources_sha256", None)
    record["about"][key] = sources
    path = tmp_path / "spec" / "logic_blocks" / corner / "blocks.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    return path


def test_the_generator_records_the_run_and_refuses_other_sources(tmp_path):
    sources = logic.block_data_hash()
    path = run_folder(tmp_path, "tt_0p70v_25c", sources)
    corner, record = gen_logic_cases.case_record(path, "make logic-cases at abc1234", sources)
    assert corner == "tt"
    assert record["about"]["sources_sha256"] == sources
    assert record["about"]["revision"] == "make logic-cases at abc1234"
    assert record["about"]["run"] == "signoff sim signoff/strobe_dll.toml logic_blocks --corner tt_0p70v_25c"
    assert "generated" in record["about"]

    stale = run_folder(tmp_path / "stale", "tt_0p70v_25c", "0" * 64)
    with pytest.raises(SystemExit):
        gen_logic_cases.case_record(stale, "make logic-cases at abc1234", sources)
    cells_only = run_folder(tmp_path / "cells_only", "tt_0p70v_25c", sources, key="cells_sha256")
    with pytest.raises(SystemExit):
        gen_logic_cases.case_record(cells_only, "make logic-cases at abc1234", sources)
    other = run_folder(tmp_path / "other", "sf_0p70v_25c", sources)
    with pytest.raises(SystemExit):
        gen_logic_cases.case_record(other, "make logic-cases at abc1234", sources)
    with pytest.raises(SystemExit):
        gen_logic_cases.main(tmp_path / "empty", "make logic-cases at abc1234")
