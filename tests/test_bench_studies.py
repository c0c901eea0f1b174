"""Solver and window studies of the shape bench."""

import shutil

import pytest

from botsine import BotsineError, measure
from botsine.benches import BENCHES, SETTLE, render_bench
from botsine.simulate import run_deck, write_init
from botsine.studies import solver, window

CORNERS = solver.CORNERS
REFERENCE = {"rms_error_pct": 3.85, "phase_error_deg": 4.64, "area_mismatch_pct": 0.036, "decision_errors": 0}


# set a solver setting in a deck

def test_setting_reaches_every_tran_line():
    deck = render_bench("sky130", "shape")
    setting = solver.Setting("test", "klu trtol=14", "60p", "10p")
    changed = solver.with_setting(deck, setting)
    lines = [line.strip() for line in changed.splitlines()]
    print("\n".join(line for line in lines if line.startswith(("option", "tran"))))
    assert "option noinit klu trtol=14" in lines
    trans = [line.split() for line in lines if line.startswith("tran ")]

    # four held transients of the trim search, and the measured run's two windows
    assert len(trans) == 6
    assert all(fields[1] == "10p" and fields[-1] == "60p" for fields in trans)
    assert {fields[2] for fields in trans} == {line.split()[2] for line in deck.splitlines()
                                               if line.strip().startswith("tran ")}


def test_reference_setting_restores_the_settings_of_commit_48e56cc():
    setting = solver.Setting("test", "klu", "60p", "10p")
    restored = solver.with_setting(solver.with_setting(render_bench("sky130", "ripple"), setting), solver.SETTINGS[0])
    lines = [line.strip() for line in restored.splitlines()]
    assert "option noinit" in lines
    assert [line for line in lines if line.startswith("tran ")] == ["tran 5p 4.15e-08 0 20p"]


@pytest.mark.parametrize("old, new, message", [
    ("option noinit", "option", "0 'option noinit' lines"),
    ("\ntran ", "\n* tran ", "0 tran lines"),
    (".control", "* no control", "no .control section"),
], ids=["no option line", "no tran", "no control"])
def test_deck_that_cannot_take_a_setting_fails(old, new, message):
    deck = render_bench("sky130", "ripple").replace(old, new)
    with pytest.raises(BotsineError, match=message):
        solver.with_setting(deck, solver.SETTINGS[1])


# judge the solver settings

def shape_row(setting, corner, cpu, verdict="within"):
    return dict(REFERENCE, setting=setting, corner=corner, cpu_s=cpu, verdict=verdict)


@pytest.mark.parametrize("name, change, within", [
    ("rms_error_pct", 0.0999, True), ("rms_error_pct", -0.1001, False),
    ("area_mismatch_pct", -0.0999, True), ("area_mismatch_pct", 0.1001, False),
    ("phase_error_deg", 0.4999, True), ("phase_error_deg", -0.5001, False),
    ("decision_errors", 1, False),
])
def test_solver_bounds(name, change, within):
    row = dict(REFERENCE, **{name: REFERENCE[name] + change})
    assert solver.changes(row, REFERENCE, "shape") is within


@pytest.mark.parametrize("change, within", [(0.0999, True), (-0.1001, False)])
def test_ripple_bound(change, within):
    assert solver.changes({"cm_ripple_pct": 1.2 + change}, {"cm_ripple_pct": 1.2}, "ripple") is within


def rows_of(times, outside=()):
    rows = [shape_row("reference", corner, 50.0, verdict="reference") for corner in CORNERS]
    for name, seconds in times.items():
        rows += [shape_row(name, corner, seconds, verdict="outside" if (name, corner) in outside else "within")
                 for corner in CORNERS]
    return rows


@pytest.mark.parametrize("times", [{"klu": 30.0, "klu_step_40p": 15.0}, {"klu_step_40p": 15.0, "klu": 30.0}],
                         ids=["fast last", "fast first"])
def test_fastest_setting_is_chosen_in_either_order(times):
    assert solver.choose(rows_of(times)) == "klu_step_40p"


def test_setting_outside_at_one_corner_is_not_chosen():
    assert solver.choose(rows_of({"klu": 30.0, "klu_step_60p": 10.0}, outside={("klu_step_60p", "ff")})) == "klu"


def test_setting_with_a_failed_or_missing_corner_is_not_chosen():
    rows = rows_of({"klu": 30.0, "klu_step_60p": 10.0, "klu_step_40p": 15.0})
    rows = [row for row in rows if (row["setting"], row["corner"]) != ("klu_step_60p", "ss")]
    rows = [dict(row, verdict="failed") if (row["setting"], row["corner"]) == ("klu_step_40p", "tt") else row
            for row in rows]
    assert solver.choose(rows) == "klu"


def test_setting_whose_ripple_moved_is_not_chosen():
    ripple = [{"setting": "klu_step_40p", "corner": corner, "verdict": "outside" if corner == "ss" else "within"}
              for corner in CORNERS]
    assert solver.choose(rows_of({"klu": 30.0, "klu_step_40p": 15.0}), ripple) == "klu"


def test_no_setting_within_keeps_the_reference():
    rows = rows_of({"klu": 30.0}, outside={("klu", "tt")})
    assert solver.choose(rows) == "reference"


def test_failed_reference_fails_the_study():
    rows = [dict(row, verdict="failed") if (row["setting"], row["corner"]) == ("reference", "ff") else row
            for row in rows_of({"klu": 30.0})]
    with pytest.raises(BotsineError, match="no run at ff"):
        solver.choose(rows)


# judge the windows

def window_rows(areas, periods, verdict="printed"):
    return [{"periods": periods, "corner": corner, "sample": index + 1, "seed": index + 1,
             "area_mismatch_pct": area, "verdict": verdict}
            for corner in window.CORNERS for index, area in enumerate(areas)]


FULL = [0.5, -1.2, 2.0, 0.1, -0.3]


@pytest.mark.parametrize("change, verdict", [(0.0999, "within"), (-0.0999, "within"), (0.1001, "outside"),
                                             (-0.1001, "outside")])
def test_window_bound(change, verdict):
    rows = window.judge(window_rows(FULL, 64) + window_rows([area + change for area in FULL], 44), 64)
    assert {row["verdict"] for row in rows if row["periods"] == 44} == {verdict}


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_fewest_passing_periods_are_chosen_in_either_order(order):
    windows = [window_rows([area + 0.05 for area in FULL], 44), window_rows([area + 0.01 for area in FULL], 52)]
    if order == "short last":
        windows.reverse()
    rows = window.judge(window_rows(FULL, 64) + windows[0] + windows[1], 64)
    assert window.choose(rows, 64) == 44


def test_window_with_one_sample_outside_is_not_chosen():
    shorter = window_rows(FULL, 32)
    shorter[-1]["area_mismatch_pct"] += 0.2
    rows = window.judge(window_rows(FULL, 64) + shorter + window_rows(FULL, 52), 64)
    assert window.choose(rows, 64) == 52


def test_unprintable_window_is_not_chosen():
    rows = window.judge(window_rows(FULL, 64) + window_rows(FULL, 32, verdict="unprintable"), 64)
    assert window.choose(rows, 64) == 64


def test_window_without_its_reference_is_not_chosen():
    rows = window.judge(window_rows(FULL, 64)[1:] + window_rows(FULL, 32), 64)
    assert window.choose(rows, 64) == 64


# read a sample folder

def sample_folder(tmp_path, switch="1", periods=44, printed="area_mismatch_pct = 0.5\n"):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "run.sp").write_text(f"* run\n.param MC_MM_SWITCH={switch}\n.option seed=7\n.end\n")
    if periods is not None:
        (folder / "shape_window.dat").write_text(f"settle periods\n8 {periods}\n")
    (folder / "post.log").write_text(printed)
    return folder


def test_sample_with_every_figure_is_printed(tmp_path):
    lines = "".join(f"{name} = 1.5\n" for name in window.FIGURES)
    row = window.sample_row(sample_folder(tmp_path, printed=lines), 44, "tt", 1)
    print(row)
    assert row["seed"] == 7 and row["verdict"] == "printed" and row["area_mismatch_pct"] == 1.5


def test_sample_missing_a_figure_is_unprintable(tmp_path):
    row = window.sample_row(sample_folder(tmp_path), 44, "tt", 1)
    assert row["verdict"] == "unprintable"


@pytest.mark.parametrize("switch, periods, message", [
    ("0", 44, "no deck with MC_MM_SWITCH=1"),
    ("1", None, "shape_window.dat is missing"),
    ("1", 64, "ran 64 periods, not 44"),
], ids=["nominal deck", "no record", "other window"])
def test_sample_folder_that_did_not_run_the_window_fails(tmp_path, switch, periods, message):
    with pytest.raises(BotsineError, match=message):
        window.sample_row(sample_folder(tmp_path, switch, periods), 44, "tt", 1)


# run the shape deck's control section on stand-in cells

STAND_INS = """.param vdd=1.8 fs=1e9 vclk_cm=1.3 vclk_amp=0.3 vin_cm=1.3 vout=1.3 iref=20e-6
.param MC_MM_SWITCH={switch}
.subckt comparator_latch clkp clkn inp inn outp outn ibias vdd vss
Rp inp outp 1k
Rn inn outn 1k
Rb ibias vss 10k
.ends comparator_latch
.subckt sine_shaper clkp clkn bitp bitn outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
Rp outp vss 10k
Rn outn vss 10k
Rb ibias vss 10k
.ends sine_shaper
"""


@pytest.mark.parametrize("switch, periods", [(0, BENCHES["shape"]["periods"]),
                                             (1, BENCHES["shape"]["sample_periods"])],
                         ids=["nominal", "mismatch sample"])
def test_shape_deck_runs_the_sample_window_only_in_a_sample(tmp_path, switch, periods):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the deck cannot be run"
    title, _, body = render_bench("sky130", "shape").partition("\n")
    deck = tmp_path / "deck.spice"
    deck.write_text(f"{title}\n{STAND_INS.format(switch=switch)}{body}")
    write_init(tmp_path, "sky130")
    run_deck(deck)

    recorded = measure.read_window(tmp_path / measure.WINDOW_FILE)
    time = measure.read_waveforms(tmp_path / "shape.dat", ("time",))["time"]
    print(f"MC_MM_SWITCH={switch}: recorded {recorded}, data ends at {time[-1] * 1e9:.4g} ns")
    assert recorded == (SETTLE, periods)
    assert time[-1] == pytest.approx((SETTLE + periods + 1.5) * 1e-9, abs=1e-12)


@pytest.mark.parametrize("argv, message", [
    (["sky130", "--periods", "52,x"], "not a list of whole numbers"),
    (["sky130", "--periods", "64"], "between 1 and 63"),
    (["sky130", "--periods", "0,52"], "between 1 and 63"),
], ids=["word", "full window", "no period"])
def test_window_study_refuses_a_bad_window(argv, message, capsys):
    assert window.main(argv) == 2
    err = capsys.readouterr().err
    print(err)
    assert message in err
