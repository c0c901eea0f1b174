"""gm/ID, mismatch and resistor tables."""

import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, BotsineError
from .kit import corner_table, load_kit
from .simulate import number, printed_values, run_log

DATA = ROOT / "data"
RUNS = ROOT / "build" / "runs" / "gmid"
DEVICES = ("nmos", "pmos")
TABLE_CORNERS = ("tt", "ss", "ff")
# Low enough that the gate current is purely capacitive, high enough to read it.
AC_FREQUENCY = 10e6
MISMATCH_CORNER = "tt"
MISMATCH_SEED = 1
# The run time of a pair deck grows far faster than its pair count in ngspice
# (125 s for 1000 SKY130 pairs at two biases, 2 s for 200), so a draw is split
# into decks of this many pairs on consecutive seeds. A deck on a seed that
# another deck used repeats that deck's draws, even at another device size.
PAIRS_PER_DECK = 100
# Two biases per pair separate the threshold term, which scales with gm/ID, from the current-factor term.
MISMATCH_GM_ID = (16.0, 6.0)

GMID_COLUMNS = ("device", "corner", "l_um", "w_um", "vgs", "vds", "id_a", "gm_id", "id_w", "ft_hz", "gds_id",
                "vth_v", "vdsat_v")
RESISTOR_COLUMNS = ("device", "corner", "w_um", "ohm_per_um", "ohm_end")
RESISTOR_VOLTAGE = 0.1
MISMATCH_COLUMNS = ("device", "corner", "l_um", "w_um", "samples", "seed", "vgs_low", "vgs_high", "gm_id_low",
                    "gm_id_high", "sigma_dvth_mv", "sigma_dbeta_pct", "avt_mv_um", "abeta_pct_um", "correlation")


def table_path(kind, kit_name, data=None):
    return Path(data or DATA) / kind / f"{kit_name}.csv"


def device_width(kit):
    sweep = kit["sweep"]
    return round(sweep["finger_um"] * sweep["fingers"], 6), sweep["fingers"]


def mos_line(kit, name, nodes, device, length, width=None, fingers=None):
    default_width, default_fingers = device_width(kit)
    drain, gate, source, body = nodes
    return kit["devices"]["mos_line"].format(
        name=name, drain=drain, gate=gate, source=source, body=body, model=kit["devices"][device],
        w=width or default_width, l=length, nf=fingers or default_fingers)


def probe(kit, path, device, quantity):
    return kit["devices"]["probe"].format(path=path.lower(), model=kit["devices"][device],
                                          quantity=kit["devices"]["quantities"][quantity])


# gm/ID sweep

def sweep_points(corner, step):
    vdd = corner["vdd"]
    points = [round(index * step, 6) for index in range(1, int(vdd / step + 1e-6) + 1)]
    if abs(points[-1] - vdd) > 1e-6:
        points.append(vdd)
    return points


def sweep_deck(kit, device, corner, length):
    """One device per gate voltage, each with its own gate source carrying an AC signal for gm and Cgg."""
    vdd = corner["vdd"]
    vds = vdd / 2
    points = sweep_points(corner, kit["sweep"]["vgs_step"])
    lines = [f"* {device} gm/ID sweep at L = {length} um", "Vdd vdd 0 {vdd}", f"Vdrain drain 0 {vds:.6g}"]
    for index, vgs in enumerate(points):
        if device == "nmos":
            gate = f"{vgs:.6g}"
            nodes = (f"d{index}", f"g{index}", "0", "0")
        else:
            gate = f"{vdd - vgs:.6g}"
            nodes = (f"d{index}", f"g{index}", "vdd", "vdd")
        lines.append(f"Vg{index} g{index} 0 dc {gate} ac 1")
        lines.append(f"Vd{index} drain d{index} 0")
        lines.append(mos_line(kit, f"XM{index}", nodes, device, length))

    # print the operating point, then gm and Cgg of the AC run
    probes = {}
    lines += [".control", "op"]
    for index in range(len(points)):
        for quantity in ("id", "gds", "vth", "vdsat"):
            name = probe(kit, f"xm{index}", device, quantity)
            probes[index, quantity] = name
            lines.append(f"print {name}")
    lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    for index in range(len(points)):
        gm, cgg = f"gm{index}", f"cgg{index}"
        probes[index, "gm"], probes[index, "cgg"] = gm, cgg
        lines.append(f"let {gm} = abs(real(i(vd{index})))")
        lines.append(f"let {cgg} = abs(imag(i(vg{index}))) / (2 * pi * {AC_FREQUENCY:g})")
        lines.append(f"print {gm} {cgg}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", points, probes


def sweep_rows(kit, device, corner_name, corner, length, log, points, probes, source):
    values = printed_values(log, list(probes.values()), source)
    width, _ = device_width(kit)
    vds = corner["vdd"] / 2
    rows = []
    for index, vgs in enumerate(points):
        current = abs(values[probes[index, "id"]])
        gm = abs(values[probes[index, "gm"]])
        gds = abs(values[probes[index, "gds"]])
        cgg = values[probes[index, "cgg"]]
        if current <= 0 or cgg <= 0:
            raise BotsineError(f"{source}: {device} at vgs {vgs} V gives id {current} A and cgg {cgg} F")
        rows.append({
            "device": device, "corner": corner_name, "l_um": length, "w_um": width, "vgs": vgs, "vds": vds,
            "id_a": current, "gm_s": gm, "gds_s": gds, "cgg_f": cgg,
            "vth_v": abs(values[probes[index, "vth"]]), "vdsat_v": abs(values[probes[index, "vdsat"]]),
            "gm_id": gm / current, "id_w": current / width, "ft_hz": gm / (2 * math.pi * cgg),
            "gds_id": gds / current,
        })
    return rows


# load resistor

def resistor_deck(kit, widths, lengths):
    """Every width and length of the load resistor type across its own source."""
    lines = ["* resistor sweep"]
    names = {}
    for row, width in enumerate(widths):
        for column, length in enumerate(lengths):
            name = f"{row}_{column}"
            lines.append(f"Vr{name} n{name} 0 {RESISTOR_VOLTAGE}")
            lines.append(kit["devices"]["res_line"].format(name=f"XR{name}", plus=f"n{name}", minus="0", body="0",
                                                           model=kit["devices"]["resistor"], w=width, l=length))
            names[width, length] = f"r{name}"
    lines += [".control", "op"]
    for (width, length), name in names.items():
        source = name.replace("r", "vr", 1)
        lines += [f"let {name} = {RESISTOR_VOLTAGE} / abs(i({source}))", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def resistor_rows(kit, corner, log, names, source):
    """Resistance per um of length and the end term of each width, by a straight-line fit over the lengths."""
    values = printed_values(log, list(names.values()), source)
    rows = []
    for width in sorted({width for width, _ in names}):
        lengths = sorted(length for w, length in names if w == width)
        resistance = [values[names[width, length]] for length in lengths]
        slope, end = np.polyfit(lengths, resistance, 1)
        if not (slope > 0 and np.all(np.diff(resistance) > 0)):
            raise BotsineError(f"{source}: {kit['devices']['resistor']} at width {width} um does not grow with length")
        rows.append({"device": kit["devices"]["resistor"], "corner": corner, "w_um": width,
                     "ohm_per_um": float(slope), "ohm_end": float(end)})
    return rows


# mismatch pairs

def mismatch_deck(kit, device, length, width, fingers, samples, vgs_values):
    """Pairs on one gate source, each device with its own drain ammeter, at two gate voltages."""
    vds = "{vdd / 2}"
    lines = [f"* {device} pairs at {width}/{length} um", f"Vdrain drain 0 {vds}", f"Vg gate 0 {vgs_values[0]:.6g}"]
    for sample in range(samples):
        for side in "ab":
            name = f"{sample}{side}"
            lines.append(f"Vd{name} drain d{name} 0")
            lines.append(mos_line(kit, f"XM{name}", (f"d{name}", "gate", "0", "0"), device, length, width, fingers))
    lines.append(".control")
    names = {}
    for bias, vgs in enumerate(vgs_values):
        if bias:
            lines.append(f"alter Vg dc = {vgs:.6g}")
        lines.append("op")
        for sample in range(samples):
            for side in "ab":
                current = f"id{bias}_{sample}{side}"
                gm = f"gm{bias}_{sample}{side}"
                lines.append(f"let {current} = abs(i(vd{sample}{side}))")
                lines.append(f"let {gm} = abs({probe(kit, f'xm{sample}{side}', device, 'gm')})")
                lines.append(f"print {current} {gm}")
                names[bias, sample, side] = (current, gm)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def pair_ratios(log, names, biases, samples, source):
    """Relative current difference dI/I and mean gm/ID of every pair at every bias, as (bias, pair) arrays."""
    values = printed_values(log, [name for pair in names.values() for name in pair], source)
    ratio = np.empty((biases, samples))
    gm_id = np.empty((biases, samples))
    for bias in range(biases):
        for sample in range(samples):
            currents = [values[names[bias, sample, side][0]] for side in "ab"]
            gms = [values[names[bias, sample, side][1]] for side in "ab"]
            mean = 0.5 * sum(currents)
            if mean <= 0:
                raise BotsineError(f"{source}: pair {sample} carries no current at bias {bias}")
            ratio[bias, sample] = (currents[0] - currents[1]) / mean
            gm_id[bias, sample] = 0.5 * sum(gms) / mean
    return ratio, gm_id


def pair_split(ratio, gm_id):
    """Solve dI/I = -gm/ID * dVth + dbeta/beta at two biases for dVth (V) and dbeta/beta of each pair."""
    ratio, gm_id = np.asarray(ratio, dtype=float), np.asarray(gm_id, dtype=float)
    if ratio.ndim != 2 or ratio.shape[0] != 2 or ratio.shape != gm_id.shape or not ratio.size:
        raise BotsineError(f"the pair split needs dI/I and gm/ID at two biases for the same pairs, "
                           f"not arrays of shape {ratio.shape} and {gm_id.shape}")
    if not (np.all(np.isfinite(ratio)) and np.all(np.isfinite(gm_id))):
        raise BotsineError("the pair split was given a dI/I or gm/ID that is not a finite number")
    spread = gm_id[0] - gm_id[1]
    if not np.all(np.abs(spread) >= 1.0):
        raise BotsineError("the two biases give nearly the same gm/ID, so threshold and current factor "
                           "cannot be told apart")
    dvth = (ratio[1] - ratio[0]) / spread
    dbeta = ratio[0] + gm_id[0] * dvth
    return dvth, dbeta


def bias_points(rows, device, corner, length):
    """Gate voltages at which gm/ID is nearest the two mismatch biases."""
    chosen = []
    points = [row for row in rows if row["device"] == device and row["corner"] == corner and row["l_um"] == length]
    if not points:
        raise BotsineError(f"the gm/ID table has no {device} at {corner} and L = {length} um")
    for target in MISMATCH_GM_ID:
        best = min(points, key=lambda row: abs(row["gm_id"] - target))
        chosen.append((best["vgs"], best["gm_id"]))
    if not chosen[0][1] >= 1.5 * chosen[1][1]:
        raise BotsineError(f"{device} at L = {length} um never spans gm/ID {MISMATCH_GM_ID[1]} to "
                           f"{MISMATCH_GM_ID[0]}; the nearest points are {chosen}")
    return chosen


@dataclass
class PairRun:
    device: str
    length: float
    width: float
    fingers: int
    samples: int
    seed: int


def pair_decks(samples, seed):
    """(seed, pairs) of each deck of a draw."""
    if samples < 2:
        raise BotsineError(f"a draw of {samples} pairs gives no sigma")
    return [(seed + index, min(PAIRS_PER_DECK, samples - start))
            for index, start in enumerate(range(0, samples, PAIRS_PER_DECK))]


def deck_pairs(kit_name, pair, vgs_values, seed, samples, folder):
    """Run one deck of pairs and return its dI/I and gm/ID arrays."""
    kit = load_kit(kit_name)
    deck, names = mismatch_deck(kit, pair.device, pair.length, pair.width, pair.fingers, samples, vgs_values)
    log = run_log(deck, kit_name, MISMATCH_CORNER, folder, mismatch=True, seed=seed, cells=())
    return pair_ratios(log, names, len(vgs_values), samples, str(folder))


def draw_pairs(kit_name, pair, vgs_values, folder, workers=1):
    """dI/I and gm/ID of every pair of one size at every bias, pooled over the decks in seed order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(deck_pairs, kit_name, pair, vgs_values, seed, count, Path(folder) / f"seed_{seed}")
                   for seed, count in pair_decks(pair.samples, pair.seed)]
        parts = [future.result() for future in futures]
    return pool_decks(parts)


def pool_decks(parts):
    return (np.concatenate([ratio for ratio, _ in parts], axis=1),
            np.concatenate([gm_id for _, gm_id in parts], axis=1))


def pelgrom_row(pair, vgs_values, gm_id_values, dvth, dbeta):
    root_area = math.sqrt(pair.width * pair.length)
    sigma_vth = float(np.std(dvth, ddof=1))
    sigma_beta = float(np.std(dbeta, ddof=1))
    return {
        "device": pair.device, "corner": MISMATCH_CORNER, "l_um": pair.length, "w_um": pair.width,
        "samples": pair.samples, "seed": pair.seed, "vgs_low": vgs_values[0], "vgs_high": vgs_values[1],
        "gm_id_low": gm_id_values[0], "gm_id_high": gm_id_values[1],
        "sigma_dvth_mv": sigma_vth * 1e3, "sigma_dbeta_pct": sigma_beta * 100,
        "avt_mv_um": sigma_vth * 1e3 * root_area, "abeta_pct_um": sigma_beta * 100 * root_area,
        "correlation": float(np.corrcoef(dvth, dbeta)[0, 1]),
    }


# tables on disk

def write_table(path, columns, rows, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by botsine.gmid ({command})\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: format_cell(row[name]) for name in columns})


def format_cell(value):
    if isinstance(value, float):
        return f"{value:.5g}"
    return str(value)


def read_table(path, columns):
    """Rows of a committed table, with every number parsed; a missing or garbled table raises."""
    path = Path(path)
    if not path.is_file():
        raise BotsineError(f"{path} is missing; make it with python3 -m botsine.gmid KIT")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by botsine.gmid"):
        raise BotsineError(f"{path} does not start with its generator line")
    reader = csv.DictReader(lines[1:])
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise BotsineError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for line, record in enumerate(reader, 3):
        row = {}
        for name in columns:
            text = record.get(name)
            if text is None or text == "":
                raise BotsineError(f"{path} line {line} has no {name}")
            if name == "device" or name == "corner":
                row[name] = text
                continue
            row[name] = number(text, f"{path} line {line} {name}")
        rows.append(row)
    if not rows:
        raise BotsineError(f"{path} holds no rows")
    return rows


class Tables:
    """Lookups in the committed gm/ID and mismatch tables of one kit."""

    def __init__(self, kit_name, gmid_path=None, mismatch_path=None, resistor_path=None):
        self.kit = kit_name
        self.rows = read_table(gmid_path or table_path("gmid", kit_name), GMID_COLUMNS)
        self.pairs = read_table(mismatch_path or table_path("mismatch", kit_name), MISMATCH_COLUMNS)
        self.resistors = read_table(resistor_path or table_path("resistor", kit_name), RESISTOR_COLUMNS)
        self.curves = {}

    def resistor_fit(self, corner, width):
        """(ohms per um of length, end ohms) of the load resistor type at a fitted width."""
        for row in self.resistors:
            if row["corner"] == corner and abs(row["w_um"] - width) < 1e-9:
                return row["ohm_per_um"], row["ohm_end"]
        raise BotsineError(f"the {self.kit} resistor table has no width {width} um at {corner}")

    def resistance(self, corner, width, length):
        """Ohms of the load resistor type at a fitted width."""
        slope, end = self.resistor_fit(corner, width)
        return slope * length + end

    def resistor_widths(self):
        return sorted({row["w_um"] for row in self.resistors})

    def lengths(self, device="nmos"):
        return sorted({row["l_um"] for row in self.rows if row["device"] == device})

    def curve(self, device, corner, length):
        key = (device, corner, round(length, 6))
        if key not in self.curves:
            self.curves[key] = sorted((row for row in self.rows if (row["device"], row["corner"],
                                                                    round(row["l_um"], 6)) == key),
                                      key=lambda row: row["vgs"])
        rows = self.curves[key]
        if not rows:
            raise BotsineError(f"the {self.kit} gm/ID table has no {device} at {corner} and L = {length} um; "
                               f"it holds L = {', '.join(map(str, self.lengths(device)))} um")
        return rows

    def at(self, device, corner, length, given, value, wanted):
        """Interpolate column wanted where column given equals value, along the Vgs sweep."""
        rows = self.curve(device, corner, length)
        x = np.array([row[given] for row in rows])
        y = np.array([row[wanted] for row in rows])
        if given == "gm_id":
            # gm/ID falls with Vgs, so take the branch past its flat weak-inversion peak
            start = int(np.argmax(x))
            falling = np.arange(len(x)) > start
            falling &= x < 0.99 * x[start]
            x, y = x[falling][::-1], y[falling][::-1]
        elif given != "vgs" and len(x) > 1 and x[-1] < x[0]:
            x, y = x[::-1], y[::-1]
        if np.any(np.diff(x) <= 0):
            raise BotsineError(f"{given} is not monotonic along the {device} sweep at {corner}, L = {length} um")
        if not x[0] <= value <= x[-1]:
            raise BotsineError(f"{given} = {value:g} lies outside the {device} sweep at {corner}, L = {length} um "
                               f"({x[0]:g} to {x[-1]:g})")
        return float(np.interp(value, x, y))

    def pelgrom(self, device, length):
        """(avt in V um, abeta as a fraction um) at a swept length."""
        for row in self.pairs:
            if row["device"] == device and abs(row["l_um"] - length) < 1e-9:
                return row["avt_mv_um"] * 1e-3, row["abeta_pct_um"] * 1e-2
        raise BotsineError(f"the {self.kit} mismatch table has no {device} pair at L = {length} um")


# command line

def make_tables(kit_name, workers=None, folder=None, data=None):
    """Run every sweep, resistor and pair deck of a kit and write the three tables."""
    kit = load_kit(kit_name)
    workers = workers or os.cpu_count() or 1
    corners = corner_table(kit)
    folder = Path(folder or RUNS / kit_name)
    lengths = kit["sweep"]["lengths_um"]
    jobs = [(device, corner, length) for device in DEVICES for corner in TABLE_CORNERS for length in lengths]
    started = time.monotonic()

    # sweep every device, corner and length
    rows = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for device, corner, length in jobs:
            deck, points, probes = sweep_deck(kit, device, corners[corner], length)
            run_folder = folder / f"{device}_{corner}_{length}"
            future = pool.submit(run_log, deck, kit_name, corner, run_folder, cells=())
            futures[future] = (device, corner, length, points, probes, run_folder)
        for count, future in enumerate(as_completed(futures), 1):
            device, corner, length, points, probes, run_folder = futures[future]
            rows += sweep_rows(kit, device, corner, corners[corner], length, future.result(), points, probes,
                               str(run_folder))
            print(f"gmid {kit_name}: {count}/{len(jobs)} sweeps, {device} {corner} L = {length} um, "
                  f"{time.monotonic() - started:.0f} s", flush=True)
    # fit the load resistor at each corner
    widths = kit["drawing"]["resistor_widths_um"]
    resistor_lengths = kit["sweep"]["resistor_lengths_um"]
    resistors = []
    for corner in TABLE_CORNERS:
        deck, names = resistor_deck(kit, widths, resistor_lengths)
        run_folder = folder / f"resistor_{corner}"
        resistors += resistor_rows(kit, corner, run_log(deck, kit_name, corner, run_folder, cells=()), names,
                                   str(run_folder))
    print(f"gmid {kit_name}: {kit['devices']['resistor']} fitted at {len(widths)} widths", flush=True)

    order = {name: index for index, name in enumerate(DEVICES + TABLE_CORNERS)}
    rows.sort(key=lambda row: (order[row["device"]], order[row["corner"]], row["l_um"], row["vgs"]))

    # draw the pairs at each length, every deck a job of its own
    width, fingers = device_width(kit)
    samples = kit["sweep"]["mismatch_samples"]
    decks = pair_decks(samples, MISMATCH_SEED)
    pairs = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        draws = []
        for length in lengths:
            chosen = bias_points(rows, "nmos", MISMATCH_CORNER, length)
            pair = PairRun("nmos", length, width, fingers, samples, MISMATCH_SEED)
            vgs_values = [vgs for vgs, _ in chosen]
            futures = [pool.submit(deck_pairs, kit_name, pair, vgs_values, seed, count,
                                   folder / f"pairs_{length}" / f"seed_{seed}") for seed, count in decks]
            draws.append((pair, vgs_values, [gm_id for _, gm_id in chosen], futures))

        # split each length's pooled pairs
        for pair, vgs_values, gm_id_values, futures in draws:
            dvth, dbeta = pair_split(*pool_decks([future.result() for future in futures]))
            row = pelgrom_row(pair, vgs_values, gm_id_values, dvth, dbeta)
            pairs.append(row)
            print(f"gmid {kit_name}: {samples} pairs in {len(decks)} decks at {pair.width}/{pair.length} um, "
                  f"sigma dVth {row['sigma_dvth_mv']:.3f} mV, sigma dbeta {row['sigma_dbeta_pct']:.3f} %, "
                  f"{time.monotonic() - started:.0f} s", flush=True)
    pairs.sort(key=lambda row: row["l_um"])

    command = f"python3 -m botsine.gmid {kit_name}"
    written = []
    for kind, columns, content in (("gmid", GMID_COLUMNS, rows), ("mismatch", MISMATCH_COLUMNS, pairs),
                                   ("resistor", RESISTOR_COLUMNS, resistors)):
        written.append(table_path(kind, kit_name, data))
        write_table(written[-1], columns, content, command)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botsine.gmid", description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a core)")
    args = parser.parse_args(argv)
    try:
        for path in make_tables(args.kit, args.workers):
            print(f"wrote {path}")
    except BotsineError as error:
        print(f"botsine.gmid: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
