#!/usr/bin/env python3
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.pump import mean_current  # noqa: E402
from fieldclock.sampler import UNDECIDED, logic_level, search_point  # noqa: E402
from fieldclock.waves import WaveformError, crossings  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")

READ_AFTER = 9e-9
PREVIOUS_BEFORE = 0.5e-9
LEAD_IN = 1
MIN_CYCLES = 12
PAIR_WINDOW = 0.2e-9

RESOLUTION = 0.75e-12
MAX_ERRORS = 2
NEAR = 2e-12


def level(value, vddl):
    """1, 0 or UNDECIDED from bb, which is undecided only between 20 and 80 % of vddl."""
    try:
        return logic_level(value, vddl)
    except WaveformError:
        if not np.isfinite(value):
            raise
        return UNDECIDED


def measure(t, ref, div, bb, vddl):
    """Skew, decision and previous output of every cycle after the lead-in, and the delay from
    the reference edge to bb where bb changes (NaN where it holds).

    Near the point the latch can take a decision and drop it again, so a cycle counts by the
    level that the logic reads before the next edge, and such a cycle gives no delay.

    Skew is the divided-clock edge minus the reference edge at the pfd pins, so a positive
    offset means the loop locks with the divided clock late.
    """
    half = vddl / 2
    ref_edges = crossings(t, ref, half, "rise")
    div_edges = crossings(t, div, half, "rise")
    bb_edges = crossings(t, bb, half, "both")
    if ref_edges.size < MIN_CYCLES:
        raise WaveformError(f"{ref_edges.size} reference edges, at least {MIN_CYCLES} expected")
    if ref_edges[-1] + READ_AFTER > t[-1]:
        raise WaveformError("the run stops before the last decision is read")
    skews, decisions, previous, delays = [], [], [], []
    for edge in ref_edges[LEAD_IN:]:
        if div_edges.size == 0:
            raise WaveformError("no divided-clock edge")
        pair = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(pair - edge) > PAIR_WINDOW:
            raise WaveformError(f"no divided-clock edge within {PAIR_WINDOW:g} s of the "
                                f"reference edge at {edge:g} s")
        before = logic_level(np.interp(edge - PREVIOUS_BEFORE, t, bb), vddl)
        after = level(np.interp(edge + READ_AFTER, t, bb), vddl)
        moved = bb_edges[(bb_edges > edge) & (bb_edges < edge + READ_AFTER)]
        delays.append(np.nan)
        if after != UNDECIDED and after != before and moved.size == 1:
            delays[-1] = moved[0] - edge
        skews.append(pair - edge)
        decisions.append(after)
        previous.append(before)
    return np.array(skews), np.array(decisions), np.array(previous), np.array(delays)


def clock_to_output(skews, delays, point):
    """Delay of the change farthest from the decision point, and the longest delay of all."""
    changed = np.isfinite(delays)
    if not np.any(changed):
        raise WaveformError("bb never changes, so the search found no decision point")
    distance = np.where(changed, np.abs(skews - point), -1.0)
    return float(delays[np.argmax(distance)]), float(np.nanmax(delays))


def supply_power(t, current, vddl, ref):
    """Mean power drawn from vddl over the whole cycles between the first and last reference edge."""
    edges = crossings(t, ref, vddl / 2, "rise")
    if edges.size < 2:
        raise WaveformError("fewer than two reference edges")
    return -vddl * mean_current(t, current, edges[0], edges[-1])


def prepare(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f".include {Path(corner['header']).resolve()}\n")
    (folder / "cells.spice").write_text(f".include {Path(corner['netlist']).resolve()}\n"
                                        f".include {spice.STDCELLS}\n")


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        print("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    # a folder of its own, because signoff's header.spice and cells.spice lie in the run folder
    folder = corner["dir"].resolve() / "search"
    begin = time.time()
    try:
        prepare(corner, folder)
        try:
            spice.run(DECK.read_text(), folder, "sampler")
        except spice.SimulationError as error:
            if "operating point" in str(error) or "gmin" in str(error).lower():
                raise spice.SimulationError(f"no operating point at {corner['name']}: "
                                            f"{error}") from None
            raise
        wave = spice.read_raw(folder / "sampler.raw")
        skews, decisions, previous, delays = measure(wave["time"], wave["v(ref)"], wave["v(div)"],
                                                     wave["v(bb)"], corner["vddl"])
        offset, memory = search_point(skews, decisions, previous, RESOLUTION, MAX_ERRORS, NEAR)
        clear, slowest = clock_to_output(skews, delays, offset)
        power = supply_power(wave["time"], wave["i(vddl)"], corner["vddl"], wave["v(ref)"])
    except (spice.SimulationError, WaveformError, OSError, KeyError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1

    cycles = " ".join(f"{s * 1e12:.2f}:{d}" for s, d in zip(skews, decisions))
    print(f"# skew in ps and decision of each cycle: {cycles}")
    if memory is None:
        print("# no threshold shift with the previous decision at the smallest step")
    else:
        print(f"# threshold after a 1 minus after a 0: {memory * 1e12:.2f} ps")
    print(f"# longest reference-to-bb delay, near the point: {slowest * 1e12:.0f} ps")
    print(f"# {len(skews) + LEAD_IN} cycles, {time.time() - begin:.0f} s")
    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"clock_to_output_ps = {clear * 1e12:.1f}")
    print(f"pfd_sampler_power_uw = {power * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
