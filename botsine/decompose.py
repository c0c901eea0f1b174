"""Parts of the shape error of a shape bench run."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import ROOT, BotsineError
from .kit import corner_table, load_kit
from .measure import (BENCHES, SETTLE, analyse_shape, envelope_basis, envelope_fit, fourier_component,
                      mean_current, read_waveforms, reference_current, resample, shifted_bits)
from .simulate import signoff_figures

BINS = 12


def split_error(time, i_outp, i_outn, v_bit, v_clk, v_in, fs, settle=SETTLE, periods=BENCHES["shape"][1]):
    """The shape error split into the envelope's mean and fundamental, its harmonics, and the rest.

    The envelope is fitted to b(t)·I_diff over the whole window, on the reference's fitted delay. The three
    parts are orthogonal over whole periods, so their squares add up to the square of rms_error_pct.
    """
    result = analyse_shape(time, i_outp, i_outn, v_bit, v_clk, v_in, fs, settle, periods)
    window, idc = result.window, result.idc
    grid = window.grid()
    _, common = mean_current(window, time, i_outp, i_outn)
    idiff = resample(window, time, i_outp) - resample(window, time, i_outn)
    reference = reference_current(window, grid, time, v_bit, idc, result.delay)
    bits = shifted_bits(window, grid, time, v_bit, result.delay)

    # fit the envelope on the reference's phase, timed from a quarter period after its minimum
    shifted = grid - result.delay - 0.25 * window.period
    mean, harmonics = envelope_fit(fs, shifted, bits * idiff)
    solution = np.array([mean] + [value for pair in harmonics for value in pair])
    matrix = envelope_basis(fs, shifted)
    envelope = matrix @ solution
    fundamental = matrix[:, :3] @ solution[:3]
    ideal = idc * (1 + np.sin(2 * np.pi * fs * shifted))

    def percent(values):
        return math.sqrt(float(np.mean(values ** 2))) / (2 * idc) * 100

    rest = idiff - envelope * bits
    parts = {
        "rms_error_pct": percent(idiff - reference),
        "mean_and_depth_pct": percent((fundamental - ideal) * bits),
        "harmonics_pct": percent((envelope - fundamental) * bits),
        "rest_pct": percent(rest),
    }

    # describe the fitted envelope against Idc
    (sine, cosine), *higher = harmonics
    envelope_terms = {"envelope_mean": mean / idc, "envelope_h1": math.hypot(sine, cosine) / idc}
    for order, (sine, cosine) in enumerate(higher, start=2):
        envelope_terms[f"envelope_h{order}"] = math.hypot(sine, cosine) / idc

    # take the common-mode current's harmonics over the same window
    common_terms = {f"common_h{order}_pct": abs(fourier_component(window, common, order)) / idc * 100
                    for order in (1, 2)}

    # spread the rest over the period, from the reference's envelope minimum
    phase = ((grid - result.delay) * fs) % 1.0
    edges = np.linspace(0, 1, BINS + 1)
    spread = []
    for low, high in zip(edges[:-1], edges[1:]):
        chosen = (phase >= low) & (phase < high)
        if not chosen.any():
            raise BotsineError(f"no sample of the window falls {low * 360:.0f} to {high * 360:.0f} deg "
                               f"after the envelope minimum")
        spread.append((low * 360, high * 360, percent(rest[chosen])))
    return {"figures": result.figures, "parts": parts, "envelope": envelope_terms, "common": common_terms,
            "spread": spread}


def split_file(path, fs, settle=SETTLE, periods=None):
    columns, default_periods = BENCHES["shape"]
    waves = read_waveforms(path, columns)
    return split_error(*(waves[name] for name in columns), fs, settle,
                       default_periods if periods is None else periods)


def run_folder(kit, corner, root=ROOT):
    """The folder where signoff sim leaves its shape run at one corner."""
    return Path(root) / "build" / "signoff" / f"botsine_{kit}.sim.shape" / "spec" / "shape" / corner


def report(label, split):
    parts, envelope, common = split["parts"], split["envelope"], split["common"]
    lines = [f"{label}: rms_error_pct {parts['rms_error_pct']:.2f} = mean and depth "
             f"{parts['mean_and_depth_pct']:.2f} + harmonics {parts['harmonics_pct']:.2f} + rest "
             f"{parts['rest_pct']:.2f} (in quadrature)",
             f"  envelope against Idc: mean {envelope['envelope_mean']:.3f}, h1 {envelope['envelope_h1']:.3f}, "
             f"h2 {envelope['envelope_h2']:.3f}, h3 {envelope['envelope_h3']:.3f}",
             f"  common-mode current: {common['common_h1_pct']:.2f} % of Idc at fs, "
             f"{common['common_h2_pct']:.2f} % at 2 fs",
             "  rest by phase after the envelope minimum (deg: % of peak):",
             "   " + ", ".join(f"{low:.0f}-{high:.0f}: {value:.2f}" for low, high, value in split["spread"])]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.decompose", description=__doc__)
    parser.add_argument("kit", nargs="?", default="sky130")
    parser.add_argument("--corners", default="ss,tt,ff")
    parser.add_argument("--schematic", action="store_true", help="the schematic instead of the extracted layout")
    parser.add_argument("--dat", help="split a shape.dat instead of running signoff sim")
    parser.add_argument("--fs", type=float, help="sampling rate of --dat in Hz")
    parser.add_argument("--periods", type=int, help="periods in the window of --dat (default the bench's)")
    args = parser.parse_args(argv)
    try:
        if args.dat:
            if args.fs is None:
                raise BotsineError("--dat needs --fs")
            print(report(args.dat, split_file(Path(args.dat), args.fs, periods=args.periods)))
            return 0
        table = corner_table(load_kit(args.kit))
        for corner in args.corners.split(","):
            if corner not in table:
                raise BotsineError(f"kit {args.kit} has no corner {corner!r} (it has {', '.join(table)})")
            signoff_figures(args.kit, "shape", corner, schematic=args.schematic)
            path = run_folder(args.kit, corner) / "shape.dat"
            split = split_file(path, table[corner]["params"]["fs"])
            view = "schematic" if args.schematic else "extracted"
            print(report(f"{corner} ({view})", split), flush=True)
    except BotsineError as error:
        print(f"botsine.decompose: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
