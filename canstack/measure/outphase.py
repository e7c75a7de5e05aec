# ------------------------------------------------------------------------------
# canstack/measure/outphase.py
# Outphased RFIN_P and RFIN_N edges and PWL sources
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

GRID       = 64        # points a carrier period, bracketing the crossings
BISECTIONS = 60        # halvings of a bracket, far below the resolution of a time
SNAP       = 1e-9      # rad, a crossing this close to the start belongs to the start level
TICK       = 1e-16     # s, resolution of a written PWL time
PER_LINE   = 4         # PWL points on a line
RAMP       = 0.5       # carrier periods over which a sweep step moves the angle


class OutphaseError(ValueError):
    pass


@dataclass(frozen=True)
class Edges:
    """Level of one input from START, toggled at each of TIMES (edge centres, in order)."""
    start: float
    high: bool
    times: np.ndarray

    @property
    def rising(self):
        return (np.arange(len(self.times)) % 2 == 0) != self.high


# ------------------------------------------------------------------------------
# Edges of the outphased pair
# ------------------------------------------------------------------------------

def _finite(name, value):
    try:
        good = math.isfinite(value)
    except TypeError:
        good = False
    if not good:
        raise OutphaseError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _evaluate(function, name, time):
    values = np.asarray(function(time), dtype=float)
    if values.shape == ():
        values = np.full(np.shape(time), float(values))
    if values.shape != np.shape(time):
        raise OutphaseError(f"{name} returned shape {values.shape} for times of shape "
                            f"{np.shape(time)}")
    if not np.all(np.isfinite(values)):
        raise OutphaseError(f"{name} is not finite everywhere between the start and the stop")
    return values


def _crossings(total, start, stop, grid, label):
    """Level at START and the times at which TOTAL (rad) crosses each multiple of pi."""
    phases = total(grid)
    steps = np.diff(phases)
    if np.any(steps <= 0):
        moment = grid[1:][np.argmax(steps <= 0)]
        raise OutphaseError(f"the total phase of {label} does not rise at {moment:.6g} s, so its "
                            "edges have no order")

    first = math.floor(phases[0] / math.pi + SNAP)
    last = math.floor(phases[-1] / math.pi)
    targets = math.pi * np.arange(first + 1, last + 1)

    # bracket on the grid, then bisect every bracket at once
    right = np.searchsorted(phases, targets, side="left")
    low = grid[right - 1]
    high = grid[right]
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = total(middle) >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    times = 0.5 * (low + high)

    if np.any(np.diff(times) <= 0):
        raise OutphaseError(f"the edges of {label} are out of order, so its total phase falls "
                            "back between grid points")
    return Edges(start, first % 2 == 1, times)


def edges(frequency, phase, angle, start, stop):
    """Edges of RFIN_P and RFIN_N from START to STOP (s) about carrier FREQUENCY.

    PHASE(t) and ANGLE(t) take and give numpy arrays, in rad. RFIN_P's total phase
    is 2 pi f t + phase + angle / 2 and RFIN_N's is 2 pi f t + phase - angle / 2 + pi.
    An input rises where its total phase crosses an odd multiple of pi and falls at
    even multiples, so a larger phase gives earlier edges. At angle 0 and phase 0
    RFIN_P rises at (k + 1/2) / f and falls at k / f, and RFIN_N is its inverse, as
    the PULSE sources of the pout bench. A crossing exactly at START is not an edge,
    and the level there is the one that follows.

    Each total phase must rise between every two points of a grid of GRID points a
    period, or OutphaseError is raised. A jump upwards is allowed (the two-tone
    phase steps), but a dip narrower than a grid step is not seen.
    """
    frequency = _finite("the carrier frequency", frequency)
    start = _finite("the start", start)
    stop = _finite("the stop", stop)
    if frequency <= 0:
        raise OutphaseError(f"the carrier frequency must be positive, not {frequency}")
    if stop <= start:
        raise OutphaseError(f"the stop {stop:.6g} s must lie after the start {start:.6g} s")

    count = max(2, math.ceil((stop - start) * frequency * GRID) + 1)
    grid = np.linspace(start, stop, count)
    angles = _evaluate(angle, "the angle", grid)
    if np.any(angles < 0) or np.any(angles > math.pi):
        worst = angles[np.argmax((angles < 0) | (angles > math.pi))]
        raise OutphaseError(f"the outphasing angle must lie within 0 to pi, not {worst:.6g} rad")
    _evaluate(phase, "the phase", grid)

    omega = 2 * math.pi * frequency

    def total_p(time):
        return (omega * time + _evaluate(phase, "the phase", time)
                + _evaluate(angle, "the angle", time) / 2)

    def total_n(time):
        return (omega * time + _evaluate(phase, "the phase", time)
                - _evaluate(angle, "the angle", time) / 2 + math.pi)

    return (_crossings(total_p, start, stop, grid, "RFIN_P"),
            _crossings(total_n, start, stop, grid, "RFIN_N"))


# ------------------------------------------------------------------------------
# Piecewise-linear waveform
# ------------------------------------------------------------------------------

def points(edges, edge):
    """Corner times (s) and levels (0 or 1) of EDGES with ramps of EDGE centred on each edge.

    An edge less than EDGE / 2 after the start is dropped and the start level is
    the one that follows it, because its ramp cannot begin before the start.
    """
    edge = _finite("the edge time", edge)
    if edge <= 0:
        raise OutphaseError(f"the edge time must be positive, not {edge}")
    times = np.asarray(edges.times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise OutphaseError("an edge time is not finite")

    # an edge whose ramp would begin before the start is taken as done at the start
    early = np.count_nonzero(times - edge / 2 <= edges.start)
    high = edges.high != (early % 2 == 1)
    times = times[early:]

    corners = [np.array([edges.start])]
    levels = [np.array([1.0 if high else 0.0])]
    if len(times):
        after = (np.arange(len(times)) % 2 == 0) != high
        corners += [np.column_stack((times - edge / 2, times + edge / 2)).ravel()]
        levels += [np.column_stack((~after, after)).ravel().astype(float)]
    corners = np.concatenate(corners)
    levels = np.concatenate(levels)

    # rounded to the written resolution, so that the deck and this waveform agree
    corners = np.rint(corners / TICK) * TICK
    close = np.nonzero(np.diff(corners) <= 0)[0]
    if len(close):
        raise OutphaseError(f"edges near {corners[close[0]]:.6g} s are closer than the edge "
                            f"time {edge:.3g} s")
    return corners, levels


def levels(edges, edge, time, high=1.0):
    """The PWL source of EDGES evaluated at TIME, low 0 and high HIGH."""
    corners, values = points(edges, edge)
    return high * np.interp(time, corners, values)


def _ticks(time):
    if time == 0:
        return "0"
    return f"{round(time / TICK) / 1e4:.4f}p"


def pwl(name, plus, minus, edges, high, edge):
    """An ngspice PWL voltage source line, with continuation lines, for EDGES.

    HIGH is the high level as written in the deck (for example {vddl}) and the
    low level is 0. EDGE is the ramp time (s), centred on each edge.
    """
    for label, word in (("name", name), ("plus node", plus), ("minus node", minus),
                        ("high level", high)):
        if not isinstance(word, str) or not word.strip():
            raise OutphaseError(f"the {label} must be a non-empty string, not {word!r}")
    if not name[0] in "vV" or len(name.split()) != 1:
        raise OutphaseError(f"{name!r} is not the name of a voltage source")
    if len(plus.split()) != 1 or len(minus.split()) != 1:
        raise OutphaseError(f"nodes {plus!r} and {minus!r} must be single words")
    if edges.start < 0:
        raise OutphaseError(f"a PWL source cannot start at {edges.start:.6g} s")

    corners, values = points(edges, edge)
    words = [f"{_ticks(time)} {high if value else 0}" for time, value in zip(corners, values)]
    rows = [" ".join(words[index:index + PER_LINE]) for index in range(0, len(words), PER_LINE)]
    text = f"{name} {plus} {minus} PWL({rows[0]}"
    for row in rows[1:]:
        text += f"\n+ {row}"
    return text + ")"


# ------------------------------------------------------------------------------
# Drives
# ------------------------------------------------------------------------------

def sweep(frequency, angles, periods, ramp=RAMP):
    """Phase and angle functions that hold each of ANGLES (rad) for PERIODS carrier periods.

    Step i begins at i PERIODS / FREQUENCY. The angle moves linearly from the
    previous step's value over the first RAMP periods of each step, because a jump
    would set RFIN_N's phase back and undo an edge. The phase is 0 throughout.
    """
    frequency = _finite("the carrier frequency", frequency)
    if frequency <= 0:
        raise OutphaseError(f"the carrier frequency must be positive, not {frequency}")
    angles = np.array(angles, dtype=float)
    if angles.ndim != 1 or len(angles) == 0:
        raise OutphaseError("a sweep needs a list of one angle or more")
    if not np.all(np.isfinite(angles)) or np.any(angles < 0) or np.any(angles > math.pi):
        raise OutphaseError(f"every angle must lie within 0 to pi, not {list(angles)}")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise OutphaseError(f"each step must last a whole number of periods, not {periods!r}")
    ramp = _finite("the ramp", ramp)
    if not 0 < ramp < periods:
        raise OutphaseError(f"the ramp must lie between 0 and {periods} periods, not {ramp}")
    previous = np.concatenate(([angles[0]], angles[:-1]))

    def angle(time):
        cycles = np.asarray(time, dtype=float) * frequency
        step = np.clip(np.floor(cycles / periods), 0, len(angles) - 1).astype(int)
        share = np.clip((cycles - step * periods) / ramp, 0.0, 1.0)
        return previous[step] + (angles[step] - previous[step]) * share

    def phase(time):
        return np.zeros(np.shape(time))

    return phase, angle


def two_tone_peak(backoff_db):
    """Peak of the normalised envelope whose mean square lies BACKOFF_DB below 1."""
    backoff_db = _finite("the back-off", backoff_db)
    peak = math.sqrt(2 * 10 ** (-backoff_db / 10))
    if peak > 1:
        raise OutphaseError(f"a two-tone signal cannot lie {backoff_db} dB below saturation, "
                            f"its peak would be {peak:.4f}; 3.01 dB is the least")
    return peak


def two_tone(spacing, backoff_db):
    """Phase and angle functions of two equal tones SPACING (Hz) apart about the carrier.

    The signal is 2 cos(pi spacing t) cos(2 pi f t), scaled so that the mean of
    a(t)^2 lies BACKOFF_DB below saturation. The angle is 2 arccos a(t), with
    a(t) the magnitude of the envelope, and the phase steps by pi at each zero of
    the envelope. The steps are added up, not wrapped to 0 and pi, so that the
    total phase keeps rising; the inputs are the same modulo 2 pi.
    """
    spacing = _finite("the tone spacing", spacing)
    if spacing <= 0:
        raise OutphaseError(f"the tone spacing must be positive, not {spacing}")
    peak = two_tone_peak(backoff_db)

    def angle(time):
        envelope = peak * np.abs(np.cos(math.pi * spacing * np.asarray(time, dtype=float)))
        return 2 * np.arccos(np.minimum(envelope, 1.0))

    def phase(time):
        return math.pi * np.floor(spacing * np.asarray(time, dtype=float) + 0.5)

    return phase, angle
