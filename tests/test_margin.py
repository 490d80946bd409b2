"""Margin-scan map decoding, width and height, the model's pass chance, and the slicers the offset code moves."""

import numpy as np
import pytest

import model_synthetic
from wolim import lane, margin
from wolim.model import cdr, load_params
from wolim.model.words import WordSource

PARAMS = load_params(model_synthetic.params())
ROWS = 15
QUIET = {"rj_ps": 0.0, "noise_mv": 0.0}


def encode(passes):
    """Map bytes of a [row, column] pass map, in the scan's order."""
    rows, columns = passes.shape
    data = [0] * ((rows * columns + 7) // 8)
    for column in range(columns):
        for row in range(rows):
            if passes[row, column]:
                point = column * rows + row
                data[point // 8] |= 1 << (point % 8)
    return data


def test_decode_places_each_point():
    data = [0] * 30
    point = 3 * ROWS + 5
    data[point // 8] = 1 << (point % 8)
    passes = margin.decode(data, ROWS)
    assert passes.shape == (ROWS, 16)
    assert list(zip(*np.nonzero(passes))) == [(5, 3)]
    assert data[6] == 0b100


def test_decode_round_trip():
    passes = np.random.default_rng(3).random((ROWS, 16)) > 0.5
    assert np.array_equal(margin.decode(encode(passes), ROWS), passes)


@pytest.mark.parametrize("data", [None, [0] * 29, [0] * 31, [0] * 29 + [256], [0] * 29 + [-1], [0] * 29 + ["7"]])
def test_missing_or_garbled_map_fails(data):
    with pytest.raises(ValueError):
        margin.decode(data, ROWS)


def test_width_on_the_trimmed_row_only():
    passes = np.zeros((ROWS, 16), dtype=bool)
    passes[ROWS // 2, 4:12] = True
    passes[ROWS // 2, 14] = True
    passes[0, :] = True
    assert margin.width_codes(passes) == 9
    chances = np.zeros((ROWS, 16))
    chances[ROWS // 2, 5:11] = 1.0
    chances[ROWS // 2, [4, 11]] = 0.25
    assert margin.width_codes(chances) == pytest.approx(6.5)


def test_height_at_offset_zero_in_dac_codes():
    passes = np.zeros((ROWS, 16), dtype=bool)
    passes[3:11, 8] = True
    passes[:, 7] = True
    assert margin.height_codes(passes, 4) == 32
    assert margin.height_codes(passes, 2) == 16
    with pytest.raises(ValueError):
        margin.height_codes(passes, 0)


def test_row_codes_centre_on_the_trim():
    assert margin.row_codes(31, ROWS, 4) == list(range(3, 60, 4))
    codes = margin.row_codes(10, ROWS, 4)
    assert codes[:6] == [None] * 5 + [2] and codes[7] == 10 and codes[-1] == 38


def test_parities_differ_by_the_duty_error():
    even = load_params(model_synthetic.params(pi_duty_error_ps=0.0))
    skewed = load_params(model_synthetic.params(pi_duty_error_ps=12.0))
    assert np.allclose(margin.sample_phases(even)[:, 1], margin.sample_phases(even)[:, 0])
    lag = (margin.sample_phases(skewed)[:, 1] - margin.sample_phases(skewed)[:, 0]) % 1.0
    assert np.allclose(lag, 12e-12 / lane.UI)


def centred_histogram():
    """All updates at the data code in the middle of the open codes."""
    probability = margin.pass_probability(PARAMS, 5, 1, [32], np.eye(32)[0], 64, offsets=np.arange(32))[0]
    window = [sum(probability[(code + k) % 32] for k in range(-4, 5)) for code in range(32)]
    return np.eye(32)[int(np.argmax(window))]


def test_pass_chance_open_in_the_middle_closed_at_the_edges():
    probability = margin.pass_probability(PARAMS, 5, 1, [32], centred_histogram(), 64)[0]
    assert probability[8] == pytest.approx(1.0, abs=1e-6)
    assert probability[0] < 0.01
    assert 6 <= np.sum(margin.model_passes(probability)) <= 15


def test_pass_chance_follows_the_burst_length():
    # a single code gives exp(-bits BER), so twice the bits squares the chance
    histogram = centred_histogram()
    short = margin.pass_probability(PARAMS, 5, 1, [32], histogram, 32)
    long = margin.pass_probability(PARAMS, 5, 1, [32], histogram, 64)
    assert np.allclose(long, short ** 2, atol=1e-9)
    assert np.any((short > 1e-3) & (short < 0.99))


def test_pass_chance_moves_with_the_phase_offset():
    histogram = centred_histogram()
    later = np.roll(histogram, 1)
    offsets = np.arange(-6, 6)
    base = margin.pass_probability(PARAMS, 5, 1, [32], histogram, 64, offsets=offsets + 1)
    moved = margin.pass_probability(PARAMS, 5, 1, [32], later, 64, offsets=offsets)
    assert np.allclose(base, moved)


def test_pass_chance_falls_as_the_threshold_moves():
    probability = margin.pass_probability(PARAMS, 5, 1, [32, 32 + 20, None], centred_histogram(), 64)
    assert np.all(probability[1] <= probability[0] + 1e-12)
    assert np.sum(probability[1]) < np.sum(probability[0]) - 1
    assert np.all(probability[2] == 0)


def test_pattern_eye_counts_the_pattern_bits():
    # a threshold far above the signal reads every zero wrong, and PRBS7 holds 63 zeros in 127 bits
    _, high = margin.pattern_eye(PARAMS, 5, 1, 1e4)
    _, low = margin.pattern_eye(PARAMS, 5, 1, -1e4)
    assert np.allclose(high, np.log10(63 / 127))
    assert np.allclose(low, np.log10(64 / 127))


def test_pattern_eye_against_the_random_data_eye():
    # the same phases, and PRBS7 lacks the rare patterns that close a random-data eye near its edges
    phase, pattern = margin.pattern_eye(PARAMS, 5, 1, 0.0)
    random_phase, random = cdr.eye_curve(PARAMS, 5, 1, residual_offset_mv=0.0)
    assert np.allclose(phase, random_phase)
    assert np.mean(pattern < -3) > np.mean(random < -3) > 0.5
    assert np.min(pattern) < -12


def test_pass_chance_refuses_bad_inputs():
    with pytest.raises(ValueError):
        margin.pass_probability(PARAMS, 5, 1, [32], np.zeros(32), 64)
    with pytest.raises(ValueError):
        margin.pass_probability(PARAMS, 5, 1, [32], np.ones(31), 64)
    with pytest.raises(ValueError):
        margin.pass_probability(PARAMS, 5, 1, [32], np.ones(32), 0)


def test_offset_code_moves_data_and_edge_slicers_alike():
    # the DAC sits on the first stage, so both slicers of a word see the same threshold
    for os, ones in ((63, 1), (0, 0)):
        source = WordSource(PARAMS, pattern="silent", **QUIET)
        dout, eout = source.next_word(5, 1, os, 0, 10, 18)
        assert dout == eout == (255 if ones else 0)
    fractions = []
    for os in (20, 32, 44):
        source = WordSource(PARAMS, **QUIET)
        data, edge, _ = source.next_bits(5, 1, os, 0, [10] * 512, [18] * 512)
        fractions.append((data.mean(), edge.mean()))
    assert fractions[0][1] < fractions[1][1] < fractions[2][1]
    assert fractions[0][0] <= fractions[1][0] <= fractions[2][0]


def test_bench_prints_the_map_top_row_first():
    from wolim.benches import scan
    passes = np.zeros((3, 16), dtype=bool)
    passes[2, 0] = True
    lines = scan.map_lines(passes, [None, 31, 35], 31)
    assert len(lines) == 4
    assert lines[1].split() == ["#", "+4", "#" + "." * 15]
    assert lines[3].split() == ["#", "clipped", "." * 16]
