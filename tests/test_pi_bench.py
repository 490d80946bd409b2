import numpy as np
import pytest

from wolim.benches import pi
from wolim.codes import PI_CODES
from wolim.ngspice import SimulationError

VDD = 1.2
STEP = 1e-12
LATENCY = 0.4e-9
EDGE = 20e-12


def code_at(times, loop=True):
    """The code held at each of TIMES, LATENCY earlier, as the clock pins see it."""
    starts = np.array([pi.code_start_ns(c, loop) for c in range(PI_CODES)]) * 1e-9
    return np.clip(np.searchsorted(starts, np.asarray(times) - LATENCY, side="right") - 1, 0, PI_CODES - 1)


def clock(t, rises, falls):
    """A rail-to-rail clock with linear 20 ps edges through half swing at the given times."""
    level = np.zeros(t.size)
    events = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    state = 0.0
    for when, target in events:
        ramp = np.clip((t - when) / EDGE + 0.5, 0, 1)
        inside = t >= when - EDGE / 2
        level = np.where(inside, (1 - ramp) * state + ramp * target, level)
        state = float(target)
    return VDD * level


def buffer_edges(delays_ps, duty_ps, skew_ps, loop=True):
    """Edges of clk and clkb for the given delay, low-phase error and clkb lag of each code."""
    delays_ps = np.asarray(delays_ps)
    start = np.arange(int(pi.stop_ns(loop=loop)) + 2) * 1e-9
    codes = code_at(start + delays_ps.mean() * 1e-12, loop)
    rises = start + delays_ps[codes] * 1e-12
    codes = code_at(rises, loop)
    rises = start + delays_ps[codes] * 1e-12
    falls = rises - (500.0 + np.asarray(duty_ps)[codes]) * 1e-12
    lag = np.asarray(skew_ps)[codes] * 1e-12
    return (rises, falls), (falls + lag, rises + lag)


def waveforms(data_delays, edge_delays, duty=None, skew=None, loop=True):
    """Bench probes for given delays by code; the edge clock is indexed by its own code c + 8."""
    t = np.arange(0.0, pi.stop_ns(loop=loop) * 1e-9, STEP)
    zero = np.zeros(PI_CODES)
    duty = duty or {}
    skew = skew or {}
    edge_by_run = np.roll(edge_delays, -8)
    wave = {"x": t, "srci": 0.2 * np.sin(2 * np.pi * 1e9 * t)}
    for clk, clkb, delays in (("clkd", "clkdb", data_delays), ("clke", "clkeb", edge_by_run),
                              ("dclk", "dclkb", data_delays)):
        (rises, falls), (rises_b, falls_b) = buffer_edges(
            delays, duty.get(clk, zero), skew.get(clk, zero), loop)
        wave[clk] = clock(t, rises, falls)
        wave[clkb] = clock(t, rises_b, falls_b)
    return wave


def delays_from(steps, first=690.0):
    return first + np.concatenate(([0.0], np.cumsum(steps[:-1])))


# Schedule

def test_every_code_lands_at_the_same_phase_of_its_hold():
    starts = np.array([pi.code_start_ns(c) for c in range(1, PI_CODES)])
    phase = np.mod(starts - (np.arange(1, PI_CODES) - 1) * pi.STEP_PS * 1e-3, 1.0)
    assert np.allclose(phase, phase[0])
    assert pi.code_start_ns(PI_CODES) == pytest.approx(pi.FIRST_HOLD_NS + (PI_CODES - 1) * pi.HOLD_NS + 3.0)
    assert pi.stop_ns() > pi.code_start_ns(PI_CODES) + pi.WINDOW_NS[1]


def test_control_levels_follow_the_code_map():
    assert pi.control_levels(0) == [1, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert pi.control_levels(3) == [1, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    assert pi.control_levels(10) == [0, 1, 1, 1, 1, 1, 1, 1, 0, 0]
    assert pi.control_levels(24) == [1, 0, 1, 1, 1, 1, 1, 1, 1, 1]
    assert pi.control_levels(33) == pi.control_levels(1)


def test_edge_controls_run_eight_codes_ahead():
    names, lines = pi.control_sources("e", 8)
    assert names[:2] == ["sgnie", "sgnqe"]
    first = {line.split()[0]: line.split("PWL(")[1].split()[1] for line in lines if "PWL(" in line}
    # code 8: signs (0, 1) with all eight cells on Q
    assert first["Vsgnie"] == "{vdd*0}"
    assert first["Vsgnqe"] == "{vdd*1}"
    assert first["Vte7"] == "{vdd*1}"


def test_loop_step_holds_the_old_codes_until_the_register_fires():
    # data 24 -> 0: sgn_q rises and every cell leaves Q; edge 0 -> 8: sgn_i falls and every cell goes to Q
    _, data_lines = pi.control_sources("d", 0)
    _, edge_lines = pi.control_sources("e", 8)
    offsets = {line.split()[0]: line.split("*(")[1].split(")")[0]
               for line in data_lines + edge_lines if line.startswith("B")}
    assert offsets["Bsgnqd"] == "-1"
    assert all(offsets[f"Btd{k}"] == "1" for k in range(8))
    assert offsets["Bsgnie"] == "1"
    assert all(offsets[f"Bte{k}"] == "-1" for k in range(8))
    assert "Bsgnid" not in offsets and "Bsgnqe" not in offsets
    assert pi.loop_pin() == ("sgnqd", 0, 1)
    register = "\n".join(pi.loop_register())
    assert "[clk4 arm]" in register
    assert sum(line.startswith("Aloop") and line.endswith("loopreg") for line in pi.loop_register()) == pi.LOOP_EDGES


def test_loop_pattern_follows_clkd_two_periods_late():
    (old0, old1), (new0, new1) = pi.loop_bits()
    assert (old0, new0) == (0, 1)
    assert (old1, new1) == (1, 0)
    lines = {line.split()[0]: line for line in pi.slicer_inputs()}
    assert lines["Apatternin"].startswith("Apatternin [clkd window]")
    buffer = next(line for line in pi.slicer_inputs() if "d_buffer" in line)
    delay_ps = float(buffer.split("rise_delay=")[1].split("n")[0]) * 1e3
    # the bridge's ramp reaches half swing half an edge after the delayed event
    assert delay_ps + pi.PATTERN_EDGE_PS / 2 == pytest.approx(2 * pi.PERIOD_PS + pi.PATTERN_OFFSET_PS, abs=0.1)
    assert "v(window)" in lines["Bslp"] and "v(window)" in lines["Bsln"]
    assert f"{pi.LOOP_END_NS:.3f}n 1" in lines["Vwindow"]


def test_source_edge_and_quadrature():
    line = pi.source_line("qp", 250.0, True, 100.0)[0]
    points = line.split("PWL(")[1].split(")")[0].split()
    times = [float(p.rstrip("p")) for p in points[0::2]]
    values = [float(v) for v in points[1::2]]
    # 0.9 V to 1.0 V is half the ramp, whose middle 60 % takes the 100 ps edge
    assert values[:2] == [0.9, 1.0]
    assert times[1] - times[0] == pytest.approx(100.0 / 0.6 / 2, abs=0.01)
    assert "td=250.000p" in line
    falling = pi.source_line("qn", 250.0, False, 100.0)[0]
    assert "0.000p 0.900 83.333p 0.800" in falling


def test_deck_uses_the_real_loads():
    text = pi.deck(".param vdd=1.2", "* cells")
    assert text.count(" slicer\n") == 4
    assert text.count(" demux4\n") == 4
    assert text.count(" div4\n") == 1
    assert text.count(" clkbuf\n") == 3
    assert text.count(" pi\n") == 2
    assert "fref vdd iref vrefsense 1" in text
    assert text.count(" 100\n") == 4
    assert "xdmd0 dat0 dclkb dclk dclkb" in text


def test_include_takes_path_or_text():
    assert pi.include("/tmp/cells.spice") == ".include /tmp/cells.spice"
    assert pi.include(".lib models mos_tt\n.temp 27") == ".lib models mos_tt\n.temp 27"


# Measurement

def test_known_delays_duty_and_skew():
    steps = np.full(PI_CODES, 31.25)
    steps[[3, 19]] = [42.0, 20.5]
    data = delays_from(steps)
    edge = data.copy()
    edge[5] += 4.0
    edge[17] -= 7.0
    duty = {"clkd": np.zeros(PI_CODES), "clke": np.zeros(PI_CODES)}
    duty["clkd"][12] = 9.0
    duty["clke"][2] = 6.0
    skew = {"clkd": np.full(PI_CODES, 3.0)}
    wave = waveforms(data, edge, duty, skew)

    delays, duty_ps, skew_ps = pi.measure_run(wave, VDD)
    assert np.allclose(pi.wrap(delays["clkd"] - data), 0.0, atol=0.5)
    found = pi.measure.pi_steps(delays["clkd"])
    assert found.max() == pytest.approx(42.0, abs=0.5)
    assert found.min() == pytest.approx(20.5, abs=0.5)
    assert np.abs(pi.wrap(delays["clke"] - delays["clkd"])).max() == pytest.approx(7.0, abs=0.5)
    assert duty_ps["clkd"] == pytest.approx(9.0, abs=0.5)
    assert duty_ps["clke"] == pytest.approx(6.0, abs=0.5)
    assert skew_ps["clkd"] == pytest.approx(3.0, abs=0.5)
    assert skew_ps["clke"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_skew_and_duty_either_order(order):
    data = delays_from(np.full(PI_CODES, 31.25))
    edge = data.copy()
    edge[[4, 22][::order]] += [5.0, -8.0]
    duty = {"clkd": np.zeros(PI_CODES)}
    duty["clkd"][[6, 27][::order]] = [4.0, 11.0]
    delays, duty_ps, _ = pi.measure_run(waveforms(data, edge, duty), VDD)
    assert np.abs(pi.wrap(delays["clke"] - delays["clkd"])).max() == pytest.approx(8.0, abs=0.5)
    assert duty_ps["clkd"] == pytest.approx(11.0, abs=0.5)


def test_edge_clock_indexed_by_its_own_code():
    data = delays_from(np.full(PI_CODES, 31.25))
    edge = data + 2.0
    delays, _, _ = pi.measure_run(waveforms(data, edge), VDD)
    assert np.allclose(pi.wrap(delays["clke"] - delays["clkd"]), 2.0, atol=0.5)


def test_stopped_clock_raises():
    data = delays_from(np.full(PI_CODES, 31.25))
    wave = waveforms(data, data)
    wave["clke"] = np.zeros(wave["x"].size)
    with pytest.raises((SimulationError, ValueError)):
        pi.measure_run(wave, VDD)


def test_missing_clkb_edge_raises():
    data = delays_from(np.full(PI_CODES, 31.25))
    wave = waveforms(data, data)
    late = wave["x"] > 20e-9
    wave["clkdb"] = np.where(late, VDD, wave["clkdb"])
    with pytest.raises((SimulationError, ValueError)):
        pi.measure_run(wave, VDD)


def test_wrap():
    assert pi.wrap(990.0) == pytest.approx(-10.0)
    assert pi.wrap(-995.0) == pytest.approx(5.0)
    assert pi.wrap(12.0) == pytest.approx(12.0)


def test_unwrap_rises_over_one_period():
    table = (650.0 + np.arange(PI_CODES) * 31.25) % 1000.0
    table[5] += 3.0
    unwrapped = pi.unwrap(table)
    assert unwrapped[0] == pytest.approx(650.0)
    assert np.all(np.diff(unwrapped) > 0)
    assert unwrapped[-1] == pytest.approx(650.0 + 31 * 31.25)
    assert unwrapped[5] == pytest.approx(650.0 + 5 * 31.25 + 3.0)


# Loop delay

def loop_waveforms(step_ns=5.0, change_ns=11.3, before=(0, 1), after=(1, 0), pin_rises=True):
    """The loop pin stepping at STEP_NS and every dout pin moving from BEFORE to AFTER at CHANGE_NS."""
    t = np.arange(0.0, 20e-9, 5e-12)
    wave = {"x": t}
    ramp = np.clip((t - step_ns * 1e-9) / 50e-12 + 0.5, 0, 1)
    wave["sgnqd"] = VDD * (ramp if pin_rises else 1 - ramp)
    move = np.clip((t - change_ns * 1e-9) / 40e-12 + 0.5, 0, 1)
    for name in pi.DOUT:
        old, new = (before[0], after[0]) if name.startswith("d0") else (before[1], after[1])
        wave[name] = VDD * (old + (new - old) * move)
    return wave


def test_loop_delay_known_answer():
    assert pi.loop_delay(loop_waveforms(5.0, 11.3), VDD) == pytest.approx(6.3, abs=0.01)
    assert pi.loop_delay(loop_waveforms(3.2, 6.4), VDD) == pytest.approx(3.2, abs=0.01)


def test_loop_delay_takes_the_first_pin_to_change():
    wave = loop_waveforms(5.0, 11.3)
    t = wave["x"]
    wave["d12"] = np.where(t < 9.0e-9, VDD, np.where(t < 9.04e-9, VDD * (9.04e-9 - t) / 0.04e-9, 0.0))
    assert pi.loop_delay(wave, VDD) == pytest.approx(4.02, abs=0.02)


def test_loop_delay_counts_a_word_that_changes_in_part():
    wave = loop_waveforms(5.0, 30.0)
    late = loop_waveforms(5.0, 9.1)
    for name in ("d02", "d03", "d13"):
        wave[name] = late[name]
    assert pi.loop_delay(wave, VDD) == pytest.approx(4.1, abs=0.01)


def test_loop_delay_refuses_a_change_before_the_step():
    with pytest.raises(SimulationError):
        pi.loop_delay(loop_waveforms(5.0, 4.0), VDD)


def test_loop_delay_refuses_a_swapped_pin_edge():
    with pytest.raises((SimulationError, ValueError)):
        pi.loop_delay(loop_waveforms(5.0, 11.3, pin_rises=False), VDD)


def test_loop_delay_refuses_the_wrong_bits():
    with pytest.raises(SimulationError):
        pi.loop_delay(loop_waveforms(5.0, 11.3, before=(1, 0), after=(0, 1)), VDD)


def test_loop_delay_refuses_a_dout_that_never_changes():
    with pytest.raises(SimulationError):
        pi.loop_delay(loop_waveforms(5.0, 30.0), VDD)


def test_loop_delay_refuses_a_missing_probe():
    wave = loop_waveforms()
    del wave["d03"]
    with pytest.raises(SimulationError):
        pi.loop_delay(wave, VDD)


def test_loop_margin_from_the_step_size():
    table = pi.unwrap((600.0 + np.arange(PI_CODES) * 31.25) % 1000.0)
    expected = min(pi.PATTERN_OFFSET_PS - pi.SAMPLE_DELAY_PS, 250.0 + pi.SAMPLE_DELAY_PS - pi.PATTERN_OFFSET_PS)
    assert pi.loop_margin_ps(table) == pytest.approx(expected)
    short = table.copy()
    short[0] = short[pi.LOOP_FROM] - 1000.0 + 100.0
    assert pi.loop_margin_ps(short) < 0


# The whole measurement on made-up waveforms

def test_measure_pi_returns_the_parameter_keys(tmp_path, monkeypatch):
    steps = np.full(PI_CODES, 31.25)
    steps[[6, 22]] = [38.0, 24.5]
    data = delays_from(steps, first=650.0)
    edge = data + 3.0
    wave = waveforms(data, edge)
    loop = loop_waveforms(5.0, 11.3)
    names = pi.probe_names()
    t = wave["x"]
    for name in names:
        if name in loop:
            wave[name] = np.interp(t, loop["x"], loop[name])
        elif name not in wave:
            wave[name] = np.full(t.size, 1e-3)
    monkeypatch.setattr(pi, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(pi, "read_wrdata", lambda path, probe_names: wave)
    env = {"header": ".param vdd=1.2", "netlist": "* cells", "vdd": VDD}

    figures = pi.measure_pi(env, tmp_path)
    for key in ("pi_delay_ps", "pi_edge_delay_ps", "pi_duty_error_ps", "pi_skew_ps", "loop_delay_ns",
                "pi_max_step_ps", "pi_min_step_ps"):
        assert key in figures
    assert len(figures["pi_delay_ps"]) == PI_CODES
    assert figures["pi_delay_ps"][0] == pytest.approx(650.0, abs=0.5)
    assert figures["pi_delay_ps"][-1] == pytest.approx(650.0 + np.sum(steps[:-1]), abs=0.5)
    assert figures["pi_edge_delay_ps"][9] - figures["pi_delay_ps"][9] == pytest.approx(3.0, abs=0.5)
    assert figures["pi_skew_ps"] == pytest.approx(3.0, abs=0.5)
    assert figures["pi_max_step_ps"] == pytest.approx(38.0, abs=0.5)
    assert figures["pi_min_step_ps"] == pytest.approx(24.5, abs=0.5)
    assert figures["loop_delay_ns"] == pytest.approx(6.3, abs=0.01)
    assert (tmp_path / "pi_codes.csv").read_text().count("\n") == PI_CODES + 1


# Quadrant sweep

def test_quadrant_table_adds_quarter_periods():
    measured = np.full(PI_CODES, np.nan)
    measured[:8] = 700.0 + np.array([0.0, 27.0, 58.0, 95.0, 132.0, 165.0, 191.0, 213.0])
    table = pi.quadrant_table(measured)
    assert table[8] == pytest.approx(950.0)
    assert table[9] == pytest.approx(977.0)
    assert table[16] == pytest.approx(200.0)
    assert table[31] == pytest.approx((913.0 + 750.0) % 1000.0)


def test_quadrant_table_from_the_edge_codes():
    measured = np.full(PI_CODES, np.nan)
    measured[8:16] = 100.0 + 31.25 * np.arange(8)
    table = pi.quadrant_table(measured)
    assert table[0] == pytest.approx(850.0)
    assert table[7] == pytest.approx((850.0 + 7 * 31.25) % 1000.0)
    assert table[24] == pytest.approx(600.0)


def test_quadrant_table_keeps_a_full_sweep():
    measured = delays_from(np.full(PI_CODES, 31.25)) % 1000.0
    measured[20] += 3.0
    assert np.allclose(pi.quadrant_table(measured), measured)


def test_quadrant_table_refuses_a_missing_quadrant_class():
    measured = np.full(PI_CODES, np.nan)
    measured[:7] = 100.0
    with pytest.raises(ValueError, match="code 7"):
        pi.quadrant_table(measured)
    with pytest.raises(ValueError, match="32 delays"):
        pi.quadrant_table(np.zeros(8))


@pytest.mark.parametrize("code, error", [(13, 2.5), (30, -4.0)])
def test_quadrant_error_finds_the_straying_code(code, error):
    delays = delays_from(np.full(PI_CODES, 31.25))
    delays[code] += error
    assert pi.quadrant_error_ps(delays) == pytest.approx(abs(error))
    assert pi.quadrant_error_ps(delays % 1000.0) == pytest.approx(abs(error))


def test_quadrant_error_refuses_gaps():
    delays = delays_from(np.full(PI_CODES, 31.25))
    delays[3] = np.nan
    with pytest.raises(ValueError):
        pi.quadrant_error_ps(delays)


def test_quadrant_sweep_stops_after_eight_codes():
    assert pi.stop_ns(8) == pytest.approx(pi.code_start_ns(8) + pi.WINDOW_NS[1] + 0.05)
    assert pi.stop_ns(8) < 0.5 * pi.stop_ns()
    names, lines = pi.control_sources("d", 0, 8)
    assert len(names) == 10
    wave = waveforms(delays_from(np.full(PI_CODES, 31.25)), delays_from(np.full(PI_CODES, 31.25)) + 1.0)
    delays, _, _ = pi.measure_run(wave, VDD, 8)
    assert np.all(np.isfinite(delays["clkd"][:8])) and np.all(np.isnan(delays["clkd"][8:]))
    assert np.all(np.isfinite(delays["clke"][8:16])) and np.isnan(delays["clke"][0])


# Sweep without the loop step

def test_sweep_without_loop_settles_ten_ns_and_drops_the_register():
    assert pi.code_start_ns(1, loop=False) == pytest.approx(pi.SWEEP_FIRST_HOLD_NS)
    assert pi.stop_ns(loop=True) - pi.stop_ns(loop=False) == pytest.approx(pi.FIRST_HOLD_NS - pi.SWEEP_FIRST_HOLD_NS)
    text = pi.deck(".param vdd=1.2", "* cells", loop=False)
    assert "Aloop" not in text and "loopstep" not in text and "Apattern" not in text
    assert text.count(" demux4\n") == 4
    assert "Vslp slp vss 0.820" in text and "Vsln sln vss 0.780" in text
    assert "d00" not in pi.probe_names(loop=False)


def test_measure_pi_without_loop(tmp_path, monkeypatch):
    steps = np.full(PI_CODES, 31.25)
    steps[[6, 22]] = [38.0, 24.5]
    data = delays_from(steps, first=650.0)
    wave = waveforms(data, data + 3.0, loop=False)
    for name in pi.probe_names(loop=False):
        wave.setdefault(name, np.full(wave["x"].size, 1e-3))
    decks = []
    monkeypatch.setattr(pi, "run", lambda deck, folder, name: decks.append(deck) or "")
    monkeypatch.setattr(pi, "read_wrdata", lambda path, probe_names: wave)
    env = {"header": ".param vdd=1.2", "netlist": "* cells", "vdd": VDD}

    figures = pi.measure_pi(env, tmp_path, loop=False)
    assert "loop_delay_ns" not in figures
    assert figures["pi_max_step_ps"] == pytest.approx(38.0, abs=0.5)
    assert figures["pi_min_step_ps"] == pytest.approx(24.5, abs=0.5)
    assert figures["pi_skew_ps"] == pytest.approx(3.0, abs=0.5)
    assert figures["quadrant_error_ps"] == pytest.approx(38.0 - 31.25, abs=0.5)
    assert "Aloop" not in decks[0]
