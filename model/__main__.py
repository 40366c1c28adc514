import argparse
import math
import sys

from model import runs
from model.params import LoopParams


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="lock time and drift of the phase-domain loop")
    parser.add_argument("params", help="LoopParams as JSON")
    args = parser.parse_args(argv)
    try:
        params = LoopParams.load(args.params)
        band, ctl, code = runs.lock_point(params)
        error = runs.half_band(params, band, ctl)
        times = runs.lock_times(params)
        missed = [key for key, value in times.items() if not math.isfinite(value)]
        if missed:
            raise RuntimeError(f"no lock within {runs.LOCK_RUN_CYCLES} reference cycles from "
                               f"{len(missed)} of {len(times)} starts")
        loop, trace = runs.settled(params)
        mean, rms = runs.limit_cycle(trace)
        state = loop.state()
        steps = runs.step_run(params, state)
        rise, fall = runs.drift_limits(params, state)
    except (OSError, ValueError, RuntimeError, TypeError) as problem:
        print(f"model failed: {problem}", file=sys.stderr)
        return 1

    figures = {
        "lock_band": band,
        "lock_code": code,
        "lock_ctl_v": ctl,
        "half_band_pct": 100 * error,
        "lock_time_us": max(times.values()) * 1e6,
        "tracking_mean_ps": mean * 1e12,
        "limit_cycle_rms_ps": rms * 1e12,
        "phase_step_first_ps": steps[runs.PHASE_STEP_EDGE] * 1e12,
        "frequency_step_peak_ps": max(steps[runs.FREQUENCY_STEP_EDGE:]) * 1e12,
        "drift_rise_k": rise,
        "drift_fall_k": fall,
        "drift_tolerance_k": min(rise, fall),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
