import pytest

from wolim import merge

NETLIST = """* ctle, extracted by Magic
.subckt ctle sp sn vtail vss
X0 sp vtail vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X1 vss vtail sp vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X2 sn vtail vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X3 sp vtail vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=8u l=0.5u pre_layout=0
X4 sp sn vss rppd l=5.18u w=1u
X5 sp vtail vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u m=3 pre_layout=0
Cw0 sp vss 1e-15
.ends
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X") and "sg13_lv" in line]


def test_parallel_fingers_become_one_device():
    lines, before, after = merge.merge(NETLIST.splitlines())
    assert (before, after) == (5, 3)
    merged = {words[0]: words for words in devices(lines)}
    assert merged["X0"][1:5] == ["sp", "vtail", "vss", "vss"]
    assert merged["X0"][-1] == "m=5"
    assert "ad=1.14p" in merged["X0"] and "as=2.04p" in merged["X0"]
    assert merged["X2"][-1] == "m=1"
    assert merged["X3"][-1] == "m=1" and "w=8u" in merged["X3"]


def test_other_lines_pass_unchanged_in_order():
    lines, _, _ = merge.merge(NETLIST.splitlines())
    assert lines[0] == "* ctle, extracted by Magic"
    assert "X4 sp sn vss rppd l=5.18u w=1u" in lines
    assert lines.index("Cw0 sp vss 1e-15") > lines.index("X4 sp sn vss rppd l=5.18u w=1u")
    assert lines[-1] == ".ends"


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(ValueError, match="unreadable"):
        merge.merge(["X0 a b c d sg13_lv_nmos w=1u l 0.13u"])
    with pytest.raises(ValueError, match="continuation"):
        merge.merge(["X0 a b c d sg13_lv_nmos w=1u", "+ l=0.13u"])
    with pytest.raises(ValueError, match="no MOS"):
        merge.merge(["X4 sp sn vss rppd l=5.18u w=1u"])


def test_missing_file_fails(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge" in capsys.readouterr().err
