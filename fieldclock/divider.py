import numpy as np


class CountError(ValueError):
    pass


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise CountError(f"{name} must be a 1-d array of edge times")
    if not np.all(np.isfinite(times)):
        raise CountError(f"{name} holds non-finite times")
    if np.any(np.diff(times) <= 0):
        raise CountError(f"{name} must increase")
    return times


def period_counts(input_edges, divided_edges):
    """Input edges in each divided period [t_k, t_k+1)."""
    inputs = _edges(input_edges, "input edges")
    divided = _edges(divided_edges, "divided edges")
    if divided.size < 2:
        raise CountError("fewer than two divided edges")
    if inputs.size == 0 or inputs[0] > divided[0] or inputs[-1] < divided[-1]:
        raise CountError("input edges do not span the divided edges")
    positions = np.searchsorted(inputs, divided, side="left")
    return np.diff(positions)


def segment_counts(input_edges, divided_edges, segments, skip=1, minimum=3):
    """Counts of the divided periods inside each (start, stop) segment.

    The first skip periods that start inside a segment are dropped, because the
    setting changed during or just before them. Fewer than minimum periods left
    in any segment raises.
    """
    counts = period_counts(input_edges, divided_edges)
    divided = np.asarray(divided_edges, dtype=float)
    starts, stops = divided[:-1], divided[1:]
    result = []
    for start, stop in segments:
        if not stop > start:
            raise CountError(f"segment ({start}, {stop}) is empty")
        inside = np.nonzero((starts >= start) & (stops <= stop))[0][skip:]
        if inside.size < minimum:
            raise CountError(f"only {inside.size} whole periods in segment ({start:.4g}, {stop:.4g})")
        result.append(counts[inside])
    return result


def wrong_cases(counts, expected):
    """Number of cases in which any period count differs from its expected count."""
    if len(counts) != len(expected) or len(counts) == 0:
        raise CountError("counts and expected counts must be equal, non-empty lists")
    return sum(int(np.any(np.asarray(c) != n)) for c, n in zip(counts, expected))


def top_frequency(errors):
    """Highest frequency up to which every lower frequency had no error, or 0.

    errors maps frequency to its number of wrong cases, in any order.
    """
    if not errors:
        raise CountError("no frequencies")
    top = 0.0
    for freq in sorted(errors):
        if errors[freq] < 0:
            raise CountError(f"negative error count at {freq}")
        if errors[freq]:
            break
        top = freq
    return top


def input_capacitance(t, v, i, freq, periods=None):
    """Capacitance seen at the fundamental, from the last whole periods of v and i.

    i is the current flowing into the node whose voltage is v.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.shape != i.shape or t.size < 3:
        raise CountError("time, voltage and current must be equal 1-d arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise CountError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise CountError("time must increase")
    if not freq > 0:
        raise CountError("frequency must be positive")
    whole = int(np.floor((t[-1] - t[0]) * freq))
    periods = whole if periods is None else periods
    if periods < 1 or periods > whole:
        raise CountError(f"{periods} periods asked, {whole} whole periods available")
    start = t[-1] - periods / freq
    grid = np.linspace(start, t[-1], 64 * periods, endpoint=False)
    phase = np.exp(-2j * np.pi * freq * grid)
    vf = np.mean(np.interp(grid, t, v) * phase)
    jf = np.mean(np.interp(grid, t, i) * phase)
    if abs(vf) == 0:
        raise CountError("no voltage at the fundamental")
    return (jf / vf).imag / (2 * np.pi * freq)


def average(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or not np.all(np.isfinite(y)):
        raise CountError("time and value must be equal finite 1-d arrays")
    if not (t[0] <= start < stop <= t[-1]):
        raise CountError(f"window ({start}, {stop}) outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return np.trapezoid(values, grid) / (stop - start)
