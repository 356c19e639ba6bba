import numpy as np
import pytest

from strobe_dll import ripple, spice

PERIOD = 312.5e-12
BUFFER = 10e-12


def edges_to_wave(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 0.7
    return wave


def window_table(delays, first):
    """WCK at the slave's input and the strobe, with the given delay for each edge from `first` on."""
    time = np.arange(0, (first + len(delays) + 1) * PERIOD, 0.25e-12)
    wck_edges = PERIOD / 4 + BUFFER + PERIOD * np.arange(first + len(delays))
    strobe_edges = wck_edges[first:] + np.array(delays)
    return {"time": time, "wck": edges_to_wave(time, wck_edges, PERIOD / 2),
            "strobe": edges_to_wave(time, strobe_edges, PERIOD / 2)}


def test_windows_sit_on_the_supply_peak_and_trough():
    for extreme in (0.25, 0.75):
        skipped, first, count = ripple.window(PERIOD, extreme)
        assert (first, count) == (1, 3)
        centre = PERIOD / 4 + (skipped + first + count // 2) * PERIOD
        assert abs(centre - (ripple.RIPPLE_START + extreme / ripple.RIPPLE_HZ)) < PERIOD / 2
        assert ripple.LEAD <= PERIOD / 4 + first * PERIOD < ripple.LEAD + PERIOD


def test_the_supply_takes_the_ripple_phase_at_the_window_start():
    assert ripple.supply(9, PERIOD) == "sin({vdd} 0.007 1e+08 0 0 65.25)"
    assert ripple.supply(25, PERIOD) == "sin({vdd} 0.007 1e+08 0 0 245.25)"
    assert ripple.supply(0, PERIOD) == "sin({vdd} 0.007 1e+08 1e-09 0 0)"


def test_known_delays_in_both_windows():
    peak = ripple.window_delays(window_table([80.5e-12, 80.0e-12, 80.3e-12], 3), 0.7, PERIOD, 3, 3)
    trough = ripple.window_delays(window_table([83.6e-12, 84.0e-12, 83.9e-12], 3), 0.7, PERIOD, 3, 3)
    assert peak == pytest.approx([80.5e-12, 80.0e-12, 80.3e-12], abs=0.3e-12)
    shift, mean = ripple.delay_shift([peak, trough])
    assert shift == pytest.approx(4.0e-12, abs=0.3e-12)
    assert mean == pytest.approx(np.mean([80.5, 80.0, 80.3, 83.6, 84.0, 83.9]) * 1e-12, abs=0.3e-12)


def test_an_extreme_at_the_window_end_fails():
    with pytest.raises(spice.SimulationError):
        ripple.window_delays(window_table([80.0e-12, 81.0e-12, 82.0e-12], 3), 0.7, PERIOD, 3, 3)
    with pytest.raises(spice.SimulationError):
        ripple.window_delays(window_table([82.0e-12, 81.0e-12, 80.0e-12], 3), 0.7, PERIOD, 3, 3)


def test_no_strobe_fails():
    table = window_table([80e-12, 80e-12, 80e-12], 3)
    table["strobe"] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError):
        ripple.window_delays(table, 0.7, PERIOD, 3, 3)


def test_a_missing_wck_edge_fails():
    table = window_table([80e-12, 80e-12, 80e-12], 3)
    table["wck"][table["time"] > 4 * PERIOD] = 0.0
    with pytest.raises(spice.SimulationError):
        ripple.window_delays(table, 0.7, PERIOD, 3, 3)


def test_the_deck_ties_the_code_and_band_pins():
    env = spice.Env(None, None, None, "tt_0p70v_25c", 0.7, 25.0, {"fwck": 1 / PERIOD})
    line = next(line for line in ripple.deck(env, 0, 1e-9, 15, 0).splitlines() if line.startswith("xslave"))
    assert line.split()[3:18] == ["0", "vdd", "vdd", "0", "0", "vdd"] + ["0"] * 7 + ["0", "0"]
    line = next(line for line in ripple.deck(env, 0, 1e-9, 15, 1).splitlines() if line.startswith("xslave"))
    assert line.split()[16:19] == ["vdd", "0", "strobe"]
