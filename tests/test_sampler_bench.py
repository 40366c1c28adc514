import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fieldclock.sampler import decision_point, logic_level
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


def pwl_points(text):
    values = [float(x) for x in text[text.index("(") + 1:text.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_divided_clock_offset_moves_its_edge_later():
    bench = load_bench()
    offsets = [0.0, 3e-12, -4e-12]
    t, v = pwl_points(bench.clock_pwl(offsets, 1.2))
    edges = crossings(t, v, 0.6, "rise")
    expected = [bench.edge_time(k) + o + bench.DRIVE_EDGE / 2 for k, o in enumerate(offsets)]
    assert edges == pytest.approx(expected, abs=1e-15)
    falls = crossings(t, v, 0.6, "fall")
    assert falls[0] - edges[0] == pytest.approx(bench.PERIOD / 2, abs=1e-15)
