import dataclasses
from collections import Counter

import gdstk
import pytest

from rusticbias.blocks import BiasGenerator, CurrentReference, DistributionTile, ReferenceSizes
from rusticbias.blocks.arrays import (LineArray, RowSpec, SinkArray, StackArray, draw_rows, mirrored, slot_rows,
                                      split_rows, spread, wire_array, with_dummies)
from rusticbias.catalog import signoff_cells
from rusticbias.cell import CellError
from rusticbias.checks import (Gate, LayoutCheckError, array_centroid_offsets, check_array_centroid, read_gates,
                               well_edge_margins)
from rusticbias.geometry import Layout
from rusticbias.primitives.mos import finger_islands

from .netlists import flatten

ARRAYS = [cell for cell in signoff_cells() if isinstance(cell, (LineArray, StackArray, SinkArray))]
PROBED = {"pg", "ng", "mcg", "pcb", "e", "f", "z", "m1", "o1", "sn", "sum"}
WELL_EDGE = 2.0  # um from a real finger of the lines to the n-well edge


def write(layout: Layout, path, name="planted"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.normalised().to_gdstk(name))
    library.write_gds(str(path))
    return path


def block_of(cell) -> BiasGenerator:
    """The bias generator that the array's devices come from."""
    reference = getattr(cell, "reference", None)
    tile = getattr(cell, "tile", None)
    sizes = (reference or tile).sizes
    reference = reference or CurrentReference(name=f"{cell.name}_ref", sizes=sizes)
    tile = tile or DistributionTile(name=f"{cell.name}_tile", sizes=sizes)
    return BiasGenerator(reference=reference, tile=tile)


def in_group(cell, device: dict) -> bool:
    """The group of each array, chosen from the block netlist by its own rule."""
    if len(device["nets"]) != 4:
        return False
    model, (drain, gate, source, body) = device["model"], device["nets"]
    if isinstance(cell, LineArray):
        # the start-up's line monitor copies the I_P line too, and stands in the start-up cell
        return model.endswith("pfet_01v8") and gate in ("pg", "mcg") and body == "vdd" and "pm" not in (drain, source)
    if isinstance(cell, StackArray):
        return model.endswith("nfet_01v8") and gate == "ng" and (drain.endswith("/mid") or source.endswith("/mid"))
    return model.endswith("nfet_01v8") and gate == "sum"


def local(net: str) -> str:
    """A block net as the array names it: the reference's and the tile's inner nets lose their prefix."""
    for prefix in ("xreference/", "xtile/"):
        if net.startswith(prefix):
            return net[len(prefix):]
    return net


def signature(device: dict, rename=lambda net: net) -> tuple:
    """Model, size and nets, with drain and source (or a resistor's two ends) in either order."""
    nets = [rename(net) for net in device["nets"]]
    size = tuple(round(value, 6) if value is not None else None for value in (device["w"], device["l"]))
    if len(nets) == 4:
        drain, gate, source, body = nets
        return device["model"], *size, gate, frozenset((drain, source)), body
    if "res_" in device["model"]:
        return device["model"], *size, frozenset(nets[:2]), *nets[2:]
    return device["model"], *size, *nets


# DEVICES AGAINST THE BLOCK
@pytest.mark.parametrize("cell", ARRAYS, ids=lambda cell: cell.name)
def test_devices_equal_the_block_group(cell):
    block = block_of(cell)
    ours = Counter(signature(device) for device in flatten(cell.spice(), cell.name))
    theirs = Counter(signature(device, local) for device in flatten(block.spice(), block.name)
                     if in_group(cell, {**device, "nets": tuple(local(net) for net in device["nets"])}))
    assert ours and ours == theirs


def test_group_rule_sees_a_wrong_size():
    cell = SinkArray()
    block = block_of(cell)
    other = SinkArray(tile=DistributionTile(sink_w=12.0, sink_l=10.5))
    ours = Counter(signature(device) for device in flatten(other.spice(), other.name))
    theirs = Counter(signature(device, local) for device in flatten(block.spice(), block.name)
                     if in_group(cell, {**device, "nets": tuple(local(net) for net in device["nets"])}))
    assert ours != theirs


@pytest.mark.parametrize("cell", ARRAYS, ids=lambda cell: cell.name)
def test_probed_nets_carry_labels(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    (top,) = gdstk.read_gds(str(path)).top_level()
    texts = {label.text for label in top.labels}
    held = PROBED & set(cell.ports)
    assert held and held <= texts


# CENTROIDS AND WELLS FROM THE BUILT GDS
@pytest.mark.parametrize("cell", ARRAYS, ids=lambda cell: cell.name)
def test_every_device_at_the_centre(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    gates = read_gates(path)
    offsets = check_array_centroid(gates)
    assert len(offsets) == len(cell.units()) * (2 if isinstance(cell, StackArray) else 1)
    assert max(offsets.values()) < 0.01
    assert sum(gate.dummy for gate in gates) == 2 * len(cell.rows())


@pytest.mark.parametrize("cell", [cell for cell in ARRAYS if isinstance(cell, LineArray)], ids=lambda cell: cell.name)
def test_line_fingers_keep_away_from_the_well_edge(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    margins = well_edge_margins(path)
    assert len(margins) == len(cell.units())
    assert min(margins.values()) >= WELL_EDGE


def planted(cell: LineArray, drain: str, gate: str) -> list[RowSpec]:
    """The array's rows with one slot of a device moved from the start of the outer upper row to its end."""
    rows = cell.rows()
    outer = rows[-1]
    fingers = list(outer.fingers)
    start = next(index for index, finger in enumerate(fingers) if finger[1:] == (gate, drain))
    moved = fingers[start:start + 2]
    del fingers[start:start + 2]
    fingers[-1:-1] = moved
    return rows[:-1] + [dataclasses.replace(outer, fingers=tuple(fingers))]


def test_copy_moved_off_the_pattern_fails(tmp_path):
    cell = LineArray()
    layout = Layout(cell.tech)
    rows = draw_rows(layout, cell.tech, "p", planted(cell, "isrc2", "pg"), "vdd")
    wire_array(layout, rows, "vdd", "ntap", "planted")
    gates = read_gates(write(layout, tmp_path / "planted.gds"))
    offsets = array_centroid_offsets(gates)
    assert max(offsets, key=offsets.get) == "pg:isrc2+vdd"
    with pytest.raises(LayoutCheckError, match="isrc2"):
        check_array_centroid(gates)


@pytest.mark.parametrize("order", [1, -1])
def test_array_centroid_edge(order):
    # Device A sits exactly one pitch from the centre, device B just past it.
    row = [Gate(x, "d", True, 0.0, "g") for x in (0.0, 4.0)] + [Gate(2.0, "C", False, 0.0, "g")]
    row += [Gate(x, "d", True, 2.0, "g") for x in (0.0, 4.0)] + [Gate(3.0, "A", False, 1.0, "g")]
    row += [Gate(1.0, "X", False, 0.0, "g"), Gate(3.0, "X", False, 2.0, "g")]
    check_array_centroid(row[::order])
    row.append(Gate(3.01, "B", False, 1.0, "g"))
    offsets = array_centroid_offsets(row[::order])
    assert offsets["g:A"] == pytest.approx(1.0) and offsets["g:B"] == pytest.approx(1.01)
    with pytest.raises(LayoutCheckError, match="g:B"):
        check_array_centroid(row[::order])


def test_array_centroid_keeps_lines_apart():
    # One drain on two gate lines is two devices, each judged alone.
    row = [Gate(float(x), "d+s", False, 0.0, "pg" if x < 3 else "mcg") for x in range(6)]
    offsets = array_centroid_offsets(row)
    assert offsets["pg:d+s"] == pytest.approx(1.5) and offsets["mcg:d+s"] == pytest.approx(1.5)


def test_array_centroid_refuses_empty_input():
    with pytest.raises(LayoutCheckError):
        array_centroid_offsets([])
    with pytest.raises(LayoutCheckError, match="only dummies"):
        array_centroid_offsets([Gate(0.0, "d", True), Gate(1.0, "d", True)])
    with pytest.raises(LayoutCheckError, match="two gates"):
        array_centroid_offsets([Gate(0.0, "d", True, 0.0), Gate(1.0, "A", False, 1.0)])


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(LayoutCheckError):
        well_edge_margins(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(LayoutCheckError):
        well_edge_margins(garbled)


# WELL EDGE BY HAND
def single_pfet(tmp_path, mirror: bool):
    """A two-finger PMOS in its own row's well, whose top edge is 0.2 um above the diffusion.

    The row draws its well 0.2 um (nwell.pdiff_enclosure plus 0.02) past the diffusion at the
    top, and past the dummy-free ends 0.285 um of diffusion end and 0.2 um of well.
    """
    from rusticbias.primitives import Pfet
    layout = Pfet(name="margin", w=2.0, l=1.0, fingers=2).layout
    return write(layout.mirrored() if mirror else layout, tmp_path / f"margin_{mirror}.gds", "margin")


@pytest.mark.parametrize("mirror", [False, True])
def test_well_edge_by_hand(tmp_path, mirror):
    margins = well_edge_margins(single_pfet(tmp_path, mirror))
    assert margins == {"g:d+s": pytest.approx(0.2, abs=1e-6)}


@pytest.mark.parametrize("side", [-1, 1])
def test_well_edge_least_of_two_fingers(tmp_path, side):
    # The well grown upwards and to one side leaves the other end's finger 0.485 um from its edge.
    from rusticbias.primitives import Pfet
    layout = Pfet(name="margin", w=2.0, l=1.0, fingers=2).layout
    x0, y0, x1, y1 = layout.bbox({"nwell"})
    if side < 0:
        layout.rect("nwell", x0 - 5.0, y0, x1, y1 + 5.0, "b")
    else:
        layout.rect("nwell", x0, y0, x1 + 5.0, y1 + 5.0, "b")
    margins = well_edge_margins(write(layout, tmp_path / f"side{side}.gds", "margin"))
    assert margins == {"g:d+s": pytest.approx(0.485, abs=1e-6)}


def test_channel_outside_every_well_fails(tmp_path):
    from rusticbias.primitives import Pfet
    layout = Pfet(name="bare", w=2.0, l=1.0).layout
    layout.shapes = [shape for shape in layout.shapes if shape.layer != "nwell"]
    path = write(layout, tmp_path / "bare.gds", "bare")
    with pytest.raises(LayoutCheckError, match="lies in no n-well"):
        well_edge_margins(path)


def test_nmos_alone_has_no_well_margin(tmp_path):
    from rusticbias.primitives import Nfet
    path = write(Nfet(name="nmos", w=2.0, l=1.0).layout, tmp_path / "nmos.gds", "nmos")
    with pytest.raises(LayoutCheckError, match="holds no channel"):
        well_edge_margins(path)


# PATTERNS
@pytest.mark.parametrize("counts, expected", [({"a": 2, "b": 1}, ["a", "b", "a"]),
                                              ({"b": 1, "a": 2}, ["a", "b", "a"]),
                                              ({"a": 1, "b": 1}, ["a", "b"])])
def test_spread(counts, expected):
    assert spread(counts) == expected


def test_split_rows():
    assert split_rows(list("abcde"), 2) == [list("abc"), list("de")]
    assert split_rows(list("ab"), 2) == [["a"], ["b"]]


def test_mirrored_row_turns_end_for_end():
    row = (("s", "g", "a"), ("a", "g", "s"), ("s", "h", "b"))
    assert mirrored(row) == (("b", "h", "s"), ("s", "g", "a"), ("a", "g", "s"))
    assert mirrored(mirrored(row)) == row


def test_dummies_share_the_body_or_stand_alone():
    body = ("vdd", "vdd", "vdd")
    assert with_dummies([("vdd", "g", "d"), ("d", "g", "vdd")], "vdd") == \
        [body, ("vdd", "g", "d"), ("d", "g", "vdd"), body]
    alone = ("vss", "vss", "vss")
    assert finger_islands(with_dummies([("m", "g", "d")], "vss")) == [[alone], [("m", "g", "d")], [alone]]


def test_slot_rows_turn_about_the_centre():
    rows = slot_rows(LineArray().units(), "vdd", "vdd", 20.0, 2.0, 4)
    assert len(rows) == 4
    assert rows[0].fingers == mirrored(rows[3].fingers) and rows[1].fingers == mirrored(rows[2].fingers)


# REFUSED SIZES
def line_with(**changes) -> LineArray:
    sizes = dataclasses.replace(ReferenceSizes.load(), **changes)
    return LineArray(reference=CurrentReference(sizes=sizes), tile=DistributionTile(sizes=sizes))


def test_line_fingers_must_split_into_quarters():
    with pytest.raises(CellError, match="diode_fingers: 6.*multiple of 4"):
        line_with(diode_fingers=6)


@pytest.mark.parametrize("rows, rule", [(3, "even"), (2 * 52 + 2, "at most 104")])
def test_line_rows_refused(rows, rule):
    with pytest.raises(CellError, match=rule):
        LineArray(rows_count=rows)
    LineArray(rows_count=104)


def test_line_finger_past_latchup_reach_is_refused():
    # A line finger of 23 um is legal alone but not under nine diffusion tracks and three gate tracks.
    with pytest.raises(CellError, match="line_w = 23.0 .*latch-up"):
        line_with(line_w=23.0)
    line_with(line_w=22.9)


def test_stack_finger_past_latchup_reach_is_refused():
    # The drain-side row ends on middle nets, so its dummies add a body track and the limit falls to 22.44 um.
    sizes = dataclasses.replace(ReferenceSizes.load(), stack_drain_w=22.445, stack_drain_l=1.0, stack_source_w=1.0,
                                stack_source_l=4.0, mirror_units=4, bias_sink_units=2, tail_units=2,
                                stage2_sink_units=2)
    with pytest.raises(CellError, match="stack_drain_w = 22.445 .*11 diffusion tracks"):
        StackArray(reference=CurrentReference(sizes=sizes))
    StackArray(reference=CurrentReference(sizes=dataclasses.replace(sizes, stack_drain_w=22.44))).layout


def test_line_refuses_copies_of_another_size():
    sizes = ReferenceSizes.load()
    with pytest.raises(CellError, match="one finger size"):
        LineArray(tile=DistributionTile(sizes=dataclasses.replace(sizes, line_l=2.5)))


def test_stack_units_must_pair_about_the_centre():
    sizes = dataclasses.replace(ReferenceSizes.load(), tail_units=3)
    with pytest.raises(CellError, match="tail_units: 3.*multiple of 2"):
        StackArray(reference=CurrentReference(sizes=sizes))


def test_arrays_refuse_other_blocks():
    with pytest.raises(CellError, match="CurrentReference"):
        StackArray(reference=DistributionTile())
    with pytest.raises(CellError, match="DistributionTile"):
        SinkArray(tile=CurrentReference())
