"""The project's open items against what is built."""

import re
import tomllib

import pytest

from botsine import KITS, ROOT, budget, parity

# each project row, and what exists once its part is built
PARTS = {
    "model:equations": lambda: (ROOT / "botsine" / "model.py").is_file(),
    "model:cm_agreement": lambda: (ROOT / "tests" / "test_model_agreement.py").is_file(),
    "gmid:sky130": lambda: (ROOT / "data" / "gmid" / "sky130.csv").is_file(),
    "gmid:sg13g2": lambda: (ROOT / "data" / "gmid" / "sg13g2.csv").is_file(),
    "kit:sg13g2": lambda: all((ROOT / path).is_file() for path in (
        "kits/sg13g2.toml", "templates/sg13g2.spice.j2", "sizes/sg13g2.toml", "signoff/botsine_sg13g2.toml")),
    "bench:latch_delay": lambda: (ROOT / "templates" / "bench_latch_delay.spice.j2").is_file(),
    "layout:comparator_latch": lambda: bool(cell_layout("sky130", "comparator_latch")),
    "layout:assembly": lambda: (ROOT / "botsine" / "layout" / "assembly.py").is_file(),
    "circuit:depth_replica": lambda: "replica" in source("templates/sky130.spice.j2"),
    "simulate:spicelib": lambda: "spicelib" in source("botsine/simulate.py"),
    "layout:guard_ring_rule": lambda: (ROOT / "botsine" / "rules" / "guard_ring.py").is_file(),
    "fault:buffer_load_type": lambda: "buffer_load_type" in fault_names("sky130"),
    "optimiser:tpe": lambda: "TPESampler" in source("botsine/optimise.py"),
    "optimiser:nsga2": lambda: "NSGA2" in source("botsine/optimise.py"),
    "optimiser:rerun": lambda: (ROOT / "botsine" / "rerun.py").is_file(),
    "optimiser:reach_sky130": lambda: (ROOT / "runs" / "reach_sky130.json").is_file(),
    "optimiser:reach_sg13g2": lambda: (ROOT / "runs" / "reach_sg13g2.json").is_file(),
    "mc:sky130": lambda: (ROOT / "runs" / "mc_sky130.json").is_file(),
    "mc:sg13g2": lambda: (ROOT / "runs" / "mc_sg13g2.json").is_file(),
    "views:symbol": lambda: (ROOT / "symbols" / "sine_shaper.sym").is_file(),
    "views:verilog_a": lambda: (ROOT / "models" / "sine_dac.va").is_file(),
    "views:datasheet": lambda: (ROOT / "doc" / "datasheet_sky130.rst").is_file(),
    "study:crossings": lambda: make_target("crossings"),
    "study:clkd_target": lambda: (ROOT / "runs" / "clkd_target_sky130.csv").is_file(),
    "stretch:loop": lambda: (ROOT / "botsine" / "loop.py").is_file(),
    "doc:design_review": lambda: (ROOT / "doc" / "design_review.rst").is_file(),
    "release:sg13g2_layout": lambda: bool(cell_layout("sg13g2", "sine_shaper")),
    "release:feedback_dac": lambda: any(cell_layout(kit, "feedback_dac") for kit in KITS),
    "budget:extracted_shape_run": lambda: budget.within_cap(budget.read_record(budget.record_path("sky130"))),
    "parity:sky130": lambda: parity_holds("sky130"),
}


def parity_holds(kit):
    """Both records describe today's design and every row holds its bound."""
    for long in (False, True):
        header, rows, _ = parity.read_record(parity.record_path(kit, long))
        parity.check_rows(rows, *parity.expected_rows(long))
        if parity.stale(header, kit) or parity.missed(rows):
            return False
    return True


def config(kit):
    path = ROOT / "signoff" / f"botsine_{kit}.toml"
    if not path.is_file():
        return {}
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def cell_layout(kit, name):
    return next((cell.get("layout") for cell in config(kit).get("cell", []) if cell["name"] == name), "")


def fault_names(kit):
    return {fault.get("name") for fault in config(kit).get("fault", [])}


def source(path):
    path = ROOT / path
    return path.read_text() if path.is_file() else ""


def make_target(name):
    return re.search(rf"(?m)^{name}:", (ROOT / "Makefile").read_text()) is not None


def project_rows():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith("botsine:") and not key.startswith("botsine:miss:"):
            rows.append(key.removeprefix("botsine:"))
    return rows


def test_every_project_row_names_a_known_part():
    unknown = [row for row in project_rows() if row not in PARTS]
    assert not unknown, f"signoff/pending names parts that this test does not know: {unknown}"


@pytest.mark.parametrize("row", project_rows())
def test_listed_part_is_not_built_yet(row):
    print(f"checking botsine:{row}")
    assert not PARTS[row](), f"botsine:{row} is built, so its row must leave signoff/pending"
