import math

import numpy as np
import pytest

from fieldclock.bias import PINS, drop_time, loads, ramp_settling, settle_time, worst
from fieldclock.waves import WaveformError

TAU = 1e-6


def rise(stop=20e-6, points=20001, delay=2e-6):
    t = np.linspace(0, stop, points)
    y = 50e-6 * (1 - np.exp(-np.clip(t - delay, 0, None) / TAU))
    return t, y


def test_settling_of_first_order_rise():
    t, y = rise()
    # 1 % band of a first-order step is reached after ln(100) time constants
    found = settle_time(t, y, 2e-6, 20e-6, 50e-6, 0.01)
    assert found == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_settling_counts_from_start():
    t, y = rise()
    assert settle_time(t, y, 0.0, 20e-6, 50e-6, 0.01) == pytest.approx(
        2e-6 + TAU * math.log(100), rel=2e-3)


def test_overshoot_is_caught_on_its_last_exit():
    t = np.linspace(0, 20e-6, 20001)
    y = 50e-6 * (1 + 0.2 * np.exp(-t / TAU) * np.cos(2 * np.pi * t / (4 * TAU)))
    found = settle_time(t, y, 0.0, 20e-6, 50e-6, 0.01)
    assert 2e-6 < found < TAU * math.log(20) + 1e-6
    assert abs(y[t >= found][0] / 50e-6 - 1) <= 0.0101


def test_never_settling_fails():
    t, y = rise(stop=3e-6)
    with pytest.raises(WaveformError):
        settle_time(t, y, 0.0, 3e-6, 50e-6, 0.01)


def test_drop_of_first_order_fall():
    t = np.linspace(0, 20e-6, 20001)
    y = 50e-6 * np.exp(-np.clip(t - 5e-6, 0, None) / TAU)
    # 5 % of the on value is reached after ln(20) time constants
    assert drop_time(t, y, 5e-6, 20e-6, 50e-6, 0.05) == pytest.approx(TAU * math.log(20), rel=2e-3)


def test_no_drop_fails():
    t, y = rise()
    with pytest.raises(WaveformError):
        drop_time(t, y, 5e-6, 20e-6, 50e-6, 0.05)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "empty window"])
def test_garbled_waveform_fails(bad):
    t, y = rise()
    start, stop = 0.0, 20e-6
    if bad == "nan":
        y[100] = np.nan
    elif bad == "short":
        y = y[:-1]
    elif bad == "backwards":
        t = t[::-1]
    else:
        start, stop = 30e-6, 40e-6
    with pytest.raises(WaveformError):
        settle_time(t, y, start, stop, 50e-6, 0.01)
    with pytest.raises(WaveformError):
        drop_time(t, 50e-6 - y, start, stop, 50e-6, 0.05)


def test_worst_in_both_orders():
    assert worst({"ib_cp": 2.0, "ib_ring0": 1.0}) == ("ib_cp", 2.0)
    assert worst({"ib_ring0": 1.0, "ib_cp": 2.0}) == ("ib_cp", 2.0)
    with pytest.raises(WaveformError):
        worst({})


RAMP_END = 5e-6


def ramp_rise(delay, tau, stop=10e-6, points=10001, final=1.045):
    t = np.linspace(0, stop, points)
    return t, final * (1 - np.exp(-np.clip(t - delay, 0, None) / tau))


def test_ramp_settling_counts_from_the_ramp_end():
    t, y = ramp_rise(RAMP_END, 0.1e-6)
    settle, final = ramp_settling(t, y, RAMP_END, 0.01)
    assert settle == pytest.approx(0.1e-6 * math.log(100), rel=5e-3)
    assert final == pytest.approx(1.045, rel=1e-6)


def test_ramp_settling_of_a_rise_begun_before_the_ramp_end():
    t, y = ramp_rise(2e-6, 1e-6, stop=30e-6, points=30001)
    settle, _ = ramp_settling(t, y, RAMP_END, 0.01)
    assert settle == pytest.approx(2e-6 + 1e-6 * math.log(100) - RAMP_END, rel=5e-3)


def test_ramp_settling_from_above():
    t = np.linspace(0, 10e-6, 10001)
    y = 1.045 * (1 + 0.5 * np.exp(-np.clip(t - RAMP_END, 0, None) / 0.1e-6))
    settle, final = ramp_settling(t, y, RAMP_END, 0.01)
    assert settle == pytest.approx(0.1e-6 * math.log(50), rel=5e-3)
    assert final == pytest.approx(1.045, rel=1e-6)


def test_ramp_settling_is_zero_when_settled_before_the_ramp_end():
    t, y = ramp_rise(1e-6, 0.1e-6)
    assert ramp_settling(t, y, RAMP_END, 0.01) == (0.0, pytest.approx(1.045, rel=1e-6))


@pytest.mark.parametrize("bad", ["dead", "ends early", "nan", "short", "empty"])
def test_ramp_settling_fails_on_bad_runs(bad):
    t, y = ramp_rise(RAMP_END, 0.1e-6)
    if bad == "dead":
        y = np.zeros_like(t)
    elif bad == "ends early":
        t, y = t[t < 4e-6], y[t < 4e-6]
    elif bad == "nan":
        y[-1] = np.nan
    elif bad == "short":
        y = y[:-1]
    else:
        t, y = np.array([]), np.array([])
    with pytest.raises(WaveformError):
        ramp_settling(t, y, RAMP_END, 0.01)


def test_loads_cover_every_pin():
    text = loads()
    for pin in PINS:
        assert f"vam_{pin} {pin} " in text
    assert text.count("npn13G2") == 8
    assert text.count("sg13_hv_nmos") == 2
