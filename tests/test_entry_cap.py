import numpy as np
import pytest

from strobe_dll import entry_cap

PS = 1e-12
FF = 1e-15
VDD = 0.7


def pin_current(time, rising_f, falling_f, width=20 * PS):
    """Current of a probe source that charges rising_f on the edge at 100 ps and takes falling_f back at
    400 ps, as flat pulses."""
    current = np.zeros_like(time)
    current[(time >= 100 * PS) & (time < 100 * PS + width)] = -rising_f * VDD / width
    current[(time >= 400 * PS) & (time < 400 * PS + width)] = falling_f * VDD / width
    return current


def test_known_charge_gives_known_capacitance():
    time = np.arange(0, 700 * PS, 0.1 * PS)
    rising, falling = entry_cap.capacitance(time, pin_current(time, 0.8 * FF, 0.6 * FF), VDD, 80 * PS, 380 * PS,
                                            300 * PS)
    assert rising / FF == pytest.approx(0.8, rel=0.01)
    assert falling / FF == pytest.approx(0.6, rel=0.01)


def test_a_source_of_the_wrong_sign_fails():
    time = np.arange(0, 700 * PS, 0.1 * PS)
    with pytest.raises(ValueError):
        entry_cap.capacitance(time, -pin_current(time, 0.8 * FF, 0.8 * FF), VDD, 80 * PS, 380 * PS, 300 * PS)


def test_a_short_or_garbled_run_fails():
    time = np.arange(0, 500 * PS, 0.1 * PS)
    current = pin_current(time, 0.8 * FF, 0.8 * FF)
    with pytest.raises(ValueError):
        entry_cap.capacitance(time, current, VDD, 80 * PS, 380 * PS, 300 * PS)
    current[10] = np.nan
    with pytest.raises(ValueError):
        entry_cap.capacitance(time, current, VDD, 80 * PS, 100 * PS, 300 * PS)
    with pytest.raises(ValueError):
        entry_cap.capacitance(time[:-1], current, VDD, 80 * PS, 100 * PS, 100 * PS)


def test_every_pin_has_its_own_probe_source():
    deck = entry_cap.deck()
    for name in entry_cap.PINS:
        assert deck.count(f"Vpin_{name} pin_{name} 0 ") == 1
        assert deck.count(f" pin_{name} ") >= 2
