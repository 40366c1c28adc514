#!/usr/bin/env python3
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.idac import BITS, FULL_SCALE, bit_waves, carry_figures, edge_time  # noqa: E402
from fieldclock.idac import levels, schedule  # noqa: E402,F401
from fieldclock.pump import bias_lines, deck_head, linearity, nodeset_lines, pwl  # noqa: E402
from fieldclock.pump import worst  # noqa: E402
from fieldclock.waves import WaveformError  # noqa: E402

# dynamic case: the modulator's pattern at quarter fractions through the binary carries of five
# and seven bits and one thermometer boundary, with ctl held at the ends and middle of its range
CARRIES = (511, 527, 639)
CTL_LEVELS = (0.25, 0.55, 0.85)
PERIOD = 10e-9
FIRST_EDGE = 10e-9
DRIVE_EDGE = 50e-12
# each carry runs as its own transient from an operating point at its code, so that no cycles go
# to a jump between carries: the jump kicks pb, the gate of every unit, which recovers in about
# 90 ns (15 pF of unit gates on the 6.25 uA diode) and took 40 held cycles in one shared run. The
# separate runs moved no carry step by more than 0.005 LSB (idac bench, typical and fast)
SETTLE_CYCLES = 8
PATTERN_PERIODS = 2
# the pattern periods of a segment must agree within this share of the nominal step
SETTLED_LSB = 0.02
# a toggle moves a fraction of a femtocoulomb, under the default chgtol of 10 fC, so the step
# control needs a charge tolerance below it. With reltol 1e-5 and a 0.5 ns maximum step the
# pattern periods at 511 and ctl 0.85 V agree within 0.1 nA and their means within 0.1 nA of a
# run with a 0.1 ns step (0.01 LSB per code in the figure); reltol 1e-4 left 4 nA between periods
# and the defaults missed the average by up to 8 nA. Between edges the step grows to the
# maximum, and each PWL corner of an edge is a breakpoint that restarts it small
HELD_OPTIONS = "reltol=1e-5 chgtol=1e-18"
MAX_STEP = 0.5e-9
# the bench comes last in the sign-off's order, as cores come free
CORES = 6
# 10 gohm on every node, as in the loop and model decks: with 1 tohm the end-code deck at fast
# found no operating point, its transient op stopping in the bandgap npn, and 85 pA at ctl 0.85 V
# is under 0.2 % of an LSB
SHUNT_OHMS = 1e10


def sweep_codes():
    """Both sides of every unary step and of the larger binary steps, and the ends."""
    codes = {0, 1, 2, 3, FULL_SCALE - 1, FULL_SCALE}
    for step in range(1, 16):
        codes |= {64 * step - 1, 64 * step, 64 * step + 1}
    for weight in (8, 16, 32):
        codes |= {weight - 1, weight, 512 + weight - 1, 512 + weight}
    return sorted(codes)


def deck(corner, codes, plain_source, guess=()):
    vdd, vddl = corner["vdd"], corner["vddl"]
    lines = deck_head(corner, "segmented dac into the loop filter, code sweep")
    lines += [f"vdda_dac vdda_dac 0 {vdd}", f"vdda_bias vdda_bias 0 {vdd}",
              f"vddl_drive vddl_drive 0 {vddl}", "",
              "* code bits through kit buffers, as in pll_top"]
    for bit in BITS:
        lines += [f"v{bit} {bit}_in 0 0", f"xb{bit} {bit} {bit}_in vddl_drive 0 sg13g2_buf_1"]
    lines += ["", "xdac " + " ".join(BITS) + " ibias ctl vdda_dac 0 idac",
              "xfilter ctl 0 loop_filter", ""]
    lines += bias_lines("vdda_bias", vddl, plain_source, feeds="ib_dac")
    # ctl starts from zero on the filter otherwise, and the first operating points then need
    # ngspice's source stepping
    lines += ["", *guess, ".nodeset v(ctl)=0.55", f".options rshunt={SHUNT_OHMS:g}", ".control"]
    for code in codes:
        for bit, level in levels(code).items():
            lines.append(f"alter v{bit} dc={vddl if level else 0}")
        lines += ["op", f"wrdata idac_{code}.txt v(ctl) i(vdda_dac)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(folder, codes):
    ctl, supply = [], []
    for code in codes:
        row = np.loadtxt(Path(folder) / f"idac_{code}.txt", ndmin=2)
        if row.shape != (1, 4):
            raise WaveformError(f"code {code}: {row.shape} values instead of one ctl and one supply")
        ctl.append(row[0, 1])
        supply.append(row[0, 3])
    return ctl, supply


def bias_nodesets(corner, folder):
    """Starting guess of the bias cell's nodes, from an operating point of the cell alone.

    At fast the decks' own operating points otherwise need ngspice's transient op, which lands in
    the bandgap's npn, as the pump bench found (fieldclock.pump.seeded_nodesets).
    """
    vdd, vddl = corner["vdd"], corner["vddl"]
    alone = deck_head(corner, "operating point of the bias cell") + [
        f"vdda_bias vdda_bias 0 {vdd}", f"vddl_drive vddl_drive 0 {vddl}",
        "xrdac ibias 0 0 rppd w=1u l=29u"]
    alone += bias_lines("vdda_bias", vddl, feeds="ib_dac")
    alone += [f".options rshunt={SHUNT_OHMS:g}", ".control", "op", "write seed_bias.raw all", ".endc",
              ".end"]
    spice.run("\n".join(alone) + "\n", folder, "seed_bias")
    point = spice.read_raw(Path(folder) / "seed_bias.raw")
    return nodeset_lines({k: v for k, v in point.items() if k.startswith("v(xbias.")})


def tag(ctl):
    return f"ctl{round(ctl * 100):03d}"


def held_deck(corner, plain_source, title, bit_lines, control, guess=()):
    """The dac with its bits from bit_lines, ctl held by vctl, and the bias cell."""
    vdd, vddl = corner["vdd"], corner["vddl"]
    lines = deck_head(corner, title)
    lines += [f"vdda_dac vdda_dac 0 {vdd}", f"vdda_bias vdda_bias 0 {vdd}",
              f"vddl_drive vddl_drive 0 {vddl}", "",
              "* code bits through kit buffers, as in pll_top"]
    for bit in BITS:
        lines += [bit_lines[bit], f"xb{bit} {bit} {bit}_in vddl_drive 0 sg13g2_buf_1"]
    lines += ["", "xdac " + " ".join(BITS) + " ibias ctl vdda_dac 0 idac",
              f"vctl ctl 0 {CTL_LEVELS[0]}", ""]
    lines += bias_lines("vdda_bias", vddl, plain_source, feeds="ib_dac")
    options = f".options rshunt={SHUNT_OHMS:g} {HELD_OPTIONS}"
    return lines + ["", *guess, options, ".control", *control, ".endc", ".end"]


def ends_deck(corner, plain_source, guess=()):
    """Operating points at codes 0 and full scale at each ctl level, for the nominal step."""
    control = []
    for ctl in CTL_LEVELS:
        control.append(f"alter vctl dc={ctl}")
        for code in (0, FULL_SCALE):
            control += [f"alter v{bit} dc={corner['vddl'] if level else 0}"
                        for bit, level in levels(code).items()]
            control += ["op", f"wrdata idac_end{code}_{tag(ctl)}.txt i(vctl)"]
    bit_lines = {bit: f"v{bit} {bit}_in 0 0" for bit in BITS}
    return "\n".join(held_deck(corner, plain_source, "segmented dac, ctl held, end codes",
                               bit_lines, control, guess)) + "\n"


def read_ends(folder):
    """Nominal step (A) at each ctl level: the end-point slope of the current into ctl."""
    steps = {}
    for ctl in CTL_LEVELS:
        ends = []
        for code in (0, FULL_SCALE):
            row = np.loadtxt(Path(folder) / f"idac_end{code}_{tag(ctl)}.txt", ndmin=2)
            if row.shape != (1, 2) or not np.isfinite(row[0, 1]):
                raise WaveformError(f"code {code} at ctl {ctl} V: {row.shape} values instead of "
                                    "one current")
            ends.append(row[0, 1])
        steps[ctl] = (ends[1] - ends[0]) / FULL_SCALE
    return steps


def dynamic_deck(corner, ctl, codes, plain_source, name, guess=()):
    """The modulator's pattern on the bits with ctl held at ctl, the current into name.txt."""
    vddl = corner["vddl"]
    stop = edge_time(len(codes), FIRST_EDGE, PERIOD)
    bit_lines = {}
    for bit, points in bit_waves(codes, FIRST_EDGE, PERIOD, DRIVE_EDGE, vddl).items():
        if len(points) == 1:
            bit_lines[bit] = f"v{bit} {bit}_in 0 {points[0][1]:g}"
        else:
            bit_lines[bit] = f"v{bit} {bit}_in 0 " + pwl(points)
    control = [f"alter vctl dc={ctl}", f"tran 1p {stop:.6e} 0 {MAX_STEP:g}", "set numdgt=15",
               f"wrdata {name}.txt i(vctl)"]
    return "\n".join(held_deck(corner, plain_source, f"segmented dac, carry patterns at ctl {ctl} V",
                               bit_lines, control, guess)) + "\n"


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    plain_source = ".subckt bias " not in Path(corner["netlist"]).read_text().lower()
    if plain_source and os.environ.get("PUMP_BIAS") != "source":
        raise spice.SimulationError("the netlist holds no bias cell (PUMP_BIAS=source runs "
                                    "with a plain current source)")
    begin = time.time()
    folder = corner["dir"]
    codes = sweep_codes()
    patterns = {carry: schedule((carry,), SETTLE_CYCLES, PATTERN_PERIODS) for carry in CARRIES}
    segments = [segment for _, found in patterns.values() for segment in found]
    names = {(ctl, carry): f"idac_tran_{tag(ctl)}_{carry}"
             for ctl in CTL_LEVELS for carry in CARRIES}
    guess = () if plain_source else bias_nodesets(corner, folder)
    jobs = [(dynamic_deck(corner, ctl, patterns[carry][0], plain_source, name, guess), name)
            for (ctl, carry), name in names.items()]
    jobs += [(deck(corner, codes, plain_source, guess), "idac"),
             (ends_deck(corner, plain_source, guess), "idac_ends")]
    # each run in a folder of its own, since every run writes the .spiceinit of its folder
    with ThreadPoolExecutor(CORES) as pool:
        for job in [pool.submit(spice.run, text, folder / name, name) for text, name in jobs]:
            job.result()
    ctl, supply = read_sweep(folder / "idac", codes)
    lsb, dnl, inl = linearity(codes, ctl, FULL_SCALE)
    print(f"ctl_code0_v = {ctl[0]:.4f}")
    print(f"ctl_code1023_v = {ctl[-1]:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"dnl_worst_lsb = {worst(list(dnl.values())):.3f}")
    print(f"inl_worst_lsb = {worst(list(inl.values())):.3f}")
    print(f"dac_power_uw = {-corner['vdd'] * max(supply, key=abs) * 1e6:.1f}")
    lsbs = read_ends(folder / "idac_ends")
    files = {ctl: {carry: folder / names[ctl, carry] / f"{names[ctl, carry]}.txt"
                   for carry in CARRIES}
             for ctl in CTL_LEVELS}
    tolerance = SETTLED_LSB * min(lsbs.values())
    figures = carry_figures(files, segments, lsbs, FIRST_EDGE, PERIOD, tolerance)
    for ctl, lsb in lsbs.items():
        print(f"lsb_{tag(ctl)}_na = {lsb * 1e9:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()
    print(f"idac bench: {time.time() - begin:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError, KeyError) as error:
        print(f"idac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
