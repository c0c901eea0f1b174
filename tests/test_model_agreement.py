"""The model's common-mode current against the ripple bench."""

import numpy as np
import pytest

from botsine import measure
from botsine.benches import render_bench
from botsine.firstcut import predict
from botsine.kit import corner_table, load_kit, load_sizes
from botsine.simulate import prepare, run_deck

import spice

KIT = "sky130"
CORNER = "tt"
TOLERANCE = 0.05


def test_model_common_mode_matches_the_ripple_bench(tmp_path):
    spice.require_ngspice()
    predicted = predict(KIT, load_sizes(KIT), CORNER)

    simulated = spice.measure_bench("ripple", CORNER, tmp_path / "ripple")["idc_ua"]
    print(f"{KIT} {CORNER}: model {predicted['cm_ua']:.2f} uA (Idc {predicted['idc_ua']:.2f} uA, CLKD common mode "
          f"{predicted['clkd_common_v']:.3f} V, tail vds {predicted['tail_vds_v']:.3f} V), ripple bench "
          f"{simulated:.2f} uA ({(predicted['cm_ua'] / simulated - 1) * 100:+.2f} %)")
    assert predicted["cm_ua"] == pytest.approx(simulated, rel=TOLERANCE)

    # the mirror's output-conductance term must move the prediction toward the bench, not away
    sizes = load_sizes(KIT)
    nominal = sizes["mixer"]["half_units"] * corner_table(load_kit(KIT))[CORNER]["params"]["iref"] * 1e6
    print(f"mirror ratio alone {nominal:.2f} uA")
    assert abs(predicted["cm_ua"] - simulated) < abs(nominal - simulated)


DELAYS_CONTROL = """\
.control
set wr_singlescale
set wr_vecnames
option noinit
tran 5p 20n 0 20p
linearize
let v_clk = v(clkp) - v(clkn)
let v_clkd = v(xdut.clkdp) - v(xdut.clkdn)
let v_bit = v(bitp) - v(bitn)
wrdata delays.dat v_clk v_clkd v_bit
.endc"""
SETTLED = 8e-9
DELAY_TOLERANCE = 0.15


def simulated_delays(folder):
    """Median delays from the clock's rising crossings to CLKD's rising crossings and to the bit edges."""
    deck = spice.with_control(render_bench(KIT, "supply"), DELAYS_CONTROL)
    path = prepare(deck, KIT, CORNER, folder)
    run_deck(path)
    waves = measure.read_waveforms(path.parent / "delays.dat", ("time", "v_clk", "v_clkd", "v_bit"))
    time = waves["time"]
    clock = measure.rising_crossings(time, waves["v_clk"])
    clock = clock[clock > SETTLED]
    delayed = measure.rising_crossings(time, waves["v_clkd"])
    bits = measure.zero_crossings(time, waves["v_bit"])
    bits = bits[bits > clock[0]]
    assert len(clock) > 8 and len(bits) > 4, "the delay run holds too few clock or bit edges"
    t_buf = np.median([delayed[delayed > edge][0] - edge for edge in clock if np.any(delayed > edge)])
    t_cq = np.median([edge - clock[clock < edge][-1] for edge in bits])
    return float(t_buf), float(t_cq)


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    spice.require_ngspice()
    return simulated_delays(tmp_path_factory.mktemp("delays")), predict(KIT, load_sizes(KIT), CORNER)


def test_model_latch_delay_matches_simulation(delays):
    (_, t_cq), predicted = delays
    print(f"{KIT} {CORNER}: t_cq model {predicted['t_cq_ps']:.1f} ps, simulated {t_cq * 1e12:.1f} ps")
    assert predicted["t_cq_ps"] * 1e-12 == pytest.approx(t_cq, rel=DELAY_TOLERANCE), \
        "the model's latch delay misses the simulated clock-to-bit delay"


@pytest.mark.miss(r"the model's one pole a stage misses the buffer's delay")
def test_model_buffer_delay_matches_simulation(delays):
    (t_buf, _), predicted = delays
    print(f"{KIT} {CORNER}: t_buf model {predicted['t_buf_ps']:.1f} ps, simulated {t_buf * 1e12:.1f} ps")
    assert predicted["t_buf_ps"] * 1e-12 == pytest.approx(t_buf, rel=DELAY_TOLERANCE), \
        "the model's one pole a stage misses the buffer's delay"
