import tomllib

import gdstk
import pytest

from rusticbias.catalog import signoff_cells
from rusticbias.cell import CellError
from rusticbias.checks import trace_net
from rusticbias.primitives import Nfet, Pfet
from rusticbias.tech import KitError

from .conftest import ROOT

# FIELD CHECKS


@pytest.mark.parametrize("kind", [Nfet, Pfet])
def test_width_limit(kind):
    kind(name="edge", w=0.42, l=0.15)
    with pytest.raises(CellError) as caught:
        kind(name="edge", w=0.415, l=0.15)
    assert caught.value.field == "w"
    assert caught.value.value == 0.415
    assert "0.42" in str(caught.value)


@pytest.mark.parametrize("kind", [Nfet, Pfet])
def test_length_limit(kind):
    kind(name="edge", w=0.42, l=0.15)
    with pytest.raises(CellError) as caught:
        kind(name="edge", w=0.42, l=0.145)
    assert caught.value.field == "l"
    assert "0.15" in caught.value.rule


def test_off_grid_width():
    with pytest.raises(CellError) as caught:
        Nfet(name="edge", w=0.423, l=0.15)
    assert caught.value.field == "w"
    assert "grid" in caught.value.rule


def test_finger_count():
    Nfet(name="edge", w=0.42, l=0.15, fingers=1)
    with pytest.raises(CellError) as caught:
        Nfet(name="edge", w=0.42, l=0.15, fingers=0)
    assert caught.value.field == "fingers"
    with pytest.raises(CellError):
        Nfet(name="edge", w=0.42, l=0.15, fingers=1.5)


@pytest.mark.parametrize("net", ["", None, "1d", "a b"])
def test_unnamed_net(net):
    with pytest.raises(CellError) as caught:
        Pfet(name="edge", w=0.42, l=0.15, gate=net)
    assert caught.value.field == "gate"


@pytest.mark.parametrize("nets", [dict(gate="d"), dict(body="d"), dict(source="g"), dict(body="g"),
                                  dict(drain="s"), dict(source="vss", body="VSS"), dict(gate="s", body="s")])
def test_shared_terminal_net(nets):
    with pytest.raises(CellError) as caught:
        Nfet(name="edge", w=0.42, l=0.15, **nets)
    assert caught.value.field == "nets"
    assert "body may share the source's net" in caught.value.rule


# BODY ON THE SOURCE NET


@pytest.mark.parametrize("kind, net", [(Nfet, "vss"), (Pfet, "vdd")])
def test_body_on_source_net(kind, net):
    cell = kind(name="tied", w=2.0, l=1.0, fingers=4, drain="out", gate="bias", source=net, body=net)
    assert cell.ports == ("out", "bias", net)
    lines = cell.spice().splitlines()
    assert lines[1] == f".subckt tied out bias {net}"
    assert all(line.split()[4] == net for line in lines if line.startswith("XM"))
    assert sorted(pin.net for pin in cell.layout.pins) == sorted(cell.ports)
    assert f"PIN {net}" in cell.lef()


@pytest.mark.parametrize("kind, w", [(Nfet, 2.0), (Pfet, 2.0), (Nfet, 27.04), (Pfet, 20.0)])
def test_tied_body_taps_join_the_source(kind, w, tmp_path):
    cell = kind(name="tied", w=w, l=0.5, fingers=4, source="s", body="s")
    path = tmp_path / "tied.gds"
    cell.write_gds(path)
    source = trace_net(path, "s")
    assert len(source.taps) == (2 if w > 13.56 else 1)
    assert len(source.diffusions) == 3 and source.labels == ("s",)
    assert trace_net(path, "d").taps == ()


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Nfet(name="edge", w=0.42, l=0.15, kit="nokit")


# VIEWS


def test_spice_view(cases):
    cell = Nfet(name="nfet_4f_l1", w=2.0, l=1.0, fingers=4)
    assert cell.spice() == (cases / "nfet_4f_l1.spice").read_text()


@pytest.mark.parametrize("cell", signoff_cells(), ids=lambda cell: cell.name)
def test_lef_size_is_gds_box(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    (top,) = gdstk.read_gds(str(path)).top_level()
    (x0, y0), (x1, y1) = top.bounding_box()
    size = next(line for line in cell.lef().splitlines() if line.strip().startswith("SIZE")).split()
    assert float(size[1]) == pytest.approx(x1 - x0, abs=1e-3)
    assert float(size[3]) == pytest.approx(y1 - y0, abs=1e-3)
    assert (x0, y0) == pytest.approx((0, 0), abs=1e-6)


@pytest.mark.parametrize("kind, well", [(Nfet, False), (Pfet, True)])
def test_gds_holds_mos_layers(kind, well, tmp_path):
    cell = kind(name="layers", w=1.0, l=0.5, fingers=2)
    path = tmp_path / "layers.gds"
    cell.write_gds(path)
    (top,) = gdstk.read_gds(str(path)).top_level()
    found = {(polygon.layer, polygon.datatype) for polygon in top.polygons}
    tech = cell.tech
    for layer in ("diff", "tap", "poly", "licon", "npc", "li1", "mcon", "met1", "nsdm", "psdm"):
        assert tech.layer(layer) in found, layer
    assert (tech.layer("nwell") in found) == well
    labels = {label.text for label in top.labels}
    assert labels == {"d", "g", "s", "b"}


def test_configuration_lists_the_built_cells():
    configuration = tomllib.loads((ROOT / "signoff" / "bias_generator.toml").read_text())
    listed = configuration["library"]["cells"]
    built = [cell.name for cell in signoff_cells()]
    assert len(set(built)) == len(built)
    assert sorted(listed) == sorted(built)
