"""Sizes that the kit cannot draw are refused before anything is written."""

import subprocess
import sys
import tomllib

import pytest

from botsine import ROOT, BotsineError
from botsine.kit import load_kit, load_sizes
from botsine.netlist import CELLS, check_sizes, junctions, write_cells

SIZES = ROOT / "sizes" / "sky130.toml"
COMMITTED = ROOT / "cells" / "sky130"

# committed line, its edit, and the words of the refusal
REFUSED = {
    "m12 width negative": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = -32.0, l = 0.15, nf = 8 }",
                           r"\[mixer\] m12\.w = -32 is not positive"),
    "m34 width zero": ("m34 = { w = 16.0, l = 0.35, nf = 4 }", "m34 = { w = 0, l = 0.35, nf = 4 }",
                       r"\[mixer\] m34\.w = 0 is not positive"),
    "latch width negative": ("clock_pair = { w = 4.0, l = 0.15, nf = 2 }", "clock_pair = { w = -4.0, l = 0.15, nf = 2 }",
                             r"\[latch\] clock_pair\.w = -4 is not positive"),
    "m12 length 0.1": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.0, l = 0.1, nf = 8 }",
                       r"\[mixer\] m12\.l = 0\.1 um is shorter than the kit's least NMOS length of 0\.15 um"),
    "m12 without nf": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.0, l = 0.15 }",
                       r"\[mixer\] m12\.nf is missing; every size must be given"),
    "length just short": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.0, l = 0.145, nf = 8 }",
                          r"m12\.l = 0\.145 um is shorter than the kit's least NMOS length of 0\.15 um"),
    "length off grid": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.0, l = 0.152, nf = 8 }",
                        r"m12\.l = 0\.152 um is off the kit's 0\.005 um manufacturing grid"),
    "finger just narrow": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 3.32, l = 0.15, nf = 8 }",
                           r"m12 has fingers 0\.415 um wide, narrower than the kit's 0\.42 um"),
    "finger just wide": ("m56 = { w = 16.0, l = 0.5, nf = 4 }", "m56 = { w = 40.01, l = 0.5, nf = 2 }",
                         r"m56 has fingers 20\.005 um wide, wider than the largest of 20 um"),
    "finger off grid": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.01, l = 0.15, nf = 8 }",
                        r"m12\.w / m12\.nf = 4\.00125 um is off the kit's 0\.005 um manufacturing grid"),
    "fingers zero": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.0, l = 0.15, nf = 0 }",
                     r"m12\.nf = 0 is less than 1"),
    "fingers fractional": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.0, l = 0.15, nf = 8.0 }",
                           r"m12\.nf = 8\.0 is not a whole number"),
    "resistor just short": ("degeneration = { w = 1.41, l = 1.05 }", "degeneration = { w = 1.41, l = 0.595 }",
                            r"\[mixer\] degeneration\.l = 0\.595 um is shorter than the kit's least resistor length "
                            r"of 0\.6 um"),
    "resistor width not drawn": ("degeneration = { w = 1.41, l = 1.05 }", "degeneration = { w = 1.4, l = 0.75 }",
                                 r"degeneration\.w = 1\.4 um is not one of the widths that the kit draws"),
    "buffer load width": ("load = { w = 0.69, l = 8.0 }", "load = { w = 0.7, l = 8.0 }",
                          r"\[buffer\.stage 1\] load\.w = 0\.7 um is not one of the widths"),
    "units zero": ("half_units = 15", "half_units = 0", r"\[mixer\] half_units = 0 is less than 1"),
    "unit device width": ("unit = { w = 2.0, l = 0.5 }", "unit = { w = 0.415, l = 0.5 }",
                         r"\[latch\] unit has fingers 0\.415 um wide, narrower than the kit's 0\.42 um"),
    "current zero": ("idc_ua = 300", "idc_ua = 0", r"\[mixer\] idc_ua = 0 is not positive"),
    "unknown size": ("vb_units = 1", "vb_units = 1\nm7 = { w = 1.0, l = 0.15, nf = 1 }",
                     r"\[mixer\] m7 is not a size of this section"),
    "unknown field": ("m34 = { w = 16.0, l = 0.35, nf = 4 }", "m34 = { w = 16.0, l = 0.35, nf = 4, m = 2 }",
                      r"\[mixer\] m34\.m is not a field of a nmos size"),
    "missing latch size": ("slave_load = { w = 1.41, l = 1.5 }", "",
                           r"\[latch\] slave_load is missing; every size must be given, none has a default"),
    "pfet just short": ("mirror = { w = 4.0, l = 4.0 }", "mirror = { w = 4.0, l = 0.145 }",
                        r"\[trim\] mirror\.l = 0\.145 um is shorter than the kit's least PMOS length of 0\.15 um"),
    "pfet finger just narrow": ("mirror = { w = 4.0, l = 4.0 }", "mirror = { w = 0.415, l = 4.0 }",
                                r"\[trim\] mirror has fingers 0\.415 um wide, narrower than the kit's 0\.42 um"),
    "trim diode units zero": ("diode_units = 16", "diode_units = 0", r"\[trim\] diode_units = 0 is less than 1"),
    "trim switch just short": ("switch = { w = 1.0, l = 0.5, nf = 1 }", "switch = { w = 1.0, l = 0.145, nf = 1 }",
                               r"\[trim\] switch\.l = 0\.145 um is shorter than the kit's least NMOS length"),
    "width as text": ("m34 = { w = 16.0, l = 0.35, nf = 4 }", 'm34 = { w = "16", l = 0.35, nf = 4 }',
                      r"\[mixer\] m34\.w = '16' is not a number"),
}

# committed line and an edit that is just inside each limit
ACCEPTED = {
    "length at the least": ("m34 = { w = 16.0, l = 0.35, nf = 4 }", "m34 = { w = 16.0, l = 0.15, nf = 4 }"),
    "length on grid": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.0, l = 0.155, nf = 8 }"),
    "finger at the least": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 3.36, l = 0.15, nf = 8 }"),
    "finger at the largest": ("m56 = { w = 16.0, l = 0.5, nf = 4 }", "m56 = { w = 40.0, l = 0.5, nf = 2 }"),
    "finger on grid": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 32.04, l = 0.15, nf = 8 }"),
    "one finger": ("m12 = { w = 32.0, l = 0.15, nf = 8 }", "m12 = { w = 4.0, l = 0.15, nf = 1 }"),
    "resistor at the least": ("degeneration = { w = 1.41, l = 1.05 }", "degeneration = { w = 1.41, l = 0.6 }"),
    "one unit": ("half_units = 15", "half_units = 1"),
    "pfet at the least": ("mirror = { w = 4.0, l = 4.0 }", "mirror = { w = 4.0, l = 0.15 }"),
    "pfet finger at the least": ("mirror = { w = 4.0, l = 4.0 }", "mirror = { w = 0.42, l = 4.0 }"),
    "one diode unit": ("diode_units = 16", "diode_units = 1"),
    "buffer stage without capacitor": ("cap = { w = 3.0, l = 1.0, nf = 1 }", ""),
}


def edited(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text, f"sizes/sky130.toml no longer holds {old!r}"
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def snapshot(folder):
    return {cell: (folder / f"{cell}.spice").read_bytes() for cell in CELLS}


@pytest.mark.parametrize("case", REFUSED)
def test_size_past_a_limit_is_refused(tmp_path, case):
    old, new, message = REFUSED[case]
    path = edited(tmp_path, old, new)
    with pytest.raises(BotsineError, match=message) as refusal:
        write_cells("sky130", tmp_path / "cells", path)
    print(f"{case}: {refusal.value}")
    assert str(path) in str(refusal.value), "the refusal does not name the sizes file"
    assert not (tmp_path / "cells").exists(), "a refused sizes file wrote netlists"


@pytest.mark.parametrize("case", ACCEPTED)
def test_size_just_inside_a_limit_is_drawn(tmp_path, case):
    path = edited(tmp_path, *ACCEPTED[case])
    written = write_cells("sky130", tmp_path / "cells", path)
    print(f"{case}: wrote {len(written)} netlists")
    assert len(written) == len(CELLS)


def test_refused_sizes_leave_the_committed_netlists_untouched(tmp_path):
    before = snapshot(COMMITTED)
    path = edited(tmp_path, *REFUSED["m12 width negative"][:2])
    try:
        result = subprocess.run([sys.executable, "-m", "botsine.netlist", "sky130", "--sizes", str(path)],
                                cwd=ROOT, capture_output=True, text=True)
        print(result.stderr)
        assert result.returncode != 0
        assert "m12.w = -32 is not positive" in result.stderr
        assert snapshot(COMMITTED) == before, "a refused sizes file rewrote cells/sky130"
    finally:
        for cell, text in before.items():
            if (COMMITTED / f"{cell}.spice").read_bytes() != text:
                (COMMITTED / f"{cell}.spice").write_bytes(text)


def test_layout_writer_refuses_before_drawing(tmp_path):
    path = edited(tmp_path, *REFUSED["m12 length 0.1"][:2])
    result = subprocess.run([sys.executable, "-m", "botsine.layout", "sky130", "--sizes", str(path),
                             "--out", str(tmp_path / "layout")], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "m12.l = 0.1 um is shorter than the kit's least NMOS length" in result.stderr
    assert not (tmp_path / "layout").exists(), "the layout writer wrote before refusing"


@pytest.mark.parametrize("kit, path", [("sky130", "sizes/sky130.toml"), ("sky130", "sizes/first_cut/sky130.toml"),
                                       ("sg13g2", "sizes/first_cut/sg13g2.toml")])
def test_committed_sizes_can_be_drawn(kit, path):
    print(f"checking {path} against kits/{kit}.toml")
    check_sizes(load_kit(kit), load_sizes(kit, ROOT / path), path)


@pytest.mark.parametrize("width, refused", [(0.495, True), (0.5, False)])
def test_sg13g2_resistor_width(width, refused):
    sizes = load_sizes("sg13g2", ROOT / "sizes" / "first_cut" / "sg13g2.toml")
    sizes["mixer"]["degeneration"] = {"w": width, "l": 1.0}
    print(f"rppd {width} um wide")
    if refused:
        with pytest.raises(BotsineError, match=r"degeneration\.w = 0\.495 um is narrower than the kit's 0\.5 um"):
            check_sizes(load_kit("sg13g2"), sizes, "first cut")
    else:
        check_sizes(load_kit("sg13g2"), sizes, "first cut")


def test_sizes_without_a_buffer_stage_fail():
    with open(SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    sizes["buffer"] = {}
    with pytest.raises(BotsineError, match=r"\[buffer\] has no \[\[buffer.stage\]\]"):
        check_sizes(load_kit("sky130"), sizes, "sizes.toml")


def test_sizes_without_a_trim_fail():
    sizes = load_sizes("sky130")
    del sizes["trim"]
    with pytest.raises(BotsineError, match=r"\[trim\] is missing"):
        check_sizes(load_kit("sky130"), sizes, "sizes.toml")


def test_kit_without_pmos_limits_fails():
    kit = load_kit("sky130")
    del kit["drawing"]["pmos_min_length_um"]
    with pytest.raises(BotsineError, match=r"gives no \[drawing\] pmos_min_length_um, so the sizes .* cannot be "
                                           "checked"):
        check_sizes(kit, load_sizes("sky130"), "sizes/sky130.toml")


def test_kit_without_drawing_limits_fails():
    kit = load_kit("sky130")
    del kit["drawing"]["nmos_min_finger_um"]
    with pytest.raises(BotsineError, match="gives no \\[drawing\\] nmos_min_finger_um, so the sizes .* cannot be "
                                           "checked"):
        check_sizes(kit, load_sizes("sky130"), "sizes/sky130.toml")


# hand values: a column is one finger wide and 0.29 um long, drain first
@pytest.mark.parametrize("w, l, nf, layout, expected", [
    # one 4 um finger: a drain and a source column of 1.16 um2, 2 x (4 + 0.29) um round
    (4.0, 0.15, 1, "whole", "ad=1.16 as=1.16 pd=8.58 ps=8.58"),
    # two fingers drawn whole share the source: d s d
    (8.0, 2.0, 2, "whole", "ad=2.32 as=1.16 pd=17.16 ps=8.58"),
    # below the stagger length the same device is two single fingers
    (8.0, 0.15, 2, "whole", "ad=2.32 as=2.32 pd=17.16 ps=17.16"),
    # 15 fingers of 8 um in halves of 7 and 8: drains 4 + 5, sources 4 + 4, columns of 2.32 um2
    (120.0, 1.0, 15, "halves", "ad=20.88 as=18.56 pd=149.22 ps=132.64"),
    # the quad splits an odd count into twice as many fingers: 6 of 1 um
    (6.0, 0.35, 3, "quad", "ad=1.74 as=1.74 pd=15.48 ps=15.48"),
    (32.0, 0.15, 8, "singles", "ad=9.28 as=9.28 pd=68.64 ps=68.64"),
])
def test_junctions_follow_the_drawn_columns(w, l, nf, layout, expected):
    assert junctions(load_kit("sky130"), w, l, nf, layout) == expected


def test_unknown_transistor_layout_is_refused():
    with pytest.raises(BotsineError, match="unknown transistor layout"):
        junctions(load_kit("sky130"), 4.0, 1.0, 2, "diagonal")


def test_latch_has_no_junctions_until_it_is_drawn():
    text = (ROOT / "cells" / "sky130" / "comparator_latch.spice").read_text()
    laid_out = (ROOT / "cells" / "sky130" / "sine_shaper.spice").read_text()
    assert " ad=" not in text
    assert all(" ad=" in line for line in laid_out.splitlines() if "nfet" in line and line.startswith("X"))


def instance_sizes(text):
    """W, L and nf of each instance line, by name."""
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            sizes[fields[0]] = (float(values["W"]), float(values["L"]), int(values["nf"]), fields)
    return sizes


def test_template_renders_the_trim_from_the_sizes(tmp_path):
    trim = load_sizes("sky130")["trim"]
    write_cells("sky130", tmp_path, SIZES)
    rendered = instance_sizes((tmp_path / "trim_dac.spice").read_text())
    unit, mirror = trim["unit"], trim["mirror"]
    expected = {
        "XMR": (trim["reference"]["w"], trim["reference"]["l"], trim["reference"]["nf"]),
        "XMPD": (mirror["w"] * trim["mirror_fingers"], mirror["l"], trim["mirror_fingers"]),
        "XMPO": (mirror["w"], mirror["l"], 1),
        "XMD": (unit["w"] * trim["diode_units"], unit["l"], trim["diode_units"]),
        "XSA": (trim["sign"]["w"], trim["sign"]["l"], trim["sign"]["nf"]),
        "XSB": (trim["sign"]["w"], trim["sign"]["l"], trim["sign"]["nf"]),
    }
    for bit in range(5):
        expected[f"XMU{bit}"] = (unit["w"] * 2 ** bit, unit["l"], 2 ** bit)
        expected[f"XS{bit}"] = (trim["switch"]["w"], trim["switch"]["l"], trim["switch"]["nf"])
    assert sorted(rendered) == sorted(expected)
    for name, (w, l, nf) in expected.items():
        print(f"{name}: W={rendered[name][0]:g} L={rendered[name][1]:g} nf={rendered[name][2]}")
        assert rendered[name][:3] == (pytest.approx(w), pytest.approx(l), nf), name

    # check the models, the bodies and the instance in sine_shaper
    assert all(rendered[name][3][5] == "sky130_fd_pr__pfet_01v8" and rendered[name][3][4] == "vdd"
               for name in ("XMPD", "XMPO"))
    assert all(fields[5] == "sky130_fd_pr__nfet_01v8" and fields[4] == "vss"
               for name, (_, _, _, fields) in rendered.items() if name not in ("XMPD", "XMPO"))
    shaper = (tmp_path / "sine_shaper.spice").read_text()
    assert "xtrim outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vss trim_dac" in shaper
    assert (tmp_path / "trim_dac.spice").read_bytes() == (COMMITTED / "trim_dac.spice").read_bytes()
