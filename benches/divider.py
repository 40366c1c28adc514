#!/usr/bin/env python3
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.divider import (CountError, average, case_cycles, input_capacitance,  # noqa: E402
                                top_frequency, wrong_cases)
from fieldclock.waves import WaveformError, crossings  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
FREQUENCIES = (2.4e9, 3.2e9, 4.0e9, 4.7e9, 5.0e9)
LIMIT = 4.7e9
CASES = [(p, s) for p in (6, 7, 8) for s in range(4)]
# counts need edge times to a small share of SLACK: at 20 steps an input cycle every case still
# counted right and no frequency's largest period error moved by more than 0.022 cycles (divider
# bench, typical and fast). The run that gives power and input capacitance keeps 50 steps, as at
# 25 the trapezoidal rule read the capacitance 1 % high (divider bench, typical)
STEPS_PER_CYCLE = 20
POWER_STEPS_PER_CYCLE = 50
RING_SWING = 0.44
BIT_EDGE = 50e-12
POWER_FREQUENCY = 3.2e9
CIN_PERIODS = 64
# the divider bench comes last in the sign-off's order, when cores come free, so its six runs go
# side by side in one round
PARALLEL = 6

# the counter can start anywhere in its 8 states, so case 0 gets 8 prescaler periods first
START_CYCLES = 8 * 5 + 4

# a period whose first edge lies within these times of a setting change is dropped, because
# its load edge may have seen either setting (the divided edge lags the load clock by 0.2 to 0.3 ns)
SETTLE = 0.8e-9
HOLD = 0.2e-9

# periods are read in input cycles from interpolated edge times and not by counting input edges,
# because the divided edge can fall within a few ps of an input edge (at 3.2 GHz at typical) and
# a count then reads n + 1 and n - 1 in turn; a period within SLACK cycles of its count is right
SLACK = 0.25


def ratio(case):
    p, s = case
    return 4 * p + s


def plan():
    """(frequency, cases) of every run.

    Runs take whole frequencies, and the last frequency is split in two when that leaves
    a whole number of rounds, so the workers finish together.
    """
    runs = [(freq, CASES) for freq in FREQUENCIES]
    if len(runs) % PARALLEL:
        half = len(CASES) // 2
        runs[-1:] = [(FREQUENCIES[-1], CASES[:half]), (FREQUENCIES[-1], CASES[half:])]
    return runs


def schedule(freq, cases):
    """Setting change times of every case, and the stop time.

    Each case lasts long enough for one whole period to start inside its window, and
    the last case for that period to end as well.
    """
    changes = [START_CYCLES / freq]
    for previous, case in zip(cases[:1] + cases, cases):
        longest = max(ratio(previous), ratio(case))
        changes.append(changes[-1] + SETTLE + HOLD + (longest + 1) / freq)
    stop = changes.pop() - HOLD + (ratio(cases[-1]) + 2) / freq
    return np.array(changes), stop


def bit_sources(changes, cases, vddl):
    """PWL sources for p[3:0] and s[1:0], each case from its change on."""
    lines = []
    bits = {f"p{k}": lambda case, k=k: case[0] >> k & 1 for k in range(4)}
    bits.update({f"s{k}": lambda case, k=k: case[1] >> k & 1 for k in range(2)})
    for name, bit in bits.items():
        points = [(0.0, bit(cases[0]))]
        for change, previous, case in zip(changes[1:], cases, cases[1:]):
            if bit(case) != bit(previous):
                points += [(change, bit(previous)), (change + BIT_EDGE, bit(case))]
        text = " ".join(f"{t:.6e} {vddl * level:g}" for t, level in points)
        lines.append(f"v{name} {name} 0 pwl({text})")
    return lines


def prepare(corner, freq, cases, folder):
    """Run folder with the deck's three include files."""
    folder.mkdir(parents=True, exist_ok=True)
    changes, stop = schedule(freq, cases)
    steps = POWER_STEPS_PER_CYCLE if (freq, cases) == (POWER_FREQUENCY, CASES) else STEPS_PER_CYCLE
    (folder / "header.spice").write_text(f".include {Path(corner['header']).resolve()}\n")
    (folder / "cells.spice").write_text(f".include {Path(corner['netlist']).resolve()}\n"
                                        f".include {spice.STDCELLS}\n")
    settings = [f".param period={1 / freq:.6e} steps={steps} stop={stop:.6e} "
                f"swing={RING_SWING}"]
    settings += bit_sources(changes, cases, corner["vddl"])
    (folder / "settings.spice").write_text("\n".join(settings) + "\n")
    return changes


def transient(corner, freq, cases, folder):
    name = f"f{freq / 1e6:.0f}"
    if len(cases) < len(CASES):
        name += f"_{CASES.index(cases[0])}"
    folder = folder / name
    changes = prepare(corner, freq, cases, folder)
    start = time.time()
    try:
        spice.run(DECK.read_text(), folder, "divider")
    except spice.SimulationError as error:
        if "operating point" in str(error):
            raise spice.SimulationError(f"no operating point at {corner['name']}, "
                                        f"{freq / 1e9:g} GHz: {error}") from None
        raise
    return changes, spice.read_raw(folder / "divider.raw"), time.time() - start


def measure(changes, cases, raw, vddl):
    """Divided periods of every case in input cycles, and the reason where none could be read."""
    t = raw["time"]
    inputs = crossings(t, raw["v(sp)"] - raw["v(sn)"], 0.0, "rise")
    divided = crossings(t, raw["v(div_clk)"], vddl / 2, "rise")
    try:
        return case_cycles(inputs, divided, changes, SETTLE, HOLD), ""
    except CountError as error:
        return [np.array([])] * len(cases), str(error)


def run_all(corner, folder, runs):
    """Every run, PARALLEL at a time; the first failure cancels the runs not yet started."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = [pool.submit(transient, corner, freq, cases, folder) for freq, cases in runs]
        done, _ = wait(jobs, return_when=FIRST_EXCEPTION)
        for job in jobs:
            job.cancel()
        for job in done:
            if job.exception():
                raise job.exception()
        return [job.result() for job in jobs]


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        print("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    folder = corner["dir"].resolve()
    folder.mkdir(parents=True, exist_ok=True)
    expected = [ratio(case) for case in CASES]
    runs = plan()
    try:
        results = run_all(corner, folder, runs)
        cycles = {freq: [] for freq in FREQUENCIES}
        problems = {freq: [] for freq in FREQUENCIES}
        seconds = {freq: 0.0 for freq in FREQUENCIES}
        for (freq, cases), (changes, raw, taken) in zip(runs, results):
            found, problem = measure(changes, cases, raw, corner["vddl"])
            cycles[freq] += found
            problems[freq] += [problem] if problem else []
            seconds[freq] += taken
        errors = {freq: wrong_cases(cycles[freq], expected, slack=SLACK) for freq in FREQUENCIES}
        changes, raw, _ = results[runs.index((POWER_FREQUENCY, CASES))]
        t = raw["time"]
        window = (changes[0], t[-1])
        power = (corner["vdd"] * -average(t, raw["i(vdda_div)"], *window)
                 + corner["vddl"] * -average(t, raw["i(vddd_div)"], *window))
        cin = input_capacitance(t, raw["v(pre_in_p)"], raw["i(vin_p)"], POWER_FREQUENCY,
                                periods=CIN_PERIODS)
    except (spice.SimulationError, CountError, WaveformError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    for freq in FREQUENCIES:
        wrong = [f"{p}/{s}:{np.round(c, 2).tolist()}"
                 for (p, s), c, n in zip(CASES, cycles[freq], expected)
                 if c.size == 0 or np.any(np.abs(c - n) > SLACK)]
        shift = max((np.max(np.abs(c - n)) for c, n in zip(cycles[freq], expected) if c.size),
                    default=np.nan)
        print(f"# {freq / 1e9:.1f} GHz: {errors[freq]} wrong of {len(CASES)} cases, largest period "
              f"error {shift:.3f} cycles, {seconds[freq]:.0f} s {' '.join(wrong)} "
              f"{' '.join(problems[freq])}")
    for freq in FREQUENCIES:
        print(f"errors_{freq / 1e6:.0f}mhz = {errors[freq]}")
    print(f"count_errors = {sum(n for f, n in errors.items() if f <= LIMIT)}")
    print(f"top_ghz = {top_frequency(errors) / 1e9:g}")
    print(f"divider_power_mw = {power * 1e3:.3f}")
    print(f"prescaler_cin_ff = {cin * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
