"""Drift of the trimmed pulse-area figure from a calibration at 27 C and the nominal supply."""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import ROOT, BotsineError
from ..kit import corner_table, load_kit
from ..measure import SETTLE, TRIM_RECORD, measure, read_trim, split_figures
from ..simulate import RUNS, run_deck, signoff_samples, write_init
from ..trim import bits_of
from . import write_record

CORNERS = ("ss", "ff")
SAMPLES = 10
# the calibration corner's conditions, with the process of the corner it is applied at
CALIBRATION = "tt"
CONDITIONS = ("temp", "vdd", "vclk_cm", "vin_cm", "vout")
COLUMNS = ("corner", "sample", "code_own", "code_calibrated", "area_own_pct", "area_calibrated_pct", "drift_pct")
# the search block of the shape deck runs from the first held transient to the measured run's release
SEARCH = re.compile(r"(?ms)^alter vhold dc = 1\n.*?(?=^alter vhold dc = 0\n)")


def record_path(kit, schematic=False):
    return ROOT / "runs" / "studies" / f"trim_drift_{kit}{'_schematic' if schematic else ''}.csv"


def calibration_options(kit):
    """signoff sim --at options for the calibration corner's temperature, supply and levels."""
    corner = corner_table(load_kit(kit))[CALIBRATION]
    values = {"temp": corner["temp"], "vdd": corner["vdd"], **corner["params"]}
    options = []
    for name in CONDITIONS:
        options += ["--at", f"{name}={values[name]:g}"]
    return options


def fixed_code(deck, code):
    """The deck with its trim search replaced by the code's bits."""
    bits = bits_of(code, sign=int(code > 0))
    lines = "".join(f"let level = {value} * supply\nalter vtrim{bit} dc = $&level\n" for bit, value in enumerate(bits))
    changed, count = SEARCH.subn(lines, deck, count=1)
    if count != 1:
        raise BotsineError("the deck has no trim search between 'alter vhold dc = 1' and 'alter vhold dc = 0'")
    return changed


def sample_folders(folder, prefix, samples):
    """Run folders of samples 1 to N under a signoff sim folder, by sample number."""
    found = {}
    for run in Path(folder).glob(f"{prefix}*_sample_*"):
        match = re.fullmatch(rf"{re.escape(prefix)}.*_sample_(\d+)", run.name)
        if match:
            found[int(match.group(1))] = run
    if sorted(found) != list(range(1, samples + 1)):
        raise BotsineError(f"{folder} holds samples {sorted(found)} for {prefix}, not 1 to {samples}")
    return found


def sample_code(run):
    return split_figures(read_trim(run / TRIM_RECORD))["trim_code"]


def post_figure(run):
    text = (run / "post.log").read_text() if (run / "post.log").is_file() else ""
    match = re.search(r"(?m)^area_mismatch_pct = (\S+)$", text)
    if not match:
        raise BotsineError(f"{run}/post.log gives no area_mismatch_pct")
    return float(match.group(1))


def applied_figure(kit, corner, source, code, folder):
    """The area figure of signoff's own deck of a sample, with the code fixed in place of the search."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / "deck.spice").write_text(fixed_code((source / "run.sp").read_text(), code))
    write_init(folder, kit)
    run_deck(folder / "deck.spice")
    fs = corner_table(load_kit(kit))[corner]["params"]["fs"]
    figures = measure("shape", folder / "shape.dat", fs, SETTLE, None, trim=False)[0]
    return figures["area_mismatch_pct"]


def band(values):
    values = np.asarray(values, dtype=float)
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.studies.trim_drift", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--schematic", action="store_true", help="the schematic in place of the extraction")
    args = parser.parse_args(argv)
    view = ["--schematic"] if args.schematic else []
    command = "python3 -m botsine.studies.trim_drift " + " ".join(argv if argv is not None else sys.argv[1:])
    rows = []
    try:
        for corner in args.corners.split(","):
            # find each sample's code at its own corner, and at 27 C and the nominal supply
            own = signoff_samples(args.kit, "shape", corner, ROOT / "build" / "signoff" / f"drift_{corner}_own",
                                  args.samples, args.cores, view)
            calibrated = signoff_samples(args.kit, "shape", corner,
                                         ROOT / "build" / "signoff" / f"drift_{corner}_calibrated",
                                         args.samples, args.cores, [*view, *calibration_options(args.kit)])
            own_runs = sample_folders(own, corner, args.samples)
            calibrated_runs = sample_folders(calibrated, f"{corner}_temp", args.samples)

            # apply the calibrated code at the corner's own conditions
            jobs = {number: (own_runs[number], sample_code(calibrated_runs[number])) for number in own_runs}
            print(f"{corner}: {len(jobs)} samples with the calibrated code", flush=True)
            with ThreadPoolExecutor(max_workers=args.cores) as pool:
                applied = dict(zip(jobs, pool.map(
                    lambda item: applied_figure(args.kit, corner, item[1][0], item[1][1],
                                                RUNS / "trim_drift" / f"{corner}_{item[0]}"), jobs.items())))
            for number, (run, code) in sorted(jobs.items()):
                area_own = post_figure(run)
                rows.append({"corner": corner, "sample": number, "code_own": sample_code(run),
                             "code_calibrated": code, "area_own_pct": area_own,
                             "area_calibrated_pct": applied[number], "drift_pct": applied[number] - area_own})
    except BotsineError as error:
        print(f"botsine.studies.trim_drift: {error}", file=sys.stderr)
        return 2

    path = write_record(record_path(args.kit, args.schematic), "botsine.studies.trim_drift", command, args.kit,
                        COLUMNS, rows)
    print(f"wrote {path}")
    print("| corner | codes, own | codes, 27 C | band with its own code, % | band with the 27 C code, % | drift mean, sigma |")
    print("|---|---|---|---|---|---|")
    for corner in args.corners.split(","):
        group = [row for row in rows if row["corner"] == corner]
        own, cal = band([row["area_own_pct"] for row in group]), band([row["area_calibrated_pct"] for row in group])
        drift = band([row["drift_pct"] for row in group])
        codes = lambda name: f"{min(row[name] for row in group):+d} .. {max(row[name] for row in group):+d}"
        print(f"| {corner} | {codes('code_own')} | {codes('code_calibrated')} | {own[2]:.2f} .. {own[3]:.2f} | "
              f"{cal[2]:.2f} .. {cal[3]:.2f} | {drift[0]:+.3f}, {drift[1]:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
