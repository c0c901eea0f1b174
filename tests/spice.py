"""ngspice runs shared by the simulation tests."""

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from botsine import ROOT, BotsineError, measure
from botsine.kit import corner_table, load_kit
from botsine.netlist import CELLS, split_subcircuits, write_cells
from botsine.simulate import CELL_FILES, prepare, printed_values, run_deck

KIT = "sky130"
WORKERS = 2

# Kit devices are subcircuits, so each quantity is read from the element inside them.
PROBES = {
    "sky130_fd_pr__nfet_01v8": ("m", "msky130_fd_pr__nfet_01v8", "id"),
    "sky130_fd_pr__pfet_01v8": ("m", "msky130_fd_pr__pfet_01v8", "id"),
    "sky130_fd_pr__res_high_po": ("r", "rbody", "r"),
}


def require_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so this simulation test cannot run"


def corner(name):
    return corner_table(load_kit(KIT))[name]


def nmos_model():
    return load_kit(KIT)["devices"]["nmos"]


def render_cells(folder):
    """Cell netlists from the current sizes file."""
    folder = Path(folder)
    write_cells(KIT, folder)
    return folder


def subcircuit_copies(cells):
    """Every copy of each subcircuit, by name, over all rendered cell files."""
    copies = {}
    for cell in CELLS:
        path = Path(cells) / f"{cell}.spice"
        assert path.is_file(), f"{path} was not rendered"
        for name, text in split_subcircuits(path.read_text()).items():
            copies.setdefault(name, []).append(text)
    return copies


def subcircuits(cells):
    """Subcircuit blocks by name, from the cell files that the deck header includes."""
    blocks = {}
    for cell in CELL_FILES:
        blocks.update(split_subcircuits((Path(cells) / f"{cell}.spice").read_text()))
    return blocks


def instances(block):
    """(name, nodes, model, parameters) of each X line of a subcircuit block."""
    found = []
    for line in block.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        count = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        found.append((fields[0].lower(), fields[1:count - 1], fields[count - 1], fields[count:]))
    return found


def pins(block):
    return block.splitlines()[0].split()[2:]


def device_paths(blocks, cell, prefix):
    """Hierarchical path and kit model of every kit device below an instance of a cell."""
    paths = []
    for name, _, model, _ in instances(blocks[cell]):
        path = f"{prefix}.{name}"
        if model in blocks:
            paths += device_paths(blocks, model, path)
        else:
            assert model in PROBES, f"{cell} holds {name} of {model}, which these tests cannot probe"
            paths.append((path, model))
    return paths


def probe(path, model, quantity=None):
    """Vector name of a device quantity, for example the id of m.xdut.xmix.xm1."""
    kind, element, default = PROBES[model]
    return f"@{kind}.{path}.{element}[{quantity or default}]"


def simulate(deck_text, corner_name, folder, cells, check=True):
    """Run one deck at a corner in its own folder and return the ngspice log."""
    require_ngspice()
    path = prepare(deck_text, KIT, corner_name, folder, cells)
    try:
        run_deck(path)
    except BotsineError:
        if check:
            raise
    return (path.parent / "ngspice.log").read_text()


def run(deck_text, corner_name, folder, cells, check=True):
    print(f"ngspice {corner_name} in {folder}")
    return simulate(deck_text, corner_name, folder, cells, check)


def run_all(jobs, check=True):
    """Run (deck, corner, folder, cells) jobs, two at a time."""
    for _, corner_name, folder, _ in jobs:
        print(f"ngspice {corner_name} in {folder}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: simulate(*job, check=check), jobs))


def problems(log):
    """Fatal and Error lines of a log, each joined with its indented continuation."""
    found = []
    follows = False
    for line in log.splitlines():
        if "Fatal" in line or "Error" in line:
            found.append(line.strip())
            follows = True
        elif follows and line[:1].isspace() and line.strip():
            found[-1] += " " + line.strip()
        else:
            follows = False
    return found


def printed(log, names):
    """Values of the named vectors from the print lines of a log."""
    return printed_values(log, names, "ngspice log")


def with_control(deck, control):
    """A bench deck with its control block replaced."""
    text, count = re.subn(r"(?s)\.control.*?\.endc", lambda _: control, deck)
    assert count == 1, "the bench has no single control block"
    return text


def measure_bench(bench, corner_name, folder, kit_name=KIT):
    """Figures of a committed bench deck at a corner, run on the committed cells."""
    require_ngspice()
    deck = (ROOT / "benches" / kit_name / f"{bench}.spice").read_text()
    path = prepare(deck, kit_name, corner_name, folder)
    run_deck(path)
    fs = corner_table(load_kit(kit_name))[corner_name]["params"]["fs"]
    figures, _ = measure.measure(bench, path.parent / f"{bench}.dat", fs, measure.SETTLE, None)
    return figures
