"""Device rows of the two cells."""

from dataclasses import dataclass, field, replace

from . import LayoutError
from .circuit import GROUND, PMOS, SUPPLY, buffer_terminals, mixer_terminals, trim_terminals
from .devices import STAGGER_BELOW_UM, mos_variant, resistor_variant

DUMMY = "dummy"
QUAD = ("XM3", "XM4", "XM5", "XM6")
NEUTRAL = ("XM7", "XM8")
QUAD_ROWS = ("quad_a", "quad_b")
MIRROR = ("XMB0", "XMV")
TRIM_BITS = 5
TRIM_ROWS = 7


@dataclass
class Slot:
    """One generated device in a row, with the net on each terminal role."""

    name: str
    device: str
    variant: object
    nets: dict


@dataclass
class Row:
    name: str
    slots: list = field(default_factory=list)


def mos_nets(terminals, pmos=False):
    """Net of each terminal role; a PMOS also has its n-tap guard on the supply."""
    drain, gate, source = terminals
    nets = {"d": drain, "g": gate, "s": source}
    if pmos:
        nets["b"] = SUPPLY
    return nets


def dummy_slot(name, variant):
    if variant.kind == "mos":
        nets = {"d": GROUND, "g": GROUND, "s": GROUND}
    else:
        nets = {"a": GROUND, "b": GROUND}
    return Slot(name, DUMMY, variant, nets)


def device_slots(device, terminals):
    """A device as one generated cell, or as single fingers where the kit staggers contacts."""
    if device.kind == "res":
        return [Slot(device.name, device.name, resistor_variant(device),
                     {"a": terminals[0], "b": terminals[1]})]
    if device.nf > 1 and device.l < STAGGER_BELOW_UM:
        return split_fingers(device, device.nf, terminals)
    return [Slot(device.name, device.name, mos_variant(device), mos_nets(terminals, device.model == PMOS))]


def split_fingers(device, pieces, terminals):
    """Split a device into `pieces` equal single-finger devices."""
    single = replace(mos_variant(device, pieces), nf=1)
    if single.w < 0.42 - 1e-9:
        raise LayoutError(f"{device.name}: a finger of {single.w:g} um is below the kit's 0.42 um")
    return [Slot(f"{device.name}_{index}", device.name, single, mos_nets(terminals))
            for index in range(pieces)]


def halve(device, terminals):
    """A multi-finger device as two cells of half the fingers (the second one more
    for an odd count), or whole if it cannot split."""
    if device.nf < 2 or device.l < STAGGER_BELOW_UM:
        return device_slots(device, terminals)
    counts = (device.nf // 2, device.nf - device.nf // 2)
    return [Slot(f"{device.name}_{index}", device.name, replace(mos_variant(device), nf=count),
                 mos_nets(terminals, device.model == PMOS))
            for index, count in enumerate(counts)]


def fold(first, second, count):
    """`count` units of each of two names, alternated and folded about the middle."""
    sequence = [first if index % 2 == 0 else second for index in range(2 * count)]
    return sequence[:count], list(reversed(sequence[count:]))


def quad_sequences(outer_units, inner_units, neutral_units, names=QUAD + NEUTRAL):
    """Two rows of the switching quad and its neutralising pair, by device name, without dummies.

    The neutralising pair takes both ends of each row. Row B is row A
    reversed, so every device's fingers are point-symmetric about the quad
    centre and its centroid lies on that centre.
    """
    if outer_units % 2 or inner_units % 2 or neutral_units % 2:
        raise LayoutError("the quad needs an even number of units of every device")
    outer_left, outer_right = fold(names[0], names[1], outer_units // 2)
    inner_left, inner_right = fold(names[2], names[3], inner_units // 2)
    neutral_left, neutral_right = fold(names[4], names[5], neutral_units // 2)
    row_a = neutral_left + outer_left + inner_left + inner_right + outer_right + neutral_right
    return row_a, list(reversed(row_a))


def pair_sequence(units, names=("XM1", "XM2")):
    """Interdigitated pair, ABBA repeated."""
    sequence = []
    for index in range(units):
        sequence += list(names) if index % 2 == 0 else list(reversed(names))
    return sequence


def quad_units(first, second):
    """Single-finger units per device of a pair, even so that the rows can split them."""
    if first.nf != second.nf or abs(first.w - second.w) > 1e-9 or first.l != second.l:
        raise LayoutError(f"{first.name} and {second.name} differ in size; the quad needs matched pairs")
    return first.nf if first.nf % 2 == 0 else 2 * first.nf


def require(subcircuit, names):
    missing = [name for name in names if name not in subcircuit.devices]
    if missing:
        raise LayoutError(f"{subcircuit.name} lacks {', '.join(missing)}, which the layout places")


def check_placed(subcircuit, rows):
    placed = {slot.device for row in rows for slot in row.slots}
    left = sorted(name for name in subcircuit.devices if name not in placed)
    if left:
        raise LayoutError(f"{subcircuit.name}: the layout does not know how to place {', '.join(left)}")


def mixer_rows(subcircuit):
    terminals = mixer_terminals()
    devices = subcircuit.devices
    require(subcircuit, ("XM1", "XM2", *QUAD, *NEUTRAL, "XRS", "XRV", "XMTA", "XMTB"))
    rows = []

    # VB decoupling beside the resistor array
    bias = [slot for name in ("XMCV",) if name in devices
            for slot in device_slots(devices[name], terminals[name])]
    slots = [slot for name in ("XRV", "XRS") for slot in device_slots(devices[name], terminals[name])]
    rows.append(Row("resistors", bias + [dummy_slot("XRDUM_L", slots[0].variant), *slots,
                                         dummy_slot("XRDUM_R", slots[-1].variant)]))

    # switching quad with the neutralising pair at its ends
    counts = {}
    for first, second in (("XM3", "XM4"), ("XM5", "XM6"), NEUTRAL):
        counts[first] = counts[second] = quad_units(devices[first], devices[second])
    pieces = {name: iter(split_fingers(devices[name], count, terminals[name]))
              for name, count in counts.items()}
    sequences = quad_sequences(counts["XM3"], counts["XM5"], counts["XM7"])
    for label, sequence in zip(QUAD_ROWS, sequences):
        slots = [next(pieces[name]) for name in sequence]
        rows.append(Row(label, [dummy_slot(f"XQDUM_{label}_L", slots[0].variant), *slots,
                                dummy_slot(f"XQDUM_{label}_R", slots[-1].variant)]))

    # lower pair
    if devices["XM1"].nf != devices["XM2"].nf:
        raise LayoutError("XM1 and XM2 differ in finger count; the pair is interdigitated")
    pieces = {name: iter(split_fingers(devices[name], devices[name].nf, terminals[name]))
              for name in ("XM1", "XM2")}
    slots = [next(pieces[name]) for name in pair_sequence(devices["XM1"].nf)]
    rows.append(Row("pair", [dummy_slot("XPDUM_L", slots[0].variant), *slots,
                             dummy_slot("XPDUM_R", slots[-1].variant)]))

    # tails, each split over two rows and crossed
    # Place the bias diode and XMV between the halves, on the tails' source
    # strap. Apart, the vss wiring between them degenerated the mirror.
    halves = {name: halve(devices[name], terminals[name]) for name in ("XMTA", "XMTB")}
    mirror = [slot for name in MIRROR if name in devices
              for slot in device_slots(devices[name], terminals[name])]
    rows.append(Row("tails_a", [halves["XMTA"][0], *mirror, halves["XMTB"][0]]))
    rows.append(Row("tails_b", halves["XMTB"][1:] + halves["XMTA"][1:]))
    rows = [row for row in rows if row.slots]
    check_placed(subcircuit, rows)
    return rows


def buffer_rows(subcircuit, stages):
    terminals = buffer_terminals(stages)
    devices = subcircuit.devices
    rows = []

    def slots_of(names):
        return [slot for name in names if name in devices
                for slot in device_slots(devices[name], terminals[name])]

    # Mirror the resistor and pair rows about the centre line, first halves
    # on the left. With each stage grouped on one side, its two halves met
    # different wiring and the extracted CLKD ran 6.5 mV off balance at tt.
    left = [f"XRL{stage}1" for stage in range(stages)]
    middle = [f"XRD{stage}" for stage in range(stages)]
    right = [f"XRL{stage}2" for stage in reversed(range(stages))]
    slots = slots_of(left + middle + right)
    rows.append(Row("resistors", [dummy_slot("XRDUM_L", slots[0].variant), *slots,
                                  dummy_slot("XRDUM_R", slots[-1].variant)]))

    # input pairs with their loading caps
    left = [name for stage in range(stages) for name in (f"XMC{stage}1", f"XMI{stage}1")]
    right = [name for stage in reversed(range(stages)) for name in (f"XMI{stage}2", f"XMC{stage}2")]
    rows.append(Row("pairs", slots_of(left + right)))

    # tails, a row for each stage
    for stage in range(stages):
        rows.append(Row(f"tails_{stage}", slots_of((f"XMT{stage}a", f"XMT{stage}b"))))

    check_placed(subcircuit, rows)
    return rows


def spread_units(counts, length):
    """`length` names drawn from `counts`, each as evenly spaced through the sequence as its share allows."""
    total = sum(counts.values())
    if total != length:
        raise LayoutError(f"{total} units do not fill {length} places")
    placed = dict.fromkeys(counts, 0)
    sequence = []
    for index in range(length):
        name = max(counts, key=lambda name: (counts[name] * (index + 1) / length - placed[name], counts[name]))
        placed[name] += 1
        sequence.append(name)
    return sequence


def array_sequences(counts, rows=TRIM_ROWS):
    """Rows of a common-centroid unit array, by device name, without dummies.

    The one device of odd count sits at the centre of the middle row, which
    is a palindrome. Every other row is the reverse of its mirror row about
    the middle, so each device's units are point-symmetric about the array
    centre and their centroid lies on it.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if rows % 2 == 0 or len(odd) > 1 or (len(odd) == 1) != (sum(counts.values()) % 2 == 1):
        raise LayoutError("the unit array needs an odd row count and at most one device of odd count")
    total = sum(counts.values())
    pairs = rows - 1
    middle = next((size for size in range(1, total + 1, 2) if (total - size) % pairs == 0), None)
    if middle is None:
        raise LayoutError(f"{total} units do not split into {rows} rows")
    width = (total - middle) // pairs

    # fill the middle row's halves with pairs of the smallest devices
    half = []
    for name in sorted(counts, key=lambda name: (counts[name], name)):
        while len(half) < middle // 2 and counts[name] - 2 * half.count(name) >= 2:
            half.append(name)
    if len(half) != middle // 2:
        raise LayoutError(f"the middle row of {middle} units cannot be filled in pairs")
    middle_row = half + odd + list(reversed(half))

    # share the rest over the upper rows, and mirror them below
    rest = {name: (count - middle_row.count(name)) // 2 for name, count in counts.items()}
    rest = {name: count for name, count in rest.items() if count}
    upper = spread_units(rest, width * (pairs // 2))
    upper_rows = [upper[index * width:(index + 1) * width] for index in range(pairs // 2)]
    return upper_rows + [middle_row] + [list(reversed(row)) for row in reversed(upper_rows)]


def trim_rows(subcircuit):
    terminals = trim_terminals()
    devices = subcircuit.devices
    names = ["XMR", "XMPD", "XMPO", "XMD", "XSA", "XSB"]
    names += [f"XMU{bit}" for bit in range(TRIM_BITS)] + [f"XS{bit}" for bit in range(TRIM_BITS)]
    require(subcircuit, names)
    rows = []

    # PMOS mirror, the output between the diode's halves, in one n-well
    halves = halve(devices["XMPD"], terminals["XMPD"])
    output = device_slots(devices["XMPO"], terminals["XMPO"])
    rows.append(Row("mirror", [halves[0], *output, *halves[1:]]))

    # sign pair next to the outputs, then the bit switches and the reference
    slots = [slot for name in ("XSB", "XSA", *(f"XS{bit}" for bit in range(TRIM_BITS)), "XMR")
             for slot in device_slots(devices[name], terminals[name])]
    rows.append(Row("switches", slots))

    # unit array, every unit one finger
    units = {"XMD": devices["XMD"].nf}
    units.update({f"XMU{bit}": devices[f"XMU{bit}"].nf for bit in range(TRIM_BITS)})
    for bit in range(TRIM_BITS):
        if units[f"XMU{bit}"] != 2 ** bit:
            raise LayoutError(f"XMU{bit} has {units[f'XMU{bit}']} units, not the {2 ** bit} of its bit")
    pieces = {name: iter(split_fingers(devices[name], count, terminals[name])) for name, count in units.items()}
    for index, sequence in enumerate(array_sequences(units)):
        slots = [next(pieces[name]) for name in sequence]
        rows.append(Row(f"array_{index}", [dummy_slot(f"XADUM_{index}_L", slots[0].variant), *slots,
                                           dummy_slot(f"XADUM_{index}_R", slots[-1].variant)]))
    check_placed(subcircuit, rows)
    return rows
