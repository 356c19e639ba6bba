import pytest

from strobe_dll import logic


def test_the_count_is_read_once():
    assert logic.unknown_outputs("start\nreset_unknown_outputs = 3\n") == 3
    assert logic.unknown_outputs("reset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("log", ["", "reset_unknown_outputs = x\n",
                                 "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"])
def test_a_missing_or_doubled_count_fails(log):
    with pytest.raises(ValueError):
        logic.unknown_outputs(log)
