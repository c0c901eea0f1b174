"""Tests of the mixer bench measurements."""

import math
import subprocess
import sys

import numpy as np
import pytest

from botsine import ROOT
from botsine import measure
from cases.synthetic import (EDGE, FS, IDC, PERIODS, SETTLE, TAU, TS, V_BIT, bench, seconds, write_dat,
                             write_trim, write_window)

SHAPE_NAMES = ["rms_error_pct", "phase_error_deg", "area_mismatch_pct", "decision_errors",
               "depth", "envelope_h2_pct", "envelope_h3_pct", "located_minimum_deg", "steer_deg", "split_pct",
               "trim_check_pct", "trim_code"]

# envelope minimum of the ideal waveform after each rising clock crossing, 0.23 x 360
TAU_DEG = 82.8


def shape(waves, periods=PERIODS):
    names = measure.BENCHES["shape"][0]
    return measure.analyse_shape(*(waves[name] for name in names), FS, SETTLE, periods)


def run(tmp_path, bench_name, waves, capsys):
    write_dat(tmp_path / f"{bench_name}.dat", waves)
    write_window(tmp_path)
    code = measure.main([bench_name, "--dir", str(tmp_path), "--fs", str(FS), "--periods", str(PERIODS)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


# check the ideal waveform

def test_ideal_shape():
    result = shape(bench())
    figures = result.figures
    assert result.idc == pytest.approx(IDC, rel=1e-4)
    assert result.delay == pytest.approx(TAU, abs=1e-3 * TS)
    assert result.latency == 0
    assert figures["rms_error_pct"] < 0.2
    assert figures["phase_error_deg"] < 0.5
    assert abs(figures["area_mismatch_pct"]) < 0.02
    assert figures["decision_errors"] == 0


def test_ideal_ripple_and_supply():
    waves = bench(ripple=0.02)
    ripple = measure.ripple_figures(waves["time"], waves["i_outp"], waves["i_outn"], waves["v_clk"], FS, SETTLE, PERIODS)

    # 2 % of Idc at fs, the 3 % at 2 fs must not count
    assert ripple["cm_ripple_pct"] == pytest.approx(2.0, abs=0.01)
    assert ripple["idc_ua"] == pytest.approx(150.0, abs=0.05)

    # 2 x 150 uA from the outputs + 2.75 mA of bias = 3.05 mA
    supply = measure.supply_figures(waves["time"], waves["i_outp"], waves["i_outn"], waves["v_clk"],
                                    waves["i_vdd"], FS, SETTLE, PERIODS)
    assert supply["idd_ma"] == pytest.approx(3.05, abs=0.002)


def test_command_line_prints_figures_only(tmp_path, capsys, monkeypatch):
    waves = bench()
    waves["v_extra"] = np.zeros_like(waves["time"])
    write_dat(tmp_path / "shape.dat", waves, ("v_in", "v_extra", "i_outn", "time", "v_clk", "v_bit", "i_outp"))
    write_window(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FS", "1e9")
    assert measure.main(["shape", "--periods", str(PERIODS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert [line.split(" = ")[0] for line in lines] == SHAPE_NAMES
    assert lines[3] == "decision_errors = 0"


# measure the phase error

@pytest.mark.parametrize("skew, expected", [
    # 360 x 1 GHz x 33.3 ps = 12 degrees, late or early
    (seconds(12.0), 12.0),
    (-seconds(12.0), 12.0),
    # 360 x 1 GHz x 450 ps = 162 degrees, near the envelope maximum
    (seconds(162.0), 162.0),
])
def test_phase_offset(skew, expected):
    assert shape(bench(skew=skew)).figures["phase_error_deg"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_transition_wins(order):
    waves = bench()
    bits = waves["bits"]
    transitions = [k for k in range(SETTLE + 2, SETTLE + PERIODS - 2) if bits[k] != bits[k - 1]]
    first, last = transitions[2], transitions[-3]
    skews = np.zeros(bits.size)
    skews[first], skews[last] = (seconds(14.0), seconds(6.0)) if order == "larger first" else (seconds(6.0), seconds(14.0))
    assert shape(bench(skews=skews)).figures["phase_error_deg"] == pytest.approx(14.0, abs=0.2)


# compare the pulse areas

@pytest.mark.parametrize("scale_plus, scale_minus, expected", [
    # (1.02 - 1) / ((1.02 + 1) / 2) x 100 = 1.9802
    (1.02, 1.0, 1.9802),
    (1.0, 1.02, -1.9802),
])
def test_area_mismatch_sign(scale_plus, scale_minus, expected):
    figures = shape(bench(scale_plus=scale_plus, scale_minus=scale_minus)).figures
    assert figures["area_mismatch_pct"] == pytest.approx(expected, abs=0.01)


def resting_bit(rest, keep=None):
    """The ideal bench with v_bit at rest x V_BIT over the middle fifth of every pulse but pulse keep."""
    waves = bench()
    shifted = (waves["time"] - TAU) * FS
    resting = np.abs(shifted % 1 - 0.5) < 0.1
    if keep is not None:
        resting &= np.floor(shifted) != keep
    waves["v_bit"] = np.where(resting, rest * V_BIT, waves["v_bit"])
    return waves


@pytest.mark.parametrize("rest", [0.1, -0.1])
def test_area_mismatch_of_one_polarity_fails(rest):
    # A latch output that rests between its bits over the middle of each pulse gives every pulse the sign
    # of that rest. The fitted delay moves from 0.23 to 0.13 Ts, which reads the bits just before the rest,
    # so the steady periods still hold both bits.
    with pytest.raises(measure.BotsineError) as failure:
        shape(resting_bit(rest))
    print(failure.value)
    counts = "31 +1 pulses and 0 -1 pulses" if rest > 0 else "0 +1 pulses and 31 -1 pulses"
    assert f"the window holds {counts}, the area mismatch needs both" in str(failure.value)


@pytest.mark.parametrize("rest", [0.1, -0.1])
def test_area_mismatch_of_a_single_opposite_pulse(rest):
    # by hand: with one pulse of the other sign left unrested, the other 30 pulses of area +-Idc Ts average
    # x Idc Ts, where x is their mean bit times the sign of the rest. The mismatch is then (x - 1) / ((x + 1) / 2)
    # for a rest above zero and its negative for one below.
    bits = bench()["bits"]
    pulses = range(SETTLE, SETTLE + PERIODS - 1)
    keep = next(k for k in pulses if bits[k] == -np.sign(rest))
    mean = np.sign(rest) * np.mean([bits[k] for k in pulses if k != keep])
    expected = (mean - 1) / ((mean + 1) / 2) * 100 * np.sign(rest)
    value = shape(resting_bit(rest, keep)).figures["area_mismatch_pct"]
    print(f"rest {rest}, pulse {keep} left: area_mismatch_pct = {value:.3f}, expected {expected:.3f}")
    assert value == pytest.approx(expected, abs=0.01)


# fit the envelope depth and harmonics

def folded_depth(depth):
    """Fundamental of |1 - m cos| for m > 1, whose dip below zero |I_diff| folds back up."""
    edge = math.acos(1 / depth)
    return depth + (4 * math.sin(edge) - 2 * depth * (edge + math.sin(edge) * math.cos(edge))) / math.pi


@pytest.mark.parametrize("depth, expected", [
    (1.0, 1.0),
    (0.8, 0.8),
    # 1.2 + (4 sin a - 2.4 (a + sin a cos a)) / pi with cos a = 1 / 1.2
    (1.2, 1.1045),
])
def test_depth(depth, expected):
    value = shape(bench(depth=depth)).figures["depth"]
    print(f"planted depth {depth}: depth = {value:.4f}, expected {expected}")
    assert expected == pytest.approx(folded_depth(depth) if depth > 1 else depth, abs=1e-4)
    assert value == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("h2, h3", [(0.04, 0.06), (0.06, 0.04)])
def test_envelope_harmonics(h2, h3):
    figures = shape(bench(depth=0.8, h2=h2, h2_phase=0.7, h3=h3, h3_phase=-1.1)).figures
    print(f"planted {h2:.0%} at 2 fs and {h3:.0%} at 3 fs: envelope_h2_pct = {figures['envelope_h2_pct']:.3f}, "
          f"envelope_h3_pct = {figures['envelope_h3_pct']:.3f}, depth = {figures['depth']:.4f}")
    assert figures["envelope_h2_pct"] == pytest.approx(h2 * 100, abs=0.3)
    assert figures["envelope_h3_pct"] == pytest.approx(h3 * 100, abs=0.3)
    assert figures["depth"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("depth, fails", [(0.0, True), (0.5e-6, True), (2e-6, False)])
def test_envelope_without_a_component_at_fs_fails(depth, fails):
    # The fundamental of |I_diff| is depth x Idc against the bound of 1e-6 Idc. A depth of 2e-6 passes that
    # check and stops at the 25 % crossing instead, which needs a depth above 0.6.
    with pytest.raises(measure.BotsineError) as failure:
        shape(bench(depth=depth))
    print(f"depth {depth}: {failure.value}")
    message = "has no component at fs" if fails else "does not cross 25 % of its peak"
    assert message in str(failure.value)


@pytest.mark.parametrize("count", [6, 7])
def test_envelope_fit_needs_a_sample_per_term(count):
    # a mean and three sin and cos pairs are 7 unknowns, so 6 samples at distinct phases leave it singular
    time = (np.arange(count) / count + 0.01) / FS
    angle = 2 * np.pi * FS * time
    magnitude = 1 + 0.5 * np.sin(angle) + 0.1 * np.cos(3 * angle)
    if count < 7:
        with pytest.raises(measure.BotsineError) as failure:
            measure.envelope_fit(FS, time, magnitude)
        print(failure.value)
        assert "envelope fit over 6 samples is singular" in str(failure.value)
        return
    mean, harmonics = measure.envelope_fit(FS, time, magnitude)
    assert mean == pytest.approx(1.0, abs=1e-9)
    assert np.allclose(harmonics, [(0.5, 0.0), (0.0, 0.0), (0.0, 0.1)], atol=1e-9)


def test_envelope_fit_on_one_phase_fails():
    # samples whole periods apart all see one phase, so no harmonic can be told from the mean
    time = np.arange(100) / FS
    with pytest.raises(measure.BotsineError) as failure:
        measure.envelope_fit(FS, time, np.ones(time.size))
    print(failure.value)
    assert "envelope fit over 100 samples is singular" in str(failure.value)


@pytest.mark.parametrize("name, value", [("magnitude", np.nan), ("magnitude", -np.inf), ("time", np.nan)])
def test_envelope_fit_of_a_sample_that_is_not_finite_fails(name, value):
    samples = {"time": np.arange(512) / (256 * FS), "magnitude": np.ones(512)}
    samples[name][3] = value
    with pytest.raises(measure.BotsineError) as failure:
        measure.envelope_fit(FS, samples["time"], samples["magnitude"])
    print(failure.value)
    assert f"envelope fit's {name} holds {value} at sample 3 of 512" in str(failure.value)


@pytest.mark.parametrize("spread, fails", [(1.0, False), (2.0, False), (0.405, False), (0.40, True), (0.01, True)])
def test_envelope_fit_over_part_of_a_period(spread, fails):
    # 256 samples over 0.405 and 0.40 of a period give condition numbers of 497 and 540 against the bound
    # of 500, and over 1 % of a period 4.1e12. Whole periods give sqrt 2.
    time = (np.arange(256) / 256 * spread + 0.3) / FS
    angle = 2 * np.pi * FS * time
    magnitude = 1 + 0.5 * np.sin(angle) + 0.1 * np.cos(3 * angle)
    condition = np.linalg.cond(measure.envelope_basis(FS, time))
    print(f"spread {spread} of a period: condition number {condition:.4g}")
    if not fails:
        mean, harmonics = measure.envelope_fit(FS, time, magnitude)
        assert mean == pytest.approx(1.0, abs=1e-6)
        assert np.allclose(harmonics, [(0.5, 0.0), (0.0, 0.0), (0.0, 0.1)], atol=1e-6)
        return
    with pytest.raises(measure.BotsineError) as failure:
        measure.envelope_fit(FS, time, magnitude)
    print(failure.value)
    assert f"envelope fit over 256 samples has a condition number of {condition:.3g}, above 500" \
        in str(failure.value)


# locate the envelope minimum

@pytest.mark.parametrize("lean, located, fitted", [
    # Bending the phase so that the peak comes g early puts the 25 % crossings (180 - g) / 3 after and
    # (180 + g) / 3 before the minimum, so their midpoint lies g / 3 early. The fundamental moves g / 2.
    (0.0, TAU_DEG, TAU_DEG),
    (30.0, TAU_DEG - 10.0, TAU_DEG - 15.0),
    (-30.0, TAU_DEG + 10.0, TAU_DEG + 15.0),
])
def test_located_minimum_of_a_leaning_pulse(lean, located, fitted):
    result = shape(bench(lean=seconds(lean)))
    print(f"lean {lean} deg: located_minimum_deg = {result.figures['located_minimum_deg']:.3f} "
          f"(expected {located}), fitted {result.minima['fitted']:.3f} (expected {fitted})")
    assert result.figures["located_minimum_deg"] == pytest.approx(located, abs=0.1)
    assert result.minima["fitted"] == pytest.approx(fitted, abs=0.1)


def test_located_minimum_just_before_the_edge():
    # minima 2 ps before each edge lie at 360 - 0.72 degrees, not at -0.72
    result = shape(bench(tau=-0.002 * TS, skew=0.006 * TS))
    print(f"located_minimum_deg = {result.figures['located_minimum_deg']:.3f}, expected 359.28")
    assert result.figures["located_minimum_deg"] == pytest.approx(359.28, abs=0.05)


def angle_gap(value, expected):
    return (value - expected + 180) % 360 - 180


@pytest.mark.parametrize("split, lag, tau, moved", [
    # split x I2 lagging by 90 degrees moves the +1 midpoint by -split rad and the -1 one by +split rad
    (0.001, TS / 4, TAU_DEG, math.degrees(0.001)),
    (0.02, TS / 4, TAU_DEG, math.degrees(0.02)),
    (0.02, -TS / 4, TAU_DEG, -math.degrees(0.02)),
    # the +1 minimum falls before the clock edge and the -1 one after it
    (0.02, TS / 4, 0.5, math.degrees(0.02)),
    # without a lag the offset is even about the minimum and moves neither
    (0.05, 0.0, TAU_DEG, 0.0),
])
def test_split_error_cancels_over_both_polarities(split, lag, tau, moved):
    result = shape(bench(tau=seconds(tau), split=split, split_lag=lag))
    minima = result.minima
    located = result.figures["located_minimum_deg"]
    print(f"split {split:.1%}, lag {lag * 1e12:.0f} ps, minimum at {tau} deg: +1 at {minima['located_plus']:.4f}, "
          f"-1 at {minima['located_minus']:.4f}, located_minimum_deg = {located:.4f}")
    assert angle_gap(minima["located_plus"], tau - moved) == pytest.approx(0, abs=0.1 * abs(moved) + 0.002)
    assert angle_gap(minima["located_minus"], tau + moved) == pytest.approx(0, abs=0.1 * abs(moved) + 0.002)
    assert 0 <= located < 360
    assert located == pytest.approx(tau, abs=0.005)


@pytest.mark.parametrize("lean, skew, expected, further", [
    # fitted 15 degrees from the transitions, located 10
    (30.0, 0.0, 15.0, "fitted"),
    (-30.0, 0.0, 15.0, "fitted"),
    # transitions 30 degrees from the true minimum on the located side: fitted 15, located 20
    (30.0, -30.0, 20.0, "located"),
    (-30.0, 30.0, 20.0, "located"),
])
def test_phase_error_takes_the_further_minimum(lean, skew, expected, further):
    result = shape(bench(lean=seconds(lean), skew=seconds(skew)))
    print(f"lean {lean}, skew {skew}: phase_error_deg = {result.figures['phase_error_deg']:.3f}, "
          f"expected {expected} from the {further} minimum")
    assert result.figures["phase_error_deg"] == pytest.approx(expected, abs=0.2)


# measure the steering time

@pytest.mark.parametrize("edge, expected", [
    # 0.8 of the ramp lies below 80 % of the swing: 0.8 x 18 and 0.8 x 45 degrees
    (EDGE, 14.4),
    (TS / 8, 36.0),
])
def test_steer_of_a_ramp(edge, expected):
    value = shape(bench(edge=edge)).figures["steer_deg"]
    print(f"ramp of {edge * 1e12:.1f} ps: steer_deg = {value:.3f}, expected {expected}")
    assert value == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("order", ["longer first", "longer last"])
def test_longest_steer_wins(order):
    waves = bench()
    bits = waves["bits"]
    transitions = [k for k in range(SETTLE + 2, SETTLE + PERIODS - 2) if bits[k] != bits[k - 1]]
    first, last = transitions[2], transitions[-3]
    edges = np.full(bits.size, EDGE)

    # 0.8 x 60 = 48 degrees against 0.8 x 36 = 28.8
    edges[first], edges[last] = (TS / 6, TS / 10) if order == "longer first" else (TS / 10, TS / 6)
    value = shape(bench(edges=edges)).figures["steer_deg"]
    print(f"{order}: steer_deg = {value:.3f}, expected 48")
    assert value == pytest.approx(48.0, abs=0.1)


# read the printed figures against the limits

def rms_error(percent):
    # RMS of a sine is its amplitude / sqrt 2, taken relative to 2 Idc
    return percent / 100 * 2 * IDC * math.sqrt(2)


LIMIT_CASES = [
    ("shape", dict(error=rms_error(3.1)), "rms_error_pct", 3.1, 3.0, ">"),
    ("shape", dict(error=rms_error(2.9)), "rms_error_pct", 2.9, 3.0, "<"),
    ("shape", dict(skew=seconds(20.5)), "phase_error_deg", 20.5, 20.0, ">"),
    ("shape", dict(skew=-seconds(19.5)), "phase_error_deg", 19.5, 20.0, "<"),
    # 0.0205 / 1.01025 x 100 = 2.0292 and 0.0195 / 1.00975 x 100 = 1.9312
    ("shape", dict(scale_plus=1.0205), "area_mismatch_pct", 2.0292, 2.0, ">"),
    ("shape", dict(scale_plus=1.0195), "area_mismatch_pct", 1.9312, 2.0, "<"),
    ("shape", dict(scale_minus=1.0205), "area_mismatch_pct", -2.0292, -2.0, "<"),
    ("shape", dict(scale_minus=1.0195), "area_mismatch_pct", -1.9312, -2.0, ">"),
    ("ripple", dict(ripple=0.051), "cm_ripple_pct", 5.1, 5.0, ">"),
    ("ripple", dict(ripple=0.049), "cm_ripple_pct", 4.9, 5.0, "<"),
    # 0.3 mA from the outputs + 2.75 mA or 2.65 mA of bias
    ("supply", dict(aux=2.75e-3), "idd_ma", 3.05, 3.0, ">"),
    ("supply", dict(aux=2.65e-3), "idd_ma", 2.95, 3.0, "<"),
]


@pytest.mark.parametrize("bench_name, faults, name, expected, limit, side", LIMIT_CASES,
                         ids=[f"{case[2]}={case[3]}" for case in LIMIT_CASES])
def test_figure_against_limit(tmp_path, capsys, bench_name, faults, name, expected, limit, side):
    code, figures, err = run(tmp_path, bench_name, bench(**faults), capsys)
    assert code == 0, err
    value = figures[name]
    assert value == pytest.approx(expected, abs=0.02)
    assert value > limit if side == ">" else value < limit


# count the decision errors

def test_flipped_bit():
    figures = shape(bench(flip=SETTLE + PERIODS // 2)).figures
    assert abs(figures["area_mismatch_pct"]) < 0.02
    assert figures["decision_errors"] == 1


def test_latency_of_one_period():
    result = shape(bench(latency=1))
    assert result.latency == 1
    assert result.figures["decision_errors"] == 0


def test_swapped_outputs():
    waves = bench(swap=True)
    bits = waves["bits"]

    # every compared period is received inverted, so latency L errs where b[k] == b[k - L]
    compared = range(SETTLE, SETTLE + PERIODS - 1)
    expected = min(sum(bits[k] == bits[k - latency] for k in compared) for latency in range(-1, 4))
    errors = shape(waves).figures["decision_errors"]
    assert errors == expected
    assert errors >= len(compared) // 4


def test_inverted_decisions_wrong_at_every_latency():
    # a constant sequence received inverted errs on all 20 periods at every latency
    assert measure.decision_errors(-np.ones(20), np.ones(24)) == (20, 0)
    assert measure.decision_errors(np.ones(20), np.ones(24)) == (0, 0)


@pytest.mark.parametrize("applied", [23, 24, 25])
def test_decision_errors_need_four_more_applied_bits(applied):
    # the latencies -1 to 3 need 3 applied bits before the received ones and 1 after
    if applied == 24:
        assert measure.decision_errors(np.ones(20), np.ones(applied)) == (0, 0)
        return
    with pytest.raises(measure.BotsineError) as failure:
        measure.decision_errors(np.ones(20), np.ones(applied))
    print(failure.value)
    assert f"20 received bits need 24 applied bits, got {applied}" in str(failure.value)


def test_envelope_minimum_just_before_the_edge():
    # transitions 4 ps after each edge and minima 2 ps before it fit a delay just under one period
    waves = bench(tau=-0.002 * TS, skew=0.006 * TS)
    result = shape(waves)
    assert result.delay > 0.99 * TS
    assert result.latency == -1
    assert result.figures["decision_errors"] == 0


# reject unusable input

def garble(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")


def plant_nan(path):
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[1] = "nan"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def shorten(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


def keep_header(path):
    path.write_text(path.read_text().splitlines()[0] + "\n\n")


def change_fields(count):
    def change(path):
        lines = path.read_text().splitlines()
        fields = lines[60].split()
        lines[60] = " ".join(fields[:count] if count < len(fields) else fields + ["0.0"] * (count - len(fields)))
        path.write_text("\n".join(lines) + "\n")
    return change


def set_time(step):
    """Time on line 81 moved to that of line 80 plus step (s)."""
    def change(path):
        lines = path.read_text().splitlines()
        fields = lines[80].split()
        fields[0] = f"{float(lines[79].split()[0]) + step:.10e}"
        lines[80] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    return change


FAILURES = {
    "missing file": (lambda path: path.unlink(), "missing"),
    "empty file": (lambda path: path.write_text(""), "empty"),
    "header only": (keep_header, "holds column names but no data"),
    "missing column": (drop_column, "no column i_vdd"),
    "short row": (change_fields(6), "line 61 has 6 fields where the header names 7"),
    "long row": (change_fields(8), "line 61 has 8 fields where the header names 7"),
    "garbled line": (garble, "not a number"),
    "nan": (plant_nan, "nan"),
    "short file": (shorten, "shorter"),
    "repeated time": (set_time(0.0), "time does not increase at line 81"),
    "time going back": (set_time(-1e-13), "time does not increase at line 81"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_unusable_file_fails(tmp_path, capsys, case):
    write_dat(tmp_path / "supply.dat", bench(periods=PERIODS))
    change, message = FAILURES[case]
    change(tmp_path / "supply.dat")
    code = measure.main(["supply", "--dir", str(tmp_path), "--fs", str(FS), "--periods", str(PERIODS)])
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert err.startswith("botsine.measure: ") and message in err.lower()
    assert len(err.splitlines()) == 1


def test_time_a_femtosecond_apart_is_read(tmp_path, capsys):
    # the neighbour of the repeated time, which a step of 1 fs on line 81 leaves readable
    write_dat(tmp_path / "supply.dat", bench(periods=PERIODS))
    set_time(1e-15)(tmp_path / "supply.dat")
    code = measure.main(["supply", "--dir", str(tmp_path), "--fs", str(FS), "--periods", str(PERIODS)])
    out, err = capsys.readouterr()
    print(out.strip())
    assert code == 0, err
    assert float(out.removeprefix("idd_ma = ")) == pytest.approx(3.05, abs=0.002)


@pytest.mark.parametrize("case", ["one sample", "repeated time", "time going back"])
def test_window_on_time_that_does_not_increase_fails(case):
    waves = bench()
    time, clock = waves["time"].copy(), waves["v_clk"]
    if case == "one sample":
        time, clock = time[:1], clock[:1]
    else:
        time[81] = time[80] if case == "repeated time" else time[80] - 1e-13
    with pytest.raises(measure.BotsineError) as failure:
        measure.find_window(time, clock, FS, SETTLE, PERIODS)
    print(failure.value)
    assert "time must hold two or more increasing samples" in str(failure.value)


@pytest.mark.parametrize("settle, periods, fails", [(-1, PERIODS, True), (0, PERIODS, False),
                                                    (SETTLE, 0, True), (SETTLE, 1, False)])
def test_window_needs_a_settle_and_a_period(settle, periods, fails):
    waves = bench()
    if not fails:
        window = measure.find_window(waves["time"], waves["v_clk"], FS, settle, periods)
        assert window.start == pytest.approx(settle * TS, abs=1e-3 * TS)
        assert window.stop == pytest.approx((settle + periods) * TS, abs=1e-3 * TS)
        return
    with pytest.raises(measure.BotsineError) as failure:
        measure.find_window(waves["time"], waves["v_clk"], FS, settle, periods)
    print(failure.value)
    assert f"settle must be 0 or more and periods 1 or more (got {settle} and {periods})" in str(failure.value)


@pytest.mark.parametrize("settle", [3, 2])
def test_shape_needs_a_settle_of_three(settle):
    # the latency search reaches 3 bits before the window
    waves = bench()
    names = measure.BENCHES["shape"][0]
    if settle == 3:
        result = measure.analyse_shape(*(waves[name] for name in names), FS, settle, PERIODS)
        print(result.figures)
        assert result.window.start == pytest.approx(3 * TS, abs=1e-3 * TS)
        assert result.latency == 0 and result.figures["decision_errors"] == 0
        return
    with pytest.raises(measure.BotsineError) as failure:
        measure.analyse_shape(*(waves[name] for name in names), FS, settle, PERIODS)
    print(failure.value)
    assert "shape needs a settle of at least 3 periods" in str(failure.value)


@pytest.mark.parametrize("steady", [False, True])
def test_alternating_bits_leave_no_steady_period(steady):
    # Alternating bits give no period the bit of both neighbours. One run of three of each sign gives one
    # steady period of each, the fewest with which the envelope can be fitted and located.
    bits = np.resize([1, -1], SETTLE + PERIODS + 4)
    if steady:
        bits[20:23] = 1
        bits[29:32] = -1
        result = shape(bench(bits=bits))
        print(f"{result.steady_periods} steady periods: {result.figures}")
        assert result.steady_periods == 2
        assert result.figures["decision_errors"] == 0
        return
    with pytest.raises(measure.BotsineError) as failure:
        shape(bench(bits=bits))
    print(failure.value)
    assert "no bit period in the window has the same bit as both neighbours" in str(failure.value)


def test_constant_bit_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, "shape", bench(bits=np.ones(SETTLE + PERIODS + 4, dtype=int)), capsys)
    assert code != 0 and not figures
    assert "no transition" in err


@pytest.mark.parametrize("lone", [1, -1])
def test_steady_periods_of_one_polarity_fail(lone):
    # every lone bit has neighbours of the other sign, so only the other sign has steady periods
    pattern = np.array([-lone, -lone, -lone, lone])
    bits = np.resize(pattern, SETTLE + PERIODS + 4)
    with pytest.raises(measure.BotsineError) as failure:
        shape(bench(bits=bits))
    print(failure.value)
    assert f"no steady {lone:+d} period" in str(failure.value)


def test_shallow_pulse_has_no_quarter_crossing():
    # at depth 0.5 the minimum is 0.5 Idc, above 25 % of the 1.5 Idc peak
    with pytest.raises(measure.BotsineError) as failure:
        shape(bench(depth=0.5))
    print(failure.value)
    assert "does not cross 25 %" in str(failure.value)


@pytest.mark.parametrize("depth", [0.58, 0.62])
def test_quarter_crossing_at_the_edge_of_its_depth(depth):
    # by hand: b I_diff = Idc (1 + m sin) dips to 1 - m and peaks at 1 + m, so it crosses 25 % of its peak
    # only where 1 - m < (1 + m) / 4, which is m > 0.6
    if depth < 0.6:
        with pytest.raises(measure.BotsineError) as failure:
            shape(bench(depth=depth))
        print(failure.value)
        assert "does not cross 25 % of its peak" in str(failure.value)
        return
    located = shape(bench(depth=depth)).figures["located_minimum_deg"]
    print(f"depth {depth}: located_minimum_deg = {located:.4f}, expected {TAU_DEG}")
    assert located == pytest.approx(TAU_DEG, abs=0.01)


def cosine_pulse(first, stop, sign=1):
    """Idc (1 - cos) from first to stop, whose 2 Idc peak is at Ts/2 and whose minima are at 0 and Ts."""
    time = np.linspace(first, stop, round((stop - first) / TS * 1000) + 1)
    return time, sign * IDC * (1 - np.cos(2 * np.pi * FS * time))


@pytest.mark.parametrize("bit", [1, -1])
def test_pulse_minimum_by_hand(bit):
    # by hand: 25 % of the peak is crossed at 60 and 300 degrees, and the rising crossing moved on a period
    # puts the midpoint at 360 degrees, the next minimum
    time, current = cosine_pulse(0.0, 1.2 * TS, bit)
    assert measure.pulse_minimum(time, current, 0.0, TS, bit) == pytest.approx(TS, abs=1e-4 * TS)


PULSE_FAILURES = {
    # the data end at 0.7 Ts, before the falling crossing at 300 degrees
    "cut after the peak": (1, 0.0, 0.7, 0.0, "does not cross 25 % of its peak after the peak"),
    # the data begin at 0.3 Ts, after the rising crossing at 60 degrees
    "cut before the peak": (1, 0.3, 1.2, 0.3, "does not cross 25 % of its peak before the peak"),
    "no sample": (1, 0.0, 1.2, 1.5, "holds no sample"),
    "wrong sign": (-1, 0.0, 1.2, 0.0, "never takes the sign of its bit"),
}


@pytest.mark.parametrize("case", PULSE_FAILURES)
def test_pulse_minimum_fails(case):
    sign, first, stop, start, message = PULSE_FAILURES[case]
    time, current = cosine_pulse(first * TS, stop * TS, sign)
    with pytest.raises(measure.BotsineError) as failure:
        measure.pulse_minimum(time, current, start * TS, TS, 1)
    print(failure.value)
    assert message in str(failure.value)


# measure the steering time on drawn v_bit

NS = 1e-9


def drawn_steer(*corners):
    """steer_time over the window from 8 to 40 ns, of v_bit drawn through (time, volts) corners."""
    count = SETTLE + PERIODS + 2
    time = np.linspace(0, count * TS, count * 400 + 1)
    v_bit = np.interp(time, [corner[0] for corner in corners], [corner[1] for corner in corners])
    window = measure.Window(FS, SETTLE, PERIODS, np.arange(count) * TS)
    return measure.steer_time(window, time, v_bit)


def steer_fails(corners, message):
    with pytest.raises(measure.BotsineError) as failure:
        drawn_steer(*corners)
    print(failure.value)
    assert message in str(failure.value)


# a turn at 20 ns in 100 ps, 80 ps of it inside the 80 % band: 0.8 x 100 ps x 360 x 1 GHz = 28.8 degrees
TURN = [(20 * NS, -V_BIT), (20.1 * NS, V_BIT)]
TURN_DEG = 28.8


def test_steer_of_a_drawn_turn():
    assert drawn_steer((0, -V_BIT), *TURN) * 360 * FS == pytest.approx(TURN_DEG, abs=0.01)


@pytest.mark.parametrize("leave, fails", [(7.99 * NS, False), (8.01 * NS, True)])
def test_steer_of_a_bit_inside_its_band_when_the_window_opens(leave, fails):
    # A turn from 6 ns leaves the band at 90 % of its ramp. One that leaves after the window opens cannot
    # be timed, and one that leaves before is dropped, so only the turn at 20 ns counts.
    corners = [(0, V_BIT), (6 * NS, V_BIT), (6 * NS + (leave - 6 * NS) / 0.9, -V_BIT), *TURN]
    if fails:
        steer_fails(corners, "below 80 % of its swing from before the window")
    else:
        assert drawn_steer(*corners) * 360 * FS == pytest.approx(TURN_DEG, abs=0.01)


@pytest.mark.parametrize("enter, fails", [(39.99 * NS, True), (40.01 * NS, False)])
def test_steer_of_a_bit_that_never_settles(enter, fails):
    # A 10 ns turn enters the band at 10 % of its ramp and is still inside it at the end of the data.
    # One that enters before the window closes cannot be timed, and one that enters after is dropped.
    corners = [(0, -V_BIT), *TURN, (enter - 1 * NS, V_BIT), (enter + 9 * NS, -V_BIT)]
    if fails:
        steer_fails(corners, "below 80 % of its swing past the window")
    else:
        assert drawn_steer(*corners) * 360 * FS == pytest.approx(TURN_DEG, abs=0.01)


@pytest.mark.parametrize("enter, fails", [(39.99 * NS, False), (40.01 * NS, True)])
def test_steer_of_the_only_turn_at_the_window_end(enter, fails):
    # a 100 ps turn enters the band 10 ps after its start, and counts whole if it enters in the window
    corners = [(0, -V_BIT), (enter - 0.01 * NS, -V_BIT), (enter + 0.09 * NS, V_BIT)]
    if fails:
        steer_fails(corners, "never falls below 80 % of its swing in the window")
    else:
        assert drawn_steer(*corners) * 360 * FS == pytest.approx(TURN_DEG, abs=0.01)


def test_steer_of_a_flat_bit_fails():
    steer_fails([(0, 0.0), (50 * NS, 0.0)], "v_bit has no swing in the window")


def test_nan_in_v_bit_fails(tmp_path, capsys):
    waves = bench()
    waves["v_bit"][5000] = np.nan
    code, figures, err = run(tmp_path, "shape", waves, capsys)
    print(err.strip())
    assert code != 0 and not figures
    assert "column v_bit holds nan" in err

    with pytest.raises(measure.BotsineError) as failure:
        shape(waves)
    print(failure.value)
    assert "v_bit holds NaN" in str(failure.value)


def test_no_sampling_rate_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FS", raising=False)
    write_dat(tmp_path / "ripple.dat", bench())
    assert measure.main(["ripple", "--dir", str(tmp_path)]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "--fs" in err


@pytest.mark.parametrize("setting, message", [
    (None, "no sampling rate: give --fs or set SIGNOFF_FS"),
    ("  ", "no sampling rate: give --fs or set SIGNOFF_FS"),
    ("1 GHz", "SIGNOFF_FS = '1 GHz' is not a frequency in Hz"),
])
def test_sampling_rate_setting_fails(tmp_path, capsys, monkeypatch, setting, message):
    if setting is None:
        monkeypatch.delenv("SIGNOFF_FS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_FS", setting)
    write_dat(tmp_path / "ripple.dat", bench())
    assert measure.main(["ripple", "--dir", str(tmp_path), "--periods", str(PERIODS)]) == 1
    out, err = capsys.readouterr()
    print(err.strip())
    assert out == "" and message in err


@pytest.mark.parametrize("setting, option", [("1e9", None), ("1 GHz", "1e9")])
def test_sampling_rate_from_the_option_or_the_environment(tmp_path, capsys, monkeypatch, setting, option):
    # the option wins over a garbled SIGNOFF_FS
    monkeypatch.setenv("SIGNOFF_FS", setting)
    write_dat(tmp_path / "ripple.dat", bench())
    argv = ["ripple", "--dir", str(tmp_path), "--periods", str(PERIODS)]
    assert measure.main(argv + ([f"--fs={option}"] if option else [])) == 0
    out = capsys.readouterr().out
    print(out.strip())
    assert float(out.splitlines()[0].removeprefix("cm_ripple_pct = ")) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("fs", ["0", "-1e9", "nan", "inf"])
def test_sampling_rate_that_is_not_a_frequency_fails(tmp_path, capsys, fs):
    write_dat(tmp_path / "ripple.dat", bench())
    assert measure.main(["ripple", "--dir", str(tmp_path), f"--fs={fs}", "--periods", str(PERIODS)]) == 1
    out, err = capsys.readouterr()
    print(err.strip())
    assert out == "" and "is not a positive frequency" in err


@pytest.mark.parametrize("fs, fails", [(0.88e9, True), (0.92e9, False), (1.08e9, False), (1.12e9, True)])
def test_sampling_rate_against_the_clock(fs, fails):
    # the 1 ns clock periods are 0.88, 0.92, 1.08 and 1.12 periods of fs, against a tolerance of 0.1
    waves = bench(periods=2 * PERIODS)
    if not fails:
        window = measure.find_window(waves["time"], waves["v_clk"], fs, SETTLE, PERIODS)
        assert window.start == pytest.approx(SETTLE * TS, abs=1e-3 * TS)
        return
    with pytest.raises(measure.BotsineError) as failure:
        measure.find_window(waves["time"], waves["v_clk"], fs, SETTLE, PERIODS)
    print(failure.value)
    assert f"fs = {fs:.6g} Hz expects {1e9 / fs:.4g} ns" in str(failure.value)


def test_module_entry_fails_on_missing_file(tmp_path):
    process = subprocess.run([sys.executable, "-m", "botsine.measure", "shape", "--dir", str(tmp_path), "--fs", "1e9"],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert process.returncode != 0
    assert process.stdout == ""
    assert process.stderr.startswith("botsine.measure: ") and "missing" in process.stderr


# check the supply wiring

def test_vdd_without_output_current_fails(tmp_path, capsys):
    # 0.1 mA of bias is less than the 0.3 mA that the outputs sink
    code, figures, err = run(tmp_path, "supply", bench(aux=0.1e-3, with_outputs=False), capsys)
    assert code != 0 and not figures
    assert "not drawn through VDD" in err


# gate decisions in runs without mismatch

def run_with_seed(tmp_path, waves, capsys, monkeypatch, seed, option=None):
    write_dat(tmp_path / "shape.dat", waves)
    write_window(tmp_path)
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    argv = ["shape", "--dir", str(tmp_path), "--fs", str(FS), "--periods", str(PERIODS)]
    code = measure.main(argv + (["--decisions", option] if option else []))
    out, err = capsys.readouterr()
    return code, [line.split(" = ")[0] for line in out.splitlines()], err


def test_decision_error_without_mismatch_withholds_the_figures(tmp_path, capsys, monkeypatch):
    code, names, err = run_with_seed(tmp_path, bench(flip=SETTLE + PERIODS // 2), capsys, monkeypatch, "")
    print(f"printed {names}")
    assert code == 0
    assert names == ["decision_errors"]
    assert "1 decision errors in a run without mismatch" in err


def test_decision_error_in_a_mismatch_sample_is_counted(tmp_path, capsys, monkeypatch):
    code, names, err = run_with_seed(tmp_path, bench(flip=SETTLE + PERIODS // 2), capsys, monkeypatch, "7")
    assert code == 0
    assert names == SHAPE_NAMES


def test_clean_run_without_mismatch_prints_every_figure(tmp_path, capsys, monkeypatch):
    code, names, err = run_with_seed(tmp_path, bench(), capsys, monkeypatch, "")
    assert code == 0 and names == SHAPE_NAMES


@pytest.mark.parametrize("seed, option, count", [(None, "exact", 1), ("", "count", len(SHAPE_NAMES)),
                                                (None, None, len(SHAPE_NAMES))])
def test_decision_mode_option_wins(tmp_path, capsys, monkeypatch, seed, option, count):
    code, names, err = run_with_seed(tmp_path, bench(flip=SETTLE + 3), capsys, monkeypatch, seed, option)
    assert code == 0 and len(names) == count


# read the trim search's record

def record(**changes):
    values = {"held_plus": 303e-6, "held_minus": -297e-6, "check_plus": 300.1e-6, "check_minus": -299.9e-6,
              "first_code": -7, "trim_code": -7, "unit_current": 0.425e-6}
    values.update(changes)
    return values


def test_split_from_held_bits_by_hand():
    # 3 uA of split on 300 uA of I1 moves the area figure by 2 x 3 / 300 = 2 %, and the checking pair's
    # 0.1 uA left at code -7 by 2 x 0.1 / 300 = 0.0667 %
    figures = measure.split_figures(record())
    print(figures)
    assert figures["split_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["trim_check_pct"] == pytest.approx(0.066667, abs=1e-5)
    assert figures["trim_code"] == -7
    figures = measure.split_figures(record(held_plus=297e-6, held_minus=-303e-6, first_code=7, trim_code=7))
    assert figures["split_pct"] == pytest.approx(-2.0, abs=1e-9)

    # swapped latch outputs turn I1 round and leave the split
    figures = measure.split_figures(record(held_plus=-297e-6, held_minus=303e-6))
    assert figures["split_pct"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("code, fails", [(30, False), (-30, False), (31, True), (-31, True)])
def test_code_at_the_end_of_the_range_fails(code, fails):
    changes = {"first_code": code, "trim_code": code}
    if not fails:
        assert measure.split_figures(record(**changes))["trim_code"] == code
        return
    with pytest.raises(measure.BotsineError) as failure:
        measure.split_figures(record(**changes))
    print(failure.value)
    assert "at the end of the range" in str(failure.value)


@pytest.mark.parametrize("first, final, fails", [(-7, -8, False), (-8, -7, False), (-7, -9, True), (-9, -7, True),
                                                  (5, 5.5, True), (32, 31, True)])
def test_search_moves_the_code_by_one_step_at_most(first, final, fails):
    if not fails:
        assert measure.split_figures(record(first_code=first, trim_code=final))["trim_code"] == final
        return
    with pytest.raises(measure.BotsineError):
        measure.split_figures(record(first_code=first, trim_code=final))


@pytest.mark.parametrize("offset", [0.01, -0.004])
def test_split_matches_the_area_figure_of_an_offset(tmp_path, capsys, offset):
    # an offset of the output difference whatever the bit is what the held bits read as split
    waves = bench(offset=offset)
    write_dat(tmp_path / "shape.dat", waves)
    write_window(tmp_path)
    write_trim(tmp_path, IDC * (1 + offset), -IDC * (1 - offset))
    code = measure.main(["shape", "--dir", str(tmp_path), "--fs", str(FS), "--periods", str(PERIODS)])
    out, err = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    print(figures)
    assert code == 0
    assert figures["split_pct"] == pytest.approx(200 * offset, abs=1e-6)
    assert figures["area_mismatch_pct"] == pytest.approx(figures["split_pct"], abs=0.02)


GOOD = "".join(f"{name} = {value:.9g}\n" for name, value in record().items())


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (GOOD.replace("held_minus", "held_minor"), "gives no held_minus"),
    (GOOD.replace("trim_code = -7\n", ""), "gives no trim_code"),
    (GOOD.replace("-2.97e-04", "-2.97e-04x").replace("-0.000297", "-0.000297x"), "line 2 is not 'name = number'"),
    (GOOD.replace("held_minus = ", "held_minus "), "line 2 is not 'name = number'"),
    (GOOD.replace("held_plus = 0.000303", "held_plus = nan"), "line 1 is not 'name = number'"),
    (GOOD.replace("held_minus = -0.000297", "held_minus = 0.000297"), "do not straddle zero"),
    (GOOD.replace("held_plus = 0.000303", "held_plus = -0.000303"), "do not straddle zero"),
    (GOOD.replace("held_plus = 0.000303", "held_plus = 0"), "do not straddle zero"),
    (GOOD.replace("check_minus = -0.0002999", "check_minus = 1e-06"), "checking pair's averages"),
    (GOOD.replace("unit_current = 4.25e-07", "unit_current = 0"), "is not positive"),
])
def test_bad_trim_record_fails(tmp_path, capsys, text, message):
    write_dat(tmp_path / "shape.dat", bench())
    write_window(tmp_path)
    if text is None:
        (tmp_path / "trim.txt").unlink()
    else:
        assert text != GOOD
        (tmp_path / "trim.txt").write_text(text)
    code = measure.main(["shape", "--dir", str(tmp_path), "--fs", str(FS), "--periods", str(PERIODS)])
    out, err = capsys.readouterr()
    print(err)
    assert code != 0 and out == ""
    assert message in err


# read the shape deck's window record

@pytest.mark.parametrize("text, expected", [
    ("settle periods\n8 16\n", (8, 16)),
    ("settle periods\n0 1\n", (0, 1)),
    ("\n Settle  Periods \n\n 8   64\n\n", (8, 64)),
])
def test_window_record_reads(tmp_path, text, expected):
    path = tmp_path / "shape_window.dat"
    path.write_text(text)
    print(f"{text!r} reads as {measure.read_window(path)}")
    assert measure.read_window(path) == expected


@pytest.mark.parametrize("text, message", [
    ("", "must hold the line"),
    ("settle periods\n", "must hold the line"),
    ("periods settle\n16 8\n", "must hold the line"),
    ("settle periods\n8\n", "must hold the line"),
    ("settle periods\n8 16 2\n", "must hold the line"),
    ("settle periods\n8 16\n8 16\n", "must hold the line"),
    ("settle periods\n8 1.6e+01\n", r"periods = '1.6e\+01' is not a whole number"),
    ("settle periods\neight 16\n", "settle = 'eight' is not a whole number"),
    # one past each limit
    ("settle periods\n8 0\n", "periods 1 or more"),
    ("settle periods\n-1 16\n", "settle must be 0 or more"),
], ids=["empty", "no values", "names swapped", "one value", "three values", "two value lines", "float periods",
        "word settle", "no period", "negative settle"])
def test_garbled_window_record_fails(tmp_path, text, message):
    path = tmp_path / "shape_window.dat"
    path.write_text(text)
    with pytest.raises(measure.BotsineError, match=message) as failure:
        measure.read_window(path)
    print(failure.value)


def test_shape_without_a_window_record_fails(tmp_path, capsys):
    write_dat(tmp_path / "shape.dat", bench())
    code = measure.main(["shape", "--dir", str(tmp_path), "--fs", str(FS)])
    out, err = capsys.readouterr()
    print(err)
    assert code == 1 and out == ""
    assert "shape_window.dat is missing" in err


def test_garbled_window_record_fails_the_command(tmp_path, capsys):
    write_dat(tmp_path / "shape.dat", bench())
    (tmp_path / "shape_window.dat").write_text("settle periods\n8 sixteen\n")
    code = measure.main(["shape", "--dir", str(tmp_path), "--fs", str(FS)])
    out, err = capsys.readouterr()
    print(err)
    assert code == 1 and out == ""
    assert "is not a whole number" in err


def test_shape_measures_the_recorded_window(tmp_path, capsys):
    # the scaled pulses lie after the 24 recorded periods, so only a 32-period window sees them
    waves = bench()
    late = waves["time"] > (SETTLE + 24) * TS + TAU
    waves["i_outp"] = np.where(late, 1.05 * waves["i_outp"], waves["i_outp"])
    write_dat(tmp_path / "shape.dat", waves)
    write_window(tmp_path, SETTLE, 24)
    code = measure.main(["shape", "--dir", str(tmp_path), "--fs", str(FS)])
    out, err = capsys.readouterr()
    print(err)
    assert code == 0, err
    assert "24 periods after 8 settling periods" in err
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    expected = shape(waves, 24).figures
    assert printed["area_mismatch_pct"] == pytest.approx(expected["area_mismatch_pct"], abs=1e-5)
    assert abs(printed["area_mismatch_pct"] - shape(waves, PERIODS).figures["area_mismatch_pct"]) > 0.5


def test_recorded_window_longer_than_the_file_fails(tmp_path, capsys):
    # the synthetic file holds SETTLE + PERIODS + 4 periods, so a window of PERIODS + 5 runs past its end
    write_dat(tmp_path / "shape.dat", bench())
    write_window(tmp_path, SETTLE, PERIODS + 5)
    code = measure.main(["shape", "--dir", str(tmp_path), "--fs", str(FS)])
    _, err = capsys.readouterr()
    print(err)
    assert code == 1
    assert "file is shorter than" in err


@pytest.mark.parametrize("option, asked", [("--periods", PERIODS - 1), ("--periods", PERIODS + 1),
                                           ("--settle", SETTLE - 1), ("--settle", SETTLE + 1)])
def test_window_asked_against_the_record(tmp_path, capsys, option, asked):
    write_dat(tmp_path / "shape.dat", bench())
    write_window(tmp_path)
    code = measure.main(["shape", "--dir", str(tmp_path), "--fs", str(FS), option, str(asked)])
    _, err = capsys.readouterr()
    print(err)
    assert code == 1
    assert f"not the {asked} asked" in err
