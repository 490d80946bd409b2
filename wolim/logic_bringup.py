"""cocotb test behind wolim.logic.bring_up: one sequencer run on model words."""

import json
import os

import cocotb

from wolim.logic_harness import run_bring_up
from wolim.model.words import WordSource

HOLD_UPDATES = 512


@cocotb.test()
async def bring_up(dut):
    with open(os.environ["BRING_UP_PARAMS"]) as handle:
        params = json.load(handle)
    loss = os.environ.get("BRING_UP_LOSS_DB", "")
    source = WordSource(params, loss_db=float(loss) if loss else None,
                        seed=int(os.environ.get("BRING_UP_SEED", "1")))
    outcome = await run_bring_up(dut, source, hold_updates=HOLD_UPDATES)
    with open(os.environ["BRING_UP_RESULT"], "w") as handle:
        json.dump(outcome, handle)
