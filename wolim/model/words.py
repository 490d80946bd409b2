"""Slicer decisions word by word, with the lane's pairing of data and edge bits."""

import numpy as np

from wolim import channel, prbs, stimulus
from wolim.model import frontend, load_params, pulse

UI = stimulus.UI
WORD_BITS = stimulus.WORD_BITS
PHASE_STEPS = 256
TAIL_SHARE = 2e-4
MAX_TAPS = 192
NORMAL_BLOCK = 1 << 16
RAMP_BITS = 1 << 10
WEIGHTS = 1 << np.arange(WORD_BITS)
CODES = 32
PATTERNS = ("prbs7", "prbs15", "silent")

# Peak of the live far end at the pins with cal asserted, from the offset bench at tt on the extracted
# CTLE (779 to 863 uV over its 30 samples in the v1.0 results)
CAL_LEAK_MV = 0.8


class WordSource:
    """dout and eout words of the four slicers, as the demultiplexers hand them to the logic.

    Bit j of dout is the j-th data sample in time and eout bit j the edge sample after it, so
    eout[7] lies between dout[7] and the next word's dout[0]. Each decision is the sign of the
    pin-referred linear signal at the limiter input (the LA's own delay and bandwidth included),
    plus the chain offset, the offset DAC, INPUT_OFFSET_MV and Gaussian noise. NOISE_MV is white
    pin noise over frontend.NOISE_BAND_HZ passed through the CTLE and the LA's linear part.
    PPM, SJ and RJ act on the sampling clock, and a positive PPM makes its period longer.
    With cal asserted the far end still leaks through the open switches: the slicers then see the
    same pin-referred signal scaled so that its largest pulse peaks at CAL_LEAK_MV.
    """

    def __init__(self, params, *, loss_db=None, ppm=0.0, sj_uipp=0.0, sj_hz=1e6, rj_ps=3.0,
                 noise_mv=2.0, pattern="prbs7", invert=False, input_offset_mv=0.0, cal_leak_mv=CAL_LEAK_MV,
                 seed=1):
        self.params = load_params(params)
        self.sections = channel.SECTIONS if loss_db is None else channel.scaled_to_loss(loss_db)
        if pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
        for name, value in (("ppm", ppm), ("sj_uipp", sj_uipp), ("sj_hz", sj_hz), ("rj_ps", rj_ps),
                            ("noise_mv", noise_mv), ("input_offset_mv", input_offset_mv),
                            ("cal_leak_mv", cal_leak_mv)):
            if not np.isfinite(value):
                raise ValueError(f"{name} must be finite")
        if sj_uipp < 0 or sj_hz <= 0 or rj_ps < 0 or noise_mv < 0 or cal_leak_mv < 0:
            raise ValueError("sj_uipp, rj_ps, noise_mv and cal_leak_mv must not be negative, and sj_hz must be positive")

        if pattern == "prbs7":
            bits = prbs.prbs7(127, seed=stimulus.PRBS_SEED)
        elif pattern == "prbs15":
            bits = prbs.prbs15(32767, seed=stimulus.PRBS_SEED)
        else:
            bits = np.zeros(1, dtype=np.uint8)
        levels = 2.0 * bits - 1.0
        if pattern == "silent":
            levels = 0.0 * levels
        self.levels = -levels if invert else levels
        self.period = self.levels.size

        self.ppm = float(ppm)
        self.sj_amplitude_s = sj_uipp * UI / 2
        self.sj_hz = float(sj_hz)
        self.rj_s = rj_ps * 1e-12
        self.noise_mv = float(noise_mv)
        self.input_offset_mv = float(input_offset_mv)
        self.cal_leak_mv = float(cal_leak_mv)
        self.rng = np.random.default_rng(seed)
        self.bit = 0
        self._tables = {}
        self._windows = {}
        self._normals = np.empty(0)
        self._drawn = 0
        self.ramp = np.arange(RAMP_BITS)
        self.code_position = None

        # the odd bits are sampled on the falling clock edges, which we take to lag by the worst duty error
        self.duty_s = self.params["pi_duty_error_ps"] * 1e-12

        edge = stimulus.CLOCK_EDGE_20_80 / 0.6
        self.data_clock = edge / 2 + self.params["pi_delay_ps"] * 1e-12
        self.edge_clock = edge / 2 + self.params["pi_edge_delay_ps"] * 1e-12

    # Per-(ctle, fb) precompute

    def table(self, ctle, fb):
        """(rows, first tap, noise mV, offset mV, pulse peak mV) for CTLE code CTLE and feedback code FB.

        Row i holds the pulse at m UI + i UI / PHASE_STEPS for the taps m from the first tap on,
        last tap first, so that a row lines up with a window of the pattern in time order.
        """
        key = (ctle, fb)
        if key not in self._tables:
            time, volts = pulse.pulse_response(self.params, ctle, fb, self.sections, pins=True)
            volts = volts * 1e3
            peak = np.max(np.abs(volts))
            above = np.flatnonzero(np.abs(volts) > TAIL_SHARE * peak)
            first = int(np.floor(time[above[0]] / UI)) - 1
            last = int(np.ceil(time[above[-1]] / UI)) + 1
            taps = np.arange(first, min(last, first + MAX_TAPS))
            phase = (np.arange(PHASE_STEPS + 1) + 0.5) / PHASE_STEPS * UI
            rows = np.interp(taps[None, ::-1] * UI + phase[:, None], time, volts)
            noise = frontend.noise_pins_mv(self.params, ctle, fb, noise_mv=self.noise_mv) if self.noise_mv else 0.0
            self._tables[key] = (rows, first, noise, frontend.chain_offset_pins_mv(self.params, ctle), peak)
        return self._tables[key]

    def windows(self, taps):
        """Pattern windows of TAPS levels in time order, window s ending with bit s (modulo the period)."""
        if taps not in self._windows:
            extended = self.levels[(np.arange(self.period + taps - 1) - (taps - 1)) % self.period]
            self._windows[taps] = np.lib.stride_tricks.sliding_window_view(extended, taps)
        return self._windows[taps]

    def gaussian(self, count):
        """COUNT standard normal numbers, drawn from the seeded generator in blocks."""
        if self._drawn + count > self._normals.size:
            self._normals = self.rng.standard_normal(NORMAL_BLOCK)
            self._drawn = 0
        values = self._normals[self._drawn:self._drawn + count]
        self._drawn += count
        return values

    # Decisions

    def clock_times(self, count):
        """Nominal sample instants of the next COUNT bits with ppm, SJ and duty error, before the PI delay."""
        ramp = self.ramp[:count] if count <= RAMP_BITS else np.arange(count)
        nominal = (self.bit + ramp) * UI
        times = nominal * (1 + self.ppm * 1e-6) + self.duty_s * ((self.bit + ramp) % 2)
        if self.sj_amplitude_s:
            times += self.sj_amplitude_s * np.sin(2 * np.pi * self.sj_hz * nominal)
        return times

    def delays(self, data_codes, edge_codes):
        """Data sampling delay after the bit's clock instant and the edge sample's lag behind it, s.

        The data code is followed round the shortest way between steps, and every wrap past code 31
        adds a clock period, so that a step from 31 to 0 moves the clock by one PI step and not
        back by almost a period.
        """
        codes = np.asarray(data_codes)
        if self.code_position is None:
            self.code_position = int(codes.flat[0])
        if codes.ndim == 0:
            self.code_position += (int(codes) - self.code_position + CODES // 2) % CODES - CODES // 2
            wraps = self.code_position // CODES
        else:
            steps = (np.diff(np.append(self.code_position, codes)) + CODES // 2) % CODES - CODES // 2
            positions = self.code_position + np.cumsum(steps)
            self.code_position = int(positions[-1])
            wraps = np.floor_divide(positions, CODES)
        data_clock = self.data_clock[codes] + wraps * stimulus.CLOCK_PERIOD
        lag = np.mod(self.edge_clock[edge_codes] - self.data_clock[codes], stimulus.CLOCK_PERIOD)
        return data_clock + self.params["slicer_sample_delay_ps"] * 1e-12, lag

    def decide(self, ctle, fb, os, cal, count, data_delay, edge_lag):
        """Data and edge decisions of the next COUNT bits (2 COUNT booleans) and the data instants."""
        data_time = self.clock_times(count) + data_delay
        times = np.concatenate((data_time, data_time + edge_lag))
        rows, first, noise, offset, peak = self.table(ctle, fb)
        if self.rj_s:
            times += self.rj_s * self.gaussian(2 * count)

        values = offset + self.params["os_pins_mv"][ctle, os] + self.input_offset_mv
        if not cal or self.cal_leak_mv:
            position = (times - stimulus.LEAD_IN) / UI
            whole = np.floor(position)
            index = ((position - whole) * PHASE_STEPS).astype(np.int64)
            newest = (whole.astype(np.int64) - first) % self.period
            signal = np.einsum("ij,ij->i", rows[index], self.windows(rows.shape[1])[newest])
            values = values + (signal * (self.cal_leak_mv / peak) if cal else signal)
        if noise:
            values = values + noise * self.gaussian(2 * count)
        self.bit += count
        return np.broadcast_to(values > 0, (2 * count,)), data_time

    def next_bits(self, ctle, fb, os, cal, data_codes, edge_codes):
        """(data bits, edge bits, data sample instants without RJ) for the next len(DATA_CODES) bits,
        each sampled with its own codes."""
        count = len(data_codes)
        data_delay, edge_lag = self.delays(np.asarray(data_codes), np.asarray(edge_codes))
        decided, data_time = self.decide(ctle, fb, os, cal, count, data_delay, edge_lag)
        return decided[:count], decided[count:], data_time

    def next_bits_at(self, ctle, fb, os, cal, data_code, edge_code, count):
        """next_bits for COUNT bits that all take the same data and edge code, without the per-bit arrays."""
        data_delay, edge_lag = self.delays(data_code, edge_code)
        decided, data_time = self.decide(ctle, fb, os, cal, count, data_delay, edge_lag)
        return decided[:count], decided[count:], data_time

    def next_word(self, ctle, fb, os, cal, data_code, edge_code):
        """(dout, eout) of the next 4 ns, sampled with the codes given in this call."""
        data_delay, edge_lag = self.delays(data_code, edge_code)
        decided, _ = self.decide(ctle, fb, os, cal, WORD_BITS, data_delay, edge_lag)
        return int(decided[:WORD_BITS] @ WEIGHTS), int(decided[WORD_BITS:] @ WEIGHTS)
