"""Small stand-in for wolim.model.words.WordSource with the same API, used until the model lands."""

import numpy as np

from wolim import channel, prbs

UI_PS = 500.0
STEPS = 32
SPAN_UI = (-4, 60)
WEIGHTS = 1 << np.arange(8)
TAPS = np.arange(SPAN_UI[0] + 1, SPAN_UI[1])


class WordSource:
    def __init__(self, params, *, loss_db=None, ppm=0.0, sj_uipp=0.0, sj_hz=1e6, rj_ps=3.0,
                 noise_mv=2.0, pattern="prbs7", invert=False, input_offset_mv=0.0, seed=1):
        if pattern not in ("prbs7", "prbs15", "silent"):
            raise ValueError(f"unknown pattern {pattern!r}")
        self.params = params
        self.loss_db = loss_db
        self.ppm = ppm
        self.sj_uipp = sj_uipp
        self.sj_hz = sj_hz
        self.rj_ps = rj_ps
        self.noise_mv = noise_mv
        self.silent = pattern == "silent"
        bits = prbs.prbs15(32767) if pattern == "prbs15" else prbs.prbs7(127)
        self.bits = np.where(bits ^ int(invert), 1.0, -1.0)
        self.input_offset_mv = input_offset_mv
        self.random = np.random.default_rng(seed)
        self.word = 0
        self.cache = {}
        self.freq = np.asarray(params["freq_hz"])
        self.pads = np.asarray(params["pads_re"]) + 1j * np.asarray(params["pads_im"])
        self.pi_data = np.asarray(params["pi_delay_ps"])
        self.pi_edge = np.asarray(params["pi_edge_delay_ps"])
        sections = channel.SECTIONS if loss_db is None else channel.scaled_to_loss(loss_db)
        self.sections = sections
        self.reference = None
        self.reference = self.pulse(3, 1)[2]

    def pulse(self, ctle, fb):
        key = (ctle, fb)
        if key in self.cache:
            return self.cache[key]
        p = self.params
        count = STEPS * 512
        dt = UI_PS * 1e-12 / STEPS
        grid = np.fft.rfftfreq(count, dt)
        inside = (grid >= self.freq[0]) & (grid <= self.freq[-1])
        chain = self.pads * (np.asarray(p["ctle_re"][ctle]) + 1j * np.asarray(p["ctle_im"][ctle]))
        chain = chain * (np.asarray(p["la_re"][fb]) + 1j * np.asarray(p["la_im"][fb]))
        gain_dc = abs(chain[0])
        magnitude = np.interp(grid, self.freq, np.abs(chain), right=0.0)
        angle = np.interp(grid, self.freq, np.unwrap(np.angle(chain)))
        response = np.where(inside | (grid < self.freq[0]), magnitude * np.exp(1j * angle), 0)
        response = response * channel.s21(np.maximum(grid, 1.0), self.sections, coupling=None)
        shape = np.sinc(grid * UI_PS * 1e-12) * UI_PS * 1e-12
        wave = np.fft.irfft(response * shape, count) / dt
        peak = int(np.argmax(wave)) if self.reference is None else self.reference
        start = peak + SPAN_UI[0] * STEPS
        table = wave[start:start + (SPAN_UI[1] - SPAN_UI[0]) * STEPS + 1] / gain_dc
        # referred to the pins for a 200 mV source step into the matched channel
        table = 200.0 * table
        chain_1g = np.interp(1e9, self.freq, np.abs(chain)) / gain_dc
        self.cache[key] = (table, max(1.0, chain_1g), peak)
        return self.cache[key]

    def level(self, times_ps, table):
        position = times_ps / (UI_PS / (1 + self.ppm * 1e-6))
        if self.sj_uipp:
            position = position - 0.5 * self.sj_uipp * np.sin(2 * np.pi * self.sj_hz * times_ps * 1e-12)
        if self.rj_ps:
            position = position + self.random.normal(0, self.rj_ps / UI_PS, position.shape)
        current = np.floor(position).astype(int)
        fraction = position - current
        taps = TAPS
        index = ((fraction[:, None] - taps[None, :]) - SPAN_UI[0]) * STEPS
        lower = np.clip(np.floor(index).astype(int), 0, len(table) - 2)
        weight = index - lower
        samples = table[lower] * (1 - weight) + table[lower + 1] * weight
        bits = self.bits[(current[:, None] + taps[None, :]) % len(self.bits)]
        return np.sum(samples * bits, axis=1)

    def next_word(self, ctle, fb, os, cal, data_code, edge_code):
        p = self.params
        table, enhancement, _ = self.pulse(ctle, fb)
        start = self.word * 8 * UI_PS
        self.word += 1
        data_times = start + self.pi_data[data_code] + UI_PS * np.arange(8)
        spacing = (self.pi_edge[edge_code] - self.pi_data[data_code] - 25.0) % UI_PS + 25.0
        times = np.concatenate([data_times, data_times + spacing])
        if cal or self.silent:
            signal = np.zeros(16)
        else:
            signal = self.level(times, table)
        offset = p["offset_pins_mv"] + p["os_pins_mv"][ctle][os] + self.input_offset_mv
        noise = self.random.normal(0, self.noise_mv * enhancement, 16)
        decisions = ((signal + offset + noise) > 0).astype(int)
        return int(decisions[:8] @ WEIGHTS), int(decisions[8:] @ WEIGHTS)
