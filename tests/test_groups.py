import dataclasses
from collections import Counter

import gdstk
import pytest

from rusticbias.blocks import BiasGenerator, CurrentReference, DistributionTile, ReferenceSizes
from rusticbias.blocks.arrays import LineArray, SinkArray, StackArray
from rusticbias.blocks.groups import CascodeArray, CtatAmplifier, KxArray, PnpCell, ResistorFrames, StartUp
from rusticbias.catalog import signoff_cells
from rusticbias.cell import CellError
from rusticbias.checks import check_common_centroid, read_gates, well_edge_margins
from rusticbias.primitives.mos import finger_islands

from .netlists import flatten
from .test_arrays import PROBED, local, signature

GROUPS = [cell for cell in signoff_cells()
          if isinstance(cell, (KxArray, CtatAmplifier, CascodeArray, ResistorFrames, PnpCell, StartUp))]
BLOCK_CELLS = [cell for cell in signoff_cells() if cell.name in
               ("line_array", "stack_array", "sink_array", "kx_array", "ctat_amplifier", "cascodes", "resistors",
                "ctat_pnp", "startup")]


def block_of(cell) -> BiasGenerator:
    reference = getattr(cell, "reference", None)
    tile = getattr(cell, "tile", None)
    sizes = (reference or tile).sizes
    return BiasGenerator(reference=reference or CurrentReference(name=f"{cell.name}_ref", sizes=sizes),
                         tile=tile or DistributionTile(name=f"{cell.name}_tile", sizes=sizes))


def in_group(cell, device: dict) -> bool:
    """The group of each cell, chosen from the block netlist by its own rule."""
    model, nets = device["model"], device["nets"]
    if isinstance(cell, ResistorFrames):
        return "res_" in model
    if isinstance(cell, PnpCell):
        return "pnp" in model
    if len(nets) != 4:
        return False
    drain, gate, source, body = nets
    pmos = model.endswith("pfet_01v8")
    if isinstance(cell, KxArray):
        return pmos and gate == "pg" and body != "vdd"
    if isinstance(cell, CtatAmplifier):
        return (not pmos and gate in ("e", "f")) or (pmos and gate in ("m1", "o1"))
    if isinstance(cell, CascodeArray):
        return pmos and gate == "pcb"
    starts = {"sn", "snb", "sna", "sx", "pm", "nq"}
    return bool(starts & set(nets)) or any(net.startswith("pu") for net in nets)


def group_of(cell, block) -> Counter:
    return Counter(signature(device, local) for device in flatten(block.spice(), block.name)
                   if in_group(cell, {**device, "nets": tuple(local(net) for net in device["nets"])}))


# DEVICES AGAINST THE BLOCK
@pytest.mark.parametrize("cell", GROUPS, ids=lambda cell: cell.name)
def test_devices_equal_the_block_group(cell):
    ours = Counter(signature(device) for device in flatten(cell.spice(), cell.name))
    assert ours and ours == group_of(cell, block_of(cell))


def test_every_device_but_the_mims_once():
    block = BiasGenerator()
    reference = {instance for instance, _, _ in block.reference.connections()}
    tile = {instance for instance, _, _ in block.tile.connections()}
    expected = Counter(device["path"] for device in flatten(block.spice(), block.name)
                       if "cap_mim" not in device["model"])
    found = Counter()
    for cell in BLOCK_CELLS:
        for device in flatten(cell.spice(), cell.name):
            instance = device["path"].split("/")[0][1:]
            assert (instance in reference) != (instance in tile), instance
            found[f"{'xreference' if instance in reference else 'xtile'}/{device['path']}"] += 1
    assert max(found.values()) == 1
    assert found == expected


def test_missing_group_shows():
    block = BiasGenerator()
    expected = {device["path"] for device in flatten(block.spice(), block.name) if "cap_mim" not in device["model"]}
    found = set()
    for cell in BLOCK_CELLS:
        if isinstance(cell, StartUp):
            continue
        found |= {f"xreference/{device['path']}" for device in flatten(cell.spice(), cell.name)}
    assert any("xmpu" in path for path in expected - found)


@pytest.mark.parametrize("cell", GROUPS, ids=lambda cell: cell.name)
def test_probed_nets_carry_labels(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    (top,) = gdstk.read_gds(str(path)).top_level()
    texts = {label.text for label in top.labels}
    nets = {net for _, _, nets in cell.group() for net in nets}
    held = PROBED & nets
    assert held <= texts


# KX WELL
@pytest.mark.parametrize("cell", [cell for cell in GROUPS if isinstance(cell, KxArray)], ids=lambda cell: cell.name)
def test_kx_fingers_see_the_line_well_edge(cell, tmp_path):
    kx = tmp_path / "kx.gds"
    line = tmp_path / "line.gds"
    cell.write_gds(kx)
    cell.line.write_gds(line)
    ours = min(well_edge_margins(kx).values())
    theirs = min(well_edge_margins(line).values())
    assert ours == pytest.approx(theirs, abs=0.01)
    assert ours == pytest.approx(cell.line.well_margin(), abs=0.01)
    assert ours >= 2.0


def test_kx_body_on_its_source():
    (_, kx, nets), = KxArray().group()
    assert nets[2] == nets[3] == "s" and kx.fingers == 128
    assert "vss" in KxArray().ports


# START-UP CHAIN
def test_chain_contacts_only_the_row_ends(tmp_path):
    path = tmp_path / "startup.gds"
    StartUp().write_gds(path)
    (top,) = gdstk.read_gds(str(path)).top_level()
    texts = {label.text for label in top.labels}
    assert {"pu25", "pu50", "pu75", "sn"} <= texts
    assert not {f"pu{index}" for index in range(1, 100) if index % 25} & texts
    assert "sn" not in StartUp().ports


# START-UP SENSE PAIR AND NG COPY
@pytest.mark.parametrize("cell", [cell for cell in GROUPS if isinstance(cell, StartUp)], ids=lambda cell: cell.name)
def test_sense_pair_and_copy_fingers(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    gates = Counter((gate.gate, gate.device) for gate in read_gates(path))
    sizes = cell.reference.sizes
    assert gates["pm", "sx+vss"] == sizes.sense_fingers
    assert gates["ng", "sn+sx"] == sizes.sense_fingers
    assert gates["ng", "nq+vss"] == 1
    assert gates["nq", "nq+vdd"] == 1
    assert gates["nq", "sn+vdd"] == sizes.copy_fingers
    assert not {"sx", "nq"} & set(cell.ports)


@pytest.mark.parametrize("cell", [cell for cell in GROUPS if isinstance(cell, StartUp)], ids=lambda cell: cell.name)
def test_sense_and_copy_rows_share_diffusion(cell):
    rows = {row.field: row for group in cell.groups() for row in group.rows}
    for field_name in ("sense_w", "copy_p_w"):
        assert len(finger_islands(list(rows[field_name].fingers))) == 1, field_name
    sense = rows["sense_w"].fingers
    middle = next(index for index, (_, gate, _) in enumerate(sense) if gate == "ng")
    assert sense[middle - 1][2] == sense[middle][0] == "sx"


# REFUSED SIZES
def test_kx_rows_refused():
    with pytest.raises(CellError, match="even"):
        KxArray(rows_count=3)
    with pytest.raises(CellError, match="at most 64"):
        KxArray(rows_count=66)


def test_amplifier_pair_needs_whole_abba():
    sizes = dataclasses.replace(ReferenceSizes.load(), input_fingers=3)
    with pytest.raises(CellError, match="input_fingers"):
        CtatAmplifier(reference=CurrentReference(sizes=sizes))


def test_gate_past_latchup_reach_is_refused():
    # 26.2 um is legal for a lone Pfet (27.04 um) but not under the preset row's four diffusion tracks.
    sizes = dataclasses.replace(ReferenceSizes.load(), gate_p_w=26.2)
    with pytest.raises(CellError, match="gate_p_w = 26.2 .*latch-up"):
        StartUp(reference=CurrentReference(sizes=sizes))
    StartUp(reference=CurrentReference(sizes=dataclasses.replace(sizes, gate_p_w=26.1)))


def test_copy_mirror_past_latchup_reach_is_refused():
    # The diode and mirror row has three diffusion tracks, so it refuses a width that a lone Pfet takes.
    sizes = dataclasses.replace(ReferenceSizes.load(), copy_p_w=26.6)
    with pytest.raises(CellError, match="copy_p_w = 26.6 .*latch-up"):
        StartUp(reference=CurrentReference(sizes=sizes))
    StartUp(reference=CurrentReference(sizes=dataclasses.replace(sizes, copy_p_w=26.58)))


def test_groups_refuse_other_blocks():
    with pytest.raises(CellError, match="LineArray"):
        KxArray(line=StackArray())
    with pytest.raises(CellError, match="CurrentReference"):
        ResistorFrames(reference=DistributionTile())
    with pytest.raises(CellError, match="DistributionTile"):
        CascodeArray(tile=CurrentReference())
    assert isinstance(SinkArray(), SinkArray) and isinstance(LineArray(), LineArray)


# AMPLIFIER PAIR
@pytest.mark.parametrize("cell", [cell for cell in GROUPS if isinstance(cell, CtatAmplifier)],
                         ids=lambda cell: cell.name)
def test_input_pair_about_one_centroid(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    gates = read_gates(path)
    row = {gate.y for gate in gates if gate.gate == "e"}
    assert len(row) == 1
    pair = [gate for gate in gates if gate.y in row]
    assert sum(gate.dummy for gate in pair) == 2
    offsets = check_common_centroid(pair)
    assert set(offsets) == {"m1+t", "o1+t"} and max(abs(value) for value in offsets.values()) < 0.01
