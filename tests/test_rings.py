import gdstk
import pytest

from rusticbias.cell import CellError
from rusticbias.checks import LayoutCheckError
from rusticbias.checks.rings import check_file, main
from rusticbias.composites import CommonCentroidPair, MirrorArray
from rusticbias.geometry import Layout
from rusticbias.rings import RING_WIDTH, GuardRing, WellTie, draw_ring, group_mark
from rusticbias.tech import SKY130

TAP = SKY130.layer("tap")


def pair(name="pair", ring=True, **fields) -> CommonCentroidPair:
    return CommonCentroidPair(name=name, polarity="n", w=1.0, l=0.5, source="vss", body="vss", ring=ring,
                              **fields)


def write(layout: Layout, path, name="test"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.to_gdstk(name))
    library.write_gds(str(path))
    return path


def cut_tap(path, box, out):
    """Rewrites a GDS with a box cleared from its tap."""
    (top,) = gdstk.read_gds(str(path)).top_level()
    taps = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == TAP]
    for polygon in taps:
        top.remove(polygon)
    cleared = gdstk.boolean(taps, gdstk.rectangle(box[:2], box[2:]), "not", layer=TAP[0], datatype=TAP[1])
    top.add(*cleared)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(out))
    return out


def tap_corner(cell) -> tuple[float, float]:
    taps = [shape for shape in cell.layout.shapes if shape.layer == "tap"]
    return min(shape.x0 for shape in taps), min(shape.y0 for shape in taps)


def verdicts(path) -> dict[str, bool]:
    return {verdict.group: verdict.passed for verdict in check_file(path)}


# ONE GROUP


def test_ringed_group_passes(tmp_path):
    cell = pair()
    cell.write_gds(tmp_path / "pair.gds")
    assert verdicts(tmp_path / "pair.gds") == {"pair": True}


def test_missing_side_fails(tmp_path):
    cell = pair()
    cell.write_gds(tmp_path / "pair.gds")
    x0, y0 = tap_corner(cell)
    y1 = cell.layout.bbox()[3]
    left_side = (x0 - 1, y0 - 1, x0 + RING_WIDTH + 0.01, y1 + 1)
    assert verdicts(cut_tap(tmp_path / "pair.gds", left_side, tmp_path / "cut.gds")) == {"pair": False}


def test_corner_gap_of_one_contact_pitch_fails(tmp_path):
    cell = pair()
    cell.write_gds(tmp_path / "pair.gds")
    x0, y0 = tap_corner(cell)
    pitch = SKY130.rule("licon.size") + SKY130.rule("licon.space")
    corner = (x0 - 1, y0 - 1, x0 + RING_WIDTH + pitch, y0 + RING_WIDTH)
    assert verdicts(cut_tap(tmp_path / "pair.gds", corner, tmp_path / "cut.gds")) == {"pair": False}


def test_corner_kept_passes(tmp_path):
    """The same cut, kept short of the ring's width, leaves the ring closed."""
    cell = pair()
    cell.write_gds(tmp_path / "pair.gds")
    x0, y0 = tap_corner(cell)
    corner = (x0 - 1, y0 - 1, x0 + RING_WIDTH + 0.34, y0 + RING_WIDTH - 0.1)
    assert verdicts(cut_tap(tmp_path / "pair.gds", corner, tmp_path / "cut.gds")) == {"pair": True}


def test_wrong_implant_fails(tmp_path):
    cell = pair(ring=False)
    layout = Layout(cell.tech)
    layout.place(cell.layout, 0, 0)
    draw_ring(layout, cell.tech, layout.bbox(), "ntap", "vss")
    result = check_file(write(layout, tmp_path / "ntap.gds"))
    assert [verdict.passed for verdict in result] == [False]
    assert "ptap" in result[0].reason


def test_ring_leaving_a_finger_outside_fails(tmp_path):
    cell = pair(ring=False)
    layout = Layout(cell.tech)
    layout.place(cell.layout, 0, 0)
    x0, y0, x1, y1 = layout.bbox()
    draw_ring(layout, cell.tech, (x0, y0, x1 - 1.2, y1), "ptap", "vss")
    assert verdicts(write(layout, tmp_path / "short.gds")) == {"pair": False}


# TWO GROUPS


@pytest.mark.parametrize("ringed_first", [True, False])
def test_two_groups_one_ringed(ringed_first, tmp_path):
    first = pair("first", ring=ringed_first)
    second = pair("second", ring=not ringed_first)
    layout = Layout(first.tech)
    layout.place(first.layout, 0, 0)
    layout.place(second.layout, first.layout.bbox()[2] + 2.0, 0)
    found = verdicts(write(layout, tmp_path / "two.gds"))
    assert found == {"first": ringed_first, "second": not ringed_first}
    assert main([str(tmp_path / "two.gds")]) == 1


def test_two_groups_both_ringed(tmp_path):
    layout = Layout(SKY130)
    first, second = pair("first"), pair("second")
    layout.place(first.layout, 0, 0)
    layout.place(second.layout, first.layout.bbox()[2] + 2.0, 0)
    assert verdicts(write(layout, tmp_path / "two.gds")) == {"first": True, "second": True}


# INPUTS


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    with pytest.raises(LayoutCheckError, match="no layout"):
        check_file(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(LayoutCheckError, match="not a readable GDS"):
        check_file(garbled)
    assert main([str(tmp_path / "absent.gds"), str(garbled)]) == 1
    assert "ERROR" in capsys.readouterr().out


def test_garbled_mark_fails(tmp_path):
    layout = Layout(SKY130)
    layout.place(pair().layout, 0, 0)
    layout.mark("matched_group lonely", *layout.bbox())
    with pytest.raises(LayoutCheckError, match="not 'matched_group NAME"):
        check_file(write(layout, tmp_path / "mark.gds"))


def test_cell_without_group_passes(tmp_path, capsys):
    WellTie(name="tie", length=3.0).write_gds(tmp_path / "tie.gds")
    result = check_file(tmp_path / "tie.gds")
    assert len(result) == 1 and result[0].passed and "no matched group" in result[0].reason
    assert main([str(tmp_path / "tie.gds")]) == 0
    assert "no matched group" in capsys.readouterr().out


# RING CELLS


def test_group_mark_survives_without_ring():
    layout = pair(ring=False).layout
    assert [mark.text for mark in layout.marks] == ["matched_group pair ptap"]
    assert "tap" in {shape.layer for shape in layout.shapes}


def test_guard_ring_ports_and_netlist():
    inner = pair("inner", ring=False)
    ring = GuardRing(name="ringed", inner=inner, kind="ptap", net="vss")
    assert ring.ports == inner.ports
    assert ring.instances() == [f"X0 {' '.join(inner.ports)} inner"]
    assert {pin.net for pin in ring.layout.pins} >= set(inner.ports)


@pytest.mark.parametrize("fields, field", [
    ({"kind": "ntap", "net": "vss"}, "kind"),
    ({"kind": "ptap", "net": "b"}, "net"),
    ({"kind": "both"}, "kind"),
])
def test_guard_ring_refuses_wrong_tap(fields, field):
    with pytest.raises(CellError) as caught:
        GuardRing(name="ringed", inner=pair("inner", ring=False), **fields)
    assert caught.value.field == field


def test_ntap_ring_needs_the_shared_well():
    inner = MirrorArray(name="inner", polarity="p", w=2.0, l=1.0, source="vdd", body="vdd", ring=False)
    GuardRing(name="ringed", inner=inner, kind="ntap", net="vdd")
    with pytest.raises(CellError) as caught:
        GuardRing(name="ringed", inner=inner, kind="ntap", net="vdd2")
    assert caught.value.field == "net" and "vdd" in caught.value.rule


def test_well_tie_limits():
    WellTie(name="tie", length=1.0)
    with pytest.raises(CellError) as caught:
        WellTie(name="tie", length=0.995)
    assert caught.value.field == "length"
    with pytest.raises(CellError) as caught:
        WellTie(name="tie", kind="ptap", net="gnd")
    assert caught.value.field == "net"
    WellTie(name="tie", kind="ntap", net="vdd_analog")


def test_group_mark_helper():
    layout = Layout(SKY130)
    layout.rect("diff", 0, 0, 1, 1)
    group_mark(layout, "g", "ntap")
    assert layout.marks[0].text == "matched_group g ntap"
    assert (layout.marks[0].rect.x0, layout.marks[0].rect.x1) == pytest.approx((0.0, 1.0), rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("kind, net", [("ptap", "vss"), ("ntap", "vdd")])
def test_well_tie_connects_pin_to_tap(kind, net, tmp_path):
    """Stands in for LVS, which signoff does not run on a cell without devices."""
    WellTie(name="tie", kind=kind, length=5.0, net=net).write_gds(tmp_path / "tie.gds")
    (top,) = gdstk.read_gds(str(tmp_path / "tie.gds")).top_level()

    def boxes(layer):
        number, datatype = SKY130.layer(layer)
        return [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]

    def covered(inner, outer):
        return all(gdstk.boolean(shape, outer, "not") == [] for shape in inner)

    taps, licons, li1, mcons = boxes("tap"), boxes("licon"), boxes("li1"), boxes("mcon")
    pins = [polygon for polygon in boxes("met1")]
    assert len(taps) == 1 and len(licons) >= 10 and len(mcons) >= 10
    assert covered(licons, taps) and covered(licons, li1) and covered(mcons, li1) and covered(mcons, pins)
    labels = [label.text for label in top.labels if (label.layer, label.texttype) == SKY130.layer("met1.label")]
    assert labels == [net]
    wells = boxes("nwell")
    assert (kind == "ntap") == bool(wells) and (not wells or covered(taps, wells))


def test_bulk_pair_ring_taps_vss():
    from rusticbias.composites import BulkDrivenPair
    ringed = BulkDrivenPair(name="bulk", w=1.0, l=0.5, source="vdd")
    assert ringed.ports[-1] == "vss" and "vss" not in BulkDrivenPair(name="bulk", w=1.0, l=0.5, ring=False).ports
    with pytest.raises(CellError) as caught:
        BulkDrivenPair(name="bulk", w=1.0, l=0.5, source="vss")
    assert caught.value.field == "source" and "guard ring" in caught.value.rule
    BulkDrivenPair(name="bulk", w=1.0, l=0.5, source="vss", ring=False)
