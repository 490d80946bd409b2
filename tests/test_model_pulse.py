from dataclasses import replace

import numpy as np
import pytest
from scipy import special

import model_synthetic
from wolim import channel, lane, prbs
from wolim.model import budget, cdr, frontend, load_params, pulse

UI = lane.UI
A = pulse.AMPLITUDE_V
TAU_LOW = 60e-12
TAU_COUPLING = 20 * UI


def ramp_response(t, tau_coupling, tau_low, edge=channel.PULSE_EDGE_S):
    """Response of sT/(1+sT) * 1/(1+s tau) to a unit ramp over EDGE from t = 0 (no coupling: T = inf)."""
    def integral(t):
        t = np.maximum(t, 0.0)
        if tau_coupling is None:
            return t - tau_low * (1 - np.exp(-t / tau_low))
        k = tau_coupling / (tau_coupling - tau_low)
        return k * (tau_coupling * (1 - np.exp(-t / tau_coupling)) - tau_low * (1 - np.exp(-t / tau_low)))
    return (integral(t) - integral(t - edge)) / edge


def low_pass(freq):
    return 1 / (1 + 2j * np.pi * freq * TAU_LOW)


def coupled(freq):
    s = 2j * np.pi * freq
    return low_pass(freq) * s * TAU_COUPLING / (1 + s * TAU_COUPLING)


def test_first_order_pulse_against_closed_form():
    time, volts = pulse.pulse_of(low_pass)
    expected = A * (ramp_response(time, None, TAU_LOW) - ramp_response(time - UI, None, TAU_LOW))
    assert np.max(np.abs(volts - expected)) < 0.005 * A
    assert np.max(volts) == pytest.approx(np.max(expected), rel=0.005)


def test_ac_coupled_first_order_channel_against_closed_form():
    bits = prbs.prbs7(3 * 127)
    levels = A * (2.0 * bits - 1.0)
    steps = np.diff(np.concatenate(([0.0], levels)))

    # exact eye of the last period, every phase
    best = -np.inf
    for phase in np.arange(128) / 64 * UI:
        times = (np.arange(254, 381) * UI + phase)[:, None]
        v = np.sum(steps[None, :] * ramp_response(times - np.arange(bits.size)[None, :] * UI,
                                                  TAU_COUPLING, TAU_LOW), axis=1)
        ones, zeros = v[bits[254:] == 1], v[bits[254:] == 0]
        best = max(best, ones.min() - zeros.max())

    # model: peak distortion without the capacitor, less the pattern's wander
    time, volts = pulse.pulse_of(low_pass)
    height, _, convergence = pulse.inner_eye(time, volts)
    wander = pulse.baseline_wander(bits, A, TAU_COUPLING)
    assert wander > 0.1 * A
    assert convergence < 0.01
    # the model adds the worst wander to the worst ISI, which the pattern never lines up exactly
    model = height - 2 * wander
    assert best - 0.25 * 2 * wander < model <= best

    # peak distortion on the coupled pulse itself closes the eye
    time, volts = pulse.pulse_of(coupled)
    closed, _, _ = pulse.inner_eye(time, volts)
    assert closed < 0.5 * best


def test_wander_of_a_long_run_against_closed_form():
    # droop in the middle of the last of 40 ones
    ones = np.ones(40, dtype=np.uint8)
    expected = 1 - np.exp(-39.5 * UI / TAU_COUPLING)
    assert pulse.baseline_wander(ones, 0.2, TAU_COUPLING) == pytest.approx(0.2 * expected, rel=1e-9)
    assert pulse.baseline_wander(1 - ones, 0.2, TAU_COUPLING) == pytest.approx(0.2 * expected, rel=1e-9)


def test_forty_mv_eye_with_two_mv_noise():
    assert budget.q_factor(40.0, 2.0) == pytest.approx(10.0)
    h = np.zeros(pulse.PRE_UI + 30)
    h[pulse.PRE_UI] = 20e-3
    expected = special.log_ndtr(-10.0) / np.log(10)
    assert pulse.log10_ber_at(h, 2e-3) == pytest.approx(expected, abs=0.01)

    # an offset helps one level and hurts the other
    shifted = np.log10(0.5 * (special.ndtr(-9.0) + special.ndtr(-11.0)))
    assert pulse.log10_ber_at(h, 2e-3, offset_v=2e-3) == pytest.approx(shifted, abs=0.01)


def test_one_cursor_of_isi_splits_the_levels():
    h = np.zeros(pulse.PRE_UI + 30)
    h[pulse.PRE_UI] = 20e-3
    h[pulse.PRE_UI + 1] = 6e-3
    expected = np.log10(0.5 * (special.ndtr(-7.0) + special.ndtr(-13.0)))
    assert pulse.log10_ber_at(h, 2e-3) == pytest.approx(expected, abs=0.01)


def test_voltage_budget_adds_its_terms():
    params = load_params(model_synthetic.params())
    result = budget.voltage_budget(params, 5)
    needed = 2 * 7.03 * result["noise_mv"] + 2 * 5.0 + result["sensitivity_mv"]
    assert result["needed_mv"] == pytest.approx(needed)
    assert result["q"] == pytest.approx(result["inner_eye_mv"] / 2 / result["noise_mv"])
    assert result["margin_mv"] == pytest.approx(result["inner_eye_mv"] - needed)
    assert result["convergence"] < 0.01


def flat_params(pads_gain, ctle_gain):
    """Transfers flat in frequency, CTLE code c at (c + 1) times CTLE_GAIN."""
    freq = model_synthetic.FREQ
    ctle = np.array([np.full(freq.size, ctle_gain * (code + 1), dtype=complex) for code in range(7)])
    return frontend.linear_params(freq, np.full(freq.size, pads_gain, dtype=complex), ctle,
                                  np.ones((4, freq.size), dtype=complex))


SHORT_LINE = (replace(channel.COAX, length=1e-3),)


@pytest.mark.parametrize("pads_gain", [1.0, 0.5])
def test_inner_eye_of_a_flat_chain(pads_gain):
    # a flat chain passes the source's 400 mV pulse unchanged, whatever the CTLE's gain at the pins
    expected_wander = pulse.baseline_wander(pulse.pattern_bits("prbs7"), A * pads_gain,
                                            pulse.coupling_tau_s(SHORT_LINE))
    for ctle_gain, code in ((2.0, 0), (2.0, 6), (5.0, 3)):
        result = budget.inner_eye_pins(flat_params(pads_gain, ctle_gain), code, sections=SHORT_LINE)
        assert result["inner_eye_mv"] == pytest.approx(400.0 * pads_gain, rel=0.01)
        assert result["wander_mv"] == pytest.approx(expected_wander * 1e3, rel=1e-3)
        assert result["convergence"] < 1e-4


def test_inverted_chain_has_no_inner_eye():
    result = budget.inner_eye_pins(flat_params(-1.0, 2.0), 6, sections=SHORT_LINE)
    assert result["inner_eye_mv"] <= 0


def test_inner_eye_is_the_voltage_budgets():
    params = load_params(model_synthetic.params())
    eyes = [budget.inner_eye_pins(params, code)["inner_eye_mv"] for code in range(7)]
    assert eyes[6] > eyes[0] + 10
    for code in (0, 5):
        for fb in (0, 3):
            assert budget.voltage_budget(params, code, fb)["inner_eye_mv"] == eyes[code]


@pytest.mark.parametrize("code", [-1, 7, 2.0, True, None])
def test_inner_eye_of_a_garbled_code_fails(code):
    with pytest.raises(ValueError, match="CTLE code"):
        budget.inner_eye_pins(load_params(model_synthetic.params()), code)


def test_closed_eye_gives_figures_not_exceptions():
    params = load_params(model_synthetic.params())
    sections = channel.scaled_to_loss(30.0)
    result = budget.voltage_budget(params, 0, sections=sections)
    assert result["inner_eye_mv"] < 0
    assert result["q"] < 0
    phase, log10_ber = cdr.eye_curve(params, 0, 1, loss_db=30.0)
    assert np.all(np.isfinite(log10_ber))
    assert np.max(log10_ber) <= 0
    assert np.min(log10_ber) > -3
    estimate = cdr.estimate(params, 0, 1, loss_db=30.0, updates=200, settle=50)
    assert -3 < estimate["cdr_log10_ber"] <= 0


def test_sampling_offset_in_lane_time():
    params = load_params(model_synthetic.params())
    code = 9
    phase = ((pulse.clock_edge_s(params, code) - lane.SETTLE) / UI) % 1.0
    assert pulse.sampling_offset_ui(params, code, phase) == pytest.approx(0.0, abs=1e-9)
    assert pulse.sampling_offset_ui(params, code, (phase + 0.1) % 1.0) == pytest.approx(-0.1)
    assert pulse.nearest_data_code(params, phase) in (code, code + 16)


def test_lane_waveform_is_limited_and_open():
    params = load_params(model_synthetic.params())
    time, volts, bits = pulse.lane_waveform(params, 5, 1)
    assert bits.size == lane.bits_for_words(pulse.LANE_WORDS)
    assert np.max(np.abs(volts)) <= model_synthetic.LA_LIMIT_V
    height, width, centre = pulse.lane_eye(params, 5, 1)
    assert 0.4 < height < 2 * model_synthetic.LA_LIMIT_V
    assert 0.5 < width < 1.0


def test_sent_waveform_is_the_pulse_at_the_lane_timing():
    params = load_params(model_synthetic.params())
    bits = prbs.prbs7(60, seed=lane.PRBS_SEED)
    time, volts = pulse.sent_waveform(params, 4, bits)
    flipped = bits.copy()
    flipped[10] ^= 1
    _, other = pulse.sent_waveform(params, 4, flipped)

    # flipping bit 10 adds twice the pulse, launched 10 UI after the lead-in, with the sign of the new bit
    pulse_time, pulse_volts = pulse.pulse_response(params, 4)
    launch = lane.LEAD_IN + 10 * UI
    expected = 2 * np.interp(time - launch, pulse_time, pulse_volts, left=0.0)
    sign = 1 if flipped[10] else -1
    assert np.max(np.abs(sign * (other - volts) - expected)) < 1e-3 * np.max(pulse_volts)
    assert time[-1] >= lane.LEAD_IN + 60 * UI + 1e-9 - pulse.DT


def test_sent_waveform_settles_at_the_dc_gain():
    params = load_params(model_synthetic.params())
    time, volts = pulse.sent_waveform(params, 2, np.ones(400, dtype=int))
    assert volts[-1] == pytest.approx(A * pulse.dc_gain(params, 2), rel=2e-3)
    assert abs(volts[int(lane.LEAD_IN / pulse.DT) - 1]) < 1e-3 * A


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_sent_waveform_garbled(bits):
    params = load_params(model_synthetic.params())
    with pytest.raises(ValueError):
        pulse.sent_waveform(params, 2, bits)
