import pathlib

import numpy as np
import pytest

from wolim import lane, measure, power

ROOT = pathlib.Path(__file__).resolve().parent.parent


def wave(blocks_a=1e-3, reference_a=50e-6, extra_a=0.0):
    """Square currents between 0 and twice BLOCKS_A, so that each averages BLOCKS_A over whole periods."""
    time = np.linspace(0.0, 20e-9, 2001)
    square = np.where((time / 1e-9) % 1.0 < 0.5, 2.0, 0.0)
    out = {"x": time}
    for name in power.wave_names():
        out[name] = blocks_a * square
    out["i_reference"] = np.full_like(time, reference_a)
    out["idd"] = len(power.SENSES) * blocks_a * square + reference_a + extra_a
    return out


def test_known_currents():
    currents = power.supply_currents(wave(), 2e-9, 18e-9)
    assert currents["ctle"] == pytest.approx(1e-3, rel=1e-3)
    assert currents["blocks"] == pytest.approx(13e-3, rel=1e-3)
    assert currents["reference"] == pytest.approx(50e-6)
    assert currents["total"] == pytest.approx(13.05e-3, rel=1e-3)
    assert currents["rest"] == pytest.approx(50e-6, abs=1e-8)
    assert currents["unaccounted"] == pytest.approx(0.0, abs=1e-8)


def test_current_no_source_holds():
    currents = power.supply_currents(wave(extra_a=0.3e-3), 2e-9, 18e-9)
    assert currents["rest"] == pytest.approx(0.35e-3, abs=1e-8)
    assert currents["unaccounted"] == pytest.approx(0.3e-3, abs=1e-8)


def test_missing_vector_fails():
    for name in ("i_la", "i_reference", "idd"):
        broken = wave()
        del broken[name]
        with pytest.raises(ValueError, match=name):
            power.supply_currents(broken, 2e-9, 18e-9)


def test_window_outside_the_run_fails():
    with pytest.raises(ValueError, match="window"):
        power.supply_currents(wave(), 2e-9, 25e-9)


def test_printed_in_milliamps(capsys):
    power.print_figures(power.supply_currents(wave(), 2e-9, 18e-9))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["idd_pi_edge_ma"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["idd_total_ma"]) == pytest.approx(13.05, abs=1e-3)
    assert len(printed) == len(power.SENSES) + 5


def test_vectors_follow_the_names():
    vectors = power.vectors()
    assert vectors[0] == "i(v.xlane.vsense_ctle)"
    assert vectors[-1] == "i(vrefsense)"
    assert len(vectors) == len(power.wave_names())
    assert lane.lane_vectors()[-len(vectors):] == vectors


def test_every_block_supply_passes_a_sense_source():
    lines = [line.split() for line in (ROOT / "circuits" / "rx_lane.spice").read_text().splitlines()]
    sources = {words[0]: words[1:] for words in lines if words and words[0].startswith("vsense_")}
    assert set(sources) == set(power.SENSES.values())
    fed = {nodes[1] for nodes in sources.values() if nodes[0] == "vdd" and nodes[2] == "0"}
    instances = [words for words in lines if words and words[0].startswith("x")]
    assert len(instances) == 20
    for words in instances:
        # supply and ground are the last two nodes before the subckt's name
        assert words[-3] in fed, words[0]


def test_window_mean_on_a_ramp():
    t = np.r_[0.0, 3e-9, 4e-9, 9e-9, 10e-9]
    values = 10e-3 + 20e-3 * t / 10e-9
    assert measure.window_mean(t, values, 2.5e-9, 7.5e-9) == pytest.approx(20e-3)
    assert measure.window_mean(t, values, 0.0, 5e-9) == pytest.approx(15e-3)
    assert measure.window_mean(t, -values, 5e-9, 10e-9) == pytest.approx(-25e-3)
    with pytest.raises(ValueError):
        measure.window_mean(t, values, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.window_mean(t[:-1], values, 0.0, 5e-9)
