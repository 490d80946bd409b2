import pytest

from wolim import wiring

NETLIST = """* extracted
.subckt ctle a b vss
X0 a b vss rppd l=1u w=1u
Cw0 a vss 1.5e-15
Cw1 a b 2f
C2 b vss 0.25p
.ends
"""


def test_known_nets():
    nets = wiring.wiring_ff(NETLIST.splitlines())
    assert nets["a"] == pytest.approx(3.5)
    assert nets["b"] == pytest.approx(252.0)
    assert nets["vss"] == pytest.approx(251.5)


def test_scale_letters():
    assert wiring.value_farad("8.5f") == pytest.approx(8.5e-15)
    assert wiring.value_farad("1.2P") == pytest.approx(1.2e-12)
    assert wiring.value_farad("3e-15") == pytest.approx(3e-15)


@pytest.mark.parametrize("line", ["Cw0 a vss", "Cw0 a vss abc", "Cw0 a vss 1q"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(ValueError):
        wiring.wiring_ff([line])


def test_netlist_without_capacitors_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        wiring.wiring_ff(["X0 a b vss rppd l=1u w=1u"])


def test_missing_file_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "wiring" in capsys.readouterr().err
