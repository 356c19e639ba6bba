import json

import pytest

from strobe_dll import sweep_table


def flag(corner, rate, event, rise, fall):
    return json.dumps({"corner": corner, "rate": rate, "event": event, "updates": 20, "rise": rise * 1e-12,
                       "fall": fall * 1e-12})


def sweep(first, second):
    """Two flags a corner at 2.4 GHz; first and second give the ss pair, in either order."""
    lines = []
    for corner in sweep_table.CORNERS:
        pair = (first, second) if corner == "ss" else ((1.0, 2.0), (-0.5, 1.5))
        lines.append(flag(corner, 2.4, "lock", *pair[0]))
        lines.append(flag(corner, 2.4, "relock after +2 %", *pair[1]))
    return lines


@pytest.mark.parametrize("first, second", [((-3.0, 5.4), (1.0, -2.0)), ((1.0, -2.0), (-3.0, 5.4))])
def test_each_cell_is_the_worst_flag_of_its_edge_in_either_order(first, second):
    table = sweep_table.by_rate(sweep_table.read(sweep(first, second)))
    assert table[2.4][("ss", "rise")] == pytest.approx(-3.0)
    assert table[2.4][("ss", "fall")] == pytest.approx(5.4)
    assert table[2.4][("tt", "rise")] == pytest.approx(1.0)


def test_the_text_names_where_each_edge_was_worst():
    text = sweep_table.rst(sweep_table.read(sweep((-3.0, 5.4), (1.0, -2.0))), "test run")
    assert "falling edge's largest error is +5.40 ps, at ss, 2.4 GHz, lock" in text
    assert "rising edge's largest error is -3.00 ps, at ss" in text
    assert "   * - 2.4" in text


def test_a_garbled_or_short_sweep_fails():
    with pytest.raises(ValueError):
        sweep_table.read(["{not json"])
    with pytest.raises(ValueError):
        sweep_table.read([json.dumps({"corner": "tt", "rate": 2.4})])
    with pytest.raises(ValueError):
        sweep_table.read([])
    with pytest.raises(ValueError):
        sweep_table.by_rate(sweep_table.read([flag("tt", 2.4, "lock", 1, 2)]))
