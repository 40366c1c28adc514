import sys
from pathlib import Path

import pytest

from fieldclock.logicbench import BenchError, model_summary, named, run_model_bench, summary

CASES = Path(__file__).parent / "cases" / "model_bench"


def test_last_summary_line_counts():
    text = "1 passed, 0 failed\nFAIL at 10 ns: x\n240 passed, 3 failed\nFATAL: tb.sv:9\n"
    assert summary(text) == (240, 3)


def test_passed_and_failed_are_not_swapped():
    assert summary("7 passed, 2 failed") == (7, 2)
    assert summary("2 passed, 7 failed") == (2, 7)


def test_named_figure():
    assert named("cases = 28\nunknown_outputs = 0\n", "cases") == 28
    assert named("cases = 28\nunknown_outputs = 4\n", "unknown_outputs") == 4


@pytest.mark.parametrize("text", ["", "all good", "passed, failed", "12 passed 0 failed"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        summary(text)


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        named("cases = many\n", "cases")


def model_case(name):
    return (CASES / f"{name}.log").read_text(), (CASES / f"{name}.xml").read_text()


def test_model_bench_passing():
    result = model_summary(*model_case("passing"))
    assert (result.cases, result.passed, result.failed, result.unknown_outputs) == (2, 5, 0, 3)


def test_model_bench_counts_failed_checks():
    result = model_summary(*model_case("failing"))
    assert (result.cases, result.passed, result.failed) == (2, 3, 2)


def test_model_bench_counts_a_crashed_case():
    result = model_summary(*model_case("crashed"))
    assert (result.cases, result.passed, result.failed) == (2, 2, 1)


def test_model_bench_record_disagreement_fails():
    text, _ = model_case("failing")
    _, results = model_case("passing")
    with pytest.raises(BenchError):
        model_summary(text, results)
    text, _ = model_case("passing")
    _, results = model_case("failing")
    with pytest.raises(BenchError):
        model_summary(text, results)


@pytest.mark.parametrize("cut", [
    lambda text, xml: ("", xml),
    lambda text, xml: (text, ""),
    lambda text, xml: (text, xml[: len(xml) // 2]),
    lambda text, xml: (text.replace("begins", "started"), xml),
    lambda text, xml: (text.replace("pass registers: ", "pass  registers "), xml),
    lambda text, xml: ("\n".join(line for line in text.splitlines() if not line.startswith("case registers")),
                       xml),
    lambda text, xml: (text + "case registers begins\n", xml),
    lambda text, xml: (text, xml.replace("<testcase classname=\"test_pll_ctrl_model\" name=\"registers\" "
                                         "time=\"0.6\"></testcase>", "")),
    lambda text, xml: (text, xml.replace("></testcase></testsuite>", "><skipped /></testcase></testsuite>")),
])
def test_model_bench_missing_or_garbled_fails(cut):
    with pytest.raises(BenchError):
        model_summary(*cut(*model_case("passing")))


def test_model_bench_case_without_checks_fails():
    text = "case registers begins\ncase registers ends, unknown outputs 0\n"
    results = '<testsuites><testsuite><testcase name="registers" /></testsuite></testsuites>'
    with pytest.raises(BenchError):
        model_summary(text, results)


def test_model_bench_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError):
        run_model_bench([], tmp_path)


def test_model_bench_without_cocotb_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    with pytest.raises(BenchError, match="cocotb"):
        run_model_bench([], tmp_path)
