# ------------------------------------------------------------------------------
# canstack/measure/power.py
# Output power, harmonics and efficiency over carrier windows
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from canstack.measure import waveform
from canstack.measure.waveform import WaveformError

# ngspice gives a voltage source's current as positive flowing into its + terminal
NGSPICE_SIGN = -1

WINDOW_PERIODS = 8
WINDOW_GAP_DB  = 0.05    # dB, Burst Driver Architecture, section 7.1
WHOLE          = 1e-6    # periods, tolerance of a whole window
FAILING        = 99.0
ORDERS         = (1, 2, 3)
# finer than the 1 ps points of a bench, so that resampling folds no content back
PER_PERIOD     = 1024


@dataclass(frozen=True)
class Load:
    resistance: float
    plus: str
    minus: str = None


@dataclass(frozen=True)
class Source:
    name: str
    current: str
    plus: str
    minus: str = None


@dataclass(frozen=True)
class Window:
    start: float
    stop: float
    pout_fft: float
    pout_time: float
    harmonics_fft: dict
    harmonics_time: dict
    sources_fft: dict
    sources_time: dict

    @property
    def efficiency_fft(self):
        return efficiency(self.pout_fft, self.sources_fft)

    @property
    def efficiency_time(self):
        return efficiency(self.pout_time, self.sources_time)

    def dbc_fft(self, order):
        return waveform.dbc(self.harmonics_fft[order], self.harmonics_fft[1])

    def dbc_time(self, order):
        return waveform.dbc(self.harmonics_time[order], self.harmonics_time[1])


# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------

def names(load, sources):
    """Vectors that a window over LOAD and SOURCES reads."""
    wanted = []
    for item in [load, *sources]:
        for name in (getattr(item, "current", None), item.plus, item.minus):
            if name and name.lower() not in wanted:
                wanted.append(name.lower())
    return wanted


def read(path, load, sources):
    """The wrdata table at PATH, holding every vector of LOAD and SOURCES."""
    return waveform.read_table(path, names(load, sources))


def vector(table, name):
    key = name.lower()
    if key not in table:
        raise WaveformError(f"the waveforms have no vector {name}")
    return table[key]


def across(table, plus, minus):
    if minus is None:
        return vector(table, plus)
    return vector(table, plus) - vector(table, minus)


# ------------------------------------------------------------------------------
# One window
# ------------------------------------------------------------------------------

def whole_periods(periods):
    try:
        whole = math.isfinite(periods) and periods >= 1 and abs(periods - round(periods)) < WHOLE
    except TypeError:
        whole = False
    if not whole:
        raise WaveformError(f"a window must hold a whole number of periods, not {periods}")
    return int(round(periods))


def window(table, load, sources, start, frequency, periods, sign):
    """Powers and harmonics over PERIODS carrier periods from START, by both methods.

    SIGN turns a source's current vector into the current it delivers out of its
    + terminal, so it is NGSPICE_SIGN for ngspice's branch currents.
    """
    if sign not in (1, -1):
        raise WaveformError(f"the current sign must be +1 or -1, not {sign}")
    if not (np.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"bad carrier frequency {frequency}")
    if not (np.isfinite(load.resistance) and load.resistance > 0):
        raise WaveformError(f"bad load resistance {load.resistance}")
    if not sources:
        raise WaveformError("no source to take the input power from")
    count = whole_periods(periods)
    stop = start + count / frequency
    time = vector(table, "time")

    # load
    volts = across(table, load.plus, load.minus)
    samples = waveform.resample(time, volts, frequency, start, count, PER_PERIOD)
    pout_fft = waveform.fft_mean_product(samples, samples) / load.resistance
    pout_time = waveform.mean(time, volts ** 2, start, stop) / load.resistance
    harmonics_fft = waveform.fft_harmonics(samples, count, ORDERS)
    harmonics_time = {order: waveform.harmonic(time, volts, frequency, order, start, stop)
                      for order in ORDERS}

    # sources
    sources_fft = {}
    sources_time = {}
    for source in sources:
        if source.name in sources_fft:
            raise WaveformError(f"source {source.name} is listed twice")
        volts = across(table, source.plus, source.minus)
        amperes = sign * vector(table, source.current)
        sources_fft[source.name] = waveform.fft_mean_product(
            waveform.resample(time, volts, frequency, start, count, PER_PERIOD),
            waveform.resample(time, amperes, frequency, start, count, PER_PERIOD))
        sources_time[source.name] = waveform.mean(time, volts * amperes, start, stop)

    return Window(start, stop, pout_fft, pout_time, harmonics_fft, harmonics_time,
                  sources_fft, sources_time)


def efficiency(pout, delivered):
    """Pout over the sum of every source's delivered power, in percent."""
    total = sum(delivered.values())
    if not total > 0:
        raise WaveformError(f"the sources deliver {total:.4g} W in all, so the current sign "
                            "or a source is wrong")
    return 100 * pout / total


# ------------------------------------------------------------------------------
# Two consecutive windows
# ------------------------------------------------------------------------------

def gap_db(first, second):
    if not (first > 0 and second > 0):
        raise WaveformError(f"powers {first:.4g} W and {second:.4g} W cannot be compared in dB")
    return abs(10 * math.log10(first / second))


def figures(table, load, sources, start, frequency, sign, periods=WINDOW_PERIODS):
    """Pout bench figures from two consecutive windows, the second one reported.

    Raises WaveformError when the windows differ by more than WINDOW_GAP_DB.
    """
    count = whole_periods(periods)
    first = window(table, load, sources, start, frequency, count, sign)
    second = window(table, load, sources, first.stop, frequency, count, sign)

    window_gap = gap_db(first.pout_fft, second.pout_fft)
    if window_gap > WINDOW_GAP_DB:
        raise WaveformError(f"the two {count}-period windows differ by {window_gap:.4f} dB, "
                            f"more than {WINDOW_GAP_DB} dB, so the output has not settled")

    values = {
        "pout_dbm":                  waveform.dbm(second.pout_fft),
        "efficiency_pct":            second.efficiency_fft,
        "h2_dbc":                    second.dbc_fft(2),
        "h3_dbc":                    second.dbc_fft(3),
        "pout_gap_db":               gap_db(second.pout_fft, second.pout_time),
        "efficiency_gap_pct":        abs(second.efficiency_fft - second.efficiency_time),
        "h2_time_dbc":               second.dbc_time(2),
        "h3_time_dbc":               second.dbc_time(3),
        "window_gap_db":             window_gap,
        "efficiency_window_gap_pct": abs(second.efficiency_fft - first.efficiency_fft),
    }
    for name, watts in second.sources_fft.items():
        values[f"p_{name}_mw"] = 1e3 * watts
    return values


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def failing(directions):
    """A value past the limit for each figure, DIRECTIONS mapping names to min or max."""
    values = {}
    for name, direction in directions.items():
        if direction not in ("min", "max"):
            raise WaveformError(f"figure {name} has direction {direction!r}, not min or max")
        values[name] = -FAILING if direction == "min" else FAILING
    return values


def lines(values, reason=None):
    """Figures as name = number, after a line giving the reason for failing values."""
    # the reason must not read as a figure
    words = " ".join(str(reason).replace("=", " is ").split())
    text = [] if reason is None else [f"no valid value: {words}"]
    text += [f"{name} = {value:.6g}" for name, value in values.items()]
    return "\n".join(text)
