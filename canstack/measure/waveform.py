# ------------------------------------------------------------------------------
# canstack/measure/waveform.py
# Window means and harmonics of transient waveforms
# ------------------------------------------------------------------------------

import math
import os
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
# ngspice binary raw files
# ------------------------------------------------------------------------------

RAW_KEYS       = ("title", "date", "plotname", "flags", "no. variables", "no. points")
RAW_ATTRIBUTES = ("min=", "max=", "color=", "grid=", "plot=", "dims=")
RAW_HEADER     = 1 << 24   # bytes, far above the header of a few thousand vectors
RAW_LINE       = 1 << 16   # bytes
RAW_BLOCK      = 1 << 22   # values checked at a time


def raw_name(name, kind):
    """The name that wrdata all gives to a vector written in a raw file as NAME."""
    # ngspice writes a node as v(node) and a branch node#branch as i(node), but it
    # names a numeric node v(7) itself and writes a device vector @r1[i] as i(@r1[i])
    name = name.lower()
    inner = name[2:-1]
    if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
        return name if inner[:1].isdigit() else inner
    if kind == "current" and name.startswith("i(") and name.endswith(")"):
        return inner if inner.startswith("@") else inner + "#branch"
    return name


def read_raw(path, names):
    """Columns NAMES of a real transient in an ngspice binary raw file, as read_table gives them."""
    try:
        with open(path, "rb") as handle:
            lines = []
            while True:
                line = handle.readline(RAW_LINE)
                if not line:
                    raise WaveformError(f"{path} has no Binary: line")
                if handle.tell() > RAW_HEADER:
                    raise WaveformError(f"{path} has no Binary: line in its first {RAW_HEADER} bytes")
                line = line.decode("latin-1").rstrip("\r\n")
                if line == "Binary:":
                    break
                lines.append(line)
            offset = handle.tell()
        size = os.path.getsize(path)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")

    # header
    fields = {}
    variables = None
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise WaveformError(f"{path}: header line {line!r} is not understood")
        if key in ("command", "option"):
            continue
        if key == "variables":
            variables = lines[number + 1:]
            break
        if key not in RAW_KEYS:
            raise WaveformError(f"{path}: header line {line!r} is not understood")
        if key in fields:
            raise WaveformError(f"{path} repeats the header line {key}")
        fields[key] = value.strip()
    missing = [key for key in RAW_KEYS if key not in fields]
    if variables is None:
        missing.append("variables")
    if missing:
        raise WaveformError(f"{path} lacks the header lines {', '.join(missing)}")
    if fields["flags"].lower() != "real":
        raise WaveformError(f"{path} holds a plot with flags {fields['flags']!r}, not a real transient")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise WaveformError(f"{path} has a variable or point count that is not a whole number")
    if len(variables) != count:
        raise WaveformError(f"{path} lists {len(variables)} variables, its header says {count}")

    # vector names
    header = []
    short = set()
    for index, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise WaveformError(f"{path}: variable line {line.strip()!r} is not index, name and type")
        for word in words[3:]:
            if not word.startswith(RAW_ATTRIBUTES):
                raise WaveformError(f"{path}: variable line {line.strip()!r} is not understood")
        name = raw_name(words[1], words[2].lower())
        # a measure result is one point long, and ngspice pads it with zeros
        if any(word.startswith("dims=") for word in words[3:]):
            short.add(name)
        header.append(name)
    if header[0] != "time" or variables[0].split()[2].lower() != "time" or "time" in short:
        raise WaveformError(f"{path} is not a transient: its scale is {variables[0].split()[1]}")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path} repeats a vector name")

    # values
    if points < 2:
        raise WaveformError(f"{path} is too short")
    if size - offset != points * count * 8:
        raise WaveformError(f"{path} holds {size - offset} bytes of values, {points} points "
                            f"of {count} variables need {points * count * 8}; it is truncated "
                            f"or holds more than one plot")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    block = max(1, RAW_BLOCK // count)
    for first in range(0, points, block):
        if not np.all(np.isfinite(data[first:first + block])):
            raise WaveformError(f"{path} holds a non-finite value")

    time = np.array(data[:, 0])
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    # breakpoints can repeat a time point; keep the last value of each
    keep = np.append(np.diff(time) > 0, True)
    table = {"time": time[keep]}
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"{path} has no vector {name}")
        if key in short:
            raise WaveformError(f"{path}: vector {name} does not run over the whole transient")
        table[key] = np.array(data[keep, header.index(key)])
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
