#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.pump import (bias_lines, deck_head, mean_current, run_with_step,  # noqa: E402
                             seeded_nodesets, steady_charge)
from fieldclock.waves import WaveformError  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 2e-9
DRIVE_EDGE = 50e-12
SETTLE = 6
READ = 2
SEGMENT = SETTLE + READ + 2
CTL = (("low", 0.25), ("mid", 0.55), ("high", 0.85))
ONE_SIDED = 2e-9
CURRENT_WINDOW = (0.9e-9, 1.9e-9)
SETTLED_CHARGE = 0.05e-15
MIN_CURRENT = 10e-6
MAX_STEPS = (2e-12, 1.9e-12, 2.1e-12)


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def schedule():
    """Divided-clock offset for every cycle, and where each ctl level is read."""
    offsets, reads = [], []
    for index, (name, volts) in enumerate(CTL):
        base = index * SEGMENT
        offsets += [0.0] * (SETTLE + READ) + [ONE_SIDED, -ONE_SIDED]
        reads.append({
            "name": name,
            "volts": volts,
            "cycles": [edge_time(base + SETTLE + k) - 1e-9 for k in range(READ)],
            "sink": edge_time(base + SETTLE + READ),
            "source": edge_time(base + SETTLE + READ + 1) - ONE_SIDED,
        })
    return offsets, reads


def clock_pwl(offsets, vddl):
    """Input of a kit inverter whose output is the clock, edges shifted by offsets."""
    points = [(0.0, vddl)]
    for cycle, shift in enumerate(offsets):
        rise = edge_time(cycle) + shift
        fall = rise + PERIOD / 2
        points += [(rise, vddl), (rise + DRIVE_EDGE, 0.0), (fall, 0.0), (fall + DRIVE_EDGE, vddl)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def ctl_pwl():
    points = [(0.0, CTL[0][1])]
    for index in range(1, len(CTL)):
        start = edge_time(index * SEGMENT) + 1e-9
        points += [(start, CTL[index - 1][1]), (start + 4e-9, CTL[index][1])]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def body(corner, offsets):
    vdd, vddl = corner["vdd"], corner["vddl"]
    return [
        "* supplies, one source a block for its power",
        f"vdda_pump vdda_pump 0 {vdd}",
        f"vdda_bias vdda_bias 0 {vdd}",
        f"vddl_pfd vddl_pfd 0 {vddl}",
        f"vddl_drive vddl_drive 0 {vddl}",
        "",
        "* reference and divided clock from kit inverters",
        f"vref_in ref_in 0 {clock_pwl([0.0] * len(offsets), vddl)}",
        f"vdiv_in div_in 0 {clock_pwl(offsets, vddl)}",
        "xref ref ref_in vddl_drive 0 sg13g2_inv_2",
        "xdiv div div_in vddl_drive 0 sg13g2_inv_2",
        "",
        "* pump senses swapped as in pll_top, enable from a kit buffer",
        "xpfd ref div up up_b dn dn_b vddl_pfd 0 pfd",
        "xcp dn dn_b up up_b cp_en ibias ctl vdda_pump 0 charge_pump",
        "xcpen cp_en cp_en_in vddl_drive 0 sg13g2_buf_1",
        f"vcp_en cp_en_in 0 {vddl}",
        "",
        "* ctl held by the source whose current is measured",
        f"vctl ctl 0 {ctl_pwl()}",
        "",
    ]


def deck(corner, offsets, plain_source, start, max_step):
    stop = edge_time(len(offsets)) + 1e-9
    circuit = body(corner, offsets)
    lines = deck_head(corner, "charge pump with its pfd in lock-like pulses") + circuit
    lines += bias_lines("vdda_bias", corner["vddl"], plain_source) + start
    lines += [
        "",
        ".options method=trap rshunt=1e12",
        ".control",
        f"tran 1p {stop:.6e} 0 {max_step:g}",
        "write pump.raw i(vctl) i(vdda_pump) i(vddl_pfd) v(ref) v(div) v(ctl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(wave, reads, vdd, vddl):
    t = wave["time"]
    into_ctl = wave["i(vctl)"]
    pump_supply = -wave["i(vdda_pump)"]
    pfd_supply = -wave["i(vddl_pfd)"]
    figures = {}
    for read in reads:
        name = read["name"]
        q = steady_charge(t, into_ctl, read["cycles"], PERIOD, SETTLED_CHARGE)
        sink = -mean_current(t, into_ctl, read["sink"] + CURRENT_WINDOW[0],
                             read["sink"] + CURRENT_WINDOW[1])
        source = mean_current(t, into_ctl, read["source"] + CURRENT_WINDOW[0],
                              read["source"] + CURRENT_WINDOW[1])
        if sink < MIN_CURRENT or source < MIN_CURRENT:
            raise WaveformError(f"pump currents at ctl {read['volts']} V are {source:.3g} A "
                                f"up and {sink:.3g} A down: missing, or of the wrong sign")
        figures[f"charge_{name}_fc"] = q * 1e15
        figures[f"i_up_{name}_ua"] = source * 1e6
        figures[f"i_dn_{name}_ua"] = sink * 1e6
        start, stop = read["cycles"][0], read["cycles"][-1] + PERIOD
        figures[f"pump_power_{name}_uw"] = vdd * mean_current(t, pump_supply, start, stop) * 1e6
        if name == "mid":
            figures["pfd_power_uw"] = vddl * mean_current(t, pfd_supply, start, stop) * 1e6
    return figures


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    netlist = Path(corner["netlist"]).read_text().lower()
    plain_source = ".subckt bias " not in netlist
    if plain_source and os.environ.get("PUMP_BIAS") != "source":
        raise spice.SimulationError("the netlist holds no bias cell (PUMP_BIAS=source runs "
                                    "with a plain current source)")
    offsets, reads = schedule()
    folder = corner["dir"]
    begin = time.time()
    start = [] if plain_source else seeded_nodesets(corner, body(corner, offsets), "vdda_bias", folder)
    step = run_with_step(lambda max_step: deck(corner, offsets, plain_source, start, max_step),
                         folder, "pump", MAX_STEPS)
    wave = spice.read_raw(folder / "pump.raw")
    figures = measure(wave, reads, corner["vdd"], corner["vddl"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    print(f"pump bench: {time.time() - begin:.0f} s, maximum step {step * 1e12:g} ps", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
