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


UNDECIDED = -1


def _boundary(skews, decisions):
    """Best boundary of 1 below and 0 above, with repeated skews allowed.

    Returns the point (the middle of tied boundaries), the contradictions it leaves and the
    gap between the decided skews that bracket it.
    """
    order = np.argsort(skews, kind="stable")
    skews, decisions = skews[order], decisions[order]
    values, first = np.unique(skews, return_index=True)
    zeros = np.concatenate([np.cumsum(decisions == 0), [0]])
    ones = np.concatenate([np.cumsum((decisions == 1)[::-1])[::-1], [0]])
    # boundary k lies just below values[k]; k = values.size is above them all
    cut = np.concatenate([first, [skews.size]])
    errors = np.concatenate([[0], zeros[:-1]])[cut] + ones[cut]
    best = np.flatnonzero(errors == errors.min())
    if best[0] == 0 or best[-1] == values.size:
        raise WaveformError("the cycles do not hold the divided clock first at one end "
                            "and last at the other, or the output has the wrong sense")
    middles = (values[best - 1] + values[best]) / 2
    return float(middles.mean()), int(errors.min()), float(values[best[-1]] - values[best[0] - 1])


def search_point(skews, decisions, previous, resolution, max_errors=0, near=np.inf):
    """Decision point of a sampler that remembers its last decision, from a dithering search.

    skews are divided-clock edge minus reference edge, decisions 1 (divided clock first), 0
    or UNDECIDED, and previous the output before each edge. Where the cycles after a 1 and
    those after a 0 each bracket their own boundary within resolution, the point is the mean
    of the two, which a bang-bang loop dithering between them settles on; otherwise all
    cycles must bracket one boundary within resolution. Contradicting and undecided cycles
    count as errors, of which at most max_errors are allowed, each within near of the point.
    Returns the point and the threshold after a 1 minus the one after a 0 (None where one
    boundary served).
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    previous = np.asarray(previous)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.shape != previous.shape:
        raise WaveformError("skews, decisions and previous levels must be equal-length lists")
    if not np.all(np.isfinite(skews)):
        raise WaveformError("skews hold non-finite numbers")
    if not np.all(np.isin(decisions, (0, 1, UNDECIDED))):
        raise WaveformError("decisions must be 0, 1 or undecided")
    if not np.all(np.isin(previous, (0, 1))):
        raise WaveformError("previous levels must be 0 or 1")
    if not resolution > 0:
        raise WaveformError("resolution must be positive")
    decided = decisions != UNDECIDED
    if np.count_nonzero(decided) < 2:
        raise WaveformError("fewer than two decided cycles")

    points = {}
    for level in (0, 1):
        chosen = decided & (previous == level)
        if set(decisions[chosen].tolist()) == {0, 1}:
            point, _, gap = _boundary(skews[chosen], decisions[chosen])
            if gap <= resolution:
                points[level] = point
    if len(points) == 2:
        point = (points[0] + points[1]) / 2
        memory = points[1] - points[0]
        boundary = np.where(previous == 1, points[1], points[0])
    else:
        point, _, gap = _boundary(skews[decided], decisions[decided])
        if gap > resolution:
            raise WaveformError(f"the decided cycles bracket the point only to {gap:.3g} s "
                                f"(resolution {resolution:.3g} s)")
        memory = None
        boundary = np.full(skews.shape, point)

    wrong = ((decisions == 0) & (skews < boundary)) | ((decisions == 1) & (skews > boundary))
    wrong |= ~decided
    if np.count_nonzero(wrong) > max_errors:
        raise WaveformError(f"{np.count_nonzero(wrong)} cycles contradict the point or stay "
                            f"undecided (at most {max_errors} allowed)")
    if np.any(np.abs(skews[wrong] - point) > near):
        raise WaveformError(f"a contradicting or undecided cycle lies more than {near:.3g} s "
                            f"from the point")
    return float(point), memory
