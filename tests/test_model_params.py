import json
import pathlib

import numpy as np
import pytest

import model_synthetic
from wolim.model import load_params


def test_synthetic_set_loads_as_arrays():
    params = load_params(model_synthetic.params())
    assert params["ctle_re"].shape == (7, 121)
    assert params["la_dc_vout_v"].shape == (4, 121)
    assert params["os_pins_mv"].shape == (7, 64)
    assert params["pi_delay_ps"].dtype == float
    assert params["corner"] == "tt"


def test_loads_from_a_file(tmp_path):
    path = tmp_path / "params_tt.json"
    path.write_text(json.dumps(model_synthetic.params()))
    assert load_params(path)["loop_delay_ns"] == 6.0
    assert load_params(str(path))["freq_hz"].size == 121


@pytest.mark.parametrize("key", ["freq_hz", "pads_im", "ctle_re", "la_dc_vout_v", "os_pins_mv",
                                 "osdac_step_mv", "slicer_sample_delay_ps", "pi_edge_delay_ps",
                                 "loop_delay_ns", "corner"])
def test_missing_key_is_named(key):
    params = model_synthetic.params()
    del params[key]
    with pytest.raises(ValueError, match=key):
        load_params(params)


@pytest.mark.parametrize("key, value", [
    ("ctle_re", np.zeros((6, 121)).tolist()),
    ("la_im", np.zeros((4, 120)).tolist()),
    ("pi_delay_ps", list(range(31))),
    ("os_pins_mv", np.zeros((7, 63)).tolist()),
])
def test_wrong_shape_is_named(key, value):
    with pytest.raises(ValueError, match=key):
        load_params(model_synthetic.params(**{key: value}))


def test_nan_and_text_are_named():
    params = model_synthetic.params()
    params["la_im"][2][7] = float("nan")
    with pytest.raises(ValueError, match="la_im"):
        load_params(params)
    with pytest.raises(ValueError, match="offset_pins_mv"):
        load_params(model_synthetic.params(offset_pins_mv="1.0"))
    with pytest.raises(ValueError, match="pads_re"):
        load_params(model_synthetic.params(pads_re=["x"] * 121))
    with pytest.raises(ValueError, match="loop_delay_ns"):
        load_params(model_synthetic.params(loop_delay_ns=float("inf")))


def test_garbled_sets_fail(tmp_path):
    with pytest.raises(ValueError, match="format"):
        load_params(model_synthetic.params(format=2))
    with pytest.raises(ValueError, match="freq_hz"):
        load_params(model_synthetic.params(freq_hz=model_synthetic.FREQ[::-1].tolist()))
    with pytest.raises(ValueError, match="pi_delay_ps"):
        load_params(model_synthetic.params(pi_delay_ps=(400.0 + 40.0 * np.arange(32)).tolist()))
    path = tmp_path / "params_tt.json"
    path.write_text(json.dumps(model_synthetic.params())[:-40])
    with pytest.raises(ValueError, match="JSON"):
        load_params(path)
    with pytest.raises(ValueError, match="cannot read"):
        load_params(tmp_path / "params_none.json")


@pytest.mark.parametrize("path", sorted(pathlib.Path(__file__).parent.glob("cases/params_*.json")),
                         ids=lambda path: path.name)
def test_committed_sets_load(path):
    params = load_params(path)
    assert params["freq_hz"][0] <= 1e6 and params["freq_hz"][-1] >= 20e9
    assert np.all(np.diff(params["pi_delay_ps"]) > 0)
