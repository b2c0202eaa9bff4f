from dataclasses import dataclass
from pathlib import Path
from statistics import median

import gdstk

from ..tech import SKY130


class LayoutCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    x: float
    device: str  # drain and source nets joined, or one net for a dummy
    dummy: bool
    y: float = 0.0  # centre of the channel
    gate: str = ""  # net of the gate track, where read


def _boxes(cell: gdstk.Cell, layer: str) -> list[tuple[float, float, float, float]]:
    number, datatype = SKY130.layer(layer)
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return boxes


def _inside(point: tuple[float, float], box: tuple[float, float, float, float]) -> bool:
    return box[0] - 1e-6 <= point[0] <= box[2] + 1e-6 and box[1] - 1e-6 <= point[1] <= box[3] + 1e-6


def read_gates(path: Path) -> list[Gate]:
    """Gates of a built MOS row, each named by the nets of the diffusion on either side.

    A diffusion strap's net is the label of the met1 track that its mcon lands on.
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no layout at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutCheckError(f"{path} is not a readable GDS file: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    diffusions = _boxes(top, "diff")
    if not diffusions:
        raise LayoutCheckError(f"{path} holds no diffusion")
    tracks = _boxes(top, "met1")
    label_layer, label_type = SKY130.layer("met1.label")
    labels = [(label.text, label.origin) for label in top.labels
              if (label.layer, label.texttype) == (label_layer, label_type)]
    cuts = _boxes(top, "mcon")
    straps = _boxes(top, "li1")

    def track_net(cut) -> str:
        centre = ((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2)
        for track in tracks:
            if _inside(centre, track):
                names = {text for text, origin in labels if _inside(origin, track)}
                if len(names) > 1:
                    raise LayoutCheckError(f"met1 track at y = {centre[1]:.3f} carries labels {sorted(names)}")
                return names.pop() if names else f"track_{centre[1]:.3f}"
        raise LayoutCheckError(f"mcon at ({centre[0]:.3f}, {centre[1]:.3f}) lands on no met1 track")

    def gate_net(centre: float, diff_top: float) -> str:
        # The li1 strap from the gate's poly contact up to its gate track
        for strap in straps:
            if strap[0] < centre < strap[2] and diff_top < strap[1] < diff_top + 1.0:
                above = [cut for cut in cuts if cut[0] >= strap[0] - 1e-6 and cut[2] <= strap[2] + 1e-6
                         and cut[1] >= strap[1] - 1e-6 and cut[3] <= strap[3] + 1e-6]
                if len(above) != 1:
                    raise LayoutCheckError(f"gate strap at x = {centre:.3f} has {len(above)} track contacts")
                return track_net(above[0])
        raise LayoutCheckError(f"gate at x = {centre:.3f} has no strap to a gate track")

    gates = []
    for diff in diffusions:
        columns = []
        for strap in straps:
            if strap[0] >= diff[0] - 1e-6 and strap[2] <= diff[2] + 1e-6 and strap[1] < diff[1] < strap[3]:
                below = [cut for cut in cuts if cut[0] >= strap[0] - 1e-6 and cut[2] <= strap[2] + 1e-6
                         and cut[3] <= diff[1] and cut[1] >= strap[1] - 1e-6]
                if len(below) != 1:
                    raise LayoutCheckError(f"diffusion strap at x = {strap[0]:.3f} has {len(below)} track contacts")
                columns.append(((strap[0] + strap[2]) / 2, track_net(below[0])))
        columns.sort()
        for poly in _boxes(top, "poly"):
            if not (poly[1] < diff[1] and poly[3] > diff[3] and diff[0] < poly[0] and poly[2] < diff[2]):
                continue
            centre = (poly[0] + poly[2]) / 2
            left = [net for x, net in columns if x < centre]
            right = [net for x, net in columns if x > centre]
            if not left or not right:
                raise LayoutCheckError(f"gate at x = {centre:.3f} lacks a diffusion contact on one side")
            nets = sorted({left[-1], right[0]})
            gates.append(Gate(centre, "+".join(nets), len(nets) == 1, (diff[1] + diff[3]) / 2,
                              gate_net(centre, diff[3])))
    if not gates:
        raise LayoutCheckError(f"{path} holds no gate")
    return sorted(gates, key=lambda gate: gate.x)


def centroid_offsets(gates: list[Gate]) -> dict[str, float]:
    """Each device's gate centroid from the row centre, in gate pitches."""
    if len(gates) < 2:
        raise LayoutCheckError("a row needs two gates or more")
    positions = sorted(gate.x for gate in gates)
    pitch = median(b - a for a, b in zip(positions, positions[1:]))
    if pitch <= 0:
        raise LayoutCheckError("gates overlap")
    centre = (positions[0] + positions[-1]) / 2
    devices: dict[str, list[float]] = {}
    for gate in gates:
        if not gate.dummy:
            devices.setdefault(gate.device, []).append(gate.x)
    if not devices:
        raise LayoutCheckError("a row holds only dummies")
    return {device: (sum(xs) / len(xs) - centre) / pitch for device, xs in sorted(devices.items())}


def check_common_centroid(gates: list[Gate], tolerance: float = 1.0) -> dict[str, float]:
    """Fails where a device's centroid lies more than the tolerance (in gate pitches) off centre."""
    offsets = centroid_offsets(gates)
    worst = max(offsets, key=lambda device: abs(offsets[device]))
    if abs(offsets[worst]) > tolerance + 1e-9:
        raise LayoutCheckError(f"device {worst} is {offsets[worst]:+.2f} gate pitches off the row centre "
                               f"(at most {tolerance})")
    return offsets


def array_centroid_offsets(gates: list[Gate]) -> dict[str, float]:
    """Each device's gate centroid from the centre of all gates, in gate pitches along the rows.

    A device is one gate net with one pair of diffusion nets, so that copies on two lines
    with the same drain count apart.
    """
    if len(gates) < 2:
        raise LayoutCheckError("an array needs two gates or more")
    rows: dict[float, list[float]] = {}
    for gate in gates:
        rows.setdefault(round(gate.y, 3), []).append(gate.x)
    spacings = [b - a for xs in rows.values() for a, b in zip(sorted(xs), sorted(xs)[1:])]
    if not spacings:
        raise LayoutCheckError("no row of the array holds two gates")
    pitch = median(spacings)
    if pitch <= 0:
        raise LayoutCheckError("gates overlap")
    centre_x = (min(gate.x for gate in gates) + max(gate.x for gate in gates)) / 2
    centre_y = (min(gate.y for gate in gates) + max(gate.y for gate in gates)) / 2
    devices: dict[str, list[Gate]] = {}
    for gate in gates:
        if not gate.dummy:
            devices.setdefault(f"{gate.gate}:{gate.device}", []).append(gate)
    if not devices:
        raise LayoutCheckError("an array holds only dummies")
    offsets = {}
    for device, members in sorted(devices.items()):
        dx = sum(gate.x for gate in members) / len(members) - centre_x
        dy = sum(gate.y for gate in members) / len(members) - centre_y
        offsets[device] = (dx * dx + dy * dy) ** 0.5 / pitch
    return offsets


def check_array_centroid(gates: list[Gate], tolerance: float = 1.0) -> dict[str, float]:
    """Fails where a device's centroid lies more than the tolerance (in gate pitches) from the array's centre."""
    offsets = array_centroid_offsets(gates)
    worst = max(offsets, key=lambda device: offsets[device])
    if offsets[worst] > tolerance + 1e-9:
        raise LayoutCheckError(f"device {worst} is {offsets[worst]:.2f} gate pitches from the array's centre "
                               f"(at most {tolerance})")
    return offsets


# LATCH-UP REACH
def _read_top(path: Path) -> gdstk.Cell:
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no layout at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutCheckError(f"{path} is not a readable GDS file: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path} has {len(tops)} top cells, not one")
    return tops[0].copy(tops[0].name).flatten()


def _polygons(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    number, datatype = SKY130.layer(layer)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def _tap_contacts(cell: gdstk.Cell, implant: str) -> list[tuple[float, float]]:
    """Centres of the licons that land on tap under the given implant."""
    taps = gdstk.boolean(_polygons(cell, "tap"), _polygons(cell, implant), "and")
    centres = []
    for cut in _polygons(cell, "licon"):
        (x0, y0), (x1, y1) = cut.bounding_box()
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        if taps and gdstk.inside([centre], taps)[0]:
            centres.append(centre)
    return centres


def _merged(polygons: list[gdstk.Polygon]) -> list[gdstk.Polygon]:
    return gdstk.boolean(polygons, [], "or") if polygons else []


def latchup_misses(path: Path, reach: float | None = None) -> list[str]:
    """Diffusion that lies out of latch-up reach of every tap of the opposite implant.

    Reach is counted from the centre of a tap licon, in squares as Magic grows it. A p-tap
    reaches only outside the n-well and an n-tap only inside its own piece of n-well, so a
    tap in a neighbouring well of another net does not count. Returns one line per miss.
    """
    reach = SKY130.rule("latchup.tap_reach") if reach is None else reach
    cell = _read_top(path)
    wells = _polygons(cell, "nwell")
    diffusion = _polygons(cell, "diff")
    misses = []
    for kind, diff_implant, tap_implant, rule in (("N", "nsdm", "psdm", "LU.2"), ("P", "psdm", "nsdm", "LU.3")):
        shapes = gdstk.boolean(diffusion, _polygons(cell, diff_implant), "and")
        if not shapes:
            continue
        centres = _tap_contacts(cell, tap_implant)
        squares = [gdstk.rectangle((x - reach, y - reach), (x + reach, y + reach)) for x, y in centres]
        covered = gdstk.boolean(squares, [], "or") if squares else []
        if covered and wells and kind == "N":
            covered = gdstk.boolean(covered, wells, "not")
        elif covered and wells:
            covered = []
            for well in _merged(wells):
                inside = gdstk.inside(centres, [well])
                own = [square for square, held in zip(squares, inside) if held]
                if own:
                    covered += gdstk.boolean(own, well, "and")
        for piece in gdstk.boolean(shapes, covered, "not"):
            if piece.area() < 1e-6:
                continue
            (x0, y0), (x1, y1) = piece.bounding_box()
            misses.append(f"{rule}: {kind}-diffusion ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) "
                          f"lies over {reach:g} um from a tap")
    return misses


# WELL EDGES
def _edge_distance(box: tuple[float, float, float, float], start, end) -> float:
    """Distance from a box to one edge of a Manhattan polygon."""
    (ax, ay), (bx, by) = start, end
    dx = max(0.0, min(ax, bx) - box[2], box[0] - max(ax, bx))
    dy = max(0.0, min(ay, by) - box[3], box[1] - max(ay, by))
    return (dx * dx + dy * dy) ** 0.5


def well_edge_margins(path: Path) -> dict[str, float]:
    """Least distance from each real device's channels to the edge of the n-well that holds them, by device.

    A device is named as in array_centroid_offsets. Fails where a real channel of p-diffusion
    lies in no n-well, or where the layout holds no channel in an n-well at all.
    """
    cell = _read_top(path)
    wells = _merged(_polygons(cell, "nwell"))
    channels = gdstk.boolean(gdstk.boolean(_polygons(cell, "poly"), _polygons(cell, "diff"), "and"),
                             _polygons(cell, "psdm"), "and")
    margins: dict[str, float] = {}
    for gate in read_gates(path):
        if gate.dummy:
            continue
        held = [channel for channel in channels if gdstk.inside([(gate.x, gate.y)], [channel])[0]]
        if not held:
            continue
        (x0, y0), (x1, y1) = held[0].bounding_box()
        around = [well for well in wells if gdstk.inside([(gate.x, gate.y)], [well])[0]]
        device = f"{gate.gate}:{gate.device}"
        if not around:
            raise LayoutCheckError(f"the channel of {device} at ({gate.x:.3f}, {gate.y:.3f}) lies in no n-well")
        distance = min(_edge_distance((x0, y0, x1, y1), tuple(points[index - 1]), tuple(points[index]))
                       for points in [around[0].points] for index in range(len(points)))
        margins[device] = min(distance, margins.get(device, distance))
    if not margins:
        raise LayoutCheckError(f"{path} holds no channel in an n-well")
    return margins


# SEPARATE WELLS
@dataclass(frozen=True)
class Well:
    x0: float
    y0: float
    x1: float
    y1: float
    diffusions: int  # p-diffusion pieces inside
    taps: int        # n-tap pieces inside


def _within(piece: gdstk.Polygon, well: gdstk.Polygon) -> bool:
    return not any(rest.area() > 1e-6 for rest in gdstk.boolean(piece, well, "not"))


def read_wells(path: Path) -> list[Well]:
    """Each merged piece of n-well, left to right, with the p-diffusion and n-tap pieces it holds.

    A p-diffusion that lies in no single well as a whole is an error, because a PMOS must sit in a well.
    """
    cell = _read_top(path)
    wells = _merged(_polygons(cell, "nwell"))
    if not wells:
        raise LayoutCheckError(f"{path} holds no n-well")
    diffusions = _merged(gdstk.boolean(_polygons(cell, "diff"), _polygons(cell, "psdm"), "and"))
    taps = _merged(gdstk.boolean(_polygons(cell, "tap"), _polygons(cell, "nsdm"), "and"))
    for piece in diffusions:
        if not any(_within(piece, well) for well in wells):
            (x0, y0), _ = piece.bounding_box()
            raise LayoutCheckError(f"p-diffusion at ({x0:.3f}, {y0:.3f}) lies outside every n-well")
    found = []
    for well in wells:
        (x0, y0), (x1, y1) = well.bounding_box()
        found.append(Well(x0, y0, x1, y1, sum(_within(piece, well) for piece in diffusions),
                          sum(_within(piece, well) for piece in taps)))
    return sorted(found, key=lambda well: (well.x0, well.y0))


def check_separate_wells(path: Path, count: int) -> list[Well]:
    """Fails unless there are exactly count wells, each holding one p-diffusion and its own n-tap."""
    wells = read_wells(path)
    if len(wells) != count:
        raise LayoutCheckError(f"{len(wells)} separate n-wells, not {count}")
    for well in wells:
        if well.diffusions != 1 or well.taps < 1:
            raise LayoutCheckError(f"n-well at ({well.x0:.3f}, {well.y0:.3f}) holds {well.diffusions} p-diffusions "
                                   f"and {well.taps} n-taps, not one p-diffusion and its own n-tap")
    return wells
# NET TRACE
CUTS = {"licon": ("li1", ("poly", "diffusion", "tap")), "mcon": ("li1", ("met1",)),
        "via1": ("met1", ("met2",)), "via2": ("met2", ("met3",)), "via3": ("met3", ("met4",))}
LABELLED = ("li1", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class NetReach:
    """What one labelled net touches in a built layout (boxes in um)."""

    labels: tuple[str, ...]
    gates: tuple[tuple[float, ...], ...]          # poly over diffusion
    gate_devices: int                              # pieces of diffusion under those gates
    diffusions: tuple[tuple[float, ...], ...]     # source or drain pieces, between gates
    own_diffusions: int                            # of those, pieces of the device under the gates
    taps: tuple[tuple[float, ...], ...]
    top_plates: tuple[tuple[float, ...], ...]     # capm pieces
    capacitors: int                                # met3 plates under those capm pieces
    bottom_plates: tuple[tuple[float, ...], ...]  # met3 pieces under a capm


def _box(polygon: gdstk.Polygon) -> tuple[float, ...]:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def _centre(polygon: gdstk.Polygon) -> tuple[float, float]:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def trace_net(path: Path, net: str) -> NetReach:
    """Follows a net from its label through poly, diffusion, li1 and met1 to met4 and their cuts.

    Diffusion is cut by the gates that cross it. A via3 that lands on capm joins met4 to the
    capacitor's top plate, never to the met3 plate under it.
    """
    cell = _read_top(path)
    diffusion = _polygons(cell, "diff")
    poly = _polygons(cell, "poly")
    conductors = {name: gdstk.boolean(_polygons(cell, name), [], "or")
                  for name in ("poly", "tap", "li1", "met1", "met2", "met3", "met4", "capm")}
    conductors["diffusion"] = gdstk.boolean(diffusion, poly, "not")
    parent: dict[tuple[str, int], tuple[str, int]] = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    def piece(layer: str, point) -> tuple[str, int] | None:
        for index, shape in enumerate(conductors[layer]):
            if shape.contain(point):
                return (layer, index)
        return None

    # CUTS
    capm = conductors["capm"]
    for cut, (lower, uppers) in CUTS.items():
        for shape in _polygons(cell, cut):
            point = _centre(shape)
            bottom = "capm" if cut == "via3" and any(plate.contain(point) for plate in capm) else lower
            ends = [node for node in (piece(layer, point) for layer in (bottom, *uppers)) if node]
            for node in ends[1:]:
                join(ends[0], node)

    # LABELS
    labels: dict[tuple[str, int], set[str]] = {}
    starts = []
    for label in cell.labels:
        for layer in LABELLED:
            if (label.layer, label.texttype) == SKY130.layer(layer + ".label"):
                node = piece(layer, label.origin)
                if node:
                    labels.setdefault(find(node), set()).add(label.text)
                    if label.text == net:
                        starts.append(node)
    if not starts:
        raise LayoutCheckError(f"{path} has no label {net} on metal")
    root = find(starts[0])
    if any(find(node) != root for node in starts):
        raise LayoutCheckError(f"the labels {net} in {path} sit on pieces that are not joined")

    def reached(layer: str) -> list[gdstk.Polygon]:
        return [shape for index, shape in enumerate(conductors[layer]) if find((layer, index)) == root]

    reached_poly = reached("poly")
    gates = gdstk.boolean(diffusion, reached_poly, "and") if reached_poly else []
    islands = gdstk.boolean(diffusion, [], "or")
    devices = {index for gate in gates for index, shape in enumerate(islands) if shape.contain(_centre(gate))}
    own = [shape for shape in reached("diffusion")
           if any(islands[index].contain(_centre(shape)) for index in devices)]
    tops = reached("capm")
    capacitors = {index for top in tops for index, shape in enumerate(conductors["met3"])
                  if shape.contain(_centre(top))}
    bottom = [shape for shape in reached("met3") if any(shape.contain(_centre(plate)) for plate in capm)]
    return NetReach(labels=tuple(sorted(set().union(*(texts for node, texts in labels.items() if find(node) == root)))),
                    gates=tuple(sorted(_box(gate) for gate in gates)), gate_devices=len(devices),
                    diffusions=tuple(sorted(_box(shape) for shape in reached("diffusion"))),
                    own_diffusions=len(own),
                    taps=tuple(sorted(_box(shape) for shape in reached("tap"))),
                    top_plates=tuple(sorted(_box(shape) for shape in tops)), capacitors=len(capacitors),
                    bottom_plates=tuple(sorted(_box(shape) for shape in bottom)))


def check_floating_gate(path: Path, net: str) -> NetReach:
    """Fails unless the net reaches the gates of one device, the top plate of one capacitor and one drain.

    Any tap, bottom plate or other label on the net is a fault.
    """
    reach = trace_net(path, net)
    faults = []
    if not reach.gates:
        faults.append("reaches no gate")
    if reach.gate_devices > 1:
        faults.append(f"is the gate of {reach.gate_devices} devices, not one")
    if reach.capacitors != 1:
        faults.append(f"is the top plate of {reach.capacitors} capacitors, not one")
    if len(reach.diffusions) != 1:
        faults.append(f"reaches {len(reach.diffusions)} pieces of source or drain, not the off device's drain alone")
    if reach.own_diffusions:
        faults.append("reaches the source or drain of the device that it gates")
    if reach.taps:
        faults.append(f"reaches {len(reach.taps)} body taps")
    if reach.bottom_plates:
        faults.append(f"reaches {len(reach.bottom_plates)} capacitor bottom plates")
    others = sorted(set(reach.labels) - {net})
    if others:
        faults.append(f"reaches the labels {', '.join(others)}")
    if faults:
        raise LayoutCheckError(f"floating gate {net}: " + "; ".join(faults))
    return reach
