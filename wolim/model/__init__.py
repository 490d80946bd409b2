"""Python model of the lane, built from block simulations at one corner."""

import json
import numbers
import pathlib

import numpy as np

CTLE_CODES = 7
FB_CODES = 4
OS_CODES = 64
PI_CODES = 32

SCALARS = ("vdd", "temp", "offset_pins_mv", "slicer_offset_mv", "slicer_sensitivity_mv",
           "slicer_aperture_ps", "slicer_sample_delay_ps", "pi_duty_error_ps", "pi_skew_ps",
           "loop_delay_ns")
POSITIVE = ("slicer_sensitivity_mv", "loop_delay_ns")
NOT_NEGATIVE = ("slicer_aperture_ps", "pi_duty_error_ps", "pi_skew_ps")
TEXTS = ("corner", "generator")


def _array(params, key, shape):
    if key not in params:
        raise ValueError(f"params: {key} is missing")
    value = params[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"params: {key} is not a numeric array") from err
    if array.shape != shape:
        raise ValueError(f"params: {key} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"params: {key} holds NaN or infinite values")
    return array


def _scalar(params, key):
    if key not in params:
        raise ValueError(f"params: {key} is missing")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"params: {key} must be a number, not {value!r}")
    if not np.isfinite(value):
        raise ValueError(f"params: {key} must be finite")
    return float(value)


def _read(path_or_dict):
    if isinstance(path_or_dict, dict):
        return path_or_dict
    path = pathlib.Path(path_or_dict)
    try:
        data = json.loads(path.read_text())
    except OSError as err:
        raise ValueError(f"params: cannot read {path}: {err}") from err
    except json.JSONDecodeError as err:
        raise ValueError(f"params: {path} is not JSON: {err}") from err
    if not isinstance(data, dict):
        raise ValueError(f"params: {path} does not hold a JSON object")
    return data


def load_params(path_or_dict):
    """Checked copy of a parameter set, arrays as numpy, from a JSON file or a dict.

    Raises ValueError naming the key for anything missing, misshapen, non-finite or out of order.
    """
    raw = _read(path_or_dict)
    params = {}

    # header
    if raw.get("format") != 1 or isinstance(raw.get("format"), bool):
        raise ValueError(f"params: format must be 1, not {raw.get('format')!r}")
    params["format"] = 1
    for key in TEXTS:
        if not isinstance(raw.get(key), str) or not raw[key]:
            raise ValueError(f"params: {key} must be a non-empty string")
        params[key] = raw[key]
    for key in SCALARS:
        params[key] = _scalar(raw, key)
    for key in POSITIVE:
        if params[key] <= 0:
            raise ValueError(f"params: {key} must be positive")
    for key in NOT_NEGATIVE:
        if params[key] < 0:
            raise ValueError(f"params: {key} must not be negative")

    # frequency responses
    if "freq_hz" not in raw:
        raise ValueError("params: freq_hz is missing")
    count = np.size(raw["freq_hz"])
    freq = _array(raw, "freq_hz", (count,))
    if count < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("params: freq_hz must be positive and strictly increasing")
    params["freq_hz"] = freq
    for key, rows in (("pads", None), ("ctle", CTLE_CODES), ("la", FB_CODES)):
        shape = (count,) if rows is None else (rows, count)
        params[f"{key}_re"] = _array(raw, f"{key}_re", shape)
        params[f"{key}_im"] = _array(raw, f"{key}_im", shape)
        if np.any(np.hypot(params[f"{key}_re"], params[f"{key}_im"]) == 0):
            raise ValueError(f"params: {key}_re and {key}_im hold a zero transfer")

    # limiting curve
    if "la_dc_vin_v" not in raw:
        raise ValueError("params: la_dc_vin_v is missing")
    points = np.size(raw["la_dc_vin_v"])
    vin = _array(raw, "la_dc_vin_v", (points,))
    if points < 3 or np.any(np.diff(vin) <= 0) or not vin[0] < 0 < vin[-1]:
        raise ValueError("params: la_dc_vin_v must rise strictly through 0")
    params["la_dc_vin_v"] = vin
    vout = _array(raw, "la_dc_vout_v", (FB_CODES, points))
    if np.any(vout[:, -1] <= vout[:, 0]):
        raise ValueError("params: la_dc_vout_v must rise from the first input to the last")
    params["la_dc_vout_v"] = vout

    # offset DAC
    params["os_pins_mv"] = _array(raw, "os_pins_mv", (CTLE_CODES, OS_CODES))
    params["osdac_range_mv"] = _array(raw, "osdac_range_mv", (CTLE_CODES,))
    params["osdac_step_mv"] = _array(raw, "osdac_step_mv", (CTLE_CODES,))

    # optional, the LA's extra delay in limiting over its small-signal phase, per fb code
    params["la_limit_delay_ps"] = None
    if raw.get("la_limit_delay_ps") is not None:
        params["la_limit_delay_ps"] = _array(raw, "la_limit_delay_ps", (FB_CODES,))

    # interpolator tables
    for key in ("pi_delay_ps", "pi_edge_delay_ps"):
        table = _array(raw, key, (PI_CODES,))
        if not 0 < table[-1] - table[0] < 1000.0:
            raise ValueError(f"params: {key} must rise from code 0 to 31 by less than one 1000 ps period")
        params[key] = table
    return params
