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


def test_noise_source_labels():
    assert plots.source_label("n.xslave.xcell2.ntp1") == "xcell2.ntp1"
    assert plots.source_label("n.xregister.np1") == "xregister.np1"


def test_noise_plot_from_a_source_table(tmp_path):
    table = tmp_path / "noise_sources.csv"
    table.write_text("source,thermal_rise,flicker_rise,thermal_fall,flicker_fall\n"
                     "n.xslave.y.n1,0.03,0.001,0.02,0.002\nn.xslave.xcell0.nrp2,0.01,0.0,0.04,0.0\n")
    plots.noise_sources(table, tmp_path / "noise.png", "test")
    assert (tmp_path / "noise.png").stat().st_size > 1000
