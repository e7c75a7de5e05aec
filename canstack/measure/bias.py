# ------------------------------------------------------------------------------
# canstack/measure/bias.py
# Settling, plateaus and crossings of bias waveforms
# ------------------------------------------------------------------------------

import numpy as np

from canstack.measure.waveform import WaveformError, harmonic, mean

DRIVE_FLOOR = 1e-3   # V, least fundamental of a drive that toggles


# ------------------------------------------------------------------------------
# Period means and settling
# ------------------------------------------------------------------------------

def period_means(time, values, start, period, count):
    """Mean of VALUES over each of COUNT whole periods from START."""
    if not (count >= 1 and period > 0):
        raise WaveformError(f"bad period grid: {count} periods of {period} s")
    return np.array([mean(time, values, start + index * period, start + (index + 1) * period)
                     for index in range(count)])


def settle_time(time, values, start, period, band, final_periods=4):
    """Time from START until the period means stay within BAND of the final mean.

    The final mean is taken over the last FINAL_PERIODS whole periods of the
    run, which must lie after the settled point and drift by less than a
    quarter of BAND across, or the run is too short.
    """
    if not band > 0:
        raise WaveformError(f"settling band must be positive, got {band}")
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 2 * final_periods:
        raise WaveformError(f"{count} periods after the start, too few to settle in")
    means = period_means(time, values, start, period, count)
    final = float(np.mean(means[-final_periods:]))
    # a slow drift can sit inside the band around its own final mean
    if abs(means[-1] - means[-final_periods]) > band / 4:
        raise WaveformError(f"not settled: the final {final_periods} periods drift by "
                            f"{abs(means[-1] - means[-final_periods]) * 1e3:.2f} mV")
    outside = np.nonzero(np.abs(means - final) > band)[0]
    if outside.size == 0:
        return 0.0, final
    settled = int(outside[-1]) + 1
    if settled > count - final_periods:
        raise WaveformError(f"not settled within {band * 1e3:.1f} mV before the final "
                            f"{final_periods} periods")
    return settled * period, final


# ------------------------------------------------------------------------------
# Gate waveform
# ------------------------------------------------------------------------------

def plateau(time, values, start, stop, period, first, last):
    """Mean of VALUES at phases FIRST to LAST (fractions of PERIOD from START)."""
    if not 0 <= first < last <= 1:
        raise WaveformError(f"bad phase range {first} to {last}")
    inside = (time >= start) & (time <= stop)
    phase = np.mod(time - start, period) / period
    chosen = inside & (phase >= first) & (phase <= last)
    if np.count_nonzero(chosen) < 2:
        raise WaveformError("too few points on the plateau")
    return float(np.mean(values[chosen]))


def coupling(time, gate, drive, frequency, start, stop):
    """Fundamental of GATE over the fundamental of DRIVE."""
    drive_amplitude = abs(harmonic(time, drive, frequency, 1, start, stop))
    if not drive_amplitude > DRIVE_FLOOR:
        raise WaveformError(f"the drive has no fundamental ({drive_amplitude:.3g} V)")
    return abs(harmonic(time, gate, frequency, 1, start, stop)) / drive_amplitude


# ------------------------------------------------------------------------------
# Logic edges
# ------------------------------------------------------------------------------

def crossing(time, values, level, after, rising):
    """First time after AFTER at which VALUES crosses LEVEL in the given sense."""
    sense = 1 if rising else -1
    shifted = sense * (values - level)
    index = np.nonzero((time[:-1] >= after) & (shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    if index.size == 0:
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level} V "
                            f"after {after:.4g} s")
    i = int(index[0])
    return float(time[i] + (time[i + 1] - time[i]) * (-shifted[i]) / (shifted[i + 1] - shifted[i]))


def delay(time, data, output, level_in, level_out, after, rising_in, rising_out):
    """From DATA crossing LEVEL_IN to OUTPUT crossing LEVEL_OUT, both after AFTER."""
    edge = crossing(time, data, level_in, after, rising_in)
    return crossing(time, output, level_out, edge, rising_out) - edge
