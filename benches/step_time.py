#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
from fieldclock import spice  # noqa: E402

CELLS = ["ring", "phase_buffer", "prescaler", "cml_to_cmos", "counter", "pfd", "charge_pump",
         "bb_sampler", "idac", "loop_filter", "bias"]
SLICE_CYCLES = 20


def schedule():
    """Simulated time of every run of the loop bench, in seconds."""
    bands = loop.RING_START + 16 * loop.BAND_DWELL
    codes = len(loop.FIT_CODES) * (loop.RING_START + loop.MEASURE)
    opened = loop.ENABLE + 1.5 * loop.PERIOD
    closed = loop.ENABLE + loop.LOOP_CYCLES * loop.PERIOD
    return bands + codes + opened + closed, closed


def main():
    parser = argparse.ArgumentParser(description="time per step of the whole transistor loop")
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--code", type=int, default=512)
    args = parser.parse_args()

    folder = spice.ROOT / "build/step_time" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(folder / "header.spice", args.corner)
    missing = [cell for cell in CELLS if not (spice.ROOT / f"analog/{cell}.sp").exists()]
    if missing:
        raise loop.BenchError("cells missing: " + " ".join(missing))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {spice.ROOT / 'analog' / cell}.sp\n" for cell in CELLS))
    _, _, _, _, _, temp, vdd, vddl = spice.CORNERS[args.corner]
    corner = {"name": args.corner, "vdd": vdd, "vddl": vddl, "temp": temp,
              "header": str(header), "netlist": str(netlist)}

    loop.seed_operating_point(corner, folder)
    loop.compile_logic(folder, args.code)
    deck = loop.loop_deck(corner, folder, (args.band, args.code, None), 2e-9,
                          SLICE_CYCLES * loop.PERIOD, "slice.raw")
    _, log = loop.run(deck, folder, "slice")
    steps, seconds = loop.steps_of(log)

    total, closed = schedule()
    rate = steps / (SLICE_CYCLES * loop.PERIOD)
    print(f"seconds_per_step = {seconds / steps:.4g}")
    print(f"steps = {steps}")
    print(f"loop_steps = {rate * closed:.0f}")
    print(f"loop_minutes = {seconds / steps * rate * closed / 60:.1f}")
    print(f"projected_minutes = {seconds / steps * rate * total / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, spice.SimulationError, OSError) as error:
        print(f"step time failed: {error}", file=sys.stderr)
        sys.exit(1)
