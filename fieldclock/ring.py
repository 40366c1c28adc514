import numpy as np

from fieldclock.waves import WaveformError, crossings


class RingError(ValueError):
    pass


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RingError(f"{what} is not numeric") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise RingError(f"{what} is empty or holds non-finite values")
    return array


def oscillation(t, vp, vn, settle=0.3, min_swing=0.1, min_cycles=8, tolerance=0.01):
    """Frequency of a differential oscillation after the first settle fraction of the run.

    Raises RingError unless the differential swing reaches min_swing (V peak to peak),
    at least min_cycles whole periods are seen, and the two halves of the window agree
    on the frequency within tolerance (relative).
    """
    t = _finite(t, "time")
    vp, vn = _finite(vp, "positive phase"), _finite(vn, "negative phase")
    if not t.shape == vp.shape == vn.shape:
        raise RingError("time and phases differ in length")
    diff = vp - vn
    window = t >= t[0] + settle * (t[-1] - t[0])
    swing = np.ptp(diff[window]) if window.sum() > 1 else 0.0
    if swing < min_swing:
        raise RingError(f"no oscillation: differential swing {swing * 1e3:.1f} mV")
    try:
        edges = crossings(t[window], diff[window], 0.0, "rise")
    except WaveformError as error:
        raise RingError(str(error)) from error
    cycles = edges.size - 1
    if cycles < min_cycles:
        raise RingError(f"only {max(cycles, 0)} periods in the window")
    half = cycles // 2
    first = half / (edges[half] - edges[0])
    second = (cycles - half) / (edges[-1] - edges[half])
    if abs(first - second) > tolerance * second:
        raise RingError(f"frequency not settled: {first / 1e9:.4f} then {second / 1e9:.4f} GHz")
    return cycles / (edges[-1] - edges[0])


def span(frequencies):
    """Lowest and highest value of a mapping of setting to frequency, with their keys."""
    if not frequencies:
        raise RingError("no frequencies")
    keys = list(frequencies)
    values = _finite([frequencies[key] for key in keys], "frequencies")
    if np.any(values <= 0):
        raise RingError("a frequency is not positive")
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return (keys[low], float(values[low])), (keys[high], float(values[high]))


def band_overlap(ranges):
    """Smallest overlap of adjacent bands in percent of the narrower band, and its pair.

    ranges lists (slowest, fastest) frequency of band 0, 1, 2, ... in order. A gap
    between two bands gives a negative overlap. A band that is not slower than the
    one before it, or a range whose ends are swapped, raises RingError.
    """
    bands = _finite(ranges, "band ranges")
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise RingError("band ranges must be at least two (slowest, fastest) pairs")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(low <= 0) or np.any(high <= low):
        raise RingError("a band's fastest end is not above its slowest end")
    if np.any(np.diff(high) >= 0) or np.any(np.diff(low) >= 0):
        raise RingError("bands are not ordered from fastest to slowest")
    common = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    percent = 100 * common / narrower
    worst = int(np.argmin(percent))
    return float(percent[worst]), worst


def setting_for(controls, frequencies, target):
    """Control voltage at which the frequency equals target, and the local gain (Hz/V).

    The sweep must be monotonic in frequency and must bracket the target.
    """
    controls = _finite(controls, "controls")
    frequencies = _finite(frequencies, "frequencies")
    if controls.shape != frequencies.shape or controls.size < 2:
        raise RingError("controls and frequencies must be equal-length sweeps")
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if np.any(np.diff(controls) <= 0):
        raise RingError("control values repeat")
    steps = np.sign(np.diff(frequencies))
    if np.any(steps == 0) or np.any(steps != steps[0]):
        raise RingError("frequency is not monotonic in the control")
    if not min(frequencies) <= target <= max(frequencies):
        raise RingError(f"{target / 1e9:.3f} GHz is outside the sweep")
    index = int(np.nonzero((frequencies[:-1] - target) * (frequencies[1:] - target) <= 0)[0][0])
    gain = (frequencies[index + 1] - frequencies[index]) / (controls[index + 1] - controls[index])
    control = controls[index] + (target - frequencies[index]) / gain
    return float(control), float(gain)


def cml_levels(t, vp, vn, settle=0.3):
    """Common mode, single-ended swing and 20-80 % differential rise time of a CML pair."""
    t = _finite(t, "time")
    vp, vn = _finite(vp, "positive output"), _finite(vn, "negative output")
    if not t.shape == vp.shape == vn.shape:
        raise RingError("time and outputs differ in length")
    window = t >= t[0] + settle * (t[-1] - t[0])
    t, vp, vn = t[window], vp[window], vn[window]
    diff = vp - vn
    top, bottom = np.percentile(diff, 99), np.percentile(diff, 1)
    if top - bottom <= 0 or top <= 0 or bottom >= 0:
        raise RingError("outputs do not switch")
    try:
        start = crossings(t, diff, bottom + 0.2 * (top - bottom), "rise")
        end = crossings(t, diff, bottom + 0.8 * (top - bottom), "rise")
    except WaveformError as error:
        raise RingError(str(error)) from error
    rises = []
    for begin in start:
        later = end[end > begin]
        if later.size and not np.any((start > begin) & (start < later[0])):
            rises.append(later[0] - begin)
    if len(rises) < 2:
        raise RingError("too few whole rising edges")
    return {
        "common_mode": float(np.trapezoid((vp + vn) / 2, t) / (t[-1] - t[0])),
        "swing": float((np.percentile(vp, 99) - np.percentile(vp, 1) + np.percentile(vn, 99)
                        - np.percentile(vn, 1)) / 2),
        "rise": float(np.median(rises)),
    }


def mean_power(t, current, volts, settle=0.3):
    """Mean power drawn from a supply of volts whose source current is current (ngspice sign)."""
    t = _finite(t, "time")
    current = _finite(current, "current")
    if current.shape != t.shape:
        raise RingError("time and current differ in length")
    window = t >= t[0] + settle * (t[-1] - t[0])
    if window.sum() < 2:
        raise RingError("too short a run for power")
    energy = np.trapezoid(-current[window], t[window]) * volts
    return float(energy / (t[window][-1] - t[window][0]))


def point_parameters(points, bands=16):
    """.csparam lines that hand a list of (label, band, ctl) points to benches/ring.sp."""
    points = list(points)
    if not points:
        raise RingError("no points to run")
    lines = [f".csparam points={len(points)}"]
    labels = set()
    for index, point in enumerate(points):
        try:
            label, band, ctl = point
            ctl = float(ctl)
        except (TypeError, ValueError) as error:
            raise RingError(f"point {point!r} is not (label, band, ctl)") from error
        if not isinstance(label, str) or not label.isidentifier():
            raise RingError(f"point label {label!r} is not a plain name")
        if label in labels:
            raise RingError(f"point label {label} repeats")
        labels.add(label)
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) \
                or not 0 <= band < bands:
            raise RingError(f"{label}: band {band!r} is not a code from 0 to {bands - 1}")
        if not np.isfinite(ctl):
            raise RingError(f"{label}: ctl is not finite")
        lines.append(f".csparam band_{index}={int(band)} ctl_{index}={ctl!r}")
    return lines
