import re

import pytest

import model_synthetic
from wolim.model import budget, load_params, report

FIGURE = re.compile(r"^[a-z0-9_]+ = -?[0-9.]+$")
CODES = {"ctle": 5, "fb": 1, "os": 32, "pi": 10}
SHORT_ROW = {"updates": 400, "settle": 300, "seeds": (1,)}


def test_every_line_is_a_figure_or_an_assumption():
    params = load_params(model_synthetic.params())
    result = report.figures(params, CODES, row_conditions=SHORT_ROW)
    text = report.lines(params, result)
    figures = [line for line in text if not line.startswith("# ")]
    assert all(FIGURE.match(line) for line in figures)
    names = {line.split(" = ")[0] for line in figures}
    for name in ("cdr_log10_ber", "peak_phase_error_ps", "total_loop_delay_ns", "jtol_1mhz_uipp",
                 "jtol_log10_ber", "jtol_log10_ber_1mhz", "jtol_log10_ber_50mhz", "jtol_bits",
                 "inner_eye_pins_mv", "q_pins", "noise_pins_mv_c6", "osdac_range_mv_c0", "osdac_step_mv_c6"):
        assert name in names
    assert "ctle" not in names and "fb" not in names
    assert "2.0 mV rms" in text[1] and "3.0 ps rms RJ" in text[1]
    assert result["cdr"]["cdr_log10_ber"] < -12

    # the row is the worst of its points, and 7 frequencies of 400 updates of 16 bits make its bits
    points = result["jtol_row"]["points"]
    assert len(points) == 7
    assert result["jtol_row"]["worst"]["log10_ber"] == max(point["log10_ber"] for point in points)
    figures = dict(line.split(" = ") for line in figures)
    assert float(figures["jtol_bits"]) == 7 * 400 * 16


def test_figures_take_the_codes_given(monkeypatch):
    params = load_params(model_synthetic.params())
    calls = []

    def estimate(params, ctle, fb, *, os=32, **conditions):
        calls.append(("estimate", ctle, fb, os))
        return {"cdr_log10_ber": -20.0, "peak_phase_error_ps": 50.0, "total_delay_ns": 24.76, "bits": 16,
                "mean_sample_ui": 0.5, "tail_samples": 1}

    def tolerance(params, ctle, fb, *, os=32, **conditions):
        calls.append(("tolerance", ctle, fb, os))
        return 0.5

    def row(params, codes, **conditions):
        calls.append(("row", codes["ctle"], codes["fb"], codes["os"]))
        return {"points": [], "worst": None, "amplitude_uipp": 0.4}

    monkeypatch.setattr(report.cdr, "estimate", estimate)
    monkeypatch.setattr(report.cdr, "jtol_1mhz_uipp", tolerance)
    monkeypatch.setattr(report.jtol, "row", row)
    for codes in ({"ctle": 2, "fb": 3, "os": 20, "pi": 4}, {"ctle": 5, "fb": 0, "os": 40, "pi": 30}):
        calls.clear()
        result = report.figures(params, codes)
        expected = (codes["ctle"], codes["fb"], codes["os"])
        assert [call[1:] for call in calls] == [expected] * 3
        inner = budget.voltage_budget(params, codes["ctle"], codes["fb"])["inner_eye_mv"]
        assert result["voltage"]["inner_eye_mv"] == inner
        assert result["codes"] == codes


@pytest.mark.parametrize("change", [{"os": None}, {"pi": 32}, {"fb": True}, {"ctle": 2.5}, {"ctle": -1}])
def test_garbled_codes_fail(change):
    params = load_params(model_synthetic.params())
    codes = {**CODES, **change}
    if change.get("os", 0) is None:
        del codes["os"]
    with pytest.raises(ValueError, match="code"):
        report.figures(params, codes, row_conditions=SHORT_ROW)


def test_a_closed_eye_prints_failing_figures():
    params = load_params(model_synthetic.params())
    result = report.figures(params, {**CODES, "ctle": 0}, loss_db=30.0, row_conditions=SHORT_ROW)
    text = report.lines(params, result)
    figures = dict(line.split(" = ") for line in text if not line.startswith("# "))
    assert float(figures["cdr_log10_ber"]) > -12
    assert float(figures["jtol_log10_ber"]) > -12
    assert float(figures["inner_eye_pins_mv"]) < 0
    assert float(figures["jtol_1mhz_uipp"]) == 0.0
    assert "30 dB" in text[0]
