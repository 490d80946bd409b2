from types import SimpleNamespace

import numpy as np
import pytest

import model_synthetic
from wolim import lane, linear, measure, prbs
from wolim.benches import frontend as frontend_bench
from wolim.model import budget, frontend, load_params, pulse

UI = lane.UI
NBITS = 60
START = lane.LEAD_IN + 10 * UI
STOP = lane.LEAD_IN + NBITS * UI


def nrz(bits, swing, delay=3.3e-9, edge=60e-12):
    """Two-level wave of BITS from DELAY after the lead-in, linear edges, on a 5 ps grid."""
    time = np.arange(0.0, lane.LEAD_IN + len(bits) * UI + 1e-9, 5e-12)
    edges = lane.LEAD_IN + delay + np.arange(len(bits)) * UI
    level = np.where(np.asarray(bits) > 0, swing / 2, -swing / 2)
    points_t = np.concatenate(([0.0], np.repeat(edges, 2) + np.tile([-edge / 2, edge / 2], len(bits))))
    points_v = np.empty(points_t.size)
    points_v[0] = -swing / 2
    points_v[1::2] = np.concatenate(([-swing / 2], level[:-1]))
    points_v[2::2] = level
    return time, np.interp(time, points_t, points_v)


def test_known_eyes_referred_to_the_pins():
    bits = prbs.prbs7(NBITS, seed=lane.PRBS_SEED)
    time, volts = nrz(bits, 0.4)
    _, model = nrz(bits, 0.2)
    result = linear.figures(time, volts, time, model, bits, 2.0, START, STOP)
    assert result["linear_eye_mv"] == pytest.approx(200.0, abs=0.1)
    assert result["model_linear_eye_mv"] == pytest.approx(100.0, abs=0.1)
    assert result["linear_agreement_pct"] == pytest.approx(50.0, abs=0.1)
    assert result["linear_rms_diff_mv"] == pytest.approx(50.0, abs=0.1)
    assert result["linear_bits"] == 50

    # the other order: a model twice the transistors
    result = linear.figures(time, model, time, volts, bits, 2.0, START, STOP)
    assert result["linear_agreement_pct"] == pytest.approx(100.0, abs=0.1)


def test_late_model_is_seen_in_its_centre():
    bits = prbs.prbs7(NBITS, seed=lane.PRBS_SEED)
    time, volts = nrz(bits, 0.4)
    _, model = nrz(bits, 0.4, delay=3.3e-9 + 0.2 * UI)
    result = linear.figures(time, volts, time, model, bits, 1.0, START, STOP)
    assert result["linear_agreement_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["linear_centre_error_ui"] == pytest.approx(0.2, abs=0.01)


def test_closed_transistor_eye_fails():
    bits = prbs.prbs7(NBITS, seed=lane.PRBS_SEED)
    time, volts = nrz(bits, 0.4)
    wrong = bits.copy()
    wrong[30] ^= 1
    _, received = nrz(wrong, 0.4)
    with pytest.raises(ValueError, match="closed"):
        linear.figures(time, received, time, volts, bits, 1.0, START, STOP)


@pytest.mark.parametrize("gain", [0.0, -1.5, float("nan")])
def test_garbled_gain_fails(gain):
    bits = prbs.prbs7(NBITS, seed=lane.PRBS_SEED)
    time, volts = nrz(bits, 0.4)
    with pytest.raises(ValueError):
        linear.figures(time, volts, time, volts, bits, gain, START, STOP)


def test_garbled_model_fails():
    bits = prbs.prbs7(NBITS, seed=lane.PRBS_SEED)
    time, volts = nrz(bits, 0.4)
    model = volts.copy()
    model[500] = np.nan
    with pytest.raises(ValueError):
        linear.figures(time, volts, time, model, bits, 1.0, START, STOP)
    with pytest.raises(ValueError):
        linear.figures(time, volts, time[:100], volts[:100], bits, 1.0, START, STOP)


def test_compare_against_the_model_pulse():
    params = load_params(model_synthetic.params())
    bits = prbs.prbs7(NBITS, seed=lane.PRBS_SEED)
    time, model = pulse.sent_waveform(params, 5, bits)
    result = linear.compare(params, 5, time, 1.1 * model, bits, lane.SETTLE, STOP)
    expected, _, _ = measure.eye_opening(time, model, UI, lane.SETTLE, STOP, sent=bits)
    expected *= 1e3 / model_synthetic.ctle_dc(5)
    assert result["model_linear_eye_mv"] == pytest.approx(expected, rel=2e-3)
    assert result["linear_eye_mv"] == pytest.approx(1.1 * expected, rel=2e-3)
    assert result["linear_agreement_pct"] == pytest.approx(100 / 11, abs=0.05)


# Bench

def synthetic_ac():
    raw = model_synthetic.params()
    return {key: np.array(raw[f"{key}_re"]) + 1j * np.array(raw[f"{key}_im"]) for key in ("pads", "ctle", "la")}


def bench(monkeypatch, tmp_path, corner="ss_hot", scale=1.1, failure=None, ac=None):
    env = {"dir": tmp_path, "corner": corner, "vdd": 1.2}
    monkeypatch.setattr(frontend_bench.ngspice, "bench_env", lambda: env)
    monkeypatch.setattr(frontend_bench.blocks, "ac_transfers", lambda env, folder: ac or synthetic_ac())
    monkeypatch.setattr(frontend_bench.blocks, "FREQ_HZ", model_synthetic.FREQ)
    runs = []

    def transient(env, chosen, nbits):
        runs.append((dict(chosen), nbits))
        if failure:
            raise frontend_bench.ngspice.SimulationError(failure)
        params = frontend.linear_params(model_synthetic.FREQ, *synthetic_ac().values())
        sent = prbs.prbs7(nbits, seed=lane.PRBS_SEED)
        time, volts = pulse.sent_waveform(params, chosen["ctle"], sent)
        return {"x": time, "la_in": scale * volts}, sent

    monkeypatch.setattr(frontend_bench, "transient", transient)
    return runs


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_bench_on_the_model(monkeypatch, tmp_path, capsys):
    runs = bench(monkeypatch, tmp_path)
    assert frontend_bench.run() == 0
    figures = printed(capsys.readouterr().out)
    assert runs == [({"ctle": 5, "fb": 0, "os": 31}, lane.bits_for_words(17))]
    assert figures["bits"] == 184
    assert figures["linear_bits"] == 148
    assert figures["linear_agreement_pct"] == pytest.approx(100 / 11, abs=0.05)
    assert figures["ctle_code"] == 5 and figures["fb_code"] == 0 and figures["os_code"] == 31


def test_bench_fails_at_an_unknown_corner(monkeypatch, tmp_path, capsys):
    runs = bench(monkeypatch, tmp_path, corner="nokit_corner")
    assert frontend_bench.run() == 1
    assert "no front-end codes" in capsys.readouterr().err
    assert runs == []


def test_bench_fails_with_its_simulation(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, failure="frontend: timestep too small")
    assert frontend_bench.run() == 1
    assert "timestep too small" in capsys.readouterr().err


@pytest.mark.parametrize("corner, code, fb", [("ss_hot", 5, 0), ("tt", 6, 1)])
def test_bench_inner_eye_is_the_model_benchs(monkeypatch, tmp_path, capsys, corner, code, fb):
    bench(monkeypatch, tmp_path, corner=corner)
    assert frontend_bench.run() == 0
    figures = printed(capsys.readouterr().out)
    voltage = budget.voltage_budget(load_params(model_synthetic.params()), code, fb)
    assert figures["model_inner_eye_pins_mv"] == pytest.approx(voltage["inner_eye_mv"], abs=0.006)
    assert figures["model_baseline_wander_pins_mv"] == pytest.approx(voltage["wander_mv"], abs=6e-5)
    assert figures["model_peak_distortion_convergence_pct"] < 1


def test_bench_fails_on_a_garbled_transfer(monkeypatch, tmp_path, capsys):
    ac = synthetic_ac()
    ac["ctle"][5, 40] = np.nan
    runs = bench(monkeypatch, tmp_path, ac=ac)
    assert frontend_bench.run() == 1
    out, err = capsys.readouterr()
    assert "ctle holds a zero or non-finite value" in err
    assert "model_inner_eye_pins_mv" not in out
    assert runs == []
