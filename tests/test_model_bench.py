import shutil
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from fieldclock import blocks, spice
from fieldclock.blocks import (FINE_HALF_WIDTH, FINE_READ_AFTER, FINE_STEP, BlockError, Runs,
                               admittances, analysis_temperature, bias_guess, chain_delay,
                               clock_pwl, ctl_params, cycle_charges, dac_law, drift, lock_ctl,
                               gate_capacitance, nearest_band, pulse_timing, pump_currents,
                               pump_overrun,
                               ring_admittance, ring_law,
                               sampler_decisions, sampler_threshold, shunt_rc,
                               staircase, sweep_direction)

CASES = Path(__file__).resolve().parent / "cases" / "model_bench"


def bands(top=6e9, ratio=0.9):
    return lambda band: top * ratio ** band


# band choice

def test_nearest_band_known_answer():
    frequency = bands()
    band, asked = nearest_band(frequency, 3.2e9)
    expected = min(range(16), key=lambda b: abs(np.log(frequency(b) / 3.2e9)))
    assert band == expected == 6
    assert len(asked) <= 5


def test_nearest_band_three_at_a_time_agrees_in_two_rounds():
    for top in (4e9, 5e9, 6e9, 8e9, 12e9):
        frequency = bands(top)
        rounds = []

        def many(wanted):
            rounds.append(list(wanted))
            return {band: frequency(band) for band in wanted}

        band, asked = nearest_band(frequency, 3.2e9, many=many)
        assert band == nearest_band(frequency, 3.2e9)[0]
        assert len(rounds) == 2 and all(len(wanted) <= 3 for wanted in rounds)
        assert set(asked) == {b for wanted in rounds for b in wanted}


def test_nearest_band_three_at_a_time_fails_on_a_rising_band_order():
    with pytest.raises(BlockError):
        nearest_band(lambda band: 1e9 * (1 + band), 3.2e9,
                     many=lambda wanted: {band: 1e9 * (1 + band) for band in wanted})


def test_nearest_band_picks_the_nearer_of_two_in_log():
    # 3.2 GHz lies between bands 3 (3.3) and 4 (3.0), nearer 3 on a log scale
    table = {b: 4.5e9 - 0.4e9 * b if b < 4 else 3.0e9 - 0.1e9 * (b - 4) for b in range(16)}
    assert nearest_band(table.get, 3.2e9)[0] == 3
    table[3], table[4] = 3.45e9, 3.1e9
    assert nearest_band(table.get, 3.2e9)[0] == 4


def test_nearest_band_fails_on_a_rising_band_order():
    with pytest.raises(BlockError):
        nearest_band(lambda band: 1e9 * (1 + band), 3.2e9)


def test_nearest_band_fails_on_a_missing_frequency():
    with pytest.raises(BlockError):
        nearest_band(lambda band: float("nan"), 3.2e9)


# ring law and drift

def test_ring_law_known_answer():
    controls = np.array([0.40, 0.55, 0.70])
    frequencies = np.exp(22.0 - 0.5 * (controls - 0.55) - 0.1 * (controls - 0.55) ** 2)
    level, slope, curve = ring_law(controls, frequencies, 0.55)
    assert level == pytest.approx(22.0, abs=1e-9)
    assert slope == pytest.approx(-0.5, rel=1e-6)
    assert curve == pytest.approx(-0.1, rel=1e-5)


def test_ring_law_catches_a_factor_of_two_in_the_gain():
    controls = np.array([0.40, 0.55, 0.70])
    _, slope, _ = ring_law(controls, np.exp(22.0 - 1.0 * (controls - 0.55)), 0.55)
    assert slope == pytest.approx(-1.0, rel=1e-6)


def test_ring_law_fails_when_the_ring_speeds_up_with_ctl():
    controls = np.array([0.40, 0.55, 0.70])
    with pytest.raises(BlockError):
        ring_law(controls, np.exp(22.0 + 0.5 * (controls - 0.55)), 0.55)


@pytest.mark.parametrize("controls, frequencies", [
    ([0.4, 0.55], [3.3e9, 3.2e9]),
    ([0.4, 0.55, 0.55], [3.3e9, 3.2e9, 3.1e9]),
    ([0.4, 0.55, 0.7], [3.3e9, float("nan"), 3.1e9]),
    ([0.4, 0.55, 0.7], [3.3e9, "x", 3.1e9]),
])
def test_ring_law_fails_on_bad_points(controls, frequencies):
    with pytest.raises(BlockError):
        ring_law(controls, frequencies, 0.55)


def test_drift_known_answer_and_sign():
    cold, hot = 3.2e9, 3.2e9 * np.exp(-0.03)
    assert drift(cold, hot, 10.0) == pytest.approx(-0.003, rel=1e-9)
    assert drift(hot, cold, 10.0) == pytest.approx(0.003, rel=1e-9)


def test_drift_fails_without_a_temperature_step():
    with pytest.raises(BlockError):
        drift(3.2e9, 3.1e9, 0.0)


def test_analysis_temperature():
    log = "Doing analysis at TEMP = 37.000000 and TNOM = 27.000000\n" * 2
    assert analysis_temperature(log) == 37.0
    with pytest.raises(BlockError):
        analysis_temperature("no analysis here\n")
    with pytest.raises(BlockError):
        analysis_temperature(log + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


def test_lock_ctl_known_answer():
    law = {"level": np.log(3.2e9) + 0.05, "ln_slope": -0.5, "ln_curve": 0.0}
    assert lock_ctl(law) == pytest.approx(0.65, abs=1e-9)
    law["ln_slope"] = -1.0
    assert lock_ctl(law) == pytest.approx(0.60, abs=1e-9)


# pump and pfd

def test_clock_pwl_edges():
    text = clock_pwl([2e-9, 12e-9], 10e-9, 1.2)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1:5] == pytest.approx([2e-9, 2.05e-9, 7e-9, 7.05e-9])
    assert levels[1:5] == [0.0, 1.2, 1.2, 0.0]
    with pytest.raises(BlockError):
        clock_pwl([2e-9, 4e-9], 10e-9, 1.2)


def ramp_pulse(t, start, width, vddl=1.2, edge=20e-12):
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((t - start - width) / edge + 0.5, 0, 1)
    return vddl * (rise - fall)


def test_pulse_timing_known_answer():
    t = np.arange(0, 30e-9, 1e-12)
    edges = np.array([2e-9, 12e-9, 22e-9])
    ref = sum(ramp_pulse(t, e, 5e-9) for e in edges)
    div = sum(ramp_pulse(t, e + 3e-12, 5e-9) for e in edges)
    up = sum(ramp_pulse(t, e + 260e-12, 190e-12) for e in edges)
    dn = sum(ramp_pulse(t, e + 3e-12 + 270e-12, 150e-12) for e in edges)
    delay, up_width, dn_width = pulse_timing(t, ref, div, up, dn, 0.6, edges)
    assert delay == pytest.approx(265e-12, abs=0.5e-12)
    assert up_width == pytest.approx(190e-12, abs=0.5e-12)
    assert dn_width == pytest.approx(150e-12, abs=0.5e-12)

    # up and dn swapped give the widths swapped
    _, up_width, dn_width = pulse_timing(t, ref, div, dn, up, 0.6, edges)
    assert (up_width, dn_width) == pytest.approx((150e-12, 190e-12), abs=1e-12)


def test_pulse_timing_fails_on_a_missing_output():
    t = np.arange(0, 10e-9, 1e-12)
    ref = ramp_pulse(t, 2e-9, 5e-9)
    with pytest.raises(BlockError):
        pulse_timing(t, ref, ref, np.zeros_like(t), ramp_pulse(t, 2.2e-9, 1e-10), 0.6, [2e-9])


def test_pump_currents_known_answer():
    t = np.arange(0, 30e-9, 10e-12)
    current = np.where((t >= 12e-9) & (t < 14e-9), -51e-6, 0.0)
    current += np.where((t >= 20e-9) & (t < 22e-9), 49.6e-6, 0.0)
    source, sink = pump_currents(t, current, 20e-9, 12e-9, (0.9e-9, 1.9e-9))
    assert source == pytest.approx(49.6e-6, rel=1e-6)
    assert sink == pytest.approx(51e-6, rel=1e-6)


def test_pump_currents_of_the_wrong_sign_fail():
    t = np.arange(0, 30e-9, 10e-12)
    current = np.where((t >= 12e-9) & (t < 14e-9), 51e-6, 0.0)
    current += np.where((t >= 20e-9) & (t < 22e-9), -49.6e-6, 0.0)
    with pytest.raises(BlockError):
        pump_currents(t, current, 20e-9, 12e-9, (0.9e-9, 1.9e-9))


# sampler

def sampler_run(skews, offset, period=4e-9, first=2e-9, vddl=1.2):
    t = np.arange(0, first + period * (len(skews) + 1), 0.1e-12)
    nominal = first + period * np.arange(len(skews))
    ref = sum(ramp_pulse(t, e, period / 2) for e in nominal)
    div = sum(ramp_pulse(t, e + s, period / 2) for e, s in zip(nominal, skews))
    bb = np.zeros_like(t)
    for e, s in zip(nominal, skews):
        bb[t >= e + 1e-9] = vddl if s < offset else 0.0
    return t, ref, div, bb, nominal


@pytest.mark.parametrize("offset", [1.3e-12, -2.1e-12])
def test_sampler_decisions_known_answer(offset):
    skews = np.random.default_rng(7).permutation(np.arange(-4e-12, 4.1e-12, 0.5e-12))
    t, ref, div, bb, nominal = sampler_run(skews, offset)
    measured, decisions, previous = sampler_decisions(t, ref, div, bb, 1.2, nominal, skews, 3e-9)
    assert measured == pytest.approx(list(skews), abs=0.05e-12)
    assert decisions == [int(s < offset) for s in skews]
    assert previous[1:] == decisions[:-1]


def test_sampler_fails_on_a_missing_clock():
    skews = np.arange(-4e-12, 4.1e-12, 1e-12)
    t, ref, div, bb, nominal = sampler_run(skews, 0.0)
    with pytest.raises(BlockError):
        sampler_decisions(t, ref, np.zeros_like(t), bb, 1.2, nominal, skews, 3e-9)


# pump overrun

SOURCE, SINK = 50e-6, 52e-6
OVERRUN_RUN = np.concatenate([np.arange(-4, 4.1, 0.5), [20, -20, 60, -60, 150, -150]]) * 1e-12


def overrun_charges(skews, up, down, aligned=-0.14e-15):
    """Charge per cycle of a pump whose one-sided time outlasts the skew by L tanh(g |s| / L)."""
    skews = np.asarray(skews)
    size = np.abs(skews)
    limit = np.where(skews < 0, up[0], down[0])
    gain = np.where(skews < 0, up[1], down[1])
    current = np.where(skews < 0, SOURCE, -SINK)
    return aligned + current * (size + limit * np.tanh(gain * size / limit))


@pytest.mark.parametrize("up, down", [((21e-12, 0.3), (24e-12, 0.4)),
                                      ((24e-12, 0.4), (21e-12, 0.3))])
def test_pump_overrun_known_answer_in_both_senses(up, down):
    found = pump_overrun(OVERRUN_RUN, overrun_charges(OVERRUN_RUN, up, down), SOURCE, SINK,
                         0.05e-15)
    assert found["pump_up_overrun_s"] == pytest.approx(up[0], rel=0.02)
    assert found["pump_up_overrun_gain"] == pytest.approx(up[1], rel=0.02)
    assert found["pump_down_overrun_s"] == pytest.approx(down[0], rel=0.02)
    assert found["pump_down_overrun_gain"] == pytest.approx(down[1], rel=0.02)


@pytest.mark.parametrize("aligned", [-0.38e-15, 0.25e-15])
def test_pump_overrun_gives_the_charge_at_zero_skew(aligned):
    charges = overrun_charges(OVERRUN_RUN, (27e-12, 0.32), (27e-12, 0.38), aligned)
    found = pump_overrun(OVERRUN_RUN, charges, SOURCE, SINK, 0.05e-15)
    assert found["pump_net_charge_c"] == pytest.approx(aligned, abs=0.01e-15)


def test_pump_overrun_is_scaled_by_the_current_of_its_sense():
    charges = overrun_charges(OVERRUN_RUN, (21e-12, 0.3), (24e-12, 0.4))
    found = pump_overrun(OVERRUN_RUN, charges, SOURCE / 2, SINK, 1e-15)
    assert found["pump_up_overrun_gain"] > 1.0
    assert found["pump_down_overrun_gain"] == pytest.approx(0.4, rel=0.02)


@pytest.mark.parametrize("bad", ["nan", "lengths", "one_sense", "wrong_sign", "no_current",
                                 "text"])
def test_pump_overrun_fails_on_bad_cycles(bad):
    skews, source = OVERRUN_RUN.copy(), SOURCE
    charges = overrun_charges(skews, (21e-12, 0.3), (24e-12, 0.4))
    if bad == "nan":
        charges[3] = np.nan
    elif bad == "lengths":
        charges = charges[:-1]
    elif bad == "one_sense":
        skews, charges = skews[skews < 0], charges[skews < 0]
    elif bad == "wrong_sign":
        charges = -charges
    elif bad == "no_current":
        source = 0.0
    elif bad == "text":
        charges = ["x"] * skews.size
    with pytest.raises(BlockError):
        pump_overrun(skews, charges, source, SINK, 0.05e-15)


def test_cycle_charges_known_answer():
    t = np.arange(0, 40e-9, 1e-12)
    nominal = np.array([2e-9, 12e-9, 22e-9, 32e-9])
    skews = np.array([0.0, -40e-12, 60e-12, 0.0])
    ref = sum(ramp_pulse(t, e, 5e-9) for e in nominal)
    div = sum(ramp_pulse(t, e + s, 5e-9) for e, s in zip(nominal, skews))
    current = np.zeros_like(t)
    current[(t >= 12e-9 - 40e-12) & (t < 12e-9 + 10e-12)] = 50e-6
    current[(t >= 22e-9) & (t < 22e-9 + 80e-12)] = -52e-6
    measured, charges = cycle_charges(t, current, ref, div, 1.2, nominal[1:3], skews[1:3], 10e-9)
    assert measured == pytest.approx([-40e-12, 60e-12], abs=0.2e-12)
    assert charges == pytest.approx([50e-6 * 50e-12, -52e-6 * 80e-12], rel=0.03)
    with pytest.raises(BlockError):
        cycle_charges(t, current, ref, np.zeros_like(t), 1.2, nominal[1:3], skews[1:3], 10e-9)
    # the last cycle's period runs past the end of the run
    with pytest.raises(BlockError):
        cycle_charges(t, current, ref, div, 1.2, nominal[2:], skews[2:], 10e-9)


# sampler memory

def latch_run(skews, upper, lower, period=10e-9, first=2e-9, vddl=1.2):
    """A sampler whose threshold is upper after a 1 and lower after a 0, its output starting at 1."""
    t = np.arange(0, first + period * (len(skews) + 1), 0.2e-12)
    nominal = first + period * np.arange(len(skews))
    ref = sum(ramp_pulse(t, e, period / 2) for e in nominal)
    div = sum(ramp_pulse(t, e + s, period / 2) for e, s in zip(nominal, skews))
    bb = np.full_like(t, vddl)
    state = 1
    for e, s in zip(nominal, skews):
        state = int(s < (upper if state else lower))
        bb[t >= e + 1e-9] = vddl * state
    return t, ref, div, bb, nominal


@pytest.mark.parametrize("upper, lower", [(0.6e-12, -0.9e-12), (2.9e-12, 0.8e-12),
                                          (-0.9e-12, 0.6e-12)])
def test_sampler_threshold_known_answer(upper, lower):
    centre = (upper + lower) / 2 + 0.3e-12
    skews = np.concatenate([[centre - 20e-12], staircase(centre, 1)])
    t, ref, div, bb, nominal = latch_run(skews, upper, lower)
    cycles = sampler_decisions(t, ref, div, bb, 1.2, nominal[1:], skews[1:], FINE_READ_AFTER)
    point, memory = sampler_threshold(*cycles)
    assert point == pytest.approx((upper + lower) / 2, abs=0.3e-12)
    assert memory == pytest.approx(upper - lower, abs=0.3e-12)


def test_sampler_threshold_needs_both_thresholds_bracketed():
    centre = 5e-12
    skews = np.concatenate([[centre - 20e-12], staircase(centre, 1)])
    t, ref, div, bb, nominal = latch_run(skews, 0.6e-12, -0.9e-12)
    cycles = sampler_decisions(t, ref, div, bb, 1.2, nominal[1:], skews[1:], FINE_READ_AFTER)
    with pytest.raises(BlockError):
        sampler_threshold(*cycles)
    with pytest.raises(BlockError):
        sampler_threshold(cycles[0], np.ones(len(cycles[0])), cycles[2])
    with pytest.raises(BlockError):
        sampler_decisions(t, ref, np.zeros_like(t), bb, 1.2, nominal[1:], skews[1:],
                          FINE_READ_AFTER)


def test_staircase_runs_up_and_back_or_down_and_back():
    up = staircase(1e-12, 1)
    points = int(round(2 * FINE_HALF_WIDTH / FINE_STEP)) + 1
    assert up.size == 2 * points - 1
    assert up[0] == up[-1] == pytest.approx(1e-12 - FINE_HALF_WIDTH)
    assert up[points - 1] == pytest.approx(1e-12 + FINE_HALF_WIDTH)
    assert np.allclose(np.diff(up[:points]), FINE_STEP)
    down = staircase(1e-12, -1)
    assert down[0] == down[-1] == pytest.approx(1e-12 + FINE_HALF_WIDTH)
    assert np.allclose(np.sort(down), np.sort(up))


@pytest.mark.parametrize("decisions, previous, direction", [
    ([1, 1, 0, 0, 1], [1, 1, 1, 0, 0], 0),
    ([1, 1, 1, 1], [1, 1, 1, 1], 1),
    ([0, 0, 0, 0], [0, 0, 0, 0], -1),
    ([1, 1, 0, 0, 0], [1, 1, 1, 0, 0], -1),
    ([1, 0, 1, 1, 1], [0, 0, 0, 1, 1], 1),
])
def test_sweep_direction(decisions, previous, direction):
    assert sweep_direction(decisions, previous) == direction


def test_sweep_direction_fails_on_a_garbled_sweep():
    with pytest.raises(BlockError):
        sweep_direction([1, 0], [1])
    with pytest.raises(BlockError):
        sweep_direction([], [])


# dac and ctl node

def test_dac_law_known_answer_in_both_orders():
    step, offset = dac_law((256, 768), (0.25 + 256 * 0.6e-3, 0.25 + 768 * 0.6e-3))
    assert (step, offset) == pytest.approx((0.6e-3, 0.25), rel=1e-9)
    assert dac_law((768, 256), (0.25 + 768 * 0.6e-3, 0.25 + 256 * 0.6e-3)) == \
        pytest.approx((0.6e-3, 0.25), rel=1e-9)


@pytest.mark.parametrize("codes, levels", [((256, 768), (0.6, 0.4)), ((256, 256), (0.4, 0.6)),
                                           ((256,), (0.4,)), ((256, 768), (0.4, None))])
def test_dac_law_fails(codes, levels):
    with pytest.raises(BlockError):
        dac_law(codes, levels)


def test_bias_guess_keeps_the_bias_cell_nodes_only():
    printed = {"xbias.vbg": 1.19, "xbias.gbg": 0.61, "xbias.xr1.n1": 0.3, "ctl_low": 0.4,
               "xdac.pb": 1.2}
    lines = bias_guess(printed)
    assert lines == [".nodeset v(xbias.gbg)=0.61 v(xbias.vbg)=1.19"]
    with pytest.raises(BlockError):
        bias_guess({"ctl_low": 0.4})


def rc_admittance(frequencies, r, c):
    return 1 / r + 2j * np.pi * np.asarray(frequencies) * c


def test_shunt_rc_known_answer():
    f = np.logspace(6, 8, 11)
    assert shunt_rc(f, rc_admittance(f, 12e3, 0.66e-12)) == pytest.approx((12e3, 0.66e-12),
                                                                         rel=1e-9)
    assert shunt_rc(f, rc_admittance(f, 12e3, 1.32e-12))[1] == pytest.approx(1.32e-12, rel=1e-9)
    assert shunt_rc(f, rc_admittance(f, 24e3, 0.66e-12))[0] == pytest.approx(24e3, rel=1e-9)


def test_shunt_rc_fails_on_an_inductive_or_frequency_dependent_node():
    f = np.logspace(6, 8, 11)
    with pytest.raises(BlockError):
        shunt_rc(f, np.conj(rc_admittance(f, 12e3, 0.66e-12)))
    with pytest.raises(BlockError):
        shunt_rc(f, 1 / (1 / rc_admittance(f, 12e3, 0.66e-12) + 1e3))
    with pytest.raises(BlockError):
        shunt_rc(f, -rc_admittance(f, 12e3, 0.66e-12))


def test_admittances_read_wrdata_and_refuse_a_garbled_file(tmp_path):
    f, filter_alone, node = admittances(CASES / "ac.txt")
    assert f.tolist() == [1e6, 1e7, 1e8]
    assert shunt_rc(f, filter_alone) == pytest.approx((12e3, 0.66e-12), rel=1e-6)
    assert shunt_rc(f, node) == pytest.approx((12e3, 0.70e-12), rel=1e-6)
    with pytest.raises(BlockError):
        admittances(CASES / "ac_garbled.txt")
    with pytest.raises(BlockError):
        admittances(tmp_path / "missing.txt")


# divider

def test_chain_delay_known_answer():
    clock = np.arange(0, 20e-9, 0.3125e-9)
    first = clock[::2] + 56e-12
    second = first[::4] + 194e-12
    output = second[::4] + 160e-12
    assert chain_delay([clock, first, second, output], 1e-12) == pytest.approx(410e-12, abs=1e-15)


def test_chain_delay_fails_on_unsettled_edges():
    clock = np.arange(0, 20e-9, 0.3125e-9)
    output = clock[[20, 52]] + np.array([60e-12, 110e-12])
    assert chain_delay([clock, output], 60e-12) == pytest.approx(85e-12)
    with pytest.raises(BlockError):
        chain_delay([clock, output], 5e-12)


def test_chain_delay_fails_without_input_edges():
    with pytest.raises(BlockError):
        chain_delay([np.array([5e-9]), np.array([1e-9, 2e-9])], 1e-12)
    with pytest.raises(BlockError):
        chain_delay([np.array([1e-9])], 1e-12)


# runs side by side

class FakeSpice:
    """Stands in for spice.run_file: counts the runs at once and fails the names in failing."""

    def __init__(self, failing=(), pause=0.2):
        self.failing, self.pause = set(failing), pause
        self.names, self.running, self.most = [], 0, 0
        self.lock = threading.Lock()

    def __call__(self, deck, folder, name):
        with self.lock:
            self.names.append(name)
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(self.pause)
        with self.lock:
            self.running -= 1
        if name in self.failing:
            raise spice.SimulationError(f"{name} found no operating point")
        return name


def test_runs_keep_to_their_slots_and_add_up_the_seconds(monkeypatch):
    fake = FakeSpice()
    monkeypatch.setattr(blocks.spice, "run_file", fake)
    runs = Runs(jobs=3)
    names = [f"run{k}" for k in range(9)]
    calls = [lambda name=name: runs.run("pump" if name < "run5" else "ring", None, None, name)
             for name in names]
    assert runs.together(*calls) == names
    assert fake.most == 3
    assert 5 * fake.pause <= runs.seconds["pump"] < 5 * fake.pause + 1
    assert 4 * fake.pause <= runs.seconds["ring"] < 4 * fake.pause + 1


def test_runs_raise_the_first_failure_and_begin_no_more(monkeypatch):
    fake = FakeSpice(failing={"first"})
    monkeypatch.setattr(blocks.spice, "run_file", fake)
    runs = Runs(jobs=2)

    def chain():
        runs.run("pump", None, None, "first")
        runs.run("pump", None, None, "second")

    def later():
        time.sleep(3 * fake.pause)
        runs.run("dac", None, None, "later")

    with pytest.raises(spice.SimulationError, match="first"):
        runs.together(chain, later)
    runs.join()
    assert fake.names == ["first"]
    assert runs.seconds["pump"] > 0 and "dac" not in runs.seconds


def ring_deck(folder, name):
    """The ring's ctl deck: its wrdata, 0.40 pF of the 0.44 pF that ctl holds beside the filter."""
    if name != "model_ctl_ring":
        return False
    shutil.copy(CASES / "ac_ring.txt", folder / "model_ctl_ring.txt")
    return True


class FakeCtl(FakeSpice):
    """The ctl deck, which fails where its include holds the pump's guess and guess_fails."""

    def __init__(self, guess_fails):
        super().__init__()
        self.guess_fails = guess_fails

    def __call__(self, deck, folder, name):
        if name == "model_ctl_ring":
            super().__call__(deck, folder, name)
            ring_deck(folder, name)
            return ""
        guessed = "xcp.ps" in (folder / "model_ctl.inc").read_text()
        super().__call__(deck, folder, "guess" if guessed else "plain")
        if guessed and self.guess_fails:
            raise spice.SimulationError("no operating point")
        shutil.copy(CASES / "ac.txt", folder / "model_ctl.txt")
        return ""


@pytest.mark.parametrize("corner, guess_fails, runs_made", [
    ("typical", False, ["guess"]), ("typical", True, ["guess", "plain"]),
    ("fast", False, ["guess", "plain"]), ("fast", True, ["guess", "plain"])])
def test_ctl_deck_takes_the_guess_where_it_converges(monkeypatch, tmp_path, corner, guess_fails,
                                                      runs_made):
    fake = FakeCtl(guess_fails)
    monkeypatch.setattr(blocks.spice, "run_file", fake)
    settings = {"name": corner, "header": "header.spice", "netlist": "cells.spice"}
    runs = Runs()
    found = ctl_params(settings, tmp_path / "ctl", 7, 512, 0.55, [], runs)
    assert sorted(name for name in fake.names if name != "model_ctl_ring") == runs_made
    assert fake.names.count("model_ctl_ring") == 1
    assert fake.most == (3 if corner == "fast" else 2)
    assert found["r_filter_ohm"] == pytest.approx(12e3, rel=1e-6)
    assert found["c_ctl_f"] == pytest.approx(0.44e-12, rel=1e-5)
    assert (tmp_path / "ctl" / "model_ctl.txt").exists() != guess_fails


def test_ctl_deck_fails_when_neither_form_converges(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.spice, "run_file", FakeSpice(failing={"model_ctl"}))
    settings = {"name": "fast", "header": "header.spice", "netlist": "cells.spice"}
    with pytest.raises(spice.SimulationError):
        ctl_params(settings, tmp_path / "ctl", 7, 512, 0.55, [], Runs())


class FailsAtLevel(FakeSpice):
    """The ctl decks: the loop side's fails with both forms at the ctl levels in failing (V),
    and the ring's at those in ring_failing."""

    def __init__(self, failing, ring_failing=()):
        super().__init__(pause=0.0)
        self.levels = []
        self.failing_levels = {"model_ctl": failing, "model_ctl_ring": ring_failing}

    def __call__(self, deck, folder, name):
        text = (folder / f"{name}.inc").read_text()
        level = float(text.split("ctl_level=")[1].split()[0])
        if name == "model_ctl":
            self.levels.append(level)
        if any(abs(level - bad) < 1e-6 for bad in self.failing_levels[name]):
            raise spice.SimulationError("no operating point")
        if not ring_deck(folder, name):
            shutil.copy(CASES / "ac.txt", folder / "model_ctl.txt")
        return ""


@pytest.mark.parametrize("failing, reached", [((0.55,), 0.545), ((0.55, 0.545), 0.555)])
def test_ctl_deck_moves_ctl_where_its_op_fails(monkeypatch, tmp_path, failing, reached):
    fake = FailsAtLevel(failing)
    monkeypatch.setattr(blocks.spice, "run_file", fake)
    settings = {"name": "typical", "header": "header.spice", "netlist": "cells.spice"}
    found = ctl_params(settings, tmp_path / "ctl", 7, 512, 0.55, [], Runs())
    assert fake.levels[-1] == pytest.approx(reached)
    assert found["r_filter_ohm"] == pytest.approx(12e3, rel=1e-6)


def test_ctl_deck_moves_ctl_where_the_ring_deck_fails(monkeypatch, tmp_path):
    fake = FailsAtLevel((), ring_failing=(0.55,))
    monkeypatch.setattr(blocks.spice, "run_file", fake)
    settings = {"name": "typical", "header": "header.spice", "netlist": "cells.spice"}
    found = ctl_params(settings, tmp_path / "ctl", 7, 512, 0.55, [], Runs())
    assert fake.levels == pytest.approx([0.55, 0.545])
    assert found["c_ctl_f"] == pytest.approx(0.44e-12, rel=1e-5)


def test_ctl_deck_adds_the_ring_and_refuses_a_garbled_ring_file(monkeypatch, tmp_path):
    f, _, loop_side = admittances(CASES / "ac.txt")
    ring = ring_admittance(CASES / "ac_ring.txt", f)
    assert shunt_rc(f, loop_side)[1] == pytest.approx(0.70e-12, rel=1e-6)
    assert np.allclose(ring.imag / (2 * np.pi * f), 0.40e-12, rtol=1e-6)
    assert shunt_rc(f, loop_side + ring) == pytest.approx((12e3, 1.1e-12), rel=1e-6)
    with pytest.raises(BlockError, match="frequencies differ"):
        ring_admittance(CASES / "ac_ring.txt", f[:2])
    with pytest.raises(BlockError, match="frequencies differ"):
        ring_admittance(CASES / "ac_ring.txt", f * 2)
    with pytest.raises(BlockError):
        ring_admittance(CASES / "ac.txt", f)
    with pytest.raises(BlockError):
        ring_admittance(CASES / "ac_garbled.txt", f)
    with pytest.raises(BlockError):
        ring_admittance(tmp_path / "missing.txt", f)


def test_ctl_deck_fails_when_no_level_converges(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.spice, "run_file", FailsAtLevel((0.55, 0.545, 0.555)))
    settings = {"name": "typical", "header": "header.spice", "netlist": "cells.spice"}
    with pytest.raises(spice.SimulationError):
        ctl_params(settings, tmp_path / "ctl", 7, 512, 0.55, [], Runs())


class FailsWithout:
    """Stands in for spice.run_file: the op fails unless the include holds the guess."""

    def __init__(self, message="the operating point could not be simulated"):
        self.message, self.includes = message, []

    def __call__(self, deck, folder, name):
        text = (Path(folder) / "model_pump.inc").read_text()
        self.includes.append(text)
        if ".nodeset" not in text:
            raise spice.SimulationError(f"ngspice failed in {deck}:\n{self.message}")
        return name


def test_pump_deck_retries_from_the_guess(monkeypatch, tmp_path):
    fake = FailsWithout()
    monkeypatch.setattr(blocks.spice, "run_file", fake)
    blocks.pump_deck(Runs(), tmp_path, [".param ctl_level=0.59"], [".nodeset v(xbias.vbg)=1.04"])
    assert len(fake.includes) == 2
    assert ".nodeset" not in fake.includes[0] and ".nodeset v(xbias.vbg)=1.04" in fake.includes[1]


@pytest.mark.parametrize("message, guess", [("Timestep too small; time = 2e-08", [".nodeset v(a)=1"]),
                                            ("the operating point could not be simulated", [])])
def test_pump_deck_does_not_retry_other_failures(monkeypatch, tmp_path, message, guess):
    fake = FailsWithout(message)
    monkeypatch.setattr(blocks.spice, "run_file", fake)
    with pytest.raises(spice.SimulationError):
        blocks.pump_deck(Runs(), tmp_path, [".param ctl_level=0.59"], guess)
    assert len(fake.includes) == 1



# ring load on ctl

def test_gate_capacitance_known_answer():
    frequencies = np.array([1e6, 2.5e6, 6.3e6, 1.58e7, 3.98e7, 1e8])
    admittance = 2j * np.pi * frequencies * 0.9e-12 + 1e-12
    assert gate_capacitance(frequencies, admittance) == pytest.approx(0.9e-12, rel=1e-9)


def test_gate_capacitance_fails_on_a_frequency_dependent_or_negative_load():
    frequencies = np.array([1e6, 1e7, 4e7])
    with pytest.raises(BlockError):
        gate_capacitance(frequencies, 2j * np.pi * frequencies * np.array([1, 1, 2]) * 1e-12)
    with pytest.raises(BlockError):
        gate_capacitance(frequencies, -2j * np.pi * frequencies * 1e-12)
    with pytest.raises(BlockError):
        gate_capacitance(np.array([1e8, 2e8]), 2j * np.pi * np.array([1e8, 2e8]) * 1e-12)
