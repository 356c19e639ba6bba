"""Every row's figure and margin with the estimated wire loads (wire_factor = 1) and the doubled ones (2).

Reads the values.csv that `signoff sim ... --at wire_factor=1,2` leaves and the limits of the
configuration, and writes a reStructuredText table for the datasheet:

    python -m strobe_dll.wire_table CONFIG VALUES_CSV RUN_NAME BENCH ... > doc/wire_loads.rst

signoff leaves a row out of values.csv when one of its runs failed, so every row of the benches named
must be there, or the table fails.

The margin of a row is its distance to the nearer limit, positive when the row is met. The movement is
the doubled loads' figure less the estimated loads' one.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

FACTORS = ("1.0", "2.0")
_FACTOR = re.compile(r"\s*\bwire_factor=([-+0-9.eE]+)")
# figures from the model bench are the loop model's, built on block figures from the schematic
MODEL_BENCHES = ("model",)


def limits(config):
    """{row: spec table} from the configuration and every file that it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = {}
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows.update(limits(Path(include) if Path(include).exists() else config.parent.parent / include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def margin(value, row):
    """Distance to the nearer limit, positive when met; None for a row without a limit."""
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    return min(found) if found else None


def read_rows(path):
    """(row, where, value) for every line of a values.csv; a row with no value gives None."""
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"]) if line["value"] != "" else None
            except ValueError:
                raise ValueError(f"{line['row']} at {line['where']!r}: value {line['value']!r} is not a number")
            if value is not None and not math.isfinite(value):
                raise ValueError(f"{line['row']} at {line['where']!r}: value {line['value']!r} is not finite")
            found.append((line["row"], line["where"], value))
    if not found:
        raise ValueError(f"{path} holds no figures")
    return found


def read_values(path):
    """{(row, where without the wire factor): {factor: value}}, keeping the file's order."""
    found = {}
    for name, where, value in read_rows(path):
        factor = _FACTOR.search(where)
        if factor is None:
            raise ValueError(f"{name} at {where!r} names no wire_factor")
        key = f"{float(factor.group(1)):.1f}"
        if key not in FACTORS:
            raise ValueError(f"{name} at {where!r}: wire_factor {key} is neither 1 nor 2")
        found.setdefault((name, _FACTOR.sub("", where).strip()), {})[key] = value
    return found


def entries(values, rows):
    """One entry for each row and place: figures, margins and movement; a missing figure stays None."""
    out = []
    for (name, where), figures in values.items():
        if name not in rows:
            raise ValueError(f"{name} is not a row of the configuration")
        row = rows[name]
        estimated, doubled = figures.get("1.0"), figures.get("2.0")
        out.append({
            "row": name,
            "where": where,
            "limit": limit_text(row),
            "unit": row.get("unit", ""),
            "stretch": bool(row.get("stretch", False)),
            "source": "model" if row["figure"].split(".")[0] in MODEL_BENCHES else "schematic",
            "estimated": estimated,
            "doubled": doubled,
            "margin_estimated": None if estimated is None else margin(estimated, row),
            "margin_doubled": None if doubled is None else margin(doubled, row),
            "movement": None if estimated is None or doubled is None else doubled - estimated,
        })
    return out


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "none"


def number(value, signed=False):
    if value is None:
        return "not measured"
    text = f"{value:+.3g}" if signed else f"{value:.4g}"
    return text


def status(entry):
    found = entry["margin_doubled"]
    if found is None:
        return "not measured" if entry["doubled"] is None else ""
    met = "met" if found >= 0 else "missed"
    return met + (" (stretch)" if entry["stretch"] else "")


def list_table(header, rows):
    """reStructuredText list-table lines: the header row, then one row of cells each."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def rst(found, run):
    lines = [
        ".. generated by python -m strobe_dll.wire_table from the run named below; do not edit",
        "",
        f"Run: {run}. Margin is the distance to the nearer limit (negative: missed); movement is the",
        "figure at 0.30 fF less the one at 0.15 fF. Source: schematic for the block benches and the loop, model",
        "for the loop model's rows, which are built on block figures measured on the schematic.",
        "",
    ]
    header = ["row", "where", "limit", "0.15 fF", "margin", "0.30 fF", "margin", "movement", "source", "at 0.30 fF"]
    rows = [[f"``{entry['row']}``", entry["where"], f"{entry['limit']} {entry['unit']}".strip(),
             number(entry["estimated"]), number(entry["margin_estimated"], True),
             number(entry["doubled"]), number(entry["margin_doubled"], True),
             number(entry["movement"], True), entry["source"], status(entry)] for entry in found]
    return "\n".join(lines + list_table(header, rows)) + "\n"


def absent(rows, values, benches):
    """Rows of the benches run that have no figure at all."""
    present = {name for name, _ in values}
    return [name for name, row in rows.items() if row["figure"].split(".")[0] in benches and name not in present]


def main(argv):
    if len(argv) < 4:
        print("usage: python -m strobe_dll.wire_table CONFIG VALUES_CSV RUN_NAME BENCH ...", file=sys.stderr)
        return 2
    try:
        rows = limits(argv[0])
        values = read_values(argv[1])
        found = entries(values, rows)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"wire_table: {error}", file=sys.stderr)
        return 1
    missing = [f"{entry['row']} at {entry['where']}" for entry in found
               if entry["estimated"] is None or entry["doubled"] is None]
    missing += [f"{name} at every corner" for name in absent(rows, values, argv[3:])]
    sys.stdout.write(rst(found, argv[2]))
    if missing:
        print("wire_table: not measured at one of the loads: " + "; ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
