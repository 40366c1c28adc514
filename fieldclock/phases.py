import numpy as np

from fieldclock.waves import WaveformError, crossings

OUTPUTS = 4
LABELS = ("ck0", "ck1", "ck2", "ck3", "ck0_b", "ck1_b", "ck2_b", "ck3_b")


class PhaseError(ValueError):
    pass


def _wave(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise PhaseError(f"{what} is not numeric") from error
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise PhaseError(f"{what} is empty or holds non-finite values")
    return array


def differential_edges(t, vp, vn, min_swing=0.1):
    """Rising and falling zero crossings of vp - vn, linearly interpolated."""
    t = _wave(t, "time")
    vp, vn = _wave(vp, "positive output"), _wave(vn, "negative output")
    if not t.shape == vp.shape == vn.shape:
        raise PhaseError("time and outputs differ in length")
    diff = vp - vn
    if np.ptp(diff) < min_swing:
        raise PhaseError(f"differential swing {np.ptp(diff) * 1e3:.1f} mV, no clock")
    try:
        return crossings(t, diff, 0.0, "rise"), crossings(t, diff, 0.0, "fall")
    except WaveformError as error:
        raise PhaseError(str(error)) from error


def frequency(rises, skip, min_cycles=4, tolerance=0.01):
    """Mean frequency of whole periods between rising edges after the first skip edges.

    The two halves of the window must agree within tolerance (relative).
    """
    edges = np.asarray(rises, dtype=float)[skip:]
    cycles = edges.size - 1
    if cycles < min_cycles:
        raise PhaseError(f"only {max(cycles, 0)} periods after {skip} start-up edges")
    half = cycles // 2
    first = half / (edges[half] - edges[0])
    second = (cycles - half) / (edges[-1] - edges[half])
    if abs(first - second) > tolerance * second:
        raise PhaseError(f"frequency not settled: {first / 1e9:.4f} then {second / 1e9:.4f} GHz")
    return cycles / (edges[-1] - edges[0])


def phase_table(edges, start, cycles):
    """Edge times of the eight phases over whole cycles, and the mean period.

    edges lists (rises, falls) of the differential outputs ck[0] to ck[3]. Cycles start at
    the rising edges of ck[0] from start on, and each must hold the rising edges of ck[1],
    ck[2], ck[3], then the falling edges of ck[0] to ck[3], in that order. Returns an array
    of shape (cycles, 8) in the order of LABELS, relative to the cycle's ck[0] edge, and the
    mean period.
    """
    if len(edges) != OUTPUTS:
        raise PhaseError(f"{len(edges)} outputs, not {OUTPUTS}")
    if cycles < 1:
        raise PhaseError("no cycles to measure")
    starts = np.asarray(edges[0][0], dtype=float)
    starts = starts[starts >= start]
    if starts.size < cycles + 1:
        raise PhaseError(f"{starts.size} ck0 edges after {start * 1e9:.3f} ns, {cycles + 1} needed")
    starts = starts[:cycles + 1]
    streams = [np.asarray(edges[k][0], dtype=float) for k in range(OUTPUTS)]
    streams += [np.asarray(edges[k][1], dtype=float) for k in range(OUTPUTS)]
    table = np.empty((cycles, len(LABELS)))
    for i in range(cycles):
        begin, end = starts[i], starts[i + 1]
        for j, stream in enumerate(streams):
            inside = stream[(stream >= begin) & (stream < end)]
            if inside.size != 1:
                raise PhaseError(f"{inside.size} edges of {LABELS[j]} in cycle {i}")
            table[i, j] = inside[0] - begin
        if np.any(np.diff(table[i]) <= 0):
            raise PhaseError(f"cycle {i}: phases out of order "
                             f"({', '.join(f'{x * 1e12:.1f}' for x in table[i])} ps)")
    period = (starts[-1] - starts[0]) / cycles
    return table, float(period)


def spacing_errors(table, period, step=2):
    """Mean spacing minus its nominal value in degrees, for each phase to the one step later.

    With step 2 this is the quadrature spacing (nominal 90 degrees): ck[2] after ck[0],
    ck[3] after ck[1], ck[0] inverted after ck[2], ..., and ck[1] of the next cycle after
    ck[3] inverted. Returns eight values, labelled by the earlier phase.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(LABELS) or table.shape[0] < 1:
        raise PhaseError("phase table must have eight columns")
    if not period > 0:
        raise PhaseError("period must be positive")
    later = np.roll(table, -step, axis=1)
    later[:, len(LABELS) - step:] += period
    degrees = (later - table) / period * 360
    return np.mean(degrees, axis=0) - step * 360 / len(LABELS)


def duty_cycles(table, period):
    """High time of every output in percent of the period, from differential crossings.

    The first four are ck_p[k] against ck_n[k], the last four the complements.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(LABELS) or table.shape[0] < 1:
        raise PhaseError("phase table must have eight columns")
    if not period > 0:
        raise PhaseError("period must be positive")
    high = np.mean(table[:, OUTPUTS:] - table[:, :OUTPUTS], axis=0) / period * 100
    return np.concatenate((high, 100 - high))


def figures(table, period):
    """Largest and smallest quadrature spacing error and the extreme duty cycles."""
    spacing = spacing_errors(table, period)
    duty = duty_cycles(table, period)
    return {
        "spacing_max_deg": float(np.max(spacing)),
        "spacing_min_deg": float(np.min(spacing)),
        "duty_min_pct": float(np.min(duty)),
        "duty_max_pct": float(np.max(duty)),
    }


def single_ended_duty(t, v, start, cycles):
    """Duty cycle in percent of one pin against its own mid-level, over whole cycles from start.

    The mid-level is halfway between the 1st and 99th percentile of the pin after start.
    """
    t, v = _wave(t, "time"), _wave(v, "output")
    if t.shape != v.shape:
        raise PhaseError("time and output differ in length")
    window = t >= start
    if window.sum() < 2:
        raise PhaseError("no samples after the start")
    top, bottom = np.percentile(v[window], 99), np.percentile(v[window], 1)
    if top - bottom < 0.05:
        raise PhaseError(f"pin swing {(top - bottom) * 1e3:.1f} mV, no clock")
    middle = (top + bottom) / 2
    rises = crossings(t[window], v[window], middle, "rise")
    falls = crossings(t[window], v[window], middle, "fall")
    if rises.size < cycles + 1:
        raise PhaseError(f"{rises.size} rising edges, {cycles + 1} needed")
    rises = rises[:cycles + 1]
    high = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise PhaseError(f"{inside.size} falling edges in one cycle")
        high.append(inside[0] - begin)
    return float(np.sum(high) / (rises[-1] - rises[0]) * 100)


def nearest_band(period_first, period_last, target, bands=16):
    """Band whose period at mid ctl lies nearest 1/target, from a law linear in the band code.

    The bank is binary, so the node capacitance and, to a few percent, the period grow
    linearly with the code. A target beyond either end gives that end's band, as the band
    search does, and ctl must then reach it.
    """
    if not 0 < period_first < period_last:
        raise PhaseError("band 0 must be faster than the last band")
    codes = np.arange(bands)
    periods = period_first + (period_last - period_first) * codes / (bands - 1)
    return int(np.argmin(np.abs(np.log(periods * target))))


def control_for(controls, frequencies, target, lowest=0.25, highest=0.85):
    """ctl for target by the secant through two points, kept within the ctl range."""
    (c0, c1), (f0, f1) = controls, frequencies
    if c0 == c1 or f0 == f1 or min(f0, f1) <= 0:
        raise PhaseError("the two points do not give a gain")
    control = c0 + (target - f0) * (c1 - c0) / (f1 - f0)
    if not lowest <= control <= highest:
        raise PhaseError(f"{target / 1e9:.3f} GHz needs ctl {control:.3f} V, outside "
                         f"{lowest} to {highest} V")
    return float(control)


def point_lines(points, bands=16):
    """.csparam lines handing (band, ctl, step, stop, start) points to benches/phases.sp."""
    points = list(points)
    if not points:
        raise PhaseError("no points to run")
    lines = [f".csparam points={len(points)}"]
    for index, point in enumerate(points):
        try:
            band, ctl, step, stop, start = point
            ctl, step, stop, start = float(ctl), float(step), float(stop), float(start)
        except (TypeError, ValueError) as error:
            raise PhaseError(f"point {point!r} is not (band, ctl, step, stop, start)") from error
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) \
                or not 0 <= band < bands:
            raise PhaseError(f"band {band!r} is not a code from 0 to {bands - 1}")
        if not (np.isfinite(ctl) and 0 < step < stop and 0 <= start < stop):
            raise PhaseError(f"point {index}: ctl, step, stop or start out of order")
        lines.append(f".csparam band_{index}={int(band)} ctl_{index}={ctl!r} step_{index}={step!r}"
                     f" stop_{index}={stop!r} start_{index}={start!r}")
    return lines
