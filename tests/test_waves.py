import numpy as np
import pytest

from fieldclock.waves import WaveformError, crossings, frequency


def sine(freq, cycles=20, points=64, phase=0.0):
    t = np.arange(cycles * points) / (points * freq)
    return t, np.sin(2 * np.pi * freq * t + phase)


def test_frequency_of_known_sine():
    t, v = sine(3.2e9)
    assert frequency(t, v, 0.0) == pytest.approx(3.2e9, rel=1e-4)


def test_rising_and_falling_edges_are_told_apart():
    t, v = sine(1e9)
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    assert rise[1] == pytest.approx(1e-9, abs=1e-13)
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_level_moves_crossing_by_interpolation():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 2.0])
    assert crossings(t, v, 0.25)[0] == pytest.approx(0.25)


def test_too_few_edges_fail():
    t, v = sine(1e9, cycles=1)
    with pytest.raises(WaveformError):
        frequency(t, v, 0.0)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_garbled_waveform_fails(bad):
    t, v = sine(1e9)
    if bad == "nan":
        v[5] = np.nan
    elif bad == "short":
        v = v[:-1]
    else:
        t = t[::-1]
    with pytest.raises(WaveformError):
        crossings(t, v, 0.0)
