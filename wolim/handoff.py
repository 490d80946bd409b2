"""Data PI code handed from the bring-up on the model to the transistor lane."""

from dataclasses import dataclass

import numpy as np

from wolim.measure import circular_mean

PI_CODES = 32
PERIOD_PS = 1000.0
WINDOW = 256
DRIFT_LIMIT_CODES = 1.0


class HandOffError(RuntimeError):
    pass


@dataclass(frozen=True)
class HandOff:
    code: int
    mean: float
    minimum: float
    maximum: float
    drift: float


def wrapped(difference, period):
    """DIFFERENCE folded into [-period/2, period/2)."""
    return (np.asarray(difference, dtype=float) + period / 2) % period - period / 2


def delay_table(pi_delay_ps):
    delays = np.asarray(pi_delay_ps, dtype=float)
    if delays.shape != (PI_CODES,):
        raise ValueError(f"pi_delay_ps must hold {PI_CODES} values, not shape {delays.shape}")
    if not np.all(np.isfinite(delays)):
        raise ValueError("pi_delay_ps holds NaN or infinite values")
    if np.any(np.diff(delays) <= 0) or delays[-1] - delays[0] >= PERIOD_PS:
        raise ValueError("pi_delay_ps must rise with the code within one 1000 ps period")
    return delays


def phase_trace(trace):
    try:
        phase = np.asarray(trace, dtype=float)
    except (TypeError, ValueError) as error:
        raise HandOffError("the phase trace is not numeric") from error
    if phase.ndim != 1:
        raise HandOffError(f"the phase trace must be one row of updates, not shape {phase.shape}")
    if phase.size < WINDOW:
        raise HandOffError(f"the phase trace holds {phase.size} updates, fewer than {WINDOW}")
    if not np.all(np.isfinite(phase)):
        raise HandOffError("the phase trace holds NaN or infinite values")
    return phase[-WINDOW:] % PI_CODES


def hand_off(trace, pi_delay_ps):
    """Data PI code for the transistor lane from the CDR phase trace of a bring-up at 0 ppm and no SJ.

    TRACE is u_cdr.phase in codes (fractional, wrapping mod 32), one value an update, and
    only its last 256 updates are used. The loop applies code round(phase) at each update, so
    the slicers sample on average at the circular mean of those codes' delays in PI_DELAY_PS.
    The code whose delay is nearest that mean time is handed over. With an even table this is
    the rounded mean phase; an uneven one moves it toward the codes the loop really dwells on.

    The hand-off is refused (HandOffError) when the circular means of the window's first and
    last quarters (64 updates each) differ by more than one code, because such a loop is still
    moving and its mean belongs to no single code.

    Returns the code, the circular mean phase, the trace's minimum and maximum (unwrapped
    around the mean, so they may lie below 0 or above 32) and the drift, all in codes.
    """
    delays = delay_table(pi_delay_ps)
    phase = phase_trace(trace)

    # mean, spread and drift in codes
    mean = circular_mean(phase, PI_CODES)
    deviation = wrapped(phase - mean, PI_CODES)
    quarter = WINDOW // 4
    drift = float(wrapped(circular_mean(phase[-quarter:], PI_CODES) - circular_mean(phase[:quarter], PI_CODES),
                          PI_CODES))
    if abs(drift) > DRIFT_LIMIT_CODES:
        raise HandOffError(f"the CDR phase drifts {drift:+.2f} codes over the last {WINDOW} updates "
                           f"(first against last quarter), more than {DRIFT_LIMIT_CODES:.0f}")

    # mean sampling time of the applied codes
    applied = np.floor(phase + 0.5).astype(int) % PI_CODES
    mean_time = circular_mean(delays[applied], PERIOD_PS)
    distance = np.abs(wrapped(delays - mean_time, PERIOD_PS))
    code = int(np.argmin(distance))

    return HandOff(code=code, mean=mean, minimum=float(mean + deviation.min()),
                   maximum=float(mean + deviation.max()), drift=drift)


CODE_COUNTS = {"ctle": 7, "fb": 4, "os": 64}


def front_end_codes(result):
    """CTLE, feedback and offset codes of a bring-up that reached ready."""
    if not result.get("ready"):
        raise HandOffError(f"the bring-up did not reach ready (cause {result.get('cause')!r})")
    chosen = {}
    for name, count in CODE_COUNTS.items():
        value = result.get(name)
        if value is None:
            raise HandOffError(f"the bring-up gave no {name} code")
        if isinstance(value, bool) or not float(value).is_integer() or not 0 <= value < count:
            raise HandOffError(f"the bring-up gave {name} code {value!r}, outside 0 to {count - 1}")
        chosen[name] = int(value)
    return chosen
