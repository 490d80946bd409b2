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
