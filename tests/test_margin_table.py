import pytest
from test_wire_table import write

from strobe_dll import margin_table


def table(config, values, absent=()):
    return margin_table.entries(margin_table.read_rows(values), margin_table.limits(config), absent)


def test_margins_have_known_values_at_both_limits(tmp_path):
    config, values = write(tmp_path, "low,ss,290,ps,schematic\nlow,tt,204,ps,schematic\n"
                                     "band,ff,0.65,ps,schematic\nband,ss,-0.8,ps,schematic\n"
                                     "dither,tt,4.5,ps,schematic\n")
    found = {(entry["row"], entry["where"]): entry for entry in table(config, values)}
    assert found["low", "ss"]["margin"] == pytest.approx(10)
    assert found["low", "tt"]["margin"] == pytest.approx(96)
    # the nearer limit decides, on either side
    assert found["band", "ff"]["margin"] == pytest.approx(0.35)
    assert found["band", "ss"]["margin"] == pytest.approx(0.2)
    assert found["dither", "tt"]["margin"] == pytest.approx(-0.5)
    assert found["dither", "tt"]["status"] == "missed (stretch)"
    assert found["low", "ss"]["status"] == "met"
    assert found["dither", "tt"]["source"] == "model" and found["low", "ss"]["source"] == "schematic"


def test_rows_keep_the_configuration_order(tmp_path):
    config, values = write(tmp_path, "dither,tt,3,ps,schematic\nband,ss,0,ps,schematic\nlow,ss,290,ps,schematic\n")
    assert [entry["row"] for entry in table(config, values)] == ["low", "band", "dither"]


def test_a_row_without_a_figure_fails_unless_named_absent(tmp_path):
    config, values = write(tmp_path, "low,ss,290,ps,schematic\nband,ss,0,ps,schematic\n")
    with pytest.raises(ValueError, match="dither"):
        table(config, values)
    found = table(config, values, absent=["dither"])
    assert found[-1]["status"] == "not measured" and found[-1]["where"] == "every corner"
    assert "not measured" in margin_table.rst(found, "a run")


def test_an_unknown_row_or_an_empty_or_garbled_value_fails(tmp_path):
    config, values = write(tmp_path, "other,ss,1,ps,schematic\n")
    with pytest.raises(ValueError, match="other"):
        table(config, values, absent=["low", "band", "dither"])
    config, values = write(tmp_path, "low,ss,,ps,schematic\nband,ss,0,ps,schematic\ndither,tt,3,ps,schematic\n")
    with pytest.raises(ValueError, match="no figure"):
        table(config, values)
    config, values = write(tmp_path, "low,ss,abc,ps,schematic\n")
    with pytest.raises(ValueError):
        table(config, values)


def test_the_command_fails_on_a_missing_file_and_names_its_run(tmp_path, capsys):
    config, values = write(tmp_path, "low,ss,290,ps,schematic\nband,ss,0,ps,schematic\ndither,tt,3,ps,schematic\n")
    assert margin_table.main([str(config), str(tmp_path / "none.csv"), "a run"]) == 1
    assert margin_table.main([str(config), str(values), "make ci at abc123"]) == 0
    text = capsys.readouterr().out
    assert "Run: make ci at abc123." in text and "``low``" in text and "+10" in text
    assert margin_table.main([str(config), str(values), "a run", "--absent"]) == 2
