"""The size reader of the CTLE layout script."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ctle_layout", ROOT / "layout" / "ctle.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

TEXT = """* probe
.subckt other a b
XR9 a b b rppd w=9u l=9u
.ends other
.subckt ctle a b vdd vss
* pair
XM1 a b vss vss sg13_lv_nmos w=64u l=0.13u ng=8
XMT1 b a vss vss sg13_lv_nmos
+ w=12u l=500n ng=2 m=20
XRL1 vdd a vss rppd w=4u l=4.4u
XCS a b cap_cmim w=18u l=18u
.ends ctle
"""


def test_known_sizes():
    devices = layout.read_devices(TEXT)
    assert sorted(devices) == ["XCS", "XM1", "XMT1", "XRL1"]
    assert devices["XM1"].nodes == ["a", "b", "vss", "vss"]
    assert (devices["XM1"].w, devices["XM1"].l, devices["XM1"].ng, devices["XM1"].m) == (64, 0.13, 8, 1)
    assert (devices["XMT1"].w, devices["XMT1"].l, devices["XMT1"].ng, devices["XMT1"].m) == (12, 0.5, 2, 20)
    assert (devices["XRL1"].model, devices["XRL1"].w, devices["XRL1"].l) == ("rppd", 4, 4.4)
    assert (devices["XCS"].w, devices["XCS"].l) == (18, 18)


def test_the_ctle_schematic():
    devices = layout.read_devices((ROOT / "circuits" / "ctle.spice").read_text())
    assert len(devices) == 47
    assert (devices["XMT2"].w, devices["XMT2"].m) == (12, 20)
    assert devices["XMB4"].nodes == ["rep", "vtail", "vss", "vss"]
    assert (devices["XRBSB"].nodes, devices["XRBSB"].l) == (["shift", "vtail", "vss"], 25)
    assert devices["XRG0A"].nodes == ["sp", "g0a", "vss"]


@pytest.mark.parametrize("line, message", [
    ("XM1 a b vss vss sg13_lv_nmos w=64u l=0.13u", "no ng"),
    ("XCS a b cap_cmim w=18u", "no l"),
    ("XRL1 vdd a vss rppd w=4u 4.4u", "garbled"),
    ("RL1 vdd a 300", "garbled"),
    ("XRL1 vdd a vss rppd w=4x l=4.4u", "unreadable"),
    ("XRL1 vdd a rppd w=4u l=4.4u", "unknown device"),
])
def test_bad_lines_fail(line, message):
    with pytest.raises(ValueError, match=message):
        layout.read_devices(f".subckt ctle a b vdd vss\n{line}\n.ends\n")


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="no subckt ctle"):
        layout.read_devices(TEXT.replace(".subckt ctle", ".subckt amp"))
