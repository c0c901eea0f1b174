"""Headroom of the SKY130 mixer at the ss corner."""

import numpy as np
import pytest

from botsine import measure
from botsine.benches import render_bench
from botsine.kit import load_sizes

import spice

CORNER = "ss"
STOP = 12e-9
STEP = "5p"
SATURATED = ("xm1", "xm2", "xmta", "xmtb")
QUANTITIES = ("vds", "vdsat", "vgs", "vth", "id")

LEVELS_CONTROL = f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran {STEP} {STOP:g}
linearize
let clkd_p = v(xdut.clkdp)
let clkd_n = v(xdut.clkdn)
let bit_p = v(bitp)
wrdata levels.dat clkd_p clkd_n bit_p
.endc"""


def drive_levels(tmp_path, cells):
    """CLKD crest and trough and the bit levels over the second half of a transient of the bench drive."""
    deck = spice.with_control(render_bench(spice.KIT, "supply"), LEVELS_CONTROL)
    folder = tmp_path / "levels"
    spice.run(deck, CORNER, folder, cells)
    waves = measure.read_waveforms(folder / "levels.dat", ("time", "clkd_p", "clkd_n", "bit_p"))
    steady = waves["time"] >= STOP / 2
    clkd = np.concatenate((waves["clkd_p"][steady], waves["clkd_n"][steady]))
    bit = waves["bit_p"][steady]

    # Take the settled bit levels, not the overshoot after each edge, which rises above VDD.
    middle = 0.5 * (bit.max() + bit.min())
    return float(clkd.max()), float(clkd.min()), float(np.median(bit[bit > middle])), float(np.median(bit[bit < middle]))


def operating_deck(mixer, model, clkdp, clkdn, bit_high, bit_low, tail_current):
    """sine_mixer alone at one CLKD pair, with a copy of M3 carrying the whole tail current."""
    m3 = next((item for item in spice.instances(mixer) if item[0] == "xm3"), None)
    assert m3 is not None, "sine_mixer has no XM3"
    _, _, m3_model, m3_parameters = m3
    lines = [
        f"* sine_mixer operating point, clkdp {clkdp:.4f} V and clkdn {clkdn:.4f} V",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Iref vdd ibias {iref}",
        "Vop vdd outp {vdd - vout}",
        "Von vdd outn {vdd - vout}",
        f"Vclkdp clkdp 0 {clkdp:.6f}",
        f"Vclkdn clkdn 0 {clkdn:.6f}",
        f"Vbitp bitp 0 {bit_high:.6f}",
        f"Vbitn bitn 0 {bit_low:.6f}",
        "xmix clkdp clkdn bitp bitn outp outn ibias vdd vss sine_mixer",
        f"Xcopy3 outp bitp ncopy3 vss {m3_model} {' '.join(m3_parameters)}",
        f"Icopy3 ncopy3 0 {tail_current:.6g}",
    ]
    probes = {(device, quantity): spice.probe(f"xmix.{device}", model, quantity)
              for device in SATURATED for quantity in QUANTITIES}
    probes["copy3", "vgs"] = spice.probe("xcopy3", m3_model, "vgs")
    probes["copy3", "id"] = spice.probe("xcopy3", m3_model, "id")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {name}" for name in probes.values()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


@pytest.mark.miss(r"out of saturation at ss")
def test_mixer_saturates_at_crest_and_trough(tmp_path):
    cells = spice.render_cells(tmp_path / "cells")
    crest, trough, bit_high, bit_low = drive_levels(tmp_path, cells)
    print(f"{CORNER}: CLKD crest {crest:.4f} V, trough {trough:.4f} V, bit high {bit_high:.4f} V, "
          f"low {bit_low:.4f} V")
    assert bit_high - bit_low > 0.1, "the latch output did not swing in the second half of the transient"

    # run the operating points with the crest on either side
    mixer = spice.subcircuits(cells)["sine_mixer"]
    model = spice.nmos_model()
    # Take 2 Idc from the sizes file, because tails pushed out of saturation carry less than their design current.
    tail_current = 2 * load_sizes(spice.KIT)["mixer"]["idc_ua"] * 1e-6
    cases = {"crest on clkdp": (crest, trough), "crest on clkdn": (trough, crest)}
    decks = {case: operating_deck(mixer, model, *levels, bit_high, bit_low, tail_current)
             for case, levels in cases.items()}
    logs = spice.run_all([(deck, CORNER, tmp_path / f"op{index}", cells)
                          for index, (deck, _) in enumerate(decks.values())])
    points = {}
    for (case, (_, probes)), log in zip(decks.items(), logs):
        values = spice.printed(log, list(probes.values()))
        points[case] = {key: values[name] for key, name in probes.items()}

    # check saturation of M1, M2 and the half tails
    failures = []
    for case, point in points.items():
        print(case)
        for device in SATURATED:
            vds, vdsat = point[device, "vds"], point[device, "vdsat"]
            state = "saturated" if vds >= vdsat else "TRIODE"
            print(f"  {device.upper():5} vds {vds:.4f} vdsat {vdsat:.4f} vgs {point[device, 'vgs']:.4f} "
                  f"vth {point[device, 'vth']:.4f} id {point[device, 'id'] * 1e6:8.2f} uA  {state}")
            if vds < vdsat:
                failures.append(f"{case}: {device.upper()} vds {vds:.4f} V < vdsat {vdsat:.4f} V")

    # compare the CLKD levels with their bounds
    high_side, low_side = points["crest on clkdp"], points["crest on clkdn"]
    upper = bit_high - high_side["copy3", "vgs"] + high_side["xm1", "vth"]
    lower = low_side["xm1", "vgs"] + low_side["xmta", "vdsat"]
    print(f"M3 copy at {high_side['copy3', 'id'] * 1e6:.1f} uA: vgs {high_side['copy3', 'vgs']:.4f} V")
    print(f"crest {crest:.4f} V against at most {upper:.4f} V (bit high - Vgs(M3) + Vth(M1))")
    print(f"trough {trough:.4f} V against at least {lower:.4f} V (Vgs(M1) + Vdsat(tail))")
    assert not failures, "out of saturation at ss:\n" + "\n".join(failures)
