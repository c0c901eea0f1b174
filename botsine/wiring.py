"""Wiring capacitance of the sensitive nets."""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BotsineError
from .kit import load_kit
from .parasitics import net as piece_net
from .parasitics import read_cells
from .parity import design_hash
from .simulate import RUNS, number, printed_values, run_deck, write_init

BENCH = "shape"
DUT = "xdut"
# nets by the name that extraction gives them below the shaper
NETS = ("clkdp", "clkdn", "xmix_n1", "xmix_n2", "xmix_vb", "bitp", "bitn", "xbuf_s0p", "xbuf_s0n", "outp", "outn")
COLUMNS = ("net", "schematic_device_ff", "extracted_device_ff", "bench_ff", "wiring_ff", "extracted_total_ff",
           "wiring_share")
TERMINALS = "dgsb"
# overlap and junction capacitors of a MOS, by the terminals they join
BRANCHES = {"cgdo": "gd", "cgso": "gs", "cgbo": "gb", "capbd": "bd", "capbs": "bs"}

# Capacitors inside the kit's subcircuits, by the ports they join. The poly
# resistor's two p2ps capacitors are instanced with m = 0.5, and ngspice
# reports their capacitance with that m already applied (an AC run on one
# resistor end draws exactly the reported value), so it is used as printed.
RESISTOR_ENDS = (("xc0.c0", "r0", "b"), ("xc1.c0", "r1", "b"))
KIT_CAPACITORS = {
    "sky130": {
        "sky130_fd_pr__res_high_po": (("r0", "r1", "b"), RESISTOR_ENDS),
        **{f"sky130_fd_pr__res_high_po_{width}": (("r0", "r1", "b"),
                                                  tuple((f"x0.{element}", a, b) for element, a, b in RESISTOR_ENDS))
           for width in ("0p35", "0p69", "1p41", "2p85", "5p73")},
        "sky130_fd_pr__cap_mim_m3_1": (("c0", "c1"), (("c1", "c0", "c1"),)),
        "sky130_fd_pr__cap_mim_m3_2": (("c0", "c1"), (("c1", "c0", "c1"),)),
    },
}


@dataclass(frozen=True)
class Element:
    kind: str
    name: str
    nets: tuple
    model: str = ""
    value: float = 0.0


@dataclass
class Row:
    net: str
    schematic_device: float
    extracted_device: float
    bench: float
    wiring: float

    @property
    def total(self):
        return self.extracted_device + self.bench + self.wiring

    @property
    def share(self):
        return self.wiring / self.total


def default_folder(kit, view, corner):
    suffix = ".schematic" if view == "schematic" else ""
    return ROOT / "build" / "signoff" / f"botsine_{kit}.sim.{BENCH}{suffix}" / "spec" / BENCH / corner


def signoff_command(kit, view, corner):
    command = f"signoff sim signoff/botsine_{kit}.toml {BENCH} --corner {corner} --samples 0"
    if view == "schematic":
        command += f" --schematic --out build/signoff/botsine_{kit}.sim.{BENCH}.schematic"
    return command


def logical_lines(text, source, title):
    """(line number, lower-case text) of each statement, with continuations joined and comments dropped."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if (title and index == 1) or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BotsineError(f"{source} line {index} continues no statement")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([index, line])
    return [(index, re.sub(r"\s*=\s*", "=", line.lower())) for index, line in lines]


def parse(text, source, title=False):
    """Subcircuits (name to ports and statements) and the top-level statements of a netlist."""
    subcircuits, top = {}, []
    current = None
    in_control = False
    for index, line in logical_lines(text, source, title):
        where = f"{source} line {index}"
        tokens = line.split()
        keyword = tokens[0]

        # skip the control block
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue

        # collect subcircuits
        elif keyword == ".subckt":
            if current is not None:
                raise BotsineError(f"{where} opens subcircuit {tokens[1]} inside another")
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            current = subcircuits[tokens[1]] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BotsineError(f"{where} ends no subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        else:
            (current[1] if current is not None else top).append((where, tokens))
    if current is not None:
        raise BotsineError(f"{source} leaves a subcircuit open")
    return subcircuits, top


def resolver(path, ports, connections):
    """The flat net of a node name inside an instance."""
    outer = dict(zip(ports, connections))

    def resolve(node):
        base = piece_net(node)
        if base in ("0", "gnd"):
            return "0"
        if base in outer:
            return outer[base]
        return f"{path}.{base}" if path else base
    return resolve


def flatten(subcircuits, top, kit):
    """Every MOS, kit capacitor, bench capacitor and extracted wire capacitor, with flat net names."""
    mos_models = {kit["devices"][device]: device for device in ("nmos", "pmos") if device in kit["devices"]}
    kit_capacitors = KIT_CAPACITORS.get(kit["name"])
    if kit_capacitors is None:
        raise BotsineError(f"there is no table of the capacitors inside kit {kit['name']}'s devices")
    elements = []

    def expand(statements, path, resolve):
        for where, tokens in statements:
            name = tokens[0]
            full = f"{path}.{name}" if path else name
            kind = name[0]
            if kind == "x":
                positional = [token for token in tokens if "=" not in token]
                parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
                if len(positional) < 3:
                    raise BotsineError(f"{where} is an instance without nodes: {' '.join(tokens)}")
                cell, nodes = positional[-1], positional[1:-1]
                nets = tuple(resolve(node) for node in nodes)
                if cell in subcircuits:
                    ports, body = subcircuits[cell]
                    if len(ports) != len(nodes):
                        raise BotsineError(f"{where} gives {cell} {len(nodes)} nodes for {len(ports)} ports")
                    expand(body, full, resolver(full, ports, nets))
                    continue
                if {"m", "mult"} & set(parameters):
                    raise BotsineError(f"{where} sets a multiplier on {cell}, which the table does not count")
                if cell in mos_models:
                    if len(nodes) != len(TERMINALS):
                        raise BotsineError(f"{where} gives MOS {cell} {len(nodes)} nodes")
                    elements.append(Element("mos", full, nets, mos_models[cell]))
                elif cell in kit_capacitors:
                    ports, capacitors = kit_capacitors[cell]
                    if len(ports) != len(nodes):
                        raise BotsineError(f"{where} gives {cell} {len(nodes)} nodes for {len(ports)} ports")
                    terminal = dict(zip(ports, nets))
                    for element, a, b in capacitors:
                        elements.append(Element("kit", f"{full}.{element}", (terminal[a], terminal[b]), cell))
                else:
                    raise BotsineError(f"{where} places {cell}, which is neither a subcircuit of the netlist "
                                       "nor a kit device that the table knows")
            elif kind == "c" and path and name.startswith("cw"):
                if len(tokens) != 4:
                    raise BotsineError(f"{where} is not a wire capacitor with two nodes and a value: "
                                       f"{' '.join(tokens)}")
                value = number(tokens[3], f"{where} {name}")
                elements.append(Element("wire", full, (resolve(tokens[1]), resolve(tokens[2])), value=value))
            elif kind == "c" and not path:
                if len(tokens) < 4:
                    raise BotsineError(f"{where} is a capacitor without a value: {' '.join(tokens)}")
                elements.append(Element("bench", full, (resolve(tokens[1]), resolve(tokens[2]))))
            elif kind == "r" and path and name.startswith("rw"):
                continue
            # the bench's sources, behavioural ones included, hold no capacitance
            elif kind in "vib" and not path:
                continue
            else:
                raise BotsineError(f"{where} is an element that the table cannot count: {' '.join(tokens)}")

    expand(top, "", resolver("", (), ()))
    return elements


def table_name(flat):
    """The net's name as extraction gives it below the shaper (xdut.xmix.n1 is xmix_n1)."""
    prefix = f"{DUT}."
    return flat[len(prefix):].replace(".", "_") if flat.startswith(prefix) else flat


def mos_quantities(terminals, reverse=False):
    """Op quantities whose sum is the capacitance of a MOS's terminals tied together, with the rest held.

    One terminal gives the usual sums (gate cgg + cgso + cgdo + cgbo, drain cdd + cgdo + capbd, source
    css + cgso + capbs), and drain and source on one net add cds + csd.
    """
    # BSIM4 reports the intrinsic matrix with drain and source swapped when vds < 0, but the overlap and
    # junction capacitors keep the instance's own terminals.
    inner = terminals.translate(str.maketrans("ds", "sd")) if reverse else terminals
    intrinsic = [f"c{row}{column}" for row in inner for column in inner]
    return intrinsic + [name for name, pair in BRANCHES.items() if (pair[0] in terminals) != (pair[1] in terminals)]


def probe_name(kit, element, quantity):
    if element.kind == "mos":
        return kit["devices"]["probe"].format(path=element.name, model=kit["devices"][element.model],
                                              quantity=quantity)
    return f"@c.{element.name}[capacitance]" if element.kind == "kit" else f"@{element.name}[capacitance]"


@dataclass(frozen=True)
class Part:
    """One element's share of a net's capacitance, as a fixed value or a sum of op values."""
    kind: str
    forward: tuple = ()
    reverse: tuple = ()
    mode: str = ""
    value: float = 0.0

    def names(self):
        return self.forward + self.reverse + ((self.mode,) if self.mode else ())

    def capacitance(self, values):
        names = self.reverse if self.mode and values[self.mode] < 0 else self.forward
        return self.value + sum(values[name] for name in names)


def parts(kit, elements, net):
    """Every element's part of a net's capacitance."""
    found = []
    for element in elements:
        nets = [table_name(flat) for flat in element.nets]
        if net not in nets:
            continue
        if element.kind == "mos":
            tied = "".join(terminal for terminal, name in zip(TERMINALS, nets) if name == net)
            forward, reverse = ([probe_name(kit, element, quantity) for quantity in mos_quantities(tied, swapped)]
                                for swapped in (False, True))
            found.append(Part("device", tuple(forward), tuple(reverse), probe_name(kit, element, "vds")))
        elif element.kind == "wire":
            found.append(Part("wiring", value=element.value))
        elif nets[0] != nets[1]:
            found.append(Part("device" if element.kind == "kit" else "bench", (probe_name(kit, element, None),)))
    if not found:
        raise BotsineError(f"net {net} is on no device and no wire")
    return found


def op_deck(deck_text, names):
    """The deck with its control block replaced by an operating point and a print of every name."""
    blocks = re.findall(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*(?:\n|$)", deck_text)
    if len(blocks) != 1:
        raise BotsineError(f"the deck has {len(blocks)} control blocks, not one")
    control = ".control\nop\n" + "".join(f"print {name}\n" for name in names) + ".endc\n"
    return deck_text.replace(blocks[0], control)


class View:
    """One signoff sim folder of the shape bench: its deck, its cells and their flat elements."""

    def __init__(self, kit, view, folder, nets=NETS):
        self.kit, self.view, self.folder, self.nets = kit, view, Path(folder), nets
        for name in ("run.sp", "cells.spice"):
            if not (self.folder / name).is_file():
                raise BotsineError(f"{self.folder / name} is missing")
        self.deck = (self.folder / "run.sp").read_text()
        if not re.search(r"(?im)^\.include\s+\"?cells\.spice\"?\s*$", self.deck):
            raise BotsineError(f"{self.folder / 'run.sp'} does not include cells.spice")

        # refuse a folder of the other view
        if view == "extracted":
            self.cells = read_cells(self.folder / "cells.spice")
        else:
            self.cells = (self.folder / "cells.spice").read_text()
            if re.search(r"(?im)^[rc]w", self.cells):
                raise BotsineError(f"{self.folder / 'cells.spice'} holds extracted wires, so it is not the schematic")

        deck_parts = parse(self.deck, self.folder / "run.sp", title=True)
        cell_parts = parse(self.cells, self.folder / "cells.spice")
        self.elements = flatten({**deck_parts[0], **cell_parts[0]}, deck_parts[1] + cell_parts[1], kit)
        try:
            self.parts = {net: parts(kit, self.elements, net) for net in nets}
        except BotsineError as error:
            raise BotsineError(f"{error} in the {view} netlist of {self.folder}") from None

    def names(self):
        return list(dict.fromkeys(name for found in self.parts.values() for part in found for name in part.names()))

    def run(self, run_dir):
        """Op values of every name, from a copy of the deck run by the project's runner."""
        run_dir = Path(run_dir)
        shutil.rmtree(run_dir, ignore_errors=True)
        run_dir.mkdir(parents=True)
        shutil.copy(self.folder / "cells.spice", run_dir / "cells.spice")
        (run_dir / "deck.spice").write_text(op_deck(self.deck, self.names()))
        write_init(run_dir, self.kit["name"])
        run_deck(run_dir / "deck.spice")
        return self.values((run_dir / "ngspice.log").read_text(), f"{self.view} op in {run_dir}")

    def values(self, log, source):
        return printed_values(log, self.names(), source)

    def sums(self, values):
        """Net to its device, bench and wiring capacitance in F."""
        found = {}
        for net, net_parts in self.parts.items():
            found[net] = {"device": 0.0, "bench": 0.0, "wiring": 0.0}
            for part in net_parts:
                found[net][part.kind] += part.capacitance(values)
        return found


def rows(schematic, extracted):
    """Table rows in fF from the sums of both views."""
    found = []
    for net in NETS:
        found.append(Row(net, schematic[net]["device"] * 1e15, extracted[net]["device"] * 1e15,
                         extracted[net]["bench"] * 1e15, extracted[net]["wiring"] * 1e15))
        if found[-1].total <= 0:
            raise BotsineError(f"net {net} has a total capacitance of {found[-1].total:.4g} fF after extraction")
    return found


def largest_share(table):
    return max(table, key=lambda row: row.share)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BotsineError(f"git cannot name the commit: {result.stderr.strip()}")
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if state.returncode:
        raise BotsineError(f"git cannot tell whether the tree has changes: {state.stderr.strip()}")
    return result.stdout.strip() + ("+dirty" if state.stdout.strip() else "")


def formatted(row):
    return [row.net, f"{row.schematic_device:.3f}", f"{row.extracted_device:.3f}", f"{row.bench:.3f}",
            f"{row.wiring:.3f}", f"{row.total:.3f}", f"{row.share:.4f}"]


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m botsine.wiring", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", help="signoff sim folder of the extracted shape bench")
    parser.add_argument("--schematic", help="signoff sim folder of the shape bench on the schematic")
    parser.add_argument("--output", help="table to write (default runs/wiring_KIT.csv)")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        folders = {view: Path(getattr(args, view) or default_folder(args.kit, view, args.corner))
                   for view in ("schematic", "extracted")}
        views = {}
        for view, folder in folders.items():
            print(f"reading the {view} deck in {relative(folder)}", flush=True)
            if not folder.is_dir():
                raise BotsineError(f"{folder} is missing; run {signoff_command(args.kit, view, args.corner)}")
            views[view] = View(kit, view, folder)
        label = commit()

        # run both operating points
        def values(view):
            print(f"running the {view} op with {len(views[view].names())} prints", flush=True)
            return views[view].run(RUNS / "wiring" / f"{view}_{args.corner}")

        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(views, pool.map(values, views)))
        table = rows(views["schematic"].sums(found["schematic"]), views["extracted"].sums(found["extracted"]))
    except BotsineError as error:
        print(f"botsine.wiring: {error}", file=sys.stderr)
        return 2

    # write the table
    output = Path(args.output) if args.output else ROOT / "runs" / f"wiring_{args.kit}.csv"
    output.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by botsine.wiring at commit {label}: python3 -m botsine.wiring {' '.join(argv)}"]
    for view, folder in folders.items():
        made = (f", made by {signoff_command(args.kit, view, args.corner)}"
                if folder == default_folder(args.kit, view, args.corner) else "")
        lines.append(f"# {view} deck: {relative(folder / 'run.sp')}{made}")
    lines.append(f"# design_sha256: {design_hash(args.kit)}")
    lines += [f"# capacitance in fF at the operating point of the {BENCH} bench at {args.corner}, "
              "extracted total = extracted device + bench + wiring", ",".join(COLUMNS)]
    lines += [",".join(formatted(row)) for row in table]
    output.write_text("\n".join(lines) + "\n")

    # print the table
    print(f"wrote {relative(output)}")
    print("| " + " | ".join(COLUMNS) + " |")
    print("|---" * len(COLUMNS) + "|")
    for row in table:
        print("| " + " | ".join(formatted(row)) + " |")
    worst = largest_share(table)
    print(f"largest wiring share: {worst.net}, {worst.share:.1%} of {worst.total:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
