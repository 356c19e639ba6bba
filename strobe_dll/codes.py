"""Delay codes and the control bits that steer a coarse line and its interpolator."""

from dataclasses import dataclass

STEPS = 8


@dataclass(frozen=True)
class Steering:
    turn: tuple[int, ...]
    enable: tuple[int, ...]
    weight: tuple[int, ...]

    @property
    def weight_count(self):
        return sum(self.weight)


def top_code(cells):
    return STEPS * (cells - 1)


def steering(code, cells):
    """Turn, enable and thermometer weight bits for a code on a line of `cells` cells.

    Chain A turns at even cells and chain B at odd cells. On an even pair the weight on B rises with the
    fine code; on an odd pair it falls, so a coarse step only moves the input that carries no weight. The
    top code turns the last cell alone and enables every cell. Its idle input comes from a dummy cell
    beyond the line, which the line turns itself, so that input is the later tap as at every pair's first
    code.
    """
    if cells < 3 or cells % 2 == 0:
        raise ValueError(f"a line needs an odd number of cells, at least 3, not {cells}")
    if not isinstance(code, int) or not 0 <= code <= top_code(cells):
        raise ValueError(f"code {code!r} is outside 0..{top_code(cells)}")

    coarse, fine = divmod(code, STEPS)
    if coarse == cells - 1:
        tap_a, tap_b, on_b = coarse, cells, 0
    elif coarse % 2 == 0:
        tap_a, tap_b, on_b = coarse, coarse + 1, fine
    else:
        tap_a, tap_b, on_b = coarse + 1, coarse, STEPS - fine

    farthest = max(tap_a, tap_b)
    turn = tuple(int(cell in (tap_a, tap_b)) for cell in range(cells))
    enable = tuple(int(cell < farthest) for cell in range(cells))
    weight = tuple(int(unit < on_b) for unit in range(STEPS))
    return Steering(turn, enable, weight)


def slave_code(average):
    """The slave's code for a master average: a quarter, rounded half away from zero."""
    return int(average / 4 + 0.5)
