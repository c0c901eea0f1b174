"""The committed run-time record of the extracted shape bench."""

import json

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
