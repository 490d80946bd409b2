import pytest

from wolim import reference


def test_reference_sources_into_the_pin_from_the_supply():
    text = reference.lines(pin="iref", supply="vdd", ground="vss")
    copy = [line for line in text if line.startswith("fref")]
    assert copy == ["fref vdd iref vrefsense 1"]
    assert any(line.startswith("xrref refr vss vss rppd") for line in text)


def test_reference_takes_the_bandgap_over_the_resistor():
    text = "\n".join(reference.lines())
    assert f"vbandgap refbg 0 {reference.BANDGAP_V}" in text
    assert f"l={reference.RESISTOR_L_UM}u" in text


def test_reference_scales_the_bandgap(monkeypatch):
    monkeypatch.delenv(reference.SCALE_VARIABLE, raising=False)
    assert reference.scale() == 1.0
    assert "vbandgap refbg 0 0.54" in reference.lines(factor=0.9)
    monkeypatch.setenv(reference.SCALE_VARIABLE, "1.1")
    assert "vbandgap refbg 0 0.66" in reference.lines()


def test_reference_scale_outside_its_tolerance_or_garbled_fails(monkeypatch):
    for text in ("1.2", "0.5", "ten", "0.9x"):
        monkeypatch.setenv(reference.SCALE_VARIABLE, text)
        with pytest.raises(ValueError):
            reference.scale()
