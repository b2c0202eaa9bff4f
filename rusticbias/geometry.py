from dataclasses import dataclass, field

import gdstk

from .tech import Technology, snap


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.layer, snap(self.x0 + dx), snap(self.y0 + dy),
                    snap(self.x1 + dx), snap(self.y1 + dy), self.net)


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    rect: Rect

    def moved(self, dx: float, dy: float) -> "Pin":
        return Pin(self.net, self.layer, self.rect.moved(dx, dy))


@dataclass(frozen=True)
class Label:
    """A net name on metal with no pin shape, so that extraction keeps the name of an inner net."""

    net: str
    layer: str
    x: float
    y: float

    def moved(self, dx: float, dy: float) -> "Label":
        return Label(self.net, self.layer, snap(self.x + dx), snap(self.y + dy))


def _mirrored_rect(shape: Rect) -> Rect:
    return Rect(shape.layer, -shape.x1, shape.y0, -shape.x0, shape.y1, shape.net)


@dataclass(frozen=True)
class Mark:
    """A text mark over an area, on the comment layer, for our own layout checks."""

    text: str
    rect: Rect

    def moved(self, dx: float, dy: float) -> "Mark":
        return Mark(self.text, self.rect.moved(dx, dy))


@dataclass
class Layout:
    tech: Technology
    shapes: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    marks: list[Mark] = field(default_factory=list)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float,
             net: str | None = None) -> Rect:
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle ({x0}, {y0}) ({x1}, {y1})")
        shape = Rect(layer, x0, y0, x1, y1, net)
        self.shapes.append(shape)
        return shape

    def pin(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> Pin:
        shape = self.rect(layer, x0, y0, x1, y1, net)
        pin = Pin(net, layer, shape)
        self.pins.append(pin)
        return pin

    def label(self, net: str, layer: str, x: float, y: float) -> Label:
        text = Label(net, layer, snap(x), snap(y))
        self.labels.append(text)
        return text

    def mark(self, text: str, x0: float, y0: float, x1: float, y1: float) -> Mark:
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        mark = Mark(text, Rect("text", x0, y0, x1, y1))
        self.marks.append(mark)
        return mark

    def place(self, other: "Layout", dx: float, dy: float, pins: bool = False, labels: bool | None = None) -> None:
        """Copies the shapes of another layout, and its pins and labels where asked.

        Labels come with the pins unless asked for on their own.
        """
        self.shapes.extend(shape.moved(dx, dy) for shape in other.shapes)
        self.marks.extend(mark.moved(dx, dy) for mark in other.marks)
        if pins:
            self.pins.extend(pin.moved(dx, dy) for pin in other.pins)
        if labels is None:
            labels = pins
        if labels:
            self.labels.extend(text.moved(dx, dy) for text in other.labels)

    def mirrored(self) -> "Layout":
        """A copy reflected about the y axis (x becomes -x), with its pins, labels and marks."""
        copy = Layout(self.tech)
        copy.shapes = [_mirrored_rect(shape) for shape in self.shapes]
        copy.pins = [Pin(pin.net, pin.layer, _mirrored_rect(pin.rect)) for pin in self.pins]
        copy.labels = [Label(text.net, text.layer, -text.x, text.y) for text in self.labels]
        copy.marks = [Mark(mark.text, _mirrored_rect(mark.rect)) for mark in self.marks]
        return copy

    def renamed(self, nets: dict[str, str], prefix: str = "") -> "Layout":
        """A copy with its nets renamed, and every net not in the map given the prefix."""
        def name(net):
            return None if net is None else nets.get(net, f"{prefix}{net}")

        copy = Layout(self.tech)
        copy.shapes = [Rect(s.layer, s.x0, s.y0, s.x1, s.y1, name(s.net)) for s in self.shapes]
        copy.pins = [Pin(name(pin.net), pin.layer, Rect(pin.rect.layer, pin.rect.x0, pin.rect.y0, pin.rect.x1,
                                                          pin.rect.y1, name(pin.rect.net))) for pin in self.pins]
        copy.labels = [Label(name(text.net), text.layer, text.x, text.y) for text in self.labels]
        copy.marks = list(self.marks)
        return copy

    def bbox(self, layers: set[str] | None = None) -> tuple[float, float, float, float]:
        chosen = [s for s in self.shapes if layers is None or s.layer in layers]
        if not chosen:
            raise ValueError("layout holds no shapes")
        return (min(s.x0 for s in chosen), min(s.y0 for s in chosen),
                max(s.x1 for s in chosen), max(s.y1 for s in chosen))

    def normalised(self) -> "Layout":
        """Moves the layout so that its bounding box starts at the origin."""
        x0, y0, _, _ = self.bbox()
        moved = Layout(self.tech)
        moved.place(self, -x0, -y0, pins=True)
        return moved

    def layers(self) -> set[str]:
        return {shape.layer for shape in self.shapes}

    def to_gdstk(self, name: str) -> gdstk.Cell:
        cell = gdstk.Cell(name)
        for shape in self.shapes:
            number, datatype = self.tech.layer(shape.layer)
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                     layer=number, datatype=datatype))
        for pin in self.pins:
            number, _ = self.tech.layer(pin.layer)
            _, label_type = self.tech.layer(pin.layer + ".label")
            _, pin_type = self.tech.layer(pin.layer + ".pin")
            r = pin.rect
            cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=number, datatype=pin_type))
            cell.add(gdstk.Label(pin.net, ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2),
                                 layer=number, texttype=label_type))
        for text in self.labels:
            number, _ = self.tech.layer(text.layer)
            _, label_type = self.tech.layer(text.layer + ".label")
            cell.add(gdstk.Label(text.net, (text.x, text.y), layer=number, texttype=label_type))
        number, datatype = self.tech.layer("text")
        for mark in self.marks:
            r = mark.rect
            cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=number, datatype=datatype))
            cell.add(gdstk.Label(mark.text, ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2), layer=number,
                                 texttype=datatype))
        x0, y0, x1, y1 = self.bbox()
        number, datatype = self.tech.layer("boundary")
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return cell


def contact_count(span: float, size: float, space: float) -> int:
    """Cuts of one size that fit in a span at the given spacing."""
    return max(0, int((span + space + 1e-9) // (size + space)))


def cut_row(layout: Layout, layer: str, x0: float, x1: float, yc: float, size: float,
            space: float, net: str | None = None) -> int:
    """Centres a row of square cuts between x0 and x1 at height yc."""
    count = contact_count(x1 - x0, size, space)
    if count == 0:
        raise ValueError(f"no {layer} cut fits in {x1 - x0:.3f} um")
    pitch = size + space
    start = snap((x0 + x1) / 2 - (count * pitch - space) / 2)
    for index in range(count):
        left = start + index * pitch
        layout.rect(layer, left, yc - size / 2, left + size, yc + size / 2, net)
    return count


def cut_column(layout: Layout, layer: str, xc: float, y0: float, y1: float, size: float,
               space: float, net: str | None = None) -> int:
    """Centres a column of square cuts between y0 and y1 at x position xc."""
    count = contact_count(y1 - y0, size, space)
    if count == 0:
        raise ValueError(f"no {layer} cut fits in {y1 - y0:.3f} um")
    pitch = size + space
    start = snap((y0 + y1) / 2 - (count * pitch - space) / 2)
    for index in range(count):
        bottom = start + index * pitch
        layout.rect(layer, xc - size / 2, bottom, xc + size / 2, bottom + size, net)
    return count


def cut_array(layout: Layout, layer: str, x0: float, y0: float, x1: float, y1: float,
              size: float, space: float, net: str | None = None) -> int:
    """Centres a grid of square cuts in the box (x0, y0) (x1, y1)."""
    rows = contact_count(y1 - y0, size, space)
    if rows == 0:
        raise ValueError(f"no {layer} cut fits in {y1 - y0:.3f} um")
    pitch = size + space
    start = snap((y0 + y1) / 2 - (rows * pitch - space) / 2)
    count = 0
    for index in range(rows):
        bottom = start + index * pitch
        count += cut_row(layout, layer, x0, x1, bottom + size / 2, size, space, net)
    return count
