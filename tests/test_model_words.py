import numpy as np
import pytest

import model_synthetic
from wolim import channel, lane, measure, prbs
from wolim.model import cdr, frontend, load_params
from wolim.model.words import WordSource

PARAMS = load_params(model_synthetic.params())
UI_PS = 500.0
QUIET = {"rj_ps": 0.0, "noise_mv": 0.0}


def centred_code():
    phase, log10_ber = cdr.eye_curve(PARAMS, 5, 1)
    centre = phase[np.argmin(log10_ber)]
    source = WordSource(PARAMS)
    sample, _ = source.delays(np.arange(32), np.arange(32))
    distance = np.abs((sample / lane.UI - centre + 0.5) % 1.0 - 0.5)
    return int(np.argmin(distance))


def run(source, words, code, edge_offset=8, ctle=5, fb=1, os=32, cal=0):
    out = [source.next_word(ctle, fb, os, cal, code, (code + edge_offset) % 32) for _ in range(words)]
    dout = np.array([[(d >> j) & 1 for j in range(8)] for d, _ in out])
    eout = np.array([[(e >> j) & 1 for j in range(8)] for _, e in out])
    return dout, eout


def test_prbs7_comes_through_error_free():
    dout, _ = run(WordSource(PARAMS, **QUIET), 40, centred_code())
    errors, bits = measure.count_errors(dout.reshape(-1), prbs.prbs7(127, seed=lane.PRBS_SEED), periodic=True)
    assert (errors, bits) == (0, 320)


def test_edge_sample_lies_between_its_data_bits():
    code = centred_code()
    dout, eout = run(WordSource(PARAMS, **QUIET), 40, code, edge_offset=12)
    wrong, checked = lane.pairing_errors(dout, eout, follows_next=True)
    assert checked > 100 and wrong == 0
    dout, eout = run(WordSource(PARAMS, **QUIET), 40, code, edge_offset=4)
    wrong, checked = lane.pairing_errors(dout, eout, follows_next=False)
    assert checked > 100 and wrong == 0

    # and the loop's vote on them is late, then early
    late = run(WordSource(PARAMS, **QUIET), 2, code, edge_offset=12)
    early = run(WordSource(PARAMS, **QUIET), 2, code, edge_offset=4)
    assert cdr.vote(late[0].reshape(-1), late[1].reshape(-1), 0, 0) == -1
    assert cdr.vote(early[0].reshape(-1), early[1].reshape(-1), 0, 0) == +1


def test_polarity_inverts_the_words():
    code = centred_code()
    straight, _ = run(WordSource(PARAMS, **QUIET), 20, code)
    inverted, _ = run(WordSource(PARAMS, invert=True, **QUIET), 20, code)
    assert np.array_equal(inverted, 1 - straight)


def test_cal_and_silent_see_only_the_offsets():
    code = centred_code()
    for cal, pattern, leak in ((1, "prbs7", 0.0), (0, "silent", 0.0), (1, "silent", 10.0)):
        quiet = dict(QUIET, pattern=pattern, cal_leak_mv=leak)
        for offset, ones in ((-3.0, 0), (3.0, 1)):
            dout, eout = run(WordSource(PARAMS, input_offset_mv=offset, **quiet), 4, code, cal=cal)
            assert np.all(dout == ones) and np.all(eout == ones)
        dout, _ = run(WordSource(PARAMS, **quiet), 4, code, cal=cal, os=63)
        assert np.all(dout == 1)
        dout, _ = run(WordSource(PARAMS, **quiet), 4, code, cal=cal, os=0)
        assert np.all(dout == 0)


def balancing_offset(ctle=5, os=32):
    return -frontend.chain_offset_pins_mv(PARAMS, ctle) - PARAMS["os_pins_mv"][ctle, os]


def test_cal_leak_is_the_signal_scaled_to_its_peak():
    # with cal, a leak of L mV and a threshold at share * L must read as the live signal does with
    # its threshold at share of the pulse peak, bit for bit
    code = centred_code()
    leak = 10.0
    peak = WordSource(PARAMS).table(5, 1)[4]
    balance = balancing_offset()
    words = []
    for share in (0.0, 0.5, 1.0):
        leaking, _ = run(WordSource(PARAMS, input_offset_mv=balance - share * leak, cal_leak_mv=leak, **QUIET),
                         40, code, cal=1)
        live, _ = run(WordSource(PARAMS, input_offset_mv=balance - share * peak, **QUIET), 40, code)
        assert np.array_equal(leaking, live), share
        words.append(leaking)

    # the leak follows the sent bits, and halving or doubling it would move some bits
    errors, _ = measure.count_errors(words[0].reshape(-1), prbs.prbs7(127, seed=lane.PRBS_SEED), periodic=True)
    assert errors == 0
    assert not np.array_equal(words[1], words[2])


def test_cal_leak_of_the_default_size():
    # 0.8 mV of leak moves a threshold 0.5 mV away on about half of the bits, and not at 2 mV
    code = centred_code()
    balance = balancing_offset()
    for away, lowest, highest in ((0.5, 0.3, 0.7), (2.0, 0.0, 0.0)):
        for sign in (-1, 1):
            dout, _ = run(WordSource(PARAMS, input_offset_mv=balance + sign * away, **QUIET), 40, code, cal=1)
            ones = dout.mean() if sign < 0 else 1.0 - dout.mean()
            assert lowest <= ones <= highest, (away, sign, dout.mean())


def test_noise_splits_a_silent_input_by_its_offset():
    # an offset of minus one sigma reads high on Phi(-1) = 15.9 % of the samples
    sigma = frontend.noise_pins_mv(PARAMS, 5, 1, noise_mv=2.0)
    offset = -frontend.chain_offset_pins_mv(PARAMS, 5) - sigma
    source = WordSource(PARAMS, pattern="silent", noise_mv=2.0, input_offset_mv=offset, seed=3)
    dout, eout = run(source, 400, 0)
    assert dout.mean() == pytest.approx(0.159, abs=0.02)
    assert eout.mean() == pytest.approx(0.159, abs=0.02)


@pytest.mark.parametrize("loss", [8.0, 14.0, 20.0])
def test_channel_scaled_to_a_loss(loss):
    sections = channel.scaled_to_loss(loss)
    assert channel.loss_db(1e9, sections) == pytest.approx(loss, abs=1e-6)
    source = WordSource(PARAMS, loss_db=loss, **QUIET)
    rows = source.table(3, 1)[0]
    assert rows.shape[1] > 8


def test_more_loss_lowers_the_main_cursor():
    peaks = [np.max(WordSource(PARAMS, loss_db=loss).table(3, 1)[0]) for loss in (8.0, 20.0)]
    assert peaks[1] < 0.8 * peaks[0]
    with pytest.raises(ValueError):
        channel.scaled_to_loss(-1.0)


def test_bad_arguments_fail():
    with pytest.raises(ValueError, match="pattern"):
        WordSource(PARAMS, pattern="prbs31")
    with pytest.raises(ValueError, match="cal_leak_mv"):
        WordSource(PARAMS, cal_leak_mv=-1.0)
    with pytest.raises(ValueError, match="cal_leak_mv"):
        WordSource(PARAMS, cal_leak_mv=float("nan"))
    with pytest.raises(ValueError):
        WordSource(PARAMS, rj_ps=-1.0)
    with pytest.raises(ValueError, match="pi_delay_ps"):
        WordSource(model_synthetic.params(pi_delay_ps=[0.0] * 32))


def test_code_wrap_moves_the_clock_by_one_step():
    even = load_params(model_synthetic.params(pi_duty_error_ps=0.0))
    for direction in (+1, -1):
        source = WordSource(even, **QUIET)
        codes = np.repeat([(20 + direction * k) % 32 for k in range(64)], 8)
        _, _, times = source.next_bits(5, 1, 32, 0, codes, (codes + 8) % 32)
        spacing = np.diff(times) / UI_PS * 1e12
        assert np.all(np.abs(spacing - 1.0) < 0.1)
        assert times[-1] - times[0] == pytest.approx((codes.size - 1) * lane.UI + direction * 63.0 / 32 * 1e-9,
                                                     abs=5e-12)

    # and back again lands on the same instant
    source = WordSource(PARAMS, **QUIET)
    first, _ = source.delays(31, 7)
    second, _ = source.delays(0, 8)
    assert second - first == pytest.approx((PARAMS["pi_delay_ps"][0] + 1000 - PARAMS["pi_delay_ps"][31]) * 1e-12)
    third, _ = source.delays(31, 7)
    assert third == pytest.approx(first)


def test_falling_clock_edges_lag_by_the_duty_error():
    source = WordSource(model_synthetic.params(pi_duty_error_ps=12.0), **QUIET)
    _, _, times = source.next_bits(5, 1, 32, 0, [10] * 8, [18] * 8)
    spacing = np.diff(times) * 1e12
    assert np.allclose(spacing, [512.0, 488.0] * 3 + [512.0])


def test_bits_at_one_code_equal_bits_with_a_code_each():
    # the harness's call with one code for all 16 bits must give exactly the bits of the per-bit call
    options = dict(ppm=150.0, sj_uipp=0.3, seed=5)
    each, at_once = WordSource(PARAMS, **options), WordSource(PARAMS, **options)
    for data, edge, cal in ((3, 11, 0), (31, 7, 0), (0, 8, 1), (1, 9, 0), (30, 6, 0)):
        first = each.next_bits(5, 1, 32, cal, [data] * 16, [edge] * 16)
        second = at_once.next_bits_at(5, 1, 32, cal, data, edge, 16)
        for a, b in zip(first, second):
            assert np.array_equal(a, b)
