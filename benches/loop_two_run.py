#!/usr/bin/env python3
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import ring  # noqa: E402
from fieldclock import measure, spice, two_run  # noqa: E402
from fieldclock.ring import RingError  # noqa: E402
from fieldclock.waves import WaveformError  # noqa: E402

MID_CTL = 0.55
FIT_CTL = (0.45, 0.65)
BAND_STEP = 0.17

BEHAVIOURAL = ("ring", "phase_buffer", "prescaler", "cml_to_cmos", "counter")
TRANSISTOR = ("pfd", "charge_pump", "bb_sampler", "idac", "loop_filter", "bias")
MODELS = Path(__file__).resolve().parent / "behavioural"

SETTLE_CYCLES = 56
CYCLES = 10
START_ERROR = 30e-12

WRAPPERS = """\
.subckt ring ctl band3 band2 band1 band0 en ibias ph_p0 ph_p1 ph_p2 ph_p3 ph_n0 ph_n1 ph_n2 ph_n3
+ vdda vddl vss
xmodel ctl band3 band2 band1 band0 en ibias ph_p0 ph_p1 ph_p2 ph_p3 ph_n0 ph_n1 ph_n2 ph_n3
+ vdda vddl vss ring_vco f_top={f_top:.6g} band_step={band_step:g} kvco={kvco:.6g} ctl_mid={ctl_mid:g}
.ends ring
.subckt phase_buffer in_p in_n out_p out_n ibias vdda vss
xmodel in_p in_n out_p out_n ibias vdda vss buffer_pass
.ends phase_buffer
.subckt prescaler in_p in_n mc out_p out_n ibias vdda vddd vss
xmodel in_p in_n mc out_p out_n ibias vdda vddd vss prescaler_div4
.ends prescaler
.subckt cml_to_cmos in_p in_n out ibias vdda vddd vss
xmodel in_p in_n out ibias vdda vddd vss converter_model
.ends cml_to_cmos
.subckt counter clk p3 p2 p1 p0 s1 s0 mc div_clk vddd vss
xmodel clk p3 p2 p1 p0 s1 s0 mc div_clk vddd vss counter_divp p={p}
.ends counter
"""


def expand(path, depth=0):
    """Netlist lines with every .include replaced by the file it names."""
    if depth > 8:
        raise loop.BenchError(f"{path}: includes nest too deep")
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.inc(?:lude)?\s+(\S+)", line, re.I)
        if match:
            target = Path(match.group(1).strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines += expand(target, depth + 1)
        else:
            lines.append(line)
    return lines


def split_cells(lines):
    """Top-level subcircuits by name, and the lines outside them."""
    outside, cells = [], {}
    name, block, depth = None, [], 0
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
            if depth == 1:
                name, block = line.split()[1].lower(), []
        if depth:
            block.append(line)
        else:
            outside.append(line)
        if word == ".ends":
            depth -= 1
            if depth < 0:
                raise loop.BenchError(".ends without .subckt in the netlist")
            if depth == 0:
                cells[name] = block
    if depth:
        raise loop.BenchError(f"subcircuit {name} has no .ends")
    return outside, cells


# transistor ring fit

def fit_ring(corner, folder):
    """Band nearest the target at mid ctl, and a log-linear law of frequency against ctl in it."""
    middle = {}

    def frequency(band):
        if band not in middle:
            name = ring.label(band, MID_CTL)
            middle[band] = ring.simulate(corner, folder, f"fit_band{band:02d}",
                                         [(name, band, MID_CTL)])[name]
        return middle[band]

    # the frequency falls with the band, so bisect for the pair around the target
    low, high = min(ring.BANDS), max(ring.BANDS)
    while high - low > 1:
        band = (low + high) // 2
        if frequency(band) > loop.TARGET:
            low = band
        else:
            high = band
    band = min((low, high), key=lambda b: abs(np.log(frequency(b) / loop.TARGET)))

    swept = ring.simulate(corner, folder, "fit_ctl",
                          [(ring.label(band, ctl), band, ctl) for ctl in FIT_CTL])
    controls = np.array([FIT_CTL[0], MID_CTL, FIT_CTL[1]])
    values = np.array([swept[ring.label(band, FIT_CTL[0])], middle[band],
                       swept[ring.label(band, FIT_CTL[1])]])
    slope, intercept = np.polyfit(controls - MID_CTL, np.log(values), 1)
    if not slope < 0:
        raise loop.BenchError(f"band {band}: the ring does not slow with ctl")
    law = np.exp(intercept + slope * (controls - MID_CTL))
    return {"band": band, "kvco": -slope, "f_mid": float(np.exp(intercept)),
            "residual": float(np.max(np.abs(law / values - 1)))}


def behavioural_netlist(corner, folder, fit):
    outside, cells = split_cells(expand(corner["netlist"]))
    missing = [name for name in BEHAVIOURAL + TRANSISTOR if name not in cells]
    if missing:
        raise loop.BenchError("cells missing from the netlist: " + " ".join(missing))
    if loop.S != 0:
        raise loop.BenchError("the behavioural prescaler divides by 4 only")
    f_top = fit["f_mid"] * (1 + BAND_STEP * fit["band"])
    text = ["* behavioural oscillator and dividers, every other cell from the netlist",
            f".include {MODELS / 'ring_vco.sp'}",
            f".include {MODELS / 'divider_chain.sp'}",
            WRAPPERS.format(f_top=f_top, band_step=BAND_STEP, kvco=fit["kvco"], ctl_mid=MID_CTL,
                            p=loop.P)]
    text += outside
    for name, block in cells.items():
        if name not in BEHAVIOURAL:
            text += block
    path = Path(folder) / "cells_behavioural.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path


def closed_run(corner, folder, preset, first, cycles, name):
    """Loop closed at loop.ENABLE for a number of reference cycles, first reference edge at first."""
    while first - loop.PERIOD > 2e-9:
        first -= loop.PERIOD
    stop = loop.ENABLE + cycles * loop.PERIOD
    deck = loop.loop_deck(corner, folder, preset, first, stop, f"{name}.raw")
    return loop.run(deck, folder, name)


# settling run

def settling_run(corner, folder, band):
    loop.seed_operating_point(corner, folder)
    code, ctl = loop.code_fit(corner, folder, band)
    preset = (band, code, ctl)
    edge, frequency = loop.align(corner, folder, preset)
    data, log = closed_run(corner, folder, preset, edge - loop.START_ERROR, SETTLE_CYCLES,
                           "settle")
    result = loop.evaluate(data, corner)
    result["steps"], seconds = loop.steps_of(log)
    result["seconds_per_step"] = seconds / result["steps"]
    result["preset"], result["open_hz"] = preset, frequency
    return result


# transistor run

def final_code(data, level):
    bits = [loop.wave(data, f"v(code{i})")[-1] > level for i in range(10)]
    return sum(int(bit) << i for i, bit in enumerate(bits))


def seed_at(corner, folder, band, code):
    """Operating point at the preset band and code, kept as .nodeset for the later decks.

    The transistor deck's operating point often fails from a seed taken at another band and
    code, so the seed is taken at the preset itself.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = ["* operating point seed at the preset"] + loop.header_lines(corner)
    levels = {**loop.band_bits(band), **loop.code_bits(code), **loop.divide_bits(), "en_bias": 1,
              "en_ring": 1, "cp_en": 0}
    for name, level in levels.items():
        deck += loop.level_source(name, level)
    deck += loop.reference_source(None)
    for options in loop.OP_OPTIONS:
        lines = deck + [f".options method=trap {options}", ".control", "op", "print all",
                        ".endc", ".end"]
        try:
            log = spice.run("\n".join(lines) + "\n", folder, "seed")
        except spice.SimulationError:
            continue
        values = re.findall(r"^(xtop\.[\w.]+) = ([-+0-9.eE]+)$", log, re.M)
        if values:
            items = [f"v({node})={float(value):.6g}" for node, value in values]
            text = [".nodeset " + " ".join(items[:8])]
            text += ["+ " + " ".join(items[i:i + 8]) for i in range(8, len(items), 8)]
            (folder / loop.NODESET).write_text("\n".join(text) + "\n")
            return len(items)
    raise loop.BenchError("no operating point at the preset with any of "
                          + ", ".join(loop.OP_OPTIONS))


def transistor_run(corner, folder, preset):
    seed_at(corner, folder, preset[0], preset[1])
    edge, frequency = loop.align(corner, folder, preset)
    data, log = closed_run(corner, folder, preset, edge - START_ERROR, CYCLES, "closed")
    steps, seconds = loop.steps_of(log)
    return data, steps, seconds, frequency


def judge(data, corner, code):
    t = loop.wave(data, "time")
    level = corner["vddl"] / 2
    reference = measure.clock_edges(t, loop.wave(data, "v(xtop.ref)"), level, start=loop.ENABLE)
    divided = measure.clock_edges(t, loop.wave(data, "v(xtop.div)"), level,
                                  start=loop.ENABLE - loop.PERIOD / 2)
    differential = loop.wave(data, "v(ck_p0)") - loop.wave(data, "v(ck_n0)")
    counts = two_run.ring_counts(t, differential, divided)
    first, last, ctl_change = two_run.correction(reference, divided, t, loop.wave(data, "v(ctl)"),
                                                 loop.ENABLE, loop.PERIOD)
    code_change = final_code(data, level) - code
    result = {"transistor_count_ok": int(two_run.count_ok(counts, loop.N)),
              "transistor_periods": counts.size,
              "transistor_count_min": int(counts.min()), "transistor_count_max": int(counts.max()),
              "transistor_first_error_ps": first * 1e12, "transistor_last_error_ps": last * 1e12,
              "transistor_ctl_change_mv": ctl_change * 1e3,
              "transistor_code_change": code_change,
              "transistor_sign_ok": int(two_run.sign_ok(first, last, ctl_change, code_change))}

    start, stop = reference[0], reference[-1]
    power = 0.0
    for supply, volts in (("vdda", corner["vdd"]), ("vddl", corner["vddl"]),
                          ("vddd", corner["vddl"])):
        power += measure.supply_power(t, volts, loop.wave(data, f"i({supply})"), start, stop)
    result["power_mw"] = power * 1e3
    try:
        result["spur_dbc"] = measure.spur_dbc(t, differential, start, stop)
        failure = None
    except WaveformError as error:
        failure = f"spur_dbc over {start * 1e9:.1f} to {stop * 1e9:.1f} ns: {error}"
    return result, failure


def main():
    started = time.time()
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise loop.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    root = Path(corner["dir"]).resolve()

    fit = fit_ring(corner, root / "fit")
    behavioural = dict(corner, netlist=str(behavioural_netlist(corner, root / "settling", fit)))
    settling = settling_run(behavioural, root / "settling", fit["band"])
    data, steps, seconds, frequency = transistor_run(corner, root / "transistor",
                                                     settling["preset"])
    checks, failure = judge(data, corner, settling["preset"][1])

    locked = settling["locked"] and checks["transistor_count_ok"] and checks["transistor_sign_ok"]
    figures = {"locked": int(bool(locked)),
               "static_phase_ps": settling.get("static_phase_ps"),
               "spur_dbc": checks.get("spur_dbc"),
               "power_mw": checks["power_mw"],
               "settling_locked": settling["locked"],
               "transistor_count_ok": checks["transistor_count_ok"],
               "transistor_sign_ok": checks["transistor_sign_ok"],
               "settle_us": settling.get("settle_us"),
               "transistor_steps": steps,
               "seconds_per_step": seconds / steps,
               "fit_band": fit["band"],
               "fit_f_mid_ghz": fit["f_mid"] / 1e9,
               "fit_kvco_mhz_per_v": fit["kvco"] * fit["f_mid"] / 1e6,
               "fit_residual_pct": fit["residual"] * 100,
               "preset_code": settling["preset"][1],
               "preset_ctl": settling["preset"][2],
               "settling_open_ghz": settling["open_hz"] / 1e9,
               "transistor_open_ghz": frequency / 1e9,
               "settling_spur_dbc": settling.get("spur_dbc"),
               "settling_power_mw": settling["power_mw"],
               "settling_steps": settling["steps"],
               "settling_seconds_per_step": settling["seconds_per_step"]}
    figures.update({name: value for name, value in checks.items() if name not in figures})
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    print(f"run_s = {time.time() - started:.0f}")
    if failure:
        raise loop.BenchError(failure)


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, RingError, spice.SimulationError, WaveformError, OSError,
            KeyError) as error:
        print(f"two-run loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
