import numpy as np
import pytest

from strobe_dll import ripple

PERIOD = 312.5e-12


def edges_to_wave(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 0.7
    return wave


def test_a_known_sinusoidal_delay_shift():
    time = np.arange(0, 11e-9, 0.25e-12)
    wck_edges = np.arange(PERIOD / 4, 10.8e-9, PERIOD)
    delay = 80e-12 + 2e-12 * np.sin(2 * np.pi * 100e6 * wck_edges)
    table = {"time": time, "wck": edges_to_wave(time, wck_edges, PERIOD / 2),
             "strobe": edges_to_wave(time, wck_edges + delay, PERIOD / 2)}
    shift, mean = ripple.delay_shift(table, 0.7, 1e-9)
    assert shift == pytest.approx(4e-12, abs=0.1e-12)
    assert mean == pytest.approx(80e-12, abs=0.3e-12)


def test_no_strobe_fails():
    time = np.arange(0, 3e-9, 0.5e-12)
    table = {"time": time, "wck": edges_to_wave(time, [0.5e-9, 1.5e-9], PERIOD / 2), "strobe": np.zeros_like(time)}
    with pytest.raises(ValueError):
        ripple.delay_shift(table, 0.7, 0)
