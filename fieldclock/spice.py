import os
import re
import subprocess
import threading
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
    """Corner settings handed over by signoff, or typical when run by hand."""
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "typical"),
        "vdd": float(env.get("SIGNOFF_VDD", 1.8)),
        "vddl": float(env.get("SIGNOFF_VDDL", 1.2)),
        "temp": float(env.get("SIGNOFF_TEMP", 27)),
        "header": env.get("SIGNOFF_HEADER"),
        "netlist": env.get("SIGNOFF_NETLIST"),
        "dir": Path(env.get("SIGNOFF_DIR", ".")),
        "seed": env.get("SIGNOFF_SEED") or "1",
    }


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


def write_spiceinit(folder, extra=()):
    osdi = PDK / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines += list(extra)
    # written whole under another name and renamed over the old one, so that an ngspice run
    # starting in the same folder never reads a file cut short
    target = Path(folder) / ".spiceinit"
    partial = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(target)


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
    with open(log, "w") as out:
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
