#!/usr/bin/env python3
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice
from fieldclock.ring import (RingError, band_overlap, cml_levels, mean_power, oscillation,
                             setting_for, span)

SLOW_CTL, FAST_CTL = 0.85, 0.25
SWEEP = (0.40, 0.55, 0.70)
TARGET = 3.2e9
BANDS = range(16)
PHASES = [f"ph_{side}{i}" for i in range(4) for side in "pn"]
OUTPUTS = [f"ck_{side}{i}" for i in range(4) for side in "pn"]


def netlist(corner):
    vdd, vddl = corner["vdd"], corner["vddl"]
    lines = [
        "* ring, phase buffers and bias",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {spice.STDCELLS}",
        "",
        "* supplies, one source a block for its power",
        f"vdda_ring vdda_ring 0 {vdd}",
        f"vdda_buf vdda_buf 0 {vdd}",
        f"vdda_bias vdda_bias 0 {vdd}",
        f"vddl_ring vddl_ring 0 {vddl}",
        f"vddl_drive vddl_drive 0 {vddl}",
        "",
        "* enables and band bits through kit inverters",
        "ven_in en_in 0 0",
        "xen en en_in vddl_drive 0 sg13g2_inv_1",
    ]
    for bit in range(4):
        lines += [f"vband_in{bit} band_in{bit} 0 {vddl}",
                  f"xband{bit} band{bit} band_in{bit} vddl_drive 0 sg13g2_inv_1"]
    lines += [
        "",
        "* ctl through the loop filter's resistor value",
        f"vctl ctl_in 0 {FAST_CTL}",
        "xrctl ctl_in ctl 0 rppd w=1u l=45.9u",
        "",
        "xbias en ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre "
        "ib_pdum ib_c2c ib_cp ib_dac vdda_bias 0 bias",
        "xring ctl band3 band2 band1 band0 en ib_ring ph_p0 ph_p1 ph_p2 ph_p3 "
        "ph_n0 ph_n1 ph_n2 ph_n3 vdda_ring vddl_ring 0 ring",
    ]
    lines += ["", "* bias outputs of other blocks into diode loads"]
    for name in ("ib_pre", "ib_pdum", "ib_c2c", "ib_cp", "ib_dac"):
        lines.append(f"xm{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                     "as=0.68p ad=0.68p ps=4.68u pd=4.68u")
    lines += ["", "* phase buffers with their 50 fF pin loads"]
    for i in range(4):
        lines.append(f"xbuf{i} ph_p{i} ph_n{i} ck_p{i} ck_n{i} ib_buf{i} vdda_buf 0 phase_buffer")
        for side in "pn":
            lines.append(f"xload_{side}{i} ck_{side}{i} 0 cap_cmim w=5.75u l=5.75u")
    lines.append("* prescaler and dummy prescaler inputs, 15 fF estimate until the prescaler exists")
    for i in (1, 3):
        for side in "pn":
            lines.append(f"xpre_{side}{i} ck_{side}{i} 0 cap_cmim w=3.1u l=3.1u")
    lines += [
        "",
        "* start-up kick, opposite edges into stage 0 through 5 fF",
        f"vkick kick_in 0 pwl 0 0 20p 0 40p {vddl}",
        "xkick_a kick_a kick_in vddl_drive 0 sg13g2_inv_1",
        "xkick_b kick_b kick_a vddl_drive 0 sg13g2_inv_1",
        "xkick_p kick_a ph_p0 cap_cmim w=1.8u l=1.8u",
        "xkick_n kick_b ph_n0 cap_cmim w=1.8u l=1.8u",
        "* a 1 Tohm shunt on every node and a starting guess on the block pins let the",
        "* operating point converge at both ends of the temperature range",
        ".options method=trap rshunt=1e12",
    ]
    guess = [f"v({name})={vdd - 0.15:.3f}" for name in PHASES]
    guess += [f"v({name})={vdd - 0.2:.3f}" for name in OUTPUTS]
    guess += [f"v({name})=0.65" for name in ("ib_ring", "ib_buf0", "ib_buf1", "ib_buf2", "ib_buf3",
                                             "ib_pre", "ib_pdum", "ib_c2c", "ib_cp", "ib_dac")]
    lines.append(".nodeset " + " ".join(guess + [f"v(en)={vddl}"]))
    return lines


def window(band):
    stop = 6e-9 * (1 + 0.2 * band)
    return stop, stop / 2500


def deck(corner, points):
    """One deck running every (label, band, ctl) point, each writing label.raw."""
    vddl = corner["vddl"]
    vectors = " ".join(f"v({name})" for name in PHASES + OUTPUTS)
    control = [".control", f"save {vectors} vdda_ring#branch vdda_buf#branch vddl_ring#branch"]
    for label, band, ctl in points:
        stop, step = window(band)
        for bit in range(4):
            control.append(f"alter vband_in{bit} = {0.0 if band >> bit & 1 else vddl}")
        control += [f"alter vctl = {ctl}",
                    f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    f"write {label}.raw {vectors} vdda_ring#branch vdda_buf#branch "
                    "vddl_ring#branch",
                    "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(netlist(corner) + [""] + control) + "\n"


def label(band, ctl):
    return f"b{band:02d}_{ctl * 1000:03.0f}"


def measure(folder, name):
    wave = spice.read_raw(folder / f"{name}.raw")
    t = wave["time"]
    frequency = oscillation(t, wave["v(ph_p0)"], wave["v(ph_n0)"])
    for i in range(4):
        for prefix in ("ph", "ck"):
            other = oscillation(t, wave[f"v({prefix}_p{i})"], wave[f"v({prefix}_n{i})"])
            if abs(other - frequency) > 1e-3 * frequency:
                raise RingError(f"{name}: {prefix}[{i}] runs at {other / 1e9:.4f} GHz")
    return frequency, wave


def simulate(corner, folder, name, points):
    spice.run(deck(corner, points), folder, name)
    return {label: measure(folder, label)[0] for label, _, _ in points}


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise RingError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = corner["dir"].resolve()
    started = time.time()

    halves = [[(label(band, ctl), band, ctl) for band in part for ctl in (FAST_CTL, SLOW_CTL)]
              for part in (range(0, 8), range(8, 16))]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda pair: simulate(corner, folder, *pair),
                                [("bands_fast", halves[0]), ("bands_slow", halves[1])]))
    frequency = {**results[0], **results[1]}

    (low_label, f_low), (high_label, f_high) = span(frequency)
    ranges = [(frequency[label(band, SLOW_CTL)], frequency[label(band, FAST_CTL)])
              for band in BANDS]
    overlap, pair = band_overlap(ranges)
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_band = {pair}")
    for band, (slow, fast) in zip(BANDS, ranges):
        print(f"f_b{band:02d}_lo_ghz = {slow / 1e9:.4f}")
        print(f"f_b{band:02d}_hi_ghz = {fast / 1e9:.4f}")
    print(f"# lowest at {low_label}, highest at {high_label}", file=sys.stderr)

    # band whose mid-range lies nearest the target, as the band search picks it
    chosen = min(BANDS, key=lambda band: abs((ranges[band][0] * ranges[band][1]) ** 0.5 - TARGET))
    sweep = [(label(chosen, ctl), chosen, ctl) for ctl in SWEEP]
    swept = simulate(corner, folder, "sweep", sweep)
    controls = [FAST_CTL, *SWEEP, SLOW_CTL]
    values = [frequency[label(chosen, FAST_CTL)], *(swept[name] for name, _, _ in sweep),
              frequency[label(chosen, SLOW_CTL)]]
    ctl_target, gain = setting_for(controls, values, TARGET)

    check = [("target", chosen, round(ctl_target, 4))]
    spice.run(deck(corner, check), folder, "target")
    f_check, wave = measure(folder, "target")
    t = wave["time"]
    levels = cml_levels(t, wave["v(ck_p0)"], wave["v(ck_n0)"])
    ring_power = (mean_power(t, wave["i(vdda_ring)"], corner["vdd"])
                  + mean_power(t, wave["i(vddl_ring)"], corner["vddl"]))
    buffer_power = mean_power(t, wave["i(vdda_buf)"], corner["vdd"])

    print(f"band_3g2 = {chosen}")
    print(f"ctl_3g2_v = {ctl_target:.4f}")
    print(f"f_3g2_check_ghz = {f_check / 1e9:.4f}")
    print(f"kvco_3g2_mhz_per_v = {gain / 1e6:.1f}")
    for ctl, value in zip(controls, values):
        print(f"f_3g2_band_ctl{ctl * 1000:03.0f}_ghz = {value / 1e9:.4f}")
    print(f"buffer_cm_v = {levels['common_mode']:.4f}")
    print(f"buffer_swing_v = {levels['swing']:.4f}")
    print(f"buffer_rise_ps = {levels['rise'] * 1e12:.2f}")
    print(f"ring_power_mw = {ring_power * 1e3:.3f}")
    print(f"buffer_power_mw = {buffer_power * 1e3:.3f}")
    print(f"run_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RingError, spice.SimulationError, KeyError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
