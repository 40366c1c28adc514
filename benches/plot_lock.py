#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fieldclock import measure, spice  # noqa: E402


def main(folder, picture):
    data = spice.read_raw(Path(folder) / "loop.raw")
    t = data["time"]
    reference = measure.clock_edges(t, data["v(xtop.ref)"], 0.6)
    divided = measure.clock_edges(t, data["v(xtop.div)"], 0.6)
    edges, error = measure.phase_error(reference, divided)
    code = sum(2 ** i * (data[f"v(code{i})"] > 0.6) for i in range(10))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(edges * 1e6, error * 1e12, ".-")
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(t * 1e6, data["v(ctl)"])
    axes[1].set_ylabel("ctl (V)")
    axes[2].plot(t * 1e6, code)
    axes[2].set_ylabel("DAC code")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"closed loop, {Path(folder).name} corner, transistor deck")
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
