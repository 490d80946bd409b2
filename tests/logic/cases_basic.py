"""Reset, register port, interpolator decode, vote pairing and loop latency."""

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from wolim import codes
from wolim.logic_harness import OUTPUTS, REG, WRITABLE, Checks, Lane


def unresolved_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def reset_outputs(dut):
    checks = Checks(dut, "reset_outputs")
    lane = Lane(dut)
    await lane.start(reset_cycles=4)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk_ref, 2)
    checks.check("known during reset", not unresolved_outputs(dut), unresolved_outputs(dut))
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_ref, 20)
    checks.check("known after reset", not unresolved_outputs(dut), unresolved_outputs(dut))
    checks.check("sda released", int(dut.sda_oe.value) == 0)
    checks.finish()


@cocotb.test()
async def reset_without_word_clock(dut):
    checks = Checks(dut, "reset_without_word_clock")
    lane = Lane(dut)
    await lane.start(word_clock=False, reset_cycles=4)
    checks.check("known with clk_word low", not unresolved_outputs(dut), unresolved_outputs(dut))
    await ClockCycles(dut.clk_ref, 50)
    checks.check("still known", not unresolved_outputs(dut), unresolved_outputs(dut))
    checks.finish()


@cocotb.test()
async def register_reset_values(dut):
    checks = Checks(dut, "register_reset_values")
    lane = Lane(dut)
    await lane.start()
    try:
        from wolim.model import cdr as model_cdr
        kp_default, ki_default, origin = model_cdr.KP_DEFAULT, model_cdr.KI_DEFAULT, "wolim.model.cdr"
    except (ImportError, AttributeError):
        kp_default, ki_default, origin = 32, 2, "loop constants of the CDR as agreed (model not built)"
    kp = await lane.read("kp")
    ki = await lane.read("ki")
    checks.check("kp reset value", kp == kp_default, f"{kp} against {kp_default} from {origin}")
    checks.check("ki reset value", ki == ki_default, f"{ki} against {ki_default} from {origin}")
    checks.check("phase offset resets to 0", await lane.read("phase_offset") == 0)
    checks.check("manual mode off", await lane.read("control") == 0)
    checks.finish()


@cocotb.test()
async def register_access(dut):
    checks = Checks(dut, "register_access")
    lane = Lane(dut)
    await lane.start()
    patterns = {"prbs": 0x03, "kp": 0xA5, "ki": 0x5A, "phase_offset": 0xF3}
    for name, value in patterns.items():
        checks.check(f"write {name} acknowledged", await lane.write(name, value))
    for name, value in patterns.items():
        got = await lane.read(name)
        checks.check(f"read back {name}", got == value, f"{got} against {value}")
    burst = await lane.read("prbs", count=7)
    checks.check("burst read", burst == [0x03, 3, 1, 32, 0xA5, 0x5A, 0xF3], burst)
    checks.check("other address not acknowledged", not await lane.write("kp", 1, device=0x2B))
    checks.check("kp untouched by another device", await lane.read("kp") == 0xA5)
    checks.finish()


@cocotb.test()
async def register_garbled(dut):
    checks = Checks(dut, "register_garbled")
    lane = Lane(dut)
    await lane.start()
    before = {name: await lane.read(name) for name in WRITABLE}

    # stop inside the data byte
    await lane.i2c_start()
    await lane.i2c_byte(0x2A << 1)
    await lane.i2c_byte(REG["kp"])
    await lane.i2c_byte(0x11, bits=4)
    await lane.i2c_stop()

    # start inside the data byte
    await lane.i2c_start()
    await lane.i2c_byte(0x2A << 1)
    await lane.i2c_byte(REG["ki"])
    await lane.i2c_byte(0x22, bits=5)
    await lane.i2c_start()
    await lane.i2c_stop()

    # a second data byte
    await lane.i2c_start()
    await lane.i2c_byte(0x2A << 1)
    await lane.i2c_byte(REG["phase_offset"])
    await lane.i2c_byte(0x05)
    second = await lane.i2c_byte(0x06)
    await lane.i2c_stop()
    checks.check("second data byte refused", second is False)

    # another device
    await lane.write("control", 1, device=0x3A)

    after = {name: await lane.read(name) for name in WRITABLE}
    checks.check("no register changed", before == after, f"{before} -> {after}")
    checks.check("a clean write still works", await lane.write("ki", 7) and await lane.read("ki") == 7)
    checks.finish()


@cocotb.test()
async def pi_decode(dut):
    checks = Checks(dut, "pi_decode")
    lane = Lane(dut)
    await lane.start()
    await lane.updates(8)
    wrong = []
    for code in range(codes.PI_CODES):
        await RisingEdge(dut.clk_125)
        dut.lane.u_cdr.phase.value = code * 1024
        await lane.updates(2)
        await Timer(1, unit="ns")
        for name, pins, expected in (("data", ("sgnid", "sgnqd", "td"), code),
                                     ("edge", ("sgnie", "sgnqe", "te"), (code + 8) % 32)):
            sgn_i, sgn_q, cells = codes.pi_controls(expected)
            bits = codes.thermometer(cells, codes.PI_CELLS)
            want = (sgn_i, sgn_q, sum(b << k for k, b in enumerate(bits)))
            got = tuple(int(getattr(dut, pin).value) for pin in pins)
            if got != want:
                wrong.append((name, code, got, want))
    checks.check("32 data and 32 edge codes decode as wolim.codes", not wrong, wrong[:4])
    checks.finish()


async def manual_mode(lane, kp=None):
    await lane.write("control", 1)
    if kp is not None:
        await lane.write("kp", kp)
    await lane.ref_cycles(20)


@cocotb.test()
async def vote_pairing(dut):
    checks = Checks(dut, "vote_pairing")
    lane = Lane(dut)
    await lane.start()
    await manual_mode(lane)
    for name, edges, sign in (("late", 0xAA, -1), ("early", 0x55, 1)):
        dut.dout_direct.value = 0x55
        dut.eout_direct.value = edges
        await lane.updates(4)
        start = int(dut.lane.u_cdr.phase.value)
        votes = []
        for _ in range(16):
            await RisingEdge(dut.clk_125)
            await Timer(1, unit="ps")
            votes.append(dut.lane.u_cdr.vote.value.to_signed())
        moved = (int(dut.lane.u_cdr.phase.value) - start) % 32768
        moved = moved - 32768 if moved >= 16384 else moved
        checks.check(f"edge with the {'next' if sign < 0 else 'earlier'} bit votes {name}",
                     all(v == sign for v in votes), votes)
        checks.check(f"{name} votes move the phase {'down' if sign < 0 else 'up'}",
                     moved * sign > 0, f"moved {moved / 1024:.2f} codes")
    checks.finish()


@cocotb.test()
async def loop_latency(dut):
    checks = Checks(dut, "loop_latency")
    lane = Lane(dut)
    await lane.start()
    await manual_mode(lane, kp=255)
    worst = 0
    for position in (0, 1, 0, 1):
        dut.dout_direct.value = 0
        dut.eout_direct.value = 0
        await lane.updates(6)
        await RisingEdge(dut.clk_125)
        for _ in range(position):
            await FallingEdge(dut.clk_word)
        await FallingEdge(dut.clk_word)
        code = lane.controls()[4]
        dut.dout_direct.value = 0x55
        dut.eout_direct.value = 0x55
        cycles = 0
        while lane.controls()[4] == code and cycles < 10:
            await RisingEdge(dut.clk_125)
            cycles += 1
            await Timer(1, unit="ps")
        worst = max(worst, cycles)
        dut.dout_direct.value = 0
        dut.eout_direct.value = 0
    checks.figure("latency_cycles", worst)
    checks.check("dout change to PI code within 2 clk_125 cycles", worst == 2, f"{worst} cycles")
    checks.finish()
