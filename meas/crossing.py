# ------------------------------------------------------------------------------
# crossing.py   threshold crossings of sampled waveforms
# ------------------------------------------------------------------------------
import numpy as np


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _crossings(t, v, level, rising):
    t, v = _checked(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # linear interpolation inside the step
    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_crossings(t, v, level=0.0):
    return _crossings(t, v, level, rising=True)


def falling_crossings(t, v, level=0.0):
    return _crossings(t, v, level, rising=False)


def frequency(t, v, start=None, level=0.0):
    """Mean frequency from the rising crossings at or after start."""
    edges = rising_crossings(t, v, level)
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError("fewer than three rising crossings to measure")
    return (edges.size - 1) / (edges[-1] - edges[0])
