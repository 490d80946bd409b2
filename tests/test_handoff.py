import numpy as np
import pytest

from wolim.handoff import HandOffError, front_end_codes, hand_off

EVEN_TABLE = 17.0 + 31.25 * np.arange(32)
DITHER = np.array([-0.6, -0.3, 0.0, 0.3, 0.6, 0.3, 0.0, -0.3])


def dithering(centre, amplitude=1.0, updates=320):
    return (centre + amplitude * np.resize(DITHER, updates)) % 32


def test_rounded_mean_is_handed_over():
    result = hand_off(dithering(12.4), EVEN_TABLE)
    assert result.code == 12
    assert result.mean == pytest.approx(12.4)
    assert result.minimum == pytest.approx(11.8)
    assert result.maximum == pytest.approx(13.0)
    assert result.drift == pytest.approx(0.0, abs=1e-9)

    assert hand_off(dithering(12.7), EVEN_TABLE).code == 13


def test_mean_near_the_wrap():
    high = hand_off(dithering(31.8), EVEN_TABLE)
    assert high.code == 0
    assert high.mean == pytest.approx(31.8)
    assert high.minimum == pytest.approx(31.2)
    assert high.maximum == pytest.approx(32.4)

    low = hand_off(dithering(31.3), EVEN_TABLE)
    assert low.code == 31
    assert hand_off(dithering(0.2), EVEN_TABLE).code == 0


def test_uneven_table_moves_the_code():
    # the loop applies codes 11, 12 (four times), 13 (twice) and 14 in every eight updates
    trace = dithering(12.4, amplitude=2.0)
    assert hand_off(trace, EVEN_TABLE).code == 12

    # code 12 sits early and code 13 with it, so the mean sampling time (382.9 ps) lies
    # nearer code 13 (400 ps) than code 12 (362 ps)
    table = EVEN_TABLE.copy()
    table[12] = 362.0
    table[13] = 400.0
    result = hand_off(trace, table)
    assert result.code == 13
    assert result.mean == pytest.approx(12.4)


def test_only_the_last_window_counts():
    trace = np.concatenate([np.full(500, 3.0), dithering(20.4, updates=256)])
    assert hand_off(trace, EVEN_TABLE).code == 20


def test_drifting_trace_is_refused():
    ramp = np.linspace(10.0, 12.0, 256) + np.resize(DITHER, 256)
    with pytest.raises(HandOffError, match="drifts"):
        hand_off(ramp, EVEN_TABLE)

    # the same drift across the wrap
    with pytest.raises(HandOffError, match="drifts"):
        hand_off((ramp + 21.0) % 32, EVEN_TABLE)

    # 0.9 code between the quarters' means is still handed over
    slow = np.linspace(10.0, 10.0 + 0.9 * 256 / 192, 256)
    assert abs(hand_off(slow, EVEN_TABLE).drift) == pytest.approx(0.9, abs=0.01)


def test_drift_sign():
    falling = np.linspace(12.0, 11.5, 256)
    rising = falling[::-1]
    assert hand_off(falling, EVEN_TABLE).drift < -0.3
    assert hand_off(rising, EVEN_TABLE).drift > 0.3


def test_short_trace_fails():
    with pytest.raises(HandOffError, match="fewer than 256"):
        hand_off(dithering(12.4, updates=255), EVEN_TABLE)
    assert hand_off(dithering(12.4, updates=256), EVEN_TABLE).code == 12


@pytest.mark.parametrize("trace", [
    [],
    None,
    ["twelve"] * 300,
    np.full((2, 300), 12.0),
    np.concatenate([np.full(299, 12.0), [np.nan]]),
])
def test_garbled_trace_fails(trace):
    with pytest.raises(HandOffError):
        hand_off(trace, EVEN_TABLE)


@pytest.mark.parametrize("table", [
    EVEN_TABLE[:31],
    EVEN_TABLE[::-1],
    np.where(np.arange(32) == 5, np.nan, EVEN_TABLE),
    EVEN_TABLE * 40,
])
def test_bad_table_fails(table):
    with pytest.raises(ValueError):
        hand_off(dithering(12.4), table)


READY = {"ready": True, "cause": 0, "ctle": 4, "fb": 1, "os": 35, "phase_trace": [12.0] * 256}


def test_front_end_codes():
    assert front_end_codes(READY) == {"ctle": 4, "fb": 1, "os": 35}
    assert front_end_codes(dict(READY, ctle=6.0, fb=0, os=63)) == {"ctle": 6, "fb": 0, "os": 63}


@pytest.mark.parametrize("change, message", [
    ({"ready": False, "cause": 3}, "ready"),
    ({"ready": 0}, "ready"),
    ({"ctle": None}, "no ctle"),
    ({"os": None}, "no os"),
    ({"ctle": 7}, "outside"),
    ({"fb": -1}, "outside"),
    ({"os": 64}, "outside"),
    ({"os": 31.5}, "outside"),
    ({"fb": True}, "outside"),
])
def test_front_end_codes_refused(change, message):
    with pytest.raises(HandOffError, match=message):
        front_end_codes(dict(READY, **change))


def test_front_end_codes_missing_key():
    result = dict(READY)
    del result["fb"]
    with pytest.raises(HandOffError, match="no fb"):
        front_end_codes(result)
    with pytest.raises(HandOffError, match="ready"):
        front_end_codes({})
