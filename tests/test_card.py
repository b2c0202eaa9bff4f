import pytest

from rusticbias import spice
from rusticbias.analysis import card
from rusticbias.analysis.corners import Corner, header
from rusticbias.analysis.runner import run_all

TEMPERATURES = (-40.0, 27.0, 125.0)


# HAND FACTOR
def test_card_factor_against_the_plan():
    room = card.card_factor(27, 2000)
    assert card.card_factor(25, 2000) == pytest.approx(1.0, rel=1e-12)
    assert card.card_factor(-40, 2000) / room == pytest.approx(1.178, abs=5e-4)
    assert card.card_factor(125, 2000) / room == pytest.approx(0.784, abs=5e-4)


def test_card_factor_follows_the_sheet_resistance():
    assert card.card_factor(125, 2300) < card.card_factor(125, 2000) < card.card_factor(125, 1700)


@pytest.mark.parametrize("temp", ["cold", None, float("nan"), -300.0])
def test_garbled_temperature_fails(temp):
    with pytest.raises(card.CardError, match="temperature"):
        card.card_factor(temp, 2000)


@pytest.mark.parametrize("sheet", [0, -2000, "2k", float("inf")])
def test_garbled_sheet_resistance_fails(sheet):
    with pytest.raises(card.CardError, match="sheet resistance"):
        card.card_factor(27, sheet)


def test_sheet_resistance_by_corner():
    assert card.sheet_resistance("tt") == pytest.approx(2000.0, rel=1e-12)
    assert card.sheet_resistance("ss") == pytest.approx(2300.0, rel=1e-12)
    assert card.sheet_resistance("ff") == pytest.approx(1700.0, rel=1e-12)
    with pytest.raises(card.CardError, match="unknown process corner"):
        card.sheet_resistance("sx")


def test_changed_kit_card_fails(tmp_path, monkeypatch):
    kit = spice.model_library().parent
    (tmp_path / "continuous").mkdir()
    text = (kit / "continuous" / "models_resistors.spice").read_text()
    changed = text.replace("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-5 tnom = 25")
    assert changed != text
    (tmp_path / "continuous" / "models_resistors.spice").write_text(changed)
    monkeypatch.setattr(card, "model_library", lambda: tmp_path / "sky130.lib.spice")
    with pytest.raises(card.CardError, match="rescap.* is missing"):
        card.card_wrapper()

    (tmp_path / "rescap").mkdir()
    name = "sky130_fd_pr__model__res.model.spice"
    (tmp_path / "rescap" / name).write_text((kit / "rescap" / name).read_text())
    with pytest.raises(card.CardError, match="resbody card"):
        card.card_wrapper()


# WRAPPER TEXT
def test_wrapper_redefines_every_width():
    text = card.card_wrapper()
    for width in card.WIDTHS:
        name = card.width_name(width)
        assert f".subckt {name} r0 r1 sub mult=1 l=1" in text
        assert f".ends {name}" in text
    assert text.count(f".subckt  {card.CARD_COPY} ") == 1
    assert "rhead" in text and "sky130_fd_pr__model__parasitic__cap_p2ps" in text
    assert f"{card.GENERIC} " not in text.replace(f"{card.GENERIC}_", "")


@pytest.mark.parametrize("width", [0.5, 1.4, "0p35", None])
def test_unknown_width_fails(width):
    with pytest.raises(card.CardError, match="no width subcircuit"):
        card.card_wrapper(widths=(0.35, width))


def test_empty_widths_fail():
    with pytest.raises(card.CardError, match="no widths"):
        card.card_wrapper(widths=())


# COMPARISON
def readings(factor, temps=TEMPERATURES, resistance=368.6e3):
    return {temp: resistance * factor(temp) for temp in temps}


def test_comparison_passes_the_card():
    result = card.compare_card(readings(lambda temp: card.card_factor(temp, 2000)), 2000)
    assert result[-40.0][1] == pytest.approx(1.1778, abs=1e-4)
    assert result[125.0][1] == pytest.approx(0.7839, abs=1e-4)


def test_comparison_catches_a_flipped_tc1():
    def flipped(temp):
        delta = temp - card.TNOM
        return 1 - (card.TC1_FIXED + card.TC1_PER_OHM * 2000) * delta + card.TC2 * delta ** 2

    with pytest.raises(card.CardError, match="-40 C reads .* 125 C reads"):
        card.compare_card(readings(flipped), 2000)


def test_comparison_limit_both_sides():
    exact = readings(lambda temp: card.card_factor(temp, 2000))
    for scale, passes in ((1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)):
        shifted = {**exact, -40.0: exact[-40.0] * scale}
        if passes:
            card.compare_card(shifted, 2000)
        else:
            with pytest.raises(card.CardError, match="-40 C"):
                card.compare_card(shifted, 2000)


def test_comparison_refuses_missing_or_garbled_readings():
    exact = readings(lambda temp: card.card_factor(temp, 2000))
    with pytest.raises(card.CardError, match="reference temperature"):
        card.compare_card({-40.0: exact[-40.0], 125.0: exact[125.0]}, 2000)
    with pytest.raises(card.CardError, match="besides"):
        card.compare_card({27.0: exact[27.0]}, 2000)
    for bad in (0.0, float("nan"), "368k", None):
        with pytest.raises(card.CardError, match="not a positive resistance"):
            card.compare_card({**exact, 125.0: bad}, 2000)


# NGSPICE
def test_plain_runs_read_flat_and_the_wrapper_follows_the_card(cases, tmp_path):
    body = (cases / "xhigh_0p35_l50_body.spice").read_text()
    decks = {}
    for temp in TEMPERATURES:
        corner = Corner("tt", temp)
        label = f"{temp:g}".replace("-", "m")
        decks[f"plain_{label}"] = f"res_xhigh_po plain at {temp:g} C\n{header(corner)}{body}"
        decks[f"card_{label}"] = f"res_xhigh_po card view at {temp:g} C\n{card.card_header(corner)}{body}"
    # ngspice keeps the first definition of a subcircuit, so a wrapper after the kit's includes does nothing.
    decks["card_after_header"] = f"wrapper after the header\n{header(Corner('tt', 125))}{card.card_wrapper()}{body}"
    outputs = run_all(decks, tmp_path, workers=3)
    measured = {name: spice.figure(output, "resistance") for name, output in outputs.items()}

    plain = {temp: measured[f"plain_{temp:g}".replace("-", "m")] for temp in TEMPERATURES}
    view = {temp: measured[f"card_{temp:g}".replace("-", "m")] for temp in TEMPERATURES}
    assert plain[27.0] == pytest.approx(368.6e3, rel=1e-3)
    for temp in (-40.0, 125.0):
        assert plain[temp] / plain[27.0] == pytest.approx(1, abs=5e-4)
    assert view[27.0] / plain[27.0] == pytest.approx(card.card_factor(27, 2000), rel=1e-3)

    result = card.compare_card(view, card.sheet_resistance("tt"))
    assert result[-40.0][0] == pytest.approx(1.178, abs=2e-3)
    assert result[125.0][0] == pytest.approx(0.784, abs=2e-3)
    with pytest.raises(card.CardError):
        card.compare_card(plain, card.sheet_resistance("tt"))

    assert measured["card_after_header"] == pytest.approx(plain[125.0], rel=1e-4)


def test_wrapper_follows_a_temperature_set_inside_the_run(cases, tmp_path):
    resistor = (cases / "xhigh_0p35_l50_body.spice").read_text().split(".control")[0]
    steps = "".join(f"option temp={temp:g}\nop\nlet {name} = -0.05 / i(Vxhigh)\nprint {name}\n"
                    for name, temp in (("room", 27), ("hot", 125), ("cold", -40)))
    deck = f"card view, one run\n{card.card_header(Corner('tt', 27))}{resistor}.control\n{steps}.endc\n.end\n"
    output = run_all({"steps": deck}, tmp_path, workers=1)["steps"]
    readings = {temp: spice.figure(output, name) for name, temp in (("room", 27.0), ("hot", 125.0), ("cold", -40.0))}
    result = card.compare_card(readings, card.sheet_resistance("tt"))
    for temp in (-40.0, 125.0):
        measured, expected = result[temp]
        assert measured == pytest.approx(expected, rel=1e-3)
