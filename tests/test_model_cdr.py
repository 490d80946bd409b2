import numpy as np
import pytest

import model_synthetic
from wolim.model import cdr, load_params

PARAMS = load_params(model_synthetic.params())


def test_integer_loop_steps_as_the_rtl():
    loop = cdr.Loop(kp=64, ki=2)
    loop.update(+1)
    assert (loop.phase, loop.freq, loop.code) == (256, 2, 0)
    loop.update(+1)
    assert (loop.phase, loop.code) == (512, 1)

    # wraps below code 0, and a negative freq still moves the phase by its floor
    loop = cdr.Loop(kp=64, ki=2, freq=-1)
    loop.update(-1, offset=0)
    assert loop.freq == -3
    assert loop.phase == (1 << 15) - 256 - 1
    assert loop.code == 0

    # the integral reaches the phase one update after its vote
    loop = cdr.Loop(kp=0, ki=64)
    loop.update(+1)
    assert (loop.phase, loop.freq) == (0, 64)
    loop.update(0)
    assert (loop.phase, loop.freq) == (1, 64)

    # the integral holds while a phase offset is applied
    loop = cdr.Loop(kp=1, ki=5)
    loop.update(+1, offset=3)
    assert (loop.phase, loop.freq) == (4, 0)


def test_code_rounds_at_half_a_code():
    loop = cdr.Loop()
    loop.phase = 511
    assert loop.code == 0
    loop.phase = 512
    assert loop.code == 1
    loop.phase = (31 << 10) + 512
    assert loop.code == 0


def test_votes_early_and_late():
    data = np.array([0, 1, 1, 0] + [0] * 12)
    early = np.array([0, 1, 1, 1] + [0] * 12)     # edge sample equals the bit before it
    late = np.array([1, 1, 0, 0] + [0] * 12)      # edge sample equals the bit after it
    assert cdr.vote(data, early, 0, 0) == +1
    assert cdr.vote(data, late, 0, 0) == -1

    # the pair that straddles two updates counts with the stored bit and edge
    ones = np.ones(16, dtype=int)
    assert cdr.vote(ones, ones, 0, 0) == +1
    assert cdr.vote(ones, ones, 0, 1) == -1
    assert cdr.vote(ones, ones, 1, 0) == 0


def test_steady_frequency_of_200_ppm():
    # 200e-6 * 16 UI * 16 codes/UI * 2^16
    assert cdr.steady_freq(200.0) == -3355
    assert cdr.total_delay_ns(PARAMS) == pytest.approx(16.0 + 2.76 + 6.0)


def best_phase():
    phase, log10_ber = cdr.eye_curve(PARAMS, 5, 1)
    return phase[np.argmin(log10_ber)]


def distance(a, b):
    return abs((a - b + 0.5) % 1.0 - 0.5)


def test_loop_locks_at_0_ppm_and_an_inverted_vote_does_not():
    centre = best_phase()
    locked = cdr.estimate(PARAMS, 5, 1, ppm=0.0, sj_uipp=0.0, start_code=20, updates=600, settle=400)
    assert distance(locked["mean_sample_ui"], centre) < 0.15
    assert locked["cdr_log10_ber"] < -12
    assert locked["peak_phase_error_ps"] < 60

    inverted = cdr.estimate(PARAMS, 5, 1, ppm=0.0, sj_uipp=0.0, start_code=20, updates=600, settle=400,
                            vote_sign=-1)
    assert distance(inverted["mean_sample_ui"], centre) > 0.35
    assert inverted["cdr_log10_ber"] > -3


def test_200_ppm_is_tracked_from_a_zero_integral():
    result = cdr.estimate(PARAMS, 5, 1, ppm=200.0, sj_uipp=0.0, start_freq=0, updates=2000, settle=200)
    # untracked, 200 ppm walks 6.4 UI over these bits
    assert result["peak_phase_error_ps"] < 0.25 * 500
    assert result["cdr_log10_ber"] < -12
    trace = cdr.simulate(PARAMS, 5, 1, ppm=200.0, sj_uipp=0.0, start_freq=0, updates=2000, settle=200)
    assert np.unique(trace.codes[200:]).size > 16


def test_jitter_tolerance_is_bounded_and_falls_with_loss():
    wide = cdr.jtol_1mhz_uipp(PARAMS, 5, 1, steps=3, updates=500, settle=300)
    assert 0.4 <= wide <= cdr.JTOL_HIGH_UIPP
    closed = cdr.jtol_1mhz_uipp(PARAMS, 0, 1, steps=3, updates=500, settle=300, loss_db=30.0)
    assert closed == 0.0


def test_frequency_register_saturates():
    loop = cdr.Loop(kp=0, ki=255, freq=(1 << 19) - 100)
    loop.update(+1)
    assert loop.freq == (1 << 19) - 1
    loop = cdr.Loop(kp=0, ki=255, freq=-(1 << 19) + 100)
    loop.update(-1)
    assert loop.freq == -(1 << 19) + 1
