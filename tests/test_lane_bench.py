from types import SimpleNamespace

import numpy as np
import pytest

from wolim import bring_up, lane, power, prbs
from wolim.benches import lane as lane_bench

UI = lane.UI
STEP = 5e-12
LA_DELAY = 15.3e-9
SAMPLE_DELAY_PS = 10.0
TABLE_PS = 17.0 + 31.25 * np.arange(32)


CTLE_DC = 2.0


def params():
    return {"pi_delay_ps": list(TABLE_PS), "slicer_sample_delay_ps": SAMPLE_DELAY_PS,
            "ctle_re": [[CTLE_DC]] * 7, "ctle_im": [[0.0]] * 7}


def bring_up_result(**change):
    trace = (12.4 + 0.6 * np.resize([-1.0, -0.5, 0.0, 0.5, 1.0, 0.5, 0.0, -0.5], 300)) % 32
    result = {"ready": True, "cause": 0, "ctle": 5, "fb": 1, "os": 33, "phase_trace": list(trace)}
    result.update(change)
    return result


def la_wave(time, bits, swing=1.0):
    """Two-level wave of BITS leaving the LA LA_DELAY after the far end, 100 ps linear edges."""
    edges = lane.LEAD_IN + LA_DELAY + np.arange(len(bits)) * UI
    level = np.where(np.asarray(bits) > 0, swing / 2, -swing / 2)
    points_t = np.concatenate(([0.0], np.repeat(edges, 2) + np.tile([-50e-12, 50e-12], len(bits))))
    points_v = np.empty(points_t.size)
    points_v[0] = -swing / 2
    points_v[1::2] = np.concatenate(([-swing / 2], level[:-1]))
    points_v[2::2] = level
    return np.interp(time, points_t, points_v)


def square(time, period, rising_at, vdd=1.2):
    return np.where(((time - rising_at) / period) % 1.0 < 0.5, vdd, 0.0)


def lane_wave(nbits, late_ui, windows):
    """Waveforms of a lane that samples LATE_UI after the LA eye centre and sends PRBS7 out in words."""
    stop = lane.LEAD_IN + nbits * UI + 1e-9
    time = np.arange(0.0, stop, STEP)
    bits = prbs.prbs7(nbits, seed=lane.PRBS_SEED)
    wave = {"x": time, "la": la_wave(time, bits), "la_in": la_wave(time, bits, 0.5)}

    centre = lane.LEAD_IN + LA_DELAY + UI / 2
    rising = centre + late_ui * UI - SAMPLE_DELAY_PS * 1e-12
    wave["clkd"] = square(time, 2 * UI, rising)
    wave["clkdb"] = square(time, 2 * UI, rising + UI)
    wave["clk_word"] = square(time, lane.WORD_TIME, 1e-9)

    # word m, read at clk_word rising 1 ns + m * 4 ns, holds bits 8m + 3 .. 8m + 10
    late_end = windows[0][3]
    word = np.clip(np.floor((time - 1e-9 + 2e-9) / lane.WORD_TIME).astype(int), 0, None)
    stream = np.resize(prbs.prbs7(127, seed=lane.PRBS_SEED), 8 * (word.max() + 3))
    for k in range(8):
        data = stream[8 * word + 3 + k]
        after = stream[8 * word + 4 + k]
        wave[f"dout{k}"] = 1.2 * data
        wave[f"eout{k}"] = 1.2 * np.where(time < late_end + lane.WORD_TIME, after, data)
    # 0.7 mA a block, the reference's 50 uA and 0.85 mA that no source accounts for
    for name in power.wave_names():
        wave[name] = np.full_like(time, 0.7e-3)
    wave["i_reference"] = np.full_like(time, 50e-6)
    wave["idd"] = np.full_like(time, 10e-3)
    return wave, stop


def stand_ins(monkeypatch, tmp_path, result, late_ui=0.05, model_swing=0.9):
    monkeypatch.setattr(bring_up, "blocks", SimpleNamespace(measure=lambda env, folder: params()))

    def lane_waveform(values, ctle, fb, os, nbits):
        bits = prbs.prbs7(nbits, seed=lane.PRBS_SEED)
        time = np.arange(0.0, lane.LEAD_IN + nbits * UI + 1e-9, STEP)
        return time, la_wave(time, bits, model_swing), bits

    monkeypatch.setattr(bring_up, "load_params", lambda values: values)
    monkeypatch.setattr(lane_bench, "pulse", SimpleNamespace(lane_waveform=lane_waveform))

    def sent_waveform(values, ctle, bits):
        time = np.arange(0.0, lane.LEAD_IN + len(bits) * UI + 1e-9, STEP)
        return time, la_wave(time, bits, 0.45)

    monkeypatch.setattr(lane_bench.linear, "pulse", SimpleNamespace(sent_waveform=sent_waveform))
    monkeypatch.setattr(lane_bench.logic, "bring_up", lambda values, folder, seed: result)
    env = {"dir": tmp_path, "corner": "tt", "vdd": 1.2, "netlist": "* ctle, extracted\n.subckt ctle a\n.ends\n"}
    monkeypatch.setattr(lane_bench.ngspice, "bench_env", lambda: env)
    runs = []

    def run_lane(env, chosen, nbits, name, edge_schedule=None):
        runs.append((dict(chosen), edge_schedule))
        _, windows = lane_bench.edge_schedule(chosen)
        return lane_wave(nbits, late_ui, windows)

    monkeypatch.setattr(lane_bench.lane, "run_lane", run_lane)
    return runs


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_bench_on_stand_ins(monkeypatch, tmp_path, capsys):
    runs = stand_ins(monkeypatch, tmp_path, bring_up_result())
    assert lane_bench.run([]) == 0
    printed = figures(capsys.readouterr().out)

    assert runs[0][0] == {"ctle": 5, "fb": 1, "os": 33, "pi": 12}
    assert [code for _, code in runs[0][1]] == [24, 16, 20]
    assert printed["ctle_code"] == 5 and printed["fb_code"] == 1
    assert printed["os_code"] == 33 and printed["pi_code"] == 12
    assert printed["phase_mean_code"] == pytest.approx(12.4)
    assert printed["phase_min_code"] == pytest.approx(11.8)
    assert printed["phase_max_code"] == pytest.approx(13.0)

    assert printed["errors"] == 0
    assert printed["bits"] == 136
    assert printed["eye_height_mv"] == pytest.approx(1000.0, abs=1)
    assert printed["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert printed["energy_pj_per_bit"] == pytest.approx(6.0, abs=0.01)
    assert printed["idd_la_ma"] == pytest.approx(0.7)
    assert printed["idd_reference_ma"] == pytest.approx(0.05)
    assert printed["idd_blocks_ma"] == pytest.approx(13 * 0.7)
    assert printed["idd_total_ma"] == pytest.approx(10.0)
    assert printed["idd_rest_ma"] == pytest.approx(0.9)
    assert printed["idd_unaccounted_ma"] == pytest.approx(0.85)
    assert printed["pairing_errors"] == 0

    # model eye 10 % low, data sampled 0.05 UI late
    assert printed["eye_agreement_pct"] == pytest.approx(10.0, abs=0.2)
    assert printed["model_eye_height_mv"] == pytest.approx(900.0, abs=1)
    assert printed["sample_offset_ui"] == pytest.approx(0.05, abs=0.01)
    assert printed["sample_offset_signed_ui"] == pytest.approx(0.05, abs=0.01)
    assert printed["eye_centre_error_ui"] == pytest.approx(0.0, abs=0.01)

    # linear signal at the LA input, 500 and 450 mV there, referred to the pins by a CTLE gain of 2
    assert printed["linear_eye_mv"] == pytest.approx(250.0, abs=0.5)
    assert printed["model_linear_eye_mv"] == pytest.approx(225.0, abs=0.5)
    assert printed["linear_agreement_pct"] == pytest.approx(10.0, abs=0.2)
    assert printed["linear_rms_diff_mv"] == pytest.approx(12.5, abs=0.5)
    # from SETTLE to the last clk_word edge at 93 ns
    assert printed["linear_bits"] == int((93e-9 - lane.SETTLE) / UI)

    # code 12 of the table puts the model's sampling instant at 392 ps plus the slicer's 10 ps
    model_instant = lane.table_sampling_phase(392e-12, 10e-12)
    instant = ((lane.LEAD_IN + LA_DELAY + 0.55 * UI - lane.SETTLE) / UI) % 1.0
    assert printed["sample_instant_error_ui"] == pytest.approx(lane.phase_difference(model_instant, instant), abs=0.01)
    model_centre = ((lane.LEAD_IN + LA_DELAY + 0.5 * UI - lane.SETTLE) / UI) % 1.0
    assert printed["model_sample_offset_ui"] == pytest.approx(lane.phase_difference(model_instant, model_centre),
                                                              abs=0.01)


def test_early_sampling_prints_its_magnitude(monkeypatch, tmp_path, capsys):
    stand_ins(monkeypatch, tmp_path, bring_up_result(), late_ui=-0.15)
    assert lane_bench.run([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["sample_offset_ui"] == pytest.approx(0.15, abs=0.01)
    assert printed["sample_offset_signed_ui"] == pytest.approx(-0.15, abs=0.01)


@pytest.mark.parametrize("change, message", [
    ({"ready": False, "cause": 5}, "did not reach ready"),
    ({"fb": None}, "no fb code"),
    ({"phase_trace": list(np.linspace(10.0, 12.0, 256))}, "drifts"),
    ({"phase_trace": [12.0] * 100}, "fewer than 256"),
    ({"phase_trace": None}, "one row"),
])
def test_bench_fails_without_good_codes(monkeypatch, tmp_path, capsys, change, message):
    runs = stand_ins(monkeypatch, tmp_path, bring_up_result(**change))
    assert lane_bench.run([]) == 1
    assert message in capsys.readouterr().err
    assert runs == []


def test_bench_fails_when_the_bring_up_leaves_nothing(monkeypatch, tmp_path, capsys):
    runs = stand_ins(monkeypatch, tmp_path, bring_up_result())

    def broken(values, folder, seed):
        raise lane_bench.logic.BringUpError("the bring-up run left no result")

    monkeypatch.setattr(lane_bench.logic, "bring_up", broken)
    assert lane_bench.run([]) == 1
    assert "left no result" in capsys.readouterr().err
    assert runs == []
