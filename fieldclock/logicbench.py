import contextlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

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


CASE = re.compile(r"^case (.+?) (begins|ends, unknown outputs (\d+))$")
CHECK = re.compile(r"^(pass|fail) ([^:]+): \S")


@dataclass
class ModelBench:
    cases: int
    passed: int
    failed: int
    unknown_outputs: int


def model_summary(text, results):
    """Counts of the cocotb bench from its printed lines and its JUnit results.

    A case that begins and never ends counts as one failure more, and every case that failed in
    either record must have failed in the other.
    """
    begun = []
    ended = {}
    passed = {}
    failed = {}
    for line in text.splitlines():
        case = CASE.match(line)
        check = CHECK.match(line)
        if case:
            name = case.group(1)
            if case.group(2) == "begins":
                if name in begun:
                    raise BenchError(f"case '{name}' begins twice")
                begun.append(name)
            elif name not in begun or name in ended:
                raise BenchError(f"case '{name}' ends without beginning")
            else:
                ended[name] = int(case.group(3))
        elif check:
            name = check.group(2)
            if name not in begun or name in ended:
                raise BenchError(f"check outside a running case: {line}")
            counts = passed if check.group(1) == "pass" else failed
            counts[name] = counts.get(name, 0) + 1
    if not begun:
        raise BenchError("no case in the cocotb output")
    silent = [name for name in ended if not passed.get(name) and not failed.get(name)]
    if silent:
        raise BenchError(f"cases with no check: {silent}")

    try:
        root = ElementTree.fromstring(results)
    except ElementTree.ParseError as error:
        raise BenchError(f"cocotb results unreadable: {error}") from error
    tests = root.findall(".//testcase")
    bad = [test for test in tests if test.find("failure") is not None or test.find("error") is not None
           or test.find("skipped") is not None]
    if len(tests) != len(begun):
        raise BenchError(f"{len(tests)} cocotb tests for {len(begun)} cases")

    crashed = [name for name in begun if name not in ended]
    missed = [name for name in begun if name in failed or name not in ended]
    if len(bad) != len(missed):
        raise BenchError(f"{len(bad)} cocotb tests failed but {len(missed)} cases show a failure")
    return ModelBench(cases=len(begun), passed=sum(passed.values()),
                      failed=sum(failed.values()) + len(crashed), unknown_outputs=sum(ended.values()))


def run_model_bench(design, folder, module="test_pll_ctrl_model", toplevel="pll_ctrl"):
    """Build and run the cocotb bench in Icarus; a missing tool or result raises."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError("cocotb is not installed (pip install cocotb)") from error
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    # the runner hands sys.path to the simulator's Python as PYTHONPATH
    tests = str(Path(__file__).resolve().parent.parent / "logic" / "tb")
    if tests not in sys.path:
        sys.path.insert(0, tests)

    build = Path(folder).resolve() / "model_bench"
    build.mkdir(parents=True, exist_ok=True)
    log = build / "model_bench.log"
    results = build / "results.xml"
    for stale in (log, results):
        stale.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        with contextlib.redirect_stdout(sys.stderr):
            runner.build(sources=list(design), hdl_toplevel=toplevel, build_dir=build, always=True,
                         timescale=("1ns", "1ps"), log_file=build / "build.log")
            runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build, test_dir=build,
                        results_xml=str(results), seed=1, log_file=log)
    except (RuntimeError, SystemExit, OSError) as error:
        raise BenchError(f"cocotb run failed: {error!r}; see {build}") from error
    if not log.exists() or not results.exists():
        raise BenchError(f"cocotb left no log or results in {build}")
    return model_summary(log.read_text(), results.read_text())
