"""Sequencer runs on model words: calibration with a live far end, and the ways a bring-up fails."""

import cocotb
from cocotb.triggers import ClockCycles

from wolim.logic_harness import CAUSE, STATE, Checks, Lane, best_os, corner_params, run_bring_up
from wolim.model.words import WordSource

SILENT_UPDATES = 30000


@cocotb.test()
async def offset_cal_live_far_end(dut):
    checks = Checks(dut, "offset_cal_live_far_end")
    params, name = corner_params("tt")
    extra = 12.0
    outcome = await run_bring_up(dut, WordSource(params, input_offset_mv=extra), stop_state=STATE["acquire"])
    after_cal = [os for state, os in outcome["states"] if state == STATE["acquire"]]
    want = best_os(params, 3, extra)
    checks.check("calibration ends", bool(after_cal), outcome["states"])
    checks.check("calibration within one code of the balance", bool(after_cal)
                 and abs(after_cal[0] - want) <= 1, f"{after_cal[:1]} against {want}")
    checks.check("no error", outcome["error"] == 0, outcome["cause"])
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
