import numpy as np
import pytest

from fieldclock.divider import (CountError, average, input_capacitance, period_counts,
                                segment_counts, top_frequency, wrong_cases)
from fieldclock.waves import crossings


def clock_edges(freq, cycles, start=0.0):
    return start + np.arange(cycles) / freq


def divided_edges(inputs, ratios, delay):
    """One divided edge after every ratio input edges, each ratio in turn."""
    index, edges = 0, []
    for ratio in ratios:
        edges.append(inputs[index] + delay)
        index += ratio
    return np.array(edges)


def test_counts_of_a_known_ratio():
    inputs = clock_edges(3.2e9, 400)
    divided = divided_edges(inputs, [32] * 10, delay=0.37e-9)
    assert list(period_counts(inputs, divided)) == [32] * 9


def test_counts_from_waveforms():
    freq = 4.7e9
    t = np.linspace(0, 60 / freq, 60 * 64, endpoint=False)
    clock = np.sin(2 * np.pi * freq * t)
    # divide by 5 with a 2/5 duty cycle, delayed by 130 ps
    phase = np.floor((t - 130e-12) * freq) % 5
    divided = np.where((phase < 2) & (t > 130e-12), 1.2, 0.0)
    counts = period_counts(crossings(t, clock, 0.0, "rise"), crossings(t, divided, 0.6, "rise"))
    assert set(counts) == {5}


def test_one_missing_input_edge_is_seen():
    inputs = clock_edges(2.4e9, 200)
    divided = divided_edges(inputs, [25] * 6, delay=0.2e-9)
    assert list(period_counts(np.delete(inputs, 60), divided)) == [25, 25, 24, 25, 25]


def test_a_glitch_on_the_divided_clock_splits_a_period():
    inputs = clock_edges(2.4e9, 200)
    divided = divided_edges(inputs, [25] * 6, delay=0.2e-9)
    glitch = np.sort(np.append(divided, divided[2] + 3.1 / 2.4e9))
    assert list(period_counts(inputs, glitch)) == [25, 25, 3, 22, 25, 25]


def test_segments_take_their_own_periods_and_skip_the_first():
    freq = 3.2e9
    inputs = clock_edges(freq, 1000)
    divided = divided_edges(inputs, [24] * 6 + [35] * 20, delay=0.3e-9)
    change = divided[6] - 1e-10
    segments = [(0.0, change), (change, inputs[-1])]
    first, second = segment_counts(inputs, divided, segments, skip=1, minimum=3)
    assert list(first) == [24] * 4
    assert set(second) == {35}
    assert len(second) == 19 - 1


def test_a_segment_with_too_few_periods_fails():
    inputs = clock_edges(3.2e9, 300)
    divided = divided_edges(inputs, [32] * 4, delay=0.3e-9)
    with pytest.raises(CountError):
        segment_counts(inputs, divided, [(0.0, divided[-1])], skip=1, minimum=3)


def test_wrong_cases_counts_each_case_once_in_either_order():
    good, bad = np.array([29, 29, 29]), np.array([29, 30, 29])
    assert wrong_cases([good, bad], [29, 29]) == 1
    assert wrong_cases([bad, good], [29, 29]) == 1
    assert wrong_cases([good, good], [28, 28]) == 2


def test_top_frequency_stops_at_the_first_failing_frequency():
    errors = {2.4: 0, 3.2: 0, 4.0: 0, 4.7: 1, 5.0: 0}
    assert top_frequency(errors) == 4.0
    assert top_frequency(dict(reversed(list(errors.items())))) == 4.0
    assert top_frequency({5.0: 0, 2.4: 0, 4.7: 0, 3.2: 0, 4.0: 0}) == 5.0
    assert top_frequency({2.4: 2, 3.2: 0}) == 0.0


def test_input_capacitance_of_a_capacitor_with_a_shunt_resistor():
    freq, cap = 3.2e9, 21e-15
    t = np.linspace(0, 8 / freq, 8 * 200)
    v = 1.6 + 0.2 * np.sin(2 * np.pi * freq * t)
    i = cap * np.gradient(v, t) + (v - 1.6) / 2e3
    assert input_capacitance(t, v, i, freq) == pytest.approx(cap, rel=0.01)
    assert input_capacitance(t, v, -i, freq) == pytest.approx(-cap, rel=0.01)


def test_average_of_a_known_waveform():
    t = np.linspace(0, 1e-9, 101)
    y = np.where(t < 0.25e-9, 4.0, 2.0)
    assert average(t, y, 0.5e-9, 1e-9) == pytest.approx(2.0)
    assert average(t, 2 * t / 1e-9, 0, 1e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("bad", ["nan", "backwards", "short", "uncovered"])
def test_garbled_edges_fail(bad):
    inputs = clock_edges(3.2e9, 200)
    divided = divided_edges(inputs, [32] * 5, delay=0.3e-9)
    if bad == "nan":
        divided[2] = np.nan
    elif bad == "backwards":
        inputs = inputs[::-1]
    elif bad == "short":
        divided = divided[:1]
    else:
        inputs = inputs[:100]
    with pytest.raises(CountError):
        period_counts(inputs, divided)


@pytest.mark.parametrize("bad", ["nan", "short", "periods", "empty"])
def test_garbled_capacitance_input_fails(bad):
    freq = 3.2e9
    t = np.linspace(0, 4 / freq, 400)
    v = np.sin(2 * np.pi * freq * t)
    i = np.cos(2 * np.pi * freq * t)
    periods = None
    if bad == "nan":
        i[7] = np.nan
    elif bad == "short":
        i = i[:-1]
    elif bad == "periods":
        periods = 9
    else:
        errors = {}
        with pytest.raises(CountError):
            top_frequency(errors)
        return
    with pytest.raises(CountError):
        input_capacitance(t, v, i, freq, periods)
