"""Pulse-area remainder once each sample's static split is nulled."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .. import ROOT, BotsineError
from ..simulate import signoff_samples
from . import write_record

CORNERS = ("ss", "tt", "ff")
SAMPLES = 30
FIGURES = ("area_mismatch_pct", "split_pct")
COLUMNS = ("corner", "view", "sample", "area_mismatch_pct", "split_pct", "remainder_pct")
# the remainder that the trim leaves must stay at or below this sigma for the row
REMAINDER_BAR_PCT = 0.6


def record_path(kit, view):
    suffix = "" if view == "extracted" else f"_{view}"
    return ROOT / "runs" / "studies" / f"remainder_{kit}{suffix}.csv"


def sample_number(folder, corner):
    match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
    return int(match.group(1)) if match else None


def read_post(path):
    """The figures that one run's post script printed, by name."""
    if not path.is_file():
        raise BotsineError(f"{path} is missing, so that sample gave no figures")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, text = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(text)
            except ValueError:
                raise BotsineError(f"{path} prints {line.strip()!r}, which is not a number") from None
    missing = [name for name in FIGURES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BotsineError(f"{path} gives no {' and no '.join(missing)}")
    return values


def read_samples(folder, corner, view, samples=SAMPLES):
    """One row a mismatch sample from a signoff sim folder of the shape bench."""
    rows = []
    for run in Path(folder).glob(f"{corner}_sample_*"):
        number = sample_number(run, corner)
        if number is None:
            continue
        values = read_post(run / "post.log")
        area, split = values["area_mismatch_pct"], values["split_pct"]

        # a trimmed run's figure has lost its split already
        if values.get("trim_code", 0):
            raise BotsineError(f"{run.name} ran with trim code {values['trim_code']:+.0f}, and the remainder is "
                               "read on runs whose split is left in (code 0)")
        rows.append({"corner": corner, "view": view, "sample": number, "area_mismatch_pct": area,
                     "split_pct": split, "remainder_pct": area - split})
    numbers = sorted(row["sample"] for row in rows)
    if numbers != list(range(1, samples + 1)):
        raise BotsineError(f"{folder} holds samples {numbers[:3]}..{numbers[-3:] if numbers else []} at {corner}, "
                           f"not 1 to {samples}")
    return sorted(rows, key=lambda row: row["sample"])


def band(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise BotsineError(f"a band needs at least two samples, got {values.size}")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def summarise(rows):
    """Untrimmed band, split and remainder sigma by corner, and the corner of the largest remainder."""
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)
    summary = {}
    for corner, group in corners.items():
        summary[corner] = {name: band([row[name] for row in group])
                           for name in ("area_mismatch_pct", "split_pct", "remainder_pct")}
    if not summary:
        raise BotsineError("no samples to summarise")
    worst = max(summary, key=lambda corner: summary[corner]["remainder_pct"]["sigma"])
    return summary, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.studies.remainder", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--schematic", action="store_true", help="the schematic in place of the extraction")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read the run folders of an earlier call, and run nothing")
    args = parser.parse_args(argv)
    view = "schematic" if args.schematic else "extracted"
    config = ROOT / "signoff" / f"botsine_{args.kit}.toml"
    command = "python3 -m botsine.studies.remainder " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if not config.is_file():
            raise BotsineError(f"{config} is missing, so kit {args.kit} has no shape bench to run")
        rows = []
        for corner in args.corners.split(","):
            folder = ROOT / "build" / "signoff" / f"remainder_{corner}_{view}"
            if args.reuse:
                runs = folder / "spec" / "shape"
            else:
                runs = signoff_samples(args.kit, "shape", corner, folder, args.samples, args.cores,
                                       ["--schematic"] if args.schematic else [])
            rows += read_samples(runs, corner, view, args.samples)
        summary, worst = summarise(rows)
        path = write_record(record_path(args.kit, view), "botsine.studies.remainder", command, args.kit,
                            COLUMNS, rows)
    except BotsineError as error:
        print(f"botsine.studies.remainder: {error}", file=sys.stderr)
        return 2

    print(f"wrote {path}")
    print("| corner | untrimmed band, % | sigma | split sigma | remainder mean | remainder sigma |")
    print("|---|---|---|---|---|---|")
    for corner, figures in summary.items():
        area, split, rest = figures["area_mismatch_pct"], figures["split_pct"], figures["remainder_pct"]
        print(f"| {corner} | {area['low']:.2f} .. {area['high']:.2f} | {area['sigma']:.3f} | {split['sigma']:.3f} | "
              f"{rest['mean']:+.3f} | {rest['sigma']:.3f} |")
    largest = summary[worst]["remainder_pct"]["sigma"]
    verdict = "within" if largest <= REMAINDER_BAR_PCT else "above"
    print(f"largest remainder sigma {largest:.3f} % at {worst}, {verdict} the {REMAINDER_BAR_PCT} % bar")
    return 0


if __name__ == "__main__":
    sys.exit(main())
