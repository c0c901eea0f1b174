"""Run time of the shape bench on the extracted layout."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import KITS, ROOT, BotsineError
from .parasitics import read_cells
from .simulate import run_timed, write_init

BENCH = "shape"
CORNER = "tt"
# caps on one single-threaded extracted shape run, trim search included, from the design review (R19)
CAP_S = 25.0
SAMPLE_CAP_S = 12.0
SAMPLE = 1
# signoff sim runs no fewer than two samples
DRAWN = 2
FIELDS = {"kit": str, "bench": str, "corner": str, "netlist": str, "ngspice_cpu_s": float, "cap_s": float,
          "sample": int, "sample_cpu_s": float, "sample_cap_s": float, "commit": str, "command": str}


def record_path(kit):
    return ROOT / "runs" / f"budget_{kit}.json"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BotsineError(f"git cannot name the commit: {result.stderr.strip()}")
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout
    return result.stdout.strip() + ("+changes" if state.strip() else "")


def signoff_decks(kit, out=None):
    """Have signoff write and run the extracted shape deck at tt and its first mismatch sample.

    Returns the two run folders. signoff sim exits non-zero on a missed row, so each run is known by the
    figures in its folder's post.log instead.
    """
    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            raise BotsineError(f"{tool} is not on PATH, so the run cannot be timed")
    out = Path(out or ROOT / "build" / "budget" / kit)
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", f"signoff/botsine_{kit}.toml", BENCH, "--corner", CORNER,
               "--samples", str(max(DRAWN, SAMPLE)), "-j", "2", "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    folders = []
    for name in (CORNER, f"{CORNER}_sample_{SAMPLE}"):
        folder = out / "spec" / BENCH / name
        log = folder / "post.log"
        if not log.is_file() or "area_mismatch_pct = " not in log.read_text():
            output = (result.stdout + result.stderr)[-600:]
            raise BotsineError(f"signoff sim left no shape figures in {log}:\n{output}")
        folders.append(folder)
    return folders


def extracted_deck(folder):
    """A signoff sim folder that holds a deck and an extracted cells file."""
    folder = Path(folder)
    if not (folder / "run.sp").is_file():
        raise BotsineError(f"signoff sim left no deck in {folder}")
    read_cells(folder / "cells.spice")
    return folder


def time_run(kit, folder, run_dir=None):
    """CPU time of ngspice on a copy of signoff's deck, run by the project's runner with the kit's init lines."""
    folder = extracted_deck(folder)
    run_dir = Path(run_dir or ROOT / "build" / "runs" / f"budget_{kit}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    shutil.copy(folder / "run.sp", run_dir / "deck.spice")
    shutil.copy(folder / "cells.spice", run_dir / "cells.spice")
    write_init(run_dir, kit)
    seconds = run_timed(run_dir / "deck.spice")
    if seconds <= 0:
        raise BotsineError(f"the run in {run_dir} took {seconds} s of CPU, so it was not timed")
    if not (run_dir / f"{BENCH}.dat").is_file():
        raise BotsineError(f"ngspice wrote no {BENCH}.dat in {run_dir}")
    return seconds


def read_record(path):
    """The committed record, refusing a missing file, a missing field or a value of the wrong type."""
    path = Path(path)
    if not path.is_file():
        raise BotsineError(f"budget record {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BotsineError(f"budget record {path} cannot be read: {error}") from None
    for name, kind in FIELDS.items():
        if name not in record:
            raise BotsineError(f"budget record {path} has no {name}")
        if kind is float and (isinstance(record[name], bool) or not isinstance(record[name], (int, float))):
            raise BotsineError(f"budget record {path}: {name} = {record[name]!r} is not a number")
        if kind is int and (isinstance(record[name], bool) or not isinstance(record[name], int)):
            raise BotsineError(f"budget record {path}: {name} = {record[name]!r} is not a whole number")
        if kind is str and not isinstance(record[name], str):
            raise BotsineError(f"budget record {path}: {name} = {record[name]!r} is not text")
    for name in ("ngspice_cpu_s", "sample_cpu_s"):
        if record[name] <= 0:
            raise BotsineError(f"budget record {path}: {name} = {record[name]} is not positive")
    return record


def within_cap(record):
    """Whether the nominal run and the mismatch sample each stay within their own cap."""
    return record["ngspice_cpu_s"] <= record["cap_s"] and record["sample_cpu_s"] <= record["sample_cap_s"]


def verdict(seconds, cap):
    return f"{seconds:.2f} s of CPU, {'within' if seconds <= cap else 'over'} the {cap:g} s cap"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.budget", description=__doc__)
    parser.add_argument("kit", choices=KITS)
    parser.add_argument("--out", help="record to write (default runs/budget_KIT.json)")
    args = parser.parse_args(argv)
    try:
        nominal, sample = signoff_decks(args.kit)

        # time both copies side by side, each on its own process
        runs = ROOT / "build" / "runs"
        jobs = ((nominal, runs / f"budget_{args.kit}"), (sample, runs / f"budget_{args.kit}_sample"))
        for folder, _ in jobs:
            print(f"timing ngspice on {folder / 'run.sp'}", flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            seconds, sample_seconds = pool.map(lambda job: time_run(args.kit, *job), jobs)
        record = {"kit": args.kit, "bench": BENCH, "corner": CORNER, "netlist": "extracted",
                  "ngspice_cpu_s": round(seconds, 2), "cap_s": CAP_S, "sample": SAMPLE,
                  "sample_cpu_s": round(sample_seconds, 2), "sample_cap_s": SAMPLE_CAP_S, "commit": commit(),
                  "command": f"python3 -m botsine.budget {args.kit}"}
        out = Path(args.out) if args.out else record_path(args.kit)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=2) + "\n")
    except BotsineError as error:
        print(f"botsine.budget: {error}", file=sys.stderr)
        return 2
    print(f"{BENCH} at {CORNER} on the extracted layout: {verdict(seconds, CAP_S)}")
    print(f"{BENCH} mismatch sample {SAMPLE} at {CORNER} on the extracted layout: "
          f"{verdict(sample_seconds, SAMPLE_CAP_S)}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
