# ------------------------------------------------------------------------------
# canstack/measure/waveform.py
# Window means and harmonics of transient waveforms
# ------------------------------------------------------------------------------

import math
import warnings

import numpy as np


class WaveformError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice wrdata tables
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Columns NAMES of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header or header[0].lower() != "time":
                raise WaveformError(f"{path} has no vector names, or its first column is not time")
            # an empty body is refused below, so loadtxt's warning about it is dropped
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, ndmin=2, comments=None)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")
    except ValueError as error:
        raise WaveformError(f"{path} holds a row of the wrong length or a value "
                            f"that is not a number: {error}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} is too short or holds a non-finite value")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path} has rows of the wrong length")
    header = [name.lower() for name in header]

    # wrdata all writes the scale a second time among the vectors
    extra = [index for index, name in enumerate(header) if name == "time" and index > 0]
    for index in extra:
        if not np.array_equal(data[:, index], data[:, 0]):
            raise WaveformError(f"{path} has a second time column that differs from the first")
    keep_columns = [index for index in range(len(header)) if index not in extra]
    header = [header[index] for index in keep_columns]
    data = data[:, keep_columns]
    if len(set(header)) != len(header):
        raise WaveformError(f"{path} repeats a vector name")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    # breakpoints can repeat a time point; keep the last value of each
    keep = np.append(np.diff(time) > 0, True)
    table = {"time": time[keep]}
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"{path} has no column {name}")
        table[key] = data[keep, header.index(key)]
    return table


# ------------------------------------------------------------------------------
# Trapezoidal integration of the raw time points
# ------------------------------------------------------------------------------

def clip(time, values, start, stop):
    """The points inside START to STOP, with values interpolated at both ends."""
    if not (np.all(np.isfinite([start, stop])) and stop > start):
        raise WaveformError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return t, v


def mean(time, values, start, stop):
    """Time average of VALUES over START to STOP."""
    t, v = clip(time, values, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def harmonic(time, values, frequency, order, start, stop):
    """Complex amplitude (peak) of harmonic ORDER by projection over START to STOP.

    The phase is taken against START, as the FFT of the same window takes it.
    """
    t, v = clip(time, values, start, stop)
    omega = 2 * math.pi * frequency * order
    return complex(2 * np.trapezoid(v * np.exp(-1j * omega * (t - start)), t) / (stop - start))


# ------------------------------------------------------------------------------
# FFT of the coherently resampled waveform
# ------------------------------------------------------------------------------

def resample(time, values, frequency, start, periods, per_period=256):
    """Uniform samples over whole PERIODS from START, no end point."""
    if periods < 1 or per_period < 8:
        raise WaveformError(f"bad sampling: {periods} periods, {per_period} points each")
    count = int(periods * per_period)
    stop = start + periods / frequency
    clip(time, values, start, stop)
    grid = start + np.arange(count) / (frequency * per_period)
    return np.interp(grid, time, values)


def fft_harmonics(samples, periods, orders):
    """Complex amplitudes (peak) of ORDERS from samples over whole PERIODS."""
    spectrum = np.fft.rfft(samples) / len(samples)
    nyquist = len(samples) / 2
    amplitudes = {}
    for order in orders:
        bin_index = order * periods
        if bin_index >= len(spectrum):
            raise WaveformError(f"harmonic {order} lies above the sampled band")
        # the Nyquist bin of an even count has no mirror image, so it is not doubled
        scale = 1 if bin_index == nyquist else 2
        amplitudes[order] = complex(scale * spectrum[bin_index])
    return amplitudes


def fft_mean_product(first, second):
    """Mean of FIRST times SECOND from their spectra (Parseval), over whole periods."""
    if len(first) != len(second):
        raise WaveformError("sample counts differ")
    a = np.fft.rfft(first) / len(first)
    b = np.fft.rfft(second) / len(second)
    weights = np.full(len(a), 2.0)
    weights[0] = 1.0
    if len(first) % 2 == 0:
        weights[-1] = 1.0
    return float(np.sum(weights * (a * np.conj(b)).real))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def dbm(watts):
    if not watts > 0:
        raise WaveformError(f"power must be positive to give dBm, got {watts}")
    return 10 * math.log10(watts / 1e-3)


def dbc(amplitude, carrier):
    if not abs(carrier) > 0:
        raise WaveformError("no carrier")
    if amplitude == 0:
        return -300.0
    return 20 * math.log10(abs(amplitude) / abs(carrier))
