from pathlib import Path

import numpy as np

from fieldclock import spice
from fieldclock.waves import WaveformError, _check

OTHER_BIAS_PINS = ("ib_buf3", "ib_buf2", "ib_buf1", "ib_buf0", "ib_pre", "ib_pdum", "ib_c2c")


def _window(t, y, start, stop):
    """Samples of y over [start, stop], with interpolated end points."""
    t, y = _check(t, y)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise WaveformError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[inside], [stop]])
    yw = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return tw, yw


def charge(t, i, start, stop):
    """Charge (C) carried by current i (A) from start to stop."""
    tw, iw = _window(t, i, start, stop)
    return float(np.sum(np.diff(tw) * (iw[1:] + iw[:-1]) / 2))


def mean_current(t, i, start, stop):
    """Time average of i over [start, stop]."""
    return charge(t, i, start, stop) / (stop - start)


def steady_charge(t, i, starts, period, tolerance):
    """Charge per cycle over the cycles that begin at starts.

    The cycles must agree within tolerance (C), or the run has not settled and
    the figure would depend on where it was read; the mean is returned.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size < 2:
        raise WaveformError("a steady charge needs at least two cycles")
    charges = np.array([charge(t, i, s, s + period) for s in starts])
    spread = charges.max() - charges.min()
    if spread > tolerance:
        raise WaveformError(f"charge per cycle not settled: {charges} C differ by {spread:.3g} C")
    return float(charges.mean())


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("worst needs a non-empty list of finite values")
    return float(values[np.argmax(np.abs(values))])


def linearity(codes, values, full_scale):
    """LSB step, DNL and INL (in LSB) of a DAC from a partial code sweep.

    codes must hold 0 and full_scale; the LSB is the end-point slope, DNL is
    taken at every pair of adjacent codes present and INL at every code.
    Returns (lsb, dnl dict keyed by the upper code, inl dict keyed by code).
    """
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or codes.size < 3:
        raise WaveformError("codes and values must be equal-length lists of three or more")
    if not np.all(np.isfinite(values)):
        raise WaveformError("DAC values hold non-finite numbers")
    if np.any(codes != np.round(codes)):
        raise WaveformError("codes must be integers")
    codes = codes.astype(int)
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    if np.any(np.diff(codes) == 0):
        raise WaveformError("a code appears twice")
    if codes[0] != 0 or codes[-1] != full_scale:
        raise WaveformError(f"the sweep must hold codes 0 and {full_scale}")
    lsb = (values[-1] - values[0]) / full_scale
    if lsb <= 0:
        raise WaveformError("DAC output does not rise from code 0 to full scale")
    if np.any(np.diff(values) <= 0):
        raise WaveformError("DAC output is not monotonic over the sweep")
    inl = {int(c): float((v - values[0]) / lsb - c) for c, v in zip(codes, values)}
    dnl = {int(c1): float((v1 - v0) / lsb - 1)
           for c0, c1, v0, v1 in zip(codes[:-1], codes[1:], values[:-1], values[1:]) if c1 == c0 + 1}
    if not dnl:
        raise WaveformError("the sweep holds no pair of adjacent codes")
    return float(lsb), dnl, inl


def nodeset_lines(point, skip=(), per_line=6):
    """.nodeset lines from an operating point read with spice.read_raw.

    A deck that holds the bias cell next to the pump and the pfd can fail its
    operating point from a cold start (NaN in the npn self-heating), so the
    benches start it from the points of two smaller decks that converge.
    """
    pairs = []
    for name, values in point.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in skip:
            continue
        value = float(np.asarray(values).ravel()[0])
        if not np.isfinite(value):
            raise WaveformError(f"operating point of {node} is not a number")
        pairs.append(f"v({node})={value:.4f}")
    if not pairs:
        raise WaveformError("the operating point holds no node voltages")
    return [".nodeset " + " ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]


def bias_lines(supply, vddl, plain_source=False, feeds="ib_cp"):
    """The bias cell feeding net ibias from its output feeds, the other outputs into
    resistors near 0.5 V.

    plain_source puts a 50 uA source in its place, for seeding and for runs made
    before the bias cell existed.
    """
    if plain_source:
        return ["* plain current source in place of the bias cell",
                f"ibias {supply} ibias 50u"]
    outputs = list(OTHER_BIAS_PINS) + ["ib_cp", "ib_dac"]
    if feeds not in ("ib_cp", "ib_dac"):
        raise ValueError(f"unknown bias output {feeds!r}")
    nets = ["ibias" if pin == feeds else pin for pin in outputs]
    lines = ["* bias cell, its other outputs into resistors near 0.5 V",
             "xen en en_in vddl_drive 0 sg13g2_buf_1",
             f"ven_in en_in 0 {vddl}",
             f"xbias en {' '.join(['ib_ring'] * 4 + nets)} {supply} 0 bias",
             "xrring ib_ring 0 0 rppd w=2u l=19u"]
    lines += [f"xr{net} {net} 0 0 rppd w=1u l=38u" for net in nets if net != "ibias"]
    return lines


def deck_head(corner, title):
    return [f"* {title}",
            f".include {Path(corner['header']).resolve()}",
            f".include {Path(corner['netlist']).resolve()}",
            f".include {spice.STDCELLS}"]


def seeded_nodesets(corner, body, supply, folder):
    """Operating-point guess for body plus the bias cell, from two decks that converge.

    body is the bench circuit without the bias cell, with its supplies, and
    feeding the pump through the net ibias.
    """
    vdd, vddl = corner["vdd"], corner["vddl"]
    tail = [".options rshunt=1e12", ".control", "op", "write {name}.raw all", ".endc", ".end"]

    cells = deck_head(corner, "operating point without the bias cell") + body
    cells += bias_lines(supply, vddl, plain_source=True)
    cells += [line.format(name="seed_cells") for line in tail]
    spice.run("\n".join(cells) + "\n", folder, "seed_cells")

    alone = deck_head(corner, "operating point of the bias cell") + [
        f"v{supply} {supply} 0 {vdd}", f"vddl_drive vddl_drive 0 {vddl}",
        "xrcp ibias 0 0 rppd w=1u l=29u"]
    alone += bias_lines(supply, vddl) + [line.format(name="seed_bias") for line in tail]
    spice.run("\n".join(alone) + "\n", folder, "seed_bias")

    cells_point = spice.read_raw(Path(folder) / "seed_cells.raw")
    bias_point = spice.read_raw(Path(folder) / "seed_bias.raw")
    bias_point = {k: v for k, v in bias_point.items()
                  if k.startswith("v(xbias.") or k[2:-1] in OTHER_BIAS_PINS + ("ib_ring", "ib_cp", "ib_dac")}
    return nodeset_lines(cells_point) + nodeset_lines(bias_point)


def run_with_step(make_deck, folder, name, steps):
    """Run make_deck(max_step) with the first of steps that ngspice completes.

    A transient can stop with "Timestep too small" right at a PWL breakpoint
    for one maximum step and run through with a slightly different one, so a
    run that fails that way alone is repeated with the next step; any other
    failure is raised at once. Returns the step used.
    """
    error = None
    for step in steps:
        try:
            spice.run(make_deck(step), folder, name)
            return step
        except spice.SimulationError as failure:
            if "Timestep too small" not in str(failure) or "initial timepoint" in str(failure):
                raise
            error = failure
    raise error


# pump bench schedule, in reference cycles of PERIOD from FIRST_EDGE
PERIOD = 10e-9
FIRST_EDGE = 2e-9
DRIVE_EDGE = 50e-12
ENABLE_EDGE = 100e-12
RESTART_CTL = 0.25
RESTART_ERROR = 0.5e-9
LOCKED = 3
ONE_SIDED = 2e-9
CURRENT_WINDOW = (0.9e-9, 1.9e-9)
SETTLED_CHARGE = 0.05e-15
# a pump that moves less than this into ctl at a one-sided pulse is taken as missing or garbled;
# a weak pump above it is measured, and the current rows judge it
PRESENT_CURRENT = 1e-6
LEVELS = (("low", 0.25, 3), ("mid", 0.55, 4), ("high", 0.85, 4))
READ = 2

# en moves this long after a reference edge, as the registered enable does, and every cycle
# is read over the period that ends there, so a cycle holds the enable step and the pulses after it
ENABLE_DELAY = 1.5e-9


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def cycle_start(cycle):
    return edge_time(cycle) + ENABLE_DELAY - PERIOD


def schedule():
    """Divided-clock offset and enable of every cycle, and what is read where.

    A positive offset delays the divided clock, which makes the pump sink, and None
    stops both clocks for that cycle.

    The first pulse after en rises is read against the same pulse after the pump
    has run in lock-like pulses for LOCKED cycles, so both follow the same history.
    """
    offsets = [None, None]
    enabled = [False, False]
    reads = {"idle": 1, "off": [], "restart": {}, "levels": []}

    for name, error, before in (("up", -RESTART_ERROR, 0.0), ("dn", RESTART_ERROR, RESTART_ERROR)):
        base = len(offsets)
        if base > 2:
            offsets.append(before)
            enabled.append(False)
            base += 1
        offsets += [before, error] + [0.0] * LOCKED + [error]
        enabled += [False] + [True] * (LOCKED + 2)
        reads["off"].append(base)
        reads["restart"][name] = {"first": base + 1, "locked": [base + LOCKED, base + LOCKED + 1],
                                  "reference": base + LOCKED + 2}

    for name, volts, settle in LEVELS:
        base = len(offsets)
        offsets += [0.0] * (settle + READ) + [ONE_SIDED, -ONE_SIDED]
        enabled += [True] * (settle + READ + 2)
        reads["levels"].append({
            "name": name,
            "volts": volts,
            "start": base,
            "cycles": [base + settle + k for k in range(READ)],
            "sink": base + settle + READ,
            "source": base + settle + READ + 1,
        })
    return offsets, enabled, reads


def clock_source(name, offsets, vddl):
    """PWL input of a kit inverter whose output is the clock, edges shifted by offsets."""
    points = [(0.0, vddl)]
    for cycle, shift in enumerate(offsets):
        if shift is None:
            continue
        rise = edge_time(cycle) + shift
        fall = rise + PERIOD / 2
        points += [(rise, vddl), (rise + DRIVE_EDGE, 0.0), (fall, 0.0), (fall + DRIVE_EDGE, vddl)]
    return f"{name} {name[1:]} 0 " + pwl(points)


def enable_source(enabled, vddl):
    points = [(0.0, vddl * enabled[0])]
    for cycle in range(1, len(enabled)):
        if enabled[cycle] != enabled[cycle - 1]:
            change = edge_time(cycle - 1) + ENABLE_DELAY
            points += [(change, vddl * enabled[cycle - 1]), (change + ENABLE_EDGE, vddl * enabled[cycle])]
    return "vcp_en_in cp_en_in 0 " + pwl(points)


def ctl_source(reads):
    points = [(0.0, RESTART_CTL)]
    level = RESTART_CTL
    for read in reads["levels"]:
        if read["volts"] != level:
            start = edge_time(read["start"]) + 1e-9
            points += [(start, level), (start + 4e-9, read["volts"])]
            level = read["volts"]
    return "vctl ctl 0 " + pwl(points)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def schedule_lines(vddl, step):
    """The bench's schedule.inc: run length, maximum step and every timed source."""
    offsets, enabled, reads = schedule()
    stop = edge_time(len(offsets) - 1) + ENABLE_DELAY + 0.5e-9
    reference = [None if shift is None else 0.0 for shift in offsets]
    return [f".param stop={stop:.6e} step={step:g}",
            clock_source("vref_in", reference, vddl),
            clock_source("vdiv_in", offsets, vddl),
            enable_source(enabled, vddl),
            ctl_source(reads)]


def cycle_charge(t, into_ctl, cycle):
    return charge(t, into_ctl, cycle_start(cycle), cycle_start(cycle) + PERIOD)


def restart_percent(t, into_ctl, read):
    """Charge of the first cycle after en rises, in percent of the same cycle after lock-like ones."""
    steady_charge(t, into_ctl, [cycle_start(c) for c in read["locked"]], PERIOD, SETTLED_CHARGE)
    reference = cycle_charge(t, into_ctl, read["reference"])
    if abs(reference) < PRESENT_CURRENT * RESTART_ERROR / 2:
        raise WaveformError(f"reference charge of {reference:.3g} C is too small to compare")
    return 100 * cycle_charge(t, into_ctl, read["first"]) / reference, reference


def farthest(values, target):
    """The value farthest from target."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("farthest needs a non-empty list of finite values")
    return float(values[np.argmax(np.abs(values - target))])


def measure(wave, vdd, vddl):
    """Figures of the pump bench from its waveform."""
    offsets, enabled, reads = schedule()
    t = wave["time"]
    into_ctl = wave["i(vctl)"]
    pump_supply = -wave["i(vdda_pump)"]
    pfd_supply = -wave["i(vddl_pfd)"]
    if t[-1] < cycle_start(len(offsets) - 1) + PERIOD:
        raise WaveformError(f"run ends at {t[-1]:.4g} s, before its last cycle")
    figures = {}

    for read in reads["levels"]:
        name = read["name"]
        starts = [cycle_start(c) for c in read["cycles"]]
        q = steady_charge(t, into_ctl, starts, PERIOD, SETTLED_CHARGE)
        sink_edge = edge_time(read["sink"])
        source_edge = edge_time(read["source"]) - ONE_SIDED
        sink = -mean_current(t, into_ctl, sink_edge + CURRENT_WINDOW[0], sink_edge + CURRENT_WINDOW[1])
        source = mean_current(t, into_ctl, source_edge + CURRENT_WINDOW[0],
                              source_edge + CURRENT_WINDOW[1])
        if sink < PRESENT_CURRENT or source < PRESENT_CURRENT:
            raise WaveformError(f"pump currents at ctl {read['volts']} V are {source:.3g} A "
                                f"up and {sink:.3g} A down: missing, or of the wrong sign")
        figures[f"charge_{name}_fc"] = q * 1e15
        figures[f"i_up_{name}_ua"] = source * 1e6
        figures[f"i_dn_{name}_ua"] = sink * 1e6
        window = (starts[0], starts[-1] + PERIOD)
        figures[f"pump_power_{name}_uw"] = vdd * mean_current(t, pump_supply, *window) * 1e6
        if name == "mid":
            figures["pfd_power_uw"] = vddl * mean_current(t, pfd_supply, *window) * 1e6

    currents = [figures[f"i_{side}_{read['name']}_ua"] for read in reads["levels"]
                for side in ("up", "dn")]
    figures["current_min_ua"] = min(currents)
    figures["current_max_ua"] = max(currents)

    percents = []
    for name, sign in (("up", 1), ("dn", -1)):
        percent, reference = restart_percent(t, into_ctl, reads["restart"][name])
        if sign * reference < 0:
            raise WaveformError(f"reference charge {reference:.3g} C of the {name} restart "
                                "has the wrong sign")
        figures[f"restart_{name}_pct"] = percent
        percents.append(percent)
    figures["restart_pct"] = farthest(percents, 100.0)

    idle = cycle_start(reads["idle"])
    figures["off_leakage_pa"] = mean_current(t, into_ctl, idle, idle + PERIOD) * 1e12
    figures["off_charge_fc"] = worst([cycle_charge(t, into_ctl, c) for c in reads["off"]]) * 1e15
    figures["pump_off_power_uw"] = vdd * mean_current(t, pump_supply, idle, idle + PERIOD) * 1e6
    return figures
