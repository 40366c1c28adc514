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


def period_cycles(input_edges, divided_edges):
    """Length of each divided period in input cycles.

    Each divided edge is placed on the input edges by linear interpolation, so the
    result does not depend on where the divided edges fall between input edges.
    """
    inputs = _edges(input_edges, "input edges")
    divided = _edges(divided_edges, "divided edges")
    if divided.size < 2:
        raise CountError("fewer than two divided edges")
    if inputs.size < 2 or inputs[0] > divided[0] or inputs[-1] < divided[-1]:
        raise CountError("input edges do not span the divided edges")
    return np.diff(np.interp(divided, inputs, np.arange(inputs.size)))


def case_cycles(input_edges, divided_edges, changes, settle, hold):
    """Divided periods in input cycles, grouped by the case in force where each starts.

    Case i holds from changes[i] to changes[i + 1], the last one to the end. A
    period's count is set at its first edge, so a period that starts within hold
    before or settle after a change is dropped, as its load may have seen either
    setting. Edges before changes[0] are start-up and are not read, nor are edges
    after the last input edge, so a case whose only period ends there has none.
    """
    changes = _edges(changes, "change times")
    if changes.size == 0:
        raise CountError("no cases")
    if not (settle >= 0 and hold >= 0):
        raise CountError("settle and hold must not be negative")
    inputs = _edges(input_edges, "input edges")
    divided = _edges(divided_edges, "divided edges")
    if inputs.size:
        divided = divided[(divided >= changes[0]) & (divided <= inputs[-1])]
    cycles = period_cycles(inputs, divided)
    starts = divided[:-1]
    bounds = np.append(changes, np.inf)
    return [cycles[(starts >= opened + settle) & (starts < closed - hold)]
            for opened, closed in zip(bounds[:-1], bounds[1:])]


def wrong_cases(counts, expected, minimum=1, slack=0.25):
    """Number of cases with a period off its expected count, or with fewer than minimum periods.

    A period within slack input cycles of its count is right, so slack must stay under
    half a cycle for a count that is one off to show.
    """
    if len(counts) != len(expected) or len(counts) == 0:
        raise CountError("counts and expected counts must be equal, non-empty lists")
    if not 0 <= slack < 0.5:
        raise CountError("slack must be at least 0 and under half a cycle")
    return sum(int(len(c) < minimum or np.any(np.abs(np.asarray(c, dtype=float) - n) > slack))
               for c, n in zip(counts, expected))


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
