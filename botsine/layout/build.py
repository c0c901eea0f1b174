"""Sine shaper layout from the cell netlists."""

import time
from pathlib import Path

from .. import KITS, ROOT
from ..kit import load_kit, load_sizes
from ..netlist import check_sizes
from . import LayoutError, magic
from .cell import RING, STRAP_INSET, TRACK, CellLayout, plan_cell
from .circuit import (buffer_stages, buffer_terminals, check_devices, mixer_terminals, read_netlist,
                      trim_terminals)
from .devices import GRID_UM, calibration_script, read_footprints
from .placement import DUMMY, NEUTRAL, QUAD, QUAD_ROWS, buffer_rows, mixer_rows, trim_rows

KIT = "sky130"
TOP = "sine_shaper"
MIXER = "sine_mixer"
BUFFER = "delay_buffer"
TRIM = "trim_dac"
CELL_GAP = 400  # 2 um between the guard rings

# Pin tracks shared by both cells, top to bottom. Nets that never leave
# one cell for the other share a slot, one in each cell. An empty slot is a
# vss shield, drawn in each cell that has pins below it.
SHIELD = ()
PIN_SLOTS = (("vss",), ("vdd",), ("ibias",), SHIELD,
             ("clkp", "bitp"), ("clkn", "bitn"), SHIELD, ("outp",), ("outn",),
             ("trim0",), ("trim1",), ("trim2",), ("trim3",), ("trim4",), ("trim5",))
# The delayed clock takes no pin slot. Each cell runs its CLKD track straight
# out of the side that faces the other cell, and metal3 joins the two across
# the gap, which keeps the wiring on CLKD short.
DELAYED = ("clkdp", "clkdn")
JOG = 100  # 0.5 um from the buffer's ring to the first metal3 jog
JOG_PITCH = 200
# via2 as Magic draws it (cut and enclosure), metal2 longer along the track for
# the rule's wider enclosure on two sides
VIA2 = 56
VIA2_M2 = 92
VIA2_M3 = 80
JOG_WIDTH = 60
METAL2_SPACE = 28
# Bit-stream nets, fenced by vss tracks and spines. A bit net beside one net
# of the delayed clock or output pair couples its edges into that side only,
# which offset the pulse areas by about 1.5 % after extraction.
SHIELDED = ("bitp", "bitn", "clkdp", "clkdn")


def subcircuit(path, name):
    circuits = read_netlist(path)
    if name not in circuits:
        raise LayoutError(f"{path} has no subcircuit {name}")
    return circuits[name]


def check_stages(sizes, buffer, stages):
    """Refuse a netlist rendered from other sizes than the sizes file's."""
    expected = len(sizes.get("buffer", {}).get("stage", [])) or stages
    if expected != stages:
        raise LayoutError(f"{buffer} has {stages} stages but the sizes file has {expected}; "
                          "run 'make cells' first")


def instance_nets(top, instance, ports):
    if instance not in top.devices:
        raise LayoutError(f"{top.name} has no instance {instance}")
    nets = top.devices[instance].nodes
    if len(nets) != len(ports):
        raise LayoutError(f"{top.name}: {instance} has {len(nets)} nets for {len(ports)} ports")
    return dict(zip(ports, nets))


def cell_slots(nets):
    """Slot index of each cell port, from the top-level net it is wired to."""
    index = {net: position for position, names in enumerate(PIN_SLOTS) for net in names}
    unknown = [net for net in nets.values() if net not in index]
    if unknown:
        raise LayoutError(f"no pin slot for the top-level net {', '.join(unknown)}")
    return {port: index[net] for port, net in nets.items()}


def cell_shields(slots):
    """Shield slots above the cell's lowest pin."""
    last = max(slots.values())
    return [position for position, names in enumerate(PIN_SLOTS) if names == SHIELD and position < last]


def pin_sides(nets, other_nets, inner_side, outer_nets=None):
    """Edge that each port's pin track runs to: towards the other cell for a
    shared net, the outer edge for a net of this cell alone. A net shared with
    the cell beyond the outer edge too (`outer_nets`) crosses the whole cell,
    and so does vss, to reach the ring on both sides."""
    outer_side = "left" if inner_side == "right" else "right"
    shared = set(other_nets.values())
    beyond = set((outer_nets or {}).values())
    sides = {}
    for port, net in nets.items():
        if net == "vss" or net in DELAYED or (net in shared and net in beyond):
            continue
        sides[port] = inner_side if net in shared else outer_side
    return sides


def plan_child(subcircuit, rows, footprints, nets, other_nets, side, outer_nets=None, even_rows=()):
    """Plan one child cell on the shared pin slots; `side` faces the other cell and takes the tail strap."""
    slots = cell_slots({port: net for port, net in nets.items() if net not in DELAYED})
    shielded = [port for port, net in nets.items() if net in SHIELDED]
    return plan_cell(subcircuit.name, subcircuit.ports, rows, footprints, slots,
                     straps=tail_rows(rows), strap_side=side,
                     shields=cell_shields(slots), shielded=shielded,
                     pin_sides=pin_sides(nets, other_nets, side, outer_nets),
                     side_pins={port: side for port, net in nets.items() if net in DELAYED},
                     even_rows=even_rows)


def plan_top(top, buffer, mixer, buffer_nets, mixer_nets, trim=None, trim_nets=None):
    """Buffer on the left, mixer right of it and the trim DAC on the right, tops aligned so the pin tracks line up."""
    shaper = CellLayout(TOP, top.ports)
    children = [(buffer, buffer_nets, "xbuf"), (mixer, mixer_nets, "xmix")]
    if trim is not None:
        children.append((trim, trim_nets, "xtrim"))
    height = max(cell.height for cell, _, _ in children)
    lefts, x = [], 0
    for cell, _, _ in children:
        lefts.append(x)
        x += cell.width + CELL_GAP
    mixer_x = lefts[1]
    shaper.width, shaper.height = x - CELL_GAP, height
    placements = [(instance, cell.name, left, height - cell.height)
                  for (cell, _, instance), left in zip(children, lefts)]

    # join the tail straps across the gap
    # The metal1 spans only the straps' heights. Run along the whole rings,
    # it joined every vss track into one sheet and doubled the vss resistors.
    straps = [(y1 + height - cell.height, y2 + height - cell.height)
              for cell in (buffer, mixer) for y1, y2 in cell.straps]
    if straps:
        shaper.box("metal1", buffer.width - RING, min(y1 for y1, _ in straps),
                   mixer_x + RING, max(y2 for _, y2 in straps))

    # collect pins by top-level net, left to right
    pins = {}
    for (cell, nets, _), x in zip(children, lefts):
        for port, net in nets.items():
            y = cell.pins[port] + height - cell.height
            pins.setdefault(net, []).append((cell.name, x, cell.width, y))

    # join the delayed clock with metal3 jogs in the gap, and refuse metal2 pieces that come too close
    areas, ends, jogs = {}, {}, []
    for net in DELAYED:
        places = {place[0]: place[3] for place in pins.pop(net, [])}
        if set(places) != {BUFFER, MIXER}:
            raise LayoutError(f"{net} does not leave both cells")
        ends[net] = (places[BUFFER], places[MIXER])
    for index, net in enumerate(sorted(DELAYED, key=lambda net: ends[net][0])):
        pieces = draw_jog(shaper, buffer.width + JOG + index * JOG_PITCH, *ends[net],
                          buffer.width - RING, mixer_x + RING)
        close = [area for area in jogs for piece in pieces if near(area, piece, METAL2_SPACE)]
        if close:
            raise LayoutError(f"the metal2 of the {net} jog comes too close to the other CLKD net's")
        jogs += pieces
        areas[net] = pieces[-1]

    # carry each strap's metal2 over the gap, with via1 down to the metal1, where no jog runs
    for y1, y2 in straps:
        if any(y1 - TRACK < area[3] and area[1] < y2 + TRACK for area in jogs):
            continue
        shaper.box("metal2", buffer.width, y1, mixer_x, y2)
        shaper.box("via1", buffer.width + STRAP_INSET, y1 + STRAP_INSET,
                   mixer_x - STRAP_INSET, y2 - STRAP_INSET)

    # bridge the shared nets, label the rest at their cell's outer edge
    for net, places in pins.items():
        y = places[0][3]
        if len({place[3] for place in places}) != 1:
            raise LayoutError(f"the pins of {net} do not line up")
        bridges = [(left[1] + left[2] - RING, y - TRACK // 2, right[1] + RING, y + TRACK // 2)
                   for left, right in zip(places, places[1:])]
        for area in bridges:
            shaper.box("metal2", *area)
        if bridges:
            area = bridges[0]
        elif places[0][1] == 0:
            area = (0, y - TRACK // 2, RING, y + TRACK // 2)
        else:
            right = places[0][1] + places[0][2]
            area = (right - RING, y - TRACK // 2, right, y + TRACK // 2)
        areas[net] = area
        shaper.pins[net] = y

    # label ports, then the delayed clock
    for net in top.ports:
        shaper.box("metal2", *areas[net])
        shaper.labels.append((net, "metal2", areas[net], True))
    for net in ("clkdp", "clkdn"):
        shaper.labels.append((net, "metal2", areas[net], False))
    return shaper, placements


def near(first, second, space):
    """True where two boxes overlap or lie closer than `space`."""
    return (first[0] < second[2] + space and second[0] < first[2] + space
            and first[1] < second[3] + space and second[1] < first[3] + space)


def draw_jog(shaper, x, left_y, right_y, left, right):
    """Metal2 from `left` to x at left_y, metal3 up or down to right_y, metal2 on to `right`.

    Returns the two metal2 pieces, the right-hand one last.
    """
    for y in (left_y, right_y):
        shaper.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        shaper.box("metal3", x - VIA2_M3 // 2, y - VIA2_M3 // 2, x + VIA2_M3 // 2, y + VIA2_M3 // 2)
    shaper.box("metal3", x - JOG_WIDTH // 2, min(left_y, right_y), x + JOG_WIDTH // 2, max(left_y, right_y))
    pad = VIA2_M2 // 2
    pieces = [(left, left_y - TRACK // 2, x + pad, left_y + TRACK // 2),
              (x - pad, right_y - TRACK // 2, right, right_y + TRACK // 2)]
    for area in pieces:
        shaper.box("metal2", *area)
    return pieces


def tail_rows(rows):
    return {row.name for row in rows if row.name.startswith("tails")}


def array_rows(rows):
    return tuple(row.name for row in rows if row.name.startswith("array"))


def clean(folder):
    for pattern in ("*.mag", "*.gds", "*.lef", "*.tcl", "*.log", "footprints/*.mag"):
        for path in folder.glob(pattern):
            path.unlink()


def build_layout(kit, out_dir=None, cells_dir=None, sizes_path=None, log=print):
    started = time.monotonic()
    if kit not in KITS:
        raise LayoutError(f"unknown kit {kit!r}; this project serves {', '.join(KITS)}")
    if kit != KIT:
        raise LayoutError(f"the layout writer draws {KIT} only; the {kit} layout is not built yet")
    cells = Path(cells_dir) if cells_dir else ROOT / "cells" / kit
    folder = Path(out_dir) if out_dir else ROOT / "build" / "layout" / kit
    sizes = load_sizes(kit, sizes_path)
    check_sizes(load_kit(kit), sizes, sizes_path or f"sizes/{kit}.toml")

    # read netlists
    buffer = subcircuit(cells / f"{BUFFER}.spice", BUFFER)
    mixer = subcircuit(cells / f"{MIXER}.spice", MIXER)
    trim = subcircuit(cells / f"{TRIM}.spice", TRIM)
    top = subcircuit(cells / f"{TOP}.spice", TOP)
    stages = buffer_stages(buffer)
    check_stages(sizes, buffer.name, stages)
    log(f"layout: read {len(buffer.devices)} devices of {BUFFER} ({stages} stages), "
        f"{len(mixer.devices)} of {MIXER} and {len(trim.devices)} of {TRIM}")
    notes = (check_devices(buffer, buffer_terminals(stages)) + check_devices(mixer, mixer_terminals())
             + check_devices(trim, trim_terminals()))
    for note in notes:
        log(f"layout: note: {note}")

    # arrange rows
    rows = {BUFFER: buffer_rows(buffer, stages), MIXER: mixer_rows(mixer), TRIM: trim_rows(trim)}
    variants = sorted({slot.variant for cell_rows in rows.values() for row in cell_rows
                       for slot in row.slots}, key=lambda variant: variant.key)

    # measure the generated devices
    magic.find_magic()
    magic.rcfile()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "footprints").mkdir(exist_ok=True)
    clean(folder)
    script = folder / "footprints.tcl"
    script.write_text(calibration_script(variants, "footprints"))
    log(f"layout: generating {len(variants)} device variants in Magic")
    magic.run(script, folder, "footprints.log")
    footprints = read_footprints(variants, folder / "footprints")

    # plan cells
    buffer_nets = instance_nets(top, "xbuf", buffer.ports)
    mixer_nets = instance_nets(top, "xmix", mixer.ports)
    trim_nets = instance_nets(top, "xtrim", trim.ports)
    plans = {
        BUFFER: plan_child(buffer, rows[BUFFER], footprints, buffer_nets, mixer_nets, side="right"),
        MIXER: plan_child(mixer, rows[MIXER], footprints, mixer_nets, buffer_nets, side="left",
                          outer_nets=trim_nets),
        TRIM: plan_child(trim, rows[TRIM], footprints, trim_nets, mixer_nets, side="left",
                         even_rows=array_rows(rows[TRIM])),
    }
    shaper, placements = plan_top(top, plans[BUFFER], plans[MIXER], buffer_nets, mixer_nets,
                                  plans[TRIM], trim_nets)
    centre, points = plans[MIXER].centroids(QUAD_ROWS)
    worst = max(max(abs(x - centre[0]), abs(y - centre[1])) for device, (x, y) in points.items()
                if device in QUAD + NEUTRAL)
    log(f"layout: quad centroids within {worst * GRID_UM:.4f} um of the quad centre")
    centre, points = plans[TRIM].centroids(array_rows(rows[TRIM]))
    worst = max(max(abs(x - centre[0]), abs(y - centre[1])) for device, (x, y) in points.items()
                if device != DUMMY)
    log(f"layout: trim unit centroids within {worst * GRID_UM:.4f} um of the array centre")

    # write and run scripts
    for name, plan in plans.items():
        script = folder / f"{name}.tcl"
        script.write_text(magic.cell_script(plan))
        log(f"layout: drawing {name} ({len(plan.placed)} devices, "
            f"{plan.width * GRID_UM:.2f} x {plan.height * GRID_UM:.2f} um)")
        magic.run(script, folder, f"{name}.log")
    script = folder / f"{TOP}.tcl"
    script.write_text(magic.top_script(shaper, placements))
    log(f"layout: drawing {TOP} and writing GDS and LEF")
    magic.run(script, folder, f"{TOP}.log")

    # check outputs
    outputs = [folder / f"{name}.mag" for name in (MIXER, BUFFER, TRIM, TOP)]
    outputs += [folder / f"{TOP}.gds", folder / f"{TOP}.lef"]
    missing = [str(path) for path in outputs if not path.is_file()]
    if missing:
        raise LayoutError(f"Magic did not write {', '.join(missing)}")

    # name the generator in the abstract
    lef = folder / f"{TOP}.lef"
    lef.write_text(f"# generated by botsine.layout with Magic's lef write, from cells/{kit} and sizes/{kit}.toml\n"
                   + lef.read_text())
    width, height = shaper.width * GRID_UM, shaper.height * GRID_UM
    # The GDS also holds the implant that Magic grows around the guard ring, so signoff's area is larger.
    log(f"layout: {TOP} is {width:.2f} x {height:.2f} um to the guard ring's outer edge ({width * height:.0f} um2), "
        f"done in {time.monotonic() - started:.1f} s")
    return {"plans": plans, "top": shaper, "placements": placements, "folder": folder}
