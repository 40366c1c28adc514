#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import jitter  # noqa: E402
from model.params import LoopParams  # noqa: E402

LABELS = {"ring": "ring", "ctl": "ctl node", "quantisation": "sigma-delta and bang-bang",
          "reference": "reference side (allowance)"}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py NOISE_JSON PNG")
    noise = jitter.load(sys.argv[1])
    if noise.get("ln_slope_per_v") is None:
        raise SystemExit("the noise file holds no measured Kvco")
    params = LoopParams(corner=noise["corner"], ln_slope=noise["ln_slope_per_v"])
    total, parts = jitter.estimate(params, noise)
    f, spectra = jitter.phase_noise(params, noise, total * 1e-12)

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for name, s_phi in spectra.items():
        axes.semilogx(f, 10 * np.log10(s_phi / 2), label=f"{LABELS[name]}, {parts[name]:.2f} ps")
    axes.semilogx(f, 10 * np.log10(sum(spectra.values()) / 2), "k", lw=2,
                  label=f"total, {total:.2f} ps rms")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"closed-loop phase noise estimate at {noise['corner']}, schematic and model",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"jitter_rms_ps = {total:.3f}")


if __name__ == "__main__":
    main()
