import heapq
import math

import numpy as np


class ControlNode:
    """ctl: r_filter to ground shunted by c_filter and c_ctl, driven by a current."""

    def __init__(self, params):
        self.resistance = params.r_filter_ohm
        self.capacitance = params.c_filter_f + params.c_ctl_f
        if not self.resistance > 0 or self.capacitance < 0:
            raise ValueError("the ctl node needs a positive resistance and no negative capacitance")
        self.tau = self.resistance * self.capacitance

    def settled(self, current):
        return self.resistance * current

    def voltage(self, start, current, t):
        """Exact node voltage t after start with a constant current."""
        final = self.resistance * current
        if self.tau == 0.0:
            return final + 0.0 * np.asarray(t, dtype=float)
        return final + (start - final) * np.exp(-np.asarray(t, dtype=float) / self.tau)


class PhaseDetector:
    """Three-state PFD: a reference flop (up), a divider flop (dn) and a reset.

    Each flop is set by its input edge and its output follows after pfd_delay_s. Once both
    outputs are high they stay high for reset_s and then clear together, except that the output
    of the flop set later clears overrun(skew) early. An edge that reaches a flop already set is
    lost, as in the circuit.
    """

    def __init__(self, params):
        self.params = params
        self.delay = params.pfd_delay_s
        self.reset_time = params.reset_s
        self.clear()

    def clear(self):
        self.reference_set = None
        self.divided_set = None
        self.up = False
        self.down = False
        self.events = []

    def reference_edge(self, t):
        if self.reference_set is None:
            self.reference_set = t
            heapq.heappush(self.events, (t + self.delay, "up"))
            self._arm()

    def divided_edge(self, t):
        if self.divided_set is None:
            self.divided_set = t
            heapq.heappush(self.events, (t + self.delay, "down"))
            self._arm()

    def _arm(self):
        if self.reference_set is not None and self.divided_set is not None:
            end = max(self.reference_set, self.divided_set) + self.delay + self.reset_time
            skew = self.divided_set - self.reference_set
            if skew > 0:
                heapq.heappush(self.events, (end - overrun(self.params, skew), "down off"))
            elif skew < 0:
                heapq.heappush(self.events, (end - overrun(self.params, skew), "up off"))
            heapq.heappush(self.events, (end, "clear"))

    def next_event(self):
        return self.events[0][0] if self.events else math.inf

    def fire(self, t):
        """Apply every output event up to t."""
        while self.events and self.events[0][0] <= t:
            _, kind = heapq.heappop(self.events)
            if kind == "up":
                self.up = True
            elif kind == "down":
                self.down = True
            elif kind == "up off":
                self.up = False
            elif kind == "down off":
                self.down = False
            else:
                self.up = self.down = False
                self.reference_set = self.divided_set = None


def overrun(params, skew):
    """Time by which the one-sided pump current outlasts the skew (divided minus reference).

    The later flop's output clears early, by gain |skew| at small skews and by at most the
    limit, so the pump runs one-sided for |skew| plus this time.
    """
    if skew < 0:
        limit, gain = params.pump_up_overrun_s, params.pump_up_overrun_gain
    else:
        limit, gain = params.pump_down_overrun_s, params.pump_down_overrun_gain
    if limit == 0.0:
        return 0.0
    return limit * math.tanh(gain * abs(skew) / limit)


def skew_current(params):
    """Charge per second of skew at small skews, the mean of the two senses."""
    up = params.pump_up_a * (1 + params.pump_up_overrun_gain)
    down = params.pump_down_a * (1 + params.pump_down_overrun_gain)
    return (up + down) / 2


def pump_current(params, up, down, enabled):
    """Current into ctl for the PFD outputs.

    The PFD's up (reference first) drives the pump's sink and dn its source, because the ring
    slows as ctl rises. While both are high the pump delivers its measured net charge per cycle,
    spread over the reset pulse, in place of the difference of the two currents.
    """
    if not enabled:
        return 0.0
    if up and down:
        return params.pump_net_charge_c / params.reset_s
    if down:
        return params.pump_up_a
    if up:
        return -params.pump_down_a
    return 0.0
