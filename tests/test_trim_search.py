"""The shape bench's trim search against a hand calculation from one sample's M5/M6 currents."""

import re

import pytest

from botsine import ROOT, measure
from botsine.benches import search_unit
from botsine.simulate import prepare, printed_values, run_deck

import spice

CORNER = "tt"
# a sample whose split needs a code of about -15 at tt, large enough that a factor of 2 in the step or a
# swapped sign cannot land within one step of the hand figure
SEED = 9
PROBE = "@m.xdut.xmix.{name}.msky130_fd_pr__nfet_01v8[id]"


def control_section(deck, lines):
    """The deck with its control section replaced by lines."""
    head, _, rest = deck.partition(".control\n")
    _, _, tail = rest.partition(".endc\n")
    return head + ".control\n" + "\n".join(lines) + "\n.endc\n" + tail


def test_code_nulls_the_split_of_m5_and_m6_by_hand(tmp_path):
    spice.require_ngspice()
    cells = spice.render_cells(tmp_path / "cells")
    deck = (ROOT / "benches" / spice.KIT / "shape.spice").read_text()

    # read M5 and M6 at the operating point of the same sample, bit held high and code 0
    probes = [PROBE.format(name=name) for name in ("xm5", "xm6")]
    op_deck = control_section(deck, ["set num_threads=1", "alter vhold dc = 1", "op",
                                     *(f"print {probe}" for probe in probes)])
    path = prepare(op_deck, spice.KIT, CORNER, tmp_path / "op", cells, mismatch=True, seed=SEED)
    log = (run_deck(path) / "ngspice.log").read_text()
    values = printed_values(log, probes, "the operating point")
    m5, m6 = (values[probe] for probe in probes)

    # run the bench's own search on the sample
    path = prepare(deck, spice.KIT, CORNER, tmp_path / "shape", cells, mismatch=True, seed=SEED)
    run_deck(path)
    record = measure.read_trim(path.parent / measure.TRIM_RECORD)
    figures = measure.split_figures(record)

    # M5 feeds outp and M6 outn, so their difference is the split of I_diff; the trim must take it back
    unit = search_unit(spice.KIT)
    split = m5 - m6
    hand_code = round(-split / unit)
    bench_split = (record["held_plus"] + record["held_minus"]) / 2
    print(f"M5 {m5 * 1e6:.3f} uA, M6 {m6 * 1e6:.3f} uA, split {split * 1e6:+.4f} uA, hand code {hand_code:+d}")
    print(f"bench: held-bit split {bench_split * 1e6:+.4f} uA, first code {record['first_code']:+.0f}, "
          f"trim_code {figures['trim_code']:+d}, residual at the first code {figures['trim_check_pct']:+.4f} %")
    assert abs(hand_code) >= 6
    assert bench_split == pytest.approx(split, rel=0.1)
    assert abs(record["first_code"] - hand_code) <= 1
    assert abs(figures["trim_code"] - hand_code) <= 1
