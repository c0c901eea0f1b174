"""First cut of the sizes from the tables and the model."""

import copy
import math
from dataclasses import dataclass, field

import numpy as np
import sympy

from . import BotsineError, model
from .gmid import Tables
from .kit import corner_table, load_kit

# design targets shared by both kits
IDC = 300e-6
UNIT_LENGTH = 1.0
UNIT_GM_ID = 10.0
# the CLKD window at ss must exceed the swing by this fraction
WINDOW_MARGIN = 0.1
PULSE_AREA_3SIGMA = 0.01
BUFFER_HALF_UNITS = 5
BUFFER_PAIR_GM_ID = 10.0
BUFFER_FIRST_DROP = 0.4
# the first stage stays linear while its input peak is this fraction of its steering voltage
BUFFER_LINEAR_FRACTION = 0.75
LATCH_HIGH_DROP = 0.02
LATCH_MASTER_UNITS = 15
LATCH_SLAVE_UNITS = 25
LATCH_PRE_UNITS = 10
LATCH_MASTER_SWING = 0.35
# the bit swing against the steering voltage of M3/M4
BIT_SWING_RATIO = 2.5
# the slave's output time constant, as a fraction of the period
OUTPUT_TAU_FRACTION = 0.05
LATCH_PAIR_GM_ID = 8.0
CLOCK_PAIR_GM_ID = 6.0
PRE_INPUT_LENGTH = 0.5
PRE_INPUT_GM_ID = 12.0
PRE_DROP = 0.3
OVERDRIVE_SHARE_DEG = 5.0
OVERDRIVE_RANGE = (10e-3, 200e-3)
WIRE_CAP = 20e-15
VB_CAP = {"w": 8.0, "l": 2.0, "nf": 2}
# The first cut does not size the trim DAC; it carries the signed-off SKY130 trim (see botsine.trim).
TRIM = {
    "reference": {"w": 17.6, "l": 2.0, "nf": 4}, "mirror": {"w": 4.0, "l": 4.0}, "mirror_fingers": 4,
    "unit": {"w": 2.0, "l": 4.0}, "diode_units": 16, "switch": {"w": 1.0, "l": 0.5, "nf": 1},
    "sign": {"w": 2.0, "l": 0.5, "nf": 1}, "search_unit_ua": 0.425,
}
# Drain junction and overlap, taken as a fraction of the device's own gate capacitance.
DRAIN_FRACTION = 0.5
# the envelope is least three quarters of a period after CLKD's rising crossing with this wiring
WIRING_SIGN = -1


@dataclass(frozen=True)
class Choice:
    """gm/ID of the tail unit, the lower pair and M3/M4, and Idc*Rs over the lower pair's Vgs - Vth."""

    unit: float
    lower_pair: float
    switch: float
    degeneration: float


# Most linear first: a degenerated, strongly inverted lower pair, then less headroom spent. A choice
# whose Vgs - Vth is not positive in the tables cannot be drawn and is passed over.
CHOICES = tuple(Choice(unit, lower_pair, switch, degeneration)
                for degeneration in (1.0, 0.5, 0.25)
                for lower_pair in (8.0, 11.0, 14.0)
                for switch in (8.0, 11.0, 14.0)
                for unit in (10.0, 13.0))


@dataclass
class Core:
    choice: Choice
    unit: dict
    half_units: int
    m12: dict
    m34: dict
    degeneration: dict
    overdrive: float
    rs: float
    steering: float
    amplitude: float
    switch_steering: float
    vgs3_ss: float
    tail_vdsat_ss: float
    crest_limit: float
    trough_limit: float
    common_ss: float
    margin: float


@dataclass
class Cut:
    kit: str
    sizes: dict = field(default_factory=dict)
    report: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)

    def note(self, text):
        self.report.append(text)

    def check(self, held, text):
        if not held:
            self.violations.append(text)
            self.report.append(f"VIOLATION: {text}")


class Designer:
    """Table lookups in design units (A, V, um, F) for one kit."""

    def __init__(self, kit_name, tables=None):
        self.kit_name = kit_name
        self.kit = load_kit(kit_name)
        self.tables = tables or Tables(kit_name)
        self.corners = corner_table(self.kit)
        self.grid = self.kit["grid"]["manufacturing_um"]
        self.shortest = self.kit["drawing"]["nmos_min_length_um"]

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def at(self, corner, length, given, value, wanted, device="nmos"):
        return self.tables.at(device, corner, length, given, value, wanted)

    def width_for(self, current, length, gm_id, corner="tt"):
        """Width that runs a current at a gm/ID."""
        return current / self.at(corner, length, "gm_id", gm_id, "id_w")

    def vgs(self, current, width, length, corner="tt"):
        return self.at(corner, length, "id_w", current / width, "vgs")

    def gm_id(self, current, width, length, corner="tt"):
        return self.at(corner, length, "id_w", current / width, "gm_id")

    def vth(self, current, width, length, corner="tt"):
        return self.at(corner, length, "id_w", current / width, "vth_v")

    def vdsat(self, current, width, length, corner="tt"):
        return self.at(corner, length, "id_w", current / width, "vdsat_v")

    def gds_id(self, current, width, length, corner="tt"):
        return self.at(corner, length, "id_w", current / width, "gds_id")

    def cgg(self, current, width, length, corner="tt"):
        """Gate capacitance from gm and fT at the device's current density."""
        density = current / width
        gm = self.at(corner, length, "id_w", density, "gm_id") * current
        return gm / (2 * math.pi * self.at(corner, length, "id_w", density, "ft_hz"))

    def cap_per_area(self, length, corner="tt"):
        """Gate capacitance per um2 of a device held in strong inversion (a MOS capacitor)."""
        row = self.tables.curve("nmos", corner, length)[-1]
        cgg = row["gm_id"] * row["id_a"] / (2 * math.pi * row["ft_hz"])
        return cgg / (row["w_um"] * row["l_um"])

    def device(self, width, length, at_least=False):
        """Whole fingers of the tables' own finger width, so that every lookup holds for the drawn device."""
        finger = self.kit["sweep"]["finger_um"]
        fingers = max(1, math.ceil(width / finger - 1e-9) if at_least else round(width / finger))
        return {"w": self.snap(finger * fingers), "l": length, "nf": fingers}

    def resistance(self, size, corner="tt"):
        return self.tables.resistance(corner, size["w"], size["l"])

    def resistor(self, ohms, corner="tt"):
        """Width and length of the load resistor type for a resistance, as narrow as its shortest body allows."""
        # The number of squares follows from the resistance, so the width only trades area against
        # matching. The narrowest width matches worst and has the largest head resistance, so it is left out.
        shortest = self.kit["drawing"]["resistor_min_length_um"]
        for width in self.tables.resistor_widths()[1:]:
            slope, end = self.tables.resistor_fit(corner, width)
            length = (ohms - end) / slope
            # The fit gives the shortest body's own resistance back as a length a rounding step short of it.
            if length >= shortest * (1 - 1e-12):
                return {"w": width, "l": self.snap(length)}
        raise BotsineError(f"{ohms:.2f} ohm is below the {self.least_resistance(corner):.2f} ohm of the shortest "
                           f"{self.kit['devices']['resistor']} of kit {self.kit_name}")

    def least_resistance(self, corner="tt"):
        """Ohms of the shortest body of the widest load resistor that resistor() draws."""
        shortest = self.kit["drawing"]["resistor_min_length_um"]
        return min(self.tables.resistance(corner, width, shortest) for width in self.tables.resistor_widths()[1:])


def first_cut(kit_name, tables=None):
    """Sizes of every cell of a kit from the gm/ID, mismatch and resistor tables."""
    design = Designer(kit_name, tables)
    cut = Cut(kit_name)
    tt = design.corners["tt"]
    params = tt["params"]
    fs, iref = params["fs"], params["iref"]
    shortest = design.shortest
    cut.note(f"first cut of {kit_name} at fs = {fs / 1e9:g} GHz, Idc = {IDC * 1e6:g} uA")

    # lower quad and tail: the most linear choice that fits the CLKD window at ss
    core = widest_margin(drawable_cores(design))
    if core is None:
        raise BotsineError(f"no choice of the lower quad of kit {kit_name} can be drawn from its tables")
    unit, half_units, m12, m34 = core.unit, core.half_units, core.m12, core.m34
    degeneration, amplitude, switch_steering = core.degeneration, core.amplitude, core.switch_steering
    common_ss, vgs3_ss = core.common_ss, core.vgs3_ss
    cut.note(f"unit {unit['w']}/{unit['l']} um at {iref * 1e6:g} uA (gm/ID {core.choice.unit}), half tail "
             f"{half_units} units, tail vdsat at ss {core.tail_vdsat_ss:.3f} V")
    cut.note(f"M1/M2 {m12['w']}/{shortest} um (gm/ID {core.choice.lower_pair} at 2 Idc): Vgs - Vth = "
             f"{core.overdrive:.3f} V, Rs {core.rs:.0f} ohm, steering {core.steering:.3f} V, so CLKD needs "
             f"{amplitude:.3f} V differential peak for m = 1")
    cut.note(f"M3/M4 {m34['w']}/{shortest} um (gm/ID {core.choice.switch} at 2 Idc): Vgs at ss {vgs3_ss:.3f} V, "
             f"steering {switch_steering:.3f} V")
    cut.figures["headroom_margin_v"] = core.margin
    cut.note(f"ss window: crest at most {core.crest_limit:.3f} V, trough at least {core.trough_limit:.3f} V, "
             f"{core.crest_limit - core.trough_limit:.3f} V for a {amplitude:.3f} V swing (margin "
             f"{core.margin:+.3f} V); CLKD common mode {common_ss:.3f} V")
    cut.check(core.margin >= WINDOW_MARGIN * amplitude, "no choice fits both headroom bounds at ss with "
              f"{WINDOW_MARGIN:.0%} to spare; the widest margin, {core.margin * 1e3:+.2f} mV against the "
              f"{WINDOW_MARGIN * amplitude * 1e3:.2f} mV wanted, is kept")

    # right pair for the pulse-area spread
    m56, area_sigma, m56_gm_id = right_pair(design, cut)
    cut.figures["predicted_area_3sigma_pct"] = 300 * area_sigma

    # bias VB so that n2 sits where n1 does at Idc
    vb = bias_voltage(design, m34, m56)
    vb_limit = tt["vdd"] - 0.01
    cut.check(vb <= vb_limit, f"VB would sit at {vb:.4f} V, above the {vb_limit:.4f} V of VDD less 10 mV; "
              f"it is held there")
    vb = min(vb, vb_limit)
    vb_res = design.resistor((tt["vdd"] - vb) / iref)
    cut.note(f"VB {vb:.3f} V at tt from one unit into {design.resistance(vb_res):.0f} ohm")

    # latch, which sets t_cq and the bit levels
    latch, t_cq, master_tau = comparator_latch(design, cut, m34, switch_steering)

    # buffer: two linear stages whose poles delay CLKD to the bit edges
    buffer, t_buf = delay_buffer(design, cut, m12, amplitude, common_ss, t_cq)
    phase = model.envelope_phase_deg(t_buf, t_cq, fs, WIRING_SIGN)
    cut.figures["predicted_phase_deg"] = phase
    cut.note(f"t_cq {t_cq * 1e12:.1f} ps, t_buf {t_buf * 1e12:.1f} ps: envelope phase {phase:+.1f} deg")

    # time constants of n1 and n2, whose difference is the common-mode ripple
    tau1 = node_tau(design, m12, m34, None)
    tau2 = node_tau(design, m12, None, m56)
    ripple = ripple_pct(fs, tau1, tau2)
    cut.figures["predicted_ripple_pct"] = ripple
    cut.check(ripple <= 5, f"the predicted common-mode ripple of {ripple:.2f} % of Idc exceeds the "
              f"specification's 5 %, because M5/M6 are sized for the pulse-area target alone")
    cut.note(f"n1 time constant {tau1 * 1e12:.1f} ps, n2 {tau2 * 1e12:.1f} ps: common-mode ripple about "
             f"{ripple:.1f} % of Idc")

    # the largest M5/M6 that the ripple row allows, for the record of the conflict
    limited = ripple_limited_pair(design, m12, m34, tau1)
    if limited:
        device, sigma = limited
        cut.figures["ripple_limited_3sigma_pct"] = 300 * sigma
        cut.note(f"with the ripple held to 5 % instead, M5/M6 could be at most {device['w']}/{device['l']} um, "
                 f"for a predicted pulse-area 3 sigma of {300 * sigma:.2f} %")
    else:
        cut.note("no M5/M6 in the tables' range keeps the ripple within 5 % beside these M3/M4")

    # supply current
    supply = supply_current(iref, buffer, latch)
    cut.figures["predicted_supply_ma"] = supply * 1e3
    cut.check(supply <= 3e-3, f"the supply estimate of {supply * 1e3:.2f} mA exceeds the specification's 3 mA")
    cut.note(f"supply about {supply * 1e3:.2f} mA with both reference currents")

    cut.sizes = {
        "mixer": {
            "idc_ua": round(IDC * 1e6), "unit": unit, "half_units": half_units, "degeneration": degeneration,
            "m12": m12, "m34": m34, "m56": m56, "vb_units": 1, "vb_res": vb_res, "vb_cap": dict(VB_CAP),
        },
        "buffer": {"stage": buffer},
        "latch": latch,
        "trim": copy.deepcopy(TRIM),
    }
    cut.figures["master_tau_ps"] = master_tau * 1e12

    # read the delays back from the finished sizing
    delays = estimate_delays(design, cut.sizes)
    cut.figures["predicted_phase_deg"] = delays["phase_deg"]
    cut.note(f"sizing read back: t_cq {delays['t_cq'] * 1e12:.1f} ps, t_buf {delays['t_buf'] * 1e12:.1f} ps, "
             f"envelope phase {delays['phase_deg']:+.1f} deg")
    cut.check(abs(delays["phase_deg"]) <= 10, f"the predicted envelope phase of {delays['phase_deg']:+.2f} deg "
              f"leaves less than half of the specification's 20 deg")
    return cut


def drawable_cores(design):
    """The mixer core of every choice, in the order of CHOICES, less those the tables cannot draw."""
    for choice in CHOICES:
        try:
            yield mixer_core(design, choice)
        except BotsineError:
            continue


def widest_margin(cores):
    """The first core whose window has WINDOW_MARGIN to spare, else the first of the widest margin."""
    best = None
    for candidate in cores:
        if best is None or candidate.margin > best.margin:
            best = candidate
        if candidate.margin >= WINDOW_MARGIN * candidate.amplitude:
            return candidate
    return best


def mixer_core(design, choice):
    """Tail, lower pair, degeneration and M3/M4 for one choice, with the CLKD window at ss."""
    tt, ss = design.corners["tt"], design.corners["ss"]
    iref = tt["params"]["iref"]
    shortest = design.shortest
    unit = {"w": design.snap(design.width_for(iref, UNIT_LENGTH, choice.unit)), "l": UNIT_LENGTH}
    tail_vdsat_ss = design.vdsat(iref, unit["w"], UNIT_LENGTH, "ss")

    # lower pair and its degeneration for m = 1
    m12 = design.device(design.width_for(2 * IDC, shortest, choice.lower_pair), shortest)
    vgs_full = design.vgs(2 * IDC, m12["w"], shortest)
    vth1 = design.vth(2 * IDC, m12["w"], shortest)
    overdrive = vgs_full - vth1
    degeneration = design.resistor(choice.degeneration * overdrive / IDC)
    rs = design.resistance(degeneration)
    steering = model.steering_voltage(IDC, rs, vgs_full, vth1)
    amplitude = model.amplitude_for_depth(1.0, steering)

    # switching pair
    m34 = design.device(design.width_for(2 * IDC, shortest, choice.switch), shortest)
    vgs3_ss = design.vgs(2 * IDC, m34["w"], shortest, "ss")
    switch_steering = model.steering_voltage(IDC, 0.0, design.vgs(2 * IDC, m34["w"], shortest),
                                             design.vth(2 * IDC, m34["w"], shortest))

    # both headroom bounds at ss
    vth1_ss = design.vth(2 * IDC, m12["w"], shortest, "ss")
    crest_limit = ss["vdd"] - LATCH_HIGH_DROP - vgs3_ss + vth1_ss
    trough_limit = vth1_ss + tail_vdsat_ss
    return Core(choice, unit, round(IDC / iref), m12, m34, degeneration, overdrive, rs, steering, amplitude,
                switch_steering, vgs3_ss, tail_vdsat_ss, crest_limit, trough_limit,
                (crest_limit + trough_limit) / 2, crest_limit - trough_limit - amplitude)


def bias_voltage(design, m34, m56):
    """VB at tt that puts n2 where n1 sits at Idc, with the bit high on M3's gate."""
    tt = design.corners["tt"]
    bit_high = tt["vdd"] - LATCH_HIGH_DROP
    return bit_high - design.vgs(IDC, m34["w"], design.shortest) + design.vgs(IDC / 2, m56["w"], m56["l"])


def right_pair(design, cut):
    """M5/M6 of the least area whose predicted pulse-area 3 sigma meets the target, over the swept lengths."""
    target = PULSE_AREA_3SIGMA / 3
    best = None
    least = math.inf
    for length in design.kit["sweep"]["lengths_um"]:
        avt, abeta = design.tables.pelgrom("nmos", length)
        width = design.width_for(IDC / 2, length, UNIT_GM_ID)
        # the peak current of M5 must stay within the table's sweep
        narrowest = IDC / (0.9 * design.tables.curve("nmos", "tt", length)[-1]["id_w"])

        # iterate: the area sets the current density, which sets gm/ID
        for _ in range(50):
            gm_id = cycle_gm_id(design, width, length)
            needed = max(model.area_for_sigma(target, avt, abeta, gm_id) / length, narrowest)
            if abs(needed - width) < 1e-3 * width:
                break
            width = needed
        device = design.device(width, length, at_least=True)
        gm_id = cycle_gm_id(design, device["w"], length)
        sigma = model.pulse_area_sigma(avt, abeta, gm_id, device["w"] * length)
        area = device["w"] * length
        cut.note(f"  M5/M6 at L = {length} um: {device['w']} um wide ({area:.1f} um2), gm/ID over the cycle "
                 f"{gm_id:.2f}, 3 sigma {300 * sigma:.2f} %")
        least = min(least, sigma)
        if sigma <= target * 1.001 and (best is None or area < best[0]):
            best = (area, device, sigma, gm_id)
    if best is None:
        raise BotsineError(f"no swept length of kit {design.kit_name} gives M5/M6 a pulse-area 3 sigma within "
                           f"0.1 % of {PULSE_AREA_3SIGMA * 100:g} %; the least is {300 * least:.4f} %")
    _, device, sigma, gm_id = best
    cut.note(f"M5/M6 {device['w']}/{device['l']} um, predicted pulse-area 3 sigma {300 * sigma:.2f} %")
    return device, sigma, gm_id


def node_tau(design, m12, m34, m56):
    """Time constant of n1 (M3 on, M4 off) or n2 (M5 and M6) at their mean currents, with M1's drain on the node."""
    shortest = design.shortest
    drain = DRAIN_FRACTION * design.cgg(IDC, m12["w"], m12["l"])
    if m34 is not None:
        return (design.cgg(IDC, m34["w"], shortest) + drain) / (design.gm_id(IDC, m34["w"], shortest) * IDC)
    return (2 * design.cgg(IDC / 2, m56["w"], m56["l"]) + drain) / (
        design.gm_id(IDC / 2, m56["w"], m56["l"]) * IDC)


def ripple_pct(fs, tau1, tau2):
    """fs component of the common mode in % of Idc when I1 and I2 reach the outputs through one pole each."""
    omega = 2 * math.pi * fs
    return 50 * abs(1 / complex(1, omega * tau1) - 1 / complex(1, omega * tau2))


def ripple_limited_pair(design, m12, m34, tau1, limit=5.0):
    """M5/M6 of the least pulse-area spread whose n2 keeps the ripple within the limit, over the swept lengths."""
    fs = design.corners["tt"]["params"]["fs"]

    def spread(device):
        avt, abeta = design.tables.pelgrom("nmos", device["l"])
        return model.pulse_area_sigma(avt, abeta, cycle_gm_id(design, device["w"], device["l"]),
                                      device["w"] * device["l"])

    return least_spread(pair_candidates(design, m12, tau1, fs), limit, spread)


def pair_candidates(design, m12, tau1, fs):
    """M5/M6 over the swept lengths and widths, each with the ripple that its n2 gives."""
    for length in design.kit["sweep"]["lengths_um"]:
        # Widths whose peak current density lies past the table's sweep are passed over.
        narrowest = IDC / (0.9 * design.tables.curve("nmos", "tt", length)[-1]["id_w"])
        for width in np.geomspace(narrowest, 500, 60):
            device = design.device(width, length)
            if device["w"] < narrowest:
                continue
            yield device, ripple_pct(fs, tau1, node_tau(design, m12, None, device))


def least_spread(candidates, limit, spread):
    """The (device, sigma) of the least spread among (device, ripple) candidates whose ripple is within the limit."""
    best = None
    for device, ripple in candidates:
        if ripple > limit:
            continue
        sigma = spread(device)
        if best is None or sigma < best[1]:
            best = (device, sigma)
    return best


def supply_current(iref, buffer, latch):
    """Supply current of the mixer, buffer and latch with both reference currents."""
    return (2 * IDC + iref + 2 * sum(stage["half_units"] for stage in buffer) * iref
            + (latch["pre_stages"] * latch["pre_units"] + latch["master_units"] + latch["slave_units"]) * iref
            + 2 * iref)


def cycle_gm_id(design, width, length, points=64):
    """gm over I of M5 averaged over a CLKD period at m = 1, the weight of its threshold offset on the area."""
    phase = 2 * math.pi * (np.arange(points) + 0.5) / points
    currents = IDC / 2 * (1 - np.sin(phase))
    floor = design.tables.curve("nmos", "tt", length)[0]["id_w"] * width
    gm = [design.gm_id(max(current, floor * 1.01), width, length) * max(current, floor * 1.01)
          for current in currents]
    return float(np.mean(gm) / np.mean(currents))


def comparator_latch(design, cut, m34, switch_steering):
    """Preamplifier, master and slave sizes, the clock-to-output delay and the master's regeneration time."""
    tt = design.corners["tt"]
    fs, iref = tt["params"]["fs"], tt["params"]["iref"]
    shortest = design.shortest
    master_current = LATCH_MASTER_UNITS * iref
    slave_current = LATCH_SLAVE_UNITS * iref

    # master pair, cross pair and clock pair
    clock_pair = design.device(design.width_for(master_current, shortest, CLOCK_PAIR_GM_ID), shortest)
    master_pair = design.device(design.width_for(master_current / 2, shortest, LATCH_PAIR_GM_ID), shortest)
    master_cross = design.device(master_pair["w"] / 2, shortest)
    master_load = design.resistor(LATCH_MASTER_SWING / master_current)

    # slave: swing for M3/M4, time constant for the edges
    slave = slave_stage(design, m34, switch_steering)
    slave_pair, slave_clock, slave_load = slave["pair"], slave["clock"], slave["load"]
    slave_swing, swing, t_cq = slave["swing"], slave["wanted"], slave["t_cq"]
    cut.note(f"slave {slave_current * 1e6:g} uA into {design.resistance(slave_load):.0f} ohm: bit swing "
             f"{slave_swing:.3f} V against {swing:.3f} V wanted, output {slave['output_cap'] * 1e15:.0f} fF, "
             f"t_cq about {t_cq * 1e12:.1f} ps")
    cut.check(slave_swing >= 0.9 * swing, f"the bit swing of {slave_swing:.3f} V is "
              f"{100 * slave_swing / swing:.2f} % of the {swing:.3f} V that M3/M4 want, below 90 %, because the "
              f"slave's load is held to its output time constant")

    # master regeneration time constant
    master_cap = (design.cgg(master_current / 2, master_cross["w"], shortest)
                  + design.cgg(slave_current / 2, slave_pair["w"], shortest)
                  + DRAIN_FRACTION * (design.cgg(master_current / 2, master_pair["w"], shortest)
                                      + design.cgg(master_current / 2, master_cross["w"], shortest)))
    master_gm = design.gm_id(master_current / 2, master_cross["w"], shortest) * master_current / 2
    tau = master_cap / master_gm
    share = OVERDRIVE_SHARE_DEG / 360 / fs
    gain = model.gain_for_spread(tau, share, OVERDRIVE_RANGE[0], LATCH_MASTER_SWING)

    # preamplifier stages for that gain
    pre_current = LATCH_PRE_UNITS * iref
    pre_input = design.device(design.width_for(pre_current / 2, PRE_INPUT_LENGTH, PRE_INPUT_GM_ID),
                              PRE_INPUT_LENGTH)
    pre_pair = design.device(design.width_for(pre_current / 2, shortest, LATCH_PAIR_GM_ID), shortest)
    first_gain = PRE_INPUT_GM_ID * PRE_DROP
    later_gain = LATCH_PAIR_GM_ID * PRE_DROP
    stages = 1
    total = first_gain
    while total < gain:
        stages += 1
        total *= later_gain
    pre_load = design.resistor(PRE_DROP / (pre_current / 2))
    spread = model.delay_spread(tau, total, *OVERDRIVE_RANGE, LATCH_MASTER_SWING)
    cut.figures["predicted_overdrive_spread_ps"] = spread * 1e12
    cut.note(f"master tau {tau * 1e12:.1f} ps: the {OVERDRIVE_SHARE_DEG:g} deg share ({share * 1e12:.1f} ps) "
             f"needs a preamplifier gain of {gain:.1f}; {stages} stages give {total:.1f}, spread "
             f"{spread * 1e12:.1f} ps")

    latch = {
        "unit": {"w": design.snap(design.width_for(iref, PRE_INPUT_LENGTH, UNIT_GM_ID)), "l": PRE_INPUT_LENGTH},
        "pre_stages": stages, "pre_units": LATCH_PRE_UNITS, "pre_input": pre_input, "pre_pair": pre_pair,
        "pre_load": pre_load, "master_units": LATCH_MASTER_UNITS, "slave_units": LATCH_SLAVE_UNITS,
        "clock_pair": clock_pair, "master_pair": master_pair, "master_cross": master_cross,
        "master_load": master_load, "slave_clock": slave_clock, "slave_pair": slave_pair,
        "slave_cross": dict(slave_pair), "slave_load": slave_load,
    }
    return latch, t_cq, tau


def slave_stage(design, m34, switch_steering):
    """Slave pair, clock pair and load, with the bit swing they give against the one M3/M4 want."""
    tt = design.corners["tt"]
    period = 1 / tt["params"]["fs"]
    slave_current = LATCH_SLAVE_UNITS * tt["params"]["iref"]
    shortest = design.shortest
    pair = design.device(design.width_for(slave_current / 2, shortest, LATCH_PAIR_GM_ID), shortest)
    clock = design.device(design.width_for(slave_current, shortest, CLOCK_PAIR_GM_ID), shortest)
    output_cap = (WIRE_CAP + design.cgg(IDC, m34["w"], shortest)
                  + (1 + 2 * DRAIN_FRACTION) * design.cgg(slave_current / 2, pair["w"], shortest))
    wanted = BIT_SWING_RATIO * switch_steering
    load = design.resistor(min(wanted / slave_current, OUTPUT_TAU_FRACTION * period / output_cap))
    return {"pair": pair, "clock": clock, "load": load, "output_cap": output_cap, "wanted": wanted,
            "swing": slave_current * design.resistance(load),
            "t_cq": math.log(2) * design.resistance(load) * output_cap}


def delay_buffer(design, cut, m12, amplitude, common_ss, t_cq):
    """Two linear degenerated stages: gain for the CLKD amplitude, poles for the delay."""
    tt, ss = design.corners["tt"], design.corners["ss"]
    fs, iref = tt["params"]["fs"], tt["params"]["iref"]
    shortest = design.shortest
    half = BUFFER_HALF_UNITS * iref
    clock_peak = 2 * tt["params"]["vclk_amp"]

    # each pole takes half of the phase that puts the envelope minimum on the bit edge
    t_buf = (t_cq - model.envelope_minimum(0.0, fs, WIRING_SIGN)) % (1 / fs)
    pole_phase = buffer_pole_phase(t_buf, fs)
    magnitude = math.cos(math.radians(pole_phase))

    pair = design.device(design.width_for(half, shortest, BUFFER_PAIR_GM_ID), shortest)
    gm = BUFFER_PAIR_GM_ID * half

    # stage 1, linear for the clock
    first_load = design.resistor(BUFFER_FIRST_DROP / half)
    pair_overdrive = design.vgs(2 * half, pair["w"], shortest) - design.vth(2 * half, pair["w"], shortest)
    first_degeneration = design.resistor((clock_peak / BUFFER_LINEAR_FRACTION - pair_overdrive) / half)
    first_gain = design.resistance(first_load) / (design.resistance(first_degeneration) / 2 + 1 / gm)

    # stage 2, its load drop sets the CLKD common mode at ss
    second_load = design.resistor((ss["vdd"] - common_ss) / half, "ss")
    second_ohms = design.resistance(second_load)
    second_input = clock_peak * first_gain * magnitude
    wanted = amplitude / (second_input * magnitude)
    second_degeneration = second_stage_degeneration(design, second_ohms, wanted, gm)
    second_gain = second_ohms / (design.resistance(second_degeneration) / 2 + 1 / gm)
    clkd = clock_peak * first_gain * second_gain * magnitude ** 2
    second_steering = pair_overdrive + half * design.resistance(second_degeneration)
    cut.note(f"buffer gains {first_gain:.2f} and {second_gain:.2f}, poles at {pole_phase:.1f} deg each: CLKD "
             f"{clkd:.3f} V differential peak against {amplitude:.3f} V; stage 2 takes {second_input * magnitude:.3f} V "
             f"against its {second_steering:.3f} V steering voltage")

    # node capacitors: what the pole needs less what the node already has
    stages = []
    loads = ((first_load, first_degeneration, pair), (second_load, second_degeneration, m12))
    for index, (load, degeneration, next_gate) in enumerate(loads):
        ohms = design.resistance(load)
        gate_current = half if index == 0 else IDC
        needed, present = node_capacitance(design, ohms, pole_phase, next_gate, gate_current, pair)
        extra = needed - present
        stage = {"half_units": BUFFER_HALF_UNITS, "pair": dict(pair), "load": load, "degeneration": degeneration}
        if extra > 0:
            cap_length = 1.0
            cap_width = design.snap(max(extra / design.cap_per_area(cap_length) / cap_length,
                                        design.kit["sweep"]["finger_um"]))
            stage["cap"] = {"w": cap_width, "l": cap_length, "nf": 1}
        cut.note(f"stage {index + 1}: load {ohms:.0f} ohm, node needs {needed * 1e15:.1f} fF, "
                 f"has {present * 1e15:.1f} fF")
        cut.check(extra > -0.1 * needed, f"buffer stage {index + 1} already carries {present * 1e15:.2f} fF, "
                  f"{100 * (present / needed - 1):.2f} % more than the {needed * 1e15:.2f} fF of its pole, "
                  f"where less than 10 % more is allowed")
        stages.append(stage)
    return stages, t_buf


def buffer_pole_phase(t_buf, fs):
    """Phase of each of the buffer's two poles for a delay, refused outside 0 to 85 deg."""
    pole_phase = 360 * fs * t_buf / 2
    if not 0 < pole_phase < 85:
        raise BotsineError(f"two poles cannot give the {2 * pole_phase:.2f} deg that t_buf needs, since each "
                           f"must stay between 0 and 85 deg")
    return pole_phase


def second_stage_degeneration(design, ohms, wanted, gm):
    """Degeneration of the buffer's stage 2 for a gain, refused below the kit's least resistor."""
    degeneration_ohms = 2 * (ohms / wanted - 1 / gm)
    least = design.least_resistance()
    if degeneration_ohms < least:
        raise BotsineError(f"stage 2 needs a gain of {wanted:.2f}, for which its degeneration would be "
                           f"{degeneration_ohms:.2f} ohm, below the {least:.2f} ohm of the shortest, widest resistor")
    return design.resistor(degeneration_ohms)


def node_capacitance(design, ohms, pole_phase, next_gate, gate_current, pair):
    """Capacitance that a buffer node needs for its pole, and what the next gate and the pair's drains put on it."""
    fs = design.corners["tt"]["params"]["fs"]
    half = BUFFER_HALF_UNITS * design.corners["tt"]["params"]["iref"]
    needed = math.tan(math.radians(pole_phase)) / (2 * math.pi * fs * ohms)
    present = (design.cgg(gate_current, next_gate["w"], next_gate["l"])
               + DRAIN_FRACTION * design.cgg(half, pair["w"], design.shortest))
    return needed, present


def predict(kit_name, sizes, corner_name="tt", tables=None):
    """Idc, the common-mode output current and the CLKD common mode of a sizing, from the tables."""
    design = Designer(kit_name, tables)
    corner = design.corners[corner_name]
    iref = corner["params"]["iref"]
    mixer = sizes["mixer"]
    unit = mixer["unit"]
    stage = sizes["buffer"]["stage"][-1]

    # CLKD common mode from the last buffer stage's load drop
    buffer_half = model.mirror_current(iref, stage["half_units"], 0.0, 0.0, 0.0)
    load = design.resistance(stage["load"], corner_name)
    common = corner["vdd"] - buffer_half * load

    # tail current with the mirror's output conductance
    diode_vgs = design.vgs(iref, unit["w"], unit["l"], corner_name)
    nominal = iref * mixer["half_units"]
    m12 = mixer["m12"]
    tail_vds = common - design.vgs(nominal, m12["w"], m12["l"], corner_name)
    slope = design.gds_id(iref, unit["w"], unit["l"], corner_name)
    idc = model.mirror_current(iref, mixer["half_units"], slope, tail_vds, diode_vgs)

    # common mode of the outputs, from equations (2) and (3)
    common_mode = sympy.simplify(model.currents()["cm"])
    cm = float(common_mode.subs({model.idc: idc}))
    delays = estimate_delays(design, sizes, corner_name)
    return {"idc_ua": idc * 1e6, "cm_ua": cm * 1e6, "clkd_common_v": common, "tail_vds_v": tail_vds,
            "diode_vgs_v": diode_vgs, "t_cq_ps": delays["t_cq"] * 1e12, "t_buf_ps": delays["t_buf"] * 1e12,
            "phase_deg": delays["phase_deg"]}


def estimate_delays(design, sizes, corner_name="tt"):
    """t_cq of the latch's slave and t_buf of the buffer's poles, for a sizing."""
    corner = design.corners[corner_name]
    fs, iref = corner["params"]["fs"], corner["params"]["iref"]
    mixer, latch, stages = sizes["mixer"], sizes["latch"], sizes["buffer"]["stage"]
    idc = mixer["idc_ua"] * 1e-6
    slave_half = latch["slave_units"] * iref / 2

    # slave output: wire, M3 and the slave's own devices
    m34, pair = mixer["m34"], latch["slave_pair"]
    output_cap = (WIRE_CAP + design.cgg(idc, m34["w"], m34["l"], corner_name)
                  + (1 + 2 * DRAIN_FRACTION) * design.cgg(slave_half, pair["w"], pair["l"], corner_name))
    t_cq = math.log(2) * design.resistance(latch["slave_load"], corner_name) * output_cap

    # buffer: one pole a stage, on its load and node capacitance
    phases = []
    for index, stage in enumerate(stages):
        half = stage["half_units"] * iref
        following = stages[index + 1]["pair"] if index + 1 < len(stages) else mixer["m12"]
        following_current = stages[index + 1]["half_units"] * iref if index + 1 < len(stages) else idc
        node = (design.cgg(following_current, following["w"], following["l"], corner_name)
                + DRAIN_FRACTION * design.cgg(half, stage["pair"]["w"], stage["pair"]["l"], corner_name))
        if "cap" in stage:
            cap = stage["cap"]
            node += design.cap_per_area(cap["l"], corner_name) * cap["w"] * cap["l"]
        phases.append(model.pole_phase_deg(fs, design.resistance(stage["load"], corner_name), node))
    t_buf = sum(phases) / 360 / fs
    return {"t_cq": t_cq, "t_buf": t_buf, "pole_phases_deg": phases,
            "phase_deg": model.envelope_phase_deg(t_buf, t_cq, fs, WIRING_SIGN)}


def to_toml(sizes, header):
    """The sizes file text, in the layout of sizes/sky130.toml."""
    lines = [f"# {line}" if line else "#" for line in header] + [""]

    def value(item):
        if isinstance(item, dict):
            return "{ " + ", ".join(f"{key} = {value(inner)}" for key, inner in item.items()) + " }"
        if isinstance(item, float):
            return f"{item:.6g}" if abs(item - round(item)) > 1e-9 else f"{item:.1f}"
        return str(item)

    for section, content in sizes.items():
        lines.append(f"[{section}]")
        tables = []
        for key, item in content.items():
            if isinstance(item, list):
                tables.append((key, item))
            else:
                lines.append(f"{key} = {value(item)}")
        lines.append("")
        for key, items in tables:
            for item in items:
                lines.append(f"[[{section}.{key}]]")
                lines += [f"{inner} = {value(entry)}" for inner, entry in item.items()]
                lines.append("")
    return "\n".join(lines).rstrip() + "\n"
