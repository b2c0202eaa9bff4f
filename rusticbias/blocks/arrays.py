import dataclasses
import math
from dataclasses import dataclass, field

from ..cell import Cell, CellError, check_count
from ..composites import MirrorArray, SelfCascode
from ..geometry import Layout
from ..primitives.mos import TRACK_HEIGHT, RowTracks, draw_finger_row, max_finger_width
from ..rings import draw_ring, group_mark, ring_kind
from ..routing import label, pin, track, via_stack
from ..tech import snap
from .reference import STACK_ROLES, CurrentReference
from .tile import DistributionTile
from .wiring import WiredBlock, check_members

Finger = tuple[str, str, str]  # left diffusion, gate, right diffusion

ROW_GAP = 0.5        # between the outlines of two rows
COLUMN_PITCH = 0.5   # met2 columns that join one net's tracks across the rows
COLUMN_WIDTH = 0.26
RAIL_WIDTH = 2.0     # the met2 spine that feeds the source rail at the array's centre
LEAD_WIDTH = 1.0     # met3 from the rail pin to the spine
PIN_LENGTH = 0.5


@dataclass(frozen=True)
class Unit:
    """A device of a matched array: its instance, drain and gate nets and its finger count."""

    instance: str
    drain: str
    gate: str
    fingers: int


@dataclass(frozen=True)
class RowSpec:
    """One row of an array, before placement: its fingers and the finger size."""

    fingers: tuple[Finger, ...]
    w: float
    l: float
    track_order: tuple[str, ...]
    gate_order: tuple[str, ...]
    field: str = "finger width"  # the size that sets w, for a refusal
    bare_free: bool = True  # every finger net has a track, none is a bare series node


# PATTERNS
def spread(counts: dict[str, int]) -> list[str]:
    """Orders units so that each key's units fall evenly along the sequence, ties kept in key order."""
    order = {key: index for index, key in enumerate(counts)}
    positions = [((index + 0.5) / count, order[key], key) for key, count in counts.items() for index in range(count)]
    return [key for _, _, key in sorted(positions)]


def split_rows(sequence: list, rows: int) -> list[list]:
    """Cuts a sequence into rows of near-equal length, the longer rows first."""
    size, extra = divmod(len(sequence), rows)
    cut, start = [], 0
    for index in range(rows):
        end = start + size + (1 if index < extra else 0)
        cut.append(sequence[start:end])
        start = end
    return cut


def mirrored(fingers: tuple[Finger, ...]) -> tuple[Finger, ...]:
    """The row turned end for end, so that a finger at x lands at -x."""
    return tuple((right, gate, left) for left, gate, right in reversed(fingers))


def with_dummies(fingers: list[Finger], body: str) -> list[Finger]:
    """A dummy at each end, on the end column's net where that is the body, else on its own body island."""
    first = fingers[0][0]
    last = fingers[-1][2]
    return [(body, body, body) if first != body else (first, first, first)] + fingers + \
        [(body, body, body) if last != body else (last, last, last)]


def point_symmetric(upper: list[RowSpec]) -> list[RowSpec]:
    """The whole array from its upper half, nearest row first.

    Each lower row is its upper row turned about the centre.
    """
    lower = [dataclasses.replace(row, fingers=mirrored(row.fingers)) for row in upper]
    return list(reversed(lower)) + list(upper)


# DRAWING
@dataclass
class PlacedRow:
    tracks: RowTracks
    dy: float
    nets: list[tuple[str, float]]  # every met1 track of the row, placed
    channels: list[tuple[float, float, float, float, str, bool]]  # x0, y0, x1, y1, gate net, dummy


def draw_rows(layout: Layout, tech, polarity: str, rows: list[RowSpec], body: str, symmetric: bool = True,
              bare: frozenset[str] = frozenset()) -> list[PlacedRow]:
    """Places rows centred on x = 0, with their gate centres symmetric about y = 0 or stacked about it."""
    drawn = []
    for row in rows:
        part = Layout(tech)
        tracks = draw_finger_row(part, tech, polarity, row.w, row.l, list(row.fingers), body,
                                 track_order=list(row.track_order), gate_order=list(row.gate_order), straps=False,
                                 bare=bare)
        outline = part.bbox({shape.layer for shape in part.shapes} - {"nwell"})
        dx = snap(-(tracks.x0 + tracks.x1) / 2)
        centre = row.w / 2
        drawn.append((part, tracks, dx, centre - outline[1], outline[3] - centre))

    if symmetric:
        # Gate centres at +-y, the innermost pair first
        half = len(rows) // 2
        heights = [0.0] * half
        for index in range(half):
            _, _, _, below, above = drawn[half + index]
            if index == 0:
                heights[0] = snap((below + above + ROW_GAP) / 2 + 0.0025)
            else:
                _, _, _, below_in, above_in = drawn[half + index - 1]
                heights[index] = snap(heights[index - 1] + max(above_in + below, below_in + above) + ROW_GAP
                                      + 0.0025)
        centres = [-height for height in reversed(heights)] + heights
    else:
        centres = [0.0]
        for (_, _, _, _, above), (_, _, _, below, _) in zip(drawn, drawn[1:]):
            centres.append(snap(centres[-1] + above + below + ROW_GAP))
        middle = snap((centres[0] - drawn[0][3] + centres[-1] + drawn[-1][4]) / 2)
        centres = [snap(centre - middle) for centre in centres]

    placed = []
    for (part, tracks, dx, _, _), row, centre in zip(drawn, rows, centres):
        dy = snap(centre - row.w / 2)
        layout.place(part, dx, dy)
        shifted = RowTracks({net: y + dy for net, y in tracks.gate.items()},
                            {net: y + dy for net, y in tracks.diffusion.items()},
                            tracks.body + dy, tracks.x0 + dx, tracks.x1 + dx,
                            None if tracks.top_body is None else tracks.top_body + dy)
        nets = list(shifted.gate.items()) + list(shifted.diffusion.items()) + [(body, shifted.body)]
        if shifted.top_body is not None:
            nets.append((body, shifted.top_body))
        channels = [(snap(x + dx), dy, snap(x + dx + row.l), snap(dy + row.w), gate, left == gate == right)
                    for x, (left, gate, right) in zip(tracks.gates, row.fingers)]
        placed.append(PlacedRow(shifted, dy, nets, channels))
    return placed


@dataclass(frozen=True)
class Exits:
    """Where the nets of a wired group leave it: met2 columns ending above the ring, and the rail's met3 lead."""

    columns: dict[str, float]
    top: float                      # every column ends here
    lead: tuple[float, float]       # outer end of the rail's met3 lead
    outer: tuple[float, float, float, float]  # the ring's outer edge


def wire_array(layout: Layout, rows: list[PlacedRow], rail: str, kind: str, name: str,
               ring_net: str | None = None) -> Exits:
    """Joins each net's tracks across the rows, rings the group and brings every net out above the ring.

    Every net but the rail has a met2 column at one side of the rows, each track reaching
    its column in met1. The rail (the common source and body) has a wide met2 spine at
    x = 0 and is fed through a met3 lead at y = 0, the array's centre, so that no row
    sits farther from the feed than its pair. The ring is on the rail unless another net
    is given, and only a ring on the rail is joined to the lead.
    """
    tech = layout.tech
    ring_net = ring_net or rail
    nets = list(dict.fromkeys(net for row in rows for net, _ in row.nets if net != rail))
    left_edge = min(row.tracks.x0 for row in rows)
    right_edge = max(row.tracks.x1 for row in rows)
    columns = {}
    for index, net in enumerate(nets):
        step = index // 2
        if index % 2 == 0:
            columns[net] = snap(left_edge - 0.4 - step * COLUMN_PITCH)
        else:
            columns[net] = snap(right_edge + 0.4 + step * COLUMN_PITCH)

    # TRACKS TO THEIR COLUMNS
    reach: dict[str, list[float]] = {}
    for row in rows:
        for net, y in row.nets:
            label(layout, net, "met1", (row.tracks.x0 + row.tracks.x1) / 2, y)
            if net == rail:
                via_stack(layout, net, 0.0, y, "met1", "met2")
                reach.setdefault(net, []).append(y)
                continue
            x = columns[net]
            end = row.tracks.x0 if x < 0 else row.tracks.x1
            track(layout, "met1", net, (x, y), (end, y), TRACK_HEIGHT)
            via_stack(layout, net, x, y, "met1", "met2")
            reach.setdefault(net, []).append(y)
    spine = reach[rail] + [0.0]
    layout.rect("met2", -RAIL_WIDTH / 2, min(spine) - 0.2, RAIL_WIDTH / 2, max(spine) + 0.2, rail)
    for net, x in columns.items():
        heights = reach[net]
        layout.rect("met2", x - COLUMN_WIDTH / 2, min(heights) - 0.2, x + COLUMN_WIDTH / 2, max(heights) + 0.2, net)

    # RING
    group_mark(layout, name, kind)
    outer = draw_ring(layout, tech, layout.bbox(), kind, ring_net)

    # COLUMNS OVER THE RING
    top = snap(outer[3] + 0.3 + PIN_LENGTH)
    for net, x in columns.items():
        bottom = min(reach[net]) - 0.2
        layout.rect("met2", x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, top, net)

    # RAIL FEED AT THE CENTRE
    start = snap(outer[0] - 0.3 - PIN_LENGTH)
    via_stack(layout, rail, 0.0, 0.0, "met2", "met3")
    if ring_net == rail:
        via_stack(layout, rail, snap(outer[0] + 0.205), 0.0, "met1", "met3", horizontal=False)
    track(layout, "met3", rail, (start, 0.0), (0.0, 0.0), LEAD_WIDTH)
    return Exits(columns, top, (start, 0.0), outer)


def add_pins(layout: Layout, exits: Exits, rail: str, ports: tuple[str, ...]) -> None:
    """A met2 pin at the top of each port's column and a met3 pin at the end of the rail's lead."""
    for net, x in exits.columns.items():
        if net in ports:
            pin(layout, net, "met2", x - COLUMN_WIDTH / 2, exits.top - PIN_LENGTH, x + COLUMN_WIDTH / 2, exits.top)
    start, y = exits.lead
    if rail in ports:
        pin(layout, rail, "met3", start, y - LEAD_WIDTH / 2, start + PIN_LENGTH, y + LEAD_WIDTH / 2)


def check_rows(kind: str, tech, rows: list[RowSpec]) -> None:
    """Refuses a finger that the row's tap rows cannot keep within latch-up reach."""
    for row in rows:
        diffusions = dict.fromkeys(row.track_order + tuple(net for left, _, right in row.fingers
                                                           for net in (left, right) if net in row.track_order
                                                           or row.bare_free))
        gates = dict.fromkeys(row.gate_order + tuple(gate for _, gate, _ in row.fingers))
        widest = max_finger_width(tech, len(gates), len(diffusions))
        if row.w > widest + 1e-9:
            raise CellError(kind, row.field, row.w,
                            f"at most {widest:g} um for a finger in a row of {len(gates)} gate tracks and "
                            f"{len(diffusions)} diffusion tracks, because the tap rows below and above "
                            f"it must keep the whole finger within latch-up reach")


# SLOT ROWS
def slot_rows(units: list[Unit], source: str, body: str, w: float, l: float, rows: int,
              field: str = "finger width") -> list[RowSpec]:
    """Rows of two-finger slots around each drain, sources shared, in point symmetry about the centre.

    Each unit gives a quarter of its fingers to the upper half as slots, spread along the
    half and cut into rows, and the lower half is the upper half turned about the centre.
    """
    counts = {unit.instance: unit.fingers // 4 for unit in units}
    by_name = {unit.instance: unit for unit in units}
    sequence = spread(counts)
    tracks = (source,) + tuple(dict.fromkeys(unit.drain for unit in units))
    gates = tuple(dict.fromkeys(unit.gate for unit in units)) + (body,)
    upper = []
    for part in split_rows(sequence, rows // 2):
        fingers: list[Finger] = []
        for instance in part:
            unit = by_name[instance]
            fingers += [(source, unit.gate, unit.drain), (unit.drain, unit.gate, source)]
        upper.append(RowSpec(tuple(with_dummies(fingers, body)), w, l, tracks, gates, field))
    return point_symmetric(upper)


def stack_rows(units: list[Unit], source: str, body: str, drain_size: tuple[float, float],
               source_size: tuple[float, float]) -> list[RowSpec]:
    """A source-side row and a drain-side row for each half, the drain-side row outside.

    A stack unit is one drain-side finger over one source-side finger. Each device's
    units of the upper half are taken two at a time (a slot around its drain), with a
    single slot for an odd one, and both rows keep one order so that each middle net
    runs straight down.
    """
    slots = {}
    for unit in units:
        half = unit.fingers // 2
        slots[unit.instance] = half // 2 + half % 2
    by_name = {unit.instance: unit for unit in units}
    taken = {unit.instance: 0 for unit in units}
    drain_row: list[Finger] = []
    source_row: list[Finger] = []
    for instance in spread(slots):
        unit = by_name[instance]
        middle = middle_net(instance)
        size = min(2, unit.fingers // 2 - taken[instance])
        taken[instance] += size
        drain_row += [(middle, unit.gate, unit.drain), (unit.drain, unit.gate, middle)][:size]
        source_row += [(source, unit.gate, middle), (middle, unit.gate, source)][:size]
    middles = tuple(middle_net(unit.instance) for unit in units)
    drains = tuple(dict.fromkeys(unit.drain for unit in units))
    gates = tuple(dict.fromkeys(unit.gate for unit in units)) + (body,)
    # The drain-side row ends on middle nets, so its dummies stand on body islands with a body track.
    upper = [RowSpec(tuple(with_dummies(source_row, body)), *source_size, (source,) + middles, gates,
                     "stack_source_w"),
             RowSpec(tuple(with_dummies(drain_row, body)), *drain_size, drains + middles + (body,), gates,
                     "stack_drain_w")]
    return point_symmetric(upper)


def middle_net(instance: str) -> str:
    return f"{instance}_mid"


# MATCHED ARRAY CELLS
class BlockPart(Cell):
    """A layout cell that holds one group of the block's devices, as the block instances them.

    Its ports are the group's nets that a device outside the group or a port of the
    block also uses, and the other nets stay inside the cell.
    """

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        """Each block that the group takes devices from, with the cell roles it takes."""
        raise NotImplementedError

    def group(self) -> list[tuple[str, Cell, tuple[str, ...]]]:
        """(instance, cell, nets) of every device of the group, as the block's connections give them."""
        return [(instance, block.cells[role], nets) for block, roles in self.members()
                for instance, role, nets in block.connections() if role in roles]

    @property
    def extra_ports(self) -> tuple[str, ...]:
        """Nets that the layout adds, such as a ring on a net that no device of the group uses."""
        return ()

    @property
    def ports(self) -> tuple[str, ...]:
        outside: set[str] = set()
        for block, roles in self.members():
            outside |= set(block.ports)
            outside |= {net for _, role, nets in block.connections() if role not in roles for net in nets}
        nets = [net for _, _, nets in self.group() for net in nets if net in outside]
        return tuple(dict.fromkeys(nets + list(self.extra_ports)))

    def children(self) -> list[Cell]:
        return list({cell.name: cell for _, cell, _ in self.group()}.values())

    def instances(self) -> list[str]:
        return [f"X{instance} {' '.join(nets)} {cell.name}" for instance, cell, nets in self.group()]


class _MatchedArray(BlockPart):
    polarity = ""

    def rows(self) -> list[RowSpec]:
        raise NotImplementedError

    @property
    def rail(self) -> str:
        raise NotImplementedError

    def drawn(self) -> tuple[Layout, list[PlacedRow]]:
        """The layout before it is moved to the origin, with its placed rows."""
        layout = Layout(self.tech)
        rows = draw_rows(layout, self.tech, self.polarity, self.rows(), self.rail)
        exits = wire_array(layout, rows, self.rail, ring_kind(self.polarity), self.name)
        add_pins(layout, exits, self.rail, self.ports)
        return layout, rows

    def draw(self) -> Layout:
        return self.drawn()[0]

    def well_margin(self) -> float:
        """Least distance from a real finger to the edge of the array's well, which is one rectangle."""
        layout, rows = self.drawn()
        well = layout.bbox({"nwell"})
        return snap(min(min(x0 - well[0], well[2] - x1, y0 - well[1], well[3] - y1)
                        for row in rows for x0, y0, x1, y1, _, dummy in row.channels if not dummy))

    def _check_rows(self) -> None:
        check_rows(type(self).__name__, self.tech, self.rows())

    def _refuse_unmatched(self, field: str, sizes: set) -> None:
        if len(sizes) != 1:
            raise CellError(type(self).__name__, field, sorted(sizes),
                            "one finger size for every device of the array, because matched devices share it")


def _check_quarters(kind: str, field: str, counts: dict[str, int], step: int) -> None:
    for instance, count in counts.items():
        if count % step:
            raise CellError(kind, field, f"{instance}: {count}",
                            f"a multiple of {step}, so that each half of the array holds the same "
                            f"share of every device, turned about the centre")


@dataclass(frozen=True, kw_only=True)
class LineArray(_MatchedArray):
    """Every PMOS on pg and mcg: the 1x diode, the emitter feed and M_C, and the tile's copies.

    The fingers stand in two-finger slots around their drains, the sources on vdd shared,
    in one n-well with one n-tap ring. Each quarter of a device's fingers is spread along
    the upper half of the array, and the lower half is the upper half turned about the
    centre, so every device on both lines has its centroid at the array's centre.
    """

    name: str = "line_array"
    reference: CurrentReference = field(default_factory=CurrentReference)
    tile: DistributionTile = field(default_factory=DistributionTile)
    rows_count: int = 0  # rows of the array, even; 0 picks the count nearest a square outline

    polarity = "p"

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, reference=CurrentReference, tile=DistributionTile)
        check_count(kind, "rows_count", self.rows_count, 0)
        group = self.group()
        self._refuse_unmatched("w, l", {(cell.w, cell.l) for _, cell, _ in group})
        for instance, cell, nets in group:
            if nets[2] != self.rail or nets[3] != self.rail:
                raise CellError(kind, instance, nets, f"source and body on {self.rail}")
        sizes = self.reference.sizes
        _check_quarters(kind, "sizes", {name: getattr(sizes, name) for name in
                                        ("diode_fingers", "source_ip_fingers", "source_ic_fingers")}, 4)
        _check_quarters(kind, "fingers", {unit.instance: unit.fingers for unit in self.units()}, 4)
        if self.rows_count % 2:
            raise CellError(kind, "rows_count", self.rows_count,
                            "an even number, so that the rows pair about the centre")
        slots = sum(unit.fingers for unit in self.units()) // 4
        if self.row_count() // 2 > slots:
            raise CellError(kind, "rows_count", self.rows_count, f"at most {2 * slots}, one slot or more in each row")
        self._check_rows()

    @property
    def rail(self) -> str:
        return "vdd"

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.reference, ("line",)), (self.tile, ("finger",))]

    def units(self) -> list[Unit]:
        """The array's devices by drain and gate, fingers of parallel instances summed."""
        fingers: dict[tuple[str, str], int] = {}
        for _, cell, nets in self.group():
            fingers[nets[0], nets[1]] = fingers.get((nets[0], nets[1]), 0) + cell.fingers
        return [Unit(f"{drain}_on_{gate}", drain, gate, count) for (drain, gate), count in fingers.items()]

    def row_count(self) -> int:
        if self.rows_count:
            return self.rows_count
        cell = self.group()[0][1]
        fingers = sum(unit.fingers for unit in self.units())
        pitch = cell.l + 0.6
        height = cell.w + 0.46 * (len(self.units()) + 4) + 3.0
        best = min(range(2, fingers // 2 + 1, 2), key=lambda rows: abs(math.log((fingers / rows + 2) * pitch /
                                                                              (rows * height))))
        return best

    def rows(self) -> list[RowSpec]:
        cell = self.group()[0][1]
        return slot_rows(self.units(), self.rail, self.rail, cell.w, cell.l, self.row_count(), "line_w")


@dataclass(frozen=True, kw_only=True)
class SinkArray(_MatchedArray):
    """The tile's summing diode and its four sinks, each in two-finger slots turned about the centre."""

    name: str = "sink_array"
    tile: DistributionTile = field(default_factory=DistributionTile)

    polarity = "n"

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, tile=DistributionTile)
        _check_quarters(kind, "fingers", {unit.instance: unit.fingers for unit in self.units()}, 4)
        self._check_rows()

    @property
    def sinks(self) -> MirrorArray:
        return self.tile.cells["sinks"]

    @property
    def rail(self) -> str:
        return self.sinks.source

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.tile, ("sinks",))]

    def units(self) -> list[Unit]:
        (_, sinks, nets), = self.group()
        drains = nets[:len(sinks.drains)]
        return [Unit(drain, drain, drains[0], ratio * 2 * sinks.split) for drain, ratio in zip(drains, sinks.ratios)]

    def rows(self) -> list[RowSpec]:
        sinks = self.sinks
        return slot_rows(self.units(), self.rail, sinks.body, sinks.finger_w, sinks.unit_l, 2, "sink_w / 4")


@dataclass(frozen=True, kw_only=True)
class StackArray(_MatchedArray):
    """Every NMOS self-cascode unit on ng, in a source-side and a drain-side row for each half.

    The units of both mirror stacks, the cascode-bias sink, the tail and the second-stage
    sink are spread along the upper half, and the lower half is the upper half turned
    about the centre, so every stack has its centroid at the array's centre.
    """

    name: str = "stack_array"
    reference: CurrentReference = field(default_factory=CurrentReference)

    polarity = "n"
    roles = STACK_ROLES

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, reference=CurrentReference)
        group = self.group()
        self._refuse_unmatched("drain and source sizes",
                               {(cell.drain_w, cell.drain_l, cell.source_w, cell.source_l) for _, cell, _ in group})
        for instance, cell, nets in group:
            if not isinstance(cell, SelfCascode) or nets[2] != self.rail or nets[3] != self.rail:
                raise CellError(kind, instance, nets, f"a self-cascode stack with source and body on {self.rail}")
        sizes = self.reference.sizes
        _check_quarters(kind, "sizes", {name: getattr(sizes, name) for name in
                                        ("mirror_units", "bias_sink_units", "tail_units", "stage2_sink_units")}, 2)
        _check_quarters(kind, "units", {unit.instance: unit.fingers for unit in self.units()}, 2)
        self._check_rows()

    @property
    def rail(self) -> str:
        return "vss"

    def members(self) -> list[tuple[WiredBlock, tuple[str, ...]]]:
        return [(self.reference, self.roles)]

    def units(self) -> list[Unit]:
        return [Unit(instance, nets[0], nets[1], cell.fingers) for instance, cell, nets in self.group()]

    def rows(self) -> list[RowSpec]:
        cell = self.group()[0][1]
        return stack_rows(self.units(), self.rail, self.rail, (cell.drain_w, cell.drain_l),
                          (cell.source_w, cell.source_l))


__all__ = ["BlockPart", "LineArray", "SinkArray", "StackArray", "spread"]
