from dataclasses import dataclass

from .cell import NET_NAME
from .geometry import Layout, Rect
from .tech import snap

LAYERS = ("li1", "met1", "met2", "met3")  # bottom to top
CUTS = ("mcon", "via1", "via2")           # CUTS[i] joins LAYERS[i] to LAYERS[i + 1]


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class CutRules:
    size: float
    below: tuple[float, float]  # enclosure by the lower layer, sides and ends
    above: tuple[float, float]  # enclosure by the upper layer


def cut_rules(layout: Layout, cut: str) -> CutRules:
    rule = layout.tech.rule
    if cut == "mcon":
        return CutRules(rule("mcon.size"), (0.0, 0.0),
                        (rule("met1.mcon_enclosure"), rule("met1.mcon_enclosure_ends")))
    if cut == "via1":
        ends = (rule("via1.enclosure"), rule("via1.enclosure_ends"))
        return CutRules(rule("via1.size"), ends, ends)
    if cut == "via2":
        return CutRules(rule("via2.size"), (rule("via2.enclosure"), rule("via2.enclosure_ends")),
                        (rule("met3.via2_enclosure"), rule("met3.via2_enclosure")))
    raise RoutingError(f"no cut named {cut}")


def min_width(layout: Layout, layer: str) -> float:
    check_layer(layer)
    return layout.tech.rule(f"{layer}.width")


def check_layer(layer: str) -> None:
    if layer not in LAYERS:
        raise RoutingError(f"layer {layer!r} is not routed here (only {', '.join(LAYERS)})")


def check_route_net(net: str) -> None:
    if not isinstance(net, str) or not NET_NAME.match(net):
        raise RoutingError(f"a track carries a named net, not {net!r}")


# TRACKS
def track(layout: Layout, layer: str, net: str, start: tuple[float, float], end: tuple[float, float],
          width: float | None = None) -> Rect:
    """A straight horizontal or vertical track between two centre points, ends flush with the points."""
    check_layer(layer)
    check_route_net(net)
    narrowest = min_width(layout, layer)
    width = narrowest if width is None else width
    if width < narrowest - 1e-9:
        raise RoutingError(f"a {layer} track of {width} um is narrower than {narrowest} um")
    (x0, y0), (x1, y1) = [(snap(x), snap(y)) for x, y in (start, end)]
    half = width / 2
    if x0 == x1 and y0 == y1:
        raise RoutingError(f"a {layer} track of zero length at ({x0}, {y0})")
    if y0 == y1:
        return layout.rect(layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half, net)
    if x0 == x1:
        return layout.rect(layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1), net)
    raise RoutingError(f"a {layer} track from ({x0}, {y0}) to ({x1}, {y1}) is neither horizontal nor vertical")


# VIA STACKS
def _pad(layout: Layout, layer: str, x: float, y: float, half_x: float, half_y: float, net: str) -> Rect:
    """A landing pad that also meets the layer's least area, grown along its longer side."""
    area = layout.tech.rule(f"{layer}.min_area")
    if 4 * half_x * half_y < area:
        if half_x >= half_y:
            half_x = snap(area / (4 * half_y) + 0.0025)
        else:
            half_y = snap(area / (4 * half_x) + 0.0025)
    return layout.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y, net)


def via_stack(layout: Layout, net: str, x: float, y: float, bottom: str, top: str,
              horizontal: bool = True) -> list[Rect]:
    """One cut on each level from bottom to top at (x, y), with a landing pad on every layer between.

    The pads take the wider end enclosure along the track direction (horizontal or vertical).
    """
    check_layer(bottom)
    check_layer(top)
    check_route_net(net)
    low, high = LAYERS.index(bottom), LAYERS.index(top)
    if low >= high:
        raise RoutingError(f"a via stack runs upwards from one layer to another, not {bottom} to {top}")
    x, y = snap(x), snap(y)
    shapes = []
    enclosures: dict[str, list[tuple[float, float]]] = {}
    for level in range(low, high):
        cut = CUTS[level]
        rules = cut_rules(layout, cut)
        half = rules.size / 2
        shapes.append(layout.rect(cut, x - half, y - half, x + half, y + half, net))
        enclosures.setdefault(LAYERS[level], []).append((half + rules.below[0], half + rules.below[1]))
        enclosures.setdefault(LAYERS[level + 1], []).append((half + rules.above[0], half + rules.above[1]))
    for layer, needs in enclosures.items():
        across = snap(max(need[0] for need in needs))
        along = snap(max(need[1] for need in needs))
        half_x, half_y = (along, across) if horizontal else (across, along)
        shapes.append(_pad(layout, layer, x, y, half_x, half_y, net))
    return shapes


# PINS AND LABELS
def pin(layout: Layout, net: str, layer: str, x0: float, y0: float, x1: float, y1: float):
    check_layer(layer)
    check_route_net(net)
    return layout.pin(net, layer, x0, y0, x1, y1)


def label(layout: Layout, net: str, layer: str, x: float, y: float):
    check_layer(layer)
    check_route_net(net)
    return layout.label(net, layer, x, y)
