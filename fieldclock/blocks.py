import re
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, Future, wait
from functools import partial
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from fieldclock import spice
from fieldclock.pump import charge, mean_current, steady_charge
from fieldclock.ring import RingError, oscillation, point_parameters
from fieldclock.sampler import logic_level, search_point
from fieldclock.waves import WaveformError, crossings
from model.params import LoopParams


class BlockError(ValueError):
    pass


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise BlockError(f"{what} is not numeric") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise BlockError(f"{what} is empty or holds non-finite values")
    return array


# ring

def nearest_band(frequency, target, bands=16, many=None):
    """Band whose frequency lies nearest target on a log scale, by bisection.

    frequency(band) must fall as the band code rises (code 0 is the fastest). many, where
    given, takes a list of bands and returns their frequencies by band, run side by side, and
    each round then asks three bands, so 16 bands take two rounds in place of four. Returns the
    band and the frequencies that were asked for.
    """
    found = {}

    def ask_all(wanted):
        wanted = [band for band in wanted if band not in found]
        if not wanted:
            return
        values = many(wanted) if many else {band: frequency(band) for band in wanted}
        for band in wanted:
            value = float(values[band])
            if not np.isfinite(value) or value <= 0:
                raise BlockError(f"band {band}: frequency {value!r} is not positive")
            found[band] = value

    def ask(band):
        ask_all([band])
        return found[band]

    low, high = 0, bands - 1
    while high - low > 1:
        if many:
            inner = sorted({int(b) for b in np.rint(np.linspace(low, high, 5)[1:-1])} - {low, high})
        else:
            inner = [(low + high) // 2]
        ask_all(inner)
        for band in inner:
            if found[band] > target:
                low = band
            else:
                high = band
                break
    ask_all([low, high])
    if not ask(low) > ask(high):
        raise BlockError(f"band {high} is not slower than band {low}")
    band = min((low, high), key=lambda b: abs(np.log(ask(b) / target)))
    return band, found


def ring_law(controls, frequencies, middle):
    """ln f as a quadratic in (ctl - middle): returns (ln f at middle, slope, curve)."""
    controls = _finite(controls, "controls")
    frequencies = _finite(frequencies, "frequencies")
    if controls.shape != frequencies.shape or controls.ndim != 1 or controls.size < 3:
        raise BlockError("the ring law needs three or more (ctl, frequency) points")
    if np.unique(controls).size != controls.size:
        raise BlockError("a ctl value repeats")
    if np.any(frequencies <= 0):
        raise BlockError("a frequency is not positive")
    curve, slope, level = np.polyfit(controls - middle, np.log(frequencies), 2)
    if not slope < 0:
        raise BlockError("the ring does not slow as ctl rises")
    return float(level), float(slope), float(curve)


def drift(cold, hot, kelvin):
    """Relative frequency change per kelvin, from two runs kelvin apart."""
    cold, hot = _finite([cold, hot], "frequencies")
    if np.any(np.array([cold, hot]) <= 0) or not kelvin > 0:
        raise BlockError("drift needs positive frequencies and a positive temperature step")
    return float(np.log(hot / cold) / kelvin)


def analysis_temperature(log):
    """Temperature that ngspice reports for its analyses, which must be one value."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)}
    if len(found) != 1:
        raise BlockError(f"the log gives {len(found)} analysis temperatures")
    return found.pop()


# pump, pfd and sampler

def clock_pwl(edges, period, vddl, edge=50e-12):
    """PWL text of a clock that rises at each of edges and falls half a period after it."""
    edges = _finite(edges, "edge times")
    if np.any(np.diff(edges) < period / 2 + 2 * edge) or edges[0] < edge:
        raise BlockError("clock edges must be at least half a period apart")
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vddl), (fall, vddl), (fall + edge, 0.0)]
    return "pwl(" + " ".join(f"{t:.7e} {v:g}" for t, v in points) + ")"


def _edge_after(edges, time, window, what):
    later = edges[(edges >= time) & (edges < time + window)]
    if later.size == 0:
        raise BlockError(f"no {what} edge within {window * 1e9:.2f} ns after {time * 1e9:.3f} ns")
    return float(later[0])


def pulse_timing(t, ref, div, up, dn, level, ref_edges, window=2e-9):
    """PFD delay and output pulse widths in cycles where ref and div rise together.

    For each nominal ref edge the delay is up's rise after ref's, and dn's after div's,
    and the width is from an output's rise to its fall. Returns means over every cycle:
    (delay, up width, dn width).
    """
    ref_rise = crossings(t, ref, level, "rise")
    div_rise = crossings(t, div, level, "rise")
    up_rise, up_fall = crossings(t, up, level, "rise"), crossings(t, up, level, "fall")
    dn_rise, dn_fall = crossings(t, dn, level, "rise"), crossings(t, dn, level, "fall")
    delays, up_widths, dn_widths = [], [], []
    for nominal in _finite(ref_edges, "reference edges"):
        start = nominal - window / 2
        r = _edge_after(ref_rise, start, window, "ref")
        d = _edge_after(div_rise, start, window, "div")
        u = _edge_after(up_rise, r, window, "up")
        n = _edge_after(dn_rise, d, window, "dn")
        delays += [u - r, n - d]
        up_widths.append(_edge_after(up_fall, u, window, "up fall") - u)
        dn_widths.append(_edge_after(dn_fall, n, window, "dn fall") - n)
    return float(np.mean(delays)), float(np.mean(up_widths)), float(np.mean(dn_widths))


def pump_currents(t, into_ctl, source_start, sink_start, window):
    """Source and sink current of the pump over window after each one-sided pulse starts.

    into_ctl is the current from the pump into ctl. Both results are magnitudes, and a
    current of the wrong sign fails.
    """
    source = mean_current(t, into_ctl, source_start + window[0], source_start + window[1])
    sink = -mean_current(t, into_ctl, sink_start + window[0], sink_start + window[1])
    if not (source > 0 and sink > 0):
        raise BlockError(f"pump currents {source:.3g} A source and {sink:.3g} A sink: missing, "
                         f"or of the wrong sign")
    return source, sink


def pin_edges(t, ref, div, vddl, nominal, skews):
    """Reference and divided edge at the pfd pins of every swept cycle."""
    level = vddl / 2
    ref_rise = crossings(t, ref, level, "rise")
    div_rise = crossings(t, div, level, "rise")
    pairs = []
    for edge, skew in zip(_finite(nominal, "nominal edges"), _finite(skews, "skews")):
        r = ref_rise[np.argmin(np.abs(ref_rise - edge))] if ref_rise.size else np.inf
        d = div_rise[np.argmin(np.abs(div_rise - edge - skew))] if div_rise.size else np.inf
        if abs(r - edge) > 1e-9 or abs(d - edge - skew) > 1e-9:
            raise BlockError(f"a clock edge near {edge * 1e9:.3f} ns is missing")
        pairs.append((float(r), float(d)))
    return pairs


def sampler_decisions(t, ref, div, bb, vddl, nominal, skews, read_after):
    """Measured skew at the pfd pins, the sampler's decision and its output before the edge,
    for every swept cycle."""
    measured, decisions, previous = [], [], []
    for edge, (r, d) in zip(nominal, pin_edges(t, ref, div, vddl, nominal, skews)):
        measured.append(d - r)
        decisions.append(logic_level(np.interp(edge + read_after, t, bb), vddl))
        previous.append(logic_level(np.interp(edge - PREVIOUS_BEFORE, t, bb), vddl))
    return measured, decisions, previous


def cycle_charges(t, into_ctl, ref, div, vddl, nominal, skews, period):
    """Measured skew at the pfd pins and the charge into ctl over the period of every cycle,
    from 1 ns before its reference edge."""
    measured, charges = [], []
    for edge, (r, d) in zip(nominal, pin_edges(t, ref, div, vddl, nominal, skews)):
        try:
            charges.append(charge(t, into_ctl, edge - 1e-9, edge - 1e-9 + period))
        except WaveformError as error:
            raise BlockError(str(error)) from error
        measured.append(d - r)
    return measured, charges


def pump_overrun(skews, charges, source, sink, tolerance):
    """Charge at aligned edges and the limit and gain of the pump overrun of each sense, from
    the charge per cycle against skew.

    skews are the divided edge minus the reference edge at the pfd pins and charges the charge
    into ctl of each cycle. A cycle with the divided edge first sources for |skew| plus
    limit tanh(gain |skew| / limit) at the source current, one with the reference edge first
    sinks as long at the sink current, and every cycle adds the charge of aligned edges, which
    is fitted with the rest. A fit that leaves more than tolerance (C) on a cycle fails.
    """
    skews = _finite(skews, "skews") * 1e12
    charges = _finite(charges, "charges") * 1e15
    if skews.ndim != 1 or skews.shape != charges.shape:
        raise BlockError("skews and charges must be equal-length lists")
    if not (source > 0 and sink > 0):
        raise BlockError("the overrun needs a source and a sink current above zero")
    early = skews < 0
    for name, chosen in (("up", early), ("down", skews > 0)):
        if np.unique(np.round(np.abs(skews[chosen]), 1)).size < 3:
            raise BlockError(f"the {name} overrun needs cycles at three or more skews")
    current = np.where(early, source, -sink) * 1e3
    size = np.abs(skews)

    def residual(values):
        aligned, up_limit, up_gain, down_limit, down_gain = values
        limit = np.where(early, up_limit, down_limit)
        gain = np.where(early, up_gain, down_gain)
        return aligned + current * (size + limit * np.tanh(gain * size / limit)) - charges

    fit = least_squares(residual, [0.0, 20.0, 0.3, 20.0, 0.3],
                        bounds=([-np.inf, 0.1, 0.0, 0.1, 0.0], [np.inf, 500.0, 5.0, 500.0, 5.0]))
    worst = float(np.abs(fit.fun).max()) * 1e-15
    if not fit.success or worst > tolerance:
        raise BlockError(f"the charge per cycle does not follow the overrun law: a cycle lies "
                         f"{worst * 1e15:.3f} fC off the fit")
    aligned, up_limit, up_gain, down_limit, down_gain = fit.x
    return {"pump_net_charge_c": float(aligned) * 1e-15,
            "pump_up_overrun_s": float(up_limit) * 1e-12, "pump_up_overrun_gain": float(up_gain),
            "pump_down_overrun_s": float(down_limit) * 1e-12,
            "pump_down_overrun_gain": float(down_gain)}


def sampler_threshold(skews, decisions, previous):
    """Decision point and memory of the sampler from cycles after a 1 and after a 0.

    The point is the mean of the two thresholds and the memory the threshold after a 1 less
    the one after a 0. Cycles that do not bracket each threshold within SAMPLER_RESOLUTION fail.
    """
    try:
        point, memory = search_point(skews, decisions, previous, SAMPLER_RESOLUTION,
                                     SAMPLER_ERRORS, SAMPLER_NEAR)
    except WaveformError as error:
        raise BlockError(str(error)) from error
    if memory is None:
        raise BlockError("the cycles after a 1 and those after a 0 do not each bracket their "
                         "own threshold")
    return point, memory


def sweep_direction(decisions, previous):
    """Where the next fine sweep must go: 1 up, -1 down, 0 when both thresholds are bracketed.

    The threshold after a 1 lies above every skew when no cycle after a 1 decided 0, and the
    one after a 0 below every skew when no cycle after a 0 decided 1.
    """
    decisions = np.asarray(decisions)
    previous = np.asarray(previous)
    if decisions.size == 0 or decisions.shape != previous.shape:
        raise BlockError("a sweep needs a decision and a previous level for every cycle")
    if np.all(decisions == 1):
        return 1
    if np.all(decisions == 0):
        return -1
    if not np.any(decisions[previous == 1] == 0):
        return 1
    if not np.any(decisions[previous == 0] == 1):
        return -1
    return 0


def staircase(centre, direction):
    """Fine sweep skews: up then down about centre for direction 1, down then up for -1.

    After the first leg the sampler holds the decision that the second leg needs, so each leg
    crosses one threshold with the previous decision on its own side.
    """
    leg = centre + np.arange(-FINE_HALF_WIDTH, FINE_HALF_WIDTH + FINE_STEP / 2, FINE_STEP)
    if direction < 0:
        leg = leg[::-1]
    return np.concatenate([leg, leg[-2::-1]])


# dac and ctl node

def dac_law(codes, levels):
    """ctl per code and ctl at code 0, from the ctl of two codes."""
    codes = _finite(codes, "codes")
    levels = _finite(levels, "ctl levels")
    if codes.shape != (2,) or levels.shape != (2,):
        raise BlockError("the dac law needs two codes and their two ctl levels")
    if codes[1] == codes[0]:
        raise BlockError("the two codes are equal")
    step = (levels[1] - levels[0]) / (codes[1] - codes[0])
    if not step > 0:
        raise BlockError("ctl does not rise with the code")
    return float(step), float(levels[0] - step * codes[0])


def shunt_rc(frequencies, admittance):
    """R and C of a node from its admittance, as a resistor shunted by a capacitor.

    Every frequency gives a conductance and a capacitance, and the frequencies must agree
    on both within 5 %.
    """
    frequencies = _finite(frequencies, "frequencies")
    try:
        admittance = np.asarray(admittance, dtype=complex)
    except (TypeError, ValueError) as error:
        raise BlockError("admittance is not numeric") from error
    if frequencies.shape != admittance.shape or frequencies.size < 2:
        raise BlockError("frequencies and admittance must be equal-length lists of two or more")
    if np.any(frequencies <= 0) or not np.all(np.isfinite(admittance)):
        raise BlockError("frequencies must be positive and the admittance finite")
    conductance = admittance.real
    capacitance = admittance.imag / (2 * np.pi * frequencies)
    if np.any(conductance <= 0) or np.any(capacitance <= 0):
        raise BlockError("the node is not a resistor shunted by a capacitor")
    for values, what in ((conductance, "conductance"), (capacitance, "capacitance")):
        if np.ptp(values) > 0.05 * np.mean(values):
            raise BlockError(f"the {what} varies with frequency: {values}")
    return float(1 / np.mean(conductance)), float(np.mean(capacitance))


def admittances(path):
    """Frequencies and the admittances of the filter alone and of ctl, from wrdata.

    The file holds the frequency and the real and imaginary parts of each source's
    current, which flows out of the node for a positive admittance.
    """
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error
    if table.shape[1] != 5 or table.shape[0] < 2:
        raise BlockError(f"{path}: expected five columns and two or more rows")
    return table[:, 0], -(table[:, 1] + 1j * table[:, 2]), -(table[:, 3] + 1j * table[:, 4])


def ring_admittance(path, frequencies):
    """The admittance of the ring's loads on ctl from the ring deck's wrdata, at frequencies.

    The file holds the frequency and the real and imaginary parts of vctl's current, at the
    same frequencies as the loop side's file.
    """
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise BlockError(f"{path}: expected three columns and two or more rows")
    if table.shape[0] != len(frequencies) or not np.allclose(table[:, 0], frequencies, rtol=1e-6):
        raise BlockError(f"{path}: the frequencies differ from the loop side's")
    admittance = -(table[:, 1] + 1j * table[:, 2])
    if not np.all(np.isfinite(admittance)):
        raise BlockError(f"{path}: the admittance is not finite")
    return admittance


# divider

def chain_delay(stages, tolerance):
    """Delay through a chain of clocked stages, from the edge times at each stage's output.

    stages lists edge times from the input to the output. Each output edge is traced back
    to the latest edge before it at the stage's input, and the delays are summed. The
    result is the mean over the output edges, whose delays must agree within tolerance.
    """
    stages = [_finite(edges, f"stage {k} edges") for k, edges in enumerate(stages)]
    if len(stages) < 2:
        raise BlockError("a chain needs an input and an output")
    totals = []
    for edge in stages[-1]:
        total, time = 0.0, edge
        for earlier in stages[-2::-1]:
            before = earlier[earlier < time]
            if before.size == 0:
                break
            total += time - before[-1]
            time = before[-1]
        else:
            totals.append(total)
    if not totals:
        raise BlockError("no output edge traces back to the input")
    if np.ptp(totals) > tolerance:
        raise BlockError(f"the delays of the output edges differ: {np.round(totals, 12)} s")
    return float(np.mean(totals))


# block runs at the corner

BENCHES = spice.ROOT / "benches"

# the loop bench's block runs go beside its settling and transistor runs
SPICE_JOBS = 4

# the model bench starts every run of a stage at once. At four, the fine sweep's legs, its longest
# runs, waited up to 75 s behind the ctl decks (model bench, fast), where the pump stage starts seven
MODEL_JOBS = 7

REFERENCE = 100e6
PERIOD = 1 / REFERENCE
P, S = 8, 0
N = 4 * P + S
TARGET = N * REFERENCE
MID_CTL = 0.55
LAW_CTL = (0.40, 0.55, 0.70)
HOT_KELVIN = 10.0
DAC_CODES = (256, 768)

# pump run: two lock-like cycles after en rises, two read cycles, the divided clock 2 ns late
# and then 2 ns early. The fine sampler run goes beside it
FIRST_EDGE = 2e-9
LOCK_LEAD, LOCK_READ = 2, 2
ONE_SIDED = 2e-9
CURRENT_WINDOW = (0.9e-9, 1.9e-9)
SETTLED_CHARGE = 0.05e-15

# 20 ps changed the charge per cycle by 0.03 fC and the pfd timing by 3 ps against 2 ps, at
# an eighth of the run time, but moved the sampler's decision by 1.3 ps and fitted the overrun
# with a third less gain, so the fine run steps at 5 ps where anything moves: from 200 ps
# before each reference edge (the largest overrun skew is 150 ps) to 1.2 ns after it, past the
# pump pulse and the sampler's longest clock-to-output delay, and around each falling clock
# edge. A time-step comb holds it there and the step may grow to 50 ps between
PUMP_MAX_STEP = 20e-12
FINE_MAX_STEP = 50e-12
FINE_COMB_STEP = 5e-12
FINE_RISE_WINDOW = (200e-12, 1.2e-9)
FINE_FALL_WINDOW = (50e-12, 300e-12)

# the fine run is at the reference period, because at 4 ns the decision at slow lay 2 ps above
# the one at 10 ns. Its first cycle decided 0 with the divided edge 20 ps early, so a second
# lead cycle sets the output that the staircase starts from. The first staircase spans 4 ps either
# way about -7 ps at the sources, which the div_clk buffer's load on div puts near -3.3 ps at the
# pfd pins at typical. That covers the nominal decision points (-4.5 ps at typical, -1.6 to
# -4.1 ps in the sampler bench) and half their memory (1 to 2 ps). One that leaves a threshold
# outside is followed by one on that side, so four reach from 33 ps early to 26 ps late
FINE_CENTRE = -7e-12
FINE_STEP = 0.5e-12
FINE_HALF_WIDTH = 4e-12
FINE_SWEEPS = 4
FINE_LEAD = 20e-12

# the overrun fit takes its small skews from the staircase, and no cycle may lie further from it
# than the settled charge bound
OVERRUN_SKEWS = np.array([20, -20, 60, -60, 150, -150]) * 1e-12
OVERRUN_TOLERANCE = 0.05e-15

# the logic reads bb just before the next edge, and so does the fine run
PREVIOUS_BEFORE = 0.5e-9
FINE_READ_AFTER = PERIOD - PREVIOUS_BEFORE
SAMPLER_RESOLUTION = 0.75e-12
SAMPLER_ERRORS = 2
SAMPLER_NEAR = 2e-12

# the divided edges before 15 ns differ by 50 ps in delay at the slow corner, so two later ones
# are read and must agree; the run lasts two divided periods and 1 ns past 15 ns, since the
# counter's starting state sets where its edges fall (at fast the second falls at 31.4 ns)
DIVIDER_STEPS = 50
DIVIDER_FROM = 15e-9
DIVIDER_STOP = DIVIDER_FROM + 2 * N / TARGET + 1e-9
DIVIDER_SPREAD = 5e-12
RING_SWING = 0.44
AC_FREQUENCIES = (1e6, 50e6)


def _lines(corner, extra=()):
    return [f".include {Path(corner['header']).resolve()}",
            f".include {Path(corner['netlist']).resolve()}",
            f".include {spice.STDCELLS}", *extra]


class Runs:
    """ngspice runs of one measure call, at most jobs at once, and the seconds of each block.

    Calls handed to start run in threads of their own. The first call that fails stops the
    runs not yet begun, and its error is the one that results raises.
    """

    def __init__(self, jobs=SPICE_JOBS):
        self.seconds = {}
        self._slots = threading.BoundedSemaphore(jobs)
        self._lock = threading.Lock()
        self._threads = []
        self._error = None

    def run(self, what, deck, folder, name):
        with self._slots:
            if self._error is not None:
                raise BlockError(f"{name} not run, because another run failed")
            started = time.time()
            try:
                return spice.run_file(deck, folder, name)
            finally:
                with self._lock:
                    self.seconds[what] = self.seconds.get(what, 0.0) + time.time() - started

    def start(self, call, *args):
        """Future of call(*args), run in a thread of its own."""
        future = Future()

        def body():
            try:
                future.set_result(call(*args))
            except Exception as error:
                with self._lock:
                    if self._error is None:
                        self._error = error
                future.set_exception(error)

        thread = threading.Thread(target=body, daemon=True)
        with self._lock:
            self._threads.append(thread)
        thread.start()
        return future

    def results(self, *futures):
        """Results of futures in their order. After a failure the first error of any call is
        raised once every one of futures has ended."""
        wait(futures, return_when=FIRST_EXCEPTION)
        if any(future.done() and future.exception() for future in futures):
            wait(futures)
            raise self._error
        return [future.result() for future in futures]

    def together(self, *calls):
        """Results of calls run side by side, in their order."""
        return self.results(*[self.start(call) for call in calls])

    def join(self):
        """Wait for every thread started, so that no ngspice run outlives the caller."""
        for thread in list(self._threads):
            thread.join()


class Ring:
    """Ring frequencies at (band, ctl) points, one ngspice job a batch, remembered."""

    def __init__(self, corner, folder, runs):
        self.corner, self.folder, self.runs = corner, Path(folder), runs
        self.found = {}
        self.jobs = 0

    def run(self, points, kelvin=0.0):
        """Frequencies of (band, ctl) points not yet known, at the corner plus kelvin."""
        self.batches([(points, kelvin)])

    def batches(self, batches):
        """Run every (points, kelvin) batch with a point not yet known as its own job, side
        by side."""
        jobs = []
        for points, kelvin in batches:
            points = [p for p in points if (p, kelvin) not in self.found]
            if points:
                self.jobs += 1
                folder = self.folder / f"ring{self.jobs:02d}"
                jobs.append(partial(self._job, folder, points, kelvin))
        if len(jobs) == 1:
            jobs[0]()
        elif jobs:
            self.runs.together(*jobs)

    def _job(self, folder, points, kelvin):
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.raw"):
            old.unlink()
        labelled = [(f"b{band:02d}_{ctl * 1000:03.0f}", band, ctl) for band, ctl in points]
        temperature = [f".temp {self.corner['temp'] + kelvin:g}"] if kelvin else []
        text = [f"* {self.corner['name']}"] + _lines(self.corner, temperature)
        (folder / "setting.inc").write_text("\n".join(text + point_parameters(labelled)) + "\n")
        log = self.runs.run("ring", BENCHES / "ring.sp", folder, "ring")
        temperature = analysis_temperature(log)
        if abs(temperature - self.corner["temp"] - kelvin) > 1e-6:
            raise BlockError(f"the ring ran at {temperature} C, not {self.corner['temp'] + kelvin} C")
        for index, (_, band, ctl) in enumerate(labelled):
            wave = spice.read_raw(folder / f"point{index}.raw")
            try:
                frequency = oscillation(wave["time"], wave["v(ph_p0)"], wave["v(ph_n0)"])
            except RingError as error:
                raise BlockError(f"band {band}, ctl {ctl} V: {error}") from error
            self.found[((band, ctl), kelvin)] = frequency

    def frequency(self, band, ctl, kelvin=0.0):
        self.run([(band, ctl)], kelvin)
        return self.found[((band, ctl), kelvin)]


def ring_params(ring, all_bands=False):
    def many(bands):
        ring.batches([([(b, MID_CTL)], 0.0) for b in bands])
        return {b: ring.frequency(b, MID_CTL) for b in bands}

    band, _ = nearest_band(lambda b: ring.frequency(b, MID_CTL), TARGET, many=many)
    neighbours = [b for b in (band - 1, band + 1) if 0 <= b <= 15]
    others = [b for b in range(16) if b != band and b not in neighbours] if all_bands else []
    # every point its own job, so the law takes one point's time: the three in one job took 12
    # minutes of the model bench at fast
    ring.batches([([(band, ctl)], 0.0) for ctl in LAW_CTL] + [([(band, MID_CTL)], HOT_KELVIN)]
                 + [([(b, MID_CTL)], 0.0) for b in neighbours + others])
    level, slope, curve = ring_law(LAW_CTL, [ring.frequency(band, c) for c in LAW_CTL], MID_CTL)
    hot = ring.frequency(band, MID_CTL, HOT_KELVIN)
    ln_f_band = [float("nan")] * 16
    for b in range(16):
        if ((b, MID_CTL), 0.0) in ring.found:
            ln_f_band[b] = float(np.log(ring.found[((b, MID_CTL), 0.0)]))
    ln_f_band[band] = level
    return band, {"ln_f_band": ln_f_band, "ln_slope": slope, "ln_curve": curve,
                  "drift_per_kelvin": drift(ring.frequency(band, MID_CTL), hot, HOT_KELVIN)}


def lock_ctl(law):
    """ctl at which the ring law reaches TARGET, nearest the middle."""
    roots = np.roots([law["ln_curve"], law["ln_slope"], law["level"] - np.log(TARGET)])
    real = [r.real + MID_CTL for r in roots if abs(r.imag) < 1e-12]
    if not real:
        raise BlockError("the ring law never reaches the target")
    return float(min(real, key=lambda c: abs(c - MID_CTL)))


def pump_deck(runs, folder, lines, guess):
    """model_pump.sp in folder with lines as its include, and the guess added where its
    operating point fails without."""
    (folder / "model_pump.inc").write_text("\n".join(lines) + "\n")
    try:
        runs.run("pump", BENCHES / "model_pump.sp", folder, "model_pump")
    except spice.SimulationError as error:
        if not guess or "operating point" not in str(error):
            raise
        (folder / "model_pump.inc").write_text("\n".join([*lines, *guess]) + "\n")
        runs.run("pump", BENCHES / "model_pump.sp", folder, "model_pump")


def pump_params(corner, folder, ctl, runs, guess=()):
    """Pump currents, net charge, overrun, pfd timing and the sampler's decision point and
    memory at ctl.

    Each run's op is tried without a guess first and then from the bias cell's op in guess,
    because at the fast corner either form fails at some ctl levels.
    """
    folder = Path(folder)
    vddl = corner["vddl"]

    def run(name, offsets, period, max_step, comb=False):
        edges = FIRST_EDGE + period * np.arange(len(offsets))
        extra = []
        if comb:
            rises = spice.breakpoint_comb(edges, *FINE_RISE_WINDOW, FINE_COMB_STEP)
            falls = spice.breakpoint_comb(edges + period / 2, *FINE_FALL_WINDOW, FINE_COMB_STEP)
            extra = [f"vcomb_rise comb_rise 0 {rises}", "rcomb_rise comb_rise 0 1k",
                     f"vcomb_fall comb_fall 0 {falls}", "rcomb_fall comb_fall 0 1k"]
        lines = _lines(corner, [f".param ctl_level={ctl:.6g}",
                                f"vref_in ref_in 0 {clock_pwl(edges, period, vddl)}",
                                f"vdiv_in div_in 0 {clock_pwl(edges + offsets, period, vddl)}",
                                *extra,
                                f".csparam stop={edges[-1] + period:.6e} max_step={max_step:g}"])
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        pump_deck(runs, run_folder, lines, guess)
        return spice.read_raw(run_folder / "model_pump.raw"), edges

    lock = [0.0] * (LOCK_LEAD + LOCK_READ)
    pump_run = runs.start(run, "pump", np.array(lock + [ONE_SIDED, -ONE_SIDED]), PERIOD,
                          PUMP_MAX_STEP)

    def leg(name, lead, skews, decide=True):
        """Decisions and charges of one deck: two lead cycles at lead, then skews."""
        offsets = np.concatenate([[lead] * 2, skews])
        wave, edges = run(name, offsets, PERIOD, FINE_MAX_STEP, comb=True)
        t, ref, div = wave["time"], wave["v(ref)"], wave["v(div)"]
        found = ([], [], [])
        if decide:
            found = sampler_decisions(t, ref, div, wave["v(bb)"], vddl, edges[2:], skews,
                                      FINE_READ_AFTER)
        return found, cycle_charges(t, wave["i(vctl)"], ref, div, vddl, edges[2:], skews, PERIOD)

    # the two legs of a sweep run side by side, each after lead cycles on the side that it
    # starts from, so the second starts from the decision that the first leaves where the first
    # crosses its threshold; the overrun cycles follow lead cycles at the centre
    centre = FINE_CENTRE
    direction = 1
    measured, decisions, previous = [], [], []
    skews, charges = [], []
    for attempt in range(FINE_SWEEPS):
        fine = staircase(centre, direction)
        up, down = fine[:(fine.size + 1) // 2], fine[(fine.size + 1) // 2:]
        name = f"sampler{attempt}" if attempt else "sampler"
        jobs = [runs.start(leg, name, centre - direction * FINE_LEAD, up),
                runs.start(leg, f"{name}_back", centre + direction * FINE_LEAD, down)]
        if attempt == 0:
            jobs.append(runs.start(leg, "overrun", centre, OVERRUN_SKEWS, False))
        for found, cycles in runs.results(*jobs):
            measured += found[0]
            decisions += found[1]
            previous += found[2]
            if attempt == 0:
                skews += cycles[0]
                charges += cycles[1]
        direction = sweep_direction(decisions, previous)
        if direction == 0:
            break
        centre += direction * (2 * FINE_HALF_WIDTH + FINE_STEP)
    try:
        offset, memory = sampler_threshold(measured, decisions, previous)
    except BlockError as error:
        raise BlockError(f"fine sampler sweep about {centre * 1e12:.1f} ps: {error}") from error

    (wave, edges), = runs.results(pump_run)
    t, into_ctl = wave["time"], wave["i(vctl)"]
    reads = edges[LOCK_LEAD:LOCK_LEAD + LOCK_READ]

    # the lock-like cycles must have settled before their timing and currents are read
    try:
        steady_charge(t, into_ctl, reads - 1e-9, PERIOD, SETTLED_CHARGE)
    except WaveformError as error:
        raise BlockError(str(error)) from error
    delay, up_width, dn_width = pulse_timing(t, wave["v(ref)"], wave["v(div)"], wave["v(up)"],
                                             wave["v(dn)"], vddl / 2, reads)
    sink_cycle = LOCK_LEAD + LOCK_READ
    source, sink = pump_currents(t, into_ctl, edges[sink_cycle + 1] - ONE_SIDED,
                                 edges[sink_cycle], CURRENT_WINDOW)

    # the charge at aligned edges is the fine run's fitted one at zero skew on the pfd pins. The
    # pump run's sources are aligned, but the div_clk buffer's load puts its divided edge about
    # 5 ps late at the pins, and its charge per cycle carries that one-sided charge as well
    overrun = pump_overrun(skews, charges, source, sink, OVERRUN_TOLERANCE)
    return {"pump_up_a": source, "pump_down_a": sink, "reset_s": (up_width + dn_width) / 2,
            "pfd_delay_s": delay, **overrun, "sampler_offset_s": offset,
            "sampler_memory_s": memory}


def dac_params(corner, folder, runs, codes=DAC_CODES):
    """DAC law through the ctl of two codes, and the bias cell's op as a starting guess."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = _lines(corner, [f".param code={codes[0]}", f".csparam code_b={codes[1]}"])
    (folder / "loop.inc").write_text("\n".join(lines) + "\n")
    printed = spice.figures(runs.run("dac", BENCHES / "loop_dac.sp", folder, "dac"))
    if "ctl_low" not in printed or "ctl_high" not in printed:
        raise BlockError("the dac deck printed no ctl")
    step, offset = dac_law(codes, (printed["ctl_low"], printed["ctl_high"]))
    return {"dac_step_v": step, "dac_offset_v": offset}, bias_guess(printed)


def bias_guess(printed):
    """.nodeset lines for the bias cell's own nodes, from an operating point that converged.

    The ctl deck's operating point from a cold start fails, as the whole deck's does,
    unless the bandgap starts near its working point. At the fast corner the pump deck
    converges without it at some ctl levels and only with it at others.
    """
    nodes = {name: value for name, value in printed.items()
             if name.startswith("xbias.") and name.count(".") == 1}
    if "xbias.vbg" not in nodes:
        raise BlockError("the operating point holds no bias node")
    items = [f"v({name})={value:.6g}" for name, value in sorted(nodes.items())]
    return [".nodeset " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


# the disabled pump's starting guess, which the ctl deck's op needs at the fast corner and which
# stops it there with a pump whose output mirrors are weak, so the op is tried without it too
CTL_PUMP_GUESS = ".nodeset v(xcp.ps)={vdd-0.35} v(xcp.sd)=0.12 v(xcp.pu)={vdd-0.55} v(xcp.nu)=0.15"

# at fast a good pump needs the guess and a weak one fails with it, so both forms start at once
# there rather than the second after the first has failed, and the guess's result is taken
# where it converged, as the retry would
CTL_BOTH_FORMS = ("fast",)


def _ctl_attempt(corner, folder, lines, runs, deck="model_ctl"):
    """None when a ctl deck (the loop side's, or model_ctl_ring for the ring's) ran in folder,
    or the simulation error where it did not."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{deck}.inc").write_text("\n".join(_lines(corner, lines)) + "\n")
    try:
        runs.run("ctl", BENCHES / f"{deck}.sp", folder, deck)
    except spice.SimulationError as error:
        return error
    return None


# at the fast corner the ctl deck's op failed with both forms at one ctl level and converged 5 mV
# either side, where R, C and the node's capacitance read the same within 0.2 %
CTL_NUDGES = (0.0, -5e-3, 5e-3)


def _ctl_forms(corner, folder, band, code, level, guess, runs):
    """The ctl deck's forms that converged at level, and the last error.

    The ring's deck runs beside them at the same level, and a level where it fails has no form.
    """
    setting = f".param code={code} band={band} ctl_level={level:.6g}"
    forms = [(folder, [*guess, CTL_PUMP_GUESS, setting]),
             (folder / "without_pump_guess", [*guess, setting])]
    ring = partial(_ctl_attempt, corner, folder / "ring", [*guess, setting], runs,
                   "model_ctl_ring")
    if corner["name"] in CTL_BOTH_FORMS:
        *errors, ring_error = runs.together(
            *[partial(_ctl_attempt, corner, *form, runs) for form in forms], ring)
    else:
        first, ring_error = runs.together(partial(_ctl_attempt, corner, *forms[0], runs), ring)
        errors = [first]
        if first is not None:
            errors.append(_ctl_attempt(corner, *forms[1], runs))
    if ring_error is not None:
        return [], ring_error
    return [form for form, error in zip(forms, errors) if error is None], errors[-1]


def ctl_params(corner, folder, band, code, ctl, guess, runs):
    folder = Path(folder)
    for nudge in CTL_NUDGES:
        here = folder / f"ctl_{nudge * 1e3:+.0f}mv" if nudge else folder
        converged, error = _ctl_forms(corner, here, band, code, ctl + nudge, guess, runs)
        if converged:
            break
    else:
        raise error
    frequencies, filter_alone, loop_side = admittances(converged[0][0] / "model_ctl.txt")
    node = loop_side + ring_admittance(here / "ring" / "model_ctl_ring.txt", frequencies)
    low, high = AC_FREQUENCIES
    inside = (frequencies >= low * 0.999) & (frequencies <= high * 1.001)
    r_filter, c_filter = shunt_rc(frequencies[inside], filter_alone[inside])
    _, c_node = shunt_rc(frequencies[inside], node[inside])
    if not c_node > c_filter:
        raise BlockError("ctl holds less capacitance than the filter alone")
    return {"r_filter_ohm": r_filter, "c_filter_f": c_filter, "c_ctl_f": c_node - c_filter}


def ring_load(corner, folder, band, code, ctl, guess, runs):
    """Capacitance of the ring's fine loads on ctl at band and ctl (F), from the ring's ctl deck
    over AC_FREQUENCIES, where every frequency must give the same value within 5 %."""
    folder = Path(folder)
    for nudge in CTL_NUDGES:
        here = folder / f"ctl_{nudge * 1e3:+.0f}mv" if nudge else folder
        setting = f".param code={code} band={band} ctl_level={ctl + nudge:.6g}"
        error = _ctl_attempt(corner, here, [*guess, setting], runs, "model_ctl_ring")
        if error is None:
            break
    else:
        raise error
    path = here / "model_ctl_ring.txt"
    try:
        frequencies = np.loadtxt(path, skiprows=1, ndmin=2)[:, 0]
    except (OSError, ValueError, IndexError) as error:
        raise BlockError(f"{path}: {error}") from error
    return gate_capacitance(frequencies, ring_admittance(path, frequencies))


def gate_capacitance(frequencies, admittance):
    """Capacitance of an admittance that is a capacitor alone over AC_FREQUENCIES (F)."""
    frequencies = _finite(frequencies, "frequencies")
    low, high = AC_FREQUENCIES
    inside = (frequencies >= low * 0.999) & (frequencies <= high * 1.001)
    if np.count_nonzero(inside) < 2:
        raise BlockError("the ring's ctl deck holds fewer than two frequencies in the band")
    admittance = np.asarray(admittance, dtype=complex)[inside]
    capacitance = admittance.imag / (2 * np.pi * frequencies[inside])
    if not np.all(capacitance > 0) or np.ptp(capacitance) > 0.05 * np.mean(capacitance):
        raise BlockError(f"the ring's load on ctl is not one capacitance: {capacitance}")
    return float(np.mean(capacitance))


def divider_params(corner, folder, runs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / TARGET
    lines = _lines(corner, [f".param period={period:.6e} swing={RING_SWING}",
                            f".csparam period={period:.6e} steps={DIVIDER_STEPS} "
                            f"stop={DIVIDER_STOP:.6e}"])
    (folder / "model_divider.inc").write_text("\n".join(lines) + "\n")
    runs.run("divider", BENCHES / "model_divider.sp", folder, "model_divider")
    wave = spice.read_raw(folder / "model_divider.raw")
    t, level = wave["time"], corner["vddl"] / 2

    # every stage switches within half its input period, so its latest input crossing of
    # either sense is the one that clocked it
    stages = [crossings(t, wave["v(ck_p)"] - wave["v(ck_n)"], 0.0, "both"),
              crossings(t, wave["v(pre_p)"] - wave["v(pre_n)"], 0.0, "both"),
              crossings(t, wave["v(clk)"], level, "both")]
    divided = crossings(t, wave["v(div)"], level, "rise")
    divided = divided[divided >= DIVIDER_FROM]
    if divided.size < 2:
        raise BlockError(f"the divider gave {divided.size} divided edges after {DIVIDER_FROM} s")
    return {"divider_delay_s": chain_delay(stages + [divided], DIVIDER_SPREAD)}


def measure(corner, folder, all_bands=False, details=None):
    """LoopParams of the corner from the block runs in folder.

    details, a dict if given, receives the chosen band, the lock ctl and DAC code, and the
    seconds of ngspice spent on each block.
    """
    folder = Path(folder)
    runs = Runs(MODEL_JOBS)
    ring = Ring(corner, folder / "ring", runs)
    try:
        # the divider runs beside both stages, since the pump and sampler runs are the longest chain
        divider = runs.start(divider_params, corner, folder / "divider", runs)
        (band, values), (dac, guess) = runs.together(
            partial(ring_params, ring, all_bands), partial(dac_params, corner, folder / "dac", runs))
        ctl = lock_ctl({"level": values["ln_f_band"][band], "ln_slope": values["ln_slope"],
                        "ln_curve": values["ln_curve"]})
        values.update(dac)
        code = int(np.clip(round((ctl - values["dac_offset_v"]) / values["dac_step_v"]), 0, 1023))
        ctl = float(np.clip(ctl, 0.25, 0.85))
        node, pump = runs.together(
            partial(ctl_params, corner, folder / "ctl", band, code, ctl, guess, runs),
            partial(pump_params, corner, folder, ctl, runs, guess))
        values.update(node)
        values.update(pump)
        values.update(*runs.results(divider))
    finally:
        runs.join()
    if details is not None:
        details.update(band=band, ctl=ctl, code=code, seconds=dict(sorted(runs.seconds.items())))
    return LoopParams(corner=corner["name"], reference_hz=REFERENCE, n=N, ctl_mid=MID_CTL,
                      **values)


# the dac law around the lock code: a frequency step of 8e-4 moves the code by about 2.5, and the
# law through codes 4 either side holds the dac's error at the lock point, which the two distant
# codes of the model bench's law miss by up to half an LSB
LOCAL_DAC_SPAN = 4


def loop_side(corner, folder, band, code, ctl):
    """Parameters of the loop side at the lock point, for the model against the settling run:
    the pump, pfd and sampler at ctl, the filter and the ctl node, and the dac law around code.

    The ring and divider of the settling run are its fitted law, which the caller supplies, so
    they are not measured here. Returns the values and the seconds of each block.
    """
    folder = Path(folder)
    runs = Runs()
    low, high = max(code - LOCAL_DAC_SPAN, 0), min(code + LOCAL_DAC_SPAN, 1023)
    try:
        dac, guess = dac_params(corner, folder / "dac", runs, (low, high))
        node, pump = runs.together(
            partial(ctl_params, corner, folder / "ctl", band, code, ctl, guess, runs),
            partial(pump_params, corner, folder, ctl, runs, guess))
    finally:
        runs.join()
    return {**dac, **node, **pump}, dict(sorted(runs.seconds.items()))

