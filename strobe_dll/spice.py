"""Running ngspice decks inside a signoff command bench."""

import os
import re
import resource
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})(?:\s|$)", re.M)
_PARAM = re.compile(r"^\.param\s+(.*)$", re.M | re.I)
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|too (few|many) parameters|could not find",
    re.I | re.M,
)
_FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Env:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        params = header_params(header.read_text())
        if "vdd" not in params:
            raise SimulationError(f"{header} sets no vdd")
        temp = re.search(r"^\.temp\s+(\S+)", header.read_text(), re.M)
        if not temp:
            raise SimulationError(f"{header} sets no temperature")
        vdd = params.pop("vdd")
        return cls(header, netlist, Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], vdd,
                   float(temp[1]), params)

    @property
    def period(self):
        return 1.0 / self.params["fwck"]


def header_params(text):
    """Numeric .param values of a header; the last definition wins, as in ngspice."""
    found = {}
    for line in _PARAM.findall(text):
        for name, value in re.findall(rf"(\w+)\s*=\s*({_NUMBER})(?=\s|$)", line):
            found[name.lower()] = float(value)
    return found


@dataclass
class Run:
    folder: Path
    log: str
    values: dict

    def table(self, filename, names):
        return read_table(self.folder / filename, names)


def wrdata_line(filename, vectors):
    """A control line that writes vectors to a text file, one time column per vector."""
    return f"wrdata {filename} " + " ".join(vectors)


def read_table(path, names):
    """Columns of a wrdata file as {name: array}, with the time axis under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape} values, not pairs for {len(names)} vectors")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def values(log):
    return {name.lower(): float(number) for name, number in _VALUE.findall(log)}


def check(log, where):
    errors = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    failed = [match[0] or match[1] for match in _FAILED_MEASURE.findall(log)]
    if errors:
        raise SimulationError(f"{where}: {errors[0][:200]}")
    if failed:
        raise SimulationError(f"{where}: measure {', '.join(failed)} failed")
    if "run ended" not in log:
        raise SimulationError(f"{where}: the run did not reach its end")


def run(env, name, body, timeout_s=None, includes=(), watch=None):
    """Write and run one deck in its own folder under the bench's folder, with watch (see watched_run) told
    of its progress while it runs."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name} at {env.corner}", f'.include "{env.header}"', f'.include "{env.netlist}"']
    lines += [f'.include "{CELLS / include}"' for include in includes]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    if watch is not None:
        log, code = watched_run(deck, timeout_s, watch)
    else:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                  timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran out of time") from None
        log, code = done.stdout + done.stderr, done.returncode
    (folder / f"{name}.log").write_text(log)
    check(log, deck)
    if code != 0:
        raise SimulationError(f"{deck}: ngspice exit code {code}")
    return Run(folder, log, values(log))


def run_stepped(env, name, body, ceilings, includes=()):
    """Run a deck at the first of its step ceilings that gets through, body(max_step) giving the deck, each
    try in a folder named for its ceiling. Only a stop with a time step too small moves on to the next."""
    for max_step in ceilings:
        try:
            return run(env, f"{name}_{max_step * 1e12:g}ps", body(max_step), includes=includes)
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == ceilings[-1]:
                raise
            # signoff voids a run whose output carries ngspice's own words for this, so they are not echoed
            print(f"{name}: stopped short at a {max_step * 1e12:g} ps step, run again shorter", file=sys.stderr)


REFERENCE = re.compile(rf"Reference value\s*:\s*({_NUMBER})\s*$")
TAIL_BYTES = 4096


def reference_time(text):
    """The last simulated time that ngspice's progress lines give in text, or None. Only lines ended by a
    carriage return or a newline count, because the last one may still be half written, and a line that
    names a reference value without a number is passed over."""
    found = None
    for line in re.split(r"[\r\n]", text)[:-1]:
        if "Reference value" not in line:
            continue
        match = REFERENCE.search(line)
        if match:
            found = float(match[1])
    return found


def progress_startup(folder):
    """A copy of the run's ngspice start-up file without norefvalue, so that ngspice prints the simulated
    time four times a CPU second."""
    source = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"{source} is missing")
    kept = [line for line in source.read_text().splitlines() if line.split()[:2] != ["set", "norefvalue"]]
    startup = folder / "startup"
    startup.mkdir(exist_ok=True)
    (startup / ".spiceinit").write_text("\n".join(kept) + "\n")
    return startup


def watched_run(deck, timeout_s, watch):
    """ngspice with its output going straight to the log, which a thread reads every watch.interval_s and
    hands to watch(seconds, simulated time). The progress lines are dropped from the log kept."""
    folder = deck.parent
    path = folder / f"{deck.stem}.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(progress_startup(folder))}
    done = threading.Event()
    started = time.monotonic()

    def follow():
        while not done.wait(watch.interval_s):
            with open(path, "rb") as stream:
                stream.seek(max(stream.seek(0, os.SEEK_END) - TAIL_BYTES, 0))
                tail = stream.read().decode(errors="replace")
            watch(time.monotonic() - started, reference_time(tail))

    with open(path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        thread = threading.Thread(target=follow, daemon=True)
        thread.start()
        try:
            code = process.wait(timeout_s)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise SimulationError(f"{deck} ran out of time") from None
        finally:
            done.set()
            thread.join()
    log = re.sub(r" ?Reference value\s*:[^\r\n]*\r", "", path.read_bytes().decode(errors="replace"))
    return log, code


END_OF_RUN = 'echo "run ended"'


def control(*lines, before=()):
    """A .control block that runs the analysis and then marks the end of the run; before holds lines such as
    breakpoints that must come ahead of the run."""
    return "\n".join([".control", *before, "run", *lines, END_OF_RUN, ".endc"])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(found):
    """Print figures as signoff reads them, with the CPU seconds of the run's simulators unless the bench
    gives its own."""
    found = {**found, "cpu_s": found.get("cpu_s", child_cpu())}
    for name, value in found.items():
        if value is None or not np.isfinite(value):
            raise SimulationError(f"figure {name} was not measured")
        print(f"{name} = {value:.6g}")


def pwl(points, vdd, edge=10e-12):
    """PWL text for a bit that steps between 0 and vdd at the given (time, level) points."""
    text = ["0", f"{points[0][1] * vdd:.4g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new != level:
            text += [f"{time:.6e}", f"{level * vdd:.4g}", f"{time + edge:.6e}", f"{new * vdd:.4g}"]
            level = new
    return "PWL(" + " ".join(text) + ")"


def command(main, name, *args):
    """Run a bench's main; a failed simulation or a garbled result prints its reason and exits non-zero."""
    try:
        main(*args)
    except (SimulationError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
