import numpy as np
import pytest
from scipy import special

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
    assert cdr.total_delay_ns(PARAMS) == pytest.approx(2 * 8.0 + 2.76 + 6.0)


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


def test_loop_constants_of_the_rtl():
    assert (cdr.KP_DEFAULT, cdr.KI_DEFAULT, cdr.RTL_CYCLES) == (32, 2, 2)


def threshold_estimates(monkeypatch, limit_uipp):
    """cdr.estimate stood in by a BER that crosses 1e-12 at LIMIT_UIPP; returns the amplitudes tried."""
    tried = []

    def estimate(params, ctle, fb, *, curve=None, sj_uipp=0.0, **conditions):
        tried.append(sj_uipp)
        return {"cdr_log10_ber": -12.0 + 10.0 * (sj_uipp - limit_uipp)}

    monkeypatch.setattr(cdr, "estimate", estimate)
    return tried


def test_tolerance_doubles_its_bracket_up_to_the_ceiling(monkeypatch):
    curve = (np.array([0.0, 0.5]), np.array([-20.0, -20.0]))
    threshold_estimates(monkeypatch, 3.0)
    found = cdr.tolerance_uipp(PARAMS, 5, 1, high=1.0, ceiling=64.0, steps=7, curve=curve)
    assert 3.0 - 2.0 / 2 ** 7 <= found <= 3.0

    # without a ceiling the bracket stays at HIGH, as the 1 MHz search has it
    assert cdr.tolerance_uipp(PARAMS, 5, 1, high=2.0, steps=7, curve=curve) == 2.0
    threshold_estimates(monkeypatch, 100.0)
    assert cdr.tolerance_uipp(PARAMS, 5, 1, high=1.0, ceiling=64.0, curve=curve) == 64.0
    threshold_estimates(monkeypatch, -1.0)
    assert cdr.tolerance_uipp(PARAMS, 5, 1, high=1.0, ceiling=64.0, curve=curve) == 0.0


def test_tail_samples_counts_the_instants_that_carry_the_estimate():
    phase = np.linspace(0.0, 1.0, 101)
    log10_ber = -30.0 + 27.0 * (phase >= 0.895)
    # one instant where the eye gives 1e-3, the rest at 1e-30
    one = np.concatenate(([0.9], np.full(99, 0.5)))
    assert cdr.tail_samples(one, phase, log10_ber) == 1
    # ten alike, so nine carry 90 %
    ten = np.concatenate((np.full(10, 0.9), np.full(90, 0.5)))
    assert cdr.tail_samples(ten, phase, log10_ber) == 9
    # one at 1e-3 and one at half that: both are needed, in either order
    log10_half = np.where(phase >= 0.795, np.log10(0.5e-3), -30.0)
    log10_half[phase >= 0.895] = -3.0
    assert cdr.tail_samples(np.array([0.9, 0.8, 0.5]), phase, log10_half) == 2
    assert cdr.tail_samples(np.array([0.8, 0.9, 0.5]), phase, log10_half) == 2


def test_the_offset_code_reaches_the_slicers():
    # os 0 sits 32 steps of 2.1 mV below the synthetic set's trim at CTLE 5, which closes its eye
    trimmed = cdr.estimate(PARAMS, 5, 1, os=32, updates=400, settle=300)
    shifted = cdr.estimate(PARAMS, 5, 1, os=0, updates=400, settle=300)
    assert trimmed["cdr_log10_ber"] < -12
    assert shifted["cdr_log10_ber"] > -6


def eye_of_slope(slope):
    """A made-up eye: log10 BER -40 at its centre, 0.5 UI, rising by SLOPE decades a UI either way."""
    phase = np.linspace(0.0, 1.0, 2001)[:-1]
    return phase, np.minimum(-40.0 + slope * np.abs(phase - 0.5), np.log10(0.5))


def analytic_log10_ber(sigma, slope):
    """log10 of the mean of 10^(-40 + SLOPE |e|) over e ~ N(0, SIGMA)."""
    k = slope * np.log(10)
    return -40.0 + (np.log(2) + (k * sigma) ** 2 / 2 + special.log_ndtr(k * sigma)) / np.log(10)


@pytest.mark.parametrize("sigma", [0.03, 0.015])
def test_fitted_tails_give_the_gaussian_integral(sigma):
    phase, log10_ber = eye_of_slope(100.0)
    sample = 0.5 + sigma * np.random.default_rng(5).standard_normal(32000)
    expected = analytic_log10_ber(sigma, 100.0)
    # the integral peaks 6.9 sigma out at 0.03 UI, where the histogram has nothing
    assert cdr.fitted_log10_ber(sample, phase, log10_ber) == pytest.approx(expected, abs=1.0)
    assert abs(analytic_log10_ber(2 * sigma, 100.0) - expected) > 7
    if sigma == 0.03:
        assert cdr.combined_log10_ber(sample, phase, log10_ber) < expected - 1.5


def half_gaussians(early, late, count=128000, seed=3):
    draws = np.abs(np.random.default_rng(seed).standard_normal(count))
    return np.where(np.arange(count) % 2 == 0, -early * draws, late * draws)


def test_each_tail_gets_its_own_gaussian_in_either_order():
    late_wide = half_gaussians(0.02, 0.04)
    for error, early, late in ((late_wide, 0.02, 0.04), (-late_wide, 0.04, 0.02)):
        tails = cdr.tail_fits(error)
        assert [tail.side for tail in tails] == [-1, +1]
        assert tails[0].sigma == pytest.approx(early, rel=0.05)
        assert tails[1].sigma == pytest.approx(late, rel=0.05)
        assert all(tail.share == cdr.TAIL_QUANTILE for tail in tails)
        assert tails[0].start < 0 < tails[1].start

    # the wider tail sets the estimate, on whichever side the eye closes
    phase, log10_ber = eye_of_slope(100.0)
    assert (cdr.fitted_log10_ber(0.5 + late_wide, phase, log10_ber)
            == pytest.approx(cdr.fitted_log10_ber(0.5 - late_wide, phase, log10_ber), abs=1e-6))
    late_eye = np.where(phase > 0.5, log10_ber, -40.0)
    early_eye = np.where(phase < 0.5, log10_ber, -40.0)
    for eye, wide, narrow in ((late_eye, late_wide, -late_wide), (early_eye, -late_wide, late_wide)):
        assert cdr.fitted_log10_ber(0.5 + wide, phase, eye) > cdr.fitted_log10_ber(0.5 + narrow, phase, eye) + 5


def test_a_tail_on_one_phase_is_kept_as_it_stands():
    error = np.repeat([-0.1, 0.0, 0.1], [2000, 28000, 2000])
    tails = cdr.tail_fits(error)
    assert [tail.sigma for tail in tails] == [0.0, 0.0]
    phase, log10_ber = eye_of_slope(100.0)
    assert cdr.fitted_log10_ber(0.5 + error, phase, log10_ber) == pytest.approx(-30.0 + np.log10(4000 / 32000), abs=0.01)


@pytest.mark.parametrize("error, message", [
    (np.zeros(1000), "fewer than 64"),
    (np.append(np.zeros(4000), np.nan), "finite"),
    (np.zeros((2, 4000)), "finite list"),
])
def test_too_few_or_garbled_phase_errors_fail(error, message):
    with pytest.raises(ValueError, match=message):
        cdr.tail_fits(error)
    with pytest.raises(ValueError, match="quantile"):
        cdr.tail_fits(np.zeros(4000), quantile=0.5)


def test_twice_the_updates_start_as_the_run_itself():
    once = cdr.estimate(PARAMS, 5, 1, sj_uipp=0.4, updates=400, settle=300)
    twice = cdr.estimate(PARAMS, 5, 1, sj_uipp=0.4, updates=400, settle=300, doubled=True)
    assert twice["cdr_log10_ber"] == once["cdr_log10_ber"]
    assert twice["histogram_log10_ber"] == once["histogram_log10_ber"]
    assert (twice["bits"], twice["bits_2x"]) == (400 * 16, 800 * 16)
    assert np.isfinite(twice["cdr_log10_ber_2x"]) and "cdr_log10_ber_2x" not in once
