import numpy as np
import pytest

from wolim.benches import pi, ramp
from wolim.ngspice import SimulationError

VDD = 1.2
STEP = 1e-12
EDGE = 20e-12


def clock(t, rises, falls):
    """A rail-to-rail clock with linear edges through half swing at the given times."""
    events = np.concatenate((rises, falls))
    signs = np.concatenate((np.ones(len(rises)), -np.ones(len(falls))))
    ramps = np.clip((t[:, None] - events[None, :]) / EDGE + 0.5, 0, 1)
    return VDD * (ramps * signs).sum(axis=1)


def regular(t, period, first, count, narrow=None):
    """COUNT periods from FIRST; NARROW = (index, high width) shortens one high phase."""
    rises = first + period * np.arange(count)
    falls = rises + period / 2
    if narrow is not None:
        falls[narrow[0]] = rises[narrow[0]] + narrow[1]
    return clock(t, rises, falls)


# Schedule

def test_ramp_climbs_eight_codes_and_returns():
    assert ramp.ramp_codes(4) == [4, 5, 6, 7, 8, 9, 10, 11, 12, 11, 10, 9, 8, 7, 6, 5, 4]
    assert ramp.ramp_codes(28)[:6] == [28, 29, 30, 31, 0, 1]


def test_steps_come_one_update_apart_and_spread_over_the_period():
    times = np.array(ramp.step_times_ns())
    assert times.size == 2 * ramp.RAMP_CODES
    assert np.all(np.abs(np.diff(times) - ramp.UPDATE_NS) < 1.0)

    # places against the clock, which each code taken has moved by a step
    codes = np.array(ramp.ramp_codes()[:-1])
    moved = (codes - ramp.CENTRE_CODE) * ramp.STEP_PS * 1e-3
    places = np.mod(times - ramp.FIRST_STEP_NS - moved, 1.0) * 1e3
    up, down = np.sort(places[:ramp.RAMP_CODES]), np.sort(places[ramp.RAMP_CODES:])
    assert np.allclose(np.diff(up), 125.0)
    assert np.allclose(down - up, 62.5)


def test_control_pins_change_only_at_steps():
    times = ramp.step_times_ns()
    lines = ramp.control_lines()
    sign = next(line for line in lines if line.startswith("Vsgnid "))
    points = sign[sign.index("PWL(") + 4:-1].split()
    changes = [float(p[:-1]) for p in points[2::4]]
    # code 8 is the only sign flip of sgn_i on the way up and down
    assert changes == pytest.approx([times[3], times[12]])
    assert len(lines) == len(pi.control_names("d"))


# Pulse widths

def test_pulse_widths_known_answer():
    t = np.arange(0, 10e-9, STEP)
    high, low = ramp.pulse_widths(t, regular(t, 1e-9, 0.5e-9, 9, narrow=(4, 120e-12)), VDD / 2, 0, 10e-9)
    assert high == pytest.approx(120e-12, abs=2e-12)
    assert low == pytest.approx(500e-12, abs=2e-12)


@pytest.mark.parametrize("index", [1, 7])
def test_pulse_widths_find_the_narrowest_wherever_it_lies(index):
    t = np.arange(0, 10e-9, STEP)
    wave = VDD - regular(t, 1e-9, 0.5e-9, 9, narrow=(index, 200e-12))
    high, low = ramp.pulse_widths(t, wave, VDD / 2, 0, 10e-9)
    assert low == pytest.approx(200e-12, abs=2e-12)
    assert high == pytest.approx(500e-12, abs=2e-12)


def test_pulse_widths_ignore_partial_pulses_at_the_window():
    t = np.arange(0, 10e-9, STEP)
    high, _ = ramp.pulse_widths(t, regular(t, 1e-9, 0.5e-9, 9), VDD / 2, 0.6e-9, 9.6e-9)
    assert high == pytest.approx(500e-12, abs=2e-12)


def test_pulse_widths_need_a_clock():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(ValueError):
        ramp.pulse_widths(t, np.zeros(t.size), VDD / 2, 0, 10e-9)
    with pytest.raises(ValueError):
        ramp.pulse_widths(t, np.full(t.size, np.nan), VDD / 2, 0, 10e-9)


# Divider slips

CLOCK = 1e-9 * np.arange(40) + 0.1e-9
HALF = CLOCK[::2] + 0.4e-9
QUARTER = CLOCK[1::4] + 0.4e-9


def test_divider_slips_none_on_a_clean_count():
    assert ramp.divider_slips(CLOCK, HALF, QUARTER) == 0


def test_divider_slips_count_a_missed_clock_edge():
    # the divider missed clock edge 10: clk2 and clk4 come one period later from there on
    half = np.concatenate((HALF[HALF < 10e-9], HALF[HALF > 10e-9] + 1e-9))
    quarter = np.concatenate((QUARTER[QUARTER < 10e-9], QUARTER[QUARTER > 10e-9] + 1e-9))
    assert ramp.divider_slips(CLOCK, half[:-1], quarter[:-1]) == 1


def test_divider_slips_count_an_extra_clk4_edge():
    quarter = np.sort(np.append(QUARTER, QUARTER[3] + 1.5e-9))
    assert ramp.divider_slips(CLOCK, HALF, quarter) == 2


def test_divider_slips_count_a_runt_on_the_clock():
    clock = np.sort(np.append(CLOCK, CLOCK[13] + 0.3e-9))
    assert ramp.divider_slips(clock, HALF, QUARTER) == 1


@pytest.mark.parametrize("quarter", [[], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, np.nan]])
def test_divider_slips_refuse_garbled_edges(quarter):
    with pytest.raises(ValueError):
        ramp.divider_slips(CLOCK, HALF, quarter)


# Pulse search

def rows(widths_ps, taken):
    widths = np.repeat(np.array(widths_ps, dtype=float)[:, None], 2, axis=1) * 1e-12
    return widths, np.array(taken, dtype=bool)


def test_narrowest_taken_known_answer():
    widths, taken = rows([300, 280, 260, 240, 220],
                         [[True, True], [True, True], [True, True], [True, False], [True, True]])
    assert ramp.narrowest_taken_ps(widths, taken) == pytest.approx(260.0)


def test_narrowest_taken_in_either_order():
    widths, taken = rows([220, 240, 260, 280, 300],
                         [[True, True], [False, True], [True, True], [True, True], [True, True]])
    assert ramp.narrowest_taken_ps(widths, taken) == pytest.approx(260.0)
    assert ramp.narrowest_taken_ps(widths[::-1], taken[::-1]) == pytest.approx(260.0)


def test_narrowest_taken_counts_a_width_only_when_all_its_phases_pass():
    # the failing phase reads a hair narrower than the passing one at the same width
    widths = np.array([[200.0, 200.0], [100.01, 99.99]]) * 1e-12
    taken = np.array([[True, True], [True, False]])
    assert ramp.narrowest_taken_ps(widths, taken) == pytest.approx(200.0)


def test_narrowest_taken_is_the_narrowest_tested_when_all_pass():
    widths, taken = rows([300, 200, 100], np.ones((3, 2)))
    assert ramp.narrowest_taken_ps(widths, taken) == pytest.approx(100.0)


def test_narrowest_taken_refuses_a_failing_widest_phase():
    widths, taken = rows([300, 200], [[True, False], [True, True]])
    with pytest.raises(ValueError):
        ramp.narrowest_taken_ps(widths, taken)


@pytest.mark.parametrize("widths, taken", [
    ([[300e-12], [200e-12]], [[1], [1]]),
    ([[300e-12], [200e-12]], [[True]]),
    ([[300e-12], [np.nan]], [[True], [True]]),
    ([300e-12, 200e-12], [True, True]),
])
def test_narrowest_taken_refuses_garbled_input(widths, taken):
    with pytest.raises(ValueError):
        ramp.narrowest_taken_ps(np.array(widths), np.array(taken))


def levels(t, times, values):
    """A logic waveform that moves to VALUES[k] at TIMES[k], starting at VALUES[0]."""
    values = np.asarray(values)
    moves = np.flatnonzero(np.diff(values)) + 1
    wave = np.full(t.size, VDD * values[0])
    for k in moves:
        ramp_up = np.clip((t - times[k]) / EDGE + 0.5, 0, 1)
        wave += VDD * (values[k] - values[k - 1]) * ramp_up
    return wave


def search_data(need_ps):
    """The pulse run of cells that take every edge whose narrowed phase is NEED_PS or wider."""
    t = np.arange(0, ramp.pulse_stop_ns() * 1e-9, STEP)
    rises, falls = ramp.pulse_rises_ps() * 1e-12, ramp.pulse_falls_ps() * 1e-12
    need = need_ps * 1e-12
    ok = (falls - rises >= need) & np.append([True], rises[1:] - falls[:-1] >= need)
    index = np.arange(rises.size)
    return {
        "x": t,
        "clk": clock(t, rises, falls),
        "clk2": levels(t, rises + 0.4e-9, np.cumsum(ok) % 2),
        "d": levels(t, rises + ramp.DATA_DELAY_PS * 1e-12, (index + 1) % 2),
        "t1": levels(t, rises + 0.2e-9, np.where(ok, index % 2, (index + 1) % 2)),
    }


@pytest.mark.parametrize("need", [190.0, 90.0])
def test_pulse_need_known_answer(need):
    expected = ramp.PULSE_WIDTHS_PS[ramp.PULSE_WIDTHS_PS >= need].min()
    assert ramp.pulse_need_ps(search_data(need), VDD) == pytest.approx(expected, abs=2.0)


def test_pulse_need_refuses_a_run_that_misses_the_widest_phase():
    with pytest.raises(ValueError):
        ramp.pulse_need_ps(search_data(1000.0), VDD)


def test_pulse_need_refuses_a_short_run():
    data = search_data(190.0)
    keep = data["x"] < 20e-9
    with pytest.raises(SimulationError):
        ramp.pulse_need_ps({name: wave[keep] for name, wave in data.items()}, VDD)
