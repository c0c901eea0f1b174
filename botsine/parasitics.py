"""Shape figures of the extracted sine_shaper with groups of parasitics removed."""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, BotsineError
from .kit import corner_table, load_kit
from .measure import SETTLE, measure
from .simulate import RUNS, run_deck, write_init

BENCH = "shape"
ELEMENT = re.compile(r"^([RC]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
# net groups by the name that extraction gives each piece (outp__label6xn0 is outp)
GROUPS = {
    "outputs": ("outp", "outn"),
    "quad sources": ("xmix_n1", "xmix_n2"),
    "bits": ("bitp", "bitn"),
    "clkd": ("clkdp", "clkdn"),
    "lower pair sources": ("xmix_srca", "xmix_srcb"),
    "bias": ("xmix_vb", "ibias"),
}


def net(piece):
    return piece.split("__")[0]


def variants():
    """Name and a test that keeps an element, for each variant."""
    found = {"extracted": lambda kind, a, b: True,
             "no capacitors": lambda kind, a, b: kind != "C",
             "no coupling capacitors": lambda kind, a, b: kind != "C" or "vss" in (net(a), net(b)),
             "wires shorted": lambda kind, a, b: kind != "R"}
    for group, nets in GROUPS.items():
        found[f"no capacitors on {group}"] = (
            lambda kind, a, b, nets=nets: kind != "C" or not ({net(a), net(b)} & set(nets)))
    return found


def edited(text, keep):
    """The netlist with every parasitic element that keep refuses removed, a resistor by a short."""
    lines = []
    for line in text.splitlines():
        match = ELEMENT.match(line)
        if match and match.group(1)[1:2] == "w":
            kind = match.group(1)[0]
            if not keep(kind, match.group(2), match.group(3)):
                if kind == "R":
                    line = f"{match.group(1)} {match.group(2)} {match.group(3)} 1e-3"
                else:
                    continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_cells(path):
    """The text of an extracted cells file, which must hold a wire resistor and parasitic lines that edited can read."""
    path = Path(path)
    if not path.is_file():
        raise BotsineError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise BotsineError(f"{path} cannot be read: {error}") from None

    # every wire element must have two nodes and a value, or edited would pass it over
    wires = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.startswith(("Rw", "Cw"))]
    for number, line in wires:
        if not ELEMENT.match(line):
            raise BotsineError(f"{path} line {number} is not a parasitic element with two nodes and a value: "
                               f"{line!r}")
    if not any(line.startswith("Rw") for _, line in wires):
        raise BotsineError(f"{path} holds no wire resistors, so it is not an extraction")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.parasitics", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--source", help="signoff sim folder of the shape bench (default: the one that "
                                         "'signoff sim signoff/botsine_KIT.toml shape --corner CORNER' leaves)")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    source = Path(args.source) if args.source else (
        ROOT / "build" / "signoff" / f"botsine_{args.kit}.sim.{BENCH}" / "spec" / BENCH / args.corner)
    try:
        for name in ("run.sp", "cells.spice"):
            if not (source / name).is_file():
                raise BotsineError(f"{source / name} is missing; run signoff sim on the {BENCH} bench first")
        cells = read_cells(source / "cells.spice")
        fs = corner_table(load_kit(args.kit))[args.corner]["params"]["fs"]

        # write one run folder for each variant
        folders = {}
        for number, (name, keep) in enumerate(variants().items()):
            folder = RUNS / "parasitics" / f"variant{number:02d}"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            shutil.copy(source / "run.sp", folder / "deck.spice")
            (folder / "cells.spice").write_text(edited(cells, keep))
            write_init(folder, args.kit)
            folders[name] = folder
        print(f"running {len(folders)} variants of {source / 'run.sp'}", flush=True)

        def figures(folder):
            run_deck(folder / "deck.spice")
            return measure(BENCH, folder / f"{BENCH}.dat", fs, SETTLE, None)[0]

        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = dict(zip(folders, pool.map(figures, folders.values())))
    except BotsineError as error:
        print(f"botsine.parasitics: {error}", file=sys.stderr)
        return 2

    # print the table
    names = list(next(iter(results.values())))
    print("| variant | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for variant, values in results.items():
        print(f"| {variant} | " + " | ".join(f"{values[name]:.4g}" for name in names) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
