"""Supply current of the SKY130 supply bench."""

import re

from botsine import measure
from botsine.benches import render_bench

import spice

CORNER = "tt"
BENCH = "supply"
AMMETERS = {"xlatch": "latch", "xdut": "shaper"}


def with_ammeters(deck):
    """The bench with a 0 V source in series with the vdd pin of each cell, and their currents written."""
    lines = deck.splitlines()
    for instance, name in AMMETERS.items():
        index = next((number for number, line in enumerate(lines) if line.split()[:1] == [instance]), None)
        assert index is not None, f"the {BENCH} bench has no {instance}"
        fields = lines[index].split()
        assert fields.count("vdd") == 1, f"{instance} does not have exactly one vdd pin: {lines[index]}"
        fields[fields.index("vdd")] = f"vdd_{name}"
        lines[index] = " ".join(fields)
        lines.insert(index + 1, f"Vsense_{name} vdd vdd_{name} 0")
    text = "\n".join(lines) + "\n"

    # write the two pin currents beside the bench's columns
    sensed = [f"let i_{name} = i(Vsense_{name})" for name in AMMETERS.values()]
    text, count = re.subn(r"(?m)^(wrdata \S+ .*)$",
                          "\n".join(sensed) + r"\n\1 " + " ".join(f"i_{name}" for name in AMMETERS.values()), text)
    assert count == 1, f"the {BENCH} bench has no single wrdata line"
    return text


def test_supply_holds_the_tail_current(tmp_path):
    cells = spice.render_cells(tmp_path / "cells")
    deck = with_ammeters(render_bench(spice.KIT, BENCH))
    folder = tmp_path / BENCH
    spice.run(deck, CORNER, folder, cells)

    # measure over the bench's own window
    parameters = spice.corner(CORNER)["params"]
    fs = parameters["fs"]
    periods = measure.BENCHES[BENCH][1]
    columns = ("time", "i_outp", "i_outn", "v_clk", "i_vdd", "i_latch", "i_shaper")
    waves = measure.read_waveforms(folder / f"{BENCH}.dat", columns)
    outputs = [waves[name] for name in ("time", "i_outp", "i_outn", "v_clk")]
    idd = measure.supply_figures(*outputs, waves["i_vdd"], fs, measure.SETTLE, periods)["idd_ma"] * 1e-3
    idc = measure.ripple_figures(*outputs, fs, measure.SETTLE, periods)["idc_ua"] * 1e-6
    window = measure.find_window(waves["time"], waves["v_clk"], fs, measure.SETTLE, periods)
    latch = float(measure.resample(window, waves["time"], waves["i_latch"]).mean())
    shaper = float(measure.resample(window, waves["time"], waves["i_shaper"]).mean())
    references = 2 * parameters["iref"]

    # balance the supply current
    rest = idd - latch - shaper - references
    print(f"idd {idd * 1e3:.4f} mA, latch vdd pin {latch * 1e3:.4f} mA, sine_shaper vdd pin {shaper * 1e3:.4f} mA, "
          f"references {references * 1e3:.4f} mA")
    print(f"idd less those {rest * 1e3:.4f} mA, 2 Idc {2 * idc * 1e3:.4f} mA "
          f"({(rest / (2 * idc) - 1) * 100:+.3f} %)")
    assert abs(rest - 2 * idc) <= 0.01 * 2 * idc, "idd less the pin and reference currents is not 2 Idc within 1 %"
