"""Tally of the extracted vss resistors by layout region."""

import pytest

from botsine import BotsineError, vssnet
from botsine.layout.cell import RING, TAP, CellLayout, Placed
from botsine.layout.placement import DUMMY, Slot

CELLS = """\
.subckt sine_shaper outp vss
Rw0 vss vss__label16xt1 2.5
Rw1 vss__label16xt1 vss__label16xn4 10
Rw2 outp outp__label6xt0 3
Rw3 vss__label16xn4 vss__label16xt2 7
Cw0 outp vss 1e-15
.ends
"""
RESISTANCE = """\
scale 1000 1 500000
rnode "label16x" 0 0 50 50 0
rnode "label16x.t1" 0 0 250 250 0
rnode "label16x.n4" 0 0 600 250 0
rnode "label16x.t2" 0 0 820 250 0
resist "label16x" "label16x.t1" 2.5
"""


def slot(name, device):
    return Slot(name, device, None, {})


def cell(name, width=1000, height=800):
    plan = CellLayout(name, ("vss",), width=width, height=height)
    plan.paint = [("psd", (0, 0, width, RING)), ("psd", (0, 600 - TAP // 2, width - RING - 60, 600 + TAP // 2))]
    plan.straps = [(450, 550)]
    return plan


@pytest.fixture
def found():
    trim = cell("trim_dac")
    trim.placed = [Placed(slot("XADUM_0_L", DUMMY), "array_0", 0, 0, (200, 200, 300, 280)),
                   Placed(slot("XMU4_0", "XMU4"), "array_0", 0, 0, (560, 200, 660, 280)),
                   Placed(slot("XMR", "XMR"), "switches", 0, 0, (700, 100, 760, 180)),
                   Placed(slot("XM1_0", "XM1"), "pair", 0, 0, (800, 400, 900, 480))]
    mixer = cell("sine_mixer")
    mixer.placed = [Placed(slot("XMR", "XMR"), "resistors", 0, 0, (200, 200, 300, 280))]
    placements = [("xmix", "sine_mixer", 0, 0), ("xtrim", "trim_dac", 1400, 0)]
    top = CellLayout("sine_shaper", ("vss",), width=2400, height=800)
    return vssnet.regions({"sine_mixer": mixer, "trim_dac": trim}, placements, top)


@pytest.mark.parametrize("point, region", [
    ((1600, 240), "dummies"),
    ((1750, 240), "tracks and spines"),
    ((1960, 240), "trim units"),
    ((2130, 150), "trim reference"),
    ((300, 280), "signal devices"),
    ((301, 280), "tracks and spines"),
    ((1450, 240), "guard ring"),
    ((1400 + RING, 240), "guard ring"),
    ((1400 + RING + 1, 240), "tracks and spines"),
    ((1700, 600), "tap strips"),
    ((1700, 500), "straps"),
    ((1200, 240), "between cells"),
])
def test_regions_claim_points_in_order(found, point, region):
    print(f"{point} lies in {vssnet.region_of(point, found)}")
    assert vssnet.region_of(point, found) == region


def test_device_claims_a_point_on_a_strap(found):
    assert vssnet.region_of((1400 + 850, 470), found) == "signal devices"
    assert vssnet.region_of((1400 + 850, 500), found) == "straps"


def test_point_outside_the_shaper_fails(found):
    with pytest.raises(BotsineError, match="outside the sine shaper"):
        vssnet.region_of((2401, 240), found)


def test_unplaced_cell_fails():
    with pytest.raises(BotsineError, match="places no trim_dac"):
        vssnet.regions({"trim_dac": cell("trim_dac")}, [("xmix", "sine_mixer", 0, 0)],
                       CellLayout("sine_shaper", ("vss",), width=10, height=10))


@pytest.mark.parametrize("first, second", [("dummies", "guard ring"), ("signal devices", "straps"),
                                           ("tap strips", "trim units")])
def test_resistor_key_ignores_the_order_of_its_ends(first, second):
    key = vssnet.resistor_key(first, second)
    print(f"{first} and {second}: {key}")
    assert key == vssnet.resistor_key(second, first)
    assert key.split(" / ") == sorted((first, second), key=vssnet.REGIONS.index)
    assert vssnet.resistor_key(first, first) == first


def test_ground_resistors_keep_vss_pairs_only():
    resistors, label = vssnet.ground_resistors(CELLS)
    print(resistors)
    assert label == "label16x"
    assert resistors == [("vss", "vss__label16xt1"), ("vss__label16xt1", "vss__label16xn4"),
                         ("vss__label16xn4", "vss__label16xt2")]


def test_netlist_without_vss_resistors_fails():
    with pytest.raises(BotsineError, match="no vss resistors"):
        vssnet.ground_resistors("Rw0 outp outp__label6xt0 3\n")


def test_two_vss_labels_fail():
    with pytest.raises(BotsineError, match="no single extraction label"):
        vssnet.ground_resistors("Rw0 vss__label16xt1 vss__label15xt0 3\n")


@pytest.mark.parametrize("node, name", [("vss", "label16x"), ("vss__label16xt12", "label16x.t12"),
                                        ("vss__label16xn8", "label16x.n8")])
def test_piece_names(node, name):
    assert vssnet.piece_name(node, "label16x") == name


def test_piece_of_another_label_fails():
    with pytest.raises(BotsineError, match="is not a piece of label16x"):
        vssnet.piece_name("vss__label15xt1", "label16x")


def test_read_nodes(tmp_path):
    path = tmp_path / "flat.res.ext"
    path.write_text(RESISTANCE)
    nodes = vssnet.read_nodes(path)
    print(nodes)
    assert nodes["label16x.t2"] == (820, 250) and len(nodes) == 4


@pytest.mark.parametrize("text, message", [
    ('rnode "label16x.t1" 0 0 250\n', "is not an rnode line"),
    ('rnode "label16x.t1" 0 0 2x0 250 0\n', "is not an rnode line"),
    ('resist "label16x" "label16x.t1" 2.5\n', "holds no rnode lines"),
])
def test_garbled_resistance_file_fails(tmp_path, text, message):
    path = tmp_path / "flat.res.ext"
    path.write_text(text)
    with pytest.raises(BotsineError, match=message):
        vssnet.read_nodes(path)


def test_missing_resistance_file_fails(tmp_path):
    with pytest.raises(BotsineError, match="is missing"):
        vssnet.read_nodes(tmp_path / "flat.res.ext")


def test_tally(found, tmp_path):
    path = tmp_path / "flat.res.ext"
    path.write_text(RESISTANCE.replace(" 250 250 ", " 1650 250 ").replace(" 600 250 ", " 1750 250 ")
                    .replace(" 820 250 ", " 1960 250 ").replace(" 50 50 ", " 1420 50 "))
    resistors, label = vssnet.ground_resistors(CELLS)
    by_resistor, by_node = vssnet.tally(resistors, label, vssnet.read_nodes(path), found)
    print(by_resistor, by_node)
    assert by_resistor == {"dummies / guard ring": 1, "dummies / tracks and spines": 1,
                           "trim units / tracks and spines": 1}
    assert by_node == {"guard ring": 1, "dummies": 1, "tracks and spines": 1, "trim units": 1}


def test_node_without_position_fails(found, tmp_path):
    path = tmp_path / "flat.res.ext"
    path.write_text("\n".join(line for line in RESISTANCE.splitlines() if "label16x.n4" not in line) + "\n")
    resistors, label = vssnet.ground_resistors(CELLS)
    with pytest.raises(BotsineError, match="has no position"):
        vssnet.tally(resistors, label, vssnet.read_nodes(path), found)
