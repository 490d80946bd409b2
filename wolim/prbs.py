"""PRBS7 and PRBS15 patterns from Fibonacci LFSRs."""

import numbers

import numpy as np


def _pattern(nbits, seed, degree, tap):
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise TypeError(f"PRBS seed must be an integer, not {seed!r}")
    if not 0 < seed < (1 << degree):
        raise ValueError(f"PRBS{degree} seed {seed:#x} must be nonzero and fit {degree} bits")
    if isinstance(nbits, bool) or not isinstance(nbits, numbers.Integral) or nbits < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {nbits!r}")

    # One period, shifted out from the most significant state bit
    period = (1 << degree) - 1
    mask = period
    state = int(seed)
    bits = np.empty(period, dtype=np.uint8)
    for n in range(period):
        bits[n] = (state >> (degree - 1)) & 1
        feedback = ((state >> (degree - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask

    repeats = -(-int(nbits) // period)
    return np.tile(bits, max(repeats, 1))[: int(nbits)]


def prbs7(nbits, seed=0x7F):
    """NBITS of x^7 + x^6 + 1; the first seven bits are the seed, most significant first."""
    return _pattern(nbits, seed, 7, 6)


def prbs15(nbits, seed=0x7FFF):
    """NBITS of x^15 + x^14 + 1; the first fifteen bits are the seed, most significant first."""
    return _pattern(nbits, seed, 15, 14)
