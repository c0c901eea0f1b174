"""The committed run-time record of the extracted shape bench."""

import json
import resource

import pytest

from botsine import BotsineError, budget

RECORD = {"kit": "sky130", "bench": "shape", "corner": "tt", "netlist": "extracted", "ngspice_cpu_s": 15.0,
          "cap_s": 15.0, "commit": "0000000", "command": "python3 -m botsine.budget sky130"}


def written(tmp_path, **changes):
    path = tmp_path / "budget.json"
    path.write_text(json.dumps(dict(RECORD, **changes)))
    return path


def test_committed_record_reads():
    record = budget.read_record(budget.record_path("sky130"))
    print(f"{record['bench']} at {record['corner']} on the {record['netlist']} netlist: "
          f"{record['ngspice_cpu_s']} s against {record['cap_s']} s, commit {record['commit']}")


@pytest.mark.parametrize("seconds, within", [(15.0, True), (15.01, False), (14.99, True)])
def test_cap_edges(tmp_path, seconds, within):
    record = budget.read_record(written(tmp_path, ngspice_cpu_s=seconds))
    print(f"{seconds} s against {record['cap_s']} s")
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
    folder.mkdir()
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
    # every reading the same, as if ngspice had taken no time
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    monkeypatch.setattr(budget.resource, "getrusage", lambda who: usage)
    with pytest.raises(BotsineError, match="was not timed"):
        budget.time_run("sky130", deck_folder(tmp_path), tmp_path / "run")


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
