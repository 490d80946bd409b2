import math
import pathlib

import pytest

from wolim import tails

ROOT = pathlib.Path(__file__).resolve().parent.parent


# Margins, errors and picks

def test_tail_margin_known_answer():
    margins = tails.tail_margins({"la.xmt2": 0.35, "la.xmt3": 0.22}, {"la.xmt2": 0.25, "la.xmt3": 0.29},
                                 ["la.xmt2", "la.xmt3"])
    assert margins["la.xmt2"] == pytest.approx(0.05)
    assert margins["la.xmt3"] == pytest.approx(-0.12)


def test_tail_margin_refuses_a_missing_tail():
    with pytest.raises(ValueError):
        tails.tail_margins({"la.xmt2": 0.35}, {"la.xmt2": 0.25}, ["la.xmt2", "la.xmt3"])
    with pytest.raises(ValueError):
        tails.tail_margins({"la.xmt2": 0.35}, {"la.xmt2": 0.0}, ["la.xmt2"])
    with pytest.raises(ValueError):
        tails.tail_margins({"la.xmt2": math.nan}, {"la.xmt2": 0.25}, ["la.xmt2"])


def test_tail_error_known_answer():
    errors = tails.tail_errors({"xla.xmt3": 1.62e-3, "xla.xmu10": 12.5e-6},
                               {"xla.xmt3": 36, "xla.xmu10": 0.25}, 45e-6)
    assert errors["xla.xmt3"] == pytest.approx(0.0)
    assert errors["xla.xmu10"] == pytest.approx(12.5 / 11.25 - 1)


def test_tail_error_sign_follows_the_current():
    errors = tails.tail_errors({"a": 0.9e-3, "b": 1.1e-3}, {"a": 20, "b": 20}, 50e-6)
    assert errors["a"] == pytest.approx(-0.1)
    assert errors["b"] == pytest.approx(0.1)


@pytest.mark.parametrize("currents, reference", [
    ({"a": 1e-3}, 50e-6),
    ({"a": 1e-3, "b": -1e-3}, 50e-6),
    ({"a": 1e-3, "b": math.nan}, 50e-6),
    ({"a": 1e-3, "b": 1e-3}, 0.0),
    ({"a": 1e-3, "b": 1e-3}, None),
])
def test_tail_error_refuses(currents, reference):
    with pytest.raises(ValueError):
        tails.tail_errors(currents, {"a": 20, "b": 20}, reference)


def test_lowest_in_both_orders():
    assert tails.lowest({"a": 0.02, "b": -0.01}) == ("b", -0.01)
    assert tails.lowest({"b": -0.01, "a": 0.02}) == ("b", -0.01)
    with pytest.raises(ValueError):
        tails.lowest({})
    with pytest.raises(ValueError):
        tails.lowest({"a": math.nan})


def test_worst_magnitude_in_both_orders():
    assert tails.worst_magnitude({"a": 0.03, "b": -0.07}) == ("b", -0.07)
    assert tails.worst_magnitude({"b": -0.07, "a": 0.03}) == ("b", -0.07)
    assert tails.worst_magnitude({"a": 0.08, "b": -0.07}) == ("a", 0.08)
    with pytest.raises(ValueError):
        tails.worst_magnitude({})


# Rule

def test_rule_units():
    assert tails.rule_units("la", "xmt3", 0) == 36
    assert tails.rule_units("la", "xmu10", 3) == 0.25
    assert tails.rule_units("osdac", "xmc5", 0) == pytest.approx(32 / 3 * 15 * tails.DAC_LEG)
    assert tails.rule_units("osdac", "xmc5", 6) == pytest.approx(32 / 3 * 9 * tails.DAC_LEG)
    assert tails.rule_units("osdac", "xmdp", 0) == 0
    assert tails.rule_units("osdac", "xmdp", 6) == pytest.approx(32 / 3 * 6 * tails.DAC_LEG)


def test_every_lane_tail_is_named_once():
    names = tails.tail_names()
    assert len(names) == len(set(names))
    assert "xpie.xm7t" in names and "xbufg.xmtb" in names and "xla.xmu21" in names


# Netlists

def circuits_text(blocks=("ctle", "la", "osdac", "pi", "clkbuf")):
    return "\n".join((ROOT / "circuits" / f"{block}.spice").read_text() for block in blocks)


def test_every_tail_is_in_the_circuits():
    found = tails.tails_in_netlist(circuits_text())
    assert found["la.xmt3"] == ("xmt3",)
    assert found["ctle.xmt2"] == ("xmt2",)
    assert found["pi.xm5t"] == ("xm5t",)
    assert found["clkbuf.xmtb"] == ("xmtb",)


EXTRACTED_CTLE = """.subckt ctle inp inn outp outn ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal vbn vdd vss
X4 vss vtail sn vss sg13_lv_nmos w=6u l=0.5u
X5 sp vtail vss vss sg13_lv_nmos w=6u l=0.5u
X6 vss vtail sp vss sg13_lv_nmos w=6u l=0.5u
X9 sn vtail vss vss sg13_lv_nmos w=6u l=0.5u
X11 sn vtail vss vss sg13_lv_nmos w=6u l=0.5u
.ends
"""


def extracted_text(ctle=EXTRACTED_CTLE):
    return ctle + circuits_text(("la", "osdac", "pi", "clkbuf"))


def test_an_extracted_tail_is_found_by_its_nodes():
    found = tails.tails_in_netlist(extracted_text())
    assert found["ctle.xmt1"] == ("x5",)
    assert found["ctle.xmt2"] == ("x9", "x11")
    assert found["la.xmt1"] == ("xmt1",)


def test_an_extracted_tail_with_no_finger_in_place_fails():
    text = extracted_text(EXTRACTED_CTLE.replace("X5 sp vtail vss", "X5 vss vtail sp"))
    with pytest.raises(ValueError, match="ctle.xmt1 has no NMOS on sp vtail vss vss"):
        tails.tails_in_netlist(text)


def test_a_renamed_tail_fails():
    text = circuits_text().replace("XMT3 t3 ", "XMTAIL3 t3 ")
    assert text != circuits_text()
    with pytest.raises(ValueError, match="la.xmt3"):
        tails.tails_in_netlist(text, text)
    with pytest.raises(ValueError, match="not in the cell netlist"):
        tails.tails_in_netlist((ROOT / "circuits" / "ctle.spice").read_text())


def test_only_the_blocks_asked_for():
    found = tails.tails_in_netlist(circuits_text(("la",)), blocks=["la"])
    assert set(found) == {f"la.{device}" for device in tails.TAIL_UNITS["la"]}


def test_tail_vector_names_the_device():
    assert tails.tail_vector("xla", "xmt2", "vdss") == "@n.xla.xmt2.nsg13_lv_nmos[vdss]"
    assert tails.tail_vector("xctle", "x5", "ids") == "@n.xctle.x5.nsg13_lv_nmos[ids]"
