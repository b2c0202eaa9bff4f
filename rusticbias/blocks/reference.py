from dataclasses import dataclass, field
from functools import cached_property

from ..cell import Cell
from ..composites import SelfCascode
from ..primitives import HighPolyResistor, MimCapacitor, Nfet, Pfet, VerticalPnp, XhighPolyResistor
from .sizes import ReferenceSizes
from .wiring import WiredBlock, build_cells

PORTS = ("vdd", "vss", "pg", "mcg", "pcb")


STACK_ROLES = ("mirror", "bias_sink", "tail", "stage2_sink")


def size_name(role: str, field: str) -> str:
    """The field of the sizes file behind a device's field, for a refusal."""
    if role in STACK_ROLES:
        return f"{role}_units" if field == "fingers" else f"stack_{field}"
    if role in ("gate_n", "gate_p") and field == "l":
        return "gate_l"
    if role in ("cc", "decap") and field in ("w", "l"):
        return f"{role}_side"
    if role in ("copy_diode", "copy_mirror"):
        return "copy_fingers" if field == "fingers" else f"copy_p_{field}"
    prefix = {"kx": "line", "ng_copy": "copy_n"}.get(role, role)
    return f"{prefix}_{field}"


@dataclass(frozen=True, kw_only=True)
class CurrentReference(WiredBlock):
    """PTAT plus CTAT reference: PMOS beta multiplier, CTAT loop, cascode bias and start-up.

    The bias lines are ports for the distribution tile: pg (the I_P gate line), mcg (the M_C gate
    line) and pcb (the PMOS cascode bias). The start-up presets the CTAT loop while it injects,
    tying mcg to pg and the Miller capacitor's node z to the amplifier's mirror node m1. The
    sense node is pulled down only while ng is up and a copy of one line finger carries current,
    because ng keeps its charge when the supply falls. The injectors and the NMOS preset gates
    share the buffered signal sna, and the PMOS preset gates let go first, never after them.
    """

    name: str = "current_reference"
    sizes: ReferenceSizes = field(default_factory=ReferenceSizes.load)
    pnp_size: str = "W0p68L0p68"  # the kit's emitter size, which the sizing script's V_EB assumes

    def check(self) -> None:
        self.cells  # builds every device, so a bad size is refused here

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    # DEVICES
    @cached_property
    def cells(self) -> dict[str, Cell]:
        s = self.sizes
        prefix = self.name

        def unit(role: str, count: int) -> SelfCascode:
            return SelfCascode(name=f"{prefix}_{role}", polarity="n", drain_w=s.stack_drain_w,
                               drain_l=s.stack_drain_l, source_w=s.stack_source_w, source_l=s.stack_source_l,
                               fingers=count)

        makers = {
            "line": lambda: Pfet(name=f"{prefix}_line", w=s.line_w, l=s.line_l, fingers=s.diode_fingers),
            "kx": lambda: Pfet(name=f"{prefix}_kx", w=s.line_w, l=s.line_l, fingers=s.diode_fingers * s.k),
            "cascode": lambda: Pfet(name=f"{prefix}_cascode", w=s.cascode_w, l=s.cascode_l, fingers=s.cascode_fingers),
            "rp": lambda: HighPolyResistor(name=f"{prefix}_rp", w=s.rp_w, l=s.rp_l, segments=s.rp_segments),
            "mirror": lambda: unit("mirror", s.mirror_units),
            "bias": lambda: Pfet(name=f"{prefix}_bias", w=s.bias_w, l=s.bias_l),
            "bias_sink": lambda: unit("bias_sink", s.bias_sink_units),
            "pnp": lambda: VerticalPnp(name=f"{prefix}_pnp", size=self.pnp_size),
            "rc": lambda: XhighPolyResistor(name=f"{prefix}_rc", w=s.rc_w, l=s.rc_l, segments=s.rc_segments),
            "input": lambda: Nfet(name=f"{prefix}_input", w=s.input_w, l=s.input_l, fingers=s.input_fingers),
            "load": lambda: Pfet(name=f"{prefix}_load", w=s.load_w, l=s.load_l),
            "tail": lambda: unit("tail", s.tail_units),
            "stage2": lambda: Pfet(name=f"{prefix}_stage2", w=s.stage2_w, l=s.stage2_l, fingers=s.stage2_fingers),
            "stage2_sink": lambda: unit("stage2_sink", s.stage2_sink_units),
            "cc": lambda: MimCapacitor(name=f"{prefix}_cc", w=s.cc_side, l=s.cc_side, units=s.cc_units),
            "rz": lambda: HighPolyResistor(name=f"{prefix}_rz", w=s.rz_w, l=s.rz_l, segments=s.rz_segments),
            "decap": lambda: MimCapacitor(name=f"{prefix}_decap", w=s.decap_side, l=s.decap_side, units=s.decap_units),
            "pullup": lambda: Pfet(name=f"{prefix}_pullup", w=s.pullup_w, l=s.pullup_l),
            "sense": lambda: Nfet(name=f"{prefix}_sense", w=s.sense_w, l=s.sense_l, fingers=s.sense_fingers),
            "injector": lambda: Nfet(name=f"{prefix}_injector", w=s.injector_w, l=s.injector_l),
            "inverter_p": lambda: Pfet(name=f"{prefix}_inverter_p", w=s.inverter_p_w, l=s.inverter_p_l),
            "inverter_n": lambda: Nfet(name=f"{prefix}_inverter_n", w=s.inverter_n_w, l=s.inverter_n_l),
            "gate_n": lambda: Nfet(name=f"{prefix}_gate_n", w=s.gate_n_w, l=s.gate_l),
            "gate_p": lambda: Pfet(name=f"{prefix}_gate_p", w=s.gate_p_w, l=s.gate_l),
            "monitor": lambda: Pfet(name=f"{prefix}_monitor", w=s.monitor_w, l=s.monitor_l,
                                    fingers=s.monitor_fingers),
            "monitor_diode": lambda: Nfet(name=f"{prefix}_monitor_diode", w=s.monitor_diode_w, l=s.monitor_diode_l),
            "release": lambda: Nfet(name=f"{prefix}_release", w=s.release_w, l=s.release_l),
            "hold": lambda: Nfet(name=f"{prefix}_hold", w=s.hold_w, l=s.hold_l, fingers=s.hold_fingers),
            "ng_copy": lambda: Nfet(name=f"{prefix}_ng_copy", w=s.copy_n_w, l=s.copy_n_l),
            "copy_diode": lambda: Pfet(name=f"{prefix}_copy_diode", w=s.copy_p_w, l=s.copy_p_l),
            "copy_mirror": lambda: Pfet(name=f"{prefix}_copy_mirror", w=s.copy_p_w, l=s.copy_p_l,
                                        fingers=s.copy_fingers),
        }
        return build_cells(self, makers, size_name)

    # CONNECTIONS
    def connections(self) -> list[tuple[str, str, tuple[str, ...]]]:
        """(instance, cell role, nets in the order of the cell's ports)."""
        s = self.sizes
        wiring = [
            # PTAT core
            ("mp1", "line", ("pg", "pg", "vdd", "vdd")),
            ("mn1", "mirror", ("pg", "ng", "vss", "vss")),
            ("rp", "rp", ("vdd", "s", "vss")),
            ("mpk", "kx", ("k", "pg", "s", "s")),
            ("mpkc", "cascode", ("ng", "pcb", "k", "vdd")),
            ("mn2", "mirror", ("ng", "ng", "vss", "vss")),

            # cascode bias
            ("mpb", "bias", ("pcb", "pcb", "vdd", "vdd")),
            ("mnb", "bias_sink", ("pcb", "ng", "vss", "vss")),

            # CTAT path
            ("mpe", "line", ("e", "pg", "vdd", "vdd")),
            ("q1", "pnp", ("e", "vss", "vss")),
            ("ma1", "input", ("m1", "e", "t", "vss")),
            ("ma2", "input", ("o1", "f", "t", "vss")),
            ("ml1", "load", ("m1", "m1", "vdd", "vdd")),
            ("ml2", "load", ("o1", "m1", "vdd", "vdd")),
            ("mt", "tail", ("t", "ng", "vss", "vss")),
            ("ms2", "stage2", ("mcg", "o1", "vdd", "vdd")),
            ("mk2", "stage2_sink", ("mcg", "ng", "vss", "vss")),
            ("cc", "cc", ("z", "mcg")),
            ("rz", "rz", ("z", "o1", "vss")),
            ("mc", "line", ("c", "mcg", "vdd", "vdd")),
            ("mcc", "cascode", ("f", "pcb", "c", "vdd")),
            ("rc", "rc", ("f", "vss", "vss")),

            # decoupling
            ("cdpg", "decap", ("pg", "vdd")),
            ("cdmcg", "decap", ("mcg", "vdd")),
            ("cdpcb", "decap", ("pcb", "vdd")),
            ("cdng", "decap", ("ng", "vss")),

            # start-up
            ("msd", "sense", ("sn", "ng", "sx", "vss")),
            ("msm", "sense", ("sx", "pm", "vss", "vss")),
            ("mpm", "monitor", ("pm", "pg", "vdd", "vdd")),
            ("mnm", "monitor_diode", ("pm", "pm", "vss", "vss")),
            ("mnq", "ng_copy", ("nq", "ng", "vss", "vss")),
            ("mpq", "copy_diode", ("nq", "nq", "vdd", "vdd")),
            ("mpo", "copy_mirror", ("sn", "nq", "vdd", "vdd")),
            ("mi1p", "inverter_p", ("snb", "sn", "vdd", "vdd")),
            ("mi1n", "inverter_n", ("snb", "sn", "vss", "vss")),
            ("mi2p", "inverter_p", ("sna", "snb", "vdd", "vdd")),
            ("mi2n", "release", ("sna", "snb", "vss", "vss")),
            ("mch", "hold", ("vss", "sna", "vss", "vss")),
            ("mij1", "injector", ("pg", "sna", "vss", "vss")),
            ("mij2", "injector", ("pcb", "sna", "vss", "vss")),
            ("mtn1", "gate_n", ("mcg", "sna", "pg", "vss")),
            ("mtp1", "gate_p", ("mcg", "snb", "pg", "vdd")),
            ("mtn2", "gate_n", ("z", "sna", "m1", "vss")),
            ("mtp2", "gate_p", ("z", "snb", "m1", "vdd")),
        ]
        chain = ["vdd"] + [f"pu{index}" for index in range(1, s.pullup_count)] + ["sn"]
        wiring += [(f"mpu{index}", "pullup", (chain[index + 1], "vss", chain[index], "vdd"))
                   for index in range(s.pullup_count)]
        return wiring
