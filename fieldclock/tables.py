import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fieldclock import spice

TABLES = spice.ROOT / "build/tables"
WORK = spice.ROOT / "build/work/tables"

MOS = {
    "sg13_lv_nmos": {"lmin": 0.13, "supply": 1.2, "sign": 1},
    "sg13_lv_pmos": {"lmin": 0.13, "supply": 1.2, "sign": -1},
    "sg13_hv_nmos": {"lmin": 0.45, "supply": 1.8, "sign": 1},
    "sg13_hv_pmos": {"lmin": 0.40, "supply": 1.8, "sign": -1},
}
MOS_WIDTH = 10.0
MOS_FINGERS = 2
VGS_STEP = 0.01
NPN_VCE = 0.9
NPN_CURRENTS = np.geomspace(10e-6, 5e-3, 41)
NPN_VBE = np.arange(0.70, 1.0801, 0.005)
NPN_PROBE = 10e9
INVERTER_LOADS = np.arange(5, 55, 5) * 1e-15

# junction geometry of the kit's MOS cells
Z1, Z2 = 0.34, 0.38

MAIN_AXIS = {"mos": "vgs", "npn": "ic", "inverter": "load"}
LOG_AXES = {"id", "id_w", "ic", "gm", "gds"}


class TableError(ValueError):
    pass


def junctions(width, fingers):
    """as, ad, ps, pd (um^2, um) of an even-finger kit MOS, as its cell computes them."""
    finger = width / fingers
    area_s = finger * (2 * Z1 + (fingers - 2) / 2 * Z2)
    area_d = finger * Z2 / 2 * fingers
    perim_s = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * Z1 + (fingers - 2) / 2 * Z2)
    perim_d = (finger + Z2) * fingers
    return area_s, area_d, perim_s, perim_d


def mos_length_name(length):
    return f"l{length:.2f}"


def mos_deck(device, header):
    spec = MOS[device]
    sign = spec["sign"]
    supply = spec["supply"]
    area_s, area_d, perim_s, perim_d = junctions(MOS_WIDTH, MOS_FINGERS)
    lines = [f"* {device} sizing table", f".include {header}"]
    saves = []
    for index, factor in enumerate((1, 2)):
        length = spec["lmin"] * factor
        lines.append(f"vd{index} d{index} 0 {sign * supply / 2}")
        lines.append(f"xm{index} d{index} g 0 0 {device} w={MOS_WIDTH}u l={length:.3f}u "
                     f"ng={MOS_FINGERS} as={area_s:.4f}p ad={area_d:.4f}p "
                     f"ps={perim_s:.4f}u pd={perim_d:.4f}u")
        instance = f"@n.xm{index}.n{device}"
        saves.append(f"i(vd{index})")
        saves += [f"{instance}[{name}]" for name in ("gm", "gds", "cgg", "cgsol", "cgdol", "vth")]
    lines.append("vg g 0 0")
    lines.append(".save " + " ".join(saves))
    lines.append(f".dc vg 0 {sign * supply} {sign * VGS_STEP}")
    lines += [".control", "run", f"write {device}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def npn_deck(header):
    """One npn13G2 per base voltage, so one op and one ac give the whole sweep.

    fT is read from the short-circuit current gain at NPN_PROBE, far above f_beta.
    """
    lines = ["* npn13G2 sizing table", f".include {header}", f"vc c 0 {NPN_VCE}"]
    measures = []
    for index, vbe in enumerate(NPN_VBE):
        lines.append(f"vb{index} bb{index} 0 {vbe:.4f}")
        lines.append(f"lb{index} bb{index} b{index} 1")
        lines.append(f"ib{index} 0 b{index} dc 0 ac 1")
        lines.append(f"vm{index} c cm{index} 0")
        lines.append(f"xq{index} cm{index} b{index} 0 0 npn13G2 Nx=1")
        instance = f"@q.xq{index}.qnpn13g2"
        measures.append(f"let ic_{index} = i(vm{index})")
        for name in ("gm", "cbe", "cbex"):
            measures.append(f"let {name}_{index} = {instance}[{name}]")
        measures.append(f"print ic_{index} gm_{index} cbe_{index} cbex_{index}")
    lines += [".control", "op"] + measures
    lines.append(f"ac lin 1 {NPN_PROBE:g} {NPN_PROBE:g}")
    for index in range(len(NPN_VBE)):
        lines.append(f"let h_{index} = abs(i(vm{index}))")
        lines.append(f"print h_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def passive_deck(header):
    return f"""* passive values
.include {header}
vrs1 rs1 0 1
xrs1 rs1 0 0 rsil w=1u l=10u
vrs2 rs2 0 1
xrs2 rs2 0 0 rsil w=1u l=20u
vrp1 rp1 0 1
xrp1 rp1 0 0 rppd w=1u l=10u
vrp2 rp2 0 1
xrp2 rp2 0 0 rppd w=1u l=20u
vc1 c1 0 dc 0 ac 1
xc1 c1 0 cap_cmim w=10u l=10u
vc2 c2 0 dc 0 ac 1
xc2 c2 0 cap_cmim w=20u l=20u
.control
op
let rsil_10 = -1/i(vrs1)
let rsil_20 = -1/i(vrs2)
let rppd_10 = -1/i(vrp1)
let rppd_20 = -1/i(vrp2)
print rsil_10 rsil_20 rppd_10 rppd_20
ac lin 1 1meg 1meg
let cmim_10 = -imag(i(vc1))/(2*pi*1e6)
let cmim_20 = -imag(i(vc2))/(2*pi*1e6)
print cmim_10 cmim_20
.endc
.end
"""


def inverter_deck(header, vddl):
    lines = ["* sg13g2_inv_1 delay table", f".include {header}", f".include {spice.STDCELLS}",
             ".options method=trap",
             f"vdd vdd 0 {vddl}",
             f"vin in 0 pulse(0 {vddl} 100p 50p 50p 950p 2n)"]
    saves = []
    for index, load in enumerate(INVERTER_LOADS):
        lines.append(f"xdrive{index} a{index} in vdd 0 sg13g2_inv_1")
        lines.append(f"xdut{index} y{index} a{index} vdd 0 sg13g2_inv_1")
        lines.append(f"xload{index} y{index} 0 cparasitic c={load * 1e15:.1f}f")
        saves += [f"v(a{index})", f"v(y{index})"]
    lines.append(".save " + " ".join(saves))
    lines += [".control", "tran 1p 4n", "write sg13g2_inv_1.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vector(raw, name):
    for key in (name, f"v({name})"):
        if key in raw:
            return raw[key]
    raise spice.SimulationError(f"no vector {name}")


def mos_tables(device, folder):
    spec = MOS[device]
    raw = spice.read_raw(folder / f"{device}.raw")
    vgs = np.abs(vector(raw, "v(v-sweep)"))
    tables = {}
    for index, factor in enumerate((1, 2)):
        length = spec["lmin"] * factor
        instance = f"@n.xm{index}.n{device}"
        current = np.abs(vector(raw, f"i(vd{index})"))
        gm = np.abs(vector(raw, f"{instance}[gm]"))
        gds = np.abs(vector(raw, f"{instance}[gds]"))
        gate = (vector(raw, f"{instance}[cgg]") + vector(raw, f"{instance}[cgsol]")
                + vector(raw, f"{instance}[cgdol]"))
        columns = {
            "vgs": vgs,
            "id": current,
            "id_w": current / MOS_WIDTH,
            "gm": gm,
            "gds": gds,
            "cgg": gate,
            "gm_id": gm / current,
            "gds_id": gds / current,
            "ft": gm / (2 * math.pi * gate),
            "vth": np.abs(vector(raw, f"{instance}[vth]")),
        }
        meta = {"device": device, "l_um": f"{length:.3f}", "w_um": MOS_WIDTH,
                "ng": MOS_FINGERS, "vds_v": spec["supply"] / 2, "corner": "typical"}
        tables[mos_length_name(length)] = (meta, columns)
    return tables


def npn_table(log):
    found = spice.figures(log)
    try:
        current = np.array([found[f"ic_{i}"] for i in range(len(NPN_VBE))])
        gm = np.array([found[f"gm_{i}"] for i in range(len(NPN_VBE))])
        cbe = np.array([found[f"cbe_{i}"] + found[f"cbex_{i}"] for i in range(len(NPN_VBE))])
        gain = np.array([found[f"h_{i}"] for i in range(len(NPN_VBE))])
    except KeyError as missing:
        raise spice.SimulationError(f"npn13G2 deck printed no {missing}") from None
    if not (np.all(np.diff(current) > 0) and current[0] < NPN_CURRENTS[0]
            and current[-1] > NPN_CURRENTS[-1]):
        raise spice.SimulationError("npn13G2 sweep does not cover 10 uA to 5 mA monotonically")
    log_i = np.log(current)
    target = np.log(NPN_CURRENTS)
    # gm at the terminals, with the emitter and base resistances
    terminal_gm = np.gradient(current, NPN_VBE)
    columns = {"ic": NPN_CURRENTS}
    for name, values in (("vbe", NPN_VBE), ("gm", terminal_gm), ("gm_model", gm), ("cbe", cbe),
                         ("ft", gain * NPN_PROBE)):
        columns[name] = np.interp(target, log_i, values)
    columns["gm_ic"] = columns["gm"] / columns["ic"]
    columns["cin"] = columns["gm_model"] / (2 * math.pi * columns["ft"])
    meta = {"device": "npn13G2", "nx": 1, "vce_v": NPN_VCE, "ft_probe_hz": f"{NPN_PROBE:g}",
            "corner": "typical"}
    return meta, columns


def passive_table(log):
    found = spice.figures(log)
    rows = []
    for name in ("rsil", "rppd"):
        short, long = found[f"{name}_10"], found[f"{name}_20"]
        per_square = (long - short) / 10.0
        rows.append((name, "ohm_per_square", per_square))
        rows.append((name, "end_ohm", short - 10 * per_square))
    small, large = found["cmim_10"], found["cmim_20"]
    # area and edge terms from a 10 um and a 20 um square
    area = (large - 2 * small) / (400 - 2 * 100)
    edge = (small - 100 * area) / 40
    rows.append(("cap_cmim", "f_per_um2", area))
    rows.append(("cap_cmim", "f_per_um", edge))
    return rows


def inverter_table(folder, vddl):
    from fieldclock.waves import crossings

    raw = spice.read_raw(folder / "sg13g2_inv_1.raw")
    t = raw["time"]
    half = vddl / 2
    columns = {name: [] for name in ("load", "tphl", "tplh", "tf", "tr")}
    for index, load in enumerate(INVERTER_LOADS):
        a = vector(raw, f"v(a{index})")
        y = vector(raw, f"v(y{index})")
        a_rise = crossings(t, a, half, "rise")
        a_fall = crossings(t, a, half, "fall")
        y_fall = crossings(t, y, half, "fall")
        y_rise = crossings(t, y, half, "rise")
        if min(len(a_rise), len(a_fall), len(y_rise), len(y_fall)) < 1:
            raise spice.SimulationError(f"inverter {index} did not switch")
        tphl = y_fall[0] - a_rise[0]
        tplh = y_rise[y_rise > a_fall[0]][0] - a_fall[0]
        fall = (crossings(t, y, 0.2 * vddl, "fall")[0] - crossings(t, y, 0.8 * vddl, "fall")[0])
        rise = (crossings(t, y, 0.8 * vddl, "rise")[-1] - crossings(t, y, 0.2 * vddl, "rise")[-1])
        for name, value in (("load", load), ("tphl", tphl), ("tplh", tplh), ("tf", fall),
                            ("tr", rise)):
            columns[name].append(value)
    meta = {"device": "sg13g2_inv_1", "vdd_v": vddl, "driver": "sg13g2_inv_1",
            "corner": "typical"}
    return meta, {name: np.array(values) for name, values in columns.items()}


def write_table(path, meta, columns):
    names = list(columns)
    length = len(columns[names[0]])
    lines = ["# " + " ".join(f"{key}={value}" for key, value in meta.items()), ",".join(names)]
    for row in range(length):
        lines.append(",".join(f"{columns[name][row]:.6e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Metadata and columns of one table; a missing or garbled file raises TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    meta = {}
    if lines and lines[0].startswith("#"):
        for item in lines.pop(0)[1:].split():
            if "=" not in item:
                raise TableError(f"{path}: garbled header item {item!r}")
            key, value = item.split("=", 1)
            meta[key] = value
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows")
    names = lines[0].split(",")
    if len(set(names)) != len(names) or not all(re.fullmatch(r"[a-z_]\w*", n) for n in names):
        raise TableError(f"{path}: garbled column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        if len(cells) != len(names):
            raise TableError(f"{path}: row {number} has {len(cells)} cells, not {len(names)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise TableError(f"{path}: row {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")
    return meta, {name: data[:, index] for index, name in enumerate(names)}


def read_passives(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    values = {}
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != "device,quantity,value":
        raise TableError(f"{path}: garbled header")
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != 3:
            raise TableError(f"{path}: garbled row {line!r}")
        try:
            value = float(cells[2])
        except ValueError:
            raise TableError(f"{path}: garbled value {cells[2]!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: non-finite value")
        values[(cells[0], cells[1])] = value
    return values


def interpolate(columns, axis, value, quantity):
    """Quantity where the axis column passes value.

    Where the axis passes value more than once (gm/ID near the leakage floor),
    the crossing at the highest current wins, which is the one nearest strong inversion.
    """
    if axis not in columns or quantity not in columns:
        raise TableError(f"no column {axis if axis not in columns else quantity}")
    x = np.asarray(columns[axis], dtype=float)
    y = np.asarray(columns[quantity], dtype=float)
    if axis in LOG_AXES:
        if value <= 0 or np.any(x <= 0):
            raise TableError(f"{axis} must be positive for a log lookup")
        x, value = np.log(x), math.log(value)
    hits = np.nonzero((x[:-1] - value) * (x[1:] - value) <= 0)[0]
    hits = [i for i in hits if x[i + 1] != x[i]]
    if not hits:
        raise TableError(f"{axis} = {value:g} lies outside the table")
    current = next((columns[name] for name in ("id", "ic") if name in columns), None)
    i = max(hits, key=lambda k: current[k] + current[k + 1]) if current is not None else hits[-1]
    fraction = (value - x[i]) / (x[i + 1] - x[i])
    if quantity in LOG_AXES and y[i] > 0 and y[i + 1] > 0:
        return float(math.exp(math.log(y[i]) + fraction * (math.log(y[i + 1]) - math.log(y[i]))))
    return float(y[i] + fraction * (y[i + 1] - y[i]))


def lookup(device, quantity, at=None, folder=None):
    """One figure of the sizing tables.

    device is a MOS name, "npn13G2", "sg13g2_inv_1", "rsil", "rppd" or "cap_cmim".
    at is a number on the table's main axis (vgs in V for MOS, ic in A for npn13G2,
    load in F for the inverter), or a dict naming the axis, such as {"id_w": 10e-6}
    (A/um) or {"gm_id": 15}. For MOS the dict may give "l" in um (default the minimum).
    Passives take no at. Units are SI except id_w (A/um), and pMOS voltages and
    currents are magnitudes.
    """
    folder = Path(folder) if folder else TABLES
    if device in ("rsil", "rppd", "cap_cmim"):
        values = read_passives(folder / "passives.csv")
        if (device, quantity) not in values:
            raise TableError(f"no {quantity} for {device}")
        return values[(device, quantity)]
    at = dict(at) if isinstance(at, dict) else at
    if device in MOS:
        length = MOS[device]["lmin"]
        if isinstance(at, dict) and "l" in at:
            length = float(at.pop("l"))
        path = folder / f"{device}_{mos_length_name(length)}.csv"
        kind = "mos"
    elif device == "npn13G2":
        path, kind = folder / "npn13G2.csv", "npn"
    elif device == "sg13g2_inv_1":
        path, kind = folder / "sg13g2_inv_1.csv", "inverter"
    else:
        raise TableError(f"no table for {device}")
    if at is None:
        raise TableError("lookup needs a point on the table's axis")
    if not isinstance(at, dict):
        at = {MAIN_AXIS[kind]: at}
    if len(at) != 1:
        raise TableError("give exactly one axis value")
    (axis, value), = at.items()
    _, columns = read_table(path)
    return interpolate(columns, axis, float(value), quantity)


def build(folder=TABLES, work=WORK):
    folder, work = Path(folder), Path(work)
    folder.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)
    header = spice.typical_header(work / "typical.hdr")
    vddl = 1.2
    jobs = [(device, mos_deck(device, header)) for device in MOS]
    jobs += [("npn13G2", npn_deck(header)), ("passives", passive_deck(header)),
             ("sg13g2_inv_1", inverter_deck(header, vddl))]
    started = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip([name for name, _ in jobs],
                        pool.map(lambda job: spice.run(job[1], work, job[0]), jobs)))
    seconds = time.time() - started

    for device in MOS:
        for name, (meta, columns) in mos_tables(device, work).items():
            write_table(folder / f"{device}_{name}.csv", meta, columns)
    write_table(folder / "npn13G2.csv", *npn_table(logs["npn13G2"]))
    write_table(folder / "sg13g2_inv_1.csv", *inverter_table(work, vddl))
    rows = passive_table(logs["passives"])
    (folder / "passives.csv").write_text(
        "device,quantity,value\n" + "".join(f"{d},{q},{v:.6e}\n" for d, q, v in rows))
    return seconds


def summary(folder=TABLES):
    lines = []
    for device, spec in MOS.items():
        for factor in (1, 2):
            length = spec["lmin"] * factor
            at = {"l": length, "id_w": 10e-6}
            lines.append(
                f"{device} L={length:.2f}u at 10 uA/um:"
                f" gm/ID {lookup(device, 'gm_id', at, folder):.1f}"
                f" /V, fT {lookup(device, 'ft', at, folder) / 1e9:.1f} GHz,"
                f" gds/ID {lookup(device, 'gds_id', at, folder):.3f} /V,"
                f" VGS {lookup(device, 'vgs', at, folder):.3f} V")
    _, npn = read_table(folder / "npn13G2.csv")
    peak = int(np.argmax(npn["ft"]))
    lines.append(f"npn13G2 Nx=1: fT peak {npn['ft'][peak] / 1e9:.0f} GHz"
                 f" at {npn['ic'][peak] * 1e3:.2f} mA,"
                 f" gm {lookup('npn13G2', 'gm', 1e-3, folder) * 1e3:.1f} mS and"
                 f" Cbe {lookup('npn13G2', 'cbe', 1e-3, folder) * 1e15:.1f} fF at 1 mA")
    lines.append(f"rsil {lookup('rsil', 'ohm_per_square', folder=folder):.2f} ohm/sq,"
                 f" rppd {lookup('rppd', 'ohm_per_square', folder=folder):.1f} ohm/sq,"
                 f" cap_cmim {lookup('cap_cmim', 'f_per_um2', folder=folder) * 1e15:.3f} fF/um^2")
    delays = []
    for load in (5e-15, 20e-15, 50e-15):
        mean = 0.5 * (lookup("sg13g2_inv_1", "tphl", load, folder)
                      + lookup("sg13g2_inv_1", "tplh", load, folder))
        delays.append(f"{load * 1e15:.0f} fF {mean * 1e12:.1f} ps")
    lines.append("sg13g2_inv_1 mean delay: " + ", ".join(delays))
    return "\n".join(lines)


def main():
    try:
        seconds = build()
        print(summary())
    except (spice.SimulationError, TableError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"tables written to {TABLES} ({seconds:.0f} s of simulation)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
