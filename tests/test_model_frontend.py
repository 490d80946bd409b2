import numpy as np
import pytest

import model_synthetic
from wolim.model import frontend, load_params

ZERO_HZ = 0.3e9
POLE_HZ = 1.2e9
GAIN = 0.5


def one_zero_one_pole(freq):
    return GAIN * (1 + 1j * freq / ZERO_HZ) / (1 + 1j * freq / POLE_HZ)


def test_interpolation_holds_a_delay_and_a_pole():
    freq = model_synthetic.FREQ
    value = np.exp(-2j * np.pi * freq * 60e-12) / (1 + 1j * freq / 3e9)
    grid = np.sqrt(freq[40:-1] * freq[41:])
    expected = np.exp(-2j * np.pi * grid * 60e-12) / (1 + 1j * grid / 3e9)
    result = frontend.interpolate(freq, value.real, value.imag, grid)
    assert np.max(np.abs(result - expected)) < 2e-3


def test_interpolation_outside_the_sweep():
    freq = model_synthetic.FREQ
    value = 2.0 * np.exp(-2j * np.pi * freq * 60e-12)
    below, above = frontend.interpolate(freq, value.real, value.imag, [1e3, 40e9])
    assert below == pytest.approx(2.0)
    assert abs(above) == pytest.approx(1.0, rel=1e-9)


def test_white_noise_through_one_zero_one_pole_ctle():
    # closed form of the integral of |H|^2 from 0 to B
    band = frontend.NOISE_BAND_HZ
    ratio = (POLE_HZ / ZERO_HZ) ** 2
    power = ratio * band + (1 - ratio) * POLE_HZ * np.arctan(band / POLE_HZ)
    enhancement = np.sqrt(power / band)
    assert 3.0 < enhancement < 4.0

    ctle = np.array([one_zero_one_pole(model_synthetic.FREQ)] * 7)
    params = load_params(model_synthetic.params(ctle_re=ctle.real.tolist(), ctle_im=ctle.imag.tolist()))
    noise = frontend.noise_pins_mv(params, 4, noise_mv=2.0)
    assert noise == pytest.approx(2.0 * enhancement, rel=0.02)


def test_flat_transfer_keeps_the_stated_noise():
    assert frontend.white_noise_rms(lambda f: 3.0 + 0 * f, noise_mv=2.0) == pytest.approx(6e-3)


def test_boost_raises_pin_referred_noise():
    params = load_params(model_synthetic.params())
    noise = [frontend.noise_pins_mv(params, code) for code in range(7)]
    assert np.all(np.diff(noise) > 0)
    assert frontend.noise_pins_mv(params, 6, fb=1) < noise[6]


def test_limiter_returns_its_input_below_the_knee():
    vin = np.linspace(-0.3, 0.3, 121)
    curve = np.clip(vin, -0.1, 0.1)
    params = load_params(model_synthetic.params(la_dc_vout_v=[curve.tolist()] * 4))
    assert frontend.limiter(params, 2, 0.05) == pytest.approx(0.05)
    assert frontend.limiter(params, 2, -0.07) == pytest.approx(-0.07)
    assert frontend.limiter(params, 2, 0.25) == pytest.approx(0.1)
    assert frontend.limiter(params, 2, -1.0) == pytest.approx(-0.1)


def test_chain_offset_follows_the_ctle_gain():
    params = load_params(model_synthetic.params(offset_pins_mv=3.0))
    assert frontend.chain_offset_pins_mv(params, 3) == pytest.approx(3.0)
    ratio = model_synthetic.ctle_dc(3) / model_synthetic.ctle_dc(6)
    assert frontend.chain_offset_pins_mv(params, 6) == pytest.approx(3.0 * ratio, rel=1e-3)


def test_limiting_delay_is_a_pure_delay():
    plain = load_params(model_synthetic.params())
    slowed = load_params(model_synthetic.params(la_limit_delay_ps=[0.0, 0.0, 0.0, 30.0]))
    freq = np.array([1e8, 1e9, 3e9])
    ratio = frontend.la_shape(slowed, 3, freq) / frontend.la_shape(plain, 3, freq)
    assert np.allclose(ratio, np.exp(-2j * np.pi * freq * 30e-12))
    assert np.allclose(frontend.la_shape(slowed, 2, freq), frontend.la_shape(plain, 2, freq))
    with pytest.raises(ValueError, match="la_limit_delay_ps"):
        load_params(model_synthetic.params(la_limit_delay_ps=[1.0, 2.0]))


def synthetic_transfers():
    raw = model_synthetic.params()
    pads = np.array(raw["pads_re"]) + 1j * np.array(raw["pads_im"])
    ctle = np.array(raw["ctle_re"]) + 1j * np.array(raw["ctle_im"])
    la = np.array(raw["la_re"]) + 1j * np.array(raw["la_im"])
    return model_synthetic.FREQ, pads, ctle, la


def test_linear_params_give_the_full_set_transfers():
    freq, pads, ctle, la = synthetic_transfers()
    linear = frontend.linear_params(freq, pads, ctle, la)
    full = load_params(model_synthetic.params())
    grid = np.array([1e7, 1e9, 5e9])
    assert np.allclose(frontend.ctle(linear, 4, grid), frontend.ctle(full, 4, grid))
    assert np.allclose(frontend.pads(linear, grid), frontend.pads(full, grid))
    assert frontend.ctle_dc_gain(linear, 6) == pytest.approx(model_synthetic.ctle_dc(6), rel=1e-3)


@pytest.mark.parametrize("change", ["freq", "ctle_rows", "la_zero", "pads_nan", "ctle_text"])
def test_linear_params_garbled(change):
    freq, pads, ctle, la = synthetic_transfers()
    if change == "freq":
        freq = freq[::-1]
    elif change == "ctle_rows":
        ctle = ctle[:6]
    elif change == "la_zero":
        la = la.copy()
        la[2, 10] = 0
    elif change == "pads_nan":
        pads = pads.copy()
        pads[3] = np.nan
    with pytest.raises((ValueError, TypeError)):
        if change == "ctle_text":
            frontend.linear_params(freq, pads, [["a"] * freq.size] * 7, la)
        frontend.linear_params(freq, pads, ctle, la)
