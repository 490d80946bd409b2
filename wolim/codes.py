"""Control words of the phase interpolators, CTLE and limiting amplifier."""

import numbers

PI_CODES = 32
PI_CELLS = 8


def whole(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} {value!r} is not a whole number")
    return int(value)


def pi_controls(code):
    """Return (sgn_i, sgn_q, cells on Q) for interpolator code 0..31.

    Code c = 8q + k. The number of unit cells on the Q pair is k for even q
    and 8 - k for odd q, and the signs run (+,+), (-,+), (-,-), (+,-).
    A sign of 1 passes the clock straight, 0 inverts it.
    """
    code = whole(code, "interpolator code")
    if not 0 <= code < PI_CODES:
        raise ValueError(f"interpolator code {code} out of range")
    quadrant, step = divmod(code, PI_CELLS)
    on_q = step if quadrant % 2 == 0 else PI_CELLS - step
    sgn_i, sgn_q = ((1, 1), (0, 1), (0, 0), (1, 0))[quadrant]
    return sgn_i, sgn_q, on_q


def thermometer(count, width):
    """Bits t[0..width-1], the lowest COUNT of them set."""
    count = whole(count, "thermometer count")
    if not 0 <= count <= width:
        raise ValueError(f"thermometer count {count} outside 0..{width}")
    return [1 if k < count else 0 for k in range(width)]


def binary(value, width):
    """Bits b[0..width-1] of VALUE, least significant first."""
    value = whole(value, "code")
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width)]


CTLE_CODES = 7
CTLE_LEGS = 6
FB_CODES = 4
OS_BITS = 6


def ctle_bits(code):
    """Switch-leg enables ctle[0..5] for CTLE code 0..6.

    Every leg that conducts lowers the degeneration resistance, which raises the
    DC gain and lowers the boost, so code k turns 6 - k legs on and the boost
    rises with the code.
    """
    code = whole(code, "CTLE code")
    if not 0 <= code < CTLE_CODES:
        raise ValueError(f"CTLE code {code} out of range")
    return thermometer(CTLE_LEGS - code, CTLE_LEGS)
