#!/usr/bin/env python3
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.divider import (CountError, average, input_capacitance, segment_counts,  # noqa: E402
                                top_frequency, wrong_cases)
from fieldclock.waves import WaveformError, crossings  # noqa: E402

FREQUENCIES = (2.4e9, 3.2e9, 4.0e9, 4.7e9, 5.0e9)
LIMIT = 4.7e9
CASES = [(p, s) for p in (6, 7, 8) for s in range(4)]
MEASURED = 3
START_PERIODS = 2
GUARD_CYCLES = 10
POWER_FREQUENCY = 3.2e9
RING_SWING = 0.44
SOURCE_OHMS = 300
BIT_EDGE = 50e-12
STEPS_PER_CYCLE = 10
OP_OPTIONS = ("rshunt=1e10", "rshunt=1e10 klu", "rshunt=1e9", "rshunt=1e9 klu")
PARALLEL = 2
NODESET = "nodeset.inc"


def ratio(case):
    p, s = case
    return 4 * p + s


def schedule(freq):
    """(start, settled, stop) of every case.

    The count is read from settled on, a guard after the setting changes (and after
    START_PERIODS more at power-up), and MEASURED whole periods fit before stop.
    """
    segments, start = [], 0.0
    for index, case in enumerate(CASES):
        guard = GUARD_CYCLES + (START_PERIODS * ratio(case) if index == 0 else 0)
        settled = start + guard / freq
        stop = settled + ((MEASURED + 1) * ratio(case) + 2) / freq
        segments.append((start, settled, stop))
        start = stop
    return segments


def bit_sources(segments, vddl):
    """PWL sources for p[3:0] and s[1:0], switching at each segment start."""
    lines = []
    bits = {f"p{k}": lambda case, k=k: case[0] >> k & 1 for k in range(4)}
    bits.update({f"s{k}": lambda case, k=k: case[1] >> k & 1 for k in range(2)})
    for name, bit in bits.items():
        points = [(0.0, bit(CASES[0]))]
        for (start, _, _), previous, case in zip(segments[1:], CASES, CASES[1:]):
            if bit(case) != bit(previous):
                points += [(start, bit(previous)), (start + BIT_EDGE, bit(case))]
        text = " ".join(f"{t:.6e} {vddl * level:g}" for t, level in points)
        lines.append(f"v{name} {name} 0 pwl({text})")
    return lines


def circuit(corner, freq):
    """Bench circuit: ring-like drive, phase buffer, divider chain and its loads."""
    period = 1 / freq
    edge = 0.3 * period
    vdd, vddl = corner["vdd"], corner["vddl"]
    low = vdd - RING_SWING
    lines = [
        "* divider bench",
        f".include {Path(corner['header']).resolve()}",
        f".include {Path(corner['netlist']).resolve()}",
        f".include {spice.STDCELLS}",
        "",
        "* supplies, the divider blocks on their own sources",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddl}",
        "vdda_div vdda_div 0 {vdd}",
        "vddd_div vddd_div 0 {vddl}",
        "",
        "* ring-like drive through a source resistance",
        f"vsp sp 0 pulse({low:g} {vdd:g} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
        f"vsn sn 0 pulse({vdd:g} {low:g} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
        f"rsp sp ph_p {SOURCE_OHMS}",
        f"rsn sn ph_n {SOURCE_OHMS}",
        "xwp ph_p 0 cparasitic c=60f",
        "xwn ph_n 0 cparasitic c=60f",
        "",
        "* bias, phase buffer with its 50 fF loads",
        "xbias vddd 0 0 0 0 0 0 ib_buf 0 ib_pre 0 ib_c2c 0 0 vdda 0 bias",
        "xbuf ph_p ph_n ck_p ck_n ib_buf vdda 0 phase_buffer",
        "xlp ck_p 0 cap_cmim w=5.75u l=5.75u",
        "xln ck_n 0 cap_cmim w=5.75u l=5.75u",
        "",
        "* divider, prescaler current read by a 0 V source",
        "vin_p ck_p pre_in_p 0",
        "xpre pre_in_p ck_n mc pre_p pre_n ib_pre vdda_div vddd_div 0 prescaler",
        "xc2c pre_p pre_n clk ib_c2c vdda_div vddd_div 0 cml_to_cmos",
        "xcnt clk p3 p2 p1 p0 s1 s0 mc div_clk vddd_div 0 counter",
        "xld div_load div_clk vddd 0 sg13g2_inv_1",
        "xcl div_clk 0 cparasitic c=10f",
    ]
    lines += bit_sources(schedule(freq), vddl)
    return lines


def seed(corner, folder):
    """Operating point of the bench, kept as .nodeset for every transient deck."""
    deck = circuit(corner, FREQUENCIES[0])
    for options in OP_OPTIONS:
        text = deck + [f".options method=trap {options}", ".control", "op", "write seed.raw all",
                       ".endc", ".end"]
        try:
            spice.run("\n".join(text) + "\n", folder, "seed")
        except spice.SimulationError:
            continue
        raw = spice.read_raw(Path(folder) / "seed.raw")
        items = []
        for name, values in raw.items():
            node = re.fullmatch(r"v\(([^()#]+)\)", name)
            if node:
                items.append(f"v({node.group(1)})={values[0]:.6g}")
        lines = [".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
        (Path(folder) / NODESET).write_text("\n".join(lines) + "\n")
        return options
    raise spice.SimulationError("no operating point with any of " + ", ".join(OP_OPTIONS))


def transient(corner, freq, folder, options):
    period = 1 / freq
    stop = schedule(freq)[-1][2]
    name = f"f{freq / 1e6:.0f}"
    deck = circuit(corner, freq) + [
        f".include {Path(folder) / NODESET}",
        f".options method=trap {options}",
        ".control",
        "set filetype=binary",
        "save v(sp) v(sn) v(div_clk) v(pre_in_p) i(vin_p) i(vdda_div) i(vddd_div) v(xpre.mcb) v(xpre.vref) v(pre_p) v(pre_n)",
        f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4e}",
        "rusage totaltime",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    start = time.time()
    for attempt in (options,) + tuple(o for o in OP_OPTIONS if o != options):
        text = [f".options method=trap {attempt}" if line.startswith(".options") else line
                for line in deck]
        try:
            spice.run("\n".join(text) + "\n", folder, name)
            break
        except spice.SimulationError as error:
            if "operating point could not be simulated" not in str(error):
                raise
    else:
        raise spice.SimulationError(f"{name}: no operating point with any of " + ", ".join(OP_OPTIONS))
    return name, spice.read_raw(Path(folder) / f"{name}.raw"), time.time() - start


def measure(freq, raw, vddl):
    t = raw["time"]
    inputs = crossings(t, raw["v(sp)"] - raw["v(sn)"], 0.0, "rise")
    divided = crossings(t, raw["v(div_clk)"], vddl / 2, "rise")
    segments = [(settled, stop) for _, settled, stop in schedule(freq)]
    counts = segment_counts(inputs, divided, segments, skip=0, minimum=MEASURED)
    return counts, [ratio(case) for case in CASES]


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        print("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    folder = corner["dir"].resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        options = seed(corner, folder)
        with ThreadPoolExecutor(PARALLEL) as pool:
            runs = list(pool.map(lambda f: transient(corner, f, folder, options), FREQUENCIES))
        errors, details = {}, {}
        for freq, (name, raw, seconds) in zip(FREQUENCIES, runs):
            counts, expected = measure(freq, raw, corner["vddl"])
            errors[freq] = wrong_cases(counts, expected)
            details[freq] = (counts, expected, seconds)
        name, raw, _ = runs[FREQUENCIES.index(POWER_FREQUENCY)]
        t = raw["time"]
        window = (schedule(POWER_FREQUENCY)[0][1], t[-1])
        power = (corner["vdd"] * -average(t, raw["i(vdda_div)"], *window)
                 + corner["vddl"] * -average(t, raw["i(vddd_div)"], *window))
        cin = input_capacitance(t, raw["v(pre_in_p)"], raw["i(vin_p)"], POWER_FREQUENCY, periods=64)
    except (spice.SimulationError, CountError, WaveformError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    for freq in FREQUENCIES:
        counts, expected, seconds = details[freq]
        wrong = [f"{p}/{s}:{list(c)}" for (p, s), c, n in zip(CASES, counts, expected)
                 if np.any(c != n)]
        print(f"# {freq / 1e9:.1f} GHz: {errors[freq]} wrong of {len(CASES)} cases, "
              f"{seconds:.0f} s {' '.join(wrong)}")
    for freq in FREQUENCIES:
        print(f"errors_{freq / 1e6:.0f}mhz = {errors[freq]}")
    print(f"count_errors = {sum(n for f, n in errors.items() if f <= LIMIT)}")
    print(f"top_ghz = {top_frequency(errors) / 1e9:g}")
    print(f"divider_power_mw = {power * 1e3:.3f}")
    print(f"prescaler_cin_ff = {cin * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
