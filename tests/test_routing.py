import itertools

import pytest

from rusticbias.geometry import Layout
from rusticbias.routing import CUTS, LAYERS, RoutingError, cut_rules, label, pin, track, via_stack
from rusticbias.tech import SKY130


def layout() -> Layout:
    return Layout(SKY130)


def encloses(outer, inner, sides: float, ends: float) -> bool:
    margins = sorted([inner.x0 - outer.x0, outer.x1 - inner.x1]), sorted([inner.y0 - outer.y0, outer.y1 - inner.y1])
    along = [axis for axis in margins if axis[0] >= ends - 1e-9]
    return all(axis[0] >= sides - 1e-9 for axis in margins) and bool(along)


@pytest.mark.parametrize("bottom, top", list(itertools.combinations(LAYERS, 2)))
@pytest.mark.parametrize("horizontal", [True, False])
def test_via_stack_between_every_pair(bottom, top, horizontal):
    drawn = layout()
    shapes = via_stack(drawn, "net", 1.0, 2.0, bottom, top, horizontal=horizontal)
    low, high = LAYERS.index(bottom), LAYERS.index(top)
    cuts = {shape.layer: shape for shape in shapes if shape.layer in CUTS}
    assert sorted(cuts) == sorted(CUTS[low:high])
    pads = {shape.layer: shape for shape in shapes if shape.layer in LAYERS}
    assert sorted(pads) == sorted(LAYERS[low:high + 1])
    for level in range(low, high):
        rules = cut_rules(drawn, CUTS[level])
        cut = cuts[CUTS[level]]
        assert cut.width == pytest.approx(rules.size) and cut.height == pytest.approx(rules.size)
        assert encloses(pads[LAYERS[level]], cut, *rules.below)
        assert encloses(pads[LAYERS[level + 1]], cut, *rules.above)
    for layer, pad in pads.items():
        assert pad.width * pad.height >= SKY130.rule(f"{layer}.min_area") - 1e-9
        assert min(pad.width, pad.height) >= SKY130.rule(f"{layer}.width") - 1e-9
    assert all(shape.net == "net" for shape in shapes)


def test_via_stack_runs_upwards_only():
    with pytest.raises(RoutingError, match="upwards"):
        via_stack(layout(), "net", 0, 0, "met2", "met1")
    with pytest.raises(RoutingError, match="upwards"):
        via_stack(layout(), "net", 0, 0, "met1", "met1")


@pytest.mark.parametrize("layer", ["met4", "poly", "metal1", ""])
def test_unrouted_layer_is_refused(layer):
    with pytest.raises(RoutingError, match="not routed"):
        track(layout(), layer, "net", (0, 0), (1, 0))
    with pytest.raises(RoutingError, match="not routed"):
        via_stack(layout(), "net", 0, 0, "met1", layer)
    with pytest.raises(RoutingError, match="not routed"):
        pin(layout(), "net", layer, 0, 0, 1, 1)


def test_zero_length_track_is_refused():
    with pytest.raises(RoutingError, match="zero length"):
        track(layout(), "met2", "net", (1.0, 1.0), (1.0, 1.0))
    # Points that snap to one grid point are the same point
    with pytest.raises(RoutingError, match="zero length"):
        track(layout(), "met2", "net", (1.0, 1.0), (1.001, 1.0))


def test_diagonal_and_narrow_tracks_are_refused():
    with pytest.raises(RoutingError, match="neither"):
        track(layout(), "met1", "net", (0, 0), (1, 1))
    with pytest.raises(RoutingError, match="narrower"):
        track(layout(), "met3", "net", (0, 0), (1, 0), width=0.295)
    track(layout(), "met3", "net", (0, 0), (1, 0), width=0.3)


@pytest.mark.parametrize("net", ["", "1a", "a b", None])
def test_track_without_a_named_net_is_refused(net):
    with pytest.raises(RoutingError, match="named net"):
        track(layout(), "met1", net, (0, 0), (1, 0))
    with pytest.raises(RoutingError, match="named net"):
        label(layout(), net, "met1", 0, 0)


@pytest.mark.parametrize("start, end", [((0, 0), (5, 0)), ((5, 0), (0, 0))])
def test_horizontal_track_either_way(start, end):
    shape = track(layout(), "met1", "net", start, end, width=0.26)
    assert (shape.x0, shape.x1) == pytest.approx((0.0, 5.0))
    assert (shape.y0, shape.y1) == pytest.approx((-0.13, 0.13))
    assert shape.net == "net"


@pytest.mark.parametrize("start, end", [((1, -2), (1, 3)), ((1, 3), (1, -2))])
def test_vertical_track_either_way(start, end):
    shape = track(layout(), "li1", "net", start, end)
    assert (shape.x0, shape.x1) == pytest.approx((0.915, 1.085))
    assert (shape.y0, shape.y1) == pytest.approx((-2.0, 3.0))
