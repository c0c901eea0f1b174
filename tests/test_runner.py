"""Project runs against signoff's own."""

import pytest

from botsine import BotsineError
from botsine.simulate import signoff_figures, signoff_line

import spice

BENCH = "shape"
CORNER = "tt"
TOLERANCE = 0.01


@pytest.mark.parametrize("kit_name", ["sky130"])
def test_project_run_reproduces_signoff(kit_name, tmp_path):
    expected = signoff_figures(kit_name, BENCH, CORNER, schematic=True)

    # run the committed deck and cells through the project's runner
    figures = spice.measure_bench(BENCH, CORNER, tmp_path / BENCH, kit_name)

    for name, value in expected.items():
        print(f"{name}: signoff {value:.6g}, project {figures[name]:.6g}")
        assert figures[name] == pytest.approx(value, abs=TOLERANCE), f"{name} differs from signoff's"


def test_signoff_line_is_read():
    line = "row shape_error, missed\nshape tt: rms_error_pct=4.351, phase_error_deg=4.0216, decision_errors=0\n"
    figures = signoff_line(line, "shape", "tt")
    print(figures)
    assert figures == {"rms_error_pct": 4.351, "phase_error_deg": 4.0216, "decision_errors": 0.0}


@pytest.mark.parametrize("text", [
    "shape ss: rms_error_pct=4.351\n",
    "shape tt: the post of bench shape exited with 1: ModuleNotFoundError\n",
    "shape tt: rms_error_pct=nan\n",
    "",
])
def test_signoff_line_without_figures_fails(text):
    with pytest.raises(BotsineError):
        signoff_line(text, "shape", "tt")
