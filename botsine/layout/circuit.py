"""Cell netlists and the connections the layout draws."""

from dataclasses import dataclass, field
from pathlib import Path

from ..kit import load_kit
from . import LayoutError

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
# Each width of the kit's high-resistance poly has its own generator, named by the width (0.69 is 0p69).
RESISTOR_WIDTHS = {width: f"{width:.2f}".replace(".", "p")
                   for width in load_kit("sky130")["drawing"]["resistor_widths_um"]}
GROUND = "vss"
SUPPLY = "vdd"


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    w: float = 0.0
    l: float = 0.0
    nf: int = 1

    @property
    def kind(self):
        if self.model in (NMOS, PMOS):
            return "mos"
        if self.model.startswith(RESISTOR):
            return "res"
        return "cell"


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: dict = field(default_factory=dict)


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise LayoutError(f"{where}: {text!r} is not a number") from None


def parse_device(tokens, where):
    params = {}
    while tokens and "=" in tokens[-1]:
        key, _, value = tokens.pop().partition("=")
        params[key.lower()] = value
    if len(tokens) < 3:
        raise LayoutError(f"{where}: instance line is too short")
    name, *nodes, model = tokens
    device = Device(name, tuple(nodes), model,
                    w=number(params.get("w", "0"), where),
                    l=number(params.get("l", "0"), where),
                    nf=int(number(params.get("nf", "1"), where)))
    if device.kind == "mos" and len(nodes) != 4:
        raise LayoutError(f"{where}: {name} needs four nodes (d g s b)")
    if device.kind == "res" and len(nodes) != 3:
        raise LayoutError(f"{where}: {name} needs three nodes (r0 r1 body)")
    return device


def read_netlist(path):
    """Subcircuits of a rendered cell netlist, by name."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"cell netlist {path} is missing (run 'make cells' first)")

    # join continuation lines
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((len(lines) + 1, line))

    subcircuits = {}
    current = None
    for number_, line in lines:
        where = f"{path.name}: line {number_}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(tokens[1], tuple(tokens[2:]))
            subcircuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None:
            device = parse_device(tokens, where)
            current.devices[device.name] = device
    if not subcircuits:
        raise LayoutError(f"cell netlist {path} holds no subcircuit")
    return subcircuits


def resistor_generator(device):
    """Kit generator name of a poly resistor, from its model or width."""
    suffix = device.model[len(RESISTOR):].lstrip("_")
    if suffix:
        if suffix not in RESISTOR_WIDTHS.values():
            raise LayoutError(f"{device.name}: no generator for resistor model {device.model}")
        return f"{RESISTOR}_{suffix}"
    for width, suffix in RESISTOR_WIDTHS.items():
        if abs(device.w - width) < 1e-6:
            return f"{RESISTOR}_{suffix}"
    widths = ", ".join(f"{width:g}" for width in RESISTOR_WIDTHS)
    raise LayoutError(f"{device.name}: W={device.w:g} um has no kit resistor (widths {widths})")


# Connections drawn in the layout. MOS: (drain, gate, source), body on the
# substrate. Resistor: (top end, bottom end). LVS compares them with the netlist.

def mixer_terminals():
    return {
        "XMB0": ("ibias", "ibias", "vss"),
        "XMV": ("vb", "ibias", "vss"),
        "XRV": ("vdd", "vb"),
        "XMCV": ("vss", "vb", "vss"),
        "XMTA": ("srca", "ibias", "vss"),
        "XMTB": ("srcb", "ibias", "vss"),
        "XRS": ("srca", "srcb"),
        "XM1": ("n1", "clkdp", "srca"),
        "XM2": ("n2", "clkdn", "srcb"),
        "XM3": ("outp", "bitp", "n1"),
        "XM4": ("outn", "bitn", "n1"),
        "XM5": ("outp", "vb", "n2"),
        "XM6": ("outn", "vb", "n2"),
        "XM7": ("outp", "bitn", "outp"),
        "XM8": ("outn", "bitp", "outn"),
    }


def trim_terminals():
    table = {
        "XMR": ("pr", "ibias", "vss"),
        "XMPD": ("pr", "pr", "vdd"),
        "XMPO": ("tr", "pr", "vdd"),
        "XMD": ("tr", "tr", "vss"),
        "XSA": ("outp", "trim5", "t"),
        "XSB": ("outn", "outn", "t"),
    }
    for bit in range(5):
        table[f"XMU{bit}"] = (f"d{bit}", "tr", "vss")
        table[f"XS{bit}"] = ("t", f"trim{bit}", f"d{bit}")
    return table


def buffer_terminals(stages):
    table = {}
    inputs = ("clkp", "clkn")
    for stage in range(stages):
        if stage == stages - 1:
            outp, outn = "outp", "outn"
        else:
            outp, outn = f"s{stage}p", f"s{stage}n"
        srca, srcb = f"src{stage}a", f"src{stage}b"
        table[f"XRL{stage}1"] = ("vdd", outn)
        table[f"XRL{stage}2"] = ("vdd", outp)
        table[f"XMI{stage}1"] = (outn, inputs[0], srca)
        table[f"XMI{stage}2"] = (outp, inputs[1], srcb)
        table[f"XRD{stage}"] = (srca, srcb)
        table[f"XMT{stage}a"] = (srca, "nbias", "vss")
        table[f"XMT{stage}b"] = (srcb, "nbias", "vss")
        table[f"XMC{stage}1"] = ("vss", outn, "vss")
        table[f"XMC{stage}2"] = ("vss", outp, "vss")
        inputs = (outp, outn)
    return table


def buffer_stages(subcircuit):
    stages = 0
    while f"XMI{stages}1" in subcircuit.devices:
        stages += 1
    if stages == 0:
        raise LayoutError(f"{subcircuit.name} has no input pair XMI01")
    return stages


def netlist_nodes(device):
    """The netlist's nets in the order of the terminal tables."""
    if device.kind == "mos":
        drain, gate, source, _ = device.nodes
        return (drain, gate, source)
    return device.nodes[:2]


def check_devices(subcircuit, table):
    """Refuse devices the layout cannot place; return notes on differing nets."""
    notes = []
    unknown = [name for name in subcircuit.devices if name not in table]
    if unknown:
        raise LayoutError(f"{subcircuit.name}: the layout does not know how to place "
                          f"{', '.join(unknown)}")
    for name, device in subcircuit.devices.items():
        if device.kind == "cell":
            raise LayoutError(f"{subcircuit.name}: {name} is a subcircuit ({device.model}), "
                              "which the cell layout cannot place")
        if device.model == NMOS and device.nodes[3] != GROUND:
            raise LayoutError(f"{subcircuit.name}: {name} has its body on {device.nodes[3]}; "
                              f"every NMOS body is the substrate ({GROUND})")
        if device.model == PMOS and device.nodes[3] != SUPPLY:
            raise LayoutError(f"{subcircuit.name}: {name} has its body on {device.nodes[3]}; "
                              f"every PMOS body is its n-well on {SUPPLY}")
        drawn = table[name]
        expected = netlist_nodes(device)
        if device.kind == "res" and set(drawn) == set(expected):
            continue
        if tuple(drawn) != tuple(expected):
            notes.append(f"{subcircuit.name}: {name} is drawn on {' '.join(drawn)}, "
                         f"the netlist has {' '.join(expected)}")
    return notes
