import math

import numpy as np
import pytest

from rusticbias.analysis import crosscheck
from rusticbias.analysis.benches import BenchError, Setup
from rusticbias.analysis.corners import Corner, header
from rusticbias.analysis.post import OUTPUTS
from rusticbias.blocks import BiasGenerator

HAND = {name: 1e-6 for name in OUTPUTS}
SINKS = tuple(name for name in OUTPUTS if name.startswith("isnk"))
SOURCES = tuple(name for name in OUTPUTS if name.startswith("isrc"))
SUMMING_DIODE = "Xmsum sum sum vss vss sky130_fd_pr__nfet_01v8 W=3 L=10 m=4"


def shifted(**currents) -> dict[str, float]:
    return {**HAND, **currents}


# DIFFERENCE FIGURE
def test_just_past_five_percent():
    found = crosscheck.difference_pct(shifted(isnk2=1.0501e-6), HAND)
    assert found["isnk2"] == pytest.approx(5.01, rel=1e-9)
    assert found["isnk2"] > 5.0
    assert all(found[name] == pytest.approx(0.0, abs=1e-9) for name in OUTPUTS if name != "isnk2")


def test_just_inside_five_percent():
    found = crosscheck.difference_pct(shifted(isrc1=0.9501e-6), HAND)
    assert found["isrc1"] == pytest.approx(4.99, rel=1e-9)
    assert found["isrc1"] < 5.0


def test_unequal_outputs_in_both_orders():
    above = crosscheck.difference_pct(shifted(isnk0=1.1e-6), HAND)
    below = crosscheck.difference_pct(HAND, shifted(isnk0=1.1e-6))
    assert above["isnk0"] == pytest.approx(10.0, rel=1e-9)
    assert below["isnk0"] == pytest.approx(100.0 / 11.0, rel=1e-9)


def test_numpy_currents_are_read():
    found = crosscheck.difference_pct({name: np.float64(1.02e-6) for name in OUTPUTS}, HAND)
    assert all(found[name] == pytest.approx(2.0, rel=1e-9) for name in OUTPUTS)


@pytest.mark.parametrize("side", ["test", "hand"])
def test_missing_output_fails(side):
    short = {name: value for name, value in HAND.items() if name != "isrc3"}
    test, hand = (short, HAND) if side == "test" else (HAND, short)
    with pytest.raises(BenchError, match="no current for isrc3"):
        crosscheck.difference_pct(test, hand)


@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_hand_current_not_positive_fails(value):
    with pytest.raises(BenchError, match="not a current out of the block"):
        crosscheck.difference_pct(HAND, shifted(isnk1=value))


@pytest.mark.parametrize("side", ["test", "hand"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "1e-6", None, True])
def test_garbled_value_fails(side, value):
    test, hand = (shifted(isrc0=value), HAND) if side == "test" else (HAND, shifted(isrc0=value))
    with pytest.raises(BenchError, match="isrc0"):
        crosscheck.difference_pct(test, hand)


# BENCH
def nominal_setup(folder) -> Setup:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(Corner("tt", 27.0, 1.8)))
    (folder / "cells.spice").write_text(BiasGenerator().spice())
    return Setup(folder, folder / "header.spice", folder / "cells.spice", 1.8)


def test_missing_hand_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="hand deck .* is missing"):
        crosscheck.crosscheck_figures(nominal_setup(tmp_path), hand=tmp_path / "absent.spice")


def test_hand_deck_agrees_and_a_planted_size_leaves(tmp_path):
    true = crosscheck.crosscheck_figures(nominal_setup(tmp_path / "true"))
    assert all(true[name] < 0.5 for name in OUTPUTS), true

    # The summing diode at L = 8 um instead of 10 um moves the sinks only.
    text = crosscheck.HAND_DECK.read_text()
    assert text.count(SUMMING_DIODE) == 1
    planted = tmp_path / "planted.spice"
    planted.write_text(text.replace(SUMMING_DIODE, SUMMING_DIODE.replace("L=10", "L=8")))
    wrong = crosscheck.crosscheck_figures(nominal_setup(tmp_path / "planted"), hand=planted)
    assert all(wrong[name] > 5.0 for name in SINKS), wrong
    assert all(wrong[name] < 0.5 for name in SOURCES), wrong
