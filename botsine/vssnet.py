"""Where the vss resistors of the extracted sine shaper lie."""

import argparse
import json
import re
import sys
import tempfile
from pathlib import Path

from . import KITS, ROOT, BotsineError
from .layout.cell import RING, SPINE, TAP, TRACK
from .layout.placement import DUMMY
from .budget import commit
from .layout import LayoutError, build_layout
from .parasitics import ELEMENT, net, read_cells

GROUND = "vss"
RNODE = re.compile(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) \S+$')
PIECE = re.compile(r"^(label\d+x)(\w*)$")
# Regions in the order they claim a point, devices first.
DEVICE_KINDS = ("dummies", "trim units", "trim reference", "signal devices")
REGIONS = DEVICE_KINDS + ("guard ring", "tap strips", "straps", "shields", "tracks and spines", "between cells")
TRIM = "trim_dac"


def record_path(kit):
    return ROOT / "runs" / f"vss_{kit}.json"


def default_files(kit):
    """The netlist that signoff extract writes to build/vss/KIT, and Magic's resistance file beside it."""
    return (ROOT / "build" / "vss" / kit / "sine_shaper.spice",
            ROOT / "build" / "signoff" / f"botsine_{kit}.extract.sine_shaper" / "cells" / "sine_shaper" / "rc"
            / "flat.res.ext")


def read_nodes(path):
    """Position of every node of Magic's resistance file, in its internal units."""
    path = Path(path)
    if not path.is_file():
        raise BotsineError(f"{path} is missing")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("rnode"):
            continue
        match = RNODE.match(line)
        if not match:
            raise BotsineError(f"{path} line {number} is not an rnode line with a position: {line!r}")
        nodes[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if not nodes:
        raise BotsineError(f"{path} holds no rnode lines")
    return nodes


def ground_resistors(text):
    """Wire resistors with both ends on vss, as node pairs, and the extraction label of vss."""
    resistors, labels = [], set()
    for line in text.splitlines():
        match = ELEMENT.match(line)
        if not match or not match.group(1).startswith("Rw"):
            continue
        ends = (match.group(2), match.group(3))
        if all(net(end) == GROUND for end in ends):
            resistors.append(ends)
            for end in ends:
                if "__" in end:
                    match = PIECE.match(end.split("__", 1)[1])
                    labels.add(match.group(1) if match else end)
    if not resistors:
        raise BotsineError("the extracted netlist holds no vss resistors")
    if len(labels) != 1 or not PIECE.match(next(iter(labels))):
        raise BotsineError(f"the vss pieces carry no single extraction label: {', '.join(sorted(labels))}")
    return resistors, labels.pop()


def piece_name(node, label):
    """Magic's name of a node of the cells file (vss__label16xt12 is label16x.t12, vss is label16x)."""
    if node == GROUND:
        return label
    match = PIECE.match(node.split("__", 1)[1])
    if not match or match.group(1) != label:
        raise BotsineError(f"{node} is not a piece of {label}")
    return label + ("." + match.group(2) if match.group(2) else "")


def device_kind(cell, slot):
    if slot.device == DUMMY:
        return "dummies"
    if cell == TRIM and (slot.device.startswith("XMU") or slot.device == "XMD"):
        return "trim units"
    if cell == TRIM and slot.device == "XMR":
        return "trim reference"
    return "signal devices"


def regions(plans, placements, top):
    """Boxes of each region in the top cell's units, in the order of REGIONS."""
    found = {name: [] for name in REGIONS}
    offsets = {name: (x, y) for _, name, x, y in placements}
    for name, plan in plans.items():
        if name not in offsets:
            raise BotsineError(f"the top cell places no {name}")
        dx, dy = offsets[name]

        def shifted(box):
            return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

        # sort devices
        for item in plan.placed:
            found[device_kind(name, item.slot)].append(shifted(item.bbox))

        # mark tap diffusion of the ring and of the strips
        for layer, box in plan.paint:
            if layer != "psd":
                continue
            strip = box[3] - box[1] == TAP and RING < box[1] and box[3] < plan.height - RING
            kind = "tap strips" if strip else "guard ring"
            found[kind].append(shifted(box))
        found["guard ring"] += [shifted(box) for box in ((0, 0, RING, plan.height),
                                                         (plan.width - RING, 0, plan.width, plan.height),
                                                         (0, 0, plan.width, RING),
                                                         (0, plan.height - RING, plan.width, plan.height))]

        # mark straps and shields across the cell
        found["straps"] += [shifted((0, y1, plan.width, y2)) for y1, y2 in plan.straps]
        found["shields"] += [shifted((0, y - TRACK // 2, plan.width, y + TRACK // 2)) for y in plan.shield_pins]
        found["shields"] += [shifted((x - SPINE // 2, 0, x + SPINE // 2, plan.height)) for x in plan.shield_spines]
        found["tracks and spines"].append(shifted((0, 0, plan.width, plan.height)))
    found["between cells"].append((0, 0, top.width, top.height))
    return found


def region_of(point, found):
    x, y = point
    for name in REGIONS:
        if any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in found[name]):
            return name
    raise BotsineError(f"vss node at ({x}, {y}) lies outside the sine shaper")


def resistor_key(first, second):
    """Region of a resistor, or the pair of regions that it joins, in the order of REGIONS."""
    if first == second:
        return first
    return " / ".join(sorted((first, second), key=REGIONS.index))


def tally(resistors, label, nodes, found):
    """Vss resistors and vss nodes by region."""
    placed = {}
    for ends in resistors:
        for end in ends:
            name = piece_name(end, label)
            if name not in nodes:
                raise BotsineError(f"{end} ({name}) has no position in the resistance file")
            placed[end] = region_of(nodes[name], found)
    by_resistor, by_node = {}, {}
    for first, second in resistors:
        key = resistor_key(placed[first], placed[second])
        by_resistor[key] = by_resistor.get(key, 0) + 1
    for region in placed.values():
        by_node[region] = by_node.get(region, 0) + 1
    return by_resistor, by_node


def count(cells, resistance, plans, placements, top):
    resistors, label = ground_resistors(read_cells(cells))
    nodes = read_nodes(resistance)
    by_resistor, by_node = tally(resistors, label, nodes, regions(plans, placements, top))
    return {"resistors": len(resistors), "nodes": sum(by_node.values()), "by_resistor": by_resistor,
            "by_node": by_node}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.vssnet", description=__doc__)
    parser.add_argument("kit", choices=KITS)
    parser.add_argument("--cells", help="extracted netlist (default build/vss/KIT/sine_shaper.spice, from "
                                        "signoff extract signoff/botsine_KIT.toml sine_shaper --to build/vss/KIT)")
    parser.add_argument("--resistance", help="Magic's flat.res.ext of that extraction")
    parser.add_argument("--out", help="record to write (default runs/vss_KIT.json)")
    args = parser.parse_args(argv)
    cells, resistance = default_files(args.kit)
    cells, resistance = Path(args.cells or cells), Path(args.resistance or resistance)
    try:
        print(f"drawing the layout again to place the vss nodes of {cells}", flush=True)
        with tempfile.TemporaryDirectory() as scratch:
            result = build_layout(args.kit, out_dir=scratch, log=lambda text: None)
        figures = count(cells, resistance, result["plans"], result["placements"], result["top"])
    except (BotsineError, LayoutError) as error:
        print(f"botsine.vssnet: {error}", file=sys.stderr)
        return 2
    record = {"kit": args.kit, **figures, "commit": commit(),
              "command": f"python3 -m botsine.vssnet {args.kit}"}
    out = Path(args.out) if args.out else record_path(args.kit)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")
    print(f"{figures['resistors']} vss resistors on {figures['nodes']} node ends")
    for key, value in sorted(figures["by_resistor"].items(), key=lambda item: -item[1]):
        print(f"  {value:5d}  {key}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
