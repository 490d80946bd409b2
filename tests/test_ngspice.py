import numpy as np
import pytest

from wolim import ngspice


def write(path, rows):
    np.savetxt(path, np.array(rows))
    return path


def test_columns_and_repeated_time_points(tmp_path):
    path = write(tmp_path / "w.dat", [[0, 1, 0, 5], [1e-12, 2, 1e-12, 6], [1e-12, 3, 1e-12, 7], [2e-12, 4, 2e-12, 8]])
    wave = ngspice.read_wrdata(path, ["a", "b"])
    assert list(wave["x"]) == [0, 1e-12, 2e-12]
    assert list(wave["a"]) == [1, 3, 4]
    assert list(wave["b"]) == [5, 7, 8]


def test_backwards_time_fails(tmp_path):
    path = write(tmp_path / "w.dat", [[2e-12, 1], [1e-12, 2], [3e-12, 3]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, ["a"])


def test_wrong_columns_and_missing_file_fail(tmp_path):
    path = write(tmp_path / "w.dat", [[0, 1, 0, 5], [1e-12, 2, 1e-12, 6]])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, ["a"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "none.dat", ["a"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "run simulation(s) aborted",
    "Unknown subckt: xla ...",
])
def test_log_failures(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(f"Circuit: lane\n{line}\n", "lane")


def test_clean_log_passes():
    ngspice.check_log("Circuit: lane\nNo. of Data Rows : 100\n", "lane")


def test_bench_env_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.bench_env()


def test_extracted_cells_by_their_comment(tmp_path):
    text = "* The cells of bench lane\n* ctle, extracted by Magic\n.subckt ctle a b\n.ends\n* la\n.subckt la a b\n.ends\n"
    assert ngspice.extracted_cells(text) == ["ctle"]
    assert ngspice.view(text) == "schematic, extracted ctle"
    assert ngspice.view("* la\n.subckt la a b\n.ends\n") == "schematic"
    project = "* The cells of bench lane\n* ctle, extracted by the project\n* ctle\n.subckt ctle a\n.ends\n* la\n.subckt la a\n.ends\n"
    assert ngspice.extracted_cells(project) == ["ctle"]
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert ngspice.netlist_text(str(path)) == text
    assert ngspice.netlist_text(text) == text
    with pytest.raises(OSError):
        ngspice.netlist_text(str(tmp_path / "missing.spice"))
