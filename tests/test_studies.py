"""Study scripts: the sweep's settings, the parasitic groups and the injected offsets."""

import math

import pytest

from botsine import BotsineError
from botsine.contributions import vth_sigma, with_offset
from botsine.gmid import Tables
from botsine.kit import load_sizes
from botsine.parasitics import edited, variants
from botsine.sweep import apply, parse_setting

CELL = """.subckt sine_mixer clkdp clkdn bitp bitn outp outn ibias vdd vss
XM5 outp vb n2 vss sky130_fd_pr__nfet_01v8 W=8.0 L=0.5 nf=2
XM6 outn vb n2 vss sky130_fd_pr__nfet_01v8 W=8.0 L=0.5 nf=2
.ends sine_mixer
"""
EXTRACTED = """Cw0 bitn__label5xn0 outp__label6xn0 5e-15
Cw1 bitp__label4xn0 vss__label10xn0 2e-15
Cw2 outp__label6xn1 outn__label7xn0 1e-15
Rw0 outp__label6xn0 outp__label6xn1 12.5
X1 a b c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
"""


def test_setting_parses_paths_and_numbers():
    print(parse_setting("buffer.stage.2.load.l=9.4,10.3"), parse_setting("latch.slave_units=25,35"))
    assert parse_setting("buffer.stage.2.load.l=9.4,10.3") == ("buffer.stage.2.load.l", [9.4, 10.3])
    assert parse_setting("latch.slave_units=25,35") == ("latch.slave_units", [25, 35])


@pytest.mark.parametrize("text", ["mixer.m12.w", "mixer.m12.w=", "mixer.m12.w=4,x", "=4"])
def test_garbled_setting_fails(text):
    with pytest.raises(BotsineError):
        parse_setting(text)


def test_apply_counts_stages_from_one():
    sizes = load_sizes("sky130")
    apply(sizes, "buffer.stage.2.load.l", 7.0)
    print(f"stage 1 load {sizes['buffer']['stage'][0]['load']}, stage 2 load {sizes['buffer']['stage'][1]['load']}")
    assert sizes["buffer"]["stage"][1]["load"]["l"] == 7.0
    assert sizes["buffer"]["stage"][0]["load"]["l"] != 7.0


@pytest.mark.parametrize("path", ["buffer.stage.3.load.l", "buffer.stage.0.load.l", "mixer.m9.w", "mixer.m12.x"])
def test_apply_refuses_a_missing_size(path):
    with pytest.raises(BotsineError):
        apply(load_sizes("sky130"), path, 1.0)


def test_offset_goes_in_series_with_the_gate():
    text = with_offset(CELL, "XM5", 0.003)
    print(text)
    assert "XM5 outp vb_offset n2 vss" in text
    assert "Voffset_XM5 vb_offset vb 0.003" in text
    assert "XM6 outn vb n2 vss" in text


@pytest.mark.parametrize("instance", ["XM9", "XM"])
def test_offset_on_a_missing_instance_fails(instance):
    with pytest.raises(BotsineError, match="not once"):
        with_offset(CELL, instance, 0.003)


def test_vth_sigma_against_the_table():
    tables = Tables("sky130")
    row = next(row for row in tables.pairs if row["device"] == "nmos" and row["l_um"] == 0.5)
    expected = row["avt_mv_um"] * 1e-3 / math.sqrt(8 * 0.5)
    print(f"8/0.5 um: {vth_sigma(tables, 8, 0.5) * 1e3:.4f} mV, by hand {expected * 1e3:.4f} mV")
    assert vth_sigma(tables, 8, 0.5) == pytest.approx(expected, rel=1e-9)

    # halfway between two lengths, the coefficient is the mean of theirs
    low = next(row for row in tables.pairs if row["device"] == "nmos" and row["l_um"] == 0.25)["avt_mv_um"]
    high = next(row for row in tables.pairs if row["device"] == "nmos" and row["l_um"] == 0.35)["avt_mv_um"]
    middle = (low + high) / 2 * 1e-3 / math.sqrt(16 * 0.3)
    assert vth_sigma(tables, 16, 0.3) == pytest.approx(middle, rel=1e-9)


@pytest.mark.parametrize("length", [0.1, 2.5])
def test_vth_sigma_outside_the_table_fails(length):
    with pytest.raises(BotsineError, match="outside the mismatch table"):
        vth_sigma(Tables("sky130"), 8, length)


def test_parasitic_groups_remove_what_they_name():
    keep = variants()
    bits = edited(EXTRACTED, keep["no capacitors on bits"])
    coupling = edited(EXTRACTED, keep["no coupling capacitors"])
    shorted = edited(EXTRACTED, keep["wires shorted"])
    print(bits, coupling, shorted, sep="\n")
    assert "Cw0" not in bits and "Cw1" not in bits and "Cw2" in bits
    assert "Cw0" not in coupling and "Cw1" in coupling and "Cw2" not in coupling
    assert "Rw0 outp__label6xn0 outp__label6xn1 1e-3" in shorted and "12.5" not in shorted
    assert edited(EXTRACTED, keep["extracted"]) == EXTRACTED
    assert all("X1 a b c vss" in edited(EXTRACTED, test) for test in keep.values())
