"""Project runs against signoff's own."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from botsine import ROOT

import spice

BENCH = "shape"
CORNER = "tt"
TOLERANCE = 0.01
FIGURE = re.compile(rf"^{BENCH} {CORNER}: (.*)$", re.MULTILINE)


def signoff_figures(kit_name):
    """Figures that signoff sim prints for the bench at the corner, on the schematic and without mismatch."""
    assert shutil.which("signoff"), "signoff is not on PATH, so the runner cannot be compared with it"
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", f"signoff/botsine_{kit_name}.toml", BENCH, "--corner", CORNER, "--schematic",
               "--samples", "0"]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    match = FIGURE.search(result.stdout)
    assert match, f"signoff sim printed no {BENCH} figures:\n{result.stdout}\n{result.stderr}"
    figures = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        figures[name.strip()] = float(value)
    return figures


@pytest.mark.parametrize("kit_name", ["sky130"])
def test_project_run_reproduces_signoff(kit_name, tmp_path):
    expected = signoff_figures(kit_name)

    # run the committed deck and cells through the project's runner
    figures = spice.measure_bench(BENCH, CORNER, tmp_path / BENCH, kit_name)

    for name, value in expected.items():
        print(f"{name}: signoff {value:.6g}, project {figures[name]:.6g}")
        assert figures[name] == pytest.approx(value, abs=TOLERANCE), f"{name} differs from signoff's"
