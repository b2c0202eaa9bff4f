from dataclasses import replace

from .blocks import BiasGenerator, CurrentReference, DistributionTile, ReferenceSizes
from .blocks.arrays import LineArray, SinkArray, StackArray
from .blocks.groups import CascodeArray, CtatAmplifier, KxArray, PnpCell, ResistorFrames, StartUp
from .cell import Cell
from .composites import (BulkDrivenPair, BulkDrivenQfgPair, CommonCentroidPair, MirrorArray, QuasiFloatingGate,
                         SelfCascode)
from .primitives import HighPolyResistor, MimCapacitor, Nfet, Pfet, VerticalPnp, XhighPolyResistor
from .rings import GuardRing, WellTie


def mirror_4to1() -> MirrorArray:
    """The 4:1 mirror that the mirror bench measures."""
    return MirrorArray(name="mirror_4to1", polarity="n", w=12.0, l=6.0, ratios=(1, 4), drains=("in", "out"))


def selfcascode_n() -> SelfCascode:
    """The NMOS stack that the selfcascode bench measures, sized like the reference's NMOS mirror."""
    return SelfCascode(name="selfcascode_n", polarity="n", drain_w=4.0, drain_l=2.0, source_w=4.0, source_l=8.0)


def bulk_pair() -> BulkDrivenPair:
    """The input pair that the bulk-driven bench measures."""
    return BulkDrivenPair(name="bulk_pair", w=5.0, l=1.0, fingers=4, drain_a="da", drain_b="db", gate="g",
                          source="vdd", well_a="input_a", well_b="input_b")


def qfg_p() -> QuasiFloatingGate:
    """The bulk-driven QFG PMOS that the qfg bench measures, with 0.4 pF of coupling.

    M1 keeps the thesis's 20/0.3 um as four fingers of 5 um, which in sky130 is twice the
    shortest gate. M_b goes from 30/2 um to 0.42/2 um, because its leakage sets the high-pass
    corner (2.8 GOhm and 122 Hz at tt and 125 C).
    """
    return QuasiFloatingGate(name="qfg_p", w=5.0, l=0.3, fingers=4, off_w=0.42, off_l=2.0,
                             cap_w=13.995, cap_l=13.99, input="in", drain="d", source="s", body="in")


def _sizes(**changes) -> ReferenceSizes:
    return replace(ReferenceSizes.load(), **changes)


def line_array_cells() -> list[LineArray]:
    """The block's line array and three of other sizes: long fingers, short fingers and six rows."""
    cells = [LineArray()]
    for name, rows, changes in [
        ("line_array_w10_l4", 0, dict(line_w=10.0, line_l=4.0, diode_fingers=4, source_ip_fingers=4,
                                     source_ic_fingers=4)),
        ("line_array_w16_l0p5", 0, dict(line_w=16.0, line_l=0.5, diode_fingers=4, source_ip_fingers=36,
                                        source_ic_fingers=4)),
        ("line_array_w2p5_l16_r6", 6, dict(line_w=2.5, line_l=16.0, diode_fingers=8, source_ip_fingers=4,
                                           source_ic_fingers=4)),
    ]:
        sizes = _sizes(**changes)
        cells.append(LineArray(name=name, rows_count=rows, reference=CurrentReference(name=f"{name}_ref", sizes=sizes),
                               tile=DistributionTile(name=f"{name}_tile", sizes=sizes)))
    return cells


def stack_array_cells() -> list[StackArray]:
    """The block's stack array and two of other sizes, one with an odd unit count in each half."""
    cells = [StackArray()]
    for name, changes in [
        ("stack_array_w4_l2", dict(stack_drain_w=4.0, stack_drain_l=2.0, stack_source_w=0.5, stack_source_l=4.0,
                                   mirror_units=4, bias_sink_units=2, tail_units=2, stage2_sink_units=2)),
        ("stack_array_w20_l1", dict(stack_drain_w=20.0, stack_drain_l=1.0, stack_source_w=2.0, stack_source_l=2.0,
                                    mirror_units=6, bias_sink_units=4, tail_units=2, stage2_sink_units=2)),
    ]:
        cells.append(StackArray(name=name, reference=CurrentReference(name=f"{name}_ref", sizes=_sizes(**changes))))
    return cells


def sink_array_cells() -> list[SinkArray]:
    """The block's sink array and two of other sink sizes."""
    cells = [SinkArray()]
    for name, w, l in [("sink_array_w24_l6", 24.0, 6.0), ("sink_array_w8_l15", 8.0, 15.0)]:
        cells.append(SinkArray(name=name, tile=DistributionTile(name=f"{name}_tile", sink_w=w, sink_l=l)))
    return cells


def group_cells() -> list[Cell]:
    """The block's other device groups, each with a test cell of other sizes."""
    kx_line = next(cell for cell in line_array_cells() if cell.name == "line_array_w10_l4")
    amplifier = _sizes(input_w=4.0, input_l=1.0, input_fingers=4, load_w=1.0, load_l=0.5, stage2_w=2.0,
                       stage2_l=0.3, stage2_fingers=3)
    cascodes = _sizes(cascode_w=4.0, cascode_l=0.5, cascode_fingers=5, bias_w=1.0, bias_l=2.0)
    resistors = _sizes(rp_w=1.41, rp_l=10.0, rp_segments=2, rc_w=0.69, rc_l=5.0, rc_segments=3, rz_w=2.85,
                       rz_l=3.0, rz_segments=1)
    startup = _sizes(pullup_count=30, pullup_w=0.5, pullup_l=0.5, sense_w=1.0, sense_l=0.5, injector_w=1.0,
                     injector_l=1.0, inverter_p_w=1.0, inverter_p_l=0.3, inverter_n_w=0.5, inverter_n_l=0.5,
                     gate_n_w=4.0, gate_p_w=8.0, gate_l=0.3, monitor_w=4.0, monitor_l=1.0, monitor_fingers=3,
                     monitor_diode_w=0.5, monitor_diode_l=2.0, release_w=0.5, release_l=8.0, hold_w=6.0, hold_l=4.0,
                     hold_fingers=3, sense_fingers=3, copy_n_w=0.5, copy_n_l=2.0, copy_p_w=1.0, copy_p_l=0.5,
                     copy_fingers=3)
    return [
        KxArray(),
        KxArray(name="kx_array_w10_l4", line=kx_line, rows_count=2),
        CtatAmplifier(),
        CtatAmplifier(name="ctat_amplifier_w4_l1", reference=CurrentReference(name="amp_w4_ref", sizes=amplifier)),
        CascodeArray(),
        CascodeArray(name="cascodes_w4_l0p5", reference=CurrentReference(name="cascodes_w4_ref", sizes=cascodes),
                     tile=DistributionTile(name="cascodes_w4_tile", sizes=cascodes)),
        ResistorFrames(),
        ResistorFrames(name="resistors_wide", reference=CurrentReference(name="resistors_wide_ref", sizes=resistors)),
        PnpCell(),
        PnpCell(name="ctat_pnp_w3p40", reference=CurrentReference(name="pnp_w3p40_ref", pnp_size="W3p40L3p40")),
        StartUp(),
        StartUp(name="startup_30", reference=CurrentReference(name="startup_30_ref", sizes=startup)),
    ]


def signoff_cells() -> list[Cell]:
    """Every cell that the sign-off configuration lists."""
    return [mirror_4to1()] + [
        Nfet(name="nfet_min", w=0.42, l=0.15),
        Pfet(name="pfet_min", w=0.42, l=0.15),
        Nfet(name="nfet_4f_l1", w=2.0, l=1.0, fingers=4),
        Pfet(name="pfet_4f_l0p5", w=2.0, l=0.5, fingers=4),
        Nfet(name="nfet_w19p22_8f", w=19.22, l=6.875, fingers=8),
        Pfet(name="pfet_w13p655_2f", w=13.655, l=2.67, fingers=2),
        Nfet(name="nfet_wmax", w=27.04, l=0.5),
        Pfet(name="pfet_wmax", w=27.04, l=0.5),
        Nfet(name="nfet_tied", w=2.0, l=1.0, fingers=4, drain="out", gate="bias", source="vss", body="vss"),
        Pfet(name="pfet_tied", w=1.0, l=0.5, fingers=3, source="vdd", body="vdd"),
        Nfet(name="nfet_tied_wmax", w=27.04, l=0.5, fingers=2, source="vss", body="vss"),
        Pfet(name="pfet_tied_top_tap", w=20.0, l=2.0, fingers=1, source="s", body="s"),
        XhighPolyResistor(name="xhigh_min", w=0.35, l=0.51),
        XhighPolyResistor(name="xhigh_4s_l20", w=0.35, l=20.0, segments=4),
        XhighPolyResistor(name="xhigh_w5p73_2s", w=5.73, l=1.0, segments=2),
        HighPolyResistor(name="high_min", w=0.35, l=0.51),
        HighPolyResistor(name="high_4s_l20", w=0.35, l=20.0, segments=4),
        HighPolyResistor(name="high_w5p73_2s", w=5.73, l=1.0, segments=2),
        MimCapacitor(name="mim_min", w=2.0, l=2.0),
        MimCapacitor(name="mim_large", w=30.0, l=24.0),
        MimCapacitor(name="mim_pair", w=23.0, l=23.0, units=2),
        VerticalPnp(name="pnp_w0p68", size="W0p68L0p68"),
        VerticalPnp(name="pnp_w3p40", size="W3p40L3p40"),
        CommonCentroidPair(name="pair_n_abba", polarity="n", w=2.0, l=1.0, fingers=2, body="vss"),
        CommonCentroidPair(name="pair_n_abbaabba", polarity="n", w=1.0, l=0.5, fingers=4,
                           source="vss", body="vss"),
        CommonCentroidPair(name="pair_p_abba", polarity="p", w=2.0, l=1.0, fingers=2, body="vdd"),
        CommonCentroidPair(name="pair_p_abbaabba", polarity="p", w=1.0, l=2.0, fingers=4,
                           gate_a="da", source="vdd", body="vdd"),
        MirrorArray(name="mirror_1x5", polarity="n", w=2.0, l=1.0, ratios=(1, 1, 1, 1, 1),
                    drains=("in", "out1", "out2", "out3", "out4")),
        CommonCentroidPair(name="pair_n_w16", polarity="n", w=16.0, l=1.0, fingers=2, source="vss", body="vss"),
        MirrorArray(name="mirror_p_w32", polarity="p", w=32.0, l=2.0, ratios=(1, 2), drains=("in", "out"),
                    source="vdd", body="vdd"),
        selfcascode_n(),
        SelfCascode(name="selfcascode_p", polarity="p", drain_w=4.0, drain_l=2.0, source_w=4.0, source_l=8.0,
                    source="vdd", body="vdd"),
        SelfCascode(name="selfcascode_n_wide", polarity="n", drain_w=16.0, drain_l=4.0, source_w=2.0, source_l=4.0,
                    fingers=4, source="vss", body="vss"),
        SelfCascode(name="selfcascode_n_min", polarity="n", drain_w=0.42, drain_l=0.15, source_w=0.42,
                    source_l=0.2),
        SelfCascode(name="selfcascode_p_wmax", polarity="p", drain_w=27.04, drain_l=0.5, source_w=27.04,
                    source_l=2.0, fingers=2),
        bulk_pair(),
        BulkDrivenPair(name="bulk_pair_min", w=0.42, l=0.15, fingers=2),
        BulkDrivenPair(name="bulk_pair_wmax", w=26.12, l=0.5, fingers=6),
        BulkDrivenPair(name="bulk_pair_w26p58", w=26.58, l=0.5, fingers=4),
        qfg_p(),
        BulkDrivenQfgPair(name="bdqfg_pair", w=5.0, l=0.3, fingers=4, off_w=0.42, off_l=2.0,
                          cap_w=13.995, cap_l=13.99),
        QuasiFloatingGate(name="qfg_n", polarity="n", w=20.0, l=0.5, fingers=2, off_w=0.42, off_l=1.0,
                          cap_w=2.0, cap_l=2.0, rail="vdd", source="vss", body="vss", bulk_driven=False),
        BulkDrivenQfgPair(name="bdqfg_pair_min", w=0.42, l=0.15, off_w=0.42, off_l=0.15, cap_w=2.0, cap_l=2.0),
        QuasiFloatingGate(name="qfg_p_edge", w=1.0, l=0.15, fingers=12, off_w=27.04, off_l=0.15,
                          cap_w=2.0, cap_l=3.0, cap_units=2),
        GuardRing(name="ring_ptap_pair", kind="ptap", net="vss",
                  inner=CommonCentroidPair(name="pair_n_bare", polarity="n", w=1.0, l=0.5, source="vss",
                                           body="vss", ring=False)),
        GuardRing(name="ring_ntap_mirror", kind="ntap", net="vdd",
                  inner=MirrorArray(name="mirror_p_bare", polarity="p", w=2.0, l=1.0, ratios=(1, 1),
                                    source="vdd", body="vdd", ring=False)),
        GuardRing(name="ring_ptap_wells", kind="ptap", net="vss",
                  inner=BulkDrivenPair(name="bulk_pair_bare", w=2.0, l=0.5, fingers=2, ring=False)),
        WellTie(name="welltie_p", kind="ptap", length=5.0, net="vss"),
        WellTie(name="welltie_n", kind="ntap", length=5.0, net="vdd"),
    ] + line_array_cells() + stack_array_cells() + sink_array_cells() + group_cells()


def schematic_cells() -> list[Cell]:
    """Cells that the sign-off judges at schematic level only, because they have no layout yet."""
    return [BiasGenerator()]
