"""Agreement of the schematic and extracted views."""

import argparse
import functools
import hashlib
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import KITS, ROOT, BotsineError

CORNERS = ("ss", "tt", "ff")
VIEWS = ("schematic", "extracted")
# signoff sim empties build/signoff/CONFIG.sim.BENCH/ at its start and locks it, so the runs of one bench
# follow each other and only different benches overlap.
WORKERS = 2
LONG_PERIODS = 512
LONG_CORNER = "tt"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ITEM = re.compile(r"([A-Za-z_]\w*)=(.*)")


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    printed: str
    bound: Decimal | None
    unit: str


# record rows, in order
FIGURES = (
    Figure("shape_error", "shape", "rms_error_pct", Decimal("0.5"), "% of peak"),
    Figure("envelope_phase", "shape", "phase_error_deg", Decimal("3"), "deg"),
    Figure("depth", "shape", "depth", Decimal("0.03"), ""),
    Figure("envelope_h2_pct", "shape", "envelope_h2_pct", None, "%"),
    Figure("envelope_h3_pct", "shape", "envelope_h3_pct", None, "%"),
    Figure("cm_ripple", "ripple", "cm_ripple_pct", Decimal("1"), "% of Idc"),
    Figure("area_mismatch_pct", "shape", "area_mismatch_pct", None, "%"),
)
BENCHES = tuple(dict.fromkeys(figure.bench for figure in FIGURES))
COLUMNS = ("corner", "figure", "schematic", "extracted", "difference", "bound", "holds")
SHORT_COLUMNS = ("schematic_64", "extracted_64", "difference_64")


# Figures stay the decimals that signoff printed, so that a difference landing on a bound is judged exactly
# and not by binary rounding.
@dataclass(frozen=True)
class Row:
    corner: str
    figure: Figure
    schematic: Decimal
    extracted: Decimal

    @property
    def difference(self):
        return self.extracted - self.schematic

    @property
    def holds(self):
        return None if self.figure.bound is None else abs(self.difference) <= self.figure.bound


# paths

def record_path(kit, long=False, root=ROOT):
    return Path(root) / "runs" / f"parity{'_long' if long else ''}_{kit}.csv"


def config_path(kit, root=ROOT):
    return Path(root) / "signoff" / f"botsine_{kit}.toml"


def shown(path, root=ROOT):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path)
    return path.relative_to(root).as_posix() if path.is_relative_to(root) else str(path)


def command(kit, long=False):
    return f"python3 -m botsine.parity {kit}" + " --long" * long


# design identity

def design_files(kit, root=ROOT):
    """Files that set the design, in a fixed order, relative to the project's root."""
    root = Path(root)
    files = [f"sizes/{kit}.toml", f"templates/{kit}.spice.j2", f"kits/{kit}.toml"]
    files += sorted(path.relative_to(root).as_posix() for path in (root / "botsine" / "layout").glob("*.py"))
    missing = [name for name in files if not (root / name).is_file()]
    if missing:
        raise BotsineError(f"kit {kit} has no {', '.join(missing)}, so its design cannot be hashed")
    return files


def design_hash(kit, root=ROOT):
    digest = hashlib.sha256()
    for name in design_files(kit, root):
        content = (Path(root) / name).read_bytes()
        digest.update(f"{name}\n{len(content)}\n".encode())
        digest.update(content)
    return digest.hexdigest()


def commit(root=ROOT):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if result.returncode:
        raise BotsineError(f"git cannot name the commit: {result.stderr.strip()}")
    state = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    if state.returncode:
        raise BotsineError(f"git cannot read the tree's state: {state.stderr.strip()}")
    return result.stdout.strip() + ("+dirty" if state.stdout.strip() else "")


# read signoff sim

def decimal(text, where):
    """A finite decimal number, or an error that says where the text came from."""
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise BotsineError(f"{where} = {text!r}, which is not a number")
    try:
        return Decimal(text)
    except InvalidOperation:
        raise BotsineError(f"{where} = {text!r}, which is not a number") from None


def figure_line(text, bench, corner):
    """The figures that signoff sim prints for a bench at a corner, as exact decimals."""
    lines = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", text)
    if len(lines) != 1:
        found = "no" if not lines else f"{len(lines)}"
        raise BotsineError(f"signoff sim printed {found} lines of {bench} figures at {corner}:\n{text[-600:]}")
    figures = {}
    for item in lines[0].split(", "):
        match = ITEM.fullmatch(item.strip())
        if not match:
            raise BotsineError(f"signoff sim printed no figures for {bench} at {corner}: {lines[0]}")
        name, value = match.groups()
        if name in figures:
            raise BotsineError(f"signoff sim printed {name} twice for {bench} at {corner}: {lines[0]}")
        figures[name] = decimal(value, f"signoff sim {bench} {corner} {name}")
    return figures


def check_view(text, view, laid_out):
    """Refuse a run whose closing line shows the other view for the laid-out cells."""
    match = re.search(r"(?m)^Not a sign-off\. (.*)$", text)
    if not match:
        raise BotsineError(f"signoff sim printed no closing line, so the netlists it used are unknown:\n{text[-600:]}")
    closing = match.group(1)
    schematic = re.match(r"Schematic of (.*?); runs in ", closing)
    cells = schematic.group(1) if schematic else ""
    for cell in laid_out:
        on_schematic = re.search(rf"\b{re.escape(cell)}\b", cells) is not None
        if on_schematic != (view == "schematic"):
            shown = "schematic" if on_schematic else "extracted netlist"
            raise BotsineError(f"the {view} run simulated {cell} from its {shown}: {closing}")


def read_run(text, returncode, bench, corner, view, laid_out):
    """Figures of one signoff sim run, refusing a run that failed or printed too little."""
    if "SIGNOFF ERROR" in text:
        error = re.search(r"(?m)^.*SIGNOFF ERROR.*$", text).group(0)
        raise BotsineError(f"signoff sim {bench} at {corner} ({view}) could not run: {error}")

    # A missed row also makes signoff sim exit with 1, so that exit needs a missed row to explain it.
    missed = re.findall(r"(?m)^row (\S+), missed", text)
    if returncode not in (0, 1) or (returncode == 1 and not missed):
        raise BotsineError(f"signoff sim {bench} at {corner} ({view}) exited with {returncode} "
                           f"and no row missed:\n{text[-600:]}")

    figures = figure_line(text, bench, corner)
    check_view(text, view, laid_out)
    wanted = [figure.printed for figure in FIGURES if figure.bench == bench]
    absent = [name for name in wanted if name not in figures]
    if absent:
        raise BotsineError(f"signoff sim printed no {', '.join(absent)} for {bench} at {corner} ({view})")
    return figures


def laid_out_cells(config, root=ROOT):
    """Cells that the configuration simulates from their layout unless told --schematic."""
    path = Path(root) / config
    if not path.is_file():
        raise BotsineError(f"signoff configuration {config} is missing")
    with open(path, "rb") as handle:
        cells = [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]
    if not cells:
        raise BotsineError(f"{config} lays out no cell, so its two views are the same")
    return cells


# run signoff sim

def sim_command(config, bench, corner, view):
    words = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"]
    return words + ["--schematic"] * (view == "schematic")


def signoff_sim(config, bench, corner, view, root=ROOT, logs=None):
    """Run signoff sim once, keep its output, and return the output and exit status."""
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    try:
        result = subprocess.run(sim_command(config, bench, corner, view), cwd=root, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise BotsineError("signoff is not on PATH") from None
    text = result.stdout + result.stderr
    if logs:
        Path(logs).mkdir(parents=True, exist_ok=True)
        (Path(logs) / f"{bench}_{corner}_{view}.txt").write_text(text)
    return text, result.returncode


def run_all(config, jobs, runner, laid_out, workers=WORKERS, stop=None):
    """Figures of every (bench, corner, view) job, one bench's runs in order and benches side by side.

    `stop` is set when a run fails, and the other lanes start no further run.
    """
    lanes = {}
    for job in jobs:
        lanes.setdefault(job[0], []).append(job)
    results = {}
    lock = threading.Lock()
    stop = stop or threading.Event()
    total = len(jobs)
    started = time.monotonic()

    def lane(queue):
        for bench, corner, view in queue:
            if stop.is_set():
                return
            start = time.monotonic()
            try:
                text, returncode = runner(config, bench, corner, view)
                figures = read_run(text, returncode, bench, corner, view, laid_out)
            except BaseException:
                stop.set()
                raise
            with lock:
                results[bench, corner, view] = figures
                shown = ", ".join(f"{name}={value}" for name, value in figures.items())
                print(f"[{len(results)}/{total}] {bench} {corner} {view} in {time.monotonic() - start:.0f} s: {shown}",
                      flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(lane, queue) for queue in lanes.values()]
        errors = [future.exception() for future in futures]
    failed = [error for error in errors if error is not None]
    if failed:
        raise failed[0] if isinstance(failed[0], BotsineError) else BotsineError(f"a run crashed: {failed[0]!r}")
    print(f"{total} runs done in {time.monotonic() - started:.0f} s", flush=True)
    return results


# the record

def table(results, corners, figures=FIGURES):
    rows = []
    for corner in corners:
        for figure in figures:
            values = []
            for view in VIEWS:
                key = (figure.bench, corner, view)
                if key not in results or figure.printed not in results[key]:
                    raise BotsineError(f"no {view} {figure.bench}.{figure.printed} at {corner}")
                values.append(results[key][figure.printed])
            rows.append(Row(corner, figure, *values))
    return rows


def worst(rows):
    """The row of largest |difference| for each bounded figure, the first of equals."""
    picked = {}
    for row in rows:
        if row.figure.bound is None:
            continue
        best = picked.get(row.figure.name)
        if best is None or abs(row.difference) > abs(best.difference):
            picked[row.figure.name] = row
    return picked


def verdict(holds):
    return "" if holds is None else ("yes" if holds else "no")


def header_lines(kit, long=False, root=ROOT, extra=()):
    files = design_files(kit, root)
    return [f"generated by botsine.parity ({command(kit, long)}), do not edit",
            f"commit: {commit(root)}",
            f"command: {command(kit, long)}",
            f"design_sha256: {design_hash(kit, root)}",
            f"design_files: {' '.join(files)}", *extra]


def write_record(path, header, rows, short=None):
    """The record, with the 64-period figures beside each row when short rows are given."""
    columns = COLUMNS + (SHORT_COLUMNS if short is not None else ())
    lines = [f"# {line}" for line in header] + [",".join(columns)]
    for row in rows:
        fields = [row.corner, row.figure.name, str(row.schematic), str(row.extracted), str(row.difference),
                  "" if row.figure.bound is None else str(row.figure.bound), verdict(row.holds)]
        if short is not None:
            base = short[row.corner, row.figure.name]
            fields += [str(base.schematic), str(base.extracted), str(base.difference)]
        lines.append(",".join(fields))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_record(path):
    """Header fields and rows of a record, refusing anything missing, garbled or inconsistent."""
    path = Path(path)
    if not path.is_file():
        raise BotsineError(f"parity record {path} is missing")
    header, body = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("# "):
            name, separator, value = line[2:].partition(": ")
            if separator:
                header[name] = value
        elif line.strip():
            body.append(line)
    for name in ("commit", "command", "design_sha256"):
        if name not in header:
            raise BotsineError(f"parity record {path} has no {name} line")
    if not body or tuple(body[0].split(",")[:len(COLUMNS)]) != COLUMNS:
        raise BotsineError(f"parity record {path} does not start its table with {','.join(COLUMNS)}")
    columns = body[0].split(",")
    figures = {figure.name: figure for figure in FIGURES}
    rows, short, seen = [], {}, set()
    for number, line in enumerate(body[1:], 2):
        fields = line.split(",")
        where = f"parity record {path}, table line {number}"
        if len(fields) != len(columns):
            raise BotsineError(f"{where} has {len(fields)} fields, not {len(columns)}")
        entry = dict(zip(columns, fields))
        if entry["figure"] not in figures:
            raise BotsineError(f"{where} names no known figure: {entry['figure']!r}")
        figure = figures[entry["figure"]]
        row = Row(entry["corner"], figure, decimal(entry["schematic"], f"{where} schematic"),
                  decimal(entry["extracted"], f"{where} extracted"))

        # check the written difference, bound and verdict against the values
        if decimal(entry["difference"], f"{where} difference") != row.difference:
            raise BotsineError(f"{where}: difference {entry['difference']} is not extracted minus schematic")
        bound = "" if figure.bound is None else str(figure.bound)
        if entry["bound"] != bound:
            raise BotsineError(f"{where}: bound {entry['bound']!r} of {figure.name} should be {bound!r}")
        if entry["holds"] != verdict(row.holds):
            raise BotsineError(f"{where}: holds {entry['holds']!r} does not follow from the difference")
        if (row.corner, figure.name) in seen:
            raise BotsineError(f"{where} repeats {figure.name} at {row.corner}")
        seen.add((row.corner, figure.name))
        rows.append(row)
        if "schematic_64" in entry:
            base = Row(row.corner, figure, decimal(entry["schematic_64"], f"{where} schematic_64"),
                       decimal(entry["extracted_64"], f"{where} extracted_64"))
            if decimal(entry["difference_64"], f"{where} difference_64") != base.difference:
                raise BotsineError(f"{where}: difference_64 {entry['difference_64']} is not extracted_64 minus "
                                   f"schematic_64")
            short[row.corner, figure.name] = base
    if not rows:
        raise BotsineError(f"parity record {path} has no rows")
    return header, rows, short


def expected_rows(long=False):
    """Corners and figures of the short or the long record."""
    if long:
        return (LONG_CORNER,), tuple(figure for figure in FIGURES if figure.bench == "shape")
    return CORNERS, FIGURES


def check_rows(rows, corners, figures):
    """Refuse a record that lacks a row of the corners and figures it should hold."""
    present = {(row.corner, row.figure.name) for row in rows}
    absent = [f"{figure.name} at {corner}" for corner in corners for figure in figures
              if (corner, figure.name) not in present]
    if absent:
        raise BotsineError(f"the parity record has no row for {', '.join(absent)}")


def stale(header, kit, root=ROOT):
    """The reason a record no longer describes today's design files, or None."""
    today = design_hash(kit, root)
    if header["design_sha256"] != today:
        return (f"the parity record was made on a design of sha256 {header['design_sha256'][:12]}, "
                f"and today's design files hash to {today[:12]}; run {header['command']} again")
    return None


def missed(rows):
    return [row for row in rows if row.holds is False]


# print

def format_table(rows, short=None):
    columns = ["corner", "figure", "schematic", "extracted", "difference", "bound", "holds"]
    if short is not None:
        columns += ["schematic 64", "extracted 64"]
    lines = [columns]
    for row in rows:
        fields = [row.corner, row.figure.name, f"{row.schematic}", f"{row.extracted}", f"{row.difference:+}",
                  "" if row.figure.bound is None else f"{row.figure.bound} {row.figure.unit}".strip(),
                  verdict(row.holds)]
        if short is not None:
            base = short[row.corner, row.figure.name]
            fields += [f"{base.schematic}", f"{base.extracted}"]
        lines.append(fields)
    widths = [max(len(line[index]) for line in lines) for index in range(len(columns))]
    return "\n".join("  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip() for line in lines)


def format_worst(rows):
    lines = []
    for name, row in worst(rows).items():
        unit = f" {row.figure.unit}" if row.figure.unit else ""
        state = "holds" if row.holds else "missed"
        lines.append(f"{name}: worst difference {row.difference:+}{unit} at {row.corner}, "
                     f"against {row.figure.bound}{unit}, {state}")
    return "\n".join(lines)


# the long form

def long_config(kit, root=ROOT):
    """A configuration copy under build/parity/ whose shape bench runs the long deck."""
    from .benches import render_bench

    root = Path(root)
    folder = root / "build" / "parity"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"shape_long_{kit}.spice"
    deck.write_text(render_bench(kit, "shape", periods=LONG_PERIODS))

    # swap the shape bench's deck and post, each exactly once
    source = config_path(kit, root)
    if not source.is_file():
        raise BotsineError(f"signoff configuration {source} is missing")
    text = source.read_text()
    relative = deck.relative_to(root).as_posix()
    swaps = ((f'deck = "benches/{kit}/shape.spice"', f'deck = "{relative}"'),
             ('post = "python3 -m botsine.measure shape"',
              f'post = "python3 -m botsine.measure shape --periods {LONG_PERIODS}"'))
    for old, new in swaps:
        if text.count(old) != 1:
            raise BotsineError(f"{source.name} holds {text.count(old)} lines {old!r}, not one, "
                               f"so the long shape bench cannot be set")
        text = text.replace(old, new)
    path = folder / f"botsine_{kit}_long.toml"
    path.write_text(f"# copy of {source.relative_to(root).as_posix()} written by botsine.parity --long\n{text}")

    # read it back
    with open(path, "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    if benches["shape"]["deck"] != relative or f"--periods {LONG_PERIODS}" not in benches["shape"]["post"]:
        raise BotsineError(f"{path} does not run the long shape deck")
    return path.relative_to(root)


# build what signoff simulates

def prepare_build(kit, root=ROOT):
    """Refuse stale committed cells or benches, and draw the layout afresh, so the runs follow the hashed files."""
    from . import benches
    from .layout.build import build_layout
    from .netlist import write_cells

    root = Path(root)
    with tempfile.TemporaryDirectory() as folder:
        for path in write_cells(kit, folder):
            committed = root / "cells" / kit / path.name
            if not committed.is_file() or committed.read_text() != path.read_text():
                raise BotsineError(f"{committed.relative_to(root)} is not rendered from today's sizes; run make build")
    for bench in benches.BENCHES:
        committed = root / "benches" / kit / f"{bench}.spice"
        if not committed.is_file() or committed.read_text() != benches.render_bench(kit, bench):
            raise BotsineError(f"{committed.relative_to(root)} is not rendered from today's template; run make build")
    print(f"drawing the {kit} layout afresh", flush=True)
    build_layout(kit, log=lambda line: print(line, flush=True))


# run from the command line

def run_short(kit, root=ROOT):
    config = config_path(kit, root).relative_to(root)
    laid_out = laid_out_cells(config, root)
    prepare_build(kit, root)
    header = header_lines(kit, root=root)
    jobs = [(bench, corner, view) for bench in BENCHES for corner in CORNERS for view in VIEWS]
    logs = Path(root) / "build" / "parity" / "logs"
    runner = functools.partial(signoff_sim, root=root, logs=logs)
    print(f"running {len(jobs)} signoff sim runs of {config}, {WORKERS} at a time, output in {logs}", flush=True)
    rows = table(run_all(config, jobs, runner, laid_out), CORNERS)
    return write_record(record_path(kit, root=root), header, rows), rows, None


def run_long(kit, root=ROOT):
    # take the 64-period figures from a record of today's design
    short_path = record_path(kit, root=root)
    short_header, short_rows, _ = read_record(short_path)
    reason = stale(short_header, kit, root)
    if reason:
        raise BotsineError(f"the short record cannot stand beside the long one: {reason}")
    check_rows(short_rows, *expected_rows())
    short = {(row.corner, row.figure.name): row for row in short_rows}

    config = long_config(kit, root)
    laid_out = laid_out_cells(config, root)
    prepare_build(kit, root)
    corners, figures = expected_rows(long=True)
    header = header_lines(kit, long=True, root=root, extra=[
        f"long form: shape at {LONG_CORNER} over {LONG_PERIODS} periods, run through {config}",
        f"64-period figures from {shown(short_path, root)} at commit {short_header['commit']}"])
    jobs = [("shape", LONG_CORNER, view) for view in VIEWS]
    logs = Path(root) / "build" / "parity" / "logs_long"
    runner = functools.partial(signoff_sim, root=root, logs=logs)
    print(f"running shape over {LONG_PERIODS} periods at {LONG_CORNER} on both views through {config}; "
          f"the extracted run takes several minutes", flush=True)
    rows = table(run_all(config, jobs, runner, laid_out), corners, figures)
    return write_record(record_path(kit, long=True, root=root), header, rows, short), rows, short


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.parity", description=__doc__)
    parser.add_argument("kit", choices=KITS)
    parser.add_argument("--long", action="store_true",
                        help=f"run shape over {LONG_PERIODS} periods at {LONG_CORNER} instead of the short record")
    args = parser.parse_args(argv)
    try:
        path, rows, short = (run_long if args.long else run_short)(args.kit)
    except BotsineError as error:
        print(f"botsine.parity: {error}", file=sys.stderr)
        return 2
    print(format_table(rows, short))
    print(format_worst(rows))
    print(f"wrote {shown(path)}")
    misses = missed(rows)
    if misses:
        print(f"botsine.parity: {len(misses)} of {len(rows)} rows miss their bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
