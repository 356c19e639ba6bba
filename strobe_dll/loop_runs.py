"""The loop bench's settling run as a cocotb test on dll_ctrl: the start codes written through RESTORE, then
the loop model's updates until the lock flag rises, and a stretch of held lock."""

import json
import os
from dataclasses import asdict
from pathlib import Path

import cocotb

from strobe_dll import harness, model

SETTLE_LIMIT = 64
HELD_UPDATES = 16
SEED = 1


@cocotb.test()
async def settle_from_start(dut):
    blocks = model.Blocks.load(os.environ["MODEL_BLOCKS"])
    period = float(os.environ["MODEL_PERIOD"])
    band, code = int(os.environ["LOOP_BAND"]), int(os.environ["LOOP_START"])
    bench = harness.Harness(dut, blocks, period, seed=SEED)

    await bench.reset()
    await bench.write(harness.RESTORE + band, code)
    await bench.run(SETTLE_LIMIT, until=lambda update: update.locked or update.cal_fail)
    if bench.trace[-1].locked:
        await bench.run(HELD_UPDATES)

    results = Path(os.environ["MODEL_RESULTS"])
    results.mkdir(parents=True, exist_ok=True)
    (results / "settle.json").write_text(json.dumps([asdict(update) for update in bench.trace]))
