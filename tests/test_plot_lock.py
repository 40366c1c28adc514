import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_plot():
    spec = importlib.util.spec_from_file_location("plot_lock", ROOT / "benches" / "plot_lock.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock(t, period, delay):
    return 1.2 * (((t - delay) % period) < period / 2)


def write_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: lock", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for row in range(points):
        lines.append(f" {row}\t" + "\n\t".join(f"{columns[name][row]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def lock_run(folder, log_text):
    t = np.arange(0, 200e-9, 0.25e-9)
    for name, reference, divided, record, text in (
            ("settling", "v(ref)", "v(div)", "loop.inc", ".csparam close=5e-08\n"),
            ("transistor", "v(xtop.ref)", "v(xtop.div)", "transistor.log", "close = 5e-08\n")):
        run = folder / name
        run.mkdir(parents=True)
        columns = {"time": t, reference: clock(t, 10e-9, 1e-9), divided: clock(t, 10e-9, 1.1e-9),
                   "v(ctl)": 0.55 + 0 * t}
        columns.update({f"v(code{i})": 1.2 * ((512 >> i) & 1) + 0 * t for i in range(10)})
        write_raw(run / ("settling.raw" if name == "settling" else "loop.raw"), columns)
        (run / record).write_text(text)
    (folder / "command.log").write_text(log_text)


def test_missed_row_still_plots(tmp_path):
    plot = load_plot()
    lock_run(tmp_path, "locked = 1\nfrequency_step_error_pct = 23.3\nrun_s = 1800\n")
    picture = tmp_path / "lock.png"
    found = plot.main(tmp_path, picture)
    assert found["locked"] == 1 and found["frequency_step_error_pct"] == 23.3
    assert picture.stat().st_size > 1000


def test_failed_bench_fails_before_plotting(tmp_path):
    plot = load_plot()
    lock_run(tmp_path, "settling: op\nloop bench failed: no operating point\n")
    picture = tmp_path / "lock.png"
    with pytest.raises(SystemExit, match="did not finish"):
        plot.main(tmp_path, picture)
    assert not picture.exists()


def test_missing_bench_log_fails(tmp_path):
    plot = load_plot()
    with pytest.raises(SystemExit, match="never ran"):
        plot.bench_figures(tmp_path)


def test_missing_waveforms_fail(tmp_path):
    plot = load_plot()
    lock_run(tmp_path, "locked = 0\nrun_s = 10\n")
    (tmp_path / "transistor" / "loop.raw").unlink()
    with pytest.raises(FileNotFoundError):
        plot.main(tmp_path, tmp_path / "lock.png")
