#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.budget import (FIGURES, GROUPS, SPACINGS, BudgetError,  # noqa: E402
                               cells_netlist, hbt_split, resize_pairs, spacing_sigma, split_residue,
                               statistics)

ROOT = Path(__file__).resolve().parent.parent
BENCH = ["python3", "benches/phases.py"]
MODELS = spice.PDK / "libs.tech/ngspice/models"
SEEDS = range(1, 21)
WORKERS = 4

RING_PAIRS = ("ring", r"xq\d[ab]\d*")
BUFFER_PAIRS = ("phase_buffer", r"xq[ab]\d*")


def variant(side, units, nx):
    cell, pattern = side
    return {cell: partial(resize_pairs, cell=cell, pattern=pattern, units=units, nx=nx)}


# run sets in the order they are queued: name, mismatch group, cell variants, hbt part, nominal run
SETS = {
    "groups": [(group, group, {}, None, group == "ring_pairs") for group in GROUPS],
    "units": [
        ("ring_1x4", "ring_pairs", variant(RING_PAIRS, 1, 4), None, True),
        ("ring_2x2", "ring_pairs", variant(RING_PAIRS, 2, 2), None, True),
        ("ring_4x1", "ring_pairs", variant(RING_PAIRS, 4, 1), None, True),
        ("buffer_1x2", "buffer_pairs", variant(BUFFER_PAIRS, 1, 2), None, True),
        ("buffer_4x1", "buffer_pairs", variant(BUFFER_PAIRS, 4, 1), None, True),
    ],
    "split": [
        ("ring_pairs_offset", "ring_pairs", {}, "offset", False),
        ("ring_pairs_capacitance", "ring_pairs", {}, "capacitance", False),
        ("ring_4x1_offset", "ring_pairs", variant(RING_PAIRS, 4, 1), "offset", False),
        ("ring_4x1_capacitance", "ring_pairs", variant(RING_PAIRS, 4, 1), "capacitance", False),
        ("buffer_4x1_offset", "buffer_pairs", variant(BUFFER_PAIRS, 4, 1), "offset", False),
        ("buffer_4x1_capacitance", "buffer_pairs", variant(BUFFER_PAIRS, 4, 1), "capacitance",
         False),
    ],
}


def header(path, title, seed=None, hbt=None):
    """Typical header in signoff's form, with the mismatch sections when a seed is given."""
    suffix = "_mismatch" if seed is not None else ""
    hbt = hbt or MODELS / "cornerHBT.lib"
    lines = [f"* {title}",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt{suffix}",
             f".lib {MODELS}/cornerMOShv.lib mos_tt{suffix}",
             f".lib {MODELS}/cornerRES.lib res_typ{suffix}",
             f".lib {MODELS}/cornerCAP.lib cap_typ{suffix}",
             f".lib {hbt} hbt_typ{suffix}",
             f".lib {MODELS}/cornerDIO.lib dio_tt",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".option seed={seed or 1}",
             ".temp 27",
             ".param vdd=1.8",
             ".param vddl=1.2"]
    Path(path).write_text("\n".join(lines) + "\n")


def hbt_library(folder, parts):
    """cornerHBT.lib holding only hbt_typ_mismatch, over a split copy of the HBT card."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    card = folder / "sg13g2_hbt_mod_mismatch.lib"
    card.write_text(hbt_split((MODELS / "sg13g2_hbt_mod_mismatch.lib")
                              .read_text(errors="replace"), parts))
    corner = (MODELS / "cornerHBT.lib").read_text(errors="replace")
    section = re.search(r"^\.LIB hbt_typ_mismatch$.*?^\.ENDL hbt_typ_mismatch$", corner,
                        re.M | re.S)
    if not section:
        raise BudgetError("cornerHBT.lib has no hbt_typ_mismatch section")
    # the copy is included by its absolute path, because a bare name would be found in the
    # kit's folder first wherever the kit's .spiceinit sets the source path
    text = section.group(0).replace(".include sg13g2_hbt_mod_mismatch.lib", f".include {card}")
    if str(card) not in text:
        raise BudgetError("hbt_typ_mismatch does not include sg13g2_hbt_mod_mismatch.lib")
    (folder / "cornerHBT.lib").write_text(text + "\n")
    return folder / "cornerHBT.lib"


CHECK_DECK = """* split card check
.lib {library} hbt_typ_mismatch
.option seed={seed}
vb b 0 0.9
vc1 c1 0 1.2
vc2 c2 0 1.2
vc3 c3 0 1.2
xq1 c1 b 0 0 npn13G2 Nx=3 selft=0 dtemp=2
xq2 c2 b 0 0 npn13G2 Nx=1 selft=0
xq3 c3 b 0 0 npn13G2 Nx=1 selft=0 mm_ok=0
.control
op
print i(vc1) i(vc2) i(vc3)
alter vb ac=1
ac lin 1 5e9 5e9
print imag(i(vb)) imag(i(vc1)) imag(i(vc2)) imag(i(vc3))
.endc
.end
"""


def check_split(folder):
    """The copy with both parts split must draw and scale exactly as the kit's card does."""
    whole = hbt_library(Path(folder) / "both", ("offset", "capacitance"))
    for seed in (1, 2):
        found = []
        for library in (MODELS / "cornerHBT.lib", whole):
            text = spice.run(CHECK_DECK.format(library=library, seed=seed),
                             Path(folder) / f"check_{seed}", "check")
            found.append(re.findall(r"^\S+\(.*\) = (\S+)$", text, re.M))
        if len(found[0]) != 7 or found[0] != found[1]:
            raise BudgetError(f"split card differs from the kit at seed {seed}: {found}")


def run_sample(folder, cells, seed, hbt, run=True):
    """One bench run in its own folder; returns its figures and nominal band frequencies.

    A folder that already holds a result is not run again. With run False a missing result
    is returned as None.
    """
    result_file = folder / "result.json"
    if result_file.exists():
        return json.loads(result_file.read_text())
    if not run:
        return None
    folder.mkdir(parents=True, exist_ok=True)
    title = f"typical sample {seed}" if seed is not None else "typical"
    header(folder / "header.spice", title, seed, hbt)
    (folder / "cells.spice").write_text(cells)
    env = dict(os.environ, SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.8", SIGNOFF_VDDL="1.2",
               SIGNOFF_TEMP="27", SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_SEED=str(seed or ""))
    started = time.time()
    proc = subprocess.run(BENCH, cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "command.log").write_text(proc.stdout + proc.stderr)
    result = {"seed": seed, "ok": proc.returncode == 0, "seconds": round(time.time() - started)}
    if result["ok"]:
        result.update(spice.figures(proc.stdout))
        bands = re.search(r"band 0 ([\d.]+) GHz and band 15 ([\d.]+) GHz", proc.stderr)
        if bands:
            result["band0_ghz"], result["band15_ghz"] = map(float, bands.groups())
        if not all(name in result for name in FIGURES):
            result["ok"] = False
    if not result["ok"]:
        lines = (proc.stderr or proc.stdout).strip().splitlines()
        result["error"] = lines[-1] if lines else f"exit code {proc.returncode}"
    result_file.write_text(json.dumps(result, indent=1) + "\n")
    return result


def summarize(results):
    results = [result for result in results if result is not None]
    samples = [result for result in results if result["seed"] is not None]
    ran = [result for result in samples if result["ok"]]
    entry = {"samples": len(samples), "failed": [r["seed"] for r in samples if not r["ok"]]}
    nominal = [result for result in results if result["seed"] is None and result["ok"]]
    if nominal:
        entry["nominal"] = {key: nominal[0].get(key) for key in
                            ("band0_ghz", "band15_ghz") + FIGURES + SPACINGS}
    if len(ran) >= 2:
        entry["figures"] = statistics(ran)
        entry["spacing_sigma_deg"] = spacing_sigma(ran)
        entry["minutes"] = round(sum(r["seconds"] for r in samples) / 60, 1)
    return entry


def split_residues(summary, by_seed):
    residues = {}
    for name in summary:
        whole = name[:-len("_offset")]
        nominal = summary.get(whole, {}).get("nominal")
        if not name.endswith("_offset") or not nominal or f"{whole}_capacitance" not in by_seed:
            continue
        try:
            residues[whole] = split_residue(by_seed[name], by_seed[f"{whole}_capacitance"],
                                            by_seed[whole], nominal)
        except BudgetError as error:
            print(f"# {whole}: {error}", file=sys.stderr)
    return residues


def report(summary):
    print(f"{'set':24} {'n':>3}  " + "  ".join(f"{name:>24}" for name in FIGURES)
          + f"  {'1 sigma':>7}  {'band 0':>6} {'band 15':>7}")
    for name, entry in summary.items():
        if "figures" not in entry:
            print(f"{name:24} no statistics ({entry['samples']} samples, failed "
                  f"{entry['failed']})")
            continue
        cells = [f"{f['mean']:6.2f} {f['sigma']:4.2f} {f['low']:6.2f} {f['high']:6.2f}"
                 for f in (entry["figures"][figure] for figure in FIGURES)]
        nominal = entry.get("nominal") or {}
        bands = (f"{nominal['band0_ghz']:6.3f} {nominal['band15_ghz']:7.3f}"
                 if nominal.get("band0_ghz") else "")
        ran = entry["figures"][FIGURES[0]]["n"]
        print(f"{name:24} {ran:3d}  " + "  ".join(cells)
              + f"  {entry['spacing_sigma_deg']:7.2f}  {bands}")


def main():
    parser = argparse.ArgumentParser(description="phases bench with mismatch on one group")
    parser.add_argument("parts", nargs="*", default=list(SETS), choices=list(SETS))
    parser.add_argument("--out", type=Path, default=ROOT / "build/phases_budget")
    parser.add_argument("--samples", type=int, default=len(SEEDS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--no-run", action="store_true",
                        help="summarize the results already in the run folders")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    seeds = list(range(1, args.samples + 1))

    # netlists and model copies
    jobs, owners = [], []
    for part in args.parts:
        if part == "split" and not args.no_run:
            check_split(out / "models")
        for name, group, variants, hbt, nominal in SETS[part]:
            library = hbt_library(out / "models" / hbt, (hbt,)) if hbt else None
            cells = cells_netlist(group, variants=variants)
            for seed in seeds:
                jobs.append((out / name / f"seed_{seed:02d}", cells, seed, library))
                owners.append(name)
            if nominal:
                plain = cells_netlist(None, variants=variants)
                jobs.append((out / name / "nominal", plain, None, None))
                owners.append(name)

    # runs, four ngspice jobs at a time
    started = time.time()
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: run_sample(*job, run=not args.no_run), jobs))

    summary, by_seed = {}, {}
    for name in dict.fromkeys(owners):
        mine = [r for r, owner in zip(results, owners) if owner == name]
        summary[name] = summarize(mine)
        by_seed[name] = {r["seed"]: r for r in mine if r and r["ok"] and r["seed"] is not None}
    residues = split_residues(summary, by_seed)
    files = [job[0] / "result.json" for job in jobs if (job[0] / "result.json").exists()]
    span = [(path.stat().st_mtime, json.loads(path.read_text())["seconds"]) for path in files]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    record = {"commit": commit, "command": " ".join(sys.argv), "seeds": seeds,
              "wall_minutes": round((time.time() - started) / 60, 1),
              "results_span_minutes": round((max(end for end, _ in span) - min(
                  end - seconds for end, seconds in span)) / 60, 1) if span else 0,
              "sets": summary,
              "split_residue": residues}
    (out / f"summary_{'_'.join(args.parts)}.json").write_text(json.dumps(record, indent=1) + "\n")
    report(summary)
    for whole, residue in residues.items():
        print(f"# {whole}: offset + capacitance - nominal - whole, rms {residue['rms_deg']:.3f} "
              f"deg over {residue['samples']} samples")
    failed = sum(len(entry["failed"]) for entry in summary.values())
    print(f"# commit {commit}, {len(jobs)} runs, {failed} failed, "
          f"{record['wall_minutes']} min wall, results over {record['results_span_minutes']} min",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, spice.SimulationError, OSError) as error:
        print(f"phases budget failed: {error}", file=sys.stderr)
        sys.exit(1)
