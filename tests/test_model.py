"""Tests of the mixer equations."""

import math

import pytest
import sympy as sp

from botsine import BotsineError
from botsine import model

REL = 1e-6
FS = 1e9
PS = 1e-12


# output currents

def test_differential_current_is_i1_times_bit():
    parts = model.currents()

    # outp - outn = I1*(1 + b)/2 - I1*(1 - b)/2 = I1*b, the I2/2 halves cancel
    residue = sp.simplify(parts["diff"] - parts["i1"] * model.b)
    print(f"diff - i1*b simplifies to {residue}")
    assert residue == 0


def test_common_mode_is_idc_for_either_bit():
    parts = model.currents()

    # (outp + outn)/2 = (I1 + I2)/2 = Idc*(1 + m*s + 1 - m*s)/2 = Idc
    for bit in (1, -1):
        common = sp.simplify(parts["cm"].subs(model.b, bit))
        print(f"b = {bit:+d}: common mode {common}")
        assert sp.simplify(common - model.idc) == 0


def test_section_common_modes_add_to_idc():
    parts = model.currents()

    # m = 1: I1/2 + I2/2 = Idc*(1 + s)/2 + Idc*(1 - s)/2 = Idc
    total = sp.simplify((parts["cm_left"] + parts["cm_right"]).subs(model.m, 1))
    print(f"cm_left + cm_right at m = 1 is {total}")
    assert sp.simplify(total - model.idc) == 0

    # check the left section alone against Idc*(1 + s)/2
    shape = sp.sin(2 * sp.pi * model.fs * model.t)
    left = parts["cm_left"].subs(model.m, 1)
    assert sp.simplify(left - model.idc * (1 + shape) / 2) == 0


# lower pair

def test_steering_voltage_by_hand():
    # Vgs - Vth = 0.95 - 0.80 = 0.15 V, Idc*Rs = 300 uA * 416 ohm = 0.1248 V, sum 0.2748 V
    voltage = model.steering_voltage(300e-6, 416, 0.95, 0.80)
    print(f"steering voltage {voltage:.6f} V, expected 0.2748 V")
    assert voltage == pytest.approx(0.2748, rel=REL)


def test_depth_and_amplitude_by_hand():
    # m = 0.3 V / 0.2748 V = 1.0917030...
    m = model.depth(0.3, 0.2748)
    print(f"depth {m:.7f}, expected {0.3 / 0.2748:.7f}")
    assert m == pytest.approx(1.0917030, rel=REL)

    # go back from m = 0.5 to 0.5 * 0.2748 V = 0.1374 V
    amplitude = model.amplitude_for_depth(0.5, 0.2748)
    print(f"amplitude for m = 0.5 is {amplitude:.6f} V, expected 0.1374 V")
    assert amplitude == pytest.approx(0.1374, rel=REL)
    assert model.amplitude_for_depth(m, 0.2748) == pytest.approx(0.3, rel=REL)


# bias

def test_mirror_current_below_reference_vds():
    # 20 uA * 15 * (1 + 0.2 * (0.6 - 0.8)) = 300 uA * 0.96 = 288 uA
    current = model.mirror_current(20e-6, 15, 0.2, 0.6, 0.8)
    print(f"mirror output {current * 1e6:.4f} uA, expected 288 uA")
    assert current == pytest.approx(288e-6, rel=REL)


def test_mirror_current_above_reference_vds():
    # 20 uA * 15 * (1 + 0.2 * (1.0 - 0.8)) = 300 uA * 1.04 = 312 uA
    current = model.mirror_current(20e-6, 15, 0.2, 1.0, 0.8)
    print(f"mirror output {current * 1e6:.4f} uA, expected 312 uA")
    assert current == pytest.approx(312e-6, rel=REL)


# envelope timing

def test_envelope_minimum_by_hand():
    # sign +1: 300 ps + 1000 ps / 4 = 550 ps
    minimum = model.envelope_minimum(300 * PS, FS)
    print(f"sign +1: minimum at {minimum / PS:.3f} ps, expected 550 ps")
    assert minimum == pytest.approx(550 * PS, rel=REL)

    # sign -1: 300 ps + 3 * 1000 ps / 4 = 1050 ps, less one period = 50 ps
    minimum = model.envelope_minimum(300 * PS, FS, sign=-1)
    print(f"sign -1: minimum at {minimum / PS:.3f} ps, expected 50 ps")
    assert minimum == pytest.approx(50 * PS, rel=REL)


def test_envelope_is_least_at_its_minimum():
    # check zero slope and positive curvature of the sympy envelope at each minimum
    for sign in (1, -1):
        curve = model.envelope(sign)
        point = model.PHASES[sign]["minimum"]
        slope = sp.simplify(sp.diff(curve, model.t).subs(model.t, point))
        curvature = sp.simplify(sp.diff(curve, model.t, 2).subs(model.t, point))
        print(f"sign {sign:+d}: slope {slope}, curvature {curvature} at t = {point}")
        assert slope == 0
        assert sp.simplify(curvature - 4 * sp.pi**2 * model.fs**2 * model.idc * model.m) == 0


def test_envelope_phase_bit_before_minimum():
    # minimum at 300 + 250 = 550 ps, bit at 100 ps, 360 * 1 GHz * (100 - 550) ps = 360 * -0.45 = -162 deg
    phase = model.envelope_phase_deg(300 * PS, 100 * PS, FS)
    print(f"sign +1: phase {phase:.4f} deg, expected -162 deg")
    assert phase == pytest.approx(-162, rel=REL)


def test_envelope_phase_other_sign():
    # minimum at 300 + 750 = 1050 ps, i.e. 50 ps, bit at 100 ps, 360 * 0.05 = +18 deg
    phase = model.envelope_phase_deg(300 * PS, 100 * PS, FS, sign=-1)
    print(f"sign -1: phase {phase:.4f} deg, expected +18 deg")
    assert phase == pytest.approx(18, rel=REL)


def test_envelope_phase_bit_after_minimum():
    # minimum at 100 + 250 = 350 ps, bit at 450 ps, 360 * 0.1 = +36 deg
    phase = model.envelope_phase_deg(100 * PS, 450 * PS, FS)
    print(f"bit after minimum: phase {phase:.4f} deg, expected +36 deg")
    assert phase == pytest.approx(36, rel=REL)


def test_envelope_phase_wraps():
    # minimum at 600 + 250 = 850 ps, bit at 100 ps, 360 * -0.75 = -270 deg, plus 360 = +90 deg
    phase = model.envelope_phase_deg(600 * PS, 100 * PS, FS)
    print(f"wrap up: phase {phase:.4f} deg, expected +90 deg")
    assert phase == pytest.approx(90, rel=REL)

    # minimum at 0 + 250 = 250 ps, bit at 900 ps, 360 * 0.65 = 234 deg, less 360 = -126 deg
    phase = model.envelope_phase_deg(0, 900 * PS, FS)
    print(f"wrap down: phase {phase:.4f} deg, expected -126 deg")
    assert phase == pytest.approx(-126, rel=REL)


def test_envelope_phase_half_period_is_plus_180():
    # Use fs = 1 Hz, so that every time below is exact in binary.
    # minimum at 0.25 + 0.25 = 0.5 s, bit at 0 s or 1 s, 360 * -0.5 or 360 * +0.5, both give +180 deg
    for t_cq in (0.0, 1.0):
        phase = model.envelope_phase_deg(0.25, t_cq, 1.0)
        print(f"bit at {t_cq} s: phase {phase} deg, expected +180 deg")
        assert phase == 180


def test_tracking_shift_closed_form():
    # d(phase)/dx * x = x * (t_cq - t_buf) * 360 * fs for either sign
    closed = model.x * (model.t_cq - model.t_buf) * 360 * model.fs
    for sign in (1, -1):
        shift = model.PHASES[sign]["shift"]
        print(f"sign {sign:+d}: shift {shift}")
        assert sp.simplify(shift - closed) == 0


def test_tracking_shift_by_hand():
    # 0.15 * (500 - 250) ps * 360 * 1 GHz = 0.15 * 0.25 * 360 = 13.5 deg
    shift = model.tracking_shift_deg(0.15, 250 * PS, 500 * PS, FS)
    print(f"t_cq after t_buf: shift {shift:.4f} deg, expected +13.5 deg")
    assert shift == pytest.approx(13.5, rel=REL)

    # 0.15 * (250 - 500) ps * 360 * 1 GHz = -13.5 deg
    shift = model.tracking_shift_deg(0.15, 500 * PS, 250 * PS, FS)
    print(f"t_cq before t_buf: shift {shift:.4f} deg, expected -13.5 deg")
    assert shift == pytest.approx(-13.5, rel=REL)

    # stretch both delays by 15 %: minimum 287.5 + 250 = 537.5 ps, bit 575 ps, 360 * 0.0375 = 13.5 deg from 0 deg
    before = model.envelope_phase_deg(250 * PS, 500 * PS, FS)
    after = model.envelope_phase_deg(1.15 * 250 * PS, 1.15 * 500 * PS, FS)
    print(f"phase {before:.4f} deg, then {after:.4f} deg")
    assert after - before == pytest.approx(13.5, rel=REL)


# pulse-area mismatch

def test_pulse_area_figure_is_delta():
    areas = model.pulse_areas()
    period = 1 / model.fs

    # A+ = Idc*T*(1 + delta/2), A- = Idc*T*(1 - delta/2), (A+ - A-)/((A+ + A-)/2) = Idc*T*delta/(Idc*T) = delta
    print(f"A+ = {areas['positive']}, A- = {areas['negative']}, figure {areas['figure']}")
    assert sp.simplify(areas["positive"] - model.idc * period * (1 + model.delta / 2)) == 0
    assert sp.simplify(areas["negative"] - model.idc * period * (1 - model.delta / 2)) == 0
    assert sp.simplify(areas["figure"] - model.delta) == 0

    # check the added term I2*delta/2 in the differential current
    parts = model.currents()
    extra = sp.simplify(areas["diff"] - parts["i1"] * model.b - parts["i2"] * model.delta / 2)
    assert extra == 0


def test_pair_sigma_by_hand():
    # sqrt((10 * 5e-3 / 2)^2 + (0.01 / 2)^2) = sqrt(6.25e-4 + 2.5e-5) = sqrt(6.5e-4) = 0.0254951
    sigma = model.pair_sigma(5e-3, 0.01, 10, 4)
    print(f"pair sigma {sigma:.7f}, expected 0.0254951")
    assert sigma == pytest.approx(math.sqrt(6.5e-4), rel=REL)
    assert sigma == pytest.approx(0.0254951, rel=1e-5)

    # the figure moves one for one with delta, so its sigma is the pair's
    spread = model.pulse_area_sigma(5e-3, 0.01, 10, 4)
    print(f"pulse-area sigma {spread:.7f}")
    assert spread == pytest.approx(sigma, rel=REL)


def test_area_for_sigma_by_hand():
    # (10 * 5e-3)^2 + 0.01^2 = 2.5e-3 + 1e-4 = 2.6e-3, over 0.01^2 = 1e-4 gives 26 um^2
    area = model.area_for_sigma(0.01, 5e-3, 0.01, 10)
    print(f"area for 1 % is {area:.4f} um^2, expected 26 um^2")
    assert area == pytest.approx(26, rel=REL)

    # go back from the 4 um^2 case
    area = model.area_for_sigma(math.sqrt(6.5e-4), 5e-3, 0.01, 10)
    print(f"area for 2.5495 % is {area:.4f} um^2, expected 4 um^2")
    assert area == pytest.approx(4, rel=REL)


# latch regeneration

def test_delay_spread_by_hand():
    # gain 10: min(2, 0.3) / min(0.1, 0.3) = 3, 10 ps * ln 3 = 10.986 ps
    spread = model.delay_spread(10 * PS, 10, 0.01, 0.2, 0.3)
    print(f"gain 10: spread {spread / PS:.4f} ps, expected 10.986 ps")
    assert spread == pytest.approx(10 * PS * math.log(3), rel=REL)

    # gain 1: min(0.2, 0.3) / min(0.01, 0.3) = 20, 10 ps * ln 20 = 29.957 ps
    spread = model.delay_spread(10 * PS, 1, 0.01, 0.2, 0.3)
    print(f"gain 1: spread {spread / PS:.4f} ps, expected 29.957 ps")
    assert spread == pytest.approx(10 * PS * math.log(20), rel=REL)

    # gain 100: min(20, 0.3) / min(1, 0.3) = 1, both ends clipped, no spread
    spread = model.delay_spread(10 * PS, 100, 0.01, 0.2, 0.3)
    print(f"gain 100: spread {spread / PS:.4f} ps, expected 0")
    assert spread == pytest.approx(0, abs=1e-18)


def test_gain_for_spread_by_hand():
    # 0.3 * exp(-ln 3) / 0.01 = 0.1 / 0.01 = 10
    gain = model.gain_for_spread(10 * PS, 10 * PS * math.log(3), 0.01, 0.3)
    print(f"gain for 10.986 ps is {gain:.4f}, expected 10")
    assert gain == pytest.approx(10, rel=REL)

    # no spread: 0.3 / 0.01 = 30, so that 10 mV alone reaches the swing
    gain = model.gain_for_spread(10 * PS, 0, 0.01, 0.3)
    print(f"gain for no spread is {gain:.4f}, expected 30")
    assert gain == pytest.approx(30, rel=REL)

    # 100 ps: 30 * exp(-10) = 1.4e-3, raised to the floor of 1
    gain = model.gain_for_spread(10 * PS, 100 * PS, 0.01, 0.3)
    print(f"gain for 100 ps is {gain:.4f}, expected 1")
    assert gain == 1

    # check that the gain found meets the spread
    assert model.delay_spread(10 * PS, 10, 0.01, 0.2, 0.3) <= 10 * PS * math.log(3) * (1 + REL)


# buffer pole

def test_pole_by_hand():
    # 2*pi * 1 GHz * 1 kohm * 159.155 fF = 1: atan(1) = 45 deg, 45 / 360 / 1 GHz = 125 ps, 1/sqrt(2) = 0.7071068
    capacitance = 1 / (2 * math.pi * FS * 1e3)
    phase = model.pole_phase_deg(FS, 1e3, capacitance)
    delay = model.pole_delay(FS, 1e3, capacitance)
    magnitude = model.pole_magnitude(FS, 1e3, capacitance)
    print(f"wRC = 1: {phase:.4f} deg, {delay / PS:.3f} ps, gain {magnitude:.7f}")
    assert phase == pytest.approx(45, rel=REL)
    assert delay == pytest.approx(125 * PS, rel=REL)
    assert magnitude == pytest.approx(0.7071068, rel=REL)

    # wRC = sqrt(3): atan = 60 deg, 60 / 360 / 1 GHz = 166.667 ps, 1/sqrt(1 + 3) = 0.5
    capacitance = math.sqrt(3) / (2 * math.pi * FS * 1e3)
    phase = model.pole_phase_deg(FS, 1e3, capacitance)
    delay = model.pole_delay(FS, 1e3, capacitance)
    magnitude = model.pole_magnitude(FS, 1e3, capacitance)
    print(f"wRC = sqrt(3): {phase:.4f} deg, {delay / PS:.3f} ps, gain {magnitude:.7f}")
    assert phase == pytest.approx(60, rel=REL)
    assert delay == pytest.approx(1000 / 6 * PS, rel=REL)
    assert magnitude == pytest.approx(0.5, rel=REL)


# bad input

BAD_INPUTS = [
    ("zero fs", model.envelope_minimum, (300 * PS, 0), r"fs must be positive, got 0\.0"),
    ("negative fs", model.pole_phase_deg, (-FS, 1e3, 1e-13), r"fs must be positive, got -1000000000\.0"),
    ("negative fs in tracking", model.tracking_shift_deg, (0.15, 250 * PS, 500 * PS, -FS), r"fs must be positive"),
    ("negative rs", model.steering_voltage, (300e-6, -416, 0.95, 0.80), r"rs must not be negative, got -416\.0"),
    ("negative r", model.pole_delay, (FS, -1e3, 1e-13), r"r must not be negative, got -1000\.0"),
    ("negative c", model.pole_magnitude, (FS, 1e3, -1e-13), r"c must not be negative, got -1e-13"),
    ("sign 0", model.envelope_phase_deg, (300 * PS, 100 * PS, FS, 0), r"sign must be 1 or -1, got 0"),
    ("sign 2", model.envelope_minimum, (300 * PS, FS, 2), r"sign must be 1 or -1, got 2"),
    ("zero steering", model.depth, (0.3, 0), r"steering must be positive, got 0\.0"),
    ("zero steering inverse", model.amplitude_for_depth, (1, 0), r"steering must be positive, got 0\.0"),
    ("negative idc", model.steering_voltage, (-300e-6, 416, 0.95, 0.80), r"idc must not be negative, got -0\.0003"),
    ("negative iref", model.mirror_current, (-20e-6, 15, 0.2, 0.6, 0.8), r"iref must not be negative, got -2e-05"),
    ("negative area", model.pair_sigma, (5e-3, 0.01, 10, -4), r"area_um2 must be positive, got -4\.0"),
    ("zero area", model.pulse_area_sigma, (5e-3, 0.01, 10, 0), r"area_um2 must be positive, got 0\.0"),
    ("zero sigma", model.area_for_sigma, (0, 5e-3, 0.01, 10), r"sigma must be positive, got 0\.0"),
    ("zero v_min", model.delay_spread, (10 * PS, 10, 0, 0.2, 0.3), r"v_min must be positive, got 0\.0"),
    ("v_max below v_min", model.delay_spread, (10 * PS, 10, 0.2, 0.01, 0.3), r"v_max 0\.01 is below v_min 0\.2"),
    ("negative spread", model.gain_for_spread, (10 * PS, -PS, 0.01, 0.3), r"spread must not be negative"),
    ("text fs", model.pole_magnitude, ("fast", 1e3, 1e-13), r"fs must be a number, got 'fast'"),
]


@pytest.mark.parametrize("case, function, arguments, message", BAD_INPUTS, ids=[row[0] for row in BAD_INPUTS])
def test_bad_input_raises(case, function, arguments, message):
    print(f"{case}: {function.__name__}{arguments} must raise '{message}'")
    with pytest.raises(BotsineError, match=message):
        function(*arguments)


def test_non_positive_steering_voltage_raises():
    # Vgs below Vth by more than Idc*Rs: 0.70 - 0.80 + 300 uA * 100 ohm = -0.07 V
    print("vgs_full 0.70 V, vth 0.80 V and rs 100 ohm must raise")
    with pytest.raises(BotsineError, match=r"vgs_full 0\.7 and vth 0\.8"):
        model.steering_voltage(300e-6, 100, 0.70, 0.80)
