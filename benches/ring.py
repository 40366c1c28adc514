#!/usr/bin/env python3
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice
from fieldclock.ring import (RingError, band_overlap, cml_levels, instance_nets, lv_devices,
                             lv_stress, mean_power, missing_cells, oscillation, point_parameters,
                             setting_for, span, stress_probes, worst_stress)

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).resolve().with_suffix(".sp")
LOADS = ("phase_buffer", "prescaler", "cml_to_cmos", "bias")
SLOW_CTL, FAST_CTL = 0.85, 0.25
SWEEP = (0.40, 0.55, 0.70)
TARGET = 3.2e9
BANDS = range(16)
RING = "xring"
RUNS = ("bands_fast", "bands_slow", "sweep", "target")


def setting(corner, points, probes=None, chained=False):
    """setting.inc, which the deck includes: corner header, cells, saves and the points to run.

    Load cells that the sign-off's netlist does not hold, as in the ring's own configuration,
    come from their schematics.
    """
    netlist = Path(corner["netlist"]).resolve()
    missing = missing_cells(netlist.read_text(), ["ring", *LOADS])
    if "ring" in missing:
        raise RingError(f"{netlist} holds no ring")
    lines = [f"* {corner['name']}",
             f".include {Path(corner['header']).resolve()}",
             f".include {netlist}",
             f".include {spice.STDCELLS}"]
    lines += [f".include {ROOT / 'analog' / cell}.sp" for cell in missing]
    lines += [f".save {vector}" for vector in sorted(set((probes or {}).values()) - {None})]
    return "\n".join(lines + point_parameters(points, len(BANDS), chained)) + "\n"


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


def simulate(corner, folder, name, points, probes=None, chained=False):
    """Run (label, band, ctl) points in one ngspice job in folder/name, frequencies by label.

    chained points must come in order of falling frequency (point_parameters)."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    for old in run_folder.glob("*.raw"):
        old.unlink()
    (run_folder / "setting.inc").write_text(setting(corner, points, probes, chained))
    spice.run(DECK.read_text(), run_folder, DECK.stem)
    for index, (point, _, _) in enumerate(points):
        (run_folder / f"point{index}.raw").rename(run_folder / f"{point}.raw")
    return {point: measure(run_folder, point)[0] for point, _, _ in points}


def ends(corner, folder):
    """Range alone: the slowest band at the slow end of ctl and the fastest at the fast end,
    each its own job side by side, since neither point is chained on the other."""
    low = (label(BANDS[-1], SLOW_CTL), BANDS[-1], SLOW_CTL)
    high = (label(0, FAST_CTL), 0, FAST_CTL)
    with ThreadPoolExecutor(2) as pool:
        f_low, f_high = pool.map(lambda pair: simulate(corner, folder, pair[0], [pair[1]]),
                                 [("range_low", low), ("range_high", high)])
    print(f"f_low_ghz = {f_low[low[0]] / 1e9:.4f}")
    print(f"f_high_ghz = {f_high[high[0]] / 1e9:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", action="store_true", help="the two ends of the range only")
    options = parser.parse_args()
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise RingError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = corner["dir"].resolve()
    started = time.time()
    if options.range:
        ends(corner, folder)
        return

    # lv devices of the ring in use, schematic or extracted, and the nets their stress needs
    pins, devices = lv_devices(Path(corner["netlist"]).read_text(), "ring")
    probes = stress_probes(pins, devices, instance_nets(DECK.read_text(), RING), RING)

    # one job a ctl end, every band from the fastest, so each point is chained on the one before
    ends_of_ctl = [[(label(band, ctl), band, ctl) for band in BANDS] for ctl in (FAST_CTL, SLOW_CTL)]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda pair: simulate(corner, folder, *pair, probes, chained=True),
                                [("bands_fast", ends_of_ctl[0]), ("bands_slow", ends_of_ctl[1])]))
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
    swept = simulate(corner, folder, "sweep", sweep, probes, chained=True)
    controls = [FAST_CTL, *SWEEP, SLOW_CTL]
    values = [frequency[label(chosen, FAST_CTL)], *(swept[name] for name, _, _ in sweep),
              frequency[label(chosen, SLOW_CTL)]]
    ctl_target, gain = setting_for(controls, values, TARGET)

    check = [("target", chosen, round(ctl_target, 4))]
    simulate(corner, folder, "target", check, probes)
    f_check, wave = measure(folder / "target", "target")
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

    # voltage stress over every run of the bench
    runs = [path for name in RUNS for path in sorted((folder / name).glob("*.raw"))]
    table = lv_stress(devices, probes, (spice.read_raw(path) for path in runs))
    volts, device, pair = worst_stress(table)
    rows = sorted(table.items(), key=lambda item: -max(item[1]))
    (folder / "lv_stress.txt").write_text("".join(
        f"{name} {vdg:.4f} {vgs:.4f} {vds:.4f}\n" for name, (vdg, vgs, vds) in rows))
    print(f"lv_stress_max_v = {volts:.4f}")
    print(f"# lv stress {volts:.3f} V {pair} on {device}, {len(runs)} runs", file=sys.stderr)
    print(f"run_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RingError, spice.SimulationError, KeyError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
