import math
import re

import gdstk
import pytest

from rusticbias import spice
from rusticbias.cell import CellError
from rusticbias.primitives import MimCapacitor
from rusticbias.tech import KitError

# FIELD CHECKS


@pytest.mark.parametrize("field", ["w", "l"])
def test_side_minimum(field):
    MimCapacitor(name="edge", **{"w": 2.0, "l": 2.0, field: 2.0})
    with pytest.raises(CellError) as caught:
        MimCapacitor(name="edge", **{"w": 2.0, "l": 2.0, field: 1.995})
    assert caught.value.field == field
    assert caught.value.value == 1.995
    assert "at least 2.0 um" in caught.value.rule


@pytest.mark.parametrize("field", ["w", "l"])
def test_side_maximum(field):
    MimCapacitor(name="edge", **{"w": 2.0, "l": 2.0, field: 30.0})
    with pytest.raises(CellError) as caught:
        MimCapacitor(name="edge", **{"w": 2.0, "l": 2.0, field: 30.005})
    assert caught.value.field == field
    assert "at most 30.0 um" in caught.value.rule


def test_off_grid_side():
    with pytest.raises(CellError) as caught:
        MimCapacitor(name="edge", w=2.002, l=2.0)
    assert caught.value.field == "w"
    assert "grid" in caught.value.rule


@pytest.mark.parametrize("value", ["2", None, float("nan")])
def test_garbled_side(value):
    with pytest.raises(CellError) as caught:
        MimCapacitor(name="edge", w=value, l=2.0)
    assert caught.value.field == "w"


def test_missing_side():
    with pytest.raises(TypeError):
        MimCapacitor(name="edge", w=2.0)


def test_unit_count():
    MimCapacitor(name="edge", w=2.0, l=2.0, units=1)
    for value in (0, 1.0, True):
        with pytest.raises(CellError) as caught:
            MimCapacitor(name="edge", w=2.0, l=2.0, units=value)
        assert caught.value.field == "units"


@pytest.mark.parametrize("field", ["top", "bottom"])
@pytest.mark.parametrize("net", ["", None, "1t", "a b"])
def test_unnamed_plate(field, net):
    with pytest.raises(CellError) as caught:
        MimCapacitor(name="edge", w=2.0, l=2.0, **{field: net})
    assert caught.value.field == field


def test_shorted_plates():
    with pytest.raises(CellError) as caught:
        MimCapacitor(name="edge", w=2.0, l=2.0, top="vdd", bottom="vdd")
    assert caught.value.field == "nets"


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        MimCapacitor(name="edge", w=2.0, l=2.0, kit="nokit")


# VIEWS


def test_spice_view(cases):
    cell = MimCapacitor(name="mim_pair", w=23.0, l=23.0, units=2)
    assert cell.spice() == (cases / "mim_pair.spice").read_text()


def shapes(cell, tmp_path, layer):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    (top,) = gdstk.read_gds(str(path)).top_level()
    number, datatype = cell.tech.layer(layer)
    return top, [polygon.bounding_box() for polygon in top.polygons
                 if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_units_at_minimum_capm_space(tmp_path):
    cell = MimCapacitor(name="row", w=4.0, l=3.0, units=3)
    _, capm = shapes(cell, tmp_path, "capm")
    capm.sort()
    assert len(capm) == 3
    for ((_, y0), (x1, y1)), ((x0, next_y0), (next_x1, _)) in zip(capm, capm[1:]):
        assert x0 - x1 == pytest.approx(0.84, abs=1e-6)
        assert y0 == next_y0
    for (x0, y0), (x1, y1) in capm:
        assert (x1 - x0, y1 - y0) == pytest.approx((4.0, 3.0), abs=1e-6)


def test_one_met3_plate_under_every_unit(tmp_path):
    cell = MimCapacitor(name="row", w=4.0, l=3.0, units=2)
    _, capm = shapes(cell, tmp_path, "capm")
    _, met3 = shapes(cell, tmp_path, "met3")
    nets = {shape.net for shape in cell.layout.shapes if shape.layer == "met3"}
    assert nets == {cell.bottom}
    (plate_x0, plate_y0), (plate_x1, plate_y1) = (min(x for (x, _), _ in met3), min(y for (_, y), _ in met3)), \
        (max(x for _, (x, _) in met3), max(y for _, (_, y) in met3))
    for (x0, y0), (x1, y1) in capm:
        assert x0 - plate_x0 >= 0.14 - 1e-6 and plate_x1 - x1 >= 0.14 - 1e-6
        assert y0 - plate_y0 >= 0.14 - 1e-6 and plate_y1 - y1 >= 0.14 - 1e-6


def test_plate_pins(tmp_path):
    cell = MimCapacitor(name="pins", w=5.0, l=5.0, units=2, top="line", bottom="vss")
    top, capm = shapes(cell, tmp_path, "capm")
    pins = {pin.net: pin for pin in cell.layout.pins}
    assert pins["line"].layer == "met4"
    assert pins["vss"].layer == "met3"
    assert {label.text for label in top.labels} == {"line", "vss"}
    bottom = pins["vss"].rect
    for (x0, y0), (x1, y1) in capm:
        assert bottom.y1 <= y0 or bottom.y0 >= y1 or bottom.x1 <= x0 or bottom.x0 >= x1
    assert cell.ports == ("line", "vss")


# CAPACITANCE


def kit_cap_parameters() -> dict[str, float]:
    """sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (m) from the parameter file of the tt section."""
    library = spice.model_library()
    text = library.read_text()
    section = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt", text, re.M | re.S)
    assert section, "no tt section in the model library"
    include = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", section.group(1), re.M)
    assert include, "the tt section names no capacitor parameter file"
    corner = re.search(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", section.group(1), re.M)
    assert corner, "the tt section sets no corner_factor"
    parameters = (library.parent / include.group(1)).read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}",
                          parameters, re.M)
        assert found, f"{name} is not in {include.group(1)}"
        values[name] = float(found.group(1)) + float(corner.group(1)) * float(found.group(2))
    model = (library.parent / "continuous" / "models_capacitors.spice").read_text()
    assert "wc = {w+sw_cap_mim_dw*1e6}" in model
    assert "carea = {sw_cap_mim_ca*wc*lc" in model
    return values


def test_capacitance_against_model_terms(tmp_path):
    cell = MimCapacitor(name="mim_sim", w=12.0, l=8.0, units=2, top="plate", bottom="vss")
    parameters = kit_cap_parameters()
    area_density = parameters["sw_cap_mim_ca"]
    grow = parameters["sw_cap_mim_dw"] * 1e6

    # C = ca (w + dw) (l + dw) for each unit, as area, perimeter and corner terms
    area_term = area_density * cell.w * cell.l
    perimeter_term = area_density * grow / 2 * 2 * (cell.w + cell.l)
    corner_term = area_density * grow ** 2
    expected = cell.units * (area_term + perimeter_term + corner_term)
    assert expected * 1e15 == pytest.approx(396.09, rel=1e-4)

    frequency = 1e6
    deck = f"""* MiM capacitance from the AC current at 1 MHz
{spice.model_line()}
{cell.spice()}
Vdrive plate 0 dc 0 ac 1
X1 plate 0 mim_sim
.control
ac lin 1 {frequency:g} {frequency:g}
let capacitance = abs(i(Vdrive)) / (2 * pi * {frequency:g})
print capacitance
.endc
.end
"""
    measured = spice.figure(spice.run_deck(deck, tmp_path), "capacitance")
    assert math.isfinite(measured)
    assert measured * 1e15 == pytest.approx(expected * 1e15, rel=0.01)
