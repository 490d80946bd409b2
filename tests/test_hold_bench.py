import numpy as np
import pytest

from wolim.benches import hold, pi
from wolim.ngspice import SimulationError

VDD = 1.2
STEP = 1e-12


def square(t, period, delay, edge=20e-12):
    """A clock rising through half swing at delay + k * period."""
    phase = np.mod(t - delay + edge / 2, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def steps(t, times, first, edge=20e-12):
    """A logic level that starts at FIRST and toggles through half swing at each of TIMES."""
    level = np.full(t.size, float(first))
    for k, when in enumerate(times):
        ramp = np.clip((t - when) / edge + 0.5, 0, 1)
        level = np.where(ramp > 0, (1 - ramp) * level + ramp * ((first + k + 1) % 2), level)
    return VDD * level


# Codes

def test_codes_put_the_data_clock_one_code_below_the_edge_clock():
    assert hold.codes() == (15, 16)
    assert hold.codes(28, 7) == (3, 4)
    assert hold.codes(8, -8) == (0, 16)


# Capture pairs and slack

LAUNCH = 1e-9 * np.arange(1, 9) + 50e-12
CAPTURE = 1e-9 * np.arange(1, 9) + 20e-12


def test_hold_slack_known_answer():
    changes = LAUNCH[2:6] + 70e-12
    assert hold.hold_slack_ps(LAUNCH, CAPTURE, changes) == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("first, last", [(60e-12, 90e-12), (90e-12, 60e-12)])
def test_hold_slack_takes_the_least_in_either_order(first, last):
    changes = np.array([LAUNCH[2] + first, LAUNCH[3] + 80e-12, LAUNCH[4] + last])
    assert hold.hold_slack_ps(LAUNCH, CAPTURE, changes) == pytest.approx(90.0, abs=1e-6)


def test_hold_slack_is_negative_when_the_change_beats_the_capture_edge():
    capture = LAUNCH + 40e-12
    changes = LAUNCH[2:5] + 30e-12
    assert hold.hold_slack_ps(LAUNCH, capture, changes) == pytest.approx(-10.0, abs=1e-6)


def test_capture_pairs_pair_each_change_with_its_own_period():
    changes = LAUNCH[[1, 4]] + 70e-12
    launched, captured, _ = hold.capture_pairs(LAUNCH, CAPTURE, changes)
    assert np.allclose(launched, LAUNCH[[1, 4]])
    assert np.allclose(captured, CAPTURE[[1, 4]])


def test_capture_pairs_refuse_a_capture_clock_half_a_period_away():
    with pytest.raises(ValueError):
        hold.capture_pairs(LAUNCH, CAPTURE + 0.5e-9, LAUNCH[2:4] + 70e-12)


def test_capture_pairs_refuse_a_change_without_a_launch():
    with pytest.raises(ValueError):
        hold.capture_pairs(LAUNCH, CAPTURE, [0.5e-9])
    with pytest.raises(ValueError):
        hold.capture_pairs(LAUNCH, CAPTURE, [LAUNCH[2] + 600e-12])


@pytest.mark.parametrize("changes", [[], [np.nan], [[1e-9, 2e-9]]])
def test_capture_pairs_refuse_garbled_changes(changes):
    with pytest.raises(ValueError):
        hold.capture_pairs(LAUNCH, CAPTURE, changes)


# Capture errors

def test_capture_errors_count_a_flop_that_takes_the_new_bit():
    t = np.arange(0, 10e-9, STEP)
    launch = LAUNCH[2:7]
    capture = CAPTURE[2:7]
    output = steps(t, launch + 70e-12, 0)
    right = steps(t, capture[1:] + 150e-12, 0)
    assert hold.capture_errors(t, right, output, launch, capture, VDD) == 0
    wrong = steps(t, capture + 150e-12, 0)
    assert hold.capture_errors(t, wrong, output, launch, capture, VDD) == launch.size


# Hold search

def hold_data(first_kept_ps):
    """t1 of a flop that keeps the old bit against every data change made FIRST_KEPT_PS or more after its clock."""
    offsets = hold.hold_offsets_ps()
    clock_ps = hold.demux.FIRST_CLOCK_PS + hold.PERIOD_PS * np.arange(offsets.size + 2)
    t = np.arange(0, (clock_ps[-1] + hold.PERIOD_PS) * 1e-12, 5e-12)
    held = [0] + [c % 2 if offset >= first_kept_ps else (c + 1) % 2 for c, offset in enumerate(offsets)]
    changes = [(clock_ps[c] + 100) * 1e-12 for c in range(1, len(held)) if held[c] != held[c - 1]]
    return {"x": t, "clk": square(t, 1e-9, hold.demux.FIRST_CLOCK_PS * 1e-12), "t1": steps(t, changes, 0)}


@pytest.mark.parametrize("kept", [65.0, 120.0, 200.0])
def test_hold_time_known(kept):
    assert hold.hold_time_ps(hold_data(kept), VDD) == kept


def test_hold_time_rejects_a_flop_that_never_holds():
    with pytest.raises(SimulationError):
        hold.hold_time_ps(hold_data(1e4), VDD)


def test_hold_time_rejects_a_flop_that_always_holds():
    with pytest.raises(SimulationError):
        hold.hold_time_ps(hold_data(-1e4), VDD)


# Main run

def run_data(slack_ps):
    """A run in which edg0 changes SLACK_PS after each dclk edge and the flop takes the bit before it.

    dclk runs one code ahead of clke, as at +7 codes.
    """
    t = np.arange(0, hold.STOP_NS * 1e-9, STEP)
    period = 1e-9
    launch = 0.7e-9 + period * np.arange(int(hold.STOP_NS))
    capture = launch - pi.STEP_PS * 1e-12
    edg0 = steps(t, capture[2:] + slack_ps * 1e-12, 0)
    t1 = steps(t, capture[3:] + 150e-12, 0)
    return {"x": t, "clke": square(t, period, launch[0]), "dclk": square(t, period, capture[0]),
            "edg0": edg0, "t1": t1}


def test_measure_hold_on_a_clean_run():
    figures = hold.measure_hold(run_data(90.0), VDD)
    assert figures["hold_slack_ps"] == pytest.approx(90.0, abs=1.0)
    assert figures["edge_clock_lag_ps"] == pytest.approx(31.25, abs=1.0)
    assert figures["edge_clk_to_q_ps"] == pytest.approx(90.0 - 31.25, abs=1.0)
    assert figures["capture_errors"] == 0
    assert figures["changes"] >= hold.PERIODS - 1


def test_measure_hold_counts_a_flop_that_takes_the_new_bit():
    data = run_data(90.0)
    capture = 0.7e-9 + 1e-9 * np.arange(int(hold.STOP_NS)) - pi.STEP_PS * 1e-12
    data["t1"] = steps(data["x"], capture[2:] + 150e-12, 0)
    assert hold.measure_hold(data, VDD)["capture_errors"] >= hold.PERIODS - 1


def test_measure_hold_needs_edge_changes():
    data = run_data(90.0)
    data["edg0"] = np.zeros(data["x"].size)
    with pytest.raises(SimulationError):
        hold.measure_hold(data, VDD)
