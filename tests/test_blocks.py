import pathlib

import numpy as np
import pytest

from wolim import blocks
from wolim.codes import CTLE_CODES
from wolim.ngspice import SimulationError

OS = np.arange(blocks.OS_CODES)


# Offset DAC table

def test_range_is_half_the_span_and_step_the_largest():
    table = np.array([(OS - 32) * step for step in (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)])
    span, step = blocks.dac_figures(table)
    assert span == pytest.approx(31.5 * np.array([1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]))
    assert step == pytest.approx([1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0])


@pytest.mark.parametrize("where", [1, 62])
def test_largest_step_found_at_either_end(where):
    row = np.cumsum(np.r_[0.0, np.full(63, 1.0)])
    row[where:] += 2.0
    span, step = blocks.dac_figures(np.tile(row, (CTLE_CODES, 1)))
    assert step == pytest.approx(np.full(CTLE_CODES, 3.0))
    assert span == pytest.approx(np.full(CTLE_CODES, 32.5))


def test_table_of_wrong_width_or_nan_fails():
    with pytest.raises(ValueError):
        blocks.dac_figures(np.zeros((CTLE_CODES, 63)))
    table = np.tile(OS * 1.0, (CTLE_CODES, 1))
    table[3, 5] = np.nan
    with pytest.raises(ValueError):
        blocks.dac_figures(table)


def linear_case(ohms=100.0, gains=(1.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4)):
    # 1 uA a code into the first stage, balanced at the LA input by -ohms * current
    currents = np.tile((OS - 32) * 1e-6, (CTLE_CODES, 1)) + 3e-4
    trips = [-ohms * (code - 32) * 1e-6 + 0.002 for code in blocks.CONVERSION_OS]
    return currents, trips, np.array(gains)


def test_os_table_sign_scale_and_reference():
    currents, trips, gains = linear_case()
    table, residual = blocks.os_table(currents, trips, gains)
    assert residual < 1e-12
    assert table[:, blocks.MID_OS] == pytest.approx(np.zeros(CTLE_CODES), abs=1e-12)
    # a higher code gives more ones, 0.1 mV a code at the LA input, divided by the CTLE's gain
    assert table[0, 63] == pytest.approx(3.1, rel=1e-6)
    assert table[6, 0] == pytest.approx(-3.2 / 0.4, rel=1e-6)


def test_os_table_fits_a_compressing_stage():
    currents, _, gains = linear_case()
    x = np.array([(code - 32) * 1e-6 for code in blocks.CONVERSION_OS])
    trips = -100.0 * x - 2e7 * x ** 3
    table, residual = blocks.os_table(currents, trips, gains)
    assert residual < 1e-9
    shift = -22e-6
    assert table[0, 10] == pytest.approx(-(-100.0 * shift - 2e7 * shift ** 3) * 1e3, rel=1e-6)


def test_os_table_that_falls_with_the_code_fails():
    currents, trips, gains = linear_case(ohms=-100.0)
    with pytest.raises(SimulationError):
        blocks.os_table(currents, trips, gains)


# Limiting curve

@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_limiting_curve_offset_removed_along_the_input(offset):
    vin = np.arange(-0.34, 0.3425, 0.005)
    vout = 0.4 * np.tanh((vin - offset) / 0.02)
    curve, crossing = blocks.centred_curve(vin, vout, blocks.LA_DC_VIN_V)
    assert crossing == pytest.approx(offset, abs=2e-4)
    assert curve == pytest.approx(0.4 * np.tanh(blocks.LA_DC_VIN_V / 0.02), abs=0.02)
    assert curve[0] == pytest.approx(-0.4, abs=1e-3) and curve[-1] == pytest.approx(0.4, abs=1e-3)


def test_limiting_curve_that_does_not_rise_once_fails():
    vin = np.linspace(-0.34, 0.34, 137)
    for vout in (-np.tanh(vin / 0.02), np.tanh(vin / 0.02) + 2.0, np.sin(vin * 40.0)):
        with pytest.raises(ValueError):
            blocks.centred_curve(vin, vout, blocks.LA_DC_VIN_V)


def test_limiting_curve_offset_too_large_for_the_sweep_fails():
    vin = np.linspace(-0.34, 0.34, 137)
    with pytest.raises(ValueError):
        blocks.centred_curve(vin, np.tanh((vin - 0.06) / 0.02), blocks.LA_DC_VIN_V)


# Slicer

def test_threshold_from_either_staircase():
    rising = np.linspace(-3.0, 3.0, 13)
    ones = (rising > 0.7).astype(int)
    assert blocks.threshold(rising, ones) == pytest.approx(0.75)
    falling = rising[::-1]
    assert blocks.threshold(falling, (falling > 0.7).astype(int)) == pytest.approx(0.75)
    below = (rising > -0.7).astype(int)
    assert blocks.threshold(rising, below) == pytest.approx(-0.75)


def test_threshold_of_an_alternating_region_is_its_centre():
    rising = np.linspace(-3.0, 3.0, 13)
    ones = np.array([0, 0, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1, 1])
    assert blocks.threshold(rising, ones) == pytest.approx(-0.25)


def test_threshold_never_crossed_fails():
    rising = np.linspace(-3.0, 3.0, 13)
    with pytest.raises(SimulationError):
        blocks.threshold(rising, np.ones(13, dtype=int))
    with pytest.raises(ValueError):
        blocks.threshold(rising[[0, 1, 3, 4]], np.array([0, 0, 1, 1]))


def test_flip_time_counts_the_early_ones():
    steps = -12.0 + 8.0 * np.arange(13)
    assert blocks.flip_time(steps, (steps < 30.0).astype(int)) == pytest.approx(32.0)
    assert blocks.flip_time(steps, (steps < 10.0).astype(int)) == pytest.approx(8.0)
    with pytest.raises(SimulationError):
        blocks.flip_time(steps, np.zeros(13, dtype=int))


def test_aperture_and_delay_from_flips():
    # early, centre and late flips 20 ps apart about a sampling instant 40 ps after the clock source
    steps = -12.0 + 8.0 * np.arange(13)
    early = blocks.flip_time(steps, (steps < 22.0).astype(int))
    late = blocks.flip_time(steps, (steps < 54.0).astype(int))
    assert late - early == pytest.approx(32.0)


def test_decisions_read_sn_above_sp_as_one():
    t = np.linspace(0, 2e-9, 2001)
    split = np.where(t < 1e-9, 0.5, -0.5)
    edges = np.array([0.1e-9, 1.1e-9])
    assert list(blocks.decisions(t, split, edges)) == [1, 0]


def test_resolve_time_interpolated_and_wrong_sign_never_resolves():
    t = np.linspace(0, 1e-9, 101)
    split = np.clip((t - 0.1e-9) * 4e9, 0.0, 1.2)
    times = blocks.resolve_times(t, split, np.array([0.1e-9, 0.1e-9]), [1, -1], 1.2)
    assert times[0] == pytest.approx(0.15e-9, rel=1e-6)
    assert np.isinf(times[1])


def test_sensitivity_interpolates_in_log_amplitude():
    amplitudes = np.array([0.5, 1.0, 2.0, 4.0])
    worst = 300.0 - 50.0 * np.log(amplitudes)
    expected = np.exp((300.0 - 250.0) / 50.0)
    assert blocks.sensitivity(amplitudes, worst, 250.0) == pytest.approx(expected, rel=1e-9)


def test_sensitivity_bounds_and_failures():
    amplitudes = [1.0, 2.0, 3.0]
    assert blocks.sensitivity(amplitudes, [100.0, 90.0, 80.0], 250.0) == 1.0
    assert blocks.sensitivity(amplitudes, [np.inf, 200.0, 150.0], 250.0) == 2.0
    with pytest.raises(SimulationError):
        blocks.sensitivity(amplitudes, [np.inf, np.inf, 300.0], 250.0)
    between = np.exp(np.log(2.0) + 0.25 * np.log(1.5))
    assert blocks.sensitivity(amplitudes, [200.0, 300.0, 100.0], 250.0) == pytest.approx(between)


# Simulation output

def test_printed_values_read_and_checked(tmp_path):
    path = tmp_path / "servo.txt"
    path.write_text("trip = -1.0e-03\nla_cm = 8.7e-01\n")
    assert blocks.read_values(path, ["trip", "la_cm"]) == {"trip": -1e-3, "la_cm": 0.87}
    with pytest.raises(SimulationError):
        blocks.read_values(path, ["trip", "residual"])
    path.write_text("trip = nan\n")
    with pytest.raises(SimulationError):
        blocks.read_values(path, ["trip"])
    path.write_text("trip = oops\n")
    with pytest.raises(SimulationError):
        blocks.read_values(path, ["trip"])
    with pytest.raises(SimulationError):
        blocks.read_values(tmp_path / "none.txt", ["trip"])


def write_ac(path, freq, columns):
    data = []
    for values in columns:
        data += [freq, values]
    np.savetxt(path, np.column_stack(data))


def test_ac_transfer_on_the_grid(tmp_path):
    _, vectors = blocks.ac_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.2})
    freq = np.geomspace(1e6, 2e10, 173)
    pole = 1.0 / (1.0 + 1j * freq / 1e9)
    columns = []
    for name in vectors:
        columns.append(pole.real if name.endswith("_re") else pole.imag)
    write_ac(tmp_path / "ac.txt", freq, columns)
    result = blocks.read_ac(tmp_path / "ac.txt", vectors)
    expected = 1.0 / (1.0 + 1j * blocks.FREQ_HZ / 1e9)
    assert result["ctle"].shape == (CTLE_CODES, blocks.FREQ_HZ.size)
    assert np.abs(result["la"][3] - expected).max() < 2e-3
    assert np.abs(result["pads"] - expected).max() < 2e-3


def test_ac_sweep_short_or_garbled_fails(tmp_path):
    _, vectors = blocks.ac_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.2})
    freq = np.geomspace(1e6, 1e10, 161)
    write_ac(tmp_path / "ac.txt", freq, [np.ones(freq.size)] * len(vectors))
    with pytest.raises(SimulationError):
        blocks.read_ac(tmp_path / "ac.txt", vectors)
    freq = np.geomspace(1e6, 2e10, 173)
    write_ac(tmp_path / "ac.txt", freq, [np.ones(freq.size)] * (len(vectors) - 1))
    with pytest.raises(SimulationError):
        blocks.read_ac(tmp_path / "ac.txt", vectors)
    values = [np.ones(freq.size)] * len(vectors)
    values[2] = np.full(freq.size, np.nan)
    write_ac(tmp_path / "ac.txt", freq, values)
    with pytest.raises(SimulationError):
        blocks.read_ac(tmp_path / "ac.txt", vectors)


def test_pi_figures_missing_a_key_fail(monkeypatch, tmp_path):
    from wolim.benches import pi

    full = {key: 1.0 for key in blocks.PI_KEYS}
    swept = []
    monkeypatch.setattr(pi, "measure_pi", lambda env, folder, codes: swept.append(codes) or dict(full, extra=2.0),
                        raising=False)
    assert blocks.pi_timing({}, tmp_path) == full
    assert swept == [pi.PI_CELLS]
    partial = {key: 1.0 for key in blocks.PI_KEYS[:-1]}
    monkeypatch.setattr(pi, "measure_pi", lambda env, folder, codes: partial, raising=False)
    with pytest.raises(SimulationError):
        blocks.pi_timing({}, tmp_path)


def test_slicer_clock_with_a_missing_edge_fails():
    t = np.linspace(0, 3e-9, 3001)
    clock = np.where((t % 1e-9) < 0.5e-9, 1.2, 0.0)
    assert blocks.clock_crossings(t, clock, 1.2, 2).size == 2
    with pytest.raises(SimulationError):
        blocks.clock_crossings(t, clock, 1.2, 3)


# LA delay in limiting

def step_wave(delay_ps=0.0, dt=1e-12, stop=6e-9):
    t = np.arange(0.0, stop, dt)
    times, levels = zip(*blocks.limit_step_points())
    return t, np.interp(t - delay_ps * 1e-12, times, levels)


def limiting(vin):
    return 0.4 * np.tanh(vin / 0.02)


def test_crossing_delay_of_a_delayed_limiting_output():
    t, vin = step_wave()
    _, moved = step_wave(30.0)
    delays = blocks.crossing_delays(t, vin, limiting(moved))
    assert delays.size == blocks.LIMIT_EDGES
    assert delays * 1e12 == pytest.approx(np.full(blocks.LIMIT_EDGES, 30.0), abs=0.05)


def test_crossing_delay_of_an_inverted_or_missing_output_fails():
    t, vin = step_wave()
    _, moved = step_wave(30.0)
    with pytest.raises(SimulationError):
        blocks.crossing_delays(t, vin, -limiting(moved))
    stuck = limiting(np.where(t < 3e-9, moved, -0.15))
    with pytest.raises(SimulationError):
        blocks.crossing_delays(t, vin, stuck)
    # an output edge that lags past the next input edge is not paired with it
    _, late = step_wave(1100.0)
    with pytest.raises(SimulationError):
        blocks.crossing_delays(t, vin, limiting(late))


def test_crossing_delay_needs_a_rising_input():
    t, vin = step_wave()
    with pytest.raises(SimulationError):
        blocks.crossing_delays(t, -vin, limiting(-vin))
    with pytest.raises(SimulationError):
        blocks.crossing_delays(t, np.full(t.size, -0.15), limiting(vin))
    with pytest.raises(ValueError):
        blocks.crossing_delays(t, vin[:-1], limiting(vin))


def delay_transfer(delay_ps, gain=5.0):
    # a zero-phase roll-off keeps the edge's crossing and leaves nothing for the model's extrapolation past 20 GHz
    f = blocks.FREQ_HZ
    return gain * np.exp(-((f / 8e9) ** 2)) * np.exp(-2j * np.pi * f * delay_ps * 1e-12)


@pytest.mark.parametrize("delay_ps", [40.0, 80.0])
def test_small_signal_output_is_delayed_not_advanced(delay_ps):
    t, vin = step_wave(dt=1e-12, stop=blocks.LIMIT_GRID_PS * 1e-12)
    out = blocks.through_transfer(t, vin, blocks.FREQ_HZ, delay_transfer(delay_ps))
    delays = blocks.crossing_delays(t, vin, out)
    assert delays * 1e12 == pytest.approx(np.full(blocks.LIMIT_EDGES, delay_ps), abs=0.5)
    assert out.max() == pytest.approx(0.15, abs=0.01)


def test_small_signal_output_needs_a_closed_uniform_input():
    t, vin = step_wave()
    with pytest.raises(ValueError):
        blocks.through_transfer(t, np.where(t > 5.9e-9, 0.15, vin), blocks.FREQ_HZ, delay_transfer(40.0))
    with pytest.raises(ValueError):
        blocks.through_transfer(t ** 1.01, vin, blocks.FREQ_HZ, delay_transfer(40.0))


def fake_limit_run(transistor_ps):
    def fake(deck, folder, name):
        times, levels = zip(*blocks.limit_step_points())
        t = np.arange(0.0, 5.2e-9, 2e-12)
        columns = [np.interp(t, times, levels)]
        columns += [limiting(np.interp(t - delay * 1e-12, times, levels)) for delay in transistor_ps]
        data = []
        for values in columns:
            data += [t, values]
        np.savetxt(pathlib.Path(folder) / "limit.txt", np.column_stack(data))
    return fake


def test_limit_delay_is_transistor_less_small_signal(monkeypatch, tmp_path):
    transistor = [50.0, 60.0, 70.0, 95.0]
    monkeypatch.setattr(blocks, "run", fake_limit_run(transistor))
    la = np.array([delay_transfer(40.0, gain) for gain in (10.0, 8.0, 6.0, 4.0)])
    extra, slow, fast = blocks.limit_delays({"header": "h", "netlist": "n"}, tmp_path, la, 0.89)
    assert slow == pytest.approx(transistor, abs=0.3)
    assert fast == pytest.approx(np.full(4, 40.0), abs=0.5)
    assert extra == pytest.approx([10.0, 20.0, 30.0, 55.0], abs=0.6)


def test_limit_delay_without_simulation_output_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", lambda deck, folder, name: None)
    la = np.array([delay_transfer(40.0)] * 4)
    with pytest.raises(SimulationError):
        blocks.limit_delays({"header": "h", "netlist": "n"}, tmp_path, la, 0.89)


def test_limit_deck_drives_every_fb_code_with_loads():
    deck, names, points = blocks.limit_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.2}, 0.89)
    assert names == ["step", "out0", "out1", "out2", "out3"]
    assert deck.count(" slicer\n") == 4 * blocks.SLICER_LOADS
    assert deck.count(" la\n") == 4
    assert points[0][1] == points[-1][1] == pytest.approx(-0.15)


# Servo deck's initial guesses

ENV = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.14}


def test_servo_guess_deck_holds_vbn_and_frees_the_bias_block():
    deck = blocks.servo_guess_deck(ENV, 0.611276)
    assert f"xbias iref {blocks.OWN_VBN} vdd 0 bias" in deck
    assert "vheld vbn 0 0.611276" in deck
    assert "xbias iref vbn vdd 0 bias" not in deck
    assert "wrnodev nodes.txt" in deck
    assert "xlak63 " in deck and "xctlee0 " in deck


def test_servo_deck_starts_from_the_guesses():
    deck, names = blocks.servo_deck(ENV, {"vbn": 0.611276, "xbias.pr": 0.464067, "ut": -8.41e-4})
    assert "xbias iref vbn vdd 0 bias" in deck
    assert "vheld" not in deck
    assert ".nodeset v(vbn)=0.611276" in deck
    assert ".nodeset v(xbias.pr)=0.464067" in deck
    assert ".nodeset v(ut)=-0.000841" in deck
    assert deck.index(".nodeset") < deck.index(".control")
    assert names[0] == "trip"
    plain, _ = blocks.servo_deck(ENV)
    assert ".nodeset" not in plain


WRNODEV = """* Intermediate Transient Solution
* Circuit: * blocks servo guess
* Recorded at simulation time: 0
.ic v(vdd) = 1.14
.ic v(vbn) = 0.61128
.ic v(xlak48.fb0b) = 1.77738e-09
.ic v(ut) = -0.000841302
"""


def test_read_nodes_known_file(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(WRNODEV)
    nodes = blocks.read_nodes(path)
    assert nodes == {"vdd": 1.14, "vbn": 0.61128, "xlak48.fb0b": 1.77738e-09, "ut": -0.000841302}


@pytest.mark.parametrize("text", [
    WRNODEV + ".ic v(vbn) = 0.5\n",
    WRNODEV + ".ic v(iref) = nan\n",
    WRNODEV + ".ic v(iref) = oops\n",
    WRNODEV + "vbn 0.61\n",
    "* nothing\n",
])
def test_read_nodes_garbled_fails(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        blocks.read_nodes(path)
    with pytest.raises(SimulationError):
        blocks.read_nodes(tmp_path / "none.txt")


def fake_runs(monkeypatch, bias_text, nodes_text):
    def run(deck, folder, name):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if "wrnodev" in deck:
            (folder / "nodes.txt").write_text(nodes_text)
        else:
            (folder / "bias.txt").write_text(bias_text)
        return ""
    monkeypatch.setattr(blocks, "run", run)


BIAS_TEXT = "iref = 0.4679\nvbn = 0.6113\n"


def test_servo_guesses_drop_the_bias_blocks_own_vbn(monkeypatch, tmp_path):
    fake_runs(monkeypatch, BIAS_TEXT, WRNODEV + f".ic v({blocks.OWN_VBN}) = 0.6113\n")
    guesses = blocks.servo_guesses(ENV, tmp_path)
    assert blocks.OWN_VBN not in guesses
    assert guesses["vbn"] == 0.61128


@pytest.mark.parametrize("bias_text, own", [
    (BIAS_TEXT, 0.7113),
    (BIAS_TEXT.replace("iref = 0.4679", "iref = 1.1500"), 0.6113),
    (BIAS_TEXT.replace("vbn = 0.6113\n", ""), 0.6113),
])
def test_servo_guesses_fail_on_a_bad_bias_point(monkeypatch, tmp_path, bias_text, own):
    fake_runs(monkeypatch, bias_text, WRNODEV + f".ic v({blocks.OWN_VBN}) = {own}\n")
    with pytest.raises(SimulationError):
        blocks.servo_guesses(ENV, tmp_path)


def test_servo_guesses_without_the_own_vbn_fail(monkeypatch, tmp_path):
    fake_runs(monkeypatch, BIAS_TEXT, WRNODEV)
    with pytest.raises(SimulationError):
        blocks.servo_guesses(ENV, tmp_path)
