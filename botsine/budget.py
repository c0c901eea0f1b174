"""Run time of the short shape bench on the extracted layout."""

import argparse
import json
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import KITS, ROOT, BotsineError
from .parasitics import read_cells
from .simulate import run_deck, signoff_figures, write_init

BENCH = "shape"
CORNER = "tt"
# the CI budget's cap on one extracted short shape run, single-threaded
CAP_S = 15.0
FIELDS = {"kit": str, "bench": str, "corner": str, "netlist": str, "ngspice_cpu_s": float, "cap_s": float,
          "commit": str, "command": str}


def record_path(kit):
    return ROOT / "runs" / f"budget_{kit}.json"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BotsineError(f"git cannot name the commit: {result.stderr.strip()}")
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout
    return result.stdout.strip() + ("+changes" if state.strip() else "")


def signoff_deck(kit):
    """Have signoff write and run the extracted shape deck at tt, and return its run folder."""
    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            raise BotsineError(f"{tool} is not on PATH, so the run cannot be timed")
    signoff_figures(kit, BENCH, CORNER)
    return ROOT / "build" / "signoff" / f"botsine_{kit}.sim.{BENCH}" / "spec" / BENCH / CORNER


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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_deck(run_dir / "deck.spice")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not (run_dir / f"{BENCH}.dat").is_file():
        raise BotsineError(f"ngspice wrote no {BENCH}.dat in {run_dir}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if seconds <= 0:
        raise BotsineError(f"the run in {run_dir} took {seconds} s of CPU, so it was not timed")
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
        if kind is str and not isinstance(record[name], str):
            raise BotsineError(f"budget record {path}: {name} = {record[name]!r} is not text")
    if record["ngspice_cpu_s"] <= 0:
        raise BotsineError(f"budget record {path}: ngspice_cpu_s = {record['ngspice_cpu_s']} is not positive")
    return record


def within_cap(record):
    return record["ngspice_cpu_s"] <= record["cap_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.budget", description=__doc__)
    parser.add_argument("kit", choices=KITS)
    parser.add_argument("--out", help="record to write (default runs/budget_KIT.json)")
    args = parser.parse_args(argv)
    try:
        folder = signoff_deck(args.kit)
        print(f"timing ngspice on {folder / 'run.sp'}", flush=True)
        seconds = time_run(args.kit, folder)
        record = {"kit": args.kit, "bench": BENCH, "corner": CORNER, "netlist": "extracted",
                  "ngspice_cpu_s": round(seconds, 2), "cap_s": CAP_S, "commit": commit(),
                  "command": f"python3 -m botsine.budget {args.kit}"}
        out = Path(args.out) if args.out else record_path(args.kit)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=2) + "\n")
    except BotsineError as error:
        print(f"botsine.budget: {error}", file=sys.stderr)
        return 2
    verdict = "within" if within_cap(record) else "over"
    print(f"{BENCH} at {CORNER} on the extracted layout: {seconds:.2f} s of CPU, {verdict} the {CAP_S:g} s cap")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
