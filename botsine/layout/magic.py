"""Magic scripts and batch runs."""

import os
import shutil
import subprocess
from pathlib import Path

from . import LayoutError
from .devices import microns

TIMEOUT_S = 90
DONE = "BOTSINE-DONE"
FAILED = "BOTSINE-ERROR"
# Magic warns of these on every start; anything else on stderr is an error.
BENIGN = ("WARNING: RLIMIT_NOFILE", "Warning:  snap setting is also changing units",
          "and may be removed in the future", "change units before setting snap")


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; it must hold sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"Magic startup file {path} is missing")
    return path


def find_magic():
    path = shutil.which("magic")
    if path is None:
        raise LayoutError("magic is not on PATH; the layout needs Magic 8.3")
    return path


def guarded(body):
    """Wrap a script so that any Tcl error is reported and Magic still exits."""
    return "\n".join([
        "if {[catch {",
        *body,
        f'}} message]}} {{ puts "{FAILED}: $message" }} else {{ puts "{DONE}" }}',
        "quit -noprompt",
        "",
    ])


def box(area):
    return "box values " + " ".join(microns(value) for value in area)


def shapes(cell):
    lines = []
    for layer, area in cell.paint:
        lines += [box(area), f"paint {layer}"]
    for text, layer, area, port in cell.labels:
        lines += [box(area), f"label {text} c {layer}"]
        if port:
            lines.append("port make")
    return lines


def cell_script(cell):
    variants = sorted({placed.slot.variant for placed in cell.placed}, key=lambda v: v.key)
    lines = [f"cellname create {cell.name}", f"load {cell.name}", "box values 0 0 0 0"]

    # generate devices
    for variant in variants:
        lines.append(f"set device({variant.key}) "
                     f"[magic::gencell_makecell sky130::{variant.generator} {variant.parameters()}]")

    # place devices
    for placed in cell.placed:
        lines += [f"getcell $device({placed.slot.variant.key}) child 0 0 parent "
                  f"{microns(placed.x)} {microns(placed.y)}",
                  f"identify {placed.slot.name}"]

    lines += shapes(cell)
    saved = " ".join(f"$device({variant.key})" for variant in variants)
    lines.append(f"writeall force {cell.name} {saved}")
    return guarded(lines)


def top_script(top, subcells):
    lines = [f"cellname create {top.name}", f"load {top.name}", "box values 0 0 0 0"]
    for instance, name, x, y in subcells:
        lines += [f"getcell {name} child 0 0 parent {microns(x)} {microns(y)}",
                  f"identify {instance}"]
    lines += shapes(top)
    lines += [f"save {top.name}", f"gds write {top.name}", f"lef write {top.name}"]
    return guarded(lines)


def run(script, folder, log_name):
    """Run one script in Magic's batch mode inside `folder`; raise on any error."""
    command = [find_magic(), "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic did not finish {script.name} in {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    complaints = [line for line in result.stderr.splitlines()
                  if line.strip() and not line.startswith(BENIGN)]
    errors = [line[len(FAILED) + 2:] for line in result.stdout.splitlines() if line.startswith(FAILED)]
    if not errors and complaints:
        errors = complaints
    if errors or DONE not in result.stdout or result.returncode != 0:
        reason = errors[0] if errors else f"exit status {result.returncode}, no end mark"
        raise LayoutError(f"Magic failed on {script.name}: {reason} (log {Path(folder) / log_name})")
    return output
