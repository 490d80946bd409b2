"""Testbench side of lane_logic under cocotb: clocks, the word loop, the register port and checks."""

import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from wolim import codes, margin

ROOT = Path(__file__).resolve().parent.parent
WORD_NS = 4
REF_NS = 25
DEVICE = 0x2A
HALF_BIT = 4

REG = {
    "control": 0x00, "prbs": 0x01, "ctle": 0x02, "fb": 0x03, "os": 0x04, "kp": 0x05, "ki": 0x06,
    "phase_offset": 0x07, "status": 0x08, "cause": 0x09, "state": 0x0A, "errors_low": 0x0B,
    "errors_high": 0x0C, "applied_offset": 0x0D, "data_code": 0x0E, "train_width": 0x0F,
    "scan_control": 0x10, "scan_status": 0x11, "scan_cause": 0x12, "scan_trim": 0x13,
    "map_pointer": 0x14, "map_data": 0x15,
}
WRITABLE = ("control", "prbs", "ctle", "fb", "os", "kp", "ki", "phase_offset")

CAUSE = {
    "none": 0, "no_clock": 1, "cal_timeout": 2, "offset_range": 3, "cal_signal": 4,
    "no_signal": 5, "no_lock": 6, "no_sync": 7, "train_timeout": 8, "train_fail": 9, "bias_timeout": 10,
}
SCAN_CAUSE = {"none": 0, "no_clock": 1, "aborted": 2, "not_ready": 3, "timeout": 4}
STATE = {
    "bias": 0, "cal": 1, "acquire": 2, "sync": 3, "train": 4, "recal": 5, "reacquire": 6,
    "ready": 7, "error": 8, "manual": 9,
}
OUTPUTS = ("cal", "ctle", "fb", "os", "sgnid", "sgnqd", "td", "sgnie", "sgnqe", "te", "sda_oe",
           "clk_125", "word", "pattern", "ready", "error")

PI_LOOKUP = {}
for _code in range(codes.PI_CODES):
    _sgn_i, _sgn_q, _cells = codes.pi_controls(_code)
    _bits = codes.thermometer(_cells, codes.PI_CELLS)
    PI_LOOKUP[(_sgn_i, _sgn_q, sum(b << k for k, b in enumerate(_bits)))] = _code
CTLE_LOOKUP = {sum(b << k for k, b in enumerate(codes.ctle_bits(c))): c for c in range(codes.CTLE_CODES)}


def load_params(path):
    with open(path) as handle:
        return json.load(handle)


def corner_params(corner):
    """The corner's parameter set, or the synthetic one while the corner has none."""
    path = ROOT / f"tests/cases/params_{corner}.json"
    if path.exists():
        return load_params(path), path.name
    return load_params(ROOT / "tests/cases/params_synthetic.json"), "params_synthetic.json"


def best_os(params, ctle, input_offset_mv=0.0):
    """The offset code that balances the model's chain at CTLE code CTLE."""
    from wolim.model.frontend import chain_offset_pins_mv
    offset = chain_offset_pins_mv(load_model_params(params), ctle) + input_offset_mv
    row = params["os_pins_mv"][ctle]
    return min(range(64), key=lambda k: abs(offset + row[k]))


def load_model_params(params):
    from wolim.model import load_params as model_load_params
    return model_load_params(params)


class Checks:
    """Named pass/fail checks of one case, written out for the bench when the case ends."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.items = []
        self.figures = {}

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.items.append({"name": name, "ok": ok, "detail": str(detail)})
        self.dut._log.info("%s %s %s", "PASS" if ok else "FAIL", name, detail)
        return ok

    def figure(self, name, value):
        self.figures[name] = value

    def finish(self):
        folder = os.environ.get("LOGIC_RESULTS")
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            with open(Path(folder) / f"{self.case}.json", "w") as handle:
                json.dump({"case": self.case, "checks": self.items, "figures": self.figures}, handle)
        failed = [item["name"] for item in self.items if not item["ok"]]
        assert not failed, f"failed checks: {failed}"
        assert self.items, "case made no checks"


WEIGHTS = 1 << np.arange(8)


class Fields:
    """Fields of a packed value, taken from the most significant end."""

    def __init__(self, value, width):
        self.value = value
        self.left = width

    def take(self, width):
        self.left -= width
        return (self.value >> self.left) & ((1 << width) - 1)


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


class Lane:
    def __init__(self, dut, source=None, recorder=None):
        self.dut = dut
        self.core = dut.lane
        self.source = source
        # the model's sixteen-bit call gives the same bits as two next_word calls
        self.pair = getattr(source, "next_bits_at", None)
        self.recorder = recorder
        self.updates_run = 0
        self.bad_controls = 0
        self.sda_master = 1
        self.running = False

    # Clocks and reset
    def stop(self):
        """Stop the clocks and the word feed, so that a later run in the same test starts clean."""
        self.running = False
        for clock in self.clocks:
            clock.cancel()
        self.clocks = []

    def start_source(self):
        """Feed model words from the next clk_125 edge on."""
        self.dut.direct.value = 0
        self.running = True
        cocotb.start_soon(self.update_loop())

    async def start(self, word_clock=True, reset_cycles=10, feed=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.words.value = 0
        dut.direct.value = int(self.source is None)
        dut.dout_direct.value = 0
        dut.eout_direct.value = 0
        dut.scl.value = 1
        dut.sda_in.value = 1
        dut.clk_word.value = 0
        self.clocks = [cocotb.start_soon(Clock(dut.clk_ref, REF_NS, unit="ns", impl="gpi").start())]
        if word_clock:
            self.word_clock = cocotb.start_soon(Clock(dut.clk_word, WORD_NS, unit="ns", impl="gpi").start())
            self.clocks.append(self.word_clock)
        await ClockCycles(dut.clk_ref, reset_cycles)
        dut.rst_n.value = 1
        if word_clock and feed and self.source is not None:
            self.start_source()

    # Codes seen at the pins
    def controls(self):
        """(ctle, fb, os, cal, data code, edge code) from the pins; None for a code outside the maps."""
        try:
            value = int(self.dut.controls.value)
        except ValueError:
            return None
        field = Fields(value, 35)
        cal, ctle, fb, os = field.take(1), field.take(6), field.take(2), field.take(6)
        data = (field.take(1), field.take(1), field.take(8))
        edge = (field.take(1), field.take(1), field.take(8))
        return CTLE_LOOKUP.get(ctle), fb, os, cal, PI_LOOKUP.get(data), PI_LOOKUP.get(edge)

    async def update_loop(self):
        """Both words of the next clk_125 cycle from the codes the last edge set."""
        dut = self.dut
        last = (3, 1, 32, 0, 0, 8)
        await RisingEdge(dut.clk_125)
        await Timer(1, unit="ps")

        # clk_125 runs at a fixed period, so one timer a cycle keeps us just after its edge
        while self.running:
            now = self.controls()
            if now is None or None in now:
                self.bad_controls += 1
                now = last
            last = now
            if self.pair is not None:
                ctle, fb, os, cal, data, edge = now
                dout, eout, _ = self.pair(ctle, fb, os, cal, data, edge, 16)
                first = (int(dout[:8] @ WEIGHTS), int(eout[:8] @ WEIGHTS))
                second = (int(dout[8:] @ WEIGHTS), int(eout[8:] @ WEIGHTS))
            else:
                first = self.source.next_word(*now)
                second = self.source.next_word(*now)
            dut.words.value = first[0] | first[1] << 8 | second[0] << 16 | second[1] << 24
            self.updates_run += 1
            if self.recorder is not None:
                self.recorder.sample()
            await Timer(2 * WORD_NS, unit="ns")

    async def updates(self, count):
        await ClockCycles(self.dut.clk_125, count)

    async def ref_cycles(self, count):
        await ClockCycles(self.dut.clk_ref, count)

    # Register port
    def _drive_sda(self):
        bus = self.sda_master and not int(self.dut.sda_oe.value)
        self.dut.sda_in.value = int(bus)
        return bus

    async def _bit_out(self, bit):
        await self.ref_cycles(HALF_BIT // 2)
        self.sda_master = bit
        self._drive_sda()
        await self.ref_cycles(HALF_BIT // 2)
        self._drive_sda()
        self.dut.scl.value = 1
        await self.ref_cycles(HALF_BIT // 2)
        bus = self._drive_sda()
        await self.ref_cycles(HALF_BIT // 2)
        self.dut.scl.value = 0
        return bus

    async def i2c_start(self):
        await self.ref_cycles(HALF_BIT // 2)
        self.sda_master = 1
        self._drive_sda()
        await self.ref_cycles(HALF_BIT // 2)
        self._drive_sda()
        self.dut.scl.value = 1
        await self.ref_cycles(HALF_BIT)
        self.sda_master = 0
        self._drive_sda()
        await self.ref_cycles(HALF_BIT)
        self.dut.scl.value = 0

    async def i2c_stop(self):
        await self.ref_cycles(HALF_BIT // 2)
        self.sda_master = 0
        self._drive_sda()
        await self.ref_cycles(HALF_BIT // 2)
        self._drive_sda()
        self.dut.scl.value = 1
        await self.ref_cycles(HALF_BIT)
        self.sda_master = 1
        self._drive_sda()
        await self.ref_cycles(HALF_BIT)

    async def i2c_byte(self, value, bits=8):
        for k in range(bits):
            await self._bit_out((value >> (7 - k)) & 1)
        if bits < 8:
            return None
        acked = not await self._bit_out(1)
        return acked

    async def i2c_read_byte(self, ack):
        value = 0
        for _ in range(8):
            value = (value << 1) | int(await self._bit_out(1))
        await self._bit_out(0 if ack else 1)
        return value

    async def write(self, register, value, device=DEVICE):
        register = REG.get(register, register)
        await self.i2c_start()
        acks = [await self.i2c_byte(device << 1)]
        acks.append(await self.i2c_byte(register))
        acks.append(await self.i2c_byte(value & 0xFF))
        await self.i2c_stop()
        return all(acks)

    async def read(self, register, count=1, device=DEVICE):
        register = REG.get(register, register)
        await self.i2c_start()
        ok = await self.i2c_byte(device << 1)
        ok = await self.i2c_byte(register) and ok
        await self.i2c_start()
        ok = await self.i2c_byte((device << 1) | 1) and ok
        values = [await self.i2c_read_byte(k < count - 1) for k in range(count)]
        await self.i2c_stop()
        if not ok:
            return None
        return values[0] if count == 1 else values

    async def read_signed(self, register):
        value = await self.read(register)
        return None if value is None else value - 256 * (value >> 7)

    def pins_codes(self):
        now = self.controls()
        return {"ctle": now[0], "fb": now[1], "os": now[2], "data_code": now[4], "edge_code": now[5]}


class Recorder:
    """Per-update records of the loop and the training results, sampled just after each clk_125 edge."""

    def __init__(self, dut, keep=1024):
        self.dut = dut
        self.freqs = []
        self.keep = keep
        self.phase = []
        self.training = []
        self.freq_moves_while_offset = 0
        self.offset_trace = []
        self.last = None

    def sample(self):
        field = Fields(int(self.dut.monitor.value), 62)
        phase, freq, applied = field.take(15), signed(field.take(20), 20), signed(field.take(4), 4)
        valid = field.take(1)
        self.phase.append(phase / 1024.0)
        if len(self.phase) > 2 * self.keep:
            del self.phase[: self.keep]
        if self.last is not None and self.last[1] != 0 and freq != self.last[0]:
            self.freq_moves_while_offset += 1
        self.last = (freq, applied)
        self.freqs.append(freq)
        self.offset_trace.append(applied)
        if len(self.offset_trace) > 4096:
            del self.offset_trace[:2048]
            del self.freqs[:2048]
        if valid:
            ctle, fb, offset, errors = field.take(3), field.take(2), signed(field.take(4), 4), field.take(13)
            self.training.append({"ctle": ctle, "fb": fb, "offset": offset, "errors": errors})

    def training_table(self, width=4):
        table = {}
        for row in self.training:
            if abs(row["offset"]) == width:
                key = f"{row['ctle']},{row['fb']}"
                table.setdefault(key, {})["plus" if row["offset"] > 0 else "minus"] = row["errors"]
        return table


def training_offset(data_code, edge_code):
    """The training offset that the CDR applies, from the data and edge codes it drives."""
    if not (0 <= data_code < codes.PI_CODES and 0 <= edge_code < codes.PI_CODES):
        raise ValueError(f"PI codes {data_code} and {edge_code} outside 0 to {codes.PI_CODES - 1}")
    half = codes.PI_CODES // 2
    return (data_code - edge_code + codes.PI_CODES // 4 + half) % codes.PI_CODES - half


class ScriptedErrors:
    """Words of SOURCE with data bits flipped at chosen rates while the data clock is moved off centre.

    RATES maps (ctle, fb, width) to flipped bits an update at offsets of +WIDTH and -WIDTH codes. A pair
    named in RATES gets no flips at the widths it does not name, and every other pair gets OTHER at
    every offset but 0, so acquisition, sync and calibration see SOURCE's words unchanged.
    """

    def __init__(self, source, rates, other=0.0):
        for key, rate in list(rates.items()) + [("other", other)]:
            if not (np.isfinite(rate) and 0 <= rate <= 1):
                raise ValueError(f"rate of {key} must lie within 0 and 1 flips an update, not {rate}")
        for key in rates:
            if len(key) != 3 or not 1 <= key[2] <= 8:
                raise ValueError(f"{key} is not a (ctle, fb, width) with width 1 to 8")
        self.source = source
        self.rates = dict(rates)
        self.named = {key[:2] for key in rates}
        self.other = other
        self.owed = 0.0
        self.flipped = {}

    def rate(self, ctle, fb, offset):
        if offset == 0:
            return 0.0
        if (ctle, fb) in self.named:
            return self.rates.get((ctle, fb, abs(offset)), 0.0)
        return self.other

    def next_bits_at(self, ctle, fb, os, cal, data_code, edge_code, count):
        dout, eout, times = self.source.next_bits_at(ctle, fb, os, cal, data_code, edge_code, count)
        offset = training_offset(data_code, edge_code)
        rate = self.rate(ctle, fb, offset)
        if not rate:
            self.owed = 0.0
            return dout, eout, times
        self.owed += rate
        dout = np.array(dout)

        # Only a bit inside a run of three is flipped. That splits the run, so no run grows past the
        # checker's limit, and the CDR's two votes at the new transitions cancel.
        bit = 1
        while self.owed >= 1 and bit < count - 1:
            if dout[bit - 1] == dout[bit] == dout[bit + 1]:
                dout[bit] = not dout[bit]
                self.owed -= 1
                key = (ctle, fb, offset)
                self.flipped[key] = self.flipped.get(key, 0) + 1
                bit += 2
            else:
                bit += 1
        return dout, eout, times


BRING_UP_UPDATES = 80000


async def run_bring_up(dut, source, limit_updates=BRING_UP_UPDATES, hold_updates=0, stop_state=None,
                       keep_running=False):
    """Reset, let the sequencer run on SOURCE until ready or error, and read the outcome.

    With KEEP_RUNNING the clocks and the word feed go on, and the outcome holds the Lane as "lane".
    """
    recorder = Recorder(dut)
    lane = Lane(dut, source, recorder)
    await lane.start()
    states = []
    ever_ready = False
    for _ in range(limit_updates // 16):
        await ClockCycles(dut.clk_125, 16)
        state = int(dut.lane.u_sequencer.state.value)
        if not states or states[-1][0] != state:
            states.append((state, int(dut.lane.u_sequencer.os_hold.value)))
        ever_ready = ever_ready or int(dut.ready.value) == 1
        if int(dut.ready.value) or int(dut.error.value) or state == stop_state:
            break
    if int(dut.ready.value) and hold_updates:
        await ClockCycles(dut.clk_125, hold_updates)
    await lane.ref_cycles(16)
    status = await lane.read("status")
    outcome = {
        "ready": int(dut.ready.value),
        "error": int(dut.error.value),
        "ever_ready": ever_ready,
        "cause": await lane.read("cause"),
        "state": await lane.read("state"),
        "status": status,
        "tie_broken": None if status is None else (status >> 3) & 1,
        "train_width": await lane.read("train_width"),
        "codes": lane.pins_codes(),
        "states": states,
        "phase_trace": recorder.phase[-max(256, hold_updates):],
        "training": recorder.training_table(4),
        "training_rows": recorder.training,
        "bad_controls": lane.bad_controls,
        "updates": lane.updates_run,
    }
    if keep_running:
        outcome["lane"] = lane
    else:
        lane.stop()
    return outcome


# Margin scan

SCAN_UPDATES = 30000
SCAN_POLL = 64


def scan_geometry(dut):
    """The margin scan's counts as elaborated in the design under test."""
    scan = dut.lane.u_margin_scan
    names = ("ROWS", "OS_STEP", "ARRIVAL", "BURST", "RELOCK")
    return {name.lower(): int(getattr(scan, name).value) for name in names}


async def wait_scan(lane, limit_updates=SCAN_UPDATES):
    """Updates until the scan reads as ended on clk_ref, or None after LIMIT_UPDATES.

    We poll the register's source inside the design, because a bus read takes about 140 updates.
    """
    scan = lane.dut.lane.u_margin_scan
    waited = 0
    while waited < limit_updates:
        await ClockCycles(lane.dut.clk_125, SCAN_POLL)
        waited += SCAN_POLL
        if int(scan.done.value) and not int(scan.busy.value):
            return waited
    return None


async def scan_result(lane):
    """Status, cause and trimmed code of the last scan as read over the port."""
    status = await lane.read("scan_status")
    return {
        "status": status,
        "busy": None if status is None else status & 1,
        "done": None if status is None else (status >> 1) & 1,
        "clipped": None if status is None else (status >> 2) & 1,
        "cause": await lane.read("scan_cause"),
        "trim": await lane.read("scan_trim"),
    }


async def read_map(lane, rows):
    """The map bytes of a scan with ROWS rows, read in one burst from the map's data register."""
    count = margin.map_bytes(rows)
    await lane.write("map_pointer", 0)
    values = await lane.read("map_data", count=count)
    return None if values is None else list(values)
