import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_held_state_steps_from_the_first_edge_after_close(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    sources = [ROOT / "tests/loop_logic_hold.sv", ROOT / "benches/loop_logic.sv",
               ROOT / "logic/integral_path.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", "hold.vvp", "-s", "loop_logic_hold",
                    *map(str, sources)], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "hold.vvp"], cwd=tmp_path, check=True,
                          capture_output=True, text=True)
    lines = {line.split()[0]: [int(word) for word in line.split()[1:]]
             for line in done.stdout.splitlines() if line.split() and line.split()[0]
             in ("held", "first", "second")}

    # preset code 517 on the DAC and the state held while open
    assert lines["held"] == [8, 5, 517 * 64 + 40, 7]
    # gear 7 steps 2/64 up, the residue 30 + 40 carries once
    assert lines["first"] == [518, 517 * 64 + 42, 6, 7]
    assert lines["second"] == [517, 517 * 64 + 44, 48]

    trace = (tmp_path / "logic_state.txt").read_text().split("\n")
    assert trace[1].split()[1:5] == ["33128", "30", "7", "0"]
