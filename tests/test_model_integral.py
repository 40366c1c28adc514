import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.integral import TOP, IntegralPath, dac_code, dac_ctl, sampler_decision
from model.params import LoopParams

ROOT = Path(__file__).resolve().parent.parent
FIELDS = ("code", "gear", "rail_low", "rail_high", "tracking", "therm", "bin", "accumulator")


def sequence(seed=7):
    """Inputs a cycle: run hold restart bb load load_code open_loop open_code."""
    rng = np.random.default_rng(seed)
    rows = [(0, 0, 0, 0, 1, 300, 0, 0), (1, 0, 1, 0, 0, 0, 0, 0)]

    # tracking loop around code 340, then both rails at the acquisition gain
    code = 300.0
    for _ in range(400):
        bit = int(code + rng.normal(0, 0.6) < 340.3)
        code += (1 if bit else -1) * 0.05
        rows.append((1, 0, 0, bit, 0, 0, 0, 0))
    rows.append((1, 0, 1, 1, 0, 0, 0, 0))
    rows += [(1, 0, 0, 1, 0, 0, 0, 0)] * 200
    rows += [(1, 1, 0, int(b), 0, 0, 0, 0) for b in rng.integers(0, 2, 20)]
    rows.append((1, 0, 1, 0, 0, 0, 0, 0))
    rows += [(1, 0, 0, 0, 0, 0, 0, 0)] * 300
    rows += [(1, 0, 0, 1, 0, 0, 1, int(c)) for c in rng.integers(0, 1024, 10)]

    # everything at random
    for _ in range(400):
        rows.append((int(rng.random() < 0.9), int(rng.random() < 0.05), int(rng.random() < 0.02),
                     int(rng.integers(0, 2)), int(rng.random() < 0.02), int(rng.integers(0, 1024)),
                     int(rng.random() < 0.03), int(rng.integers(0, 1024))))
    return rows


def replica(rows):
    path = IntegralPath()
    out = []
    for run, hold, restart, bb, load, load_code, open_loop, open_code in rows:
        path.clock(bb, run=bool(run), hold=bool(hold), restart=bool(restart), load=bool(load),
                   load_code=load_code, open_loop=bool(open_loop), open_code=open_code)
        out.append((path.code, path.gear, int(path.rail_low), int(path.rail_high),
                    int(path.tracking), path.therm, path.bin, path.accumulator))
    return out


def rtl(rows, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    stimulus = folder / "sequence.txt"
    stimulus.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "replay.vvp"),
                            str(ROOT / "tests/integral_path_replay.sv"),
                            str(ROOT / "logic/integral_path.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", str(folder / "replay.vvp"), f"+sequence={stimulus}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line.split() for line in done.stdout.splitlines() if line and line[0].isdigit()]
    assert all(len(line) == len(FIELDS) for line in lines), "garbled simulator output"
    return [tuple(int(v) for v in line) for line in lines]


def test_replica_matches_the_rtl_cycle_by_cycle(tmp_path):
    rows = sequence()
    expected = rtl(rows, tmp_path)
    found = replica(rows)
    assert len(expected) == len(rows)
    for cycle, (want, got) in enumerate(zip(expected, found)):
        assert want == got, f"cycle {cycle}: rtl {dict(zip(FIELDS, want))}, " \
                            f"replica {dict(zip(FIELDS, got))}"

    # the sequence reaches every gear and both rails
    gears = {row[1] for row in expected}
    assert gears == set(range(8))
    assert any(row[2] for row in expected) and any(row[3] for row in expected)


def test_gain_halves_at_each_reversal():
    path = IntegralPath(accumulator=500 << 6, code=500)
    steps = []
    for bb in (1, 0, 1, 0, 1, 0, 1, 0, 1, 0):
        before = path.accumulator
        path.clock(bb)
        steps.append(abs(path.accumulator - before))
    assert steps == [256, 256, 128, 64, 32, 16, 8, 4, 2, 2]


def test_rails():
    path = IntegralPath(accumulator=TOP - 100)
    path.clock(1)
    assert path.accumulator == TOP and path.rail_high
    path = IntegralPath(accumulator=100)
    path.clock(0)
    assert path.accumulator == 0 and path.rail_low


def test_modulator_averages_the_fraction():
    path = IntegralPath(accumulator=(400 << 6) + 16)
    codes = [path.clock(0, run=False).code for _ in range(64)]
    assert np.mean(codes[1:]) == pytest.approx(400.25, abs=0.02)


def test_garbled_bit_fails():
    with pytest.raises(ValueError):
        IntegralPath().clock(2)


def test_dac_law_and_sampler():
    params = LoopParams()
    assert dac_ctl(params, 512) == pytest.approx(0.55)
    assert dac_code(params, 0.55) == 512
    assert dac_code(params, 2.0) == 1023 and dac_code(params, 0.0) == 0
    assert sampler_decision(-1e-12, 0.0) == 1 and sampler_decision(1e-12, 0.0) == 0


def test_replica_follows_the_settling_logic_from_close(tmp_path):
    # decisions of an acquisition: the divided edge late, then early after the first reversal
    decisions = [0] * 6 + [1] * 15 + [0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    (tmp_path / "bb.txt").write_text("".join(f"{bit}\n" for bit in decisions))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "close.vvp"),
                            "-s", "loop_logic_close", str(ROOT / "tests/loop_logic_close.sv"),
                            str(ROOT / "benches/loop_logic.sv"),
                            str(ROOT / "logic/integral_path.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "close.vvp"),
                           f"+sequence={tmp_path / 'bb.txt'}"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [[int(v) for v in line.split()] for line in done.stdout.splitlines()
            if line and line[0].isdigit()]
    assert len(rows) == len(decisions)

    # the first clock after close takes the decision made before it, and the replica starts
    # unprimed from the loaded preset, as ClosedLoop starts an acquisition run
    path = IntegralPath(accumulator=527 << 6, code=527)
    taken = [0] + decisions[:-1]
    for cycle, (bit, (code, gear, accumulator)) in enumerate(zip(taken, rows)):
        path.clock(bit)
        assert (path.code, path.gear, path.accumulator) == (code, gear, accumulator), cycle
    assert rows[5][:2] == [507, 0] and rows[7][1] == 1
