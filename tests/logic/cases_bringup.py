"""Sequencer runs on model words: calibration with a live far end, the ways a bring-up fails, and recovery."""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles

from wolim.logic_harness import CAUSE, STATE, WORD_NS, Checks, Lane, best_os, corner_params, run_bring_up
from wolim.model.words import CAL_LEAK_MV, WordSource

SILENT_UPDATES = 30000
CAL_CTLE = 3
CAL_FB = 1
CAL_BITS = 512
LEAK_STEP = 1.25
LEAK_STEPS = 40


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


def cal_sweep_ones(params, leak_mv):
    """Ones fraction of the data slicers at every offset code with cal asserted, on the model alone."""
    source = WordSource(params, cal_leak_mv=leak_mv)
    fractions = []
    for os in range(64):
        data, _, _ = source.next_bits(CAL_CTLE, CAL_FB, os, 1, [0] * CAL_BITS, [8] * CAL_BITS)
        fractions.append(float(np.mean(data)))
    return np.array(fractions)


@cocotb.test()
async def offset_cal_signal_at_input(dut):
    checks = Checks(dut, "offset_cal_signal_at_input")
    params, name = corner_params("tt")

    # raise the leak past the open switches until no code reads below 10 % or above 90 % ones
    leak = CAL_LEAK_MV
    for _ in range(LEAK_STEPS):
        fractions = cal_sweep_ones(params, leak)
        if fractions.min() > 0.1 and fractions.max() < 0.9:
            break
        leak *= LEAK_STEP
    checks.figure("leak_mv", round(leak, 2))
    checks.figure("ones_fraction_codes_0_63", [round(fractions[0], 3), round(fractions[-1], 3)])
    checks.check("a leak keeps every code within 10 to 90 % ones", fractions.min() > 0.1 and fractions.max() < 0.9,
                 f"{leak:.2f} mV: {fractions.min():.3f} to {fractions.max():.3f}")

    # a crossing near code 0 would fail as saturated even without the signal rule
    checks.check("the sweep crosses half well inside the codes", fractions[0] < 0.4 and fractions[-1] > 0.6,
                 f"{fractions[0]:.3f} at code 0, {fractions[-1]:.3f} at code 63")

    outcome = await run_bring_up(dut, WordSource(params, cal_leak_mv=leak), stop_state=STATE["acquire"])
    checks.check("error state", outcome["error"] == 1 and outcome["state"] == STATE["error"], outcome["states"])
    checks.check("signal-at-input cause over the port", outcome["cause"] == CAUSE["cal_signal"], outcome["cause"])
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


RECOVERY_UPDATES = 60000
TRAIN_UPDATES = 1000
MANUAL_UPDATES = 200


async def outcome_after(lane, limit_updates):
    """Updates until ready or error, then ready, error, cause and state over the port."""
    dut = lane.dut
    waited = 0
    while waited < limit_updates and not int(dut.ready.value) and not int(dut.error.value):
        await ClockCycles(dut.clk_125, 16)
        waited += 16
    await lane.ref_cycles(16)
    return {"updates": waited, "ready": int(dut.ready.value), "error": int(dut.error.value),
            "cause": await lane.read("cause"), "state": await lane.read("state"),
            "train_busy": int(dut.lane.u_train.busy.value)}


async def manual_on_and_off(lane):
    await lane.write("control", 1)
    await lane.updates(MANUAL_UPDATES)
    await lane.write("control", 0)


def recovery_checks(checks, outcome):
    checks.figure("outcome", outcome)
    checks.check("reaches ready again", outcome["ready"] == 1, outcome)
    checks.check("no cause code", outcome["cause"] == CAUSE["none"], outcome["cause"])
    checks.check("state ready over the port", outcome["state"] == STATE["ready"], outcome["state"])


@cocotb.test()
async def manual_during_training(dut):
    checks = Checks(dut, "manual_during_training")
    params, name = corner_params("tt")
    entered = await run_bring_up(dut, WordSource(params), stop_state=STATE["train"], keep_running=True)
    lane = entered["lane"]
    await lane.updates(TRAIN_UPDATES)
    checks.check("training under way", int(dut.lane.u_sequencer.state.value) == STATE["train"]
                 and int(dut.lane.u_train.busy.value) == 1, entered["states"])
    await manual_on_and_off(lane)
    recovery_checks(checks, await outcome_after(lane, RECOVERY_UPDATES))
    lane.stop()
    checks.finish()


@cocotb.test()
async def word_clock_stopped_during_training(dut):
    checks = Checks(dut, "word_clock_stopped_during_training")
    params, name = corner_params("tt")
    entered = await run_bring_up(dut, WordSource(params), stop_state=STATE["train"], keep_running=True)
    lane = entered["lane"]
    await lane.updates(TRAIN_UPDATES)
    checks.check("training under way", int(dut.lane.u_sequencer.state.value) == STATE["train"]
                 and int(dut.lane.u_train.busy.value) == 1, entered["states"])

    # stop the lane clock until the watchdog reads no clock, then run it again
    lane.running = False
    lane.word_clock.cancel()
    dut.clk_word.value = 0
    await lane.ref_cycles(100)
    checks.check("no-clock cause while stopped", await lane.read("cause") == CAUSE["no_clock"])
    lane.word_clock = cocotb.start_soon(Clock(dut.clk_word, WORD_NS, unit="ns", impl="gpi").start())
    lane.clocks.append(lane.word_clock)
    lane.start_source()
    await lane.updates(MANUAL_UPDATES)

    await manual_on_and_off(lane)
    recovery_checks(checks, await outcome_after(lane, RECOVERY_UPDATES))
    lane.stop()
    checks.finish()
