from pathlib import Path

import numpy as np
import pytest

from fieldclock.ring import (RingError, band_overlap, cml_levels, instance_nets, lv_devices,
                             lv_stress, mean_power, missing_cells, oscillation, point_parameters,
                             setting_for, span, stress_probes, worst_stress)


def differential(freq, cycles=30, points=64, amplitude=0.15, common=1.65):
    t = np.arange(cycles * points) / (points * freq)
    wave = amplitude * np.tanh(3 * np.sin(2 * np.pi * freq * t))
    return t, common + wave, common - wave


def trapezoid(period, rise, fall, cycles=20, step=0.5e-12):
    """Unit square wave between -1 and 1 with linear edges of the given durations."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    high = period / 2
    wave = np.where(phase < rise, -1 + 2 * phase / rise,
                    np.where(phase < high, 1.0,
                             np.where(phase < high + fall, 1 - 2 * (phase - high) / fall, -1.0)))
    return t, wave


# oscillation

def test_frequency_of_known_oscillation():
    t, vp, vn = differential(3.2e9)
    assert oscillation(t, vp, vn) == pytest.approx(3.2e9, rel=1e-4)


def test_swapped_phases_give_the_same_frequency():
    t, vp, vn = differential(1.4e9)
    assert oscillation(t, vn, vp) == pytest.approx(1.4e9, rel=1e-4)


def test_dying_oscillation_fails():
    t, vp, vn = differential(3.2e9)
    decay = np.exp(-t / 0.5e-9)
    with pytest.raises(RingError, match="no oscillation"):
        oscillation(t, 1.65 + (vp - 1.65) * decay, 1.65 + (vn - 1.65) * decay)


def test_flat_ring_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(RingError):
        oscillation(t, np.full_like(t, 1.65), np.full_like(t, 1.65))


def test_too_few_periods_fail():
    t, vp, vn = differential(3.2e9, cycles=6)
    with pytest.raises(RingError, match="periods"):
        oscillation(t, vp, vn)


def test_drifting_frequency_fails():
    t = np.linspace(0, 10e-9, 20000)
    phase = 2 * np.pi * (2e9 * t + 0.5 * 1e18 * t ** 2)
    with pytest.raises(RingError, match="not settled"):
        oscillation(t, 1.65 + 0.15 * np.sin(phase), 1.65 - 0.15 * np.sin(phase))


@pytest.mark.parametrize("bad", ["nan", "short", "text", "empty"])
def test_garbled_waveform_fails(bad):
    t, vp, vn = differential(3.2e9)
    if bad == "nan":
        vp[100] = np.nan
    elif bad == "short":
        vn = vn[:-1]
    elif bad == "text":
        vp = ["high"] * t.size
    else:
        t, vp, vn = [], [], []
    with pytest.raises(RingError):
        oscillation(t, vp, vn)


# span

@pytest.mark.parametrize("order", [1, -1])
def test_span_picks_lowest_and_highest_in_either_order(order):
    points = dict(list({"b15_850": 1.2e9, "b07_550": 3.1e9, "b00_250": 6.4e9}.items())[::order])
    (low_key, low), (high_key, high) = span(points)
    assert (low_key, low) == ("b15_850", 1.2e9)
    assert (high_key, high) == ("b00_250", 6.4e9)


@pytest.mark.parametrize("points", [{}, {"a": float("nan"), "b": 1e9}, {"a": 0.0, "b": 1e9},
                                    {"a": "fast", "b": 1e9}])
def test_span_rejects_missing_or_garbled_values(points):
    with pytest.raises(RingError):
        span(points)


# band overlap

def test_overlap_known_answer():
    # pair 0 shares 0.4 of a 0.9 band, pair 1 shares 0.3 of a 0.8 band
    percent, pair = band_overlap([(5.0, 6.0), (4.5, 5.4), (4.0, 4.8)])
    assert percent == pytest.approx(37.5)
    assert pair == 1


def test_overlap_worst_pair_first():
    percent, pair = band_overlap([(5.0, 6.0), (4.9, 5.1), (4.0, 5.0)])
    assert percent == pytest.approx(50.0)
    assert pair == 0


def test_gap_between_bands_is_negative():
    percent, pair = band_overlap([(5.0, 6.0), (4.0, 4.8)])
    assert percent == pytest.approx(-25.0)
    assert pair == 0


@pytest.mark.parametrize("ranges", [
    [(6.0, 5.0), (4.5, 5.4)],              # ends swapped
    [(4.5, 5.4), (5.0, 6.0)],              # slowest band first
    [(5.0, 6.0)],                          # one band
    [(5.0, 6.0), (4.5, float("nan"))],
    [(5.0, 6.0, 7.0), (4.5, 5.4, 6.0)],
    [],
])
def test_overlap_rejects_garbled_ranges(ranges):
    with pytest.raises(RingError):
        band_overlap(ranges)


# control setting for a target frequency

def test_setting_known_answer_on_falling_line():
    controls = [0.25, 0.40, 0.55, 0.70, 0.85]
    frequencies = [4.0e9 - 1.5e9 * (c - 0.25) for c in controls]
    control, gain = setting_for(controls, frequencies, 3.4e9)
    assert control == pytest.approx(0.65)
    assert gain == pytest.approx(-1.5e9)


def test_setting_accepts_unsorted_sweep():
    control, gain = setting_for([0.85, 0.25, 0.55], [2.6e9, 3.5e9, 3.0e9], 3.2e9)
    assert control == pytest.approx(0.25 + 0.3 * 0.3 / 0.5)
    assert gain == pytest.approx(-0.5e9 / 0.3)


@pytest.mark.parametrize("controls, frequencies, target", [
    ([0.25, 0.85], [3.5e9, 2.6e9], 3.6e9),              # outside the sweep
    ([0.25, 0.55, 0.85], [3.5e9, 2.6e9, 3.0e9], 3.2e9),  # not monotonic
    ([0.25, 0.55], [3.5e9], 3.2e9),
    ([0.25, 0.25], [3.5e9, 3.0e9], 3.2e9),
    ([0.25, 0.85], [3.5e9, float("inf")], 3.2e9),
])
def test_setting_rejects_bad_sweeps(controls, frequencies, target):
    with pytest.raises(RingError):
        setting_for(controls, frequencies, target)


# buffer output levels

def test_levels_known_answer_with_unequal_edges():
    t, unit = trapezoid(312.5e-12, rise=20e-12, fall=40e-12)
    levels = cml_levels(t, 1.6 + 0.2 * unit, 1.6 - 0.2 * unit)
    assert levels["common_mode"] == pytest.approx(1.6, abs=1e-6)
    assert levels["swing"] == pytest.approx(0.4, rel=1e-3)
    assert levels["rise"] == pytest.approx(12e-12, rel=0.02)


def test_levels_of_swapped_outputs_time_the_other_edge():
    t, unit = trapezoid(312.5e-12, rise=20e-12, fall=40e-12)
    levels = cml_levels(t, 1.6 - 0.2 * unit, 1.6 + 0.2 * unit)
    assert levels["rise"] == pytest.approx(24e-12, rel=0.02)


@pytest.mark.parametrize("bad", ["flat", "nan", "short"])
def test_levels_reject_garbled_outputs(bad):
    t, unit = trapezoid(312.5e-12, rise=20e-12, fall=40e-12)
    vp, vn = 1.6 + 0.2 * unit, 1.6 - 0.2 * unit
    if bad == "flat":
        vp = vn = np.full_like(t, 1.6)
    elif bad == "nan":
        vp[10] = np.nan
    else:
        vn = vn[:-5]
    with pytest.raises(RingError):
        cml_levels(t, vp, vn)


# supply power

def test_power_known_answer_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(np.arange(t.size) % 2, -4e-3, -6e-3)
    assert mean_power(t, current, 1.8) == pytest.approx(9e-3, rel=1e-3)
    assert mean_power(t, -current, 1.8) == pytest.approx(-9e-3, rel=1e-3)


@pytest.mark.parametrize("bad", ["nan", "short"])
def test_power_rejects_garbled_current(bad):
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -5e-3)
    if bad == "nan":
        current[3] = np.nan
    else:
        current = current[:-1]
    with pytest.raises(RingError):
        mean_power(t, current, 1.8)


# points handed to the deck

def test_point_parameters_known_answer():
    lines = point_parameters([("b00_250", 0, 0.25), ("b15_850", 15, 0.85), ("target", 4, 0.552)])
    assert lines == [".csparam points=3",
                     ".csparam band_0=0 ctl_0=0.25 chain_0=0",
                     ".csparam band_1=15 ctl_1=0.85 chain_1=0",
                     ".csparam band_2=4 ctl_2=0.552 chain_2=0"]


def test_point_parameters_keep_the_order_given():
    lines = point_parameters([("b15_850", 15, 0.85), ("b00_250", 0, 0.25)])
    assert lines[1:] == [".csparam band_0=15 ctl_0=0.85 chain_0=0",
                         ".csparam band_1=0 ctl_1=0.25 chain_1=0"]


def test_chained_points_follow_the_first():
    lines = point_parameters([("b00_250", 0, 0.25), ("b01_250", 1, 0.25), ("b02_250", 2, 0.25)],
                             chained=True)
    assert [line.split()[-1] for line in lines[1:]] == ["chain_0=0", "chain_1=1", "chain_2=1"]


@pytest.mark.parametrize("points", [
    [],
    [("b16_250", 16, 0.25)],
    [("bm1_250", -1, 0.25)],
    [("b02_250", 2.5, 0.25)],
    [("b02_250", True, 0.25)],
    [("b02_250", 2, float("nan"))],
    [("b02_250", 2, "high")],
    [("b02_250", 2)],
    [3.0],
    [("b02 250", 2, 0.25)],
    [("b02_250", 2, 0.25), ("b02_250", 3, 0.25)],
])
def test_point_parameters_reject_garbled_points(points):
    with pytest.raises(RingError):
        point_parameters(points)


def test_deck_reads_the_names_written():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "ring.sp").read_text()
    for name in ("while index < points", "band_{$&index}", "ctl_{$&index}", "point{$&index}.raw",
                 "chain_{$&index}", "chain_{$&next}", ".include setting.inc"):
        assert name in deck


# lv stress

CASES = Path(__file__).parent / "cases"


def stress_waves(swing=0.2, vddl=1.26):
    """Bank node at vddl with a swing on it, bank bit low: the switch is off."""
    t = np.linspace(0, 2e-9, 401)
    return {"time": t, "v(xring.bank_p)": vddl + swing * np.sin(2 * np.pi * 3e9 * t),
            "v(bank)": np.zeros_like(t), "v(vddl_ring)": np.full_like(t, vddl)}


def stress_setup(name="ring_stress.sp"):
    pins, devices = lv_devices((CASES / name).read_text())
    probes = stress_probes(pins, devices, ["ph_p0", "bank", "vddl_ring", "0"])
    return devices, probes


def test_lv_devices_of_the_ring_alone():
    pins, devices = lv_devices((CASES / "ring_stress.sp").read_text())
    assert pins == ["ph", "bank", "vddl", "vss"]
    assert devices == [("xms", "sg13_lv_nmos", "bank_p", "bank", "vss", "vss"),
                       ("xmu", "sg13_lv_pmos", "bank_p", "bank", "vddl", "vddl")]


def test_probes_map_pins_outside_and_nets_inside():
    _, probes = stress_setup()
    assert probes == {"bank_p": "v(xring.bank_p)", "bank": "v(bank)", "vss": None,
                      "vddl": "v(vddl_ring)"}


def test_stress_known_answer():
    devices, probes = stress_setup()
    table = lv_stress(devices, probes, [stress_waves()])
    assert table["xms"] == pytest.approx((1.46, 0.0, 1.46), abs=1e-3)
    assert table["xmu"] == pytest.approx((1.46, 1.26, 0.2), abs=1e-3)


def test_stress_takes_the_worst_run():
    devices, probes = stress_setup()
    low, high = stress_waves(swing=0.1), stress_waves(swing=0.3)
    for order in ([low, high], [high, low]):
        assert lv_stress(devices, probes, order)["xms"][0] == pytest.approx(1.56, abs=1e-3)


def test_worst_device_in_both_orders():
    first = {"xms": (1.2, 0.1, 1.0), "xmu": (0.9, 1.3, 0.2)}
    second = dict(reversed(list(first.items())))
    assert worst_stress(first) == (1.3, "xmu", "vgs")
    assert worst_stress(second) == (1.3, "xmu", "vgs")


def test_flat_extracted_netlist_reads_alike():
    pins, devices = lv_devices((CASES / "ring_stress_flat.sp").read_text())
    probes = stress_probes(pins, devices, ["ph_p0", "bank", "vddl_ring", "0"])
    assert [device[0] for device in devices] == ["m$1", "m$2"]
    assert probes["x1_n"] == "v(xring.x1_n)"


def test_instance_nets_of_the_bench_ring():
    deck = (Path(__file__).parent.parent / "benches" / "ring.sp").read_text()
    nets = instance_nets(deck, "xring")
    assert nets[0] == "ctl" and nets[-3:] == ["vdda_ring", "vddl_ring", "0"]


def test_missing_net_fails():
    devices, probes = stress_setup()
    waves = stress_waves()
    del waves["v(xring.bank_p)"]
    with pytest.raises(RingError, match="bank_p"):
        lv_stress(devices, probes, [waves])


def test_garbled_wave_fails():
    devices, probes = stress_setup()
    waves = stress_waves()
    waves["v(xring.bank_p)"][10] = np.nan
    with pytest.raises(RingError):
        lv_stress(devices, probes, [waves])


def test_no_runs_fail():
    devices, probes = stress_setup()
    with pytest.raises(RingError, match="no waves"):
        lv_stress(devices, probes, iter([]))


def test_garbled_netlist_fails():
    with pytest.raises(RingError, match="found 0 times"):
        lv_devices("* no ring here\n.subckt other a b\n.ends other\n")
    with pytest.raises(RingError, match="no .ends"):
        lv_devices(".subckt ring a b\nxm a b b b sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(RingError, match="four nets"):
        lv_devices(".subckt ring a b\nxm a b b sg13_lv_nmos w=1u l=0.13u\n.ends ring\n")
    with pytest.raises(RingError, match="no sg13_lv"):
        lv_devices(".subckt ring a b\nr1 a b 1k\n.ends ring\n")


def test_pin_count_must_match():
    pins, devices = lv_devices((CASES / "ring_stress.sp").read_text())
    with pytest.raises(RingError, match="pins"):
        stress_probes(pins, devices, ["ph_p0", "bank", "0"])


def test_garbled_stress_table_fails():
    with pytest.raises(RingError):
        worst_stress({})
    with pytest.raises(RingError):
        worst_stress({"xms": (1.0, float("nan"), 0.5)})


def test_missing_cells_in_list_order():
    text = ".subckt ring a b\n.ends\n.SUBCKT Bias c\n+ d\n.ends\n"
    assert missing_cells(text, ["phase_buffer", "bias", "prescaler"]) == ["phase_buffer",
                                                                         "prescaler"]
    assert missing_cells(text, ["ring", "bias"]) == []


def test_missing_cells_ignores_comments():
    assert missing_cells("* .subckt ring a\n", ["ring"]) == ["ring"]


def test_missing_cells_refuses_a_nameless_subcircuit():
    with pytest.raises(RingError):
        missing_cells(".subckt\n", ["ring"])
