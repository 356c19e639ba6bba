"""Small PNG plots for the datasheet from a loop run's record."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from strobe_dll import loop, measure, model, noise, spice  # noqa: E402


def lock_transient(record, target, period, vdd, title):
    table = spice.read_table(record, [*loop.PROBES, "supply"])
    figures, master, slave, flag = loop.analyse(table, period, vdd)
    uclk = measure.crossings(table["time"], table["uclk"], vdd / 2, "rise")
    wck = measure.crossings(table["time"], table["wck"], vdd / 2, "rise")
    strobe = measure.crossings(table["time"], table["strobe"], vdd / 2, "rise")
    index = np.searchsorted(strobe, wck)
    kept = index < strobe.size
    error = (strobe[index[kept]] - wck[kept] - period / 4) * 1e12

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    updates = uclk[1:] * 1e9
    top.step(updates, master, where="post", label="master code M")
    top.step(updates, 4 * slave, where="post", label="4 x slave code S")
    locked = updates[np.asarray(flag, bool)]
    if locked.size:
        top.axvspan(locked[0], updates[-1], color="0.9", label="lock flag")
    top.set_ylabel("code")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.plot(wck[kept] * 1e9, error, ".", markersize=2)
    bottom.axhline(0, color="0.5", linewidth=0.8)
    bottom.set_ylim(-40, 40)
    bottom.set_ylabel("strobe delay - T/4 (ps)")
    bottom.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    plt.close(fig)
    return figures


LINE_STYLE = {"master": "-", "slave": "--"}


def curve_name(name):
    """(line, band, edge) of a curve name 'LINE bandB EDGE' in the interp bench's curves.json; a record from
    before the slave sequence names 'bandB EDGE' alone, on the master-style line."""
    words = name.split()
    if len(words) == 2:
        words = ["master", *words]
    if len(words) != 3 or words[0] not in LINE_STYLE or not words[1].startswith("band"):
        raise ValueError(f"{name!r} is not a curve name of the interp bench")
    return words[0], int(words[1].removeprefix("band")), words[2]


def interpolator_transfer(record, target, title):
    """Delay against code over the interp bench's sequences, every band, and the DNL of each step, with the
    pair boundaries marked: the master-style line solid, the slave line dashed."""
    curves = json.loads(Path(record).read_text())
    fig, axes = plt.subplots(2, 2, figsize=(6.4, 4.8), sharex=True, sharey="row")
    for column, edge in enumerate(("rise", "fall")):
        for name, delays in sorted(curves.items()):
            line, band, curve_edge = curve_name(name)
            if curve_edge != edge:
                continue
            delays = np.array(delays)
            found = measure.steps(delays)
            codes = np.arange(delays.size)
            style = LINE_STYLE[line]
            axes[0][column].plot(codes, delays - delays[0], style, marker=".", markersize=3, linewidth=0.8,
                                 color=f"C{band}", label=f"band {band}" if line == "master" else None)
            axes[1][column].plot(codes[1:], found["dnl"], style, marker=".", markersize=3, linewidth=0.8,
                                 color=f"C{band}")
        for row in axes:
            for boundary in range(8, max(len(delays) for delays in curves.values()), 8):
                row[column].axvline(boundary, color="0.8", linewidth=0.8, zorder=0)
        for limit in (-0.5, 0.5):
            axes[1][column].axhline(limit, color="0.5", linestyle=":", linewidth=0.8)
        axes[0][column].set_title(f"{edge} edges", fontsize=9)
        axes[1][column].set_xlabel("code (step into it for DNL)")
    axes[0][0].set_ylabel("delay from code 0 (ps)")
    axes[1][0].set_ylabel("DNL (LSB)")
    axes[0][1].legend(fontsize=6)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    plt.close(fig)


def columns(record, key, names):
    """A JSON record and {name: array} over the list under key, which must hold at least one entry."""
    run = json.loads(Path(record).read_text())
    entries = run.get(key)
    if not entries:
        raise SystemExit(f"plots: {record} holds no updates")
    return run, {name: np.array([entry[name] for entry in entries], float) for name in names}


def model_lock(record, target, title):
    """Codes, lock flag and phase error per update of the model's lock from reset."""
    _, found = columns(record, "trace", ("index", "m", "s", "locked", "error", "strobe_rise", "period"))
    update, master, slave = found["index"], found["m"], found["s"]
    flag = found["locked"].astype(bool)
    error = found["error"] * 1e12
    strobe = (found["strobe_rise"] - found["period"] / 4) * 1e12

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    codes(top, update, master, slave)
    if flag.any():
        top.axvspan(update[flag][0], update[-1], color="0.9", label="lock flag")
    bottom.plot(update, error, ".-", markersize=3, label="Dm - T")
    bottom.plot(update, strobe, ".-", markersize=3, label="rising strobe - T/4")
    finish(fig, top, bottom, target, title, "update")


def codes(top, x, master, slave):
    top.step(x, master, where="post", label="master code M")
    top.step(x, 4 * slave, where="post", label="4 x slave code S")
    top.set_ylabel("code")


def finish(fig, top, bottom, target, title, xlabel):
    """Legends, title, the zero line and the ±40 ps scale of the error panel, and the file."""
    top.legend(loc="lower right", fontsize=7)
    top.set_title(title, fontsize=9)
    bottom.axhline(0, color="0.5", linewidth=0.8)
    bottom.set_ylim(-40, 40)
    bottom.set_ylabel("ps")
    bottom.set_xlabel(xlabel)
    bottom.legend(loc="lower right", fontsize=7)
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    plt.close(fig)


def records(run_folder, target_folder, pattern):
    Path(target_folder).mkdir(parents=True, exist_ok=True)
    found = sorted(Path(run_folder).glob(pattern))
    if not found:
        raise SystemExit(f"plots: no {pattern} under {run_folder}")
    return found


def main(run_folder, target_folder):
    for record in records(run_folder, target_folder, "spec/*/*/loop/loop.txt"):
        corner = record.parent.parent.name
        header = spice.header_params((record.parent.parent / "header.spice").read_text())
        period = 1 / header["fwck"]
        lock_transient(record, Path(target_folder) / f"lock_transient_{corner}.png", period, header["vdd"],
                       f"closed loop on transistors, schematic, {corner}, {header['fwck'] / 1e9:.1f} GHz")


def transfers(run_folder, target_folder):
    for record in records(run_folder, target_folder, "spec/interp/*/curves.json"):
        corner = record.parent.name
        interpolator_transfer(record, Path(target_folder) / f"interp_transfer_{corner}.png",
                              f"interpolator, master-style line solid, slave line dashed\n{corner}, schematic "
                              "(interp bench)")


def model_locks(run_folder, target_folder):
    """Lock from reset of every model run under the folder: the model bench's at 2.4 GHz and the loop
    bench's at 3.2 GHz."""
    for record in records(run_folder, target_folder, "spec/*/*/model/results/lock.json"):
        run_path = record.parent.parent.parent
        bench = run_path.parent.name
        header = spice.header_params((run_path / "header.spice").read_text())
        corner = run_path.name.split("_fwck")[0]
        rate = header["fwck"] / 1e9
        model_lock(record, Path(target_folder) / f"model_lock_{corner}_{rate:.1f}ghz.png",
                   f"lock from reset, model on blocks measured at {corner}, {rate:.1f} GHz ({bench} bench)")


def whole_loop(record, target, title, from_reset):
    """Codes, lock flag, standby and both strobe edges' quarter errors per update of a whole-loop transistor
    run, with the model's codes and strobe beside them from reset."""
    run, found = columns(record, "updates", ("time_ns", "m", "s", "locked", "stby", "rise_ps", "fall_ps"))
    time, master, slave, rise, fall = (found[name] for name in ("time_ns", "m", "s", "rise_ps", "fall_ps"))
    flag, standby = found["locked"].astype(bool), found["stby"].astype(bool)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    codes(top, time, master, slave)
    for mask, shade, label in ((flag, "0.88", "lock flag"), (standby, "#f3d9a4", "stby")):
        for start, stop in spans(mask):
            top.axvspan(time[start], time[stop] if stop < time.size else time[-1], color=shade,
                        label=label if start == spans(mask)[0][0] else None)
    model_trace = run.get("model") if from_reset else None
    if model_trace:
        count = min(len(model_trace), time.size)
        top.step(time[:count], [update["m"] for update in model_trace[:count]], where="post", color="k",
                 linewidth=0.8, linestyle=":", label="model M")
    bottom.plot(time, rise, ".-", markersize=3, label="rising strobe - T/4")
    bottom.plot(time, fall, ".-", markersize=3, label="falling strobe - T/4")
    finish(fig, top, bottom, target, title, "time from power-up (ns)")


def spans(mask):
    """(first, past-last) index pairs of every run of True."""
    found, start = [], None
    for index, value in enumerate(mask):
        if value and start is None:
            start = index
        elif not value and start is not None:
            found.append((start, index))
            start = None
    if start is not None:
        found.append((start, len(mask)))
    return found


def whole_loops(run_folder, target_folder):
    for record in records(run_folder, target_folder, "spec/*/*/*/updates.json"):
        kind, run_path = record.parent.name, record.parent.parent
        corner = run_path.name.split("_fwck")[0]
        header = spice.header_params((run_path / "header.spice").read_text())
        rate = header["fwck"] / 1e9
        what = "from reset to the lock flag" if kind == "lock" else "RESTORE, standby, +2 % WCK, relock"
        whole_loop(record, Path(target_folder) / f"{kind}_transient_{corner}.png",
                   f"whole loop on transistors (schematic), {corner}, {rate:.1f} GHz:\n{what}", kind == "lock")


CORNER_ORDER = ("tt", "ss", "ff")
LOAD_STYLE = {1.0: ("--", "0.15 fF"), 2.0: ("-", "0.30 fF")}


def wire_factor(run):
    """Wire factor of a run folder named CORNER_wire_factor_F."""
    corner, marker, factor = run.rpartition("_wire_factor_")
    if not marker:
        raise ValueError(f"run {run} names no wire factor")
    return corner, float(factor)


def tuning_curves(records, target, title):
    """Master delay against code, every band, a panel a corner, both wire loads."""
    runs = {}
    for record in records:
        corner, factor = wire_factor(record.parent.name)
        runs[corner, factor] = model.Blocks.from_json(record.read_text())
    corners = sorted({corner for corner, _ in runs}, key=lambda name: CORNER_ORDER.index(name[:2]))
    fig, axes = plt.subplots(1, len(corners), figsize=(6.4, 3.3), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for (name, factor), blocks in sorted(runs.items()):
            if name != corner:
                continue
            style, load = LOAD_STYLE[factor]
            for band in blocks.bands:
                delays = blocks.master[band] / model.PS
                axis.plot(np.arange(delays.size), delays, style, color=f"C{band}", linewidth=1,
                          label=f"band {band}, {load}" if axis is axes[0][0] else None)
        for period in (312.5, 416.7):
            axis.axhline(period, color="0.6", linestyle=":", linewidth=0.8)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("master code M")
    axes[0][0].set_ylabel("Dm (ps)")
    axes[0][0].legend(fontsize=5, ncol=2)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    plt.close(fig)


def interpolator_steps(records, target, title):
    """Every step of the interp bench's sequence in ps, each band, both edges, at both wire loads."""
    fig, axes = plt.subplots(1, 4, figsize=(6.4, 3.2), sharey=True)
    for record in records:
        _, factor = wire_factor(record.parent.name)
        style, load = LOAD_STYLE[factor]
        for name, delays in sorted(json.loads(record.read_text()).items()):
            line, band, edge = curve_name(name)
            if line != "master":
                continue
            steps = measure.steps(np.array(delays) * 1e-12)["step"]
            axes[band].plot(np.arange(1, steps.size + 1), np.abs(steps) * 1e12, style, marker=".", markersize=2,
                            linewidth=0.7, color="C0" if edge == "rise" else "C1",
                            label=f"{edge}, {load}" if band == 0 else None)
    for band, axis in enumerate(axes):
        for boundary in (8, 16, 24):
            axis.axvline(boundary, color="0.85", linewidth=0.8, zorder=0)
        axis.set_title(f"band {band}", fontsize=8)
        axis.set_xlabel("code")
    axes[0].set_ylabel("step into code (ps)")
    axes[0].legend(fontsize=4)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    plt.close(fig)


def tunings(run_folder, target_folder):
    found = records(run_folder, target_folder, "spec/logic_blocks/*/blocks.json")
    tuning_curves(found, Path(target_folder) / "tuning_curves.png",
                  "master line, schematic (logic_blocks bench)\n"
                  "dashed 0.15 fF, solid 0.30 fF wire loads, dotted T at 3.2 and 2.4 GHz")


def steps_at_ss(run_folder, target_folder):
    found = records(run_folder, target_folder, "spec/interp/ss_*_wire_factor_*/curves.json")
    interpolator_steps(found, Path(target_folder) / "interp_steps_ss.png",
                       "interpolator steps at ss, schematic (interp bench)\ndashed 0.15 fF, solid 0.30 fF wire loads")


NOISE_SOURCES_SHOWN = 12


def source_label(name):
    """A source's name without the element prefix and the slave line's instance."""
    return name.split(".", 1)[1].removeprefix("xslave.") if "." in name else name


def noise_sources(table, target, title):
    rows = noise.read_source_table(table)[:NOISE_SOURCES_SHOWN]
    labels = [source_label(row["source"]) for row in rows][::-1]
    place = np.arange(len(rows))
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.6), sharey=True)
    for axis, part in zip(axes, ("thermal", "flicker")):
        for offset, edge, color in ((-0.2, "rise", "tab:blue"), (0.2, "fall", "tab:orange")):
            values = [row[f"{part}_{edge}"] for row in rows][::-1]
            axis.barh(place + offset, values, height=0.4, color=color, label=f"{edge} edge")
        axis.set_xlabel(f"{part}, ps rms")
    axes[0].set_yticks(place, labels, fontsize=7)
    axes[1].legend(loc="lower right", fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=80)
    plt.close(fig)


def noise_plots(run_folder, target_folder):
    for table in records(run_folder, target_folder, "spec/noise/*/noise_sources.csv"):
        corner = table.parent.name
        noise_sources(table, Path(target_folder) / f"noise_sources_{corner.split('_')[0]}.png",
                      f"random jitter estimate by source, largest {NOISE_SOURCES_SHOWN}, {corner}, schematic "
                      "(noise bench)")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--interp"]:
        transfers(*sys.argv[2:4])
    elif sys.argv[1:2] == ["--model"]:
        model_locks(*sys.argv[2:4])
    elif sys.argv[1:2] == ["--tuning"]:
        tunings(*sys.argv[2:4])
    elif sys.argv[1:2] == ["--whole"]:
        whole_loops(*sys.argv[2:4])
    elif sys.argv[1:2] == ["--interp-steps"]:
        steps_at_ss(*sys.argv[2:4])
    elif sys.argv[1:2] == ["--noise"]:
        noise_plots(*sys.argv[2:4])
    else:
        main(*sys.argv[1:3])
