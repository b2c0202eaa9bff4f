import math

import pytest

from rusticbias.analysis import benches
from rusticbias.analysis.benches import BenchError, Setup
from rusticbias.analysis.corners import Corner, header
from rusticbias.analysis.post import OUTPUTS
from rusticbias.blocks import BiasGenerator, ReferenceSizes


# SUPPLY
def currents_with(sources=1.0e-6):
    return {name: (sources if name.startswith("isrc") else 1.0e-6) for name in OUTPUTS}


def test_core_current_is_the_pin_less_the_sources():
    assert benches.core_current(7.5e-6, currents_with(0.9e-6)) == pytest.approx(3.9e-6)


def test_core_current_that_is_not_positive_fails():
    with pytest.raises(BenchError, match="no more than the sources"):
        benches.core_current(4.0e-6, currents_with(1.0e-6))


@pytest.mark.parametrize("pin, currents", [(math.nan, currents_with()), ("7u", currents_with()),
                                           (7e-6, {name: 1e-6 for name in OUTPUTS if name != "isrc3"})])
def test_garbled_supply_reading_fails(pin, currents):
    with pytest.raises(BenchError, match="not four currents and a supply"):
        benches.core_current(pin, currents)


# HAND COMPARISON
def hand_core_current(sizes: ReferenceSizes, branch=0.5e-6, pullup=0.1e-6) -> float:
    """Every branch of the reference and the tile's summing copy at its design current, sources left out.

    I_P feeds the 1x diode, the Kx branch, the PNP's copy and, through the NMOS line, the cascode bias, the
    amplifier's tail and its second stage in proportion to their stack units. I_C feeds M_C. The summing copy
    takes source_ip_fingers of I_P and source_ic_fingers of I_C per diode_fingers. The start-up chain drew about
    0.1 uA at tt, 1.8 V in the prototype. The start-up's line monitor is a line copy in its W/L, and its copy of ng
    takes one mirror unit's current (its nfet is a unit's source-side device) and repeats it copy_fingers times
    into the sense pair.
    """
    units = sizes.mirror_units
    ip = 3 + (sizes.bias_sink_units + sizes.tail_units + sizes.stage2_sink_units) / units \
        + sizes.source_ip_fingers / sizes.diode_fingers
    ic = 1 + sizes.source_ic_fingers / sizes.diode_fingers
    monitor = sizes.monitor_fingers * sizes.monitor_w / sizes.monitor_l \
        / (sizes.diode_fingers * sizes.line_w / sizes.line_l)
    copy = (1 + sizes.copy_fingers) / units
    return branch * (ip + ic + monitor + copy) + pullup


def test_core_current_against_the_branch_sum_at_tt_27_C(tmp_path):
    (tmp_path / "header.spice").write_text(header(Corner("tt", 27, 1.8)))
    (tmp_path / "cells.spice").write_text(BiasGenerator().spice())
    setup = Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    core, solved = benches.supply_figure(setup)
    hand = hand_core_current(ReferenceSizes.load())
    assert hand == pytest.approx(4.19375e-6, rel=1e-9)
    assert core == pytest.approx(hand, rel=0.05)
    assert core == pytest.approx(solved.pin - sum(solved.currents[name] for name in OUTPUTS if name.startswith("isrc")),
                                 rel=1e-12)
