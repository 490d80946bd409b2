import pytest

import model_synthetic
from wolim.model import cdr, jtol, load_params

PARAMS = load_params(model_synthetic.params())
CODES = {"ctle": 5, "fb": 1, "os": 32, "pi": 10}


def point(sj_hz, seed, log10_ber=-20.0, tolerance_uipp=1.0):
    return {"sj_hz": sj_hz, "seed": seed, "log10_ber": log10_ber, "tolerance_uipp": tolerance_uipp,
            "bits": 32000, "tail_samples": 12}


def test_the_worst_ber_and_the_least_tolerance_in_either_order():
    high = point(5e6, 3, log10_ber=-14.0, tolerance_uipp=0.6)
    low = point(1e6, 1, log10_ber=-30.0, tolerance_uipp=0.9)
    assert jtol.worst_ber([high, low]) is high
    assert jtol.worst_ber([low, high]) is high
    assert jtol.least_tolerance([high, low]) is high
    assert jtol.least_tolerance([low, high]) is high
    with pytest.raises(ValueError):
        jtol.worst_ber([])
    with pytest.raises(ValueError):
        jtol.least_tolerance([])


def test_convergence_is_the_largest_move_above_the_floor():
    steady = point(1e6, 1, log10_ber=-14.0) | {"log10_ber_2x": -14.4}
    moving = point(5e6, 2, log10_ber=-13.0) | {"log10_ber_2x": -11.2}
    assert jtol.convergence_decades([steady, moving]) == pytest.approx(1.8)
    assert jtol.convergence_decades([moving, steady]) == pytest.approx(1.8)
    # a rise counts as a fall does
    assert jtol.convergence_decades([steady | {"log10_ber": -14.4, "log10_ber_2x": -14.0}]) == pytest.approx(0.4)

    # beneath the floor both count at it
    deep = point(1e6, 4, log10_ber=-28.7) | {"log10_ber_2x": -16.9}
    assert jtol.convergence_decades([deep]) == 0.0
    assert jtol.convergence_decades([deep | {"log10_ber_2x": -14.5}]) == pytest.approx(1.5)
    assert jtol.convergence_decades([deep | {"log10_ber": -14.5}]) == pytest.approx(1.5)

    with pytest.raises(ValueError):
        jtol.convergence_decades([])
    with pytest.raises(ValueError):
        jtol.convergence_decades([steady | {"log10_ber_2x": float("nan")}])


def test_low_frequencies_run_sixteen_periods():
    assert jtol.sweep_updates(2e6, least=2000) == 2000
    assert jtol.sweep_updates(1e6, least=2000) == 2000
    assert jtol.sweep_updates(5e5, least=2000) == 4000
    assert jtol.sweep_updates(1e5, least=2000) == 20000
    assert jtol.sweep_updates(2e6) == jtol.ROW_UPDATES
    assert jtol.sweep_updates(1e5) == 20000


def test_row_takes_the_worst_point_and_worsens_with_amplitude():
    short = {"frequencies": (1e6, 50e6), "seeds": (1, 2), "updates": 400, "settle": 300}
    none = jtol.row(PARAMS, CODES, amplitude=0.0, **short)
    large = jtol.row(PARAMS, CODES, amplitude=0.8, **short)
    assert len(large["points"]) == 4
    assert [(p["sj_hz"], p["seed"]) for p in large["points"]] == [(1e6, 1), (1e6, 2), (50e6, 1), (50e6, 2)]
    assert large["worst"]["log10_ber"] == max(p["log10_ber"] for p in large["points"])
    # 0.8 UIpp at 50 MHz passes untracked and leaves under 0.2 UI of a 0.46 UI eye
    assert large["worst"]["sj_hz"] == 50e6
    assert large["worst"]["log10_ber"] > -6 > -12 > none["worst"]["log10_ber"]

    # each point's run at twice the updates starts as the run itself
    assert all(p["bits"] == 400 * 16 for p in large["points"])
    assert large["worst_2x"]["log10_ber"] == max(p["log10_ber_2x"] for p in large["points"])
    assert large["convergence_decades"] == jtol.convergence_decades(large["points"])

    lines = jtol.row_lines(large)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("# "))
    assert float(figures["jtol_log10_ber"]) == pytest.approx(large["worst"]["log10_ber"], abs=0.01)
    assert float(figures["jtol_log10_ber_2x"]) == pytest.approx(large["worst_2x"]["log10_ber"], abs=0.01)
    assert float(figures["jtol_convergence_decades"]) == pytest.approx(large["convergence_decades"], abs=0.01)
    assert figures["jtol_worst_mhz"] == "50"
    assert float(figures["jtol_log10_ber_1mhz"]) < float(figures["jtol_log10_ber_50mhz"])
    assert figures["jtol_bits"] == str(4 * 400 * 16)


def stand_in_tolerance(task):
    _, codes, sj_hz, seed, loop, updates = task
    assert loop == {"kp": 24, "cycles": 3}
    assert updates == {1e6: 3000, 1e7: 3000, 1e5: 20000}[sj_hz]
    # seed 3 is the worst at 1 MHz and seed 1 at 10 MHz, so both orders of the seeds are met
    worst = {1e6: 3, 1e7: 1}[sj_hz]
    return {"sj_hz": sj_hz, "seed": seed, "tolerance_uipp": 0.5 if seed == worst else 0.7 + 0.01 * seed,
            "bits": 32000, "tail_samples": seed, "log10_ber": -12.0 - 0.1 * seed, "log10_ber_2x": -12.5}


def test_sweep_keeps_the_worst_seed_of_each_point(monkeypatch):
    monkeypatch.setattr(jtol, "_tolerance", stand_in_tolerance)
    cases = [("tt", "a.json", CODES), ("ss_hot", "b.json", CODES)]
    rows = jtol.sweep(cases, frequencies=(1e6, 1e7), seeds=(1, 2, 3, 4), processes=1, kp=24, cycles=3, updates=3000)
    assert [(r["corner"], r["sj_mhz"], r["worst_seed"]) for r in rows] == [
        ("tt", 1.0, 3), ("tt", 10.0, 1), ("ss_hot", 1.0, 3), ("ss_hot", 10.0, 1)]
    assert all(r["tolerance_uipp"] == 0.5 for r in rows)
    assert rows[0]["tail_samples"] == 3
    assert (rows[0]["log10_ber"], rows[1]["log10_ber"]) == (-12.3, -12.1)
    assert rows[0]["log10_ber_2x"] == -12.5


def rows():
    return [
        {"corner": "tt", "sj_mhz": 0.1, "tolerance_uipp": 0.45, "worst_seed": 2, "bits": 40000, "tail_samples": 8,
         "log10_ber": -12.03, "log10_ber_2x": -12.4},
        {"corner": "tt", "sj_mhz": 5.0, "tolerance_uipp": 0.52, "worst_seed": 1, "bits": 32000, "tail_samples": 20,
         "log10_ber": -12.5, "log10_ber_2x": -11.9},
        {"corner": "tt", "sj_mhz": 50.0, "tolerance_uipp": 0.48, "worst_seed": 4, "bits": 32000, "tail_samples": 3,
         "log10_ber": -13.1, "log10_ber_2x": -12.8},
        {"corner": "ss_hot", "sj_mhz": 50.0, "tolerance_uipp": 0.47, "worst_seed": 3, "bits": 32000,
         "tail_samples": 2, "log10_ber": -12.2, "log10_ber_2x": -12.0},
        {"corner": "ss_hot", "sj_mhz": 5.0, "tolerance_uipp": 0.51, "worst_seed": 1, "bits": 32000,
         "tail_samples": 17, "log10_ber": -12.01, "log10_ber_2x": -12.77},
    ]


def test_table_reads_back_what_it_wrote(tmp_path):
    path = tmp_path / "jtol.txt"
    jtol.write_table(path, rows(), ["generated by a test"])
    assert path.read_text().startswith("# generated by a test\n")
    assert jtol.read_table(path) == rows()


def test_summary_takes_the_least_from_1_to_50_mhz_in_either_order():
    least = jtol.summary(rows())
    assert (least["tt"]["sj_mhz"], least["tt"]["tolerance_uipp"]) == (50.0, 0.48)
    assert (least["ss_hot"]["sj_mhz"], least["ss_hot"]["tolerance_uipp"]) == (50.0, 0.47)
    least = jtol.summary(rows()[::-1])
    assert (least["tt"]["sj_mhz"], least["ss_hot"]["sj_mhz"]) == (50.0, 50.0)


HEAD = "corner sj_mhz tolerance_uipp worst_seed bits tail_samples log10_ber log10_ber_2x\n"


@pytest.mark.parametrize("text, message", [
    ("", "column names"),
    ("corner sj_mhz tolerance_uipp\n", "column names"),
    ("corner sj_mhz tolerance_uipp worst_seed bits tail_samples\ntt 1 0.5 1 32000 4\n", "column names"),
    (HEAD, "no rows"),
    (HEAD + "tt 1 0.5 1 32000 4 -12.1\n", "7 fields"),
    (HEAD + "tt 1 half 1 32000 4 -12.1 -12.2\n", "line 2"),
    (HEAD + "tt 1 -0.5 1 32000 4 -12.1 -12.2\n", "out of range"),
    (HEAD + "tt nan 0.5 1 32000 4 -12.1 -12.2\n", "out of range"),
    (HEAD + "tt 1 0.5 1 32000 4 -12.1 nan\n", "out of range"),
    (HEAD + "tt 1 0.5 1 32000 4 12.1 -12.2\n", "out of range"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "jtol.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        jtol.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        jtol.read_table(tmp_path / "none.txt")


def test_the_loop_reaches_the_simulation():
    assert cdr.total_delay_ns(PARAMS, cycles=3) - cdr.total_delay_ns(PARAMS) == 8.0
    slow = cdr.simulate(PARAMS, 5, 1, cycles=3, updates=10, settle=0)
    assert slow.delay_ns == cdr.total_delay_ns(PARAMS, cycles=3)


@pytest.mark.parametrize("argv", [["a", "b"], ["a", "b", "c", "--frequencies", "1,x"],
                                  ["a", "b", "c", "--corners", "ss_cold"], ["a", "b", "c", "--frequencies", "0"],
                                  ["a", "b", "c", "--updates", "0"], ["a", "b", "c", "--updates", "many"]])
def test_bad_arguments_fail(argv):
    with pytest.raises((ValueError, SystemExit)):
        jtol.arguments(argv)


def test_make_jtol_writes_its_table_and_fails_on_an_unsettled_point(monkeypatch, tmp_path, capsys):
    import wolim.bring_up

    for corner in ("tt", "ss_hot"):
        (tmp_path / f"params_{corner}.json").write_text("{}")
    monkeypatch.setattr(wolim.bring_up, "codes_on", lambda measured, folder, clock: (None, CODES))
    monkeypatch.setattr(jtol, "commit_of", lambda path: "abc1234")
    monkeypatch.setattr(jtol, "model_commit", lambda: "abc1234")
    monkeypatch.setattr(jtol, "plot", lambda rows, path, title: None)
    unsettled = rows()
    monkeypatch.setattr(jtol, "sweep", lambda cases, frequencies, processes, kp, cycles, updates: unsettled)
    argv = [str(tmp_path), str(tmp_path / "jtol.txt"), str(tmp_path / "jtol.png"), "--corners", "tt,ss_hot"]

    # tt at 5 MHz moves by 0.6 decade and ss_hot at 5 MHz by 0.76, both within one
    assert jtol.main(argv) == 0
    assert "convergence_decades = 0.76" in capsys.readouterr().out
    assert jtol.read_table(tmp_path / "jtol.txt") == unsettled

    unsettled[2]["log10_ber_2x"] = -11.6
    with pytest.raises(ValueError, match="tt 50 MHz"):
        jtol.main(argv)
    assert jtol.read_table(tmp_path / "jtol.txt") == unsettled
