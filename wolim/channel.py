"""Board channel between the optical module and the receiver pads.

Three uniform RLGC sections in cascade (module edge connector, thin coax, FR4 trace) and the
100 nF AC-coupling capacitor at the receiver end, evaluated as ABCD matrices between 50 ohm
ports. Each leg of the differential pair is an identical uncoupled 50 ohm line, so the
differential S21 equals the single-ended one computed here.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

Z_PORT = 50.0
COUPLING_F = 100e-9
REFERENCE_HZ = 1e9
DELAY_REFERENCE_HZ = 5e9

# far-end pulse shared by the model and the channel bench (linear 0-100 % edges)
PULSE_UI_S = 500e-12
PULSE_EDGE_S = 80e-12
PULSE_DELAY_S = 100e-12
PULSE_BAND_HZ = 50e9


@dataclass(frozen=True)
class Section:
    """One uniform line: per-metre R0 (ohm), skin coefficient (ohm per sqrt(Hz)), L (H), C (F) at 1 GHz."""

    name: str
    r0: float
    skin: float
    l: float
    c: float
    tan_delta: float
    length: float

    def __post_init__(self):
        for field in ("r0", "skin", "l", "c", "tan_delta", "length"):
            if getattr(self, field) < 0:
                raise ValueError(f"section {self.name}: negative {field}")
        if self.l <= 0 or self.c <= 0 or self.length <= 0:
            raise ValueError(f"section {self.name}: L, C and length must be positive")

    def series(self, freq):
        # R0 at DC and skin * sqrt(f) above the onset f = R0^2 / (2 skin^2), with the internal
        # reactance that goes with the skin resistance, so the model stays causal
        internal = np.sqrt(self.r0 ** 2 + 2j * self.skin ** 2 * freq)
        return internal + 2j * np.pi * freq * self.l

    def capacitance(self, freq):
        # C falls by the law that keeps tan_delta constant and causal (constant-Q dielectric),
        # about 2.5 % a decade at tan_delta 0.02, anchored at 1 GHz
        return self.c * (freq / REFERENCE_HZ) ** (-2 * np.arctan(self.tan_delta) / np.pi)

    def shunt(self, freq):
        c = self.capacitance(freq)
        g = 2 * np.pi * freq * c * self.tan_delta
        return g + 2j * np.pi * freq * c

    def abcd(self, freq):
        z = self.series(freq)
        y = self.shunt(freq)
        gamma = np.sqrt(z * y)
        z0 = np.sqrt(z / y)
        theta = gamma * self.length
        return np.array([[np.cosh(theta), z0 * np.sinh(theta)],
                         [np.sinh(theta) / z0, np.cosh(theta)]])

    def delay(self, freq=DELAY_REFERENCE_HZ):
        return self.length * np.sqrt(self.l * self.capacitance(freq))


# Per-metre values. Each line is 50 ohm at 1 GHz (sqrt(L/C)).
CONNECTOR = Section("edge connector", r0=2.0, skin=2.0e-3, l=316e-9, c=126.5e-12,
                    tan_delta=0.02, length=0.02)
COAX = Section("thin coax", r0=3.7, skin=1.5e-3, l=241e-9, c=96.6e-12,
               tan_delta=0.0003, length=2.0)
TRACE = Section("FR4 trace", r0=9.85, skin=1.58e-3, l=346e-9, c=138.4e-12,
                tan_delta=0.02, length=0.72)
SECTIONS = (CONNECTOR, COAX, TRACE)


def check_freq(freq):
    freq = np.asarray(freq, dtype=float)
    if np.any(~np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequencies must be positive and finite")
    return freq


def series_capacitor_abcd(freq, capacitance):
    one = np.ones_like(freq, dtype=complex)
    z = 1 / (2j * np.pi * freq * capacitance)
    return np.array([[one, z], [0 * one, one]])


def cascade(matrices):
    total = matrices[0]
    for m in matrices[1:]:
        total = np.einsum("ij...,jk...->ik...", total, m)
    return total


def s21_from_abcd(m, z_port=Z_PORT):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / z_port + c * z_port + d)


def lines_abcd(freq, sections=SECTIONS):
    return cascade([s.abcd(freq) for s in sections])


def s21(freq_hz, sections=SECTIONS, coupling=COUPLING_F):
    """Complex S21 of the channel between 50 ohm ports."""
    freq = check_freq(freq_hz)
    matrices = [s.abcd(freq) for s in sections]
    if coupling:
        matrices.append(series_capacitor_abcd(freq, coupling))
    return s21_from_abcd(cascade(matrices))


def loss_db(freq_hz, sections=SECTIONS, coupling=COUPLING_F):
    """Insertion loss in positive dB."""
    return -20 * np.log10(np.abs(s21(freq_hz, sections, coupling)))


def scaled_to_loss(target_db, sections=SECTIONS, freq_hz=REFERENCE_HZ):
    """The sections with every length scaled by one factor so that the loss at FREQ_HZ is TARGET_DB."""
    if not np.isfinite(target_db) or target_db <= 0:
        raise ValueError(f"target loss {target_db!r} dB must be positive")

    def excess(factor):
        scaled = tuple(replace(s, length=s.length * factor) for s in sections)
        return float(loss_db(freq_hz, scaled)) - target_db

    low, high = 1e-3, 1e2
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError(f"no length scaling reaches {target_db} dB at {freq_hz:g} Hz")
    factor = optimize.brentq(excess, low, high, xtol=1e-9)
    return tuple(replace(s, length=s.length * factor) for s in sections)


def delay(sections=SECTIONS):
    """Bulk delay of the lines, lossless, with C taken at the top of the band."""
    return sum(s.delay() for s in sections)


def pulse_wave(time, ui_s=PULSE_UI_S, edge_s=PULSE_EDGE_S, delay_s=PULSE_DELAY_S):
    """Unit trapezoid of 50 % width UI with linear 0-100 % edges, starting at DELAY."""
    if ui_s <= edge_s or edge_s <= 0:
        raise ValueError("pulse needs 0 < edge < UI")
    t = np.asarray(time, dtype=float) - delay_s
    rise = np.clip(t / edge_s, 0, 1)
    fall = np.clip((t - ui_s) / edge_s, 0, 1)
    return rise - fall


def pulse_response(ui_s, dt_s, edge_s=PULSE_EDGE_S, delay_s=PULSE_DELAY_S, window_s=2e-6,
                   transfer=s21):
    """Received pulse at a 50 ohm load for a unit incident pulse, by inverse FFT of S21.

    Returns (time, response). TRANSFER maps frequencies to S21 (the model's by default). The
    window is long against the channel's delay so that the wrap of the coupling capacitor's
    slow tail stays far below the peak.
    """
    if dt_s <= 0 or window_s <= 0:
        raise ValueError("dt and window must be positive")
    count = int(2 ** np.ceil(np.log2(window_s / dt_s)))
    time = np.arange(count) * dt_s
    spectrum = np.fft.rfft(pulse_wave(time, ui_s, edge_s, delay_s))
    freq = np.fft.rfftfreq(count, dt_s)

    # DC from just above it, since the model has no f = 0, and nothing above 50 GHz, where the
    # channel passes nothing and the line matrices would overflow
    transfer_values = np.zeros(freq.shape, dtype=complex)
    band = (freq > 0) & (freq <= PULSE_BAND_HZ)
    transfer_values[band] = transfer(freq[band])
    transfer_values[0] = transfer(freq[1:2] * 1e-3)[0].real
    return time, np.fft.irfft(spectrum * transfer_values, count)
