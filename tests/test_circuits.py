import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "diodevdd_2kv", "diodevss_2kv"}
LEAVES = {"rx_pad", "ctle", "la", "osdac", "slicer", "pi", "clkbuf", "demux4", "div4", "bias"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def elements(text):
    """(name, model or None) of every element line, and the subcircuits the text defines."""
    found = []
    defined = set()
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            defined.add(words[1].lower())
            continue
        if words[0].startswith("."):
            continue
        model = None
        if words[0][0] in "xX":
            model = [w for w in words[1:] if "=" not in w][-1].lower()
        elif words[0][0] in "vV":
            model = " ".join(words[3:]).lower()
        found.append((words[0], model))
    return found, defined


def check(text, allowed_subckts):
    found, defined = elements(text)
    problems = []
    for name, model in found:
        kind = name[0].lower()
        if kind == "x":
            if model not in KIT | defined | allowed_subckts:
                problems.append(f"{name}: {model} is neither a kit device nor a project cell")
        elif kind == "c":
            if not name.lower().startswith(("cw_", "cpad", "c_pad")):
                problems.append(f"{name}: a plain capacitor that is no wire load or pad metal")
        elif kind == "v" and name.lower().startswith("vsense_") and model == "0":
            continue
        else:
            problems.append(f"{name}: element kind {kind.upper()} is not allowed in a circuit")
    return problems


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.name)
def test_transistors_and_kit_devices_only(path):
    assert check(path.read_text(), LEAVES) == []


def test_every_leaf_block_is_there():
    assert {p.stem for p in CIRCUITS} >= LEAVES


@pytest.mark.parametrize("line", [
    "B1 a 0 v = v(b) * 2",
    "E1 a 0 b 0 10",
    "G1 a 0 b 0 1m",
    "F1 a 0 vsense 2",
    "H1 a 0 vsense 100",
    "a1 [d clk] [q] dff",
    "S1 a b c 0 sw",
    "V1 a 0 1.2",
    "V1 a b 0",
    "vsense_la vdd vdd_la 0.1",
    "vsense_la vdd vdd_la dc 0 ac 1",
    "R1 a b 1k",
    "C1 a b 1p",
    "X1 a b 0 0 nokit_nmos w=1u l=1u",
])
def test_forbidden_elements_are_found(line):
    text = f".subckt probe a b vdd vss\n{line}\n.ends probe\n"
    assert len(check(text, LEAVES)) == 1


def test_zero_volt_supply_sense_is_a_wire():
    text = ".subckt probe a b vdd vss\nvsense_la vdd vdd_la 0\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    assert check(text, LEAVES) == []


def test_continuation_and_parameters():
    text = ".subckt probe a b vdd vss\nXM1 a b vss vss\n+ sg13_lv_nmos w=1u l=0.13u ng=2\ncw_a a vss 2f\n.ends\n"
    assert check(text, LEAVES) == []
