import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from fieldclock.bias import (PINS, drop_time, hold_lines, internal_nodes, loads, point_values,
                             ramp_settling, return_time, settle_time, worst)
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


def test_loads_take_a_suffix():
    text = loads("_3")
    for pin in PINS:
        assert f"vam_{pin}_3 {pin}_3 " in text
    assert "xqring_3 ring_3 ring_3 " in text
    names = {line.split()[0] for line in text.splitlines()}
    assert len(names) == len(loads().splitlines())
    assert all(name.endswith("_3") for name in names)


# return after a reset: vbg 1.045 V before, rising again from rise with time constant TAU
RISE = 12e-6


def reset_wave(start_fraction, tau=TAU, stop=30e-6, points=30001, reference=1.045):
    t = np.linspace(0, stop, points)
    y = np.full_like(t, reference)
    after = t >= RISE
    y[after] = reference * (1 - (1 - start_fraction) * np.exp(-(t[after] - RISE) / tau))
    y[(t >= 10e-6) & (t < RISE)] = reference * start_fraction
    return t, y


def test_return_of_first_order_rise():
    t, y = reset_wave(0.5)
    # from half the reference, the 1 % band is reached after ln(50) time constants
    found, back = return_time(t, y, RISE, 22e-6, 1.045, 0.01)
    assert back
    assert found == pytest.approx(TAU * math.log(50), rel=2e-3)
    found, _ = return_time(t, reset_wave(0.5, tau=2 * TAU)[1], RISE, 22e-6, 1.045, 0.01)
    assert found == pytest.approx(2 * TAU * math.log(50), rel=2e-3)


def test_return_from_above():
    t, y = reset_wave(1.2)
    found, back = return_time(t, y, RISE, 22e-6, 1.045, 0.01)
    assert back and found == pytest.approx(TAU * math.log(20), rel=2e-3)


def test_return_is_zero_when_never_out():
    t, y = reset_wave(0.995)
    assert return_time(t, y, RISE, 22e-6, 1.045, 0.01) == (0.0, True)


def test_no_return_gives_the_window_and_says_so():
    t, y = reset_wave(0.5, tau=5e-6)
    found, back = return_time(t, y, RISE, 16e-6, 1.045, 0.01)
    assert not back
    assert found == pytest.approx(4e-6, abs=2e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "empty window", "zero reference"])
def test_return_fails_on_garbled_input(bad):
    t, y = reset_wave(0.5)
    start, stop, reference = RISE, 22e-6, 1.045
    if bad == "nan":
        y[15000] = np.nan
    elif bad == "short":
        y = y[:-1]
    elif bad == "backwards":
        t = t[::-1]
    elif bad == "empty window":
        start, stop = 40e-6, 50e-6
    else:
        reference = 0.0
    with pytest.raises(WaveformError):
        return_time(t, y, start, stop, reference, 0.01)


def load_bench():
    spec = importlib.util.spec_from_file_location("bias_bench", Path(__file__).resolve().parent.parent
                                                  / "benches" / "bias.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reset_run(bench, slow_index, slow_tau, slow_pin):
    """Waves of the reset deck: every cell returns with TAU but one, whose vbg or pin is slower."""
    t = np.linspace(0, bench.DROP + max(bench.RESET_LOWS) + bench.EDGE + bench.WINDOW, 400001)
    wave = {"time": t}
    for index, low in enumerate(bench.RESET_LOWS):
        rise = bench.DROP + bench.EDGE + low
        for name, final in [("v(xbias_{}.vbg)", 1.045)] + [(f"i(vam_{pin}_{{}})", 50e-6)
                                                           for pin in PINS]:
            tau = slow_tau if index == slow_index and (slow_pin in name) else TAU / 4
            y = np.full_like(t, final)
            y[(t > bench.DROP) & (t < rise)] = 0.0
            after = t >= rise
            y[after] = final * (1 - np.exp(-(t[after] - rise) / tau))
            wave[name.format(index)] = y
    return wave


@pytest.mark.parametrize("slow_index", [0, 4])
def test_reset_returns_pick_the_slowest_low(slow_index):
    bench = load_bench()
    table = bench.reset_returns(reset_run(bench, slow_index, TAU, "vbg"))
    vbg = [row["vbg_return_s"] for row in table]
    assert vbg[slow_index] == pytest.approx(TAU * math.log(100), rel=1e-3)
    assert max(vbg) == vbg[slow_index]
    assert max(row["current_return_s"] for row in table) == pytest.approx(TAU / 4 * math.log(100),
                                                                            rel=1e-3)
    assert all(row["back"] for row in table)


@pytest.mark.parametrize("slow_index", [1, 3])
def test_reset_returns_pick_the_slowest_pin(slow_index):
    bench = load_bench()
    table = bench.reset_returns(reset_run(bench, slow_index, 2 * TAU, "ib_dac"))
    assert max(row["vbg_return_s"] for row in table) == pytest.approx(TAU / 4 * math.log(100),
                                                                        rel=1e-3)
    current = [row["current_return_s"] for row in table]
    assert current[slow_index] == pytest.approx(2 * TAU * math.log(100), rel=1e-3)
    assert max(current) == current[slow_index]


def test_reset_without_return_reads_the_window():
    bench = load_bench()
    table = bench.reset_returns(reset_run(bench, 2, 1.0, "vbg"))
    assert table[2]["vbg_return_s"] == pytest.approx(bench.WINDOW, rel=1e-4)
    assert [row["back"] for row in table] == [True, True, False, True, True]


def test_reset_returns_are_written_with_their_generator(tmp_path):
    bench = load_bench()
    table = bench.reset_returns(reset_run(bench, 1, TAU, "vbg"))
    path = tmp_path / "returns.json"
    bench.write_returns(path, {"name": "fast"}, table)
    record = json.loads(path.read_text())
    assert record["corner"] == "fast" and "make bias-return" in record["generator"]
    assert [row["low_s"] for row in record["returns"]] == list(bench.RESET_LOWS)


def test_reset_run_missing_a_cell_fails():
    bench = load_bench()
    wave = reset_run(bench, 0, TAU, "vbg")
    del wave["v(xbias_3.vbg)"]
    with pytest.raises(KeyError):
        bench.reset_returns(wave)


def test_reset_deck_drops_each_cell_for_its_own_time():
    bench = load_bench()
    text = bench.reset_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.8, "vddl": 1.2})
    for index, low in enumerate(bench.RESET_LOWS):
        rise = bench.DROP + bench.EDGE + low
        assert f"ven_{index} enin_{index} 0 pwl(0 0 {bench.RAMP} 1.2 {bench.DROP} 1.2 " \
               f"{bench.DROP + bench.EDGE} 0 {rise} 0 {rise + bench.EDGE} 1.2)" in text
        assert f"xbias_{index} en_{index} ib_ring3_{index} " in text
    assert text.count(" bias\n") == len(bench.RESET_LOWS)


# internal nodes and holds of the bias cell

CELL = """* a cell
.subckt bias en out
+ vdda vss
xm1 a en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2 out a
+ vdda vdda sg13_hv_pmos w=2u l=1u
xr1 a b vss rppd w=0.5u l=10u b=0 ; trailing comment
.ends bias
.subckt other p q
xq p q r 0 other_cell
.ends other
"""


def test_internal_nodes_leave_out_ports_and_other_cells():
    assert internal_nodes(CELL) == ["a", "b"]


def test_internal_nodes_of_the_cell_itself():
    text = (Path(__file__).resolve().parent.parent / "analog" / "bias.sp").read_text()
    nodes = internal_nodes(text)
    assert {"vbg", "bt", "gbg", "qa", "qb", "su", "x", "en_h"} <= set(nodes)
    assert not set(nodes) & set(PINS + ["en", "vdda", "vss"])


def test_internal_nodes_of_a_missing_cell_fail():
    with pytest.raises(ValueError):
        internal_nodes(CELL.replace("bias", "other2"))


def test_point_values_read_the_first_sample():
    data = {"time": np.array([0.0, 1e-12]), "v(xbias.a)": np.array([1.045, 1.0]),
            "v(xbias.b)": np.array([0.7, 0.0])}
    assert point_values(data, ["a", "b"]) == {"a": 1.045, "b": 0.7}


@pytest.mark.parametrize("bad", ["missing", "nan"])
def test_point_values_fail_on_a_bad_point(bad):
    data = {"v(xbias.a)": np.array([1.045]), "v(xbias.b)": np.array([np.nan])}
    if bad == "missing":
        del data["v(xbias.b)"]
    with pytest.raises(WaveformError):
        point_values(data, ["a", "b"])


def test_hold_lines_hold_every_node_under_its_prefix():
    point = {f"n{i}": 0.1 * i + 0.0123456789 for i in range(8)}
    lines = hold_lines(point, "xtop.xbias", per_line=3)
    assert lines[0].startswith(".ic v(xtop.xbias.n0)=0.01234568 ")
    assert all(line.startswith("+ ") for line in lines[1:])
    text = " ".join(lines)
    assert text.count("v(xtop.xbias.") == 8 and "v(xtop.xbias.n7)=0.7123457" in text
    with pytest.raises(ValueError):
        hold_lines({}, "xbias")
