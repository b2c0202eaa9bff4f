import math

import pytest

from rusticbias.analysis import states
from rusticbias.analysis.states import StateMismatch

SETTLED = {"e": 0.412, "f": 0.655, "ip": 1.012}
CURRENTS = {"sink0": 1.0e-6, "source0": 1.097e-6}


def moved(values, name, factor):
    return {**values, name: values[name] * factor}


# LARGEST DIFFERENCE

def test_identical_states():
    difference = states.largest_difference(SETTLED, SETTLED, 1e-3)
    assert difference.relative == pytest.approx(0.0, abs=1e-12)


def test_largest_difference_both_orders():
    state = {**moved(SETTLED, "e", 1.0002), "f": SETTLED["f"] * 1.0005}
    assert states.largest_difference(state, SETTLED, 1e-3).name == "f"
    state = {**moved(SETTLED, "e", 1.0005), "f": SETTLED["f"] * 1.0002}
    assert states.largest_difference(state, SETTLED, 1e-3).name == "e"


def test_difference_is_relative_to_the_reference():
    difference = states.largest_difference(moved(SETTLED, "ip", 1.0004), SETTLED, 1e-3)
    assert difference.name == "ip"
    assert difference.relative == pytest.approx(4e-4)
    assert difference.state == pytest.approx(1.012 * 1.0004)
    assert difference.reference == 1.012


def test_floor_applies_near_zero():
    reference = {"vss_sense": 0.0, "f": 0.655}
    difference = states.largest_difference({"vss_sense": 0.5e-6, "f": 0.655}, reference, 1e-3)
    assert difference.name == "vss_sense"
    assert difference.relative == pytest.approx(0.5e-3)


def test_missing_node_in_either_dict():
    shorter = {name: value for name, value in SETTLED.items() if name != "f"}
    with pytest.raises(ValueError, match="missing from the operating point: f"):
        states.largest_difference(shorter, SETTLED, 1e-3)
    with pytest.raises(ValueError, match="missing from the settled transient: f"):
        states.largest_difference(SETTLED, shorter, 1e-3)


def test_garbled_values():
    with pytest.raises(ValueError, match="e: value is not finite"):
        states.largest_difference(moved(SETTLED, "e", math.nan), SETTLED, 1e-3)
    with pytest.raises(ValueError, match="floor"):
        states.largest_difference(SETTLED, SETTLED, 0.0)
    with pytest.raises(ValueError, match="no nodes"):
        states.largest_difference({}, {}, 1e-3)


# CHECK AGAINST 0.1 %

def test_just_inside_the_limit_passes():
    difference = states.check_state((moved(SETTLED, "f", 1.00099), SETTLED))
    assert difference.name == "f"


def test_just_past_the_limit_fails():
    with pytest.raises(StateMismatch, match="at f by 0.101 %"):
        states.check_state((moved(SETTLED, "f", 1.00101), SETTLED))


def test_current_past_the_limit_fails():
    with pytest.raises(StateMismatch, match="source0"):
        states.check_state((SETTLED, SETTLED), (moved(CURRENTS, "source0", 0.9989), CURRENTS))


def test_current_floor_is_one_nanoampere():
    currents = {"leak": 0.0}
    states.check_state((SETTLED, SETTLED), ({"leak": 0.9e-12}, currents))
    with pytest.raises(StateMismatch, match="leak"):
        states.check_state((SETTLED, SETTLED), ({"leak": 1.1e-12}, currents))


def test_worst_of_voltages_and_currents_both_orders():
    voltages = (moved(SETTLED, "e", 1.0003), SETTLED)
    currents = (moved(CURRENTS, "sink0", 1.0006), CURRENTS)
    assert states.check_state(voltages, currents).name == "sink0"
    voltages = (moved(SETTLED, "e", 1.0006), SETTLED)
    currents = (moved(CURRENTS, "sink0", 1.0003), CURRENTS)
    assert states.check_state(voltages, currents).name == "e"


def test_false_operating_point_fails():
    # the plausible false state of finding 25 at ss, 27 C, 1.95 V against a settled state of 1 uA outputs
    false_state = {"sink0": 0.883e-6, "source0": 1.27e-6}
    with pytest.raises(StateMismatch, match="source0"):
        states.check_state((SETTLED, SETTLED), (false_state, {"sink0": 1.0e-6, "source0": 1.0e-6}))


# LIVE STATE
LIVE = {"xdut.xreference.f": 0.7235, "xdut.xreference.e": 0.7241, "xdut.pg": 0.62}
LOG = "Doing analysis at TEMP = 50.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
SUPPLY = 6.94e-6


def loop_of(difference):
    return {**LIVE, "xdut.xreference.f": LIVE["xdut.xreference.e"] + difference}


def test_live_state_passes():
    live = states.check_live(LIVE, SUPPLY, SUPPLY, LOG)
    assert live.loop == pytest.approx(-0.6e-3)
    assert live.ceiling == pytest.approx(2 * SUPPLY)


@pytest.mark.parametrize("sign", [1, -1])
def test_loop_just_inside_and_past_50_mV(sign):
    states.check_live(loop_of(sign * 0.0499), SUPPLY, SUPPLY, LOG)
    with pytest.raises(StateMismatch, match="V\\(F\\) - V\\(E\\)"):
        states.check_live(loop_of(sign * 0.0501), SUPPLY, SUPPLY, LOG)


def test_false_state_of_the_prototype_fails():
    with pytest.raises(StateMismatch, match="-620 mV"):
        states.check_live(loop_of(-0.62), SUPPLY, SUPPLY, LOG)


@pytest.mark.parametrize("supply", [-1e-6, 0.0, math.nan, "7u", None])
def test_supply_current_that_is_not_positive_fails(supply):
    with pytest.raises(StateMismatch, match="supply current"):
        states.check_live(LIVE, supply, SUPPLY, LOG)


def test_supply_current_just_inside_and_past_its_ceiling():
    states.check_live(LIVE, 2 * SUPPLY * 0.999, SUPPLY, LOG)
    with pytest.raises(StateMismatch, match="outside 0 to 13.88 uA"):
        states.check_live(LIVE, 2 * SUPPLY * 1.001, SUPPLY, LOG)


@pytest.mark.parametrize("settled", [0.0, -SUPPLY, math.nan, None])
def test_garbled_settled_supply_fails(settled):
    with pytest.raises(StateMismatch, match="settled supply current"):
        states.check_live(LIVE, SUPPLY, settled, LOG)


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                                  "Note: Starting true gmin stepping", "Note: Starting source stepping"])
def test_log_with_a_fallback_fails(note):
    with pytest.raises(StateMismatch, match="fell back on"):
        states.check_live(LIVE, SUPPLY, SUPPLY, LOG + note + "\n")


def test_missing_log_fails():
    for log in ("", "  \n", None):
        with pytest.raises(StateMismatch, match="no log"):
            states.check_live(LIVE, SUPPLY, SUPPLY, log)


def test_probe_names_of_schematic_extraction_and_layout():
    for prefix in ("xdut.xreference.", "xdut.xreference_", "xdut."):
        nodes = {f"{prefix}f": 0.70, f"{prefix}e": 0.71}
        assert states.check_live(nodes, SUPPLY, SUPPLY, LOG).loop == pytest.approx(-0.01)


def test_missing_or_doubled_probe_fails():
    with pytest.raises(StateMismatch, match="node e is missing"):
        states.check_live({"xdut.xreference.f": 0.7}, SUPPLY, SUPPLY, LOG)
    with pytest.raises(StateMismatch, match="node f is named twice"):
        states.check_live({**LIVE, "xdut.f": 0.7}, SUPPLY, SUPPLY, LOG)
    with pytest.raises(StateMismatch, match="node f reads"):
        states.check_live({**LIVE, "xdut.xreference.f": math.nan}, SUPPLY, SUPPLY, LOG)
