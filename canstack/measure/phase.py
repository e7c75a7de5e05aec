# ------------------------------------------------------------------------------
# canstack/measure/phase.py
# Phase of a fundamental and AM-PM
# ------------------------------------------------------------------------------

import math

import numpy as np

from canstack.measure import waveform
from canstack.measure.power import whole_periods
from canstack.measure.waveform import WaveformError

FLOOR = 1e-6    # of the waveform's peak, below which a fundamental has no phase


def checked(time, values, label="the waveform"):
    """TIME and VALUES as float arrays, refused when empty, unequal, non-finite or unordered."""
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"{label} is not numeric: {error}")
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveformError(f"{label} needs time and values of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError(f"{label} holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"the time of {label} does not rise at every point")
    return time, values


def wrap(degrees):
    """DEGREES wrapped to (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(degrees, dtype=float), 360.0)


def fundamental(time, values, frequency, start, stop, label="the waveform"):
    """Complex amplitude of FREQUENCY over START to STOP, against cos(2 pi f t) of the run's time."""
    time, values = checked(time, values, label)
    if not (np.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"bad frequency {frequency}")
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise WaveformError(f"bad window {start} to {stop}")
    whole_periods((stop - start) * frequency)

    # harmonic() takes the phase against START
    amplitude = waveform.harmonic(time, values, frequency, 1, start, stop)
    amplitude *= np.exp(-2j * math.pi * ((frequency * start) % 1.0))
    if abs(amplitude) <= FLOOR * np.max(np.abs(values)):
        raise WaveformError(f"{label} has no component at {frequency:.6g} Hz between "
                            f"{start:.6g} and {stop:.6g} s, so it has no phase")
    return amplitude


def phase_deg(time, values, frequency, start, stop, reference=0.0):
    """Phase (degrees) of the FREQUENCY component of VALUES against REFERENCE.

    REFERENCE is either a second waveform on the same TIME, whose component over
    the same window gives the zero, or a phase in degrees against cos(2 pi f t).
    A signal that leads reads positive. The window must hold whole periods.
    """
    signal = fundamental(time, values, frequency, start, stop)
    if np.ndim(reference) == 0:
        try:
            zero = float(reference)
        except (TypeError, ValueError):
            raise WaveformError(f"the reference phase {reference!r} is not a number")
        if not math.isfinite(zero):
            raise WaveformError(f"the reference phase {reference} is not finite")
    else:
        zero = math.degrees(np.angle(fundamental(time, reference, frequency, start, stop,
                                                 "the reference")))
    return float(wrap(math.degrees(np.angle(signal)) - zero))


def am_pm(phases):
    """Largest change (degrees) of PHASES from the first, across the wrap at +-180."""
    try:
        phases = np.asarray(phases, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"the phases {phases!r} are not numbers")
    if phases.ndim != 1 or len(phases) < 2:
        raise WaveformError("AM-PM needs a list of two phases or more")
    if not np.all(np.isfinite(phases)):
        raise WaveformError("a phase is not finite")
    return float(np.max(np.abs(wrap(phases[1:] - phases[0]))))
