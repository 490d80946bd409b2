import numpy as np
import pytest

from wolim import codes
from wolim.measure import pi_step_figures


@pytest.mark.parametrize("code, expected", [
    (0, (1, 1, 0)),
    (3, (1, 1, 3)),
    (8, (0, 1, 8)),
    (12, (0, 1, 4)),
    (15, (0, 1, 1)),
    (16, (0, 0, 0)),
    (21, (0, 0, 5)),
    (24, (1, 0, 8)),
    (31, (1, 0, 1)),
])
def test_pi_controls_table(code, expected):
    assert codes.pi_controls(code) == expected


def ideal_delay_ps(code):
    """Delay of the weighted sum of I = cos(wt) and Q = cos(wt - 90 deg) at 1 GHz."""
    sgn_i, sgn_q, on_q = codes.pi_controls(code)
    weight_i = (codes.PI_CELLS - on_q) * (1 if sgn_i else -1)
    weight_q = on_q * (1 if sgn_q else -1)
    phasor = weight_i - 1j * weight_q
    return np.mod(-np.angle(phasor), 2 * np.pi) / (2 * np.pi) * 1000.0


def test_pi_map_turns_once_in_order():
    delays = np.array([ideal_delay_ps(c) for c in range(32)])
    assert delays[[0, 8, 16, 24]] == pytest.approx([0.0, 250.0, 500.0, 750.0])
    assert np.all(np.diff(delays) > 0)

    # Sinusoids summed with linear weights give uneven but positive steps
    max_step, min_step = pi_step_figures(delays)
    assert max_step == pytest.approx(np.degrees(np.pi / 4 - np.arctan(3 / 5)) / 360 * 1000, abs=0.01)
    assert min_step == pytest.approx(np.degrees(np.arctan(1 / 7)) / 360 * 1000, abs=0.01)


def test_pi_cells_stay_in_range():
    for code in range(32):
        _, _, on_q = codes.pi_controls(code)
        assert 0 <= on_q <= codes.PI_CELLS
        assert sum(codes.thermometer(on_q, codes.PI_CELLS)) == on_q


@pytest.mark.parametrize("code", [-1, 32])
def test_pi_controls_out_of_range(code):
    with pytest.raises(ValueError):
        codes.pi_controls(code)


def test_fractional_pi_code_rejected():
    with pytest.raises((ValueError, TypeError)):
        codes.pi_controls(1.5)


@pytest.mark.parametrize("call", [lambda: codes.ctle_bits(1.5), lambda: codes.thermometer(2.5, 8)])
def test_fractional_count_rejected(call):
    with pytest.raises((ValueError, TypeError)):
        call()


def test_ctle_bits():
    assert codes.ctle_bits(0) == [1, 1, 1, 1, 1, 1]
    assert codes.ctle_bits(2) == [1, 1, 1, 1, 0, 0]
    assert codes.ctle_bits(6) == [0, 0, 0, 0, 0, 0]
    legs = [sum(codes.ctle_bits(c)) for c in range(codes.CTLE_CODES)]
    assert legs == [6, 5, 4, 3, 2, 1, 0]


@pytest.mark.parametrize("code", [-1, 7])
def test_ctle_bits_out_of_range(code):
    with pytest.raises(ValueError):
        codes.ctle_bits(code)


def test_thermometer():
    assert codes.thermometer(3, 8) == [1, 1, 1, 0, 0, 0, 0, 0]
    assert codes.thermometer(0, 4) == [0, 0, 0, 0]
    assert codes.thermometer(4, 4) == [1, 1, 1, 1]
    with pytest.raises(ValueError):
        codes.thermometer(5, 4)
    with pytest.raises(ValueError):
        codes.thermometer(-1, 4)


def test_binary():
    assert codes.binary(5, 6) == [1, 0, 1, 0, 0, 0]
    assert codes.binary(32, 6) == [0, 0, 0, 0, 0, 1]
    assert codes.binary(2, 2) == [0, 1]
    assert codes.binary(63, codes.OS_BITS) == [1] * 6
    with pytest.raises(ValueError):
        codes.binary(64, 6)
    with pytest.raises(ValueError):
        codes.binary(-1, 6)
    with pytest.raises(ValueError):
        codes.binary(4, 2)
