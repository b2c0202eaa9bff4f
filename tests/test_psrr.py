import cmath
import math

import pytest

from rusticbias.analysis import benches, psrr
from rusticbias.analysis.benches import BenchError, Setup
from rusticbias.analysis.corners import Corner, header
from rusticbias.analysis.post import OUTPUTS
from rusticbias.analysis.waves import WaveError
from rusticbias.blocks import BiasGenerator

STEADY = 1e-6


def ripple_for(figure: float, steady: float = STEADY) -> complex:
    """An ac current, with a phase of its own, whose rejection against steady is figure in dB."""
    return steady * 10 ** (-figure / 20) * cmath.exp(0.7j)


def readings(figure: float = 40.0):
    return {name: ripple_for(figure) for name in OUTPUTS}, {name: STEADY for name in OUTPUTS}


# FIGURE
@pytest.mark.parametrize("figure", [29.99, 30.01])
def test_figure_either_side_of_the_row(figure):
    ac, dc = readings(figure)
    found = psrr.psrr_db(ac, dc)
    assert list(found.values()) == pytest.approx([figure] * len(OUTPUTS), abs=1e-9)
    assert all((value >= 30.0) == (figure > 30.0) for value in found.values())


@pytest.mark.parametrize("low, high", [("isnk1", "isrc2"), ("isrc2", "isnk1")])
def test_each_output_keeps_its_own_figure(low, high):
    ac, dc = readings()
    ac[low] = ripple_for(29.99, 0.9e-6)
    dc[low] = 0.9e-6
    ac[high] = ripple_for(30.01)
    found = psrr.psrr_db(ac, dc)
    assert found[low] == pytest.approx(29.99, abs=1e-9)
    assert found[high] == pytest.approx(30.01, abs=1e-9)
    others = [found[name] for name in OUTPUTS if name not in (low, high)]
    assert others == pytest.approx([40.0] * (len(OUTPUTS) - 2), abs=1e-9)


@pytest.mark.parametrize("side, message", [(0, "ac run gives no current for isrc3"),
                                           (1, "operating point gives no current for isrc3")])
def test_missing_output_fails(side, message):
    given = readings()
    del given[side]["isrc3"]
    with pytest.raises(BenchError, match=message):
        psrr.psrr_db(*given)


@pytest.mark.parametrize("steady", [0.0, -1e-6, math.nan, math.inf, "1u"])
def test_garbled_dc_current_fails(steady):
    ac, dc = readings()
    dc["isnk2"] = steady
    with pytest.raises(BenchError, match="isnk2 carries .* not a current out of the block"):
        psrr.psrr_db(ac, dc)


@pytest.mark.parametrize("ripple", [math.nan, complex(math.nan, 0.0), complex(1e-8, math.inf)])
def test_ac_current_that_is_not_finite_fails(ripple):
    ac, dc = readings()
    ac["isrc0"] = ripple
    with pytest.raises(BenchError, match="isrc0 ripples by .* not a finite current"):
        psrr.psrr_db(ac, dc)


@pytest.mark.parametrize("ripple", [0.0, 0j])
def test_no_ripple_at_all_fails(ripple):
    ac, dc = readings()
    ac["isnk0"] = ripple
    with pytest.raises(BenchError, match="infinite rejection"):
        psrr.psrr_db(ac, dc)


# DECK
def ac_lines(deck: str) -> list[list[str]]:
    return [line.split() for line in deck.splitlines() if line.startswith("ac ")]


def test_deck_ripples_the_supply_from_the_nodeset(tmp_path):
    setup = Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    deck = psrr.psrr_deck(setup, 1.8, 1e6)
    lines = deck.splitlines()
    sources = [line for line in lines if line[:1] in "VI"]
    assert [line for line in sources if "AC" in line.upper().split()] == ["Vdd vdd 0 DC 1.8 AC 1"]
    assert benches.load() in deck
    assert lines.index(".include nodeset.spice") < lines.index(".control") < lines.index("op")

    for frequency in (1e6, 1e3, 12345678.0):
        (line,) = ac_lines(psrr.psrr_deck(setup, 1.8, frequency))
        assert line[:3] == ["ac", "lin", "1"]
        assert [float(value) for value in line[3:]] == pytest.approx([frequency] * 2, rel=1e-9)
    assert lines.index("op") < lines.index(" ".join(ac_lines(deck)[0]))


def test_ripple_at_another_frequency_fails(tmp_path):
    names = " ".join(f"frequency {name}_ac {name}_ac" for name in OUTPUTS)
    values = " ".join("1e3 1e-8 -2e-9" for _ in OUTPUTS)
    (tmp_path / "ripple.dat").write_text(f"{names}\n{values}\n")
    assert psrr.read_ripple(tmp_path / "ripple.dat", 1e3)["isrc3"] == pytest.approx(1e-8 - 2e-9j)
    with pytest.raises(BenchError, match="not 1e\\+06 Hz alone"):
        psrr.read_ripple(tmp_path / "ripple.dat", 1e6)
    with pytest.raises(WaveError, match="missing"):
        psrr.read_ripple(tmp_path / "absent.dat", 1e3)


# AGAINST THE DC SLOPE
def test_slow_ripple_reads_the_local_slope_at_tt_27_C(tmp_path):
    # Operating points 10 mV either side of 1.8 V; one at 1.75 V from the same nodeset fell back on gmin stepping.
    (tmp_path / "header.spice").write_text(header(Corner("tt", 27, 1.8)))
    (tmp_path / "cells.spice").write_text(BiasGenerator().spice())
    setup = Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    found = psrr.psrr_figures(setup, frequency=10.0)

    settled = benches.read_transient(tmp_path / "settle", (1.8,))
    low = benches.operating_point(setup, "op_1v79", 1.79, settled.nodes)
    high = benches.operating_point(setup, "op_1v81", 1.81, settled.nodes)
    for name in OUTPUTS:
        slope = (high.currents[name] - low.currents[name]) / 0.02 / settled.final[name]
        assert found[name] == pytest.approx(-20 * math.log10(slope), abs=0.1)
    assert 40.0 < found["isnk0"] < found["isrc0"] < 50.0
