import pytest

from strobe_dll import characteristics

CONFIG = """
[[spec]]
name = "quarter_error"
figure = "loop.quarter_err_ps"
min = -5
max = 5
unit = "ps"

[[spec]]
name = "lock_from_reset"
figure = "model.lock_cycles"
max = 128
unit = "update cycles"
"""


def spec_folder(tmp_path, first, second):
    """A run of two rows; first and second are the quarter errors at tt and ss, in either order."""
    (tmp_path / "strobe_dll.toml").write_text(CONFIG)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"quarter_error,tt_0p70v_25c,{first},ps,schematic\n"
        f"quarter_error,ss_0p665v_110c,{second},ps,schematic\n"
        "lock_from_reset,tt_0p70v_25c fwck=2400000000.0,24,update cycles,schematic\n"
        "lock_from_reset,ss_0p665v_110c fwck=2400000000.0,30,update cycles,schematic\n")
    for corner, rise, fall in (("tt_0p70v_25c", 0.5, first), ("ss_0p665v_110c", -1.5, second)):
        folder = spec / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"quarter_err_rise_ps = {rise}\nquarter_err_fall_ps = {fall}\n")
    return tmp_path / "strobe_dll.toml", spec


@pytest.mark.parametrize("first, second", [(4.2, -1.25), (-1.25, 4.2)])
def test_worst_and_best_by_margin_in_either_order(tmp_path, first, second):
    table = characteristics.lines(*spec_folder(tmp_path, first, second))
    row = table[0]
    assert row[1] == "``quarter_error``"
    assert row[3:6] == ["4.20", f"{first:.2f}", "-1.25"]
    rising, falling = table[1], table[2]
    assert rising[0].strip() == "rising edge" and rising[3] == "-1.50" and rising[5] == "0.500"
    assert falling[3] == "4.20"


def test_update_counts_also_in_ns_at_their_rate(tmp_path):
    table = characteristics.lines(*spec_folder(tmp_path, 1.0, 2.0))
    lock, in_ns = table[3], table[4]
    assert lock[3:6] == ["30", "24", "24"]
    # 8 WCK cycles an update at 2.4 GHz: 30 updates are 100 ns, 128 are 427 ns
    assert in_ns[3:6] == ["100", "80", "80"]
    assert in_ns[2] == "<= 427"


def test_a_missing_row_or_log_fails(tmp_path):
    config, spec = spec_folder(tmp_path, 1.0, 2.0)
    (spec / "loop" / "ss_0p665v_110c" / "command.log").unlink()
    with pytest.raises(ValueError):
        characteristics.lines(config, spec)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nquarter_error,tt_0p70v_25c,1.0,ps,schematic\n")
    with pytest.raises(ValueError):
        characteristics.lines(config, spec)


def test_small_figures_keep_three_decimals():
    assert characteristics.text(0.0956) == "0.096"
    assert characteristics.text(0.78) == "0.780"
    assert characteristics.text(-3.22) == "-3.22"
    assert characteristics.text(290.0) == "290"
