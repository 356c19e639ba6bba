"""cocotb tests of the harness on dll_ctrl with an ideal line of known delays."""

import cocotb
import numpy as np

from strobe_dll import harness, model

PS = model.PS
PERIOD = 312.5 * PS
INSERTION = 200 * PS
STEP = 2.5 * PS
# Dm = T between codes 45 and 46, nearer 45
LOCK_CODE = 45


def ideal_blocks(threshold=0.0):
    master = INSERTION + STEP * np.arange(model.MASTER_CODES) - 0.25 * STEP
    slave = INSERTION / 4 + STEP * np.arange(model.SLAVE_CODES)
    bands = {band: master + 40 * PS * band for band in range(4)}
    return model.Blocks(bands, {band: slave for band in range(4)}, {band: slave + 1 * PS for band in range(4)},
                        threshold, 0.0, 0.0, {"case": "ideal"})


@cocotb.test()
async def locks_at_the_known_code(dut):
    bench = harness.Harness(dut, ideal_blocks(), PERIOD)
    await bench.reset()
    trace = await bench.run(200, until=lambda update: update.locked or update.cal_fail)
    assert trace[-1].locked, f"no lock in {len(trace)} updates"
    assert trace[-1].band == 0
    assert abs(trace[-1].m - LOCK_CODE) <= 1, trace[-1]
    assert [update.state for update in trace[:2]] == [1, 1]
    held = await bench.run(40)
    assert {update.m for update in held} <= {LOCK_CODE - 1, LOCK_CODE, LOCK_CODE + 1}
    assert all(update.locked for update in held)


@cocotb.test()
async def registers_and_standby(dut):
    bench = harness.Harness(dut, ideal_blocks(), PERIOD)
    await bench.reset()
    assert await bench.read(harness.OFFSET) == 8
    await bench.write(harness.OFFSET, 12)
    assert await bench.read(harness.OFFSET) == 12

    await bench.write(harness.RESTORE + 1, 60)
    assert bench.trace[-1].m == 60 and bench.trace[-1].band == 1
    trace = await bench.run(60, until=lambda update: update.locked)
    assert trace[-1].locked and trace[-1].band == 1
    bench.standby(True)
    held = await bench.run(6)
    assert held[-1].gates_off and held[-1].m == trace[-1].m
    assert (await bench.read(harness.STATUS)) & 0x04


@cocotb.test()
async def a_slower_period_moves_the_code_up(dut):
    bench = harness.Harness(dut, ideal_blocks(), PERIOD)
    await bench.reset()
    await bench.write(harness.RESTORE, LOCK_CODE)
    await bench.run(20)
    bench.set_period(PERIOD + 10 * STEP)
    trace = await bench.run(30)
    assert abs(trace[-1].m - (LOCK_CODE + 10)) <= 1
    assert abs(trace[-1].error) <= STEP
