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


def pulse_steps(t, ctl, up, dn, reference, level, guard=30e-12, window=1e-9):
    """Move of ctl across the pump pulse that each reference edge starts.

    The pulse runs from the first rise of up or dn near the edge to the later of their falls,
    and ctl is read guard before and after it.
    """
    t = np.asarray(t, dtype=float)
    rises = [crossings(t, wave, level, "rise") for wave in (up, dn)]
    falls = [crossings(t, wave, level, "fall") for wave in (up, dn)]
    steps = []
    for edge in np.asarray(reference, dtype=float):
        starts, stops = [], []
        for rise, fall in zip(rises, falls):
            near = rise[np.abs(rise - edge) <= window]
            if near.size == 0:
                raise WaveformError(f"no pump pulse at the reference edge {edge:g} s")
            after = fall[(fall > near[0]) & (fall <= near[0] + 2 * window)]
            if after.size == 0:
                raise WaveformError(f"a pump pulse at {edge:g} s does not end")
            starts.append(near[0])
            stops.append(after[0])
        before, after = min(starts) - guard, max(stops) + guard
        if before < t[0] or after > t[-1]:
            raise WaveformError(f"the pump pulse at {edge:g} s lies outside the waveform")
        steps.append(np.interp(after, t, ctl) - np.interp(before, t, ctl))
    return np.array(steps)


def step_slope(errors, steps, min_spread=0.5e-12):
    """Slope of the ctl steps against the phase errors that caused them, in V/s.

    A constant charge, such as the pump's mismatch, falls into the intercept.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.shape != steps.shape or errors.ndim != 1 or errors.size < 4:
        raise WaveformError("the slope needs four or more errors with their steps")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(steps))):
        raise WaveformError("errors and steps must be finite")
    if np.ptp(errors) < min_spread:
        raise WaveformError("the errors are too alike to give the correction's sign")
    return float(np.polyfit(errors, steps, 1)[0])


def sign_ok(errors, steps, bound=measure.LOCK_BOUND):
    """True when the pump pulses move ctl against the error and the error stays held.

    A positive error (divided clock late) means a slow ring, which a lower ctl speeds up, so the
    steps fall as the error rises.
    """
    held = bool(np.all(np.abs(np.asarray(errors, dtype=float)) <= bound))
    return step_slope(errors, steps) < 0 and held
