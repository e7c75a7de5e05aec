# ------------------------------------------------------------------------------
# canstack/measure/imd.py
# Third-order intermodulation of a two-tone output
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from canstack.measure import waveform
from canstack.measure.phase import checked
from canstack.measure.waveform import WaveformError

RATE   = 4e12     # samples/s of the resampled window
WHOLE  = 1e-6     # repeats, tolerance of a whole window
HERTZ  = 1e-3     # Hz, tolerance of a tone on a whole hertz


@dataclass(frozen=True)
class Intermod:
    """Complex amplitudes (peak) of the tones and of the products at 2 low - high and 2 high - low."""
    tone_low: complex
    tone_high: complex
    product_low: complex
    product_high: complex

    @property
    def tone_power(self):
        return (abs(self.tone_low) ** 2 + abs(self.tone_high) ** 2) / 2

    @property
    def imd3_dbc(self):
        """The larger product over the mean power of the two tones, in dB."""
        if not self.tone_power > 0:
            raise WaveformError("the two-tone output holds neither tone")
        worst = max(abs(self.product_low), abs(self.product_high)) ** 2
        if worst == 0:
            return -300.0
        return 10 * math.log10(worst / self.tone_power)


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def common_frequency(low, high):
    """Greatest common divisor (Hz) of tones LOW and HIGH, the inverse of the signal's repeat."""
    whole = []
    for tone in (low, high):
        if not (isinstance(tone, (int, float, np.number)) and math.isfinite(tone) and tone > 0):
            raise WaveformError(f"bad tone frequency {tone!r}")
        if abs(tone - round(tone)) > HERTZ:
            raise WaveformError(f"tone {tone!r} Hz is not a whole number of hertz")
        whole.append(int(round(tone)))
    if not whole[0] < whole[1] < 2 * whole[0]:
        raise WaveformError(f"tones {low} and {high} Hz must be ordered and less than an "
                            "octave apart, so that both products lie above zero")
    return math.gcd(*whole)


def _window(time, values, low, high, start, stop):
    time, values = checked(time, values)
    common = common_frequency(low, high)
    repeat = 1 / common
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise WaveformError(f"bad window {start} to {stop}")
    repeats = (stop - start) / repeat
    if not (repeats >= 1 - WHOLE and abs(repeats - round(repeats)) < WHOLE):
        raise WaveformError(f"the window of {(stop - start) * 1e9:.6g} ns holds {repeats:.6g} "
                            f"repeats of {repeat * 1e9:.6g} ns, not a whole number, so every "
                            "line would leak")
    frequencies = {"tone_low": low, "tone_high": high,
                   "product_low": 2 * low - high, "product_high": 2 * high - low}
    orders = {name: int(round(frequency / common)) for name, frequency in frequencies.items()}
    return time, values, common, int(round(repeats)), orders


# ------------------------------------------------------------------------------
# Two methods
# ------------------------------------------------------------------------------

def imd3_fft(time, values, low, high, start, stop):
    """Tones and third-order products by FFT of VALUES resampled over START to STOP.

    The window must hold whole repeats of the two-tone signal, so that every
    line falls on a bin.
    """
    time, values, common, repeats, orders = _window(time, values, low, high, start, stop)
    per_repeat = math.ceil(RATE / common)
    samples = waveform.resample(time, values, common, start, repeats, per_repeat)
    lines = waveform.fft_harmonics(samples, repeats, sorted(set(orders.values())))
    return Intermod(**{name: lines[order] for name, order in orders.items()})


def imd3_time(time, values, low, high, start, stop):
    """Tones and third-order products by projection on sine and cosine over the raw points."""
    time, values, common, repeats, orders = _window(time, values, low, high, start, stop)
    return Intermod(**{name: waveform.harmonic(time, values, common, order, start, stop)
                       for name, order in orders.items()})
