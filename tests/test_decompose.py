"""Tests of the split of the shape error."""

import math

import numpy as np
import pytest

from botsine import BotsineError, decompose, measure
from cases.synthetic import EDGE, FS, PERIODS, SETTLE, TAU, TS, bench, seconds, write_dat

# sharp bit edges, so that an ideal envelope leaves no rest
SHARP = TS / 1000


NAMES = ("time", "i_outp", "i_outn", "v_bit", "v_clk", "v_in")


def split(waves, periods=PERIODS):
    return decompose.split_error(*(waves[name] for name in NAMES), FS, SETTLE, periods)


def test_ideal_waveform_leaves_nothing():
    parts = split(bench(edge=SHARP))["parts"]
    print(parts)
    assert parts["rms_error_pct"] < 0.05
    assert parts["mean_and_depth_pct"] < 0.05 and parts["harmonics_pct"] < 0.05 and parts["rest_pct"] < 0.05


@pytest.mark.parametrize("depth", [0.9, 1.1])
def test_depth_error_is_its_own_part(depth):
    # by hand: Idc (m - 1) cos over 2 Idc, in RMS, is |m - 1| / (2 sqrt 2)
    expected = abs(depth - 1) / (2 * math.sqrt(2)) * 100
    result = split(bench(depth=depth, edge=SHARP))
    parts, envelope = result["parts"], result["envelope"]
    print(parts, envelope)
    assert parts["mean_and_depth_pct"] == pytest.approx(expected, rel=0.02)
    assert envelope["envelope_h1"] == pytest.approx(depth, abs=0.003)
    # The step at each transition falls between grid samples, which leaves about 0.2 % of rest.
    assert parts["harmonics_pct"] < 0.05 and parts["rest_pct"] < 0.3


@pytest.mark.parametrize("order, size", [(2, 0.05), (3, 0.04), (2, 0.02)])
def test_harmonic_is_its_own_part(order, size):
    # by hand: a harmonic of size x of the fundamental Idc gives x / (2 sqrt 2)
    expected = size / (2 * math.sqrt(2)) * 100
    planted = {"h2": size} if order == 2 else {"h3": size}
    result = split(bench(edge=SHARP, **planted))
    parts, envelope = result["parts"], result["envelope"]
    print(parts, envelope)
    assert parts["harmonics_pct"] == pytest.approx(expected, rel=0.02)
    assert envelope[f"envelope_h{order}"] == pytest.approx(size, abs=0.002)
    other = 5 - order
    assert envelope[f"envelope_h{other}"] < 0.002
    assert parts["mean_and_depth_pct"] < 0.05


def test_parts_add_in_quadrature():
    parts = split(bench(depth=0.92, h2=0.06, h3=0.03, h3_phase=0.5))["parts"]
    total = math.sqrt(parts["mean_and_depth_pct"] ** 2 + parts["harmonics_pct"] ** 2 + parts["rest_pct"] ** 2)
    print(parts, total)
    assert total == pytest.approx(parts["rms_error_pct"], rel=1e-3)


@pytest.mark.parametrize("lift", [0.04, -0.04])
def test_mean_offset_of_the_envelope(lift):
    # by hand: a lift c of I1 that b(t) carries adds c to the envelope mean and c Idc b(t) to the error,
    # which is c / 2 of the 2 Idc peak in RMS
    result = split(bench(lift=lift, edge=SHARP))
    parts, envelope = result["parts"], result["envelope"]
    print(parts, envelope)
    assert envelope["envelope_mean"] == pytest.approx(1 + lift, abs=0.001)
    assert parts["mean_and_depth_pct"] == pytest.approx(abs(lift) / 2 * 100, rel=0.01)
    assert envelope["envelope_h1"] == pytest.approx(1.0, abs=0.001)
    assert parts["harmonics_pct"] < 0.05 and parts["rest_pct"] < 0.1


@pytest.mark.parametrize("lag", [10.0, -10.0])
def test_envelope_phase_is_taken_on_the_fitted_delay(lag):
    # The split is taken on the reference's fitted delay, so a fundamental lagging by d moves that delay
    # by d, shows as d in phase_error_deg and leaves the fitted fundamental at its full size.
    for edge in (SHARP, EDGE):
        waves = bench(h1_lag=seconds(lag), edge=edge)
        result = measure.analyse_shape(*(waves[name] for name in NAMES), FS, SETTLE, PERIODS)
        moved = (result.delay - TAU) * 360 * FS
        print(f"lag {lag} deg, edge {edge * 1e12:.0f} ps: delay moved {moved:.4f} deg, "
              f"phase_error_deg {result.figures['phase_error_deg']:.4f}")
        assert moved == pytest.approx(lag, abs=0.01)

    # The 1 ps edges fall between samples about 3.3 ps apart, which puts their crossings up to 0.7 deg off,
    # so the phase error is read on the 50 ps ramps.
    assert result.figures["phase_error_deg"] == pytest.approx(abs(lag), abs=0.01)
    envelope = split(bench(h1_lag=seconds(lag), edge=SHARP))["envelope"]
    print(envelope)
    assert envelope["envelope_h1"] == pytest.approx(1.0, abs=0.001)


# bits in threes, whose square wave of period 6 Ts has no component at 0, fs, 2 fs or 3 fs over 36 periods
THREES = np.resize([1, 1, 1, -1, -1, -1], SETTLE + 36 + 4)

REST_CASES = {
    # by hand: sin 4 theta is orthogonal to the fitted mean and harmonics 1 to 3, so it all stays in the rest,
    # 0.04 Idc / sqrt 2 of the 2 Idc peak
    "4th harmonic": (dict(h4=0.04), PERIODS, 0.04 / (2 * math.sqrt(2)) * 100),
    # by hand: b(t) times an offset c Idc is a square wave that the envelope fit cannot take, so the rest is
    # the offset itself, c / 2 of the peak
    "offset": (dict(offset=0.04, bits=THREES, periods=36), 36, 0.04 / 2 * 100),
}


@pytest.mark.parametrize("case", REST_CASES)
def test_rest_by_hand(case):
    faults, periods, expected = REST_CASES[case]
    parts = split(bench(edge=SHARP, **faults), periods)["parts"]
    print(case, parts)
    assert parts["rest_pct"] == pytest.approx(expected, rel=0.01)
    assert parts["mean_and_depth_pct"] < 0.05 and parts["harmonics_pct"] < 0.05


@pytest.mark.parametrize("ripple", [0.02, 0.05])
def test_common_mode_harmonics(ripple):
    # the synthetic common mode carries `ripple` at fs and 3 % at 2 fs
    common = split(bench(ripple=ripple))["common"]
    print(common)
    assert common["common_h1_pct"] == pytest.approx(ripple * 100, rel=0.02)
    assert common["common_h2_pct"] == pytest.approx(3.0, rel=0.02)


@pytest.mark.parametrize("skew, late", [(0.1 * TS, True), (-0.1 * TS, False)])
def test_rest_falls_on_the_side_of_a_skewed_edge(skew, late):
    # Slow edges 36 deg late leave their error after the envelope minimum, and early ones before it.
    spread = split(bench(edge=0.1 * TS, skew=skew))["spread"]
    after = sum(value for low, _, value in spread if 0 <= low < 90)
    before = sum(value for low, _, value in spread if low >= 270)
    print(spread)
    assert (after > 2 * before) if late else (before > 2 * after)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "shape.dat"
    write_dat(path, bench(), columns=("time", "i_outp", "i_outn", "v_bit", "v_clk"))
    with pytest.raises(BotsineError, match="v_in"):
        decompose.split_file(path, FS)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "shape.dat"
    write_dat(path, bench())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BotsineError, match="not a number"):
        decompose.split_file(path, FS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BotsineError, match="missing"):
        decompose.split_file(tmp_path / "shape.dat", FS)


def test_not_a_number_fails():
    waves = bench()
    waves["i_outp"] = waves["i_outp"].copy()
    waves["i_outp"][500] = np.nan
    with pytest.raises(BotsineError, match="NaN"):
        split(waves)


def test_command_without_sampling_rate_fails(tmp_path, capsys):
    path = tmp_path / "shape.dat"
    write_dat(path, bench())
    assert decompose.main(["--dat", str(path)]) == 2
    assert "--dat needs --fs" in capsys.readouterr().err


def test_command_prints_the_split(tmp_path, capsys):
    path = tmp_path / "shape.dat"
    write_dat(path, bench(depth=0.9, edge=SHARP))
    assert decompose.main(["--dat", str(path), "--fs", str(FS), "--periods", str(PERIODS)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "mean and depth 3.5" in out and "h1 0.900, h2 0.000" in out


def test_unknown_corner_fails(capsys):
    assert decompose.main(["sky130", "--corners", "nokit"]) == 2
    assert "no corner 'nokit'" in capsys.readouterr().err
