#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(1, str(Path(__file__).resolve().parent))
import ring  # noqa: E402
from fieldclock import measure, spice, two_run  # noqa: E402
from fieldclock.bias import cell_point, hold_lines  # noqa: E402
from fieldclock.blocks import BlockError, clock_pwl, nearest_band  # noqa: E402
from fieldclock.blocks import Runs, bias_guess, loop_side, ring_load  # noqa: E402
from model import runs  # noqa: E402
from model.loop import LoopState  # noqa: E402
from model.params import LoopParams  # noqa: E402
from fieldclock.ring import RingError  # noqa: E402
from fieldclock.waves import WaveformError, crossings  # noqa: E402

BENCHES = Path(__file__).resolve().parent
REFERENCE = 100e6
PERIOD = 1 / REFERENCE
P, S = 8, 0
N = 4 * P + S
TARGET = N * REFERENCE
STEP = 1 / (TARGET * 50)
LIMIT_CYCLE = 1e-12

MID_CTL = 0.55
# LOOP_BAND_OFFSET moves the band the search chose by this many bands (1 is one band slower), so
# that the loop locks high on ctl; outside the sign-off only, for the DAC's carries near ctl 0.75 V
# at slow (doc/failures.rst). Unset or 0 keeps the normal search.
BAND_OFFSET = int(os.environ.get("LOOP_BAND_OFFSET", "0"))
REFERENCE_PARAMS = LoopParams(reference_hz=REFERENCE)
START_CTL = 0.45

# fit presets 0.1 V apart about the ctl that the band's frequency at MID_CTL points to, through
# the ring's relative gain near 3.2 GHz (-0.43 to -0.48 per volt from the ring bench at the three
# corners), so that the lock point lies between them and the fitted law is not extrapolated
FIT_SPACING = 0.1
FIT_CENTRES = (0.35, 0.75)
RELATIVE_GAIN = -0.45
DAC_CODES = (384, 640)

# whole-deck fit: ring start-up, then each ctl for a settle and a count window, then one bench
# edge with the divided clock's reference gated off, whose delay to the pfd the transistor run
# takes out of its first edge
FIT_START = 12e-9
FIT_DWELL = 8e-9
FIT_SETTLE = 2e-9
PROBE_AFTER = 2e-9
PROBE_TAIL = 1.5e-9

# settling run: divided edges on the reference grid until the loop closes, and the reference
# START_ERROR ahead of them from the first edge on
# the grid is offset by a quarter period, so the divided clock is high, not at its threshold, at
# the operating point
SETTLE_EDGE = 2.75 * PERIOD
START_ERROR = 200e-12
SETTLE_MAX_STEP = 250e-12
# the phase oscillator's divided edge is a steep function of its phase, and a 250 ps time step can
# jump across it and move it by up to 20 ps, so PWL corners every 10 ps within 150 ps of each
# reference edge of the step run bound the step wherever its divided edges fall
COMB_HALF_WIDTH = 150e-12
COMB_SPACING = 10e-12
# in acquisition the divided edge lies up to 200 ps from the reference edge, and one that led it
# by 50 to 130 ps moved by up to 34 ps under a 96 ps step at typical, so the cycles compared with
# the model carry a wider comb
ACQUISITION_COMB_HALF_WIDTH = 300e-12

# the integral path reaches its tracking gear 77 to 102 cycles after close (settling runs at fast
# and slow), so the settled window holds the 32 cycles from STEADY_FROM, and the model's step run
# follows it
STEADY_FROM = 120
STEADY_CYCLES = measure.LOCK_CYCLES
STEPS_FROM = STEADY_FROM + STEADY_CYCLES - runs.PHASE_STEP_EDGE
SPUR_SETTLED = 2e-12
SPUR_AVERAGE = 16
SPUR_MIN_PERIODS = 16
TRACKING_GEAR = 7

# transistor run, started from the settling run's state at the CAPTURE_FROM'th edge after close,
# about twice the settling run's lock time; the loop closes between that edge and the next, which
# is the first one it corrects
CAPTURE_FROM = 90
OPEN_TIME = 24e-9
# the loop half's op fails at the fast corner with ctl preset at the lock ctl and converges at
# the fit's first ctl, so a transistor run from the halves starts there and steps to the lock
# ctl, which is within 0.1 mV 10 ns later; the whole deck's op fails at typical with that step
PRESET_STEP = 1e-9
CLOSE_AFTER = 4e-9
TRANSISTOR_CYCLES = 10
SIGN_CYCLES = 8
# the cross-check of the spur on the ring itself has 10 periods, against 16 for the datasheet's
SPUR_CHECK_PERIODS = 10
# the whole deck's op fails at the fast corner after about 6 minutes with every solver setting
# tried, while its two halves converge, so that corner goes to the halves at once
HALVES_FIRST = ("fast",)

SUPPLIES = ("vdda", "vddl", "vddd")
OPERATING_POINT = "operating_point.inc"
TOP = spice.ROOT / "analog/pll_top.sp"

# pump bias and follower, as the pump bench starts them
PUMP_GUESS = {"pb": 1.13, "pc": 0.74, "nc": 0.51, "xp": 0.66, "xn": 0.45, "dump": 0.53, "fm": 1.15,
              "fp": 1.25}

# the whole deck's operating point is taken in two halves, each with the other's cells left out
HALVES = {"oscillator": ("xpfd", "xcp", "xsampler", "xdac"),
          "loop": ("xring", "xbuf0", "xbuf1", "xbuf2", "xbuf3", "xpre", "xpdum", "xc2c", "xcount")}
LOOP_NODES = ("xtop.xpfd.", "xtop.xcp.", "xtop.xsampler.", "xtop.xdac.", "xtop.xfilter.",
              "xtop.ib_cp", "xtop.ib_dac", "xtop.up", "xtop.dn", "xtop.bb_raw", "ctl", "bb")


class BenchError(RuntimeError):
    pass


def bits(prefix, value, width):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def write_include(folder, corner, params, csparams, guess=None, top=TOP, hold=()):
    """loop.inc: the corner, the cells, the run's own values, a starting guess and held nodes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {spice.STDCELLS}",
             f".include {top}",
             f".include {BENCHES / 'behavioural/phase_oscillator.sp'}"]
    values = {"period": PERIOD, "unbalance": 0, "probe_at": 1, "hold_off": 1, **params}
    lines += [f".param {name}={value:.9g}" for name, value in values.items()]
    if (folder / OPERATING_POINT).exists():
        lines.append(f".include {folder / OPERATING_POINT}")
    elif guess:
        items = [f"v({node})={value:.6g}" for node, value in guess.items()]
        lines += [".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
    lines += list(hold)
    values = {"seeding": 0, "closing": 0, "ref_delay": 0, "vddl_value": corner["vddl"],
              "vdd_value": corner["vdd"],
              "half_vddl": corner["vddl"] / 2, "period": PERIOD, "width": PERIOD / 2 - 50e-12,
              "modulus": N, **csparams}
    lines += [f".csparam {name}={value:.9g}" for name, value in values.items()]
    (folder / "loop.inc").write_text("\n".join(lines) + "\n")


def settings(band, levels, times=(1.0, 2.0)):
    """Band, divider and ctl preset: levels before, between and after the two times."""
    params = {**bits("band", band, 4), **bits("p", P, 4), **bits("s", S, 2)}
    params.update(ctl_a=levels[0], ctl_b=levels[1], ctl_c=levels[2], t_b=times[0], t_c=times[1])
    return params


def compile_logic(folder, preset, state=None):
    """The integral path for the deck, holding state (a LogicState) until close where given."""
    command = ["iverilog", "-g2012", "-o", "loop_logic.vvp", "-s", "loop_logic",
               f"-Ploop_logic.PRESET={preset}"]
    if state is not None:
        command += ["-Ploop_logic.HOLD_STATE=1", f"-Ploop_logic.ACCUMULATOR={state.accumulator}",
                    f"-Ploop_logic.RESIDUE={state.residue}", f"-Ploop_logic.GEAR={state.gear}",
                    f"-Ploop_logic.LAST_BB={state.last_bb}"]
    command += [str(BENCHES / "loop_logic.sv"), str(spice.ROOT / "logic/integral_path.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("iverilog failed:\n" + done.stdout + done.stderr)


@dataclass
class LogicState:
    """The integral path after one clock edge, as loop_logic traces it."""
    time: float
    accumulator: int
    residue: int
    gear: int
    last_bb: int
    code: int
    bb: int


def logic_state(path, before):
    """State after the last clock edge at or before the time before (s)."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    found = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 7:
            raise BenchError(f"{path}:{number} is not a state line")
        try:
            time_ns = float(words[0])
        except ValueError:
            raise BenchError(f"{path}:{number} has no time") from None
        if time_ns * 1e-9 > before:
            break
        if "x" in line.lower() or "z" in line.lower():
            found = None
            continue
        values = [int(word) for word in words[1:7]]
        found = LogicState(time_ns * 1e-9, *values)
    if found is None:
        raise BenchError(f"{path} holds no known state before {before:g} s")
    if not (0 <= found.accumulator <= 0xFFC0 and 0 <= found.residue < 64 and 0 <= found.gear <= 7
            and found.last_bb in (0, 1) and 0 <= found.code <= 1023 and found.bb in (0, 1)):
        raise BenchError(f"{path}: state out of range: {found}")
    return found


def run(deck, folder, name):
    log = spice.run_file(BENCHES / deck, folder, name)
    for problem in ("Unable to open", "mismatched XSPICE/co-simulator", "shim failed"):
        if problem in log:
            raise BenchError(f"the logic co-simulation failed in {name}: {problem}")
    return log


# the bias cell's own operating point at the decks' rshunt, once a corner
BIAS_RSHUNT = 1e10
_bias_points = {}
_bias_lock = threading.Lock()


def bias_hold(corner, folder):
    """.ic lines holding the bias cell's internal nodes in pll_top at the cell's own op."""
    key = (corner["header"], corner["netlist"])
    with _bias_lock:
        if key not in _bias_points:
            _bias_points[key] = cell_point(corner, Path(folder) / "bias_point", BIAS_RSHUNT)
    return hold_lines(_bias_points[key], "xtop.xbias")


def seed(deck, folder, corner, params, csparams, guess=None, hold_prefix="xtop.xbias"):
    """Operating point of the deck, kept as .ic for its transient.

    The op is the seeding transient's own, with the bias cell's internal nodes held at the cell's
    own op and the ring pulled off its balanced point, because gmin and source stepping walk the
    bandgap core through states that stop it. The transient then starts from every node of that
    op without the holds.
    """
    folder = Path(folder)
    (folder / OPERATING_POINT).unlink(missing_ok=True)
    hold = [line.replace("xtop.xbias.", hold_prefix + ".") for line in bias_hold(corner, folder)]
    write_include(folder, corner, {**params, "unbalance": 1}, {**csparams, "seeding": 1}, guess,
                  hold=hold)
    (folder / "seed.raw").unlink(missing_ok=True)
    run(deck, folder, "seed")
    write_point(folder, seed_nodes(folder, deck))
    write_include(folder, corner, params, csparams)


def seed_nodes(folder, deck):
    """Node voltages at the first point of a seeding transient, from its seed.raw."""
    path = Path(folder) / "seed.raw"
    if not path.exists():
        raise BenchError(f"the operating point of {deck} left no seed.raw")
    data = spice.read_raw(path)
    nodes = {}
    for name, values in data.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            value = float(values[0])
            if not np.isfinite(value):
                raise BenchError(f"the operating point of {deck} has {name} = {value}")
            nodes[name[2:-1]] = value
    if not nodes:
        raise BenchError(f"the operating point of {deck} holds no node")
    return nodes


def write_point(folder, nodes):
    items = [f"v({node})={value:.6g}" for node, value in nodes.items()]
    text = [".ic " + " ".join(items[:8])]
    text += ["+ " + " ".join(items[i:i + 8]) for i in range(8, len(items), 8)]
    (Path(folder) / OPERATING_POINT).write_text("\n".join(text) + "\n")


def half_top(folder, name):
    """pll_top without the cells of the other half, written into folder."""
    kept, dropping = [], False
    for line in TOP.read_text().splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = line.split(" ", 1)[0] in HALVES[name]
        if not dropping:
            kept.append(line)
    path = Path(folder) / f"pll_top_{name}.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


def seed_whole(deck, folder, corner, params, csparams, preset, guess, half_guess, whole=True,
               half_params=None):
    """Initial state of the whole deck: its own op, or else one assembled from its two halves.

    The whole deck's own op fails at the fast corner with every solver setting tried, after about
    6 minutes, while each half converges. The transistor run from the halves starts from the
    assembled node voltages as .ic, which leaves only the devices' internal nodes to its op. The
    oscillator half's ring sits at its balanced point, so its op pulls ck[1] and ck[3] apart to
    give the prescalers' latches a state. The loop half fails at typical, where the whole deck
    converges, so the whole deck goes first unless whole is False. guess is the whole deck's
    starting guess and half_guess the halves', and half_params, where given, replace params for
    the halves.
    """
    folder = Path(folder)
    if whole:
        try:
            seed(deck, folder, corner, params, csparams, guess)
            return "whole"
        except spice.SimulationError as error:
            print(f"{folder.name}: the whole deck's op failed, so its halves are taken: "
                  f"{str(error).splitlines()[0]}", file=sys.stderr)
    seed_halves(deck, folder, corner, half_params or params, csparams, preset, half_guess)
    return "halves"


def seed_halves(deck, folder, corner, params, csparams, preset, guess):
    # the pump's starting guess, which the whole deck needs at typical, fails the loop half at fast
    guess = {node: value for node, value in guess.items() if not node.startswith("xtop.xcp.")}
    halves = {}
    for name in HALVES:
        part = folder / name
        part.mkdir(parents=True, exist_ok=True)
        (part / OPERATING_POINT).unlink(missing_ok=True)
        compile_logic(part, preset)
        write_include(part, corner, {**params, "unbalance": int(name == "oscillator")},
                      {**csparams, "seeding": 1}, guess, half_top(part, name),
                      bias_hold(corner, folder))
        (part / "seed.raw").unlink(missing_ok=True)
        run(deck, part, "seed")
        halves[name] = seed_nodes(part, f"the {name} half of {deck}")
    nodes = dict(halves["oscillator"])
    for node, value in halves["loop"].items():
        if node not in nodes or node.startswith(LOOP_NODES):
            nodes[node] = value
    write_point(folder, nodes)
    write_include(folder, corner, params, csparams)


def operating_point(folder):
    """Node voltages of a deck's own operating point, as kept by seed."""
    path = Path(folder) / OPERATING_POINT
    if not path.exists():
        raise BenchError(f"{path} is missing")
    found = re.findall(r"v\(([^()]+)\)=([-+0-9.eE]+)", path.read_text())
    if not found:
        raise BenchError(f"{path} holds no node voltage")
    return {node: float(value) for node, value in found}


def prefixed(prefix, nodes):
    return {prefix + name: value for name, value in nodes.items()}


def whole_deck_guess(corner, bias):
    """Starting guess of the whole deck's operating point.

    The bias cell's own op, the ring and buffer nodes near their common mode, the bias pins near
    a mirror's gate and the pump's bias and follower nodes. Without it the op fails in the ring's
    HBTs at the slow corner and in the bias cell at typical.
    """
    guess = prefixed("xtop.xbias.", bias)
    for i in range(4):
        for side in "pn":
            guess[f"xtop.ph_{side}{i}"] = corner["vdd"] - 0.15
            guess[f"ck_{side}{i}"] = corner["vdd"] - 0.2
    for pin in ("ib_ring", "ib_buf0", "ib_buf1", "ib_buf2", "ib_buf3", "ib_pre", "ib_pdum",
                "ib_c2c", "ib_cp", "ib_dac"):
        guess[f"xtop.{pin}"] = 0.65
    guess.update(prefixed("xtop.xcp.", PUMP_GUESS))
    return guess


def wave(data, name):
    if name not in data:
        raise BenchError(f"waveform {name} is missing")
    return data[name]


def steps_of(log):
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not points or not seconds:
        raise BenchError("ngspice printed no step count")
    return int(points.group(1)), float(seconds.group(1))


def final_code(data, start, stop, level):
    """Mean DAC code over [start, stop] from the logic's code bits."""
    t = wave(data, "time")
    code = sum((wave(data, f"v(code{i})") > level) * (1 << i) for i in range(10))
    return two_run.mean_value(t, code.astype(float), start, stop)


# band and dac

def choose_band(corner, folder):
    """Band whose mid-ctl frequency lies nearest the target, by bisection on the ring bench."""
    def frequency(band):
        name = ring.label(band, MID_CTL)
        return ring.simulate(corner, folder, f"band{band:02d}", [(name, band, MID_CTL)])[name]

    band, found = nearest_band(frequency, TARGET)
    if BAND_OFFSET:
        band = int(np.clip(band + BAND_OFFSET, 0, 15))
        if band not in found:
            found[band] = frequency(band)
    return band, found[band]


def dac_law(corner, folder):
    """ctl at the two fit codes, from operating points of the dac, filter and bias.

    The bias cell's operating point comes back too, as the starting guess of the larger decks,
    whose own op otherwise falls into the bandgap's off state.
    """
    write_include(folder, corner, {"code": DAC_CODES[0]}, {"code_b": DAC_CODES[1]})
    log = run("loop_dac.sp", folder, "dac")
    printed = spice.figures(log)
    if "ctl_low" not in printed or "ctl_high" not in printed:
        raise BenchError("the dac deck printed no ctl")
    law = (printed["ctl_low"], printed["ctl_high"])
    if not law[1] > law[0]:
        raise BenchError(f"ctl does not rise with the code: {law}")
    bias = {name[len("xbias."):]: value for name, value in printed.items()
            if name.startswith("xbias.") and name.count(".") == 1}
    if "vbg" not in bias:
        raise BenchError("the dac deck printed no bias node")
    return law, bias


def code_for(ctl, law):
    low, high = law
    share = (ctl - low) / (high - low)
    return int(np.clip(round(DAC_CODES[0] + share * (DAC_CODES[1] - DAC_CODES[0])), 0, 1023))


def ctl_for(code, law):
    low, high = law
    return low + (code - DAC_CODES[0]) / (DAC_CODES[1] - DAC_CODES[0]) * (high - low)


# oscillator fit on the whole transistor deck

def fit_controls(band_frequency):
    """Three ctl presets for the fit, centred on the ctl expected for the target in the band."""
    if not band_frequency > 0:
        raise BenchError("the band's frequency must be positive")
    centre = MID_CTL + np.log(TARGET / band_frequency) / RELATIVE_GAIN
    centre = round(min(max(centre, FIT_CENTRES[0]), FIT_CENTRES[1]), 3)
    return (round(centre - FIT_SPACING, 3), centre, round(centre + FIT_SPACING, 3))


def fit_oscillator(corner, folder, band, code, bias, presets, whole=True):
    """Ring frequency and divided count at three ctl presets, open loop, in the whole deck.

    Returns the coefficients of log f as a quadratic in ctl about MID_CTL, and the counts.
    whole False takes the op of the deck's halves at once.
    """
    times = (FIT_START + FIT_DWELL, FIT_START + 2 * FIT_DWELL)
    end = FIT_START + 3 * FIT_DWELL
    probe = end + PROBE_AFTER
    params = {**settings(band, presets, times), "hold_off": end, "probe_at": probe}
    Path(folder).mkdir(parents=True, exist_ok=True)
    compile_logic(folder, code)
    guess = whole_deck_guess(corner, bias)
    seeded = seed_whole("loop_transistor.sp", folder, corner, params,
                        {"t_open": probe + PROBE_TAIL, "t_step": STEP, "t_stop": probe + PROBE_TAIL,
                         "fit_from": 0, "start_error": 0}, code, guess, guess, whole)
    log = run("loop_transistor.sp", folder, "fit")
    data = spice.read_raw(Path(folder) / "loop.raw")
    t = wave(data, "time")
    differential = wave(data, "v(ck_p0)") - wave(data, "v(ck_n0)")
    edges = crossings(t, differential, 0.0, "rise")
    divided = crossings(t, wave(data, "v(xtop.div)"), corner["vddl"] / 2, "rise")
    controls, frequencies, counts = [], [], []
    for i in range(3):
        start = FIT_START + i * FIT_DWELL + FIT_SETTLE
        stop = FIT_START + (i + 1) * FIT_DWELL
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 8:
            raise BenchError(f"the ring does not run at ctl preset {presets[i]} V")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        controls.append(two_run.mean_value(t, wave(data, "v(ctl)"), start, stop))
    arrivals = crossings(t, wave(data, "v(xtop.ref)"), corner["vddl"] / 2, "rise")
    arrivals = arrivals[arrivals > probe]
    if arrivals.size == 0 or arrivals[0] > probe + PROBE_TAIL / 2:
        raise BenchError("the bench edge at the end of the fit run did not reach the pfd")
    span = divided[(divided >= FIT_START) & (divided <= end)]
    if span.size >= 2:
        counts = two_run.ring_counts(t, differential, span)
    else:
        raise BenchError("fewer than two divided edges in the fit run")
    shifted = np.array(controls) - MID_CTL
    curve, slope, log_f0 = np.polyfit(shifted, np.log(frequencies), 2)
    if not slope < 0:
        raise BenchError(f"band {band}: the ring does not slow with ctl")
    steps, seconds = steps_of(log)
    return {"log_f0": log_f0, "slope": slope, "curve": curve, "controls": controls,
            "frequencies": frequencies, "counts": counts, "steps": steps, "seconds": seconds,
            "op_halves": int(seeded == "halves"), "point": operating_point(folder),
            "ref_delay": float(arrivals[0] - probe)}


def ctl_of(frequency, fit):
    """ctl at which the fitted law gives frequency, on the falling branch."""
    roots = np.roots([fit["curve"], fit["slope"], fit["log_f0"] - np.log(frequency)])
    real = [r.real + MID_CTL for r in roots if abs(r.imag) < 1e-12]
    falling = [c for c in real if fit["slope"] + 2 * fit["curve"] * (c - MID_CTL) < 0]
    if not falling:
        raise BenchError(f"the fitted law never reaches {frequency / 1e9:.3f} GHz")
    return min(falling, key=lambda c: abs(c - MID_CTL))


# settling run

def settling_point(whole):
    """Node voltages of the whole deck renamed for the settling deck, whose cells sit at the top.

    The ring runs in the whole deck and is a capacitor on ctl in the settling deck, and the
    divider is not there, so their nodes are left to the settling deck's own op.
    """
    skipped = ("xtop.xring.", "xtop.ph_", "xtop.xbuf", "xtop.xpre.", "xtop.xpdum.", "xtop.xc2c.",
               "xtop.xcount.", "xtop.xcck", "xtop.pre_", "xtop.dum_", "xtop.div_cmos", "xtop.mc",
               "ck_")
    point = {}
    for node, value in whole.items():
        if node.startswith(skipped):
            continue
        point[node[len("xtop."):] if node.startswith("xtop.") else node] = value
    return point


def reference_edges(first, close):
    """Reference edges of the settling run: the grid from first, then the model's step run.

    Returns the edges and the index of the step run's first edge.
    """
    grid = first + PERIOD * np.arange(1000)
    start = int(np.searchsorted(grid, close + STEPS_FROM * PERIOD))
    steps = grid[start] + runs.reference_edges(REFERENCE_PARAMS, runs.STEP_RUN_EDGES + 2)
    return np.concatenate((grid[:start], steps)), start


def comb(edges, half_width=COMB_HALF_WIDTH):
    """The settling run's time-step comb over reference edges."""
    try:
        return spice.breakpoint_comb(edges, half_width, half_width, COMB_SPACING)
    except ValueError as error:
        raise BenchError(str(error)) from error


class Settling:
    """The settling run, started in the background. Its state at the CAPTURE_FROM'th edge after
    close is written while it goes on, so the transistor run can start from it."""

    def __init__(self, pool, corner, folder, band, code, ctl, fit, bias, ring_farads):
        self.corner, self.folder, self.band, self.fit = corner, Path(folder), band, fit
        close = SETTLE_EDGE + 5e-9
        params = settings(band, (ctl, ctl, ctl))
        params.update(log_f0=fit["log_f0"], slope=fit["slope"], curve=fit["curve"], ctl0=MID_CTL,
                      phase0=(-SETTLE_EDGE / PERIOD) % 1, c_ring=ring_farads)
        first = (SETTLE_EDGE / PERIOD) % 1 * PERIOD - START_ERROR
        edges, start = reference_edges(first, close)
        self.close, self.edges = close, edges
        self.steady_edge = start + runs.PHASE_STEP_EDGE - STEADY_CYCLES
        self.capture_edge = int(np.searchsorted(edges, close + CAPTURE_FROM * PERIOD))
        self.capture = edges[self.capture_edge + 1] + 1e-9
        folder = self.folder
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("capture.raw", "capture.done", "logic_state.txt"):
            (folder / name).unlink(missing_ok=True)
        closing = int(np.searchsorted(edges, close))
        acquiring = comb(edges[closing:closing + runs.ACQUISITION_CYCLES],
                         ACQUISITION_COMB_HALF_WIDTH)
        (folder / "reference.inc").write_text(
            f"vref_steps ref_steps 0 {clock_pwl(edges, PERIOD, corner['vddl'])}\n"
            f"vcomb comb 0 {comb(edges[start:])}\nrcomb comb 0 1k\n"
            f"vcomb_acquisition comb_acquisition 0 {acquiring}\n"
            f"rcomb_acquisition comb_acquisition 0 1k\n")
        compile_logic(folder, code)
        csparams = {"t_step": STEP, "t_stop": edges[-1] + PERIOD / 2, "t_max": SETTLE_MAX_STEP,
                    "release": SETTLE_EDGE + 4e-9, "close": close, "t_capture": self.capture}
        self.job = pool.submit(self.start, params, csparams, bias)

    def start(self, params, csparams, bias):
        folder = self.folder
        try:
            seed("loop_settling.sp", folder, self.corner, params, csparams,
                 prefixed("xbias.", bias), "xbias")
        except spice.SimulationError as error:
            print(f"settling: the deck's op failed, so it starts from the fit run's: "
                  f"{str(error).splitlines()[0]}", file=sys.stderr)
            write_point(folder, settling_point(self.fit["point"]))
            write_include(folder, self.corner, params, csparams)
        return run("loop_settling.sp", folder, "settling")

    def captured(self, poll=5.0):
        """Start of the transistor run: logic state, ctl and the phase error it corrects first.

        The logic holds the state after the capture edge and the dac its code, ctl is taken where
        the transistor run closes, and the error is that of the next edge.
        """
        done = self.folder / "capture.done"
        while not done.exists():
            if self.job.done():
                self.job.result()
                if not done.exists():
                    raise BenchError("the settling run ended without writing its state")
            time.sleep(poll)
        data = spice.read_raw(self.folder / "capture.raw")
        t = wave(data, "time")
        level = self.corner["vddl"] / 2
        reference = measure.clock_edges(t, wave(data, "v(ref)"), level, start=self.close)
        divided = measure.clock_edges(t, wave(data, "v(div)"), level,
                                      start=self.close - PERIOD / 2)
        nominal = self.edges[self.capture_edge]
        edge = reference[np.argmin(np.abs(reference - nominal))]
        if abs(edge - nominal) > PERIOD / 4:
            raise BenchError("the capture edge is missing from the capture")
        times, errors = measure.phase_error(reference, divided)
        after = np.nonzero(times > edge + PERIOD / 2)[0]
        if after.size == 0:
            raise BenchError("the capture ends before the edge after the capture edge")
        state = logic_state(self.folder / "logic_state.txt", edge + PERIOD / 2)
        if abs(state.time - edge) > PERIOD / 4:
            raise BenchError(f"the logic's last clock before capture is at {state.time:g} s, "
                             f"not at the capture edge {edge:g} s")
        return {"state": state, "ctl": float(np.interp(edge + CLOSE_AFTER, t, wave(data, "v(ctl)"))),
                "error": float(errors[after[0]])}

    def result(self):
        """Lock, the settled window's static phase, code, gear and spur, the step run and the
        acquisition."""
        log = self.job.result()
        corner, folder = self.corner, self.folder
        data = spice.read_raw(folder / "settling.raw")
        steps, seconds = steps_of(log)
        t = wave(data, "time")
        level = corner["vddl"] / 2
        close = self.close
        reference = measure.clock_edges(t, wave(data, "v(ref)"), level, start=close)
        divided = measure.clock_edges(t, wave(data, "v(div)"), level, start=close - PERIOD / 2)
        acquisition = acquisition_state(data, close, level, folder / "logic_state.txt", self.band)
        nominal = self.edges[self.steady_edge + STEADY_CYCLES]
        step_edge = int(np.searchsorted(reference, nominal - PERIOD / 2))
        before = reference[:step_edge]
        found = measure.lock(before, divided[divided < before[-1] + PERIOD / 2],
                             bound=measure.LOCK_BOUND + LIMIT_CYCLE)
        result = {"locked": int(found.locked), "steps": steps, "seconds": seconds}
        times, errors = measure.phase_error(reference, divided)
        result["first_error_ps"] = errors[0] * 1e12
        if not found.locked:
            return result, None, acquisition

        window = before[-STEADY_CYCLES:]
        result["settle_us"] = (found.settle_time - close) * 1e6
        static = measure.static_phase(reference, divided, window[0], window[-1])
        result["static_phase_ps"] = static * 1e12
        result["code"] = final_code(data, window[0], window[-1], level)
        result["ctl"] = two_run.mean_value(t, wave(data, "v(ctl)"), window[0], window[-1])
        gears = [gear_at(data, edge + PERIOD / 2, level) for edge in window]
        result["window_gear_min"] = min(gears)
        result["steady"] = int(min(gears) == TRACKING_GEAR)

        # spur from ctl through the fitted law, over whole periods once the close transient has
        # settled, which the error's mean over SPUR_AVERAGE cycles shows through the limit cycle
        kept = times < window[-1] + PERIOD / 2
        average = np.convolve(errors[kept], np.ones(SPUR_AVERAGE) / SPUR_AVERAGE, "valid")
        try:
            settled = measure.settled_from(times[kept][:average.size], average, static,
                                           SPUR_SETTLED, close, window[-1])
        except WaveformError as error:
            print(f"settling: no spur window: {error}", file=sys.stderr)
            return result, step_run_state(data, reference, divided, step_edge,
                                          folder / "logic_state.txt", self.band), acquisition
        periods = int(round((window[-1] - settled) / PERIOD)) + 1
        result["spur_settled_us"] = (settled - close) * 1e6
        result["spur_periods"] = periods
        if periods >= SPUR_MIN_PERIODS:
            spur_start = window[-1] + PERIOD - periods * PERIOD
            result["spur_dbc"] = measure.fm_spur_dbc(
                t, law_frequency(self.fit, wave(data, "v(ctl)")), spur_start,
                spur_start + periods * PERIOD)
        else:
            print(f"settling: only {periods} periods settled within {SPUR_SETTLED * 1e12:g} ps "
                  f"before the phase step, so the spur is not measured", file=sys.stderr)
        return result, step_run_state(data, reference, divided, step_edge,
                                      folder / "logic_state.txt", self.band), acquisition


def law_frequency(fit, ctl):
    """Ring frequency from ctl by the fitted law, clamped as the phase oscillator clamps it."""
    shift = np.clip(np.asarray(ctl, dtype=float) - MID_CTL, -0.3, 0.3)
    return np.exp(fit["log_f0"] + fit["slope"] * shift + fit["curve"] * shift ** 2)


def gear_at(data, when, level):
    t = wave(data, "time")
    return int(sum((np.interp(when, t, wave(data, f"v(gear{i})")) > level) << i for i in range(3)))


def run_state(data, reference, divided, first, count, trace, band):
    """Loop state at reference edge first and the phase error at each of count edges from it.

    The integral path's state is the one traced after the clock edge before the first edge, the
    code the dac held over that cycle, and bb the decision that the logic takes at the first
    edge; ctl and the phase error are the run's own at that edge.
    """
    times, errors = measure.phase_error(reference, divided)
    run_edges = reference[first:first + count]
    if first < 0 or run_edges.size < count:
        raise BenchError(f"the settling run ends before the {count} edges from edge {first}")
    index = np.searchsorted(times, run_edges)
    if np.any(index >= times.size) or np.any(np.abs(times[index] - run_edges) > 1e-12):
        raise BenchError(f"a reference edge of the {count} from edge {first} has no divided edge")
    start = run_edges[0]
    before = logic_state(trace, start - PERIOD / 2)
    taken = logic_state(trace, start + PERIOD / 2)
    if abs(taken.time - start) > PERIOD / 4 or abs(before.time - (start - PERIOD)) > PERIOD / 4:
        raise BenchError(f"the logic's clocks at {before.time:g} and {taken.time:g} s are not "
                         f"those of the edge at {start:g} s and the one before")
    t = wave(data, "time")
    state = LoopState(band=band, code=before.code,
                      ctl=float(np.interp(start, t, wave(data, "v(ctl)"))),
                      accumulator=before.accumulator, residue=before.residue, gear=before.gear,
                      last_bb=before.last_bb, phase_error_s=float(errors[index[0]]), bb=taken.bb)
    return {"state": state, "errors": errors[index], "edges": run_edges}


def step_run_state(data, reference, divided, step_edge, trace, band):
    """Loop state at the step run's first edge and the phase error at each of its edges."""
    return run_state(data, reference, divided, step_edge - runs.PHASE_STEP_EDGE,
                     runs.STEP_RUN_EDGES, trace, band)


def acquisition_state(data, close, level, trace, band):
    """The settling run at close and its phase error at each reference edge of the acquisition.

    At close the integral path holds the preset at gear 0, ctl has been free since the preset
    switch opened, and the divided clock is still on its grid, so its error is that of the last
    reference edge before close. The edges run from the first one after close, one more than the
    compared cycles, so that their periods are known.
    """
    t = wave(data, "time")
    if not t[0] <= close <= t[-1]:
        raise BenchError("the settling run's waveform does not hold close")
    reference = measure.clock_edges(t, wave(data, "v(ref)"), level, start=close - PERIOD)
    divided = measure.clock_edges(t, wave(data, "v(div)"), level, start=close - 1.5 * PERIOD)
    if not reference[0] < close < reference[1]:
        raise BenchError("the settling run has no reference edge in the period before close")
    found = run_state(data, reference, divided, 1, runs.ACQUISITION_CYCLES + 1, trace, band)
    times, errors = measure.phase_error(reference, divided)
    if abs(times[0] - reference[0]) > 1e-12:
        raise BenchError("the reference edge before close has no divided edge")
    found.update(close=close, close_ctl=float(np.interp(close, t, wave(data, "v(ctl)"))),
                 close_error=float(errors[0]))
    return found


def step_errors(params, measured):
    """Model against settling run on both steps, each response taken about its own mean
    error over the edges before the phase step.

    The model starts from the settling run's state at the step run's first edge (integral path,
    code, ctl and phase error), with the ring and divider law that the settling run runs on, so
    both stand at the same point of the bang-bang limit cycle when the steps come.
    """
    model = runs.step_run(params, measured["state"])
    found = {}
    for name, window in (("phase", slice(runs.PHASE_STEP_EDGE,
                                         runs.PHASE_STEP_EDGE + runs.PHASE_WINDOW)),
                         ("frequency", slice(runs.FREQUENCY_STEP_EDGE, runs.STEP_RUN_EDGES))):
        responses = []
        for errors in (model, measured["errors"]):
            errors = np.asarray(errors, dtype=float)
            responses.append(errors[window] - np.mean(errors[:runs.PHASE_STEP_EDGE]))
        found[f"{name}_step_error_pct"] = runs.response_error_pct(*responses)
        found[f"{name}_step_peak_ps"] = float(np.max(np.abs(responses[1]))) * 1e12
        found[f"{name}_step_model_peak_ps"] = float(np.max(np.abs(responses[0]))) * 1e12
    return found


def model_params(corner, fit, band, loop_side):
    """The model for the comparison: the settling run's fitted ring law in its band, no divider
    delay (the phase oscillator has none), and the loop side's measured parameters."""
    bands = [float("nan")] * 16
    bands[band] = float(fit["log_f0"])
    return LoopParams(corner=corner["name"], reference_hz=REFERENCE, n=N, ctl_mid=MID_CTL,
                      ln_f_band=bands, ln_slope=float(fit["slope"]), ln_curve=float(fit["curve"]),
                      divider_delay_s=0.0, **loop_side)


def acquisition_errors(params, measured):
    """Model against the settling run over the first cycles after close, from its state there.

    The model starts at close from the settling run's ctl and phase error there and the traced
    integral path at gear 0, reaches the first reference edge on its own, and runs on the
    settling run's reference periods. Both settle times run from close to the edge where the
    model's lock time would end, the first edge after which the error stays within the lock
    bound of the measured sampler threshold for 32 cycles or more.
    """
    cycles = runs.ACQUISITION_CYCLES
    edges = np.asarray(measured["edges"], dtype=float)
    errors = np.asarray(measured["errors"], dtype=float)
    if edges.size != cycles + 1 or errors.size != cycles + 1:
        raise ValueError(f"the acquisition needs {cycles + 1} edges after close")
    close = measured["close"]
    start = runs.acquisition_start(params, measured["state"], measured["close_ctl"],
                                   measured["close_error"], edges[0] - close)
    model = runs.acquisition_run(params, start, np.diff(edges))
    found = {"acquisition_error_pct": runs.response_error_pct(model, errors[:cycles]),
             "acquisition_peak_ps": float(np.max(np.abs(errors[:cycles]))) * 1e12,
             "acquisition_model_peak_ps": float(np.max(np.abs(model))) * 1e12,
             "acquisition_first_ps": errors[0] * 1e12,
             "acquisition_model_first_ps": model[0] * 1e12}
    for name, run_errors in (("settle", errors[:cycles]), ("model_settle", model)):
        edge = runs.lock_edge(run_errors - params.sampler_offset_s)
        if edge is None:
            print(f"acquisition: the {name.replace('_', ' ')} run does not lock within "
                  f"{cycles} cycles", file=sys.stderr)
        else:
            found[f"acquisition_{name}_ns"] = (edges[edge] - close) * 1e9
    return found


# transistor run

class Transistor:
    """The whole deck closed on the settling run's state.

    Its operating point is taken while the settling run goes on, with ctl preset where the fit
    puts the lock. d_cosim has no outputs at the operating point and ctl is held by the preset
    switch, so the op needs neither the state nor the final ctl, and the transient starts from
    it with ctl preset at the settling run's level, which the switch reaches within a few ns of
    the 24 ns open-loop start. guess is the fit run's initial state, the same deck at another ctl
    and code, as the starting guess of the whole deck's op. The halves take the fit run's own
    guess, since with every node of the fit's state as a nodeset the loop half fails at the fast
    corner, and their ctl preset starts at the fit's first ctl and steps to the lock ctl. whole
    False goes to the halves at once, as where the fit run needed them.
    """

    def __init__(self, corner, folder, band, ctl, code, ref_delay, guess, bias, whole=True):
        self.corner, self.folder, self.band = corner, Path(folder), band
        self.stop = OPEN_TIME + 2.5 * PERIOD + (TRANSISTOR_CYCLES + 0.3) * PERIOD
        self.csparams = {"closing": 1, "t_open": OPEN_TIME, "t_step": STEP, "t_stop": self.stop,
                         "fit_from": OPEN_TIME - 12e-9, "start_error": 0, "ref_delay": ref_delay}
        self.folder.mkdir(parents=True, exist_ok=True)
        compile_logic(self.folder, code)
        seeded = seed_whole("loop_transistor.sp", self.folder, corner, self.presets(ctl, True),
                            self.csparams, code, guess, whole_deck_guess(corner, bias), whole,
                            self.presets(ctl, False))
        self.halves = seeded == "halves"

    def presets(self, ctl, whole):
        if whole:
            return settings(self.band, (ctl, ctl, ctl))
        return settings(self.band, (START_CTL, ctl, ctl), (PRESET_STEP, 2 * PRESET_STEP))

    def run(self, start):
        """Transient from start, the settling run's capture: the logic holds its state and the
        dac its code until close, ctl is preset to its level and the reference comes its phase
        error after the divided edge."""
        state = start["state"]
        compile_logic(self.folder, state.code, state)
        write_include(self.folder, self.corner, self.presets(start["ctl"], not self.halves),
                      {**self.csparams, "start_error": start["error"]})
        log = run("loop_transistor.sp", self.folder, "transistor")
        printed = spice.figures(log)
        if not {"close", "first", "divided", "late"} <= printed.keys():
            raise BenchError("the transistor run printed no closing time")
        data = spice.read_raw(self.folder / "loop.raw")
        steps, seconds = steps_of(log)
        return data, printed, steps, seconds, int(self.halves)


def judge(data, corner, close):
    """Count, sign of the correction, mean error, spur and power of the transistor run.

    The sign comes from the first SIGN_CYCLES edges after close: the pump pulses must move ctl
    against the error, and the error must stay within the lock bound.
    """
    t = wave(data, "time")
    level = corner["vddl"] / 2
    every = measure.clock_edges(t, wave(data, "v(xtop.ref)"), level, start=close - PERIOD)
    reference = every[every >= close]
    divided = measure.clock_edges(t, wave(data, "v(xtop.div)"), level, start=close - PERIOD / 2)
    differential = wave(data, "v(ck_p0)") - wave(data, "v(ck_n0)")
    counts = two_run.ring_counts(t, differential, divided)
    times, errors = measure.phase_error(reference, divided)
    if times.size < SIGN_CYCLES:
        raise BenchError(f"only {times.size} paired edges after close")
    first = times[:SIGN_CYCLES]
    pulses = two_run.pulse_steps(t, wave(data, "v(ctl)"), wave(data, "v(xtop.up)"),
                                 wave(data, "v(xtop.dn)"), first, level)
    slope = two_run.step_slope(errors[:SIGN_CYCLES], pulses)
    result = {"count_ok": int(two_run.count_ok(counts, N)), "periods": int(counts.size),
              "count_min": float(counts.min()), "count_max": float(counts.max()),
              "first_error_ps": errors[0] * 1e12, "last_error_ps": errors[-1] * 1e12,
              "mean_error_ps": float(np.mean(errors)) * 1e12,
              "sign_slope_mv_per_ps": slope * 1e3 * 1e-12,
              "sign_ok": int(two_run.sign_ok(errors[:SIGN_CYCLES], pulses))}

    if every.size < SPUR_CHECK_PERIODS + 1:
        raise BenchError("the transistor run is too short for its spur cross-check")
    result["spur_dbc"] = measure.spur_dbc(t, differential, every[-SPUR_CHECK_PERIODS - 1],
                                          every[-1], min_bins=SPUR_CHECK_PERIODS)
    start, stop = reference[0], reference[-1]
    power = 0.0
    for supply in SUPPLIES:
        volts = corner["vdd"] if supply == "vdda" else corner["vddl"]
        watts = measure.supply_power(t, volts, wave(data, f"i({supply})"), start, stop)
        result[f"power_{supply}_mw"] = watts * 1e3
        power += watts
    result["power_mw"] = power * 1e3
    return result


def main():
    started = time.time()
    spice.NICENESS = 0
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    root = Path(corner["dir"]).resolve()
    figures = {}
    whole = corner["name"] not in HALVES_FIRST

    with ThreadPoolExecutor(3) as pool:
        law_job = pool.submit(dac_law, corner, root / "dac")
        band, ring_frequency = choose_band(corner, root / "band")
        law, bias = law_job.result()
        figures.update(band=band, band_mid_ghz=ring_frequency / 1e9,
                       dac_ctl_low_v=law[0], dac_ctl_high_v=law[1])

        fit = fit_oscillator(corner, root / "fit", band, code_for(MID_CTL, law), bias,
                             fit_controls(ring_frequency), whole)
        ctl = ctl_of(TARGET, fit)
        code = code_for(ctl, law)
        figures.update(fit_kvco_mhz_per_v=np.exp(fit["log_f0"]) * fit["slope"] / 1e6,
                       fit_count_ok=int(two_run.count_ok(fit["counts"], N)),
                       preset_code=code, preset_ctl_v=ctl_for(code, law),
                       fit_seconds_per_step=fit["seconds"] / fit["steps"],
                       fit_op_halves=fit["op_halves"], fit_ref_delay_ps=fit["ref_delay"] * 1e12)
        for control, frequency in zip(fit["controls"], fit["frequencies"]):
            figures[f"fit_ctl{control * 1000:03.0f}_ghz"] = frequency / 1e9

        # the settling run goes on beside the transistor run, which starts from its state, and
        # the model's block runs beside both
        ring_farads = ring_load(corner, root / "ring_load", band, code, ctl_for(code, law),
                                bias_guess(prefixed("xbias.", bias)), Runs(1))
        figures["settling_ring_load_pf"] = ring_farads * 1e12
        settling = Settling(pool, corner, root / "settling", band, code, ctl_for(code, law), fit,
                            bias, ring_farads)
        transistor_deck = Transistor(corner, root / "transistor", band, ctl_for(code, law), code,
                                     fit["ref_delay"], operating_point(root / "fit"), bias,
                                     whole=not fit["op_halves"])
        start = settling.captured()
        side_job = pool.submit(loop_side, corner, root / "blocks", band, code, ctl_for(code, law))
        figures.update(transistor_start_code=start["state"].code,
                       transistor_start_gear=start["state"].gear,
                       transistor_start_ctl_v=start["ctl"],
                       transistor_start_error_ps=start["error"] * 1e12)
        data, printed, steps, seconds, halves = transistor_deck.run(start)
        transistor = judge(data, corner, printed["close"])
        figures.update({f"transistor_{name}": value for name, value in transistor.items()})
        figures.update(transistor_steps=steps, transistor_seconds_per_step=seconds / steps,
                       transistor_open_ghz=N / printed["divided"] / 1e9,
                       transistor_first_edge_late_ps=printed["late"] * 1e12,
                       transistor_op_halves=halves)

        found, step_run, acquisition = settling.result()
        figures.update({f"settling_{name}": value for name, value in found.items()})
        figures["settling_seconds_per_step"] = found["seconds"] / found["steps"]
        side, side_seconds = side_job.result()
        figures.update({f"spice_{name}_s": value for name, value in side_seconds.items()})

    # the model of the settling run, against it in acquisition and on the two steps
    params = model_params(corner, fit, band, side)
    params.dump(root / "loop_params.json")
    figures.update(acquisition_errors(params, acquisition))
    if step_run:
        figures.update(step_errors(params, step_run))

    locked = bool(found["locked"] and transistor["count_ok"] and transistor["sign_ok"])
    figures["locked"] = int(locked)
    if found["locked"] and found["steady"]:
        figures["static_phase_ps"] = found["static_phase_ps"]
        if "spur_dbc" in found:
            figures["spur_dbc"] = found["spur_dbc"]
    figures["power_mw"] = transistor["power_mw"]
    figures["run_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockError, RingError, spice.SimulationError, WaveformError, OSError,
            ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
