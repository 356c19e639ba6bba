import json

import pytest

from strobe_dll import plots


def test_curve_names_of_both_lines_and_of_older_records():
    assert plots.curve_name("slave band3 fall") == ("slave", 3, "fall")
    assert plots.curve_name("master band0 rise") == ("master", 0, "rise")
    assert plots.curve_name("band2 rise") == ("master", 2, "rise")


@pytest.mark.parametrize("name", ["other band1 rise", "slave 1 rise", "slave band1", "band1"])
def test_a_garbled_curve_name_fails(name):
    with pytest.raises(ValueError):
        plots.curve_name(name)


def test_a_whole_loop_record_draws_and_an_empty_one_fails(tmp_path):
    updates = [{"index": index, "time_ns": 2.5 * index, "m": 60 + index % 2, "s": 15, "band": 0,
                "locked": int(index > 3), "acq": 0, "gates_off": 0, "stby": int(index == 5), "period_ps": 312.5,
                "rise_ps": 0.5, "fall_ps": float("nan") if index == 5 else 3.0} for index in range(1, 9)]
    record = tmp_path / "updates.json"
    record.write_text(json.dumps({"updates": updates, "model": [{"m": 61}] * 8}))
    target = tmp_path / "lock.png"
    plots.whole_loop(record, target, "test", True)
    assert target.stat().st_size > 1000
    record.write_text(json.dumps({"updates": [], "model": []}))
    with pytest.raises(SystemExit):
        plots.whole_loop(record, target, "test", True)


def test_noise_source_labels():
    assert plots.source_label("n.xslave.xcell2.ntp1") == "xcell2.ntp1"
    assert plots.source_label("n.xregister.np1") == "xregister.np1"


def test_noise_plot_from_a_source_table(tmp_path):
    table = tmp_path / "noise_sources.csv"
    table.write_text("source,thermal_rise,flicker_rise,thermal_fall,flicker_fall\n"
                     "n.xslave.y.n1,0.03,0.001,0.02,0.002\nn.xslave.xcell0.nrp2,0.01,0.0,0.04,0.0\n")
    plots.noise_sources(table, tmp_path / "noise.png", "test")
    assert (tmp_path / "noise.png").stat().st_size > 1000
