import re

import model_synthetic
from wolim.model import load_params, report

FIGURE = re.compile(r"^[a-z0-9_]+ = -?[0-9.]+$")


def test_every_line_is_a_figure_or_an_assumption():
    params = load_params(model_synthetic.params())
    result = report.figures(params, ctle=5, fb=1)
    text = report.lines(params, result)
    figures = [line for line in text if not line.startswith("# ")]
    assert all(FIGURE.match(line) for line in figures)
    names = {line.split(" = ")[0] for line in figures}
    for name in ("cdr_log10_ber", "peak_phase_error_ps", "total_loop_delay_ns", "jtol_1mhz_uipp",
                 "inner_eye_pins_mv", "q_pins", "noise_pins_mv_c6", "osdac_range_mv_c0", "osdac_step_mv_c6"):
        assert name in names
    assert "2.0 mV rms" in text[1] and "3.0 ps rms RJ" in text[1]
    assert result["cdr"]["cdr_log10_ber"] < -12


def test_a_closed_eye_prints_failing_figures():
    params = load_params(model_synthetic.params())
    result = report.figures(params, ctle=0, fb=1, loss_db=30.0)
    text = report.lines(params, result)
    figures = dict(line.split(" = ") for line in text if not line.startswith("# "))
    assert float(figures["cdr_log10_ber"]) > -12
    assert float(figures["inner_eye_pins_mv"]) < 0
    assert float(figures["jtol_1mhz_uipp"]) == 0.0
    assert "30 dB" in text[0]
