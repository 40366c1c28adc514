import math
from dataclasses import replace

import numpy as np

from model.integral import dac_code, dac_ctl, dac_current
from model.loop import ClosedLoop, LoopState, simulate
from model.pump import ControlNode
from model.ring import Ring

# lock
LOCK_BOUND_S = 10e-12
LOCK_CYCLES = 32
LOCK_RUN_CYCLES = 1000
START_PHASES = 36
SETTLE_CYCLES = 1000

# reference steps, both in one run from a locked state, several times the tracking limit cycle
# so that where the loop stands in that cycle at the step moves the responses little. A larger
# frequency step leaves the slow corner outside the lock bound at the end of its window
PHASE_STEP_S = 60e-12
FREQUENCY_STEP = 8e-4
PHASE_STEP_EDGE = 8
PHASE_WINDOW = 16
FREQUENCY_STEP_EDGE = 40
FREQUENCY_WINDOW = 80
STEP_RUN_EDGES = FREQUENCY_STEP_EDGE + FREQUENCY_WINDOW

# acquisition from a preset phase error, against the settling run
ACQUISITION_CYCLES = 100

# temperature ramp after lock
RAMP_K_PER_CYCLE = 1e-3
RAMP_LIMIT_K = 100.0
RAMP_CHUNK = 250


def target_hz(params):
    return params.n * params.reference_hz


def lock_point(params):
    """Band whose lock point needs the code nearest mid-scale, with that ctl and code."""
    ring = Ring(params)
    best = None
    for band, value in enumerate(params.ln_f_band):
        if not math.isfinite(value):
            continue
        try:
            ctl = ring.ctl_for(band, target_hz(params))
        except ValueError:
            continue
        code = (ctl - params.dac_offset_v) / params.dac_step_v
        if 0 <= code <= 1023 and (best is None or abs(code - 512) < abs(best[2] - 512)):
            best = (band, ctl, code)
    if best is None:
        raise ValueError("no band reaches the target frequency inside the DAC range")
    band, ctl, _ = best
    return band, ctl, dac_code(params, ctl)


def half_band(params, band, ctl):
    """Half the larger fractional step to a neighbouring band at the lock point."""
    ring = Ring(params)
    own = float(ring.frequency(band, ctl))
    steps = []
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour < len(params.ln_f_band) and math.isfinite(params.ln_f_band[neighbour]):
            steps.append(abs(float(ring.frequency(neighbour, ctl)) / own - 1))
    if not steps:
        raise ValueError(f"band {band} has no neighbour to set the frequency error")
    return max(steps) / 2


def preset(params, band, error):
    """DAC code whose settled ctl runs the band at the target times (1 + error)."""
    ctl = Ring(params).ctl_for(band, target_hz(params) * (1 + error))
    return dac_code(params, ctl)


def start_phases(params, count=START_PHASES):
    period = 1 / params.reference_hz
    return [((i + 0.5) / count - 0.5) * period for i in range(count)]


def lock_edge(phase_error_s, bound=LOCK_BOUND_S, cycles=LOCK_CYCLES):
    """First reference edge from which the error stays within bound to the end of the run.

    The loop settles where the sampler's decision changes, so callers give the error less the
    sampler offset.

    None when that leaves fewer than cycles edges, or the run never settles.
    """
    errors = np.asarray(phase_error_s, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("a lock needs a run of phase errors")
    outside = np.flatnonzero(~(np.abs(errors) <= bound))
    edge = int(outside[-1]) + 1 if outside.size else 0
    return edge if errors.size - edge >= cycles else None


def lock_times(params, cycles=LOCK_RUN_CYCLES, phases=START_PHASES):
    """Lock time (s) of every start: both signs of half a band, every start phase."""
    band, ctl, _ = lock_point(params)
    error = half_band(params, band, ctl)
    period = 1 / params.reference_hz
    found = {}
    for sign in (1, -1):
        code = preset(params, band, sign * error)
        for phase in start_phases(params, phases):
            trace = simulate(params, band, code, start_phase_s=phase, cycles=cycles)
            edge = lock_edge(trace.phase_error_s - params.sampler_offset_s)
            found[(sign, phase)] = math.inf if edge is None else edge * period
    return found


def lock_time(params, cycles=LOCK_RUN_CYCLES, phases=START_PHASES):
    """Worst lock time (s) from the preset band with half a band of error."""
    return max(lock_times(params, cycles, phases).values())


def settled(params, cycles=SETTLE_CYCLES):
    """Closed loop and its trace after a run from the lock point."""
    band, ctl, code = lock_point(params)
    loop = ClosedLoop(params, LoopState(band=band, code=code, ctl=dac_ctl(params, code),
                                        accumulator=code << 6))
    trace = loop.run(cycles)
    if lock_edge(trace.phase_error_s - params.sampler_offset_s) is None or loop.path.gear != 7:
        raise RuntimeError("the loop does not reach tracking from its own lock point")
    return loop, trace


def locked_state(params, cycles=SETTLE_CYCLES):
    """State after a run from the lock point, the integral path in tracking."""
    loop, _ = settled(params, cycles)
    return loop.state()


def limit_cycle(trace):
    """Mean and rms of the phase error (s) over the second half of a settling run."""
    tail = np.asarray(trace.phase_error_s)[len(trace.phase_error_s) // 2:]
    return float(np.mean(tail)), float(np.std(tail))


def reference_edges(params, count=STEP_RUN_EDGES):
    """Reference edge times of the step run, edge 0 at the start.

    Edges from PHASE_STEP_EDGE on come PHASE_STEP_S late, and from FREQUENCY_STEP_EDGE on
    the reference runs FREQUENCY_STEP faster.
    """
    period = 1 / params.reference_hz
    k = np.arange(count)
    edges = k * period + np.where(k >= PHASE_STEP_EDGE, PHASE_STEP_S, 0.0)
    faster = k > FREQUENCY_STEP_EDGE
    edges[faster] -= (k[faster] - FREQUENCY_STEP_EDGE) * period * (1 - 1 / (1 + FREQUENCY_STEP))
    return edges


def step_run(params, state):
    """Phase error at every reference edge of the step run from state."""
    edges = reference_edges(params, STEP_RUN_EDGES + 1)
    loop = ClosedLoop(params, state, primed=True)
    return loop.run(STEP_RUN_EDGES, periods=np.diff(edges)).phase_error_s


def phase_step_response(params, state):
    """Phase error (s) per reference cycle over PHASE_WINDOW from the phase step."""
    return step_run(params, state)[PHASE_STEP_EDGE:PHASE_STEP_EDGE + PHASE_WINDOW]


def frequency_step_response(params, state):
    """Phase error (s) per reference cycle over FREQUENCY_WINDOW from the frequency step."""
    return step_run(params, state)[FREQUENCY_STEP_EDGE:STEP_RUN_EDGES]


def acquisition_start(params, state, ctl, error_s, lead_s):
    """State at the first reference edge after close, lead_s after it.

    At close the divided clock is error_s late on the reference and ctl stands at ctl. No edge
    comes before the first reference edge, so ctl relaxes towards the DAC's level and the ring
    runs free from it, and its phase gained over n times the reference moves the divided edge.
    The integral path, code and decision come from state.
    """
    if not 0 < lead_s < 1 / params.reference_hz:
        raise ValueError("the first reference edge must come within a period after close")
    node = ControlNode(params)
    current = dac_current(params, state.code)
    target = params.n * params.reference_hz
    gained = Ring(params).advance(state.band, node, ctl, current, lead_s)
    moved = (gained - target * lead_s) / target
    return replace(state, ctl=float(node.voltage(ctl, current, lead_s)),
                   phase_error_s=error_s - moved)


def acquisition_run(params, state, periods):
    """Phase error at each reference edge from state, the integral path not yet primed, as after
    close. periods gives the reference period after each edge."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or periods.size == 0 or not np.all(periods > 0):
        raise ValueError("an acquisition run needs one positive period for each edge")
    loop = ClosedLoop(params, state)
    return loop.run(periods.size, periods=periods).phase_error_s


def drift_run(params, state, direction, rate=RAMP_K_PER_CYCLE, limit=RAMP_LIMIT_K):
    """Temperature rise (direction 1) or fall (-1) after lock at which the DAC reaches a
    rail or the phase error leaves the lock bound."""
    loop = ClosedLoop(params, state, primed=True)
    kelvin = 0.0
    while abs(kelvin) < limit:
        ramp = kelvin + direction * rate * np.arange(1, RAMP_CHUNK + 1)
        trace = loop.run(RAMP_CHUNK, kelvin=ramp)
        lost = (trace.rail_low > 0) | (trace.rail_high > 0) | \
            ~(np.abs(trace.phase_error_s - params.sampler_offset_s) <= LOCK_BOUND_S)
        if lost.any():
            return abs(float(ramp[np.flatnonzero(lost)[0]]))
        kelvin = float(ramp[-1])
    return limit


def drift_limits(params, state=None):
    """Rise and fall of temperature (K) that lock tolerates."""
    state = locked_state(params) if state is None else state
    return drift_run(params, state, 1), drift_run(params, state, -1)


def drift_tolerance_k(params, state=None):
    return min(drift_limits(params, state))


def response_error_pct(model, measured):
    """RMS difference of two step responses over the window, in percent of the measured RMS."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape or model.size < 2:
        raise ValueError("the responses must be equal-length lists of two or more values")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ValueError("a response holds a value that is not a number")
    size = float(np.sqrt(np.mean(measured ** 2)))
    if size == 0.0:
        raise ValueError("the measured response is zero")
    return 100.0 * float(np.sqrt(np.mean((model - measured) ** 2))) / size