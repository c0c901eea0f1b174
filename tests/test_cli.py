"""The botsine command line."""

import math
import subprocess
import sys

import pytest

from botsine import ROOT, gmid
from botsine.kit import load_sizes


def botsine(*arguments):
    result = subprocess.run([sys.executable, "-m", "botsine.cli", *arguments], capture_output=True, text=True,
                            cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_predict_prints_the_model_figures():
    result = botsine("predict", "--kit", "sky130")
    assert result.returncode == 0
    figures = printed(result.stdout)
    for name in ("idc_ua", "cm_ua", "clkd_common_v", "t_cq_ps", "t_buf_ps", "phase_deg", "m56_cycle_gm_id_tt",
                 "area_mismatch_3sigma_pct_tt"):
        assert name in figures, f"predict printed no {name}"

    # by hand: 3 sigma = 3 gm/ID Avt / sqrt(W L), with A_beta two orders below on SKY130
    m56 = load_sizes("sky130")["mixer"]["m56"]
    avt, _ = gmid.Tables("sky130").pelgrom("nmos", m56["l"])
    expected = 300 * figures["m56_cycle_gm_id_tt"] * avt / math.sqrt(m56["w"] * m56["l"])
    assert figures["area_mismatch_3sigma_pct_tt"] == pytest.approx(expected, rel=0.01)


def test_predict_reads_another_sizes_file():
    result = botsine("predict", "--kit", "sky130", "--sizes", "sizes/first_cut/sky130.toml")
    assert result.returncode == 0
    assert "sizes/first_cut/sky130.toml" in result.stdout
    assert printed(result.stdout)["idc_ua"] > 0


@pytest.mark.parametrize("arguments, message", [
    (("--kit", "nokit"), "unknown kit 'nokit'"),
    (("--corner", "fs"), "has no corner 'fs'"),
    (("--sizes", "tests/cases/no_such_sizes.toml"), "is missing"),
])
def test_predict_refuses_bad_input(arguments, message):
    result = botsine("predict", *arguments)
    assert result.returncode == 2
    assert message in result.stderr
