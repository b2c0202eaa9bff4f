import dataclasses
from collections import Counter, defaultdict

import pytest

from rusticbias.blocks import BiasGenerator, CurrentReference, DistributionTile, ReferenceSizes
from rusticbias.cell import CellError

from .netlists import MODEL_BIN_WIDTH, subcircuits

SINKS = ("isnk0", "isnk1", "isnk2", "isnk3")
SOURCES = ("isrc0", "isrc1", "isrc2", "isrc3")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def tile():
    return DistributionTile()


@pytest.fixture(scope="module")
def generator():
    return BiasGenerator()


# NETLIST READING
def kit_devices(text: str, top: str) -> list[tuple[str, tuple[str, ...], dict[str, float]]]:
    """Every kit device under top as (model, nets of the top cell, parameters)."""
    bodies = subcircuits(text)
    found = []

    def expand(name: str, nets: dict[str, str], path: str = "") -> None:
        for words in bodies[name][1:]:
            parameters = {key.lower(): float(value) for key, value in (w.split("=") for w in words if "=" in w)}
            plain = [word for word in words[1:] if "=" not in word]
            cell, terminals = plain[-1], [nets.get(net, f"{path}{net}") for net in plain[:-1]]
            if cell in bodies:
                expand(cell, dict(zip(bodies[cell][0], terminals)), f"{path}{words[0]}.")
            else:
                found.append((cell, tuple(terminals), parameters))

    expand(top, {port: port for port in bodies[top][0]})
    return found


def mos_devices(cell, model: str) -> list[tuple]:
    return [nets + (parameters,) for found, nets, parameters in kit_devices(cell.spice(), cell.name) if found == model]


def copies(tile, drain: str) -> Counter:
    """Fingers of PFET copies with one terminal on drain and the other and the body on vdd, by gate."""
    gates = Counter()
    sizes = tile.sizes
    for first, gate, second, body, parameters in mos_devices(tile, PFET):
        if drain in (first, second) and gate in ("pg", "mcg"):
            assert {first, second} == {drain, "vdd"} and body == "vdd"
            assert parameters == pytest.approx({"w": sizes.line_w, "l": sizes.line_l}, rel=1e-9)
            gates[gate] += 1
    return gates


# DEVICES
def test_every_sink_is_the_summing_diode_size(tile):
    widths, lengths = defaultdict(float), set()
    for drain, gate, source, body, parameters in mos_devices(tile, NFET):
        assert (gate, source, body) == ("sum", "vss", "vss")
        widths[drain] += parameters["w"]
        lengths.add(parameters["l"])
    assert sorted(lengths) == pytest.approx([10.0], rel=1e-9)
    assert dict(widths) == {net: pytest.approx(12.0) for net in ("sum",) + SINKS}


def test_sinks_are_one_mirror_array(tile):
    sinks = tile.cells["sinks"]
    assert sinks.drains == ("sum",) + SINKS and sinks.ratios == (1, 1, 1, 1, 1)


@pytest.mark.parametrize("drain", SOURCES + ("sc",))
def test_every_source_pair_has_the_weights(tile, drain):
    sizes = tile.sizes
    assert copies(tile, drain) == {"pg": sizes.source_ip_fingers, "mcg": sizes.source_ic_fingers}


@pytest.mark.parametrize("line", ["pg", "mcg"])
def test_copies_share_one_centroid(tile, line):
    drains = [nets[0] for _, _, nets in tile.connections() if nets[1] == line and nets[0] != line]
    centre = (len(drains) - 1) / 2
    for drain in SOURCES + ("sc",):
        places = [index for index, net in enumerate(drains) if net == drain]
        assert places and sum(places) / len(places) == pytest.approx(centre), drain


def test_summing_cascode(tile):
    sizes = tile.sizes
    found = [device for device in mos_devices(tile, PFET) if device[1] == "pcb"]
    assert len(found) == 24 == tile.cascode_fingers
    for first, _, second, body, parameters in found:
        assert {first, second} == {"sc", "sum"} and body == "vdd"
        assert parameters == pytest.approx({"w": sizes.cascode_w, "l": sizes.cascode_l}, rel=1e-9)


def test_decaps_on_their_rails(tile):
    sizes = tile.sizes
    plates = Counter()
    for model, nets, parameters in kit_devices(tile.spice(), tile.name):
        if model == MIM:
            assert parameters == pytest.approx({"w": sizes.decap_side, "l": sizes.decap_side}, rel=1e-9)
            plates[nets] += 1
    units = sizes.decap_units
    assert plates == {("pg", "vdd"): units, ("mcg", "vdd"): units, ("pcb", "vdd"): units, ("sum", "vss"): units}


# PORTS AND HIERARCHY
def test_ports(tile, generator):
    assert tile.ports == ("vdd", "vss", "pg", "mcg", "pcb") + SINKS + SOURCES
    assert generator.ports == ("vdd", "vss") + SINKS + SOURCES


@pytest.mark.parametrize("view", ["write_gds", "lef"])
@pytest.mark.parametrize("kind", [BiasGenerator, CurrentReference, DistributionTile])
def test_undrawn_blocks_refuse_layout_views(kind, view, tmp_path):
    cell = kind()
    with pytest.raises(CellError) as caught:
        getattr(cell, view)(tmp_path / "block.gds") if view == "write_gds" else cell.lef()
    assert caught.value.field == "layout" and "only its SPICE view" in caught.value.rule
    assert not (tmp_path / "block.gds").exists()


def test_generator_holds_one_reference_and_one_tile(generator):
    body = subcircuits(generator.spice())[generator.name]
    assert [words[-1] for words in body[1:]] == ["current_reference", "distribution_tile"]
    assert all(words[1:6] == ["vdd", "vss", "pg", "mcg", "pcb"] for words in body[1:])


def test_no_multiplier_on_our_subcircuits(generator):
    bodies = subcircuits(generator.spice())
    for body in bodies.values():
        for words in body[1:]:
            assert not any(word.lower().startswith("m=") for word in words)


def test_no_instance_past_the_model_bins(generator):
    widths = [parameters.get("w", 0.0) for _, _, parameters in kit_devices(generator.spice(), generator.name)]
    assert widths and max(widths) <= MODEL_BIN_WIDTH


# REFUSED SIZES
def test_sink_length_limit():
    DistributionTile(sink_w=20.0, sink_l=6.0)
    with pytest.raises(CellError, match="sink_l = 5.995"):
        DistributionTile(sink_w=21.0, sink_l=5.995)


def test_sink_area_limit():
    with pytest.raises(CellError, match="sink_w \\* sink_l"):
        DistributionTile(sink_w=12.0, sink_l=9.995)


def test_source_area_limit():
    sizes = dataclasses.replace(ReferenceSizes.load(), source_ip_fingers=12, source_ic_fingers=4)
    DistributionTile(sizes=sizes)
    with pytest.raises(CellError, match="320 um2"):
        DistributionTile(sizes=dataclasses.replace(sizes, line_w=9.995))


@pytest.mark.parametrize("field, offset", [("copy_l", 0.5), ("copy_l", -0.005), ("copy_w", -1.0)])
def test_copy_of_another_size(field, offset):
    sizes = ReferenceSizes.load()
    DistributionTile(copy_w=sizes.line_w, copy_l=sizes.line_l)
    value = round((sizes.line_l if field == "copy_l" else sizes.line_w) + offset, 3)
    with pytest.raises(CellError, match=f"{field} = {value}.*line's"):
        DistributionTile(**{field: value})


def test_odd_finger_count():
    sizes = dataclasses.replace(ReferenceSizes.load(), source_ic_fingers=5)
    with pytest.raises(CellError, match="source_ic_fingers = 5"):
        DistributionTile(sizes=sizes)


@pytest.mark.parametrize("field, value", [("sink_l", "ten"), ("sink_w", None), ("copy_l", float("nan")),
                                          ("sizes", None)])
def test_garbled_fields(field, value):
    with pytest.raises(CellError, match=field):
        DistributionTile(**{field: value})


def test_generator_refuses_a_tile_on_other_lines():
    sizes = dataclasses.replace(ReferenceSizes.load(), line_l=2.5)
    with pytest.raises(CellError, match="line_l"):
        BiasGenerator(tile=DistributionTile(sizes=sizes))


def test_generator_refuses_one_name_twice():
    with pytest.raises(CellError, match="tile.name"):
        BiasGenerator(tile=DistributionTile(name="current_reference"))


def test_generator_refuses_a_garbled_child():
    with pytest.raises(CellError, match="reference"):
        BiasGenerator(reference=None)
    BiasGenerator(reference=CurrentReference(), tile=DistributionTile())


def test_refusal_names_the_sink_size():
    with pytest.raises(CellError, match="DistributionTile: sink_w = 20.01"):
        DistributionTile(sink_w=20.01)
