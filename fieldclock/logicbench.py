import re
import subprocess
from pathlib import Path

SUMMARY = re.compile(r"^\s*(\d+) passed, (\d+) failed\s*$")
FIGURE = re.compile(r"^\s*(cases|unknown_outputs)\s*=\s*(\d+)\s*$")


class BenchError(RuntimeError):
    pass


def summary(text):
    """Passed and failed counts from the last summary line of a self-checking bench."""
    found = [SUMMARY.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if not found:
        raise BenchError("no 'N passed, M failed' line in the bench output")
    return int(found[-1].group(1)), int(found[-1].group(2))


def named(text, name):
    values = [int(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m and m.group(1) == name]
    if not values:
        raise BenchError(f"no '{name} = N' line in the bench output")
    return values[-1]


def run_bench(top, sources, folder):
    """Compile and run one Icarus bench, returning its output; a compile error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    return ran.stdout
