import pytest

from strobe_dll import crossing_table

ROW = {"name": "low", "figure": "line.dmin_ps", "max": 300, "unit": "ps"}
HEADER = "row,where,value,unit,netlist\n"
LOG = ("row interp_dnl, not measured: 1 of 1 runs gave no value: at ss_0p665v_110c temp=-40.0, the command "
       "of bench interp exited with 1: interp: the odd pair leaves only 40.0 ps between edges; see build/x\n"
       "row low, met on the schematic: 270 ps (at most 300) at ss\n")


def test_the_reason_of_a_row_not_measured_is_the_bench_message():
    assert crossing_table.reasons(LOG) == {"interp_dnl": "interp: the odd pair leaves only 40.0 ps between edges"}


def test_the_worst_figure_is_taken_in_either_order():
    found = [("ss fwck=2.4e9", 280.0), ("ss fwck=3.2e9", 310.0)]
    assert crossing_table.cell(ROW, found, None) == "310 missed"
    assert crossing_table.cell(ROW, list(reversed(found)), None) == "310 missed"
    assert crossing_table.cell({"min": -1, "max": 1}, [("a", 0.2), ("b", -0.9)], None) == "-0.9 met"
    assert crossing_table.cell({"min": -1, "max": 1}, [("b", -0.9), ("a", 0.2)], None) == "-0.9 met"


def test_a_missing_figure_says_why():
    assert crossing_table.cell(ROW, [("ss", None)], "a crash") == "not measured (a crash)"
    assert crossing_table.cell(ROW, None, None) == "not measured"


def test_a_column_reads_values_and_log(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "low,ss temp=-40.0,270,ps,schematic\ninterp_dnl,ss,,LSB,\n")
    (tmp_path / "sim.log").write_text(LOG)
    values, why = crossing_table.column(tmp_path)
    assert values["low"] == [("ss temp=-40.0", 270.0)]
    assert values["interp_dnl"] == [("ss", None)]
    assert "odd pair" in why["interp_dnl"]
    text = crossing_table.rst({"low": ROW, "interp_dnl": {"max": 0.5, "unit": "LSB"}}, {"cold": (values, why)}, "r")
    assert "270 met" in text and "not measured (interp: the odd pair" in text


def test_a_missing_or_garbled_run_fails(tmp_path, capsys):
    config = tmp_path / "limits.toml"
    config.write_text('[[spec]]\nname = "low"\nfigure = "line.dmin_ps"\nmax = 300\n')
    assert crossing_table.main([str(config), "r", f"cold={tmp_path / 'none'}"]) == 1
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "low,ss,abc,ps,schematic\n")
    assert crossing_table.main([str(config), "r", f"cold={tmp_path}"]) == 1
    assert crossing_table.main([str(config), "r", "no-label"]) == 2
