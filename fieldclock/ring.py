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


def point_parameters(points, bands=16, chained=False):
    """.csparam lines that hand a list of (label, band, ctl) points to benches/ring.sp.

    chained runs every point after the first on a window and time step set from the period
    that the deck measured at the point before, so each point must run no faster than the one
    before it.
    """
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
        chain = int(bool(chained) and index > 0)
        lines.append(f".csparam band_{index}={int(band)} ctl_{index}={ctl!r} chain_{index}={chain}")
    return lines


LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _statements(text):
    """Netlist lines in lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $", 1)[0].split("\t$", 1)[0].split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RingError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def missing_cells(text, cells):
    """Cells of the list that the netlist defines no subcircuit for, in the list's order."""
    defined = set()
    for line in _statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise RingError("a .subckt line without a name")
            defined.add(words[1])
    return [cell for cell in cells if cell.lower() not in defined]


def lv_devices(text, cell="ring"):
    """Pins of subcircuit cell and its sg13_lv MOS as (name, model, drain, gate, source, bulk).

    Reads a schematic or a flat extracted netlist alike, as instance (x) or element (m) lines.
    """
    statements = _statements(text)
    starts = [i for i, line in enumerate(statements)
              if line.split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise RingError(f"subcircuit {cell} found {len(starts)} times in the netlist")
    pins = [token for token in statements[starts[0]].split()[2:] if "=" not in token]
    devices = []
    depth = 0
    for line in statements[starts[0] + 1:]:
        keyword = line.split()[0]
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                break
            depth -= 1
        elif depth == 0 and keyword[0] in "xm":
            fields = [token for token in line.split() if "=" not in token]
            models = [token for token in fields[1:] if token in LV_MODELS]
            if not models:
                continue
            if len(fields) != 6 or fields[5] not in LV_MODELS:
                raise RingError(f"{keyword}: an sg13_lv device needs four nets and its model")
            devices.append((fields[0], fields[5], *fields[1:5]))
    else:
        raise RingError(f"subcircuit {cell} has no .ends")
    if not devices:
        raise RingError(f"subcircuit {cell} holds no sg13_lv device")
    names = [device[0] for device in devices]
    if len(set(names)) != len(names):
        raise RingError(f"device names repeat in {cell}")
    return pins, devices


def instance_nets(text, instance):
    """Nets on instance's pins in a deck, in pin order."""
    found = [[token for token in line.split() if "=" not in token][1:-1]
             for line in _statements(text) if line.split()[0] == instance.lower()]
    if len(found) != 1 or not found[0]:
        raise RingError(f"instance {instance} found {len(found)} times in the deck")
    return found[0]


def stress_probes(pins, devices, nets, instance="xring"):
    """Vector of every net the devices touch: the bench net on a pin, instance.net inside.

    A pin on ground maps to None, which reads as 0 V.
    """
    if len(pins) != len(nets):
        raise RingError(f"{len(pins)} pins but {len(nets)} nets on {instance}")
    outside = dict(zip(pins, nets))
    probes = {}
    for device in devices:
        for net in device[2:5]:
            bench = outside.get(net)
            if bench is None:
                probes[net] = f"v({instance}.{net})"
            else:
                probes[net] = None if bench in ("0", "gnd") else f"v({bench})"
    return probes


def lv_stress(devices, probes, waves):
    """Largest absolute drain-gate, gate-source and drain-source voltage of every device.

    waves is a list of dicts of vector name to array, one a run, all read. Returns device name
    to (vdg, vgs, vds) in volts.
    """
    worst = {device[0]: np.zeros(3) for device in devices}
    count = 0
    for wave in waves:
        count += 1
        level = {}
        for net, vector in probes.items():
            if vector is None:
                level[net] = 0.0
            elif vector not in wave:
                raise RingError(f"{vector} is not in the saved waves")
            else:
                level[net] = _finite(wave[vector], vector)
        for name, _, drain, gate, source, _ in devices:
            d, g, s = level[drain], level[gate], level[source]
            peaks = [np.max(np.abs(np.asarray(a - b, dtype=float))) for a, b in
                     ((d, g), (g, s), (d, s))]
            worst[name] = np.maximum(worst[name], peaks)
    if not count:
        raise RingError("no waves for the stress")
    return {name: tuple(float(v) for v in values) for name, values in worst.items()}


STRESS_PAIRS = ("vdg", "vgs", "vds")


def worst_stress(table):
    """Largest entry of a device to (vdg, vgs, vds) table as (volts, device, pair)."""
    if not table:
        raise RingError("no devices in the stress table")
    rows = [(float(value), name, pair) for name, values in table.items()
            for value, pair in zip(_finite(values, name), STRESS_PAIRS)]
    if len(rows) != 3 * len(table):
        raise RingError("a stress entry is not (vdg, vgs, vds)")
    return max(rows)
