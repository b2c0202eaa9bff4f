import gdstk
import pytest

from rusticbias import spice
from rusticbias.cell import CellError
from rusticbias.primitives import HighPolyResistor, XhighPolyResistor
from rusticbias.tech import KitError

KINDS = [XhighPolyResistor, HighPolyResistor]

# MODEL CARD NUMBERS (tt)
# From the kit's resistor models, section "2K Ohm/sq Poly Resistors" (sky130_fd_pr__res_xhigh_po)
XHIGH_RS = 2000.0          # sw_sky130_fd_pr__res_xhigh_po_rs
XHIGH_DL = 0.0592          # leff = l - 0.0592
XHIGH_DW = 0.056           # weff = w - 0.056 + 2 sw_polycd, sw_polycd = 0 at tt
XHIGH_HEAD = 188.2         # rhead0 = 188.2 / (weff - 0.0672 max(0.69 - w, 0) + 1.41)
XHIGH_HEAD_TC = (-4.3e-4, -1.3e-5, 25.0)                 # model reshead tc1, tc2, tnom
XHIGH_BODY_TC = (-1.47e-3 - 5e-7 * XHIGH_RS, 2.7e-6, 25.0)  # model resbody tc1, tc2, tnom

# From section "300 Ohm/sq Scalable Poly Resistors" (sky130_fd_pr__res_high_po)
HIGH_RS = 325.0            # sw_sky130_fd_pr__res_high_po_rs
HIGH_DL = -0.247           # leff = l + 0.247
HIGH_DW = 0.001            # rbody_dw = -0.001 + 2e6 sw_polycd
HIGH_HEAD = 345.8312       # rhead_ps, a sheet value over weff + 0.1558 at l = 1
HIGH_BODY_TC = (0.514e-3, 0.122e-5, 30.0)  # tc1sky130_fd_pr__res_generic_pobody, tc2..., rbody_model tnom

CROWDING = 0.0672          # width loss below 0.69 um, both models


def card_factor(tc: tuple[float, float, float], temp: float) -> float:
    tc1, tc2, tnom = tc
    return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2


def xhigh_segment(w: float, l: float, temp: float, body_tc: bool) -> float:
    """Card value of one res_xhigh_po; ngspice 45 leaves the body at its tnom value."""
    weff = w - XHIGH_DW - CROWDING * max(0.69 - w, 0)
    body = XHIGH_RS * (l - XHIGH_DL) / weff
    head = XHIGH_HEAD / (weff + 1.41)
    if body_tc:
        body *= card_factor(XHIGH_BODY_TC, temp)
    return body + 2 * head * card_factor(XHIGH_HEAD_TC, temp)


def high_segment(w: float, l: float, temp: float) -> float:
    """Card value of one res_high_po, whose head has no temperature coefficient."""
    weff = w - HIGH_DW - CROWDING * max(0.69 - w, 0)
    body = HIGH_RS * (l - HIGH_DL) / weff * card_factor(HIGH_BODY_TC, temp)
    return body + HIGH_HEAD / (weff + 0.1558)


# FIELD CHECKS


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_kit_widths_pass(kind, w):
    assert kind(name="edge", w=w, l=0.51).w == w


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("w", [0.345, 0.355, 0.7, 5.735, 1.0])
def test_other_widths_fail(kind, w):
    with pytest.raises(CellError) as caught:
        kind(name="edge", w=w, l=0.51)
    assert caught.value.field == "w"
    assert caught.value.value == w
    assert "0.35, 0.69, 1.41, 2.85, 5.73" in caught.value.rule


@pytest.mark.parametrize("kind", KINDS)
def test_length_limit(kind):
    kind(name="edge", w=0.35, l=0.51)
    with pytest.raises(CellError) as caught:
        kind(name="edge", w=0.35, l=0.505)
    assert caught.value.field == "l"
    assert "0.51" in caught.value.rule


def test_off_grid_length():
    XhighPolyResistor(name="edge", w=0.35, l=20.005)
    with pytest.raises(CellError) as caught:
        XhighPolyResistor(name="edge", w=0.35, l=20.002)
    assert caught.value.field == "l"
    assert "grid" in caught.value.rule


@pytest.mark.parametrize("segments", [0, -1, 1.5, True, "4"])
def test_bad_segment_count(segments):
    with pytest.raises(CellError) as caught:
        HighPolyResistor(name="edge", w=0.35, l=1.0, segments=segments)
    assert caught.value.field == "segments"


def test_one_segment_passes():
    assert HighPolyResistor(name="edge", w=0.35, l=1.0, segments=1).segments == 1


@pytest.mark.parametrize("field", ["plus", "minus", "body"])
@pytest.mark.parametrize("net", [None, "", "1p", "a b"])
def test_missing_net(field, net):
    with pytest.raises(CellError) as caught:
        XhighPolyResistor(name="edge", w=0.35, l=1.0, **{field: net})
    assert caught.value.field == field


@pytest.mark.parametrize("nets", [dict(plus="a", minus="a"), dict(minus="b"), dict(plus="b")])
def test_shared_terminal_net(nets):
    with pytest.raises(CellError) as caught:
        XhighPolyResistor(name="edge", w=0.35, l=1.0, **nets)
    assert caught.value.field == "nets"


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        HighPolyResistor(name="edge", w=0.35, l=1.0, kit="nokit")


# VIEWS


def test_spice_view(cases):
    cell = XhighPolyResistor(name="xhigh_4s_l20", w=0.35, l=20.0, segments=4)
    assert cell.spice() == (cases / "xhigh_4s_l20.spice").read_text()


def test_inner_nets_avoid_ports():
    cell = HighPolyResistor(name="chain", w=0.69, l=2.0, segments=3, plus="joint1", minus="joint2")
    nets = cell.chain()
    assert nets[0] == "joint1" and nets[-1] == "joint2"
    assert len(set(nets)) == len(nets) == 4
    assert all("sky130_fd_pr__res_high_po_0p69 L=2" in line for line in cell.instances())


@pytest.mark.parametrize("kind, implant", [(XhighPolyResistor, "urpm"), (HighPolyResistor, "rpm")])
@pytest.mark.parametrize("segments", [1, 2, 3])
def test_gds_layers_and_pins(kind, implant, segments, tmp_path):
    cell = kind(name="layers", w=1.41, l=3.0, segments=segments)
    path = tmp_path / "layers.gds"
    cell.write_gds(path)
    (top,) = gdstk.read_gds(str(path)).top_level()
    found = {(polygon.layer, polygon.datatype) for polygon in top.polygons}
    tech = cell.tech
    for layer in ("poly", "polyres", "licon", "npc", "psdm", "tap", "li1", "mcon", "met1", implant):
        assert tech.layer(layer) in found, layer
    other = "rpm" if implant == "urpm" else "urpm"
    assert tech.layer(other) not in found
    markers = [p for p in top.polygons if (p.layer, p.datatype) == tech.layer("polyres")]
    assert len(markers) == segments
    for marker in markers:
        (x0, y0), (x1, y1) = marker.bounding_box()
        assert (x1 - x0, y1 - y0) == pytest.approx((1.41, 3.0), abs=1e-6)
    assert {label.text for label in top.labels} == {"p", "m", "b"}

    # The minus pin sits at the top end for an odd count and at the bottom end for an even one.
    pins = {pin.net: pin.rect for pin in cell.layout.pins}
    same_end = pins["m"].y0 == pytest.approx(pins["p"].y0)
    assert same_end == (segments % 2 == 0)


# SIMULATION


def resistance_deck(cells) -> str:
    lines = ["generated poly resistors at 27 C, 50 mV across each", spice.model_line("tt")]
    for cell in cells:
        lines.append(cell.spice())
    for cell in cells:
        lines.append(f"V{cell.name} n{cell.name} 0 dc 0.05")
        lines.append(f"X{cell.name} n{cell.name} 0 0 {cell.name}")
    lines += [".control", "option temp=27", "op"]
    for cell in cells:
        lines.append(f"let r_{cell.name} = -0.05 / i(V{cell.name})")
        lines.append(f'echo "{cell.name} = $&r_{cell.name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_generated_resistance_against_card(tmp_path):
    cells = [
        XhighPolyResistor(name="xnarrow", w=0.35, l=20.0, segments=4),
        XhighPolyResistor(name="xwide", w=1.41, l=10.0, segments=2),
        HighPolyResistor(name="hnarrow", w=0.35, l=20.0, segments=4),
        HighPolyResistor(name="hwide", w=5.73, l=5.0, segments=3),
    ]
    measured = spice.figures(spice.run_deck(resistance_deck(cells), tmp_path))

    # ngspice leaves the res_xhigh_po body at its tnom value, which is 0.5 % above the card at 27 C.
    expected = {
        "xnarrow": 4 * xhigh_segment(0.35, 20.0, 27, body_tc=False),   # 589.2 kOhm
        "xwide": 2 * xhigh_segment(1.41, 10.0, 27, body_tc=False),     # 29.64 kOhm
        "hnarrow": 4 * high_segment(0.35, 20.0, 27),                   # 83.45 kOhm
        "hwide": 3 * high_segment(5.73, 5.0, 27),                      # 1.068 kOhm
    }
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, rel=0.02), name


def test_card_temperature_coefficient_of_xhigh():
    tc1, tc2, tnom = XHIGH_BODY_TC
    assert tc1 == pytest.approx(-2.47e-3)
    room = card_factor(XHIGH_BODY_TC, 27)
    assert card_factor(XHIGH_BODY_TC, -40) / room == pytest.approx(1.178, abs=5e-4)
    assert card_factor(XHIGH_BODY_TC, 125) / room == pytest.approx(0.784, abs=5e-4)


def test_ngspice_drops_xhigh_card_temperature_coefficient(cases, tmp_path):
    deck = (cases / "res_temperature.spice").read_text()
    measured = spice.figures(spice.run_deck(deck, tmp_path))
    for name in ("xhigh_cold", "xhigh_room", "xhigh_hot", "high_cold", "high_room", "high_hot"):
        assert name in measured, name

    # res_xhigh_po stays within 0.05 % where the card moves it by +17.8 % and -21.6 %
    xhigh = {temp: measured[f"xhigh_{label}"] for temp, label in ((-40, "cold"), (27, "room"), (125, "hot"))}
    assert xhigh[27] == pytest.approx(xhigh_segment(0.35, 50.0, 27, body_tc=False), rel=0.01)
    for temp in (-40, 125):
        ratio = xhigh[temp] / xhigh[27]
        card = xhigh_segment(0.35, 50.0, temp, body_tc=True) / xhigh_segment(0.35, 50.0, 27, body_tc=True)
        assert ratio == pytest.approx(1.0, abs=5e-4)
        assert abs(card - 1) > 0.15

    # res_high_po follows its card (0.9719 and 1.0606)
    high = {temp: measured[f"high_{label}"] for temp, label in ((-40, "cold"), (27, "room"), (125, "hot"))}
    for temp in (-40, 125):
        card = high_segment(0.35, 50.0, temp) / high_segment(0.35, 50.0, 27)
        assert high[temp] / high[27] == pytest.approx(card, abs=1e-3)
        assert abs(card - 1) > 0.025


def test_case_deck_has_a_title_line(cases):
    first = (cases / "res_temperature.spice").read_text().splitlines()[0]
    assert first and not first.startswith(("*", "."))
