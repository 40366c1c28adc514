import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fieldclock import pump
from fieldclock.pump import charge, farthest, linearity, mean_current, steady_charge, worst
from fieldclock.waves import WaveformError

ROOT = Path(__file__).resolve().parent.parent


def pulse(t, start, width, amplitude):
    return np.where((t >= start) & (t < start + width), amplitude, 0.0)


def test_charge_of_a_pulse():
    t = np.linspace(0, 10e-9, 100001)
    i = pulse(t, 2e-9, 170e-12, 50e-6)
    assert charge(t, i, 0, 10e-9) == pytest.approx(8.5e-15, rel=2e-3)


def test_source_and_sink_net_to_their_width_difference():
    t = np.linspace(0, 10e-9, 100001)
    i = pulse(t, 2e-9, 180e-12, 50e-6) + pulse(t, 2e-9, 160e-12, -50e-6)
    assert charge(t, i, 0, 10e-9) == pytest.approx(1.0e-15, rel=1e-2)


def test_window_ends_are_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([1.0, 1.0, 3.0])
    assert charge(t, i, 0.5, 1.5) == pytest.approx(0.5 + 0.5 * 1.5)
    assert mean_current(t, i, 1.0, 2.0) == pytest.approx(2.0)


def test_steady_charge_takes_the_mean_of_agreeing_cycles():
    t = np.linspace(0, 30e-9, 300001)
    i = sum(pulse(t, k * 10e-9 + 2e-9, 100e-12, 20e-6) for k in range(3))
    q = steady_charge(t, i, [0.0, 10e-9], 10e-9, 0.05e-15)
    assert q == pytest.approx(2e-15, rel=2e-3)


def test_unsettled_cycles_fail():
    t = np.linspace(0, 30e-9, 300001)
    i = pulse(t, 2e-9, 100e-12, 20e-6) + pulse(t, 12e-9, 200e-12, 20e-6)
    with pytest.raises(WaveformError):
        steady_charge(t, i, [0.0, 10e-9], 10e-9, 0.05e-15)


@pytest.mark.parametrize("values", [[0.3, -0.8, 0.5], [0.5, -0.8, 0.3], [-0.8, 0.5, 0.3]])
def test_worst_keeps_sign_in_any_order(values):
    assert worst(values) == -0.8


@pytest.mark.parametrize("values", [[96.0, 103.0], [103.0, 96.0]])
def test_farthest_from_full_charge_in_any_order(values):
    assert farthest(values, 100.0) == 96.0


@pytest.mark.parametrize("bad", [[], [np.nan, 100.0]])
def test_farthest_of_garbled_values_fails(bad):
    with pytest.raises(WaveformError):
        farthest(bad, 100.0)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "outside", "empty"])
def test_garbled_current_fails(bad):
    t = np.linspace(0, 10e-9, 101)
    i = np.ones_like(t)
    start, stop = 1e-9, 9e-9
    if bad == "nan":
        i[5] = np.nan
    elif bad == "short":
        i = i[:-1]
    elif bad == "backwards":
        t = t[::-1].copy()
    elif bad == "outside":
        stop = 11e-9
    elif bad == "empty":
        stop = start
    with pytest.raises(WaveformError):
        charge(t, i, start, stop)


def dac(codes, lsb=0.6e-3, offset=0.25, bump=None):
    values = offset + lsb * np.asarray(codes, dtype=float)
    if bump:
        code, size = bump
        values = values + np.where(np.asarray(codes) >= code, size * lsb, 0.0)
    return values


SWEEP = [0, 1, 2, 63, 64, 65, 511, 512, 1022, 1023]


def test_ideal_dac_has_no_error():
    lsb, dnl, inl = linearity(SWEEP, dac(SWEEP), 1023)
    assert lsb == pytest.approx(0.6e-3)
    assert max(abs(v) for v in dnl.values()) < 1e-9
    assert max(abs(v) for v in inl.values()) < 1e-9


def test_step_error_lands_on_its_code():
    lsb, dnl, inl = linearity(SWEEP, dac(SWEEP, bump=(64, 0.5)), 1023)
    assert dnl[64] == pytest.approx(0.5, abs=0.01)
    assert dnl[65] == pytest.approx(0.0, abs=0.01)
    assert 63 not in dnl and 1 in dnl and 512 in dnl
    assert inl[63] == pytest.approx(-0.5 * 63 / 1023, abs=0.01)


def test_sweep_order_does_not_matter():
    order = np.random.default_rng(3).permutation(len(SWEEP))
    codes = np.array(SWEEP)[order]
    a = linearity(SWEEP, dac(SWEEP, bump=(512, -0.3)), 1023)
    b = linearity(codes, dac(codes, bump=(512, -0.3)), 1023)
    assert a[1] == b[1] and a[2] == b[2]


@pytest.mark.parametrize("bad", ["no_end", "falling", "twice", "nan", "no_pairs"])
def test_garbled_dac_sweep_fails(bad):
    codes = list(SWEEP)
    values = dac(codes)
    if bad == "no_end":
        codes, values = codes[:-1], values[:-1]
    elif bad == "falling":
        values = dac(codes, bump=(64, -2.0))
    elif bad == "twice":
        codes[1] = 0
    elif bad == "nan":
        values[3] = np.nan
    elif bad == "no_pairs":
        codes, values = [0, 100, 1023], dac([0, 100, 1023])
    with pytest.raises(WaveformError):
        linearity(codes, values, 1023)


def synthetic_run(up=48e-6, down=50e-6, charge_per_cycle=0.4e-15, down_sign=-1,
                  restart=(90.0, 97.0), restart_charge=25e-15, leakage=2e-12, off=0.3e-15,
                  stop_early=0.0):
    """A waveform in the bench's own schedule with known pump currents and charges."""
    offsets, enabled, reads = pump.schedule()
    stop = pump.edge_time(len(offsets) - 1) + pump.ENABLE_DELAY + 0.5e-9 - stop_early
    t = np.linspace(0, stop, int(stop / 2e-12) + 1)
    into_ctl = np.zeros_like(t)
    special = {c: off for c in reads["off"]}
    for (name, sign), percent in zip((("up", 1), ("dn", -1)), restart):
        read = reads["restart"][name]
        special[read["first"]] = sign * restart_charge * percent / 100
        special[read["reference"]] = sign * restart_charge
    for cycle in range(len(offsets)):
        if cycle in special:
            q = special[cycle]
        elif enabled[cycle] and abs(offsets[cycle]) != pump.ONE_SIDED:
            q = charge_per_cycle
        else:
            continue
        into_ctl += pulse(t, pump.edge_time(cycle) + 0.3e-9, 1e-9, q / 1e-9)
    idle = pump.cycle_start(reads["idle"])
    into_ctl += np.where((t >= idle) & (t < idle + pump.PERIOD), leakage, 0.0)
    for read in reads["levels"]:
        sink = pump.edge_time(read["sink"])
        source = pump.edge_time(read["source"]) - pump.ONE_SIDED
        into_ctl += pulse(t, sink + 0.3e-9, 2e-9, down_sign * down)
        into_ctl += pulse(t, source + 0.3e-9, 2e-9, up)
    supply = np.full_like(t, -60e-6)
    pfd = np.full_like(t, -10e-6)
    return {"time": t, "i(vctl)": into_ctl, "i(vdda_pump)": supply, "i(vddl_pfd)": pfd}


def test_bench_reads_known_charges_and_currents():
    figures = pump.measure(synthetic_run(), 1.8, 1.2)
    for name in ("low", "mid", "high"):
        assert figures[f"charge_{name}_fc"] == pytest.approx(0.4, abs=0.01)
        assert figures[f"i_up_{name}_ua"] == pytest.approx(48, abs=0.1)
        assert figures[f"i_dn_{name}_ua"] == pytest.approx(50, abs=0.1)
        assert figures[f"pump_power_{name}_uw"] == pytest.approx(108, rel=1e-3)
    assert figures["pfd_power_uw"] == pytest.approx(12, rel=1e-3)
    assert figures["pump_off_power_uw"] == pytest.approx(108, rel=1e-3)
    assert figures["off_leakage_pa"] == pytest.approx(2, abs=0.01)
    assert figures["off_charge_fc"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("up, down, low, high", [(48e-6, 50e-6, 48, 50), (50e-6, 48e-6, 48, 50),
                                                 (5.6e-6, 5.4e-6, 5.4, 5.6)])
def test_extreme_currents_in_both_orders_and_a_weak_pump(up, down, low, high):
    figures = pump.measure(synthetic_run(up=up, down=down), 1.8, 1.2)
    assert figures["current_min_ua"] == pytest.approx(low, abs=0.1)
    assert figures["current_max_ua"] == pytest.approx(high, abs=0.1)


def test_missing_pump_current_fails():
    with pytest.raises(WaveformError):
        pump.measure(synthetic_run(up=0.5e-6), 1.8, 1.2)


def test_restart_reads_the_first_cycle_against_the_reference():
    figures = pump.measure(synthetic_run(restart=(50.0, 97.0)), 1.8, 1.2)
    assert figures["restart_up_pct"] == pytest.approx(50, abs=0.5)
    assert figures["restart_dn_pct"] == pytest.approx(97, abs=0.5)
    assert figures["restart_pct"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("restart, worst", [((97.0, 90.0), 90.0), ((90.0, 97.0), 90.0),
                                            ((104.0, 98.0), 104.0), ((98.0, 104.0), 104.0)])
def test_restart_keeps_the_case_farthest_from_full_charge(restart, worst):
    figures = pump.measure(synthetic_run(restart=restart), 1.8, 1.2)
    assert figures["restart_pct"] == pytest.approx(worst, abs=0.5)


def test_restart_of_wrong_sign_fails():
    with pytest.raises(WaveformError):
        pump.measure(synthetic_run(restart_charge=-25e-15), 1.8, 1.2)


def test_restart_before_the_pump_settles_fails():
    offsets, enabled, reads = pump.schedule()
    wave = synthetic_run()
    last = reads["restart"]["up"]["locked"][-1]
    t = wave["time"]
    wave["i(vctl)"] = wave["i(vctl)"] + pulse(t, pump.edge_time(last) + 0.5e-9, 100e-12, 5e-6)
    with pytest.raises(WaveformError):
        pump.measure(wave, 1.8, 1.2)


def test_off_readings_keep_their_sign():
    figures = pump.measure(synthetic_run(leakage=-3e-12, off=-0.6e-15), 1.8, 1.2)
    assert figures["off_leakage_pa"] == pytest.approx(-3, abs=0.01)
    assert figures["off_charge_fc"] == pytest.approx(-0.6, abs=0.01)


def test_bench_fails_on_a_pump_of_wrong_sense():
    with pytest.raises(WaveformError):
        pump.measure(synthetic_run(down_sign=1), 1.8, 1.2)


@pytest.mark.parametrize("bad", ["short", "nan", "missing"])
def test_bench_fails_on_a_garbled_run(bad):
    wave = synthetic_run(stop_early=3e-9 if bad == "short" else 0.0)
    if bad == "nan":
        wave["i(vctl)"][len(wave["time"]) // 3] = np.nan
    if bad == "missing":
        del wave["i(vddl_pfd)"]
        with pytest.raises(KeyError):
            pump.measure(wave, 1.8, 1.2)
        return
    with pytest.raises(WaveformError):
        pump.measure(wave, 1.8, 1.2)


def test_schedule_enables_after_the_off_cycle_and_reads_each_level_after_it_settles():
    offsets, enabled, reads = pump.schedule()
    assert len(offsets) == len(enabled)
    assert offsets[reads["idle"]] is None and not enabled[reads["idle"]]
    for off, (name, sign) in zip(reads["off"], (("up", -1), ("dn", 1))):
        read = reads["restart"][name]
        assert not enabled[off] and read["first"] == off + 1
        assert pump.cycle_start(read["first"]) == pytest.approx(pump.edge_time(off) + pump.ENABLE_DELAY)
        assert all(enabled[c] for c in range(read["first"], read["reference"] + 1))
        assert offsets[read["first"]] == offsets[read["reference"]] == sign * pump.RESTART_ERROR
        assert all(offsets[c] == 0 for c in range(read["first"] + 1, read["reference"]))
    assert [r["volts"] for r in reads["levels"]] == [0.25, 0.55, 0.85]
    for read in reads["levels"]:
        assert offsets[read["sink"]] == pump.ONE_SIDED and offsets[read["source"]] == -pump.ONE_SIDED
        assert all(offsets[c] == 0 and enabled[c] for c in read["cycles"])


def test_schedule_file_holds_every_timed_source():
    lines = pump.schedule_lines(1.2, 4e-12)
    assert lines[0].startswith(".param stop=") and "step=4e-12" in lines[0]
    names = [line.split()[0] for line in lines[1:]]
    assert names == ["vref_in", "vdiv_in", "vcp_en_in", "vctl"]
    enable = lines[3][lines[3].index("(") + 1:-1].split()
    times, levels = [float(v) for v in enable[::2]], [float(v) for v in enable[1::2]]
    assert levels[0] == 0 and levels[-1] == 1.2 and times == sorted(times)
    assert times[1] == pytest.approx(pump.edge_time(2) + pump.ENABLE_DELAY)
    reference = lines[1][lines[1].index("(") + 1:-1].split()
    assert float(reference[2]) == pytest.approx(pump.edge_time(2))


def test_nodesets_from_an_operating_point():
    from fieldclock.pump import nodeset_lines
    point = {"v(a)": np.array([1.2]), "v(x1.b)": np.array([0.25]), "i(vdd)": np.array([1e-3]),
             "v(c)": np.array([0.5])}
    lines = nodeset_lines(point, skip=("c",), per_line=1)
    assert lines == [".nodeset v(a)=1.2000", ".nodeset v(x1.b)=0.2500"]


@pytest.mark.parametrize("bad", ["nan", "empty"])
def test_garbled_operating_point_fails(bad):
    from fieldclock.pump import nodeset_lines
    point = {"v(a)": np.array([np.nan])} if bad == "nan" else {"i(vdd)": np.array([1e-3])}
    with pytest.raises(WaveformError):
        nodeset_lines(point)


def test_bias_feeds_the_named_output_and_loads_the_rest():
    from fieldclock.pump import bias_lines
    lines = bias_lines("vdda", 1.2, feeds="ib_dac")
    cell = next(line for line in lines if line.startswith("xbias "))
    pins = cell.split()[1:-3]
    assert pins[-2:] == ["ib_cp", "ibias"] and pins[0] == "en"
    assert any(line.startswith("xrib_cp ") for line in lines)
    assert not any(line.startswith("xribias") for line in lines)
    assert bias_lines("vdda", 1.2, plain_source=True)[-1] == "ibias vdda ibias 50u"
    with pytest.raises(ValueError):
        bias_lines("vdda", 1.2, feeds="ib_ring0")


def test_step_is_changed_only_for_a_stalled_transient(monkeypatch, tmp_path):
    from fieldclock import pump, spice
    tried = []

    def fake_run(deck, folder, name):
        tried.append(deck)
        if deck == "2e-12":
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 2.1975e-08")
        if deck == "3e-12":
            raise spice.SimulationError("Error: no such vector")
        return ""

    monkeypatch.setattr(pump.spice, "run", fake_run)
    assert pump.run_with_step(lambda step: f"{step:g}", tmp_path, "x", (2e-12, 1.9e-12)) == 1.9e-12
    with pytest.raises(spice.SimulationError):
        pump.run_with_step(lambda step: f"{step:g}", tmp_path, "x", (3e-12, 1.9e-12))
    assert tried[-1] == "3e-12"
    with pytest.raises(spice.SimulationError):
        pump.run_with_step(lambda step: f"{step:g}", tmp_path, "x", (2e-12,))


def load_idac_bench():
    spec = importlib.util.spec_from_file_location("idac_bench", ROOT / "benches" / "idac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_dac_code_sets_its_segments_and_bits():
    bench = load_idac_bench()
    pins = bench.levels(64 * 3 + 5)
    assert [pins[f"therm{k}"] for k in range(15)] == [1, 1, 1] + [0] * 12
    assert [pins[f"bin{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 0]
    assert sum(bench.levels(1023).values()) == 21 and sum(bench.levels(0).values()) == 0
    codes = bench.sweep_codes()
    assert codes[0] == 0 and codes[-1] == 1023 and {63, 64, 511, 512} <= set(codes)


def test_dac_sweep_reading_fails_on_a_garbled_file(tmp_path):
    bench = load_idac_bench()
    (tmp_path / "idac_0.txt").write_text(" 0 0.25 0 -8e-05\n")
    (tmp_path / "idac_1.txt").write_text(" 0 0.2506\n")
    assert bench.read_sweep(tmp_path, [0])[0] == [0.25]
    with pytest.raises(WaveformError):
        bench.read_sweep(tmp_path, [0, 1])
    with pytest.raises(OSError):
        bench.read_sweep(tmp_path, [0, 2])
