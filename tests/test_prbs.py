import numpy as np
import pytest

from wolim.prbs import prbs7, prbs15

# PRBS7 from the all-ones seed, worked by hand from b[n] = b[n-6] xor b[n-7]
PRBS7_HEAD = "1111111000000100000110000101"


def as_text(bits):
    return "".join(str(b) for b in bits)


def test_prbs7_first_bits():
    bits = prbs7(len(PRBS7_HEAD))
    assert bits.dtype == np.uint8
    assert as_text(bits) == PRBS7_HEAD


def test_prbs7_period_and_recursion():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    n = np.arange(7, bits.size)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])

    # Every nonzero 7-bit word once a period
    words = {as_text(np.roll(bits[:127], -k)[:7]) for k in range(127)}
    assert len(words) == 127 and "0000000" not in words


def test_prbs7_seed_sets_start():
    bits = prbs7(20, seed=0x41)
    assert as_text(bits[:7]) == "1000001"
    assert not np.array_equal(bits, prbs7(20))


def test_prbs15_first_bits_and_period():
    bits = prbs15(2 * 32767 + 5)
    assert as_text(bits[:31]) == "1" * 15 + "0" * 14 + "10"
    assert np.array_equal(bits[:32767], bits[32767:65534])
    assert int(bits[:32767].sum()) == 16384
    n = np.arange(15, 40000)
    assert np.array_equal(bits[n], bits[n - 14] ^ bits[n - 15])

    # No shorter period
    assert not np.array_equal(bits[:1000], bits[127:1127])


def test_lengths():
    assert prbs7(0).size == 0
    assert prbs7(5).size == 5
    assert prbs15(100).size == 100


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.0, None, True])
def test_prbs7_bad_seed(seed):
    with pytest.raises((ValueError, TypeError)):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("seed", [0, 0x8000])
def test_prbs15_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs15(10, seed=seed)


@pytest.mark.parametrize("nbits", [-1, 2.5, "10"])
def test_bad_length(nbits):
    with pytest.raises(ValueError):
        prbs7(nbits)
