import json
import math
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.loop import Loop  # noqa: E402
from model.params import LoopParams  # noqa: E402

PERIOD_PS = 10_000
FALL_PS = 5_000
SAMPLER_DELAY_PS = 50
OUTPUTS = ("band", "therm", "bin", "p", "s", "cp_en", "en_bias", "en_ring", "locked", "lost", "cal_fail",
           "reg_rdata")

CONTROL, DIVIDER, BAND, DAC_HIGH, DAC_LOW, STATUS, STATE = range(7)
COUNT_HIGH, COUNT_LOW, CODE_HIGH, CODE_LOW, GEAR = range(7, 12)

HOLD, BYPASS, OPEN_LOOP, RELOCK, START = (1 << bit for bit in range(5))
LOCKED_BIT, LOST_BIT, CAL_FAIL_BIT = 1, 2, 4

# Band table used while model/corners/<corner>.json is missing. Band 0 and band 15 at mid-code
# (ctl 0.55 V) in GHz come from the ring bench's ends of range at each corner, carried to mid-code
# along ln_slope, and the bands between follow f0 / (1 + k band), as a bank on a fixed node does.
STATED_BANDS_GHZ = {"typical": (4.90, 1.53), "slow": (2.93, 0.91), "fast": (7.95, 2.61)}

# return of the bias outputs after en_bias low at fast, from the bias testbench (make bias-return)
BIAS_RETURNS = ROOT / "tests" / "cases" / "bias_return_fast.json"
FAST_LAW = ROOT / "tests" / "cases" / "loop_params_fast.json"

CLOSE_LIMIT = 2500
LOCK_LIMIT = 3000


def corner_params(corner):
    path = ROOT / "model" / "corners" / f"{corner}.json"
    if path.exists():
        return LoopParams.load(path), str(path.relative_to(ROOT))
    top, bottom = STATED_BANDS_GHZ[corner]
    k = (top / bottom - 1) / 15
    bands = [math.log(top * 1e9 / (1 + k * band)) for band in range(16)]
    return LoopParams(corner=corner, ln_f_band=bands), "stated band table"


def bias_returns():
    """en_bias low and the return of the slowest bias output after it, in ps, from the bias bench."""
    record = json.loads(BIAS_RETURNS.read_text())
    if record.get("corner") != "fast" or not record.get("returns"):
        raise ValueError(f"{BIAS_RETURNS} holds no returns at fast")
    return [(round(row["low_s"] * 1e12), round(row["current_return_s"] * 1e12))
            for row in record["returns"]]


def shift_ring(params, ratio):
    params.ln_f_band = [value + math.log(ratio) for value in params.ln_f_band]


def mid_code_count(params, band, n):
    """div_clk count over a 256-cycle search window at mid-code."""
    volts = params.dac_offset_v + params.dac_step_v * 512 - params.ctl_mid
    frequency = math.exp(params.ln_f_band[band] + params.ln_slope * volts + params.ln_curve * volts ** 2)
    return 256 * frequency / (n * params.reference_hz)


def acceptable_bands(params, n):
    """Bands whose mid-code count is within two of the nearest to 256."""
    errors = [abs(mid_code_count(params, band, n) - 256) for band in range(16)]
    return [band for band in range(16) if errors[band] <= min(errors) + 2]


def dac_code(therm, bin_):
    ones = bin(therm).count("1")
    if therm != (1 << ones) - 1:
        raise ValueError(f"thermometer code {therm:015b} is not contiguous")
    return ones * 64 + bin_


class Case:
    def __init__(self, name):
        self.name = name
        self.passed = 0
        self.failed = 0
        print(f"case {name} begins", flush=True)

    def check(self, ok, text):
        if ok:
            self.passed += 1
            print(f"pass {self.name}: {text}", flush=True)
        else:
            self.failed += 1
            print(f"fail {self.name}: {text}", flush=True)
        return ok

    def note(self, text):
        print(f"note {self.name}: {text}", flush=True)

    def end(self, unknown):
        print(f"case {self.name} ends, unknown outputs {unknown}", flush=True)
        assert self.failed == 0, f"{self.failed} checks failed"


class Snapshot:
    """Outputs after a rising reference edge; an unknown output keeps its last known value."""

    def __init__(self, dut, previous):
        self.known = True
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if value.is_resolvable:
                setattr(self, name, int(value))
            else:
                setattr(self, name, getattr(previous, name, 0))
                self.known = False
        self.code = dac_code(self.therm, self.bin)


class Harness:
    """Closes pll_ctrl around the loop model, one reference period per step."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.loop = Loop(params)
        self.reference_present = True
        self.pending = []
        self.bb = 0
        self.out = None
        self.result = None
        self.unknown = 0
        self.fastest = 0.0
        self.now = None
        self.returns = None
        self.bias_fell = None
        self.ring_ready = 0
        self.bias_low = None
        self.bias_hold = None

    async def start(self):
        dut = self.dut
        self.now = round(get_sim_time("ps"))
        for handle in (dut.ref_clk, dut.div_clk, dut.bb, dut.rst_n, dut.reg_we, dut.reg_addr, dut.reg_wdata):
            handle.value = 0
        await self.wait_until(self.now + PERIOD_PS - self.now % PERIOD_PS)
        self.loop.reset(8, 512)

    async def wait_until(self, time):
        if time > self.now:
            await Timer(time - self.now, unit="ps")
            self.now = time

    async def step(self, bus=None, reset=None):
        """One reference period from its rising edge; bus (address, data, write) and reset change at
        the falling edge."""
        dut = self.dut
        start = self.now
        present = self.reference_present
        if present:
            dut.ref_clk.value = 1
        await ReadOnly()
        out = Snapshot(dut, self.out)
        was_on = bool(self.out and self.out.en_bias)
        self.out = out
        self.unknown += not out.known

        # with returns given, the ring's tails stay off after en_bias rises for the bias return of the
        # nearest measured low
        if self.returns is not None and was_on and not out.en_bias:
            self.bias_fell = start
        if self.returns is not None and self.bias_fell is not None and out.en_bias and not was_on:
            self.bias_low = start - self.bias_fell
            self.bias_hold = min(self.returns, key=lambda row: abs(math.log(row[0] / self.bias_low)))[1]
            self.ring_ready = start + self.bias_hold
            self.bias_fell = None
        biased = start >= self.ring_ready

        self.params.n = 4 * out.p + out.s
        result = self.loop.cycle(out.band, out.code, bool(out.cp_en),
                                 ring_enabled=bool(out.en_ring) and biased, reference_present=present)
        self.result = result
        self.fastest = max(self.fastest, result.frequency_hz)

        # events of this period
        fall = start + FALL_PS
        events = list(self.pending)
        if present:
            events.append((start + SAMPLER_DELAY_PS, dut.bb, self.bb))
            events.append((fall, dut.ref_clk, 0))
        if bus is None:
            events.append((fall, dut.reg_we, 0))
        else:
            events += [(fall, dut.reg_addr, bus[0]), (fall, dut.reg_wdata, bus[1]), (fall, dut.reg_we, bus[2])]
        if reset is not None:
            events.append((fall, dut.rst_n, reset))
        if result.div_edges:
            # an edge still in the divider's delay can leave after the ring has stopped
            frequency = result.frequency_hz or self.params.n * self.params.reference_hz
            half = round(0.5e12 * self.params.n / frequency)
            for edge in result.div_edges:
                rise = start + max(1, round(edge * 1e12))
                events += [(rise, dut.div_clk, 1), (rise + half, dut.div_clk, 0)]
        self.bb = result.bb

        # a divided edge that lands on a reference edge moves by 1 ps, away from the bench's writes
        end = start + PERIOD_PS
        self.pending = []
        for time, handle, value in sorted(events, key=lambda event: event[0]):
            if time % PERIOD_PS == 0:
                time += 1
            if time >= end:
                self.pending.append((time, handle, value))
            else:
                await self.wait_until(time)
                handle.value = value
        await self.wait_until(end)
        return out

    async def cycles(self, count):
        for _ in range(count):
            await self.step()
        return self.out

    async def until(self, predicate, limit):
        """Steps until predicate(snapshot) holds, returning the steps taken, or None after limit."""
        for taken in range(limit):
            out = await self.step()
            if predicate(out):
                return taken
        return None

    async def reset(self, low_cycles=4):
        await self.step(reset=0)
        await self.cycles(low_cycles - 1)
        self.loop.reset(8, 512)
        self.fastest = 0.0
        await self.step(reset=1)

    async def write(self, address, data):
        await self.step(bus=(address, data, 1))
        await self.step()

    async def read(self, address):
        await self.step(bus=(address, 0, 0))
        out = await self.step()
        return out.reg_rdata


async def open_case(dut, name, params=None):
    harness = Harness(dut, params)
    await harness.start()
    return Case(name), harness


async def search_and_lock(case, harness, n, lock=True, low_cycles=4):
    """Reset, divider setting, band search and lock; returns the band or None."""
    await harness.reset(low_cycles)
    await harness.cycles(3)
    await harness.write(DIVIDER, (n % 4) << 4 | n // 4)
    closed = await harness.until(lambda out: out.cp_en, CLOSE_LIMIT)
    if not case.check(closed is not None, f"search ends and the loop closes within {CLOSE_LIMIT} cycles"):
        return None
    band = harness.out.band
    expected = acceptable_bands(harness.params, n)
    case.note(f"search {closed} cycles, band {band}, count {mid_code_count(harness.params, band, n):.1f}, "
              f"highest ring frequency {harness.fastest / 1e9:.3f} GHz")
    if not lock:
        return band
    case.check(band in expected, f"band {band} is among the nearest to a count of 256 ({expected})")
    case.check(harness.out.cal_fail == 0, "no cal_fail")
    taken = await harness.until(lambda out: out.locked, LOCK_LIMIT)
    if not case.check(taken is not None, f"locks within {LOCK_LIMIT} cycles of closing"):
        return None
    case.note(f"lock {taken} cycles after closing, code {harness.out.code}")
    return band


async def settled(case, harness, n, cycles=400):
    """Lock held, tracking gain, and the ring on N times the reference over the next 256 cycles."""
    lost = 0
    for _ in range(cycles):
        out = await harness.step()
        lost += not out.locked or out.lost
    case.check(lost == 0, f"stays locked over {cycles} cycles")
    gear = await harness.read(GEAR)
    case.check(gear == 7, f"tracking gain reached (gear {gear})")
    frequencies = []
    phases = []
    codes = []
    for _ in range(256):
        out = await harness.step()
        frequencies.append(harness.result.frequency_hz)
        phases.append(harness.result.phase_error_s)
        codes.append(out.code)
    target = n * harness.params.reference_hz
    error = (sum(frequencies) / len(frequencies) / target - 1) * 1e6
    spread = max(abs(phase) for phase in phases) * 1e12
    mean_code = sum(codes) / len(codes)
    case.check(abs(error) < 50, f"mean ring frequency {error:+.1f} ppm from N times the reference")
    case.check(spread < 20, f"phase error within {spread:.1f} ps of the reference")
    case.check(32 <= mean_code <= 991, f"settled code {mean_code:.1f} clear of the rails")
    return mean_code


async def finish(case, harness):
    case.check(harness.unknown == 0, f"{harness.unknown} cycles with an unknown output")
    case.end(harness.unknown)


# start-up at every ratio and corner

@cocotb.test()
@cocotb.parametrize(corner=["typical", "slow", "fast"], n=list(range(24, 33)))
async def start_up(dut, corner, n):
    params, source = corner_params(corner)
    case, harness = await open_case(dut, f"start_up {corner} N {n}", params)
    case.note(f"ring law from {source}")
    band = await search_and_lock(case, harness, n)
    if band is not None:
        await settled(case, harness, n)
    await finish(case, harness)


# reset after lock at fast, the ring's tails back only when the bias has returned

@cocotb.test()
@cocotb.parametrize(n=[24, 28, 32], low_us=[0.1, 0.3, 1, 3, 20])
async def reset_after_lock(dut, n, low_us):
    params = LoopParams.load(FAST_LAW)
    case, harness = await open_case(dut, f"reset_after_lock fast N {n} en_bias low {low_us} us", params)
    band = await search_and_lock(case, harness, n)
    if band is not None:
        await harness.cycles(200)
        case.check(harness.out.locked, "locked before the reset")

        # en_bias falls with rst_n and rises three reference edges after its release
        harness.returns = bias_returns()
        low_cycles = round(low_us * 1e6 / PERIOD_PS) - 2
        second = await search_and_lock(case, harness, n, low_cycles=low_cycles)
        low = harness.bias_low
        case.check(low is not None and abs(low / (low_us * 1e6) - 1) < 0.1,
                   f"en_bias low for {low_us} us ({low} ps)")
        if harness.bias_hold is not None:
            case.note(f"ring tails held off {harness.bias_hold / 1e6:.3f} us after en_bias rises")
        if second is not None:
            case.check(second == band, f"same band after the reset ({second}, {band} before)")
            lost = 0
            for _ in range(200):
                out = await harness.step()
                lost += not out.locked or out.lost
            case.check(lost == 0, f"stays locked over 200 cycles after the relock ({lost} not)")
    await finish(case, harness)


# calibration that can't succeed

@cocotb.test()
@cocotb.parametrize((("ring", "scale", "n", "end_band", "rail"),
                      [("slow", 0.4, 32, 0, 0), ("fast", 2.3, 24, 15, 1023)]))
async def calibration_fails(dut, ring, scale, n, end_band, rail):
    params, _ = corner_params("typical")
    shift_ring(params, scale)
    case, harness = await open_case(dut, f"calibration_fails ring too {ring}", params)
    band = await search_and_lock(case, harness, n, lock=False)
    case.check(band == end_band, f"search ends on band {band}, expected {end_band}")
    case.check(harness.out.cal_fail == 1, "cal_fail set")
    status = await harness.read(STATUS)
    case.check(status & CAL_FAIL_BIT, f"status reads cal_fail ({status:#04x})")
    locked = 0
    jump = 0
    codes = [harness.out.code]
    for _ in range(1500):
        out = await harness.step()
        locked += out.locked
        jump = max(jump, abs(out.code - codes[-1]))
        codes.append(out.code)
    case.check(locked == 0, f"no lock over 1500 cycles ({locked} locked cycles)")
    case.check(set(codes[-100:]) == {rail}, f"DAC code held at the rail {rail} ({min(codes[-100:])} to "
                                            f"{max(codes[-100:])} over the last 100 cycles)")
    case.check(jump <= 5, f"DAC code moves at most 5 a cycle on the way ({jump})")
    await finish(case, harness)


# loss of lock and relock after a reference gap

@cocotb.test()
@cocotb.parametrize(relock=[False, True])
async def reference_gap(dut, relock):
    params, _ = corner_params("typical")
    case, harness = await open_case(dut, f"reference_gap {'with' if relock else 'without'} relock", params)
    band = await search_and_lock(case, harness, 32)
    if band is not None:
        if relock:
            await harness.write(CONTROL, RELOCK)
        await harness.cycles(200)
        case.check(harness.out.locked and not harness.out.lost, "locked before the reference stops")
        held = harness.out.code

        # 1 us without reference edges
        harness.reference_present = False
        lost_after = None
        pump_on = 0
        moved = 0
        frequencies = []
        for cycle in range(100):
            out = await harness.step()
            if lost_after is None and out.lost:
                lost_after = cycle
            if cycle >= 10:
                pump_on += out.cp_en
                moved += out.code != held
            if cycle >= 40:
                frequencies.append(harness.result.frequency_hz)
        harness.reference_present = True
        case.check(lost_after is not None and lost_after <= 10,
                   f"lost within 100 ns of the last reference edge ({lost_after} periods)")
        case.check(not harness.out.locked, "locked drops in the gap")
        case.check(pump_on == 0, f"pump off through the gap ({pump_on} periods on)")
        case.check(moved == 0, f"DAC code held at {held} through the gap ({moved} periods moved)")
        drift = (max(frequencies) / min(frequencies) - 1) * 1e6
        case.check(drift < 100, f"ring free-runs on the held code ({drift:.1f} ppm spread)")

        # relock, through a new search with the relock bit
        searched = 0
        taken = None
        for cycle in range(CLOSE_LIMIT + LOCK_LIMIT):
            out = await harness.step()
            searched += not out.cp_en
            if out.locked:
                taken = cycle
                break
        case.check(taken is not None, f"locks again after the reference returns ({taken} cycles)")
        if relock:
            case.check(searched > 1000, f"relock bit starts a new search ({searched} cycles open)")
        else:
            case.check(searched < 20, f"no new search without the relock bit ({searched} cycles open)")
        case.check(harness.out.band == band, f"same band after the gap ({harness.out.band})")
        status = await harness.read(STATUS)
        case.check(status & LOST_BIT and status & LOCKED_BIT,
                   f"locked, and lost stays set until cleared (status {status:#04x})")
        await harness.write(STATUS, LOST_BIT)
        await harness.cycles(2)
        status = await harness.read(STATUS)
        case.check(not harness.out.lost and not status & LOST_BIT,
                   f"lost clears by writing one (status {status:#04x})")
        await settled(case, harness, 32)
    await harness.write(CONTROL, 0)
    await finish(case, harness)


# hold against a ring step, then release

@cocotb.test()
async def hold(dut):
    params, _ = corner_params("typical")
    case, harness = await open_case(dut, "hold", params)
    band = await search_and_lock(case, harness, 28)
    if band is not None:
        before = await settled(case, harness, 28)
        await harness.write(CONTROL, HOLD)

        # 1.7 K cooler, 0.5 % faster ring, which the proportional path alone must follow
        harness.loop.kelvin = 0.005 / harness.params.drift_per_kelvin
        codes = []
        unlocked = 0
        for _ in range(600):
            out = await harness.step()
            codes.append(out.code)
            unlocked += not out.locked or out.lost
        case.check(min(codes) >= before - 1.5 and max(codes) <= before + 1.5,
                   f"code frozen in hold ({min(codes)} to {max(codes)} around {before:.1f})")
        case.check(unlocked == 0, f"hold keeps lock and sets no lost ({unlocked} periods)")

        # the accumulator takes up the step once released
        expected = math.log(1.005) / (-harness.params.ln_slope * harness.params.dac_step_v)
        await harness.write(CONTROL, 0)
        lost_at = await harness.until(lambda out: out.lost, 1500)
        case.check(lost_at is None, "no lost while the accumulator takes up the step" +
                   ("" if lost_at is None else f" (lost {lost_at} cycles after release)"))
        await harness.cycles(1500 if lost_at is None else 1500 - lost_at)
        await harness.write(STATUS, LOST_BIT)
        after = await settled(case, harness, 28)
        rise = after - before
        case.check(0.5 * expected < rise < 1.5 * expected,
                   f"code rises by {rise:.1f} after release, {expected:.1f} expected")
    await finish(case, harness)


# bypass, hold in bypass and open loop

@cocotb.test()
async def bypass(dut):
    params, _ = corner_params("typical")
    case, harness = await open_case(dut, "bypass", params)
    band = acceptable_bands(params, 32)[0]
    await harness.reset()
    await harness.cycles(3)
    await harness.write(BAND, band)
    await harness.write(DAC_HIGH, 1)
    await harness.write(DAC_LOW, 244)
    await harness.write(CONTROL, BYPASS)
    ring_on = await harness.until(lambda out: out.en_ring, 300)
    closed = await harness.until(lambda out: out.cp_en, 100)
    case.check(ring_on is not None and closed is not None and closed < 30,
               f"bypass closes the loop {closed} cycles after the ring starts, without a search")
    case.check(harness.out.band == band, f"band {harness.out.band} from the register ({band})")
    case.check(abs(harness.out.code - 500) <= 4, f"DAC preset from its registers (code {harness.out.code})")
    count = await harness.read(COUNT_LOW) | await harness.read(COUNT_HIGH) << 8
    case.check(count == 0, f"no count window in bypass (last count {count})")
    taken = await harness.until(lambda out: out.locked, LOCK_LIMIT)
    case.check(taken is not None, f"locks in bypass ({taken} cycles)")
    mean = await settled(case, harness, 32)

    await harness.write(CONTROL, BYPASS | HOLD)
    codes = []
    bands = set()
    for _ in range(300):
        out = await harness.step()
        codes.append(out.code)
        bands.add(out.band)
    case.check(min(codes) >= mean - 1.5 and max(codes) <= mean + 1.5,
               f"no jump when hold is set in bypass ({min(codes)} to {max(codes)} around {mean:.1f})")
    case.check(bands == {band}, f"band stays at {band} in bypass")

    await harness.write(CONTROL, BYPASS | HOLD | OPEN_LOOP)
    await harness.cycles(3)
    driven = await harness.read(CODE_LOW) | await harness.read(CODE_HIGH) << 8
    case.check(harness.out.code == 500 and driven == 500,
               f"open loop drives the DAC register (code {harness.out.code}, register {driven})")
    await harness.write(CONTROL, BYPASS | HOLD)
    await harness.cycles(3)
    case.check(mean - 1.5 <= harness.out.code <= mean + 1.5,
               f"accumulator code {harness.out.code} returns after open loop")

    await harness.write(BAND, band + 1)
    await harness.cycles(1)
    case.check(harness.out.band == band + 1, f"band register applies at once in bypass ({harness.out.band})")
    await harness.write(CONTROL, 0)
    await finish(case, harness)


# register reads and writes

RESET_VALUES = {CONTROL: 0x00, DIVIDER: 0x08, BAND: 0x08, DAC_HIGH: 0x02, DAC_LOW: 0x00, STATUS: 0x00,
                STATE: 0x08, COUNT_HIGH: 0x00, COUNT_LOW: 0x00, CODE_HIGH: 0x02, CODE_LOW: 0x00, GEAR: 0x00}
WRITE_MASKS = {CONTROL: 0x0F, DIVIDER: 0x3F, BAND: 0x0F, DAC_HIGH: 0x03, DAC_LOW: 0xFF}


@cocotb.test()
async def registers(dut):
    params, _ = corner_params("typical")
    case, harness = await open_case(dut, "registers", params)

    # the reset synchroniser drops a write at the second edge and takes one at the third
    await harness.reset()
    await harness.step(bus=(BAND, 0x03, 1))
    await harness.step(bus=(DAC_LOW, 0x11, 1))
    await harness.step()
    value = await harness.read(BAND)
    case.check(value == 0x08, f"write at the second edge after reset ignored (band {value:#04x})")
    value = await harness.read(DAC_LOW)
    case.check(value == 0x11, f"write at the third edge after reset taken (dac_low {value:#04x})")
    await harness.write(DAC_LOW, 0x00)

    for address in range(16):
        value = await harness.read(address)
        expected = RESET_VALUES.get(address, 0)
        case.check(value == expected, f"address {address:#x} reads {value:#04x} after reset, {expected:#04x} expected")

    for address, mask in WRITE_MASKS.items():
        for pattern in (0xA5, 0x5A):
            await harness.write(address, pattern & ~0x10 if address == CONTROL else pattern)
            value = await harness.read(address)
            expected = pattern & mask
            case.check(value == expected, f"address {address:#x} written {pattern:#04x} reads {value:#04x}, "
                                          f"{expected:#04x} expected")
        await harness.write(address, RESET_VALUES[address])

    for address in range(STATUS, 16):
        before = await harness.read(address)
        await harness.write(address, 0xFF)
        value = await harness.read(address)
        case.check(value == before, f"address {address:#x} ignores a write ({before:#04x} then {value:#04x})")

    # start bit restarts the sequence from the band search
    await harness.write(DIVIDER, 0x08)
    closed = await harness.until(lambda out: out.cp_en, CLOSE_LIMIT)
    taken = await harness.until(lambda out: out.locked, LOCK_LIMIT)
    case.check(closed is not None and taken is not None, "search and lock before the start bit")
    await harness.write(CONTROL, START)
    opened = await harness.until(lambda out: not out.cp_en, 3)
    value = await harness.read(CONTROL)
    case.check(opened is not None, f"start opens the loop within 3 cycles ({opened})")
    case.check(value == 0x00, f"start reads 0 ({value:#04x})")
    states = set()
    for _ in range(300):
        states.add((await harness.read(STATE)) >> 4)
    case.check({2, 3} <= states, f"sequencer runs the search again (states {sorted(states)})")
    taken = await harness.until(lambda out: out.locked, CLOSE_LIMIT + LOCK_LIMIT)
    case.check(taken is not None, f"locks again after start ({taken} cycles)")
    await finish(case, harness)


# band 8 just below 3.2 GHz on a fast part near 10 C

@cocotb.test()
async def search_band8(dut):
    params, _ = corner_params("fast")
    shift_ring(params, 3.19e9 / (mid_code_count(params, 8, 32) * 32 * params.reference_hz / 256))
    case, harness = await open_case(dut, "search_band8 fast ring at 3.19 GHz in band 8", params)
    band = await search_and_lock(case, harness, 32)
    case.check(band == 8, f"search ends on band {band}, 8 expected")
    if band is not None:
        case.check(harness.fastest > 4.0e9, f"search visits {harness.fastest / 1e9:.3f} GHz on the way")
        await settled(case, harness, 32)
    await finish(case, harness)
