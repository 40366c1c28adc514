from dataclasses import dataclass

# logic/integral_path.sv, 10.6 fixed point
TOP = 0xFFC0
MID_CODE = 0x8000
TRACK_GEAR = 7
ACQUIRE_STEP = 256
FRACTION_BITS = 6


def dac_ctl(params, code):
    """ctl that the DAC settles to through r_filter."""
    return params.dac_offset_v + params.dac_step_v * code


def dac_current(params, code):
    return dac_ctl(params, code) / params.r_filter_ohm


def dac_code(params, ctl):
    """Nearest DAC code to a ctl voltage, within 0 to 1023."""
    return int(min(max(round((ctl - params.dac_offset_v) / params.dac_step_v), 0), 1023))


def sampler_decision(skew, offset, memory=0.0, previous=None):
    """1 when the divided edge comes before the reference edge (skew = divided - reference).

    The threshold lies memory / 2 above the offset after a 1 and as far below it after a 0, so
    the latch tends to repeat its last decision.
    """
    if previous is not None:
        offset += memory / 2 if previous else -memory / 2
    return int(skew < offset)


@dataclass
class IntegralPath:
    """Cycle-exact replica of integral_path, clocked once per reference edge."""

    accumulator: int = MID_CODE
    residue: int = 0
    last_bb: int = 0
    primed: bool = False
    gear: int = 0
    tracking: bool = False
    rail_low: bool = False
    rail_high: bool = False
    code: int = MID_CODE >> FRACTION_BITS
    therm: int = 0x00FF
    bin: int = 0

    def clock(self, bb, run=True, hold=False, restart=False, load=False, load_code=0,
              open_loop=False, open_code=0):
        bb = int(bb)
        if bb not in (0, 1):
            raise ValueError(f"bb must be 0 or 1, not {bb}")
        accumulator = self.accumulator
        integrate = run and not hold
        reversal = integrate and self.primed and bb != self.last_bb

        # saturating update, hold wins over load
        step = ACQUIRE_STEP >> self.gear
        raised = min(accumulator + step, TOP)
        lowered = max(accumulator - step, 0)
        following = accumulator
        if hold:
            following = accumulator
        elif load:
            following = (load_code & 0x3FF) << FRACTION_BITS
        elif run:
            following = raised if bb else lowered

        gear = self.gear
        if restart:
            gear = 0
        elif reversal and gear != TRACK_GEAR:
            gear += 1

        # first-order modulator on the fraction, from the accumulator before the update
        total = self.residue + (accumulator & 0x3F)
        modulated = ((accumulator >> FRACTION_BITS) + (total >> FRACTION_BITS)) & 0x3FF
        code = (open_code & 0x3FF) if open_loop else modulated

        self.accumulator = following
        self.residue = total & 0x3F
        self.last_bb = bb
        self.primed = integrate and not restart
        self.gear = gear
        self.tracking = gear == TRACK_GEAR
        self.rail_low = following == 0
        self.rail_high = following == TOP
        self.code = code
        self.therm = sum(1 << i for i in range(15) if i < code >> FRACTION_BITS)
        self.bin = code & 0x3F
        return self
