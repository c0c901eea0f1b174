"""Model checks of the SKY130 cells."""

import re

import pytest

from botsine import BotsineError
from botsine.kit import load_kit
from botsine.netlist import CELLS

import spice

CORNERS = ("tt", "ss", "ff")
SUPPLIES = ("vdd", "vss")
# nfet_01v8 has no bin below 0.36 um of width
BAD_CORNER = "tt"
BAD_SIZE = "W=0.3 L=0.15 nf=1"


def model_deck(blocks, corner_name):
    """Every cell placed once, with its bias pins fed iref and its other pins held at vout."""
    lines = [f"* model check of the {spice.KIT} cells at {corner_name}", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    paths = []
    for cell in CELLS:
        nodes = []
        for pin in spice.pins(blocks[cell]):
            node = pin if pin in SUPPLIES else f"{cell}_{pin}"
            if pin == "ibias":
                lines.append(f"I{node} vdd {node} {{iref}}")
            elif pin not in SUPPLIES:
                lines.append(f"V{node} {node} 0 {{vout}}")
            nodes.append(node)
        lines.append(f"x{cell} {' '.join(nodes)} {cell}")
        paths += spice.device_paths(blocks, cell, f"x{cell}")

    # print one quantity of every kit device
    probes = [spice.probe(path, model) for path, model in paths]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {name}" for name in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def load_cells(cells, corners, folder):
    """Run the model deck at each corner, and return the log and probes of each."""
    blocks = spice.subcircuits(cells)
    decks = {corner: model_deck(blocks, corner) for corner in corners}
    jobs = [(decks[corner][0], corner, folder / corner, cells) for corner in corners]
    logs = spice.run_all(jobs, check=False)
    return {corner: (log, decks[corner][1]) for corner, log in zip(corners, logs)}


def test_cells_load_at_every_corner(tmp_path):
    cells = spice.render_cells(tmp_path / "cells")

    # check that the cell files agree on shared subcircuits
    for name, copies in spice.subcircuit_copies(cells).items():
        assert all(copy == copies[0] for copy in copies), f"the cell files hold different copies of {name}"

    results = load_cells(cells, CORNERS, tmp_path)
    failures = []
    for corner, (log, probes) in results.items():
        found = spice.problems(log)
        print(f"{corner}: {len(probes)} kit devices, {len(found)} model errors")
        for line in found[:6]:
            print(f"  {line}")
        if found:
            failures.append(f"{corner}: {found[0]}")
            continue
        spice.printed(log, probes)
    assert not failures, "model errors:\n" + "\n".join(failures)


def test_bad_bin_is_caught(tmp_path):
    cells = spice.render_cells(tmp_path / "cells")

    # redraw M5 at a size that no bin covers
    path = cells / "sine_shaper.spice"
    text, count = re.subn(r"(?m)^(XM5(?: \S+){5}) .*$", rf"\1 {BAD_SIZE}", path.read_text())
    assert count == 1, f"{path} has no single XM5 line to resize"
    path.write_text(text)
    print(f"XM5 redrawn at {BAD_SIZE}, run at {BAD_CORNER}")

    log, _ = load_cells(cells, (BAD_CORNER,), tmp_path)[BAD_CORNER]
    found = spice.problems(log)
    for line in found[:6]:
        print(f"  {line}")
    assert found, "a size without a model went through the model check"
    assert any("xm5" in line.lower() for line in found), "the model error does not name XM5"


def test_unknown_kit_is_refused():
    with pytest.raises(BotsineError) as error:
        load_kit("nokit")
    message = str(error.value)
    print(f"load_kit('nokit'): {message}")
    assert "nokit" in message and "sky130" in message
