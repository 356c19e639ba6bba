import hashlib
import json
import sys

import pytest

from strobe_dll import logic, spice

CASES = spice.ROOT / "tests" / "cases"
sys.path.insert(0, str(spice.ROOT / "tests"))

import gen_logic_cases  # noqa: E402


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_block_data_were_measured_on_the_present_cells(corner):
    about = json.loads((CASES / f"blocks_{corner}.json").read_text())["about"]
    assert about.get("cells_sha256") == logic.cells_hash(), \
        f"cells/ changed after blocks_{corner}.json was measured; run make logic-cases"
    assert about["revision"].startswith("make logic-cases at ")


def write_cells(folder, cells):
    folder.mkdir(exist_ok=True)
    for name, text in cells.items():
        (folder / name).write_text(text)
    return folder


def test_the_hash_covers_names_and_bytes_in_name_order(tmp_path):
    folder = write_cells(tmp_path / "cells", {"b.sp": "* b\n", "a.sp": "* a\n", "notes.txt": "x"})
    expected = hashlib.sha256(b"a.sp\x004\x00* a\nb.sp\x004\x00* b\n").hexdigest()
    assert logic.cells_hash(folder) == expected

    (folder / "notes.txt").write_text("y")
    assert logic.cells_hash(folder) == expected
    (folder / "b.sp").write_text("* B\n")
    assert logic.cells_hash(folder) != expected
    (folder / "b.sp").write_text("* b\n")
    (folder / "b.sp").rename(folder / "c.sp")
    assert logic.cells_hash(folder) != expected


def test_moving_bytes_between_files_changes_the_hash(tmp_path):
    one = write_cells(tmp_path / "one", {"a.sp": "* ab", "b.sp": "c"})
    two = write_cells(tmp_path / "two", {"a.sp": "* a", "b.sp": "bc"})
    assert logic.cells_hash(one) != logic.cells_hash(two)


def test_a_folder_without_cells_fails(tmp_path):
    with pytest.raises(ValueError):
        logic.cells_hash(tmp_path)
    with pytest.raises(ValueError):
        logic.cells_hash(tmp_path / "missing")


def run_folder(tmp_path, corner, cells):
    record = json.loads((CASES / "blocks_tt.json").read_text())
    record["about"]["cells_sha256"] = cells
    path = tmp_path / "spec" / "logic_blocks" / corner / "blocks.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    return path


def test_the_generator_records_the_run_and_refuses_other_cells(tmp_path):
    path = run_folder(tmp_path, "tt_0p70v_25c", logic.cells_hash())
    corner, record = gen_logic_cases.case_record(path, "make logic-cases at abc1234", logic.cells_hash())
    assert corner == "tt"
    assert record["about"]["revision"] == "make logic-cases at abc1234"
    assert record["about"]["run"] == "signoff sim signoff/strobe_dll.toml logic_blocks --corner tt_0p70v_25c"
    assert "generated" in record["about"]

    stale = run_folder(tmp_path / "stale", "tt_0p70v_25c", "0" * 64)
    with pytest.raises(SystemExit):
        gen_logic_cases.case_record(stale, "make logic-cases at abc1234", logic.cells_hash())
    other = run_folder(tmp_path / "other", "sf_0p70v_25c", logic.cells_hash())
    with pytest.raises(SystemExit):
        gen_logic_cases.case_record(other, "make logic-cases at abc1234", logic.cells_hash())
    with pytest.raises(SystemExit):
        gen_logic_cases.main(tmp_path / "empty", "make logic-cases at abc1234")
