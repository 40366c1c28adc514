import subprocess

import pytest

from fieldclock import spice


class Recorder:
    """Stands in for subprocess.run: keeps the command and writes the log that ngspice would."""

    def __init__(self, text="Note: run done\n", code=0):
        self.text, self.code, self.commands = text, code, []

    def __call__(self, command, cwd, stdout, **_):
        self.commands.append(command)
        stdout.write(self.text)
        return subprocess.CompletedProcess(command, self.code)


@pytest.mark.parametrize("niceness, expected", [(10, ["nice", "-n", "10", "ngspice"]),
                                                (0, ["ngspice"])])
def test_ngspice_runs_at_the_set_priority(monkeypatch, tmp_path, niceness, expected):
    recorder = Recorder()
    monkeypatch.setattr(spice.subprocess, "run", recorder)
    monkeypatch.setattr(spice, "NICENESS", niceness)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    spice.run_file(deck, tmp_path, "deck")
    assert recorder.commands[0][:len(expected) + 1] == [*expected, "-b"]


@pytest.mark.parametrize("text, code", [("Error: no such vector v(x)\n", 0), ("", 1),
                                        ("doAnalyses: TRAN:  Timestep too small\n", 0)])
def test_a_failed_run_raises(monkeypatch, tmp_path, text, code):
    monkeypatch.setattr(spice.subprocess, "run", Recorder(text, code))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run_file(deck, tmp_path, "deck")


def test_spiceinit_is_written_whole_and_leaves_no_partial_file(tmp_path):
    (tmp_path / ".spiceinit").write_text("stale\n")
    spice.write_spiceinit(tmp_path, ["set extra"])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert sum(line.startswith("osdi ") for line in lines) == len(spice.OSDI)
    assert lines[-1] == "set extra" and "stale" not in lines
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]
