"""Clock recovery on model words: lock, frequency offset with jitter, phase offsets and the checker."""

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from wolim import prbs
from wolim.logic_harness import Checks, Lane, Recorder, best_os, corner_params
from wolim.model.words import WordSource

CTLE = 5
FB = 1
ACQUIRE_UPDATES = 800
MEASURE_UPDATES = 1000
PPM_UPDATES = 24000


async def manual_lane(dut, **source_options):
    params, _ = corner_params("tt")
    lane = Lane(dut, WordSource(params, **source_options), Recorder(dut))
    await lane.start(feed=False)
    await lane.write("ctle", CTLE)
    await lane.write("fb", FB)
    await lane.write("os", best_os(params, CTLE))
    await lane.write("control", 1)
    lane.start_source()
    return lane


async def error_count(lane, updates):
    """Checker errors over UPDATES after a clear, and whether sync held throughout."""
    dut = lane.dut
    await RisingEdge(dut.clk_125)
    start = int(dut.lane.u_prbs.errors.value)
    held = True
    for _ in range(updates // 16):
        await ClockCycles(dut.clk_125, 16)
        held = held and int(dut.lane.u_prbs.in_sync.value) == 1
    return int(dut.lane.u_prbs.errors.value) - start, held


async def lock_from(dut, shift):
    """Lock again after the phase is thrown SHIFT codes away from a locked centre (16 codes a UI)."""
    checks = Checks(dut, f"lock_phase_{shift}")
    lane = await manual_lane(dut)
    await lane.updates(ACQUIRE_UPDATES)
    await RisingEdge(dut.clk_125)
    centre = int(dut.lane.u_cdr.phase.value) / 1024
    dut.lane.u_cdr.phase.value = int((centre + shift) * 1024) % 32768
    await lane.updates(ACQUIRE_UPDATES)
    trace = lane.recorder.phase[-ACQUIRE_UPDATES:]
    final = trace[-1]
    away = [k for k, phase in enumerate(trace) if abs((phase - final + 8) % 16 - 8) > 2]
    settled = away[-1] + 1 if away else 0
    errors, held = await error_count(lane, MEASURE_UPDATES)
    checks.figure("lock_updates", settled)
    checks.check("phase settles", settled < ACQUIRE_UPDATES // 2, f"within 2 codes after {settled} updates")
    checks.check("lock detector set", int(dut.lane.u_cdr.locked.value) == 1)
    checks.check("checker holds sync", held)
    checks.check("no checker errors", errors == 0, f"{errors} errors in {16 * MEASURE_UPDATES} bits")
    checks.check("word controls decode", lane.bad_controls == 0, lane.bad_controls)
    checks.finish()


@cocotb.test()
async def lock_phase_2(dut):
    await lock_from(dut, 2)


@cocotb.test()
async def lock_phase_6(dut):
    await lock_from(dut, 6)


@cocotb.test()
async def lock_phase_10(dut):
    await lock_from(dut, 10)


@cocotb.test()
async def lock_phase_14(dut):
    await lock_from(dut, 14)


async def lock_with_offset(dut, ppm):
    case = f"lock_ppm_{'plus' if ppm > 0 else 'minus'}_200_sj"
    checks = Checks(dut, case)
    lane = await manual_lane(dut, ppm=ppm, sj_uipp=0.4, sj_hz=1e6)

    # the integral must pull in from zero with the reset gains, not from a value left by bring-up
    start = dut.lane.u_cdr.freq.value.to_signed()
    checks.check("integral starts from zero", start == 0, start)
    await lane.updates(PPM_UPDATES)
    errors, held = await error_count(lane, MEASURE_UPDATES)
    samples = lane.recorder.freqs[-MEASURE_UPDATES:]
    freq = sum(samples) / len(samples) / 65536.0

    # 16 UI an update and 16 codes a UI, and a longer sampling period needs a falling code
    expected = -ppm * 1e-6 * 16 * 16
    checks.figure("freq_codes_per_update", freq)
    checks.check("integral tracks the offset", abs(freq - expected) < 0.2 * abs(expected),
                 f"{freq:.4f} code/update against {expected:.4f}")
    checks.check("checker holds sync", held)
    checks.check("no checker errors", errors == 0, f"{errors} errors in {16 * MEASURE_UPDATES} bits")
    checks.finish()
    return freq


@cocotb.test()
async def lock_ppm_plus_200_sj(dut):
    await lock_with_offset(dut, 200.0)


@cocotb.test()
async def lock_ppm_minus_200_sj(dut):
    await lock_with_offset(dut, -200.0)


@cocotb.test()
async def phase_offset_scan(dut):
    checks = Checks(dut, "phase_offset_scan")
    lane = await manual_lane(dut)
    recorder = lane.recorder
    await lane.updates(ACQUIRE_UPDATES)
    wrong = []
    for value in range(-16, 16):
        await lane.write("phase_offset", value & 0xFF)
        await lane.updates(24)
        if value in (-16, -9, 8, 15):
            applied = await lane.read_signed("applied_offset")
        else:
            applied = dut.lane.u_cdr.applied_offset.value.to_signed()
        if applied != min(max(value, -8), 7):
            wrong.append((value, applied))
    await lane.write("phase_offset", 0)
    await lane.updates(24)
    checks.check("applied offset saturates at -8..+7", not wrong, wrong)
    checks.check("integral frozen while an offset is applied", recorder.freq_moves_while_offset == 0,
                 f"{recorder.freq_moves_while_offset} updates moved it")
    checks.check("back at 0", await lane.read_signed("applied_offset") == 0)
    checks.finish()


@cocotb.test()
async def phase_offset_ramp(dut):
    checks = Checks(dut, "phase_offset_ramp")
    lane = await manual_lane(dut)
    await lane.updates(ACQUIRE_UPDATES)
    trace = []
    mismatched = 0

    async def watch():
        nonlocal mismatched
        while True:
            await RisingEdge(dut.clk_125)
            await Timer(1, unit="ps")
            applied = dut.lane.u_cdr.applied_offset.value.to_signed()
            now = lane.controls()
            if now is None or (now[4] - now[5] + 8 - applied) % 32:
                mismatched += 1
            trace.append(applied)

    watcher = cocotb.start_soon(watch())
    for target in (7, 0, -8, 0):
        trace.clear()
        await lane.write("phase_offset", target & 0xFF)
        await lane.updates(24)
        moves = [b - a for a, b in zip(trace, trace[1:]) if b != a]
        steps = len(moves)
        checks.check(f"ramp to {target} one code an update",
                     all(abs(m) == 1 for m in moves) and trace[-1] == target
                     and steps == abs(target - (trace[0])), f"{trace[:1]} then {moves}")
        changes = [k for k in range(1, len(trace)) if trace[k] != trace[k - 1]]
        checks.check(f"ramp to {target} without pause",
                     not changes or changes[-1] - changes[0] == len(changes) - 1, changes)
    watcher.cancel()
    checks.check("data code equals edge code - 8 + applied offset", mismatched == 0, mismatched)
    checks.finish()


def generator_check(words, long_pattern, invert):
    bits = []
    for word in words:
        bits.extend((word >> j) & 1 for j in range(16))
    reference = prbs.prbs15(32767) if long_pattern else prbs.prbs7(127)
    reference = list(reference ^ int(invert))
    text = "".join(map(str, reference * 2))
    return "".join(map(str, bits[:200])) in text


async def pattern_case(dut, name, pattern, invert):
    checks = Checks(dut, name)
    lane = await manual_lane(dut, pattern=pattern, invert=invert)
    long_pattern = pattern == "prbs15"
    await lane.write("prbs", int(long_pattern) | (int(invert) << 1))
    await lane.updates(ACQUIRE_UPDATES)
    errors, held = await error_count(lane, MEASURE_UPDATES)
    checks.check("checker in sync with the polarity bit", held)
    checks.check("no checker errors", errors == 0, errors)
    words = []
    for _ in range(16):
        await RisingEdge(dut.clk_125)
        await Timer(1, unit="ps")
        words.append(int(dut.pattern.value))
    checks.check("generator sends the pattern", generator_check(words, long_pattern, invert))
    await lane.write("prbs", int(long_pattern) | (int(not invert) << 1))
    await lane.updates(200)
    errors, held = await error_count(lane, 64)
    checks.check("wrong polarity loses sync", not held or errors > 0, f"held {held}, {errors} errors")
    checks.finish()


@cocotb.test()
async def prbs7_true(dut):
    await pattern_case(dut, "prbs7_true", "prbs7", False)


@cocotb.test()
async def prbs7_inverted(dut):
    await pattern_case(dut, "prbs7_inverted", "prbs7", True)


@cocotb.test()
async def prbs15_true(dut):
    await pattern_case(dut, "prbs15_true", "prbs15", False)


@cocotb.test()
async def prbs15_inverted(dut):
    await pattern_case(dut, "prbs15_inverted", "prbs15", True)
