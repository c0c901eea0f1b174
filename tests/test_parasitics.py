"""The extracted cells that the parasitic study and the run-time record accept."""

import pytest

from botsine import BotsineError, parasitics
from botsine.parasitics import read_cells

DEVICES = """* sine_shaper, extracted by Magic
.subckt sine_shaper outp outn vss
XM1 outp__label6xn0 outn__label7xn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
"""
CAPACITORS = "Cw0 outp__label6xn0 vss 2e-15\nCw1 outn__label7xn0 vss 2e-15\n"
RESISTOR = "Rw0 outp__label6xn0 outp__label6xn1 12.5\n"
END = ".ends sine_shaper\n"


def source(tmp_path, cells):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.sp").write_text("* shape\n.include cells.spice\n.end\n")
    path = folder / "cells.spice"
    if isinstance(cells, bytes):
        path.write_bytes(cells)
    else:
        path.write_text(cells)
    return folder


def refused(folder, capsys):
    code = parasitics.main(["sky130", "--source", str(folder)])
    message = capsys.readouterr().err.strip()
    print(f"exit {code}: {message}")
    assert code == 2
    return message


def test_cells_without_wire_resistors_are_refused(tmp_path, capsys):
    folder = source(tmp_path, DEVICES + CAPACITORS + END)
    assert "holds no wire resistors, so it is not an extraction" in refused(folder, capsys)


def test_cells_with_one_wire_resistor_are_read(tmp_path):
    cells = DEVICES + CAPACITORS + RESISTOR + END
    folder = source(tmp_path, cells)
    print(f"{folder / 'cells.spice'} holds one wire resistor")
    assert read_cells(folder / "cells.spice") == cells


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_missing_source_file_is_refused(tmp_path, capsys, name):
    folder = source(tmp_path, DEVICES + RESISTOR + END)
    (folder / name).unlink()
    assert f"{name} is missing" in refused(folder, capsys)


def test_missing_cells_are_refused(tmp_path):
    with pytest.raises(BotsineError, match="is missing"):
        read_cells(tmp_path / "cells.spice")


@pytest.mark.parametrize("cells, message", [
    (b"Rw0 outp__label6xn0 outp__label6xn1 12.5\n\xff\xfe\n", "cannot be read"),
    (DEVICES + "Rw0 outp__label6xn0 12.5\n" + END, "line 4 is not a parasitic element"),
    (DEVICES + RESISTOR + "Cw0 outp__label6xn0 vss 2e-15 m=2\n" + END, "line 5 is not a parasitic element"),
], ids=["not text", "resistor with one node", "capacitor with a fifth field"])
def test_garbled_cells_are_refused(tmp_path, capsys, cells, message):
    assert message in refused(source(tmp_path, cells), capsys)
