"""The wiring table of the sensitive nets."""

import shutil

import pytest

from botsine import ROOT, BotsineError, wiring
from botsine.kit import load_kit
from botsine.parity import design_hash
from botsine.simulate import deck_header, printed_values, run_deck, write_init
from slipped import copies as slipped_copies, forget as forget_slipped

CASES = ROOT / "tests" / "cases" / "wiring"
FREQUENCY = 1e6
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def case_folder(tmp_path, cells=None, deck=None):
    folder = tmp_path / "tt"
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(deck if deck is not None else (CASES / "run.sp").read_text())
    (folder / "cells.spice").write_text(cells if cells is not None else (CASES / "cells.spice").read_text())
    return folder


def wiring_of(view, net):
    return sum(part.value for part in view.parts[net] if part.kind == "wiring")


# reading the extracted netlist

def test_wiring_matches_a_hand_sum(kit, tmp_path):
    view = wiring.View(kit, "extracted", case_folder(tmp_path), nets=("clkdp", "xmix_n1", "bitp"))

    # Cw0 to vss, Cw1 to bitp and Cw2 from xmix_n1 touch clkdp pieces, and Cw3 does not
    expected = {"clkdp": 1.5e-15 + 2.25e-15 + 0.75e-15, "xmix_n1": 0.75e-15 + 4e-15, "bitp": 2.25e-15}
    for net, value in expected.items():
        print(f"{net}: {wiring_of(view, net) * 1e15:.3f} fF read, {value * 1e15:.3f} fF by hand")
        assert wiring_of(view, net) == pytest.approx(value, rel=1e-12)


def test_devices_are_found_on_their_nets(kit, tmp_path):
    view = wiring.View(kit, "extracted", case_folder(tmp_path), nets=("clkdp", "xmix_n1", "bitp"))
    names = {net: sorted(name for part in view.parts[net] if part.kind != "wiring" for name in part.forward)
             for net in view.nets}
    print(names)

    # X0's gate and X1's second end are on clkdp, X0's drain and X2's source on xmix_n1
    assert names["clkdp"] == sorted(["@m.xdut.x0.msky130_fd_pr__nfet_01v8[cgg]",
                                     "@m.xdut.x0.msky130_fd_pr__nfet_01v8[cgdo]",
                                     "@m.xdut.x0.msky130_fd_pr__nfet_01v8[cgso]",
                                     "@m.xdut.x0.msky130_fd_pr__nfet_01v8[cgbo]",
                                     "@c.xdut.x1.x0.xc1.c0[capacitance]"])
    assert names["xmix_n1"] == sorted(["@m.xdut.x0.msky130_fd_pr__nfet_01v8[cdd]",
                                       "@m.xdut.x0.msky130_fd_pr__nfet_01v8[cgdo]",
                                       "@m.xdut.x0.msky130_fd_pr__nfet_01v8[capbd]",
                                       "@m.xdut.x2.msky130_fd_pr__nfet_01v8[css]",
                                       "@m.xdut.x2.msky130_fd_pr__nfet_01v8[cgso]",
                                       "@m.xdut.x2.msky130_fd_pr__nfet_01v8[capbs]"])
    assert "@cwirep[capacitance]" in [name for part in view.parts["bitp"] for name in part.forward]


def cells_with(line, replaced="Cw0 clkdp__label0xn0 vss__label10xn0 1.5e-15"):
    text = (CASES / "cells.spice").read_text()
    assert replaced in text
    return text.replace(replaced, line)


@pytest.mark.parametrize("line, message", [
    ("Cw0 clkdp__label0xn0 1.5e-15", "line 10 is not a parasitic element"),
    ("Cw0 clkdp__label0xn0 vss__label10xn0 1.5e-15 m=2", "line 10 is not a parasitic element"),
    ("Cw0 clkdp__label0xn0 vss__label10xn0 1.5e-15x", "is not a number"),
    ("Cw0 clkdp__label0xn0 vss__label10xn0 nan", "which is not finite"),
], ids=["two fields", "a fifth field", "garbled value", "not finite"])
def test_garbled_wire_line_is_refused(kit, tmp_path, line, message):
    with pytest.raises(BotsineError, match=message) as error:
        wiring.View(kit, "extracted", case_folder(tmp_path, cells=cells_with(line)), nets=("clkdp",))
    print(error.value)


def test_net_in_no_element_is_refused(kit, tmp_path):
    with pytest.raises(BotsineError, match="net xmix_n2 is on no device and no wire in the extracted netlist"):
        wiring.View(kit, "extracted", case_folder(tmp_path), nets=("clkdp", "xmix_n2"))


@pytest.mark.parametrize("line, message", [
    ("X9 clkdp__label0xn0 vss missing_cell", "places missing_cell, which is neither"),
    ("X9 clkdp__label0xn0 bitp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2", "sets a multiplier"),
    ("L9 clkdp__label0xn0 vss 1n", "is an element that the table cannot count"),
    ("C9 clkdp__label0xn0 vss 1f", "is an element that the table cannot count"),
    ("B9 clkdp__label0xn0 vss v=0", "is an element that the table cannot count"),
], ids=["unknown cell", "multiplier", "inductor", "capacitor that is no wire", "behavioural source in a cell"])
def test_element_that_cannot_be_counted_is_refused(kit, tmp_path, line, message):
    cells = cells_with(line + "\nCw0 clkdp__label0xn0 vss__label10xn0 1.5e-15")
    with pytest.raises(BotsineError, match=message) as error:
        wiring.View(kit, "extracted", case_folder(tmp_path, cells=cells), nets=("clkdp",))
    print(error.value)


def test_views_are_not_mixed_up(kit, tmp_path):
    with pytest.raises(BotsineError, match="holds extracted wires, so it is not the schematic"):
        wiring.View(kit, "schematic", case_folder(tmp_path), nets=("clkdp",))
    cells = "\n".join(line for line in (CASES / "cells.spice").read_text().splitlines()
                      if not line.startswith(("Rw", "Cw")))
    with pytest.raises(BotsineError, match="holds no wire resistors, so it is not an extraction"):
        wiring.View(kit, "extracted", case_folder(tmp_path, cells=cells), nets=("clkdp",))


def test_deck_without_the_cells_or_a_control_block_is_refused(kit, tmp_path):
    deck = (CASES / "run.sp").read_text()
    with pytest.raises(BotsineError, match="does not include cells.spice"):
        wiring.View(kit, "extracted", case_folder(tmp_path, deck=deck.replace(".include cells.spice\n", "")))
    with pytest.raises(BotsineError, match="has 0 control blocks"):
        wiring.op_deck(deck.replace(".control", "").replace(".endc", ""), ["@cwirep[capacitance]"])


def test_value_that_ngspice_did_not_print_is_refused(kit, tmp_path):
    view = wiring.View(kit, "extracted", case_folder(tmp_path), nets=("bitp",))
    names = view.names()
    log = "\n".join(f"{name} = 1.0e-15" for name in names[1:])
    with pytest.raises(BotsineError, match=r"printed no value for .*" + names[0].replace("[", r"\[")):
        view.values(log, "test log")
    with pytest.raises(BotsineError, match="is not finite"):
        view.values(log + f"\n{names[0]} = nan", "test log")


@pytest.mark.parametrize("missing", ["folder", "run.sp", "cells.spice"])
def test_missing_input_fails_without_a_table(tmp_path, capsys, missing):
    folder = case_folder(tmp_path)
    if missing == "folder":
        shutil.rmtree(folder)
    else:
        (folder / missing).unlink()
    output = tmp_path / "wiring.csv"
    code = wiring.main(["sky130", "--schematic", str(folder), "--extracted", str(folder), "--output", str(output)])
    message = capsys.readouterr().err.strip()
    print(f"exit {code}: {message}")
    assert code == 2
    assert "is missing" in message
    assert not output.exists()


def test_wrong_kit_fails(tmp_path, capsys):
    code = wiring.main(["nokit", "--output", str(tmp_path / "wiring.csv")])
    message = capsys.readouterr().err.strip()
    print(f"exit {code}: {message}")
    assert code == 2 and "unknown kit 'nokit'" in message


# the greatest share

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_largest_share_is_picked_in_either_order(order):
    table = [wiring.Row("clkdp", 40.0, 40.0, 0.0, 10.0), wiring.Row("bitp", 40.0, 30.0, 0.0, 10.0)][::order]
    worst = wiring.largest_share(table)
    print(f"{[row.net for row in table]}: {worst.net} at {worst.share:.3f}")
    assert worst.net == "bitp" and worst.share == pytest.approx(0.25)


# terminal sums against an AC run
#
# Each measured node carries one element, and every other node of that element
# sits on a DC source, so the nodes can all be driven at once.

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
JUNCTIONS = "ad=1.16 as=1.16 pd=8.58 ps=8.58"
# node: (device line with its nodes, bias of the node, bias of each other node)
PROBES = {
    "g_fwd": (f"XA1 a1d g_fwd a1s 0 {NFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 1.0, {"a1d": 1.3, "a1s": 0.3}),
    "d_fwd": (f"XA2 d_fwd a2g a2s 0 {NFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 1.3, {"a2g": 1.0, "a2s": 0.3}),
    "s_fwd": (f"XA3 a3d a3g s_fwd 0 {NFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 0.3, {"a3d": 1.3, "a3g": 1.0}),
    "tied": (f"XB1 tied b1g tied 0 {NFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 1.3, {"b1g": 1.8}),
    "d_rev": (f"XC1 d_rev c1g c1s 0 {NFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 0.3, {"c1g": 1.0, "c1s": 1.3}),
    "s_rev": (f"XC2 c2d c2g s_rev 0 {NFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 1.3, {"c2d": 0.3, "c2g": 1.0}),
    "g_p": (f"XP1 p1d g_p p1s vdd {PFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 0.8, {"p1d": 0.5, "p1s": 1.5}),
    "d_p": (f"XP2 d_p p2g p2s vdd {PFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 0.5, {"p2g": 0.8, "p2s": 1.5}),
    "s_p": (f"XP3 p3d p3g s_p vdd {PFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 1.5, {"p3d": 0.5, "p3g": 0.8}),
    "d_prev": (f"XP4 d_prev p4g p4s vdd {PFET} W=4 L=0.15 nf=1 {JUNCTIONS}", 1.5, {"p4g": 0.8, "p4s": 0.5}),
    "bench": ("Cbench bench 0 10f", 0.9, {}),
    # M4's bias at the shape bench's operating point at tt (vgs 1.01, vds 0.51, vbs -0.79)
    "s_strong": (f"XD1 d1d d1g s_strong 0 {NFET} W=4 L=0.35 nf=1 {JUNCTIONS}", 0.79, {"d1d": 1.30, "d1g": 1.80}),
}
# nodes of the passive cell, which sits one level down
PASSIVE = {"res": 0.9, "resw": 1.2, "mim": 0.6}
PASSIVE_CELL = """* passive devices one level down
.subckt passive_cell res resw mim bias0 bias1 vss
XR1 res bias0 vss sky130_fd_pr__res_high_po W=0.69 L=8
XR2 bias1 resw vss sky130_fd_pr__res_high_po_0p69 l=7.35
XM1 mim vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends passive_cell
"""
STRONG = ("s_strong",)


def probe_deck():
    lines = [deck_header("sky130", "tt", cells=()).rstrip("\n"), ".include cells.spice", "Vdd vdd 0 1.8"]
    for node, (device, bias, others) in PROBES.items():
        lines.append(f"V{node} {node} 0 {bias} ac 1")
        lines += [f"V{other} {other} 0 {value}" for other, value in others.items()]
        lines.append(device)
    lines += [f"V{node} {node} 0 {bias} ac 1" for node, bias in PASSIVE.items()]
    lines += ["Vbias0 bias0 0 0.4", "Vbias1 bias1 0 0.7", "xpassive res resw mim bias0 bias1 0 passive_cell"]

    # capacitance of each node from the imaginary part of its source's current
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    lines += [f"let ac_{node} = -imag(i(V{node}))/(2*pi*{FREQUENCY})" for node in [*PROBES, *PASSIVE]]
    lines += [f"print ac_{node}" for node in [*PROBES, *PASSIVE]]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    """The probe folder and the AC capacitance of every node."""
    folder = tmp_path_factory.mktemp("probes") / "tt"
    folder.mkdir()
    (folder / "run.sp").write_text(probe_deck())
    (folder / "cells.spice").write_text(PASSIVE_CELL)
    run = tmp_path_factory.mktemp("ac")
    shutil.copy(folder / "run.sp", run / "deck.spice")
    shutil.copy(folder / "cells.spice", run / "cells.spice")
    write_init(run, "sky130")
    print("running the AC probe deck", flush=True)
    run_deck(run / "deck.spice")
    nodes = [*PROBES, *PASSIVE]
    found = printed_values((run / "ngspice.log").read_text(), [f"ac_{node}" for node in nodes], "AC probe run")
    return folder, {node: found[f"ac_{node}"] for node in nodes}


def op_sums(module, kit, folder, run_dir, nets):
    view = module.View(kit, "schematic", folder, nets=nets)
    print(f"running the op of the probe deck with {len(view.names())} prints", flush=True)
    sums = view.sums(view.run(run_dir))
    return {net: sums[net]["device"] + sums[net]["bench"] for net in nets}


def check_against_ac(sums, ac):
    misses = []
    for node, value in sums.items():
        error = value / ac[node] - 1
        print(f"{node}: op sum {value * 1e15:.4f} fF, AC {ac[node] * 1e15:.4f} fF, {error:+.2%}")
        if not abs(error) <= TOLERANCE:
            misses.append(f"{node} {error:+.2%}")
    assert not misses, f"op sums off the AC run by more than {TOLERANCE:.0%}: {', '.join(misses)}"


def test_terminal_sums_match_ac(kit, probes, tmp_path):
    folder, ac = probes
    nets = tuple(node for node in [*PROBES, *PASSIVE] if node not in STRONG)
    check_against_ac(op_sums(wiring, kit, folder, tmp_path / "op", nets), ac)


@pytest.mark.miss(r"op sums off the AC run by more than 1%: s_strong \+")
def test_source_sum_matches_ac_in_strong_inversion(kit, probes, tmp_path):
    folder, ac = probes
    check_against_ac(op_sums(wiring, kit, folder, tmp_path / "op", STRONG), ac)


# planted slips

@pytest.fixture(scope="module")
def slipped(tmp_path_factory):
    """A copy of the package with a slip patched in, imported under a name of its own."""
    copy = slipped_copies(tmp_path_factory, lambda folder: shutil.copytree(ROOT / "kits", folder / "kits"),
                          ("wiring",))
    yield lambda slip: copy(slip).wiring
    forget_slipped()


@pytest.mark.parametrize("slip", ["wiring_mos_not_swapped", "wiring_terminals_summed", "wiring_resistor_halved",
                                  "wiring_gate_overlap_dropped"])
def test_ac_check_catches_a_slip(kit, probes, slipped, tmp_path, slip):
    folder, ac = probes
    module = slipped(slip)
    assert module.__file__ != wiring.__file__
    nets = tuple(node for node in [*PROBES, *PASSIVE] if node not in STRONG)
    with pytest.raises(AssertionError, match="op sums off the AC run") as error:
        check_against_ac(op_sums(module, kit, folder, tmp_path / "op", nets), ac)
    print(f"{slip} caught: {error.value}")


# the committed record

def test_committed_table_reads():
    lines = (ROOT / "runs" / "wiring_sky130.csv").read_text().splitlines()
    print("\n".join(lines[:2]))
    assert lines[0].startswith("# generated by botsine.wiring at commit ")
    assert lines[0].endswith("python3 -m botsine.wiring sky130")
    rows = [line.split(",") for line in lines if not line.startswith("#")]
    assert tuple(rows[0]) == wiring.COLUMNS
    assert [row[0] for row in rows[1:]] == list(wiring.NETS)
    for net, _, device, bench, wire, total, share in rows[1:]:
        assert float(device) + float(bench) + float(wire) == pytest.approx(float(total), abs=2e-3), net
        assert float(wire) / float(total) == pytest.approx(float(share), abs=1e-4), net


# nets whose time constant or CLKD shape the design relies on
DRAWN_NETS = ("clkdp", "clkdn", "xmix_n1", "xmix_n2", "bitp", "bitn")
SIXTH = 1 / 6


def committed_shares():
    lines = (ROOT / "runs" / "wiring_sky130.csv").read_text().splitlines()
    hashes = [line.split(":", 1)[1].strip() for line in lines if line.startswith("# design_sha256:")]
    assert hashes == [design_hash("sky130")], "stale wiring table: its design hash differs from today's files"
    rows = [line.split(",") for line in lines if not line.startswith("#")]
    return {row[0]: (float(row[4]), float(row[5])) for row in rows[1:]}


def wiring_over_a_sixth(shares):
    """Nets of DRAWN_NETS whose wiring is more than a sixth of their capacitance, with the share."""
    return {net: wire / total for net, (wire, total) in shares.items()
            if net in DRAWN_NETS and wire > SIXTH * total}


@pytest.mark.parametrize("share, over", [(0.1666, False), (0.1668, True)])
def test_sixth_of_the_net_is_the_edge(share, over):
    assert bool(wiring_over_a_sixth({"clkdp": (share * 100.0, 100.0)})) is over
    assert not wiring_over_a_sixth({"outp": (0.9 * 100.0, 100.0)}), "held outputs are not among the nets"


@pytest.mark.miss(r"^wiring over a sixth")
def test_wiring_stays_within_a_sixth_of_the_net():
    shares = committed_shares()
    for net in DRAWN_NETS:
        wire, total = shares[net]
        print(f"{net}: {wire:.2f} fF of wiring in {total:.2f} fF, {wire / total:.1%}")
    over = wiring_over_a_sixth(shares)
    assert not over, "wiring over a sixth of the net: " + ", ".join(f"{net} {share:.1%}" for net, share in over.items())
