"""Synthetic mixer waveforms with known figures."""

import numpy as np

# An ideal mixer at 1 GHz whose figures follow by hand: Idc 150 uA, the envelope
# minimum 0.23 periods after each sampling edge, 2 % ripple of Idc at fs.
FS = 1e9
TS = 1 / FS
IDC = 150e-6
TAU = 0.23 * TS
V_BIT = 0.9
EDGE = TS / 20
AUX = 2.75e-3
SETTLE = 8
PERIODS = 32
POINTS = 300


def seconds(angle):
    return angle / (360 * FS)


def applied_bits(count, seed=7):
    return np.random.default_rng(seed).choice([-1, 1], size=count)


def lean_phase(angle, lean):
    """Envelope phase bent so that the peak comes lean radians early and the minimum stays put."""
    angle = angle % (2 * np.pi)
    rise = np.pi - lean
    return np.where(angle < rise, angle * np.pi / rise, np.pi + (angle - rise) * np.pi / (np.pi + lean))


def bench(periods=PERIODS, bits=None, skew=0.0, skews=None, latency=0, flip=None, swap=False,
          scale_plus=1.0, scale_minus=1.0, ripple=0.02, error=0.0, aux=AUX, with_outputs=True, tau=TAU,
          depth=1.0, h2=0.0, h2_phase=0.0, h3=0.0, h3_phase=0.0, h4=0.0, lean=0.0, split=0.0, split_lag=0.0,
          edge=EDGE, edges=None, lift=0.0, h1_lag=0.0, offset=0.0):
    """Waveforms of an ideal mixer with planted faults, on a jittered time step.

    depth is the modulation depth of I1, and h2, h3 and h4 are harmonics of I1 relative to its fundamental,
    h4 odd about the minimum. lift raises I1 by that fraction of Idc, and h1_lag (s) delays the fundamental
    of I1 alone. offset adds that fraction of Idc to the output difference whatever the bit.
    lean (s) brings the pulse peak forward while the minimum stays at tau. split adds split x I2 to the
    output difference, with I2 lagging the complement of I1 by split_lag (s). edge is the v_bit ramp
    width, and edges sets it per transition.
    """
    count = SETTLE + periods + 4
    bits = applied_bits(count) if bits is None else np.asarray(bits)

    # jitter the time step
    rng = np.random.default_rng(11)
    size = count * POINTS
    time = np.linspace(0, count * TS, size + 1)
    time[1:-1] += rng.uniform(-0.3, 0.3, size - 1) * (TS / POINTS)

    # hold each applied bit from half a period before its edge
    slot = np.clip(np.floor(time * FS + 0.5).astype(int), 0, count - 1)
    v_in = 0.1 * bits[slot]

    # derive the received bits
    received = np.concatenate((np.full(latency, bits[0]), bits[:count - latency]))
    if flip is not None:
        received[flip] = -received[flip]
    if swap:
        received = -received

    # ramp v_bit across each transition
    offsets = np.full(count, skew) if skews is None else np.asarray(skews)
    widths = np.full(count, edge) if edges is None else np.asarray(edges)
    v_bit = np.full(time.size, V_BIT * received[0], dtype=float)
    for k in range(1, count):
        if received[k] != received[k - 1]:
            ramp = np.clip((time - (k * TS + tau + offsets[k])) / widths[k] + 0.5, 0, 1)
            v_bit += V_BIT * (received[k] - received[k - 1]) * ramp

    # shape I1
    angle = 2 * np.pi * FS * (time - tau)
    bent = lean_phase(angle, 2 * np.pi * FS * lean) if lean else angle
    envelope = 1 + lift - depth * np.cos(bent - 2 * np.pi * FS * h1_lag)
    envelope += depth * (h2 * np.cos(2 * angle + h2_phase) + h3 * np.cos(3 * angle + h3_phase))
    envelope += depth * h4 * np.sin(4 * angle)

    # mix the envelope with v_bit
    idiff = IDC * envelope * v_bit / V_BIT
    idiff *= np.where(v_bit > 0, scale_plus, scale_minus)
    idiff += error * np.sin(2 * np.pi * 2.5 * FS * time) + offset * IDC
    idiff += split * IDC * (1 + depth * np.cos(angle - 2 * np.pi * FS * split_lag))
    icm = IDC * (1 + ripple * np.sin(2 * np.pi * FS * time + 0.4) + 0.03 * np.sin(4 * np.pi * FS * time))
    i_outp = icm + idiff / 2
    i_outn = icm - idiff / 2
    outputs = i_outp + i_outn if with_outputs else 0
    return {
        "time": time,
        "i_outp": i_outp,
        "i_outn": i_outn,
        "v_bit": v_bit,
        "v_clk": 0.5 * np.sin(2 * np.pi * FS * time),
        "v_in": v_in,
        "i_vdd": -(outputs + aux * (1 + 0.1 * np.sin(2 * np.pi * FS * time))),
        "bits": bits,
    }


def write_dat(path, waves, columns=("time", "i_outp", "i_outn", "v_bit", "v_clk", "v_in", "i_vdd")):
    table = np.column_stack([waves[name] for name in columns])
    header = " " + " ".join(f"{name:<16}" for name in columns)
    np.savetxt(path, table, fmt="%.10e", header=header, comments="")

    # give a shape run the trim search's record of a mixer without split
    if path.name == "shape.dat":
        write_trim(path.parent)


def write_trim(folder, plus=IDC, minus=-IDC, check_plus=None, check_minus=None, first_code=0, trim_code=0,
               unit_current=0.425e-6):
    values = {"held_plus": plus, "held_minus": minus,
              "check_plus": plus if check_plus is None else check_plus,
              "check_minus": minus if check_minus is None else check_minus,
              "first_code": first_code, "trim_code": trim_code, "unit_current": unit_current}
    (folder / "trim.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))

def write_window(folder, settle=SETTLE, periods=PERIODS):
    """The window record that the shape deck writes beside shape.dat."""
    (folder / "shape_window.dat").write_text(f"settle periods\n{settle} {periods}\n")
