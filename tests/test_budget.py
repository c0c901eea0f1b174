"""The committed run-time record of the extracted shape bench."""

import json

import pytest

from botsine import BotsineError, budget

RECORD = {"kit": "sky130", "bench": "shape", "corner": "tt", "netlist": "extracted", "ngspice_cpu_s": 25.0,
          "cap_s": 25.0, "sample": 1, "sample_cpu_s": 12.0, "sample_cap_s": 12.0, "commit": "0000000",
          "command": "python3 -m botsine.budget sky130"}


def written(tmp_path, **changes):
    path = tmp_path / "budget.json"
    path.write_text(json.dumps(dict(RECORD, **changes)))
    return path


def test_committed_record_reads():
    record = budget.read_record(budget.record_path("sky130"))
    print(f"{record['bench']} at {record['corner']} on the {record['netlist']} netlist: "
          f"{record['ngspice_cpu_s']} s against {record['cap_s']} s, mismatch sample {record['sample']} "
          f"{record['sample_cpu_s']} s against {record['sample_cap_s']} s, commit {record['commit']}")


@pytest.mark.miss(r"the (nominal run|mismatch sample) takes [0-9.]+ s of CPU, over its (25|12) s cap")
def test_committed_record_holds_the_caps_of_the_review():
    record = budget.read_record(budget.record_path("sky130"))
    assert (record["cap_s"], record["sample_cap_s"]) == (budget.CAP_S, budget.SAMPLE_CAP_S) == (25.0, 12.0)
    assert record["ngspice_cpu_s"] <= record["cap_s"], \
        f"the nominal run takes {record['ngspice_cpu_s']} s of CPU, over its {record['cap_s']:g} s cap"
    assert record["sample_cpu_s"] <= record["sample_cap_s"], \
        f"the mismatch sample takes {record['sample_cpu_s']} s of CPU, over its {record['sample_cap_s']:g} s cap"


@pytest.mark.parametrize("seconds, sample_seconds, within", [
    (25.0, 12.0, True),
    (24.99, 11.99, True),
    (25.01, 12.0, False),
    (25.0, 12.01, False),
    (25.01, 11.0, False),
    (20.0, 12.01, False),
])
def test_cap_edges(tmp_path, seconds, sample_seconds, within):
    record = budget.read_record(written(tmp_path, ngspice_cpu_s=seconds, sample_cpu_s=sample_seconds))
    print(f"{seconds} s against {record['cap_s']} s, {sample_seconds} s against {record['sample_cap_s']} s")
    assert budget.within_cap(record) is within


def test_missing_record_fails(tmp_path):
    with pytest.raises(BotsineError, match="is missing"):
        budget.read_record(tmp_path / "none.json")


@pytest.mark.parametrize("text, message", [
    ("{", "cannot be read"),
    (json.dumps({name: value for name, value in RECORD.items() if name != "ngspice_cpu_s"}), "has no ngspice_cpu_s"),
    (json.dumps(dict(RECORD, ngspice_cpu_s="28")), "is not a number"),
    (json.dumps(dict(RECORD, ngspice_cpu_s=0)), "is not positive"),
    (json.dumps(dict(RECORD, commit=7)), "is not text"),
    (json.dumps({name: value for name, value in RECORD.items() if name != "sample_cpu_s"}), "has no sample_cpu_s"),
    (json.dumps({name: value for name, value in RECORD.items() if name != "sample_cap_s"}), "has no sample_cap_s"),
    (json.dumps(dict(RECORD, sample_cpu_s=None)), "is not a number"),
    (json.dumps(dict(RECORD, sample_cpu_s=-1.0)), "sample_cpu_s = -1.0 is not positive"),
    (json.dumps(dict(RECORD, sample=1.5)), "is not a whole number"),
    (json.dumps(dict(RECORD, sample=True)), "is not a whole number"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "budget.json"
    path.write_text(text)
    with pytest.raises(BotsineError, match=message):
        budget.read_record(path)


# a source driving a capacitor through one wire resistor, about a quarter of a second of ngspice
DECK = """* budget timing test
.include cells.spice
Vin in 0 pulse(0 1 0 1n 1n 5n 10n)
Xwire in out wire
Cload out 0 1p
.control
tran 1p 100n
wrdata shape.dat v(out)
.endc
.end
"""
CELLS = ".subckt wire a b\nRw0 a b 1k\n.ends wire\n"


def deck_folder(tmp_path, deck=DECK, cells=CELLS):
    folder = tmp_path / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    return folder


def test_time_run_times_a_short_deck(tmp_path):
    seconds = budget.time_run("sky130", deck_folder(tmp_path), tmp_path / "run")
    print(f"{seconds:.3f} s of CPU")
    assert seconds > 0
    assert (tmp_path / "run" / "shape.dat").is_file()


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("Xwire in out wire", "Xwire in out nocell"), "ngspice failed"),
    (DECK.replace("wrdata shape.dat v(out)", ""), "ngspice wrote no shape.dat"),
], ids=["ngspice error", "no data"])
def test_time_run_refuses_a_failed_run(tmp_path, deck, message):
    with pytest.raises(BotsineError, match=message) as caught:
        budget.time_run("sky130", deck_folder(tmp_path, deck=deck), tmp_path / "run")
    print(caught.value)


@pytest.mark.parametrize("missing, message", [("run.sp", "left no deck"), ("cells.spice", "cells.spice is missing")])
def test_time_run_refuses_a_missing_file(tmp_path, missing, message):
    folder = deck_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(BotsineError, match=message):
        budget.time_run("sky130", folder, tmp_path / "run")
    assert not (tmp_path / "run").exists(), "the run folder was written before the input was checked"


def test_time_run_refuses_a_run_without_cpu_time(tmp_path, monkeypatch):
    # a reading of no time, as a process reaped without its usage would give
    monkeypatch.setattr(budget, "run_timed", lambda path: 0.0)
    with pytest.raises(BotsineError, match="was not timed"):
        budget.time_run("sky130", deck_folder(tmp_path), tmp_path / "run")


@pytest.mark.parametrize("order", ["long first", "side by side"])
def test_timed_runs_count_only_their_own_process(tmp_path, order):
    # one deck ten times as long as the other
    long_deck = DECK.replace("tran 1p 100n", "tran 1p 1000n")
    folders = [deck_folder(tmp_path / name, deck=deck) for name, deck in (("long", long_deck), ("short", DECK))]

    def timed(folder):
        return budget.time_run("sky130", folder, folder.parent / "run")

    if order == "long first":
        long, short = [timed(folder) for folder in folders]
    else:
        with budget.ThreadPoolExecutor(max_workers=2) as pool:
            long, short = pool.map(timed, folders)
    print(f"{order}: long deck {long:.3f} s, short deck {short:.3f} s")
    assert long > 3 * short


@pytest.mark.parametrize("cells, accepted", [
    (".subckt wire a b\nCw0 a b 1e-15\n.ends wire\n", False),
    (CELLS, True),
], ids=["no wire resistor", "one wire resistor"])
def test_extracted_deck_needs_a_wire_resistor(tmp_path, cells, accepted):
    folder = deck_folder(tmp_path, cells=cells)
    if accepted:
        assert budget.extracted_deck(folder) == folder
    else:
        with pytest.raises(BotsineError, match="holds no wire resistors"):
            budget.extracted_deck(folder)


# find signoff's run folders

FIGURES = "rms_error_pct = 3.9\narea_mismatch_pct = 0.03\n"


@pytest.mark.parametrize("logs, message", [
    ({"tt": FIGURES, "tt_sample_1": FIGURES}, None),
    ({"tt": FIGURES}, "tt_sample_1/post.log"),
    ({"tt_sample_1": FIGURES}, "tt/post.log"),
    ({"tt": "decision_errors = 1\n", "tt_sample_1": FIGURES}, "tt/post.log"),
    ({"tt": FIGURES, "tt_sample_1": ""}, "tt_sample_1/post.log"),
], ids=["both", "no sample", "no nominal run", "figures withheld", "empty sample log"])
def test_signoff_folders_need_shape_figures(tmp_path, monkeypatch, logs, message):
    # stand in for signoff sim, which would have written these logs
    for name, text in logs.items():
        folder = tmp_path / "spec" / "shape" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    monkeypatch.setattr(budget.shutil, "which", lambda tool: f"/bin/{tool}")
    monkeypatch.setattr(budget.subprocess, "run",
                        lambda *args, **kwargs: budget.subprocess.CompletedProcess(args, 1, "", ""))
    if message is None:
        assert budget.signoff_decks("sky130", tmp_path) == [tmp_path / "spec" / "shape" / name
                                                            for name in ("tt", "tt_sample_1")]
        return
    with pytest.raises(BotsineError, match="left no shape figures") as failure:
        budget.signoff_decks("sky130", tmp_path)
    print(failure.value)
    assert message in str(failure.value)


def test_signoff_folders_need_signoff(tmp_path, monkeypatch):
    monkeypatch.setattr(budget.shutil, "which", lambda tool: None if tool == "signoff" else f"/bin/{tool}")
    with pytest.raises(BotsineError, match="signoff is not on PATH"):
        budget.signoff_decks("sky130", tmp_path)
