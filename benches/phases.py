#!/usr/bin/env python3
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.phases import (LABELS, OUTPUTS, PhaseError, control_for,  # noqa: E402
                               differential_edges, figures, frequency, nearest_band,
                               phase_table, point_lines, single_ended_duty, spacing_errors)

DECK = Path(__file__).resolve().with_suffix(".sp")
TARGET = 3.2e9
MID_CTL = 0.55
SECANT = (0.40, 0.70)
LAST_BAND = 15

# search runs: start-up edges skipped, then at least 6 periods at 20 to 100 steps a period
# 12 periods of the guess in place of 16 moved the ctl found by 0.0002 V at most and changed no
# band (phases bench at the three corners and the 30 samples at typical)
SEARCH_STEPS = 50
SEARCH_PERIODS = 12
SEARCH_SKIP = 4
GUESS_GHZ = {0: 4.0, LAST_BAND: 1.0}

# phase run: 140 steps a period, 4 periods of start-up, then 12 measured periods, a whole
# number of the prescaler's divide-by-4 cycles, and 2 to spare for a setting up to 2 % slow
# against 200 steps, 6 periods of start-up and 3 to spare, these and the shorter search above
# moved no spacing by more than 0.008 degree and no duty by more than 0.005 % (phases bench at
# typical with 3 samples, and its phase run alone at slow and fast)
PHASE_STEPS = 140
SETTLE = 4
CYCLES = 12
SPARE = 2
TOLERANCE = 0.02


# op stepping and node shunt, tried in this order
# source stepping alone converges in about 600 iterations at every nominal corner, but some
# mismatch samples fail it, and others reach an op from which the first steps after the kick
# stall; each of those has passed with one of the other two, and a run that fails all three stops
STEPPING = (".options rshunt=1e10 gminsteps=0", ".options rshunt=1e10",
            ".options rshunt=1e12 gminsteps=0")


def setting(corner, points, stepping):
    """setting.inc, which the deck includes: corner header, cells, stepping and the points."""
    lines = [f"* {corner['name']}",
             f".include {Path(corner['header']).resolve()}",
             f".include {Path(corner['netlist']).resolve()}",
             f".include {spice.STDCELLS}",
             stepping]
    return "\n".join(lines + point_lines(points)) + "\n"


def simulate(corner, name, points):
    """Run the points in one ngspice job in its own folder, and return their waves."""
    folder = corner["dir"].resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    for attempt, stepping in enumerate(STEPPING):
        for old in folder.glob("*.raw"):
            old.unlink()
        (folder / "setting.inc").write_text(setting(corner, points, stepping))
        try:
            spice.run(DECK.read_text(), folder, DECK.stem)
            break
        except spice.SimulationError as error:
            text = str(error)
            if attempt + 1 == len(STEPPING) or not ("operating point" in text
                                                    or "Timestep too small" in text):
                raise
            print(f"# {name}: stepping '{STEPPING[attempt + 1]}' after a failed run",
                  file=sys.stderr)
    return [spice.read_raw(folder / f"point{index}.raw") for index in range(len(points))]


def edges(wave):
    return [differential_edges(wave["time"], wave[f"v(ck_p{k})"], wave[f"v(ck_n{k})"])
            for k in range(OUTPUTS)]


def search_point(band, ctl, guess):
    period = 1 / guess
    return band, ctl, period / SEARCH_STEPS, SEARCH_PERIODS * period, 0.0


def ck0_frequency(wave):
    rises, _ = differential_edges(wave["time"], wave["v(ck_p0)"], wave["v(ck_n0)"])
    return frequency(rises, SEARCH_SKIP)


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise PhaseError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    started = time.time()

    # band from the fastest and slowest band at mid ctl
    # every mismatch sample searches its own setting, as the band search and the loop do on a part
    ends = [search_point(band, MID_CTL, GUESS_GHZ[band] * 1e9) for band in (0, LAST_BAND)]
    first, last = (ck0_frequency(wave) for wave in simulate(corner, "band", ends))
    band = nearest_band(1 / first, 1 / last, TARGET, LAST_BAND + 1)

    # ctl by the secant through two points of that band
    secant = [search_point(band, ctl, TARGET) for ctl in SECANT]
    found = [ck0_frequency(wave) for wave in simulate(corner, "ctl", secant)]
    ctl = control_for(SECANT, found, TARGET)
    searched = time.time()

    # phases at the setting
    period = 1 / TARGET
    point = (band, round(ctl, 4), period / PHASE_STEPS, (SETTLE + CYCLES + SPARE) * period, 0.0)
    wave = simulate(corner, "phases", [point])[0]
    start = SETTLE * period
    table, measured = phase_table(edges(wave), start, CYCLES)
    if abs(measured * TARGET - 1) > TOLERANCE:
        raise PhaseError(f"the setting runs at {1 / measured / 1e9:.4f} GHz")

    # duty from the differential crossings, as a cml receiver sees the clock; the single-ended
    # duty against each pin's own mid-level follows the edge shape and is printed beside it
    result = figures(table, measured)
    quadrature = spacing_errors(table, measured)
    octant = spacing_errors(table, measured, step=1)
    single = [single_ended_duty(wave["time"], wave[f"v(ck_{side}{k})"], start, CYCLES)
              for side in "pn" for k in range(OUTPUTS)]

    for name in ("spacing_max_deg", "spacing_min_deg", "duty_min_pct", "duty_max_pct"):
        print(f"{name} = {result[name]:.4f}")
    print(f"band_3g2 = {band}")
    print(f"ctl_3g2_v = {ctl:.4f}")
    print(f"f_ghz = {1 / measured / 1e9:.4f}")
    for label, error in zip(LABELS, quadrature):
        print(f"spacing_{label}_deg = {error:.4f}")
    print(f"octant_max_deg = {np.max(octant):.4f}")
    print(f"octant_min_deg = {np.min(octant):.4f}")
    print(f"duty_single_min_pct = {min(single):.4f}")
    print(f"duty_single_max_pct = {max(single):.4f}")
    print(f"search_s = {searched - started:.0f}")
    print(f"run_s = {time.time() - started:.0f}")
    print(f"# seed {corner['seed']}, band 0 {first / 1e9:.4f} GHz and band {LAST_BAND} "
          f"{last / 1e9:.4f} GHz at ctl {MID_CTL} V, band {band} {found[0] / 1e9:.4f} and "
          f"{found[1] / 1e9:.4f} GHz at ctl {SECANT[0]} and {SECANT[1]} V", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (PhaseError, spice.SimulationError, KeyError, OSError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
