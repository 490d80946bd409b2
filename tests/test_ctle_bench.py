import numpy as np
import pytest

from wolim.benches import ctle_deck, ctle_post
from wolim.codes import CTLE_CODES, CTLE_LEGS, ctle_bits

FREQ = np.logspace(6, 10, 81)


def write_gains(folder, boosts_db, dc_db):
    # each code rises from its DC gain to DC + boost at 1 GHz, stays there to 3 GHz and then falls
    # at 40 dB a decade, which puts its 3 dB bandwidth at 3.56 GHz
    rows = []
    roll_off = 40 * np.log10(np.maximum(FREQ / 3e9, 1.0))
    for boost, dc in zip(boosts_db, dc_db):
        rows.append(np.where(FREQ < 1e9, dc + boost * np.log10(FREQ / 1e6) / 3, dc + boost) - roll_off)
    columns = []
    for row in rows:
        columns += [FREQ, row]
    np.savetxt(folder / ctle_deck.GAINS_FILE, np.column_stack(columns))


def write_operating_point(folder, values=(0.91, 0.96, 1.93)):
    row = []
    for value in values:
        row += [0.0, value]
    np.savetxt(folder / ctle_deck.OPERATING_FILE, np.array([row]))


def test_known_figures(tmp_path):
    boosts = [2.0, 3.0, 4.5, 5.0, 7.0, 8.0, 10.0]
    dc = [0.0, -1.0, -2.0, -3.0, -4.0, -5.0, -6.0]
    write_gains(tmp_path, boosts, dc)
    write_operating_point(tmp_path)
    values = ctle_post.figures(tmp_path)
    assert values["boost_span_db"] == pytest.approx(8.0, abs=1e-6)
    assert values["min_step_db"] == pytest.approx(0.5, abs=1e-6)
    for code in range(CTLE_CODES):
        assert values[f"boost_db_code{code}"] == pytest.approx(boosts[code], abs=1e-6)
        assert values[f"dc_gain_db_code{code}"] == pytest.approx(dc[code], abs=1e-6)
        assert values[f"bandwidth_ghz_code{code}"] == pytest.approx(3.56, abs=0.02)
    assert values["out_cm_v"] == pytest.approx(0.91)
    assert values["current_ma"] == pytest.approx(1.93)


def test_falling_boost_gives_negative_span(tmp_path):
    boosts = [10.0, 8.0, 7.0, 5.0, 4.5, 3.0, 2.0]
    write_gains(tmp_path, boosts, [0.0] * CTLE_CODES)
    write_operating_point(tmp_path)
    values = ctle_post.figures(tmp_path)
    assert values["boost_span_db"] == pytest.approx(-8.0, abs=1e-6)
    assert values["min_step_db"] == pytest.approx(0.5, abs=1e-6)


def test_missing_gains_fail(tmp_path, monkeypatch, capsys):
    write_operating_point(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctle_post.main() != 0
    assert "missing" in capsys.readouterr().err


def test_garbled_gains_fail(tmp_path, monkeypatch):
    (tmp_path / ctle_deck.GAINS_FILE).write_text("1e6 -0.1 1e6 nonsense\n2e6 -0.1\n")
    write_operating_point(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctle_post.main() != 0


def test_too_few_codes_fail(tmp_path, monkeypatch):
    np.savetxt(tmp_path / ctle_deck.GAINS_FILE, np.column_stack([FREQ, np.zeros_like(FREQ)] * 6))
    write_operating_point(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctle_post.main() != 0


def test_missing_operating_point_fails(tmp_path, monkeypatch):
    write_gains(tmp_path, [1.0] * CTLE_CODES, [0.0] * CTLE_CODES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctle_post.main() != 0


def test_committed_deck_is_current():
    assert ctle_deck.DECK.read_text() == ctle_deck.deck_text()


def test_deck_bits_follow_the_code_map():
    text = ctle_deck.deck_text()
    for code in range(CTLE_CODES):
        for leg, bit in enumerate(ctle_bits(code)):
            assert f"vb{code}_{leg} b{code}_{leg} 0 {'{vdd}' if bit else '0'}\n" in text
    assert sum(ctle_bits(0)) == CTLE_LEGS and sum(ctle_bits(CTLE_CODES - 1)) == 0
