"""Mixer bench measurements."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from . import BotsineError
from .trim import FULL_SCALE as TRIM_FULL_SCALE

POINTS_PER_PERIOD = 256
DELAY_STEPS = 200
SETTLE = 8
# A fitted delay just under one period labels each received bit with the next edge, hence -1.
LATENCIES = (-1, 0, 1, 2, 3)
SPACING_TOLERANCE = 0.1
HARMONICS = 3
# A relative error e in the samples can move the envelope fit by up to cond x e of its size. The shape bench
# sets RELTOL to 2e-3, and past a condition number of 500 the fitted terms can be all error. Whole periods
# give sqrt 2, because the columns are then orthogonal with norms sqrt N and sqrt(N / 2).
CONDITION_LIMIT = 500
CROSSING_LEVEL = 0.25
STEER_LEVEL = 0.8

WINDOW_FILE = "shape_window.dat"
WINDOW_FIELDS = ("settle", "periods")

BENCHES = {
    "shape": (("time", "i_outp", "i_outn", "v_bit", "v_clk", "v_in"), 64),
    "ripple": (("time", "i_outp", "i_outn", "v_clk"), 32),
    "supply": (("time", "i_outp", "i_outn", "v_clk", "i_vdd"), 16),
}


# read wrdata files

def read_waveforms(path, columns):
    """Read the named columns of an ngspice wrdata file into float arrays."""
    path = Path(path)
    if not path.is_file():
        raise BotsineError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BotsineError(f"{path} cannot be read: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise BotsineError(f"{path} is empty")
    names = [name.lower() for name in numbered[0][1]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise BotsineError(f"{path} has no column {', '.join(missing)} (it has {' '.join(names)})")
    rows = numbered[1:]
    if not rows:
        raise BotsineError(f"{path} holds column names but no data")

    # parse rows
    data = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise BotsineError(
                f"{path} line {number} has {len(fields)} fields where the header names {len(names)}")
        for column, field in enumerate(fields):
            try:
                data[row, column] = float(field)
            except ValueError:
                raise BotsineError(f"{path} line {number} field {column + 1} ({field!r}) is not a number") from None

    # reject NaN and infinity
    waveforms = {}
    for name in columns:
        values = data[:, names.index(name)]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise BotsineError(f"{path} column {name} holds {values[bad[0]]} on line {rows[bad[0]][0]}")
        waveforms[name] = values
    steps = np.flatnonzero(np.diff(waveforms["time"]) <= 0)
    if steps.size:
        raise BotsineError(f"{path} time does not increase at line {rows[steps[0] + 1][0]}")
    return waveforms


def read_window(path):
    """Settle and measured periods that the shape deck recorded for the run it made."""
    path = Path(path)
    if not path.is_file():
        raise BotsineError(f"{path} is missing, so the window that the deck ran is unknown")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BotsineError(f"{path} cannot be read: {error}") from None
    if len(lines) != 2 or [name.lower() for name in lines[0]] != list(WINDOW_FIELDS) or len(lines[1]) != 2:
        raise BotsineError(f"{path} must hold the line '{' '.join(WINDOW_FIELDS)}' and one line of their two values")

    # parse the counts
    counts = []
    for name, text in zip(WINDOW_FIELDS, lines[1]):
        try:
            counts.append(int(text))
        except ValueError:
            raise BotsineError(f"{path}: {name} = {text!r} is not a whole number") from None
    settle, periods = counts
    if settle < 0 or periods < 1:
        raise BotsineError(f"{path}: settle must be 0 or more and periods 1 or more (got {settle} and {periods})")
    return settle, periods


# find the window

def rising_crossings(time, signal):
    """Rising zero crossings of a sampled signal, by linear interpolation."""
    index = np.flatnonzero((signal[:-1] <= 0) & (signal[1:] > 0))
    start, stop = time[index], time[index + 1]
    low, high = signal[index], signal[index + 1]
    return start - low * (stop - start) / (high - low)


def zero_crossings(time, signal):
    """Zero crossings in either direction, by linear interpolation."""
    positive = signal >= 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    start, stop = time[index], time[index + 1]
    low, high = signal[index], signal[index + 1]
    return start - low * (stop - start) / (high - low)


def bit_signs(values):
    return np.where(np.asarray(values) >= 0, 1, -1)


@dataclass
class Window:
    """Measured window on the sampling grid of the clock."""

    fs: float
    settle: int
    periods: int
    crossings: np.ndarray

    @property
    def period(self):
        return 1.0 / self.fs

    @property
    def start(self):
        return self.crossings[self.settle]

    @property
    def stop(self):
        return self.start + self.periods * self.period

    def grid(self, closed=False):
        """Uniform grid over the window, POINTS_PER_PERIOD points a period."""
        count = self.periods * POINTS_PER_PERIOD + (1 if closed else 0)
        return self.start + np.arange(count) * (self.period / POINTS_PER_PERIOD)

    def edge_times(self, index):
        """Sampling edge times by crossing index, extended by whole periods past the measured crossings."""
        index = np.asarray(index)
        known = np.clip(index, 0, self.crossings.size - 1)
        return self.crossings[known] + (index - known) * self.period


def find_window(time, clock, fs, settle, periods):
    if not (math.isfinite(fs) and fs > 0):
        raise BotsineError(f"fs = {fs} Hz is not a positive frequency")
    if settle < 0 or periods < 1:
        raise BotsineError(f"settle must be 0 or more and periods 1 or more (got {settle} and {periods})")

    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise BotsineError("time must hold two or more increasing samples")
    crossings = rising_crossings(time, clock)
    crossings = crossings[crossings >= 0]
    needed = f"{settle} + {periods} periods of {1e9 / fs:.4g} ns"
    if crossings.size <= settle:
        raise BotsineError(f"file is shorter than {needed}: v_clk has {crossings.size} rising crossings")
    window = Window(fs, settle, periods, crossings)
    if time[-1] < window.stop - 1e-3 * window.period:
        raise BotsineError(f"file is shorter than {needed}: it ends at {time[-1] * 1e9:.4g} ns, "
                           f"the window ends at {window.stop * 1e9:.4g} ns")

    # check the clock against fs
    spacing = np.diff(crossings[crossings <= window.stop + 0.5 * window.period]) * fs
    wrong = np.flatnonzero(np.abs(spacing - 1) > SPACING_TOLERANCE)
    if wrong.size:
        raise BotsineError(f"v_clk rising crossings {wrong[0]} and {wrong[0] + 1} are "
                           f"{spacing[wrong[0]] / fs * 1e9:.4g} ns apart, fs = {fs:.6g} Hz "
                           f"expects {1e9 / fs:.4g} ns")
    return window


def resample(window, time, values, closed=False):
    return np.interp(window.grid(closed), time, values)


def wrap(offset, period):
    """Offsets folded into [-period/2, period/2)."""
    return (np.asarray(offset) + 0.5 * period) % period - 0.5 * period


def clock_phase(window, times):
    """Time of each instant after the last rising crossing of v_clk, in [0, Ts)."""
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(window.crossings, times, side="right") - 1
    return np.clip((times - window.edge_times(index)) % window.period, 0.0, np.nextafter(window.period, 0))


def mean_phase(phases, period):
    """Mean of phases modulo one period, taken about the first so that a spread across Ts does not split it."""
    phases = np.asarray(phases, dtype=float)
    reference = phases[0]
    mean = (reference + float(np.mean(wrap(phases - reference, period)))) % period
    return float(min(mean, np.nextafter(period, 0)))


def mean_current(window, time, i_outp, i_outn):
    common = 0.5 * (resample(window, time, i_outp) + resample(window, time, i_outn))
    idc = float(np.mean(common))
    if not idc > 0:
        raise BotsineError(f"the common-mode output current averages {idc * 1e6:.4g} uA, it must be positive")
    return idc, common


# fit the reference

def shifted_bits(window, grid, time, v_bit, delay):
    """The received bit at each grid instant, read from v_bit in the middle of its period shifted by delay."""
    index = np.arange(window.settle - 2, window.settle + window.periods + 2)
    starts = window.edge_times(index) + delay
    bits = bit_signs(np.interp(starts + 0.5 * window.period, time, v_bit))
    slot = np.clip(np.searchsorted(starts, grid, side="right") - 1, 0, index.size - 1)
    return bits[slot]


def reference_current(window, grid, time, v_bit, idc, delay):
    """Ideal mixer current for one delay, with each bit read from v_bit in the middle of its shifted period."""
    envelope = idc * (1 + np.sin(2 * np.pi * window.fs * (grid - delay) - np.pi / 2))
    return envelope * shifted_bits(window, grid, time, v_bit, delay)


def fit_delay(window, grid, idiff, time, v_bit, idc):
    """Least-squares delay of the reference in [0, Ts)."""
    period = window.period

    def cost(delay):
        return float(np.mean((idiff - reference_current(window, grid, time, v_bit, idc, delay)) ** 2))

    # scan one period
    step = period / DELAY_STEPS
    candidates = np.arange(DELAY_STEPS) * step
    costs = np.array([cost(delay) for delay in candidates])
    best = candidates[int(np.argmin(costs))]

    # Refine next to the best step, including the far end of the range when the best step is zero, because
    # the cost is periodic in the delay and its minimum can sit just under Ts.
    bounds = [(max(0.0, best - step), min(period, best + step))]
    if best - step < 0:
        bounds.append((period - step, period))
    delay, lowest = best, costs.min()
    for low, high in bounds:
        result = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 1e-6 * period})
        if result.fun < lowest:
            delay, lowest = result.x, result.fun
    return float(min(max(delay, 0.0), np.nextafter(period, 0)))


# measure the shape bench

def envelope_basis(fs, time):
    """Columns of a constant and of sin and cos of harmonics 1 to HARMONICS, at 2π·fs·time."""
    angle = 2 * np.pi * fs * time
    columns = [np.ones_like(angle)]
    for order in range(1, HARMONICS + 1):
        columns += [np.sin(order * angle), np.cos(order * angle)]
    return np.column_stack(columns)


def envelope_fit(fs, time, magnitude):
    """Least-squares constant and harmonics 1 to HARMONICS of an envelope, the harmonics as (sin, cos) pairs."""
    # reject NaN and infinity
    for name, values in (("time", time), ("magnitude", magnitude)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise BotsineError(f"the envelope fit's {name} holds {values[bad[0]]} at sample {bad[0]} of "
                               f"{values.size}, so the depth and harmonics cannot be fitted")

    # solve
    matrix = envelope_basis(fs, time)
    solution, _, rank, singular = np.linalg.lstsq(matrix, magnitude, rcond=None)
    if rank < matrix.shape[1] or not np.all(np.isfinite(solution)):
        raise BotsineError(f"the envelope fit over {time.size} samples is singular, "
                           f"so the depth and harmonics cannot be fitted")

    # refuse samples that cover too little of a period
    condition = singular[0] / singular[-1]
    if not condition <= CONDITION_LIMIT:
        raise BotsineError(f"the envelope fit over {time.size} samples has a condition number of "
                           f"{condition:.3g}, above {CONDITION_LIMIT:g}, so the depth and harmonics "
                           f"cannot be fitted")
    return solution[0], [(solution[2 * order - 1], solution[2 * order]) for order in range(1, HARMONICS + 1)]


def fourier_component(window, values, order=1):
    """Complex amplitude of one harmonic of fs in values sampled on the window's grid."""
    angle = 2 * np.pi * order * window.fs * window.grid()
    return 2 / values.size * complex(np.sum(values * np.exp(-1j * angle)))


def pulse_minimum(time, current, start, period, bit):
    """Envelope minimum after one steady pulse, midway between its 25 % crossings.

    The rising crossing is moved on by one period, so the midpoint falls between this pulse and the next.
    """
    signed = bit * current
    inside = np.flatnonzero((time >= start) & (time < start + period))
    where = f"the {bit:+d} pulse from {start * 1e9:.4g} ns"
    if not inside.size:
        raise BotsineError(f"{where} holds no sample")
    peak = inside[int(np.argmax(signed[inside]))]
    if not signed[peak] > 0:
        raise BotsineError(f"{where} never takes the sign of its bit, so its minimum cannot be located")

    # find the crossings within a period of the peak
    low, high = np.searchsorted(time, [time[peak] - period, time[peak] + period])
    span = time[low:high + 1]
    excess = signed[low:high + 1] - CROSSING_LEVEL * signed[peak]
    rising = rising_crossings(span, excess)
    falling = rising_crossings(span, -excess)
    rising = rising[rising < time[peak]]
    falling = falling[falling > time[peak]]
    if not rising.size or not falling.size:
        side = "before" if not rising.size else "after"
        raise BotsineError(f"{where} does not cross 25 % of its peak {side} the peak, "
                           f"so its minimum cannot be located")
    return 0.5 * (falling[0] + rising[-1] + period)


def steer_time(window, time, v_bit):
    """Longest interval during which |v_bit| stays below STEER_LEVEL of its settled swing."""
    # Take the median of |v_bit| over the window as the settled swing, because the transitions fill only a
    # small part of each period and a few overshoots cannot move it.
    swing = float(np.median(np.abs(resample(window, time, v_bit))))
    if not swing > 0:
        raise BotsineError("v_bit has no swing in the window, so steer_deg cannot be measured")

    # find the entries and exits within a period of the window
    low, high = np.searchsorted(time, [window.start - window.period, window.stop + window.period])
    span = time[low:high + 1]
    excess = np.abs(v_bit[low:high + 1]) - STEER_LEVEL * swing
    below = excess < 0
    index = np.flatnonzero(below[1:] != below[:-1])
    crossings = span[index] - excess[index] * (span[index + 1] - span[index]) / (excess[index + 1] - excess[index])
    entries = crossings[below[index + 1]]
    exits = crossings[below[index]]

    # drop intervals cut by the span outside the window
    if below[0]:
        if not (exits.size and exits[0] <= window.start):
            raise BotsineError("v_bit is below 80 % of its swing from before the window, "
                               "so steer_deg cannot be decided")
        exits = exits[1:]
    if below[-1]:
        if not (entries.size and entries[-1] >= window.stop):
            raise BotsineError("v_bit is below 80 % of its swing past the window, so steer_deg cannot be decided")
        entries = entries[:-1]

    overlap = (exits > window.start) & (entries < window.stop)
    if not overlap.any():
        raise BotsineError("v_bit never falls below 80 % of its swing in the window")
    return float(np.max(exits[overlap] - entries[overlap]))


def decision_errors(received, applied):
    """Fewest disagreements over the latencies, and that latency.

    applied holds one bit per sampling edge, from max(LATENCIES) edges before the edge of received[0]
    to -min(LATENCIES) edges after the edge of received[-1].
    """
    received = np.asarray(received)
    applied = np.asarray(applied)
    span = max(LATENCIES) - min(LATENCIES)
    if applied.size != received.size + span:
        raise BotsineError(f"{received.size} received bits need {received.size + span} applied bits, "
                           f"got {applied.size}")
    lead = max(LATENCIES)
    counts = {latency: int(np.sum(received != applied[lead - latency:lead - latency + received.size]))
              for latency in LATENCIES}
    latency = min(LATENCIES, key=lambda value: (counts[value], abs(value), value < 0))
    return counts[latency], latency


@dataclass
class ShapeResult:
    idc: float
    delay: float
    phase: float
    latency: int
    steady_periods: int
    figures: dict
    # degrees after the rising clock crossing: fitted, located, located_plus and located_minus
    minima: dict
    window: Window


def analyse_shape(time, i_outp, i_outn, v_bit, v_clk, v_in, fs, settle=SETTLE, periods=BENCHES["shape"][1]):
    """Fit the reference and the envelope to a shape bench and return its figures."""
    for name, values in zip(BENCHES["shape"][0], (time, i_outp, i_outn, v_bit, v_clk, v_in)):
        if not np.all(np.isfinite(values)):
            raise BotsineError(f"{name} holds NaN or infinity")
    if settle < max(LATENCIES):
        raise BotsineError(f"shape needs a settle of at least {max(LATENCIES)} periods for the latency search")
    window = find_window(time, v_clk, fs, settle, periods)
    period = window.period
    grid = window.grid()
    idc, _ = mean_current(window, time, i_outp, i_outn)
    idiff = resample(window, time, i_outp) - resample(window, time, i_outn)

    # fit the reference delay
    delay = fit_delay(window, grid, idiff, time, v_bit, idc)
    error = idiff - reference_current(window, grid, time, v_bit, idc, delay)
    rms_error = math.sqrt(float(np.mean(error ** 2))) / (2 * idc) * 100

    # classify the shifted bit periods
    index = np.arange(settle - 1, settle + periods + 1)
    starts = window.edge_times(index) + delay
    stops = window.edge_times(index + 1) + delay
    received = bit_signs(np.interp(starts + 0.5 * period, time, v_bit))
    margin = 1e-6 * period
    inside = (starts >= window.start - margin) & (stops <= window.stop + margin)
    steady = inside.copy()
    steady[1:-1] &= (received[1:-1] == received[:-2]) & (received[1:-1] == received[2:])
    if not steady.any():
        raise BotsineError("no bit period in the window has the same bit as both neighbours, "
                           "so the envelope phase cannot be fitted")

    # fit the envelope on steady periods
    slot = np.clip(np.searchsorted(starts, grid, side="right") - 1, 0, index.size - 1)
    chosen = steady[slot]
    _, harmonics = envelope_fit(fs, grid[chosen], np.abs(idiff[chosen]))
    amplitudes = [math.hypot(sine, cosine) for sine, cosine in harmonics]
    if not amplitudes[0] > 1e-6 * idc:
        raise BotsineError("|I_diff| has no component at fs over the steady periods, "
                           "so the depth, harmonics and envelope phase cannot be fitted")
    phase = math.atan2(harmonics[0][1], harmonics[0][0])
    first_minimum = ((-np.pi / 2 - phase) / (2 * np.pi * fs)) % period
    count = math.ceil((window.start - margin - first_minimum) / period)
    minima = first_minimum + np.arange(count, count + periods + 2) * period
    minima = minima[(minima >= window.start - margin) & (minima <= window.stop + margin)]
    fitted = mean_phase(clock_phase(window, minima), period)

    # find the transitions
    transitions = zero_crossings(time, v_bit)
    transitions = transitions[(transitions >= window.start) & (transitions < window.stop)]
    if not transitions.size:
        raise BotsineError("v_bit has no transition in the window")

    # locate the minima of each polarity
    difference = i_outp - i_outn
    located_by_bit = {}
    for bit in (1, -1):
        chosen_periods = steady & (received == bit)
        if not chosen_periods.any():
            raise BotsineError(f"no steady {bit:+d} period in the window, so the envelope minimum "
                               f"cannot be located over both polarities")
        times = [pulse_minimum(time, difference, start, period, bit) for start in starts[chosen_periods]]
        located_by_bit[bit] = mean_phase(clock_phase(window, times), period)

    # Average the two polarities, because a split error in the right pair moves their minima in opposite
    # directions.
    located = mean_phase([located_by_bit[1], located_by_bit[-1]], period)

    # phase error of every transition
    transition_phases = clock_phase(window, transitions)
    gaps = np.maximum(np.abs(wrap(transition_phases - fitted, period)),
                      np.abs(wrap(transition_phases - located, period)))
    phase_error = float(np.max(gaps)) * 360 * fs

    # pulse areas between envelope minima
    closed = window.grid(closed=True)
    current = resample(window, time, i_outp, True) - resample(window, time, i_outn, True)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(closed))))
    areas = np.diff(np.interp(minima, closed, charge))
    pulse_bits = bit_signs(np.interp(0.5 * (minima[1:] + minima[:-1]), time, v_bit))
    if not (pulse_bits > 0).any() or not (pulse_bits < 0).any():
        raise BotsineError(f"the window holds {int(np.sum(pulse_bits > 0))} +1 pulses and "
                           f"{int(np.sum(pulse_bits < 0))} -1 pulses, the area mismatch needs both")
    positive = float(np.mean(areas[pulse_bits > 0]))
    negative = float(np.mean(-areas[pulse_bits < 0]))
    mismatch = (positive - negative) / (0.5 * (positive + negative)) * 100

    # align received bits with applied bits
    compared = index[inside]
    edges = np.arange(compared[0] - max(LATENCIES), compared[-1] - min(LATENCIES) + 1)
    applied = bit_signs(np.interp(window.edge_times(edges), time, v_in))
    errors, latency = decision_errors(received[inside], applied)

    figures = {
        "rms_error_pct": rms_error,
        "phase_error_deg": phase_error,
        "area_mismatch_pct": mismatch,
        "decision_errors": errors,
        "depth": amplitudes[0] / idc,
        "envelope_h2_pct": amplitudes[1] / amplitudes[0] * 100,
        "envelope_h3_pct": amplitudes[2] / amplitudes[0] * 100,
        "located_minimum_deg": located * 360 * fs % 360,
        "steer_deg": steer_time(window, time, v_bit) * 360 * fs,
    }
    minima_deg = {"fitted": fitted, "located": located,
                  "located_plus": located_by_bit[1], "located_minus": located_by_bit[-1]}
    minima_deg = {name: value * 360 * fs % 360 for name, value in minima_deg.items()}
    return ShapeResult(idc, delay, phase, latency, int(steady.sum()), figures, minima_deg, window)


def shape_figures(time, i_outp, i_outn, v_bit, v_clk, v_in, fs, settle=SETTLE, periods=BENCHES["shape"][1]):
    return analyse_shape(time, i_outp, i_outn, v_bit, v_clk, v_in, fs, settle, periods).figures


# measure ripple and supply

def ripple_figures(time, i_outp, i_outn, v_clk, fs, settle=SETTLE, periods=BENCHES["ripple"][1]):
    window = find_window(time, v_clk, fs, settle, periods)
    idc, common = mean_current(window, time, i_outp, i_outn)
    amplitude = abs(fourier_component(window, common))
    return {"cm_ripple_pct": amplitude / idc * 100, "idc_ua": idc * 1e6}


def supply_figures(time, i_outp, i_outn, v_clk, i_vdd, fs, settle=SETTLE, periods=BENCHES["supply"][1]):
    window = find_window(time, v_clk, fs, settle, periods)
    supply = -float(np.mean(resample(window, time, i_vdd)))
    outputs = float(np.mean(resample(window, time, i_outp) + resample(window, time, i_outn)))

    # The output holding sources hang from VDD, so a VDD current below the output current means they
    # are wired to another node and idd_ma would leave out the largest load.
    if supply < outputs:
        raise BotsineError(f"the output current is not drawn through VDD: -mean(i_vdd) is {supply * 1e3:.4g} mA, "
                           f"less than the {outputs * 1e3:.4g} mA that the outputs sink")
    return {"idd_ma": supply * 1e3}


# read the trim search's record

TRIM_RECORD = "trim.txt"
TRIM_NAMES = ("held_plus", "held_minus", "check_plus", "check_minus", "first_code", "trim_code", "unit_current")


def read_trim(path):
    """Values of the trim search's record, by name."""
    path = Path(path)
    if not path.is_file():
        raise BotsineError(f"{path} is missing: the shape deck's trim search wrote no record")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value):
            raise BotsineError(f"{path} line {number} is not 'name = number': {line.strip()!r}")
        values[name] = value
    missing = [name for name in TRIM_NAMES if name not in values]
    if missing:
        raise BotsineError(f"{path} gives no {' and no '.join(missing)}")
    return values


def held_split(plus, minus, label):
    """The static split as a share of the pulse-area figure, from two held-bit averages."""
    if not plus * minus < 0:
        raise BotsineError(f"the {label} averages {plus:.6g} A and {minus:.6g} A do not straddle zero, "
                           "so the search read no split")

    # I_diff is I1 + split with the bit held high and -I1 + split held low, and the split moves the area
    # figure by 2 split / I1. A latch whose outputs are swapped gives -I1 held high, and its split reads
    # the same, so that the phase row and not the search reports the fault.
    return 200 * (plus + minus) / abs(plus - minus)


def trim_code(value, name):
    if value != round(value) or abs(value) > TRIM_FULL_SCALE:
        raise BotsineError(f"{name} {value:g} is not a whole number from -{TRIM_FULL_SCALE} to {TRIM_FULL_SCALE}")
    return int(value)


def split_figures(record):
    """Untrimmed split, the residual at the first code, and the code the search set."""
    split = held_split(record["held_plus"], record["held_minus"], "held-bit")
    check = held_split(record["check_plus"], record["check_minus"], "checking pair's")
    first, final = trim_code(record["first_code"], "first_code"), trim_code(record["trim_code"], "trim_code")
    if not record["unit_current"] > 0:
        raise BotsineError(f"the search's step {record['unit_current']:g} A is not positive")
    if abs(final - first) > 1:
        raise BotsineError(f"the search moved the code from {first:+d} to {final:+d}, more than one step")
    if abs(final) == TRIM_FULL_SCALE:
        raise BotsineError(f"trim_code {final:+d} is at the end of the range, so the split "
                           f"({split:+.4g} % of the area figure) may lie beyond it")
    return {"split_pct": split, "trim_check_pct": check, "trim_code": final}


# run from the command line

def shape_window(path, settle, periods):
    """The window recorded beside a shape wrdata file, which must agree with any settle or periods asked."""
    recorded = read_window(Path(path).with_name(WINDOW_FILE))
    for name, asked, value in zip(WINDOW_FIELDS, (settle, periods), recorded):
        if asked is not None and asked != value:
            raise BotsineError(f"the deck recorded {name} = {value} in {WINDOW_FILE}, not the {asked} asked")
    return recorded


def measure(bench, path, fs, settle=None, periods=None, trim=True):
    """Figures of one bench from its wrdata file, and a one-line note for the log.

    The shape bench's window is read from the deck's own record, the others take SETTLE and their default
    periods unless told. A shape run also reads the trim search's record beside the file, unless trim is
    false (a deck whose code was fixed in place of the search).
    """
    columns, default_periods = BENCHES[bench]
    if bench == "shape":
        settle, periods = shape_window(path, settle, periods)
    settle = SETTLE if settle is None else settle
    periods = default_periods if periods is None else periods
    waves = read_waveforms(path, columns)
    arrays = [waves[name] for name in columns]
    if bench == "shape":
        result = analyse_shape(*arrays, fs, settle, periods)
        note = (f"shape: {periods} periods after {settle} settling periods, "
                f"tau {result.delay * 1e12:.4g} ps, latency {result.latency} periods, "
                f"{result.steady_periods} steady periods for the envelope fit, envelope minimum "
                f"{result.minima['fitted']:.4g} deg fitted and {result.minima['located']:.4g} deg located")
        figures = dict(result.figures)
        if trim:
            figures.update(split_figures(read_trim(Path(path).parent / TRIM_RECORD)))
        return figures, note
    if bench == "ripple":
        return ripple_figures(*arrays, fs, settle, periods), f"ripple: {periods} periods after {settle} settling periods"
    return supply_figures(*arrays, fs, settle, periods), f"supply: {periods} periods after {settle} settling periods"


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {value:.6g}"


class _Parser(argparse.ArgumentParser):
    # Raise instead of printing the usage text, so a bad option also ends in one line on stderr.
    def error(self, message):
        raise BotsineError(message)


def sampling_rate(option):
    if option is not None:
        return option
    text = os.environ.get("SIGNOFF_FS", "").strip()
    if not text:
        raise BotsineError("no sampling rate: give --fs or set SIGNOFF_FS")
    try:
        return float(text)
    except ValueError:
        raise BotsineError(f"SIGNOFF_FS = {text!r} is not a frequency in Hz") from None


def decision_mode(option):
    """Exact in a run without mismatch, where any decision error is a latch fault; counted otherwise."""
    if option is not None:
        return option
    seed = os.environ.get("SIGNOFF_SEED")
    return "exact" if seed is not None and not seed.strip() else "count"


def gate_decisions(figures, mode):
    """Keep only decision_errors when an exact run decided a bit wrong, so that every shape row fails."""
    errors = figures.get("decision_errors", 0)
    if mode != "exact" or not errors:
        return figures, None
    return ({"decision_errors": errors},
            f"botsine.measure: {errors} decision errors in a run without mismatch; the latch holds, drops or "
            f"inverts decisions, so the shape figures are withheld")


def main(argv=None):
    parser = _Parser(prog="python3 -m botsine.measure", description="Measure one mixer bench from its wrdata file.")
    parser.add_argument("bench", choices=tuple(BENCHES))
    parser.add_argument("--dir", help="folder holding BENCH.dat (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--fs", type=float, help="sampling rate in Hz (default $SIGNOFF_FS)")
    parser.add_argument("--settle", type=int,
                        help=f"periods skipped before the window (default {SETTLE}, and for shape the deck's record)")
    parser.add_argument("--periods", type=int,
                        help=f"periods in the window (default depends on the bench, and for shape the deck's "
                             f"record in {WINDOW_FILE}, which any value given must equal)")
    parser.add_argument("--decisions", choices=("exact", "count"),
                        help="exact withholds the shape figures on any decision error (default: exact where "
                             "$SIGNOFF_SEED is set and empty, a run without mismatch)")
    try:
        args = parser.parse_args(argv)
        fs = sampling_rate(args.fs)
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
        figures, note = measure(args.bench, folder / f"{args.bench}.dat", fs, args.settle, args.periods)
        figures, withheld = gate_decisions(figures, decision_mode(args.decisions))
    except BotsineError as error:
        print(f"botsine.measure: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except Exception as error:
        # Keep a crash to one line on stderr as well, so the signoff log still shows which bench broke.
        print(f"botsine.measure: crashed with {type(error).__name__}: {' '.join(str(error).split())}",
              file=sys.stderr)
        return 1

    print(note, file=sys.stderr)
    if withheld:
        print(withheld, file=sys.stderr)
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
