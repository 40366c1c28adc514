import numpy as np
import pytest
from scipy.special import jv

from fieldclock.measure import (LOCK_BOUND, LOCK_CYCLES, clock_edges, fm_spur_dbc, lock,
                                phase_error, settled_from, spur_dbc, static_phase, supply_power)
from fieldclock.waves import WaveformError

PERIOD = 10e-9


def reference_train(cycles=100):
    return PERIOD * (1 + np.arange(cycles))


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    t = np.cumsum(step * rng.uniform(0.5, 1.5, int(2 * stop / step)))
    return np.concatenate(([0.0], t[t < stop]))


# edges and phase error

def test_clock_edges_of_square_wave_after_start():
    t = np.linspace(0, 50e-9, 5001)
    v = 1.2 * ((t % PERIOD) < PERIOD / 2)
    edges = clock_edges(t, v, 0.6, start=15e-9)
    assert edges[0] == pytest.approx(20e-9, abs=20e-12)
    assert edges.size == 3


def test_known_offset_has_sign_of_late_divided_clock():
    reference = reference_train()
    times, errors = phase_error(reference, reference + 30e-12)
    assert np.allclose(errors, 30e-12, atol=1e-15)
    assert np.allclose(times, reference)
    _, swapped = phase_error(reference + 30e-12, reference)
    assert np.allclose(swapped, -30e-12, atol=1e-15)


def test_each_divided_edge_pairs_with_nearest_reference_edge():
    reference = reference_train(10)
    divided = np.array([reference[3] - 4e-9, reference[6] + 4.5e-9])
    times, errors = phase_error(reference, divided)
    assert np.allclose(times, [reference[3], reference[6]])
    assert np.allclose(errors, [-4e-9, 4.5e-9])


@pytest.mark.parametrize("bad", ["empty", "single", "nan", "backwards"])
def test_garbled_edges_fail(bad):
    reference = reference_train(10)
    divided = reference.copy()
    if bad == "empty":
        divided = divided[:0]
    elif bad == "single":
        divided = divided[:1]
    elif bad == "nan":
        divided[4] = np.nan
    else:
        divided = divided[::-1]
    with pytest.raises(WaveformError):
        phase_error(reference, divided)


def test_edges_of_flat_signal_fail():
    t = np.linspace(0, 50e-9, 101)
    with pytest.raises(WaveformError):
        clock_edges(t, np.zeros_like(t), 0.6)


# lock

def settling(cycles=200, tau=20, start=200e-12):
    reference = reference_train(cycles)
    error = start * np.exp(-np.arange(cycles) / tau)
    return reference, reference + error


def test_lock_reports_settle_edge():
    reference, divided = settling()
    found = lock(reference, divided)
    index = int(np.ceil(20 * np.log(200 / 20)))
    assert found.locked
    assert found.settle_time == pytest.approx(reference[index])
    assert found.stop == pytest.approx(reference[-1])


def test_lock_settles_later_with_tighter_bound():
    reference, divided = settling()
    loose = lock(reference, divided, bound=40e-12)
    tight = lock(reference, divided, bound=10e-12)
    assert tight.settle_time - loose.settle_time == pytest.approx(20 * np.log(4) * PERIOD, abs=PERIOD)


def test_negative_error_settles_like_positive():
    reference, divided = settling(start=-200e-12)
    assert lock(reference, divided).settle_time == lock(*settling()).settle_time


def test_no_lock_when_error_leaves_bound_near_end():
    reference, divided = settling()
    divided[-10] += 3 * LOCK_BOUND
    found = lock(reference, divided)
    assert not found.locked
    assert found.cycles < LOCK_CYCLES


def test_no_lock_at_half_the_divided_frequency():
    reference = reference_train(100)
    assert not lock(reference, reference[::2]).locked


def test_no_lock_at_twice_the_divided_frequency():
    reference = reference_train(100)
    doubled = np.sort(np.concatenate((reference, reference + PERIOD / 2)))
    assert not lock(reference, doubled).locked


def test_no_lock_with_one_missing_divided_edge():
    reference = reference_train(100)
    divided = np.delete(reference + 5e-12, 90)
    found = lock(reference, divided)
    assert not found.locked
    assert found.settle_time == pytest.approx(reference[91])


def test_last_divided_edge_may_fall_after_the_run():
    reference = reference_train(100)
    assert lock(reference, reference[:-1] + 10e-12).locked


def test_lock_rejects_a_meaningless_bound():
    reference = reference_train(100)
    with pytest.raises(ValueError):
        lock(reference, reference, bound=0)


# static phase

def test_static_phase_is_mean_in_window():
    reference = reference_train(100)
    error = np.where(np.arange(100) < 50, 100e-12, 4e-12 + 2e-12 * (-1) ** np.arange(100))
    value = static_phase(reference, reference + error, reference[50], reference[-1])
    assert value == pytest.approx(4e-12, abs=0.1e-12)
    assert static_phase(reference + error, reference, reference[50], reference[-1]) == \
        pytest.approx(-4e-12, abs=0.1e-12)


def test_static_phase_fails_on_empty_window():
    reference = reference_train(100)
    with pytest.raises(WaveformError):
        static_phase(reference, reference, 5e-6, 6e-6)


# spur

CARRIER = 3.2e9


def phase_modulated(beta, stop=1.2e-6):
    t = uneven_time(stop, 1 / (CARRIER * 40))
    modulation = beta * np.sin(2 * np.pi * 100e6 * t)
    return t, 0.3 * np.sin(2 * np.pi * CARRIER * t + modulation)


def test_phase_modulation_gives_bessel_sidebands():
    beta = 0.02
    t, v = phase_modulated(beta)
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert spur_dbc(t, v, 0.1e-6, 1.1e-6) == pytest.approx(expected, abs=0.5)


def test_twice_the_modulation_is_six_db_up():
    t, v = phase_modulated(0.01)
    small = spur_dbc(t, v, 0.1e-6, 1.1e-6)
    t, v = phase_modulated(0.02)
    assert spur_dbc(t, v, 0.1e-6, 1.1e-6) - small == pytest.approx(6.0, abs=0.3)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.003), (0.003, 0.01)])
def test_larger_sideband_is_taken_from_either_side(lower, upper):
    t = uneven_time(1.2e-6, 1 / (CARRIER * 40))
    v = np.sin(2 * np.pi * CARRIER * t) + lower * np.sin(2 * np.pi * (CARRIER - 100e6) * t) \
        + upper * np.sin(2 * np.pi * (CARRIER + 100e6) * t)
    assert spur_dbc(t, v, 0.1e-6, 1.1e-6) == pytest.approx(-40.0, abs=0.3)


def test_tone_at_other_offset_is_not_a_reference_spur():
    t = uneven_time(1.2e-6, 1 / (CARRIER * 40))
    v = np.sin(2 * np.pi * CARRIER * t) + 0.01 * np.sin(2 * np.pi * (CARRIER + 50e6) * t)
    assert spur_dbc(t, v, 0.1e-6, 1.1e-6) < -80


@pytest.mark.parametrize("bad", ["outside", "short", "slow", "nan"])
def test_spur_fails_on_unusable_input(bad):
    t, v = phase_modulated(0.02)
    start, stop = 0.1e-6, 1.1e-6
    if bad == "outside":
        stop = 2e-6
    elif bad == "short":
        stop = start + 50e-9
    elif bad == "slow":
        v = np.sin(2 * np.pi * 150e6 * t)
    else:
        v[100] = np.nan
    with pytest.raises(WaveformError):
        spur_dbc(t, v, start, stop)


def test_short_window_resolves_with_fewer_bins():
    t, v = phase_modulated(0.02, stop=0.2e-6)
    expected = 20 * np.log10(jv(1, 0.02) / jv(0, 0.02))
    assert spur_dbc(t, v, 0.02e-6, 0.145e-6, min_bins=12) == pytest.approx(expected, abs=0.5)
    with pytest.raises(WaveformError):
        spur_dbc(t, v, 0.02e-6, 0.145e-6)
    with pytest.raises(ValueError):
        spur_dbc(t, v, 0.02e-6, 0.145e-6, min_bins=4)


# spur from the instantaneous frequency

def frequency_modulated(first, second, sign=1.0, stop=400e-9):
    """Phase first sin(wt) + second sin(2wt) at 100 MHz on the carrier, as a frequency."""
    t = uneven_time(stop, 20e-12)
    w = 2 * np.pi * 100e6
    deviation = first * 100e6 * np.cos(w * t) + 2 * second * 100e6 * np.cos(2 * w * t)
    return t, CARRIER + sign * deviation


def jacobi_anger(first, second, line):
    """Amplitude of line (in multiples of the modulation) of exp(j phase)."""
    return abs(sum(jv(n, first) * jv((line - n) // 2, second) for n in range(-9, 10)
                   if (line - n) % 2 == 0))


def test_sinusoidal_fm_gives_bessel_sidebands():
    t, f = frequency_modulated(0.02, 0.0)
    expected = 20 * np.log10(jv(1, 0.02) / jv(0, 0.02))
    assert fm_spur_dbc(t, f, 20e-9, 340e-9) == pytest.approx(expected, abs=0.05)


def test_twice_the_deviation_is_six_db_up():
    t, f = frequency_modulated(0.01, 0.0)
    small = fm_spur_dbc(t, f, 20e-9, 340e-9)
    t, f = frequency_modulated(0.02, 0.0)
    assert fm_spur_dbc(t, f, 20e-9, 340e-9) - small == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_larger_fm_sideband_is_taken_from_either_side(sign):
    # the second harmonic puts the lower line 1.7 dB above the upper one, and a negated
    # deviation exchanges them
    t, f = frequency_modulated(0.02, 0.2, sign)
    lines = [jacobi_anger(0.02, 0.2, line) for line in (-1, 0, 1)]
    expected = 20 * np.log10(max(lines[0], lines[2]) / lines[1])
    assert lines[0] > 1.2 * lines[2]
    assert fm_spur_dbc(t, f, 20e-9, 340e-9) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("bad", ["outside", "fraction", "short", "nan", "length"])
def test_fm_spur_fails_on_unusable_input(bad):
    t, f = frequency_modulated(0.02, 0.0)
    start, stop = 20e-9, 340e-9
    if bad == "outside":
        stop = 500e-9
    elif bad == "fraction":
        stop = 345e-9
    elif bad == "short":
        stop = start + 10e-9
    elif bad == "nan":
        f[100] = np.nan
    else:
        f = f[:-1]
    with pytest.raises(WaveformError):
        fm_spur_dbc(t, f, start, stop)


# settling of the error

def test_settled_from_the_last_edge_outside_the_bound():
    times = PERIOD * np.arange(10)
    errors = np.array([9, -6, 4, -3, 2.5, 1.5, -1, 0.5, 1, -0.5]) * 1e-12
    assert settled_from(times, errors, 0.0, 2e-12, 0.0, 1.0) == pytest.approx(5 * PERIOD)
    assert settled_from(times, -errors, 0.0, 2e-12, 0.0, 1.0) == pytest.approx(5 * PERIOD)
    assert settled_from(times, errors + 1e-12, 1e-12, 2e-12, 0.0, 1.0) == pytest.approx(5 * PERIOD)
    assert settled_from(times, errors, 0.0, 3.5e-12, 0.0, 1.0) == pytest.approx(3 * PERIOD)


def test_settled_from_fails_when_still_outside():
    times = PERIOD * np.arange(10)
    errors = np.full(10, 1e-12)
    errors[-1] = 5e-12
    with pytest.raises(WaveformError):
        settled_from(times, errors, 0.0, 2e-12, 0.0, 1.0)
    with pytest.raises(WaveformError):
        settled_from(times, errors[:-1], 0.0, 2e-12, 0.0, 1.0)
    with pytest.raises(WaveformError):
        settled_from(times, errors, 0.0, 2e-12, 5.0, 6.0)


# power

def test_supply_power_of_known_current():
    t = uneven_time(1e-6, 1e-9)
    current = -10e-3 * np.ones_like(t)
    assert supply_power(t, 1.8, current, 0.2e-6, 0.8e-6) == pytest.approx(18e-3, rel=1e-9)
    assert supply_power(t, 1.8, -current, 0.2e-6, 0.8e-6) == pytest.approx(-18e-3, rel=1e-9)


def test_supply_power_averages_over_window_only():
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, -20e-3, -10e-3)
    assert supply_power(t, 1.2, current, 0.6e-6, 1e-6) == pytest.approx(12e-3, rel=1e-6)
    assert supply_power(t, 1.2, current, 0.25e-6, 0.75e-6) == pytest.approx(18e-3, rel=1e-3)


@pytest.mark.parametrize("bad", ["outside", "nan", "length"])
def test_supply_power_fails_on_unusable_input(bad):
    t = np.linspace(0, 1e-6, 1001)
    current = -10e-3 * np.ones_like(t)
    stop = 0.8e-6
    if bad == "outside":
        stop = 1.5e-6
    elif bad == "nan":
        current[3] = np.nan
    else:
        current = current[:-1]
    with pytest.raises(WaveformError):
        supply_power(t, 1.8, current, 0.2e-6, stop)
