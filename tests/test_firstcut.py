"""First cut from the tables and the model."""

import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from types import SimpleNamespace

import pytest

from botsine import KITS, ROOT, BotsineError, firstcut
from botsine.firstcut import (PULSE_AREA_3SIGMA, WINDOW_MARGIN, Cut, Designer, buffer_pole_phase, first_cut,
                               least_spread, right_pair, ripple_limited_pair, second_stage_degeneration, to_toml,
                               widest_margin)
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
    assert all(f"ripple of {ripple:.2f} % of Idc exceeds the specification's 5 %" in text for text in found)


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
    assert all(f"{phase:+.2f} deg leaves less than half of the specification's 20 deg" in text for text in found)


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


def core(name, margin, amplitude=0.3):
    return SimpleNamespace(name=name, margin=margin, amplitude=amplitude)


@pytest.mark.parametrize("margins, taken", [((0.02, -0.01, 0.01), "a"), ((0.01, -0.01, 0.02), "c"),
                                            ((0.02, 0.01, 0.02), "a")],
                         ids=["widest first", "widest last", "tie"])
def test_widest_margin_without_a_core_that_fits(margins, taken):
    # every margin is short of the 30 mV that a 0.3 V swing wants
    cores = [core(name, margin) for name, margin in zip("abc", margins)]
    picked = widest_margin(iter(cores))
    print(f"margins {margins} V: took {picked.name}")
    assert picked.name == taken


@pytest.mark.parametrize("short, taken", [(0.0, "a"), (1e-4, "b")], ids=["at the limit", "just past"])
def test_widest_margin_takes_the_first_that_fits(short, taken):
    # the second core is wider and fits, so it is taken only when the first falls short
    cores = [core("a", WINDOW_MARGIN * 0.3 - short), core("b", 0.1)]
    picked = widest_margin(iter(cores))
    print(f"first core {short * 1e3:g} mV short of its spare: took {picked.name}")
    assert picked.name == taken


def test_widest_margin_without_a_drawable_core():
    assert widest_margin(iter([])) is None


@pytest.mark.parametrize("short, over", [(0.0, False), (1e-4, True)])
def test_headroom_limit(short, over, monkeypatch):
    real = firstcut.widest_margin

    # keep the picked core, with its margin set below the spare it wants
    def pick(cores):
        picked = real(cores)
        return dataclasses.replace(picked, margin=WINDOW_MARGIN * picked.amplitude - short)

    monkeypatch.setattr(firstcut, "widest_margin", pick)
    cut = first_cut("sky130")
    found = flagged(cut, "headroom bounds")
    margin = cut.figures["headroom_margin_v"]
    assert bool(found) is over
    assert all(f"the widest margin, {margin * 1e3:+.2f} mV against the {(margin + short) * 1e3:.2f} mV wanted"
               in text for text in found)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("above, over", [(0.0, False), (1e-4, True)])
def test_bias_voltage_limit(kit_name, above, over, monkeypatch):
    design = Designer(kit_name)
    tt = design.corners["tt"]
    limit = tt["vdd"] - 0.01
    monkeypatch.setattr(firstcut, "bias_voltage", lambda design, m34, m56: limit + above)
    cut = first_cut(kit_name)
    found = flagged(cut, "VB would sit")
    assert bool(found) is over
    assert all(f"VB would sit at {limit + above:.4f} V, above the {limit:.4f} V" in text for text in found)

    # VB is held at the limit either way
    assert cut.sizes["mixer"]["vb_res"] == design.resistor((tt["vdd"] - limit) / tt["params"]["iref"])


@pytest.mark.parametrize("fraction, over", [(0.9, False), (0.899, True)])
def test_bit_swing_limit(fraction, over, monkeypatch):
    real = firstcut.slave_stage

    # keep the slave's sizes, with its swing set to a fraction of the one wanted
    def slave(design, m34, switch_steering):
        stage = real(design, m34, switch_steering)
        return dict(stage, swing=fraction * stage["wanted"])

    monkeypatch.setattr(firstcut, "slave_stage", slave)
    found = flagged(first_cut("sky130"), "bit swing")
    assert bool(found) is over
    assert all(f"is {100 * fraction:.2f} % of the" in text and "below 90 %" in text for text in found)


# One unit is about 0.89 fF, a power of two, so that needed less present is exact.
FEMTO_UNIT = 2.0 ** -50


@pytest.mark.parametrize("present, over", [(10.99, False), (11.0, True), (11.01, True)])
def test_buffer_node_capacitance_limit(present, over, monkeypatch):
    needed = 10.0
    monkeypatch.setattr(firstcut, "node_capacitance",
                        lambda *args: (needed * FEMTO_UNIT, present * FEMTO_UNIT))
    found = flagged(first_cut("sky130"), "already carries")
    assert len(found) == (2 if over else 0)
    assert all(f"{100 * (present / needed - 1):.2f} % more than the {needed * FEMTO_UNIT * 1e15:.2f} fF"
               in text for text in found)


# With fs = 1/360 Hz, 360 fs is exactly 1, so a delay of twice a phase gives that phase exactly.
@pytest.mark.parametrize("phase, refused", [(0.0, True), (0.01, False), (84.99, False), (85.0, True),
                                            (85.01, True)])
def test_buffer_pole_phase_limits(phase, refused):
    fs = 1 / 360
    if refused:
        with pytest.raises(BotsineError, match=re.escape(f"cannot give the {2 * phase:.2f} deg")) as error:
            buffer_pole_phase(2 * phase, fs)
        print(error.value)
        assert "between 0 and 85 deg" in str(error.value)
    else:
        assert buffer_pole_phase(2 * phase, fs) == phase


def least_resistor(design):
    return design.resistance({"w": max(design.tables.resistor_widths()),
                              "l": design.kit["drawing"]["resistor_min_length_um"]})


# An ideal pair (gm without bound) at a gain of 1 gives a degeneration of exactly twice the load.
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("factor, refused", [(1.001, False), (0.999, True)], ids=["just inside", "just past"])
def test_second_stage_degeneration_limit(kit_name, factor, refused):
    design = Designer(kit_name)
    least = least_resistor(design)
    ohms = least / 2 * factor
    if refused:
        message = f"would be {least * factor:.2f} ohm, below the {least:.2f} ohm"
        with pytest.raises(BotsineError, match=re.escape(message)):
            second_stage_degeneration(design, ohms, 1.0, math.inf)
    else:
        resistor = second_stage_degeneration(design, ohms, 1.0, math.inf)
        print(f"{least * factor:.2f} ohm drawn as {resistor['w']} x {resistor['l']} um")
        assert design.resistance(resistor) == pytest.approx(least * factor, rel=2e-3)


def test_second_stage_degeneration_at_the_limit(monkeypatch):
    design = Designer("sky130")
    shortest = design.kit["drawing"]["resistor_min_length_um"]

    # 512 ohm per um and no end resistance, so that the least resistor is exactly 512 x shortest
    monkeypatch.setattr(design.tables, "resistor_fit", lambda corner, width: (512.0, 0.0))
    resistor = second_stage_degeneration(design, 256.0 * shortest, 1.0, math.inf)
    print(f"{512.0 * shortest:.2f} ohm drawn as {resistor['w']} x {resistor['l']} um")
    assert resistor["l"] == shortest


def test_second_stage_degeneration_at_the_least_resistor():
    failures = []
    for kit_name in KITS:
        design = Designer(kit_name)
        least = least_resistor(design)
        try:
            resistor = second_stage_degeneration(design, least / 2, 1.0, math.inf)
            print(f"{kit_name}: {least:.4f} ohm drawn as {resistor['w']} x {resistor['l']} um")
        except BotsineError as error:
            print(f"{kit_name}: {error}")
            failures.append(f"{kit_name}: {error}")
    assert not failures, "the least resistor that stage 2 allows is refused:\n" + "\n".join(failures)


@pytest.mark.parametrize("factor, refused", [(1.001, False), (1.0, False), (0.999, True)],
                         ids=["just inside", "at the limit", "just past"])
def test_resistor_shortest_length_limit(factor, refused, monkeypatch):
    design = Designer("sky130")
    shortest = design.kit["drawing"]["resistor_min_length_um"]

    # 512 ohm per um and no end resistance at every width, so that the shortest body is exactly 512 x shortest
    monkeypatch.setattr(design.tables, "resistor_fit", lambda corner, width: (512.0, 0.0))
    ohms = 512.0 * shortest * factor
    if refused:
        with pytest.raises(BotsineError, match=re.escape(f"{ohms:.2f} ohm is below the {512.0 * shortest:.2f} ohm")):
            design.resistor(ohms)
    else:
        resistor = design.resistor(ohms)
        print(f"{ohms:.2f} ohm drawn as {resistor['w']} x {resistor['l']} um")
        assert resistor["w"] == design.tables.resistor_widths()[1]


def test_resistor_draws_the_shortest_of_the_widest_width():
    failures = []
    for kit_name in KITS:
        design = Designer(kit_name)
        widest = max(design.tables.resistor_widths())
        shortest = design.kit["drawing"]["resistor_min_length_um"]
        ohms = design.resistance({"w": widest, "l": shortest})
        try:
            resistor = design.resistor(ohms)
        except BotsineError as error:
            print(f"{kit_name}: {error}")
            failures.append(f"{kit_name}: {error}")
            continue
        print(f"{kit_name}: {ohms:.4f} ohm drawn as {resistor['w']} x {resistor['l']} um")
        if resistor != {"w": widest, "l": shortest}:
            failures.append(f"{kit_name}: {ohms:.4f} ohm drawn as {resistor['w']} x {resistor['l']} um")
    assert not failures, "the shortest resistor of the widest width is refused:\n" + "\n".join(failures)


@pytest.mark.parametrize("factor, refused", [(1.001, False), (1.0011, True)], ids=["at the limit", "just past"])
def test_right_pair_spread_limit(factor, refused, monkeypatch):
    sigma = PULSE_AREA_3SIGMA / 3 * factor
    monkeypatch.setattr(firstcut.model, "pulse_area_sigma", lambda avt, abeta, gm_id, area: sigma)
    design = Designer("sky130")
    if refused:
        with pytest.raises(BotsineError, match=re.escape(f"within 0.1 % of 1 %; the least is {300 * sigma:.4f} %")):
            right_pair(design, Cut("sky130"))
    else:
        device, taken, _ = right_pair(design, Cut("sky130"))
        print(f"3 sigma {300 * sigma:.4f} %: took {device['w']}/{device['l']} um")
        assert taken == sigma
