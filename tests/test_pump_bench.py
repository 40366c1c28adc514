import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fieldclock.pump import charge, linearity, mean_current, steady_charge, worst
from fieldclock.waves import WaveformError

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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


def synthetic_run(bench, up=48e-6, down=50e-6, charge_per_cycle=0.4e-15, down_sign=-1):
    """A waveform in the bench's own schedule with known pump currents and charges."""
    offsets, reads = bench.schedule()
    stop = bench.edge_time(len(offsets)) + 1e-9
    t = np.linspace(0, stop, int(stop / 2e-12) + 1)
    into_ctl = np.zeros_like(t)
    for cycle in range(len(offsets)):
        edge = bench.edge_time(cycle)
        into_ctl += pulse(t, edge + 0.3e-9, 100e-12, charge_per_cycle / 100e-12)
    for read in reads:
        into_ctl += pulse(t, read["sink"] + 0.3e-9, 2e-9, down_sign * down)
        into_ctl += pulse(t, read["source"] + 0.3e-9, 2e-9, up)
    pump = np.full_like(t, -60e-6)
    pfd = np.full_like(t, -10e-6)
    return {"time": t, "i(vctl)": into_ctl, "i(vdda_pump)": pump, "i(vddl_pfd)": pfd}, reads


def test_bench_reads_known_charges_and_currents():
    bench = load_bench()
    wave, reads = synthetic_run(bench)
    figures = bench.measure(wave, reads, 1.8, 1.2)
    for name in ("low", "mid", "high"):
        assert figures[f"charge_{name}_fc"] == pytest.approx(0.4, abs=0.01)
        assert figures[f"i_up_{name}_ua"] == pytest.approx(48, abs=0.1)
        assert figures[f"i_dn_{name}_ua"] == pytest.approx(50, abs=0.1)
        assert figures[f"pump_power_{name}_uw"] == pytest.approx(108, rel=1e-3)
    assert figures["pfd_power_uw"] == pytest.approx(12, rel=1e-3)


def test_bench_fails_on_a_pump_of_wrong_sense():
    bench = load_bench()
    wave, reads = synthetic_run(bench, down_sign=1)
    with pytest.raises(WaveformError):
        bench.measure(wave, reads, 1.8, 1.2)


def test_bench_schedule_reads_each_level_after_it_settles():
    bench = load_bench()
    offsets, reads = bench.schedule()
    assert [r["volts"] for r in reads] == [0.25, 0.55, 0.85]
    assert sum(1 for o in offsets if o > 0) == 3 and sum(1 for o in offsets if o < 0) == 3
    for index, read in enumerate(reads):
        first = bench.edge_time(index * bench.SEGMENT + bench.SETTLE) - 1e-9
        assert read["cycles"][0] == pytest.approx(first)
        assert read["source"] < read["sink"] + 2 * bench.PERIOD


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
