"""Placement and routing of one cell inside its guard ring."""

from dataclasses import dataclass, field

from . import LayoutError
from .circuit import GROUND
from .devices import units

# Wiring, in grid units of 0.005 um. Metal2 runs horizontally in tracks,
# metal1 vertically in stubs from the devices and in spines beside the rows.
TRACK = units(0.30)
PITCH = units(0.50)
TRACK_END = units(0.25)
VIA = units(0.26)
VIA_PAD = units(0.38)
STUB_MAX = units(0.30)
SPINE = units(0.30)
SPINE_END = units(0.25)
RING = units(0.50)
TAP_CONTACT = units(0.17)
RING_LI = units(0.33)
CORNER_CLEAR = units(0.20)
MARGIN = units(0.40)
SIDE_GAP = units(0.80)
PIN_GAP = units(0.60)
TAP_BAND = units(1.40)
# Latch-up rule LU.2 of Magic's deck: n-diffusion within 15 um of a p-tap contact.
TAP_REACH = units(14.0)
TAP = units(0.41)
TAP_STEP = units(20.0)
TAP_INSET = units(1.00)
ROW_GAP = {"mos": units(0.35), "pmos": units(0.35), "res": units(0.80)}
# Source strap of a tail row, metal1 under metal2, in place of its vss track.
STRAP = units(1.50)
STRAP_INSET = units(0.06)

# Nets that pair up are given neighbouring tracks and spines.
NET_ORDER = ("vss", "vdd", "ibias", "nbias", "vb", "clkdp", "clkdn", "clkp", "clkn",
             "bitp", "bitn", "outp", "outn", "n1", "n2", "srca", "srcb")


def partner(net):
    """The other net of a differential pair (outp and outn, srca and srcb, n1 and n2)."""
    swaps = {"p": "n", "n": "p", "a": "b", "b": "a", "1": "2", "2": "1"}
    return net[:-1] + swaps[net[-1]] if net and net[-1] in swaps else None


def net_key(net):
    return (NET_ORDER.index(net) if net in NET_ORDER else len(NET_ORDER), net)


@dataclass
class Placed:
    """A slot of a row at its place in the cell."""

    slot: object
    row: str
    x: int
    y: int
    bbox: tuple

    @property
    def centre(self):
        return ((self.bbox[0] + self.bbox[2]) / 2, (self.bbox[1] + self.bbox[3]) / 2)


@dataclass
class CellLayout:
    name: str
    ports: tuple
    width: int = 0
    height: int = 0
    placed: list = field(default_factory=list)
    paint: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    spines: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)
    shield_pins: list = field(default_factory=list)
    shield_spines: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)

    def box(self, layer, x1, y1, x2, y2):
        self.paint.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def via(self, x, y, pad_width=VIA):
        """Via1 with its metal1 pad; the metal2 comes from the track."""
        half = max(pad_width, VIA) // 2
        self.box("metal1", x - half, y - VIA_PAD // 2, x + half, y + VIA_PAD // 2)
        self.box("via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def centroids(self, rows):
        """Centre of the named rows' bounding box, and each device's centroid in them."""
        placed = [item for item in self.placed if item.row in rows]
        if not placed:
            raise LayoutError(f"{self.name} has no rows {', '.join(rows)}")
        centre = ((min(item.bbox[0] for item in placed) + max(item.bbox[2] for item in placed)) / 2,
                  (min(item.bbox[1] for item in placed) + max(item.bbox[3] for item in placed)) / 2)
        points = {}
        for item in placed:
            points.setdefault(item.slot.device, []).append(item.centre)
        return centre, {device: (sum(x for x, _ in xy) / len(xy), sum(y for _, y in xy) / len(xy))
                        for device, xy in points.items()}


def row_pads(row, side, footprints):
    """Nets reached from the row's pads on one side ("up" or "down")."""
    nets = set()
    for slot in row.slots:
        for _, role in getattr(footprints[slot.variant], side):
            nets.add(slot.nets[role])
    return nets


def pack(row, footprints):
    """Left edges of the row's slots from 0, and the row's width and height."""
    lefts, cursor, previous = [], 0, None
    for slot in row.slots:
        footprint = footprints[slot.variant]
        if previous is not None:
            cursor += max(ROW_GAP[previous.variant.kind], ROW_GAP[slot.variant.kind])

            # let neighbouring PMOS share a side of their guards
            if previous.variant.kind == slot.variant.kind == "pmos":
                abut = {footprints[previous.variant].abut, footprint.abut}
                if len(abut) != 1:
                    raise LayoutError(f"{previous.name} and {slot.name} have guards of different widths")
                cursor -= ROW_GAP["pmos"] + abut.pop()
        lefts.append(cursor)
        bbox = footprint.bbox
        cursor += bbox[2] - bbox[0]
        previous = slot
    height = max(footprints[slot.variant].bbox[3] - footprints[slot.variant].bbox[1]
                 for slot in row.slots)
    return lefts, cursor, height


def plan_cell(name, ports, rows, footprints, pin_slots, straps=(), strap_side="left",
              shields=(), shielded=(), pin_sides=None, side_pins=None, even_rows=()):
    """Rows stacked top to bottom, a channel of tracks above and below each row.

    A channel holds the tracks reached from the row above (gates, lower
    resistor ends) over the tracks reached from the row below (sources,
    drains, upper resistor ends), so stubs from above and below never cross.
    The rows named in `straps` take their vss sources on a wide strap that
    runs to the ring on `strap_side`. The pin slots in `shields` carry vss
    tracks, and every spine of a net in `shielded` has a vss spine on each
    side that does not face the ring. A port named in `pin_sides` has its
    spine on that side and its pin track runs only from the spine to that
    edge; the others cross the whole cell. A port named in `side_pins` takes
    no pin slot: its busiest channel track runs on to that edge instead.
    The channels between two rows named in `even_rows` are made equally
    deep, so that those rows lie at an even pitch.
    """
    if not rows or any(not row.slots for row in rows):
        raise LayoutError(f"{name}: a row has no devices")
    cell = CellLayout(name, tuple(ports))
    strapped = {index for index, row in enumerate(rows) if row.name in straps}
    if strap_side not in ("left", "right"):
        raise LayoutError(f"{name}: strap side {strap_side!r} is neither left nor right")
    missing = [port for port in ports if port not in pin_slots and port not in side_pins]
    slot_count = max([*pin_slots.values(), *shields]) + 1
    if missing:
        raise LayoutError(f"{name}: no pin slot for {', '.join(missing)}")
    side_pins = dict(side_pins or {})
    pin_sides = {**(pin_sides or {}), **side_pins}
    wrong = sorted(port for port, side in pin_sides.items() if port not in ports or side not in ("left", "right"))
    if wrong:
        raise LayoutError(f"{name}: pin side of {', '.join(wrong)} is not left or right of a port")
    taken = sorted(set(shields) & set(pin_slots.values()))
    if taken:
        raise LayoutError(f"{name}: pin slot {', '.join(map(str, taken))} holds both a pin and a shield")

    # pack rows
    packed = [pack(row, footprints) for row in rows]
    core_width = max(width for _, width, _ in packed)

    # assign channel tracks
    channels = []
    for index in range(len(rows) + 1):
        upper = row_pads(rows[index - 1], "down", footprints) if index > 0 else set()
        lower = row_pads(rows[index], "up", footprints) if index < len(rows) else set()
        channels.append((sorted(upper, key=net_key), sorted(lower, key=net_key)))
    fenced_channels = [(fence_tracks(upper, shielded, (index, "down")), fence_tracks(lower, shielded, (index, "up")))
                       for index, (upper, lower) in enumerate(channels)]

    # pad the channels inside an evenly pitched group with empty places
    inside = [index for index in range(1, len(rows)) if rows[index - 1].name in even_rows
              and rows[index].name in even_rows]
    if inside:
        deepest = max(len(fenced_channels[index][0]) + len(fenced_channels[index][1]) for index in inside)
        for index in inside:
            upper, lower = fenced_channels[index]
            lower += [Spacer((index, "up"), position) for position in range(deepest - len(upper) - len(lower))]
    track_count = {}
    for upper, lower in channels:
        for net in upper + lower:
            track_count[net] = track_count.get(net, 0) + 1
    spine_nets = sorted((net for net in set(track_count) | set(ports)
                         if net != GROUND and (track_count.get(net, 0) > 1
                                               or (net in ports and net not in side_pins))),
                        key=net_key)
    unreached = [port for port in ports if port != GROUND and port not in track_count]
    if unreached:
        raise LayoutError(f"{name}: port {', '.join(unreached)} reaches no device")

    # choose spine sides
    stub_x = {}
    for (lefts, width, _), row in zip(packed, rows):
        offset = (core_width - width) / 2
        for left, slot in zip(lefts, row.slots):
            footprint = footprints[slot.variant]
            for box, role in footprint.up + footprint.down:
                centre = offset + left + (box[0] + box[2]) / 2 - footprint.bbox[0]
                stub_x.setdefault(slot.nets[role], []).append(centre)
    sides = {"left": [], "right": []}
    central = []
    for net in spine_nets:
        if net in pin_sides:
            sides[pin_sides[net]].append(net)
            continue
        xs = stub_x.get(net, [core_width / 2])
        offset = sum(xs) / len(xs) - core_width / 2
        if abs(offset) < core_width / 10:
            central.append(net)
        else:
            sides["left" if offset < 0 else "right"].append(net)
    for net in central:
        other = partner(net)
        if other in sides["left"]:
            side = "right"
        elif other in sides["right"]:
            side = "left"
        else:
            side = "left" if len(sides["left"]) <= len(sides["right"]) else "right"
        sides[side].append(net)

    # order spines from the ring inwards, pairs first so that they mirror
    for side, opposite in (("left", "right"), ("right", "left")):
        sides[side].sort(key=lambda net: (partner(net) not in sides[opposite], net_key(net)))

    # fence shielded spines with vss columns
    columns = {side: shield_columns(nets, shielded) for side, nets in sides.items()}

    # lay out columns
    shield_x = {}
    for position, net in enumerate(columns["left"]):
        x = RING + SIDE_GAP + position * PITCH + SPINE // 2
        if net is None:
            shield_x[x] = fenced(columns["left"], position)
        else:
            cell.spines[net] = x
    core_left = RING + SIDE_GAP + len(columns["left"]) * PITCH + (SIDE_GAP if columns["left"] else 0)
    right = core_left + core_width + SIDE_GAP + len(columns["right"]) * PITCH
    for position, net in enumerate(columns["right"]):
        x = right - position * PITCH - SPINE // 2
        if net is None:
            shield_x[x] = fenced(columns["right"], position)
        else:
            cell.spines[net] = x
    cell.width = right + (SIDE_GAP if columns["right"] else 0) + RING
    strips = (cell.width - RING) // 2 > TAP_REACH

    # lay out depths from the top
    depth = RING + PIN_GAP
    pin_depth = {net: depth + index * PITCH + TRACK // 2 for net, index in pin_slots.items()}
    shield_depth = [depth + index * PITCH + TRACK // 2 for index in sorted(shields)]
    depth += slot_count * PITCH + PIN_GAP - MARGIN
    track_depth, row_centre, tap_depth = [], [], []
    for index, (upper, lower) in enumerate(fenced_channels):
        depth += MARGIN
        tracks = {("down", net): depth + position * PITCH + TRACK // 2
                  for position, net in enumerate(upper)}
        depth += len(upper) * PITCH
        if strips and 0 < index < len(rows):
            tap_depth.append(depth + TAP_BAND // 2)
            depth += TAP_BAND
        for net in lower:
            size = STRAP if net == GROUND and index in strapped else TRACK
            tracks[("up", net)] = depth + size // 2
            depth += size + PITCH - TRACK
        depth += MARGIN
        track_depth.append(tracks)
        if index < len(rows):
            height = packed[index][2]
            row_centre.append(depth + height // 2)
            depth += height
    depth += SIDE_GAP + RING
    cell.height = depth

    def to_y(value):
        return cell.height - value

    cell.pins = {net: to_y(pin_depth[net]) for net in ports if net not in side_pins}
    cell.shield_pins = [to_y(value) for value in shield_depth]

    # place devices and draw their stubs
    reach = {}
    for index, ((lefts, width, _), row) in enumerate(zip(packed, rows)):
        offset = core_left + (core_width - width) // 2
        centre = to_y(row_centre[index])
        for left, slot in zip(lefts, row.slots):
            footprint = footprints[slot.variant]
            bbox = footprint.bbox
            origin_x = offset + left - bbox[0]
            origin_y = centre - (bbox[1] + bbox[3]) // 2
            placed_box = (origin_x + bbox[0], origin_y + bbox[1], origin_x + bbox[2], origin_y + bbox[3])
            cell.placed.append(Placed(slot, row.name, origin_x, origin_y, placed_box))
            for side, channel in (("up", index), ("down", index + 1)):
                for box, role in getattr(footprint, side):
                    net = slot.nets[role]
                    track_y = to_y(track_depth[channel][(side, net)])
                    x1, x2 = origin_x + box[0], origin_x + box[2]
                    stub = min(x2 - x1, STUB_MAX)
                    middle = (x1 + x2) // 2
                    edge = origin_y + (box[3] if side == "up" else box[1])
                    cell.box("metal1", middle - stub // 2, edge, middle + stub - stub // 2, track_y)
                    if not (side == "up" and net == GROUND and index in strapped):
                        cell.via(middle, track_y, stub)
                    reach.setdefault((channel, side, net), []).append(middle)

    # choose the track that carries each side pin, the one with most stubs
    pin_tracks = {}
    for net, side in side_pins.items():
        keys = [key for key in reach if key[2] == net]
        key = max(sorted(keys), key=lambda key: len(reach[key]))
        pin_tracks[key] = 0 if side == "left" else cell.width

    # draw tracks to spines or to the ring
    ring_x = (RING // 2, cell.width - RING // 2)
    spine_ys = {net: [] for net in cell.spines}
    for (channel, side, net), xs in sorted(reach.items()):
        track_y = to_y(track_depth[channel][(side, net)])
        ends = list(xs)
        other = partner(net)
        if net in side_pins and other in side_pins and (channel, side, other) in reach:
            # Run both halves of a side-pinned pair over the same span, so that
            # neither carries more wire. One short half unbalanced CLKD and
            # raised the common-mode ripple.
            ends += reach[(channel, side, other)]
        if (channel, side, net) in pin_tracks:
            edge = pin_tracks[(channel, side, net)]
            ends.append(edge)
            cell.pins[net] = track_y
            label = (0, RING) if edge == 0 else (cell.width - RING, cell.width)
            cell.labels.append((net, "metal2", (label[0], track_y - TRACK // 2, label[1], track_y + TRACK // 2),
                                True))
        if side == "up" and net == GROUND and channel in strapped:
            draw_strap(cell, track_y, xs, strap_side)
            continue
        if net == GROUND:
            middle = sum(xs) / len(xs)
            nearer = ring_x[0] if middle - ring_x[0] <= ring_x[1] - middle else ring_x[1]
            cell.via(nearer, track_y)
            ends.append(nearer)
        elif net in cell.spines:
            cell.via(cell.spines[net], track_y)
            spine_ys[net].append(track_y)
            ends.append(cell.spines[net])
        extent = (max(0, min(ends) - TRACK_END), min(cell.width, max(ends) + TRACK_END))
        cell.tracks[(channel, side, net)] = (*extent, track_y)
        cell.box("metal2", extent[0], track_y - TRACK // 2, extent[1], track_y + TRACK // 2)

    # draw vss tracks beside the shielded tracks, over their span and on to the nearer ring
    for index, (upper, lower) in enumerate(fenced_channels):
        for side, names in (("down", upper), ("up", lower)):
            for position, name in enumerate(names):
                if not isinstance(name, ShieldTrack):
                    continue
                spans = [cell.tracks[(index, side, names[other])][:2] for other in (position - 1, position + 1)
                         if 0 <= other < len(names) and not isinstance(names[other], ShieldTrack)
                         and (index, side, names[other]) in cell.tracks]
                if not spans:
                    continue
                left, right = min(x1 for x1, _ in spans), max(x2 for _, x2 in spans)
                nearer = ring_x[0] if left - ring_x[0] <= ring_x[1] - right else ring_x[1]
                track_y = to_y(track_depth[index][(side, name)])
                cell.via(nearer, track_y)
                cell.box("metal2", min(left, nearer - TRACK_END), track_y - TRACK // 2,
                         max(right, nearer + TRACK_END), track_y + TRACK // 2)

    # draw pin tracks to their edges
    for net in ports:
        if net in side_pins:
            continue
        pin_y = cell.pins[net]
        side = pin_sides.get(net)
        left = 0 if side != "right" else cell.spines[net] - TRACK_END
        right = cell.width if side != "left" else cell.spines[net] + TRACK_END
        cell.box("metal2", left, pin_y - TRACK // 2, right, pin_y + TRACK // 2)
        if net == GROUND:
            for x_ring in ring_x:
                cell.via(x_ring, pin_y)
        else:
            cell.via(cell.spines[net], pin_y)
            spine_ys[net].append(pin_y)
        edge = (cell.width - RING, cell.width) if side == "right" else (0, RING)
        cell.labels.append((net, "metal2", (edge[0], pin_y - TRACK // 2, edge[1], pin_y + TRACK // 2), True))

    # draw shield tracks between pin slots
    for pin_y in cell.shield_pins:
        cell.box("metal2", 0, pin_y - TRACK // 2, cell.width, pin_y + TRACK // 2)
        for x_ring in ring_x:
            cell.via(x_ring, pin_y)

    # draw spines
    for net, ys in spine_ys.items():
        x_spine = cell.spines[net]
        cell.box("metal1", x_spine - SPINE // 2, min(ys) - SPINE_END,
                 x_spine + SPINE // 2, max(ys) + SPINE_END)

    # draw shield spines
    # They take vss from the ring's top side rather than from a via, and
    # each reaches as low as the longer of its two neighbours.
    for x_shield, nets in sorted(shield_x.items()):
        bottom = min(min(spine_ys[net]) for net in nets) - SPINE_END
        cell.box("metal1", x_shield - SPINE // 2, bottom, x_shield + SPINE // 2, cell.height - RING // 2)
        cell.shield_spines.append(x_shield)

    strip_ys = [to_y(depth) for depth in tap_depth]
    draw_ring(cell, strip_ys)
    for y in strip_ys:
        draw_tap_strip(cell, y)
    return cell


@dataclass(frozen=True)
class ShieldTrack:
    """A vss track in a channel, fencing shielded tracks from their other neighbours."""

    channel: tuple
    position: int


@dataclass(frozen=True)
class Spacer:
    """An empty track place in a channel."""

    channel: tuple
    position: int


def fence_tracks(nets, shielded, channel):
    """A channel's nets with a ShieldTrack between each shielded pair and any other neighbour."""
    fenced = []
    for net in nets:
        before = fenced[-1] if fenced else None
        if before is not None and not isinstance(before, ShieldTrack):
            inside, outside = net in shielded, before in shielded
            if inside != outside or (inside and partner(before) != net):
                fenced.append(ShieldTrack(channel, len(fenced)))
        fenced.append(net)
    return fenced


def shield_columns(nets, shielded):
    """Spine nets from the ring inwards, with None for a vss spine beside each shielded net.

    The outermost spine faces the ring, which is on vss already.
    """
    columns = []
    for net in nets:
        if columns and (net in shielded or columns[-1] in shielded):
            columns.append(None)
        columns.append(net)
    if columns and columns[-1] in shielded:
        columns.append(None)
    return columns


def fenced(columns, position):
    """Nets of the spines on either side of the shield column at `position`."""
    return [columns[index] for index in (position - 1, position + 1)
            if 0 <= index < len(columns) and columns[index] is not None]


def draw_strap(cell, y, xs, side):
    """Metal1 strap over the source stubs, doubled in metal2 out to one side of the ring.

    The via1 runs the strap's whole length so that metal1 and metal2
    carry the tail current in parallel.
    """
    half = STRAP // 2
    cell.straps.append((y - half, y + half))
    left, right = min(xs) - STUB_MAX // 2, max(xs) + STUB_MAX // 2
    cell.box("metal1", left, y - half, right, y + half)
    cell.box("via1", left + STRAP_INSET, y - half + STRAP_INSET,
             right - STRAP_INSET, y + half - STRAP_INSET)

    # run metal2 onto the ring
    ring = 0 if side == "left" else cell.width - RING
    cell.box("metal2", min(left, ring), y - half, max(right, ring + RING), y + half)
    cell.box("via1", ring + (RING - VIA) // 2, y - half + STRAP_INSET,
             ring + (RING + VIA) // 2, y + half - STRAP_INSET)


def spread(low, high, step):
    """Centres of the fewest equal pieces of low to high that are at most `step` long."""
    count = max(1, -(-(high - low) // step))
    return [low + (high - low) * (2 * index + 1) // (2 * count) for index in range(count)]


def tap_contact(cell, x, y):
    """One licon and mcon cut on its own li1 pad."""
    half = TAP_CONTACT // 2
    pad = RING_LI // 2
    cell.box("psc", x - half, y - half, x + half, y + half)
    cell.box("mcon", x - half, y - half, x + half, y + half)
    cell.box("locali", x - pad, y - pad, x + pad, y + pad)


def draw_ring(cell, strip_ys=()):
    """Continuous p-tap ring on vss under a metal1 ring, joined by single cuts.

    The cuts are at most TAP_STEP apart and li1 is drawn only around them.
    Magic's resistance extraction makes a node of every cut and joins the
    cuts of a contact row through the li1 and diffusion beside it, which gave
    thousands of vss resistors in the extracted netlist.
    """
    width, height = cell.width, cell.height
    middle = RING // 2
    for area in ((0, 0, RING, height), (width - RING, 0, width, height),
                 (0, 0, width, RING), (0, height - RING, width, height)):
        cell.box("psd", *area)
        cell.box("metal1", *area)

    # contact the sides, the left one also where each strip ends
    along = spread(TAP_INSET, height - TAP_INSET, TAP_STEP)
    left = [y for y in along if all(abs(y - strip) > TAP_INSET for strip in strip_ys)]
    points = [(middle, y) for y in sorted(left + list(strip_ys))]
    points += [(width - middle, y) for y in along]
    for x in spread(TAP_INSET, width - TAP_INSET, TAP_STEP):
        points += [(x, middle), (x, height - middle)]
    for x, y in points:
        tap_contact(cell, x, y)


def draw_tap_strip(cell, y):
    """P-tap strip across the cell between two rows, tied to the ring at its left end.

    A cell wider than about 28 um leaves devices out of the ring's reach,
    so then every channel between rows carries one. The li1 stops short of
    the right side to avoid a second path to the ring.
    """
    cell.box("psd", 0, y - TAP // 2, cell.width, y + TAP // 2)
    cell.box("locali", 0, y - RING_LI // 2, cell.width - RING - CORNER_CLEAR, y + RING_LI // 2)

    # contact at single cuts
    half = TAP_CONTACT // 2
    for x in spread(RING + TAP_INSET, cell.width - RING - TAP_INSET, TAP_STEP):
        cell.box("psc", x - half, y - half, x + half, y + half)
