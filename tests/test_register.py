import numpy as np
import pytest

from strobe_dll import register

VDD = 0.7


def test_boundary_halfway_between_the_nearest_results():
    assert register.boundary([-6e-12, -2e-12, 1e-12, 5e-12], [0, 0, 1, 1]) == pytest.approx(-0.5e-12)
    assert register.boundary([5e-12, 1e-12, -6e-12, -2e-12], [1, 1, 0, 0]) == pytest.approx(-0.5e-12)


@pytest.mark.parametrize("offsets, passed", [
    ([1e-12, 2e-12], [1, 1]),
    ([1e-12, 2e-12], [1, 0]),
    ([1e-12, 2e-12, 3e-12], [0, 1, 0]),
    ([1e-12, np.nan], [0, 1]),
    ([1e-12, 2e-12], [0]),
    ([1e-12, 2e-12], [0, 2]),
])
def test_boundary_rejects_unbracketed_or_garbled_input(offsets, passed):
    with pytest.raises(ValueError):
        register.boundary(offsets, passed)


def step(delay, rising=True, glitch=False):
    time = np.arange(0, 300e-12, 0.5e-12)
    edge = np.clip((time - 100e-12 - delay) / 10e-12 + 0.5, 0, 1)
    q = VDD * (edge if rising else 1 - edge)
    if glitch:
        q = np.where((time > 200e-12) & (time < 215e-12), VDD - q, q)
    return time, q


def test_captured_within_the_pushout_limit():
    time, q = step(30e-12)
    assert register.captured(time, q, 100e-12, 290e-12, True, 28e-12, VDD)
    time, q = step(30e-12, rising=False)
    assert register.captured(time, q, 100e-12, 290e-12, False, 28e-12, VDD)


def test_not_captured_when_late_reversed_or_glitching():
    time, q = step(35e-12)
    assert not register.captured(time, q, 100e-12, 290e-12, True, 28e-12, VDD)
    time, q = step(30e-12)
    assert not register.captured(time, q, 100e-12, 290e-12, False, 28e-12, VDD)
    time, q = step(30e-12, glitch=True)
    assert not register.captured(time, q, 100e-12, 290e-12, True, 28e-12, VDD)
