"""Writes benches/channel.spice, the channel model as a small RLGC ladder and a lossless T line.

The ladder carries the whole loss of the model and the T line its bulk delay. Series branches
hold R0 and an R-L Foster network, shunt branches C, the conductance matching R0 and series R-C
branches, and the values come from a least-squares fit to the model from 10 MHz to 5 GHz.
"""

import pathlib

import numpy as np
from scipy.optimize import nnls

from wolim import channel
from wolim.ngspice import ROOT

GENERATOR = "python3 -m wolim.channel_netlist"
OUTPUT = ROOT / "benches" / "channel.spice"

SECTIONS = 3
LADDER_DELAY_S = 20e-12
FIT_START_HZ = 10e6
FIT_STOP_HZ = 5e9
FIT_POINTS = 241
FIT_PASSES = 2
CORNERS_HZ = np.logspace(6, 11, 8)


def fit_frequencies():
    return np.logspace(np.log10(FIT_START_HZ), np.log10(FIT_STOP_HZ), FIT_POINTS)


def excess_exponent(freq):
    """-ln S21 of the model's lines with the bulk delay taken out, and that S21."""
    lines = channel.s21(freq, coupling=0)
    return delay_free_exponent(lines, freq), lines


def cell_basis(freq, corner_hz):
    ratio = 1j * freq / corner_hz
    return ratio / (1 + ratio)


def solve(freq, target, weight):
    """Non-negative least squares for R0, extra inductance and the Foster cells' resistances."""
    columns = [np.ones_like(freq, dtype=complex), 2j * np.pi * freq]
    columns += [cell_basis(freq, f) for f in CORNERS_HZ]
    basis = np.array(columns).T * weight[:, None]
    matrix = np.vstack([basis.real, basis.imag])
    vector = np.concatenate([(target * weight).real, (target * weight).imag])
    scale = np.abs(matrix).max(axis=0)
    solution, _ = nnls(matrix / scale, vector)
    solution = solution / scale
    cells = [(r, f) for r, f in zip(solution[2:], CORNERS_HZ) if r > 1e-3]
    return solution[0], solution[1], cells


def fit():
    """Fitted ladder of one leg.

    The ladder keeps R = Z0^2 G at every frequency, so it stays matched to 50 ohm however short
    it is, and its propagation exponent is the series impedance over Z0. A first fit matches
    that impedance to Z0 times the model's exponent, weighted by |S21| so that the error is even
    in S21 itself. Two more passes add the lumped ladder's own discretization error back to the
    target, because three sections cannot hold 4 neper of loss at 5 GHz as a smooth line would.
    """
    freq = fit_frequencies()
    z0 = channel.Z_PORT
    exponent, lines = excess_exponent(freq)
    model_exponent = delay_free_exponent(channel.s21(freq), freq)
    target = z0 * exponent
    ladder = Ladder(*solve(freq, target, np.abs(lines)))
    for _ in range(FIT_PASSES):
        target = target + z0 * (model_exponent - delay_free_exponent(ladder.s21(freq), freq))
        ladder = Ladder(*solve(freq, target, np.abs(lines)))
    return ladder


def delay_free_exponent(transfer, freq):
    residual = transfer * np.exp(2j * np.pi * freq * channel.delay())
    return -(np.log(np.abs(residual)) + 1j * np.unwrap(np.angle(residual)))


class Ladder:
    """The fitted ladder of one leg, with its T line and coupling capacitor."""

    def __init__(self, r0, l_extra, cells, sections=SECTIONS, ladder_delay=LADDER_DELAY_S):
        if sections < 1 or ladder_delay <= 0 or r0 < 0 or l_extra < 0:
            raise ValueError("ladder needs sections, a positive delay and non-negative values")
        self.z0 = channel.Z_PORT
        self.r0 = r0
        self.inductance = ladder_delay * self.z0 + l_extra
        self.capacitance = ladder_delay / self.z0 + l_extra / self.z0 ** 2
        self.cells = [(r, r / (2 * np.pi * f)) for r, f in cells]
        self.sections = sections
        self.line_delay = channel.delay() - ladder_delay
        if self.line_delay <= 0:
            raise ValueError("ladder delay exceeds the channel's")

    def series_shares(self):
        inner = [1 / self.sections] * (self.sections - 1)
        return [0.5 / self.sections] + inner + [0.5 / self.sections]

    def series_impedance(self, freq, share):
        omega = 2 * np.pi * freq
        z = self.r0 * share + 1j * omega * self.inductance * share
        for r, l in self.cells:
            z = z + 1 / (1 / (r * share) + 1 / (1j * omega * l * share))
        return z

    def shunt_admittance(self, freq, share):
        # dual of the series branch: G = R0 / Z0^2, and R' = Z0^2 / R, C' = L / Z0^2 for each cell
        omega = 2 * np.pi * freq
        y = self.r0 * share / self.z0 ** 2 + 1j * omega * self.capacitance * share
        for r, l in self.cells:
            y = y + 1 / (self.z0 ** 2 / (r * share) + 1 / (1j * omega * l * share / self.z0 ** 2))
        return y

    def abcd(self, freq):
        one = np.ones_like(freq, dtype=complex)
        zero = 0 * one
        matrices = []
        for k, share in enumerate(self.series_shares()):
            if k:
                y = self.shunt_admittance(freq, 1 / self.sections)
                matrices.append(np.array([[one, zero], [y, one]]))
            z = self.series_impedance(freq, share)
            matrices.append(np.array([[one, z], [zero, one]]))
        theta = 2 * np.pi * freq * self.line_delay
        matrices.append(np.array([[np.cos(theta) * one, 1j * self.z0 * np.sin(theta)],
                                  [1j * np.sin(theta) / self.z0, np.cos(theta) * one]]))
        matrices.append(channel.series_capacitor_abcd(freq, channel.COUPLING_F))
        return channel.cascade(matrices)

    def s21(self, freq):
        return channel.s21_from_abcd(self.abcd(channel.check_freq(freq)))


def number(value):
    return f"{value:.6g}"


def leg_lines(ladder, leg, inp, out):
    lines = [f"* leg {leg}"]
    node = inp
    shunt_index = 0
    shares = ladder.series_shares()
    for k, share in enumerate(shares):
        if k:
            shunt_index += 1
            y_share = 1 / ladder.sections
            lines.append(f"C{leg}s{shunt_index} {node} 0 {number(ladder.capacitance * y_share)}")
            if ladder.r0 > 0:
                lines.append(f"R{leg}g{shunt_index} {node} 0 "
                             f"{number(ladder.z0 ** 2 / (ladder.r0 * y_share))}")
            for j, (r, l) in enumerate(ladder.cells):
                mid = f"{leg}d{shunt_index}_{j}"
                lines.append(f"R{leg}d{shunt_index}_{j} {node} {mid} "
                             f"{number(ladder.z0 ** 2 / (r * y_share))}")
                lines.append(f"C{leg}d{shunt_index}_{j} {mid} 0 "
                             f"{number(l * y_share / ladder.z0 ** 2)}")
        lines.append(f"R{leg}{k} {node} {leg}{k}_0 {number(ladder.r0 * share)}")
        for j, (r, l) in enumerate(ladder.cells):
            a, b = f"{leg}{k}_{j}", f"{leg}{k}_{j + 1}"
            lines.append(f"R{leg}{k}_{j} {a} {b} {number(r * share)}")
            lines.append(f"L{leg}{k}_{j} {a} {b} {number(l * share)}")
        end = f"{leg}m{k}" if k < len(shares) - 1 else f"{leg}t"
        lines.append(f"L{leg}{k} {leg}{k}_{len(ladder.cells)} {end} {number(ladder.inductance * share)}")
        node = end
    lines.append(f"T{leg} {leg}t 0 {leg}c 0 z0={number(ladder.z0)} td={number(ladder.line_delay)} rel=10")
    lines.append(f"C{leg}ac {leg}c {out} {number(channel.COUPLING_F)}")
    return lines


def netlist_text(ladder):
    lines = [
        f"* generated by {GENERATOR}",
        "* board channel, one uncoupled 50 ohm line a leg",
        f"* loss {channel.loss_db(channel.REFERENCE_HZ):.2f} dB at 1 GHz, "
        f"delay {channel.delay() * 1e9:.4f} ns (model)",
        ".subckt channel inp inn outp outn",
    ]
    lines += leg_lines(ladder, "p", "inp", "outp")
    lines += leg_lines(ladder, "n", "inn", "outn")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write(path=OUTPUT):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(fit()))
    return path


def main():
    write()


if __name__ == "__main__":
    main()
