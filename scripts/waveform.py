"""Figures of a transient: settling into a band, a first crossing, a window's mean."""

import numpy as np


class WaveformError(ValueError):
    pass


def _series(times, values):
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise WaveformError("a waveform needs two or more points, each with a time and a value")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise WaveformError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(times) < 0):
        raise WaveformError("a waveform's times must not run backwards")
    return times, values


def settle_time(times, values, final, fraction, start):
    """The time after start from which the waveform stays within fraction of final, or None if it never does."""
    times, values = _series(times, values)
    outside = np.abs(values - final) > fraction * abs(final)
    after = times >= start
    if not np.any(after):
        raise WaveformError(f"the waveform ends before {start:g} s")
    if outside[-1]:
        return None
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    # Interpolate the last exit from the band between the sample outside and the one after it.
    edge = final + np.sign(values[last] - final) * fraction * abs(final)
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - start)


def first_rise(times, values, threshold, start):
    """The first time after start at which the waveform rises through threshold, less start, or None."""
    times, values = _series(times, values)
    above = values > threshold
    for index in range(1, len(times)):
        if times[index] >= start and above[index] and not above[index - 1]:
            t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
            return float(max(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), start) - start)
    return None


def window_mean(times, values, begin, end):
    """The time average over [begin, end], by the trapezoid rule."""
    times, values = _series(times, values)
    if not (times[0] <= begin < end <= times[-1]):
        raise WaveformError(f"the window {begin:g} to {end:g} s is not inside the run")
    grid = np.concatenate([[begin], times[(times > begin) & (times < end)], [end]])
    level = np.interp(grid, times, values)
    return float(np.trapezoid(level, grid) / (end - begin))


def hold_droop(times, held, gate, threshold, guard):
    """The largest change of a held node over each interval where gate is above threshold, with its sign.

    Each interval is taken from guard before the gate rises to guard before it falls, so that the
    switch's own charge at opening counts and the edge that closes it again does not. None if the gate
    never completes an interval.
    """
    times, held = _series(times, held)
    _, gate = _series(times, gate)
    above = gate > threshold
    worst = None
    start = None
    for index in range(1, len(times)):
        if above[index] and not above[index - 1]:
            start = times[index - 1]
        elif start is not None and not above[index] and above[index - 1]:
            end = times[index - 1]
            if start - guard < times[0]:
                raise WaveformError(f"the interval from {start:g} s begins too close to the start of the run")
            change = float(np.interp(end - guard, times, held) - np.interp(start - guard, times, held))
            if worst is None or abs(change) > abs(worst):
                worst = change
            start = None
    return worst

def first_fall(times, values, threshold, start):
    """The first time after start at which the waveform falls through threshold, less start, or None."""
    times, values = _series(times, values)
    return first_rise(times, -values, -threshold, start)


def peak(times, values, begin, end):
    """The highest value over [begin, end], the ends interpolated."""
    times, values = _series(times, values)
    if not (times[0] <= begin < end <= times[-1]):
        raise WaveformError(f"the window {begin:g} to {end:g} s is not inside the run")
    inside = values[(times > begin) & (times < end)]
    ends = np.interp([begin, end], times, values)
    return float(max(np.max(inside, initial=-np.inf), *ends))


def value_at(times, values, when):
    """The waveform at one time, interpolated."""
    times, values = _series(times, values)
    if not times[0] <= when <= times[-1]:
        raise WaveformError(f"{when:g} s is not inside the run")
    return float(np.interp(when, times, values))
