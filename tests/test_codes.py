import pytest

from strobe_dll import codes


def delay_in_steps(code, cells):
    """Output delay in fine steps, from the taps and weights of a steering, as the interpolator mixes them."""
    bits = codes.steering(code, cells)
    taps = [cell for cell, on in enumerate(bits.turn) if on]
    tap_a = next(cell for cell in taps if cell % 2 == 0)
    # the top code's idle tap is the dummy cell beyond the line
    tap_b = next((cell for cell in taps if cell % 2 == 1), cells)
    on_b = bits.weight_count
    return codes.STEPS * (tap_a * (codes.STEPS - on_b) + tap_b * on_b) / codes.STEPS


@pytest.mark.parametrize("cells", [5, 17])
def test_every_code_is_one_step_longer(cells):
    for code in range(codes.top_code(cells) + 1):
        assert delay_in_steps(code, cells) == pytest.approx(code)


@pytest.mark.parametrize("cells", [5, 17])
def test_a_coarse_step_moves_one_input_at_its_empty_end(cells):
    for code in range(codes.top_code(cells)):
        before, after = codes.steering(code, cells), codes.steering(code + 1, cells)
        moved = [cell for cell in range(cells) if before.turn[cell] != after.turn[cell]]
        if not moved:
            continue
        assert len({cell % 2 for cell in moved}) == 1
        on_moved = [bits.weight_count if moved[0] % 2 else codes.STEPS - bits.weight_count for bits in (before, after)]
        assert min(on_moved) == 0


def test_enable_reaches_the_farther_tap_only():
    bits = codes.steering(8, 17)
    assert bits.turn[1] and bits.turn[2]
    assert bits.enable[:2] == (1, 1) and not any(bits.enable[2:])


@pytest.mark.parametrize("cells", [5, 17])
def test_the_top_code_turns_the_last_cell_alone_with_every_cell_enabled(cells):
    top = codes.steering(codes.top_code(cells), cells)
    assert top.turn == (0,) * (cells - 1) + (1,)
    assert top.enable == (1,) * cells
    assert top.weight_count == 0
    below = codes.steering(codes.top_code(cells) - 1, cells)
    assert below.turn[-2:] == (1, 1) and below.enable[-1] == 0


@pytest.mark.parametrize("bad", [-1, 129, 4.0])
def test_codes_out_of_range_fail(bad):
    with pytest.raises(ValueError):
        codes.steering(bad, 17)


def test_slave_code_rounds_a_quarter():
    assert codes.slave_code(41) == 10
    assert codes.slave_code(42) == 11
    assert codes.slave_code(128) == 32
