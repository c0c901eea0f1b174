"""The model's common-mode current against the ripple bench."""

import pytest

from botsine import ROOT, measure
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

    # run the committed ripple deck on the committed cells
    deck = (ROOT / "benches" / KIT / "ripple.spice").read_text()
    path = prepare(deck, KIT, CORNER, tmp_path / "ripple")
    run_deck(path)
    fs = corner_table(load_kit(KIT))[CORNER]["params"]["fs"]
    figures, _ = measure.measure("ripple", path.parent / "ripple.dat", fs, measure.SETTLE, None)

    simulated = figures["idc_ua"]
    print(f"{KIT} {CORNER}: model {predicted['cm_ua']:.2f} uA (Idc {predicted['idc_ua']:.2f} uA, CLKD common mode "
          f"{predicted['clkd_common_v']:.3f} V, tail vds {predicted['tail_vds_v']:.3f} V), ripple bench "
          f"{simulated:.2f} uA ({(predicted['cm_ua'] / simulated - 1) * 100:+.2f} %)")
    assert predicted["cm_ua"] == pytest.approx(simulated, rel=TOLERANCE)

    # the mirror's output-conductance term must move the prediction toward the bench, not away
    sizes = load_sizes(KIT)
    nominal = sizes["mixer"]["half_units"] * corner_table(load_kit(KIT))[CORNER]["params"]["iref"] * 1e6
    print(f"mirror ratio alone {nominal:.2f} uA")
    assert abs(predicted["cm_ua"] - simulated) < abs(nominal - simulated)
