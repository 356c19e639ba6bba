"""dll_ctrl under cocotb and Icarus, closed around the loop model."""

import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from strobe_dll import spice
from strobe_dll.model import Loop, Outputs

RTL = spice.ROOT / "rtl"
TOP = "dll_ctrl"

CTRL, BAND, OFFSET, LOCK, HYST = 0, 1, 2, 3, 4
STATUS, MCODE, SCODE, BANDNOW = 8, 9, 10, 11
RESTORE = 12
RESTART = 0x01
STANDBY_REQUEST = 0x02
FAST = 0x04
FORCE_BAND = 0x04
RESET_UPDATES = 2


@dataclass(frozen=True)
class Update:
    """One update: the outputs set at its uclk edge, the decision the logic took at that edge, and the
    analog state that follows in the model."""
    index: int
    m: int
    s: int
    band: int
    acq: int
    gates_off: int
    locked: int
    cal_fail: int
    state: int
    up: int
    period: float
    error: float
    strobe_rise: float
    strobe_fall: float

    @property
    def strobe_error(self):
        return self.strobe_rise - self.period / 4


class Harness:
    """Drives dll_ctrl one update at a time. Every uclk edge is one update of the loop model."""

    def __init__(self, dut, blocks, period, latency=1, seed=1):
        self.dut = dut
        self.blocks = blocks
        self.period = period
        self.latency = latency
        self.seed = seed
        self.loop = None
        self.trace = []
        self.up = 0

    def set_period(self, period):
        self.period = period
        if self.loop is not None:
            self.loop.period = period

    async def _half(self):
        from cocotb.triggers import Timer
        await Timer(max(round(4 * self.period * 1e12), 1), unit="ps")

    def _outputs(self):
        dut = self.dut
        return Outputs(int(dut.m_code.value), int(dut.s_code.value), int(dut.band.value), int(dut.acq.value),
                       int(dut.gates_off.value))

    async def reset(self, updates=RESET_UPDATES):
        """Reset held over a few uclk cycles with the inputs idle; the trace and the model start afresh."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.uclk.value = 0
        dut.up.value = 0
        dut.stby.value = 0
        dut.we.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        for _ in range(updates):
            await self._half()
            dut.uclk.value = 1
            await self._half()
            dut.uclk.value = 0
        await self._half()
        dut.rst_n.value = 1
        self.up = 0
        self.loop = Loop(self.blocks, self.period, self.latency, self.seed, before=self._outputs())
        self.trace = []

    async def step(self, write=None):
        """One uclk edge; write = (address, data) is taken at that edge."""
        from cocotb.triggers import ReadOnly, Timer
        dut = self.dut
        if self.loop is None:
            raise RuntimeError("reset first")
        dut.up.value = self.up
        if write is not None:
            dut.we.value = 1
            dut.addr.value = write[0]
            dut.wdata.value = write[1]
        await self._half()
        dut.uclk.value = 1
        await ReadOnly()
        outputs = self._outputs()
        locked, cal_fail = int(dut.locked.value), int(dut.cal_fail.value)
        await Timer(1, unit="ps")
        dut.we.value = 0
        dut.addr.value = STATUS
        await Timer(1, unit="ps")
        state = (int(dut.rdata.value) >> 4) & 15
        decided = self.up
        self.up = self.loop.after_edge(outputs)
        update = Update(len(self.trace), outputs.m, outputs.s, outputs.band, outputs.acq, outputs.gates_off, locked,
                        cal_fail, state, decided, self.period, self.loop.error(outputs),
                        self.loop.strobe(outputs, "rise"), self.loop.strobe(outputs, "fall"))
        self.trace.append(update)
        await self._half()
        dut.uclk.value = 0
        return update

    async def run(self, updates, until=None):
        """Up to `updates` updates, stopping after the first for which until(update) holds."""
        done = []
        for _ in range(updates):
            done.append(await self.step())
            if until is not None and until(done[-1]):
                break
        return done

    async def write(self, address, data):
        return await self.step((address, data))

    async def read(self, address):
        from cocotb.triggers import Timer
        self.dut.addr.value = address
        await Timer(1, unit="ps")
        value = int(self.dut.rdata.value)
        self.dut.addr.value = STATUS
        await Timer(1, unit="ps")
        return value

    def standby(self, on):
        """The stby pin from the PHY; it is synchronised inside the logic."""
        self.dut.stby.value = int(bool(on))


def sources():
    return [path for path in sorted(RTL.glob("*.sv")) if path.stem != "dll_cosim"]


def simulate(test_module, folder, settings, seed=1, testcase=None):
    """Build dll_ctrl and run a cocotb test module on it in its own folder; fails if a test failed.

    settings reach the tests as environment variables.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    log = folder / "cocotb.log"
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, always=True, timescale=("1ps", "1ps"),
                 log_file=folder / "build.log")
    environment = {key: str(value) for key, value in settings.items()}
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(spice.ROOT), os.environ.get("PYTHONPATH", "")]))
    results = runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                          extra_env=environment, seed=seed, testcase=testcase, log_file=log,
                          results_xml=str(folder / "results.xml"))
    failed, ran = test_results(Path(results))
    if ran == 0 or failed:
        raise spice.SimulationError(f"cocotb: {failed} of {ran} tests in {test_module} failed; see {log}")
    return log


def test_results(path):
    """(failed, ran) from a cocotb results file."""
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise spice.SimulationError(f"{path} is garbled: {error}") from None
    cases = list(root.iter("testcase"))
    failed = [case for case in cases if case.find("failure") is not None or case.find("error") is not None]
    return len(failed), len(cases)
