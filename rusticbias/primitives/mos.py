import math
from dataclasses import dataclass

from ..cell import Cell, CellError, check_count, check_length, check_terminals
from ..geometry import Layout, cut_column, cut_row
from ..tech import GRID, LATCHUP_RULE_NAMES, Technology, snap

# MOS ROW PITCHES (um)
TRACK_HEIGHT = 0.26
TRACK_PITCH = 0.46
GATE_CONTACT_GAP = 0.30  # diffusion top to poly licon bottom
PAD_WIDTH = 0.33         # poly pad around a licon, 0.08 on the long sides
TAP_HEIGHT = 0.41
TAP_TO_TRACK = 0.60
STRAP_PITCH = 0.50       # met2 straps that join the tracks of one net


@dataclass(frozen=True)
class RowTracks:
    """Met1 track centres of a drawn MOS row, by net."""

    gate: dict[str, float]
    diffusion: dict[str, float]
    body: float
    x0: float
    x1: float
    top_body: float | None = None  # the second tap row above the gate tracks, where one is drawn
    gates: tuple[float, ...] = ()  # left edge of every gate, in row order

    def track(self, net: str) -> float:
        """One track of the net: its diffusion track, else its gate track, else the body track."""
        for tracks in (self.diffusion, self.gate):
            if net in tracks:
                return tracks[net]
        return self.body


# ROW HEIGHTS
def gate_track_height(w: float, tech: Technology, index: int) -> float:
    return snap(w + GATE_CONTACT_GAP + tech.rule("licon.size") + 0.45 + index * TRACK_PITCH)


def diffusion_track_height(index: int) -> float:
    return snap(-0.38 - index * TRACK_PITCH)


def body_track_height(diffusion_count: int) -> float:
    return snap(diffusion_track_height(diffusion_count - 1) - TAP_TO_TRACK)


def top_tap_height(w: float, tech: Technology, gate_count: int) -> float:
    return snap(gate_track_height(w, tech, gate_count - 1) + TAP_TO_TRACK)


def needs_top_tap(w: float, tech: Technology, diffusion_count: int) -> bool:
    """True where the top of the diffusion lies out of the bottom tap row's latch-up reach."""
    return w > body_track_height(diffusion_count) + tech.rule("latchup.tap_reach") + 1e-9


def max_finger_width(tech: Technology, gate_count: int, diffusion_count: int) -> float:
    """Widest finger whose diffusion lies within latch-up reach of the tap rows below and above it.

    The top tap sits a fixed height above the diffusion, so the two reaches meet while
    w + (top tap above diffusion) - (bottom tap) <= 2 reach.
    """
    reach = tech.rule("latchup.tap_reach")
    above = top_tap_height(0.0, tech, gate_count)
    widest = 2 * reach + body_track_height(diffusion_count) - above
    return snap(math.floor(widest / GRID + 1e-6) * GRID)


def check_finger_width(kind: str, field: str, value: float, parts: int, polarity: str,
                       tech: Technology, gate_count: int, diffusion_count: int) -> None:
    """Refuses a width whose fingers (value / parts) the two tap rows cannot keep within latch-up reach."""
    widest = max_finger_width(tech, gate_count, diffusion_count)
    if value / parts > widest + 1e-9:
        rule = LATCHUP_RULE_NAMES[polarity]
        reach = tech.rule("latchup.tap_reach")
        largest = f"{snap(widest * parts):g} um" + (f" ({parts} fingers of {widest:g} um)" if parts > 1 else "")
        raise CellError(kind, field, value,
                        f"at most {largest}, because {rule} keeps every diffusion within {reach:g} um "
                        f"of a body tap and a finger has tap rows only below and above it")


def draw_mos_row(layout: Layout, tech: Technology, polarity: str, w: float, l: float,
                 gate_nets: list[str], diffusion_nets: list[str], body: str,
                 track_order: list[str] | None = None) -> RowTracks:
    """Draws gates between diffusion columns with li1 straps, met1 tracks and a body tap.

    Gate i lies between diffusion columns i and i + 1. Gate tracks sit above the
    row and diffusion tracks below it, one per net, in first-seen order.
    """
    if len(diffusion_nets) != len(gate_nets) + 1:
        raise ValueError("a MOS row needs one more diffusion column than gates")
    fingers = [(diffusion_nets[index], net, diffusion_nets[index + 1]) for index, net in enumerate(gate_nets)]
    return draw_finger_row(layout, tech, polarity, w, l, fingers, body, track_order=track_order)


def finger_islands(fingers: list[tuple[str, str, str]]) -> list[list[tuple[str, str, str]]]:
    """Splits a row of (left, gate, right) fingers where a finger's left net differs from its neighbour's right."""
    islands: list[list[tuple[str, str, str]]] = []
    for index, finger in enumerate(fingers):
        if index == 0 or finger[0] != fingers[index - 1][2]:
            islands.append([])
        islands[-1].append(finger)
    return islands


def draw_finger_row(layout: Layout, tech: Technology, polarity: str, w: float, l: float,
                    fingers: list[tuple[str, str, str]], body: str, track_order: list[str] | None = None,
                    gate_order: list[str] | None = None, straps: bool = True,
                    bare: frozenset[str] = frozenset()) -> RowTracks:
    """Draws a row of (left, gate, right) fingers on shared diffusion, broken where two nets meet.

    Neighbouring fingers share a diffusion column where their nets agree, and elsewhere the
    diffusion ends and a new island starts at the diffusion spacing. A column on a bare net
    has no contact, so the two gates beside it (of one net) stand at the poly spacing, as in
    a series chain. Gate tracks sit above the row and diffusion tracks below it, one per net.
    Without straps, the tracks of one net are left for the caller to join.
    """
    if not fingers:
        raise ValueError("a MOS row needs one finger or more")
    rule = tech.rule
    cut = rule("licon.size")
    gate_space = rule("licon.gate_space")
    enclosure = rule("licon.diff_enclosure")
    end_length = enclosure + cut + gate_space
    gate_nets = [gate for _, gate, _ in fingers]

    # Diffusion between gates of different nets is stretched so that their poly pads keep apart.
    pad = max(l, PAD_WIDTH)
    inner = cut + 2 * gate_space
    if any(a != b for a, b in zip(gate_nets, gate_nets[1:])):
        inner = max(inner, rule("poly.space") + pad - l)
    inner = snap(inner)

    # COLUMNS, GATES AND ISLANDS
    gates: list[float] = []
    columns: list[tuple[float, str]] = []
    islands: list[tuple[float, float]] = []
    start = 0.0
    for island in finger_islands(fingers):
        if island[0][0] in bare or island[-1][2] in bare:
            raise ValueError("a diffusion island ends on a contact, not on a bare net")
        columns.append((snap(start + enclosure + cut / 2), island[0][0]))
        left = snap(start + end_length)
        for index, (_, gate_net, right_net) in enumerate(island):
            gates.append(left)
            right = snap(left + l)
            if index < len(island) - 1 and right_net in bare:
                if island[index + 1][1] != gate_net:
                    raise ValueError(f"the gates beside bare net {right_net} must share one net")
                left = snap(right + rule("poly.space"))
            elif index < len(island) - 1:
                columns.append((snap(right + inner / 2), right_net))
                left = snap(right + inner)
            else:
                columns.append((snap(right + gate_space + cut / 2), right_net))
        end = snap(columns[-1][0] + cut / 2 + enclosure)
        islands.append((start, end))
        start = snap(end + rule("diff.space"))
    diff_right = islands[-1][1]

    gate_order = list(dict.fromkeys((gate_order or []) + gate_nets))
    diffusion_order = list(dict.fromkeys((track_order or []) + [net for _, net in columns]))
    gate_tracks = {net: gate_track_height(w, tech, k) for k, net in enumerate(gate_order)}
    diffusion_tracks = {net: diffusion_track_height(k) for k, net in enumerate(diffusion_order)}
    body_track = body_track_height(len(diffusion_order))
    top_track = None
    if needs_top_tap(w, tech, len(diffusion_order)):
        if w > max_finger_width(tech, len(gate_order), len(diffusion_order)) + 1e-9:
            raise ValueError(f"a finger of {w} um is out of latch-up reach of both tap rows")
        top_track = top_tap_height(w, tech, len(gate_order))
    track_x0 = snap(-0.15)
    track_x1 = snap(diff_right + 0.15)

    for x0, x1 in islands:
        layout.rect("diff", x0, 0, x1, w)

    # DIFFUSION CONTACTS
    for xc, net in columns:
        cut_column(layout, "licon", xc, enclosure, w - enclosure, cut, rule("licon.space"))
        bottom = diffusion_tracks[net] - cut / 2 - 0.04
        layout.rect("li1", xc - cut / 2, bottom, xc + cut / 2, w - enclosure + 0.08, net)
        layout.rect("mcon", xc - cut / 2, diffusion_tracks[net] - cut / 2,
                    xc + cut / 2, diffusion_tracks[net] + cut / 2, net)

    # GATES AND POLY CONTACTS
    contact_y0 = snap(w + GATE_CONTACT_GAP)
    pad_y0 = contact_y0 - rule("licon.poly_enclosure")
    pad_y1 = contact_y0 + cut + rule("licon.poly_enclosure")
    for index, (x0, net) in enumerate(zip(gates, gate_nets)):
        xc = snap(x0 + l / 2)
        layout.rect("poly", x0, -rule("poly.endcap"), x0 + l, pad_y1, net)
        layout.rect("poly", xc - pad / 2, pad_y0, xc + pad / 2, pad_y1, net)
        if index + 1 < len(gate_nets) and gate_nets[index + 1] == net:
            layout.rect("poly", xc, pad_y0, gates[index + 1] + l / 2, pad_y1, net)
        layout.rect("licon", xc - cut / 2, contact_y0, xc + cut / 2, contact_y0 + cut, net)
        track = gate_tracks[net]
        layout.rect("li1", xc - cut / 2, contact_y0 - rule("li1.licon_enclosure"),
                    xc + cut / 2, track + cut / 2 + 0.04, net)
        layout.rect("mcon", xc - cut / 2, track - cut / 2, xc + cut / 2, track + cut / 2, net)
    first = snap(gates[0] + l / 2)
    last = snap(gates[-1] + l / 2)
    layout.rect("npc", first - cut / 2 - rule("npc.enclosure"), contact_y0 - rule("npc.enclosure"),
                last + cut / 2 + rule("npc.enclosure"), contact_y0 + cut + rule("npc.enclosure"))

    # BODY TAPS
    grow = rule("implant.enclosure")
    channel, contact = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    tap_tracks = [body_track] if top_track is None else [body_track, top_track]
    for track in tap_tracks:
        tap_y0 = track - TAP_HEIGHT / 2
        tap_y1 = track + TAP_HEIGHT / 2
        layout.rect("tap", 0, tap_y0, diff_right, tap_y1, body)
        cut_row(layout, "licon", rule("licon.tap_enclosure"), diff_right - rule("licon.tap_enclosure"),
                track, cut, rule("licon.space"), body)
        layout.rect("li1", rule("licon.tap_enclosure") - 0.08, track - cut / 2,
                    diff_right - rule("licon.tap_enclosure") + 0.08, track + cut / 2, body)
        cut_row(layout, "mcon", rule("licon.tap_enclosure"), diff_right - rule("licon.tap_enclosure"),
                track, cut, rule("mcon.space"), body)
        layout.rect(contact, -grow, tap_y0 - grow, diff_right + grow, tap_y1 + grow)

    # CHANNEL IMPLANT AND WELL
    layout.rect(channel, -grow, -grow, diff_right + grow, w + grow)
    if polarity == "p":
        margin = rule("nwell.pdiff_enclosure") + 0.02
        well_top = w if top_track is None else top_track + TAP_HEIGHT / 2
        layout.rect("nwell", -margin, body_track - TAP_HEIGHT / 2 - margin, diff_right + margin,
                    well_top + margin, body)

    # TRACKS
    # A net with tracks both above and below the row is joined by a met2 strap past its right end.
    all_tracks = (list(gate_tracks.items()) + list(diffusion_tracks.items())
                  + [(body, track) for track in tap_tracks])
    joined = [net for net in dict.fromkeys(net for net, _ in all_tracks)
              if straps and sum(1 for other, _ in all_tracks if other == net) > 1]
    via = rule("via1.size")
    strap_x = {net: snap(track_x1 + 0.25 + k * STRAP_PITCH) for k, net in enumerate(joined)}
    for net, yc in all_tracks:
        right = track_x1
        if net in strap_x:
            right = snap(strap_x[net] + via / 2 + rule("via1.enclosure_ends"))
            layout.rect("via1", strap_x[net] - via / 2, yc - via / 2, strap_x[net] + via / 2, yc + via / 2, net)
        layout.rect("met1", track_x0, yc - TRACK_HEIGHT / 2, right, yc + TRACK_HEIGHT / 2, net)
    for net, xc in strap_x.items():
        heights = [yc for other, yc in all_tracks if other == net]
        half = via / 2 + rule("via1.enclosure")
        ends = via / 2 + rule("via1.enclosure_ends")
        layout.rect("met2", xc - half, min(heights) - ends, xc + half, max(heights) + ends, net)

    return RowTracks(gate_tracks, diffusion_tracks, body_track, track_x0, track_x1, top_track, tuple(gates))


def row_instances(prefix: str, model: str, w: float, l: float, fingers: list[tuple[str, str, str]],
                  body: str) -> list[str]:
    """One kit device per finger, each given as (drain, gate, source)."""
    return [f"X{prefix}{index} {drain} {gate} {source} {body} {model} W={w:g} L={l:g}"
            for index, (drain, gate, source) in enumerate(fingers)]


# MOS PRIMITIVES
@dataclass(frozen=True, kw_only=True)
class Mos(Cell):
    w: float
    l: float
    fingers: int = 1
    drain: str = "d"
    gate: str = "g"
    source: str = "s"
    body: str = "b"

    polarity = ""

    def check(self) -> None:
        kind = type(self).__name__
        tech = self.tech
        check_length(kind, "w", self.w, tech.rule("mos.min_w"))
        check_length(kind, "l", self.l, tech.rule("mos.min_l"))
        check_count(kind, "fingers", self.fingers, 1)
        check_terminals(kind, self, ("drain", "gate", "source", "body"), tied=("source", "body"))
        check_finger_width(kind, "w", self.w, 1, self.polarity, tech, 1, 2)

    @property
    def model(self) -> str:
        return self.tech.model("nfet" if self.polarity == "n" else "pfet")

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((self.drain, self.gate, self.source, self.body)))

    def _diffusion_nets(self) -> list[str]:
        return [self.source if index % 2 == 0 else self.drain for index in range(self.fingers + 1)]

    def instances(self) -> list[str]:
        nets = self._diffusion_nets()
        fingers = [(nets[index], self.gate, nets[index + 1]) for index in range(self.fingers)]
        return row_instances("M", self.model, self.w, self.l, fingers, self.body)

    def draw(self) -> Layout:
        layout = Layout(self.tech)
        tracks = draw_mos_row(layout, self.tech, self.polarity, self.w, self.l,
                              [self.gate] * self.fingers, self._diffusion_nets(), self.body,
                              track_order=[self.drain, self.source])
        # A body on the source's net has its tap row joined to the source track by the row's met2 strap.
        pins = {self.gate: tracks.gate[self.gate], self.drain: tracks.diffusion[self.drain],
                self.source: tracks.diffusion[self.source]}
        pins.setdefault(self.body, tracks.body)
        for net, yc in pins.items():
            layout.pin(net, "met1", tracks.x0, yc - TRACK_HEIGHT / 2, tracks.x1, yc + TRACK_HEIGHT / 2)
        return layout


@dataclass(frozen=True, kw_only=True)
class Nfet(Mos):
    polarity = "n"


@dataclass(frozen=True, kw_only=True)
class Pfet(Mos):
    polarity = "p"
