"""Solver settings of the extracted benches."""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import KITS, ROOT, BotsineError, studies
from ..budget import extracted_deck
from ..kit import corner_table, load_kit
from ..measure import SETTLE, measure
from ..simulate import run_timed, signoff_corners, write_init


@dataclass(frozen=True)
class Setting:
    name: str
    options: str
    max_step: str
    # the tran step, which also sets the linearize grid
    step: str = "5p"


# The first entry is the reference, the settings of commit 48e56cc.
SETTINGS = (
    Setting("reference", "", "20p"),
    Setting("klu", "klu", "20p"),
    Setting("step_40p", "", "40p"),
    Setting("klu_reltol_2m", "klu reltol=2e-3", "20p"),
    Setting("klu_abstol", "klu abstol=1e-10 chgtol=1e-13", "20p"),
    Setting("klu_step_25p", "klu", "25p"),
    Setting("klu_step_30p", "klu", "30p"),
    Setting("klu_step_40p", "klu", "40p"),
    Setting("klu_step_60p", "klu", "60p"),
    Setting("klu_trtol_14_step_40p", "klu trtol=14", "40p"),
    Setting("klu_gear_step_40p", "klu method=gear", "40p"),
    Setting("klu_step_30p_grid_10p", "klu", "30p", "10p"),
    Setting("klu_reltol_2m_step_30p", "klu reltol=2e-3", "30p"),
    Setting("klu_reltol_2m_abstol_step_30p", "klu reltol=2e-3 abstol=1e-10 chgtol=1e-13", "30p"),
    Setting("klu_reltol_2m_step_60p", "klu reltol=2e-3", "60p"),
)
CORNERS = ("ss", "tt", "ff")
# largest change from the reference at any corner, in each figure's unit
BOUNDS = {"rms_error_pct": 0.1, "area_mismatch_pct": 0.1, "phase_error_deg": 0.5}
RIPPLE_BOUND = 0.1
SHAPE_FIGURES = ("rms_error_pct", "phase_error_deg", "area_mismatch_pct", "decision_errors", "depth",
                 "envelope_h2_pct", "envelope_h3_pct")
COLUMNS = ("setting", "options", "step", "max_step", "bench", "corner", "cpu_s", *SHAPE_FIGURES, "cm_ripple_pct",
           "verdict", "note")
OPTION_LINE = re.compile(r"(?m)^option noinit\b.*$")
TRAN_LINE = re.compile(r"(?m)^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)[ \t]*$")


def with_setting(text, setting):
    """A deck with its option line and the step and max step of its tran lines set to a setting."""
    control = text.find("\n.control")
    if control < 0 or text.find("\n.endc", control) < 0:
        raise BotsineError("the deck has no .control section")
    head, body = text[:control], text[control:]
    options, trans = len(OPTION_LINE.findall(body)), len(TRAN_LINE.findall(body))
    if options != 1 or not trans:
        raise BotsineError(f"the deck's control section holds {options} 'option noinit' lines and {trans} tran "
                           f"lines with a max step, so the setting cannot be applied")
    body = OPTION_LINE.sub(f"option noinit {setting.options}".rstrip(), body)
    body = TRAN_LINE.sub(lambda match: match.group(1) + setting.step + match.group(3) + setting.max_step, body)
    return head + body


def changes(row, reference, bench):
    """Each judged figure's distance from the reference, and whether every one holds its bound."""
    if bench == "ripple":
        bounds = {"cm_ripple_pct": RIPPLE_BOUND}
    else:
        bounds = BOUNDS
        if row["decision_errors"] != reference["decision_errors"]:
            return False
    return all(abs(row[name] - reference[name]) <= bound for name, bound in bounds.items())


def choose(rows, ripple_rows=None):
    """The fastest setting whose shape figures hold the bounds at every corner, by total CPU seconds.

    A setting with a failed run, a missing corner or a ripple figure past its bound is never chosen.
    """
    reference = {row["corner"]: row for row in rows if row["setting"] == SETTINGS[0].name}
    missing = [corner for corner in CORNERS if corner not in reference or reference[corner]["verdict"] == "failed"]
    if missing:
        raise BotsineError(f"the reference setting has no run at {', '.join(missing)}, so no setting can be judged")
    totals = {}
    for setting in SETTINGS[1:]:
        own = {row["corner"]: row for row in rows if row["setting"] == setting.name}
        if set(own) != set(CORNERS) or any(row["verdict"] != "within" for row in own.values()):
            continue
        totals[setting.name] = sum(row["cpu_s"] for row in own.values())
    rejected = {row["setting"] for row in ripple_rows or () if row["verdict"] != "within"}
    ranked = sorted((seconds, name) for name, seconds in totals.items() if name not in rejected)
    return ranked[0][1] if ranked else SETTINGS[0].name


def run_one(kit, bench, corner, setting, source, folder):
    """CPU time and figures of signoff's deck from source, run in folder with one setting."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(with_setting((source / "run.sp").read_text(), setting))
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    write_init(folder, kit)
    row = {"setting": setting.name, "options": setting.options, "step": setting.step,
           "max_step": setting.max_step, "bench": bench, "corner": corner}
    try:
        seconds = run_timed(folder / "deck.spice")
        fs = corner_table(load_kit(kit))[corner]["params"]["fs"]
        figures, _ = measure(bench, folder / f"{bench}.dat", fs, SETTLE, None)
    except BotsineError as error:
        print(f"solver {kit}: {setting.name} {bench} at {corner} failed: {' '.join(str(error).split())}", flush=True)
        return dict(row, verdict="failed", note=" ".join(str(error).split())[:200])
    names = SHAPE_FIGURES if bench == "shape" else ("cm_ripple_pct",)
    row.update({name: figures[name] for name in names}, cpu_s=round(seconds, 2), verdict="ran", note="")
    print(f"solver {kit}: {setting.name} {bench} at {corner}: {seconds:.2f} s, "
          + ", ".join(f"{name} {row[name]:.5g}" for name in names), flush=True)
    return row


def run_settings(kit, bench, settings, sources, folder, workers, reference=None):
    """Rows of each setting at each corner, judged against reference rows, else against the first setting's."""
    jobs = [(setting, corner) for setting in settings for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(lambda job: run_one(kit, bench, job[1], job[0], sources[job[1]],
                                                 folder / job[0].name / f"{bench}_{job[1]}"), jobs))

    # judge each row against the reference at its corner
    if reference is None:
        reference = {row["corner"]: row for row in rows if row["setting"] == settings[0].name}
        for row in reference.values():
            if row["verdict"] != "failed":
                row["verdict"] = "reference"
    for row in rows:
        if row["verdict"] in ("failed", "reference"):
            continue
        if reference.get(row["corner"], {}).get("verdict") != "reference":
            row["verdict"] = "failed"
            row["note"] = "the reference run at this corner failed"
        else:
            row["verdict"] = "within" if changes(row, reference[row["corner"]], bench) else "outside"
    return rows


def signoff_sources(kit, bench, folder, workers):
    """Signoff's own extracted deck of a bench at each corner."""
    out = folder / f"signoff_{bench}"
    signoff_corners(kit, bench, CORNERS, out, jobs=workers)
    return {corner: extracted_deck(out / "spec" / bench / corner) for corner in CORNERS}


def record_path(kit):
    return ROOT / "runs" / f"solver_{kit}.csv"


def write_record(path, kit, rows, command, chosen):
    note = (f"chosen: {chosen}, the fastest setting within {BOUNDS['rms_error_pct']:g} on rms_error_pct "
            f"and area_mismatch_pct, {BOUNDS['phase_error_deg']:g} deg on phase_error_deg and "
            f"{RIPPLE_BOUND:g} on cm_ripple_pct of the reference at every corner")
    return studies.write_record(path, "botsine.studies.solver", command, kit, COLUMNS, rows, (note,))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.studies.solver", description=__doc__)
    parser.add_argument("kit", choices=KITS)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--out", help="record to write (default runs/solver_KIT.csv)")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m botsine.studies.solver", *(argv if argv is not None else sys.argv[1:])])
    folder = ROOT / "build" / "studies" / "solver" / args.kit
    try:
        # run the shape bench with every setting
        print(f"solver {args.kit}: {len(SETTINGS)} settings of the extracted shape bench at {', '.join(CORNERS)}",
              flush=True)
        sources = signoff_sources(args.kit, "shape", folder, args.workers)
        rows = run_settings(args.kit, "shape", SETTINGS, sources, folder, args.workers)

        # check the ripple bench at the fastest candidates until one holds
        ripple_sources = signoff_sources(args.kit, "ripple", folder, args.workers)
        ripple_rows = run_settings(args.kit, "ripple", SETTINGS[:1], ripple_sources, folder, args.workers)
        while True:
            chosen = choose(rows, ripple_rows)
            if chosen == SETTINGS[0].name or any(row["setting"] == chosen for row in ripple_rows):
                break
            setting = next(setting for setting in SETTINGS if setting.name == chosen)
            reference = {row["corner"]: row for row in ripple_rows if row["setting"] == SETTINGS[0].name}
            ripple_rows += run_settings(args.kit, "ripple", (setting,), ripple_sources, folder, args.workers,
                                        reference)
        out = Path(args.out) if args.out else record_path(args.kit)
        write_record(out, args.kit, rows + ripple_rows, command, chosen)
    except BotsineError as error:
        print(f"botsine.studies.solver: {error}", file=sys.stderr)
        return 2
    print(f"solver {args.kit}: chose {chosen}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
