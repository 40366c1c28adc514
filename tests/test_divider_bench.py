import numpy as np
import pytest

from fieldclock.divider import (CountError, average, case_cycles, input_capacitance, period_cycles,
                                top_frequency, wrong_cases)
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


def test_cycles_of_a_known_ratio():
    inputs = clock_edges(3.2e9, 400)
    divided = divided_edges(inputs, [32] * 10, delay=0.37e-9)
    assert period_cycles(inputs, divided) == pytest.approx([32] * 9, abs=1e-9)


def test_cycles_from_waveforms():
    freq = 4.7e9
    t = np.linspace(0, 60 / freq, 60 * 64, endpoint=False)
    clock = np.sin(2 * np.pi * freq * t)
    # divide by 5 with a 2/5 duty cycle, delayed by 130 ps
    phase = np.floor((t - 130e-12) * freq) % 5
    divided = np.where((phase < 2) & (t > 130e-12), 1.2, 0.0)
    cycles = period_cycles(crossings(t, clock, 0.0, "rise"), crossings(t, divided, 0.6, "rise"))
    assert cycles == pytest.approx([5] * cycles.size, abs=0.01)


def test_divided_edges_on_input_edges_still_count_right():
    # divided edges 3 ps either side of an input edge, as a pattern-dependent delay moves them
    freq = 3.2e9
    inputs = clock_edges(freq, 400)
    divided = divided_edges(inputs, [25] * 12, delay=2 / freq)
    divided[1::2] += 3e-12
    divided[::2] -= 3e-12
    cycles = period_cycles(inputs, divided)
    assert np.max(np.abs(cycles - 25)) < 0.02
    assert wrong_cases([cycles], [25]) == 0


def test_a_missing_divided_edge_doubles_a_period():
    inputs = clock_edges(2.4e9, 200)
    divided = np.delete(divided_edges(inputs, [25] * 7, delay=0.2e-9), 3)
    assert period_cycles(inputs, divided) == pytest.approx([25, 25, 50, 25, 25], abs=1e-9)


def test_a_glitch_on_the_divided_clock_splits_a_period():
    inputs = clock_edges(2.4e9, 200)
    divided = divided_edges(inputs, [25] * 6, delay=0.2e-9)
    glitch = np.sort(np.append(divided, divided[2] + 3.1 / 2.4e9))
    assert period_cycles(inputs, glitch) == pytest.approx([25, 25, 3.1, 21.9, 25, 25], abs=1e-9)


def test_cases_take_the_periods_that_start_in_their_window():
    freq = 3.2e9
    inputs = clock_edges(freq, 1000)
    divided = divided_edges(inputs, [24] * 6 + [35] * 20, delay=0.3e-9)
    # the change comes mid-way through the sixth period, which keeps the old count
    change = divided[5] + 12 / freq
    first, second = case_cycles(inputs, divided, [divided[0] - 1e-9, change], settle=0.8e-9,
                                hold=0.2e-9)
    assert first == pytest.approx([24] * 6, abs=1e-9)
    assert second == pytest.approx([35] * 19, abs=1e-9)


def test_periods_starting_near_a_change_or_in_start_up_are_dropped():
    freq = 3.2e9
    inputs = clock_edges(freq, 600)
    divided = divided_edges(inputs, [30] * 15, delay=0.3e-9)
    changes = [divided[1] - 0.1e-9, divided[8] - 0.5e-9]
    first, second = case_cycles(inputs, divided, changes, settle=0.8e-9, hold=0.2e-9)
    assert len(first) == 6
    assert len(second) == 5
    first, second = case_cycles(inputs, divided, changes, settle=0.0, hold=0.0)
    assert len(first) == 7
    assert len(second) == 6


def test_divided_edges_outside_the_input_edges_are_not_read():
    freq = 5e9
    inputs = clock_edges(freq, 300, start=50e-12)
    divided = np.append(10e-12, divided_edges(inputs, [24] * 10, delay=0.5e-9))
    with pytest.raises(CountError):
        period_cycles(inputs, divided)
    (cycles,) = case_cycles(inputs, divided, [44 / freq], settle=0.8e-9, hold=0.2e-9)
    assert cycles == pytest.approx([24] * 7, abs=1e-9)
    (cycles,) = case_cycles(inputs[:200], divided, [44 / freq], settle=0.8e-9, hold=0.2e-9)
    assert cycles == pytest.approx([24] * 6, abs=1e-9)


def test_wrong_cases_by_slack_and_period_count():
    assert wrong_cases([[25.2, 24.8]], [25]) == 0
    assert wrong_cases([[25.3, 25.0]], [25]) == 1
    assert wrong_cases([[26.0]], [25]) == 1
    assert wrong_cases([[24.0]], [25]) == 1
    assert wrong_cases([[]], [25]) == 1
    assert wrong_cases([[25.0]], [25], minimum=2) == 1
    with pytest.raises(CountError):
        wrong_cases([[25.0]], [25], slack=0.5)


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
        period_cycles(inputs, divided)


@pytest.mark.parametrize("bad", ["backwards", "negative", "none"])
def test_garbled_case_windows_fail(bad):
    inputs = clock_edges(3.2e9, 400)
    divided = divided_edges(inputs, [32] * 10, delay=0.3e-9)
    changes, settle = [divided[0], divided[4]], 0.8e-9
    if bad == "backwards":
        changes = changes[::-1]
    elif bad == "negative":
        settle = -1e-9
    else:
        changes = []
    with pytest.raises(CountError):
        case_cycles(inputs, divided, changes, settle, 0.2e-9)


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
