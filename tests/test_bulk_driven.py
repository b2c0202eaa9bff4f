import math

import gdstk
import pytest

from rusticbias.catalog import bulk_pair, signoff_cells
from rusticbias.cell import CellError
from rusticbias.checks import LayoutCheckError, check_separate_wells, latchup_misses, read_wells
from rusticbias.composites import BulkDrivenPair
from rusticbias.composites.bulk import bulk_over_gate_transconductance, slope_factor, thermal_voltage
from rusticbias.geometry import Layout
from rusticbias.primitives import Nfet
from rusticbias.primitives.mos import max_finger_width, needs_top_tap
from rusticbias.spice import figures, model_line, run_deck
from rusticbias.tech import SKY130

from .conftest import ROOT

PAIRS = [cell for cell in signoff_cells() if isinstance(cell, BulkDrivenPair)]


def write(layout: Layout, name: str, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.to_gdstk(name))
    library.write_gds(str(path))
    return path


# FIELD CHECKS


def test_width_and_length_limits():
    BulkDrivenPair(name="pair", w=0.42, l=0.15)
    for sizes, field in [({"w": 0.415, "l": 0.15}, "w"), ({"w": 0.42, "l": 0.145}, "l"),
                         ({"w": 0.4225, "l": 0.15}, "w")]:
        with pytest.raises(CellError) as caught:
            BulkDrivenPair(name="pair", **sizes)
        assert caught.value.field == field
        assert caught.value.value == sizes[field]


def test_fingers_even_and_at_least_two():
    BulkDrivenPair(name="pair", w=1.0, l=0.5, fingers=2)
    BulkDrivenPair(name="pair", w=1.0, l=0.5, fingers=4)
    for fingers in (0, 1, 3, 2.0):
        with pytest.raises(CellError) as caught:
            BulkDrivenPair(name="pair", w=1.0, l=0.5, fingers=fingers)
        assert caught.value.field == "fingers"


@pytest.mark.parametrize("fingers, gate_nets", [(2, 3), (4, 2)])
def test_latchup_finger_limit(fingers, gate_nets):
    # An odd half row ends on a drain, whose dummy adds a third gate track.
    widest = max_finger_width(SKY130, gate_nets, 2)
    BulkDrivenPair(name="pair", w=widest, l=0.5, fingers=fingers)
    with pytest.raises(CellError) as caught:
        BulkDrivenPair(name="pair", w=round(widest + 0.005, 3), l=0.5, fingers=fingers)
    assert caught.value.field == "w"
    assert "LU.3" in caught.value.rule


@pytest.mark.parametrize("nets, field, other", [
    ({"well_b": "input_a"}, "well_b", "well_a"),
    ({"well_a": "g"}, "well_a", "gate"),
    ({"well_a": "s"}, "well_a", "source"),
    ({"well_b": "da"}, "well_b", "drain_a"),
    ({"well_a": "db"}, "well_a", "drain_b"),
    ({"drain_b": "da"}, "drain_b", "drain_a"),
    ({"gate": "db"}, "gate", "drain_b"),
    ({"source": "da"}, "source", "drain_a"),
])
def test_repeated_net(nets, field, other):
    with pytest.raises(CellError) as caught:
        BulkDrivenPair(name="pair", w=1.0, l=0.5, **nets)
    assert caught.value.field == field
    assert caught.value.value == nets[field]
    assert caught.value.rule.startswith(f"a net other than {other},")


@pytest.mark.parametrize("net", [None, "", "1x", "a b"])
def test_missing_net(net):
    with pytest.raises(CellError) as caught:
        BulkDrivenPair(name="pair", w=1.0, l=0.5, well_b=net)
    assert caught.value.field == "well_b"


def test_each_well_is_the_body_of_one_device():
    lines = bulk_pair().instances()
    assert len(lines) == 8
    for line in lines:
        drain, gate, source, body = line.split()[1:5]
        assert (gate, source) == ("g", "vdd")
        assert body == {"da": "input_a", "db": "input_b"}[drain]


# SEPARATE WELLS FROM THE BUILT GDS


@pytest.mark.parametrize("cell", PAIRS, ids=lambda cell: cell.name)
def test_built_wells_are_separate(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    wells = check_separate_wells(path, 4)
    taps = 2 if needs_top_tap(cell.w, cell.tech, 2) else 1
    assert [(well.diffusions, well.taps) for well in wells] == [(1, taps)] * 4
    gaps = [right.x0 - left.x1 for left, right in zip(wells, wells[1:])]
    assert min(gaps) >= SKY130.rule("nwell.space") - 1e-6
    assert latchup_misses(path) == []


def test_merged_wells_fail(tmp_path):
    cell = bulk_pair()
    cell.write_gds(tmp_path / "clean.gds")
    wells = read_wells(tmp_path / "clean.gds")
    planted = Layout(cell.tech, list(cell.layout.shapes), list(cell.layout.pins))
    planted.rect("nwell", wells[0].x1 - 0.1, wells[0].y0, wells[1].x0 + 0.1, wells[0].y1)
    path = write(planted, "merged", tmp_path / "merged.gds")
    with pytest.raises(LayoutCheckError, match="3 separate n-wells"):
        check_separate_wells(path, 4)
    with pytest.raises(LayoutCheckError, match="holds 2 p-diffusions"):
        check_separate_wells(path, 3)


def test_well_without_tap_fails(tmp_path):
    cell = bulk_pair()
    well_taps = [shape for shape in cell.layout.shapes if shape.layer == "tap" and shape.net != "vss"]
    first_tap = min(well_taps, key=lambda shape: shape.x0)
    planted = Layout(cell.tech, [shape for shape in cell.layout.shapes if shape != first_tap],
                     list(cell.layout.pins))
    with pytest.raises(LayoutCheckError, match="0 n-taps"):
        check_separate_wells(write(planted, "untapped", tmp_path / "untapped.gds"), 4)


def test_diffusion_outside_wells_fails(tmp_path):
    cell = bulk_pair()
    wells = [shape for shape in cell.layout.shapes if shape.layer == "nwell"]
    planted = Layout(cell.tech, [shape for shape in cell.layout.shapes if shape not in wells[1:]],
                     list(cell.layout.pins))
    with pytest.raises(LayoutCheckError, match="outside every n-well"):
        read_wells(write(planted, "bare", tmp_path / "bare.gds"))


def test_missing_garbled_or_wellless_layout_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="no layout"):
        read_wells(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(LayoutCheckError, match="not a readable GDS"):
        read_wells(garbled)
    nfet = tmp_path / "nfet.gds"
    Nfet(name="nfet", w=1.0, l=0.5).write_gds(nfet)
    with pytest.raises(LayoutCheckError, match="no n-well"):
        read_wells(nfet)


# HAND RELATION


def test_thermal_voltage():
    # k (273.15 + 27) / q = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.865 mV
    assert thermal_voltage(27) == pytest.approx(0.025865, abs=1e-6)
    for celsius in (-273.15, -300, math.nan, None):
        with pytest.raises(ValueError):
            thermal_voltage(celsius)


def test_slope_factor_by_hand():
    # 10 nA at V_SG = 0.800 V and 100 nA at 0.890 V, at 27 C:
    # n = 0.090 / (0.025865 * ln 10) = 0.090 / 0.059556 = 1.5112, so g_mb / g_m = 0.5112
    n = slope_factor(10e-9, 100e-9, 0.800, 0.890, 27)
    assert n == pytest.approx(1.5112, abs=2e-4)
    assert slope_factor(100e-9, 10e-9, 0.890, 0.800, 27) == pytest.approx(n, rel=1e-12)
    assert bulk_over_gate_transconductance(n) == pytest.approx(0.5112, abs=2e-4)


def test_slope_factor_limit():
    # n = 1 exactly is the ideal slope; a slope a little steeper than that is refused.
    unit = thermal_voltage(27) * math.log(10)
    assert slope_factor(1e-9, 1e-8, 0.5, 0.5 + unit, 27) == pytest.approx(1.0)
    assert bulk_over_gate_transconductance(1.0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError, match="below 1"):
        slope_factor(1e-9, 1e-8, 0.5, 0.5 + 0.99 * unit, 27)
    with pytest.raises(ValueError):
        bulk_over_gate_transconductance(0.999)


@pytest.mark.parametrize("arguments", [
    (1e-8, 1e-8, 0.5, 0.6, 27),
    (-1e-9, 1e-8, 0.5, 0.6, 27),
    (0.0, 1e-8, 0.5, 0.6, 27),
    (1e-9, math.nan, 0.5, 0.6, 27),
    (1e-9, 1e-8, None, 0.6, 27),
    (1e-9, 1e-8, 0.6, 0.5, 27),
    (1e-9, 1e-8, 0.5, 0.6, -280),
])
def test_slope_factor_garbled_input(arguments):
    with pytest.raises(ValueError):
        slope_factor(*arguments)


def test_bench_slope_matches_hand_calculation(tmp_path):
    """The bench's n and ratio, recomputed from the gate voltages and g_mb / g_m that it prints."""
    bench = (ROOT / "benches" / "bulk_driven.sp").read_text().replace("{vdd - 0.6}", "1.2").replace("{vdd}", "1.8")
    title, body = bench.split("\n", 1)
    values = figures(run_deck(f"{title}\n{model_line()}\n.temp 27\n{bulk_pair().spice()}\n{body}", tmp_path))
    n = slope_factor(1e-9, 1e-8, values["vsg_1n"], values["vsg_10n"], 27)
    assert values["n"] == pytest.approx(n, rel=1e-4)
    assert values["hand_ratio"] == pytest.approx(values["gmb_over_gm"] / bulk_over_gate_transconductance(n), rel=1e-4)
    assert values["vsg_1n"] < values["vsg_10n"] < values["vsg"]
