"""Crossings and averages of transient waveforms."""

import numpy as np

from .checks import MeasError, increasing, same_length, scalar, vector


def crossing(t, v, level, edge="rise", after=None):
    """Time of the first crossing of level on the given edge, linearly interpolated."""
    t = increasing("t", t)
    v = vector("v", v)
    same_length(t=t, v=v)
    level = scalar("level", level)
    if edge not in ("rise", "fall"):
        raise MeasError(f"edge: 'rise' or 'fall', got {edge!r}")
    above = v > level if edge == "rise" else v < level
    start = 0 if after is None else int(np.searchsorted(t, scalar("after", after)))
    for index in range(max(start, 1), len(t)):
        if above[index] and not above[index - 1]:
            fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
            return t[index - 1] + fraction * (t[index] - t[index - 1])
    raise MeasError(f"no {edge} through {level:g} after {t[start] if start < len(t) else t[-1]:g} s")


def window_mean(t, v, start, stop):
    """Time-weighted mean of v from start to stop (trapezoidal, variable steps)."""
    t = increasing("t", t)
    v = vector("v", v)
    same_length(t=t, v=v)
    start, stop = scalar("start", start), scalar("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasError(f"window {start:g} to {stop:g} s is not inside the record "
                        f"{t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def logic_code(levels, threshold):
    """Unsigned integer from logic levels, LSB first, read against threshold."""
    levels = vector("levels", levels)
    threshold = scalar("threshold", threshold)
    margin = 0.1 * abs(threshold)
    if np.any(np.abs(levels - threshold) < margin):
        raise MeasError(f"levels {levels} too near the threshold {threshold:g}")
    return int(sum(1 << bit for bit, level in enumerate(levels) if level > threshold))
