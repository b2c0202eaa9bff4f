from dataclasses import dataclass
from math import ceil

from ..cell import Cell, check_choice, check_count, check_length, check_terminals
from ..geometry import Layout, contact_count, cut_column, cut_row
from ..tech import GRID, snap

TAP_HEIGHT = 0.41
TAP_OVERHANG = 0.2  # tap reaches past the outer segments so that two licons fit
TRACK_HEIGHT = 0.26


# POLY RESISTOR PRIMITIVES
@dataclass(frozen=True, kw_only=True)
class PolyResistor(Cell):
    w: float
    l: float
    segments: int = 1
    plus: str = "p"
    minus: str = "m"
    body: str = "b"

    device = ""
    implant = ""

    def check(self) -> None:
        kind = type(self).__name__
        rule = self.tech.rule
        check_choice(kind, "w", self.w, rule("polyres.widths"))
        check_length(kind, "l", self.l, rule("polyres.min_l"))
        check_count(kind, "segments", self.segments, 1)
        check_terminals(kind, self, ("plus", "minus", "body"))

    @property
    def model(self) -> str:
        """The kit's subcircuit for one width, which is the name that Magic extracts."""
        return f"{self.tech.model(self.device)}_{self.w:.2f}".replace(".", "p")

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.plus, self.minus, self.body)

    def chain(self) -> list[str]:
        """Nets from plus to minus through the segments."""
        inner = []
        for index in range(1, self.segments):
            net = f"joint{index}"
            while net in self.ports:
                net += "_"
            inner.append(net)
        return [self.plus, *inner, self.minus]

    def instances(self) -> list[str]:
        nets = self.chain()
        return [f"XR{index} {nets[index]} {nets[index + 1]} {self.body} {self.model} L={self.l:g}"
                for index in range(self.segments)]

    def draw(self) -> Layout:
        layout = Layout(self.tech)
        rule = self.tech.rule
        head = rule("polyres.head")
        slot_width = rule("polyres.slot_width")
        slot_length = rule("polyres.slot_length")
        border = rule("polyres.slot_enclosure")
        slot_pitch = slot_width + rule("polyres.slot_space")
        pitch = snap(self.w + rule("polyres.space"))
        top = snap(2 * head + self.l)
        nets = self.chain()

        # SEGMENTS
        # Every width takes its slots along the segment, as Magic writes them below 2 um of contact width.
        slots = contact_count(self.w - 2 * border, slot_width, rule("polyres.slot_space"))
        slot_span = slots * slot_pitch - rule("polyres.slot_space")
        for index in range(self.segments):
            x0 = snap(index * pitch)
            x1 = snap(x0 + self.w)
            layout.rect("poly", x0, 0, x1, top)
            layout.rect("polyres", x0, head, x1, head + self.l)
            left = snap((x0 + x1) / 2 - slot_span / 2)
            for y0 in (head - slot_length, head + self.l):
                for slot in range(slots):
                    x = snap(left + slot * slot_pitch)
                    layout.rect("licon", x, y0, x + slot_width, y0 + slot_length)

        # END STRAPS
        # Li1 also covers the 0.08 um of body marker that Magic reads as part of the contact.
        low = (0, head + border)
        high = (head + self.l - border, top)
        for index in range(self.segments - 1):
            span = high if index % 2 == 0 else low
            x0 = snap(index * pitch)
            layout.rect("li1", x0, span[0], x0 + pitch + self.w, span[1], nets[index + 1])

        # TERMINAL PINS
        last = self.segments - 1
        slot_low = head - slot_length
        slot_high = head + self.l
        minus_end = (high, slot_high) if last % 2 == 0 else (low, slot_low)
        for net, index, (span, slot_y0) in [(self.plus, 0, (low, slot_low)), (self.minus, last, minus_end)]:
            x0 = snap(index * pitch)
            x1 = snap(x0 + self.w)
            layout.rect("li1", x0, span[0], x1, span[1], net)
            ends = rule("met1.mcon_enclosure_ends")
            cut_column(layout, "mcon", (x0 + x1) / 2, slot_y0 + ends, slot_y0 + slot_length - ends,
                       rule("mcon.size"), rule("mcon.space"), net)
            layout.pin(net, "met1", x0, slot_y0, x1, slot_y0 + slot_length)

        # BODY TAP
        array_x1 = snap(last * pitch + self.w)
        tap_x0 = -TAP_OVERHANG
        tap_x1 = snap(array_x1 + TAP_OVERHANG)
        tap_y1 = -rule("polyres.diff_space")
        tap_y0 = snap(tap_y1 - TAP_HEIGHT)
        tap_yc = snap((tap_y0 + tap_y1) / 2)
        layout.rect("tap", tap_x0, tap_y0, tap_x1, tap_y1, self.body)
        enclosure = rule("licon.tap_enclosure")
        cut = rule("licon.size")
        cut_row(layout, "licon", tap_x0 + enclosure, tap_x1 - enclosure, tap_yc, cut,
                rule("licon.space"), self.body)
        grow = rule("li1.licon_enclosure")
        layout.rect("li1", tap_x0 + enclosure - grow, tap_yc - cut / 2,
                    tap_x1 - enclosure + grow, tap_yc + cut / 2, self.body)
        cut_row(layout, "mcon", tap_x0 + enclosure, tap_x1 - enclosure, tap_yc, cut,
                rule("mcon.space"), self.body)
        layout.pin(self.body, "met1", tap_x0, tap_yc - TRACK_HEIGHT / 2, tap_x1, tap_yc + TRACK_HEIGHT / 2)

        # IMPLANTS AND MARKERS
        grow = rule("polyres.npc_enclosure")
        layout.rect("npc", -grow, -grow, array_x1 + grow, top + grow)
        grow = rule("polyres.psdm_enclosure")
        layout.rect("psdm", tap_x0 - grow, tap_y0 - grow, tap_x1 + grow, top + grow)
        grow = rule("polyres.rpm_enclosure")
        x0, x1 = widened(-grow, array_x1 + grow, rule("rpm.width"))
        y0, y1 = widened(-grow, top + grow, rule("rpm.width"))
        layout.rect(self.implant, x0, y0, x1, y1)
        return layout


def widened(low: float, high: float, minimum: float) -> tuple[float, float]:
    """Grows a span about its centre up to a minimum width."""
    extra = minimum - (high - low)
    if extra <= 0:
        return low, high
    half = ceil(extra / 2 / GRID - 1e-6) * GRID
    return snap(low - half), snap(high + half)


@dataclass(frozen=True, kw_only=True)
class XhighPolyResistor(PolyResistor):
    device = "res_xhigh_po"
    implant = "urpm"


@dataclass(frozen=True, kw_only=True)
class HighPolyResistor(PolyResistor):
    device = "res_high_po"
    implant = "rpm"
