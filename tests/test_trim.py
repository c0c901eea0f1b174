"""Trim DAC of the right pair's split."""

import pytest

from botsine import BotsineError, trim
from botsine.kit import load_sizes
from botsine.simulate import printed_values

import spice

CORNER = "tt"
UNITS_TOLERANCE = 0.03
ZERO_SHARE = 0.01


def test_codes_map_to_sign_and_magnitude():
    assert trim.bits_of(0) == [0, 0, 0, 0, 0, 1]
    assert trim.bits_of(1) == [1, 0, 0, 0, 0, 1]
    assert trim.bits_of(-1) == [1, 0, 0, 0, 0, 0]
    assert trim.bits_of(25) == [1, 0, 0, 1, 1, 1]
    assert trim.bits_of(-31) == [1, 1, 1, 1, 1, 0]
    assert trim.bits_of(0, sign=0) == [0, 0, 0, 0, 0, 0]
    with pytest.raises(BotsineError, match="has the sign bit 0"):
        trim.bits_of(3, sign=0)


@pytest.mark.parametrize("code", [32, -32, 1.0, True, "5"])
def test_code_outside_the_range_is_refused(code):
    with pytest.raises(BotsineError, match="is not a whole number from -31 to 31"):
        trim.bits_of(code)


def synthetic_point(outp, outn, margins=None):
    """An operating point with the given output currents in uA and saturation margins in V."""
    point = {"outp": outp * 1e-6, "outn": outn * 1e-6}
    for device in trim.SATURATED:
        margin = (margins or {}).get(device, 0.3)
        point[device, "vds"] = 0.1 + margin
        point[device, "vdsat"] = 0.1
        point[device, "id"] = 1e-6
    return point


def synthetic_corner(step_pct, off_share=0.0, margins=None, idc=300.0):
    """Points at codes 0, +31 and -31 whose step and off-side share are the given ones."""
    unit = step_pct / 200 * idc
    off = off_share * unit
    return {
        0: synthetic_point(idc + 10, idc - 10),
        31: synthetic_point(idc + 10 + 31 * unit, idc - 10 + off, margins),
        -31: synthetic_point(idc + 10 + off, idc - 10 + 31 * unit, margins),
    }


@pytest.mark.parametrize("step, missed", [(0.2719, True), (0.272, False), (0.300, False), (0.3001, True)])
def test_step_just_past_each_bound_is_missed(step, missed):
    figures = trim.corner_figures(synthetic_corner(step))
    failures = trim.corner_failures("tt", figures)
    print(f"step {step} %: {figures['step_plus_pct']:.5f} / {figures['step_minus_pct']:.5f} %, {failures}")
    assert figures["step_plus_pct"] == pytest.approx(step)
    assert bool(failures) == missed


@pytest.mark.parametrize("step", [0.272, 0.300])
def test_step_on_a_bound_is_met(step):
    figures = {"step_plus_pct": step, "step_minus_pct": step, "off_plus_share": 0.0, "off_minus_share": 0.0,
               "margin_plus_v": 0.0, "margin_plus_device": "xmd", "margin_minus_v": 0.0,
               "margin_minus_device": "xmd"}
    assert trim.corner_failures("tt", figures) == []


@pytest.mark.parametrize("share, missed", [(0.0099, False), (0.0101, True)])
def test_off_side_just_past_its_share_is_missed(share, missed):
    figures = trim.corner_figures(synthetic_corner(0.286, off_share=share))
    failures = trim.corner_failures("tt", figures)
    print(f"off share {share}: {figures['off_plus_share']:.5f}, {failures}")
    assert bool(failures) == missed
    assert all("off_" in failure for failure in failures)


@pytest.mark.parametrize("first, second", [(-0.001, 0.05), (0.05, -0.001)])
def test_least_margin_is_the_device_out_of_saturation(first, second):
    margins = {"xmu4": first, "xmpo": second}
    figures = trim.corner_figures(synthetic_corner(0.286, margins=margins))
    failing = "xmu4" if first < second else "xmpo"
    print(f"margins {margins}: least {figures['margin_plus_device']} {figures['margin_plus_v']:.4f} V")
    assert figures["margin_plus_device"] == failing
    assert figures["margin_plus_v"] == pytest.approx(-0.001)
    failures = trim.corner_failures("ss", figures)
    assert any(f"{failing} out of saturation at code +31" in failure for failure in failures)


def test_missing_code_fails():
    points = synthetic_corner(0.286)
    del points[-31]
    with pytest.raises(BotsineError, match="no operating point at code -31"):
        trim.corner_figures(points)


def test_point_without_vdsat_fails():
    points = synthetic_corner(0.286)
    del points[31]["xmd", "vdsat"]
    with pytest.raises(BotsineError, match="no vds or vdsat of xmd"):
        trim.corner_figures(points)


def test_dead_output_fails():
    points = synthetic_corner(0.286)
    points[0] = synthetic_point(0.0, 0.0)
    with pytest.raises(BotsineError, match="Idc reads"):
        trim.corner_figures(points)


def test_garbled_operating_point_fails():
    log = "i(vop) = 3.0e-04\ni(von) = nan-ish\n"
    with pytest.raises(BotsineError, match="not a number"):
        printed_values(log, ["i(vop)", "i(von)"], "log")
    with pytest.raises(BotsineError, match="printed no value for i\\(von\\)"):
        printed_values("i(vop) = 3.0e-04\n", ["i(vop)", "i(von)"], "log")


def test_gain_error_against_the_nominal_step():
    nominal = (synthetic_point(310, 290), synthetic_point(310 + 25 * 0.425, 290))
    sample = (synthetic_point(310, 290), synthetic_point(310 + 25 * 0.425 * 1.02, 290))
    assert trim.gain_errors(nominal, [sample]) == [pytest.approx(0.02)]
    with pytest.raises(BotsineError, match="sinks no current"):
        trim.gain_errors((nominal[0], nominal[0]), [sample])


def test_full_scale_sinks_31_units_from_the_signed_side(tmp_path):
    spice.require_ngspice()
    cells = spice.render_cells(tmp_path / "cells")
    points = {}
    for code in (0, 31, -31):
        points[code] = trim.operating_point(spice.KIT, CORNER, code, tmp_path / f"code_{code:+d}", cells)
    low = trim.operating_point(spice.KIT, CORNER, 0, tmp_path / "code_0_low", cells, sign=0)

    # take one unit as the diode's current over its unit count
    diode_units = load_sizes(spice.KIT)["trim"]["diode_units"]
    unit = points[0]["xmd", "id"] / diode_units
    print(f"{CORNER}: unit {unit * 1e6:.4f} uA from the diode's {points[0]['xmd', 'id'] * 1e6:.3f} uA")
    failures = []
    for code, side, other in ((31, "outp", "outn"), (-31, "outn", "outp")):
        sunk = points[code][side] - points[0][side]
        units = sunk / unit
        print(f"code {code:+d}: {sunk * 1e6:.4f} uA from {side} ({units:.3f} units), "
              f"{(points[code][other] - points[0][other]) * 1e9:+.3f} nA from {other}")
        if abs(units / 31 - 1) > UNITS_TOLERANCE:
            failures.append(f"code {code:+d} sinks {units:.3f} units from {side}, not 31 within 3 %")

    # check code 0 with either sign by the sign pair's own currents
    for sign, point in ((1, points[0]), (0, low)):
        share = (abs(point["xsa", "id"]) + abs(point["xsb", "id"])) / unit
        print(f"code 0, trim5 {sign}: the sign pair carries {share:.2e} of a unit")
        if share >= ZERO_SHARE:
            failures.append(f"code 0 with trim5 {sign} sinks {share:.4f} of a unit")
    assert not failures, "\n".join(failures)
