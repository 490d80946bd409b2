import numpy as np
import pytest

from wolim import lane
from wolim.benches import lane as lane_bench


def test_source_levels_and_edges():
    points = lane.source_pwl([1, 0, 0, 1], 0.4, 80e-12, 500e-12, 1e-9)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert np.all(np.diff(times) > 0)
    assert values[0] == 0.0 and values[1] == 0.0
    # first bit a one: +0.2 V, reached 80 ps after the lead-in
    assert np.interp(1e-9 + 80e-12, times, values) == pytest.approx(0.2)
    assert np.interp(1e-9 + 40e-12, times, values) == pytest.approx(0.1)
    assert np.interp(1.5e-9 + 80e-12, times, values) == pytest.approx(-0.2)
    assert np.interp(2.5e-9 + 80e-12, times, values) == pytest.approx(0.2)


def test_pairing_errors_late_and_early():
    dout = np.array([[0, 1, 1, 0, 1, 0, 0, 1]])
    # edge after each bit equal to the next bit: late pairing
    late = np.array([[1, 1, 0, 1, 0, 0, 1, 0]])
    assert lane.pairing_errors(dout, late, follows_next=True) == (0, 5)
    # edge equal to the bit before it: early pairing
    assert lane.pairing_errors(dout, dout, follows_next=False) == (0, 5)
    # the swapped pairing fails at every transition
    assert lane.pairing_errors(dout, dout, follows_next=True) == (5, 5)
    assert lane.pairing_errors(dout, late, follows_next=False) == (5, 5)


def test_pairing_spans_words():
    dout = np.array([[0, 0, 0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1, 1, 1]])
    eout = np.zeros((2, 8), dtype=int)
    eout[0, 7] = 1
    assert lane.pairing_errors(dout, eout, follows_next=True) == (0, 1)
    assert lane.pairing_errors(dout, eout, follows_next=False) == (1, 1)


def digital(times, edges, level):
    return np.interp(times, edges, level)


def test_words_read_at_clock_rising_edges():
    t = np.linspace(0, 40e-9, 40001)
    clock = np.where((t % 4e-9) < 2e-9, 0.0, 1.2)
    wave = {"x": t, "clk_word": clock}
    for k in range(8):
        # dout[k] is high in the second word only for even k
        wave[f"dout{k}"] = np.where((t > 8e-9) & (t < 12e-9) & (k % 2 == 0), 1.2, 0.0)
        wave[f"eout{k}"] = np.where(t > 30e-9, 1.2, 0.0)
    times, dout, eout = lane.words(wave, 1.2, start=5e-9, stop=39e-9)
    assert times[0] == pytest.approx(6e-9, abs=2e-12)
    assert list(dout[1]) == [1, 0, 1, 0, 1, 0, 1, 0]
    assert dout[0].sum() == 0 and dout[2].sum() == 0
    assert eout[-1].sum() == 8 and eout[0].sum() == 0


def test_words_without_clock_fail():
    t = np.linspace(0, 10e-9, 101)
    wave = {"x": t, "clk_word": np.zeros_like(t)}
    wave.update({f"dout{k}": np.zeros_like(t) for k in range(8)})
    wave.update({f"eout{k}": np.zeros_like(t) for k in range(8)})
    with pytest.raises(ValueError):
        lane.words(wave, 1.2, start=0.0)


def clock_wave(late_ui):
    """clkd rising LATE_UI after the phase 0.5 UI from SETTLE, every second UI, with clkdb opposite."""
    t = np.linspace(0, 60e-9, 60001)
    high = ((t - lane.SETTLE) / lane.UI - 0.5 - late_ui) % 2.0 < 1.0
    return {"x": t, "clkd": np.where(high, 1.2, 0.0), "clkdb": np.where(high, 0.0, 1.2)}


def test_sampling_offset_sign():
    wave = clock_wave(0.1)
    assert lane.sampling_offset(wave, 1.2, 0.5) == pytest.approx(0.1, abs=0.01)
    assert lane.sampling_offset(wave, 1.2, 0.7) == pytest.approx(-0.1, abs=0.01)
    assert lane.sampling_offset(clock_wave(-0.2), 1.2, 0.5) == pytest.approx(-0.2, abs=0.01)


def test_sampling_offset_adds_the_slicer_delay():
    wave = clock_wave(0.1)
    # 25 ps of slicer delay is 0.05 UI more lateness
    assert lane.sampling_offset(wave, 1.2, 0.5, 25e-12) == pytest.approx(0.15, abs=0.01)
    assert lane.sampling_offset(wave, 1.2, 0.5, -100e-12) == pytest.approx(-0.1, abs=0.01)
    # half a UI away wraps to the far side of the eye, never beyond it
    assert abs(lane.sampling_offset(wave, 1.2, 0.1)) <= 0.5


def test_sampling_offset_averages_both_data_clocks():
    wave = clock_wave(0.1)
    # clkdb rising 20 ps later than clkd falling: dat1 samples 0.04 UI later, the mean 0.02 UI
    shifted = np.interp(wave["x"] - 20e-12, wave["x"], wave["clkdb"])
    wave["clkdb"] = shifted
    assert lane.sampling_offset(wave, 1.2, 0.5) == pytest.approx(0.12, abs=0.01)


def test_sampling_offset_without_clock_fails():
    wave = clock_wave(0.1)
    del wave["clkdb"]
    with pytest.raises(KeyError):
        lane.sampling_offset(wave, 1.2, 0.5)
    wave = clock_wave(0.1)
    wave["clkd"] = np.zeros_like(wave["x"])
    with pytest.raises(ValueError):
        lane.sampling_offset(wave, 1.2, 0.5)


def test_table_phase_matches_the_waveform():
    crossing = lane.CLOCK_EDGE_20_80 / 0.6 / 2
    delay = 430e-12
    t = np.linspace(0, 60e-9, 120001)
    # clkd rises DELAY after each crossing of the I source, clkdb half a period later
    high = ((t - crossing - delay) / lane.CLOCK_PERIOD) % 1.0 < 0.5
    wave = {"x": t, "clkd": np.where(high, 1.2, 0.0), "clkdb": np.where(high, 0.0, 1.2)}
    measured = lane.sampling_phase(wave, 1.2, 20e-12)
    assert lane.table_sampling_phase(delay, 20e-12) == pytest.approx(measured, abs=0.005)
    # one PI code later is 31.25 ps, 0.0625 UI
    later = lane.table_sampling_phase(delay + 31.25e-12, 20e-12)
    assert lane.phase_difference(later, measured) == pytest.approx(0.0625, abs=0.005)
    assert lane.phase_difference(measured, later) == pytest.approx(-0.0625, abs=0.005)


def test_eye_agreement():
    assert lane.eye_agreement_pct(0.180, 0.200) == pytest.approx(10.0)
    assert lane.eye_agreement_pct(0.200, 0.180) == pytest.approx(11.111, abs=0.001)
    assert lane.eye_agreement_pct(0.400, 0.200) == pytest.approx(100.0)
    assert lane.eye_agreement_pct(-0.050, 0.200) == pytest.approx(125.0)


@pytest.mark.parametrize("model, transistor", [(0.2, 0.0), (0.2, -0.01), (float("nan"), 0.2), (0.2, None)])
def test_eye_agreement_needs_an_open_transistor_eye(model, transistor):
    with pytest.raises((ValueError, TypeError)):
        lane.eye_agreement_pct(model, transistor)


def test_edge_schedule_windows():
    schedule, windows = lane_bench.edge_schedule({"pi": 30})
    assert [code for _, code in schedule] == [10, 2, 6]
    labels = [label for label, *_ in windows]
    assert labels == ["late", "early"]
    late, early = windows
    assert early[2] - late[3] == pytest.approx(lane_bench.PAIRING_GAP)
    assert schedule[1][0] == pytest.approx(late[3])


def test_front_end_deck_probes_the_la_input():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    chosen = {"ctle": 6, "fb": 1, "os": 31}
    deck, bits, _ = lane.frontend_deck(env, chosen, 40, probes=("la_in", "la"))
    assert "wrdata frontend.dat v(ctlep)-v(ctlen) v(laoutp)-v(laoutn)" in deck
    assert "xla ctlep ctlen laoutp laoutn" in deck
    assert bits.size == 40
    deck, _, _ = lane.frontend_deck(env, chosen, 40)
    assert "wrdata frontend.dat v(laoutp)-v(laoutn)\n" in deck
    for probes in ((), ("la", "ctle")):
        with pytest.raises(ValueError, match="no front-end probe"):
            lane.frontend_deck(env, chosen, 40, probes=probes)


def test_lane_writes_the_la_input_beside_the_output(tmp_path):
    names = lane.lane_vectors()
    assert names[:2] == ["v(xlane.laoutp)-v(xlane.laoutn)", "v(xlane.ctlep)-v(xlane.ctlen)"]
    columns = np.arange(2.0 * len(names))
    table = np.vstack([columns, columns + 1.0])
    table[:, 0::2] = [[0.0], [1e-12]]
    np.savetxt(tmp_path / "lane.dat", table)
    wave = lane.read_lane(tmp_path / "lane.dat")
    assert wave["la"][0] == 1.0 and wave["la_in"][0] == 3.0 and wave["idd"][0] == -11.0


# Initial guesses of the lane deck

DECK = "* lane\nxlane padp padn rx_lane\n\n.control\ntran 2p 1e-8 0 2e-11\nwrdata lane.dat v(clk_word)\n.endc\n.end\n"


def test_held_deck_holds_the_lanes_vbn_at_an_operating_point():
    held = lane.held_deck(DECK, 0.611276)
    assert "vheld xlane.vbn 0 0.611276" in held
    assert "tran" not in held and "wrdata" not in held
    assert held.index("vheld") < held.index(".control\nop\nwrnodev nodes.txt\n")
    with pytest.raises(ValueError):
        lane.held_deck("* lane\nxlane padp padn rx_lane\n.end\n", 0.6)


def test_started_deck_sets_every_guess_before_the_transient():
    started = lane.started_deck(DECK, {"xlane.vbn": 0.61128, "xlane.xla.vtail": 0.512345})
    assert started.startswith("* lane\nxlane padp padn rx_lane\n")
    assert ".nodeset v(xlane.vbn)=0.61128\n.nodeset v(xlane.xla.vtail)=0.512345\n" in started
    assert started.index(".nodeset") < started.index(".control\ntran 2p 1e-8 0 2e-11\n")
    assert "vheld" not in started
    with pytest.raises(ValueError):
        lane.started_deck(DECK, {})


@pytest.mark.parametrize("held, fails", [(0.6113, False), (0.6213, True), (None, True)])
def test_lane_guesses_need_the_held_vbn_in_the_lane(monkeypatch, tmp_path, held, fails):
    from pathlib import Path
    from wolim.ngspice import SimulationError

    def run(deck, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if "wrnodev" in deck:
            lines = [".ic v(vdd) = 1.14"] + ([f".ic v(xlane.vbn) = {held}"] if held is not None else [])
            (folder / "nodes.txt").write_text("\n".join(lines) + "\n")
        else:
            (folder / "bias.txt").write_text("iref = 0.4679\nvbn = 0.6113\n")
        return ""

    monkeypatch.setattr(lane.blocks, "run", run)
    monkeypatch.setattr(lane.ngspice, "run", run)
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.14}
    if fails:
        with pytest.raises(SimulationError):
            lane.lane_guesses(env, DECK, tmp_path)
    else:
        assert lane.lane_guesses(env, DECK, tmp_path) == {"vdd": 1.14, "xlane.vbn": 0.6113}
