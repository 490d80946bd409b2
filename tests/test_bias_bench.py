import pytest

from wolim import tails
from wolim.benches import bias
from wolim.ngspice import SimulationError

NAMES = ["xla.xmt3", "xla.xmu10"]


def log_text(points):
    """Echo lines of POINTS, {label: (reference, {tail: (vds, vdss, [finger currents])})}."""
    lines = []
    for label, (reference, entries) in points.items():
        lines.append(f"reference {label} {reference}")
        for name, (vds, vdss, fingers) in entries.items():
            lines.append(f"tail {label} {name} {vds} {vdss}")
            lines += [f"current {label} {name} {current}" for current in fingers]
    return "Doing analysis at TEMP = 85\n" + "\n".join(lines) + "\n"


GOOD = {
    "0/0/0": (45e-6, {"xla.xmt3": (0.30, 0.17, [0.81e-3, 0.81e-3]), "xla.xmu10": (0.35, 0.17, [11.25e-6])}),
    "31/1/4": (45e-6, {"xla.xmt3": (0.24, 0.17, [1.62e-3 * 0.96]), "xla.xmu10": (0.40, 0.17, [11.25e-6 * 1.03])}),
}


# Log reading

def test_points_add_up_the_fingers():
    results = bias.read_points(log_text(GOOD), NAMES)
    reference, vds, vdss, current = results["0/0/0"]
    assert reference == pytest.approx(45e-6)
    assert vds["xla.xmt3"] == pytest.approx(0.30)
    assert current["xla.xmt3"] == pytest.approx(1.62e-3)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("tail 31/1/4 xla.xmu10", "tail 31/1/4 xla.xmu11"),
    lambda text: text.replace("reference 31/1/4 4.5e-05\n", ""),
    lambda text: text.replace("tail 0/0/0 xla.xmt3 0.3 0.17", "tail 0/0/0 xla.xmt3 0.3x 0.17"),
    lambda text: text.replace("tail 0/0/0 xla.xmt3 0.3 0.17", "tail 0/0/0 xla.xmt3 0.3"),
    lambda text: text + "reference 0/0/0 4.5e-05\n",
    lambda text: text + "tail 0/0/0 xla.xmt3 0.3 0.17\n",
    lambda text: "Doing analysis at TEMP = 85\n",
])
def test_a_missing_or_garbled_line_fails(edit):
    with pytest.raises(SimulationError):
        bias.read_points(edit(log_text(GOOD)), NAMES)


# Figures

def units(monkeypatch):
    monkeypatch.setattr(bias, "units_by_tail", lambda names: {"xla.xmt3": 36, "xla.xmu10": 0.25})


def test_figures_known_answer(monkeypatch):
    units(monkeypatch)
    (error_tail, error), (margin_tail, margin) = bias.figures(bias.read_points(log_text(GOOD), NAMES), NAMES)
    assert error_tail == "xla.xmt3 at 31/1/4"
    assert error == pytest.approx(-0.04)
    assert margin_tail == "xla.xmt3 at 31/1/4"
    assert margin == pytest.approx(0.24 - 0.17 - 0.05)


def test_figures_pick_the_worst_in_either_order(monkeypatch):
    units(monkeypatch)
    swapped = {label: (reference, dict(reversed(list(entries.items())))) for label, (reference, entries)
               in reversed(list(GOOD.items()))}
    first = bias.figures(bias.read_points(log_text(GOOD), NAMES), NAMES)
    second = bias.figures(bias.read_points(log_text(swapped), NAMES), NAMES)
    assert first == second

    larger = dict(GOOD)
    larger["31/1/4"] = (45e-6, {"xla.xmt3": (0.24, 0.17, [1.62e-3 * 0.96]),
                                "xla.xmu10": (0.40, 0.17, [11.25e-6 * 1.05])})
    (error_tail, error), _ = bias.figures(bias.read_points(log_text(larger), NAMES), NAMES)
    assert error_tail == "xla.xmu10 at 31/1/4"
    assert error == pytest.approx(0.05)


def test_a_tail_with_no_current_fails(monkeypatch):
    units(monkeypatch)
    dead = dict(GOOD)
    dead["0/0/0"] = (45e-6, {"xla.xmt3": (0.30, 0.17, [0.0]), "xla.xmu10": (0.35, 0.17, [11.25e-6])})
    with pytest.raises(ValueError):
        bias.figures(bias.read_points(log_text(dead), NAMES), NAMES)


# Rule and points

def test_units_leave_out_an_idle_dump_only():
    names = [f"xosdac.{device}" for device in tails.TAIL_UNITS["osdac"]] + ["xla.xmt1", "xpid.xmit"]
    found = bias.units_by_tail(names)
    assert "xosdac.xmdp" not in found and "xosdac.xmdn" not in found
    assert found["xla.xmt1"] == 30 and found["xpid.xmit"] == 8
    assert found["xosdac.xmc0"] == pytest.approx(15 / 3 * tails.DAC_LEG)


def test_points_cover_every_code():
    points = bias.points()
    assert {(os, fb) for os, fb, _ in points} == {(os, fb) for os in bias.OS_CODES for fb in bias.FB_CODES}
    assert {pi for _, _, pi in points} == set(bias.PI_CODES)


def test_point_levels_put_the_edge_interpolator_eight_codes_later():
    levels = bias.point_levels(63, 2, 28)
    assert [levels[f"os{k}"] for k in range(6)] == [1] * 6
    assert (levels["fb0"], levels["fb1"]) == (0, 1)
    # data code 28 is quadrant 3 with 4 cells on Q; edge code 4 is quadrant 0 with 4 cells on Q
    assert (levels["sgnid"], levels["sgnqd"]) == (1, 0)
    assert (levels["sgnie"], levels["sgnqe"]) == (1, 1)
    assert sum(levels[f"te{k}"] for k in range(8)) == 4


def test_deck_holds_the_reference_and_every_point():
    found = {"xla.xmt3": ("xmt3",), "xctle.xmt1": ("x2", "x8")}
    text = bias.deck({"vdd": 1.14, "header": "* header\n", "netlist": "* cells\n"}, found)
    assert "fref vdd iref vrefsense 1" in text
    assert text.count("\nop\n") == len(bias.points())
    assert "$&@n.xctle.x8.nsg13_lv_nmos[ids]" in text
    assert "xpie ip in qp qn sgnie sgnqe" in text and "xbufg pidp pidn" in text


def test_tail_lines_print_the_worst_tail_by_name():
    lines = bias.tail_lines("la_s3 at ss x1.1", -0.0347, "pi_cell at ss x0.9", 0.0175)
    assert "tail_error_pct = 3.47" in lines
    assert "tail_error_tail = la_s3" in lines
    assert "tail_margin_mv = 17.5" in lines
    assert "tail_margin_tail = pi_cell" in lines
