"""Sequencer runs on model words: training at the corners and over three channels, calibration, failures."""

import cocotb
from cocotb.triggers import ClockCycles

from wolim.logic_harness import CAUSE, STATE, Checks, Lane, corner_params, run_bring_up
from wolim.model.words import WordSource

SILENT_UPDATES = 30000


def ideal_os(params, ctle, extra_mv=0.0):
    row = params["os_pins_mv"][ctle]
    return min(range(64), key=lambda k: abs(params["offset_pins_mv"] + extra_mv + row[k]))


async def training_case(dut, corner):
    checks = Checks(dut, f"training_{corner}")
    params, name = corner_params(corner)
    outcome = await run_bring_up(dut, WordSource(params))
    dut._log.info("params %s, outcome %s", name, {k: outcome[k] for k in ("ready", "cause", "codes", "train_width")})
    checks.figure("params", name)
    checks.figure("codes", outcome["codes"])
    checks.figure("train_width", outcome["train_width"])
    checks.figure("tie_broken", outcome["tie_broken"])
    checks.check("reaches ready", outcome["ready"] == 1, outcome["states"])
    checks.check("no cause code", outcome["cause"] == CAUSE["none"], outcome["cause"])
    checks.check("state ready over the port", outcome["state"] == STATE["ready"], outcome["state"])
    checks.check("all 28 pairs measured at both offsets",
                 len(outcome["training"]) == 28 and all(len(v) == 2 for v in outcome["training"].values()),
                 len(outcome["training"]))
    checks.finish()


@cocotb.test()
async def training_tt(dut):
    await training_case(dut, "tt")


@cocotb.test()
async def training_ss_hot(dut):
    await training_case(dut, "ss_hot")


@cocotb.test()
async def training_ff_cold(dut):
    await training_case(dut, "ff_cold")


@cocotb.test()
async def training_channels(dut):
    checks = Checks(dut, "training_channels")
    params, name = corner_params("tt")
    chosen = {}
    for loss in (8.0, 14.0, 20.0):
        outcome = await run_bring_up(dut, WordSource(params, loss_db=loss))
        chosen[loss] = outcome["codes"]["ctle"] if outcome["ready"] else None
        checks.check(f"{loss:.0f} dB reaches ready", outcome["ready"] == 1,
                     f"cause {outcome['cause']}, codes {outcome['codes']}")
    checks.figure("ctle_by_loss", chosen)
    codes = [chosen[loss] for loss in (8.0, 14.0, 20.0)]
    checks.check("CTLE code does not fall as loss rises",
                 None not in codes and codes[0] <= codes[1] <= codes[2], codes)
    checks.check("8 dB channel does not take the top code", codes[0] is not None and codes[0] < 6, codes)
    checks.finish()


@cocotb.test()
async def offset_cal_live_far_end(dut):
    checks = Checks(dut, "offset_cal_live_far_end")
    params, name = corner_params("tt")
    extra = 12.0
    outcome = await run_bring_up(dut, WordSource(params, input_offset_mv=extra))
    after_cal = [os for state, os in outcome["states"] if state == STATE["acquire"]]
    after_recal = [os for state, os in outcome["states"] if state == STATE["reacquire"]]
    want_first = ideal_os(params, 3, extra)
    checks.check("first calibration ends", bool(after_cal), outcome["states"])
    checks.check("first calibration within one code of the balance", bool(after_cal)
                 and abs(after_cal[0] - want_first) <= 1, f"{after_cal[:1]} against {want_first}")
    checks.check("re-calibration ends", bool(after_recal), outcome["states"])
    if after_recal:
        want = ideal_os(params, outcome["codes"]["ctle"], extra)
        checks.check("re-calibration within one code of the balance at the trained code",
                     abs(after_recal[0] - want) <= 1, f"{after_recal[0]} against {want}")
    checks.check("reaches ready", outcome["ready"] == 1, outcome["cause"])
    checks.finish()


@cocotb.test()
async def offset_beyond_range(dut):
    checks = Checks(dut, "offset_beyond_range")
    params, name = corner_params("tt")
    outcome = await run_bring_up(dut, WordSource(params, input_offset_mv=150.0))
    checks.check("error state", outcome["error"] == 1 and outcome["state"] == STATE["error"], outcome["states"])
    checks.check("offset range cause over the port", outcome["cause"] == CAUSE["offset_range"], outcome["cause"])
    checks.check("never ready", not outcome["ever_ready"])
    checks.check("last good offset code kept", outcome["codes"]["os"] == 32, outcome["codes"])
    checks.finish()


async def silent_case(dut, millivolts):
    checks = Checks(dut, f"silent_far_end_{'minus' if millivolts < 0 else 'plus'}_2mv")
    params, name = corner_params("tt")
    source = WordSource(params, pattern="silent", input_offset_mv=millivolts, noise_mv=0.3)
    outcome = await run_bring_up(dut, source, limit_updates=SILENT_UPDATES)
    checks.figure("cause", outcome["cause"])
    checks.check("error state", outcome["error"] == 1, outcome["states"])
    checks.check("cause says no signal or no pattern",
                 outcome["cause"] in (CAUSE["no_signal"], CAUSE["no_sync"]), outcome["cause"])
    checks.check("never ready", not outcome["ever_ready"])
    checks.finish()


@cocotb.test()
async def silent_far_end_minus_2mv(dut):
    await silent_case(dut, -2.0)


@cocotb.test()
async def silent_far_end_plus_2mv(dut):
    await silent_case(dut, 2.0)


@cocotb.test()
async def lane_clock_stopped(dut):
    checks = Checks(dut, "lane_clock_stopped")
    params, name = corner_params("tt")
    lane = Lane(dut, WordSource(params))
    await lane.start()
    await ClockCycles(dut.clk_125, 1500)
    lane.running = False
    lane.word_clock.cancel()
    dut.clk_word.value = 0
    await lane.ref_cycles(100)
    status = await lane.read("status")
    checks.check("error pin", int(dut.error.value) == 1)
    checks.check("no-clock cause over the port", await lane.read("cause") == CAUSE["no_clock"])
    checks.check("lane clock alive bit clear", status is not None and (status >> 2) & 1 == 0, status)
    checks.check("error bit set", status is not None and (status >> 1) & 1 == 1, status)
    checks.finish()


@cocotb.test()
async def lane_clock_never_started(dut):
    checks = Checks(dut, "lane_clock_never_started")
    lane = Lane(dut)
    await lane.start(word_clock=False)
    await lane.ref_cycles(400)
    checks.check("error pin", int(dut.error.value) == 1)
    checks.check("no-clock cause over the port", await lane.read("cause") == CAUSE["no_clock"])
    checks.check("ready pin low", int(dut.ready.value) == 0)
    checks.finish()
