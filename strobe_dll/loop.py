"""The closed loop on transistors: every analog block with the logic cosimulated, from start codes off lock."""

import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from strobe_dll import measure, spice

BAND_MARGIN = 20e-12
START_OFFSET = -3
DIRECT_OFFSET = -8
MASTER_TOP = 128
HELD_UPDATES = 4
WINDOW_UPDATES = 4
DIRECT_UPDATES = 20
SETTLE_UPDATES = 24
CHECK_UPDATES = 6
CHECK_WINDOW = 2
SAMPLE_CYCLE = 6
HOLD_CODES = 2

MASTER_BITS = [f"mc{bit}" for bit in range(8)]
SLAVE_BITS = [f"sc{bit}" for bit in range(6)]
CONTROL_INPUTS = (["uclk", "rst_n", "up", "stby", "start"] + [f"sm{bit}" for bit in range(8)]
                  + ["sb0", "sb1"])
OUTPUTS = ([f"mt{bit}" for bit in range(17)] + [f"me{bit}" for bit in range(17)] + [f"mw{bit}" for bit in range(8)]
           + ["b0", "b1"] + [f"sd{bit}" for bit in range(13)] + ["locked", "acq", "gates_off"]
           + MASTER_BITS + SLAVE_BITS + ["cal_fail"])
PARENTS = ("dll_analog.sp", "master_line.sp", "slave_line.sp")
PROBES = ["wck", "strobe", "uclk", "locked", "xdll.fb", "xdll.ref"] + MASTER_BITS + SLAVE_BITS


@dataclass
class Start:
    band: int
    lock_code: int
    code: int


def choose(dm0, step, period, offset=START_OFFSET):
    """Band and lock code as the band search would find them: the fastest band that reaches the period
    with the margin at its top code, and the code whose delay is nearest the period."""
    for band in sorted(dm0):
        if dm0[band] + MASTER_TOP * step[band] - BAND_MARGIN >= period:
            code = int(round((period - dm0[band]) / step[band]))
            if not 0 <= code <= MASTER_TOP:
                raise ValueError(f"band {band} puts the lock code at {code}, outside the line")
            return Start(band, code, min(max(code + offset, 0), MASTER_TOP))
    raise ValueError("no band reaches the period")


def deck(env, start, updates, behavioural=False):
    """The whole loop from reset release, with the start codes written through the register port in the
    first update. behavioural=True puts the logic and the bench-side models of benches/behavioural into
    one cosimulated block, since Icarus runs once a process."""
    period = env.period
    stop = (updates * 8 + 4) * period
    constants = dict(stby=0, start=1, **{f"sm{bit}": (start.code >> bit) & 1 for bit in range(8)},
                     **{f"sb{bit}": (start.band >> bit) & 1 for bit in range(2)})
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vwck wck_source 0 pulse(0 {{vdd}} {period / 4:.4g} 20p 20p {period / 2 - 20e-12:.4g} {period:.6g})",
        "Rwck wck_source wck {200*rscale}",
        f"Vreset rst_n 0 pwl(0 0 {2 * period:.4g} 0 {2 * period + 20e-12:.4g} {{vdd}})",
        "Cstrobe strobe 0 {20f*cscale}",
        *(f"V{name} {name} 0 {{{value}*vdd}}" for name, value in constants.items()),
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p",
    ]
    if behavioural:
        inputs = ["wck", "rst_n", *constants]
        outputs = ["uclk", "up", "strobe", "locked"] + MASTER_BITS + SLAVE_BITS + ["wck_echo"]
        lines += [
            bridge("aread", inputs, [f"d_{name}" for name in inputs], "to_logic"),
            bridge("aloop", [f"d_{name}" for name in inputs], [f"q_{name}" for name in outputs], "loop"),
            '.model loop d_cosim simulation="ivlng" sim_args=["blocks.vvp"] delay=1e-12',
            bridge("awrite", [f"q_{name}" for name in outputs], outputs, "from_logic"),
        ]
        # the behavioural strobe is timed against WCK after the same bridges, so that they cancel
        probes = [f"v({'wck_echo' if name == 'wck' else name})" for name in PROBES if "." not in name]
    else:
        lines += [
            bridge("aread", CONTROL_INPUTS, [f"d_{name}" for name in CONTROL_INPUTS], "to_logic"),
            bridge("alogic", [f"d_{name}" for name in CONTROL_INPUTS], [f"q_{name}" for name in OUTPUTS], "logic"),
            '.model logic d_cosim simulation="ivlng" sim_args=["dll.vvp"] delay=20e-12',
            bridge("awrite", [f"q_{name}" for name in OUTPUTS], OUTPUTS, "from_logic"),
            "xdll wck rst_n " + " ".join(OUTPUTS[:57]) + " acq gates_off up uclk strobe vdd 0 dll_analog",
        ]
        probes = [f"v({name})" for name in PROBES]
    # uic: a power-up start under reset, because the latches give the operating point no unique solution
    lines += [".option method=trap", f".tran 1p {stop:.6g} 0 1p uic",
              spice.control(spice.wrdata_line("loop.txt", probes + ["i(vdd)"]))]
    return "\n".join(lines)


def bridge(name, inputs, outputs, model):
    """An XSPICE instance on vectors; d_cosim takes the highest bit first, so both lists are reversed."""
    return f"{name} [{' '.join(reversed(inputs))}] [{' '.join(reversed(outputs))}] {model}"


def code_at(table, names, when):
    bits = [np.interp(when, table["time"], table[name]) > table["vdd"] / 2 for name in names]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def quarter_errors(table, start, stop, period, vdd):
    """Mean strobe delay less a quarter period for the rising and the falling edge, each against the same
    edge of WCK, over the WCK edges from start to stop."""
    found = {}
    for edge in ("rise", "fall"):
        wck = measure.crossings(table["time"], table["wck"], vdd / 2, edge)
        strobe = measure.crossings(table["time"], table["strobe"], vdd / 2, edge)
        launched = wck[(wck >= start) & (wck < stop)]
        if launched.size == 0:
            raise ValueError(f"no WCK {edge} edge between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
        found[edge] = (measure.delays(launched, strobe).mean() - period / 4) * 1e12
    return found


def in_lock(table, start, stop, period, vdd):
    """Quarter errors of both strobe edges, the worse of them, and supply power, over whole updates."""
    errors = quarter_errors(table, start, stop, period, vdd)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    current = -np.trapezoid(table["supply"][inside], table["time"][inside]) / (stop - start)
    return {"quarter_err_ps": measure.worst([errors["rise"], errors["fall"]]),
            "quarter_err_rise_ps": errors["rise"], "quarter_err_fall_ps": errors["fall"],
            "power_uw": current * vdd * 1e6}


def analyse(table, period, vdd):
    """Per-update codes and lock flag, then lock, quarter error and power over the locked window."""
    table = dict(table, vdd=vdd)
    uclk = measure.crossings(table["time"], table["uclk"], vdd / 2, "rise")
    if uclk.size < HELD_UPDATES + 2:
        raise ValueError(f"only {uclk.size} update clock edges")
    samples = uclk[1:] - period / 2
    master = np.array([code_at(table, [f"mc{bit}" for bit in range(8)], when) for when in samples])
    slave = np.array([code_at(table, [f"sc{bit}" for bit in range(6)], when) for when in samples])
    flag = np.array([np.interp(when, table["time"], table["locked"]) > vdd / 2 for when in samples])

    cleared = np.nonzero(~flag)[0]
    first_held = 0 if cleared.size == 0 else cleared[-1] + 1
    held = flag.size - first_held
    wander = np.abs(master[first_held:] - np.median(master[first_held:])) if held else np.array([99])
    locked = held >= HELD_UPDATES and wander.max() <= 1

    return {
        "locked": float(locked),
        "settle_updates": float(first_held if held else flag.size),
        **in_lock(table, uclk[-1 - WINDOW_UPDATES], uclk[-1], period, vdd),
        "master_code": float(master[-1]),
        "slave_code": float(slave[-1]),
    }, master, slave, flag


def compile_verilog(target, top, sources, options=()):
    done = subprocess.run(["iverilog", "-g2012", *options, "-s", top, "-o", str(target), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on {top}: {done.stderr.strip()[:300]}")


def build_logic(folder):
    compile_verilog(folder / "dll.vvp", "dll_cosim", sorted((spice.ROOT / "rtl").glob("*.sv")))


def report(start, master, slave, flag, label):
    print(f"{label}: band {start.band}, lock code {start.lock_code}, start code {start.code}", file=sys.stderr)
    print(f"{label}: master codes " + " ".join(map(str, master)), file=sys.stderr)
    print(f"{label}: slave codes  " + " ".join(map(str, slave)), file=sys.stderr)
    print(f"{label}: lock flag    " + "".join(str(int(bit)) for bit in flag), file=sys.stderr)


def probe_table(run, behavioural=False):
    names = [name for name in PROBES if not (behavioural and "." in name)]
    return run.table("loop.txt", [*names, "supply"])


@dataclass
class Fit:
    """Line figures at a corner: the slave's insertion, and the master's insertion and fine step by band."""
    ins_s: float
    dm0: dict
    step: dict

    @classmethod
    def from_line(cls, found):
        return cls(found["ins_s_ps"] * 1e-12, {band: found[f"dm0_{band}_ps"] * 1e-12 for band in range(4)},
                   {band: found[f"q{band}_ps"] * 1e-12 for band in range(4)})

    def master_delay(self, band, code):
        return self.dm0[band] + code * self.step[band]

    def parameters(self):
        """Overrides of the behavioural model's delays, in its unit of fs."""
        found = {"INS_S": self.ins_s}
        for band in range(4):
            found[f"INS_M{band}"] = self.dm0[band]
            found[f"T_C{band}"] = 8 * self.step[band]
        return {name: value * 1e15 for name, value in found.items()}


NOMINAL = Fit(50e-12, {band: 200e-12 for band in range(4)}, {band: 18.4e-12 * (1 + 0.15 * band) / 8 for band in range(4)})


def settling_run(env, fit, start, updates, name="settle"):
    """The loop from the start codes with the bench-side models fitted to the line at this corner."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    logic = [path for path in sorted((spice.ROOT / "rtl").glob("*.sv")) if path.stem != "dll_cosim"]
    overrides = [f"-Pdll_behavioural.{key}={value:.6g}" for key, value in fit.parameters().items()]
    compile_verilog(folder / "blocks.vvp", "dll_behavioural",
                    [spice.ROOT / "benches/behavioural/dll_behavioural.v", *logic], overrides)
    run = spice.run(env, name, deck(env, start, updates, behavioural=True))
    figures, master, slave, flag = analyse(probe_table(run, behavioural=True), env.period, env.vdd)
    report(start, master, slave, flag, name)
    return figures


def direct_run(env, start, updates, name="loop"):
    """Every analog block on transistors with the logic cosimulated, from the start codes."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    build_logic(folder)
    run = spice.run(env, name, deck(env, start, updates), includes=PARENTS)
    figures, master, slave, flag = analyse(probe_table(run), env.period, env.vdd)
    report(start, master, slave, flag, name)
    return figures


def update_errors(table, update_starts, period, vdd):
    """Dm - T once an update, from the detector's own inputs at the reference edge of the sampled cycle. The
    first WCK edge at or before each update clock edge opens cycle 0."""
    wck = measure.crossings(table["time"], table["wck"], vdd / 2, "rise")
    opening = []
    for when in update_starts:
        before = wck[wck <= when]
        if before.size == 0:
            raise ValueError(f"no WCK edge before the update clock edge at {when * 1e12:.0f} ps")
        opening.append(before[-1])
    ref = measure.crossings(table["time"], table["xdll.ref"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["xdll.fb"], vdd / 2, "rise")
    marks = np.array(opening) + (SAMPLE_CYCLE - 0.25) * period
    return measure.phase_errors(ref, fb, marks, period)


def judge_check(table, fit, start, period, vdd, updates=CHECK_UPDATES):
    """Count, sign of every correction, hold and phase error of each update of a transistor run from the
    start codes, and both quarter errors over its last updates."""
    table = dict(table, vdd=vdd)
    uclk = measure.crossings(table["time"], table["uclk"], vdd / 2, "rise")
    master = np.array([code_at(table, MASTER_BITS, when) for when in uclk[1:] - period / 2])

    # the logic's outputs stay at 0 until the update that writes the start codes
    loaded = np.nonzero(master == start.code)[0]
    if loaded.size == 0:
        raise ValueError("the start code never reached the master line")
    master, uclk = master[loaded[0]:], uclk[loaded[0]:]
    if master.size < updates:
        raise ValueError(f"only {master.size} updates from the start code, not {updates}")
    master, uclk = master[:updates], uclk[:updates + 1]

    delay = np.array([fit.master_delay(start.band, code) for code in master[:-1]])
    moves = np.sign(np.diff(master))
    expected = np.sign(period - delay)
    judged = np.abs(delay - period) > fit.step[start.band] / 2
    errors = update_errors(table, uclk[:-1], period, vdd)
    turned = np.nonzero(moves == -moves[0])[0]
    dither = master[turned[0]:] if turned.size else master[-1:]

    return {
        "check_count_ok": float(np.all(np.abs(np.diff(uclk) / period - 8) < 0.05)),
        "check_sign_ok": float(np.all(moves[judged] == expected[judged]) and np.all(moves != 0)),
        "check_held": float(turned.size > 0 and np.ptp(dither) <= 1
                            and np.abs(dither - start.lock_code).max() <= HOLD_CODES),
        "check_decisions": float(moves.size),
        **in_lock(table, uclk[-1 - CHECK_WINDOW], uclk[-1], period, vdd),
    }, master, errors


def check_run(env, fit, start, name="check"):
    """Every analog block on transistors with the logic acting, from the start codes for a few updates."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    build_logic(folder)
    run = spice.run(env, name, deck(env, start, CHECK_UPDATES + 1), includes=PARENTS)
    figures, master, errors = judge_check(probe_table(run), fit, start, env.period, env.vdd)
    print(f"{name}: master codes " + " ".join(map(str, master)), file=sys.stderr)
    print(f"{name}: Dm - T (ps)   " + " ".join(f"{error * 1e12:.2f}" for error in errors), file=sys.stderr)
    return figures, errors


def behavioural_main(folder, updates=24):
    """The loop with the bench-side models at nominal tt delays and the write clock's top rate."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15 fwck=3.2e9\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no transistor cells\n")
    env = spice.Env(header, netlist, folder, "behavioural_tt", 0.7, 25.0,
                    dict(rscale=1.0, cscale=1.0, cwire=0.15e-15, fwck=3.2e9))
    start = choose(NOMINAL.dm0, NOMINAL.step, env.period, DIRECT_OFFSET)
    figures = settling_run(env, NOMINAL, start, updates, name="loop")
    for name in ("power_uw", "quarter_err_rise_ps", "quarter_err_fall_ps"):
        figures.pop(name)
    figures.update(lock_code=float(start.lock_code), start_code=float(start.code))
    spice.figures(figures)


def main(direct=False):
    """Two runs in place of the whole loop, whose transistor deck takes over 30 CPU minutes a corner: the
    settling run on fitted models, and a transistor run from three codes off lock. direct=True runs the
    whole transistor loop from eight codes off instead."""
    from strobe_dll import line

    env = spice.Env.from_environment()
    fit = Fit.from_line(line.measure(env))
    start = choose(fit.dm0, fit.step, env.period, DIRECT_OFFSET if direct else START_OFFSET)
    figures = {"band": float(start.band), "lock_code": float(start.lock_code), "start_code": float(start.code)}
    if direct:
        found = direct_run(env, start, DIRECT_UPDATES)
        figures.update(found)
    else:
        settled = settling_run(env, fit, start, SETTLE_UPDATES)
        checked, _ = check_run(env, fit, start)
        figures.update({f"settle_{key}": value for key, value in settled.items()
                        if key not in ("power_uw", "quarter_err_rise_ps", "quarter_err_fall_ps")})
        figures.update(checked)
        figures["settle_updates"] = settled["settle_updates"]
        figures["locked"] = float(settled["locked"] == 1 and checked["check_count_ok"] == 1
                                  and checked["check_sign_ok"] == 1 and checked["check_held"] == 1)
    figures["deck_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.figures(figures)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--behavioural"]:
        spice.command(behavioural_main, "loop", Path(sys.argv[2]))
    else:
        spice.command(main, "loop", sys.argv[1:2] == ["--direct"])
