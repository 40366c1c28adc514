import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fieldclock import idac
from fieldclock.idac import (Segment, averages, bit_waves, carry_figures, carry_steps, edge_time,
                             levels, modulator, read_wrdata, schedule, worst_step)
from fieldclock.waves import WaveformError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
FIRST_EDGE = 10e-9
LSB = 50e-9
OFFSET = 20e-6
GRID = 10e-12
LOSS_WIDTH = 1e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("idac_bench", ROOT / "benches" / "idac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("fraction, pattern", [
    (0.0, [0, 0, 0, 0]), (0.25, [0, 0, 0, 1]), (0.5, [0, 1, 0, 1]), (0.75, [0, 1, 1, 1]),
    (1.0, [1, 1, 1, 1])])
def test_modulator_follows_the_integral_path(fraction, pattern):
    codes = modulator(527, fraction, 8)
    assert codes == [527 + p for p in pattern * 2]
    assert np.mean(codes) == pytest.approx(527 + fraction)


def test_modulator_carries_its_residue():
    assert modulator(100, 0.5, 3, residue=32) == [101, 100, 101]
    assert modulator(100, 1 / 64, 64) == [100] * 63 + [101]


@pytest.mark.parametrize("code, fraction", [(527, 1 / 3), (527, 1.25), (527, -0.25),
                                            (1023, 0.25), (1023, 1.0), (-1, 0.0)])
def test_modulator_refuses_what_the_logic_cannot_present(code, fraction):
    with pytest.raises(ValueError):
        modulator(code, fraction, 4)


def test_schedule_places_every_segment_after_its_settling():
    codes, segments = schedule((511, 639), settle=3, periods=2, lead=5)
    per_carry = 5 + 5 * (3 + 8)
    assert len(codes) == 2 * per_carry and len(segments) == 10
    assert codes[:5] == [511] * 5 and codes[per_carry:per_carry + 5] == [639] * 5
    for segment in segments:
        window = codes[segment.first:segment.first + segment.cycles]
        assert segment.cycles == 8
        assert np.mean(window) == pytest.approx(segment.carry + segment.fraction)
        before = codes[segment.first - 3:segment.first]
        assert set(before) <= {segment.carry, segment.carry + 1}


def test_bit_waves_carry_every_code_to_its_cycle():
    codes = [511, 511, 512, 511, 527, 528]
    waves = bit_waves(codes, FIRST_EDGE, PERIOD, 50e-12, 1.2)
    assert len(waves["therm14"]) == 1 and waves["therm14"][0] == (0.0, 0.0)
    for cycle, code in enumerate(codes):
        t = edge_time(cycle, FIRST_EDGE, PERIOD) + PERIOD / 2
        bits = {}
        for bit, points in waves.items():
            times, volts = zip(*points)
            bits[bit] = int(np.interp(t, times, volts) > 0.6)
        assert bits == levels(code)
    times = [p[0] for p in waves["therm7"]]
    assert times[1] == pytest.approx(edge_time(2, FIRST_EDGE, PERIOD))
    assert times[2] - times[1] == pytest.approx(50e-12)


def synthetic_trace(codes, loss, lsb=LSB, rise=0.0):
    """Current into ctl: OFFSET + code * lsb, less loss (C) in a 1 ns pulse at every code change,
    plus rise (A/s) of drift."""
    # time in whole grid steps, so that every edge and pulse end falls on a sample
    first, period, width = (round(x / GRID) for x in (FIRST_EDGE, PERIOD, LOSS_WIDTH))
    steps = np.arange(first + len(codes) * period + 1)
    t = steps * GRID
    cycle = np.clip((steps - first) // period, 0, len(codes) - 1)
    code = np.asarray(codes)[cycle]
    current = OFFSET + code * lsb + rise * t
    changed = np.concatenate([[False], np.diff(codes) != 0])
    since = steps - (first + cycle * period)
    pulse = changed[cycle] & (since >= 0) & (since < width)
    current = current - np.where(pulse, loss / LOSS_WIDTH, 0.0)
    return t, current


def write_wrdata(path, t, current):
    np.savetxt(path, np.column_stack([t, current]), fmt="%.15e")
    return path


def test_known_loss_gives_its_steps_and_their_place(tmp_path):
    codes, segments = schedule((527,), settle=2, periods=2, lead=4)
    # a quarter of an LSB-cycle lost at every code change: the fractions 1/4 and 3/4 change code
    # twice in four cycles and 1/2 four times, so the quarter steps are 0.5, 0.5, 1.5, 1.5
    t, current = synthetic_trace(codes, 0.25 * LSB * PERIOD)
    path = write_wrdata(tmp_path / "tran.txt", t, current)
    figures = carry_figures({0.55: path}, segments, {0.55: LSB}, FIRST_EDGE, PERIOD, 0.01 * LSB)
    assert figures["carry_step_min_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["carry_step_min_code"] == pytest.approx(527.0)
    assert figures["carry_step_min_ctl_v"] == 0.55
    assert figures["carry527_ctl055_ua"] == pytest.approx((OFFSET + 527 * LSB) * 1e6, abs=1e-6)
    means = averages(t, current, segments, FIRST_EDGE, PERIOD, 0.01 * LSB)
    steps = carry_steps(means, LSB)
    assert [steps[(527, f)] for f in (0.0, 0.25, 0.5, 0.75)] == pytest.approx(
        [0.5, 0.5, 1.5, 1.5], abs=0.01)


def test_lossless_dac_steps_by_one_lsb_per_code(tmp_path):
    codes, segments = schedule((511, 639), settle=2, periods=2, lead=4)
    t, current = synthetic_trace(codes, 0.0)
    path = write_wrdata(tmp_path / "tran.txt", t, current)
    figures = carry_figures({0.25: path}, segments, {0.25: LSB}, FIRST_EDGE, PERIOD, 0.01 * LSB)
    assert figures["carry_step_min_lsb"] == pytest.approx(1.0, abs=0.005)
    # the same trace judged against twice the nominal step reads half
    half = carry_figures({0.25: path}, segments, {0.25: 2 * LSB}, FIRST_EDGE, PERIOD, 0.01 * LSB)
    assert half["carry_step_min_lsb"] == pytest.approx(0.5, abs=0.005)


def test_a_file_for_each_carry_reads_as_one_file(tmp_path):
    codes, segments = schedule((511, 639), settle=2, periods=2, lead=4)
    t, current = synthetic_trace(codes, 0.25 * LSB * PERIOD)
    joined = carry_figures({0.55: write_wrdata(tmp_path / "tran.txt", t, current)}, segments,
                           {0.55: LSB}, FIRST_EDGE, PERIOD, 0.01 * LSB)
    files, own = {}, []
    for carry in (511, 639):
        codes, found = schedule((carry,), settle=2, periods=2)
        t, current = synthetic_trace(codes, 0.25 * LSB * PERIOD)
        files[carry] = write_wrdata(tmp_path / f"tran_{carry}.txt", t, current)
        own += found
    split = carry_figures({0.55: files}, own, {0.55: LSB}, FIRST_EDGE, PERIOD, 0.01 * LSB)
    # both carries lose alike, so the place of the smallest step is a tie
    del split["carry_step_min_code"], joined["carry_step_min_code"]
    assert split == pytest.approx(joined)


def test_falling_average_gives_a_negative_figure(tmp_path):
    codes, segments = schedule((527,), settle=2, periods=2, lead=4)
    # one LSB-cycle lost at every change: the average falls by one LSB from fraction 0 to 1/4
    t, current = synthetic_trace(codes, 1.0 * LSB * PERIOD)
    path = write_wrdata(tmp_path / "tran.txt", t, current)
    figures = carry_figures({0.85: path}, segments, {0.85: LSB}, FIRST_EDGE, PERIOD, 0.01 * LSB)
    assert figures["carry_step_min_lsb"] == pytest.approx(-1.0, abs=0.01)
    assert figures["carry_step_min_lsb"] < 0.5


def test_gain_at_a_change_lands_on_the_upper_quarters(tmp_path):
    codes, segments = schedule((527,), settle=2, periods=2, lead=4)
    t, current = synthetic_trace(codes, -0.25 * LSB * PERIOD)
    means = averages(t, current, segments, FIRST_EDGE, PERIOD, 0.01 * LSB)
    steps = carry_steps(means, LSB)
    assert [steps[(527, f)] for f in (0.0, 0.25, 0.5, 0.75)] == pytest.approx(
        [1.5, 1.5, 0.5, 0.5], abs=0.01)
    step, carry, fraction, _ = worst_step({0.55: steps})
    assert step == pytest.approx(0.5, abs=0.01) and carry == 527 and fraction in (0.5, 0.75)


def means_of(values, carry=527):
    return {(carry, f): OFFSET + (carry + v) * LSB for f, v in zip(idac.FRACTIONS, values)}


@pytest.mark.parametrize("values, worst", [
    ((0.0, 0.1, 0.5, 0.75, 1.0), (0.4, 0.0)),
    ((0.0, 0.25, 0.5, 0.9, 1.0), (0.4, 0.75))])
def test_unequal_steps_in_either_order(values, worst):
    means = means_of(values)
    shuffled = dict(reversed(list(means.items())))
    for given in (means, shuffled):
        steps = carry_steps(given, LSB)
        step, carry, fraction, ctl = worst_step({0.85: steps})
        assert step == pytest.approx(worst[0], abs=1e-6) and fraction == worst[1]
        assert carry == 527 and ctl == 0.85


def test_worst_over_carries_and_levels_in_either_order():
    good = carry_steps(means_of((0.0, 0.25, 0.5, 0.75, 1.0), 511), LSB)
    bad = carry_steps(means_of((0.0, 0.25, 0.3, 0.75, 1.0), 639), LSB)
    poor = carry_steps(means_of((0.0, 0.2, 0.5, 0.75, 1.0), 527), LSB)
    for order in ({0.25: {**good, **poor}, 0.55: bad}, {0.55: bad, 0.25: {**poor, **good}}):
        step, carry, fraction, ctl = worst_step(order)
        assert step == pytest.approx(0.2, abs=1e-6)
        assert (carry, fraction, ctl) == (639, 0.25, 0.55)


def test_unsettled_segment_fails():
    codes, segments = schedule((527,), settle=2, periods=2, lead=4)
    t, current = synthetic_trace(codes, 0.0, rise=0.02 * LSB / (4 * PERIOD) * 2)
    with pytest.raises(WaveformError):
        averages(t, current, segments, FIRST_EDGE, PERIOD, 0.02 * LSB)


def test_segment_of_partial_periods_fails():
    t, current = synthetic_trace([527] * 20, 0.0)
    with pytest.raises(WaveformError):
        averages(t, current, [Segment(527, 0.0, 4, 6)], FIRST_EDGE, PERIOD, LSB)


def test_nominal_step_must_be_positive():
    with pytest.raises(WaveformError):
        carry_steps(means_of((0.0, 0.25, 0.5, 0.75, 1.0)), -LSB)


def test_missing_wrdata_file_fails(tmp_path):
    codes, segments = schedule((527,), settle=2, periods=2, lead=4)
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt")
    with pytest.raises(WaveformError):
        carry_figures({0.55: tmp_path / "none.txt"}, segments, {0.55: LSB}, FIRST_EDGE, PERIOD,
                      LSB)


@pytest.mark.parametrize("bad", ["text", "columns", "backwards", "nan", "one_row", "empty",
                                 "short"])
def test_garbled_wrdata_file_fails(tmp_path, bad):
    codes, segments = schedule((527,), settle=2, periods=2, lead=4)
    t, current = synthetic_trace(codes, 0.0)
    rows = [f"{a:.15e} {b:.15e}" for a, b in zip(t, current)]
    if bad == "text":
        rows[10] = "1.0e-9 garbage"
    elif bad == "columns":
        rows = [f"{row} {row}" for row in rows]
    elif bad == "backwards":
        rows[10], rows[11] = rows[11], rows[10]
    elif bad == "nan":
        rows[10] = f"{t[10]:.15e} nan"
    elif bad == "one_row":
        rows = rows[:1]
    elif bad == "empty":
        rows = []
    elif bad == "short":
        rows = rows[:len(rows) // 2]
    path = tmp_path / "tran.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError):
        carry_figures({0.55: path}, segments, {0.55: LSB}, FIRST_EDGE, PERIOD, LSB)


def test_levels_and_files_must_match(tmp_path):
    codes, segments = schedule((527,), settle=2, periods=2, lead=4)
    with pytest.raises(WaveformError):
        carry_figures({0.55: tmp_path / "a.txt"}, segments, {0.85: LSB}, FIRST_EDGE, PERIOD, LSB)


def test_bench_decks_drive_the_pattern_with_ctl_held():
    bench = load_bench()
    corner = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.71, "vddl": 1.14}
    codes, segments = schedule(bench.CARRIES[:1], bench.SETTLE_CYCLES, bench.PATTERN_PERIODS)
    text = bench.dynamic_deck(corner, 0.85, codes, True, "idac_tran_ctl085_511")
    assert "alter vctl dc=0.85" in text and "wrdata idac_tran_ctl085_511.txt i(vctl)" in text
    assert "chgtol" in text and "xfilter" not in text
    assert text.count("sg13g2_buf_1") == len(idac.BITS)
    stop = edge_time(len(codes), bench.FIRST_EDGE, bench.PERIOD)
    assert f"tran 1p {stop:.6e}" in text
    ends = bench.ends_deck(corner, plain_source=True)
    assert ends.count("\nop\n") == 2 * len(bench.CTL_LEVELS)
    assert {511, 527, 639} <= set(bench.CARRIES)


def test_bench_reads_its_end_points(tmp_path):
    bench = load_bench()
    for ctl in bench.CTL_LEVELS:
        (tmp_path / f"idac_end0_{bench.tag(ctl)}.txt").write_text(" 0 2.0e-05\n")
        (tmp_path / f"idac_end1023_{bench.tag(ctl)}.txt").write_text(f" 0 {2e-5 + 1023 * LSB}\n")
    assert all(v == pytest.approx(LSB) for v in bench.read_ends(tmp_path).values())
    (tmp_path / "idac_end0_ctl055.txt").write_text(" 0\n")
    with pytest.raises(WaveformError):
        bench.read_ends(tmp_path)
