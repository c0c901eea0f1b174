"""The window record's test against a planted slip."""

import numpy as np
import pytest

from botsine import measure
from cases.synthetic import FS, SETTLE, TAU, TS, bench, write_dat, write_window
from slipped import forget, slipped_package

SHORT = 24


@pytest.fixture
def sample_folder(tmp_path):
    # scale the pulses past the short window, so only a longer window sees them
    waves = bench(periods=64)
    late = waves["time"] > (SETTLE + SHORT) * TS + TAU
    waves["i_outp"] = np.where(late, 1.05 * waves["i_outp"], waves["i_outp"])
    folder = tmp_path / "run"
    folder.mkdir()
    write_dat(folder / "shape.dat", waves)
    write_window(folder, SETTLE, SHORT)
    return folder, waves


def test_ignored_window_record_is_caught(tmp_path, sample_folder):
    folder, waves = sample_folder
    names = measure.BENCHES["shape"][0]
    expected = measure.analyse_shape(*(waves[name] for name in names), FS, SETTLE, SHORT).figures

    # measure with the package and with a copy that ignores the record
    clean = measure.measure("shape", folder / "shape.dat", FS)[0]
    package = slipped_package(tmp_path / "copy", "window_record_ignored", ("measure",))
    try:
        slipped = package.measure.measure("shape", folder / "shape.dat", FS)[0]
    finally:
        forget()
    print(f"area_mismatch_pct over the record's {SHORT} periods {expected['area_mismatch_pct']:.4f}, "
          f"package {clean['area_mismatch_pct']:.4f}, slipped copy {slipped['area_mismatch_pct']:.4f}")
    assert clean["area_mismatch_pct"] == pytest.approx(expected["area_mismatch_pct"], abs=1e-6)
    assert abs(slipped["area_mismatch_pct"] - expected["area_mismatch_pct"]) > 0.5
