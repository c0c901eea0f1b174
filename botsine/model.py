"""Mixer equations."""

import math

import sympy as sp

from . import BotsineError

# time and drive
t = sp.Symbol("t", real=True)
fs = sp.Symbol("fs", positive=True)
idc = sp.Symbol("idc", positive=True)
m = sp.Symbol("m", nonnegative=True)
b = sp.Symbol("b", real=True)

# lower pair
rs = sp.Symbol("rs", nonnegative=True)
vgs_full = sp.Symbol("vgs_full", real=True)
vth = sp.Symbol("vth", real=True)
amplitude = sp.Symbol("amplitude", nonnegative=True)
steering = sp.Symbol("steering", positive=True)

# mirror
iref = sp.Symbol("iref", nonnegative=True)
ratio = sp.Symbol("ratio", nonnegative=True)
gds_over_id = sp.Symbol("gds_over_id", nonnegative=True)
vds_out = sp.Symbol("vds_out", real=True)
vds_ref = sp.Symbol("vds_ref", real=True)

# timing
t_buf = sp.Symbol("t_buf", real=True)
t_cq = sp.Symbol("t_cq", real=True)
x = sp.Symbol("x", real=True)
cycle = sp.Symbol("cycle", real=True)

# matching
delta = sp.Symbol("delta", real=True)
avt = sp.Symbol("avt", nonnegative=True)
abeta = sp.Symbol("abeta", nonnegative=True)
gm_over_id = sp.Symbol("gm_over_id", nonnegative=True)
area = sp.Symbol("area", positive=True)
sigma = sp.Symbol("sigma", positive=True)

# latch and buffer
tau = sp.Symbol("tau", positive=True)
gain = sp.Symbol("gain", positive=True)
v_min = sp.Symbol("v_min", positive=True)
v_max = sp.Symbol("v_max", positive=True)
v_swing = sp.Symbol("v_swing", positive=True)
spread = sp.Symbol("spread", nonnegative=True)
r = sp.Symbol("r", nonnegative=True)
c = sp.Symbol("c", nonnegative=True)


# output currents

def currents():
    """The mixer currents as sympy expressions of t, fs, idc, m and b."""
    shape = sp.sin(2 * sp.pi * fs * t)
    i1 = idc * (1 + m * shape)
    i2 = idc * (1 - m * shape)
    outp = i1 * (1 + b) / 2 + i2 / 2
    outn = i1 * (1 - b) / 2 + i2 / 2
    return {
        "i1": i1,
        "i2": i2,
        "outp": outp,
        "outn": outn,
        "diff": outp - outn,
        "cm": (outp + outn) / 2,
        "cm_left": i1 / 2,
        "cm_right": i2 / 2,
    }


# envelope timing

def envelope(sign_value):
    """I1 against time from the clock's rising crossing, for CLKD wired with the given sign."""
    # Sign +1 is the wiring whose envelope is least a quarter period after CLKD's crossing.
    # Because 1 + m*sin is least at three quarters, that wiring sees the sine negated.
    return idc * (1 - sign_value * m * sp.sin(2 * sp.pi * fs * (t - t_buf)))


def minimum_cycle(sign_value):
    """Where the envelope is least, in periods after CLKD's crossing, found from its slope and curvature."""
    shape = envelope(sign_value).subs({t: t_buf + cycle / fs, idc: 1, m: 1})
    slope = sp.diff(shape, cycle)
    curvature = sp.diff(shape, cycle, 2)
    stationary = sp.solveset(slope, cycle, sp.Interval.Ropen(0, 1))
    minima = [point for point in stationary if curvature.subs(cycle, point) > 0]
    if len(minima) != 1:
        raise BotsineError(f"the envelope for sign {sign_value} has {len(minima)} minima in a period")
    return minima[0]


def phases():
    """Envelope minimum, bit phase and its tracking shift as sympy expressions, for each sign."""
    result = {}
    for sign_value in (1, -1):
        minimum = t_buf + minimum_cycle(sign_value) / fs

        # scale both delays by 1 + x
        stretched = minimum.subs(t_buf, t_buf * (1 + x))
        phase = 360 * fs * (t_cq * (1 + x) - stretched)

        result[sign_value] = {
            "minimum": minimum,
            "phase": phase.subs(x, 0),
            "shift": sp.simplify(x * sp.diff(phase, x)),
        }
    return result


# pulse-area mismatch

def pulse_areas():
    """Pulse areas of one period with a relative M5/M6 difference delta, and their signed figure."""
    parts = currents()
    i5 = parts["i2"] / 2 * (1 + delta / 2)
    i6 = parts["i2"] / 2 * (1 - delta / 2)
    outp = parts["i1"] * (1 + b) / 2 + i5
    outn = parts["i1"] * (1 - b) / 2 + i6
    diff = sp.expand(outp - outn)

    # integrate one period for each bit
    plus_area = sp.simplify(sp.integrate(diff.subs(b, 1), (t, 0, 1 / fs)))
    minus_area = sp.simplify(-sp.integrate(diff.subs(b, -1), (t, 0, 1 / fs)))
    figure = sp.simplify((plus_area - minus_area) / ((plus_area + minus_area) / 2))
    return {"diff": diff, "positive": plus_area, "negative": minus_area, "figure": figure}


# expressions behind the number functions

STEERING = vgs_full - vth + idc * rs
DEPTH = amplitude / steering
AMPLITUDE = sp.solve(sp.Eq(m, DEPTH), amplitude)[0]
MIRROR = iref * ratio * (1 + gds_over_id * (vds_out - vds_ref))

PHASES = phases()

PAIR_SIGMA = sp.sqrt((gm_over_id * avt / sp.sqrt(area)) ** 2 + (abeta / sp.sqrt(area)) ** 2)
FIGURE = pulse_areas()["figure"]
PULSE_SIGMA = sp.simplify(sp.Abs(sp.diff(FIGURE, delta)) * PAIR_SIGMA)
AREA = sp.solve(sp.Eq(PULSE_SIGMA, sigma), area)[0]

SPREAD = tau * sp.log(sp.Min(gain * v_max, v_swing) / sp.Min(gain * v_min, v_swing))
GAIN = sp.solve(sp.Eq(tau * sp.log(v_swing / (gain * v_min)), spread), gain)[0]

OMEGA_RC = 2 * sp.pi * fs * r * c
POLE_PHASE = sp.atan(OMEGA_RC) * 180 / sp.pi
POLE_DELAY = POLE_PHASE / (360 * fs)
POLE_MAGNITUDE = 1 / sp.sqrt(1 + OMEGA_RC**2)


def compile_expression(arguments, expression):
    return sp.lambdify(arguments, expression, modules="math")


steering_of = compile_expression((idc, rs, vgs_full, vth), STEERING)
depth_of = compile_expression((amplitude, steering), DEPTH)
amplitude_of = compile_expression((m, steering), AMPLITUDE)
mirror_of = compile_expression((iref, ratio, gds_over_id, vds_out, vds_ref), MIRROR)
minimum_of = {key: compile_expression((t_buf, fs), value["minimum"]) for key, value in PHASES.items()}
phase_of = {key: compile_expression((t_buf, t_cq, fs), value["phase"]) for key, value in PHASES.items()}
shift_of = compile_expression((x, t_buf, t_cq, fs), PHASES[1]["shift"])
pair_sigma_of = compile_expression((avt, abeta, gm_over_id, area), PAIR_SIGMA)
pulse_sigma_of = compile_expression((avt, abeta, gm_over_id, area), PULSE_SIGMA)
area_of = compile_expression((sigma, avt, abeta, gm_over_id), AREA)
spread_of = compile_expression((tau, gain, v_min, v_max, v_swing), SPREAD)
gain_of = compile_expression((tau, spread, v_min, v_swing), GAIN)
pole_phase_of = compile_expression((fs, r, c), POLE_PHASE)
pole_delay_of = compile_expression((fs, r, c), POLE_DELAY)
pole_magnitude_of = compile_expression((fs, r, c), POLE_MAGNITUDE)


# input checks

def number(name, value):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise BotsineError(f"{name} must be a number, got {value!r}") from None


def finite(name, value):
    value = number(name, value)
    if not math.isfinite(value):
        raise BotsineError(f"{name} must be finite, got {value!r}")
    return value


def positive(name, value):
    value = finite(name, value)
    if not value > 0:
        raise BotsineError(f"{name} must be positive, got {value!r}")
    return value


def not_negative(name, value):
    value = finite(name, value)
    if value < 0:
        raise BotsineError(f"{name} must not be negative, got {value!r}")
    return value


def wiring(value):
    if value not in (1, -1):
        raise BotsineError(f"sign must be 1 or -1, got {value!r}")
    return int(value)


# lower pair

def steering_voltage(idc, rs, vgs_full, vth):
    """Differential CLKD voltage (V) that puts the whole tail 2*idc on one side of the degenerated pair."""
    idc = not_negative("idc", idc)
    rs = not_negative("rs", rs)
    vgs_full = finite("vgs_full", vgs_full)
    vth = finite("vth", vth)
    result = steering_of(idc, rs, vgs_full, vth)
    if not result > 0:
        raise BotsineError(f"steering voltage from vgs_full {vgs_full!r} and vth {vth!r} is {result!r}, not positive")
    return result


def depth(amplitude, steering):
    """Modulation depth m from CLKD's differential peak amplitude and the steering voltage."""
    amplitude = not_negative("amplitude", amplitude)
    steering = positive("steering", steering)
    return depth_of(amplitude, steering)


def amplitude_for_depth(m, steering):
    """Differential peak amplitude of CLKD (V) that gives depth m."""
    m = not_negative("m", m)
    steering = positive("steering", steering)
    return amplitude_of(m, steering)


# bias

def mirror_current(iref, ratio, gds_over_id, vds_out, vds_ref):
    """Mirror output current (A) with channel-length modulation to first order."""
    iref = not_negative("iref", iref)
    ratio = not_negative("ratio", ratio)
    gds_over_id = not_negative("gds_over_id", gds_over_id)
    vds_out = finite("vds_out", vds_out)
    vds_ref = finite("vds_ref", vds_ref)
    return mirror_of(iref, ratio, gds_over_id, vds_out, vds_ref)


# envelope timing

def envelope_minimum(t_buf, fs, sign=1):
    """Time (s) of the envelope minimum after the clock's rising crossing, within one period."""
    t_buf = finite("t_buf", t_buf)
    fs = positive("fs", fs)
    sign = wiring(sign)
    period = 1 / fs
    return minimum_of[sign](t_buf, fs) % period


def envelope_phase_deg(t_buf, t_cq, fs, sign=1):
    """Phase (degrees) of the bit change after the nearest envelope minimum, in (-180, 180]."""
    t_buf = finite("t_buf", t_buf)
    t_cq = finite("t_cq", t_cq)
    fs = positive("fs", fs)
    sign = wiring(sign)

    # wrap in periods, so that exactly half a period lands on +180
    turns = phase_of[sign](t_buf, t_cq, fs) / 360
    turns -= math.ceil(turns - 0.5)
    return 360 * turns


def tracking_shift_deg(x, t_buf, t_cq, fs):
    """Move (degrees) of the envelope phase when t_buf and t_cq both grow by the fraction x."""
    x = finite("x", x)
    t_buf = finite("t_buf", t_buf)
    t_cq = finite("t_cq", t_cq)
    fs = positive("fs", fs)
    return shift_of(x, t_buf, t_cq, fs)


# matching

def pair_sigma(avt, abeta, gm_over_id, area_um2):
    """Sigma of the relative current difference of a pair from its Pelgrom coefficients (fraction)."""
    avt = not_negative("avt", avt)
    abeta = not_negative("abeta", abeta)
    gm_over_id = not_negative("gm_over_id", gm_over_id)
    area_um2 = positive("area_um2", area_um2)
    return pair_sigma_of(avt, abeta, gm_over_id, area_um2)


def pulse_area_sigma(avt, abeta, gm_over_id, area_um2):
    """Sigma of the signed pulse-area figure from M5/M6 mismatch (fraction)."""
    avt = not_negative("avt", avt)
    abeta = not_negative("abeta", abeta)
    gm_over_id = not_negative("gm_over_id", gm_over_id)
    area_um2 = positive("area_um2", area_um2)
    return pulse_sigma_of(avt, abeta, gm_over_id, area_um2)


def area_for_sigma(sigma, avt, abeta, gm_over_id):
    """Least W*L (um^2) of M5/M6 for a pulse-area sigma."""
    sigma = positive("sigma", sigma)
    avt = not_negative("avt", avt)
    abeta = not_negative("abeta", abeta)
    gm_over_id = not_negative("gm_over_id", gm_over_id)
    return area_of(sigma, avt, abeta, gm_over_id)


# latch regeneration

def delay_spread(tau, gain, v_min, v_max, v_swing):
    """Latch delay difference (s) between the smallest and the largest overdrive."""
    tau = positive("tau", tau)
    gain = positive("gain", gain)
    v_min = positive("v_min", v_min)
    v_max = positive("v_max", v_max)
    v_swing = positive("v_swing", v_swing)
    if v_max < v_min:
        raise BotsineError(f"v_max {v_max!r} is below v_min {v_min!r}")
    return spread_of(tau, gain, v_min, v_max, v_swing)


def gain_for_spread(tau, spread, v_min, v_swing):
    """Least preamplifier gain (at least 1) that keeps the latch delay spread within spread."""
    # The result holds only while gain*v_max reaches v_swing. Below that the spread is
    # tau*ln(v_max/v_min) whatever the gain, so no gain can meet a smaller spread.
    tau = positive("tau", tau)
    spread = not_negative("spread", spread)
    v_min = positive("v_min", v_min)
    v_swing = positive("v_swing", v_swing)
    return max(1.0, gain_of(tau, spread, v_min, v_swing))


# buffer pole

def pole_phase_deg(fs, r, c):
    """Phase lag (degrees) of one RC pole at fs."""
    fs = positive("fs", fs)
    r = not_negative("r", r)
    c = not_negative("c", c)
    return pole_phase_of(fs, r, c)


def pole_delay(fs, r, c):
    """Delay (s) of one RC pole at fs."""
    fs = positive("fs", fs)
    r = not_negative("r", r)
    c = not_negative("c", c)
    return pole_delay_of(fs, r, c)


def pole_magnitude(fs, r, c):
    """Gain of one RC pole at fs."""
    fs = positive("fs", fs)
    r = not_negative("r", r)
    c = not_negative("c", c)
    return pole_magnitude_of(fs, r, c)
