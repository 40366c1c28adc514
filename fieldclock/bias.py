from pathlib import Path

import numpy as np

from fieldclock import spice
from fieldclock.waves import WaveformError

RSIL_PINS = ["ib_ring3", "ib_ring2", "ib_ring1", "ib_ring0", "ib_buf3", "ib_buf2", "ib_buf1",
             "ib_buf0", "ib_pre", "ib_pdum", "ib_c2c"]
RPPD_PINS = ["ib_cp", "ib_dac"]
PINS = RSIL_PINS + RPPD_PINS


def loads(suffix=""):
    """Diode-connected references as the blocks hold them, the ring legs joined at one pin.

    suffix follows every pin, node and device name, for several cells in one deck.
    """
    ring = f"ring{suffix}"
    lines = [f"vam_{pin}{suffix} {pin}{suffix} {ring} 0" for pin in PINS[:4]]
    lines += [f"vam_{pin}{suffix} {pin}{suffix} ld_{pin}{suffix} 0" for pin in PINS[4:]]
    lines.append(f"xqring{suffix} {ring} {ring} 0 0 npn13G2 Nx=4")
    lines += [f"xq_{pin}{suffix} ld_{pin}{suffix} ld_{pin}{suffix} 0 0 npn13G2 Nx=1"
              for pin in PINS[4:11]]
    lines += [f"xm_{pin}{suffix} ld_{pin}{suffix} ld_{pin}{suffix} 0 0 sg13_hv_nmos w=8u l=1u ng=1 "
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


def return_time(t, y, rise, stop, reference, band):
    """Time after rise from which y stays within band of reference up to stop, and whether it does.

    Where y is still outside the band at stop, the time is stop - rise and the flag is False.
    """
    if reference == 0 or band <= 0:
        raise WaveformError("a return needs a nonzero reference and a positive band")
    tw, yw = _window(t, y, rise, stop)
    outside = np.abs(yw - reference) > band * abs(reference)
    if outside[-1]:
        return float(tw[-1] - rise), False
    if not np.any(outside):
        return 0.0, True
    return float(tw[np.nonzero(outside)[0][-1] + 1] - rise), True


def internal_nodes(text, cell="bias"):
    """Nodes inside subcircuit cell that are not its ports, from a netlist's text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, nodes, inside = None, set(), False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = {word for word in words[2:] if "=" not in word}
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            nodes.update(plain[:-1])
    if ports is None:
        raise ValueError(f"no .subckt {cell}")
    inner = sorted(nodes - ports - {"0"})
    if not inner:
        raise ValueError(f"no internal node in {cell}")
    return inner


def point_values(data, nodes, prefix="xbias"):
    """Voltage of each node of the cell at the first sample of an ngspice raw file's data."""
    found = {}
    for node in nodes:
        key = f"v({prefix}.{node})"
        if key not in data:
            raise WaveformError(f"the operating point has no {key}")
        value = float(np.asarray(data[key]).ravel()[0])
        if not np.isfinite(value):
            raise WaveformError(f"{key} is not a number")
        found[node] = value
    return found


def cell_point(corner, folder, rshunt):
    """The bias cell's own operating point, each internal node's voltage by name.

    The cell runs alone at reltol 1e-6 with the calling deck's rshunt, its pins on the bias
    bench's diode loads and en from a kit buffer, because held values a millivolt off relax
    through the bandgap's loop after release.
    """
    netlist = Path(corner["netlist"]).resolve()
    nodes = internal_nodes(netlist.read_text())
    deck = f"""* bias cell alone, for the operating point of a deck that holds it
.include {Path(corner['header']).resolve()}
.include {netlist}
.include {spice.STDCELLS}
.options reltol=1e-6 rshunt={rshunt:g}
vsup vdda 0 {corner['vdd']}
vlogic vddl 0 {corner['vddl']}
ven enin 0 {corner['vddl']}
xdrive en enin vddl 0 sg13g2_buf_1
xbias en {" ".join(PINS)} vdda 0 bias
{loads()}
.control
op
write bias_point.raw all
.endc
.end
"""
    spice.run(deck, folder, "bias_point")
    return point_values(spice.read_raw(Path(folder) / "bias_point.raw"), nodes)


def hold_lines(point, prefix, per_line=6):
    """.ic lines that hold the cell's internal nodes for a transient's operating point."""
    if not point:
        raise ValueError("no node to hold")
    items = [f"v({prefix}.{node})={value:.7g}" for node, value in point.items()]
    return [(".ic " if start == 0 else "+ ") + " ".join(items[start:start + per_line])
            for start in range(0, len(items), per_line)]
