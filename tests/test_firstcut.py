"""First cut from the tables and the model."""

import subprocess
import sys
import tomllib

import pytest

from botsine import KITS, ROOT, BotsineError, firstcut
from botsine.firstcut import PULSE_AREA_3SIGMA, Designer, first_cut, least_spread, ripple_limited_pair, to_toml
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


def flagged(cut, words):
    found = [text for text in cut.violations if words in text]
    print("\n".join(found) or f"no violation names the {words}")
    return found


@pytest.mark.parametrize("ripple, over", [(5.0, False), (5.01, True)])
def test_ripple_limit(ripple, over, monkeypatch):
    monkeypatch.setattr(firstcut, "ripple_pct", lambda fs, tau1, tau2: ripple)
    found = flagged(first_cut("sky130"), "common-mode ripple")
    assert bool(found) is over
    assert all("exceeds the specification's 5 %" in text for text in found)


@pytest.mark.parametrize("supply, over", [(3e-3, False), (3.01e-3, True)])
def test_supply_limit(supply, over, monkeypatch):
    monkeypatch.setattr(firstcut, "supply_current", lambda iref, buffer, latch: supply)
    cut = first_cut("sky130")
    found = flagged(cut, "supply estimate")
    assert cut.figures["predicted_supply_ma"] == pytest.approx(supply * 1e3)
    assert bool(found) is over
    assert all(f"{supply * 1e3:.2f} mA exceeds the specification's 3 mA" in text for text in found)


@pytest.mark.parametrize("phase, over", [(10.0, False), (-10.0, False), (10.01, True), (-10.01, True)])
def test_phase_limit(phase, over, monkeypatch):
    real = firstcut.estimate_delays

    # keep the delays of the sizing, with the envelope phase set
    def delays(design, sizes, corner_name="tt"):
        return dict(real(design, sizes, corner_name), phase_deg=phase)

    monkeypatch.setattr(firstcut, "estimate_delays", delays)
    cut = first_cut("sky130")
    found = flagged(cut, "envelope phase")
    assert cut.figures["predicted_phase_deg"] == phase
    assert bool(found) is over
    assert all(f"{phase:+.1f} deg leaves less than half of the specification's 20 deg" in text for text in found)


@pytest.mark.parametrize("sigmas", [(0.01, 0.03, 0.02), (0.02, 0.03, 0.01)], ids=["least first", "least last"])
def test_least_spread_takes_the_least_sigma(sigmas):
    devices = [{"w": width, "l": 1.0, "nf": 1} for width in (10.0, 20.0, 30.0)]
    spread = dict(zip((device["w"] for device in devices), sigmas))
    device, sigma = least_spread([(device, 1.0) for device in devices], 5.0, lambda device: spread[device["w"]])
    print(f"sigmas {sigmas}: took W = {device['w']} um at {sigma}")
    assert sigma == min(sigmas) and spread[device["w"]] == sigma


def test_least_spread_without_a_candidate_within_the_limit():
    assert least_spread([({"w": 10.0, "l": 1.0, "nf": 1}, 5.01)], 5.0, lambda device: 0.01) is None


@pytest.mark.parametrize("ripple, taken", [(5.0, 200.0), (5.01, 20.0)])
def test_ripple_limited_pair_at_the_limit(ripple, taken, monkeypatch):
    design = Designer("sky130")
    length = design.kit["sweep"]["lengths_um"][-1]
    narrow, wide = (design.device(width, length) for width in (20.0, 200.0))

    # the wide pair has the smaller spread and sits at the ripple under test
    monkeypatch.setattr(firstcut, "pair_candidates", lambda design, m12, tau1, fs: [(narrow, 1.0), (wide, ripple)])
    device, sigma = ripple_limited_pair(design, None, None, None)
    print(f"wide pair at {ripple} %: took {device['w']}/{device['l']} um, 3 sigma {300 * sigma:.2f} %")
    assert device["w"] == taken
