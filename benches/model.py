#!/usr/bin/env python3
import math
import os
import sys
import time
from pathlib import Path

# the script's own folder must not shadow the model package, so the root takes its place
sys.path[0] = str(Path(__file__).resolve().parent.parent)

from fieldclock import spice  # noqa: E402
from fieldclock.blocks import BlockError, measure  # noqa: E402
from fieldclock.ring import RingError  # noqa: E402
from fieldclock.waves import WaveformError  # noqa: E402
from model import runs  # noqa: E402

PARAMS_FILE = "loop_params.json"


class ModelError(RuntimeError):
    pass


def block_figures(params, found):
    """Measured parameters in the units of the datasheet."""
    band = found["band"]
    figures = {"band": band, "lock_ctl_v": found["ctl"], "preset_code": found["code"],
               "f_band_ghz": 1e-9 * math.exp(params.ln_f_band[band]),
               "kvco_pct_per_v": 100 * params.ln_slope, "ln_curve_per_v2": params.ln_curve,
               "drift_ppm_per_k": 1e6 * params.drift_per_kelvin,
               "pump_up_ua": 1e6 * params.pump_up_a, "pump_down_ua": 1e6 * params.pump_down_a,
               "pump_net_charge_fc": 1e15 * params.pump_net_charge_c,
               "pump_up_overrun_ps": 1e12 * params.pump_up_overrun_s,
               "pump_up_overrun_gain": params.pump_up_overrun_gain,
               "pump_down_overrun_ps": 1e12 * params.pump_down_overrun_s,
               "pump_down_overrun_gain": params.pump_down_overrun_gain,
               "reset_ps": 1e12 * params.reset_s, "pfd_delay_ps": 1e12 * params.pfd_delay_s,
               "r_filter_kohm": 1e-3 * params.r_filter_ohm, "c_filter_pf": 1e12 * params.c_filter_f,
               "c_ctl_pf": 1e12 * params.c_ctl_f, "dac_offset_v": params.dac_offset_v,
               "dac_step_uv": 1e6 * params.dac_step_v,
               "sampler_offset_ps": 1e12 * params.sampler_offset_s,
               "sampler_memory_ps": 1e12 * params.sampler_memory_s,
               "divider_delay_ps": 1e12 * params.divider_delay_s}
    for step, name in ((-1, "faster"), (1, "slower")):
        if 0 <= band + step <= 15:
            figures[f"band_step_{name}_pct"] = 100 * math.expm1(
                params.ln_f_band[band + step] - params.ln_f_band[band])
    return figures


def lock_time(params):
    """Worst lock time (s) and the number of starts that never locked.

    A start that has not locked by the end of its run counts as the run's length, which fails the
    row, so a loop that never locks still prints a figure.
    """
    times = runs.lock_times(params)
    run_length = runs.LOCK_RUN_CYCLES / params.reference_hz
    unlocked = sum(not math.isfinite(value) for value in times.values())
    return min(max(times.values()), run_length), unlocked


def main():
    started = time.time()
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(corner["dir"]).resolve()
    all_bands = os.environ.get("MODEL_ALL_BANDS") == "1"

    found = {}
    params = measure(corner, folder, all_bands, found)
    params.dump(folder / PARAMS_FILE)
    target = os.environ.get("MODEL_PARAMS_OUT")
    if target:
        params.dump(target)
    figures = block_figures(params, found)
    figures.update({f"spice_{name}_s": value for name, value in found["seconds"].items()})

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    modelled = time.time()
    result, unlocked = lock_time(params)
    print(f"unlocked_starts = {unlocked}")
    print(f"lock_time_us = {result * 1e6:.4g}")
    print(f"model_s = {time.time() - modelled:.1f}")
    print(f"run_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, BlockError, RingError, WaveformError, spice.SimulationError,
            OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
