import dataclasses
import re

import pytest

from rusticbias.blocks import CurrentReference, ReferenceSizes, SizesError
from rusticbias.blocks.sizes import SIZES_FILE
from rusticbias.cell import CellError

from .netlists import MODEL_BIN_WIDTH, subcircuits



@pytest.fixture(scope="module")
def reference():
    return CurrentReference()


def instance(reference, name: str) -> list[str]:
    for words in subcircuits(reference.spice())[reference.name][1:]:
        if words[0] == f"X{name}":
            return words
    raise AssertionError(f"no instance {name}")


def parameters(words: list[str]) -> dict[str, float]:
    return {key.lower(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}


# DEVICES
def test_pnp_collector_is_vss(reference):
    words = instance(reference, "q1")
    assert words[1:4] == ["e", "vss", "vss"]
    pnp = subcircuits(reference.spice())[words[-1]]
    assert pnp[0] == ["e", "b", "vss"]
    assert pnp[1][1] == "vss" and pnp[1][-1] == "sky130_fd_pr__pnp_05v5_W0p68L0p68"


def test_miller_network_keeps_the_bottom_plate_on_mcg(reference):
    # o1, Rz, z, Cc, mcg: the MiM's met3 bottom plate (its second port) must be the second-stage output.
    cc = instance(reference, "cc")
    assert cc[1:3] == ["z", "mcg"]
    capacitor = subcircuits(reference.spice())[cc[-1]]
    assert capacitor[0] == ["top", "bottom"]
    assert all(words[1:3] == ["top", "bottom"] for words in capacitor[1:])
    assert instance(reference, "rz")[1:3] == ["z", "o1"]


@pytest.mark.parametrize("instance_name, model", [("rp", "res_high_po"), ("rz", "res_high_po"),
                                                   ("rc", "res_xhigh_po")])
def test_resistor_types(reference, instance_name, model):
    cell = instance(reference, instance_name)[-1]
    lines = subcircuits(reference.spice())[cell][1:]
    assert lines and all(re.fullmatch(rf"sky130_fd_pr__{model}_0p\d\d", words[4]) for words in lines)


ROLE_SIZES = {
    "line": ("line_w", "line_l"), "kx": ("line_w", "line_l"), "cascode": ("cascode_w", "cascode_l"),
    "bias": ("bias_w", "bias_l"), "input": ("input_w", "input_l"), "load": ("load_w", "load_l"),
    "stage2": ("stage2_w", "stage2_l"), "pullup": ("pullup_w", "pullup_l"), "sense": ("sense_w", "sense_l"),
    "injector": ("injector_w", "injector_l"), "inverter_p": ("inverter_p_w", "inverter_p_l"),
    "inverter_n": ("inverter_n_w", "inverter_n_l"), "gate_n": ("gate_n_w", "gate_l"),
    "gate_p": ("gate_p_w", "gate_l"), "monitor": ("monitor_w", "monitor_l"),
    "monitor_diode": ("monitor_diode_w", "monitor_diode_l"), "release": ("release_w", "release_l"),
    "hold": ("hold_w", "hold_l"), "ng_copy": ("copy_n_w", "copy_n_l"), "copy_diode": ("copy_p_w", "copy_p_l"),
    "copy_mirror": ("copy_p_w", "copy_p_l"),
}


def test_every_mos_at_its_size(reference):
    sizes = reference.sizes
    bodies = subcircuits(reference.spice())
    for role, (w, l) in ROLE_SIZES.items():
        lines = bodies[reference.cells[role].name][1:]
        assert lines, role
        for words in lines:
            assert parameters(words) == pytest.approx({"w": getattr(sizes, w), "l": getattr(sizes, l)}, rel=1e-9), role
    for role in ("mirror", "bias_sink", "tail", "stage2_sink"):
        for words in bodies[reference.cells[role].name][1:]:
            side = "drain" if words[0].startswith("XD") else "source"
            assert parameters(words) == pytest.approx({"w": getattr(sizes, f"stack_{side}_w"),
                                                       "l": getattr(sizes, f"stack_{side}_l")}, rel=1e-9), role


def test_finger_counts(reference):
    sizes = reference.sizes
    bodies = subcircuits(reference.spice())
    assert len(bodies[reference.cells["line"].name]) - 1 == sizes.diode_fingers
    assert len(bodies[reference.cells["kx"].name]) - 1 == sizes.diode_fingers * sizes.k
    assert len(bodies[reference.cells["mirror"].name]) - 1 == 2 * sizes.mirror_units
    pullups = [words for words in bodies[reference.name][1:] if words[-1] == reference.cells["pullup"].name]
    assert len(pullups) == sizes.pullup_count
    assert len(bodies[reference.cells["monitor"].name]) - 1 == sizes.monitor_fingers
    assert len(bodies[reference.cells["hold"].name]) - 1 == sizes.hold_fingers
    assert len(bodies[reference.cells["sense"].name]) - 1 == sizes.sense_fingers
    assert len(bodies[reference.cells["copy_mirror"].name]) - 1 == sizes.copy_fingers


# START-UP
def test_sense_needs_ng_and_the_line_current(reference):
    # ng keeps its charge when the supply falls, so the sense node is released only through a second device
    # whose gate carries a copy of the I_P line's current.
    sense, monitored = instance(reference, "msd"), instance(reference, "msm")
    assert sense[1:5] == ["sn", "ng", "sx", "vss"]
    assert monitored[1:5] == ["sx", "pm", "vss", "vss"]
    assert instance(reference, "mpm")[1:5] == ["pm", "pg", "vdd", "vdd"]
    assert instance(reference, "mnm")[1:5] == ["pm", "pm", "vss", "vss"]
    assert sense[-1] == monitored[-1] == reference.cells["sense"].name


def test_copy_of_ng_pulls_the_sense_node_up(reference):
    # a line that carries less than ng asks for must fire the start-up, so ng's own copy feeds sn
    assert instance(reference, "mnq")[1:5] == ["nq", "ng", "vss", "vss"]
    assert instance(reference, "mpq")[1:5] == ["nq", "nq", "vdd", "vdd"]
    assert instance(reference, "mpo")[1:5] == ["sn", "nq", "vdd", "vdd"]


def test_injector_signal_is_held(reference):
    assert instance(reference, "mi2n")[1:5] == ["sna", "snb", "vss", "vss"]
    assert instance(reference, "mi2n")[-1] == reference.cells["release"].name
    assert instance(reference, "mch")[1:5] == ["vss", "sna", "vss", "vss"]
    gates = {words[0]: words[2] for words in subcircuits(reference.spice())[reference.name][1:]}
    assert gates["Xmij1"] == gates["Xmij2"] == gates["Xmtn1"] == gates["Xmtn2"] == "sna"
    assert gates["Xmtp1"] == gates["Xmtp2"] == "snb"


def test_kx_body_is_its_source(reference):
    words = instance(reference, "mpk")
    assert words[3] == words[4] == "s"


def test_no_instance_past_the_model_bins(reference):
    for body in subcircuits(reference.spice()).values():
        for words in body[1:]:
            width = parameters(words).get("w", 0.0)
            assert width <= MODEL_BIN_WIDTH


def test_no_multiplier_on_our_subcircuits(reference):
    ours = set(subcircuits(reference.spice()))
    for body in subcircuits(reference.spice()).values():
        for words in body[1:]:
            if words[-1] in ours or any(word in ours for word in words):
                assert not any(word.lower().startswith("m=") for word in words)


def test_ports(reference):
    assert reference.ports == ("vdd", "vss", "pg", "mcg", "pcb")


# SIZES
def test_committed_sizes_load():
    assert ReferenceSizes.load(SIZES_FILE).k >= 2


def test_sizes_missing_file(tmp_path):
    with pytest.raises(SizesError, match="missing"):
        ReferenceSizes.load(tmp_path / "none.toml")


def test_sizes_garbled(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[lines]\nline_w = = 10\n")
    with pytest.raises(SizesError):
        ReferenceSizes.load(path)


def test_sizes_missing_entry(tmp_path):
    text = SIZES_FILE.read_text().replace("cc_units = ", "cc_count = ")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(SizesError, match="cc_units"):
        ReferenceSizes.load(path)


@pytest.mark.parametrize("field, value", [("rz_segments", 0), ("line_l", -2.0), ("k", 2.5)])
def test_sizes_bad_value(field, value):
    sizes = ReferenceSizes.load()
    with pytest.raises(SizesError, match=field):
        dataclasses.replace(sizes, **{field: value})


def test_reference_refuses_a_stack_without_a_larger_drain_side():
    sizes = dataclasses.replace(ReferenceSizes.load(), stack_drain_w=1.0, stack_source_w=16.0)
    with pytest.raises(CellError):
        CurrentReference(sizes=sizes)


@pytest.mark.parametrize("field, value", [("cascode_w", 27.1), ("rp_w", 0.7), ("gate_l", 0.14),
                                          ("stack_drain_w", 0.3), ("monitor_w", 0.41), ("hold_l", 0.1),
                                          ("copy_n_w", 27.045), ("copy_p_l", 0.145), ("copy_p_w", 0.41)])
def test_refusal_names_the_size(field, value):
    sizes = dataclasses.replace(ReferenceSizes.load(), **{field: value})
    with pytest.raises(CellError, match=f"CurrentReference: {field} = {value}"):
        CurrentReference(sizes=sizes)


def test_refusal_names_the_pnp_size():
    with pytest.raises(CellError, match="pnp_size = 'W1p70L1p70'"):
        CurrentReference(pnp_size="W1p70L1p70")
