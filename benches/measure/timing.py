"""Level crossings, edge times and sampling of transient waveforms."""

import numpy as np

from . import MeasureError


def waveform(t, v, name="waveform"):
    """Check a waveform: equal lengths, at least two points, finite, time increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise MeasureError(f"{name}: time and values must be 1-D of equal length, at least 2 points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"{name}: holds NaN or infinity")
    if not (np.diff(t) > 0).all():
        raise MeasureError(f"{name}: time is not increasing")
    return t, v


def _direction(direction):
    if direction not in (-1, 0, 1):
        raise MeasureError(f"direction must be +1 (rising), -1 (falling) or 0 (both), not {direction!r}")
    return direction


def crossings(t, v, level, direction):
    """Times at which v crosses level, interpolated linearly between samples.

    A sample exactly at the level counts as above it, so rising and falling
    crossings always alternate.
    """
    t, v = waveform(t, v)
    direction = _direction(direction)
    if not np.isfinite(level):
        raise MeasureError(f"crossing level {level!r} is not finite")

    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        change = change[above[change + 1] == (direction > 0)]
    fraction = (level - v[change]) / (v[change + 1] - v[change])
    return t[change] + fraction * (t[change + 1] - t[change])


def edge_times_20_80(t, v, low, high, direction):
    """20 % to 80 % transition time of every full edge between the levels low and high.

    An edge counts from its last crossing of the start level to the first
    crossing of the end level after it. Edges that turn back are not counted.
    """
    t, v = waveform(t, v)
    direction = _direction(direction)
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise MeasureError(f"edge levels low={low!r} and high={high!r} are not increasing")
    level20 = low + 0.2 * (high - low)
    level80 = low + 0.8 * (high - low)

    # (time, level, sign): level 0 is the 20 % level, 1 the 80 % level
    events = []
    for level, value in ((0, level20), (1, level80)):
        for sign in (1, -1):
            events += [(time, level, sign) for time in crossings(t, v, value, sign)]
    events.sort()

    durations = []
    rise_start = fall_start = None
    for time, level, sign in events:
        if sign > 0 and level == 0:
            rise_start = time
        elif sign > 0 and level == 1:
            if rise_start is not None and direction >= 0:
                durations.append((time, time - rise_start))
            rise_start = None
            fall_start = None
        elif sign < 0 and level == 1:
            fall_start = time
        else:
            if fall_start is not None and direction <= 0:
                durations.append((time, time - fall_start))
            fall_start = None
            rise_start = None
    return np.array([duration for _, duration in durations])


def sample(t, v, times):
    """Values of v at the given instants, interpolated linearly."""
    t, v = waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.isfinite(times).all():
        raise MeasureError("sampling instants hold NaN or infinity")
    outside = (times < t[0]) | (times > t[-1])
    if outside.any():
        raise MeasureError(
            f"sampling instant {times[outside].flat[0]:.6g} s is outside the waveform "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)"
        )
    return np.interp(times, t, v)
