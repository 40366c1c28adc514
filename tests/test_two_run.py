import numpy as np
import pytest

from fieldclock.two_run import correction, count_ok, mean_value, ring_counts, sign_ok
from fieldclock.waves import WaveformError

RING = 3.2e9
PERIOD = 10e-9


def ring_wave(stop, points_per_cycle=40):
    t = np.linspace(0, stop, int(stop * RING * points_per_cycle) + 1)
    return t, 0.4 * np.sin(2 * np.pi * RING * t)


# ring cycles between divided edges

def test_counts_of_a_divide_by_32():
    t, v = ring_wave(60e-9)
    divided = 0.3 / RING + np.arange(5) * 32 / RING
    counts = ring_counts(t, v, divided)
    assert np.allclose(counts, [32] * 4, atol=1e-6)
    assert count_ok(counts, 32)


def test_divided_edges_beside_ring_edges_count_whole_periods():
    t, v = ring_wave(60e-9, points_per_cycle=400)
    offsets = np.array([3e-12, -3e-12, 3e-12, -3e-12, 3e-12])
    divided = 1 / RING + np.arange(5) * 32 / RING + offsets
    counts = ring_counts(t, v, divided)
    assert np.allclose(counts, 32, atol=0.05)
    assert count_ok(counts, 32)


def test_a_quarter_cycle_jump_fails_the_count():
    assert not count_ok(np.array([32.0, 32.3, 31.7]), 32)
    assert not count_ok(np.array([31.7, 32.0]), 32)


def test_divide_by_16_fails_the_count():
    t, v = ring_wave(60e-9)
    divided = 0.3 / RING + np.arange(5) * 16 / RING
    counts = ring_counts(t, v, divided)
    assert np.allclose(counts, [16] * 4, atol=1e-6)
    assert not count_ok(counts, 32)


def test_one_long_period_fails_the_count():
    t, v = ring_wave(60e-9)
    divided = 0.3 / RING + np.array([0, 32, 65, 97]) / RING
    counts = ring_counts(t, v, divided)
    assert np.allclose(counts, [32, 33, 32], atol=1e-6)
    assert not count_ok(counts, 32)
    assert not count_ok(counts[::-1], 32)


def test_counting_rejects_garbled_edges():
    t, v = ring_wave(20e-9)
    with pytest.raises(WaveformError):
        ring_counts(t, v, [5e-9])
    with pytest.raises(WaveformError):
        ring_counts(t, v, [5e-9, 4e-9, 8e-9])
    with pytest.raises(WaveformError):
        ring_counts(t, v, [5e-9, np.nan])
    with pytest.raises(WaveformError):
        ring_counts(t, v, [5e-9, 30e-9])
    with pytest.raises(WaveformError):
        ring_counts(t, np.zeros_like(v), [5e-9, 15e-9])
    with pytest.raises(WaveformError):
        count_ok([], 32)


# correction sign

def test_late_divided_clock_needs_lower_ctl():
    assert sign_ok(30e-12, 5e-12, -2e-3, -1)
    assert sign_ok(30e-12, -5e-12, -2e-3, 0)


def test_early_divided_clock_needs_higher_ctl():
    assert sign_ok(-30e-12, -5e-12, 2e-3, 1)


def test_swapped_sign_is_caught():
    assert not sign_ok(30e-12, 5e-12, 2e-3, 0)
    assert not sign_ok(-30e-12, -5e-12, -2e-3, 0)
    assert not sign_ok(30e-12, 5e-12, -2e-3, 1)


def test_growing_error_is_caught():
    assert not sign_ok(30e-12, 40e-12, -2e-3, 0)
    assert not sign_ok(-30e-12, 40e-12, 2e-3, 0)


def test_sign_rejects_garbled_figures():
    with pytest.raises(WaveformError):
        sign_ok(0.0, 5e-12, -2e-3)
    with pytest.raises(WaveformError):
        sign_ok(30e-12, np.nan, -2e-3)
    with pytest.raises(WaveformError):
        sign_ok(30e-12, 5e-12, np.inf)


# correction from waveforms

def test_correction_of_a_decaying_error():
    close = 20.5e-9
    reference = PERIOD * (1 + np.arange(12))
    errors = 30e-12 * 0.5 ** np.clip(np.arange(12) - 2, 0, None)
    divided = reference + errors
    t = np.linspace(0, reference[-1] + 1e-9, 20001)
    ctl = np.where(t < close, 0.55, 0.552 - 0.003 * (1 - np.exp(-(t - close) / 5e-9)))
    first, last, change = correction(reference, divided, t, ctl, close, PERIOD)
    assert first == pytest.approx(30e-12)
    assert last == pytest.approx(30e-12 * 0.5 ** 9)
    before = mean_value(t, ctl, close - PERIOD, close)
    expected = mean_value(t, ctl, reference[-2], reference[-1]) - before
    assert change == pytest.approx(expected, rel=1e-6)
    assert change == pytest.approx(-1e-3, abs=2e-5)
    assert sign_ok(first, last, change)


def test_mean_value_of_a_ramp():
    t = np.linspace(0, 1, 101)
    assert mean_value(t, 2 * t, 0.2, 0.6) == pytest.approx(0.8)


def test_correction_rejects_short_runs():
    reference = PERIOD * (1 + np.arange(3))
    t = np.linspace(0, 40e-9, 401)
    ctl = np.full_like(t, 0.55)
    with pytest.raises(WaveformError):
        correction(reference, reference + 1e-12, t, ctl, 25e-9, PERIOD)
    with pytest.raises(WaveformError):
        mean_value(t, ctl, 30e-9, 50e-9)
    with pytest.raises(WaveformError):
        mean_value(t, ctl[:-1], 10e-9, 20e-9)
