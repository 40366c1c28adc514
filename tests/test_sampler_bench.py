import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fieldclock.sampler import UNDECIDED, decision_point, logic_level, search_point
from fieldclock.waves import WaveformError, crossings

ROOT = Path(__file__).resolve().parent.parent
SKEWS = np.arange(-10, 11) * 1e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("sampler_bench", ROOT / "benches" / "sampler.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def decisions_for(point):
    return (SKEWS < point).astype(int)


def test_known_decision_point():
    assert decision_point(SKEWS, decisions_for(2.5e-12)) == pytest.approx(2.5e-12)
    assert decision_point(SKEWS, decisions_for(-6.2e-12)) == pytest.approx(-6.5e-12)


def test_one_stray_decision_is_allowed_when_asked():
    decisions = decisions_for(0.5e-12)
    decisions[8] = 0
    with pytest.raises(WaveformError):
        decision_point(SKEWS, decisions)
    assert decision_point(SKEWS, decisions, max_errors=1) == pytest.approx(0.5e-12)


def test_tied_boundaries_give_their_middle():
    decisions = decisions_for(1.5e-12)
    decisions[10] = 0
    assert decision_point(SKEWS, decisions, max_errors=1) == pytest.approx(0.5e-12)


def test_shuffled_sweep_gives_the_same_point():
    order = np.random.default_rng(5).permutation(SKEWS.size)
    assert decision_point(SKEWS[order], decisions_for(3.1e-12)[order]) == pytest.approx(3.5e-12)


@pytest.mark.parametrize("bad", ["wrong_sense", "two_changes", "all_ones", "nan", "lengths",
                                 "not_binary", "repeated"])
def test_garbled_sweep_fails(bad):
    skews = SKEWS.copy()
    decisions = decisions_for(0.5e-12)
    if bad == "wrong_sense":
        decisions = 1 - decisions
    elif bad == "two_changes":
        decisions[2] = 0
    elif bad == "all_ones":
        decisions[:] = 1
    elif bad == "nan":
        skews[4] = np.nan
    elif bad == "lengths":
        decisions = decisions[:-1]
    elif bad == "not_binary":
        decisions = decisions * 2
    elif bad == "repeated":
        skews[1] = skews[0]
    with pytest.raises(WaveformError):
        decision_point(skews, decisions)


def test_logic_levels():
    assert logic_level(1.17, 1.2) == 1
    assert logic_level(0.03, 1.2) == 0
    assert logic_level(1.0, 1.14) == 1
    for bad in (0.6, float("nan")):
        with pytest.raises(WaveformError):
            logic_level(bad, 1.2)


PERIOD = 10e-9
FIRST = 1e-9
RISE = 30e-12
VDDL = 1.2


def sampler_model(skews, upper, lower, state=1):
    """Decisions of a sampler whose threshold is upper after a 1 and lower after a 0."""
    decisions, previous = [], []
    for skew in skews:
        previous.append(state)
        state = int(skew < (upper if state else lower))
        decisions.append(state)
    return np.array(decisions), np.array(previous)


def state_search(upper, lower, centre=-4e-12, span=32e-12, resolution=0.6e-12, apart=5e-12,
                 cycles=24, shifts=(0.0,)):
    """The deck's search, run on sampler_model.

    shifts are the pin skew minus the commanded skew, cycle after cycle (the last one repeats),
    and the search steers by the shift that it measured in the cycle before.
    """
    low, high = [centre - span] * 2, [centre + span] * 2
    shifts = list(shifts) + [shifts[-1]] * cycles
    shift = shifts[0]
    skews, decisions, previous = [shift], [], []
    state = int(shift < upper)
    decisions.append(state)
    previous.append(1)
    for cycle in range(1, cycles):
        if high[state] - low[state] > 1.1 * resolution:
            target = (low[state] + high[state]) / 2
        else:
            target = high[1] + resolution if state else low[0] - resolution
        skew = target - shift + shifts[cycle]
        shift = shifts[cycle]
        decision = int(skew < (upper if state else lower))
        skews.append(skew)
        decisions.append(decision)
        previous.append(state)
        other = 1 - state
        if decision:
            low[state] = max(low[state], skew)
            low[other] = max(low[other], skew - apart)
        else:
            high[state] = min(high[state], skew)
            high[other] = min(high[other], skew + apart)
        state = decision
        if max(h - l for h, l in zip(high, low)) < 1.1 * resolution:
            break
    return np.array(skews[1:]), np.array(decisions[1:]), np.array(previous[1:])


@pytest.mark.parametrize("upper, lower", [(-3.0e-12, -4.7e-12), (12.3e-12, 9.9e-12),
                                          (-20.2e-12, -21.0e-12)])
def test_search_finds_the_middle_of_both_thresholds(upper, lower):
    skews, decisions, previous = state_search(upper, lower)
    point, memory = search_point(skews, decisions, previous, 0.75e-12)
    assert point == pytest.approx((upper + lower) / 2, abs=0.26e-12)
    assert memory == pytest.approx(upper - lower, abs=0.51e-12)


def test_search_on_pin_skews_holds_the_resolution_when_the_buffers_wander():
    wander = 0.7e-12 + 0.3e-12 * np.random.default_rng(3).uniform(-1, 1, 24)
    for point in np.linspace(-30e-12, 20e-12, 11):
        skews, decisions, previous = state_search(point + 0.9e-12, point - 0.9e-12, shifts=wander)
        found, memory = search_point(skews, decisions, previous, 0.75e-12)
        assert found == pytest.approx(point, abs=0.3e-12)
        assert memory == pytest.approx(1.8e-12, abs=0.6e-12)


def test_shared_bound_saves_two_cycles_on_average():
    points = np.linspace(-30e-12, 20e-12, 26)
    shared = [state_search(p + 0.9e-12, p - 0.9e-12)[0].size for p in points]
    alone = [state_search(p + 0.9e-12, p - 0.9e-12, resolution=0.5e-12, apart=np.inf)[0].size
             for p in points]
    assert np.mean(shared) == pytest.approx(13.4, abs=0.3)
    assert np.mean(alone) == pytest.approx(15.9, abs=0.3)


def test_thresholds_further_apart_than_the_bound_fail():
    skews, decisions, previous = state_search(4.0e-12, -4.0e-12, apart=2e-12)
    with pytest.raises(WaveformError):
        search_point(skews, decisions, previous, 0.75e-12, max_errors=2, near=2e-12)


def test_previous_levels_swapped_flip_the_threshold_shift():
    skews, decisions, previous = state_search(-3.0e-12, -4.7e-12)
    point, memory = search_point(skews, decisions, previous, 0.75e-12)
    swapped, shift = search_point(skews, decisions, 1 - previous, 0.75e-12)
    assert memory > 1e-12 and shift < -1e-12
    assert swapped == pytest.approx(point, abs=1e-15)


def test_sampler_without_memory_gives_one_boundary():
    skews = np.array([-16, -8, -4, -2, -3, -2.5, -3, -2.5, -3, -2.5]) * 1e-12
    decisions, previous = sampler_model(skews, -2.7e-12, -2.7e-12)
    point, memory = search_point(skews, decisions, previous, 0.75e-12)
    assert point == pytest.approx(-2.75e-12, abs=1e-15)
    assert memory is None


def test_coarse_bracket_fails():
    skews = np.array([-16, -8, -4, 0, 4]) * 1e-12
    decisions, previous = sampler_model(skews, -2e-12, -2e-12)
    with pytest.raises(WaveformError):
        search_point(skews, decisions, previous, 0.75e-12)


def test_undecided_cycle_near_the_point_counts_as_an_error():
    skews, decisions, previous = state_search(-3.0e-12, -4.7e-12)
    point, _ = search_point(skews, decisions, previous, 0.75e-12)
    near = int(np.argmin(np.abs(skews - point)))
    far = int(np.argmax(np.abs(skews - point)))
    blurred = decisions.copy()
    blurred[near] = UNDECIDED
    assert search_point(skews, blurred, previous, 0.75e-12, 1, 2e-12)[0] == pytest.approx(
        point, abs=0.6e-12)
    with pytest.raises(WaveformError):
        search_point(skews, blurred, previous, 0.75e-12, 0, 2e-12)
    blurred = decisions.copy()
    blurred[far] = UNDECIDED
    with pytest.raises(WaveformError):
        search_point(skews, blurred, previous, 0.75e-12, 1, 2e-12)


@pytest.mark.parametrize("bad", ["wrong_sense", "all_ones", "nan", "lengths", "previous",
                                 "decision", "resolution"])
def test_garbled_search_fails(bad):
    skews, decisions, previous = state_search(-3.0e-12, -4.7e-12)
    resolution = 0.75e-12
    if bad == "wrong_sense":
        decisions = 1 - decisions
    elif bad == "all_ones":
        decisions = np.ones_like(decisions)
    elif bad == "nan":
        skews[3] = np.nan
    elif bad == "lengths":
        previous = previous[:-1]
    elif bad == "previous":
        previous = previous * 2
    elif bad == "decision":
        decisions = decisions * 3
    elif bad == "resolution":
        resolution = 0.0
    with pytest.raises(WaveformError):
        search_point(skews, decisions, previous, resolution)


def ramp(t, times, rise, low, high):
    """Rising steps at times, each back to low half a period later."""
    v = np.full(t.shape, float(low))
    for edge in times:
        v += (high - low) * (np.clip((t - edge) / rise, 0, 1)
                             - np.clip((t - edge - PERIOD / 2) / rise, 0, 1))
    return v


def waveforms(skews, decisions, delay=700e-12, lead=0):
    """ref, div and bb of a run with a lead-in cycle, the decision reached delay after each edge."""
    cycles = len(skews) + 1
    t = np.arange(0, FIRST + cycles * PERIOD, 1e-12)
    edges = FIRST + np.arange(cycles) * PERIOD
    ref = ramp(t, edges - RISE / 2, RISE, 0, VDDL)
    div = ramp(t, edges + np.concatenate([[0.0], skews]) - RISE / 2, RISE, 0, VDDL)
    bb = np.full(t.shape, VDDL * lead)
    for edge, decision in zip(edges[1:], decisions):
        bb[t >= edge + delay] = VDDL * decision
    return t, ref, div, bb


def test_bench_reads_skew_decision_and_previous_level():
    bench = load_bench()
    skews = np.array([-6, 5, -2.5, -1, 4, 7, -8, 1.5, 2, -9, 3]) * 1e-12
    decisions = (skews < 0).astype(int)
    t, ref, div, bb = waveforms(skews, decisions)
    measured, read, previous, delays = bench.measure(t, ref, div, bb, VDDL)
    assert measured == pytest.approx(skews, abs=0.01e-12)
    assert read.tolist() == decisions.tolist()
    assert previous.tolist() == [0] + decisions[:-1].tolist()
    changed = decisions != np.array(previous)
    assert delays[changed] == pytest.approx([700e-12] * int(changed.sum()), abs=2e-12)
    assert np.all(np.isnan(delays[~changed]))


def test_bench_skew_sign_follows_the_divided_clock():
    bench = load_bench()
    skews = np.array([-6, 5, -2.5, -1, 4, 7, -8, 1.5, 2, -9, 3]) * 1e-12
    t, ref, div, bb = waveforms(skews, (skews < 0).astype(int))
    swapped = bench.measure(t, div, ref, bb, VDDL)[0]
    assert swapped == pytest.approx(-skews, abs=0.01e-12)


def test_clock_to_output_takes_the_change_farthest_from_the_point():
    bench = load_bench()
    skews = np.array([-10, -1, 1, 12]) * 1e-12
    delays = np.array([700, 1200, np.nan, 650]) * 1e-12
    assert bench.clock_to_output(skews, delays, 0.5e-12) == pytest.approx((650e-12, 1200e-12))
    assert bench.clock_to_output(skews[::-1], delays[::-1], 0.5e-12) == pytest.approx(
        (650e-12, 1200e-12))
    assert bench.clock_to_output(skews, delays, 2.5e-12) == pytest.approx((700e-12, 1200e-12))
    with pytest.raises(WaveformError):
        bench.clock_to_output(skews, np.full(4, np.nan), 0.0)


@pytest.mark.parametrize("bad", ["short", "no_div", "late_div", "mid_level", "cut"])
def test_bench_rejects_broken_waveforms(bad):
    bench = load_bench()
    skews = np.linspace(-10, 10, bench.MIN_CYCLES) * 1e-12
    decisions = (skews < 0).astype(int)
    t, ref, div, bb = waveforms(skews, decisions)
    if bad == "short":
        t, ref, div, bb = waveforms(skews[:3], decisions[:3])
    elif bad == "no_div":
        div = np.zeros_like(div)
    elif bad == "late_div":
        div = np.interp(t - 1e-9, t, div)
    elif bad == "mid_level":
        bb = np.full(t.shape, VDDL / 2)
    elif bad == "cut":
        keep = t < t[-1] - PERIOD + 1e-9
        t, ref, div, bb = t[keep], ref[keep], div[keep], bb[keep]
    with pytest.raises(WaveformError):
        bench.measure(t, ref, div, bb, VDDL)


def test_bench_without_corner_settings_fails(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "tests" / "cases" / "sampler_cells_missing.spice"))
    assert bench.main() == 1


def test_bench_counts_a_dropped_decision_by_its_final_level():
    bench = load_bench()
    skews = np.array([-6, 5, -2.5, -1, 4, 7, -8, 1.5, 2, -9, 3]) * 1e-12
    decisions = (skews < 0).astype(int)
    t, ref, div, bb = waveforms(skews, decisions)
    edge = FIRST + 2 * PERIOD
    bb[(t > edge + 1.6e-9) & (t < edge + 3.1e-9)] = VDDL
    read, _, delays = bench.measure(t, ref, div, bb, VDDL)[1:]
    assert read.tolist() == decisions.tolist()
    assert np.isnan(delays[1])


def test_bench_takes_a_mid_level_decision_as_undecided():
    bench = load_bench()
    skews = np.array([-6, 5, -2.5, -1, 4, 7, -8, 1.5, 2, -9, 3]) * 1e-12
    decisions = (skews < 0).astype(int)
    t, ref, div, bb = waveforms(skews, decisions)
    edge = FIRST + 3 * PERIOD
    bb[(t > edge + 8.5e-9) & (t < edge + 9.2e-9)] = VDDL / 2
    read = bench.measure(t, ref, div, bb, VDDL)[1]
    assert read[2] == UNDECIDED
    assert np.delete(read, 2).tolist() == np.delete(decisions, 2).tolist()


def test_supply_power_over_whole_cycles():
    bench = load_bench()
    skews = np.zeros(11)
    t, ref, _, _ = waveforms(skews, np.zeros(11, dtype=int))
    current = np.where((t % PERIOD) < PERIOD / 4, -40e-6, 0.0)
    assert bench.supply_power(t, current, VDDL, ref) == pytest.approx(VDDL * 10e-6, rel=1e-3)
    assert bench.supply_power(t, -current, VDDL, ref) == pytest.approx(-VDDL * 10e-6, rel=1e-3)
    with pytest.raises(WaveformError):
        bench.supply_power(t, current, VDDL, np.zeros_like(ref))


def run_on(monkeypatch, tmp_path, bench, wave):
    """The bench's main on a given waveform set, with no ngspice run."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.spice, "run", lambda *args: "")
    monkeypatch.setattr(bench.spice, "read_raw", lambda path: wave)


@pytest.mark.parametrize("missing", ["v(ref)", "v(div)", "v(bb)"])
def test_bench_without_a_pfd_pin_fails(monkeypatch, tmp_path, missing):
    bench = load_bench()
    skews = np.linspace(-10, 10, bench.MIN_CYCLES) * 1e-12
    t, ref, div, bb = waveforms(skews, (skews < 0).astype(int))
    wave = {"time": t, "v(ref)": ref, "v(div)": div, "v(bb)": bb,
            "i(vddl)": np.full(t.shape, -1e-5)}
    del wave[missing]
    run_on(monkeypatch, tmp_path, bench, wave)
    assert bench.main() == 1


def test_bench_reads_the_pfd_pins(monkeypatch, tmp_path, capsys):
    bench = load_bench()
    skews = np.array([-6, 5, -2.5, -1, 4, 7, -8, 1.5, 2, -9, 3, -3.5, -2, -3, -2.5]) * 1e-12
    decisions = (skews < -2.75e-12).astype(int)
    skews[-1] = -2.6e-12
    decisions[-1] = 0
    t, ref, div, bb = waveforms(skews, decisions)
    wave = {"time": t, "v(ref)": ref, "v(div)": div, "v(bb)": bb,
            "i(vddl)": np.full(t.shape, -1e-5)}
    run_on(monkeypatch, tmp_path, bench, wave)
    assert bench.main() == 0
    assert "offset_ps = -2.800" in capsys.readouterr().out
