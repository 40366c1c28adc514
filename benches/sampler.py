#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.pump import bias_lines, deck_head, run_with_step, seeded_nodesets  # noqa: E402
from fieldclock.sampler import decision_point, logic_level  # noqa: E402
from fieldclock.waves import WaveformError, crossings  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 2e-9
DRIVE_EDGE = 50e-12
LEAD_IN = 2
COARSE = np.arange(-30, 30.1, 5) * 1e-12
FINE_STEP = 0.5e-12
FINE_HALF_WIDTH = 3.5e-12
READ_AFTER = 3e-9
FINE_ERRORS = 2
CTL = 0.55
MAX_STEPS = (2e-12, 1.9e-12, 2.1e-12)
ORDER_SEED = 7


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def clock_pwl(offsets, vddl):
    """Input of a kit buffer whose output is the clock, rising edges shifted by offsets."""
    points = [(0.0, 0.0)]
    for cycle, shift in enumerate(offsets):
        rise = edge_time(cycle) + shift
        fall = edge_time(cycle) + PERIOD / 2
        points += [(rise, 0.0), (rise + DRIVE_EDGE, vddl), (fall, vddl), (fall + DRIVE_EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.7e} {v:g}" for t, v in points) + ")"


def body(corner, offsets):
    vdd, vddl = corner["vdd"], corner["vddl"]
    return [
        f"vdda vdda 0 {vdd}",
        f"vddl vddl 0 {vddl}",
        f"vddl_drive vddl_drive 0 {vddl}",
        "",
        "* one buffered reference net for the pfd and the sampler, as in pll_top",
        f"vref_in ref_in 0 {clock_pwl([0.0] * len(offsets), vddl)}",
        f"vdiv_in div_in 0 {clock_pwl(offsets, vddl)}",
        "xref ref ref_in vddl_drive 0 sg13g2_buf_2",
        "xdiv div div_in vddl_drive 0 sg13g2_buf_2",
        "",
        "xpfd ref div up up_b dn dn_b vddl 0 pfd",
        "xbb ref dn bb vddl 0 bb_sampler",
        "xbbload bb_out bb vddl_drive 0 sg13g2_buf_1",
        "",
        "* the pump as the pfd's load, ctl held",
        "xcp dn dn_b up up_b cp_en ibias ctl vdda 0 charge_pump",
        "xcpen cp_en cp_en_in vddl_drive 0 sg13g2_buf_1",
        f"vcp_en cp_en_in 0 {vddl}",
        f"vctl ctl 0 {CTL}",
        "",
    ]


def deck(corner, skews, name, plain_source, start, max_step):
    offsets = [0.0] * LEAD_IN + list(skews)
    stop = edge_time(len(offsets)) + 0.5e-9
    circuit = body(corner, offsets)
    lines = deck_head(corner, "pfd and bang-bang sampler, divided-clock edge swept") + circuit
    lines += bias_lines("vdda", corner["vddl"], plain_source) + start
    lines += [
        "",
        ".options method=trap rshunt=1e12",
        ".control",
        f"tran 1p {stop:.7e} 0 {max_step:g}",
        f"write {name}.raw v(ref) v(div) v(bb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def nearest(edges, time_point):
    k = int(np.argmin(np.abs(edges - time_point)))
    if abs(edges[k] - time_point) > PERIOD / 4:
        raise WaveformError(f"no clock edge near {time_point:g} s")
    return edges[k]


def sweep(corner, skews, name, plain_source, start):
    """Measured skew at the pfd pins and the sampler decision for every cycle."""
    folder = corner["dir"]
    run_with_step(lambda max_step: deck(corner, skews, name, plain_source, start, max_step),
                  folder, name, MAX_STEPS)
    wave = spice.read_raw(folder / f"{name}.raw")
    t = wave["time"]
    half = corner["vddl"] / 2
    ref_edges = crossings(t, wave["v(ref)"], half, "rise")
    div_edges = crossings(t, wave["v(div)"], half, "rise")
    measured, decisions = [], []
    for index in range(len(skews)):
        cycle = LEAD_IN + index
        nominal = edge_time(cycle)
        ref_edge = nearest(ref_edges, nominal)
        div_edge = nearest(div_edges, nominal + skews[index])
        measured.append(div_edge - ref_edge)
        decisions.append(logic_level(np.interp(nominal + READ_AFTER, t, wave["v(bb)"]),
                                     corner["vddl"]))
    return np.array(measured), np.array(decisions)


def shuffled(values):
    return np.random.default_rng(ORDER_SEED).permutation(values)


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    plain_source = ".subckt bias " not in Path(corner["netlist"]).read_text().lower()
    if plain_source and os.environ.get("PUMP_BIAS") != "source":
        raise spice.SimulationError("the netlist holds no bias cell (PUMP_BIAS=source runs "
                                    "with a plain current source)")
    begin = time.time()
    # the clocks sit low at the start of every sweep, so one operating point serves both
    start = [] if plain_source else seeded_nodesets(corner, body(corner, [0.0]), "vdda", corner["dir"])
    coarse_skews, coarse = sweep(corner, shuffled(COARSE), "coarse", plain_source, start)
    centre = decision_point(coarse_skews, coarse)
    fine_programmed = centre + np.arange(-FINE_HALF_WIDTH, FINE_HALF_WIDTH + FINE_STEP / 2, FINE_STEP)
    fine_skews, fine = sweep(corner, shuffled(fine_programmed), "fine", plain_source, start)
    offset = decision_point(fine_skews, fine, FINE_ERRORS)
    if abs(offset - centre) > 5e-12:
        raise WaveformError(f"fine decision point {offset:g} s strays from the coarse {centre:g} s")
    print(f"offset_ps = {offset * 1e12:.3f}", flush=True)
    print(f"sampler bench: {time.time() - begin:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError, KeyError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
