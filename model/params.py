import json
import math
from dataclasses import asdict, dataclass, field, fields


def _bands():
    return [math.nan] * 16


@dataclass
class LoopParams:
    corner: str = "typical"
    reference_hz: float = 100e6
    n: int = 32

    # ring: ln f = ln_f_band[band] + ln_slope (ctl - ctl_mid) + ln_curve (ctl - ctl_mid)^2
    ctl_mid: float = 0.55
    ln_f_band: list = field(default_factory=_bands)
    ln_slope: float = -0.42 / 0.55
    ln_curve: float = 0.0
    drift_per_kelvin: float = -0.003

    # proportional path
    pump_up_a: float = 50e-6
    pump_down_a: float = 50e-6
    pump_net_charge_c: float = 0.0
    reset_s: float = 150e-12

    # the one-sided pump time outlasts the skew by limit tanh(gain |skew| / limit), up when the
    # divided edge comes first and down when the reference edge does
    pump_up_overrun_s: float = 0.0
    pump_up_overrun_gain: float = 0.0
    pump_down_overrun_s: float = 0.0
    pump_down_overrun_gain: float = 0.0

    # ctl node: r_filter to ground, shunted by c_filter and c_ctl
    r_filter_ohm: float = 12e3
    c_filter_f: float = 0.66e-12
    c_ctl_f: float = 0.0

    # dac: ctl settles at dac_offset_v + dac_step_v * code through r_filter
    dac_offset_v: float = 0.25
    dac_step_v: float = 0.6 / 1024

    # integral path in tracking, and the reference side, which is not simulated
    tracking_step_lsb: float = 1 / 32
    reference_floor_dbc_hz: float = -105.0

    # sampler, its threshold after a 1 less that after a 0, and delays
    sampler_offset_s: float = 0.0
    sampler_memory_s: float = 0.0
    divider_delay_s: float = 0.0
    pfd_delay_s: float = 0.0

    def dump(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ValueError(f"unknown loop parameters: {sorted(unknown)}")
        return cls(**data)
