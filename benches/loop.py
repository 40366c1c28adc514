#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fieldclock import measure, spice  # noqa: E402
from fieldclock.waves import WaveformError, crossings  # noqa: E402

REFERENCE = 100e6
PERIOD = 1 / REFERENCE
P, S = 8, 0
N = 4 * P + S
TARGET = N * REFERENCE
START_ERROR = 200e-12
STEPS_PER_CYCLE = 50
LIMIT_CYCLE = 1e-12

MID_CODE = 512
FIT_CODES = (384, 640)
RING_START = 5e-9
BAND_DWELL = 6e-9
BAND_SETTLE = 2e-9
MEASURE = 6e-9

# the loop closes at ENABLE, between two reference edges
ENABLE = 20.5e-9
LOOP_CYCLES = 100

OP_OPTIONS = ("rshunt=1e10", "rshunt=1e10 klu", "rshunt=1e9", "rshunt=1e9 klu")
NODESET = "nodeset.inc"

LOGIC_DELAY = 200e-12
BRIDGE_EDGE = 50e-12
SOURCE_OHMS = 1000

THERM = [f"therm{i}" for i in range(14, -1, -1)]
BIN = [f"bin{i}" for i in range(5, -1, -1)]
BAND = [f"band{i}" for i in range(3, -1, -1)]
DIVIDE = [f"p{i}" for i in range(3, -1, -1)] + ["s1", "s0"]
ENABLES = ["cp_en", "en_bias", "en_ring"]
PHASES = [f"ck_p{i}" for i in range(4)] + [f"ck_n{i}" for i in range(4)]
TOP_PORTS = ["ref_clk"] + BAND + THERM + BIN + DIVIDE + ENABLES + ["div_clk", "bb"] + PHASES + \
    ["ctl", "vdda", "vddl", "vddd", "vss"]
SAVED = ["v(xtop.ref)", "v(xtop.div)", "v(ck_p0)", "v(ck_n0)", "v(ctl)", "v(bb)",
         "i(vdda)", "i(vddl)", "i(vddd)"]

WRAPPER = """`timescale 1ns/1ps
module loop_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        close,
    input  logic        bb,
    output logic [14:0] therm,
    output logic [5:0]  bin,
    output logic [9:0]  code,
    output logic [2:0]  gear
);
  parameter int PRESET = 512;

  logic        started;
  logic [14:0] path_therm;
  logic [5:0]  path_bin;
  logic        tracking;
  logic        rail_low;
  logic        rail_high;

  // the first reference edge loads the preset, until then the preset code is driven here
  integral_path path (
      .clk(clk), .rst_n(rst_n), .run(close && started), .hold(1'b0), .restart(1'b0), .bb(bb),
      .load(!started), .load_code(10'(PRESET)), .open_loop(!started), .open_code(10'(PRESET)),
      .therm(path_therm), .bin(path_bin), .code(code), .gear(gear), .tracking(tracking),
      .rail_low(rail_low), .rail_high(rail_high));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) started <= 1'b0;
    else started <= 1'b1;

  always_comb
    for (int i = 0; i < 15; i++) therm[i] = started ? path_therm[i] : (i < PRESET / 64);
  assign bin = started ? path_bin : 6'(PRESET % 64);
endmodule
"""


class BenchError(RuntimeError):
    pass


def code_bits(code):
    therm = {f"therm{i}": int(i < code // 64) for i in range(15)}
    binary = {f"bin{i}": (code >> i) & 1 for i in range(6)}
    return {**therm, **binary}


def band_bits(band):
    return {f"band{i}": (band >> i) & 1 for i in range(4)}


def divide_bits():
    bits = {f"p{i}": (P >> i) & 1 for i in range(4)}
    bits.update({f"s{i}": (S >> i) & 1 for i in range(2)})
    return bits


def level_source(name, levels, times=None):
    """Logic input driven through a resistor, as a DC level or a PWL of levels."""
    if times is None:
        value = "{vddl}" if levels else "0"
        return [f"vs_{name} {name}_s 0 {value}", f"rs_{name} {name}_s {name} {SOURCE_OHMS}"]
    points = []
    for start, level in zip(times, levels):
        value = "{vddl}" if level else "0"
        if points:
            points.append(f"{start:.6g} {points[-1].split()[1]}")
        points.append(f"{start + BRIDGE_EDGE:.6g} {value}")
    return [f"vs_{name} {name}_s 0 pwl({' '.join(points)})",
            f"rs_{name} {name}_s {name} {SOURCE_OHMS}"]


def header_lines(corner):
    return [f".include {corner['header']}",
            f".include {corner['netlist']}",
            f".include {spice.STDCELLS}",
            f".include {spice.ROOT / 'analog/pll_top.sp'}",
            "",
            "vdda vdda 0 {vdd}",
            "vddl vddl 0 {vddl}",
            "vddd vddd 0 {vddl}",
            "",
            "xtop " + " ".join(TOP_PORTS[:-1]) + " 0 pll_top",
            "",
            "* start-up kick, opposite edges into the ck[0] outputs through 5 fF, on its own supply",
            "vkick_dd kick_dd 0 {vddl}",
            "vkick kick_in 0 pwl(0 0 100p 0 120p {vddl})",
            "xkick_a kick_a kick_in kick_dd 0 sg13g2_inv_1",
            "xkick_b kick_b kick_a kick_dd 0 sg13g2_inv_1",
            "xkick_p kick_a ck_p0 cap_cmim w=1.8u l=1.8u",
            "xkick_n kick_b ck_n0 cap_cmim w=1.8u l=1.8u"]


def static_logic(band, enable_loop):
    """Every logic input except the dac code, which comes from the logic."""
    lines = []
    levels = {**band_bits(band), **divide_bits(), "en_bias": 1, "en_ring": 1}
    for name, level in levels.items():
        lines += level_source(name, level)
    if enable_loop:
        lines += level_source("cp_en", [0, 1], [0.0, ENABLE])
    else:
        lines += level_source("cp_en", 0)
    return lines


def reference_source(first_edge, stop=None, extra=None):
    """Reference clock from first_edge on, with one extra pulse at extra if given."""
    if first_edge is None:
        return ["vref ref_s 0 0", "rref ref_s ref_clk 100"]
    if stop is None:
        raise BenchError("a running reference needs the end of the run")
    edges = list(np.arange(first_edge, stop, PERIOD))
    widths = [PERIOD / 2] * len(edges)
    if extra is not None:
        edges.append(extra)
        widths.append(PERIOD / 5)
    points = ["0 0"]
    for edge, width in sorted(zip(edges, widths)):
        rise, fall = edge - BRIDGE_EDGE / 2, edge + width - BRIDGE_EDGE / 2
        points += [f"{rise:.6g} 0", f"{rise + BRIDGE_EDGE:.6g} {{vddl}}",
                   f"{fall:.6g} {{vddl}}", f"{fall + BRIDGE_EDGE:.6g} 0"]
    return [f"vref ref_s 0 pwl({' '.join(points)})", "rref ref_s ref_clk 100"]


def transient(stop, raw, saved, folder):
    step = 1 / (TARGET * STEPS_PER_CYCLE)
    return [f".include {Path(folder) / NODESET}",
            f".options method=trap {OP_OPTIONS[0]}",
            ".control",
            "set filetype=binary",
            "save " + " ".join(saved),
            f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}",
            "rusage all",
            f"write {raw} " + " ".join(saved),
            ".endc",
            ".end"]


def seed_operating_point(corner, folder):
    """Operating point of pll_top, kept as .nodeset for every later deck.

    The self-heating HBT models often fail Newton from a cold start (NaN in the temperature
    limiter), and whether a deck converges changes with any small edit. Starting from this
    solution, most decks converge in a few iterations.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = ["* operating point seed"] + header_lines(corner)
    levels = {**band_bits(8), **code_bits(MID_CODE), **divide_bits(), "en_bias": 1, "en_ring": 1,
              "cp_en": 0}
    for name, level in levels.items():
        deck += level_source(name, level)
    deck += reference_source(None)
    for options in OP_OPTIONS:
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
            (folder / NODESET).write_text("\n".join(text) + "\n")
            return len(items)
    raise BenchError("no operating point with any of " + ", ".join(OP_OPTIONS))


def steps_of(log):
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not points or not seconds:
        raise BenchError("ngspice printed no step count")
    return int(points.group(1)), float(seconds.group(1))


def run(deck, folder, name):
    """Run a deck, trying each setting of OP_OPTIONS in turn while the operating point fails."""
    for options in OP_OPTIONS:
        text = [f".options method=trap {options}" if line.startswith(".options method=trap")
                else line for line in deck]
        try:
            log = spice.run("\n".join(text) + "\n", folder, name)
            break
        except spice.SimulationError as error:
            if "operating point could not be simulated" not in str(error):
                raise
    else:
        raise BenchError(f"{name}: no operating point with any of " + ", ".join(OP_OPTIONS))
    for problem in ("Unable to open", "mismatched XSPICE/co-simulator", "shim failed"):
        if problem in log:
            raise BenchError(f"the logic co-simulation failed in {name}: {problem}")
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    return data, log


def wave(data, name):
    if name not in data:
        raise BenchError(f"waveform {name} is missing")
    return data[name]


def differential_frequency(data, start, stop):
    t = wave(data, "time")
    v = wave(data, "v(ck_p0)") - wave(data, "v(ck_n0)")
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise BenchError(f"the ring does not run between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ring characterisation

def band_sweep(corner, folder):
    """Frequency at the mid code in every band, slowest first, in one transient."""
    times = [0.0] + [RING_START + i * BAND_DWELL for i in range(1, 16)]
    deck = [f"* band sweep at code {MID_CODE}"] + header_lines(corner)
    for bit in range(4):
        deck += level_source(f"band{bit}", [(15 - i) >> bit & 1 for i in range(16)], times)
    levels = {**code_bits(MID_CODE), **divide_bits(), "en_bias": 1, "en_ring": 1, "cp_en": 0}
    for name, level in levels.items():
        deck += level_source(name, level)
    deck += reference_source(None)
    deck += transient(RING_START + 16 * BAND_DWELL, "bands.raw", ["v(ck_p0)", "v(ck_n0)"], folder)
    data, _ = run(deck, folder, "bands")
    found = {}
    for i in range(16):
        stop = RING_START + (i + 1) * BAND_DWELL
        found[15 - i] = differential_frequency(data, stop - BAND_DWELL + BAND_SETTLE, stop)
    return found


def code_point(corner, folder, band, code):
    """Frequency and settled ctl at one code, from a run that starts there."""
    deck = [f"* band {band} at code {code}"] + header_lines(corner)
    levels = {**band_bits(band), **code_bits(code), **divide_bits(), "en_bias": 1, "en_ring": 1,
              "cp_en": 0}
    for name, level in levels.items():
        deck += level_source(name, level)
    deck += reference_source(None)
    name = f"code{code}"
    deck += transient(RING_START + MEASURE, f"{name}.raw", ["v(ck_p0)", "v(ck_n0)", "v(ctl)"],
                      folder)
    data, _ = run(deck, folder, name)
    return differential_frequency(data, RING_START, RING_START + MEASURE), wave(data, "v(ctl)")[0]


def code_fit(corner, folder, band):
    """Code and ctl for the target frequency, by a log-linear fit between two codes."""
    (low, ctl_low), (high, ctl_high) = [code_point(corner, folder, band, c) for c in FIT_CODES]
    if not low > high:
        raise BenchError(f"band {band}: the ring does not slow with the code ({low:g}, {high:g} Hz)")
    share = (np.log(TARGET) - np.log(low)) / (np.log(high) - np.log(low))
    code = int(np.clip(round(FIT_CODES[0] + share * (FIT_CODES[1] - FIT_CODES[0])), 0, 1023))
    share = (code - FIT_CODES[0]) / (FIT_CODES[1] - FIT_CODES[0])
    return code, ctl_low + share * (ctl_high - ctl_low)


# loop run

def compile_logic(folder, preset):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_logic.sv").write_text(WRAPPER)
    command = ["iverilog", "-g2012", "-o", "loop_logic.vvp", "-s", "loop_logic",
               f"-Ploop_logic.PRESET={preset}", "loop_logic.sv",
               str(spice.ROOT / "logic/integral_path.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("iverilog failed:\n" + done.stdout + done.stderr)


def logic_lines(code):
    bits = THERM + BIN
    codes = [f"code{i}" for i in range(9, -1, -1)]
    gears = [f"gear{i}" for i in range(2, -1, -1)]
    preset = code_bits(code)

    # The co-simulation has no outputs at the operating point, so gates hold the preset code
    # there and hand over to the logic after its reset, when it drives the same code.
    gates = ["vhand hand_s 0 pwl(0 0 1n 0 1.05n {vddl})",
             "abridge_hand [hand_s] [d_hand] logic_in",
             "ahand_n d_hand d_hand_n hand_not",
             ".model hand_not d_inverter rise_delay=1p fall_delay=1p",
             ".model hand_and d_and rise_delay=1p fall_delay=1p",
             ".model hand_or d_or rise_delay=1p fall_delay=1p"]
    for b in bits:
        if preset[b]:
            gates.append(f"ahand_{b} [d_{b} d_hand_n] d_{b}_g hand_or")
        else:
            gates.append(f"ahand_{b} [d_{b} d_hand] d_{b}_g hand_and")

    lines = ["vrst rst_s 0 pwl(0 0 1p {vddl} 2p {vddl} 3p 0 4p 0 5p {vddl})",
             f"vclose close_s 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + BRIDGE_EDGE:.6g} {{vddl}})",
             "abridge_in [ref_clk rst_s close_s bb] [d_clk d_rst d_close d_bb] logic_in",
             ".model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2} "
             "rise_delay=1p fall_delay=1p",
             "alogic [d_clk d_rst d_close d_bb] [" + " ".join(f"d_{b}" for b in bits + codes + gears)
             + "] logic",
             f'.model logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] '
             f"delay={LOGIC_DELAY:g}",
             "abridge_out [" + " ".join(f"d_{b}_g" for b in bits) + "] ["
             + " ".join(f"{b}_s" for b in bits) + "] logic_out",
             "abridge_code [" + " ".join(f"d_{b}" for b in codes + gears) + "] ["
             + " ".join(codes + gears) + "] logic_out",
             f".model logic_out dac_bridge out_low=0 out_high={{vddl}} t_rise={BRIDGE_EDGE:g} "
             f"t_fall={BRIDGE_EDGE:g}"]
    lines += [f"rs_{b} {b}_s {b} {SOURCE_OHMS}" for b in bits]
    return gates + lines


def loop_deck(corner, folder, preset, first_edge, stop, raw, closed=True, extra=None):
    band, code, ctl = preset
    deck = [f"* closed loop, band {band}, code {code}"] + header_lines(corner)
    deck += static_logic(band, closed)
    deck += reference_source(first_edge, stop, extra)
    deck += logic_lines(code)
    saved = SAVED + [f"v(code{i})" for i in range(10)] + [f"v(gear{i})" for i in range(3)]
    deck += transient(stop, raw, saved, folder)
    return deck


def align(corner, folder, preset):
    """Open-loop run without a reference, giving the divided edge that the loop closes on."""
    compile_logic(folder, preset[1])
    deck = loop_deck(corner, folder, preset, None, ENABLE + 1.5 * PERIOD, "open.raw", closed=False)
    data, _ = run(deck, folder, "open")
    t = wave(data, "time")
    edges = measure.clock_edges(t, wave(data, "v(xtop.div)"), corner["vddl"] / 2)
    after = edges[edges > ENABLE + 1e-9]
    if after.size == 0:
        raise BenchError("no divided edge after the loop closes")
    return after[0], differential_frequency(data, ENABLE - 2 * PERIOD, ENABLE + PERIOD)


def loop_run(corner, folder, preset, divided_edge):
    """Closed loop from ENABLE, the reference leading divided_edge by START_ERROR.

    Divided edges that come before the first reference edge leave the pfd one cycle out of step,
    so one extra reference pulse, 3 ns ahead of the last edge before ENABLE, sets its state
    whatever the divider did at start.
    """
    aligned = divided_edge - START_ERROR
    first = aligned - np.floor((aligned - 2e-9) / PERIOD) * PERIOD
    extra = aligned - 1.3 * PERIOD
    deck = loop_deck(corner, folder, preset, first, ENABLE + LOOP_CYCLES * PERIOD, "loop.raw",
                     extra=extra)
    return run(deck, folder, "loop")


def evaluate(data, corner):
    t = wave(data, "time")
    level = corner["vddl"] / 2
    reference = measure.clock_edges(t, wave(data, "v(xtop.ref)"), level, start=ENABLE)
    divided = measure.clock_edges(t, wave(data, "v(xtop.div)"), level, start=ENABLE - PERIOD / 2)
    found = measure.lock(reference, divided, bound=measure.LOCK_BOUND + LIMIT_CYCLE)
    result = {"locked": int(found.locked)}
    if found.locked:
        start, stop = found.start, found.stop
    else:
        start, stop = reference[-measure.LOCK_CYCLES], reference[-1]
    result["settle_us"] = (found.settle_time - ENABLE) * 1e6 if found.locked else None
    if found.locked:
        result["static_phase_ps"] = measure.static_phase(reference, divided, start, stop) * 1e12
        differential = wave(data, "v(ck_p0)") - wave(data, "v(ck_n0)")
        result["spur_dbc"] = measure.spur_dbc(t, differential, start, stop)
    power = 0.0
    for supply, volts in (("vdda", corner["vdd"]), ("vddl", corner["vddl"]), ("vddd", corner["vddl"])):
        watts = measure.supply_power(t, volts, wave(data, f"i({supply})"), start, stop)
        result[f"power_{supply}_mw"] = watts * 1e3
        power += watts
    result["power_mw"] = power * 1e3
    return result


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = corner["dir"]

    seed_operating_point(corner, folder)
    bands = band_sweep(corner, folder)
    band = min(bands, key=lambda b: abs(np.log(bands[b] / TARGET)))
    code, ctl = code_fit(corner, folder, band)
    preset = (band, code, ctl)
    divided_edge, frequency = align(corner, folder, preset)
    data, log = loop_run(corner, folder, preset, divided_edge)
    steps, seconds = steps_of(log)
    result = evaluate(data, corner)

    print(f"band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_ctl = {ctl:.4f}")
    print(f"preset_ghz = {frequency / 1e9:.5f}")
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    print(f"steps = {steps}")
    print(f"seconds_per_step = {seconds / steps:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, WaveformError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
