import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"

PHASE_CELLS = ("ring", "phase_buffer", "prescaler", "cml_to_cmos", "bias")
FIGURES = ("spacing_max_deg", "spacing_min_deg", "duty_min_pct", "duty_max_pct")
SPACINGS = tuple(f"spacing_{label}_deg" for label in
                 ("ck0", "ck1", "ck2", "ck3", "ck0_b", "ck1_b", "ck2_b", "ck3_b"))

# kit devices whose mismatch an instance's mm_ok switches
MISMATCH_DEVICES = ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
                    "rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim")

# group: (cell, device, instance name) patterns whose instances keep their mismatch
GROUPS = {
    "ring_pairs": [("ring", "npn13g2", r"xq\d[ab]\d*")],
    "buffer_pairs": [("phase_buffer", "npn13g2", r"xq[ab]\d*")],
    "tails": [("ring", "sg13_lv_nmos", r"xmref|xmt\d"),
              ("phase_buffer", "sg13_lv_nmos", r"xmref|xmt")],
    "loads": [("ring", "rsil", r"xr\d[pn]"), ("phase_buffer", "rsil", r"xr[ab]")],
    "fine_loads": [("ring", "sg13_hv_pmos", r"xmp\d[pn]")],
    "bank": [("ring", "cap_cmim", r"xc[fb]\d[pn]\d*"), ("ring", "sg13_lv_nmos", r"xms\d[pn]\d"),
             ("ring", "sg13_lv_pmos", r"xmu\d[pn]\d")],
}

# npn13G2 thermal resistance, rth = 3.26 kK/W (4/Nx)^0.9, as the kit's model card has it
RTH_UNIT = 3.26e3


class BudgetError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_comment(line):
    for marker in (" $ ", " ; "):
        if marker in line:
            body, comment = line.split(marker, 1)
            return body.rstrip(), comment.strip()
    return line.rstrip(), ""


def parse_instance(line):
    """Name, nodes, device and parameters (in order) of a subcircuit call."""
    body, _ = split_comment(line)
    tokens = body.split()
    positional = [token for token in tokens if "=" not in token]
    params = [tuple(token.split("=", 1)) for token in tokens if "=" in token]
    if len(positional) < 2:
        raise BudgetError(f"instance line without a device: {line!r}")
    return positional[0], positional[1:-1], positional[-1], params


def format_instance(name, nodes, device, params, comment=""):
    text = " ".join([name, *nodes, device] + [f"{key}={value}" for key, value in params])
    return f"{text}  $ {comment}" if comment else text


def cell_text(cell, folder=ANALOG):
    path = Path(folder) / f"{cell}.sp"
    if not path.is_file():
        raise BudgetError(f"cell {cell} has no netlist at {path}")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M):
        raise BudgetError(f"{path} does not define subcircuit {cell}")
    return text


def group_patterns(group):
    if group not in GROUPS:
        raise BudgetError(f"unknown mismatch group {group!r}, not one of {', '.join(GROUPS)}")
    return GROUPS[group]


def in_group(patterns, cell, device, name):
    return any(cell == pattern_cell and device == pattern_device
               and re.fullmatch(pattern_name, name)
               for pattern_cell, pattern_device, pattern_name in patterns)


def in_cells(lines):
    """Each line with its first word and the subcircuit it sits in (None outside and on .ends)."""
    cell = None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        yield line, cell, head


def keep_mismatch(text, group):
    """Cell netlist text with mm_ok=0 on every kit device outside the group.

    A group device keeps whatever mm_ok it is written with. Returns the text and the number of
    instances that keep their mismatch.
    """
    patterns = group_patterns(group)
    out, kept = [], 0
    for line, cell, head in in_cells(logical_lines(text)):
        if not (cell and head.startswith("x")):
            out.append(line)
            continue
        name, nodes, device, params = parse_instance(line)
        if device.lower() not in MISMATCH_DEVICES:
            out.append(line)
            continue
        _, comment = split_comment(line)
        if in_group(patterns, cell, device.lower(), name.lower()):
            kept += 1
            out.append(line)
            continue
        params = [(key, value) for key, value in params if key.lower() != "mm_ok"]
        out.append(format_instance(name, nodes, device, params + [("mm_ok", "0")], comment))
    return "\n".join(out) + "\n", kept


def rth(nx):
    return RTH_UNIT * (4 / nx) ** 0.9


def resize_pairs(text, cell, pattern, units, nx):
    """Cell text with each side of a pair rebuilt as parallel npn13G2 units.

    The npn13G2 instances of cell named by pattern are grouped by their nodes into sides. Each
    side becomes units instances of Nx = nx, named after its first instance without trailing
    digits plus an index, and each unit gets a dtemp from its share of the side's dissipation.
    The dissipation is read back from every old instance's own dtemp and Nx.
    """
    if units < 1 or nx < 1:
        raise BudgetError("units and Nx must be at least 1")
    lines, sides = logical_lines(text), {}
    for index, (line, current, head) in enumerate(in_cells(lines)):
        if current != cell or not head.startswith("x"):
            continue
        name, nodes, device, params = parse_instance(line)
        if device.lower() != "npn13g2" or not re.fullmatch(pattern, name.lower()):
            continue
        values = {key.lower(): value for key, value in params}
        try:
            power = float(values["dtemp"]) / rth(float(values["nx"]))
        except (KeyError, ValueError) as error:
            raise BudgetError(f"{name} needs numeric Nx and dtemp to be resized") from error
        side = sides.setdefault(tuple(nodes), {"lines": [], "power": 0.0, "name": name,
                                               "device": device, "params": params})
        side["lines"].append(index)
        side["power"] += power
    if not sides:
        raise BudgetError(f"no npn13G2 instance of {cell} matches {pattern!r}")

    replaced = {}
    for nodes, side in sides.items():
        rise = side["power"] / units * rth(nx)
        base = side["name"].rstrip("0123456789")
        common = [(key, value) for key, value in side["params"]
                  if key.lower() not in ("nx", "dtemp")]
        replaced[side["lines"][0]] = [
            format_instance(f"{base}{k}", list(nodes), side["device"],
                            [("Nx", str(nx))] + common + [("dtemp", f"{rise:.2f}")])
            for k in range(units)]
        for index in side["lines"][1:]:
            replaced[index] = []
    out = []
    for index, line in enumerate(lines):
        out += replaced.get(index, [line])
    return "\n".join(out) + "\n"


def cells_netlist(group, cells=PHASE_CELLS, folder=ANALOG, variants=None):
    """The cells as one netlist with mismatch on one group, as the bench's SIGNOFF_NETLIST.

    variants maps a cell to a function that rewrites its text before mismatch is applied.
    A group None leaves every device as written, for nominal runs without mismatch models.
    """
    variants = variants or {}
    parts, kept = [f"* cells of the phases bench, mismatch on {group or 'none'}"], 0
    for cell in cells:
        text = cell_text(cell, folder)
        if cell in variants:
            text = variants[cell](text)
        if group is not None:
            text, count = keep_mismatch(text, group)
            kept += count
        parts += [f"* {cell}", text]
    if group is not None and not kept:
        raise BudgetError(f"group {group} matches no device in {', '.join(cells)}")
    return "\n".join(parts) + "\n"


def statistics(results, names=FIGURES):
    """Mean, sigma (sample) and mean -/+ 3 sigma of each figure over the samples that ran.

    results is a list of dicts of figures. Samples without a figure are counted as failed.
    """
    table = {}
    for name in names:
        values = []
        for result in results:
            value = result.get(name)
            if value is None:
                continue
            if not np.isfinite(value):
                raise BudgetError(f"{name} is not finite in a sample")
            values.append(float(value))
        if len(values) < 2:
            raise BudgetError(f"{name}: {len(values)} samples, at least 2 needed")
        values = np.array(values)
        mean, sigma = float(values.mean()), float(values.std(ddof=1))
        table[name] = {"n": len(values), "mean": mean, "sigma": sigma,
                       "low": mean - 3 * sigma, "high": mean + 3 * sigma}
    return table


def spacing_sigma(results):
    """Pooled sigma of the eight single spacing errors, about each spacing's own mean."""
    rows = [[result[name] for name in SPACINGS] for result in results
            if all(name in result for name in SPACINGS)]
    if len(rows) < 2:
        raise BudgetError("fewer than 2 samples with all eight spacings")
    rows = np.array(rows, dtype=float)
    return float(np.sqrt(np.mean(rows.var(axis=0, ddof=1))))


# VBIC parameters that the instance area multiplies (currents, charges) or divides (resistances)
AREA_PARTS = {
    "offset": ("is", "ibei", "iben", "ibci", "ibcn", "isp", "ibeip", "ibenp", "ibcip", "ibcnp",
               "ikf", "ikr", "ikp", "itf", "re", "rcx", "rci", "rbx", "rbi", "rbp", "rs"),
    "capacitance": ("cje", "cjc", "cjep", "cjcp", "cbeo", "cbco", "qco"),
}
RESISTANCES = ("re", "rcx", "rci", "rbx", "rbi", "rbp", "rs")
DEVICE_PARAMS = ("Nx", "dtemp", "selft", "sw_nqs")


def hbt_split(text, parts):
    """The kit's HBT mismatch library text with npn13G2's area factor applied to some parts.

    The named parts of the model card follow qarea and the rest stay at area 1. npn13G2 becomes
    a shell that draws qarea once and hands it to the device, because ngspice draws an agauss
    parameter afresh wherever the card references it. The device must not declare mm_ok of its
    own: the handed-over draw is evaluated where a default mm_ok=1 would shadow the caller's.
    """
    unknown = set(parts) - set(AREA_PARTS)
    if unknown or not parts:
        raise BudgetError(f"parts must be among {', '.join(AREA_PARTS)}, not {sorted(unknown)}")
    scaled = {name for part in parts for name in AREA_PARTS[part]}
    lines = text.splitlines()
    try:
        begin = next(i for i, line in enumerate(lines)
                     if line.split()[:2] == [".subckt", "npn13G2"])
        end = next(i for i in range(begin, len(lines))
                   if lines[i].split()[:2] == [".ends", "npn13G2"])
    except StopIteration as error:
        raise BudgetError("the library has no npn13G2 subcircuit") from error
    body, draw, found = [], None, set()
    for index, line in enumerate(lines[begin:end + 1], begin):
        words = line.split()
        if words[:1] == [".subckt"]:
            body.append(line.replace("npn13G2", "npn13G2_split", 1).rstrip() + " qa=1")
            continue
        if words[:1] == [".ends"]:
            body.append(".ends npn13G2_split")
            continue
        if line.startswith(".param qarea"):
            draw = index
            continue
        if re.match(r"^\+\s*mm_ok\s*=", line):
            continue
        if words[:1] and words[0].lower() == "qnpn13g2":
            if "area=qarea" not in line:
                raise BudgetError("npn13G2 no longer takes area=qarea")
            line = line.replace("area=qarea", "area=1")
        match = re.match(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in scaled:
            name, value = match.group(1), match.group(2).strip("'")
            operator = "/" if name.lower() in RESISTANCES else "*"
            line = f"+ {name} = '({value}){operator}qa'"
            found.add(name.lower())
        body.append(line)
    missing = scaled - found
    if draw is None or missing:
        raise BudgetError(f"npn13G2 is not as expected (missing {sorted(missing)})")
    passed = " ".join(f"{name}={{{name}}}" for name in DEVICE_PARAMS)
    shell = lines[begin:draw + 1] + [f"xsplit c b e bn npn13G2_split {passed} qa={{qarea}}",
                      ".ends npn13G2"]
    return "\n".join(lines[:begin] + shell + [""] + body + lines[end + 1:]) + "\n"


def split_residue(offset, capacitance, whole, nominal):
    """RMS of offset + capacitance - nominal - whole over the seeds that all three ran.

    Each argument but nominal maps a seed to that sample's figures. The split runs draw the same
    area factors as the whole run of the same seed, so a residue well under the spacing sigma
    shows that the two parts add sample by sample.
    """
    seeds = set(offset) & set(capacitance) & set(whole)
    if not seeds:
        raise BudgetError("no seed ran in all three sets")
    try:
        errors = [offset[seed][key] + capacitance[seed][key] - nominal[key] - whole[seed][key]
                  for seed in seeds for key in SPACINGS]
    except KeyError as error:
        raise BudgetError(f"a sample has no {error.args[0]}") from error
    return {"samples": len(seeds), "rms_deg": float(np.sqrt(np.mean(np.square(errors))))}
