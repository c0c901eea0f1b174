"""Shorter shape windows of a mismatch sample against the full window."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .. import KITS, ROOT, BotsineError, studies
from ..benches import BENCHES, render_bench
from ..measure import WINDOW_FILE, read_window
from ..simulate import PRINTED, number

CORNERS = ("tt", "ff")
SAMPLES = 5
CANDIDATES = (32, 44, 52, 60)
# largest change of area_mismatch_pct from the full window on any sample, in %
BOUND = 0.1
FIGURES = ("rms_error_pct", "phase_error_deg", "area_mismatch_pct", "decision_errors", "depth",
           "envelope_h2_pct", "envelope_h3_pct", "located_minimum_deg", "steer_deg")
COLUMNS = ("periods", "corner", "sample", "seed", *FIGURES, "difference_pct", "verdict")
SEED_LINE = re.compile(r"(?m)^\.option seed=(\d+)\s*$")
SWITCH_LINE = re.compile(r"(?mi)^\.param mc_mm_switch=(\S+)\s*$")


def config_copy(kit, periods, folder):
    """A copy of the signoff configuration whose shape deck runs periods in a mismatch sample."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"shape_{periods}.spice"
    deck.write_text(render_bench(kit, "shape", sample_periods=periods))
    source = ROOT / "signoff" / f"botsine_{kit}.toml"
    text = source.read_text()
    old = f'deck = "benches/{kit}/shape.spice"'
    if text.count(old) != 1:
        raise BotsineError(f"{source.name} holds {text.count(old)} lines {old!r}, not one")
    path = folder / f"botsine_{kit}_{periods}.toml"
    path.write_text(f"# copy of {source.relative_to(ROOT).as_posix()} written by botsine.studies.window\n"
                    + text.replace(old, f'deck = "{deck.relative_to(ROOT).as_posix()}"'))
    return path


def sample_row(folder, periods, corner, sample):
    """Figures of one sample's run folder, after checking that it ran with mismatch over the window asked."""
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    switches = set(SWITCH_LINE.findall(deck))
    seeds = SEED_LINE.findall(deck)
    if switches != {"1"} or len(seeds) != 1:
        raise BotsineError(f"{folder} holds no deck with MC_MM_SWITCH=1 and one seed")
    recorded = read_window(folder / WINDOW_FILE)
    if recorded[1] != periods:
        raise BotsineError(f"{folder} ran {recorded[1]} periods, not {periods}")

    # read the printed figures
    log = folder / "post.log"
    printed = {}
    for line in log.read_text().splitlines() if log.is_file() else ():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1)] = number(match.group(2), f"{log} {match.group(1)}")
    row = {"periods": periods, "corner": corner, "sample": sample, "seed": int(seeds[0])}
    row.update({name: printed.get(name, "") for name in FIGURES})
    row["verdict"] = "printed" if all(name in printed for name in FIGURES) else "unprintable"
    return row


def run_window(kit, periods, folder, workers, corners=CORNERS):
    config = config_copy(kit, periods, folder)
    out = folder / f"signoff_{periods}_{'_'.join(corners)}"
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "shape", "--corner", ",".join(corners),
               "--samples", str(SAMPLES), "-j", str(workers), "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    rows = [sample_row(out / "spec" / "shape" / f"{corner}_sample_{sample}", periods, corner, sample)
            for corner in corners for sample in range(1, SAMPLES + 1)]
    for row in rows:
        print(f"window {kit}: {periods} periods, {row['corner']} sample {row['sample']} (seed {row['seed']}): "
              f"area_mismatch_pct {row['area_mismatch_pct']}, {row['verdict']}", flush=True)
    return rows


def judge(rows, full):
    """Each row's area_mismatch_pct against the full window's of the same corner and seed."""
    reference = {(row["corner"], row["seed"]): row for row in rows if row["periods"] == full}
    for row in rows:
        if row["periods"] == full:
            row["difference_pct"] = 0.0
            row["verdict"] = "reference" if row["verdict"] == "printed" else row["verdict"]
            continue
        base = reference.get((row["corner"], row["seed"]))
        if row["verdict"] != "printed" or base is None or base["verdict"] != "reference":
            row["verdict"] = "unprintable" if row["verdict"] != "printed" else "no reference"
            continue
        row["difference_pct"] = round(row["area_mismatch_pct"] - base["area_mismatch_pct"], 6)
        row["verdict"] = "within" if abs(row["difference_pct"]) <= BOUND else "outside"
    return rows


def choose(rows, full, corners=CORNERS):
    """The fewest periods whose every sample at every corner is within the bound, else the full window."""
    passing = []
    for periods in sorted({row["periods"] for row in rows} - {full}):
        own = [row for row in rows if row["periods"] == periods]
        if len(own) == len(corners) * SAMPLES and all(row["verdict"] == "within" for row in own):
            passing.append(periods)
    return passing[0] if passing else full


def record_path(kit):
    return ROOT / "runs" / f"window_{kit}.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.studies.window", description=__doc__)
    parser.add_argument("kit", choices=KITS)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners with commas between them")
    parser.add_argument("--periods", default=",".join(map(str, CANDIDATES)),
                        help="shorter windows to compare, with commas between them")
    parser.add_argument("--out", help="record to write (default runs/window_KIT.csv)")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m botsine.studies.window", *(argv if argv is not None else sys.argv[1:])])
    folder = ROOT / "build" / "studies" / "window" / args.kit
    full = BENCHES["shape"]["periods"]
    try:
        corners = tuple(args.corners.split(","))
        try:
            candidates = [int(text) for text in args.periods.split(",")]
        except ValueError:
            raise BotsineError(f"--periods {args.periods!r} is not a list of whole numbers") from None
        if any(not 1 <= periods < full for periods in candidates):
            raise BotsineError(f"every window of --periods must lie between 1 and {full - 1} periods")
        print(f"window {args.kit}: {SAMPLES} mismatch samples at {', '.join(corners)} over {full} periods and "
              f"over {', '.join(map(str, candidates))}", flush=True)
        rows = []
        for periods in (full, *candidates):
            rows += run_window(args.kit, periods, folder, args.workers, corners)
        judge(rows, full)
        chosen = choose(rows, full, corners)
        out = Path(args.out) if args.out else record_path(args.kit)
        note = (f"chosen: {chosen} periods, the fewest whose area_mismatch_pct is within {BOUND:g} % "
                f"of the full {full}-period window on every sample, with every figure printed")
        studies.write_record(out, "botsine.studies.window", command, args.kit, COLUMNS, rows, (note,))
    except BotsineError as error:
        print(f"botsine.studies.window: {error}", file=sys.stderr)
        return 2
    print(f"window {args.kit}: chose {chosen} periods")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
