import numpy as np
import pytest

from wolim import blocks, lane, ngspice, plots, plots_eyes, power, prbs
from wolim.benches.lane import LANE_WORDS

LOG = """reference_factor = 1.000
ctle_code = 5
fb_code = 2
os_code = 31
pi_code = 19
phase_drift_code = +0.10
errors = 0
bits = 136
"""


def lane_folder(root, swing=1.0, log=LOG):
    """A corner folder as the lane bench leaves it, with a two-level LA output of SWING."""
    folder = root / "tt"
    (folder / "lane").mkdir(parents=True)
    (folder / "command.log").write_text(log)
    nbits = lane.bits_for_words(LANE_WORDS)
    bits = prbs.prbs7(nbits, seed=lane.PRBS_SEED)
    time = np.arange(0.0, lane.LEAD_IN + nbits * lane.UI + 1e-9, 5e-12)
    edges = lane.LEAD_IN + 10e-9 + np.arange(nbits) * lane.UI
    level = np.where(bits > 0, swing / 2, -swing / 2)
    points_t = np.concatenate(([0.0], np.repeat(edges, 2) + np.tile([-50e-12, 50e-12], nbits)))
    points_v = np.empty(points_t.size)
    points_v[0] = -swing / 2
    points_v[1::2] = np.concatenate(([-swing / 2], level[:-1]))
    points_v[2::2] = level
    la = np.interp(time, points_t, points_v)
    count = len(lane.lane_vectors())
    columns = [np.zeros_like(time)] * count
    columns[0] = la
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(folder / "lane" / "lane.dat", table)
    return folder


def test_figures_from_the_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures = plots_eyes.read_figures(path, ("ctle_code", "bits", "phase_drift_code"))
    assert figures == {"ctle_code": 5.0, "bits": 136.0, "phase_drift_code": 0.1}


def test_missing_or_garbled_log_fails(tmp_path):
    path = tmp_path / "command.log"
    with pytest.raises(ValueError, match="missing bench log"):
        plots_eyes.read_figures(path, ("bits",))
    path.write_text(LOG)
    with pytest.raises(ValueError, match="no figure eye, width"):
        plots_eyes.read_figures(path, ("bits", "eye", "width"))
    path.write_text(LOG + "eye_height_mv = open\n")
    with pytest.raises(ValueError, match="unreadable"):
        plots_eyes.read_figures(path, ("bits",))


def test_title_names_run_corner_codes_and_bits():
    figures = {"ctle_code": 5.0, "fb_code": 2.0, "os_code": 31.0, "pi_code": 19.0, "bits": 136.0}
    title = plots_eyes.lane_title("CI run at abc1234", "ss_hot", figures)
    assert title == "LA output, ss_hot, CI run at abc1234\ncodes 5, 2, 31, 19 (CTLE, fb, offset, data PI), 136 bits"


def test_lane_eye_from_a_run_folder(tmp_path):
    folder = lane_folder(tmp_path / "run")
    path = tmp_path / "eye.png"
    height, width, _ = plots_eyes.lane_eye(folder, path, "run")
    assert height == pytest.approx(1.0, abs=0.01)
    assert width == pytest.approx(1.0, abs=0.01)
    assert 5000 < path.stat().st_size < 100_000


def test_lane_command_draws_every_corner(tmp_path, capsys):
    lane_folder(tmp_path / "run", swing=0.5)
    assert plots_eyes.main(["lane", str(tmp_path / "run"), str(tmp_path)]) == 0
    assert (tmp_path / "eye_lane_tt.png").exists()
    assert "500.0 mV" in capsys.readouterr().out


def test_lane_run_without_its_waveform_fails(tmp_path, capsys):
    folder = lane_folder(tmp_path / "run")
    (folder / "lane" / "lane.dat").unlink()
    with pytest.raises(ngspice.SimulationError):
        plots_eyes.lane_eye(folder, tmp_path / "eye.png", "run")
    assert plots_eyes.main(["lane", str(tmp_path / "run"), str(tmp_path)]) == 1
    assert "missing simulation output" in capsys.readouterr().err


def test_lane_run_of_more_bits_than_sent_fails(tmp_path):
    folder = lane_folder(tmp_path / "run", log=LOG.replace("bits = 136", "bits = 1360"))
    with pytest.raises(ValueError, match="more than"):
        plots_eyes.lane_eye(folder, tmp_path / "eye.png", "run")


def test_empty_run_folder_fails(tmp_path, capsys):
    (tmp_path / "run" / "tt").mkdir(parents=True)
    assert plots_eyes.main(["lane", str(tmp_path / "run"), str(tmp_path)]) == 1
    assert "no corner folder" in capsys.readouterr().err
    assert plots_eyes.main(["linear", str(tmp_path / "run"), str(tmp_path / "linear.png")]) == 1


def test_front_end_run_without_its_transfers_fails(tmp_path):
    folder = tmp_path / "ss_hot"
    folder.mkdir()
    (folder / "command.log").write_text("ctle_code = 5\nbits = 184\n")
    with pytest.raises(ngspice.SimulationError, match="ac.txt"):
        plots_eyes.linear_eyes(folder)


def test_ac_columns_as_the_deck_writes_them():
    _, vectors = blocks.ac_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.2})
    assert blocks.ac_vectors() == vectors


def test_eye_pair_drawn(tmp_path):
    time = np.arange(0.0, 40e-9, 5e-12)
    first = np.sin(np.pi * time / lane.UI)
    path = tmp_path / "pair.png"
    plots.plot_eye_pair((time, first), (time, 0.9 * first), lane.UI, 5e-9, 40e-9, 0.5, path, "pair", ("a", "b"))
    assert 5000 < path.stat().st_size < 100_000


def test_lane_vectors_hold_the_supply_sense():
    assert lane.lane_vectors()[-len(power.vectors()):] == power.vectors()
