import numpy as np

from fieldclock.waves import WaveformError

RSIL_PINS = ["ib_ring3", "ib_ring2", "ib_ring1", "ib_ring0", "ib_buf3", "ib_buf2", "ib_buf1",
             "ib_buf0", "ib_pre", "ib_pdum", "ib_c2c"]
RPPD_PINS = ["ib_cp", "ib_dac"]
PINS = RSIL_PINS + RPPD_PINS


def loads():
    """Diode-connected references as the blocks hold them, the ring legs joined at one pin."""
    lines = [f"vam_{pin} {pin} ring 0" for pin in PINS[:4]]
    lines += [f"vam_{pin} {pin} ld_{pin} 0" for pin in PINS[4:]]
    lines.append("xqring ring ring 0 0 npn13G2 Nx=4")
    lines += [f"xq_{pin} ld_{pin} ld_{pin} 0 0 npn13G2 Nx=1" for pin in PINS[4:11]]
    lines += [f"xm_{pin} ld_{pin} ld_{pin} 0 0 sg13_hv_nmos w=8u l=1u ng=1 "
              "as=2.72p ad=2.72p ps=16.68u pd=16.68u" for pin in RPPD_PINS]
    return "\n".join(lines)


def _window(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise WaveformError("time and value must be equal-length 1-d arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise WaveformError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time must increase")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:g} and {stop:g} s")
    return t[inside], y[inside]


def settle_time(t, y, start, stop, final, band):
    """Time after start at which y enters the band (relative to final) for the last time.

    Raises when y is still outside the band at stop.
    """
    if final == 0 or band <= 0:
        raise WaveformError("settling needs a nonzero final value and a positive band")
    tw, yw = _window(t, y, start, stop)
    outside = np.abs(yw - final) > band * abs(final)
    if outside[-1]:
        raise WaveformError(f"no settling within {band:.1%} of {final:g} before {stop:g} s")
    if not np.any(outside):
        return 0.0
    return float(tw[np.nonzero(outside)[0][-1] + 1] - start)


def drop_time(t, y, start, stop, reference, fraction):
    """Time after start at which |y| first falls under fraction of |reference|."""
    if reference == 0 or fraction <= 0:
        raise WaveformError("a drop needs a nonzero reference and a positive fraction")
    tw, yw = _window(t, y, start, stop)
    below = np.abs(yw) < fraction * abs(reference)
    if not np.any(below):
        raise WaveformError(f"no drop under {fraction:.1%} of {reference:g} before {stop:g} s")
    return float(tw[np.nonzero(below)[0][0]] - start)


def worst(values):
    """Name and value of the largest entry of a dict of figures."""
    if not values:
        raise WaveformError("nothing to compare")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def ramp_settling(t, y, ramp_end, band):
    """Time after ramp_end from which y stays within band of its last sample, and that sample."""
    tw, yw = _window(t, y, ramp_end, np.inf)
    return settle_time(tw, yw, ramp_end, tw[-1], yw[-1], band), float(yw[-1])
