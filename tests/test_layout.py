"""Tests of the sine shaper layout writer."""

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from botsine import ROOT, BotsineError
from botsine.layout import LayoutError, build_layout
from botsine.layout.build import DELAYED, JOG_WIDTH, array_rows, plan_child, plan_top
from botsine.layout.cell import (PITCH, RING, SPINE, STRAP, TAP_CONTACT, TAP_STEP, TRACK, CellLayout, ShieldTrack,
                                 fence_tracks)
from botsine.layout.circuit import PMOS, buffer_stages, check_devices, read_netlist, trim_terminals
from botsine.layout.devices import GRID_UM, Footprint, Variant, footprint_from_layers, merge, read_mag, units
from botsine.layout.placement import (MIRROR, NEUTRAL, QUAD, QUAD_ROWS, TRIM_ROWS, array_sequences, buffer_rows,
                                      mixer_rows, pair_sequence, quad_sequences, trim_rows)

CELLS = ROOT / "cells" / "sky130"
NETLISTS = ("sine_mixer.spice", "delay_buffer.spice", "trim_dac.spice", "sine_shaper.spice")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The sine shaper drawn once by Magic from the committed netlists."""
    assert shutil.which("magic"), "magic is not on PATH, so the layout cannot be drawn"
    rc = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    assert rc.is_file(), f"{rc} is missing (PDK_ROOT is {os.environ.get('PDK_ROOT', 'unset')}), so the layout " \
                         f"cannot be drawn"
    folder = tmp_path_factory.mktemp("layout")
    return SimpleNamespace(folder=folder, result=build_layout("sky130", out_dir=folder, log=print))


def stand_in_footprint(variant):
    """A footprint shaped like the kit's, for placement without Magic."""
    if variant.kind == "res":
        half_width, half_length = units(variant.w) // 2, units(variant.l) // 2 + 430
        return Footprint((-half_width, -half_length, half_width, half_length),
                         [((-50, half_length - 80, 50, half_length), "a")],
                         [((-50, -half_length, 50, -half_length + 80), "b")])
    pitch = units(variant.l) + 90
    half_height = units(variant.w) // 2
    left = -variant.nf * pitch // 2
    columns = [left + index * pitch for index in range(variant.nf + 1)]
    up = [((x - 23, -half_height, x + 23, half_height), "d" if index % 2 == 0 else "s")
          for index, x in enumerate(columns)]
    down = [(((a + b) // 2 - 29, -half_height - 80, (a + b) // 2 + 29, -half_height - 34), "g")
            for a, b in zip(columns, columns[1:])]
    return Footprint((left - 40, -half_height - 90, columns[-1] + 40, half_height + 30), up, down)


class StandIns(dict):
    def __missing__(self, variant):
        self[variant] = stand_in_footprint(variant)
        return self[variant]


def mixer():
    return read_netlist(CELLS / "sine_mixer.spice")["sine_mixer"]


def with_fingers(subcircuit, outer, inner):
    """The mixer with its quad redrawn at other finger counts."""
    devices = dict(subcircuit.devices)
    for name, fingers in (("XM3", outer), ("XM4", outer), ("XM5", inner), ("XM6", inner),
                          ("XM7", outer), ("XM8", outer)):
        devices[name] = dataclasses.replace(devices[name], nf=fingers, w=2.0 * fingers)
    return dataclasses.replace(subcircuit, devices=devices)


def plan_mixer(subcircuit, footprints):
    cells = read_netlist(CELLS / "sine_shaper.spice")
    top = cells["sine_shaper"]
    nets = dict(zip(subcircuit.ports, top.devices["xmix"].nodes))
    buffer_nets = dict(zip(cells["delay_buffer"].ports, top.devices["xbuf"].nodes))
    trim_nets = dict(zip(cells["trim_dac"].ports, top.devices["xtrim"].nodes))
    return plan_child(subcircuit, mixer_rows(subcircuit), footprints, nets, buffer_nets, side="left",
                      outer_nets=trim_nets)


def assert_centred(plan):
    centre, points = plan.centroids(QUAD_ROWS)
    for device in QUAD + NEUTRAL:
        x, y = points[device]
        print(f"{device}: centroid off the quad centre by "
              f"({(x - centre[0]) * GRID_UM:+.4f}, {(y - centre[1]) * GRID_UM:+.4f}) um")
        assert abs(x - centre[0]) <= 1 and abs(y - centre[1]) <= 1, device


def test_quad_centroids_of_current_netlist():
    assert_centred(plan_mixer(mixer(), StandIns()))


@pytest.mark.parametrize("outer, inner", [(6, 3), (2, 2), (4, 1), (10, 6)])
def test_quad_centroids_of_other_finger_counts(outer, inner):
    assert_centred(plan_mixer(with_fingers(mixer(), outer, inner), StandIns()))


def test_quad_rows_hold_every_finger_with_end_dummies():
    plan = plan_mixer(mixer(), StandIns())
    devices = mixer().devices
    for row in QUAD_ROWS:
        placed = sorted((item for item in plan.placed if item.row == row), key=lambda item: item.x)
        assert placed[0].slot.device == placed[-1].slot.device == "dummy"
        assert set(placed[0].slot.nets.values()) == {"vss"}
    for device in QUAD + NEUTRAL:
        widths = [item.slot.variant.w for item in plan.placed if item.slot.device == device]
        assert sum(widths) == pytest.approx(devices[device].w)


def test_row_b_mirrors_row_a():
    row_a, row_b = quad_sequences(8, 4, 4)
    assert row_a == ["XM7", "XM8", "XM3", "XM4", "XM3", "XM4", "XM5", "XM6", "XM6", "XM5",
                     "XM4", "XM3", "XM4", "XM3", "XM8", "XM7"]
    assert row_b == list(reversed(row_a))
    assert pair_sequence(4) == ["XM1", "XM2", "XM2", "XM1", "XM1", "XM2", "XM2", "XM1"]


@pytest.mark.parametrize("outer", [4, 6])
def test_neutralising_pair_mirrors_about_the_quad_axis(outer):
    plan = plan_mixer(with_fingers(mixer(), outer, 2), StandIns())
    assert_centred(plan)
    centre, _ = plan.centroids(QUAD_ROWS)

    # check every neutralising finger against its mirror image in the same row
    for row in QUAD_ROWS:
        placed = [item for item in plan.placed if item.row == row]
        names = [item.slot.device for item in placed]
        assert names.count("XM7") == names.count("XM8") == outer // 2, row
        neutral = [item.centre[0] for item in placed if item.slot.device in NEUTRAL]
        for x in neutral:
            assert any(abs(2 * centre[0] - x - other) <= 1 for other in neutral), \
                f"{row}: no neutralising finger at the mirror image of x = {x * GRID_UM:.3f} um"


def test_taps_are_single_cuts_within_reach():
    plan = plan_mixer(mixer(), StandIns())
    cuts = [area for layer, area in plan.paint if layer == "psc"]
    print(f"{len(cuts)} tap contacts in {plan.name}")
    assert cuts
    assert all(x2 - x1 == TAP_CONTACT and y2 - y1 == TAP_CONTACT for x1, y1, x2, y2 in cuts)

    # check the spacing along each ring side
    centres = [((x1 + x2) // 2, (y1 + y2) // 2) for x1, y1, x2, y2 in cuts]
    sides = {"left": sorted(y for x, y in centres if x == RING // 2),
             "right": sorted(y for x, y in centres if x == plan.width - RING // 2),
             "bottom": sorted(x for x, y in centres if y == RING // 2),
             "top": sorted(x for x, y in centres if y == plan.height - RING // 2)}
    for side, points in sides.items():
        gaps = [second - first for first, second in zip(points, points[1:])]
        print(f"{side} side: {len(points)} cuts, widest gap {max(gaps) * GRID_UM:.2f} um")
        assert len(points) >= 2 and max(gaps) <= TAP_STEP, side


def test_tap_strips_join_the_ring_at_one_end():
    plan = plan_mixer(mixer(), StandIns())
    strips = [area for layer, area in plan.paint
              if layer == "psd" and area[0] == 0 and area[2] == plan.width and RING < area[1] < plan.height - RING]
    print(f"{len(strips)} tap strips in {plan.name}")
    assert strips
    for _, y1, _, y2 in strips:
        middle = (y1 + y2) // 2
        # A contact of the ring's right side can fall on a strip's row, so
        # its li1 pad, which lies inside the ring, is left out.
        li = [area for layer, area in plan.paint if layer == "locali" and area[1] < middle < area[3]
              and area[0] < plan.width - RING]
        mcon = [area for layer, area in plan.paint if layer == "mcon" and area[1] < middle < area[3]]
        assert any(area[0] == 0 for area in li) and max(area[2] for area in li) < plan.width - RING
        assert len(mcon) == 1 and mcon[0][2] <= RING


def source_ends(plan, footprints, devices):
    """Upper end of the metal1 stub on each source column of the named devices."""
    ends = []
    for item in plan.placed:
        if item.slot.device not in devices:
            continue
        for box, role in footprints[item.slot.variant].up:
            if role != "s":
                continue
            middle = item.x + (box[0] + box[2]) // 2
            stubs = [area for layer, area in plan.paint if layer == "metal1"
                     and area[0] < middle < area[2] and area[1] == item.y + box[3]]
            assert len(stubs) == 1, item.slot.name
            ends.append((item.slot.device, middle, stubs[0][3]))
    return ends


def test_mirror_sources_share_one_strap():
    footprints = StandIns()
    plan = plan_mixer(mixer(), footprints)
    devices = set(MIRROR) | {"XMTA", "XMTB"}
    assert len(plan.straps) == 2, "each of the two tail rows has its own strap"

    # find the strap under each source column
    on_strap = {}
    for y1, y2 in plan.straps:
        assert y2 - y1 == STRAP
        strap = [area for layer, area in plan.paint if layer == "metal1" and (area[1], area[3]) == (y1, y2)]
        assert len(strap) == 1
        vias = [area for layer, area in plan.paint if layer == "via1" and area[1] > y1 and area[3] < y2]
        assert any(area[0] <= RING // 2 <= area[2] for area in vias), "the strap does not reach the ring"
        for device, x, top in source_ends(plan, footprints, devices):
            if strap[0][0] < x < strap[0][2] and y1 < top <= y2:
                on_strap.setdefault(device, set()).add((y1, y2))
    ends = source_ends(plan, footprints, devices)
    print(f"{len(ends)} source columns of {', '.join(sorted(devices))} on {len(plan.straps)} straps")
    assert set(on_strap) == devices, "a source column lands on no strap"

    # check that the mirror shares its strap with both tails
    mirror = set.union(*(on_strap[name] for name in MIRROR if name in on_strap))
    assert len(mirror) == 1 and mirror <= on_strap["XMTA"] and mirror <= on_strap["XMTB"]


def neighbours(tracks, net):
    """Nets on the tracks just before and after `net` in a list of (position, net) tracks."""
    ordered = [name for _, name in sorted(tracks)]
    index = ordered.index(net)
    return {ordered[other] for other in (index - 1, index + 1) if 0 <= other < len(ordered)}


def test_bit_tracks_are_shielded_from_clock_and_outputs():
    plan = plan_mixer(mixer(), StandIns())
    bits, quiet = ("bitp", "bitn"), {"clkdp", "clkdn", "outp", "outn"}
    middle = plan.width / 2
    pins = [(y, net) for net, y in plan.pins.items()] + [(y, "vss") for y in plan.shield_pins]
    spines = [(x, net) for net, x in plan.spines.items()] + [(x, "vss") for x in plan.shield_spines]
    groups = {"pin tracks": pins,
              "left spines": [item for item in spines if item[0] < middle],
              "right spines": [item for item in spines if item[0] > middle]}

    # check the planned neighbours of each bit track
    for group, tracks in groups.items():
        for bit in bits:
            if bit not in {net for _, net in tracks}:
                continue
            near = neighbours(tracks, bit)
            print(f"{group}: {bit} lies beside {', '.join(sorted(near))}")
            assert not near & quiet, f"{group}: {bit} lies beside {', '.join(sorted(near & quiet))}"

    # check that the shield spines cover the bit spines
    metal1 = [area for layer, area in plan.paint if layer == "metal1"]
    for bit in bits:
        x = plan.spines[bit]
        spine = max((area for area in metal1 if area[0] == x - SPINE // 2 and area[2] == x + SPINE // 2),
                    key=lambda area: area[3] - area[1])
        shields = [area for area in metal1 for x_shield in plan.shield_spines
                   if abs(x_shield - x) <= PITCH and area[0] == x_shield - SPINE // 2
                   and area[2] == x_shield + SPINE // 2]
        print(f"{bit}: spine {spine[1] * GRID_UM:.2f} to {spine[3] * GRID_UM:.2f} um beside "
              f"{len(shields)} shield spines")
        assert len(shields) == 2, bit
        for area in shields:
            assert area[1] <= spine[1] and area[3] >= spine[3], bit


def magic_cell(path):
    """Labels of a .mag file in um by net, and its child uses with their offsets in um."""
    scale, labels, uses, use = 0.01, {}, {}, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["magscale"]:
            scale = 0.01 * int(fields[1]) / int(fields[2])
        elif fields[:1] == ["use"]:
            use = fields[2]
            uses[use] = (fields[1], 0.0, 0.0)
        elif fields[:1] == ["transform"] and use:
            uses[use] = (uses[use][0], int(fields[3]) * scale, int(fields[6]) * scale)
        elif fields[:1] == ["rlabel"]:
            x1, y1, x2, y2 = (int(value) * scale for value in fields[2:6])
            labels[fields[7]] = (x1, y1, x2, y2)
    return labels, uses


def test_pin_slots_line_up_the_shared_nets(drawn):
    top_labels, uses = magic_cell(drawn.folder / "sine_shaper.mag")
    top = read_netlist(CELLS / "sine_shaper.spice")["sine_shaper"]
    cells = read_netlist(CELLS / "sine_shaper.spice")

    # place each child's pins at their height in the top cell
    heights = {}
    for instance, (cell, _, dy) in uses.items():
        labels, _ = magic_cell(drawn.folder / f"{cell}.mag")
        for port, net in zip(cells[cell].ports, top.devices[instance].nodes):
            assert port in labels, f"{cell}.mag has no pin {port}"
            _, y1, _, y2 = labels[port]
            heights.setdefault(net, {})[instance] = (y1 + y2) / 2 + dy

    # check every shared net but CLKD at one height in every cell that has it and in the top label
    shared = sorted(net for net, places in heights.items() if len(places) >= 2 and net not in DELAYED)
    print(f"nets shared by two or more of {', '.join(uses)}: {', '.join(shared)}")
    assert set(shared) == {"vss", "vdd", "ibias", "outp", "outn"}
    assert {net for net, places in heights.items() if len(places) == 3} == {"vss", "vdd", "ibias"}
    for net in shared:
        _, y1, _, y2 = top_labels[net]
        places = dict(heights[net], top=(y1 + y2) / 2)
        print(f"{net}: " + ", ".join(f"{place} {y:.3f} um" for place, y in places.items()))
        assert max(places.values()) - min(places.values()) < 0.005, f"the {net} pins are not at one height"

    # check the buffer's shield tracks against the mixer's
    shaper, plans = drawn.result["top"], drawn.result["plans"]
    shields = {name: {y + shaper.height - plan.height for y in plan.shield_pins} for name, plan in plans.items()}
    for name, ys in shields.items():
        print(f"{name}: shield tracks at " + ", ".join(f"{y * GRID_UM:.3f} um" for y in sorted(ys)))
    assert shields["sine_mixer"] and shields["delay_buffer"] <= shields["sine_mixer"]


def test_pin_tracks_stop_at_their_edge():
    plan = plan_mixer(mixer(), StandIns())
    metal2 = [area for layer, area in plan.paint if layer == "metal2"]

    # check that each pin track runs from its spine to its own edge only
    for net, edge in (("bitp", "right"), ("outn", "right")):
        y = plan.pins[net]
        track = [area for area in metal2 if area[1] == y - TRACK // 2 and area[3] == y + TRACK // 2
                 and (area[0] == 0 or area[2] == plan.width)]
        assert len(track) == 1, net
        x1, _, x2, _ = track[0]
        print(f"{net}: pin track from {x1 * GRID_UM:.2f} to {x2 * GRID_UM:.2f} um of {plan.width * GRID_UM:.2f} um")
        assert (x2 == plan.width and x1 > plan.width // 2) if edge == "right" else (x1 == 0 and x2 < plan.width // 2)

    # check that ibias and vdd cross the mixer, from the buffer to the trim DAC
    for net in ("ibias", "vdd"):
        y = plan.pins[net]
        assert any(area[0] == 0 and area[2] == plan.width and area[1] == y - TRACK // 2 for area in metal2), net

    # check that CLKD takes no pin slot and leaves on its channel track
    for net in DELAYED:
        assert net not in plan.spines, f"{net} has a spine in the mixer, though it has one track"
        y = plan.pins[net]
        assert any(area[0] == 0 and area[1] == y - TRACK // 2 for area in metal2), net


def planned_cell(name, width, height, pins):
    cell = CellLayout(name, tuple(pins), width=width, height=height)
    cell.pins = dict(pins)
    return cell


def delayed_tops(buffer_ys, mixer_ys):
    """Two cells whose only pins are the two CLKD nets, at the given heights."""
    buffer = planned_cell("delay_buffer", 4000, 10000, {"outp": buffer_ys[0], "outn": buffer_ys[1]})
    mixer = planned_cell("sine_mixer", 6000, 10000, {"clkdp": mixer_ys[0], "clkdn": mixer_ys[1]})
    top = SimpleNamespace(name="sine_shaper", ports=())
    return plan_top(top, buffer, mixer, {"outp": "clkdp", "outn": "clkdn"}, {"clkdp": "clkdp", "clkdn": "clkdn"})


@pytest.mark.parametrize("buffer_ys, mixer_ys", [((8000, 7900), (3000, 2900)), ((7900, 8000), (3000, 2900)),
                                                 ((3000, 2900), (8000, 7900)), ((8000, 7900), (8000, 7900))])
def test_clkd_jogs_keep_apart(buffer_ys, mixer_ys):
    shaper, _ = delayed_tops(buffer_ys, mixer_ys)
    verticals = [area for layer, area in shaper.paint if layer == "metal3" and area[2] - area[0] == JOG_WIDTH]
    print("metal3 jogs: " + ", ".join(f"x {area[0] * GRID_UM:.2f} um, y {area[1] * GRID_UM:.2f} to "
                                      f"{area[3] * GRID_UM:.2f} um" for area in verticals))
    assert len(verticals) == 2 and verticals[0][2] + TRACK <= verticals[1][0]

    # check each label on its own net's metal2 at the mixer's height
    labels = {text: area for text, layer, area, _ in shaper.labels}
    for net, y in zip(DELAYED, mixer_ys):
        assert labels[net][1] == y - TRACK // 2, net


def test_clkd_jogs_refuse_touching_pieces():
    # the buffer's clkdp leaves at the height where the mixer's clkdn enters, and its
    # jog lies further out, so the two metal2 pieces would meet in the gap
    with pytest.raises(LayoutError, match="too close"):
        delayed_tops((8000, 7900), (3000, 8000))


def copy_netlists(folder):
    for name in NETLISTS:
        shutil.copy(CELLS / name, folder / name)


def test_missing_netlist_fails_clearly(tmp_path):
    copy_netlists(tmp_path)
    (tmp_path / "sine_mixer.spice").unlink()
    with pytest.raises(LayoutError, match=r"sine_mixer\.spice is missing"):
        build_layout("sky130", out_dir=tmp_path / "out", cells_dir=tmp_path, log=print)


def test_missing_netlist_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "botsine.layout", "sky130", "--cells", str(tmp_path),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_missing_sizes_file_fails_clearly(tmp_path):
    with pytest.raises(BotsineError, match="sizes file .* is missing"):
        build_layout("sky130", out_dir=tmp_path / "out", sizes_path=tmp_path / "none.toml", log=print)


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="nokit"):
        build_layout("nokit", out_dir=tmp_path, log=print)


def test_unknown_device_fails_clearly(tmp_path):
    copy_netlists(tmp_path)
    path = tmp_path / "sine_mixer.spice"
    text = path.read_text().replace(
        ".ends sine_mixer", "XMEXTRA n1 vb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1\n.ends sine_mixer")
    path.write_text(text)
    with pytest.raises(LayoutError, match="does not know how to place XMEXTRA"):
        build_layout("sky130", out_dir=tmp_path / "out", cells_dir=tmp_path, log=print)


def test_missing_magic_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        build_layout("sky130", out_dir=tmp_path / "out", log=print)


def test_build_writes_every_output(drawn):
    for name in ("sine_mixer.mag", "delay_buffer.mag", "trim_dac.mag", "sine_shaper.mag", "sine_shaper.gds",
                 "sine_shaper.lef"):
        assert (drawn.folder / name).stat().st_size > 0, name
    assert_centred(drawn.result["plans"]["sine_mixer"])
    assert_trim_centred(drawn.result["plans"]["trim_dac"])
    top = drawn.result["top"]
    assert top.width * top.height * GRID_UM ** 2 < 12000
    text = (drawn.folder / "sine_shaper.mag").read_text()
    for net in ("clkp", "clkn", "bitp", "bitn", "outp", "outn", "ibias", "vdd", "vss", "clkdp", "clkdn",
                "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"):
        assert f" {net}\n" in text, net


def mirror_name(name):
    """The other half's device of a buffer stage (XMI01 and XMI02, XRL11 and XRL12)."""
    return name[:-1] + {"1": "2", "2": "1"}[name[-1]]


def test_buffer_rows_mirror_about_the_centre():
    buffer = read_netlist(CELLS / "delay_buffer.spice")["delay_buffer"]
    stages = buffer_stages(buffer)
    rows = {row.name: [slot.device for slot in row.slots] for row in buffer_rows(buffer, stages)}
    pairs = rows["pairs"]
    loads = [name for name in rows["resistors"] if name.startswith("XRL")]
    print(f"pairs row: {' '.join(pairs)}")
    print(f"loads: {' '.join(loads)}")
    for sequence in (pairs, loads):
        assert sequence == [mirror_name(name) for name in reversed(sequence)]
    half = len(pairs) // 2
    assert all(name.endswith("1") for name in pairs[:half]), "the first halves belong on the left"
    for stage in range(stages):
        assert f"XRD{stage}" in rows["resistors"]



def test_shielded_pairs_are_fenced_in_their_channel():
    shielded = {"clkdp", "clkdn", "bitp", "bitn"}
    fenced = fence_tracks(["ibias", "clkdp", "clkdn", "bitp", "bitn", "outp"], shielded, (2, "down"))
    names = ["vss" if isinstance(name, ShieldTrack) else name for name in fenced]
    print(" ".join(names))
    assert names == ["ibias", "vss", "clkdp", "clkdn", "vss", "bitp", "bitn", "vss", "outp"]
    assert fence_tracks(["clkdp", "clkdn"], shielded, (0, "up")) == ["clkdp", "clkdn"], "the row is the fence at an end"
    assert fence_tracks(["ibias", "outp", "outn"], shielded, (0, "up")) == ["ibias", "outp", "outn"]


def buffer_plan(footprints):
    cells = read_netlist(CELLS / "sine_shaper.spice")
    top, buffer = cells["sine_shaper"], cells["delay_buffer"]
    nets = dict(zip(buffer.ports, top.devices["xbuf"].nodes))
    mixer_nets = dict(zip(cells["sine_mixer"].ports, top.devices["xmix"].nodes))
    return plan_child(buffer, buffer_rows(buffer, buffer_stages(buffer)), footprints, nets, mixer_nets, side="right")


def test_clkd_halves_carry_equal_track_lengths():
    plan = buffer_plan(StandIns())
    for channel, side in sorted({(channel, side) for channel, side, net in plan.tracks if net in ("outp", "outn")}):
        spans = {net: plan.tracks[(channel, side, net)][:2] for net in ("outp", "outn")
                 if (channel, side, net) in plan.tracks}
        print(f"channel {channel} {side}: " + ", ".join(f"{net} {x1 * GRID_UM:.2f} to {x2 * GRID_UM:.2f} um"
                                                      for net, (x1, x2) in spans.items()))
        assert len(spans) == 2, f"only {', '.join(spans)} in channel {channel}"
        # the halves may differ only by the distance between their spines
        lengths = [x2 - x1 for x1, x2 in spans.values()]
        apart = abs(plan.spines["outp"] - plan.spines["outn"])
        assert abs(lengths[0] - lengths[1]) <= apart, f"channel {channel}: CLKD halves differ in length"


def trim():
    return read_netlist(CELLS / "trim_dac.spice")["trim_dac"]


def plan_trim(footprints):
    cells = read_netlist(CELLS / "sine_shaper.spice")
    top, subcircuit = cells["sine_shaper"], cells["trim_dac"]
    nets = dict(zip(subcircuit.ports, top.devices["xtrim"].nodes))
    mixer_nets = dict(zip(cells["sine_mixer"].ports, top.devices["xmix"].nodes))
    rows = trim_rows(subcircuit)
    return plan_child(subcircuit, rows, footprints, nets, mixer_nets, side="left", even_rows=array_rows(rows))


def assert_trim_centred(plan):
    names = [name for name in {item.row for item in plan.placed} if name.startswith("array")]
    centre, points = plan.centroids(names)
    devices = sorted(device for device in points if device != "dummy")
    assert devices == ["XMD", "XMU0", "XMU1", "XMU2", "XMU3", "XMU4"]
    for device in devices:
        x, y = points[device]
        print(f"{device}: centroid off the array centre by "
              f"({(x - centre[0]) * GRID_UM:+.4f}, {(y - centre[1]) * GRID_UM:+.4f}) um")
        assert abs(x - centre[0]) <= 1 and abs(y - centre[1]) <= 1, device


def test_trim_unit_centroids_sit_at_the_array_centre():
    assert_trim_centred(plan_trim(StandIns()))


def test_trim_array_rows_lie_at_an_even_pitch():
    plan = plan_trim(StandIns())
    centres = sorted({item.centre[1] for item in plan.placed if item.row.startswith("array")})
    pitches = {second - first for first, second in zip(centres, centres[1:])}
    print(f"{len(centres)} array rows at pitches of " + ", ".join(f"{pitch * GRID_UM:.3f}" for pitch in pitches) + " um")
    assert len(centres) == TRIM_ROWS and len(pitches) == 1


def test_trim_rows_end_in_dummies_on_vss():
    plan = plan_trim(StandIns())
    devices = trim().devices
    rows = sorted({item.row for item in plan.placed if item.row.startswith("array")})
    for row in rows:
        placed = sorted((item for item in plan.placed if item.row == row), key=lambda item: item.x)
        print(f"{row}: {' '.join(item.slot.device for item in placed)}")
        assert placed[0].slot.device == placed[-1].slot.device == "dummy", row
        assert set(placed[0].slot.nets.values()) == set(placed[-1].slot.nets.values()) == {"vss"}
        assert all(item.slot.device != "dummy" for item in placed[1:-1]), row

    # check that every unit is drawn once, all of one geometry
    units = [item for item in plan.placed if item.row in rows and item.slot.device != "dummy"]
    assert len({item.slot.variant for item in units}) == 1
    for device in ("XMD", *(f"XMU{bit}" for bit in range(5))):
        assert sum(item.slot.device == device for item in units) == devices[device].nf, device


def test_array_sequences_mirror_about_the_centre():
    counts = {"XMD": 16, "XMU0": 1, "XMU1": 2, "XMU2": 4, "XMU3": 8, "XMU4": 16}
    rows = array_sequences(counts)
    for row in rows:
        print(" ".join(name[2:] for name in row))
    assert len(rows) == TRIM_ROWS
    middle = rows[TRIM_ROWS // 2]
    assert middle == list(reversed(middle)) and middle[len(middle) // 2] == "XMU0"
    for index in range(TRIM_ROWS // 2):
        assert rows[-1 - index] == list(reversed(rows[index]))
    assert {name: sum(row.count(name) for row in rows) for name in counts} == counts


@pytest.mark.parametrize("counts, rows", [({"A": 3, "B": 1}, 7), ({"A": 4, "B": 2}, 6)])
def test_array_without_a_centre_is_refused(counts, rows):
    with pytest.raises(LayoutError, match="odd row count and at most one device of odd count"):
        array_sequences(counts, rows)


def test_trim_pins_leave_on_their_own_sides():
    plan = plan_trim(StandIns())
    metal2 = [area for layer, area in plan.paint if layer == "metal2"]
    for net, edge in [("outp", "left"), ("outn", "left"), ("ibias", "left"), ("vdd", "left")] + \
            [(f"trim{bit}", "right") for bit in range(6)]:
        y = plan.pins[net]
        track = [area for area in metal2 if area[1] == y - TRACK // 2 and (area[0] == 0 or area[2] == plan.width)]
        assert len(track) == 1, net
        x1, _, x2, _ = track[0]
        print(f"{net}: pin track from {x1 * GRID_UM:.2f} to {x2 * GRID_UM:.2f} um of {plan.width * GRID_UM:.2f} um")
        assert (x2 == plan.width and x1 > plan.width // 2) if edge == "right" else (x1 == 0 and x2 < plan.width // 2)


def test_trim_wiring_stays_off_the_sensitive_nets(drawn):
    plan = drawn.result["plans"]["trim_dac"]
    nets = {net for _, _, net in plan.tracks} | set(plan.spines) | set(plan.pins)
    print(f"trim_dac nets: {', '.join(sorted(nets))}")
    assert not nets & {"clkdp", "clkdn", "n1", "n2", "bitp", "bitn", "clkp", "clkn"}

    # check that only the outputs, the bias and the supplies cross from the mixer to the trim DAC
    _, uses = magic_cell(drawn.folder / "sine_shaper.mag")
    cells = read_netlist(CELLS / "sine_shaper.spice")
    top = cells["sine_shaper"]
    mixer_nets = set(top.devices["xmix"].nodes)
    trim_nets = set(top.devices["xtrim"].nodes)
    print(f"nets of both the mixer and the trim DAC: {', '.join(sorted(mixer_nets & trim_nets))}")
    assert mixer_nets & trim_nets == {"outp", "outn", "ibias", "vdd", "vss"}
    assert "xtrim" in uses


def test_pmos_mirror_shares_one_nwell(drawn):
    plan = drawn.result["plans"]["trim_dac"]
    wells = []
    for item in plan.placed:
        if item.slot.variant.kind != "pmos":
            continue
        layers = read_mag(drawn.folder / "footprints" / f"{item.slot.variant.key}.mag")
        wells += [(x1 + item.x, y1 + item.y, x2 + item.x, y2 + item.y) for x1, y1, x2, y2 in layers["nwell"]]
    devices = sorted({item.slot.device for item in plan.placed if item.slot.variant.kind == "pmos"})
    merged = merge(wells)
    print(f"{', '.join(devices)}: {len(wells)} n-well boxes in {len(merged)} wells")
    assert devices == ["XMPD", "XMPO"]
    assert len(merged) == 1, "the PMOS mirror lies in more than one n-well"

    # check that the n-tap guards' metal reaches vdd and that no other device is a PMOS
    pads = [item for item in plan.placed if item.slot.variant.kind == "pmos"]
    assert all(item.slot.nets["b"] == "vdd" for item in pads)
    assert all(item.slot.variant.kind != "pmos" for item in drawn.result["plans"]["sine_mixer"].placed)


def test_pmos_without_a_guard_is_refused():
    variant = Variant(PMOS, 4.0, 4.0, 1)
    layers = {"pdiff": [(-450, -360, 450, 430)], "metal1": [(-452, -352, -406, 424), (406, -352, 452, 424),
                                                           (-396, -451, 396, -405)]}
    with pytest.raises(LayoutError, match="has no n-tap guard"):
        footprint_from_layers(variant, layers)


def test_pmos_body_off_vdd_is_refused():
    subcircuit = trim()
    devices = dict(subcircuit.devices)
    devices["XMPO"] = dataclasses.replace(devices["XMPO"], nodes=("tr", "pr", "vdd", "vss"))
    with pytest.raises(LayoutError, match="XMPO has its body on vss; every PMOS body is its n-well on vdd"):
        check_devices(dataclasses.replace(subcircuit, devices=devices), trim_terminals())
