from dataclasses import dataclass, field

from ..cell import Cell, CellError
from ..geometry import Layout
from ..rings import draw_ring, ring_kind
from ..routing import pin, track, via_stack
from ..tech import snap
from .arrays import (COLUMN_WIDTH, PIN_LENGTH, BlockPart, Exits, LineArray, RowSpec, Unit, add_pins, check_rows,
                     draw_rows, slot_rows, wire_array, with_dummies)
from .reference import CurrentReference
from .tile import DistributionTile
from .wiring import WiredBlock, check_members

GROUP_GAP = 3.0       # between the rings of two groups of one cell
JOIN_PITCH = 1.0      # met3 tracks that join a net across groups
JOIN_WIDTH = 0.4
FRAME_GAP = 1.0       # between two resistor frames
CHAIN_ROW = 25        # series pull-up fingers in one row


# ROWS OF SINGLE DEVICES
def device_fingers(unit: Unit, source: str) -> list[tuple[str, str, str]]:
    """A device's fingers turned in turn, so that neighbours share a column, starting from the source."""
    fingers = []
    for index in range(unit.fingers):
        if index % 2 == 0:
            fingers.append((source, unit.gate, unit.drain))
        else:
            fingers.append((unit.drain, unit.gate, source))
    return fingers


def fingers_ending_on_drain(unit: Unit, source: str) -> list[tuple[str, str, str]]:
    """A device's fingers turned in turn, ending on the drain so that the next device can share that column."""
    if unit.fingers % 2:
        return device_fingers(unit, source)
    return device_fingers(Unit(unit.instance, source, unit.gate, unit.fingers), unit.drain)


def row_of(fingers: list[tuple[str, str, str]], w: float, l: float, field: str, body: str | None = None,
           bare: frozenset[str] = frozenset()) -> RowSpec:
    """One row; with a body net, a dummy at each end. Bare series nodes get no track."""
    if body is not None:
        fingers = with_dummies(fingers, body)
    tracks = tuple(dict.fromkeys(net for left, _, right in fingers for net in (left, right) if net not in bare))
    gates = tuple(dict.fromkeys(gate for _, gate, _ in fingers))
    return RowSpec(tuple(fingers), w, l, tracks, gates, field, not bare)


# GROUPS AND THEIR JOINS
@dataclass(frozen=True)
class Group:
    """One well or substrate region of a cell: its rows, the rail that feeds them, its ring."""

    name: str
    polarity: str
    rows: tuple[RowSpec, ...]
    rail: str
    bare: frozenset[str] = frozenset()


def draw_group(tech, group: Group) -> tuple[Layout, Exits]:
    layout = Layout(tech)
    rows = draw_rows(layout, tech, group.polarity, list(group.rows), group.rail, symmetric=False, bare=group.bare)
    exits = wire_array(layout, rows, group.rail, ring_kind(group.polarity), group.name)
    return layout, exits


def compose(tech, groups: list[Group], ports: tuple[str, ...]) -> Layout:
    """Places groups left to right and joins every net that leaves more than one of them.

    Each joined net gets a met3 track above the groups. A column climbs to it in met2, and
    a rail leaves its met3 lead through a met2 riser just outside its ring. A port on a
    joined track has its pin at the track's left end, and any other port keeps the pin of
    the one group it leaves.
    """
    layout = Layout(tech)
    placed: list[tuple[Exits, str]] = []
    x = 0.0
    for group in groups:
        part, exits = draw_group(tech, group)
        x0, y0, x1, _ = part.bbox()
        dx, dy = snap(x - x0), snap(-y0)
        layout.place(part, dx, dy, labels=True)
        columns = {net: snap(column + dx) for net, column in exits.columns.items()}
        outer = (exits.outer[0] + dx, exits.outer[1] + dy, exits.outer[2] + dx, exits.outer[3] + dy)
        placed.append((Exits(columns, snap(exits.top + dy), (snap(exits.lead[0] + dx), snap(exits.lead[1] + dy)),
                             outer), group.rail))
        x = snap(x1 + dx + GROUP_GAP)

    # EXITS BY NET
    leaves: dict[str, list[tuple[str, float, float]]] = {}
    for exits, rail in placed:
        for net, column in exits.columns.items():
            leaves.setdefault(net, []).append(("column", column, exits.top))
        leaves.setdefault(rail, []).append(("lead", exits.lead[0], exits.lead[1]))
    top = max(exits.top for exits, _ in placed)

    # JOINS ABOVE THE GROUPS
    joined = [net for net, points in leaves.items() if len(points) > 1]
    for index, net in enumerate(joined):
        y = snap(top + 0.8 + index * JOIN_PITCH)
        xs = []
        for kind, x, y0 in leaves[net]:
            if kind == "lead":
                x = snap(x + 0.3)
                via_stack(layout, net, x, y0, "met2", "met3", horizontal=False)
            track(layout, "met2", net, (x, y0), (x, y), COLUMN_WIDTH)
            via_stack(layout, net, x, y, "met2", "met3")
            xs.append(x)
        start = snap(min(xs) - 1.0)
        track(layout, "met3", net, (start, y), (max(xs) + 0.4, y), JOIN_WIDTH)
        if net in ports:
            pin(layout, net, "met3", start, y - JOIN_WIDTH / 2, start + PIN_LENGTH, y + JOIN_WIDTH / 2)

    # PINS OF NETS THAT LEAVE ONE GROUP
    for exits, rail in placed:
        single = {net: x for net, x in exits.columns.items() if net not in joined}
        lonely = Exits(single, exits.top, exits.lead, exits.outer)
        add_pins(layout, lonely, rail, tuple(net for net in ports if net not in joined))
    for net in ports:
        if net not in leaves:
            raise ValueError(f"port {net} leaves no group")
    return layout


# KX ARRAY
@dataclass(frozen=True, kw_only=True)
class KxArray(BlockPart):
    """The Kx PMOS, in one n-well of its own on its source s, in a p-tap ring on vss.

    The fingers stand in two-finger slots turned about the centre as in the line array. The
    well is drawn so that the nearest real finger stands exactly as far from its edge as the
    nearest finger of the line array stands from that array's well edge (3.96 um with the
    block's sizes), so that the 1x diode and the Kx device see one well-edge distance. The
    rest of the well only grows as far as the rows need.
    """

    name: str = "kx_array"
    line: LineArray = field(default_factory=LineArray)
    rows_count: int = 4

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, line=LineArray)
        if self.rows_count < 2 or self.rows_count % 2:
            raise CellError(kind, "rows_count", self.rows_count, "an even number of 2 or more")
        (_, cell, nets), = self.group()
        if nets[2] != nets[3]:
            raise CellError(kind, "kx body", nets[3], f"the source {nets[2]}, so that ln K sees no body effect")
        if self.rows_count // 2 > cell.fingers // 4:
            raise CellError(kind, "rows_count", self.rows_count, f"at most {2 * (cell.fingers // 4)}")
        check_rows(kind, self.tech, self.rows())

    @property
    def reference(self) -> CurrentReference:
        return self.line.reference

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.reference, ("kx",))]

    @property
    def extra_ports(self) -> tuple[str, ...]:
        return ("vss",)

    @property
    def source(self) -> str:
        return self.group()[0][2][2]

    def rows(self) -> list[RowSpec]:
        (_, cell, nets), = self.group()
        unit = Unit("kx", nets[0], nets[1], cell.fingers)
        return slot_rows([unit], nets[2], nets[3], cell.w, cell.l, self.rows_count, "line_w")

    def draw(self) -> Layout:
        tech = self.tech
        layout = Layout(tech)
        source = self.source
        rows = draw_rows(layout, tech, "p", self.rows(), source)
        real = [channel for row in rows for channel in row.channels if not channel[5]]
        margin = self.line.well_margin()
        box = (min(c[0] for c in real) - margin, min(c[1] for c in real) - margin,
               max(c[2] for c in real) + margin, max(c[3] for c in real) + margin)
        wells = layout.bbox({"nwell"})
        layout.rect("nwell", min(box[0], wells[0]), min(box[1], wells[1]), max(box[2], wells[2]),
                    max(box[3], wells[3]), source)
        exits = wire_array(layout, rows, source, "ptap", self.name, ring_net="vss")
        add_pins(layout, exits, source, self.ports)
        return layout


# CTAT AMPLIFIER
@dataclass(frozen=True, kw_only=True)
class CtatAmplifier(BlockPart):
    """The CTAT loop's amplifier less its tail and sink, which stand in stack_array.

    The input pair is one NMOS row in the order ABBA, with a dummy at each end, in a p-tap
    ring. The two loads and the second stage are two PMOS rows in one n-well with an n-tap
    ring. Rz and Cc are left to the resistor cell and the floorplan, where Cc's bottom plate
    goes on mcg.
    """

    name: str = "ctat_amplifier"
    reference: CurrentReference = field(default_factory=CurrentReference)

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, reference=CurrentReference)
        if self.reference.sizes.input_fingers % 2:
            raise CellError(kind, "input_fingers", self.reference.sizes.input_fingers,
                            "an even number, so that the pair's ABBA order repeats whole")
        for group in self.groups():
            check_rows(kind, self.tech, list(group.rows))

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.reference, ("input", "load", "stage2"))]

    def groups(self) -> list[Group]:
        devices = {instance: (cell, nets) for instance, cell, nets in self.group()}
        (input_cell, (drain_a, gate_a, tail, body_n)) = devices["ma1"]
        (_, (drain_b, gate_b, _, _)) = devices["ma2"]
        pattern = "ABBA" * (input_cell.fingers // 2)
        fingers = []
        for index, letter in enumerate(pattern):
            drain, gate = (drain_a, gate_a) if letter == "A" else (drain_b, gate_b)
            fingers.append((drain, gate, tail) if index % 2 == 0 else (tail, gate, drain))
        pair = row_of(fingers, input_cell.w, input_cell.l, "input_w", body_n)

        load_cell, (load_drain, load_gate, supply, body_p) = devices["ml1"]
        (_, (mirror_drain, _, _, _)) = devices["ml2"]
        loads = row_of([(load_drain, load_gate, supply), (supply, load_gate, mirror_drain)], load_cell.w, load_cell.l,
                       "load_w", body_p)
        stage_cell, (stage_drain, stage_gate, stage_source, _) = devices["ms2"]
        stage = row_of(device_fingers(Unit("ms2", stage_drain, stage_gate, stage_cell.fingers), stage_source),
                       stage_cell.w, stage_cell.l, "stage2_w", body_p)
        return [Group(f"{self.name}_pair", "n", (pair,), body_n),
                Group(f"{self.name}_loads", "p", (loads, stage), body_p)]

    def draw(self) -> Layout:
        return compose(self.tech, self.groups(), self.ports)


# CASCODES
@dataclass(frozen=True, kw_only=True)
class CascodeArray(BlockPart):
    """The PMOS cascodes on pcb (the Kx cascode, the M_C cascode and the tile's summing cascode) and the
    cascode-bias diode, a row each in one n-well with an n-tap ring."""

    name: str = "cascodes"
    reference: CurrentReference = field(default_factory=CurrentReference)
    tile: DistributionTile = field(default_factory=DistributionTile)

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, reference=CurrentReference, tile=DistributionTile)
        check_rows(kind, self.tech, list(self.groups()[0].rows))

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.reference, ("cascode", "bias")), (self.tile, ("cascode",))]

    def groups(self) -> list[Group]:
        rows = []
        body = self.group()[0][2][3]
        for instance, cell, (drain, gate, source, _) in self.group():
            field_name = "bias_w" if instance == "mpb" else "cascode_w"
            rows.append(row_of(device_fingers(Unit(instance, drain, gate, cell.fingers), source), cell.w, cell.l,
                               field_name, body))
        return [Group(self.name, "p", tuple(rows), body)]

    def draw(self) -> Layout:
        return compose(self.tech, self.groups(), self.ports)


# RESISTORS
@dataclass(frozen=True, kw_only=True)
class ResistorFrames(BlockPart):
    """R_P, R_C and Rz side by side, each in a p-tap frame of its own on vss."""

    name: str = "resistors"
    reference: CurrentReference = field(default_factory=CurrentReference)

    def check(self) -> None:
        check_members(self, reference=CurrentReference)

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.reference, ("rp", "rc", "rz"))]

    @property
    def extra_ports(self) -> tuple[str, ...]:
        return ("vss",)

    def draw(self) -> Layout:
        tech = self.tech
        layout = Layout(tech)
        x = 0.0
        for instance, cell, nets in self.group():
            part = cell.layout.renamed(dict(zip(cell.ports, nets)), prefix=f"{instance}_")
            tie_to_body(part, cell, nets)
            x0, y0, x1, y1 = part.bbox()
            clear = tech.rule("ring.gap") + tech.rule("implant.enclosure") + 0.41
            dx = snap(x - x0 + clear)
            layout.place(part, dx, -y0, pins=True)
            draw_ring(layout, tech, (x0 + dx, 0.0, x1 + dx, y1 - y0), "ptap", "vss")
            x = snap(x1 + dx + clear + FRAME_GAP)
        return layout


def tie_to_body(layout: Layout, cell: Cell, nets: tuple[str, ...]) -> None:
    """Joins a resistor end that shares the body's net to the body's tap row, by met2 over the resistor."""
    body = dict(zip(cell.ports, nets))[cell.body]
    tap = next(pin.rect for pin in cell.layout.pins if pin.net == cell.body)
    for terminal in (cell.plus, cell.minus):
        if dict(zip(cell.ports, nets))[terminal] != body:
            continue
        end = next(pin.rect for pin in cell.layout.pins if pin.net == terminal)
        x = snap((end.x0 + end.x1) / 2)
        y_end = snap((end.y0 + end.y1) / 2)
        y_tap = snap((tap.y0 + tap.y1) / 2)
        via_stack(layout, body, x, y_end, "met1", "met2", horizontal=False)
        via_stack(layout, body, x, y_tap, "met1", "met2")
        track(layout, "met2", body, (x, y_end), (x, y_tap), COLUMN_WIDTH)


# PNP
@dataclass(frozen=True, kw_only=True)
class PnpCell(BlockPart):
    """The CTAT loop's vertical PNP, its base strapped to its collector on vss."""

    name: str = "ctat_pnp"
    reference: CurrentReference = field(default_factory=CurrentReference)

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, reference=CurrentReference)
        (_, cell, nets), = self.group()
        if nets[1] != nets[2]:
            raise CellError(kind, "pnp nets", nets, "the base on the collector's net, as the reference has it")

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.reference, ("pnp",))]

    def draw(self) -> Layout:
        (_, cell, nets), = self.group()
        layout = cell.layout.renamed(dict(zip(cell.ports, nets)))
        base = next(pin.rect for pin in layout.pins if pin.net == nets[1] and pin.rect.height > pin.rect.width)
        collector = next(pin.rect for pin in layout.pins if pin.net == nets[2] and pin.rect.width > pin.rect.height)
        x = snap((base.x0 + base.x1) / 2)
        track(layout, "met1", nets[1], (x, base.y0 + 0.1), (x, collector.y1 - 0.1), base.width)
        return layout


# START-UP
@dataclass(frozen=True, kw_only=True)
class StartUp(BlockPart):
    """The start-up: the pull-up chain, the sense pair, the line monitor, the copy of the ng line
    with its PMOS mirror onto the sense node, the inverters, the hold capacitor, two injectors and
    the preset gates.

    The chain's fingers stand in series on shared diffusion with no contact between them,
    CHAIN_ROW to a row, and the rows are joined at their ends. The sense pair is one row, the
    device on pm first, and both devices meet on their common node sx. The copy's diode and
    mirror share one row. The NMOS stand in a p-tap ring and the PMOS in one n-well with an
    n-tap ring.
    """

    name: str = "startup"
    reference: CurrentReference = field(default_factory=CurrentReference)

    roles = ("pullup", "sense", "monitor", "monitor_diode", "ng_copy", "copy_diode", "copy_mirror", "inverter_p",
             "inverter_n", "release", "hold", "injector", "gate_n", "gate_p")

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, reference=CurrentReference)
        (_, _, lower), (_, _, upper) = self._sense_pair()
        if upper[2] != lower[0]:
            raise CellError(kind, "sense nets", (lower, upper),
                            "the upper device's source on the lower device's drain, so that the pair shares a row")
        for group in self.groups():
            check_rows(kind, self.tech, list(group.rows))

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.reference, self.roles)]

    def _by_role(self) -> dict[str, list[tuple[str, Cell, tuple[str, ...]]]]:
        roles = {instance: role for instance, role, _ in self.reference.connections()}
        found: dict[str, list] = {}
        for instance, cell, nets in self.group():
            found.setdefault(roles[instance], []).append((instance, cell, nets))
        return found

    def _sense_pair(self) -> list[tuple[str, Cell, tuple[str, ...]]]:
        """The sense pair, the device with its source on the body (msm) first."""
        return sorted(self._by_role()["sense"], key=lambda device: device[2][2] != device[2][3])

    def groups(self) -> list[Group]:
        found = self._by_role()

        def pair_row(field_name: str, *roles: str) -> RowSpec:
            fingers = []
            for role in roles:
                for _, cell, (drain, gate, source, _) in found[role]:
                    for _ in range(cell.fingers):
                        fingers.append((drain, gate, source) if len(fingers) % 2 == 0 else (source, gate, drain))
            cell = found[roles[0]][0][1]
            return row_of(fingers, cell.w, cell.l, field_name)

        # SENSE PAIR
        lower, upper = self._sense_pair()
        lower_name, lower_cell, (middle, monitored, sense_source, body_n) = lower
        upper_name, upper_cell, (sense_drain, ng, _, _) = upper
        fingers = fingers_ending_on_drain(Unit(lower_name, middle, monitored, lower_cell.fingers), sense_source)
        fingers += device_fingers(Unit(upper_name, sense_drain, ng, upper_cell.fingers), middle)
        sense_row = row_of(fingers, upper_cell.w, upper_cell.l, "sense_w")

        # NMOS
        nmos = (sense_row, pair_row("copy_n_w", "ng_copy"), pair_row("monitor_diode_w", "monitor_diode"),
                pair_row("inverter_n_w", "inverter_n"), pair_row("release_w", "release"), pair_row("hold_w", "hold"),
                pair_row("injector_w", "injector"), pair_row("gate_n_w", "gate_n"))

        # PMOS CHAIN
        chain = found["pullup"]
        cell = chain[0][1]
        body_p = chain[0][2][3]
        rows, bare = [], set()
        for start in range(0, len(chain), CHAIN_ROW):
            part = chain[start:start + CHAIN_ROW]
            fingers = [(source, gate, drain) for _, _, (drain, gate, source, _) in part]
            inner = frozenset(fingers[index][2] for index in range(len(fingers) - 1))
            bare |= inner
            rows.append(row_of(fingers, cell.w, cell.l, "pullup_w", bare=inner))
        pmos = tuple(rows) + (pair_row("monitor_w", "monitor"), pair_row("copy_p_w", "copy_diode", "copy_mirror"),
                              pair_row("inverter_p_w", "inverter_p"), pair_row("gate_p_w", "gate_p"))
        return [Group(f"{self.name}_n", "n", nmos, body_n), Group(f"{self.name}_p", "p", pmos, body_p, frozenset(bare))]

    def draw(self) -> Layout:
        return compose(self.tech, self.groups(), self.ports)


__all__ = ["CascodeArray", "CtatAmplifier", "KxArray", "PnpCell", "ResistorFrames", "StartUp"]
