from dataclasses import dataclass

import numpy as np

from fieldclock.waves import WaveformError, crossings

LOCK_CYCLES = 32
LOCK_BOUND = 20e-12
PERIOD_TOLERANCE = 1e-3
SPUR_OFFSET = 100e6
SPUR_POINTS_PER_CYCLE = 16
SPUR_MIN_BINS = 16
SPUR_PEAK_BINS = 4
SPUR_FM_POINTS = 64


@dataclass
class Lock:
    locked: bool
    settle_time: float
    start: float
    stop: float
    cycles: int


def clock_edges(t, v, level, start=0.0):
    """Rising crossings of a clock at or after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise WaveformError(f"only {edges.size} clock edges after {start:g} s")
    return edges


def _period(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise WaveformError("an edge list needs at least two finite times")
    steps = np.diff(edges)
    if np.any(steps <= 0):
        raise WaveformError("edge times must increase")
    return edges, float(np.median(steps))


def pair_edges(reference, divided):
    """Index of the nearest reference edge for every divided edge that has one.

    Divided edges more than half a reference period outside the reference
    train are dropped.
    """
    reference, period = _period(reference)
    divided, _ = _period(divided)
    inside = (divided >= reference[0] - period / 2) & (divided <= reference[-1] + period / 2)
    divided = divided[inside]
    if divided.size == 0:
        raise WaveformError("no divided edge lies within the reference train")
    upper = np.clip(np.searchsorted(reference, divided), 1, reference.size - 1)
    lower = upper - 1
    nearest = np.where(divided - reference[lower] <= reference[upper] - divided, lower, upper)
    return divided, nearest


def phase_error(reference, divided):
    """Divided edge minus its nearest reference edge, positive when the divided clock is late.

    Returns the reference edge times and the errors, both in seconds.
    """
    reference = np.asarray(reference, dtype=float)
    divided, nearest = pair_edges(reference, divided)
    return reference[nearest], divided - reference[nearest]


def lock(reference, divided, bound=LOCK_BOUND, cycles=LOCK_CYCLES, tolerance=PERIOD_TOLERANCE):
    """Lock found on the last reference cycles.

    A reference cycle is good when exactly one divided edge pairs with its
    edge and that edge's phase error is within bound. The loop is locked when
    the last run of good cycles is at least cycles long and the mean divided
    period over that run equals the reference period within tolerance. The
    settle time is the reference edge that starts the run.
    """
    if cycles < 2 or bound <= 0:
        raise ValueError("lock needs at least two cycles and a positive bound")
    reference, period = _period(reference)
    divided, nearest = pair_edges(reference, divided)
    count = np.bincount(nearest, minlength=reference.size)
    error = np.full(reference.size, np.inf)
    alone = (count == 1)[nearest]
    error[nearest[alone]] = divided[alone] - reference[nearest[alone]]
    good = np.abs(error) <= bound

    # the last reference edge can lack its divided edge at the end of the run
    last = reference.size - 1
    if count[last] == 0:
        last -= 1
    bad = np.nonzero(~good[:last + 1])[0]
    first = bad[-1] + 1 if bad.size else 0
    run = last - first + 1
    if run < 1:
        return Lock(False, float("nan"), float("nan"), float("nan"), 0)

    start, stop = reference[first], reference[last]
    locked = run >= cycles
    if locked:
        window = nearest[(nearest >= last - cycles + 1) & (nearest <= last)]
        edges = divided[np.isin(nearest, window)]
        mean = (edges[-1] - edges[0]) / (edges.size - 1)
        locked = abs(mean / period - 1) <= tolerance
    return Lock(bool(locked), float(start), float(start), float(stop), int(run))


def static_phase(reference, divided, start, stop):
    """Mean phase error of the divided edges paired inside [start, stop]."""
    times, errors = phase_error(reference, divided)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("fewer than two paired edges in the window")
    return float(np.mean(errors[inside]))


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveformError("time and value must be equal-length 1-d arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time must increase")
    if not (t[0] <= start < stop <= t[-1]):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the waveform")
    return t, v


def _band_power(spectrum, freq, centre):
    index = int(np.argmin(np.abs(freq - centre)))
    low = max(index - SPUR_PEAK_BINS, 0)
    return float(np.sum(spectrum[low:index + SPUR_PEAK_BINS + 1]))


def spur_dbc(t, v, start, stop, offset=SPUR_OFFSET, min_bins=SPUR_MIN_BINS):
    """Larger of the two sidebands at carrier +/- offset, in dB below the carrier.

    The window is resampled uniformly at SPUR_POINTS_PER_CYCLE points per
    carrier cycle and weighted by a four-term Blackman-Harris window. Each
    line's power is summed over the window's main lobe, so the sidebands must
    lie at least min_bins bins from the carrier.
    """
    t, v = _window(t, v, start, stop)
    inside = (t >= start) & (t <= stop)
    mean = np.mean(v[inside])
    edges = crossings(t[inside], v[inside], mean, "rise")
    if edges.size < 3:
        raise WaveformError("the carrier has fewer than three cycles in the window")
    carrier = (edges.size - 1) / (edges[-1] - edges[0])
    if carrier <= 2 * offset:
        raise WaveformError(f"carrier {carrier:g} Hz is too low for a {offset:g} Hz sideband")

    step = 1 / (carrier * SPUR_POINTS_PER_CYCLE)
    count = int((stop - start) / step)
    if min_bins < 2 * SPUR_PEAK_BINS + 1:
        raise ValueError("the sidebands must clear the carrier's main lobe")
    if (stop - start) * offset < min_bins - 1e-3:
        raise WaveformError("window too short to resolve the sidebands")
    uniform = start + step * np.arange(count)
    samples = np.interp(uniform, t, v)
    samples = samples - np.mean(samples)

    phase = 2 * np.pi * np.arange(count) / count
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) \
        - 0.01168 * np.cos(3 * phase)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    freq = np.fft.rfftfreq(count, step)

    near = np.abs(freq - carrier) <= offset / 2
    peak = freq[near][np.argmax(spectrum[near])]
    power = _band_power(spectrum, freq, peak)
    lower = _band_power(spectrum, freq, peak - offset)
    upper = _band_power(spectrum, freq, peak + offset)
    if power <= 0:
        raise WaveformError("no carrier in the window")
    return 10 * np.log10(max(lower, upper, 1e-300) / power)


def fm_spur_dbc(t, frequency, start, stop, offset=SPUR_OFFSET):
    """Larger sideband at +/- offset of a carrier whose instantaneous frequency is given, in dBc.

    The phase is the integral of the frequency less its mean over the window, which must span a
    whole number of offset periods so that every line falls on a bin and no window is needed.
    """
    t, frequency = _window(t, frequency, start, stop)
    periods = (stop - start) * offset
    count = int(round(periods))
    if count < 2 or abs(periods - count) > 1e-3:
        raise WaveformError("the window must span two or more whole periods of the offset")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, frequency)
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    cycles -= cycles[-1] * (grid - start) / (stop - start)

    points = count * SPUR_FM_POINTS
    uniform = start + (stop - start) * np.arange(points) / points
    spectrum = np.abs(np.fft.fft(np.exp(2j * np.pi * np.interp(uniform, grid, cycles)))) ** 2
    lower, upper = spectrum[points - count], spectrum[count]
    if spectrum[0] <= 0:
        raise WaveformError("no carrier in the window")
    return 10 * np.log10(max(lower, upper, 1e-300) / spectrum[0])


def settled_from(times, errors, level, bound, start, stop):
    """First paired edge in [start, stop] from which every error stays within bound of level."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1 or not np.all(np.isfinite(errors)):
        raise WaveformError("edge times and errors must be equal-length finite arrays")
    if not bound > 0:
        raise ValueError("the settling bound must be positive")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("fewer than two paired edges in the window")
    times, errors = times[inside], errors[inside]
    outside = np.nonzero(np.abs(errors - level) > bound)[0]
    if outside.size and outside[-1] == errors.size - 1:
        raise WaveformError("the error is still outside the bound at the end of the window")
    return float(times[outside[-1] + 1] if outside.size else times[0])


def supply_power(t, voltage, current, start, stop):
    """Mean power delivered by a supply source over [start, stop], in watts.

    current is the source's branch current as ngspice gives it, negative when
    the source delivers power. voltage is the source voltage, a number or an
    array.
    """
    t, current = _window(t, current, start, stop)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
    if not np.all(np.isfinite(voltage)):
        raise WaveformError("supply voltage holds non-finite values")
    power = -voltage * current
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, power)
    return float(np.trapezoid(values, grid) / (stop - start))
