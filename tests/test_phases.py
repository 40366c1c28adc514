import numpy as np
import pytest

from fieldclock.phases import (LABELS, PhaseError, control_for, differential_edges, duty_cycles,
                               figures, frequency, nearest_band, phase_table, point_lines,
                               single_ended_duty, spacing_errors)

FREQ = 3.2e9
PERIOD = 1 / FREQ


def clock(t, delay=0.0, duty=0.5, amplitude=0.2, common=1.6):
    """CML pair whose differential output rises at delay (mod the period) and stays high for duty."""
    level = np.cos(np.pi * duty)
    x = 2 * np.pi * FREQ * (t - delay) + np.arcsin(level)
    diff = amplitude * np.tanh(4 * (np.sin(x) - level))
    return common + diff / 2, common - diff / 2


def waves(skews_deg=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5), cycles=20, points=400):
    """Time and the four outputs 45 degrees apart, each with its own extra delay and duty."""
    t = np.arange(cycles * points) / (points * FREQ)
    outputs = [clock(t, (45 * k + skews_deg[k]) / 360 * PERIOD, duties[k]) for k in range(4)]
    return t, outputs


def measured(skews_deg=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5)):
    t, outputs = waves(skews_deg, duties)
    edges = [differential_edges(t, vp, vn) for vp, vn in outputs]
    return phase_table(edges, 3 * PERIOD, 12)


def by_label(values):
    return dict(zip(LABELS, values))


# spacing

def test_ideal_quadrature_reads_zero():
    table, period = measured()
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert np.abs(spacing_errors(table, period)).max() < 0.01
    result = figures(table, period)
    assert result["spacing_max_deg"] == pytest.approx(0, abs=0.01)
    assert result["spacing_min_deg"] == pytest.approx(0, abs=0.01)


def test_late_phase_shortens_the_spacing_after_it():
    table, period = measured(skews_deg=(0, 2, 0, 0))
    errors = by_label(spacing_errors(table, period))
    assert errors["ck1"] == pytest.approx(-2, abs=0.01)
    assert errors["ck3_b"] == pytest.approx(2, abs=0.01)
    assert errors["ck3"] == pytest.approx(2, abs=0.01)
    assert errors["ck0"] == pytest.approx(0, abs=0.01)
    result = figures(table, period)
    assert result["spacing_max_deg"] == pytest.approx(2, abs=0.01)
    assert result["spacing_min_deg"] == pytest.approx(-2, abs=0.01)


def test_octant_spacing_shows_a_late_phase():
    table, period = measured(skews_deg=(0, 1.5, 0, 0))
    errors = by_label(spacing_errors(table, period, step=1))
    assert errors["ck0"] == pytest.approx(1.5, abs=0.01)
    assert errors["ck1"] == pytest.approx(-1.5, abs=0.01)


def rise_table(ck1_rise, ck3_rise):
    """Phase table in degrees with the rising edges of ck[1] and ck[3] moved."""
    row = np.arange(8) * 45.0
    row[1] += ck1_rise
    row[3] += ck3_rise
    return np.tile(row / 360 * PERIOD, (5, 1))


@pytest.mark.parametrize("ck1_rise, ck3_rise, largest, smallest",
                         [(2.0, 1.0, 2.0, -1.0), (1.0, 2.0, 1.0, -2.0)])
def test_unequal_spacings_in_both_orders(ck1_rise, ck3_rise, largest, smallest):
    result = figures(rise_table(ck1_rise, ck3_rise), PERIOD)
    assert result["spacing_max_deg"] == pytest.approx(largest)
    assert result["spacing_min_deg"] == pytest.approx(smallest)


# duty cycle

def test_short_high_time_reads_low():
    table, period = measured(duties=(0.5, 0.5, 0.45, 0.5))
    duty = by_label(duty_cycles(table, period))
    assert duty["ck2"] == pytest.approx(45, abs=0.01)
    assert duty["ck2_b"] == pytest.approx(55, abs=0.01)
    assert duty["ck0"] == pytest.approx(50, abs=0.01)


@pytest.mark.parametrize("duties, low, high",
                         [((0.48, 0.51, 0.5, 0.5), 48, 52), ((0.51, 0.48, 0.5, 0.5), 48, 52),
                          ((0.5, 0.49, 0.5, 0.52), 48, 52), ((0.5, 0.52, 0.5, 0.49), 48, 52)])
def test_extreme_duties_in_both_orders(duties, low, high):
    result = figures(*measured(duties=duties))
    assert result["duty_min_pct"] == pytest.approx(low, abs=0.01)
    assert result["duty_max_pct"] == pytest.approx(high, abs=0.01)


def test_single_ended_duty_of_a_short_pulse():
    t, outputs = waves(duties=(0.45, 0.5, 0.5, 0.5))
    vp, vn = outputs[0]
    assert single_ended_duty(t, vp, 3 * PERIOD, 12) == pytest.approx(45, abs=0.05)
    assert single_ended_duty(t, vn, 3 * PERIOD, 12) == pytest.approx(55, abs=0.05)


def test_flat_pin_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(PhaseError, match="swing"):
        single_ended_duty(t, np.full_like(t, 1.6), 0, 4)


# garbled or missing waves

def test_swapped_outputs_fail():
    t, outputs = waves()
    edges = [differential_edges(t, vp, vn) for vp, vn in outputs]
    edges[1], edges[2] = edges[2], edges[1]
    with pytest.raises(PhaseError, match="order"):
        phase_table(edges, 3 * PERIOD, 12)


def test_inverted_output_fails():
    t, outputs = waves()
    edges = [differential_edges(t, vp, vn) for vp, vn in outputs]
    edges[3] = edges[3][::-1]
    with pytest.raises(PhaseError, match="order"):
        phase_table(edges, 3 * PERIOD, 12)


def test_missing_output_fails():
    t, outputs = waves()
    edges = [differential_edges(t, vp, vn) for vp, vn in outputs[:3]]
    with pytest.raises(PhaseError, match="outputs"):
        phase_table(edges, 3 * PERIOD, 12)


def test_too_short_a_run_fails():
    t, outputs = waves()
    edges = [differential_edges(t, vp, vn) for vp, vn in outputs]
    with pytest.raises(PhaseError, match="edges"):
        phase_table(edges, 3 * PERIOD, 40)


def test_missing_edge_fails():
    t, outputs = waves()
    edges = [differential_edges(t, vp, vn) for vp, vn in outputs]
    rises, falls = edges[2]
    edges[2] = (np.delete(rises, 6), falls)
    with pytest.raises(PhaseError, match="ck2"):
        phase_table(edges, 3 * PERIOD, 12)


def test_non_finite_wave_fails():
    t, outputs = waves()
    vp, vn = outputs[0]
    vp = vp.copy()
    vp[100] = np.nan
    with pytest.raises(PhaseError, match="non-finite"):
        differential_edges(t, vp, vn)


def test_unequal_lengths_fail():
    t, outputs = waves()
    vp, vn = outputs[0]
    with pytest.raises(PhaseError, match="length"):
        differential_edges(t, vp[:-1], vn)


def test_stopped_clock_fails():
    t = np.linspace(0, 5e-9, 500)
    with pytest.raises(PhaseError, match="no clock"):
        differential_edges(t, np.full_like(t, 1.6), np.full_like(t, 1.6))


def test_bad_table_fails():
    with pytest.raises(PhaseError, match="eight"):
        spacing_errors(np.zeros((4, 7)), PERIOD)
    with pytest.raises(PhaseError, match="eight"):
        duty_cycles(np.zeros((4, 7)), PERIOD)
    with pytest.raises(PhaseError, match="period"):
        spacing_errors(rise_table(0, 0), 0.0)
    with pytest.raises(PhaseError, match="period"):
        duty_cycles(rise_table(0, 0), -PERIOD)


# setting search

def test_frequency_after_start_up():
    t, outputs = waves(cycles=16)
    rises, _ = differential_edges(t, *outputs[0])
    assert frequency(rises, 4) == pytest.approx(FREQ, rel=1e-6)


def test_frequency_of_too_few_periods_fails():
    t, outputs = waves(cycles=6)
    rises, _ = differential_edges(t, *outputs[0])
    with pytest.raises(PhaseError, match="periods"):
        frequency(rises, 4)


def test_drifting_frequency_fails():
    rises = np.cumsum(np.linspace(300e-12, 340e-12, 16))
    with pytest.raises(PhaseError, match="settled"):
        frequency(rises, 2)


def test_nearest_band_on_a_linear_law():
    # periods 100 ps at band 0 to 850 ps at band 15, 50 ps a code; 312.5 ps lies nearest code 4
    assert nearest_band(100e-12, 850e-12, FREQ) == 4
    assert nearest_band(100e-12, 850e-12, 1 / 360e-12) == 5


def test_nearest_band_stops_at_the_ends():
    assert nearest_band(400e-12, 850e-12, FREQ) == 0
    assert nearest_band(100e-12, 250e-12, FREQ) == 15


def test_nearest_band_refuses_swapped_ends():
    with pytest.raises(PhaseError, match="faster"):
        nearest_band(850e-12, 100e-12, FREQ)


def test_control_for_a_negative_gain_in_both_orders():
    assert control_for((0.40, 0.70), (3.4e9, 3.1e9), 3.2e9) == pytest.approx(0.60)
    assert control_for((0.70, 0.40), (3.1e9, 3.4e9), 3.2e9) == pytest.approx(0.60)


def test_control_outside_the_range_fails():
    with pytest.raises(PhaseError, match="outside"):
        control_for((0.40, 0.70), (4.4e9, 4.1e9), 3.2e9)
    with pytest.raises(PhaseError, match="gain"):
        control_for((0.40, 0.70), (3.2e9, 3.2e9), 3.2e9)


def test_point_lines():
    lines = point_lines([(4, 0.52, 1.5e-12, 7e-9, 0.0)])
    assert lines[0] == ".csparam points=1"
    assert "band_0=4" in lines[1] and "ctl_0=0.52" in lines[1] and "stop_0=7e-09" in lines[1]


@pytest.mark.parametrize("point", [(16, 0.5, 1e-12, 1e-9, 0.0), (4, 0.5, 1e-9, 1e-12, 0.0),
                                   (4, "ctl", 1e-12, 1e-9, 0.0), (4, 0.5, 1e-12)])
def test_bad_points_fail(point):
    with pytest.raises(PhaseError):
        point_lines([point])
