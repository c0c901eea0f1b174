"""The Makefile's verdict and the kits that are not built yet."""

import os
import subprocess

import pytest

from botsine import ROOT, BotsineError
from botsine.benches import write_benches
from botsine.layout import LayoutError, build_layout
from botsine.netlist import write_cells

STAND_IN = """#!/bin/sh
echo "stand-in for signoff, printing a fixed verdict"
echo "{verdict}"
exit {status}
"""


@pytest.mark.parametrize("verdict, status, passes", [
    ("SIGNOFF PASS botsine_sky130: 9 passed", 0, True),
    ("SIGNOFF OPEN botsine_sky130 (not signed off): 6 passed; open: spec", 0, True),
    ("SIGNOFF PARTIAL botsine_sky130 (not signed off): 2 passed", 0, False),
    ("SIGNOFF FAIL", 1, False),
])
def test_make_signoff_accepts_only_pass_and_open(tmp_path, verdict, status, passes):
    tool = tmp_path / "signoff"
    tool.write_text(STAND_IN.format(verdict=verdict, status=status))
    tool.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tmp_path}{os.pathsep}{os.environ['PATH']}")

    # Take the build as done, so that only the verdict is judged.
    result = subprocess.run(["make", "--no-print-directory", "-o", "build", "signoff"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    print(f"{verdict}: make exit {result.returncode}")
    print(result.stdout[-600:], result.stderr[-600:])
    assert (result.returncode == 0) is passes
    assert result.stdout.rstrip().splitlines()[-1] == verdict or not passes


def test_sg13g2_cells_are_not_built_yet(tmp_path):
    with pytest.raises(BotsineError, match="not built yet"):
        write_cells("sg13g2", tmp_path / "cells")


def test_sg13g2_benches_are_not_built_yet(tmp_path):
    with pytest.raises(BotsineError, match="not built yet"):
        write_benches("sg13g2", tmp_path / "benches")
    assert not (tmp_path / "benches").exists()


def test_sg13g2_layout_is_not_built_yet(tmp_path):
    with pytest.raises(LayoutError, match="sg13g2 layout is not built yet"):
        build_layout("sg13g2", out_dir=tmp_path, log=print)
