import contextlib
import fcntl
import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ROOT = Path(__file__).resolve().parent.parent

# ngspice runs yield to those of the loop bench, the sign-off's longest chain, which sets this to
# 0 for its own; on an idle machine the priority changes nothing
NICENESS = 10


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings handed over by signoff, or typical when run by hand.

    In a run without mismatch the netlist is signoff's with its parallel devices merged
    (nominal_netlist).
    """
    env = os.environ
    folder = Path(env.get("SIGNOFF_DIR", "."))
    return {
        "name": env.get("SIGNOFF_CORNER", "typical"),
        "vdd": float(env.get("SIGNOFF_VDD", 1.8)),
        "vddl": float(env.get("SIGNOFF_VDDL", 1.2)),
        "temp": float(env.get("SIGNOFF_TEMP", 27)),
        "header": env.get("SIGNOFF_HEADER"),
        "netlist": nominal_netlist(env.get("SIGNOFF_NETLIST"), env.get("SIGNOFF_HEADER"), folder),
        "dir": folder,
        "seed": env.get("SIGNOFF_SEED") or "1",
    }


# an HBT instance line: name, four nets, the kit's npn13G2 and its parameters
HBT_LINE = re.compile(r"^(x\S+)\s+(\S+\s+\S+\s+\S+\s+\S+\s+npn13g2\b.*)$", re.I)

# a MOS instance line of the kit: name, drain, gate, source, bulk, model and parameters
MOS_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:n|p)mos)\s+(.*)$",
                      re.I)
# the parameters a merged MOS may differ in: its junction areas and perimeters, which add up
JUNCTION = {"as", "ad", "ps", "pd"}
MOS_KEYS = JUNCTION | {"w", "l", "ng", "pre_layout"}


def _mos_group(line):
    """(key, drain-side and source-side junctions) of a MOS line that may merge, or None.

    The key holds the two channel nets in order, gate, bulk, model and the other parameters,
    so that fingers drawn with drain and source swapped share it."""
    match = MOS_LINE.match(line.strip())
    if not match:
        return None
    _, drain, gate, source, bulk, model, rest = match.groups()
    try:
        params = dict(item.split("=", 1) for item in rest.lower().split())
    except ValueError:
        return None
    if not set(params) <= MOS_KEYS or not JUNCTION <= set(params):
        return None
    fixed = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
    ends = {drain.lower(): (spice_number(params["ad"]), spice_number(params["pd"])),
            source.lower(): (spice_number(params["as"]), spice_number(params["ps"]))}
    first, second = sorted((drain.lower(), source.lower()))
    if first == second:
        return None
    return (first, second, gate.lower(), bulk.lower(), model.lower(), fixed), ends


def merge_parallel_devices(text):
    """Netlist text with parallel identical devices of the kit merged into one instance each,
    with m the number merged: npn13G2 instances on the same nets with the same parameters, and
    MOS instances on the same nets with the same w, l and ng, whose junction areas and
    perimeters become the mean of theirs (drain and source taken by net, since fingers are
    drawn both ways).

    The extracted ring draws each switching device as four npn13G2 units and its bank and tail
    switches as 2 to 15 MOS fingers, 307 devices in all, 106 once merged. In a run without
    mismatch the merged instance carries the same currents and charges, because each finger
    sees the same voltages and the junction charges add with area and perimeter. Under
    mismatch the kit draws its spread once per instance, so there the devices must stay apart.
    """
    kept, groups, scope = [], [], {}
    for line in text.splitlines():
        if line.lower().startswith((".subckt", ".ends")):
            scope = {}
        hbt = HBT_LINE.match(line.strip())
        mos = None if hbt else _mos_group(line)
        if hbt and not re.search(r"\bm\s*=", hbt.group(2), re.I):
            key, ends = ("hbt", " ".join(hbt.group(2).lower().split())), None
        elif mos:
            key, ends = ("mos", mos[0]), mos[1]
        else:
            kept.append(line)
            continue
        if key in scope:
            scope[key]["count"] += 1
            if ends:
                for net, (area, perimeter) in ends.items():
                    scope[key]["ends"][net][0] += area
                    scope[key]["ends"][net][1] += perimeter
            continue
        scope[key] = {"index": len(kept), "count": 1,
                      "ends": {net: list(value) for net, value in (ends or {}).items()},
                      "line": line}
        groups.append(scope[key])
        kept.append(line)
    for group in groups:
        count = group["count"]
        if count == 1:
            continue
        if not group["ends"]:
            kept[group["index"]] = f"{group['line'].rstrip()} m={count}"
            continue
        name, drain, gate, source, bulk, model, _ = MOS_LINE.match(group["line"].strip()).groups()
        params = dict(item.split("=", 1) for item in group["line"].strip().split()[6:])
        d_area, d_perimeter = group["ends"][drain.lower()]
        s_area, s_perimeter = group["ends"][source.lower()]
        for key in list(params):
            if key.lower() in JUNCTION:
                del params[key]
        params.update(ad=f"{d_area / count:.6g}", pd=f"{d_perimeter / count:.6g}",
                      **{"as": f"{s_area / count:.6g}"}, ps=f"{s_perimeter / count:.6g}")
        words = " ".join(f"{k}={v}" for k, v in params.items())
        kept[group["index"]] = f"{name} {drain} {gate} {source} {bulk} {model} {words} m={count}"
    return "\n".join(kept) + "\n"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9}


def spice_number(word):
    """Value of a SPICE number such as 0.95p or 5.38u."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def nominal_netlist(netlist, header, folder):
    """netlist itself under mismatch (a header of the kit's *_mismatch sections), or else its
    copy in folder with parallel devices merged (merge_parallel_devices). A netlist or header
    that is not given or not there is handed back as it came, for the bench to fail on."""
    if not netlist or not header or not Path(header).is_file() or not Path(netlist).is_file():
        return netlist  # left to the bench, whose include of a missing file fails
    if "_mismatch" in Path(header).read_text():
        return netlist
    text = Path(netlist).read_text()
    merged = merge_parallel_devices(text)
    if merged == text:
        return netlist
    target = Path(folder).resolve() / "cells_merged.spice"
    if not target.exists() or target.read_text() != merged:
        partial = target.with_name(f"{target.name}.{os.getpid()}")
        partial.write_text(merged)
        partial.replace(target)
    return str(target)


def typical_header(path):
    """Header equal in form to signoff's, for runs outside signoff."""
    models = PDK / "libs.tech/ngspice/models"
    lines = [
        "* typical",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".option seed=1",
        ".temp 27",
        ".param vdd=1.8",
        ".param vddl=1.2",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


CORNERS = {
    "typical": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27, 1.8, 1.2),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 125, 1.71, 1.14),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", -40, 1.89, 1.26),
}


def corner_header(path, name="typical"):
    """Header of the typical, slow or fast corner, in the form of typical_header."""
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}")
    mos, res, cap, hbt, dio, temp, vdd, vddl = CORNERS[name]
    models = PDK / "libs.tech/ngspice/models"
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".lib {models}/cornerDIO.lib {dio}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddl={vddl}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# every ngspice run of the machine takes a slot, whichever bench or sign-off stage starts it, so
# runs wait for a core rather than share one. In the clean-clone sign-off run of e3454c0 the
# benches' own parallel runs held the load average at 15 to 21 on the 8 cores, and the same decks
# took up to 40 % more computer time than alone (model bench at typical, 14.5 against 10.4
# minutes). Runs at niceness 0, the loop bench's, whose chain is the sign-off's longest, take a
# priority slot and never wait; the others share the cores that the priority runs leave.
SLOT_FOLDER = Path(tempfile.gettempdir()) / "fieldclock-ngspice-slots"
SLOT_POLL = 0.5
PRIORITY_SLOTS = 32


def _try_lock(path):
    """An open handle holding path's lock, or None where another holds it."""
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _held(path):
    """True where another handle holds path's lock."""
    handle = _try_lock(path)
    if handle is None:
        return True
    handle.close()
    return False


@contextlib.contextmanager
def core_slot(count=None, priority=None):
    """Hold a slot file locked while the block runs, and yield its name.

    A priority run (niceness 0 unless priority says) takes the first free of PRIORITY_SLOTS
    priority slots at once. Any other run waits for one of count (the machine's cores) less
    the priority slots held. The kernel drops a lock when its holder exits, however it ends,
    so a killed run frees its slot.
    """
    count = count or os.cpu_count() or 1
    priority = NICENESS == 0 if priority is None else priority
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    handle = name = None
    while handle is None:
        if priority:
            names = [f"priority{index}" for index in range(PRIORITY_SLOTS)]
        else:
            busy = sum(_held(SLOT_FOLDER / f"priority{index}") for index in range(PRIORITY_SLOTS))
            names = [f"slot{index}" for index in range(max(1, count - busy))]
        for name in names:
            handle = _try_lock(SLOT_FOLDER / name)
            if handle is not None:
                break
        else:
            time.sleep(SLOT_POLL)
    try:
        yield name
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def write_spiceinit(folder, extra=()):
    osdi = PDK / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines += list(extra)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="deck", timeout=None):
    """Run one ngspice batch job in its own folder and return its log text.

    Any ngspice error, a missing raw file that the deck writes, or a failed
    measurement line raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    return run_file(deck, folder, name, timeout)


def run_file(deck, folder, name="deck", timeout=None):
    """Run a deck file where it lies, with folder as the working directory, as run does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK_ROOT=str(PDK.parent), PDK="ihp-sg13g2")
    with open(log, "w") as out, core_slot():
        priority = ["nice", "-n", str(NICENESS)] if NICENESS else []
        proc = subprocess.run([*priority, "ngspice", "-b", str(Path(deck).resolve())], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    text = log.read_text(errors="replace")
    lines = text.splitlines()

    # a 'stop when' pause is reported through doAnalyses on the next line, and is no fault
    paused = {i + 1 for i, line in enumerate(lines) if "condition met: stop" in line}
    problems = [line for i, line in enumerate(lines) if i not in paused
                and re.search(r"^\s*(error|fatal)|doAnalyses: |simulation\(s\) aborted|"
                              r"measure.*failed|no such vector|Timestep too small", line, re.I)]
    if proc.returncode != 0 or problems:
        detail = "\n".join(problems[:10]) or f"exit code {proc.returncode}"
        raise SimulationError(f"ngspice failed in {deck}:\n{detail}")
    return text


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real data) into a dict of arrays."""
    data = Path(path).read_bytes()
    names = []
    npoints = nvars = None
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line:
            raise SimulationError(f"{path}: complex data is not read here")
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(fields[1].lower())
        elif key == "binary":
            values = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos)
            break
        elif key == "values":
            tokens = data[pos:].decode("latin-1").split()
            numbers = [float(t) for i, t in enumerate(tokens) if i % (nvars + 1) != 0]
            values = np.array(numbers)
            break
    if npoints is None or nvars is None or values.size != npoints * nvars:
        raise SimulationError(f"{path}: truncated or garbled raw file")
    table = values.reshape(npoints, nvars)
    return {name: table[:, i].copy() for i, name in enumerate(names)}


def figures(text):
    """Parse 'name = number' lines, as ngspice prints measurements."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return found


def breakpoint_comb(edges, before, after, spacing):
    """PWL text with a corner every spacing from before each edge to after it, at 0 and 1 mV.

    ngspice steps onto every corner of a PWL source, so on a dummy node the comb bounds the time
    step near the edges and leaves it free between them. The windows must not overlap.
    """
    offsets = spacing * np.arange(-round(before / spacing), round(after / spacing) + 1)
    times = (np.asarray(edges, dtype=float)[:, None] + offsets[None, :]).ravel()
    if not np.all(np.isfinite(times)) or times.size == 0 or times[0] <= 0 \
            or np.any(np.diff(times) <= 0):
        raise ValueError("the comb's edges must be positive, in order and further apart than "
                         "its windows")
    values = 1e-3 * (np.arange(times.size) % 2)
    return "pwl(0 0 " + " ".join(f"{t:.9e} {v:g}" for t, v in zip(times, values)) + ")"



def net_pins(text, net, subckt=None):
    """Subcircuit instances on net, as sorted (cell, node position) pairs.

    Only the instances at the top of the deck count, or those inside subckt where it is given.
    Parameters are dropped first, braced ones with their spaces.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, seen = None, [], subckt is None
    net = net.lower()
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError("a .subckt line without a name")
            inside = words[1]
            seen |= inside == subckt
            continue
        if words[0] == ".ends":
            inside = None
            continue
        if inside != subckt or not words[0].startswith("x"):
            continue
        bare = re.sub(r"\S+\s*=\s*\{[^}]*\}", " ", line.lower())
        words = [w for w in bare.split() if "=" not in w and w != "params:"]
        if len(words) < 3:
            raise ValueError(f"instance line without nodes and a cell: {line.strip()}")
        cell, nodes = words[-1], words[1:-1]
        found += [(cell, index) for index, node in enumerate(nodes) if node == net]
    if not seen:
        raise ValueError(f"no .subckt {subckt}")
    if not found:
        raise ValueError(f"no instance on net {net}")
    return sorted(found)
