"""Run ngspice decks at the kit's corners, one process and one thread each."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, BotsineError
from .kit import corner_table, load_kit

RUNS = ROOT / "build" / "runs"
CELL_FILES = ("sine_shaper", "comparator_latch")
PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def model_lines(kit, corner, mismatch=False):
    """Model lines of a corner as signoff writes them, with the corner's own resistor and capacitor skew."""
    spice = kit["spice"]
    library = kit["models"]["library"]
    if "$" in library or not Path(library).is_dir():
        raise BotsineError(f"the models of kit {kit['name']} are not at {library}; is PDK_ROOT set?")
    res = corner.get("res", spice["nominal"]["res"])
    cap = corner.get("cap", spice["nominal"]["cap"])
    names = spice["file_names"]
    for skew in (res, cap):
        if skew not in names:
            raise BotsineError(f"kit {kit['name']} has no resistor or capacitor corner {skew!r}; "
                               f"there are {', '.join(names)}")
    fields = {"library": library, "process": corner["process"], "res": res, "cap": cap,
              "res_file": names[res], "cap_file": names[cap], "mismatch": spice["mismatch_values"][int(mismatch)]}
    return [line.format(**fields) for line in spice["corner_lines"]]


def init_lines(kit):
    """The .spiceinit of every run, the same as signoff's apart from its source path."""
    lines = kit["spice"]["init"]
    unexpanded = [line for line in lines if "$" in line]
    if unexpanded:
        raise BotsineError(f"kit {kit['name']} init line {unexpanded[0]!r} names an unset variable")
    return lines


def deck_header(kit_name, corner_name, cells_dir=None, mismatch=False, seed=None, cells=CELL_FILES):
    kit = load_kit(kit_name)
    corners = corner_table(kit)
    if corner_name not in corners:
        raise BotsineError(f"kit {kit_name} has no corner {corner_name!r}; there are {', '.join(corners)}")
    corner = corners[corner_name]
    cells_dir = Path(cells_dir or ROOT / "cells" / kit_name)
    parameters = {"vdd": corner["vdd"], **corner["params"]}
    lines = [f"* {kit_name} {corner_name}"]
    lines += model_lines(kit, corner, mismatch)
    # Seed every run as signoff does, so that a run with mismatch draws the same sample each time.
    lines.append(f".option seed={1 if seed is None else seed}")
    lines += [f".temp {corner['temp']}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [f".include {cells_dir / name}.spice" for name in cells]
    return "\n".join(lines) + "\n"


def write_init(run_dir, kit_name):
    """The kit's .spiceinit in a run folder, as signoff writes it for its own runs."""
    (Path(run_dir) / ".spiceinit").write_text("\n".join(init_lines(load_kit(kit_name))) + "\n")


def signoff_line(text, bench, corner):
    """The figures of the line that signoff sim prints for a bench at a corner."""
    match = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", text)
    if not match:
        raise BotsineError(f"signoff sim printed no {bench} figures at {corner}:\n{text[-600:]}")
    figures = {}
    for item in match.group(1).split(", "):
        name, separator, value = item.partition("=")
        if not separator:
            raise BotsineError(f"signoff sim printed no figure for {bench} at {corner}: {match.group(1)}")
        figures[name.strip()] = number(value, f"signoff sim {bench} {corner} {name.strip()}")
    return figures


def signoff_figures(kit_name, bench, corner, root=ROOT, schematic=False):
    """Figures that signoff sim prints for one bench at one corner, without mismatch.

    A missed row makes signoff sim exit non-zero, so its printed line, not its exit status, shows a run.
    """
    if not shutil.which("signoff"):
        raise BotsineError("signoff is not on PATH")
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", f"signoff/botsine_{kit_name}.toml", bench, "--corner", corner, "--samples", "0"]
    command += ["--schematic"] if schematic else []
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, env=environment)
    return signoff_line(result.stdout + result.stderr, bench, corner)


def signoff_samples(kit_name, bench, corner, out, samples, jobs, extra=(), root=ROOT):
    """Run signoff sim of one bench at one corner with mismatch samples into out, and return its run folders.

    signoff sim exits 1 when a row is missed, so only another status or a missing summary line fails.
    """
    if not shutil.which("signoff"):
        raise BotsineError("signoff is not on PATH")
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", f"signoff/botsine_{kit_name}.toml", bench, "--corner", corner,
               "--samples", str(samples), "--out", str(out), "-j", str(jobs), *extra]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, env=environment)
    if result.returncode not in (0, 1) or "runs in " not in result.stdout:
        raise BotsineError(f"signoff sim failed at {corner}:\n{(result.stdout + result.stderr)[-800:]}")
    return Path(out) / "spec" / bench


def signoff_corners(kit_name, bench, corners, out, jobs=1, root=ROOT):
    """Figures that signoff sim prints for one bench at several corners, without mismatch, run into out."""
    if not shutil.which("signoff"):
        raise BotsineError("signoff is not on PATH")
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", f"signoff/botsine_{kit_name}.toml", bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, env=environment)
    return {corner: signoff_line(result.stdout + result.stderr, bench, corner) for corner in corners}


def prepare(deck_text, kit_name, corner_name, run_dir, cells_dir=None, mismatch=False, seed=None, cells=CELL_FILES):
    """Write a runnable deck (the title line, the corner's header, the bench) and its .spiceinit."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    title, _, body = deck_text.partition("\n")
    text = f"{title}\n{deck_header(kit_name, corner_name, cells_dir, mismatch, seed, cells)}{body}"
    write_init(run_dir, kit_name)
    path = run_dir / "deck.spice"
    path.write_text(text)
    return path


def check_run(folder, returncode, stdout, stderr, limit_lines=None):
    """Keep the log of a finished ngspice run, and raise if ngspice ended it with an error."""
    output = stdout + stderr
    (folder / "ngspice.log").write_text(output)
    failed = (returncode != 0 or "Error" in stderr or "simulation(s) aborted" in stdout
              or "Simulation interrupted" in output)
    if failed:
        tail = "\n".join(output.splitlines()[-(limit_lines or 8):])
        raise BotsineError(f"ngspice failed in {folder}:\n{tail}")


def runnable(path):
    path = Path(path)
    if not (path.parent / ".spiceinit").is_file():
        raise BotsineError(f"{path.parent} has no .spiceinit, so ngspice would run without the kit's settings")
    return path


def run_deck(path, limit_lines=None):
    """Run one deck in its own folder. A run that ngspice ends with an error raises."""
    path = runnable(path)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                            env=environment)
    check_run(path.parent, result.returncode, result.stdout, result.stderr, limit_lines)
    return path.parent


def run_timed(path, limit_lines=None):
    """Run one deck as run_deck does, and return the CPU seconds of that ngspice process alone."""
    path = runnable(path)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # Reap the process with wait4, because its own rusage stays apart from runs on other threads.
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=stdout, stderr=stderr,
                                   stdin=subprocess.DEVNULL, text=True, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        check_run(path.parent, process.returncode, stdout.read(), stderr.read(), limit_lines)
    return usage.ru_utime + usage.ru_stime


def run_log(deck_text, kit_name, corner_name, run_dir, cells_dir=None, mismatch=False, seed=None, cells=CELL_FILES):
    """Prepare and run one deck, and return the ngspice log."""
    path = prepare(deck_text, kit_name, corner_name, run_dir, cells_dir, mismatch, seed, cells)
    run_deck(path)
    return (path.parent / "ngspice.log").read_text()


def number(text, where):
    """A finite float, or an error that says where the text came from."""
    try:
        value = float(text)
    except ValueError:
        raise BotsineError(f"{where} = {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise BotsineError(f"{where} = {text}, which is not finite")
    return value


def printed_values(log, names, source):
    """Numbers that ngspice printed as 'name = value', for every name asked."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise BotsineError(f"{source}: ngspice printed no value for {name}")
        values[name] = number(text, f"{source}: ngspice printed {name}")
    return values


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
