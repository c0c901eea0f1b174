"""Trim DAC operating points"""

import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BotsineError
from .kit import corner_table, load_kit, load_sizes
from .simulate import RUNS, printed_values, run_log

BITS = 6
FULL_SCALE = 2 ** (BITS - 1) - 1
CORNERS = ("ss", "tt", "ff")
# step of the area figure, in % of Idc, that the trim must give at every corner
STEP_RANGE_PCT = (0.272, 0.300)
# the side that is switched off may carry at most this share of a step
OFF_SHARE = 0.01
# devices that must stay saturated at full scale, by their paths in sine_shaper
SATURATED = ("xmd", "xmu0", "xmu1", "xmu2", "xmu3", "xmu4", "xmpo")
PROBED = (*SATURATED, "xmr", "xsa", "xsb")
QUANTITIES = ("vds", "vdsat", "id", "gm")
# Both bits sit this far below VDD, so that M3 and M4 share I1. The trim's currents are read as
# differences from code 0, which the bit levels do not change.
BIT_DROP_V = 0.2
MISMATCH_CODE = 25


def bits_of(code, sign=None):
    """trim0 to trim5 of a signed code: trim5 the sign (high sinks from outp), trim0 to trim4 the magnitude.

    Code 0 takes trim5 high unless `sign` gives it.
    """
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > FULL_SCALE:
        raise BotsineError(f"trim code {code!r} is not a whole number from -{FULL_SCALE} to {FULL_SCALE}")
    if sign is None:
        sign = 0 if code < 0 else 1
    elif code and sign != (code > 0):
        raise BotsineError(f"trim code {code:+d} has the sign bit {sign}")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(BITS - 1)] + [int(sign)]


def op_deck(kit, code, devices=PROBED, sign=None):
    """sine_shaper at one operating point with the clock held at its common mode, and the probes it prints."""
    nmos, pmos = kit["devices"]["nmos"], kit["devices"]["pmos"]
    lines = [
        f"* trim_dac operating point at code {code:+d}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Iref vdd ibias {iref}",
        "Vop vdd outp {vdd - vout}",
        "Von vdd outn {vdd - vout}",
        "Vclkp clkp 0 {vclk_cm}",
        "Vclkn clkn 0 {vclk_cm}",
        f"Vbitp bitp 0 {{vdd - {BIT_DROP_V}}}",
        f"Vbitn bitn 0 {{vdd - {BIT_DROP_V}}}",
    ]
    for bit, level in enumerate(bits_of(code, sign)):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{{level} * vdd}}")
    lines.append("xdut clkp clkn bitp bitn outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 vdd vss sine_shaper")
    probes = {}
    for device in devices:
        model = pmos if device.startswith("xmp") else nmos
        for quantity in QUANTITIES:
            probes[device, quantity] = kit["devices"]["probe"].format(
                path=f"xdut.xtrim.{device}", model=model, quantity=quantity)
    lines += [".control", "set num_threads=1", "op", "print i(Vop)", "print i(Von)"]
    lines += [f"print {name}" for name in probes.values()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def operating_point(kit_name, corner, code, folder, cells=None, mismatch=False, seed=None, sign=None):
    """Output currents in A and each probed device's vds, vdsat and id at one code."""
    kit = load_kit(kit_name)
    deck, probes = op_deck(kit, code, sign=sign)
    log = run_log(deck, kit_name, corner, folder, cells, mismatch=mismatch, seed=seed)
    names = ["i(vop)", "i(von)", *probes.values()]
    values = printed_values(log, names, f"{folder}/ngspice.log")
    point = {"outp": values["i(vop)"], "outn": values["i(von)"]}
    for key, name in probes.items():
        point[key] = values[name]
    return point


def saturation_margins(point, devices=SATURATED):
    """|vds| - |vdsat| of each device, in V."""
    margins = {}
    for device in devices:
        if (device, "vds") not in point or (device, "vdsat") not in point:
            raise BotsineError(f"the operating point has no vds or vdsat of {device}")
        margins[device] = abs(point[device, "vds"]) - abs(point[device, "vdsat"])
    return margins


def corner_figures(points):
    """Step, off-side shares and saturation of one corner from its operating points at codes 0, +31 and -31.

    `points` maps a code to its operating point; code 0 is taken with trim5 high, and its output
    sum is 2 Idc.
    """
    missing = [code for code in (0, FULL_SCALE, -FULL_SCALE) if code not in points]
    if missing:
        raise BotsineError(f"no operating point at code {', '.join(f'{code:+d}' for code in missing)}")
    zero = points[0]
    idc = (zero["outp"] + zero["outn"]) / 2
    if idc <= 0:
        raise BotsineError(f"Idc reads {idc * 1e6:.3f} uA at code 0, so no step can be given in % of Idc")
    sunk = {side: {code: points[code][side] - zero[side] for code in (FULL_SCALE, -FULL_SCALE)}
            for side in ("outp", "outn")}
    plus, minus = sunk["outp"][FULL_SCALE], sunk["outn"][-FULL_SCALE]
    unit = (plus + minus) / (2 * FULL_SCALE)
    figures = {
        "idc_ua": idc * 1e6,
        "unit_ua": unit * 1e6,
        "step_pct": 200 * unit / idc,
        "step_plus_pct": 200 * plus / FULL_SCALE / idc,
        "step_minus_pct": 200 * minus / FULL_SCALE / idc,
        "off_plus_share": abs(sunk["outn"][FULL_SCALE]) / abs(unit),
        "off_minus_share": abs(sunk["outp"][-FULL_SCALE]) / abs(unit),
    }
    for device, label in (("xmd", "unit"), ("xmr", "reference"), ("xmpo", "pmos")):
        if (device, "gm") in zero:
            figures[f"gm_id_{label}"] = abs(zero[device, "gm"] / zero[device, "id"])
    for code, label in ((FULL_SCALE, "plus"), (-FULL_SCALE, "minus")):
        margins = saturation_margins(points[code])
        device = min(margins, key=margins.get)
        figures[f"margin_{label}_v"] = margins[device]
        figures[f"margin_{label}_device"] = device
    return figures


def corner_failures(corner, figures):
    """Every bound that a corner's figures miss, as text."""
    low, high = STEP_RANGE_PCT
    failures = []
    for name in ("step_plus_pct", "step_minus_pct"):
        if not low <= figures[name] <= high:
            failures.append(f"{corner}: {name} {figures[name]:.4f} % outside {low} to {high} %")
    for name in ("off_plus_share", "off_minus_share"):
        if figures[name] >= OFF_SHARE:
            failures.append(f"{corner}: {name} {figures[name]:.4f} of a step, not under {OFF_SHARE}")
    for label in ("plus", "minus"):
        if figures[f"margin_{label}_v"] < 0:
            failures.append(f"{corner}: {figures[f'margin_{label}_device']} out of saturation at code "
                            f"{'+' if label == 'plus' else '-'}{FULL_SCALE} "
                            f"(|vds| - |vdsat| = {figures[f'margin_{label}_v']:.4f} V)")
    return failures


def gain_errors(nominal, samples):
    """Relative error of each sample's sunk current at MISMATCH_CODE over its Idc, against the nominal one."""
    def ratio(pair):
        zero, coded = pair
        idc = (zero["outp"] + zero["outn"]) / 2
        return (coded["outp"] - zero["outp"]) / idc

    reference = ratio(nominal)
    if reference <= 0:
        raise BotsineError(f"code {MISMATCH_CODE} sinks no current from outp without mismatch")
    return [ratio(pair) / reference - 1 for pair in samples]


def run_corners(kit_name, folder, cells=None, workers=2, corners=CORNERS):
    jobs = [(corner, code) for corner in corners for code in (0, FULL_SCALE, -FULL_SCALE)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(lambda job: operating_point(kit_name, job[0], job[1],
                                                           Path(folder) / f"{job[0]}_{job[1]:+d}", cells), jobs))
    by_corner = {}
    for (corner, code), point in zip(jobs, points):
        by_corner.setdefault(corner, {})[code] = point
    return by_corner


def run_samples(kit_name, folder, samples, cells=None, workers=2, corner="tt"):
    jobs = [(code, seed) for seed in range(1, samples + 1) for code in (0, MISMATCH_CODE)]
    jobs += [(0, None), (MISMATCH_CODE, None)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(lambda job: operating_point(
            kit_name, corner, job[0], Path(folder) / f"mc_{corner}_{job[1] or 'nominal'}_{job[0]:+d}", cells,
            mismatch=job[1] is not None, seed=job[1]), jobs))
    nominal = (points[-2], points[-1])
    pairs = [(points[2 * index], points[2 * index + 1]) for index in range(samples)]
    return gain_errors(nominal, pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.trim", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples for the gain error")
    parser.add_argument("--corner", default="tt", choices=CORNERS, help="corner of the mismatch samples")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if "trim" not in load_sizes(args.kit):
            raise BotsineError(f"sizes/{args.kit}.toml has no [trim]")
        corner_table(load_kit(args.kit))
        folder = RUNS / "trim" / args.kit
        print(f"trim {args.kit}: operating points at codes 0, +{FULL_SCALE} and -{FULL_SCALE} at "
              f"{', '.join(CORNERS)}", flush=True)
        failures = []
        for corner, points in run_corners(args.kit, folder, workers=args.workers).items():
            figures = corner_figures(points)
            print(f"{corner}: Idc {figures['idc_ua']:.2f} uA, unit {figures['unit_ua']:.4f} uA, step "
                  f"{figures['step_plus_pct']:.4f} / {figures['step_minus_pct']:.4f} % (+ / -), off side "
                  f"{figures['off_plus_share']:.2e} / {figures['off_minus_share']:.2e} of a step, least margin "
                  f"{figures['margin_plus_v']:.3f} V ({figures['margin_plus_device']}) / "
                  f"{figures['margin_minus_v']:.3f} V ({figures['margin_minus_device']})", flush=True)
            print(f"{corner}: reference {points[0]['xmr', 'id'] * 1e6:.2f} uA, gm/ID of the unit "
                  f"{figures['gm_id_unit']:.1f}, the reference {figures['gm_id_reference']:.1f} and the PMOS "
                  f"output {figures['gm_id_pmos']:.1f} per V", flush=True)
            failures += corner_failures(corner, figures)
        if args.samples:
            print(f"trim {args.kit}: {args.samples} mismatch samples at {args.corner}, code {MISMATCH_CODE}", flush=True)
            errors = run_samples(args.kit, folder, args.samples, workers=args.workers, corner=args.corner)
            print(f"gain error at code {MISMATCH_CODE}: mean {100 * statistics.mean(errors):+.3f} %, sigma "
                  f"{100 * statistics.stdev(errors):.3f} %, worst {100 * max(errors, key=abs):+.3f} %", flush=True)
    except BotsineError as error:
        print(f"botsine.trim: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"missed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
