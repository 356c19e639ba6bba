import pytest

from strobe_dll import wire_table

CONFIG = """
[[spec]]
name = "low"
figure = "line.dmin_ps"
max = 300
unit = "ps"

[[spec]]
name = "band"
figure = "insertion.error_ps"
min = -1
max = 1
unit = "ps"

[[spec]]
name = "dither"
figure = "model.dither_pp_ps"
max = 4
stretch = true
"""

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, values, config=CONFIG):
    (tmp_path / "limits.toml").write_text(config)
    (tmp_path / "values.csv").write_text(HEADER + values)
    return tmp_path / "limits.toml", tmp_path / "values.csv"


def test_margins_and_movement_have_known_values(tmp_path):
    config, values = write(tmp_path, "low,ss wire_factor=1.0,270,ps,schematic\n"
                                     "low,ss wire_factor=2.0,290,ps,schematic\n")
    (entry,) = wire_table.entries(wire_table.read_values(values), wire_table.limits(config))
    assert entry["where"] == "ss"
    assert entry["margin_estimated"] == pytest.approx(30)
    assert entry["margin_doubled"] == pytest.approx(10)
    assert entry["movement"] == pytest.approx(20)
    assert entry["source"] == "schematic"


def test_a_two_sided_row_takes_the_nearer_limit_on_either_side():
    row = {"min": -1, "max": 1}
    assert wire_table.margin(0.6, row) == pytest.approx(0.4)
    assert wire_table.margin(-0.6, row) == pytest.approx(0.4)
    assert wire_table.margin(-1.5, row) == pytest.approx(-0.5)
    assert wire_table.margin(1.5, row) == pytest.approx(-0.5)


def test_the_factors_in_either_order_give_the_same_entry(tmp_path):
    lines = ["band,tt fwck=2400000000.0 wire_factor=1.0,0.2,ps,schematic\n",
             "band,tt fwck=2400000000.0 wire_factor=2.0,-0.7,ps,schematic\n"]
    config, values = write(tmp_path, "".join(lines))
    first = wire_table.entries(wire_table.read_values(values), wire_table.limits(config))
    config, values = write(tmp_path, "".join(reversed(lines)))
    second = wire_table.entries(wire_table.read_values(values), wire_table.limits(config))
    assert first == second
    assert first[0]["where"] == "tt fwck=2400000000.0"
    assert first[0]["estimated"] == pytest.approx(0.2)
    assert first[0]["doubled"] == pytest.approx(-0.7)
    assert first[0]["movement"] == pytest.approx(-0.9)


def test_a_model_row_is_marked_model_and_a_stretch_miss_says_so(tmp_path):
    config, values = write(tmp_path, "dither,ss wire_factor=1.0,3.8,ps,schematic\n"
                                     "dither,ss wire_factor=2.0,4.2,ps,schematic\n")
    (entry,) = wire_table.entries(wire_table.read_values(values), wire_table.limits(config))
    assert entry["source"] == "model"
    assert wire_table.status(entry) == "missed (stretch)"
    assert "``dither``" in wire_table.rst([entry], "a run")


def test_a_figure_missing_at_one_load_fails_main(tmp_path, capsys):
    config, values = write(tmp_path, "low,ss wire_factor=1.0,270,ps,schematic\n")
    assert wire_table.main([str(config), str(values), "a run", "line"]) == 1
    assert "not measured" in capsys.readouterr().err


@pytest.mark.parametrize("values", [
    "low,ss,270,ps,schematic\n",                        # no wire factor
    "low,ss wire_factor=3.0,270,ps,schematic\n",        # neither load
    "low,ss wire_factor=1.0,abc,ps,schematic\n",        # garbled number
    "low,ss wire_factor=1.0,nan,ps,schematic\n",        # not finite
    "other,ss wire_factor=1.0,1,ps,schematic\n",        # not a row
])
def test_garbled_inputs_fail(tmp_path, values):
    config, path = write(tmp_path, values)
    assert wire_table.main([str(config), str(path), "a run", "line"]) == 1


def test_a_file_without_the_columns_or_figures_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text("a,b\n1,2\n")
    assert wire_table.main([str(tmp_path / "limits.toml"), str(tmp_path / "values.csv"), "x", "line"]) == 1
    (tmp_path / "values.csv").write_text(HEADER)
    assert wire_table.main([str(tmp_path / "limits.toml"), str(tmp_path / "values.csv"), "x", "line"]) == 1
    assert wire_table.main([str(tmp_path / "limits.toml"), str(tmp_path / "missing.csv"), "x", "line"]) == 1


def test_a_row_of_a_bench_run_that_has_no_figure_fails_main(tmp_path, capsys):
    config, values = write(tmp_path, "low,ss wire_factor=1.0,270,ps,schematic\n"
                                     "low,ss wire_factor=2.0,290,ps,schematic\n")
    assert wire_table.main([str(config), str(values), "a run", "line", "insertion"]) == 1
    assert "band at every corner" in capsys.readouterr().err
    assert wire_table.main([str(config), str(values), "a run", "line"]) == 0
    assert wire_table.main([str(config), str(values), "a run", "other"]) == 0
    assert wire_table.main([str(config), str(values), "a run"]) == 2
