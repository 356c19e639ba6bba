"""The model bench's runs, as cocotb tests on dll_ctrl."""

import functools
import json
import os
from dataclasses import asdict
from pathlib import Path

import cocotb

from strobe_dll import harness, model

LOCK_LIMIT = 1000
HELD_UPDATES = 32
STANDBY_UPDATES = 8
FLAG_CLEAR_LIMIT = 8
FREQUENCY_STEP = 0.02
DRIFT_CODES = 1 / 64
DRIFT_MARGIN_CODES = 3
SEED = 1


def settings():
    blocks = model.Blocks.load(os.environ["MODEL_BLOCKS"])
    return blocks, float(os.environ["MODEL_PERIOD"]), Path(os.environ["MODEL_RESULTS"])


def save(name, record, trace):
    folder = settings()[2]
    folder.mkdir(parents=True, exist_ok=True)
    record["trace"] = [asdict(update) for update in trace]
    (folder / f"{name}.json").write_text(json.dumps(record))


def reporting(name):
    """A run that reads a code missing from the block data saves which one in place of its record, so that the
    bench can measure it and run the model again."""
    def wrap(run):
        @functools.wraps(run)
        async def test(dut):
            try:
                await run(dut)
            except model.Unmeasured as missing:
                save(name, {"unmeasured": {"table": missing.table, "band": missing.band, "code": missing.code}}, [])
        return test
    return wrap


def strobe_errors(update):
    return {"strobe_error": update.strobe_rise - update.period / 4,
            "strobe_fall_error": update.strobe_fall - update.period / 4}


async def lock(bench):
    """Reset, then updates to the lock flag; None if the flag never comes or cal_fail rises."""
    await bench.reset()
    trace = await bench.run(LOCK_LIMIT, until=lambda update: update.locked or update.cal_fail)
    if not trace[-1].locked:
        return None, trace
    return len(trace), trace


@cocotb.test()
@reporting("lock")
async def lock_from_reset(dut):
    blocks, period, _ = settings()
    bench = harness.Harness(dut, blocks, period, seed=SEED)
    updates, trace = await lock(bench)
    record = {"locked": updates is not None, "updates": updates if updates else LOCK_LIMIT + 1,
              "cal_fail": trace[-1].cal_fail}
    if updates:
        record.update(code=trace[-1].m, band=trace[-1].band, **strobe_errors(trace[-1]))
    save("lock", record, trace)


async def relock(dut, name, step, fast):
    """Lock from reset, FAST written in the first held update, standby through the pin with the period
    stepped inside it, then updates to the new flag counted from the pin's release."""
    blocks, period, _ = settings()
    bench = harness.Harness(dut, blocks, period, seed=SEED)
    updates, trace = await lock(bench)
    if updates is None:
        save(name, {"error": "no lock from reset"}, trace)
        return
    await bench.write(harness.CTRL, harness.FAST if fast else 0)
    await bench.run(HELD_UPDATES - 1)

    bench.standby(True)
    held = await bench.run(STANDBY_UPDATES)
    if not held[-1].gates_off:
        save(name, {"error": "standby did not close the gates"}, bench.trace)
        return
    code = held[-1].m
    bench.set_period(period / (1 + step))
    bench.standby(False)
    released = len(bench.trace)

    # the exit must clear the flag before it can count as a relock
    after = await bench.run(FLAG_CLEAR_LIMIT, until=lambda update: not update.locked)
    if after[-1].locked:
        save(name, {"error": "the lock flag stayed high through the standby exit"}, bench.trace)
        return
    rest = await bench.run(LOCK_LIMIT, until=lambda update: update.locked or update.cal_fail)
    relocked = bool(rest[-1].locked)
    record = {"locked": relocked, "updates": len(after) + len(rest) if relocked else LOCK_LIMIT + 1,
              "fast": fast, "released": released, "retained_code": code, "code": rest[-1].m,
              "band": rest[-1].band, **strobe_errors(rest[-1])}
    save(name, record, bench.trace)


# the locked relock rows run with FAST = 0, so that they keep the ordinary tracking relock
@cocotb.test()
@reporting("relock_up")
async def relock_up(dut):
    await relock(dut, "relock_up", FREQUENCY_STEP, fast=False)


@cocotb.test()
@reporting("relock_down")
async def relock_down(dut):
    await relock(dut, "relock_down", -FREQUENCY_STEP, fast=False)


@cocotb.test()
@reporting("fast_relock_up")
async def fast_relock_up(dut):
    await relock(dut, "fast_relock_up", FREQUENCY_STEP, fast=True)


@cocotb.test()
@reporting("fast_relock_down")
async def fast_relock_down(dut):
    await relock(dut, "fast_relock_down", -FREQUENCY_STEP, fast=True)


@cocotb.test()
@reporting("fast_relock_unchanged")
async def fast_relock_unchanged(dut):
    await relock(dut, "fast_relock_unchanged", 0.0, fast=True)


def drift(blocks, band, period, rate):
    """Periods of a slow drift from the lock period up to the band's top, down to its bottom and back."""
    table = blocks.master[band]
    top = table[-1 - DRIFT_MARGIN_CODES]
    bottom = table[DRIFT_MARGIN_CODES]
    periods = []
    for start, stop in ((period, top), (top, bottom), (bottom, period)):
        count = max(int(abs(stop - start) / rate), 1)
        periods += [start + (stop - start) * index / count for index in range(count)]
    return periods


@cocotb.test()
@reporting("dither")
async def dither(dut):
    blocks, period, _ = settings()
    bench = harness.Harness(dut, blocks, period, seed=SEED)
    updates, trace = await lock(bench)
    if updates is None:
        save("dither", {"error": "no lock from reset"}, trace)
        return
    band = trace[-1].band
    rate = DRIFT_CODES * float(abs(blocks.fine_steps(band)).mean())
    start = len(bench.trace)
    for drifted in drift(blocks, band, period, rate):
        bench.set_period(drifted)
        await bench.step()
    swept = bench.trace[start:]
    codes = [update.s for update in swept]
    record = {"band": band, "updates": len(swept), "slave_low": min(codes), "slave_high": max(codes),
              "unlocked_updates": sum(1 for update in swept if not update.locked),
              "bands_seen": sorted({update.band for update in swept})}
    try:
        record["largest_step"] = model.largest_strobe_step([update.strobe_rise for update in swept],
                                                           [update.strobe_fall for update in swept], codes)
    except ValueError as error:
        record["error"] = str(error)
    save("dither", record, [])
