"""Tests of the trim drift study's deck edit and record reading."""

import pytest

from botsine import BotsineError
from botsine.studies import trim_drift

DECK = """* shape
.control
set num_threads=1
alter vhold dc = 1
tran 5p 4e-09 0 20p
alter vhold dc = -1
alter vtrim4 dc = $&level
alter vhold dc = 0
tran 5p 7.35e-08 0 20p
.endc
"""


@pytest.mark.parametrize("code, bits", [(-13, [1, 0, 1, 1, 0, 0]), (13, [1, 0, 1, 1, 0, 1]), (0, [0] * 6),
                                        (30, [0, 1, 1, 1, 1, 1])])
def test_code_replaces_the_search(code, bits):
    deck = trim_drift.fixed_code(DECK, code)
    print(deck)
    assert "alter vhold dc = 1" not in deck and "alter vhold dc = -1" not in deck
    assert [f"let level = {value} * supply\nalter vtrim{bit} dc = $&level" in deck
            for bit, value in enumerate(bits)] == [True] * 6
    assert deck.index("alter vtrim5") < deck.index("alter vhold dc = 0")
    assert "tran 5p 7.35e-08 0 20p" in deck


def test_deck_without_a_search_fails():
    with pytest.raises(BotsineError):
        trim_drift.fixed_code(DECK.replace("alter vhold dc = 0\n", ""), 3)


def test_missing_sample_fails(tmp_path):
    for number in (1, 3):
        (tmp_path / f"ss_sample_{number}").mkdir()
    with pytest.raises(BotsineError) as failure:
        trim_drift.sample_folders(tmp_path, "ss", 3)
    assert "not 1 to 3" in str(failure.value)


def test_post_log_without_the_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("rms_error_pct = 3.9\n")
    with pytest.raises(BotsineError):
        trim_drift.post_figure(tmp_path)
    (tmp_path / "post.log").write_text("area_mismatch_pct = 0.25\n")
    assert trim_drift.post_figure(tmp_path) == 0.25


def test_calibration_takes_the_typical_conditions():
    options = trim_drift.calibration_options("sky130")
    print(options)
    assert options == ["--at", "temp=27", "--at", "vdd=1.8", "--at", "vclk_cm=1.3", "--at", "vin_cm=1.3",
                       "--at", "vout=1.3"]
