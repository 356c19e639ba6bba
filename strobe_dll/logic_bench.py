"""Self-checking cocotb bench of dll_ctrl with its loops closed around the sampled model."""

import os
import random

import cocotb
from cocotb.triggers import Timer

from strobe_dll import harness, logic_checks as checks, spice
from strobe_dll.logic_checks import Checks, Update
from strobe_dll.model import Blocks, Outputs

PS = 1e-12
CORNERS = checks.SWEEP_CORNERS
LOW_RATE, HIGH_RATE = 2.4e9, 3.2e9
STEP = 0.02
STANDBY_LATENCY = 4
STANDBY_UPDATES = 8
HELD_UPDATES = 16
SEQUENCES = 200
BAND_TEST_CODE = 128 - 8

ADDR_CTRL, ADDR_BAND, ADDR_OFFSET, ADDR_LOCK, ADDR_HYST = 0, 1, 2, 3, 4
ADDR_STATUS, ADDR_MCODE, ADDR_SCODE, ADDR_BANDNOW, ADDR_RESTORE = 8, 9, 10, 11, 12
FAST = 0x04
RESET_VALUES = {ADDR_CTRL: FAST, ADDR_BAND: 0x00, ADDR_OFFSET: 8, ADDR_LOCK: 4, ADDR_HYST: 30}
OUTPUTS = ("m_turn", "m_en", "m_w", "band", "s_d", "acq", "gates_off", "locked", "cal_fail", "m_code",
           "s_code", "rdata")


def load_blocks(corner):
    return Blocks.load(spice.ROOT / "tests" / "cases" / f"blocks_{corner}.json")


def slave_code(master):
    return (master + 2) // 4


def search_band(blocks, period):
    """The band that the band search should take: the fastest whose delay at its test code reads long,
    with the single launched edge's Dm - T at or above the detector's threshold. The threshold is kept in because band 0 at ff,
    3.1 GHz falls only 0.33 ps short of T."""
    for band in blocks.bands:
        if blocks.acquisition_delay(band, BAND_TEST_CODE) - period >= blocks.threshold:
            return band
    return None


def lock_code(blocks, band, period):
    """The code whose master delay is nearest the period plus the detector threshold."""
    target = period + blocks.threshold
    return min(range(checks.MASTER_TOP + 1), key=lambda code: abs(blocks.master_delay(band, code) - target))


class Rig(harness.Harness):
    """The model's harness with each update recorded for the checks, unknown outputs counted rather
    than raised, and register writes that restart or restore marked in the record."""

    def __init__(self, dut, blocks, period, seed, case, results):
        super().__init__(dut, blocks, period, seed=seed)
        self.case = case
        self.results = results
        self.updates = []
        self.unknown = ()
        self.released = None
        self.fast = True
        self.steps = {band: max(blocks.fine_steps(band)) for band in blocks.bands}

    def check(self, name, passed, detail=""):
        return self.results.check(self.case, name, passed, detail)

    def _outputs(self):
        self.unknown = tuple(name for name in OUTPUTS if not getattr(self.dut, name).value.is_resolvable)
        values = [getattr(self.dut, name).value for name in ("m_code", "s_code", "band", "acq", "gates_off")]
        return Outputs(*(int(value) if value.is_resolvable else 0 for value in values))

    async def reset(self):
        await super().reset()
        self.updates = []
        self.fast = True

    async def update(self, write=None):
        """One uclk edge; an optional register write lands on it."""
        event = ""
        if write is not None and write[0] >= ADDR_RESTORE:
            event = "restore"
        elif write is not None and write[0] == ADDR_CTRL and write[1] & 1:
            event = "restart"
        if write is not None and write[0] == ADDR_CTRL:
            self.fast = bool(write[1] & FAST)
        step = await self.step(write)
        tolerance = checks.LOCK_STEPS * self.steps[step.band] + self.blocks.window / 2
        self.updates.append(Update(step.index + 1, step.period, step.m, step.s, step.band, step.acq, step.gates_off,
                                   step.locked, step.cal_fail, step.error + step.period, step.strobe_rise,
                                   step.strobe_fall, tolerance, self.blocks.threshold, self.unknown, event, step.up,
                                   step.state))
        return self.updates[-1]

    async def run(self, count):
        for _ in range(count):
            await self.update()
        return self.updates[-1]

    async def run_until(self, flag, limit, value=1):
        """Updates until the flag reads value, at most limit; the trace position, or None."""
        for _ in range(limit):
            update = await self.update()
            if getattr(update, flag) == value:
                return len(self.updates) - 1
        return None

    async def write(self, address, data):
        return await self.update(write=(address, data))

    async def restore(self, band, code):
        return await self.write(ADDR_RESTORE + band, code)

    async def read(self, address):
        self.dut.addr.value = address
        await Timer(1, unit="ps")
        value = self.dut.rdata.value
        self.dut.addr.value = ADDR_STATUS
        await Timer(1, unit="ps")
        return int(value) if value.is_resolvable else None

    def ctrl(self, bits=0):
        """A CTRL value that keeps FAST as it is."""
        return bits | (FAST if self.fast else 0)

    async def standby_for(self, updates, by_register=False, period=None):
        """Standby for a number of updates, with an optional new period while in it; the trace
        positions of entry and exit, where gates_off rose and fell."""
        if by_register:
            await self.write(ADDR_CTRL, self.ctrl(0x02))
        else:
            self.standby(True)
        entry = await self.run_until("gates_off", STANDBY_LATENCY)
        await self.run(updates)
        if period is not None:
            self.set_period(period)
        self.released = len(self.updates)
        if by_register:
            await self.write(ADDR_CTRL, self.ctrl())
        else:
            self.standby(False)
        exit = await self.run_until("gates_off", STANDBY_LATENCY, value=0)
        return entry, exit

    def lock_at(self, position, name="lock"):
        """Checks at the update where the flag rose: loop on lock and strobe on its quarter."""
        if position is None:
            self.check(f"{name}: strobe on its quarter at the flag", False, "no flag")
            return
        update = self.updates[position]
        self.check(f"{name}: strobe on its quarter at the flag", abs(update.quarter_error) <= checks.QUARTER_LIMIT,
                   f"Ds - T/4 = {update.quarter_error / PS:.2f} ps (falling edge {update.fall_error / PS:.2f} ps) "
                   f"at update {update.index}")

    def finish(self, name="trace"):
        """Checks that hold over the whole trace of every case."""
        trace = self.updates
        found = checks.unknown_outputs(trace)
        self.check(f"{name}: no unknown output", not found, checks.summary(found))
        found = checks.range_errors(trace)
        self.check(f"{name}: codes inside their range", not found, checks.summary(found))
        found = checks.history_errors(trace)
        self.check(f"{name}: |A - 4S| < 2.5 whenever locked", not found, checks.summary(found))
        found = checks.slave_jumps(trace)
        self.check(f"{name}: S moves one code at a time", not found, checks.summary(found))
        found = checks.false_locks(trace)
        self.check(f"{name}: no false lock", not found, checks.summary(found))


def results_path():
    path = os.environ.get("LOGIC_BENCH_RESULTS")
    if not path:
        raise RuntimeError("LOGIC_BENCH_RESULTS is not set")
    return path


def sweep_path():
    return os.path.join(os.path.dirname(results_path()), checks.SWEEP_FILE)


class Case:
    """One cocotb test's checks, written out when it ends so that a crash loses none that were made."""

    def __init__(self, test):
        self.test = test
        self.results = Checks()

    def rig(self, dut, corner, rate, seed, case):
        return Rig(dut, load_blocks(corner), 1 / rate, seed, case, self.results)

    def save(self):
        self.results.save(results_path(), self.test)
        for result in self.results.failures:
            cocotb.log.warning(f"failed: {result.case}: {result.name}: {result.detail}")


async def lock_from_reset(rig, limit=checks.LOCK_UPDATES):
    await rig.reset()
    position = await rig.run_until("locked", limit)
    rig.check("lock from reset within 128 updates", position is not None,
              f"flag at update {rig.updates[position].index}" if position is not None else "no flag")
    rig.lock_at(position)
    return position


def flag_at(rig, position, start):
    """Updates from trace position start to a flag at position, and both strobe edges less T/4 there."""
    if position is None:
        return {}
    update = rig.updates[position]
    return {"updates": position - start + 1, "rise": update.quarter_error, "fall": update.fall_error}


async def hold(rig, position, name):
    await rig.run(HELD_UPDATES)
    if position is not None:
        rig.check(f"{name}: flag held for {HELD_UPDATES} updates",
                  all(update.locked for update in rig.updates[position:]))


def exit_sample(rig, kept):
    """The decision that the exit update's sample gives at the kept code in the current period, or None
    inside the detector's window."""
    skew = rig.blocks.master_delay(kept.band, kept.m) - rig.period - rig.blocks.threshold
    if abs(skew) < rig.blocks.window / 2:
        return None
    return int(skew < 0)


def check_windowed_start(rig, exit, kept, name):
    """With FAST = 1 the exit enters RELOCK at the kept codes, and the first search step of 4 codes follows
    the exit update's own sample."""
    rig.check(f"{name}: RELOCK from the kept codes at the exit", rig.updates[exit].state == checks.RELOCK_STATE
              and rig.updates[exit].m == kept.m, f"state {rig.updates[exit].state}, M = {rig.updates[exit].m}")
    if exit + 1 >= len(rig.updates):
        rig.check(f"{name}: first decision is the exit update's sample", False, "no update after the exit")
        return
    expected = exit_sample(rig, kept)
    first = rig.updates[exit + 1]
    moved = {min(kept.m + 4, checks.MASTER_TOP): 1, max(kept.m - 4, 0): 0}
    rig.check(f"{name}: first decision is the exit update's sample",
              first.m in moved and first.up == moved[first.m] and expected in (None, first.up),
              f"kept M = {kept.m}, M = {first.m} at update 4 on up = {first.up}, sample gives {expected}")


async def relock_after_standby(rig, period, event, limit=checks.RELOCK_UPDATES):
    """Standby through the stby pin with a new period set inside it, then updates to the relock flag,
    counted from the pin's release as the model bench counts them."""
    entry, exit = await rig.standby_for(STANDBY_UPDATES, period=period)
    rig.check(f"{event}: standby entered and left", entry is not None and exit is not None)
    if entry is None or exit is None:
        return {}
    kept = rig.updates[entry]
    relock = await rig.run_until("locked", limit - (exit - rig.released + 1))
    found = flag_at(rig, relock, rig.released)
    rig.check(f"{event}: relock within {limit} updates of the standby release",
              found and found["updates"] <= limit,
              f"flag at update {found['updates']} after the release" if found else "no flag")
    rig.lock_at(relock, event)
    after = rig.updates[exit:]
    rig.check(f"{event}: tracks from the kept codes", not any(update.acq for update in after)
              and after[0].band == kept.band and abs(after[0].m - kept.m) <= 1,
              f"kept M = {kept.m} band {kept.band}, after exit M = {after[0].m} band {after[0].band}")
    if rig.fast:
        check_windowed_start(rig, exit, kept, event)
    await hold(rig, relock, event)
    return found


@cocotb.test()
async def sweep_cases(dut):
    """Lock from reset at every rate of the sweep, then relock through standby with FAST = 0 after +2 %,
    after the return to the rate and after -2 %, and with FAST = 1 after the return from -2 %, with no
    step, after +2 %, after the return from it and after -2 %, so that every FAST step is 2 % or none. A
    second lock from reset would repeat the first exactly, because the detector's window is far below a
    picosecond, so the loop returns to the rate through standby."""
    case = Case("sweep_cases")
    flags = []
    points = [(corner, rate) for corner in checks.SWEEP_CORNERS for rate in checks.SWEEP_RATES]
    for number, (corner, rate) in enumerate(points):
        rig = case.rig(dut, corner, rate * 1e9, 100 + number, f"sweep, {corner}, {rate:.1f} GHz")
        period = rig.period
        position = await lock_from_reset(rig)
        flags.append(checks.Flag(corner, rate, "lock", **flag_at(rig, position, 0)))
        expected = search_band(rig.blocks, period)
        band = rig.updates[position].band if position is not None else None
        rig.check("band as the band search rule gives", band == expected, f"band {band}, expected {expected}")
        await hold(rig, position, "lock")

        await rig.write(ADDR_CTRL, 0x00)
        for factor, event in zip((1 + STEP, 1, 1 - STEP), checks.SWEEP_EVENTS[1:4]):
            found = await relock_after_standby(rig, period / factor, event)
            flags.append(checks.Flag(corner, rate, event, **found))
        await rig.write(ADDR_CTRL, FAST)
        for factor, event in zip((1, 1, 1 + STEP, 1, 1 - STEP), checks.SWEEP_EVENTS[4:]):
            found = await relock_after_standby(rig, period / factor, event, checks.flag_limit(event))
            flags.append(checks.Flag(corner, rate, event, **found))
        rig.check("no cal_fail", not any(update.cal_fail for update in rig.updates))
        rig.finish()
    case.save()
    checks.save_flags(sweep_path(), flags)


@cocotb.test()
async def standby_cases(dut):
    case = Case("standby_cases")
    # the pin with FAST = 0 relocks by tracking, and the register with FAST = 1 by the windowed search
    for number, by_register in enumerate((False, True)):
        how = "CTRL bit 1" if by_register else "stby pin"
        rig = case.rig(dut, "tt", HIGH_RATE, 300 + number, f"standby after lock by the {how}")
        await lock_from_reset(rig)
        if not by_register:
            await rig.write(ADDR_CTRL, 0x00)
        await rig.run(20)
        entry, exit = await rig.standby_for(24, by_register=by_register)
        rig.check("gates_off asserted within 4 updates of the request", entry is not None)
        rig.check("gates_off released within 4 updates of the release", exit is not None)
        if entry is None or exit is None:
            rig.finish()
            continue
        kept = rig.updates[entry]
        inside = rig.updates[entry:exit]
        rig.check("codes kept in standby", all((update.m, update.s, update.band) == (kept.m, kept.s, kept.band)
                                               for update in inside),
                  f"kept M {kept.m} S {kept.s} band {kept.band}")
        rig.check("gates_off held through standby", all(update.gates_off for update in inside))
        rig.check("lock flag cleared at exit", not rig.updates[exit].locked)
        await rig.run(checks.RELOCK_UPDATES + 8)
        after = rig.updates[exit:]
        moved = next((update for update in after if update.m != kept.m), None)
        stride = 4 if by_register else 1
        rig.check("tracking resumes from the kept codes", not any(update.acq for update in after)
                  and moved is not None and abs(moved.m - kept.m) == stride and moved.band == kept.band,
                  f"kept M {kept.m}, first move to {moved.m if moved else None}")
        relock = checks.rises(rig.updates, "locked", exit)
        rig.check("lock declared again after exit", relock is not None)
        rig.lock_at(relock, "relock")
        rig.finish()

    rig = case.rig(dut, "tt", HIGH_RATE, 310, "standby before lock")
    await rig.reset()
    await rig.run(12)
    rig.check("acquisition running when standby is requested", rig.updates[-1].acq and not rig.updates[-1].locked)
    entry, exit = await rig.standby_for(16)
    rig.check("gates_off asserted within 4 updates of the request", entry is not None)
    rig.check("gates_off released within 4 updates of the release", exit is not None)
    if entry is not None and exit is not None:
        inside = rig.updates[entry:exit]
        rig.check("codes kept in standby", len({(update.m, update.s, update.band) for update in inside}) == 1)
        rig.check("no lock flag at exit", not rig.updates[exit].locked)
        restarted = checks.first(rig.updates, "acq", exit)
        rig.check("acquisition restarts after exit", restarted is not None and restarted - exit <= 2,
                  f"acq {restarted - exit if restarted is not None else None} updates after exit")
        position = await rig.run_until("locked", checks.LOCK_UPDATES)
        rig.check("lock within 128 updates of exit", position is not None)
        rig.lock_at(position)
    rig.finish()
    case.save()


async def release_standby(rig, period=None, updates=STANDBY_UPDATES):
    """Standby through the stby pin with an optional new period, released at the end; the trace positions
    of the entry and the exit, or None where gates_off did not follow the pin."""
    rig.standby(True)
    entry = await rig.run_until("gates_off", STANDBY_LATENCY)
    await rig.run(updates)
    if period is not None:
        rig.set_period(period)
    rig.released = len(rig.updates)
    rig.standby(False)
    exit = await rig.run_until("gates_off", STANDBY_LATENCY, value=0)
    if entry is None or exit is None:
        rig.check("standby entered and left", False)
        return None, None
    return entry, exit


def relock_flag(rig):
    """Trace position of the first flag after the last standby release, or None."""
    return checks.first(rig.updates, "locked", rig.released)


async def windowed_relock(rig, factor, limit, name):
    """Standby after lock with FAST = 1 and the period divided by factor inside it: the windowed search
    from the kept codes and its flag within limit updates of the pin."""
    entry, exit = await release_standby(rig, rig.period / factor)
    if entry is None:
        return None
    kept = rig.updates[entry]
    position = await rig.run_until("locked", limit - (exit - rig.released + 1))
    check_windowed_start(rig, exit, kept, name)
    found = flag_at(rig, position, rig.released)
    rig.check(f"{name}: flag within {limit} updates of the pin", found and found["updates"] <= limit,
              f"flag at update {found['updates']}" if found else "no flag")
    rig.check(f"{name}: flag as the relock ends", position is not None
              and rig.updates[position - 1].state == checks.RELOCK_STATE)
    rig.lock_at(position, name)
    await hold(rig, position, name)
    return position


@cocotb.test()
async def fast_relock_cases(dut):
    case = Case("fast_relock_cases")

    # steps inside the window at both ends of the range and every corner
    for number, (corner, rate) in enumerate((corner, rate) for corner in CORNERS for rate in (LOW_RATE, HIGH_RATE)):
        rig = case.rig(dut, corner, rate, 1200 + number, f"FAST relock, {corner}, {rate / 1e9:.1f} GHz")
        await lock_from_reset(rig)
        await rig.run(HELD_UPDATES)
        for factor, limit, name in ((1, checks.FAST_UNCHANGED_UPDATES, "no step"),
                                    (1 + STEP, checks.FAST_RELOCK_UPDATES, "+2 %"),
                                    (1 / (1 + STEP), checks.FAST_RELOCK_UPDATES, "back to the rate"),
                                    (1 - STEP, checks.FAST_RELOCK_UPDATES, "-2 %")):
            await windowed_relock(rig, factor, limit, name)
        rig.check("no cal_fail", not any(update.cal_fail for update in rig.updates))
        rig.finish()

    # steps beyond the window: three agreeing decisions hand over to tracking, whose own rule raises the flag
    for number, factor in enumerate((1 + 2.5 * STEP, 1 - 2.5 * STEP)):
        rig = case.rig(dut, "tt", HIGH_RATE, 1210 + number, f"FAST relock, {factor - 1:+.0%} step, tt, 3.2 GHz")
        await lock_from_reset(rig)
        await rig.run(HELD_UPDATES)
        entry, exit = await release_standby(rig, rig.period / factor)
        if entry is not None:
            kept = rig.updates[entry]
            position = await rig.run_until("locked", checks.RELOCK_UPDATES - (exit - rig.released + 1))
            check_windowed_start(rig, exit, kept, "beyond the window")
            search = rig.updates[exit:exit + 4]
            rig.check("three agreeing decisions reach 7 codes", [update.m - kept.m for update in search]
                      in ([0, 4, 6, 7], [0, -4, -6, -7]) and rig.updates[exit + 3].state == 5
                      and not rig.updates[exit + 3].locked, f"M {[update.m for update in search]}")
            found = flag_at(rig, position, rig.released)
            rig.check("ordinary lock within 32 updates of the pin", found and found["updates"] <= checks.RELOCK_UPDATES,
                      f"flag at update {found['updates']}" if found else "no flag")
            rig.check("no flag before the ordinary lock rule", position is not None and position > exit + 3
                      and all(update.state == 5 for update in rig.updates[exit + 3:position + 1]),
                      f"flag {position - exit if position is not None else None} updates after the exit")
            rig.lock_at(position, "beyond the window")
            await hold(rig, position, "beyond the window")
        rig.check("no band search", not any(update.acq for update in rig.updates[exit or 0:]))
        rig.finish()

    # stby again during the relock, then a relock from the codes held there
    rig = case.rig(dut, "tt", LOW_RATE, 1220, "stby during the relock, tt, 2.4 GHz")
    await lock_from_reset(rig)
    await rig.run(HELD_UPDATES)
    entry, exit = await release_standby(rig, rig.period / (1 + STEP))
    if entry is not None:
        # raised at once, so that standby is entered at edge 6, before the search has ended
        first_exit = exit
        entry, exit = await release_standby(rig)
        if entry is not None:
            held = rig.updates[entry]
            states = [update.state for update in rig.updates[first_exit:entry]]
            rig.check("standby entered from RELOCK", states and set(states) == {checks.RELOCK_STATE}
                      and not any(update.locked for update in rig.updates[first_exit:rig.released]), f"states {states}")
            position = await rig.run_until("locked", checks.FAST_RELOCK_UPDATES - (exit - rig.released + 1))
            check_windowed_start(rig, exit, held, "after the second standby")
            found = flag_at(rig, position, rig.released)
            rig.check("flag within 9 updates of the second release", found and found["updates"]
                      <= checks.FAST_RELOCK_UPDATES, f"flag at update {found['updates']}" if found else "no flag")
            rig.lock_at(position, "after the second standby")
            await hold(rig, position, "after the second standby")
    rig.finish()

    # FAST cleared during the relock: this relock ends as it began, and the next exit tracks
    rig = case.rig(dut, "ss", HIGH_RATE, 1221, "FAST written during the relock, ss, 3.2 GHz")
    await lock_from_reset(rig)
    await rig.run(HELD_UPDATES)
    entry, exit = await release_standby(rig, rig.period / (1 - STEP))
    if entry is not None:
        await rig.write(ADDR_CTRL, 0x00)
        rig.check("the relock goes on after FAST is cleared", rig.updates[-1].state == checks.RELOCK_STATE)
        position = await rig.run_until("locked", checks.FAST_RELOCK_UPDATES)
        found = flag_at(rig, position, rig.released)
        rig.check("flag within 9 updates of the pin", found and found["updates"] <= checks.FAST_RELOCK_UPDATES,
                  f"flag at update {found['updates']}" if found else "no flag")
        await hold(rig, position, "FAST cleared")
        entry, exit = await release_standby(rig, rig.period * (1 - STEP))
        if entry is not None:
            kept = rig.updates[entry]
            await rig.run(1)
            rig.check("FAST = 0 exits to tracking", rig.updates[exit].state == 5
                      and abs(rig.updates[exit + 1].m - kept.m) == 1, f"M {kept.m}, then {rig.updates[exit + 1].m}")
            position = await rig.run_until("locked", checks.RELOCK_UPDATES)
            rig.check("ordinary relock within 32 updates", position is not None
                      and position - rig.released + 1 <= checks.RELOCK_UPDATES)
            rig.lock_at(position, "FAST = 0")
    rig.finish()

    # reset during the relock: every output and register back to its reset value, then a lock from reset
    rig = case.rig(dut, "ff", HIGH_RATE, 1222, "reset during the relock, ff, 3.2 GHz")
    await lock_from_reset(rig)
    await rig.run(HELD_UPDATES)
    entry, exit = await release_standby(rig, rig.period / (1 + STEP))
    if entry is not None:
        await rig.run(1)
        rig.check("reset lands during the relock", rig.updates[-1].state == checks.RELOCK_STATE)
        rig.finish("before the reset")
        await rig.reset()
        outputs = [int(getattr(dut, name).value) for name in ("m_code", "s_code", "band", "locked", "gates_off")]
        control = await rig.read(ADDR_CTRL)
        status = await rig.read(ADDR_STATUS)
        rig.check("reset during the relock clears the codes and the state and sets FAST",
                  outputs == [0, 0, 0, 0, 0] and control == FAST and status == 0,
                  f"M, S, band, locked, gates_off {outputs}, CTRL {control}, STATUS {status}")
        position = await rig.run_until("locked", checks.LOCK_UPDATES)
        rig.check("lock from reset after it", position is not None)
        rig.lock_at(position, "after the reset")
    rig.finish()

    # the window reaching code 128 and code 0
    blocks = load_blocks("tt")
    for number, (band, start, crossing, clamp) in enumerate(((1, 125, 127.5, checks.MASTER_TOP), (2, 3, 0.5, 0))):
        low, high = int(crossing), int(crossing) + 1
        period = (blocks.master_delay(band, start) + blocks.master_delay(band, start + 1)) / 2 - blocks.threshold
        rig = Rig(dut, blocks, period, 1230 + number, f"window reaching code {clamp}, tt, band {band}", case.results)
        await rig.reset()
        await rig.restore(band, start)
        position = await rig.run_until("locked", checks.RELOCK_UPDATES)
        rig.check("locked before the standby", position is not None)
        await rig.run(HELD_UPDATES)
        target = (blocks.master_delay(band, low) + blocks.master_delay(band, high)) / 2 - blocks.threshold
        position = await windowed_relock(rig, period / target, checks.FAST_RELOCK_UPDATES, f"to code {clamp}")
        search = [update.m for update in rig.updates[rig.released + 2:rig.released + 6]]
        rig.check(f"search clamped at code {clamp}", clamp in search, f"M {search}")
        rig.check("flag at the crossing", position is not None and rig.updates[position].m in (low, high),
                  f"M {rig.updates[position].m if position is not None else None}")
        rig.finish()
    case.save()


def decision_run(rig, position, clamp=None):
    """The run that the logic counted at the edge of trace position: equal decisions in tracking, or
    with clamp given, decisions pushing outward while the code sat at that clamp."""
    outward = int(clamp == checks.MASTER_TOP)
    run = 0
    for index in range(position, 0, -1):
        before = rig.updates[index - 1]
        if before.acq or before.gates_off or before.event:
            break
        if clamp is not None and (before.m != clamp or rig.updates[index].up != outward):
            break
        if clamp is None and rig.updates[index].up != rig.updates[position].up:
            break
        run += 1
    return run


@cocotb.test()
async def loss_of_lock_cases(dut):
    case = Case("loss_of_lock_cases")
    rig = case.rig(dut, "tt", LOW_RATE, 400, "loss of lock after a large step")
    await lock_from_reset(rig)
    await rig.run(16)
    step = len(rig.updates)
    rig.set_period(1 / 2.8e9)
    await rig.run(checks.LOSS_DECISIONS + 4)
    position = checks.rises(rig.updates, "acq", step)
    rig.check("band search restarts after the step", position is not None)
    if position is not None:
        run = decision_run(rig, position)
        rig.check("restart at the 16th equal decision", run == checks.LOSS_DECISIONS,
                  f"{run} equal decisions up to the restart")
        rig.check("lock flag cleared at the restart", not rig.updates[position].locked)
        relock = await rig.run_until("locked", checks.LOCK_UPDATES)
        rig.check("lock within 128 updates of the restart", relock is not None)
        rig.lock_at(relock, "relock")
    rig.finish()

    rig = case.rig(dut, "tt", HIGH_RATE, 401, "large step before lock")
    await rig.reset()
    band = search_band(rig.blocks, rig.period)
    target = lock_code(rig.blocks, band, rig.period)
    start = max(target - 24, 0)
    await rig.restore(band, start)
    position = await rig.run_until("locked", 64)
    rig.check("tracks 24 codes without a restart", not any(update.acq for update in rig.updates),
              f"start {start}, lock code {target}")
    rig.check("locks by tracking within 64 updates", position is not None)
    rig.lock_at(position)
    rig.finish()
    case.save()


@cocotb.test()
async def band_three_case(dut):
    case = Case("band_three_case")
    rig = case.rig(dut, "ff", LOW_RATE, 500, "ff, 2.4 GHz, band 3")
    rig.check("band 3 is the only band that reaches T at its test code", search_band(rig.blocks, rig.period) == 3,
              f"rule gives band {search_band(rig.blocks, rig.period)}")
    position = await lock_from_reset(rig)
    if position is not None:
        rig.check("locked in band 3", rig.updates[position].band == 3, f"band {rig.updates[position].band}")
    rig.check("no cal_fail", not any(update.cal_fail for update in rig.updates))
    rig.finish()
    case.save()


@cocotb.test()
async def calibration_failure_cases(dut):
    case = Case("calibration_failure_cases")
    for number, corner in enumerate(CORNERS):
        blocks = load_blocks(corner)
        longest = max(blocks.master_delay(band, checks.MASTER_TOP) for band in blocks.bands)
        shortest = min(blocks.master_delay(band, 0) for band in blocks.bands)
        for where, period in (("below", 1.15 * longest), ("above", 0.8 * shortest)):
            rig = case.rig(dut, corner, 1 / period, 600 + 2 * number + (where == "above"),
                           f"WCK {where} the range, {corner}, {1e-9 / period:.2f} GHz")
            await rig.reset()
            position = await rig.run_until("cal_fail", checks.LOCK_UPDATES)
            rig.check("cal_fail within 128 updates", position is not None)
            await rig.run(64)
            rig.check("no lock flag ever", not any(update.locked for update in rig.updates))
            if position is not None:
                rig.check("cal_fail held", all(update.cal_fail for update in rig.updates[position:]))
            rig.finish()
    case.save()


async def clamp_restart(rig, start, clamp, armed=False):
    """Runs until a band search starts after start and checks the rule that started it. With lock
    declared, the run of equal decisions can reach 16 before the run at the clamp does, and either
    rule restarts the search."""
    if not rig.updates[-1].acq:
        await rig.run_until("acq", 160)
    position = checks.rises(rig.updates, "acq", start)
    at_clamp = any(update.m == clamp for update in rig.updates[start:])
    rig.check(f"code reaches the clamp at {clamp}", at_clamp)
    rig.check("band search restarts at the clamp", position is not None)
    if position is None:
        return None
    run = decision_run(rig, position, clamp)
    if armed:
        equal = decision_run(rig, position)
        rig.check("restart at the 16th equal or outward decision",
                  checks.LOSS_DECISIONS in (run, equal) and max(run, equal) <= checks.LOSS_DECISIONS,
                  f"{equal} equal and {run} outward decisions up to the restart")
    else:
        rig.check("restart at the 16th outward decision at the clamp", run == checks.LOSS_DECISIONS,
                  f"{run} outward decisions up to the restart")
    return position


@cocotb.test()
async def clamp_cases(dut):
    case = Case("clamp_cases")
    blocks = load_blocks("tt")
    low_step = blocks.master_delay(0, 1) - blocks.master_delay(0, 0)

    # a 2 % step at the top of band 0 while locked
    period = blocks.master_delay(0, 126) - blocks.threshold
    rig = Rig(dut, blocks, period, 700, "2 % step at the top of band 0, tt", case.results)
    await rig.reset()
    await rig.restore(0, 126)
    position = await rig.run_until("locked", checks.RELOCK_UPDATES)
    rig.check("locked at the top of band 0 before the step", position is not None)
    step = len(rig.updates)
    rig.set_period(period * (1 + STEP))
    position = await clamp_restart(rig, step, checks.MASTER_TOP, armed=True)
    if position is not None:
        relock = await rig.run_until("locked", checks.LOCK_UPDATES)
        rig.check("lock in a slower band", relock is not None and rig.updates[relock].band > 0,
                  f"band {rig.updates[relock].band}" if relock is not None else "no flag")
        rig.lock_at(relock)
    rig.check("no cal_fail", not any(update.cal_fail for update in rig.updates[step:]))
    rig.finish()

    # retained codes in a band too fast for T: the clamp rule, then lock in another band
    period = blocks.master_delay(0, checks.MASTER_TOP) + 3 * low_step
    rig = Rig(dut, blocks, period, 701, "clamp at the top of band 0, tt", case.results)
    await rig.reset()
    await rig.restore(0, 120)
    position = await clamp_restart(rig, 1, checks.MASTER_TOP)
    if position is not None:
        relock = await rig.run_until("locked", checks.LOCK_UPDATES)
        rig.check("lock in a slower band after one band search", relock is not None
                  and rig.updates[relock].band > 0)
        rig.lock_at(relock)

        # a later drift past the top of the new band: the search before it ended in lock, so this one
        # is a first clamp run again
        if relock is not None:
            band = rig.updates[relock].band
            top = blocks.master_delay(band, checks.MASTER_TOP) + 3 * rig.steps[band]
            second = len(rig.updates)
            while rig.period < top and not rig.updates[-1].acq:
                rig.set_period(min(rig.period + 1 * PS, top))
                await rig.run(4)
            position = await clamp_restart(rig, second, checks.MASTER_TOP, armed=True)
            relock = await rig.run_until("locked", checks.LOCK_UPDATES)
            rig.check("lock in a slower band after the drift", relock is not None
                      and rig.updates[relock].band > band)
            rig.lock_at(relock, "after the drift")
    rig.check("no cal_fail", not any(update.cal_fail for update in rig.updates))
    rig.finish()

    # a band search after a clamp run whose band is out of range again before lock: cal_fail
    period = blocks.master_delay(0, checks.MASTER_TOP) + 3 * low_step
    rig = Rig(dut, blocks, period, 704, "second clamp run before lock, tt", case.results)
    await rig.reset()
    await rig.restore(0, 120)
    position = await clamp_restart(rig, 1, checks.MASTER_TOP)
    ended = await rig.run_until("acq", checks.LOCK_UPDATES, value=0)
    rig.check("acquisition ends after the first clamp run", ended is not None)
    if ended is not None:
        band = rig.updates[ended].band
        rig.set_period(blocks.master_delay(band, checks.MASTER_TOP) + 3 * rig.steps[band])
        failed = await rig.run_until("cal_fail", 160)
        rig.check("cal_fail at the second clamp run", failed is not None)
        if failed is not None:
            outward = decision_run(rig, failed, checks.MASTER_TOP)
            rig.check("cal_fail at the 16th outward decision", outward == checks.LOSS_DECISIONS,
                      f"{outward} outward decisions up to cal_fail")
        rig.check("no band search after the second clamp run", not any(update.acq for update in rig.updates[ended:]))
    rig.check("no lock flag", not any(update.locked for update in rig.updates))
    rig.finish()

    # retained codes at the top of band 3 with T beyond it: the new band search can't succeed
    period = blocks.master_delay(3, checks.MASTER_TOP) + 3 * max(blocks.fine_steps(3))
    rig = Rig(dut, blocks, period, 702, "clamp at the top of band 3, tt", case.results)
    await rig.reset()
    await rig.restore(3, 120)
    position = await clamp_restart(rig, 1, checks.MASTER_TOP)
    failed = await rig.run_until("cal_fail", checks.LOCK_UPDATES)
    rig.check("cal_fail after the band search", failed is not None)
    rig.check("no lock flag", not any(update.locked for update in rig.updates))
    rig.finish()

    # retained codes at the bottom of band 0 with T below it
    period = blocks.master_delay(0, 0) - 3 * low_step
    rig = Rig(dut, blocks, period, 703, "clamp at code 0 of band 0, tt", case.results)
    await rig.reset()
    await rig.restore(0, 8)
    position = await clamp_restart(rig, 1, 0)
    failed = await rig.run_until("cal_fail", checks.LOCK_UPDATES)
    rig.check("cal_fail after the band search", failed is not None)
    rig.check("no lock flag", not any(update.locked for update in rig.updates))
    rig.finish()
    case.save()


@cocotb.test()
async def hysteresis_case(dut):
    case = Case("hysteresis_case")
    rig = case.rig(dut, "tt", HIGH_RATE, 800, "slow drift while locked, tt")
    await lock_from_reset(rig)
    start = len(rig.updates)
    for sign in (1, -1, -1, 1):
        for _ in range(40):
            rig.set_period(rig.period + sign * 0.5 * PS)
            await rig.run(3)
    await rig.run(24)
    moves = sum(1 for before, after in zip(rig.updates[start:], rig.updates[start + 1:]) if after.s != before.s)
    rig.check("slave code follows the drift", moves >= 4, f"{moves} slave steps")
    rig.check("lock held through the drift", all(update.locked for update in rig.updates[start:]))
    rig.finish()
    case.save()


@cocotb.test()
async def register_cases(dut):
    case = Case("register_cases")
    rig = case.rig(dut, "tt", HIGH_RATE, 900, "registers")
    await rig.reset()
    for address, value in RESET_VALUES.items():
        read = await rig.read(address)
        rig.check(f"reset value of register {address}", read == value, f"read {read}, expected {value}")

    patterns = {ADDR_BAND: (0x07, 0x05, 0x02, 0x00), ADDR_OFFSET: (0x5A, 0xA5, 0x08),
                ADDR_LOCK: (0x0F, 0x0A, 0x04), ADDR_HYST: (0x55, 0xAA, 0x1E)}
    for address, values in patterns.items():
        for value in values:
            await rig.write(address, value)
            read = await rig.read(address)
            rig.check(f"write and read register {address}", read == value, f"wrote {value}, read {read}")

    await rig.write(ADDR_CTRL, 0x02)
    read = await rig.read(ADDR_CTRL)
    rig.check("CTRL standby bit reads back and the same write clears FAST", read == 0x02, f"read {read}")
    await rig.write(ADDR_CTRL, 0x00)
    read = await rig.read(ADDR_CTRL)
    rig.check("CTRL standby bit clears", read == 0x00, f"read {read}")
    await rig.write(ADDR_CTRL, 0x06)
    read = await rig.read(ADDR_CTRL)
    rig.check("CTRL FAST and standby bits read back", read == 0x06, f"read {read}")
    await rig.write(ADDR_CTRL, FAST)
    read = await rig.read(ADDR_CTRL)
    rig.check("CTRL FAST bit reads back alone", read == FAST, f"read {read}")

    # read-only registers
    await rig.run_until("locked", checks.LOCK_UPDATES)
    for address in (ADDR_STATUS, ADDR_MCODE, ADDR_SCODE, ADDR_BANDNOW):
        before = rig.updates[-1]
        update = await rig.write(address, 0xFF)
        rig.check(f"write to read-only register {address} changes nothing",
                  abs(update.m - before.m) <= 1 and update.band == before.band and update.locked == before.locked
                  and update.cal_fail == before.cal_fail and not update.gates_off)
    update = rig.updates[-1]
    status = await rig.read(ADDR_STATUS)
    rig.check("STATUS shows the flags and the tracking state", status is not None and status & 1 == update.locked
              and (status >> 1) & 1 == update.cal_fail and (status >> 2) & 1 == update.gates_off
              and (status >> 3) & 1 == 0 and status >> 4 == 5, f"STATUS {status}")
    for address, expected in ((ADDR_MCODE, update.m), (ADDR_SCODE, update.s), (ADDR_BANDNOW, update.band)):
        read = await rig.read(address)
        rig.check(f"register {address} reads the output", read == expected, f"read {read}, output {expected}")

    # restore
    for band, code in ((0, 37), (1, 64), (2, 101), (3, 128), (2, 0)):
        update = await rig.restore(band, code)
        rig.check(f"RESTORE of band {band}, code {code}", (update.band, update.m, update.s, update.locked)
                  == (band, code, slave_code(code), 0) and not update.acq,
                  f"band {update.band}, M {update.m}, S {update.s}, locked {update.locked}")
        after = await rig.update()
        rig.check("tracking after RESTORE", abs(after.m - code) <= 1 and after.band == band and not after.acq)
    update = await rig.restore(1, 0xFF)
    rig.check("RESTORE beyond the top keeps the code in range", update.m <= checks.MASTER_TOP, f"M {update.m}")

    # restart, and a forced band
    await rig.write(ADDR_BAND, 0x06)
    await rig.write(ADDR_CTRL, 0x01)
    read = await rig.read(ADDR_CTRL)
    rig.check("restart bit reads 0", read == 0, f"read {read}")
    start = len(rig.updates)
    position = await rig.run_until("locked", checks.LOCK_UPDATES)
    rig.check("restart runs a band search", any(update.acq for update in rig.updates[start:start + 3]))
    rig.check("forced band 2 held through the search and lock",
              all(update.band == 2 for update in rig.updates[start + 1:]) and position is not None)
    rig.lock_at(position, "forced band")
    await rig.write(ADDR_BAND, 0x00)
    rig.finish()
    case.save()


def stepped_period(rig, generator):
    """The period after a random frequency step of up to 2 %, kept inside the specified range."""
    rate = min(max(1 / rig.period * (1 + generator.uniform(-STEP, STEP)), LOW_RATE), HIGH_RATE)
    return 1 / rate


def trackable_codes(rig):
    """Codes of the band that the band search takes for T whose master delay is within half a period of
    T, where tracking decides right."""
    band = search_band(rig.blocks, rig.period)
    return [(band, code) for code in range(checks.MASTER_TOP + 1)
            if abs(rig.blocks.master_delay(band, code) - rig.period) < rig.period / 2]


async def random_sequence(rig, generator):
    """Power-state changes at random updates. A RESTORE loads either the codes read back at the last lock,
    as a PHY retains them, or a code of the band that the search takes inside the tracking range. A code
    with Dm near 2T tracks the second period, and a band that the search would not take is outside the
    quarter-error budget, so neither is restored."""
    await rig.reset()
    await rig.run(generator.randrange(1, 80))
    for _ in range(generator.randrange(2, 7)):
        kind = generator.choice(("standby", "standby register", "restart", "restore retained",
                                 "restore trackable", "step"))
        if kind.startswith("standby"):
            period = stepped_period(rig, generator) if generator.random() < 0.5 else None
            await rig.standby_for(generator.randrange(1, 40), by_register=kind.endswith("register"), period=period)
        elif kind == "restart":
            await rig.write(ADDR_CTRL, rig.ctrl(0x01))
        elif kind == "restore retained":
            retained = next((update for update in reversed(rig.updates) if update.locked and not update.gates_off),
                            rig.updates[-1])
            await rig.restore(retained.band, retained.m)
        elif kind == "restore trackable":
            await rig.restore(*generator.choice(trackable_codes(rig)))
        else:
            rig.set_period(stepped_period(rig, generator))
        await rig.run(generator.randrange(1, 80))

    last = len(rig.updates)
    for _ in range(checks.SETTLE_UPDATES):
        update = await rig.update()
        if (update.locked and not update.gates_off) or update.cal_fail:
            break
    await rig.run(16)
    rig.check("ends locked or with cal_fail within 256 updates", checks.settles(rig.updates, last))
    rig.check("no cal_fail with WCK inside the range", not any(update.cal_fail for update in rig.updates))


@cocotb.test()
async def random_sequences(dut):
    case = Case("random_sequences")
    generator = random.Random(1000)
    for number in range(SEQUENCES):
        corner = generator.choice(CORNERS)
        rate = generator.uniform(LOW_RATE, HIGH_RATE)
        rig = case.rig(dut, corner, rate, 1000 + number, f"random sequence {number}, {corner}, {rate / 1e9:.3f} GHz")
        await random_sequence(rig, generator)
        rig.finish()
    case.save()
