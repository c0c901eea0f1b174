"""Kit device variants and their drawn footprints."""

from dataclasses import dataclass
from pathlib import Path

from . import LayoutError
from ..kit import load_kit
from .circuit import NMOS, PMOS, resistor_generator

# Internal database units of 0.005 um, the manufacturing grid.
GRID_UM = 0.005
STAGGER_BELOW_UM = load_kit("sky130")["drawing"]["stagger_below_um"]


def units(value_um):
    return round(value_um / GRID_UM)


def microns(value):
    return f"{value * GRID_UM:.3f}um"


def figure(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


@dataclass(frozen=True)
class Variant:
    """One set of generator parameters; every placed copy shares its cell."""

    generator: str
    w: float
    l: float
    nf: int = 1

    @property
    def kind(self):
        return {NMOS: "mos", PMOS: "pmos"}.get(self.generator, "res")

    @property
    def key(self):
        text = f"{self.generator}_w{figure(self.w)}_l{figure(self.l)}_nf{self.nf}"
        return text.replace(".", "p")

    def parameters(self):
        if self.kind == "mos":
            return (f"w {figure(self.w)} l {figure(self.l)} nf {self.nf} m 1 guard 0 "
                    "topc 0 botc 1 full_metal 1")
        # The n-tap guard takes metal1 on its right side only, where no stub crosses it.
        if self.kind == "pmos":
            return (f"w {figure(self.w)} l {figure(self.l)} nf {self.nf} m 1 guard 1 glc 1 grc 1 gtc 1 gbc 1 "
                    "viagl 0 viagr 100 viagt 0 viagb 0 topc 0 botc 1 full_metal 1")
        return f"w {figure(self.w)} l {figure(self.l)} m 1 nx 1 guard 0 full_metal 1"


def mos_variant(device, fingers=None):
    """Variant of a transistor drawn as `fingers` fingers (default: its own nf)."""
    fingers = fingers or device.nf
    return Variant(device.model, device.w / fingers, device.l, fingers)


def resistor_variant(device):
    return Variant(resistor_generator(device), device.w, device.l)


@dataclass
class Footprint:
    """Bounding box and metal1 terminals of a generated device, in grid units.

    `abut` is the overlap at which two guarded PMOS share one side of their
    n-tap rings, and so one n-well.
    """

    bbox: tuple
    up: list
    down: list
    abut: int = 0


def read_mag(path):
    """Rectangles of a .mag file by layer, in grid units."""
    scale = 2
    layers = {}
    layer = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("magscale"):
            numerator, denominator = (int(part) for part in line.split()[1:3])
            scale = 2 * numerator // denominator
        elif line.startswith("<<"):
            layer = line.strip("<> ")
        elif line.startswith("rect") and layer:
            box = tuple(int(part) * scale for part in line.split()[1:5])
            layers.setdefault(layer, []).append(box)
    return layers


def touching(first, second):
    return (first[0] <= second[2] and second[0] <= first[2]
            and first[1] <= second[3] and second[1] <= first[3])


def merge(boxes):
    """Bounding boxes of the connected groups of rectangles."""
    groups = []
    for box in boxes:
        joined = [group for group in groups if any(touching(box, other) for other in group)]
        merged = [box]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return sorted((min(b[0] for b in group), min(b[1] for b in group),
                   max(b[2] for b in group), max(b[3] for b in group)) for group in groups)


def footprint_from_layers(variant, layers):
    drawn = [box for name, boxes in layers.items()
             if name not in ("checkpaint", "labels", "properties") for box in boxes]
    if not drawn:
        raise LayoutError(f"the generator drew nothing for {variant.key}")
    bbox = (min(b[0] for b in drawn), min(b[1] for b in drawn),
            max(b[2] for b in drawn), max(b[3] for b in drawn))
    metal = merge(layers.get("metal1", []))

    # split resistor heads
    if variant.kind == "res":
        top = [box for box in metal if box[1] > 0]
        bottom = [box for box in metal if box[3] < 0]
        if len(top) != 1 or len(bottom) != 1:
            raise LayoutError(f"{variant.key}: expected one metal1 head at each end")
        return Footprint(bbox, [(top[0], "a")], [(bottom[0], "b")])

    # take the n-tap guard's metal as the body pad
    body, abut = [], 0
    if variant.kind == "pmos":
        ring = layers.get("nsubdiff", [])
        if not ring:
            raise LayoutError(f"{variant.key}: the PMOS has no n-tap guard")
        body = [box for box in metal if any(touching(box, tap) for tap in ring)]
        if len(body) != 1:
            raise LayoutError(f"{variant.key}: expected metal1 on one side of the n-tap guard, found {len(body)}")
        metal = [box for box in metal if box not in body]
        left = min(box[0] for box in ring)
        side = min(box[2] for box in ring if box[0] == left) - left
        abut = 2 * (left - bbox[0]) + side
        if max(box[2] for box in ring) - bbox[2] != bbox[0] - left:
            raise LayoutError(f"{variant.key}: the n-tap guard is not centred in the cell")

    # split diffusion columns from gate pads
    prefix = "p" if variant.kind == "pmos" else "n"
    diffusion = [box for name in (f"{prefix}diff", f"{prefix}diffc", f"{prefix}mos") for box in layers.get(name, [])]
    low = min(box[1] for box in diffusion)
    high = max(box[3] for box in diffusion)
    columns = [box for box in metal if low <= (box[1] + box[3]) / 2 <= high]
    gates = [box for box in metal if box[3] < low]
    if len(columns) != variant.nf + 1 or len(gates) != variant.nf:
        raise LayoutError(f"{variant.key}: found {len(columns)} diffusion columns and "
                          f"{len(gates)} gate contacts for nf={variant.nf}")
    roles = ["d" if index % 2 == 0 else "s" for index in range(len(columns))]
    return Footprint(bbox, list(zip(columns, roles)) + [(box, "b") for box in body], [(gate, "g") for gate in gates],
                     abut)


def calibration_script(variants, folder):
    lines = [
        "if {[catch {",
        "cellname create botsine_calibration",
        "load botsine_calibration",
        "box values 0 0 0 0",
    ]
    for variant in variants:
        lines += [
            f"set name [magic::gencell_makecell sky130::{variant.generator} {variant.parameters()}]",
            "load $name",
            f"save {folder}/{variant.key}",
            "load botsine_calibration",
        ]
    lines += [
        '} message]} { puts "BOTSINE-ERROR: $message" } else { puts "BOTSINE-DONE" }',
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def read_footprints(variants, folder):
    footprints = {}
    for variant in variants:
        path = Path(folder) / f"{variant.key}.mag"
        if not path.is_file():
            raise LayoutError(f"Magic wrote no footprint {path}")
        footprints[variant] = footprint_from_layers(variant, read_mag(path))
    return footprints
