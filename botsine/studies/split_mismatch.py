"""Current split of M5/M6 pairs under mismatch."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import ROOT, BotsineError
from ..gmid import PairRun, Tables, draw_pairs, mismatch_deck
from ..kit import load_kit
from ..simulate import RUNS, printed_values, run_log
from . import write_record

# W/L in um, as the design notes list them
SIZES = ((8.0, 0.15), (16.0, 0.15), (64.0, 0.15), (16.0, 0.35), (8.0, 0.5), (16.0, 0.5), (32.0, 0.5),
         (4.0, 1.0), (8.0, 1.0), (16.0, 1.0))
# fingers as wide as those of M5/M6 in the sizes file
FINGER_UM = 4.0
CURRENT = 100e-6
SAMPLES = 30
SEED = 1
CORNER = "tt"
# the nominal device must carry CURRENT within this fraction
CURRENT_TOLERANCE = 1e-3
BIAS_STEPS = 8
COLUMNS = ("w_um", "l_um", "nf", "samples", "seed", "vgs", "id_ua", "gm_id", "sigma_split_pct")


def fingers(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


def bias_for_current(operating_point, vgs, current, steps=BIAS_STEPS):
    """Gate voltage at which operating_point(vgs) -> (id, gm) gives the current, by Newton steps."""
    for _ in range(steps):
        drain, gm = operating_point(vgs)
        if abs(drain / current - 1) <= CURRENT_TOLERANCE:
            return vgs, drain, gm
        if gm <= 0:
            raise BotsineError(f"gm is {gm:g} S at vgs {vgs:.4f} V, so the bias cannot be found")
        vgs += (current - drain) / gm
    raise BotsineError(f"the drain current did not reach {current * 1e6:g} uA within "
                       f"{CURRENT_TOLERANCE:.1%} in {steps} steps (last vgs {vgs:.4f} V)")


def split_sigma(ratios):
    """Sample sigma of the split, in %."""
    if len(ratios) < 2:
        raise BotsineError(f"a sigma needs at least two pairs, got {len(ratios)}")
    return 100 * float(np.std(ratios, ddof=1))


def nominal_point(kit, kit_name, width, length, vgs, folder):
    """Drain current and gm of one device of the pair, without mismatch."""
    deck, names = mismatch_deck(kit, "nmos", length, width, fingers(width), 1, [vgs])
    log = run_log(deck, kit_name, CORNER, folder, cells=())
    current, gm = names[0, 0, "a"]
    values = printed_values(log, [current, gm], str(folder))
    return values[current], values[gm]


def draw(kit_name, tables, width, length, folder):
    """Bias one size at CURRENT a device, then draw the pairs and return the record's row."""
    kit = load_kit(kit_name)
    start = tables.at("nmos", CORNER, length, "id_w", CURRENT / width, "vgs")
    vgs, drain, gm = bias_for_current(
        lambda gate: nominal_point(kit, kit_name, width, length, gate, folder / "bias"), start, CURRENT)

    # draw the pairs at that bias
    pair = PairRun("nmos", length, width, fingers(width), SAMPLES, SEED)
    ratios, _ = draw_pairs(kit_name, pair, [vgs], folder / "pairs")
    sigma = split_sigma(ratios[0])
    print(f"split_mismatch {kit_name}: {width:g}/{length:g} um ({fingers(width)} fingers) at vgs {vgs:.4f} V, "
          f"{drain * 1e6:.2f} uA, gm/ID {gm / drain:.2f}: sigma(dI/I) {sigma:.3f} %", flush=True)
    return {"w_um": width, "l_um": length, "nf": fingers(width), "samples": SAMPLES, "seed": SEED,
            "vgs": round(vgs, 5), "id_ua": round(drain * 1e6, 3), "gm_id": round(gm / drain, 3),
            "sigma_split_pct": round(sigma, 4)}


def record_path(kit_name):
    return ROOT / "runs" / "studies" / f"split_mismatch_{kit_name}.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.studies.split_mismatch", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", help="record to write (default runs/studies/split_mismatch_KIT.csv)")
    args = parser.parse_args(argv)
    try:
        load_kit(args.kit)
        tables = Tables(args.kit)
        folder = RUNS / "split_mismatch" / args.kit
        print(f"split_mismatch {args.kit}: {SAMPLES} pairs of each of {len(SIZES)} sizes at "
              f"{CURRENT * 1e6:g} uA a device, {CORNER}, seed {SEED}", flush=True)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            rows = list(pool.map(lambda size: draw(args.kit, tables, *size, folder / f"{size[0]:g}_{size[1]:g}"),
                                 SIZES))
        out = Path(args.out) if args.out else record_path(args.kit)
        command = " ".join(["python3 -m botsine.studies.split_mismatch", *(argv if argv is not None else sys.argv[1:])])
        write_record(out, "botsine.studies.split_mismatch", command, args.kit, COLUMNS, rows)
    except BotsineError as error:
        print(f"botsine.studies.split_mismatch: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
