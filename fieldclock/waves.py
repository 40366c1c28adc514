import numpy as np


class WaveformError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveformError("time and value must be equal-length 1-d arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time must increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    t, v = _check(t, v)
    above = v > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge!r}")
    t0, t1 = t[change], t[change + 1]
    v0, v1 = v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=0, edge="rise"):
    """Mean frequency over whole periods between rising crossings, after skip edges."""
    times = crossings(t, v, level, edge)[skip:]
    if times.size < 3:
        raise WaveformError(f"only {times.size} edges after skipping {skip}")
    return (times.size - 1) / (times[-1] - times[0])
