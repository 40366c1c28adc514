#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fieldclock import measure, spice  # noqa: E402

RUNS = (("settling", "settling.raw", "v(ref)", "v(div)", "loop.inc"),
        ("transistor", "loop.raw", "v(xtop.ref)", "v(xtop.div)", "transistor.log"))


def closing_time(path):
    """Time at which the loop closed, from the written include or the run's log."""
    values = spice.figures(Path(path).read_text().replace(".csparam ", ""))
    if "close" not in values:
        raise SystemExit(f"{path} gives no closing time")
    return values["close"]


def bench_figures(folder):
    """The loop bench's printed figures, which it prints only once every run has finished.

    A missed row still leaves them, while a failed operating point, a crash or missing
    waveforms leave none.
    """
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing, so the loop bench never ran")
    found = spice.figures(log.read_text(errors="replace"))
    if "locked" not in found or "run_s" not in found:
        raise SystemExit(f"{log} holds no closing figures, so the loop bench did not finish")
    return found


def trace(folder, raw, reference_name, divided_name):
    data = spice.read_raw(Path(folder) / raw)
    t = data["time"]
    reference = measure.clock_edges(t, data[reference_name], 0.6)
    divided = measure.clock_edges(t, data[divided_name], 0.6)
    edges, error = measure.phase_error(reference, divided)
    code = sum(2 ** i * (data[f"v(code{i})"] > 0.6) for i in range(10))
    return t, edges, error, data["v(ctl)"], code


def main(folder, picture):
    found = bench_figures(folder)
    figure, axes = plt.subplots(3, 2, sharex="col", figsize=(9, 6))
    for column, (name, raw, reference, divided, record) in enumerate(RUNS):
        t, edges, error, ctl, code = trace(Path(folder) / name, raw, reference, divided)
        close = closing_time(Path(folder) / name / record)
        axes[0, column].plot(edges * 1e6, error * 1e12, ".-")
        axes[1, column].plot(t * 1e6, ctl)
        axes[2, column].plot(t * 1e6, code)
        for row in range(3):
            axes[row, column].axvline(close * 1e6, color="grey", linestyle="--", linewidth=0.8)
        axes[2, column].set_xlabel("time (us)")
        axes[0, column].set_title(f"{name} run, {Path(folder).name} corner")
    axes[0, 0].set_ylabel("phase error (ps)")
    axes[1, 0].set_ylabel("ctl (V)")
    axes[2, 0].set_ylabel("DAC code")
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    return found


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PICTURE")
    found = main(sys.argv[1], sys.argv[2])
    print(f"lock plot {sys.argv[2]}: locked = {found['locked']:g}")
