"""Tests of the pulse-area remainder study."""

import pytest

from botsine import BotsineError
from botsine.studies import remainder


def write_sample(folder, corner, number, area, split, extra=""):
    run = folder / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"rms_error_pct = 3.9\narea_mismatch_pct = {area}\nsplit_pct = {split}\n{extra}")


def test_remainder_is_the_figure_less_its_split(tmp_path):
    write_sample(tmp_path, "tt", 1, 2.5, 2.25)
    write_sample(tmp_path, "tt", 2, -1.0, -0.75)
    (tmp_path / "tt").mkdir()
    rows = remainder.read_samples(tmp_path, "tt", "extracted", samples=2)
    print(rows)
    assert [row["sample"] for row in rows] == [1, 2]
    assert [row["remainder_pct"] for row in rows] == pytest.approx([0.25, -0.25])


def test_summary_by_hand():
    # remainders +0.1 and -0.1: mean 0, sample sigma sqrt(0.02) = 0.1414
    rows = [{"corner": "tt", "area_mismatch_pct": 1.1, "split_pct": 1.0, "remainder_pct": 0.1},
            {"corner": "tt", "area_mismatch_pct": -1.1, "split_pct": -1.0, "remainder_pct": -0.1}]
    summary, worst = remainder.summarise(rows)
    figures = summary["tt"]["remainder_pct"]
    print(summary)
    assert worst == "tt"
    assert figures["mean"] == pytest.approx(0.0, abs=1e-12)
    assert figures["sigma"] == pytest.approx(0.141421, rel=1e-5)
    assert summary["tt"]["area_mismatch_pct"]["high"] == pytest.approx(3 * 1.555635, rel=1e-5)


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_largest_remainder_picks_its_corner_in_either_order(order):
    spread = {"ss": 0.2, "ff": 0.5}
    rows = []
    for corner in order:
        for sign in (1, -1):
            rows.append({"corner": corner, "area_mismatch_pct": sign, "split_pct": sign,
                         "remainder_pct": sign * spread[corner]})
    summary, worst = remainder.summarise(rows)
    assert worst == "ff"


@pytest.mark.parametrize("samples, message", [(3, "not 1 to 3"), (1, "not 1 to 1")])
def test_missing_or_extra_sample_fails(tmp_path, samples, message):
    write_sample(tmp_path, "tt", 1, 1.0, 1.0)
    write_sample(tmp_path, "tt", 2, 1.0, 1.0)
    with pytest.raises(BotsineError) as failure:
        remainder.read_samples(tmp_path, "tt", "extracted", samples=samples)
    print(failure.value)
    assert message in str(failure.value)


@pytest.mark.parametrize("area, split, extra, message", [
    ("1.0", "x", "", "which is not a number"),
    ("1.0", "nan", "", "gives no split_pct"),
    ("", "", "", "which is not a number"),
])
def test_garbled_post_log_fails(tmp_path, area, split, extra, message):
    write_sample(tmp_path, "tt", 1, area, split, extra)
    with pytest.raises(BotsineError) as failure:
        remainder.read_samples(tmp_path, "tt", "extracted", samples=1)
    print(failure.value)
    assert message in str(failure.value)


def test_sample_without_post_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(BotsineError) as failure:
        remainder.read_samples(tmp_path, "tt", "extracted", samples=1)
    assert "post.log is missing" in str(failure.value)


def test_post_log_without_split_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "post.log").write_text("area_mismatch_pct = 1.0\n")
    with pytest.raises(BotsineError) as failure:
        remainder.read_samples(tmp_path, "tt", "extracted", samples=1)
    assert "gives no split_pct" in str(failure.value)


def test_one_sample_gives_no_band():
    with pytest.raises(BotsineError):
        remainder.band([1.0])


def test_trimmed_sample_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 0.1, 2.0, "trim_code = -7\n")
    with pytest.raises(BotsineError) as failure:
        remainder.read_samples(tmp_path, "tt", "extracted", samples=1)
    print(failure.value)
    assert "ran with trim code -7" in str(failure.value)
    (tmp_path / "tt_sample_1" / "post.log").write_text("area_mismatch_pct = 1.9\nsplit_pct = 2.0\ntrim_code = 0\n")
    assert remainder.read_samples(tmp_path, "tt", "extracted", samples=1)[0]["remainder_pct"] == pytest.approx(-0.1)
