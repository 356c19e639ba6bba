"""The datasheet's characteristics table: every row of the sign-off with its limit and its worst, typical and
best figure over the corners, with both strobe edges and the lock times in ns beside the rows that need them.

    python -m strobe_dll.characteristics CONFIG SPEC_FOLDER RUN_NAME > doc/characteristics.rst

SPEC_FOLDER is build/signoff/NAME/spec after `signoff run`: its values.csv gives each row's figure, and each
bench's command.log the figures printed beside it.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from strobe_dll.margin_table import source, split_absent
from strobe_dll.wire_table import limit_text, limits, list_table, margin, read_rows

TYPICAL = "tt_0p70v_25c"
CYCLES = 8
_FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf)$", re.M)
_RATE = re.compile(r"fwck=([0-9.eE+]+)")

PARAMETERS = {
    "line_cover_low": "shortest master delay, every band and code",
    "line_cover_high": "longest master delay, every band and code",
    "line_band_overlap": "overlap of adjacent bands",
    "interp_monotonic": "interpolator monotonic, both lines and edges",
    "interp_dnl": "interpolator DNL, both lines to the top code",
    "interp_inl": "interpolator INL (stretch)",
    "quarter_mismatch": "strobe quarter error under mismatch, |mean ± 3σ|",
    "supply_ripple": "strobe shift for 14 mV pp, 100 MHz supply ripple",
    "lock_from_reset": "lock from reset, 2.4 GHz",
    "lock_from_reset_fast": "lock from reset, 3.2 GHz",
    "relock_2pct": "relock after a 2 % step in standby, 2.4 GHz",
    "relock_2pct_fast": "relock after a 2 % step in standby, 3.2 GHz",
    "dither_jitter": "dither jitter in lock, peak to peak, 2.4 GHz",
    "dither_jitter_fast": "dither jitter in lock, peak to peak, 3.2 GHz",
    "lock_typical": "whole loop on transistors locks, tt",
    "lock_every_corner": "whole loop on transistors locks",
    "quarter_error": "strobe delay − T/4 in lock, 3.2 GHz",
    "model_agreement": "model against transistors, phase-step response",
    "power_blocks": "power of the analog blocks in lock, 3.2 GHz",
    "logic_bench": "logic bench failures",
    "logic_bench_ran": "logic bench checks made",
    "logic_reset": "logic outputs unknown after reset",
    "flow_setup_slack": "routed logic setup slack",
    "flow_hold_slack": "routed logic hold slack",
    "flow_route_violations": "routed logic DRC violations",
    "power_logic": "power of the routed logic",
    "random_jitter": "added strobe random jitter, rms (estimate, stretch)",
    "acquisition_decisions": "every acquisition decision correct",
    "bbpd_offset": "detector threshold in tracking",
    "bbpd_mode_gap": "detector threshold, acquisition against tracking",
    "bbpd_resolve": "detector resolves a 1 ps skew",
    "div8_at_fwck": "divider outputs and gates correct",
    "div8_at_4ghz": "divider correct at 4 GHz",
    "code_reg_reset": "code register reset steering",
    "code_reg_gated": "code register loads only with ld",
    "code_reg_setup_hold": "code register setup plus hold",
    "slave_reset_strobe": "strobe running after reset release",
    "insertion_match": "ins_s − ins_m/4",
    "model_flag_strobe": "rising strobe − T/4 at every lock flag, 2.4 GHz",
    "loop_flag_strobe": "rising strobe − T/4 at every lock flag, 3.2 GHz",
    "model_boundary_steps": "master table boundary step against launched, 2.4 GHz",
    "loop_boundary_steps": "master table boundary step against launched, 3.2 GHz",
    "dither_jitter_ss": "dither jitter in lock, ss, 2.4 GHz (planted-fault row)",
    "model_fast_relock": "FAST relock after a 2 % step in standby, 2.4 GHz",
    "loop_fast_relock": "FAST relock after a 2 % step in standby, 3.2 GHz",
    "model_fast_relock_unchanged": "FAST relock with no step, 2.4 GHz",
    "loop_fast_relock_unchanged": "FAST relock with no step, 3.2 GHz",
    "model_fast_flag_strobe": "rising strobe − T/4 at every FAST relock flag, 2.4 GHz",
    "model_fast_flag_strobe_fall": "falling strobe − T/4 at every FAST relock flag, 2.4 GHz",
    "loop_fast_flag_strobe": "rising strobe − T/4 at every FAST relock flag, 3.2 GHz",
    "loop_fast_flag_strobe_fall": "falling strobe − T/4 at every FAST relock flag, 3.2 GHz",
}


@dataclass(frozen=True)
class Extra:
    """A line under a row: a figure printed beside it (figure) or the row's update count in ns (in_ns)."""
    parameter: str
    figure: str = ""
    limited: bool = True
    in_ns: bool = False


EXTRAS = {
    "quarter_mismatch": [Extra("rising edge", "line_mismatch.quarter_3sigma_rise_ps"),
                         Extra("falling edge", "line_mismatch.quarter_3sigma_fall_ps")],
    "lock_from_reset": [Extra("in ns", in_ns=True)],
    "lock_from_reset_fast": [Extra("in ns", in_ns=True)],
    "relock_2pct": [Extra("in ns", in_ns=True)],
    "relock_2pct_fast": [Extra("in ns", in_ns=True)],
    "model_fast_relock": [Extra("in ns", in_ns=True)],
    "loop_fast_relock": [Extra("in ns", in_ns=True)],
    "model_fast_relock_unchanged": [Extra("in ns", in_ns=True)],
    "loop_fast_relock_unchanged": [Extra("in ns", in_ns=True)],
    "quarter_error": [Extra("rising edge", "loop.quarter_err_rise_ps"),
                      Extra("falling edge", "loop.quarter_err_fall_ps")],
    "model_flag_strobe": [Extra("falling strobe − T/4, no limit", "model.flag_strobe_fall_err_ps", False)],
    "loop_flag_strobe": [Extra("falling strobe − T/4, no limit", "loop.flag_strobe_fall_err_ps", False)],
    "random_jitter": [Extra("rising edge", "noise.rj_rise_ps"), Extra("falling edge", "noise.rj_fall_ps")],
}


def corner_of(where):
    return where.split()[0]


def rate_of(where, default=3.2e9):
    found = _RATE.search(where)
    return float(found.group(1)) if found else default


def bench_figures(spec, bench, where):
    """Figures that a bench printed in its command.log at one place of values.csv."""
    folder = corner_of(where)
    if "fwck=" in where:
        folder += f"_fwck_{rate_of(where)}"
    path = Path(spec) / bench / folder / "command.log"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return {name: float(value) for name, value in _FIGURE.findall(path.read_text())}


def spread(values, row, limited=True):
    """(worst, typical, best) of {where: value}: worst and best by margin where a limit applies, else by
    magnitude; typical at tt, or None where tt has no figure."""
    if not values:
        raise ValueError(f"{row['name']} has no figure")
    if limited and ("min" in row or "max" in row):
        ranked = sorted(values.items(), key=lambda item: margin(item[1], row))
    else:
        ranked = sorted(values.items(), key=lambda item: -abs(item[1]))
    typical = [value for where, value in values.items() if corner_of(where) == TYPICAL]
    return ranked[0][1], (typical[0] if typical else None), ranked[-1][1]


def text(value):
    if value is None:
        return "–"
    if float(value).is_integer() or abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}" if abs(value) >= 1 else f"{value:.3f}"


def scaled_limit(row, factor):
    scaled = {key: round(row[key] * factor) for key in ("min", "max") if key in row}
    return limit_text(scaled)


def status(worst, row, limited=True):
    if not limited or ("min" not in row and "max" not in row):
        return ""
    met = "met" if margin(worst, row) >= 0 else "missed"
    return met + (" (stretch)" if row.get("stretch") else "")


def lines(config, spec, absent=()):
    rows = limits(config)
    values = {}
    for name, where, value in read_rows(Path(spec) / "values.csv"):
        if value is None:
            raise ValueError(f"{name} at {where!r} has no figure")
        values.setdefault(name, {})[where] = value
    missing = [name for name in rows if name not in values and name not in absent]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")

    table = []
    for name, row in rows.items():
        found = values.get(name)
        label = PARAMETERS.get(name, name)
        if not found:
            table.append([label, f"``{name}``", limit_text(row), "not measured", "", "", row.get("unit", ""),
                          source(row), ""])
            continue
        worst, typical, best = spread(found, row)
        table.append([label, f"``{name}``", limit_text(row), text(worst), text(typical), text(best),
                      row.get("unit", ""), source(row), status(worst, row)])
        for extra in EXTRAS.get(name, []):
            if extra.in_ns:
                factor = {where: CYCLES / rate_of(where) * 1e9 for where in found}
                scaled = {where: value * factor[where] for where, value in found.items()}
                step = next(iter(factor.values()))
                bounded = {**row, **{key: row[key] * step for key in ("min", "max") if key in row}}
                worst, typical, best = spread(scaled, bounded)
                table.append([f"  {extra.parameter}", "", scaled_limit(row, step), text(worst), text(typical),
                              text(best), "ns", source(row), ""])
                continue
            bench, figure = extra.figure.split(".")
            edge = {where: bench_figures(spec, bench, where)[figure] for where in found
                    if figure in bench_figures(spec, bench, where)}
            if len(edge) != len(found):
                raise ValueError(f"{extra.figure} is missing at some place of {name}")
            worst, typical, best = spread(edge, row, extra.limited)
            table.append([f"  {extra.parameter}", "", limit_text(row) if extra.limited else "none", text(worst),
                          text(typical), text(best), row.get("unit", ""), source(row),
                          status(worst, row, extra.limited)])
    return table


def rst(table, run):
    header = ["parameter", "row", "limit", "worst", "typ (tt)", "best", "unit", "source", "status"]
    return "\n".join([
        ".. generated by python -m strobe_dll.characteristics from the run named below; do not edit",
        "",
        f"Run: {run}. Worst and best are taken by margin to the limit over the corners (by magnitude where a",
        "line has no limit). A row held at one corner gives that corner's figure as its worst and best.",
        "",
        *list_table(header, table),
    ]) + "\n"


def main(argv):
    argv, absent = split_absent(argv)
    if len(argv) != 3 or "" in absent:
        raise SystemExit(__doc__)
    config, spec, run = argv
    sys.stdout.write(rst(lines(config, spec, absent), run))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        sys.exit(1)
