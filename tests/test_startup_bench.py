import pytest

from wolim import reference
from wolim.benches import startup
from wolim.ngspice import SimulationError

NAMES = ["xla.xmt3", "xla.xmu10"]

# xla.xmt3 is 36 units and xla.xmu10 a quarter unit at the bias bench's CTLE code
UNITS = {"xla.xmt3": 36, "xla.xmu10": 0.25}


def initial_table(vdd=0.0, vbn=8e-9):
    return ("Initial Transient Solution\n--------------------------\n\n"
            "Node                                   Voltage\n"
            "----                                   -------\n"
            f"vdd                                   {vdd}\n"
            f"vbn                                   {vbn}\n"
            "xbias.pr                              0\n"
            "vdd#branch                            1.5e-09\n\n\n")


def log_text(points, vdd=1.2, end=2e-5):
    """A log of POINTS, {label: (reference, vbn, {tail: share of its rule})}, one ramp each."""
    text = "Circuit: * start-up bench\n"
    for label, (ref, vbn, shares) in points.items():
        text += initial_table() + "No. of Data Rows : 412\n"
        text += f"final {label} {end} {vdd} {vbn}\nreference {label} {ref}\n"
        for name, share in shares.items():
            text += f"tail {label} {name} 0.3 0.17\n"
            text += f"current {label} {name} {UNITS[name] * ref * share}\n"
    return text


GOOD = {
    "1.00": (50e-6, 0.564, {"xla.xmt3": 1.02, "xla.xmu10": 0.99}),
    "0.90": (45e-6, 0.548, {"xla.xmt3": 1.01, "xla.xmu10": 0.96}),
    "1.10": (55e-6, 0.580, {"xla.xmt3": 1.03, "xla.xmu10": 1.00}),
}


def worst(points):
    _, results = startup.read_run(log_text(points), NAMES, 1.2)
    (tail, error), _ = startup.bias.figures(results, NAMES)
    return tail, error


# Reading and judging

def test_known_answer():
    finals, results = startup.read_run(log_text(GOOD), NAMES, 1.2)
    assert finals["0.90"] == pytest.approx((2e-5, 1.2, 0.548))
    assert results["1.10"][0] == pytest.approx(55e-6)
    assert results["1.00"][3]["xla.xmt3"] == pytest.approx(1.836e-3)
    tail, error = worst(GOOD)
    assert tail == "xla.xmu10 at 0.90"
    assert error == pytest.approx(-0.04)


@pytest.mark.parametrize("order", [("1.00", "0.90", "1.10"), ("1.10", "0.90", "1.00")])
def test_worst_pick_in_both_orders(order):
    low = {label: GOOD[label] for label in order}
    assert worst(low) == ("xla.xmu10 at 0.90", pytest.approx(-0.04))
    high = {label: GOOD[label] for label in order}
    high["1.10"] = (55e-6, 0.580, {"xla.xmt3": 1.05, "xla.xmu10": 1.00})
    assert worst(high) == ("xla.xmt3 at 1.10", pytest.approx(0.05))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("final 0.90 2e-05 1.2 0.548\n", ""),
    lambda text: text.replace("final 0.90 2e-05 1.2 0.548", "final 0.90 2e-05 1.2"),
    lambda text: text.replace("final 0.90 2e-05 1.2 0.548", "final 0.90 2e-05 1.2 0.5x"),
    lambda text: text.replace("final 0.90 2e-05", "final 0.90 1e-05"),
    lambda text: text.replace("final 1.10 2e-05 1.2", "final 1.10 2e-05 0.9"),
    lambda text: text + "final 1.00 2e-05 1.2 0.564\n",
    lambda text: text.replace("reference 1.10 5.5e-05\n", ""),
    lambda text: text.replace("tail 1.00 xla.xmu10 0.3 0.17", "tail 1.00 xla.xmu10 0.3"),
    lambda text: text.replace("tail 1.00 xla.xmu10 0.3 0.17\n", ""),
    lambda text: text.replace("Initial Transient Solution", "Transient Solution", 1),
    lambda text: text.replace("vdd                                   0.0", "vdd                                   1.2", 1),
    lambda text: text.replace("vbn                                   8e-09", "vbn                                   0.56", 1),
    lambda text: text.replace("vbn                                   8e-09", "vbn                                   0.5 V", 1),
    lambda text: text.replace("vbn                                   8e-09\n", "", 1),
])
def test_a_missing_or_garbled_line_fails(edit):
    with pytest.raises(SimulationError):
        startup.read_run(edit(log_text(GOOD)), NAMES, 1.2)


def test_a_run_that_printed_no_point_fails():
    with pytest.raises(SimulationError):
        startup.read_run("Circuit: * start-up bench\n" + initial_table() * 3, NAMES, 1.2)
    with pytest.raises(SimulationError):
        startup.read_run("", NAMES, 1.2)


def test_a_point_outside_the_factors_fails():
    points = dict(GOOD)
    points["1.05"] = points.pop("1.10")
    with pytest.raises(SimulationError):
        startup.read_run(log_text(points), NAMES, 1.2)


# Deck

def deck_text():
    env = {"vdd": 1.14, "header": "/tmp/nokit/header.spice", "netlist": "/tmp/nokit/cells.spice"}
    return startup.deck(env, {"xla.xmt3": ("xmt3",), "xctle.xmt1": ("x1", "x3")})


def test_deck_ramps_the_supply_and_sets_no_node():
    text = deck_text()
    assert "vdd vdd 0 pwl(0 0 1.0000e-05 1.14)" in text
    assert startup.set_nodes(text) == []
    assert text.count("tran 5.0e-08 2.0e-05") == 3
    assert "alter vbandgap = 0.54" in text and "alter vbandgap = 0.66" in text
    assert "vctle0 ctle0 vdd 0" in text and "vos5 os5 vdd 0" in text and "vos0 os0 0 0" in text
    assert "vip sip 0 0.9" in text and "rip sip ip 100.0" in text
    assert "echo current 0.90 xctle.xmt1 $&tail_current" in text
    assert "@n.xctle.x3.nsg13_lv_nmos[ids]" in text


@pytest.mark.parametrize("line", [".nodeset v(vbn)=0.6", ".IC v(iref)=0.4", "tran 5n 20u uic"])
def test_a_set_node_is_found(line):
    assert startup.set_nodes(deck_text() + line + "\n") == [line]


# Reference mirror

def test_mirror_hands_the_pin_a_pmos_copy():
    lines = reference.mirror_lines(pin="iref", supply="vdd", ground="vss", factor=1.0)
    devices = [line.split() for line in lines if line.startswith("xm")]
    assert [words[5] for words in devices] == ["sg13_lv_pmos", "sg13_lv_pmos"]
    assert {tuple(words[2:5]) for words in devices} == {("refgate", "vdd", "vdd")}
    assert {words[1] for words in devices} == {"refr", "refout"}
    assert f"{reference.MIRROR_SENSE} refout iref 0" in lines
    assert any(line.startswith("xrref refr vss vss rppd") for line in lines)


def test_mirror_keeps_the_bandgap_and_amplifier_within_the_supply():
    text = "\n".join(reference.mirror_lines(supply="vdd", ground="vss", factor=1.0))
    assert "v(vdd,vss)-0.3" in text
    assert "v(vdd,refgate)" in text and "v(refgate,vss)" in text


def test_mirror_takes_the_factor(monkeypatch):
    assert "vbandgap refset 0 0.54" in reference.mirror_lines(factor=0.9)
    monkeypatch.setenv(reference.SCALE_VARIABLE, "1.1")
    assert "vbandgap refset 0 0.66" in reference.mirror_lines()
