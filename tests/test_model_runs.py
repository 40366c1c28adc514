import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import runs
from model.__main__ import main
from model.integral import dac_ctl
from model.loop import ClosedLoop, Loop, LoopState
from model.params import LoopParams

CASES = Path(__file__).resolve().parent / "cases"
TARGET = 3.2e9
PERIOD = 10e-9


def fast():
    return LoopParams.load(CASES / "loop_params_fast.json")


def plain(**changes):
    bands = [math.log(TARGET) - 0.07 * (band - 8) for band in range(16)]
    return replace(LoopParams(ln_f_band=bands, ln_slope=-0.5), **changes)


# lock on the phase error

def test_lock_edge_is_the_last_entry_into_the_bound():
    errors = np.array([80, 30, 5, -12, 4, -3, 2] + [1] * 40) * 1e-12
    assert runs.lock_edge(errors) == 4
    assert runs.lock_edge(errors[::-1][:40]) == 0


def test_lock_edge_needs_enough_cycles_and_numbers():
    settled = np.full(40, 1e-12)
    assert runs.lock_edge(np.concatenate([settled, [30e-12]])) is None
    assert runs.lock_edge(np.concatenate([settled[:10], [30e-12], settled])) == 11
    assert runs.lock_edge(np.concatenate([settled, [np.nan], settled[:31]])) is None
    with pytest.raises(ValueError):
        runs.lock_edge([])


def test_worst_start_is_taken_in_either_order(monkeypatch):
    # a fake loop that locks at the start phase's index, late starts first or last
    for order in (1, -1):
        phases = runs.start_phases(plain(), 4)[::order]
        edges = {phase: 10 * (i + 1) for i, phase in enumerate(phases)}

        def fake(params, band, code, start_phase_s, cycles):
            errors = np.full(cycles, 1e-12)
            errors[:edges[start_phase_s]] = 50e-12
            return type("Trace", (), {"phase_error_s": errors})

        monkeypatch.setattr(runs, "simulate", fake)
        assert runs.lock_time(plain(), cycles=100, phases=4) == pytest.approx(40 * PERIOD)


def test_half_band_and_preset():
    params = plain()
    band, ctl, code = runs.lock_point(params)
    assert band == 8 and code == 512
    assert runs.half_band(params, band, ctl) == pytest.approx((math.exp(0.07) - 1) / 2)
    error = 0.03
    preset = runs.preset(params, band, error)
    frequency = float(Loop(params).ring.frequency(band, dac_ctl(params, preset)))
    assert frequency / TARGET - 1 == pytest.approx(error, abs=params.dac_step_v * 0.5 / 2)


def test_lock_time_from_half_a_band():
    # the accumulator slews 4 LSB a cycle, so lock can't come before the code has moved
    params = fast()
    band, ctl, code = runs.lock_point(params)
    error = runs.half_band(params, band, ctl)
    distance = max(abs(runs.preset(params, band, sign * error) - code) for sign in (1, -1))
    worst = runs.lock_time(params, cycles=600, phases=3)
    assert distance / 4 * PERIOD < worst < 2e-6


@pytest.mark.parametrize("start", [100e-12, -100e-12])
def test_lock_of_the_proportional_loop_by_hand(start):
    # integral path held, so each cycle keeps g = exp(ln_slope r i) = 0.741 of the error; a late
    # start is already corrected at its own edge, so its errors are 100 ps g^(k+1), an early
    # one's -100 ps g^k, and they fall inside 10 ps at edges 7 and 8
    params = plain(c_filter_f=0.0, ln_curve=0.0)
    loop = ClosedLoop(params, LoopState(band=8, code=512, ctl=0.55, accumulator=512 << 6,
                                        phase_error_s=start))
    trace = loop.run(60, hold=True)
    factor = math.exp(params.ln_slope * params.r_filter_ohm * params.pump_up_a)
    first = 1 if start > 0 else 0
    expected = start * factor ** (np.arange(12) + first)
    assert np.allclose(trace.phase_error_s[:12], expected, rtol=1e-6, atol=0)
    assert runs.lock_edge(trace.phase_error_s) == (7 if start > 0 else 8)


def test_lock_is_judged_about_the_sampler_offset():
    params = replace(fast(), sampler_offset_s=15e-12)
    assert runs.lock_time(params, cycles=600, phases=2) < 2e-6


def test_no_band_at_the_target_fails():
    params = plain(ln_f_band=[math.log(1e9)] * 16)
    with pytest.raises(ValueError):
        runs.lock_point(params)


# steps

def test_reference_edges_of_the_step_run():
    edges = runs.reference_edges(plain())
    periods = np.diff(edges)
    assert np.allclose(periods[:runs.PHASE_STEP_EDGE - 1], PERIOD, rtol=1e-12)
    assert periods[runs.PHASE_STEP_EDGE - 1] == pytest.approx(PERIOD + runs.PHASE_STEP_S)
    assert np.allclose(periods[runs.FREQUENCY_STEP_EDGE:], PERIOD / (1 + runs.FREQUENCY_STEP),
                       rtol=1e-12)
    assert periods[runs.FREQUENCY_STEP_EDGE - 1] == pytest.approx(PERIOD, rel=1e-12)


def test_step_responses_have_the_right_sign_and_size():
    params = fast()
    state = runs.locked_state(params, cycles=600)
    phase = runs.phase_step_response(params, state)
    frequency = runs.frequency_step_response(params, state)
    assert phase.size == runs.PHASE_WINDOW
    assert frequency.size == runs.FREQUENCY_WINDOW

    # a late reference leaves the divided edge early by the step, then the pump removes it
    assert phase[0] == pytest.approx(-runs.PHASE_STEP_S, abs=4e-12)
    assert abs(phase[10]) < 0.2 * runs.PHASE_STEP_S

    # a faster reference leaves the divided edge late, by as much as the pump needs to hold the
    # ring at the new frequency, until the integral path catches up
    late = runs.FREQUENCY_STEP / (params.reference_hz * -params.ln_slope * params.r_filter_ohm
                                  * params.pump_up_a)
    assert frequency.max() == pytest.approx(late, rel=0.2)
    assert abs(frequency[-5:]).max() < 0.25 * late


def test_response_error_known_answer():
    measured = np.array([0.0, -10.0, -5.0, -2.5])
    assert runs.response_error_pct(measured + 1.0, measured) == pytest.approx(
        100 / np.sqrt(131.25 / 4))
    assert runs.response_error_pct(measured, measured) == 0.0


def test_response_error_catches_a_factor_of_two_and_a_sign():
    params = fast()
    state = runs.locked_state(params, cycles=600)
    for response in (runs.phase_step_response(params, state),
                     runs.frequency_step_response(params, state)):
        assert runs.response_error_pct(2 * response, response) == pytest.approx(100)
        assert runs.response_error_pct(response, 2 * response) == pytest.approx(50)
        assert runs.response_error_pct(-response, response) == pytest.approx(200)


@pytest.mark.parametrize("model, measured", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, np.nan], [1.0, 2.0]),
    ([1.0, 2.0], [np.nan, 2.0]),
    ([0.0, 0.0], [0.0, 0.0]),
    ([1.0], [1.0]),
])
def test_response_error_refuses_bad_input(model, measured):
    with pytest.raises(ValueError):
        runs.response_error_pct(model, measured)


# acquisition from close

def acquisition_state(params):
    band, _, code = runs.lock_point(params)
    return LoopState(band=band, code=code, ctl=0.0, accumulator=code << 6, gear=0, bb=0)


@pytest.mark.parametrize("lead", [2e-9, 4.8e-9])
def test_acquisition_start_runs_the_ring_free_until_the_first_edge(lead):
    # the ring runs 0.2 % fast at the DAC's own level, so the divided edge comes 0.2 % of the lead
    # earlier, and a ctl above that level relaxes towards it with the node's time constant
    params = plain()
    state = acquisition_state(params)
    level = dac_ctl(params, state.code)
    fast = replace(params, ln_f_band=[value - params.ln_slope * (level - params.ctl_mid)
                                      + math.log(1.002) for value in params.ln_f_band])
    start = runs.acquisition_start(fast, state, level, 200e-12, lead)
    assert start.phase_error_s == pytest.approx(200e-12 - 0.002 * lead, abs=1e-15)
    assert start.ctl == pytest.approx(level, abs=1e-12)
    assert (start.code, start.gear, start.accumulator, start.bb) == \
        (state.code, 0, state.accumulator, 0)

    tau = params.r_filter_ohm * (params.c_filter_f + params.c_ctl_f)
    raised = runs.acquisition_start(fast, state, level + 0.01, 200e-12, lead)
    assert raised.ctl == pytest.approx(level + 0.01 * math.exp(-lead / tau), abs=1e-12)
    assert raised.phase_error_s > start.phase_error_s


@pytest.mark.parametrize("lead", [0.0, -1e-9, PERIOD])
def test_acquisition_start_needs_an_edge_within_a_period(lead):
    params = plain()
    with pytest.raises(ValueError):
        runs.acquisition_start(params, acquisition_state(params), 0.55, 200e-12, lead)


def test_acquisition_run_corrects_a_late_start_at_its_own_edge():
    params = fast()
    state = acquisition_state(params)
    late = replace(state, ctl=dac_ctl(params, state.code), phase_error_s=200e-12)
    early = replace(late, phase_error_s=-200e-12)
    late_errors = runs.acquisition_run(params, late, np.full(runs.ACQUISITION_CYCLES, PERIOD))
    early_errors = runs.acquisition_run(params, early, np.full(runs.ACQUISITION_CYCLES, PERIOD))
    assert late_errors.size == runs.ACQUISITION_CYCLES
    assert 150e-12 < late_errors[0] < 200e-12
    assert early_errors[0] == pytest.approx(-200e-12, abs=1e-15)
    assert late_errors[1] < late_errors[0] and early_errors[1] > early_errors[0]
    for errors in (late_errors, early_errors):
        assert runs.lock_edge(errors - params.sampler_offset_s) is not None


@pytest.mark.parametrize("periods", [[], [PERIOD, 0.0], [[PERIOD, PERIOD]], [PERIOD, np.nan]])
def test_acquisition_run_refuses_bad_periods(periods):
    params = fast()
    state = replace(acquisition_state(params), ctl=0.55, phase_error_s=100e-12)
    with pytest.raises(ValueError):
        runs.acquisition_run(params, state, periods)


# temperature

def near_rail(code):
    """Band 8 alone locks, at code, so the rail comes after a few kelvin."""
    base = plain()
    ctl = base.dac_offset_v + code * base.dac_step_v
    bands = [math.nan] * 16
    for band in (7, 8, 9):
        bands[band] = math.log(TARGET) - base.ln_slope * (ctl - base.ctl_mid) - 0.4 * (band - 8)
    return replace(base, ln_f_band=bands)


def test_drift_reaches_the_rail_where_the_law_says():
    params = near_rail(40)
    state = runs.locked_state(params, cycles=600)
    assert runs.lock_point(params)[:3:2] == (8, 40)
    rise = runs.drift_run(params, state, 1)

    # the rail is where the ring at code 0 runs at the target
    ring = Loop(params).ring
    ratio = float(ring.frequency(8, dac_ctl(params, 0)) / TARGET)
    expected = (1 - 1 / ratio) / -params.drift_per_kelvin
    assert rise == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("rise, fall", [(30.0, 45.0), (45.0, 30.0)])
def test_drift_tolerance_is_the_smaller_direction(monkeypatch, rise, fall):
    monkeypatch.setattr(runs, "drift_run",
                        lambda params, state, direction: rise if direction > 0 else fall)
    assert runs.drift_limits(plain(), state=object()) == (rise, fall)
    assert runs.drift_tolerance_k(plain(), state=object()) == 30.0


def test_too_fast_a_ramp_loses_lock_first():
    params = near_rail(40)
    state = runs.locked_state(params, cycles=600)
    assert runs.drift_run(params, state, 1, rate=0.05) < 0.5 * runs.drift_run(params, state, 1)


# command line

def test_command_fails_on_missing_or_garbled_parameters(tmp_path, capsys):
    assert main([str(tmp_path / "none.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"n": 32, "gain": 4}')
    assert main([str(garbled)]) == 1
    plain(ln_f_band=[math.log(1e9)] * 16).dump(tmp_path / "slow.json")
    assert main([str(tmp_path / "slow.json")]) == 1
    assert "lock_time_us" not in capsys.readouterr().out


@pytest.mark.parametrize("memory, cycles", [(0.0, 300), (2e-12, 257)])
def test_run_resumes_from_its_own_state(memory, cycles):
    # at 257 cycles the edge is 0.1 ps late and the last decision, a 1, decides the next one
    params = replace(fast(), sampler_memory_s=memory)
    band, ctl, code = runs.lock_point(params)
    whole = ClosedLoop(params, LoopState(band=band, code=code, ctl=ctl, accumulator=code << 6))
    whole.run(cycles)
    resumed = ClosedLoop(params, whole.state(), primed=True)
    first, second = whole.run(100), resumed.run(100)
    assert np.array_equal(first.code, second.code)
    assert np.array_equal(first.accumulator, second.accumulator)
    assert np.abs(first.phase_error_s - second.phase_error_s).max() < 1e-12


@pytest.mark.parametrize("offset", [6e-12, -6e-12])
def test_tracking_settles_on_the_sampler_offset(offset):
    params = replace(fast(), sampler_offset_s=offset)
    mean, rms = runs.limit_cycle(runs.settled(params, cycles=800)[1])
    assert mean == pytest.approx(offset, abs=1e-12)
    assert rms < 2e-12
