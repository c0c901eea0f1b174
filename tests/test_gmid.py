"""gm/ID and mismatch tables against fresh simulations."""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.stats import f as f_distribution

import botsine.model
from botsine import KITS, ROOT, BotsineError, gmid
from botsine.kit import corner_table, load_kit
from botsine.simulate import printed_values, run_log

import spice
from slipped import copies as slipped_copies, forget as forget_slipped

# a table point in moderate to strong inversion
CHECK_LENGTH = 0.5
CHECK_VGS = {"sky130": 0.9, "sg13g2": 0.6}
STEP = 1e-3
# a size that is not in the table, at a bias between the table's two
FRESH = {"width": 12.0, "fingers": 6, "samples": 400, "seed": 1001, "gm_id": 10.0}
CONFIDENCE = 0.95


def gm_deck(kit, device, length, vgs):
    """Two copies of the table device, 1 mV apart on the gate, and their drain currents."""
    lines = [f"* gm of {device} from two operating points", "Vdrain drain 0 {vdd / 2}"]
    for index, gate in enumerate((vgs - STEP / 2, vgs + STEP / 2)):
        lines.append(f"Vg{index} g{index} 0 {gate:.6g}")
        lines.append(f"Vd{index} drain d{index} 0")
        lines.append(gmid.mos_line(kit, f"XM{index}", (f"d{index}", f"g{index}", "0", "0"), device, length))
    lines += [".control", "op", "print i(vd0) i(vd1)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kit_name", KITS)
def test_table_gm_matches_two_operating_points(kit_name, tmp_path):
    spice.require_ngspice()
    kit = load_kit(kit_name)
    tables = gmid.Tables(kit_name)
    vgs = CHECK_VGS[kit_name]
    row = next(row for row in tables.curve("nmos", "tt", CHECK_LENGTH) if abs(row["vgs"] - vgs) < 1e-9)
    table_gm = row["gm_id"] * row["id_a"]

    # difference the drain current over 1 mV of gate voltage
    log = run_log(gm_deck(kit, "nmos", CHECK_LENGTH, vgs), kit_name, "tt", tmp_path / "gm", cells=())
    currents = printed_values(log, ["i(vd0)", "i(vd1)"], "gm deck")
    simulated = abs(currents["i(vd1)"] - currents["i(vd0)"]) / STEP
    print(f"{kit_name} nmos L = {CHECK_LENGTH} um at vgs {vgs} V: table gm {table_gm * 1e3:.5f} mS, "
          f"two operating points {simulated * 1e3:.5f} mS ({(table_gm / simulated - 1) * 100:+.3f} %)")
    assert table_gm == pytest.approx(simulated, rel=0.01)

    # the table's current at the same point
    mean = abs(currents["i(vd0)"] + currents["i(vd1)"]) / 2
    assert row["id_a"] == pytest.approx(mean, rel=0.01)


def fresh_pairs(kit_name, folder):
    """A fresh draw of pairs at a size and bias that the table does not hold, and their current differences."""
    tables = gmid.Tables(kit_name)
    vgs = tables.at("nmos", "tt", CHECK_LENGTH, "gm_id", FRESH["gm_id"], "vgs")
    pair = gmid.PairRun("nmos", CHECK_LENGTH, FRESH["width"], FRESH["fingers"], FRESH["samples"], FRESH["seed"])
    ratio, gm_id = gmid.draw_pairs(kit_name, pair, [vgs], folder, workers=2)
    return ratio[0], float(np.mean(gm_id))


@pytest.fixture(scope="module")
def fresh_draw(tmp_path_factory):
    """One fresh draw a kit, shared by the clean check and the slipped copies."""
    draws = {}

    def draw(kit_name):
        if kit_name not in draws:
            spice.require_ngspice()
            draws[kit_name] = fresh_pairs(kit_name, tmp_path_factory.mktemp(f"pairs_{kit_name}"))
        return draws[kit_name]
    return draw


def pelgrom_band(fresh_samples, table_samples):
    """Interval of measured over predicted sigma when both are sample sigmas of the same true one."""
    low, high = f_distribution.ppf([(1 - CONFIDENCE) / 2, (1 + CONFIDENCE) / 2], fresh_samples - 1,
                                   table_samples - 1)
    return math.sqrt(low), math.sqrt(high)


def check_pelgrom(package, kit_name, draw):
    """Hold the fresh draw's sigma against the prediction of the package's table lookup and model."""
    tables = package.gmid.Tables(kit_name)
    avt, abeta = tables.pelgrom("nmos", CHECK_LENGTH)
    row = next(row for row in tables.pairs if abs(row["l_um"] - CHECK_LENGTH) < 1e-9)
    ratios, gm_id = draw
    predicted = package.model.pair_sigma(avt, abeta, gm_id, FRESH["width"] * CHECK_LENGTH)
    measured = float(np.std(ratios, ddof=1))
    low, high = pelgrom_band(len(ratios), int(row["samples"]))
    print(f"{kit_name}: {len(ratios)} pairs at {FRESH['width']}/{CHECK_LENGTH} um, gm/ID {gm_id:.2f}: "
          f"sigma dI/I {measured * 100:.3f} %, predicted {predicted * 100:.3f} % from {int(row['samples'])} "
          f"pairs (ratio {measured / predicted:.3f}, {CONFIDENCE:.0%} interval {low:.3f} to {high:.3f})")
    assert low <= measured / predicted <= high, \
        f"{kit_name}: measured over predicted sigma {measured / predicted:.3f} lies outside {low:.3f} to {high:.3f}"


@pytest.mark.parametrize("kit_name", KITS)
def test_pelgrom_fit_predicts_a_fresh_draw(kit_name, fresh_draw):
    # the fresh decks must not repeat a seed of the table's decks
    row = next(row for row in gmid.Tables(kit_name).pairs if abs(row["l_um"] - CHECK_LENGTH) < 1e-9)
    table_seeds = {seed for seed, _ in gmid.pair_decks(int(row["samples"]), int(row["seed"]))}
    fresh_seeds = {seed for seed, _ in gmid.pair_decks(FRESH["samples"], FRESH["seed"])}
    assert not table_seeds & fresh_seeds

    # Any ratio inside the band, moved by sqrt(2) either way, must fall outside it.
    low, high = pelgrom_band(FRESH["samples"], int(row["samples"]))
    assert high / low < math.sqrt(2)
    check_pelgrom(botsine, kit_name, fresh_draw(kit_name))


@pytest.fixture(scope="module")
def slipped(tmp_path_factory):
    """A copy of the package and its tables with a slip patched in, imported under a name of its own."""
    def tables(folder):
        for kind in ("gmid", "mismatch", "resistor"):
            (folder / "data" / kind).mkdir(parents=True)
            for kit_name in KITS:
                shutil.copy(gmid.table_path(kind, kit_name), folder / "data" / kind)

    yield slipped_copies(tmp_path_factory, tables, ("gmid", "model"))
    forget_slipped()


@pytest.mark.parametrize("slip", ["pelgrom_divided", "pelgrom_multiplied"])
@pytest.mark.parametrize("kit_name", KITS)
def test_pelgrom_check_catches_a_slip(kit_name, slip, fresh_draw, slipped):
    package = slipped(slip)
    assert package.gmid.ROOT != ROOT
    with pytest.raises(AssertionError, match="lies outside") as error:
        check_pelgrom(package, kit_name, fresh_draw(kit_name))
    print(f"{slip} caught: {error.value}")


def test_committed_tables_cover_the_kit():
    for kit_name in KITS:
        kit = load_kit(kit_name)
        tables = gmid.Tables(kit_name)
        corners = corner_table(kit)
        for device in gmid.DEVICES:
            assert tables.lengths(device) == kit["sweep"]["lengths_um"], f"{kit_name} {device} lengths"
            for corner in gmid.TABLE_CORNERS:
                for length in kit["sweep"]["lengths_um"]:
                    curve = tables.curve(device, corner, length)
                    assert curve[-1]["vgs"] == pytest.approx(corners[corner]["vdd"], abs=1e-6)
        assert sorted(row["l_um"] for row in tables.pairs) == kit["sweep"]["lengths_um"]
        print(f"{kit_name}: {len(tables.rows)} sweep rows, {len(tables.pairs)} pair rows")


# lookups and the pair split

def test_lookup_inverts_along_the_sweep():
    tables = gmid.Tables("sky130")
    vgs = tables.at("nmos", "tt", CHECK_LENGTH, "gm_id", 10.0, "vgs")
    back = tables.at("nmos", "tt", CHECK_LENGTH, "vgs", vgs, "gm_id")
    print(f"gm/ID 10 at vgs {vgs:.4f} V, read back {back:.4f}")
    assert back == pytest.approx(10.0, rel=0.02)

    # a higher current density needs a higher gate voltage
    low = tables.at("nmos", "tt", CHECK_LENGTH, "id_w", 1e-6, "vgs")
    high = tables.at("nmos", "tt", CHECK_LENGTH, "id_w", 10e-6, "vgs")
    assert low < high


def test_lookup_outside_the_sweep_fails():
    tables = gmid.Tables("sky130")
    with pytest.raises(BotsineError, match="outside"):
        tables.at("nmos", "tt", CHECK_LENGTH, "vgs", 5.0, "gm_id")
    with pytest.raises(BotsineError, match="L = 0.3"):
        tables.curve("nmos", "tt", 0.3)
    with pytest.raises(BotsineError, match="no nmos pair"):
        tables.pelgrom("nmos", 0.3)


def test_pair_split_recovers_known_differences():
    dvth = np.array([2e-3, -1e-3])
    dbeta = np.array([-0.004, 0.01])
    gm_id = np.array([[16.0, 15.0], [6.0, 5.5]])
    ratio = -gm_id * dvth + dbeta
    found_vth, found_beta = gmid.pair_split(ratio, gm_id)
    print(f"dVth {found_vth}, dbeta {found_beta}")
    assert found_vth == pytest.approx(dvth, rel=1e-9)
    assert found_beta == pytest.approx(dbeta, rel=1e-9)

    # swap the biases: the split must not change
    swapped_vth, swapped_beta = gmid.pair_split(ratio[::-1], gm_id[::-1])
    assert swapped_vth == pytest.approx(dvth, rel=1e-9)
    assert swapped_beta == pytest.approx(dbeta, rel=1e-9)


def test_pair_split_refuses_one_bias():
    gm_id = np.array([[8.0], [8.5]])
    with pytest.raises(BotsineError, match="same gm/ID"):
        gmid.pair_split(np.array([[0.01], [0.01]]), gm_id)


@pytest.mark.parametrize("first, second, accepted", [
    (7.0, 6.01, False), (7.0, 5.99, True), (6.01, 7.0, False), (5.99, 7.0, True)])
def test_pair_split_at_its_spread_limit(first, second, accepted):
    dvth, dbeta = np.array([2e-3]), np.array([-0.004])
    gm_id = np.array([[first], [second]])
    ratio = -gm_id * dvth + dbeta
    print(f"gm/ID {first} and {second}: spread {first - second:+.2f}")
    if not accepted:
        with pytest.raises(BotsineError, match="same gm/ID"):
            gmid.pair_split(ratio, gm_id)
        return
    found_vth, found_beta = gmid.pair_split(ratio, gm_id)
    assert found_vth == pytest.approx(dvth, rel=1e-9)
    assert found_beta == pytest.approx(dbeta, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_split_refuses_one_close_pair_among_many(order):
    gm_id = np.array([[16.0, 7.0, 15.0][::order], [6.0, 6.01, 5.5][::order]])
    with pytest.raises(BotsineError, match="same gm/ID"):
        gmid.pair_split(np.zeros_like(gm_id), gm_id)


@pytest.mark.parametrize("case", ["nan gm/ID", "nan dI/I", "infinite gm/ID", "three biases", "one bias",
                                  "unequal shapes", "no pairs"])
def test_pair_split_refuses_garbled_input(case):
    ratio = np.array([[0.01, -0.02], [0.004, -0.01]])
    gm_id = np.array([[16.0, 15.5], [6.0, 6.2]])
    if case == "nan gm/ID":
        gm_id[1, 0] = np.nan
    elif case == "nan dI/I":
        ratio[0, 1] = np.nan
    elif case == "infinite gm/ID":
        gm_id[0, 1] = np.inf
    elif case == "three biases":
        ratio, gm_id = np.vstack([ratio, ratio[:1]]), np.vstack([gm_id, gm_id[:1] - 3])
    elif case == "one bias":
        ratio, gm_id = ratio[:1], gm_id[:1]
    elif case == "unequal shapes":
        ratio = ratio[:, :1]
    elif case == "no pairs":
        ratio, gm_id = np.empty((2, 0)), np.empty((2, 0))
    with pytest.raises(BotsineError) as error:
        gmid.pair_split(ratio, gm_id)
    print(f"{case}: {error.value}")


def sweep_points_of(gm_ids, device="nmos", corner="tt", length=0.5):
    return [{"device": device, "corner": corner, "l_um": length, "vgs": round(0.3 + 0.1 * index, 6),
             "gm_id": gm_id} for index, gm_id in enumerate(gm_ids)]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("upper, accepted", [(9.01, True), (9.0, True), (8.99, False)])
def test_bias_points_at_the_span_limit(upper, accepted, order):
    # the point nearest gm/ID 16 against 1.5 times the point nearest 6, in both orders of the rows
    rows = sweep_points_of([upper, 6.0])[::order]
    rows += sweep_points_of([17.0, 6.0], corner="ss") + sweep_points_of([17.0, 6.0], length=1.0)
    if not accepted:
        with pytest.raises(BotsineError, match="never spans") as error:
            gmid.bias_points(rows, "nmos", "tt", 0.5)
        print(error.value)
        return
    chosen = gmid.bias_points(rows, "nmos", "tt", 0.5)
    print(f"upper gm/ID {upper}: chose {chosen}")
    assert [gm_id for _, gm_id in chosen] == [upper, 6.0]


@pytest.mark.parametrize("case", ["nan", "no rows"])
def test_bias_points_refuse_a_garbled_sweep(case):
    rows = sweep_points_of([float("nan"), 6.0]) if case == "nan" else sweep_points_of([16.0, 6.0], device="pmos")
    with pytest.raises(BotsineError) as error:
        gmid.bias_points(rows, "nmos", "tt", 0.5)
    print(f"{case}: {error.value}")


RESISTOR_KIT = {"devices": {"resistor": "rtest"}}


def resistor_log(resistances):
    """Printed resistances of one width per length, and their names, as a resistor deck would give them."""
    names = {}
    lines = []
    for width, values in resistances.items():
        for column, (length, value) in enumerate(values):
            name = f"r{width}_{column}"
            names[width, length] = name
            lines.append(f"{name} = {value:.9e}")
    return "\n".join(lines) + "\n", names


@pytest.mark.parametrize("case, accepted", [("rising", True), ("falling", False), ("flat", False),
                                            ("one step down", False)])
def test_resistor_fit_at_its_slope_limit(case, accepted):
    lengths = [1.0, 2.0, 4.0, 8.0, 16.0]
    values = {"rising": [200.0 + 1000.0 * length for length in lengths],
              "falling": [20000.0 - 1000.0 * length for length in lengths],
              "flat": [3300.0] * len(lengths),
              "one step down": [1200.0, 2200.0, 4100.0, 4000.0, 16200.0]}[case]
    log, names = resistor_log({1.0: list(zip(lengths, values))})
    if not accepted:
        with pytest.raises(BotsineError, match="does not grow") as error:
            gmid.resistor_rows(RESISTOR_KIT, "tt", log, names, "resistor log")
        print(f"{case}: {error.value}")
        return
    [row] = gmid.resistor_rows(RESISTOR_KIT, "tt", log, names, "resistor log")
    print(f"{case}: {row}")
    assert row["ohm_per_um"] == pytest.approx(1000.0) and row["ohm_end"] == pytest.approx(200.0)


@pytest.mark.parametrize("order", [1, -1])
def test_resistor_fit_refuses_one_bad_width_among_good(order):
    lengths = [1.0, 2.0, 4.0]
    widths = {1.0: [100.0 + 500.0 * length for length in lengths], 2.0: [900.0, 700.0, 500.0]}
    if order < 0:
        widths = {1.0: widths[2.0], 2.0: widths[1.0]}
    log, names = resistor_log({width: list(zip(lengths, values)) for width, values in widths.items()})
    with pytest.raises(BotsineError, match="does not grow") as error:
        gmid.resistor_rows(RESISTOR_KIT, "tt", log, names, "resistor log")
    print(error.value)


def test_resistor_fit_refuses_a_missing_length():
    log, names = resistor_log({1.0: [(1.0, 600.0), (2.0, 1100.0)]})
    names[1.0, 4.0] = "r1.0_2"
    with pytest.raises(BotsineError, match="printed no value"):
        gmid.resistor_rows(RESISTOR_KIT, "tt", log, names, "resistor log")


def synthetic_tables(tmp_path, column, values):
    """Tables whose nmos tt sweep at L = 0.5 um carries the given values in one column."""
    rows = []
    for index, value in enumerate(values):
        vgs = round(0.2 + 0.1 * index, 6)
        row = {"device": "nmos", "corner": "tt", "l_um": 0.5, "w_um": 8.0, "vgs": vgs, "vds": 0.9,
               "id_a": 1e-6 * (index + 1), "gm_id": 20.0 - index, "id_w": 1e-7 * (index + 1), "ft_hz": 1e9,
               "gds_id": 0.1, "vth_v": 0.45, "vdsat_v": 0.1 + 0.05 * index}
        row[column] = value
        rows.append(row)
    path = tmp_path / "gmid.csv"
    gmid.write_table(path, gmid.GMID_COLUMNS, rows, "synthetic")
    return gmid.Tables("sky130", gmid_path=path)


@pytest.mark.parametrize("column, values", [
    ("id_w", [1e-7, 2e-7, 3e-7, 2.5e-7, 5e-7]),
    ("id_w", [5e-7, 4e-7, 4.5e-7, 2e-7, 1e-7]),
    ("id_w", [1e-7, 2e-7, 2e-7, 3e-7, 4e-7]),
    ("vgs", [0.2, 0.3, 0.3, 0.4, 0.5]),
    ("gm_id", [10.0, 20.0, 15.0, 16.0, 8.0]),
])
def test_lookup_refuses_a_column_that_is_not_monotonic(column, values, tmp_path):
    tables = synthetic_tables(tmp_path, column, values)
    with pytest.raises(BotsineError, match="not monotonic") as error:
        tables.at("nmos", "tt", 0.5, column, 0.5 * (values[-2] + values[-1]), "vdsat_v")
    print(f"{column} {values}: {error.value}")


@pytest.mark.parametrize("values", [[1e-7, 2e-7, 3e-7, 4e-7, 5e-7], [5e-7, 4e-7, 3e-7, 2e-7, 1e-7]])
def test_lookup_reads_a_monotonic_column_either_way(values, tmp_path):
    tables = synthetic_tables(tmp_path, "id_w", values)
    # vdsat_v runs 0.1 to 0.3 V along the sweep, so 2.5e-7 lies halfway between two points
    found = tables.at("nmos", "tt", 0.5, "id_w", 2.5e-7, "vdsat_v")
    expected = 0.175 if values[0] < values[-1] else 0.225
    print(f"id_w {values}: vdsat {found:.4f} V")
    assert found == pytest.approx(expected)


# bad tables

def table_text(path):
    return path.read_text().splitlines()


@pytest.mark.parametrize("case", ["missing", "no generator", "no column", "not a number", "empty cell", "no rows"])
def test_garbled_table_fails(case, tmp_path):
    lines = table_text(gmid.table_path("mismatch", "sky130"))
    path = tmp_path / "mismatch.csv"
    if case == "no generator":
        lines = lines[1:]
    elif case == "no column":
        lines[1] = lines[1].replace("avt_mv_um", "avt")
    elif case in ("not a number", "empty cell"):
        cells = lines[2].split(",")
        cells[lines[1].split(",").index("samples")] = "many" if case == "not a number" else ""
        lines[2] = ",".join(cells)
    elif case == "no rows":
        lines = lines[:2]
    if case != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BotsineError) as error:
        gmid.read_table(path, gmid.MISMATCH_COLUMNS)
    print(f"{case}: {error.value}")


def test_unknown_kit_fails_on_the_command_line():
    result = subprocess.run([sys.executable, "-m", "botsine.gmid", "nokit"], capture_output=True, text=True,
                            cwd=ROOT)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr and "sg13g2" in result.stderr


@pytest.mark.parametrize("kit_name", KITS)
def test_resistor_fit_matches_a_fresh_length(kit_name, tmp_path):
    spice.require_ngspice()
    kit = load_kit(kit_name)
    tables = gmid.Tables(kit_name)
    width = tables.resistor_widths()[1]
    length = 6.0
    deck, names = gmid.resistor_deck(kit, [width], [length])
    for corner in gmid.TABLE_CORNERS:
        log = run_log(deck, kit_name, corner, tmp_path / corner, cells=())
        simulated = printed_values(log, list(names.values()), "resistor")[names[width, length]]
        fitted = tables.resistance(corner, width, length)
        print(f"{kit_name} {corner}: {kit['devices']['resistor']} {width} x {length} um, fit {fitted:.1f} ohm, "
              f"simulated {simulated:.1f} ohm")
        assert fitted == pytest.approx(simulated, rel=0.005)


def cgg_deck(kit, device, length, vgs, corner):
    """The table device with its gate ramped by 1 mV over a nanosecond, and the mean gate current."""
    vdd = corner["vdd"]
    if device == "nmos":
        start, stop, source = vgs - 0.5e-3, vgs + 0.5e-3, "0"
    else:
        start, stop, source = vdd - vgs + 0.5e-3, vdd - vgs - 0.5e-3, "vdd"
    lines = [f"* Cgg of {device} from a gate ramp", "Vdd vdd 0 {vdd}", "Vdrain drain 0 {vdd / 2}",
             f"Vg g 0 pwl(0 {start:.6g} 1n {stop:.6g})", "Vd drain d 0",
             gmid.mos_line(kit, "XM0", ("d", "g", source, source), device, length),
             ".control", "tran 10p 1n", "meas tran ig avg i(vg) from=0.4n to=0.6n", "print ig", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_table_cgg_matches_a_gate_ramp(kit_name, device, tmp_path):
    spice.require_ngspice()
    kit = load_kit(kit_name)
    corner = corner_table(kit)["tt"]
    tables = gmid.Tables(kit_name)
    vgs = CHECK_VGS[kit_name]
    row = next(row for row in tables.curve(device, "tt", CHECK_LENGTH) if abs(row["vgs"] - vgs) < 1e-9)
    table_cgg = row["gm_id"] * row["id_a"] / (2 * math.pi * row["ft_hz"])

    # i = Cgg dV/dt with 1 mV over 1 ns
    log = run_log(cgg_deck(kit, device, CHECK_LENGTH, vgs, corner), kit_name, "tt", tmp_path / "ramp", cells=())
    current = printed_values(log, ["ig"], "ramp")["ig"]
    ramped = abs(current) / 1e6
    print(f"{kit_name} {device} L = {CHECK_LENGTH} um at |vgs| {vgs} V: table Cgg {table_cgg * 1e15:.3f} fF, "
          f"gate ramp {ramped * 1e15:.3f} fF")
    assert table_cgg == pytest.approx(ramped, rel=0.02)


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_tables_are_current(kit_name, tmp_path):
    spice.require_ngspice()
    written = gmid.make_tables(kit_name, workers=2, folder=tmp_path / "runs", data=tmp_path / "data")
    for path in written:
        committed = gmid.table_path(path.parent.name, kit_name)
        print(f"{committed} against a fresh run")
        assert path.read_text() == committed.read_text(), f"{committed} differs from python3 -m botsine.gmid {kit_name}"
