import math
import tomllib
from dataclasses import fields

import pytest

from rusticbias.analysis import sizing
from rusticbias.analysis.devices import OperatingPoint
from rusticbias.analysis.sizing import Branch, Element, ResistorFit, SizingError
from rusticbias.blocks import ReferenceSizes
from rusticbias.blocks.sizes import SIZES_FILE

TEMPS = (-40.0, 27.0, 125.0)
FLAT = {(process, temp): 1.0 for process in ("tt", "ss", "ff") for temp in TEMPS}


def point(gm: float, gds: float = 1e-8, vgs: float = 0.7, current: float = 0.5e-6) -> OperatingPoint:
    return OperatingPoint(vgs=vgs, vds=0.3, vth=0.5, vdsat=0.05, gm=gm, gds=gds, id=current, cgg=1e-13)


# SIZES FILE
def test_design_and_derived_cover_every_field_once():
    names = {item.name for item in fields(ReferenceSizes)}
    assert set(sizing.DESIGN).isdisjoint(sizing.DERIVED)
    assert set(sizing.DESIGN) | set(sizing.DERIVED) == names
    listed = [name for section in sizing.SECTIONS.values() for name in section]
    assert sorted(listed) == sorted(names)


def test_committed_file_is_generated_and_reads_back():
    text = SIZES_FILE.read_text()
    assert text.splitlines()[0] == sizing.FILE_TITLE
    sizes = ReferenceSizes.from_mapping(tomllib.loads(text))
    assert {name: getattr(sizes, name) for name in sizing.DESIGN} == pytest.approx(sizing.DESIGN, rel=1e-9)
    assert sizing.sizes_text({item.name: getattr(sizes, item.name) for item in fields(sizes)}) == text


def test_stale_file_gives_a_diff(tmp_path):
    text = SIZES_FILE.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    assert sizing.stale(text, path) == ""
    k = ReferenceSizes.load().k
    path.write_text(text.replace(f"\nk = {k}\n", f"\nk = {k + 1}\n"))
    diff = sizing.stale(text, path)
    assert f"-k = {k + 1}" in diff and f"+k = {k}" in diff
    added = [line for line in sizing.stale(text, tmp_path / "none.toml").splitlines()
             if line.startswith("+") and not line.startswith("+++")]
    assert len(added) == len(text.splitlines())


def test_check_option_exits_one_on_a_stale_file(tmp_path, monkeypatch, capsys):
    text = SIZES_FILE.read_text()
    monkeypatch.setattr(sizing, "run", lambda root, workers, say: text)
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace("line_l = 2.0", "line_l = 2.5"))
    assert sizing.main(["--check", "--output", str(path)]) == 1
    assert "+line_l = 2.0" in capsys.readouterr().out
    path.write_text(text)
    assert sizing.main(["--check", "--output", str(path)]) == 0


def test_failed_run_stops_with_its_name(monkeypatch, capsys):
    def failing(root, workers, say):
        raise SizingError("run tt_27C_1.8V: the output holds no figure veb")
    monkeypatch.setattr(sizing, "run", failing)
    assert sizing.main(["--check"]) == 2
    assert "run tt_27C_1.8V" in capsys.readouterr().err


# RESISTORS
FIT = ResistorFit(per_um=1000.0, offset=1000.0)  # a 40 um segment reads 41 kOhm


def test_segment_at_and_just_past_the_length_limit():
    assert sizing.segment(41e3, FIT) == pytest.approx((40.0, 1), rel=1e-12)
    length, count = sizing.segment(41.01e3, FIT)
    assert count == 2 and length == pytest.approx(19.505)
    assert sizing.segment(82e3, FIT) == pytest.approx((40.0, 2), rel=1e-12)
    assert sizing.segment(82.1e3, FIT)[1] == 3


@pytest.mark.parametrize("resistance, length", [(13345.6, 12.345), (13347.6, 12.35), (13347.4, 12.345)])
def test_segment_length_snaps_to_the_grid(resistance, length):
    assert sizing.segment(resistance, FIT) == pytest.approx((length, 1), rel=1e-12)


def test_segment_refuses_a_length_below_the_rule_and_a_bad_value():
    with pytest.raises(SizingError, match="below the 0.51 um rule"):
        sizing.segment(1400.0, FIT)
    for bad in (0.0, float("nan"), "41e3", None):
        with pytest.raises(SizingError, match="resistance"):
            sizing.segment(bad, FIT)


def test_fit_through_two_lengths():
    fit = sizing.fit_resistor({40.0: 41e3, 10.0: 11e3}, "rp")
    assert fit.per_um == pytest.approx(1000.0) and fit.offset == pytest.approx(1000.0)
    assert fit.resistance(20.0, 3) == pytest.approx(63e3)


@pytest.mark.parametrize("readings, message", [
    ({10.0: 11e3}, "exactly two lengths"),
    ({10.0: 41e3, 40.0: 11e3}, "does not grow"),
    ({10.0: float("nan"), 40.0: 41e3}, "resistance at 10 um"),
    ({10.0: 0.0, 40.0: 41e3}, "resistance at 10 um"),
])
def test_fit_refuses_bad_readings(readings, message):
    with pytest.raises(SizingError, match=message):
        sizing.fit_resistor(readings, "rp")


# NGSPICE OUTPUT
def test_passives_read(cases):
    found = sizing.read_passives((cases / "sizing_passives.out").read_text(), "tt_27C_1.8V")
    assert found.veb == pytest.approx(0.7234256)
    assert found.rp.resistance(10.0) == pytest.approx(10912.74, rel=1e-6)
    assert found.rc.resistance(40.0) == pytest.approx(294824.3, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("sizing_passives_missing.out", "run tt_27C_1.8V: the output holds no figure rc_1"),
    ("sizing_passives_garbled.out", "run tt_27C_1.8V: 'veb = nan' is not a number"),
])
def test_passives_missing_or_garbled(cases, case, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_passives((cases / case).read_text(), "tt_27C_1.8V")


def test_passives_empty_output():
    with pytest.raises(SizingError, match="run empty: the output holds no figure rp_0"):
        sizing.read_passives("", "empty")


def test_stack_read_and_garbled(cases):
    assert sizing.read_stack((cases / "sizing_stack.out").read_text(), "ss") == pytest.approx((0.09409199, 0.667322))
    with pytest.raises(SizingError, match="run ss: 'vx = 9.4e-02.5' is not a number"):
        sizing.read_stack((cases / "sizing_stack_garbled.out").read_text(), "ss")
    with pytest.raises(SizingError, match="run ss: V_X = 0.7"):
        sizing.read_stack("vx = 0.7\nvg = 0.6\n", "ss")


def test_startup_output_missing_or_garbled(tmp_path, cases):
    with pytest.raises(SizingError, match="run tt_27C: .*missing"):
        sizing.read_startup(tmp_path / "waves.dat", "tt_27C", 16)
    with pytest.raises(SizingError, match="run tt_27C: .*not a number"):
        sizing.read_startup(cases / "wrdata_token.dat", "tt_27C", 16)


# WEIGHTS
def hand_currents(ip_swing: float = 0.05, ic_swing: float = 0.15) -> dict:
    """I_P rising and I_C falling with temperature; 24 and 8 fingers cancel both at every corner."""
    currents = {}
    for process in ("tt", "ss", "ff"):
        for temp, sign in zip(TEMPS, (-1, 0, 1)):
            currents[(process, temp)] = ((0.5 + sign * ip_swing) * 1e-6, (0.5 - sign * ic_swing) * 1e-6)
    return currents


def test_weights_known_by_hand():
    chosen = sizing.choose_weights(hand_currents(), FLAT, 16, 20.0)
    assert (chosen.ip_fingers, chosen.ic_fingers) == (24, 8)
    assert chosen.output == pytest.approx(1e-6)
    assert chosen.worst_drift == pytest.approx(0.0, abs=1e-12)


def test_weights_respect_the_source_area():
    chosen = sizing.choose_weights(hand_currents(), FLAT, 16, 20.0, least_area=640.0)
    assert (chosen.ip_fingers, chosen.ic_fingers) == (24, 8)
    with pytest.raises(SizingError, match="no whole finger counts"):
        sizing.choose_weights(hand_currents(), FLAT, 16, 20.0, least_area=641.0)


def test_weights_refuse_a_nominal_just_past_the_tolerance():
    # 32 fingers of 31.25 nA give 1.0 uA, which is 2.99 % below 1.0308 uA and 3.01 % below 1.0310 uA
    inside = sizing.choose_weights(hand_currents(), FLAT, 16, 20.0, target=1.0308e-6)
    assert (inside.ip_fingers, inside.ic_fingers) == (24, 8)
    # the next even mix, 34 fingers, lies 3.05 % above, so nothing is left
    with pytest.raises(SizingError, match="no whole finger counts"):
        sizing.choose_weights(hand_currents(), FLAT, 16, 20.0, target=1.0310e-6)
    with pytest.raises(SizingError, match="no whole finger counts"):
        sizing.choose_weights(hand_currents(), FLAT, 16, 20.0, target=1.0155e-6, tolerance=0.01)


def drift_table(first: float, second: float) -> dict:
    table = {key: 0.01 for key in [(view, process, temp) for view in sizing.VIEWS for process in ("tt", "ss", "ff")
                                   for temp in (-40.0, 125.0)]}
    table[("ngspice", "ff", 125.0)] = first
    table[("card", "ss", -40.0)] = second
    return table


@pytest.mark.parametrize("first, second, expected", [
    (-0.0702, 0.0650, ("ngspice", "ff", 125.0)),
    (0.0650, -0.0702, ("card", "ss", -40.0)),
])
def test_worst_drift_in_both_orders(first, second, expected):
    key, value = sizing.worst_drift(drift_table(first, second))
    assert key == expected and value == -0.0702


def test_card_view_drift():
    ratios = dict(FLAT)
    ratios[("ff", -40.0)] = 0.8
    found = sizing.drifts(hand_currents(), ratios, 24, 8)
    assert found[("ngspice", "ff", -40.0)] == pytest.approx(0.0, abs=1e-12)
    assert found[("card", "ff", -40.0)] == pytest.approx(-8 * 0.65 * 0.2 / 16)
    assert sizing.worst_drift(found)[0] == ("card", "ff", -40.0)


def test_card_ratios_follow_the_card():
    ratios = sizing.card_ratios(("tt",))
    assert ratios[("tt", 27.0)] == pytest.approx(1.0, rel=1e-12)
    assert ratios[("tt", -40.0)] < 1.0 < ratios[("tt", 125.0)]


@pytest.mark.parametrize("change, message", [
    (lambda currents: currents.pop(("ss", 125.0)), "no I_P and I_C at ss 125 C"),
    (lambda currents: currents.update({("tt", -40.0): (float("nan"), 0.5e-6)}), "I_P at tt -40 C"),
    (lambda currents: currents.update({("tt", -40.0): (0.5e-6, 0.0)}), "I_C at tt -40 C"),
    (lambda currents: currents.update({("tt", -40.0): 0.5e-6}), "not an \\(I_P, I_C\\) pair"),
])
def test_weights_refuse_missing_or_garbled_currents(change, message):
    currents = hand_currents()
    change(currents)
    with pytest.raises(SizingError, match=message):
        sizing.choose_weights(currents, FLAT, 16, 20.0)


# HEADROOM
@pytest.mark.parametrize("spare", [0.001, -0.001])
def test_headroom_just_inside_and_just_past_zero(spare):
    floor = 0.080
    elements = (Element("mp1 V_SG", 1.03), Element("mn1 drain side", floor, vds=floor + spare, floor=floor),
                Element("mn1 source side V_X", 0.09))
    branch = Branch("core diode", elements, 1.03 + 0.09 + floor + spare, 0.5e-6, None, None, "I_P")
    assert branch.left == pytest.approx(spare, abs=1e-12)
    assert elements[1].margin == pytest.approx(spare, abs=1e-12)


def test_worst_margin_in_both_orders():
    tight = Branch("Kx", (Element("mpk", 0.08, vds=0.09, floor=0.08),), 1.2, 0.5e-6, None, None, "I_P")
    loose = Branch("M_C", (Element("mcc", 0.08, vds=0.095, floor=0.08), Element("rc at V_EB", 0.84)), 1.2,
                   0.5e-6, None, None, "I_C")
    assert sizing.worst_margin([tight, loose]) == ("Kx: mpk", pytest.approx(0.01))
    assert sizing.worst_margin([loose, tight]) == ("Kx: mpk", pytest.approx(0.01))


def test_line_figure_and_its_absence():
    branch = Branch("M_C", (), 1.2, 0.5e-6, 1e-9, 1.0, "I_C copies")
    assert branch.line == pytest.approx(0.2)
    assert Branch("cascode bias", (), 1.2, 0.5e-6, None, 1.0, "own").line is None


# HAND FORMULAS
def test_core_factor_in_weak_inversion():
    thermal, slope, current, k = 0.025852, 1.3, 0.5e-6, 4
    gm = current / (slope * thermal)
    resistance = slope * thermal * math.log(k) / current
    assert sizing.core_factor(point(gm), point(gm), resistance) == pytest.approx(1 + 1 / math.log(k))
    with pytest.raises(SizingError, match="no stable operating point"):
        sizing.core_factor(point(gm), point(3 * gm), 0.0)


def test_output_conductances():
    drain, source = point(gm=10e-6, gds=1e-8), point(gm=5e-6, gds=2e-6)
    assert sizing.stack_conductance(drain, source) == pytest.approx(1e-8 * 2e-6 / (10e-6 + 1e-8 + 2e-6))
    assert sizing.cascode_conductance(drain, 1e-8) == pytest.approx(1e-16 / (10e-6 + 2e-8))
    assert sizing.degenerated(drain, 1e5) == pytest.approx(1e-8 / (1 + 10.01e-6 * 1e5))


def test_weights_are_even():
    chosen = sizing.choose_weights(hand_currents(), FLAT, 16, 20.0, target=1.0308e-6)
    assert chosen.ip_fingers % sizing.COPY_STEP == 0 and chosen.ic_fingers % sizing.COPY_STEP == 0


# CURRENTS A RESISTOR CAN CARRY
class Chains:
    """Resistor lengths of a design: R_P 200 kOhm and R_C 1.4 MOhm with the fits below."""

    rp_l, rp_segments = 39.0, 5
    rc_l, rc_segments = 34.0, 5


def chain_passives(temps):
    rp = ResistorFit(per_um=1000.0, offset=1000.0)   # 5 x 40 kOhm
    rc = ResistorFit(per_um=8000.0, offset=8000.0)   # 5 x 280 kOhm
    return {key: sizing.Passives(rp, rc, rp, 0.7) for key in temps}


def test_currents_that_the_resistors_carry_pass():
    keys = [("tt", 27.0), ("tt", 125.0)]
    sizing.check_carried({key: (0.5e-6, 0.5e-6) for key in keys}, chain_passives(keys), Chains, 1.8)


@pytest.mark.parametrize("ic, passes", [(1.2857e-6 * 0.999, True), (1.2857e-6 * 1.001, False)])
def test_current_just_inside_and_past_what_r_c_carries(ic, passes):
    keys = [("tt", 125.0)]
    currents = {("tt", 125.0): (0.5e-6, ic)}
    if passes:
        sizing.check_carried(currents, chain_passives(keys), Chains, 1.8)
    else:
        with pytest.raises(SizingError, match="reads I_C"):
            sizing.check_carried(currents, chain_passives(keys), Chains, 1.8)


def test_diverged_24_finger_core_fails():
    # The 24-finger core with K = 8 read 1.15 mA of I_C at tt, 125 C, where R_C lets 1.8 V drive about 1.3 uA.
    keys = [("tt", 27.0), ("tt", 125.0)]
    currents = {("tt", 27.0): (0.49e-6, 0.50e-6), ("tt", 125.0): (0.49e-6, 1.15e-3)}
    with pytest.raises(SizingError, match="tt, 125 C reads I_C = 1150 uA"):
        sizing.check_carried(currents, chain_passives(keys), Chains, 1.8)


@pytest.mark.parametrize("ip", [math.nan, 9.1e-6])
def test_garbled_or_runaway_i_p_fails(ip):
    keys = [("ss", -40.0)]
    with pytest.raises(SizingError, match="reads I_P"):
        sizing.check_carried({("ss", -40.0): (ip, 0.5e-6)}, chain_passives(keys), Chains, 1.8)


# CORE RECOVERY
class Core:
    diode_fingers, k, decap_units, decap_side = 32, 8, 2, 23.0


def line_fit(gm=16e-6, cgg=32 * 53e-15):
    return OperatingPoint(vgs=0.99, vds=0.99, vth=0.8, vdsat=0.04, gm=gm, gds=1e-9, id=0.5e-6, cgg=cgg)


def test_core_recovery_by_hand():
    recovery = sizing.core_recovery(Core, line_fit(), ip_fingers=58)
    assert recovery.fingers == 32 * 10 + 58 * 5
    capacitance = 610 * 53e-15 + 4 * 2e-15 * 23.0 ** 2
    assert recovery.capacitance == pytest.approx(capacitance, rel=1e-12)
    loop_gm = 16e-6 * math.log(8) / (1 + math.log(8))
    assert recovery.loop_gm == pytest.approx(loop_gm, rel=1e-12)
    assert recovery.time == pytest.approx(math.log(10) * capacitance / loop_gm, rel=1e-12)
    assert 7e-6 < recovery.time < 9e-6


def test_more_copies_recover_slower_and_more_gm_faster():
    base = sizing.core_recovery(Core, line_fit(), ip_fingers=58).time
    assert sizing.core_recovery(Core, line_fit(), ip_fingers=60).time > base
    assert sizing.core_recovery(Core, line_fit(gm=17e-6), ip_fingers=58).time < base


@pytest.mark.parametrize("fit", [line_fit(gm=0.0), line_fit(cgg=math.nan), line_fit(cgg=-1e-15)])
def test_garbled_line_fit_fails(fit):
    with pytest.raises(SizingError, match="the line fit gives"):
        sizing.core_recovery(Core, fit, ip_fingers=58)


def test_core_without_loop_gain_fails():
    class Single(Core):
        k = 1
    with pytest.raises(SizingError, match="k = 1"):
        sizing.core_recovery(Single, line_fit(), ip_fingers=58)
