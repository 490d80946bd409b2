import pathlib

import numpy as np
import pytest

from wolim import clock_loads
from wolim.benches import pi_deck

CIRCUITS = pathlib.Path(__file__).resolve().parent.parent / "circuits"

CELL = """* a made-up cell with a clock inverter, a flop behind it and a data inverter
.subckt cell d clk q vdd vss
.subckt flop d ck q vdd vss
XM1 d ck m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2 m1 d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
+ ng=1
XM3 q m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends flop
XM1 cn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 cn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM3 cp cn vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XM4 dn d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM5 dn clk dm vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XF1 dn cn q vdd vss flop
cw_cn cn vss 8f
cw_dn dn vss 4f
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.startswith("x") or line.startswith("c")}


def test_keeps_clock_inputs_and_the_inverters_behind_them():
    text = clock_loads.clock_load(CELL, "cell", ("clk",))
    kept = devices(text)
    assert ".subckt cell_clock d clk q vdd vss" in text
    # the flop's clock gate and the data inverter go, and the pass gate on clk keeps no data node
    assert set(kept) == {"xm1", "xm2", "xm3", "xm5", "cw_cn"}
    assert kept["xm1"] == ["cn", "clk", "vss", "vss", "sg13_lv_nmos", "w=0.5u", "l=0.13u", "ng=1"]
    assert kept["xm3"][:2] == ["cp", "cn"]
    assert kept["xm5"][:4] == ["vss", "clk", "vss", "vss"]
    assert kept["cw_cn"] == ["cn", "vss", "8f"]


def test_demultiplexer_keeps_every_clock_input_and_no_data_path():
    text = clock_loads.clock_load((CIRCUITS / "demux4.spice").read_text(), "demux4")
    kept = devices(text)
    gates = {kept[name][1] for name in kept if name.startswith("x")}
    assert gates == {"r1", "clk", "clkb", "ra", "cn", "bn"}
    assert sum(1 for name in kept if name.startswith("x") and kept[name][1] in ("r1", "clk", "clkb")) == 6
    assert not any(node in ("d", "q0", "clk2", "clk4") for name in kept for node in kept[name][:4])


def test_divider_keeps_its_clock_buffer():
    kept = devices(clock_loads.clock_load((CIRCUITS / "div4.spice").read_text(), "div4"))
    assert kept["xm1"][:2] == ["cn", "clk"] and kept["xm3"][:2] == ["cp", "cn"]
    assert len([name for name in kept if name.startswith("x")]) == 4


def test_missing_or_garbled_cells_fail():
    with pytest.raises(ValueError, match="no subcircuit demux4"):
        clock_loads.clock_load(".subckt div4 clk clk2 clk4 vdd vss\n.ends\n", "demux4")
    with pytest.raises(ValueError, match="no .ends"):
        clock_loads.clock_load(".subckt demux4 d r1 clk clkb vdd vss\nXM1 a r1 vss vss sg13_lv_nmos\n", "demux4")
    with pytest.raises(ValueError, match="no pin clkb"):
        clock_loads.clock_load(".subckt demux4 d r1 clk vdd vss\n.ends\n", "demux4")
    with pytest.raises(ValueError, match="takes its gate"):
        clock_loads.clock_load(".subckt div4 clk clk2 clk4 vdd vss\nXM1 a b vss vss sg13_lv_nmos\n.ends\n", "div4")
    with pytest.raises(ValueError, match="no clock pins"):
        clock_loads.clock_load(CELL, "slicer")


# Deck check

def figures(delays, edge_shift=0.0, duty=5.0):
    table = np.asarray(delays, dtype=float)
    result = {key: 1.0 for key in pi_deck.SCALARS}
    result.update(pi_delay_ps=table, pi_edge_delay_ps=(table + edge_shift) % 1000.0, pi_duty_error_ps=duty)
    return result


def test_difference_is_the_largest_over_both_tables_and_either_sign():
    base = 700.0 + 31.25 * np.arange(32)
    moved = base.copy()
    moved[5] += 0.4
    moved[20] -= 0.7
    result = pi_deck.differences(figures(base % 1000.0), figures(moved % 1000.0, edge_shift=0.0))
    assert result["data_delay_difference_ps"] == pytest.approx(0.7)
    assert result["delay_difference_ps"] == pytest.approx(0.7)
    result = pi_deck.differences(figures(base % 1000.0, edge_shift=0.3), figures(base % 1000.0, edge_shift=-0.9))
    assert result["edge_delay_difference_ps"] == pytest.approx(1.2)
    assert result["data_delay_difference_ps"] == pytest.approx(0.0)


def test_difference_wraps_the_period_and_keeps_sign_of_scalars():
    assert pi_deck.delay_difference_ps([999.8, 10.0], [0.1, 10.2]) == pytest.approx(0.3)
    result = pi_deck.differences(figures([700.0], duty=5.0), figures([700.0], duty=6.5))
    assert result["pi_duty_error_difference_ps"] == pytest.approx(1.5)
    result = pi_deck.differences(figures([700.0], duty=6.5), figures([700.0], duty=5.0))
    assert result["pi_duty_error_difference_ps"] == pytest.approx(-1.5)


def test_model_run_difference_gives_the_loop_delay_in_ps():
    full, cut = figures([700.0]), figures([700.0])
    full["loop_delay_ns"], cut["loop_delay_ns"] = 6.6850, 6.6862
    result = pi_deck.differences(full, cut, pi_deck.MODEL_SCALARS)
    assert result["loop_delay_difference_ps"] == pytest.approx(1.2)
    assert "quadrant_error_difference_ps" not in result
    del cut["loop_delay_ns"]
    with pytest.raises(ValueError, match="loop_delay_ns"):
        pi_deck.differences(full, cut, pi_deck.MODEL_SCALARS)


def test_difference_fails_on_missing_or_unequal_tables():
    with pytest.raises(ValueError, match="gave no"):
        pi_deck.differences({"pi_delay_ps": [1.0]}, figures([1.0]))
    with pytest.raises(ValueError, match="differ in size"):
        pi_deck.delay_difference_ps([1.0, 2.0], [1.0])
    with pytest.raises(ValueError, match="finite"):
        pi_deck.delay_difference_ps([1.0, np.nan], [1.0, 2.0])
