#!/usr/bin/env python3
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ring  # noqa: E402
from fieldclock import spice, waves  # noqa: E402
from fieldclock.ring import RingError  # noqa: E402
from fieldclock.waves import WaveformError, crossings  # noqa: E402
from model import jitter  # noqa: E402
from model.params import LoopParams  # noqa: E402

BENCHES = Path(__file__).resolve().parent
CELLS = ("ring", "phase_buffer", "prescaler", "cml_to_cmos", "bias", "pfd", "charge_pump", "idac",
         "loop_filter")
TARGET = 3.2e9
MID_CTL = 0.55
CTL_RANGE = (0.25, 0.85)

# kicks into ph_p0
KICKS = 24
KICK_CHARGE = 3e-15
KICK_EDGE = 3e-12
KICK_SPACING = 5
KICK_START_CYCLES = 12
KICK_SETTLE_CYCLES = 1.5
ISF_STEPS_PER_CYCLE = 100

# bias points over the cycle for the node noise
BIAS_POINTS = 12
NODE_COUNT = 8

# reference current step for the tail sensitivity, a tenth of the ring's 200 uA
TAIL_STEP = 20e-6
TAIL_CYCLES = 36


class JitterError(RuntimeError):
    pass


def include_lines(corner):
    return [f"* {corner['name']}",
            f".include {Path(corner['header']).resolve()}",
            f".include {Path(corner['netlist']).resolve()}",
            f".include {spice.STDCELLS}"]


def band_params(band):
    return [f".param band{bit}={(band >> bit) & 1}" for bit in range(4)]


def run_deck(deck, folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / "setting.inc").write_text(text)
    return spice.run_file(BENCHES / deck, folder, Path(deck).stem)


# 3.2 GHz setting

def find_setting(corner, folder):
    """Band and ctl for the target, by bisection on bands at mid ctl, then a secant on ctl."""
    found = {}

    def frequency(band, ctl):
        key = (band, round(ctl, 4))
        if key not in found:
            name = ring.label(band, key[1])
            found[key] = ring.simulate(corner, folder, "search", [(name, band, key[1])])[name]
        return found[key]

    # code 15 is the slowest band
    low, high = 0, 15
    while high - low > 1:
        band = (low + high) // 2
        if frequency(band, MID_CTL) > TARGET:
            low = band
        else:
            high = band
    band = min((low, high), key=lambda b: abs(np.log(frequency(b, MID_CTL) / TARGET)))

    # ln f is close to linear in ctl over the fine range
    ctl_a, ctl_b = MID_CTL, MID_CTL + (0.1 if frequency(band, MID_CTL) > TARGET else -0.1)
    f_a, f_b = frequency(band, ctl_a), frequency(band, ctl_b)
    slope = (np.log(f_b) - np.log(f_a)) / (ctl_b - ctl_a)
    if not slope < 0:
        raise JitterError(f"band {band}: frequency does not fall with ctl")
    ctl = float(np.clip(ctl_a + np.log(TARGET / f_a) / slope, *CTL_RANGE))
    return band, ctl, frequency(band, ctl), float(slope)


# impulse sensitivity

def kick_shifts(t, diff, kick_times, period, lead=4, settle=KICK_SETTLE_CYCLES, guard=KICK_EDGE):
    """Phase of each kick in the cycle and the phase step it leaves, both in radians.

    The crossings of diff from lead periods before the first kick on are fitted as one period
    with a slow drift, one offset of the falling crossings and one time offset a window between
    kicks. A kick's phase is its time after the last rising crossing before it, and its step is
    minus 2 pi times the change of offset over the period, so a kick that advances the
    oscillation gives a positive step.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= 0):
        raise JitterError("kick times must be at least two, in increasing order")
    if not period > 0:
        raise JitterError("period must be positive")
    try:
        times = crossings(t, diff, 0.0, "both")
    except WaveformError as error:
        raise JitterError(str(error)) from error
    times = times[times > kick_times[0] - lead * period]
    if times.size < 4:
        raise JitterError("too few crossings")
    slope = np.interp(times, t, np.gradient(np.asarray(diff, dtype=float), t))
    falling = slope < 0
    index = np.arange(times.size)
    if np.any(falling[1:] == falling[:-1]):
        raise JitterError("rising and falling crossings do not alternate")

    # a crossing belongs to the window after the last kick before it, and none near a kick
    window = np.searchsorted(kick_times, times)
    near = np.zeros(times.size, dtype=bool)
    for kick in kick_times:
        near |= (times > kick - 2 * guard) & (times < kick + settle * period)
    keep = ~near
    windows = kick_times.size + 1
    counts = np.bincount(window[keep], minlength=windows)
    if np.any(counts < 3):
        raise JitterError(f"a window between kicks holds only {counts.min()} clean crossings")

    # least squares: time = offset[window] + cycle * period + cycle^2 * drift + falling * skew
    cycle = index / 2
    scale = cycle[-1] ** 2
    rows = np.zeros((keep.sum(), windows + 3))
    rows[np.arange(keep.sum()), window[keep]] = 1.0
    rows[:, windows] = cycle[keep]
    rows[:, windows + 1] = cycle[keep] ** 2 / scale
    rows[:, windows + 2] = falling[keep]
    solution, *_ = np.linalg.lstsq(rows, times[keep], rcond=None)
    offsets, fitted_period = solution[:windows], solution[windows]
    drift, skew = solution[windows + 1] / scale, solution[windows + 2]
    residual = times[keep] - rows @ solution
    if not 0.9 * period < fitted_period < 1.1 * period:
        raise JitterError(f"fitted period {fitted_period:.4g} s is far from {period:.4g} s")

    shifts = -2 * np.pi * np.diff(offsets) / fitted_period
    phases = np.empty(kick_times.size)
    for k, kick in enumerate(kick_times):
        rising = offsets[k] + cycle[~falling] * fitted_period + cycle[~falling] ** 2 * drift
        before = rising[rising <= kick]
        if before.size == 0:
            raise JitterError("a kick comes before the first rising crossing")
        phases[k] = 2 * np.pi * (kick - before[-1]) / fitted_period
    return {"phase": phases, "shift": shifts, "period": float(fitted_period),
            "drift": float(drift), "skew": float(skew), "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def isf_setting(corner, band, ctl, frequency):
    period = 1 / frequency
    kick_period = (KICK_SPACING + 1 / KICKS) * period
    kick_start = KICK_START_CYCLES * period
    stop = kick_start + (KICKS - 1) * kick_period + KICK_SPACING * period
    step = period / ISF_STEPS_PER_CYCLE
    lines = include_lines(corner) + band_params(band)
    lines += [f".param ctl={ctl:.6g}",
              f".param kick_peak={KICK_CHARGE / KICK_EDGE:.6g} kick_edge={KICK_EDGE:.6g}",
              f".param kick_start={kick_start:.9g} kick_period={kick_period:.9g}",
              f".param tail_step=0",
              f".csparam step={step:.6g} stop={stop:.9g}"]
    kicks = kick_start + KICK_EDGE + kick_period * np.arange(KICKS)
    return "\n".join(lines) + "\n", kicks


def measure_tail_step(corner, folder, band, ctl, frequency):
    """Ring frequency with TAIL_STEP added to its reference current, and no kicks."""
    period = 1 / frequency
    lines = include_lines(corner) + band_params(band)
    lines += [f".param ctl={ctl:.6g} tail_step={TAIL_STEP:.6g}",
              f".param kick_peak=0 kick_edge={KICK_EDGE:.6g} kick_start=1 kick_period=1",
              f".csparam step={period / ISF_STEPS_PER_CYCLE:.6g} stop={TAIL_CYCLES * period:.9g}"]
    folder = Path(folder) / "tail"
    run_deck("jitter_isf.sp", folder, "\n".join(lines) + "\n")
    wave = spice.read_raw(folder / "isf.raw")
    try:
        return waves.frequency(wave["time"], wave["v(ph_p0)"] - wave["v(ph_n0)"], 0.0,
                               skip=KICK_START_CYCLES)
    except WaveformError as error:
        raise JitterError(f"tail step run: {error}") from error


def measure_isf(corner, folder, band, ctl, frequency):
    text, kicks = isf_setting(corner, band, ctl, frequency)
    folder = Path(folder) / "isf"
    run_deck("jitter_isf.sp", folder, text)
    wave = spice.read_raw(folder / "isf.raw")
    for name in ("time", "v(ph_p0)", "v(ph_n0)", "v(ph_p3)", "v(ph_n3)"):
        if name not in wave:
            raise JitterError(f"isf.raw holds no {name}")
    t = wave["time"]
    diff = wave["v(ph_p0)"] - wave["v(ph_n0)"]
    result = kick_shifts(t, diff, kicks, 1 / frequency)
    result["charge"] = KICK_CHARGE
    result["wave"] = wave
    result["kicks"] = kicks
    return result


# node noise at bias points of the cycle

def bias_points(wave, kick_times, period, count=BIAS_POINTS):
    """Phases over one clean cycle before the first kick, with stage 0's inputs at each.

    Phase zero is the rising crossing of ph_p0 - ph_n0, as for the kicks.
    """
    t = wave["time"]
    diff = wave["v(ph_p0)"] - wave["v(ph_n0)"]
    rising = crossings(t, diff, 0.0, "rise")
    start = rising[rising < kick_times[0] - 1.2 * period]
    if start.size == 0:
        raise JitterError("no clean cycle before the first kick")
    phases = 2 * np.pi * np.arange(count) / count
    times = start[-1] + phases / (2 * np.pi) * period
    return {"phase": phases,
            "force_p": np.interp(times, t, wave["v(ph_p3)"]),
            "force_n": np.interp(times, t, wave["v(ph_n3)"])}


def read_spectrum(path, name):
    try:
        wave = spice.read_raw(path)
    except (ValueError, spice.SimulationError) as error:
        raise JitterError(f"{path}: {error}") from error
    if "frequency" not in wave or name not in wave:
        raise JitterError(f"{path} holds no {name}")
    frequency, value = wave["frequency"], wave[name]
    if frequency.size < 10 or not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise JitterError(f"{path}: {name} is short, non-finite or not positive")
    return frequency, value


def measure_node_noise(corner, folder, band, ctl, points):
    lines = include_lines(corner) + band_params(band) + [f".param ctl={ctl:.6g}"]
    lines.append(f".csparam points={len(points['phase'])} tail_step={TAIL_STEP:.6g}")
    for index, (high, low) in enumerate(zip(points["force_p"], points["force_n"])):
        lines.append(f".csparam force_p_{index}={high:.6g} force_n_{index}={low:.6g}")
    folder = Path(folder) / "node"
    log = run_deck("jitter_node.sp", folder, "\n".join(lines) + "\n")
    printed = spice.figures(log)
    spectra, steps, resistances = [], [], []
    for index in range(len(points["phase"])):
        for name in (f"node_v_{index}", f"node_step_v_{index}"):
            if name not in printed:
                raise JitterError(f"the node deck printed no {name}")
        steps.append(printed[f"node_step_v_{index}"] - printed[f"node_v_{index}"])
        frequency, density = read_spectrum(folder / f"node{index}.raw", "inoise_spectrum")
        _, voltage = read_spectrum(folder / f"node{index}.raw", "onoise_spectrum")
        spectra.append(density ** 2)
        resistances.append(voltage[0] / density[0])
    return frequency, np.array(spectra), np.array(steps), np.array(resistances)


# ctl noise

DAC_CODES = (384, 640)
CTL_GROUPS = {"xfilter": "filter", "xdac": "dac", "xcp": "pump", "xbias": "bias"}


def noise_parts(wave, total, groups=CTL_GROUPS, tolerance=0.02):
    """Output noise power of each group of instances, from ngspice's per-device vectors.

    A vector onoise_<type>.<instance path>.<model> is one device's total, and the vectors that
    extend its name with an underscore are its parts, which are skipped. The groups must add up
    to total within tolerance.
    """
    names = {name for name in wave if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not names:
        raise JitterError("no noise contribution of any device")
    parts = {group: np.zeros_like(total) for group in groups.values()}
    parts["other"] = np.zeros_like(total)
    for name in names:
        cuts = [i for i, letter in enumerate(name) if letter == "_" and i > len("onoise_")]
        if any(name[:i] in names for i in cuts):
            continue
        path = name[len("onoise_"):].split(".")
        instance = path[1] if len(path) > 2 else path[0]
        parts[groups.get(instance, "other")] += wave[name] ** 2
    added = sum(parts.values())
    if np.any(np.abs(added - total) > tolerance * total):
        raise JitterError("the device contributions do not add up to the total noise")
    return parts


SETTLE_TIME = 2e-6
SETTLE_STEP = 10e-9


def ctl_setting(corner, band, ctl, code, mode):
    lines = include_lines(corner) + band_params(band)
    lines += [f".param code={code} ctl_guess={ctl:.6g} ring_on={int(mode == 2)}",
              f".csparam code_a={DAC_CODES[0]} code_b={DAC_CODES[1]} ctl_target={ctl:.6g}",
              f".csparam vddl_value={corner['vddl']:.6g} run_mode={mode}",
              f".csparam settle_time={SETTLE_TIME:.6g} settle_step={SETTLE_STEP:.6g}"]
    return "\n".join(lines) + "\n"


def voltage_lines(card, values):
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    if not items:
        raise JitterError("the ctl deck gave no node voltage")
    return "\n".join(f"{card} " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)) + "\n"


def printed_voltages(log):
    """Node voltages that 'print all' wrote after an op."""
    found = re.findall(r"^([a-z_][\w.]*) = ([-+0-9.eE]+)$", log, re.M)
    return {node: float(value) for node, value in found
            if node not in ("ctl_low", "ctl_high", "lock_code", "ctl_lock")}


def settled_voltages(path):
    """Last value of every node voltage in a transient's raw file."""
    wave = spice.read_raw(path)
    values = {name[2:-1]: float(vector[-1]) for name, vector in wave.items()
              if name.startswith("v(") and name.endswith(")")}
    if "ctl" not in values:
        raise JitterError(f"{path} holds no ctl")
    return values


def measure_ctl_noise(corner, folder, band, ctl):
    folder = Path(folder) / "ctl"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "guess.inc").write_text("\n")
    (folder / "pump.inc").write_text("\n")
    log = run_deck("jitter_ctl.sp", folder, ctl_setting(corner, band, ctl, DAC_CODES[0], 0))
    printed = spice.figures(log)
    for name in ("ctl_low", "ctl_high", "lock_code", "ctl_lock"):
        if name not in printed:
            raise JitterError(f"the ctl deck printed no {name}")
    if not printed["ctl_high"] > printed["ctl_low"]:
        raise JitterError("ctl does not rise with the dac code")
    code = int(printed["lock_code"])

    (folder / "pump.inc").write_text(f".include {BENCHES / 'jitter_ctl_pump.inc'}\n")
    (folder / "guess.inc").write_text(voltage_lines(".ic", printed_voltages(log)))
    run_deck("jitter_ctl.sp", folder, ctl_setting(corner, band, ctl, code, 1))
    settled = settled_voltages(folder / "settle.raw")
    guess = {node: value for node, value in settled.items()
             if not node.startswith("xring.") and not node.startswith("ph_")}
    guess.update({f"ph_{side}{stage}": corner["vdd"] - 0.15 for side in "pn" for stage in range(4)})
    (folder / "guess.inc").write_text(voltage_lines(".nodeset", guess))
    run_deck("jitter_ctl.sp", folder, ctl_setting(corner, band, ctl, code, 2))
    frequency, density = read_spectrum(folder / "ctl.raw", "onoise_spectrum")
    parts = noise_parts(spice.read_raw(folder / "ctl.raw"), density ** 2)
    return {"frequency": frequency, "density": density ** 2, "parts": parts,
            "code": code, "ctl": settled["ctl"]}


# all three at one corner

def measure_noise(corner, folder, setting=None):
    """Measured densities at the corner, in the form that model.jitter reads.

    corner is fieldclock.spice.corner()'s mapping. setting is (band, ctl) for 3.2 GHz if known,
    else it is searched on the ring bench's deck.
    """
    folder = Path(folder)
    started = time.time()
    if setting is None:
        band, ctl, _, slope = find_setting(corner, folder / "search")
    else:
        band, ctl = setting
        slope = None
    isf = measure_isf(corner, folder, band, ctl, TARGET)
    frequency = 1 / isf["period"]
    points = bias_points(isf["wave"], isf["kicks"], isf["period"])
    node_frequency, node_density, node_steps, node_resistance = measure_node_noise(
        corner, folder, band, ctl, points)
    stepped = measure_tail_step(corner, folder, band, ctl, frequency)
    ctl_noise = measure_ctl_noise(corner, folder, band, ctl)
    noise = {
        "corner": corner["name"], "band": band, "ctl_v": ctl, "ln_slope_per_v": slope,
        "frequency_hz": frequency, "isf_charge_c": isf["charge"],
        "isf_phase_rad": isf["phase"], "isf_rad_per_c": isf["shift"] / isf["charge"],
        "isf_residual_s": isf["residual_rms"],
        "node_count": NODE_COUNT, "node_phase_rad": points["phase"],
        "node_frequency_hz": node_frequency, "node_a2_per_hz": node_density,
        "ctl_frequency_hz": ctl_noise["frequency"], "ctl_v2_per_hz": ctl_noise["density"],
        "ctl_parts_v2_per_hz": ctl_noise["parts"], "dac_code": ctl_noise["code"],
        "ctl_lock_v": ctl_noise["ctl"],
        "tail_step_a": TAIL_STEP, "tail_step_node_v": node_steps,
        "node_resistance_ohm": node_resistance, "tail_step_direct_hz": stepped - frequency,
        "seconds": time.time() - started,
    }
    jitter.checked(noise)
    return noise


def standalone_corner(name, folder):
    """Corner header and schematic cells for a run outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(folder / "corner.hdr", name)
    netlist = folder / "cells.sp"
    netlist.write_text("".join((spice.ROOT / f"analog/{cell}.sp").read_text() + "\n"
                               for cell in CELLS))
    vdd, vddl = spice.CORNERS[name][6:8]
    return {"name": name, "header": str(header), "netlist": str(netlist), "vdd": vdd,
            "vddl": vddl, "dir": folder}


def main():
    """Measure at one corner and print the estimate, with the loop as the defaults of LoopParams
    and Kvco from the search. The model bench gives the fitted loop instead.
    """
    if len(sys.argv) != 3:
        raise JitterError("usage: jitter.py CORNER FOLDER")
    name, folder = sys.argv[1], Path(sys.argv[2]).resolve()
    corner = standalone_corner(name, folder)
    noise = measure_noise(corner, folder)
    jitter.save(noise, folder / "noise.json")
    params = LoopParams(corner=name, ln_slope=noise["ln_slope_per_v"])
    total, parts = jitter.estimate(params, noise)
    rms, dc = jitter.gamma(noise["isf_phase_rad"], noise["isf_rad_per_c"], 1.0)
    print(f"band = {noise['band']}")
    print(f"ctl_v = {noise['ctl_v']:.4f}")
    print(f"frequency_ghz = {noise['frequency_hz'] / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {jitter.kvco_hz_per_v(params) / 1e6:.1f}")
    print(f"bandwidth_mhz = {jitter.bandwidth_hz(params) / 1e6:.3f}")
    print(f"isf_rms_rad_per_fc = {rms * 1e-15:.5f}")
    print(f"isf_dc_rad_per_fc = {dc * 1e-15:.5f}")
    print(f"dac_code = {noise['dac_code']}")
    print(f"tail_step_direct_mhz = {noise['tail_step_direct_hz'] / 1e6:.2f}")
    print(f"tail_step_isf_mhz = {jitter.tail_step_hz(noise) / 1e6:.2f}")
    print(f"jitter_isf_only_ps = {jitter.estimate(params, noise, calibrate=False)[0]:.3f}")
    for source, value in parts.items():
        print(f"jitter_{source}_ps = {value:.3f}")
    print(f"jitter_rms_ps = {total:.3f}")
    print(f"measure_s = {noise['seconds']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, RingError, jitter.NoiseDataError, spice.SimulationError, KeyError,
            OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
