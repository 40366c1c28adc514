"""The DAC bench's dynamic case: the integral path's first-order modulator on the DAC's bits.

logic/integral_path.sv adds the accumulator's six fraction bits to a residue every reference
cycle and raises the code by one on the carry, so a fraction f of a code presents code c for
(1 - f) and c + 1 for f of the cycles. The loop sees the DAC's current averaged over that pattern,
and that average must rise with f: where it falls, the integral gain changes sign. The bench
drives the pattern at quarter fractions across a few carries, with ctl held, and reads the
averaged current into ctl over whole pattern periods.
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fieldclock.pump import mean_current
from fieldclock.waves import WaveformError

FULL_SCALE = 1023
FRACTION_BITS = 6
FRACTIONS = (0.0, 0.25, 0.5, 0.75, 1.0)
# the carry pattern of every quarter fraction repeats within four cycles
PATTERN_CYCLES = 4
BITS = [f"therm{k}" for k in range(14, -1, -1)] + [f"bin{k}" for k in range(5, -1, -1)]


def levels(code):
    """Bit levels of a code: thermometer segments for the top four bits, binary for the rest."""
    if not 0 <= code <= FULL_SCALE:
        raise ValueError(f"code {code} outside 0 to {FULL_SCALE}")
    unary, binary = code >> 6, code & 63
    pins = {f"therm{k}": int(k < unary) for k in range(15)}
    pins.update({f"bin{k}": (binary >> k) & 1 for k in range(6)})
    return pins


def modulator(code, fraction, cycles, residue=0):
    """Codes that the integral path presents in each of cycles reference cycles.

    The accumulator holds code + fraction in 10.6 fixed point; every cycle the six fraction bits
    add to the residue and the carry out raises the code by one (integral_path.sv, modulator_sum).
    """
    scaled = fraction * (1 << FRACTION_BITS)
    if not (0 <= fraction <= 1 and abs(scaled - round(scaled)) < 1e-9):
        raise ValueError(f"fraction {fraction!r} is not a whole number of 64ths in 0 to 1")
    whole, low = divmod(int(round(scaled)), 1 << FRACTION_BITS)
    base = code + whole
    if not 0 <= base <= FULL_SCALE or (low and base + 1 > FULL_SCALE):
        raise ValueError(f"code {code} + {fraction} leaves 0 to {FULL_SCALE}")
    codes = []
    for _ in range(cycles):
        total = residue + low
        codes.append(base + (total >> FRACTION_BITS))
        residue = total & ((1 << FRACTION_BITS) - 1)
    return codes


@dataclass(frozen=True)
class Segment:
    """One fraction at one carry: cycles first to first + cycles - 1 are averaged."""
    carry: int
    fraction: float
    first: int
    cycles: int


def schedule(carries, settle, periods, lead=0, fractions=FRACTIONS):
    """Code of every cycle and the averaged segments, fractions in order at each carry.

    Each carry starts with lead cycles at its lower code, for the jump from the last carry to
    settle. Each fraction then runs settle cycles before its periods whole pattern periods are
    averaged, and its residue starts from zero.
    """
    if settle < 1 or periods < 1 or lead < 0:
        raise ValueError("a segment needs at least one settling cycle and one pattern period")
    codes, segments = [], []
    for carry in carries:
        codes += modulator(carry, 0.0, lead)
        for fraction in fractions:
            start = len(codes)
            codes += modulator(carry, fraction, settle + periods * PATTERN_CYCLES)
            segments.append(Segment(carry, fraction, start + settle, periods * PATTERN_CYCLES))
    return codes, segments


def edge_time(cycle, first_edge, period):
    """Reference edge at which cycle begins; the first cycle's code holds from the operating point."""
    return first_edge + cycle * period


def bit_waves(codes, first_edge, period, edge, high):
    """PWL points of every bit input, each change an edge long at the reference edge of its cycle.

    Returns {bit: [(time, volts), ...]}, a constant bit as its one point at time 0.
    """
    waves = {}
    per_cycle = [levels(code) for code in codes]
    for bit in BITS:
        level = per_cycle[0][bit]
        points = [(0.0, level * high)]
        for cycle in range(1, len(codes)):
            new = per_cycle[cycle][bit]
            if new != level:
                t = edge_time(cycle, first_edge, period)
                points += [(t, level * high), (t + edge, new * high)]
                level = new
        waves[bit] = points
    return waves


def read_wrdata(path, vectors=1):
    """Time and the vectors of an ngspice wrdata file (a time column before every vector)."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no wrdata file")
    if not path.read_text(errors="replace").strip():
        raise WaveformError(f"{path}: empty wrdata file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: garbled wrdata file: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * vectors:
        raise WaveformError(f"{path}: {table.shape} values, not rows of {2 * vectors} columns")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite values")
    t = table[:, 0]
    if any(not np.array_equal(t, table[:, 2 * k]) for k in range(1, vectors)):
        raise WaveformError(f"{path}: the vectors' time columns differ")
    if np.any(np.diff(t) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return t, [table[:, 2 * k + 1] for k in range(vectors)]


def averages(t, current, segments, first_edge, period, tolerance):
    """Mean current of every segment over its whole pattern periods.

    A window runs from the middle of the cycle before the segment's first averaged cycle to the
    middle of its last, so it holds the edge into every averaged cycle. The pattern periods must
    agree within tolerance (A), or the segment has not settled. Returns {(carry, fraction): A}.
    """
    found = {}
    for segment in segments:
        if segment.cycles % PATTERN_CYCLES or segment.first < 1:
            raise WaveformError(f"segment {segment} is not whole pattern periods after a cycle")
        starts = [edge_time(segment.first + k, first_edge, period) - period / 2
                  for k in range(0, segment.cycles + 1, PATTERN_CYCLES)]
        means = np.array([mean_current(t, current, a, b) for a, b in zip(starts[:-1], starts[1:])])
        spread = means.max() - means.min()
        if spread > tolerance:
            raise WaveformError(f"code {segment.carry} + {segment.fraction}: pattern periods "
                                f"differ by {spread:.3g} A, more than {tolerance:.3g} A")
        found[(segment.carry, segment.fraction)] = float(means.mean())
    return found


def carry_steps(means, lsb):
    """Rise of the averaged output from each fraction to the next, in LSB per code.

    means is {(carry, fraction): A}, lsb the nominal step (A). Returns {(carry, lower fraction):
    step}, 1.0 being the nominal step.
    """
    if not (np.isfinite(lsb) and lsb > 0):
        raise WaveformError(f"the nominal step {lsb!r} A must be positive")
    steps = {}
    for carry in sorted({c for c, _ in means}):
        fractions = sorted(f for c, f in means if c == carry)
        if len(fractions) < 2:
            raise WaveformError(f"code {carry} has fewer than two fractions")
        for low, high in zip(fractions[:-1], fractions[1:]):
            rise = means[(carry, high)] - means[(carry, low)]
            steps[(carry, low)] = rise / ((high - low) * lsb)
    return steps


def worst_step(steps_by_ctl):
    """Smallest step over every ctl, carry and fraction: (step, carry, fraction, ctl)."""
    rows = [(step, carry, fraction, ctl) for ctl, steps in steps_by_ctl.items()
            for (carry, fraction), step in steps.items()]
    if not rows or not all(np.isfinite(r[0]) for r in rows):
        raise WaveformError("no finite carry step to judge")
    return min(rows, key=lambda row: row[0])


def carry_figures(files, segments, lsbs, first_edge, period, tolerance):
    """Figures of the dynamic case from the wrdata files of the current into ctl.

    files and lsbs are keyed by ctl (V); lsbs holds the nominal step (A) at that ctl. A ctl's file
    holds every segment, or files[ctl] maps each carry to a file that holds the segments of that
    carry. Returns the figures by name, with the smallest step, its place and each carry's
    smallest step.
    """
    if set(files) != set(lsbs):
        raise WaveformError("every ctl level needs its file and its nominal step")
    steps_by_ctl = {}
    figures = {}
    for ctl, runs in sorted(files.items()):
        if not isinstance(runs, dict):
            runs = {None: runs}
        means = {}
        for carry, path in runs.items():
            t, (current,) = read_wrdata(path)
            own = [segment for segment in segments if carry in (None, segment.carry)]
            means.update(averages(t, current, own, first_edge, period, tolerance))
        steps = carry_steps(means, lsbs[ctl])
        steps_by_ctl[ctl] = steps
        tag = f"ctl{round(ctl * 100):03d}"
        for carry in sorted({c for c, _ in steps}):
            figures[f"carry{carry}_{tag}_min_lsb"] = min(s for (c, _), s in steps.items()
                                                         if c == carry)
            figures[f"carry{carry}_{tag}_ua"] = means[(carry, 0.0)] * 1e6
    step, carry, fraction, ctl = worst_step(steps_by_ctl)
    figures.update(carry_step_min_lsb=step, carry_step_min_code=carry + fraction,
                   carry_step_min_ctl_v=ctl)
    return figures
