"""Pulse-area mismatch of each matched pair, and the remainder that a trim of the static split leaves."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import ROOT, BotsineError
from .gmid import Tables
from .kit import corner_table, load_kit
from .measure import SETTLE, measure
from .netlist import write_cells
from .simulate import RUNS, prepare, run_deck

BENCH = "shape"
FIGURE = "area_mismatch_pct"
SPLIT = "split_pct"
# matched pairs by the instance that takes the offset, and the cell file that holds it
PAIRS = {
    "M5/M6": ("sine_shaper", "XM5"),
    "M3/M4": ("sine_shaper", "XM3"),
    "M7/M8": ("sine_shaper", "XM7"),
    "M1/M2": ("sine_shaper", "XM1"),
    "buffer last pair": ("sine_shaper", "XMI11"),
    "latch slave pair": ("comparator_latch", "XMS1"),
    "latch slave cross pair": ("comparator_latch", "XMS3"),
    "latch clock pair": ("comparator_latch", "XMSK1"),
}
STEP_V = 3e-3


def with_offset(text, instance, offset):
    """The cell text with a source of `offset` volts in series with the gate of `instance`."""
    pattern = re.compile(rf"(?m)^({re.escape(instance)}) (\S+) (\S+) (.*)$")
    matches = list(pattern.finditer(text))
    if len(matches) != 1:
        raise BotsineError(f"{instance} appears {len(matches)} times in the cell netlist, not once")
    match = matches[0]
    gate = f"{match.group(3)}_offset"
    line = (f"{match.group(1)} {match.group(2)} {gate} {match.group(4)}\n"
            f"Voffset_{instance} {gate} {match.group(3)} {offset:.6g}")
    return text[:match.start()] + line + text[match.end():]


def gate_area(text, instance):
    match = re.search(rf"(?m)^{re.escape(instance)} .* W=(\S+) L=(\S+)", text)
    if not match:
        raise BotsineError(f"{instance} has no W= and L= in the cell netlist")
    return float(match.group(1)), float(match.group(2))


def vth_sigma(tables, width, length):
    """Sigma of a pair's threshold difference, with A_vt interpolated between the table's lengths."""
    rows = sorted((row["l_um"], row["avt_mv_um"]) for row in tables.pairs
                  if row["device"] == "nmos" and row["corner"] == "tt")
    lengths, coefficients = zip(*rows)
    if not lengths[0] <= length <= lengths[-1]:
        raise BotsineError(f"L = {length} um lies outside the mismatch table ({lengths[0]} to {lengths[-1]} um)")
    avt = float(np.interp(length, lengths, coefficients)) * 1e-3
    return avt / math.sqrt(width * length)


def area_figure(kit, corner, folder, cells, mismatch=False, seed=None):
    deck = (ROOT / "benches" / kit / f"{BENCH}.spice").read_text()
    path = prepare(deck, kit, corner, folder, cells, mismatch=mismatch, seed=seed)
    run_deck(path)
    fs = corner_table(load_kit(kit))[corner]["params"]["fs"]
    figures = measure(BENCH, path.parent / f"{BENCH}.dat", fs, SETTLE, None)[0]
    return figures[FIGURE], figures[FIGURE] - figures[SPLIT]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.contributions", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples for the total (seeds 1 to N)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--sizes", help="sizes file (default sizes/KIT.toml)")
    parser.add_argument("--name", default="contributions", help="run folder under build/runs")
    args = parser.parse_args(argv)
    folder = RUNS / args.name
    try:
        tables = Tables(args.kit)
        cells = folder / "cells"
        write_cells(args.kit, cells, args.sizes)
        texts = {name: (cells / f"{name}.spice").read_text() for name in ("sine_shaper", "comparator_latch")}

        # write one cell folder for each offset of each pair
        jobs = []
        for pair, (cell, instance) in PAIRS.items():
            for sign in (1, -1):
                variant = folder / f"{instance}_{'plus' if sign > 0 else 'minus'}"
                variant.mkdir(parents=True, exist_ok=True)
                for name, text in texts.items():
                    changed = with_offset(text, instance, sign * STEP_V) if name == cell else text
                    (variant / f"{name}.spice").write_text(changed)
                jobs.append((pair, sign, variant))
        print(f"{len(jobs)} offset runs and {args.samples} mismatch samples at {args.corner}", flush=True)

        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            offsets = list(pool.map(lambda job: area_figure(args.kit, args.corner, job[2] / "run", job[2]), jobs))
            samples = list(pool.map(
                lambda seed: area_figure(args.kit, args.corner, folder / f"sample{seed:03d}", cells, True, seed),
                range(1, args.samples + 1)))
    except BotsineError as error:
        print(f"botsine.contributions: {error}", file=sys.stderr)
        return 2

    # combine each sensitivity with the pair's Pelgrom sigma
    results = {(pair, sign): value for (pair, sign, _), value in zip(jobs, offsets)}
    print(f"| pair | W/L (um) | sigma dVth (mV) | {FIGURE} per mV | sigma of {FIGURE} | remainder per mV "
          "| sigma of the remainder |")
    print("|---|---|---|---|---|---|---|")
    totals = [0.0, 0.0]
    for pair, (cell, instance) in PAIRS.items():
        width, length = gate_area(texts[cell], instance)
        sigma_vth = vth_sigma(tables, width, length)
        slopes = [(results[pair, 1][index] - results[pair, -1][index]) / (2 * STEP_V * 1e3) for index in (0, 1)]
        sigmas = [abs(slope) * sigma_vth * 1e3 for slope in slopes]
        totals = [total + sigma ** 2 for total, sigma in zip(totals, sigmas)]
        print(f"| {pair} | {width:g}/{length:g} | {sigma_vth * 1e3:.3g} | {slopes[0]:+.4g} | {sigmas[0]:.3g} "
              f"| {slopes[1]:+.4g} | {sigmas[1]:.3g} |")
    print(f"predicted sigma of the pairs together: {math.sqrt(totals[0]):.3g} %, "
          f"of the remainder {math.sqrt(totals[1]):.3g} %")
    for index, name in enumerate((FIGURE, "remainder")):
        values = [sample[index] for sample in samples]
        mean, spread = float(np.mean(values)), float(np.std(values, ddof=1))
        print(f"{args.samples} mismatch samples at {args.corner}, {name}: mean {mean:.3g} %, sigma {spread:.3g} %, "
              f"mean - 3 sigma {mean - 3 * spread:.3g} %, mean + 3 sigma {mean + 3 * spread:.3g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
