import numpy as np
import pytest

import model_synthetic
from wolim import logic
from wolim.benches import model as model_bench
from wolim.model import report

CHECKS = {"osdac_check_error_mv": 0.1, "osdac_fit_error_mv": 0.001, "la_input_cm_v": 0.85,
          "la_output_cm_v": 0.81}


def bring_up_result(**change):
    trace = (12.4 + 0.6 * np.resize([-1.0, -0.5, 0.0, 0.5, 1.0, 0.5, 0.0, -0.5], 300)) % 32
    result = {"ready": True, "cause": 0, "ctle": 5, "fb": 1, "os": 33, "phase_trace": list(trace)}
    result.update(change)
    return result


def stand_ins(monkeypatch, tmp_path, result):
    """Bench environment, block simulations and bring-up stood in; returns the codes report.figures got."""
    params = model_synthetic.params()
    monkeypatch.setattr(model_bench.ngspice, "bench_env", lambda: {"dir": tmp_path, "corner": "tt"})
    monkeypatch.setattr(model_bench.blocks, "measure_with_checks", lambda env, folder: (params, CHECKS))

    def bring_up(values, folder, seed):
        if isinstance(result, Exception):
            raise result
        return result

    monkeypatch.setattr(logic, "bring_up", bring_up)
    given = []

    def figures(values, codes):
        given.append(dict(codes))
        return {"codes": codes}

    monkeypatch.setattr(report, "figures", figures)
    monkeypatch.setattr(report, "lines", lambda values, result: ["cdr_log10_ber = -30.00", "jtol_log10_ber = -20.00"])
    return given


def printed(text):
    return {name.strip(): value.strip() for name, value in
            (line.split("=", 1) for line in text.splitlines() if "=" in line and not line.startswith("#"))}


def test_figures_at_the_codes_of_the_bring_up(monkeypatch, tmp_path, capsys):
    given = stand_ins(monkeypatch, tmp_path, bring_up_result())
    assert model_bench.run() == 0
    figures = printed(capsys.readouterr().out)
    assert given == [{"ctle": 5, "fb": 1, "os": 33, "pi": 12}]
    assert (figures["ctle_code"], figures["fb_code"], figures["os_code"], figures["pi_code"]) == ("5", "1", "33", "12")
    assert figures["ready"] == "1"
    assert figures["cdr_log10_ber"] == "-30.00"
    assert figures["osdac_range_min_mv"]


@pytest.mark.parametrize("change, message", [
    ({"ready": False, "cause": 9}, "did not reach ready"),
    ({"os": 64}, "outside 0 to 63"),
    ({"phase_trace": list(np.linspace(10.0, 12.0, 256))}, "drifts"),
])
def test_a_lane_without_codes_fails_its_cdr_rows(monkeypatch, tmp_path, capsys, change, message):
    given = stand_ins(monkeypatch, tmp_path, bring_up_result(**change))
    assert model_bench.run() == 0
    out = capsys.readouterr().out
    figures = printed(out)
    assert given == []
    assert message in out
    assert float(figures["cdr_log10_ber"]) > -12 and float(figures["jtol_log10_ber"]) > -12
    assert "osdac_step_max_mv" in figures


def test_a_bring_up_that_leaves_no_result_fails_the_bench(monkeypatch, tmp_path, capsys):
    stand_ins(monkeypatch, tmp_path, logic.BringUpError("the bring-up run left no result"))
    assert model_bench.run() == 1
    assert "left no result" in capsys.readouterr().err
