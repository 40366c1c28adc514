#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.pump import bias_lines, deck_head, linearity, worst  # noqa: E402
from fieldclock.waves import WaveformError  # noqa: E402

FULL_SCALE = 1023
BITS = [f"therm{k}" for k in range(14, -1, -1)] + [f"bin{k}" for k in range(5, -1, -1)]


def sweep_codes():
    """Both sides of every unary step and of the larger binary steps, and the ends."""
    codes = {0, 1, 2, 3, FULL_SCALE - 1, FULL_SCALE}
    for step in range(1, 16):
        codes |= {64 * step - 1, 64 * step, 64 * step + 1}
    for weight in (8, 16, 32):
        codes |= {weight - 1, weight, 512 + weight - 1, 512 + weight}
    return sorted(codes)


def levels(code):
    unary, binary = code >> 6, code & 63
    pins = {f"therm{k}": int(k < unary) for k in range(15)}
    pins.update({f"bin{k}": (binary >> k) & 1 for k in range(6)})
    return pins


def deck(corner, codes, plain_source):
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
    lines += ["", ".options rshunt=1e12", ".control"]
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


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    plain_source = ".subckt bias " not in Path(corner["netlist"]).read_text().lower()
    if plain_source and os.environ.get("PUMP_BIAS") != "source":
        raise spice.SimulationError("the netlist holds no bias cell (PUMP_BIAS=source runs "
                                    "with a plain current source)")
    begin = time.time()
    codes = sweep_codes()
    spice.run(deck(corner, codes, plain_source), corner["dir"], "idac")
    ctl, supply = read_sweep(corner["dir"], codes)
    lsb, dnl, inl = linearity(codes, ctl, FULL_SCALE)
    print(f"ctl_code0_v = {ctl[0]:.4f}")
    print(f"ctl_code1023_v = {ctl[-1]:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"dnl_worst_lsb = {worst(list(dnl.values())):.3f}")
    print(f"inl_worst_lsb = {worst(list(inl.values())):.3f}")
    print(f"dac_power_uw = {-corner['vdd'] * max(supply, key=abs) * 1e6:.1f}", flush=True)
    print(f"idac bench: {time.time() - begin:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError, KeyError) as error:
        print(f"idac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
