"""Grid sweeps of sizes over the benches and corners."""

import argparse
import copy
import csv
import itertools
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, BotsineError
from .budget import commit
from .firstcut import to_toml
from .kit import corner_table, load_kit, load_sizes
from .measure import SETTLE, measure
from .netlist import check_sizes, write_cells
from .simulate import RUNS, prepare, run_deck, signoff_figures

# what a copy of the project needs for its own build and signoff sim
COPIED = ("botsine", "templates", "kits", "sizes", "signoff", "benches", "lef", "Makefile", "pyproject.toml")


def parse_setting(text):
    """A 'path=value,value' option as the dotted path and its values."""
    path, separator, values = text.partition("=")
    if not separator or not path or not values:
        raise BotsineError(f"--set {text!r} is not PATH=VALUE[,VALUE...]")
    parsed = []
    for value in values.split(","):
        try:
            parsed.append(int(value) if value.lstrip("-").isdigit() else float(value))
        except ValueError:
            raise BotsineError(f"--set {path}: {value!r} is not a number") from None
    return path, parsed


def apply(sizes, path, value):
    """Set one size by its dotted path; buffer stages are counted from 1 (buffer.stage.2.load.l)."""
    keys = path.split(".")
    node = sizes
    for index, key in enumerate(keys[:-1]):
        if isinstance(node, list):
            if not key.isdigit() or not 1 <= int(key) <= len(node):
                raise BotsineError(f"{path}: there is no stage {key} (1 to {len(node)})")
            node = node[int(key) - 1]
        elif key in node:
            node = node[key]
        else:
            raise BotsineError(f"{path}: the sizes file has no {'.'.join(keys[:index + 1])}")
    if not isinstance(node, dict) or keys[-1] not in node:
        raise BotsineError(f"{path}: the sizes file has no {path}")
    node[keys[-1]] = value


def points(settings):
    paths = [path for path, _ in settings]
    for values in itertools.product(*(values for _, values in settings)):
        yield dict(zip(paths, values))


def prepare_point(kit, base, point, folder, benches, corners):
    """Render one point's cells and decks, and return its decks by (bench, corner)."""
    sizes = copy.deepcopy(base)
    for path, value in point.items():
        apply(sizes, path, value)
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "sizes.toml"
    check_sizes(load_kit(kit), sizes, sizes_path)
    sizes_path.write_text(to_toml(sizes, ["Sizes of one sweep point, written by botsine.sweep"]))
    cells = folder / "cells"
    write_cells(kit, cells, sizes_path)
    decks = {}
    for bench in benches:
        deck = (ROOT / "benches" / kit / f"{bench}.spice").read_text()
        for corner in corners:
            decks[bench, corner] = prepare(deck, kit, corner, folder / f"{bench}_{corner}", cells)
    return decks


def extracted_figures(kit, sizes_path, folder, benches, corners):
    """Figures of one point on its extracted layout, from signoff sim in a copy of the project."""
    tree = folder / "tree"
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, tree / name)
    shutil.copy(sizes_path, tree / "sizes" / f"{kit}.toml")
    (tree / ".venv").symlink_to(Path(sys.prefix))
    environment = dict(os.environ, PATH=f"{tree / '.venv' / 'bin'}{os.pathsep}{os.environ['PATH']}")

    # build the cells and the layout
    build = subprocess.run(["make", "--no-print-directory", "cells", "benches", "layout"], cwd=tree,
                           capture_output=True, text=True, env=environment)
    if build.returncode:
        return {(bench, corner): {"failed": f"build failed: {build.stderr.strip().splitlines()[-1:]}"}
                for bench in benches for corner in corners}

    # measure each bench and corner of the copy
    results = {}
    for bench in benches:
        for corner in corners:
            try:
                results[bench, corner] = signoff_figures(kit, bench, corner, root=tree)
            except BotsineError as error:
                results[bench, corner] = {"failed": str(error).splitlines()[0]}
    return results


def run_point(kit, decks, workers):
    """Figures of every bench and corner of one point; a failed run gives the reason instead."""
    results = {}

    def attempt(path):
        try:
            run_deck(path)
            return None
        except BotsineError as error:
            return str(error).splitlines()[0]

    keys = list(decks)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        failures = list(pool.map(attempt, [decks[key] for key in keys]))
    table = corner_table(load_kit(kit))
    for (bench, corner), failure in zip(keys, failures):
        if failure:
            results[bench, corner] = {"failed": failure}
            continue
        fs = table[corner]["params"]["fs"]
        try:
            figures, _ = measure(bench, decks[bench, corner].parent / f"{bench}.dat", fs, SETTLE, None)
            results[bench, corner] = figures
        except BotsineError as error:
            results[bench, corner] = {"failed": str(error)}
    return results


def table_rows(number, point, results):
    """One table row for each bench and corner of a point, printed as it is added."""
    rows = []
    for (bench, corner), figures in results.items():
        rows.append({"point": number, **point, "bench": bench, "corner": corner, **figures})
        shown = ", ".join(f"{name} {value:.4g}" if isinstance(value, (int, float)) else f"{name}: {value}"
                          for name, value in figures.items())
        print(f"  {bench} {corner}: {shown}", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.sweep", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--sizes", help="base sizes file (default sizes/KIT.toml)")
    parser.add_argument("--set", action="append", default=[], metavar="PATH=V1,V2",
                        help="a size and its values, for example mixer.degeneration.l=0.6,1.2")
    parser.add_argument("--benches", default="shape")
    parser.add_argument("--corners", default="ss,tt,ff")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", action="store_true",
                        help="judge each point on its extracted layout through signoff sim, one point a worker")
    parser.add_argument("--name", default="sweep", help="folder under build/runs and name of the table")
    parser.add_argument("--out", help="CSV table of the figures (default build/runs/NAME/figures.csv)")
    args = parser.parse_args(argv)
    try:
        settings = [parse_setting(text) for text in args.set]
        base = load_sizes(args.kit, args.sizes)
        benches = args.benches.split(",")
        corners = args.corners.split(",")
        grid = list(points(settings))
        folder = RUNS / args.name
        out = Path(args.out) if args.out else folder / "figures.csv"
        rows = []

        def evaluate(number, point):
            decks = prepare_point(args.kit, base, point, folder / f"point{number:03d}", benches, corners)
            if args.extracted:
                return extracted_figures(args.kit, folder / f"point{number:03d}" / "sizes.toml",
                                         folder / f"point{number:03d}", benches, corners)
            return run_point(args.kit, decks, args.workers)

        # Run several points at once when each point is one signoff sim, and one point at a time otherwise.
        numbered = list(enumerate(grid, start=1))
        with ThreadPoolExecutor(max_workers=args.workers if args.extracted else 1) as pool:
            outcomes = pool.map(lambda item: evaluate(*item), numbered)
            for (number, point), results in zip(numbered, outcomes):
                label = ", ".join(f"{path}={value}" for path, value in point.items()) or "base sizes"
                print(f"point {number} of {len(grid)}: {label}", flush=True)
                rows += table_rows(number, point, results)

        # write the table
        names = []
        for row in rows:
            names += [name for name in row if name not in names]
        out.parent.mkdir(parents=True, exist_ok=True)
        command = " ".join(["python3 -m botsine.sweep", *(argv if argv is not None else sys.argv[1:])])
        with open(out, "w", newline="") as handle:
            handle.write(f"# generated by botsine.sweep at commit {commit()}: {command}\n")
            writer = csv.DictWriter(handle, fieldnames=names)
            writer.writeheader()
            writer.writerows(rows)
        print(f"wrote {out}")
    except BotsineError as error:
        print(f"botsine.sweep: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
