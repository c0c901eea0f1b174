"""First cut from the tables and the model."""

import subprocess
import sys
import tomllib

import pytest

from botsine import KITS, ROOT, BotsineError
from botsine.firstcut import PULSE_AREA_3SIGMA, first_cut, to_toml
from botsine.netlist import write_cells

import test_models


@pytest.mark.parametrize("kit_name", KITS)
def test_first_cut_meets_its_own_targets(kit_name):
    cut = first_cut(kit_name)
    for line in cut.report:
        print(line)
    assert cut.figures["headroom_margin_v"] >= 0, "the first cut breaks a headroom bound at ss"
    assert cut.figures["predicted_area_3sigma_pct"] <= 100 * PULSE_AREA_3SIGMA * 1.001
    sizes = tomllib.loads(to_toml(cut.sizes, ["test"]))
    assert sizes == cut.sizes, "the sizes file does not read back as written"


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_first_cut_is_current(kit_name):
    path = ROOT / "sizes" / "first_cut" / f"{kit_name}.toml"
    assert path.is_file(), f"{path} is missing; make it with botsine size --first-cut --kit {kit_name}"
    with open(path, "rb") as handle:
        committed = tomllib.load(handle)
    print(f"{path} against a fresh first cut")
    assert committed == first_cut(kit_name).sizes


def test_first_cut_loads_at_every_corner(tmp_path):
    # Only SKY130 has a cell template, so only its first cut can be rendered.
    write_cells("sky130", tmp_path / "cells", ROOT / "sizes" / "first_cut" / "sky130.toml")
    results = test_models.load_cells(tmp_path / "cells", test_models.CORNERS, tmp_path)
    failures = []
    for corner, (log, probes) in results.items():
        found = test_models.spice.problems(log)
        print(f"{corner}: {len(probes)} kit devices, {len(found)} model errors")
        if found:
            failures.append(f"{corner}: {found[0]}")
    assert not failures, "model errors:\n" + "\n".join(failures)


def test_unknown_kit_is_refused_on_the_command_line():
    result = subprocess.run([sys.executable, "-m", "botsine.cli", "size", "--first-cut", "--kit", "nokit"],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr


def test_size_without_first_cut_says_what_is_missing():
    result = subprocess.run([sys.executable, "-m", "botsine.cli", "size", "--kit", "sky130"],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    assert result.returncode == 2 and "optimiser" in result.stderr


def test_missing_tables_fail(tmp_path):
    with pytest.raises(BotsineError, match="missing"):
        from botsine.gmid import Tables
        Tables("sky130", gmid_path=tmp_path / "none.csv")


@pytest.mark.parametrize("favoured", [0.5, 2.0])
def test_right_pair_takes_the_least_area(favoured, monkeypatch):
    from botsine.firstcut import Cut, Designer, right_pair

    design = Designer("sky130")
    real = design.tables.pelgrom

    # make one length match three times better than the table says, so that it needs the least area
    def pelgrom(device, length):
        avt, abeta = real(device, length)
        return (avt / 3, abeta / 3) if length == favoured else (avt, abeta)

    monkeypatch.setattr(design.tables, "pelgrom", pelgrom)
    device, sigma, _ = right_pair(design, Cut("sky130"))
    print(f"favoured L = {favoured} um: chose {device['w']}/{device['l']} um, 3 sigma {300 * sigma:.2f} %")
    assert device["l"] == favoured
