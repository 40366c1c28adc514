import bisect
import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from model.integral import IntegralPath, dac_current, dac_ctl, sampler_decision
from model.pump import ControlNode, PhaseDetector, pump_current
from model.ring import Ring


@dataclass
class CycleResult:
    div_edges: list
    bb: int
    ctl: float
    frequency_hz: float
    phase_error_s: float


class Loop:
    """The analog loop over one reference period at a time.

    Time 0 of a cycle is its reference edge. The band and DAC code are held for the period, the
    ctl node is solved exactly between events and the ring phase is integrated over it.
    """

    def __init__(self, params):
        self.params = params
        self.ring = Ring(params)
        self.node = ControlNode(params)
        self.pfd = PhaseDetector(params)
        self.period = 1.0 / params.reference_hz
        if params.reset_s <= 0:
            raise ValueError("the PFD needs a reset pulse longer than zero")
        for limit, gain in ((params.pump_up_overrun_s, params.pump_up_overrun_gain),
                            (params.pump_down_overrun_s, params.pump_down_overrun_gain)):
            if not (0 <= limit < params.reset_s and gain >= 0):
                raise ValueError("a pump overrun must lie within the reset pulse, with a gain of "
                                 "zero or more")
        self.kelvin = 0.0
        self.time = None

    def reset(self, band, code, ctl=None, phase_error_s=0.0, pump_enabled=True, previous=None):
        """Start with the divided edge phase_error_s after the next reference edge.

        A late edge is placed from the frequency at the preset ctl, so the pump pulse that the
        reference edge starts brings it in earlier, as in the circuit. An early edge is replayed
        from its own time, so its pump pulse before the reference edge counts. previous is the
        sampler's output before that edge, None where it has none.
        """
        p = self.params
        if abs(phase_error_s) >= self.period / 2:
            raise ValueError("the start phase error must lie within half a reference period")
        self.ctl = dac_ctl(p, code) if ctl is None else float(ctl)
        self.pfd.clear()
        self.pending = []
        self.edges = deque(maxlen=8)
        self.band = band

        frequency = float(self.ring.frequency(band, self.ctl, self.kelvin))
        raw = phase_error_s - p.divider_delay_s
        if raw >= 0:
            self.time = 0.0
            self.phase = p.n - frequency * raw
            if self.phase < 0:
                raise ValueError("the start phase error is longer than a divided period")
        else:
            self.time = raw
            self.phase = 0.0
            bisect.insort(self.pending, phase_error_s)
            self._run(0.0, band, dac_current(p, code), pump_enabled, True)
        self.time = 0.0
        self.skew = phase_error_s
        self.bb = sampler_decision(phase_error_s, p.sampler_offset_s, p.sampler_memory_s, previous)

    def _fire(self, t, fired):
        while True:
            if self.pending and self.pending[0] <= t:
                edge = self.pending.pop(0)
                self.edges.append(edge)
                fired.append(edge)
                self.pfd.divided_edge(edge)
            elif self.pfd.next_event() <= t:
                self.pfd.fire(t)
            else:
                return

    def _run(self, stop, band, dac, pump_enabled, ring_enabled):
        """Integrate from self.time to stop; returns ring cycles gained and divided edges."""
        p = self.params
        t = self.time
        gained = 0.0
        fired = []
        while True:
            self._fire(t, fired)
            horizon = min(stop, self.pfd.next_event(),
                          self.pending[0] if self.pending else math.inf)
            current = dac + pump_current(p, self.pfd.up, self.pfd.down, pump_enabled)
            duration = horizon - t

            # ring phase over the segment, a divided edge where it reaches n cycles
            if ring_enabled:
                need = p.n - self.phase
                if need <= 0:
                    hit = 0.0
                    need = 0.0
                else:
                    hit = self.ring.crossing(band, self.node, self.ctl, current, duration, need,
                                             self.kelvin)
                if hit is not None:
                    self.ctl = float(self.node.voltage(self.ctl, current, hit))
                    t += hit
                    gained += need
                    self.phase = 0.0
                    bisect.insort(self.pending, t + p.divider_delay_s)
                    continue
                advanced = self.ring.advance(band, self.node, self.ctl, current, duration,
                                             self.kelvin)
                self.phase += advanced
                gained += advanced

            self.ctl = float(self.node.voltage(self.ctl, current, duration))
            t = horizon
            if t >= stop:
                break
        self.time = stop
        return gained, fired

    def cycle(self, band, code, pump_enabled, ring_enabled=True, reference_present=True,
              period_s=None):
        """Advance one reference period with band and code held.

        bb is the sampler's decision at the next reference edge. The logic's flop samples the
        sampler one edge later, because the decision settles after the edge that makes it.
        """
        if self.time is None:
            raise RuntimeError("reset the loop before the first cycle")
        p = self.params
        period = self.period if period_s is None else float(period_s)
        start = self.time
        stop = start + period
        start_phase = self.phase
        start_frequency = float(self.ring.frequency(band, self.ctl, self.kelvin))

        if reference_present:
            self.pfd.reference_edge(start)
        gained, fired = self._run(stop, band, dac_current(p, code), pump_enabled, ring_enabled)
        self.band = band

        # sampler decision at the next reference edge
        if self.pfd.divided_set is not None and self.pfd.reference_set is None:
            skew = self.pfd.divided_set - stop
        elif self.pending:
            skew = self.pending[0] - stop
        elif ring_enabled:
            frequency = float(self.ring.frequency(band, self.ctl, self.kelvin))
            skew = (p.n - self.phase) / frequency + p.divider_delay_s
        else:
            skew = math.inf
        self.skew = skew
        self.bb = sampler_decision(skew, p.sampler_offset_s, p.sampler_memory_s, self.bb)

        return CycleResult(div_edges=[e - start for e in fired], bb=self.bb, ctl=self.ctl,
                           frequency_hz=gained / period,
                           phase_error_s=self._phase_error(start, period, start_phase,
                                                           start_frequency))

    def _phase_error(self, reference, period, start_phase, frequency):
        """Divided edge nearest the reference edge, minus that edge."""
        near = [e - reference for e in self.edges if abs(e - reference) < period / 2]
        if near:
            return min(near, key=abs)
        delay = self.params.divider_delay_s
        later = (self.params.n - start_phase) / frequency + delay
        earlier = -start_phase / frequency + delay
        return min(later, earlier, key=abs)


@dataclass
class Trace:
    """Per reference edge k: phase error at edge k, code and gear driven after it, ctl and the
    sampler decision at edge k + 1."""

    time_s: np.ndarray
    phase_error_s: np.ndarray
    code: np.ndarray
    gear: np.ndarray
    accumulator: np.ndarray
    rail_low: np.ndarray
    rail_high: np.ndarray
    ctl: np.ndarray
    bb: np.ndarray
    frequency_hz: np.ndarray


@dataclass
class LoopState:
    """A closed-loop state at a reference edge, the accumulator in 10.6 fixed point.

    bb is the sampler decision of the edge before, which the logic takes at this edge. None
    stands for the decision that phase_error_s gives.
    """

    band: int
    code: int
    ctl: float
    accumulator: int
    residue: int = 0
    gear: int = 0
    last_bb: int = 0
    phase_error_s: float = 0.0
    bb: int = None


class ClosedLoop:
    """Loop and integral-path replica, the logic clocked by every reference edge."""

    def __init__(self, params, state, primed=False):
        self.params = params
        self.loop = Loop(params)
        self.loop.reset(state.band, state.code, state.ctl, state.phase_error_s, previous=state.bb)
        self.band = state.band
        self.path = IntegralPath(accumulator=state.accumulator, residue=state.residue,
                                 last_bb=state.last_bb, primed=primed, gear=state.gear,
                                 code=state.code)
        self.made = self.loop.bb
        self.sampled = self.loop.bb if state.bb is None else state.bb
        self.time = 0.0

    def state(self):
        """State at the next reference edge, its phase error from the divided edge due there."""
        path = self.path
        return LoopState(band=self.band, code=path.code, ctl=self.loop.ctl,
                         accumulator=path.accumulator, residue=path.residue, gear=path.gear,
                         last_bb=path.last_bb, phase_error_s=self.loop.skew, bb=self.sampled)

    def run(self, cycles, periods=None, kelvin=None, hold=False, pump_enabled=True):
        """Run cycles reference periods; periods and kelvin give one value a cycle."""
        rows = {name: np.empty(cycles) for name in Trace.__dataclass_fields__}
        for k in range(cycles):
            if kelvin is not None:
                self.loop.kelvin = float(kelvin[k])
            path = self.path.clock(self.sampled, run=True, hold=hold)
            result = self.loop.cycle(self.band, path.code, pump_enabled,
                                     period_s=None if periods is None else periods[k])
            rows["time_s"][k] = self.time
            rows["phase_error_s"][k] = result.phase_error_s
            rows["code"][k] = path.code
            rows["gear"][k] = path.gear
            rows["accumulator"][k] = path.accumulator
            rows["rail_low"][k] = path.rail_low
            rows["rail_high"][k] = path.rail_high
            rows["ctl"][k] = result.ctl
            rows["bb"][k] = result.bb
            rows["frequency_hz"][k] = result.frequency_hz
            self.sampled, self.made = self.made, result.bb
            self.time += self.loop.period if periods is None else periods[k]
        return Trace(**rows)


def simulate(params, band, code, start_phase_s=0.0, cycles=1000, ctl=None, accumulator=None,
             gear=0, periods=None, kelvin=None):
    """Closed loop from a preset band, code and ctl, the integral path at gear after a restart.

    ctl None is the DAC's settled value, accumulator None is the code with a zero fraction.
    """
    state = LoopState(band=band, code=code,
                      ctl=dac_ctl(params, code) if ctl is None else ctl,
                      accumulator=(code << 6) if accumulator is None else accumulator,
                      gear=gear, phase_error_s=start_phase_s)
    return ClosedLoop(params, state).run(cycles, periods=periods, kelvin=kelvin)
