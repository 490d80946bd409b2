"""cocotb test behind wolim.logic.margin_scan: a bring-up on model words, then one margin scan."""

import json
import os

import cocotb

from wolim.logic_harness import read_map, run_bring_up, scan_geometry, scan_result, wait_scan
from wolim.model.words import WordSource


@cocotb.test()
async def margin_scan(dut):
    with open(os.environ["SCAN_PARAMS"]) as handle:
        params = json.load(handle)
    source = WordSource(params, seed=int(os.environ.get("SCAN_SEED", "1")))
    outcome = await run_bring_up(dut, source, keep_running=True)
    lane = outcome.pop("lane")
    result = {"ready": outcome["ready"], "bring_up_cause": outcome["cause"], "codes": outcome["codes"],
              "bring_up_updates": outcome["updates"], "geometry": scan_geometry(dut)}
    if outcome["ready"]:
        started = lane.updates_run
        result["started"] = await lane.write("scan_control", 1)
        result["waited"] = await wait_scan(lane)
        result["scan_updates"] = lane.updates_run - started
        result.update(await scan_result(lane))
        result["codes_after"] = lane.pins_codes()

        # the map is static now, so the words need not be made while the bus reads it
        lane.running = False
        result["map"] = await read_map(lane, result["geometry"]["rows"])
    lane.stop()
    with open(os.environ["SCAN_RESULT"], "w") as handle:
        json.dump(result, handle)
