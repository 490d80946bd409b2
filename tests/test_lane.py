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


def test_sampling_offset_sign():
    t = np.linspace(0, 60e-9, 60001)
    # data clock rising 0.1 UI after the eye centre at 0.5 UI
    late = ((t - lane.SETTLE) / lane.UI - 0.6) % 2.0 < 1.0
    wave = {"x": t, "clkd": np.where(late, 1.2, 0.0)}
    assert lane.sampling_offset(wave, 1.2, 0.5) == pytest.approx(0.1, abs=0.01)
    assert lane.sampling_offset(wave, 1.2, 0.7) == pytest.approx(-0.1, abs=0.01)


def test_edge_schedule_windows():
    schedule, windows = lane_bench.edge_schedule({"pi": 30})
    assert [code for _, code in schedule] == [10, 2, 6]
    labels = [label for label, *_ in windows]
    assert labels == ["late", "early"]
    late, early = windows
    assert early[2] - late[3] == pytest.approx(lane_bench.PAIRING_GAP)
    assert schedule[1][0] == pytest.approx(late[3])


def test_missing_codes_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "CODES_DIR", tmp_path)
    with pytest.raises(Exception, match="no lane codes"):
        lane.load_codes("nocorner")
    (tmp_path / "tt.toml").write_text("[codes]\nctle = 3\n")
    with pytest.raises(Exception, match="needs"):
        lane.load_codes("tt")
