import sys
from pathlib import Path

from dataclasses import replace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from fieldclock import spice  # noqa: E402


def code_waves(codes, times):
    """Code bits at vddl = 1.2 V, each code held from its time on."""
    t = np.linspace(0, times[-1] + 10e-9, 4001)
    held = np.array(codes)[np.searchsorted(times, t, side="right") - 1]
    data = {"time": t}
    for bit in range(10):
        data[f"v(code{bit})"] = 1.2 * ((held >> bit) & 1)
    return data


# dac code from the logic's bits

def test_code_of_constant_bits():
    data = code_waves([613], [0.0])
    assert loop.final_code(data, 2e-9, 8e-9, 0.6) == pytest.approx(613)


def test_code_is_the_time_average():
    data = code_waves([512, 514], [0.0, 10e-9])
    assert loop.final_code(data, 5e-9, 15e-9, 0.6) == pytest.approx(513, abs=0.01)


def test_code_bits_in_order():
    data = code_waves([1], [0.0])
    assert loop.final_code(data, 1e-9, 5e-9, 0.6) == pytest.approx(1)
    data = code_waves([512], [0.0])
    assert loop.final_code(data, 1e-9, 5e-9, 0.6) == pytest.approx(512)


def test_code_needs_every_bit():
    data = code_waves([613], [0.0])
    del data["v(code9)"]
    with pytest.raises(loop.BenchError):
        loop.final_code(data, 1e-9, 5e-9, 0.6)


# dac law

def test_code_for_a_ctl_between_the_fit_codes():
    law = (0.4, 0.55)
    assert loop.code_for(0.475, law) == 512
    assert loop.ctl_for(512, law) == pytest.approx(0.475)


def test_code_for_is_clipped_to_the_dac():
    law = (0.4, 0.55)
    assert loop.code_for(2.0, law) == 1023
    assert loop.code_for(-1.0, law) == 0


# fitted oscillator law

def test_ctl_of_a_known_law():
    fit = {"log_f0": np.log(3.2e9), "slope": -0.5, "curve": -0.2}
    assert loop.ctl_of(3.2e9, fit) == pytest.approx(loop.MID_CTL, abs=1e-9)
    target = 3.2e9 * np.exp(-0.5 * 0.1 - 0.2 * 0.01)
    assert loop.ctl_of(target, fit) == pytest.approx(loop.MID_CTL + 0.1, abs=1e-9)


def test_ctl_of_takes_the_falling_branch():
    fit = {"log_f0": np.log(3.2e9), "slope": -0.5, "curve": 2.0}
    ctl = loop.ctl_of(3.18e9, fit)
    assert fit["slope"] + 2 * fit["curve"] * (ctl - loop.MID_CTL) < 0
    assert ctl > loop.MID_CTL


def test_ctl_of_an_unreachable_frequency_fails():
    fit = {"log_f0": np.log(3.2e9), "slope": -0.5, "curve": -0.2}
    with pytest.raises(loop.BenchError):
        loop.ctl_of(10e9, fit)


# band choice

@pytest.mark.parametrize("top", [6.2e9, 4.0e9])
def test_band_nearest_the_target(monkeypatch, top):
    def simulate(corner, folder, name, points):
        return {label: top / (1 + 0.17 * band) for label, band, _ in points}

    monkeypatch.setattr(loop.ring, "simulate", simulate)
    band, frequency = loop.choose_band({}, Path("."))
    expected = min(range(16), key=lambda b: abs(np.log(top / (1 + 0.17 * b) / loop.TARGET)))
    assert band == expected
    assert frequency == pytest.approx(top / (1 + 0.17 * expected))


def test_band_choice_on_both_sides_of_the_target(monkeypatch):
    frequencies = {4: 3.25e9, 5: 3.0e9}

    def simulate(corner, folder, name, points):
        return {label: 6.2e9 / (1 + 0.17 * band) if band not in frequencies
                else frequencies[band] for label, band, _ in points}

    monkeypatch.setattr(loop.ring, "simulate", simulate)
    assert loop.choose_band({}, Path("."))[0] == 4
    frequencies.update({4: 3.5e9, 5: 3.15e9})
    assert loop.choose_band({}, Path("."))[0] == 5


# reference of the settling run and the step comparison

def test_reference_edges_hold_the_grid_then_the_steps():
    edges, start = loop.reference_edges(0.5e-9, 30e-9)
    assert edges[0] == pytest.approx(0.5e-9)
    assert np.allclose(np.diff(edges[:start + 1]), loop.PERIOD)
    assert edges[start] >= 30e-9 + loop.STEPS_FROM * loop.PERIOD
    gaps = np.diff(edges[start:])
    step = loop.runs.PHASE_STEP_EDGE
    assert gaps[step - 1] == pytest.approx(loop.PERIOD + loop.runs.PHASE_STEP_S, abs=1e-15)
    faster = loop.PERIOD / (1 + loop.runs.FREQUENCY_STEP)
    assert gaps[-1] == pytest.approx(faster, abs=1e-15)
    assert gaps[-1] < loop.PERIOD


def locked_model_run():
    params = loop.LoopParams.load(Path(__file__).parent / "cases/loop_params_fast.json")
    state = loop.runs.locked_state(params)
    return params, state, loop.runs.step_run(params, state)


def test_step_errors_of_the_model_against_itself():
    params, state, errors = locked_model_run()
    found = loop.step_errors(params, {"state": state, "errors": errors})
    assert found["phase_step_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["frequency_step_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["phase_step_peak_ps"] == pytest.approx(loop.runs.PHASE_STEP_S * 1e12, rel=0.2)


def test_step_errors_see_a_doubled_response():
    params, state, errors = locked_model_run()
    baseline = np.mean(errors[:loop.runs.PHASE_STEP_EDGE])
    doubled = baseline + 2 * (np.asarray(errors) - baseline)
    found = loop.step_errors(params, {"state": state, "errors": doubled})
    assert found["phase_step_error_pct"] == pytest.approx(50, abs=1e-6)
    assert found["frequency_step_error_pct"] == pytest.approx(50, abs=1e-6)


def test_step_errors_start_the_model_from_the_measured_state():
    params, state, _ = locked_model_run()
    for shift in (4e-12, -4e-12):
        moved = replace(state, phase_error_s=state.phase_error_s + shift,
                        accumulator=state.accumulator + 7, last_bb=1 - state.last_bb)
        errors = loop.runs.step_run(params, moved)
        found = loop.step_errors(params, {"state": moved, "errors": errors})
        assert found["frequency_step_error_pct"] == pytest.approx(0, abs=1e-9)
        assert found["phase_step_error_pct"] == pytest.approx(0, abs=1e-9)


def test_model_params_take_the_fitted_law_in_the_band():
    fit = {"log_f0": 21.89, "slope": -0.54, "curve": -0.12}
    side = {"pump_up_a": 48e-6, "dac_offset_v": 0.251, "dac_step_v": 5.9e-4}
    params = loop.model_params({"name": "slow"}, fit, 4, side)
    assert params.ln_f_band[4] == 21.89 and params.ln_slope == -0.54 and params.ln_curve == -0.12
    assert all(np.isnan(params.ln_f_band[b]) for b in range(16) if b != 4)
    assert params.divider_delay_s == 0.0 and params.pump_up_a == 48e-6
    assert params.corner == "slow" and params.n == loop.N
    assert loop.runs.Ring(params).frequency(4, loop.MID_CTL) == pytest.approx(np.exp(21.89))


def step_run_case(tmp_path, clock_late=35e-12, drop=None):
    """A settling run's step-run edges with known errors, ctl and a logic trace whose
    state after each clock is numbered by the clock."""
    first = 5e-9
    reference = first + loop.PERIOD * np.arange(300)
    errors = 1e-12 * np.sin(np.arange(300))
    divided = reference + errors
    lines = []
    for k, edge in enumerate(reference):
        if k == drop:
            continue
        lines.append(f"{(edge + clock_late) * 1e9:.4f} {32768 + k} {k % 64} 7 {k % 2} {500 + k % 7} "
                     f"{(k + 1) % 2}")
    path = tmp_path / "logic_state.txt"
    path.write_text("\n".join(lines) + "\n")
    t = np.linspace(0, reference[-1] + loop.PERIOD, 20001)
    data = {"time": t, "v(ctl)": 0.5 + 1e-3 * t / t[-1]}
    return data, reference, divided, path, errors


def test_step_run_state_is_the_traced_state_before_the_first_edge(tmp_path):
    data, reference, divided, path, errors = step_run_case(tmp_path)
    step_edge = 150
    found = loop.step_run_state(data, reference, divided, step_edge, path, 4)
    first = step_edge - loop.runs.PHASE_STEP_EDGE
    state = found["state"]
    before = first - 1
    assert (state.accumulator, state.residue, state.gear, state.last_bb, state.code) == \
        (32768 + before, before % 64, 7, before % 2, 500 + before % 7)
    assert state.bb == (first + 1) % 2 and state.band == 4
    assert state.phase_error_s == pytest.approx(errors[first], abs=1e-16)
    assert state.ctl == pytest.approx(0.5 + 1e-3 * reference[first] / data["time"][-1], abs=1e-7)
    assert np.allclose(found["errors"], errors[first:first + loop.runs.STEP_RUN_EDGES], atol=1e-16)


@pytest.mark.parametrize("drop", [141, 142])
def test_step_run_state_refuses_a_trace_without_those_clocks(tmp_path, drop):
    data, reference, divided, path, _ = step_run_case(tmp_path, drop=drop)
    with pytest.raises(loop.BenchError):
        loop.step_run_state(data, reference, divided, 150, path, 4)


def test_step_errors_refuse_a_short_run():
    params, state, errors = locked_model_run()
    with pytest.raises(ValueError):
        loop.step_errors(params, {"state": state, "errors": errors[:-10]})


# acquisition from close, against the model

CLOSE = loop.SETTLE_EDGE + 5e-9
CLOSE_ERROR = 200e-12


def clock(edges, grid):
    """A 1.2 V clock rising 1 ps either side of each edge and falling half a period later."""
    times, levels = [0.0], [0.0]
    for edge in edges:
        for at, level in ((-1e-12, 0.0), (1e-12, 1.2), (loop.PERIOD / 2 - 1e-12, 1.2),
                          (loop.PERIOD / 2 + 1e-12, 0.0)):
            times.append(edge + at)
            levels.append(level)
    return np.interp(grid, times, levels)


def acquisition_case(tmp_path, scale=1.0, after=None, drop=None, before_close=True):
    """A settling run from close whose errors are the model's own run from its state there,
    times scale, with a logic trace at gear 0 and ctl rising 1 mV a microsecond from the DAC's
    level."""
    params = fast_params()
    band, _, code = loop.runs.lock_point(params)
    level = params.dac_offset_v + params.dac_step_v * code
    after = loop.runs.ACQUISITION_CYCLES + 1 if after is None else after
    first = (loop.SETTLE_EDGE / loop.PERIOD) % 1 * loop.PERIOD - CLOSE_ERROR
    reference = first + loop.PERIOD * np.arange(3 + after)
    closing = int(np.searchsorted(reference, CLOSE))

    state = loop.LoopState(band=band, code=code, ctl=0.0, accumulator=code << 6, residue=0,
                           gear=0, last_bb=(closing - 1) % 2, bb=(closing + 1) % 2)
    close_ctl = level + 1e3 * CLOSE
    start = loop.runs.acquisition_start(params, state, close_ctl, CLOSE_ERROR,
                                        reference[closing] - CLOSE)
    model = loop.runs.acquisition_run(params, start, np.full(after, loop.PERIOD))
    divided = np.concatenate([reference[:closing] + CLOSE_ERROR,
                              reference[closing:] + scale * model])
    if drop is not None:
        divided = np.delete(divided, drop)
    if not before_close:
        reference, divided = reference[closing:], divided[closing:]

    lines = [f"{(edge + 35e-12) * 1e9:.4f} {code << 6} 0 0 {k % 2} {code} {(k + 1) % 2}"
             for k, edge in enumerate(reference)]
    trace = tmp_path / "logic_state.txt"
    trace.write_text("\n".join(lines) + "\n")
    corners = np.concatenate([edges + at for edges in (reference, divided)
                              for at in (-1e-12, 1e-12, loop.PERIOD / 2 - 1e-12,
                                         loop.PERIOD / 2 + 1e-12)])
    grid = np.unique(np.concatenate([[0.0, reference[-1] + loop.PERIOD], corners]))
    data = {"time": grid, "v(ref)": clock(reference, grid), "v(div)": clock(divided, grid),
            "v(ctl)": level + 1e3 * grid}
    return params, data, trace, state, model


def fast_params():
    return loop.LoopParams.load(Path(__file__).parent / "cases/loop_params_fast.json")


def test_acquisition_state_is_the_run_at_close(tmp_path):
    params, data, trace, state, model = acquisition_case(tmp_path)
    found = loop.acquisition_state(data, CLOSE, 0.6, trace, state.band)
    assert found["close"] == CLOSE
    level = params.dac_offset_v + params.dac_step_v * state.code
    assert found["close_ctl"] == pytest.approx(level + 1e3 * CLOSE, abs=1e-9)
    assert found["close_error"] == pytest.approx(CLOSE_ERROR, abs=1e-15)
    assert found["edges"].size == loop.runs.ACQUISITION_CYCLES + 1
    assert CLOSE < found["edges"][0] < CLOSE + loop.PERIOD
    assert np.allclose(found["errors"], model, atol=1e-15)
    taken = found["state"]
    assert (taken.band, taken.code, taken.accumulator, taken.residue, taken.gear,
            taken.last_bb, taken.bb) == (state.band, state.code, state.accumulator, 0, 0,
                                         state.last_bb, state.bb)


def test_acquisition_errors_of_the_model_against_itself(tmp_path):
    params, data, trace, state, model = acquisition_case(tmp_path)
    found = loop.acquisition_errors(params, loop.acquisition_state(data, CLOSE, 0.6, trace,
                                                                   state.band))
    assert found["acquisition_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["acquisition_settle_ns"] == pytest.approx(found["acquisition_model_settle_ns"])
    assert found["acquisition_peak_ps"] == pytest.approx(found["acquisition_model_peak_ps"])
    assert found["acquisition_first_ps"] == pytest.approx(model[0] * 1e12, abs=1e-3)
    assert 100e-12 < model[0] < CLOSE_ERROR


@pytest.mark.parametrize("scale, error", [(2.0, 50.0), (0.5, 100.0), (-1.0, 200.0)])
def test_acquisition_errors_see_a_scaled_or_swapped_response(tmp_path, scale, error):
    params, data, trace, state, _ = acquisition_case(tmp_path, scale=scale)
    found = loop.acquisition_errors(params, loop.acquisition_state(data, CLOSE, 0.6, trace,
                                                                   state.band))
    assert found["acquisition_error_pct"] == pytest.approx(error, rel=1e-6)


def test_acquisition_settle_time_from_close(tmp_path):
    # a quarter of the model's error stays within the 10 ps lock bound from the last edge where
    # the model's exceeds 40 ps, and the first edge comes 4.8 ns after close
    params, data, trace, state, model = acquisition_case(tmp_path, scale=0.25)
    found = loop.acquisition_errors(params, loop.acquisition_state(data, CLOSE, 0.6, trace,
                                                                   state.band))
    compared = model[:loop.runs.ACQUISITION_CYCLES] - params.sampler_offset_s
    edge = np.flatnonzero(np.abs(compared) > 40e-12)[-1] + 1
    assert 10 < edge < loop.runs.ACQUISITION_CYCLES - loop.runs.LOCK_CYCLES
    assert found["acquisition_settle_ns"] == pytest.approx(4.8 + 10 * edge, abs=1e-6)
    assert found["acquisition_peak_ps"] == pytest.approx(
        found["acquisition_model_peak_ps"] / 4, rel=1e-6)


@pytest.mark.parametrize("case", [{"after": loop.runs.ACQUISITION_CYCLES}, {"drop": 40},
                                  {"drop": 3}, {"before_close": False}])
def test_acquisition_state_refuses_a_short_or_broken_run(tmp_path, case):
    params, data, trace, state, _ = acquisition_case(tmp_path, **case)
    with pytest.raises(loop.BenchError):
        loop.acquisition_state(data, CLOSE, 0.6, trace, state.band)


def test_acquisition_state_needs_close_in_the_run(tmp_path):
    params, data, trace, state, _ = acquisition_case(tmp_path)
    with pytest.raises(loop.BenchError):
        loop.acquisition_state(data, data["time"][-1] + 1e-9, 0.6, trace, state.band)
    lines = trace.read_text().splitlines()
    trace.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(loop.BenchError):
        loop.acquisition_state(data, CLOSE, 0.6, trace, state.band)


def test_acquisition_errors_refuse_a_short_comparison(tmp_path):
    params, data, trace, state, _ = acquisition_case(tmp_path)
    found = loop.acquisition_state(data, CLOSE, 0.6, trace, state.band)
    found.update(edges=found["edges"][:-1], errors=found["errors"][:-1])
    with pytest.raises(ValueError):
        loop.acquisition_errors(params, found)


# logic state traced by the settling run

TRACE = """5.0000 32768 0 0 0 X 1
1005.0000 33128 30 6 0 517 1
1015.0000 33130 6 7 1 518 0
1025.0000 33128 48 7 0 517 1
"""


def test_logic_state_after_the_last_edge_before_a_time(tmp_path):
    path = tmp_path / "logic_state.txt"
    path.write_text(TRACE)
    state = loop.logic_state(path, 1020e-9)
    assert (state.accumulator, state.residue, state.gear, state.last_bb, state.code) == \
        (33130, 6, 7, 1, 518)
    assert state.time == pytest.approx(1015e-9)
    earlier = loop.logic_state(path, 1010e-9)
    assert (earlier.accumulator, earlier.gear, earlier.code) == (33128, 6, 517)


@pytest.mark.parametrize("text", ["", TRACE.splitlines()[0] + "\n", "1005.0 33128 30 6\n",
                                  "1005.0 33128 30 6 0 1024 1\n", "now 33128 30 6 0 517 1\n"])
def test_logic_state_refuses_missing_or_garbled_traces(tmp_path, text):
    path = tmp_path / "logic_state.txt"
    path.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.logic_state(path, 2e-6)


def test_logic_state_needs_its_file(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.logic_state(tmp_path / "missing.txt", 1e-6)


# ring frequency through the fitted law

def test_law_frequency_of_a_known_law():
    fit = {"log_f0": np.log(3.2e9), "slope": -0.5, "curve": 0.1}
    frequency = loop.law_frequency(fit, np.array([0.55, 0.65, 1.2]))
    assert frequency[0] == pytest.approx(3.2e9)
    assert frequency[1] == pytest.approx(3.2e9 * np.exp(-0.05 + 0.001))
    assert frequency[2] == pytest.approx(3.2e9 * np.exp(-0.15 + 0.009))


# time-step comb of the settling run

def test_comb_corners_around_each_edge():
    text = spice.breakpoint_comb([10e-9, 20e-9], 30e-12, 30e-12, 10e-12)
    numbers = [float(word) for word in text[len("pwl("):-1].split()]
    times = numbers[2::2]
    assert numbers[:2] == [0.0, 0.0]
    assert times == pytest.approx([9.97e-9, 9.98e-9, 9.99e-9, 10e-9, 10.01e-9, 10.02e-9, 10.03e-9,
                                   19.97e-9, 19.98e-9, 19.99e-9, 20e-9, 20.01e-9, 20.02e-9,
                                   20.03e-9], abs=1e-15)
    assert set(numbers[3::2]) == {0.0, 1e-3}


def test_comb_window_before_and_after_differ():
    text = spice.breakpoint_comb([10e-9], 10e-12, 30e-12, 10e-12)
    times = [float(word) for word in text[len("pwl("):-1].split()][2::2]
    assert times == pytest.approx([9.99e-9, 10e-9, 10.01e-9, 10.02e-9, 10.03e-9], abs=1e-15)


def test_settling_comb_reports_a_bench_error():
    with pytest.raises(loop.BenchError):
        loop.comb([20e-9, 10e-9])


@pytest.mark.parametrize("edges", [[10e-9, 10.05e-9], [20e-9, 10e-9], [0.0, 10e-9],
                                   [10e-9, np.nan], []])
def test_comb_refuses_edges_closer_than_its_width(edges):
    with pytest.raises(ValueError):
        spice.breakpoint_comb(edges, 30e-12, 30e-12, 10e-12)


def test_fit_controls_centred_on_the_expected_ctl():
    assert loop.fit_controls(loop.TARGET) == pytest.approx((0.45, 0.55, 0.65))
    fast_band = loop.fit_controls(loop.TARGET * 1.045)
    assert fast_band[1] == pytest.approx(0.55 + np.log(1 / 1.045) / loop.RELATIVE_GAIN, abs=1e-3)
    assert fast_band[1] > 0.64
    assert loop.fit_controls(loop.TARGET / 1.045)[1] < 0.46


def test_fit_controls_clipped_to_the_ctl_range():
    assert loop.fit_controls(loop.TARGET * 2) == pytest.approx((0.65, 0.75, 0.85))
    assert loop.fit_controls(loop.TARGET / 2) == pytest.approx((0.25, 0.35, 0.45))


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan")])
def test_fit_controls_refuse_a_bad_frequency(frequency):
    with pytest.raises(loop.BenchError):
        loop.fit_controls(frequency)


def write_ascii_raw(path, names, rows):
    lines = ["Title: seed", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def test_seed_nodes_take_the_first_point_of_each_node(tmp_path):
    names = ["time", "v(ctl)", "v(xtop.xbias.vbg)", "i(vdda)", "v(vdda#branch)"]
    write_ascii_raw(tmp_path / "seed.raw", names, [[0, 0.55, 1.0456, -0.02, 1e-3],
                                                   [2e-12, 0.56, 1.0, -0.03, 2e-3]])
    assert loop.seed_nodes(tmp_path, "deck") == {"ctl": 0.55, "xtop.xbias.vbg": 1.0456}


def test_seed_nodes_fail_without_a_raw_file_or_on_a_bad_value(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.seed_nodes(tmp_path, "deck")
    write_ascii_raw(tmp_path / "seed.raw", ["time", "v(ctl)"], [[0, float("nan")]])
    with pytest.raises(loop.BenchError):
        loop.seed_nodes(tmp_path, "deck")
