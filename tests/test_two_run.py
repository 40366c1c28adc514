import numpy as np
import pytest

from fieldclock.two_run import (count_ok, mean_value, pulse_steps, ring_counts, sign_ok,
                                step_slope)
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

# ctl steps of 50 uA into 1 pF, less a constant mismatch charge of 0.1 mV
GAIN = -50e-6 / 1e-12
ERRORS = np.array([3.0, 1.5, -0.5, 2.0, 0.5, -1.0]) * 1e-12


def test_steps_against_the_error_give_a_negative_slope():
    steps = GAIN * ERRORS - 1e-4
    assert step_slope(ERRORS, steps) == pytest.approx(GAIN)
    assert sign_ok(ERRORS, steps)
    assert sign_ok(-ERRORS, GAIN * -ERRORS + 1e-4)


def test_swapped_pump_is_caught():
    assert not sign_ok(ERRORS, -GAIN * ERRORS - 1e-4)
    assert not sign_ok(-ERRORS, -GAIN * -ERRORS + 1e-4)


def test_runaway_error_is_caught():
    errors = ERRORS + np.array([0, 5, 10, 15, 20, 25]) * 1e-12
    assert not sign_ok(errors, GAIN * errors)
    assert not sign_ok(-errors, GAIN * -errors)


def test_sign_rejects_garbled_or_flat_errors():
    with pytest.raises(WaveformError):
        sign_ok(np.full(6, 2e-12), GAIN * np.full(6, 2e-12))
    with pytest.raises(WaveformError):
        sign_ok(ERRORS[:3], GAIN * ERRORS[:3])
    with pytest.raises(WaveformError):
        sign_ok(ERRORS, np.append(GAIN * ERRORS[:-1], np.nan))
    with pytest.raises(WaveformError):
        sign_ok(ERRORS, GAIN * ERRORS[:-1])


# pump pulses from waveforms

def pulse_train(errors, reset=150e-12, level=1.2):
    """up rises at each reference edge and dn at the divided edge, both fall a reset later, and
    ctl steps by GAIN times the error at the end of each pulse."""
    reference = PERIOD * (1 + np.arange(errors.size))
    t = np.linspace(0, reference[-1] + 2e-9, 400001)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    ctl = np.full_like(t, 0.55)
    for edge, error in zip(reference, errors):
        late = edge + max(error, 0)
        up[(t >= edge) & (t < late + reset)] = level
        dn[(t >= edge + error) & (t < late + reset)] = level
        ctl[t >= late + reset] += GAIN * error
    return t, ctl, up, dn, reference


def test_pulse_steps_of_known_pulses():
    t, ctl, up, dn, reference = pulse_train(ERRORS)
    steps = pulse_steps(t, ctl, up, dn, reference, 0.6)
    assert np.allclose(steps, GAIN * ERRORS, atol=1e-7)
    assert sign_ok(ERRORS, steps)


def test_pulse_steps_with_up_and_dn_exchanged():
    t, ctl, up, dn, reference = pulse_train(-ERRORS)
    steps = pulse_steps(t, ctl, dn, up, reference, 0.6)
    assert np.allclose(steps, GAIN * -ERRORS, atol=1e-7)


def test_pulse_steps_need_every_pulse():
    t, ctl, up, dn, reference = pulse_train(ERRORS)
    with pytest.raises(WaveformError):
        pulse_steps(t, ctl, up, np.zeros_like(dn), reference, 0.6)
    with pytest.raises(WaveformError):
        pulse_steps(t, ctl, up, dn, np.append(reference, reference[-1] + PERIOD), 0.6)


def test_mean_value_of_a_ramp():
    t = np.linspace(0, 1, 101)
    assert mean_value(t, 2 * t, 0.2, 0.6) == pytest.approx(0.8)


def test_mean_value_rejects_short_runs():
    t = np.linspace(0, 40e-9, 401)
    ctl = np.full_like(t, 0.55)
    with pytest.raises(WaveformError):
        mean_value(t, ctl, 30e-9, 50e-9)
    with pytest.raises(WaveformError):
        mean_value(t, ctl[:-1], 10e-9, 20e-9)
