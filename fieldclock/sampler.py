import numpy as np

from fieldclock.waves import WaveformError


def logic_level(v, supply):
    """1 or 0 from a settled CMOS level, which must be within 20 % of a rail."""
    v = float(v)
    if not np.isfinite(v):
        raise WaveformError("logic level is not a number")
    if v >= 0.8 * supply:
        return 1
    if v <= 0.2 * supply:
        return 0
    raise WaveformError(f"{v:.3f} V is not a full logic level on a {supply:g} V supply")


def decision_point(skews, decisions, max_errors=0):
    """Skew at which the sampler output changes sense.

    skews are divided-clock edge minus reference edge; a decision of 1 means
    the divided clock came first, so 1 must hold below the point and 0 above
    it. The point is the boundary that the fewest decisions contradict (the
    middle of several if they tie); more than max_errors contradictions, or a
    boundary at either end of the sweep, fail.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size < 2:
        raise WaveformError("skews and decisions must be equal-length lists of two or more")
    if not np.all(np.isfinite(skews)):
        raise WaveformError("skews hold non-finite numbers")
    if not np.all(np.isin(decisions, (0, 1))):
        raise WaveformError("decisions must be 0 or 1")
    order = np.argsort(skews, kind="stable")
    skews, decisions = skews[order], decisions[order].astype(int)
    if np.any(np.diff(skews) == 0):
        raise WaveformError("a skew appears twice")
    # errors[k]: contradictions with the boundary just below sample k
    zeros_below = np.concatenate([[0], np.cumsum(decisions == 0)])
    ones_above = np.concatenate([np.cumsum((decisions == 1)[::-1])[::-1], [0]])
    errors = zeros_below + ones_above
    best = np.flatnonzero(errors == errors.min())
    if errors.min() > max_errors:
        raise WaveformError(f"{errors.min()} decisions contradict the best boundary "
                            f"(at most {max_errors} allowed)")
    if best[0] == 0 or best[-1] == skews.size:
        raise WaveformError("the sweep does not hold the divided clock first at one end "
                            "and last at the other, or the output has the wrong sense")
    middles = (skews[best - 1] + skews[best]) / 2
    return float(middles.mean())
