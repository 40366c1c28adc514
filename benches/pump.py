#!/usr/bin/env python3
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.bias import cell_point, hold_lines  # noqa: E402
from fieldclock.pump import measure, run_with_step, schedule_lines  # noqa: E402
from fieldclock.waves import WaveformError  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")

RSHUNT = 1e12

# a transient can stall at a pwl breakpoint for one maximum step and run through with a near one
MAX_STEPS = (3.9e-12, 4e-12, 4.1e-12)


def prepare(corner, folder, step, hold):
    """Write the deck's include files for one maximum step and return the deck text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hold.inc").write_text("\n".join(hold) + "\n")
    (folder / "corner.inc").write_text(f".include {Path(corner['header']).resolve()}\n")
    (folder / "cells.inc").write_text(f".include {Path(corner['netlist']).resolve()}\n"
                                        f".include {spice.STDCELLS}\n")
    (folder / "schedule.inc").write_text("\n".join(schedule_lines(corner["vddl"], step)) + "\n")
    return DECK.read_text()


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        print("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    folder = corner["dir"].resolve()
    begin = time.time()
    try:
        hold = hold_lines(cell_point(corner, folder, RSHUNT), "xbias")
        step = run_with_step(lambda max_step: prepare(corner, folder, max_step, hold), folder,
                             "pump", MAX_STEPS)
        figures = measure(spice.read_raw(folder / "pump.raw"), corner["vdd"], corner["vddl"])
    except (spice.SimulationError, WaveformError, OSError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"pump bench: {time.time() - begin:.0f} s, maximum step {step * 1e12:g} ps", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
