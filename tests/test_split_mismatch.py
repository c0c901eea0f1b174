"""Split of the M5/M6 pairs: bias search and sigma from a log."""

import numpy as np
import pytest

from botsine import BotsineError
from botsine.gmid import mismatch_deck, pair_ratios
from botsine.kit import load_kit
from botsine.studies import split_mismatch
from botsine.studies.split_mismatch import CURRENT_TOLERANCE, bias_for_current, split_sigma

CURRENT = 100e-6


def pair_log(currents):
    """A log as ngspice prints the pairs of a mismatch deck, with the given (a, b) currents."""
    _, names = mismatch_deck(load_kit("sky130"), "nmos", 0.5, 16.0, 4, len(currents), [0.9])
    lines = ["Circuit: pairs", ""]
    for sample, pair in enumerate(currents):
        for side, current in zip("ab", pair):
            current_name, gm_name = names[0, sample, side]
            lines += [f"{current_name} = {current:.9e}", f"{gm_name} = 1.000000000e-03"]
    return "\n".join(lines) + "\n", names


def split_ratios(log, names, samples, source):
    """The study's split: gmid's pair reader at the deck's one gate voltage."""
    ratios, _ = pair_ratios(log, names, 1, samples, source)
    return ratios[0]


def test_split_by_hand():
    log, names = pair_log([(101e-6, 99e-6), (99e-6, 101e-6), (100.5e-6, 99.5e-6)])
    ratios = split_ratios(log, names, 3, "synthetic")
    expected = np.std([0.02, -0.02, 0.01], ddof=1) * 100
    print(f"ratios {ratios}, sigma {split_sigma(ratios):.4f} % against {expected:.4f} % by hand")
    assert ratios == pytest.approx([0.02, -0.02, 0.01])
    assert split_sigma(ratios) == pytest.approx(expected)


def test_split_sign_follows_the_sides():
    log, names = pair_log([(99e-6, 101e-6), (101e-6, 99e-6)])
    ratios = split_ratios(log, names, 2, "synthetic")
    print(f"ratios {ratios}")
    assert ratios == pytest.approx([-0.02, 0.02])


def test_missing_current_fails():
    log, names = pair_log([(101e-6, 99e-6), (99e-6, 101e-6)])
    missing = "\n".join(line for line in log.splitlines() if not line.startswith(names[0, 1, "b"][0]))
    with pytest.raises(BotsineError, match="printed no value"):
        split_ratios(missing, names, 2, "synthetic")


def test_garbled_current_fails():
    log, names = pair_log([(101e-6, 99e-6), (99e-6, 101e-6)])
    garbled = log.replace(f"{names[0, 0, 'a'][0]} = 1.010000000e-04", f"{names[0, 0, 'a'][0]} = nan")
    with pytest.raises(BotsineError, match="not finite"):
        split_ratios(garbled, names, 2, "synthetic")


def test_pair_without_current_fails():
    log, names = pair_log([(101e-6, 99e-6), (0.0, 0.0)])
    with pytest.raises(BotsineError, match="pair 1 carries no current"):
        split_ratios(log, names, 2, "synthetic")


def test_one_pair_gives_no_sigma():
    with pytest.raises(BotsineError, match="at least two pairs"):
        split_sigma(np.array([0.01]))


def square_law(vgs):
    """A device of 1 mA/V2 above a 0.5 V threshold, as (id, gm)."""
    overdrive = vgs - 0.5
    return 1e-3 * overdrive ** 2, 2e-3 * overdrive


def test_bias_search_finds_the_current():
    vgs, drain, gm = bias_for_current(square_law, 0.9, CURRENT)
    print(f"vgs {vgs:.5f} V, {drain * 1e6:.4f} uA, gm {gm * 1e3:.4f} mS")
    assert drain == pytest.approx(CURRENT, rel=CURRENT_TOLERANCE)
    assert vgs == pytest.approx(0.5 + (CURRENT / 1e-3) ** 0.5, rel=1e-3)


@pytest.mark.parametrize("error, accepted", [(0.999, True), (1.001, False)])
def test_bias_tolerance_edge(error, accepted):
    calls = []

    def fixed(vgs):
        calls.append(vgs)
        return CURRENT * (1 + error * CURRENT_TOLERANCE), 1e-3

    if accepted:
        vgs, _, _ = bias_for_current(fixed, 0.9, CURRENT)
        print(f"accepted at {error} of the tolerance after {len(calls)} run")
        assert vgs == 0.9 and len(calls) == 1
    else:
        with pytest.raises(BotsineError, match="did not reach"):
            bias_for_current(fixed, 0.9, CURRENT)
        print(f"refused at {error} of the tolerance after {len(calls)} runs")


def test_bias_search_without_gain_fails():
    with pytest.raises(BotsineError, match="gm is 0"):
        bias_for_current(lambda vgs: (1e-6, 0.0), 0.9, CURRENT)


def test_unknown_kit_fails_on_the_command_line(capsys):
    assert split_mismatch.main(["nokit"]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "unknown kit 'nokit'" in message
