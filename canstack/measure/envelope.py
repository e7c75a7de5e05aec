# ------------------------------------------------------------------------------
# canstack/measure/envelope.py
# Carrier envelope, wake and disable times
# ------------------------------------------------------------------------------

import math

import numpy as np

from canstack.measure import waveform
from canstack.measure.waveform import WaveformError

SLACK = 1e-6     # periods, rounding of a window end against a limit time


class EnvelopeError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# Amplitude of each carrier period
# ------------------------------------------------------------------------------

def periods(time, values, frequency, start, stop):
    """Ends and peak amplitudes of the fundamental over each whole period from START to STOP."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise EnvelopeError("time and values must be two arrays of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise EnvelopeError("the waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise EnvelopeError("time does not rise at every point")
    if not (math.isfinite(frequency) and frequency > 0):
        raise EnvelopeError(f"bad carrier frequency {frequency}")
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise EnvelopeError(f"bad window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise EnvelopeError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    count = math.floor((stop - start) * frequency + SLACK)
    if count < 1:
        raise EnvelopeError(f"no whole period fits between {start:.4g} and {stop:.4g} s")

    # each projection sees only its own points, with one more on either side
    ends = start + np.arange(1, count + 1) / frequency
    begins = ends - 1 / frequency
    first = np.maximum(np.searchsorted(time, begins, side="right") - 1, 0)
    last = np.minimum(np.searchsorted(time, ends, side="left") + 1, len(time))
    amplitudes = np.empty(count)
    for index in range(count):
        points = slice(first[index], last[index])
        stop_time = min(ends[index], time[-1])
        amplitudes[index] = abs(waveform.harmonic(time[points], values[points], frequency, 1,
                                                  begins[index], stop_time))
    return ends, amplitudes


# ------------------------------------------------------------------------------
# Envelope lists
# ------------------------------------------------------------------------------

def checked(ends, amplitudes, final, start):
    """ENDS and AMPLITUDES as arrays, and the carrier period, after the checks both readings need."""
    ends = np.asarray(ends, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if ends.ndim != 1 or ends.shape != amplitudes.shape:
        raise EnvelopeError("ends and amplitudes must be two arrays of equal length")
    if len(ends) < 2:
        raise EnvelopeError("the envelope holds fewer than two periods")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(amplitudes))):
        raise EnvelopeError("the envelope holds a non-finite value")
    if np.any(amplitudes < 0):
        raise EnvelopeError("the envelope holds a negative amplitude")
    if not (math.isfinite(final) and final > 0):
        raise EnvelopeError(f"the steady output must be positive, got {final}")
    if not math.isfinite(start):
        raise EnvelopeError(f"bad start time {start}")
    steps = np.diff(ends)
    period = steps[0]
    if not (period > 0 and np.all(np.abs(steps - period) <= SLACK * period)):
        raise EnvelopeError("the envelope windows are not consecutive periods")
    return ends, amplitudes, period


def wake(ends, amplitudes, final, start, until, band_db=0.5):
    """Time after START from which every period up to UNTIL stays within BAND_DB of FINAL."""
    ends, amplitudes, period = checked(ends, amplitudes, final, start)
    if not (math.isfinite(until) and until > start):
        raise EnvelopeError(f"bad end time {until}")
    if not (math.isfinite(band_db) and band_db > 0):
        raise EnvelopeError(f"bad band {band_db} dB")

    # periods after START that end by UNTIL
    inside = np.nonzero((ends > start) & (ends <= until + SLACK * period))[0]
    if len(inside) == 0 or ends[inside[-1]] < until - period * (1 + SLACK):
        raise EnvelopeError(f"the envelope does not reach to within one period of {until:.4g} s")
    low = final * 10 ** (-band_db / 20)
    high = final * 10 ** (band_db / 20)
    settled = (amplitudes[inside] >= low) & (amplitudes[inside] <= high)

    if not settled[-1]:
        level = waveform.dbc(amplitudes[inside[-1]], final)
        raise EnvelopeError(f"never within {band_db} dB of the steady output before TX_EN falls "
                            f"(the last period before {until:.4g} s reads {level:+.2f} dB)")
    # the run of settled periods that lasts to UNTIL
    broken = np.nonzero(~settled)[0]
    first = broken[-1] + 1 if len(broken) else 0
    return float(ends[inside[first]] - start)


def disable(ends, amplitudes, final, start, drop_db=20.0):
    """Time after START from which every later period stays DROP_DB or more below FINAL."""
    ends, amplitudes, period = checked(ends, amplitudes, final, start)
    if not (math.isfinite(drop_db) and drop_db > 0):
        raise EnvelopeError(f"bad drop {drop_db} dB")

    after = np.nonzero(ends > start)[0]
    if len(after) == 0:
        raise EnvelopeError(f"the envelope ends before {start:.4g} s")
    quiet = amplitudes[after] <= final * 10 ** (-drop_db / 20)
    if not quiet[-1]:
        if np.any(quiet):
            raise EnvelopeError(f"the output drops {drop_db} dB below the steady output "
                                f"and rises above that again by {ends[-1]:.4g} s")
        raise EnvelopeError(f"the output never drops {drop_db} dB below the steady output "
                            f"by {ends[-1]:.4g} s")
    loud = np.nonzero(~quiet)[0]
    first = loud[-1] + 1 if len(loud) else 0
    return float(ends[after[first]] - start)
