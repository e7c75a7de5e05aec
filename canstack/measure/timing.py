# ------------------------------------------------------------------------------
# canstack/measure/timing.py
# Crossings, dead times and on-fractions of drive waveforms
# ------------------------------------------------------------------------------

import numpy as np

STEP = 0.05e-12   # s, grid of the on-fraction and overlap figures


class TimingError(Exception):
    pass


def _window(time, start, stop):
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise TimingError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise TimingError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                          f"({time[0]:.4g} to {time[-1]:.4g} s)")


def _grid(time, values, level, start, stop):
    """VALUES less LEVEL on a uniform grid over START to STOP; LEVEL is a number or a waveform."""
    _window(time, start, stop)
    grid = np.arange(start, stop, STEP)
    difference = np.interp(grid, time, values)
    difference -= np.interp(grid, time, level) if np.ndim(level) else level
    return difference


def crossings(time, values, level, rising, start, stop):
    """Times inside START to STOP at which VALUES crosses LEVEL, rising or falling."""
    _window(time, start, stop)
    difference = values - (level if np.ndim(level) else np.full_like(values, level))
    above = difference > 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = difference[index], difference[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * first / (first - second)
    return times[(times >= start) & (times <= stop)]


def delays(time, first, level_first, first_rising, second, level_second, second_rising,
           start, stop, period):
    """For each crossing of SECOND inside START to STOP, its time less that of the nearest crossing of FIRST."""
    later = crossings(time, second, level_second, second_rising, start, stop)
    earlier = crossings(time, first, level_first, first_rising, time[0], time[-1])
    if len(later) == 0 or len(earlier) == 0:
        raise TimingError("a waveform has no crossing of its level in the window")
    result = []
    for moment in later:
        nearest = earlier[np.argmin(np.abs(earlier - moment))]
        if abs(nearest - moment) > period / 2:
            raise TimingError(f"no matching crossing within half a period of {moment:.4g} s")
        result.append(moment - nearest)
    return np.array(result)


def dead_times(time, gate_n, level_n, gate_p, level_p, start, stop, period):
    """Dead times (s) of one side at each transition, one a period.

    'rise' is the nMOS gate rising through LEVEL_N after the pMOS gate rises
    through LEVEL_P (the pMOS turns off first), and 'fall' the pMOS gate falling
    after the nMOS gate falls. A negative dead time is an overlap.
    """
    return {"rise": delays(time, gate_p, level_p, True, gate_n, level_n, True, start, stop, period),
            "fall": delays(time, gate_n, level_n, False, gate_p, level_p, False, start, stop, period)}


def low_fraction(time, values, level, start, stop):
    """Share of START to STOP during which VALUES lies below LEVEL."""
    return float(np.mean(_grid(time, values, level, start, stop) < 0))


def overlap(time, gate_n, level_n, gate_p, level_p, start, stop):
    """Time (s) during which the nMOS gate is above LEVEL_N and the pMOS gate below LEVEL_P."""
    on_n = _grid(time, gate_n, level_n, start, stop) > 0
    on_p = _grid(time, gate_p, level_p, start, stop) < 0
    return float(np.count_nonzero(on_n & on_p) * STEP)


def peak_to_peak(time, values, start, stop):
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise TimingError("fewer than two points in the window")
    return float(np.max(values[inside]) - np.min(values[inside]))


def extreme(time, values, start, stop, highest):
    """Largest (HIGHEST) or least value inside START to STOP."""
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise TimingError("no point in the window")
    return float(np.max(values[inside]) if highest else np.min(values[inside]))
