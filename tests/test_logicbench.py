import pytest

from fieldclock.logicbench import BenchError, named, summary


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
