import numpy as np

from fieldclock.waves import WaveformError


def _window(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise WaveformError("time and value must be equal-length 1-d arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise WaveformError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time must increase")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:g} and {stop:g} s")
    return t[inside], y[inside]


def settle_time(t, y, start, stop, final, band):
    """Time after start at which y enters the band (relative to final) for the last time.

    Raises when y is still outside the band at stop.
    """
    if final == 0 or band <= 0:
        raise WaveformError("settling needs a nonzero final value and a positive band")
    tw, yw = _window(t, y, start, stop)
    outside = np.abs(yw - final) > band * abs(final)
    if outside[-1]:
        raise WaveformError(f"no settling within {band:.1%} of {final:g} before {stop:g} s")
    if not np.any(outside):
        return 0.0
    return float(tw[np.nonzero(outside)[0][-1] + 1] - start)


def drop_time(t, y, start, stop, reference, fraction):
    """Time after start at which |y| first falls under fraction of |reference|."""
    if reference == 0 or fraction <= 0:
        raise WaveformError("a drop needs a nonzero reference and a positive fraction")
    tw, yw = _window(t, y, start, stop)
    below = np.abs(yw) < fraction * abs(reference)
    if not np.any(below):
        raise WaveformError(f"no drop under {fraction:.1%} of {reference:g} before {stop:g} s")
    return float(tw[np.nonzero(below)[0][0]] - start)


def worst(values):
    """Name and value of the largest entry of a dict of figures."""
    if not values:
        raise WaveformError("nothing to compare")
    name = max(values, key=lambda key: values[key])
    return name, values[name]
