"""Margin scan on model words: a whole map, a scan whose lane clock stops and a scan cut short by a write."""

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from wolim import margin
from wolim.logic_harness import (DEVICE, REG, SCAN_CAUSE, Checks, Lane, best_os, corner_params, read_map,
                                 scan_geometry, scan_result, wait_scan)
from wolim.model.words import WordSource

CTLE = 5
FB = 1
ACQUIRE_UPDATES = 800
SETTLE_UPDATES = 200
STOP_AFTER_UPDATES = 300
ABORT_LIMIT_UPDATES = 2000


async def manual_lane(dut):
    params, _ = corner_params("tt")
    lane = Lane(dut, WordSource(params))
    await lane.start(feed=False)
    trim = best_os(params, CTLE)
    await lane.write("ctle", CTLE)
    await lane.write("fb", FB)
    await lane.write("os", trim)
    await lane.write("control", 1)
    lane.start_source()
    await lane.updates(ACQUIRE_UPDATES)
    return lane, trim


class Watch:
    """Per-update record of the offset code at the pins, the applied offset and the CDR's vote."""

    def __init__(self, dut):
        self.dut = dut
        self.samples = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        cdr = self.dut.lane.u_cdr
        while True:
            await RisingEdge(self.dut.clk_125)
            await Timer(1, unit="ps")
            self.samples.append((int(self.dut.os.value), cdr.applied_offset.value.to_signed(),
                                 cdr.vote.value.to_signed()))

    def stop(self):
        self.task.cancel()

    def votes_while_moved(self, trim):
        """Votes that reached the loop while the offset code or the data clock was moved."""
        return sum(1 for os, applied, vote in self.samples if vote and (os != trim or applied))

    def votes(self):
        return sum(1 for _, _, vote in self.samples if vote)


async def checker_clean(lane, updates):
    """Whether the checker held sync and counted no errors over UPDATES."""
    dut = lane.dut
    start = int(dut.lane.u_prbs.errors.value)
    held = True
    for _ in range(updates // 16):
        await ClockCycles(dut.clk_125, 16)
        held = held and int(dut.lane.u_prbs.in_sync.value) == 1
    return held and int(dut.lane.u_prbs.errors.value) == start


@cocotb.test()
async def scan_nominal_tt(dut):
    checks = Checks(dut, "scan_nominal_tt")
    lane, trim = await manual_lane(dut)
    geometry = scan_geometry(dut)
    watch = Watch(dut)
    checks.check("start acknowledged", await lane.write("scan_control", 1))
    waited = await wait_scan(lane)
    watch.stop()
    result = await scan_result(lane)
    checks.figure("scan_updates", waited)
    checks.check("scan ends within its count of updates", waited is not None, waited)
    checks.check("done, not busy, cause 0 over the port",
                 (result["done"], result["busy"], result["cause"]) == (1, 0, SCAN_CAUSE["none"]), result)
    checks.check("centred on the trimmed code", result["trim"] == trim, f"{result['trim']} against {trim}")
    checks.check("no vote while a point was applied", watch.votes_while_moved(trim) == 0,
                 f"{watch.votes_while_moved(trim)} votes")
    checks.check("the loop relocks between points", watch.votes() > 100, f"{watch.votes()} votes")

    pins = lane.pins_codes()
    checks.check("trimmed code back at the pins", pins["os"] == trim, pins)
    checks.check("phase offset back at 0 over the port", await lane.read_signed("applied_offset") == 0)
    checks.check("data clock back on the edge clock", (pins["edge_code"] - pins["data_code"]) % 32 == 8, pins)
    checks.check("checker clean after the scan", await checker_clean(lane, SETTLE_UPDATES))

    lane.running = False
    data = await read_map(lane, geometry["rows"])
    checks.check("map read over the port", data is not None)
    passes = margin.decode(data or [0] * margin.map_bytes(geometry["rows"]), geometry["rows"])
    centre = geometry["rows"] // 2
    middle = passes[centre - 2:centre + 3, -margin.FIRST_OFFSET - 3:-margin.FIRST_OFFSET + 4]
    width = margin.width_codes(passes)
    checks.figure("width_codes", width)
    checks.figure("height_codes", margin.height_codes(passes, geometry["os_step"]))
    checks.figure("map", ["".join("#" if bit else "." for bit in row) for row in passes[::-1]])
    checks.check("open within 3 codes and 2 rows of the centre", middle.all(), middle.astype(int).tolist())
    # the edge columns lie on or a code inside a crossing, where a clock frozen at the good end of
    # the loop's dither can still pass
    for column, name in ((0, "-8"), (-1, "+7")):
        checks.check(f"closed at {name} codes on two thirds of the rows",
                     passes[:, column].sum() <= geometry["rows"] // 3, passes[:, column].astype(int).tolist())
    checks.check("width of 10 to 15 codes", 10 <= width <= 15, width)
    checks.finish()


@cocotb.test()
async def scan_lane_clock_stopped(dut):
    checks = Checks(dut, "scan_lane_clock_stopped")
    lane, trim = await manual_lane(dut)
    await lane.write("scan_control", 1)
    await lane.updates(STOP_AFTER_UPDATES)
    checks.check("scan running when the clock stops", int(dut.lane.u_margin_scan.busy.value) == 1)
    lane.running = False
    lane.word_clock.cancel()
    dut.clk_word.value = 0
    await lane.ref_cycles(100)
    result = await scan_result(lane)
    status = await lane.read("status")
    checks.check("no-clock cause over the port", result["cause"] == SCAN_CAUSE["no_clock"], result)
    checks.check("done and not busy", (result["done"], result["busy"]) == (1, 0), result)
    checks.check("lane clock alive bit clear", status is not None and (status >> 2) & 1 == 0, status)
    checks.finish()


@cocotb.test()
async def scan_register_write(dut):
    checks = Checks(dut, "scan_register_write")
    lane, trim = await manual_lane(dut)
    scan = dut.lane.u_margin_scan
    await lane.write("scan_control", 1)

    # a write held open until a point stands on a moved code and a moved clock, then its STOP
    await lane.i2c_start()
    await lane.i2c_byte(DEVICE << 1)
    await lane.i2c_byte(REG["kp"])
    await lane.i2c_byte(80)
    for _ in range(ABORT_LIMIT_UPDATES):
        await RisingEdge(dut.clk_125)
        if int(scan.os_moved.value) and dut.lane.u_cdr.applied_offset.value.to_signed() == -8:
            break
    moved_os = int(dut.os.value)
    watch = Watch(dut)
    await lane.i2c_stop()
    waited = await wait_scan(lane, ABORT_LIMIT_UPDATES)
    watch.stop()

    offsets = [applied for _, applied, _ in watch.samples]
    steps = [b - a for a, b in zip(offsets, offsets[1:]) if b != a]
    result = await scan_result(lane)
    checks.check("stopped on a moved point", moved_os != trim and offsets[:1] == [-8], (moved_os, offsets[:1]))
    checks.check("scan ends", waited is not None, waited)
    checks.check("aborted cause over the port", result["cause"] == SCAN_CAUSE["aborted"], result)
    checks.check("done and not busy", (result["done"], result["busy"]) == (1, 0), result)
    checks.check("the write itself is stored", await lane.read("kp") == 80)
    checks.check("trimmed code back at the pins", lane.pins_codes()["os"] == trim, lane.pins_codes())
    checks.check("offset ramps back one code an update", steps == [1] * 8, steps)
    checks.check("phase offset back at 0 over the port", await lane.read_signed("applied_offset") == 0)
    checks.check("no vote before the trimmed code and offset 0 were back", watch.votes_while_moved(trim) == 0,
                 f"{watch.votes_while_moved(trim)} votes")
    await lane.write("kp", 32)
    await lane.updates(SETTLE_UPDATES)
    checks.check("checker clean after the abort", await checker_clean(lane, SETTLE_UPDATES))
    checks.finish()
