import numpy as np

from fieldclock import measure
from fieldclock.waves import WaveformError, crossings


def ring_counts(t, differential, divided):
    """Ring cycles in each divided period.

    Each divided edge is placed on the ring's rising zero crossings by interpolation, so an edge
    that falls a few ps from a ring edge can't move a whole count into the next period.
    """
    divided = np.asarray(divided, dtype=float)
    if divided.ndim != 1 or divided.size < 2 or not np.all(np.isfinite(divided)):
        raise WaveformError("counting needs at least two finite divided edges")
    if np.any(np.diff(divided) <= 0):
        raise WaveformError("divided edges must increase")
    edges = crossings(t, differential, 0.0, "rise")
    if edges.size == 0 or edges[0] > divided[0] or edges[-1] < divided[-1]:
        raise WaveformError("the ring does not run over the divided edges")
    return np.diff(np.interp(divided, edges, np.arange(edges.size)))


def count_ok(counts, modulus, slack=0.25):
    """True when every period lies within slack ring cycles of the modulus."""
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 1 or counts.size == 0 or not np.all(np.isfinite(counts)):
        raise WaveformError("no divided period to count")
    return bool(np.all(np.abs(counts - modulus) < slack))


def mean_value(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("time and value must be equal-length finite arrays")
    if not (t[0] <= start < stop <= t[-1]):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def correction(reference, divided, t, ctl, close, period):
    """Phase error at the first and last reference edge after close, and the move of ctl.

    ctl is averaged over the reference period before close and over the last
    whole reference period.
    """
    times, errors = measure.phase_error(reference, divided)
    after = times >= close
    if np.count_nonzero(after) < 2:
        raise WaveformError("fewer than two paired edges after the loop closes")
    times, errors = times[after], errors[after]
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference >= close]
    if reference.size < 2:
        raise WaveformError("no whole reference period after the loop closes")
    before = mean_value(t, ctl, close - period, close)
    last = mean_value(t, ctl, reference[-2], reference[-1])
    return float(errors[0]), float(errors[-1]), last - before


def sign_ok(first_error, last_error, ctl_change, code_change=0):
    """True when the phase error shrinks and ctl moves to cancel it.

    A positive error (divided clock late) means a slow ring, which a lower
    ctl and a lower code speed up. The code may stay where it is.
    """
    values = np.array([first_error, last_error, ctl_change, code_change], dtype=float)
    if not np.all(np.isfinite(values)):
        raise WaveformError("correction figures must be finite")
    if first_error == 0:
        raise WaveformError("a start error of zero has no sign")
    shrinks = abs(last_error) < abs(first_error)
    return bool(shrinks and ctl_change * first_error < 0 and code_change * first_error <= 0)
