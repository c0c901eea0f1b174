"""Run ngspice decks at the kit's corners, one process and one thread each."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, BotsineError
from .kit import corner_table, load_kit

RUNS = ROOT / "build" / "runs"
CELL_FILES = ("sine_shaper", "comparator_latch")
MODEL_FILES = ("models_global", "models_fet", "models_resistors", "models_capacitors", "models_diodes")


def model_header(kit, corner, mismatch=False):
    """Model lines for a corner, with its own resistor and capacitor skew."""
    library = Path(kit["models"]["library"]).parent / "continuous"
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {library}/parameters_fet_{corner['process']}.spice",
             f".include {library}/parameters_res_{corner.get('res', 'nom')}.spice",
             f".include {library}/parameters_cap_{corner.get('cap', 'nom')}.spice"]
    lines += [f".include {library}/{name}.spice" for name in MODEL_FILES]
    return lines


def deck_header(kit_name, corner_name, cells_dir=None, mismatch=False, seed=None):
    kit = load_kit(kit_name)
    corners = corner_table(kit)
    if corner_name not in corners:
        raise BotsineError(f"kit {kit_name} has no corner {corner_name!r}; there are {', '.join(corners)}")
    corner = corners[corner_name]
    cells_dir = Path(cells_dir or ROOT / "cells" / kit_name)
    parameters = {"vdd": corner["vdd"], **corner["params"]}
    lines = [f"* {kit_name} {corner_name}"]
    lines += model_header(kit, corner, mismatch)
    lines += [f".temp {corner['temp']}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [f".include {cells_dir / name}.spice" for name in CELL_FILES]
    if seed is not None:
        lines.insert(0, f".option seed={seed}")
    return "\n".join(lines) + "\n"


def prepare(deck_text, kit_name, corner_name, run_dir, cells_dir=None, mismatch=False, seed=None):
    """Write a runnable deck: the title line, the corner's header, the bench."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    title, _, body = deck_text.partition("\n")
    text = f"{title}\n{deck_header(kit_name, corner_name, cells_dir, mismatch, seed)}{body}"
    path = run_dir / "deck.spice"
    path.write_text(text)
    return path


def run_deck(path, limit_lines=None):
    """Run one deck in its own folder. A run that ngspice ends with an error raises."""
    path = Path(path)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                            env=environment)
    (path.parent / "ngspice.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "Error" in result.stderr or "simulation(s) aborted" in result.stdout
    if failed:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-(limit_lines or 8):])
        raise BotsineError(f"ngspice failed in {path.parent}:\n{tail}")
    return path.parent


def run_many(jobs, workers=None):
    """Run (deck path) jobs on a pool, as many workers as cores unless told."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_deck, jobs))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m botsine.simulate", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("bench")
    parser.add_argument("--corners", default="tt", help="comma-separated corner names")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        deck = (ROOT / "benches" / args.kit / f"{args.bench}.spice").read_text()
        jobs = [prepare(deck, args.kit, corner, RUNS / f"{args.bench}_{corner}")
                for corner in args.corners.split(",")]
        for folder in run_many(jobs, args.workers):
            print(f"ran {folder}", file=sys.stderr)
    except (BotsineError, FileNotFoundError) as error:
        print(f"botsine.simulate: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
