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
