import pytest

from rusticbias.analysis import headroom
from rusticbias.analysis.headroom import HeadroomError
from rusticbias.primitives.mos import max_finger_width
from rusticbias.tech import SKY130

REFERENCE_VALUES = {f"{polarity}fet_l{l:g}": value
                    for polarity, values in headroom.REFERENCE.items()
                    for l, value in zip(headroom.TABLE_LENGTHS, values)}


# TABLE DEVICES
def test_fingers_keep_w_over_l_and_latchup_reach():
    widest = max_finger_width(SKY130, 1, 2)
    plans = {l: headroom.finger_plan(l) for l in headroom.TABLE_LENGTHS}
    assert plans[0.15] == pytest.approx((6.0, 1), rel=1e-12) and plans[0.5] == pytest.approx((20.0, 1), rel=1e-12)
    assert plans[1.0] == pytest.approx((20.0, 2), rel=1e-12) and plans[2.0] == pytest.approx((20.0, 4), rel=1e-12)
    for l, (w, fingers) in plans.items():
        assert w <= widest
        assert w * fingers == pytest.approx(40 * l)


def test_table_points_cover_both_polarities():
    points = headroom.table_points()
    assert sorted(points) == sorted(REFERENCE_VALUES)
    assert all(point.vds is None and point.current == 0.5e-6 for point in points.values())
    assert points["pfet_l2"].corner.process == "ss" and points["pfet_l2"].corner.temp == -40


# COMPARISON
def test_reference_matches_itself():
    rows = headroom.compare_table(REFERENCE_VALUES)
    assert len(rows) == 12 and all(row.difference == pytest.approx(0.0, abs=1e-12) for row in rows)


@pytest.mark.parametrize("shift, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_table_limit_both_sides(shift, passes):
    measured = {**REFERENCE_VALUES, "nfet_l0.35": REFERENCE_VALUES["nfet_l0.35"] + shift}
    if passes:
        rows = headroom.compare_table(measured)
        row = next(row for row in rows if row.polarity == "n" and row.l == 0.35)
        assert row.difference == pytest.approx(shift)
    else:
        with pytest.raises(HeadroomError, match="nfet L = 0.35 um"):
            headroom.compare_table(measured)


def test_missing_or_garbled_table_value_fails():
    missing = {name: value for name, value in REFERENCE_VALUES.items() if name != "pfet_l1"}
    with pytest.raises(HeadroomError, match="no measured value for pfet_l1"):
        headroom.compare_table(missing)
    for bad in (float("nan"), "0.81", None):
        with pytest.raises(HeadroomError, match="pfet_l1: measured value"):
            headroom.compare_table({**REFERENCE_VALUES, "pfet_l1": bad})


def test_measured_table_reproduces_the_plan(tmp_path):
    rows = headroom.headroom_table(tmp_path)
    assert len(rows) == 12
    assert max(abs(row.difference) for row in rows) <= headroom.TABLE_TOLERANCE
    pfet = [row.measured for row in rows if row.polarity == "p"]
    assert pfet == sorted(pfet)


# HELPERS
def test_headroom_left():
    assert headroom.headroom_left(1.2, [0.81, 0.3]) == pytest.approx(0.09)
    assert headroom.headroom_left(1.2, (1.06, 0.15)) == pytest.approx(-0.01)


@pytest.mark.parametrize("vdd, drops, message", [
    (1.2, [], "at least one drop"),
    ("1.2", [0.5], "vdd"),
    (1.2, [0.5, None], "drop 1"),
    (1.2, [float("nan")], "drop 0"),
])
def test_headroom_left_refuses_bad_input(vdd, drops, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.headroom_left(vdd, drops)


def test_thermal_voltage():
    assert 4 * headroom.thermal_voltage(-40) == pytest.approx(0.0804, abs=1e-4)
    with pytest.raises(HeadroomError, match="absolute zero"):
        headroom.thermal_voltage(-274)


def test_saturation_margin_takes_the_larger_floor():
    floor = 4 * headroom.thermal_voltage(-40)
    assert headroom.saturation_margin(0.2, 0.04, -40) == pytest.approx(0.2 - floor)
    assert headroom.saturation_margin(0.2, 0.15, -40) == pytest.approx(0.05)


def test_saturation_margin_either_side_of_zero():
    floor = 4 * headroom.thermal_voltage(125)
    assert headroom.saturation_margin(floor + 1e-4, 0.03, 125) > 0
    assert headroom.saturation_margin(floor - 1e-4, 0.03, 125) < 0
    assert headroom.saturation_margin(0.2001, 0.2, 125) > 0
    assert headroom.saturation_margin(0.1999, 0.2, 125) < 0


@pytest.mark.parametrize("vds, vdsat, temp", [(None, 0.04, 27), (0.2, "0.04", 27), (0.2, 0.04, float("inf"))])
def test_saturation_margin_refuses_bad_input(vds, vdsat, temp):
    with pytest.raises(HeadroomError, match="not a number"):
        headroom.saturation_margin(vds, vdsat, temp)


def test_worst_in_both_orders():
    assert headroom.worst({"sink": 0.032, "tail": 0.041}) == ("sink", 0.032)
    assert headroom.worst({"tail": 0.041, "sink": 0.032}) == ("sink", 0.032)
    assert headroom.worst([("a", -0.001), ("b", 0.001)]) == ("a", -0.001)
    assert headroom.worst([("b", 0.001), ("a", -0.001)]) == ("a", -0.001)


@pytest.mark.parametrize("items, message", [
    ({}, "no margins"),
    ({"sink": float("nan"), "tail": 0.04}, "margin sink"),
    ([("sink", 0.03), ("tail",)], "not a .name, margin. pair"),
    ({"sink": "0.03"}, "margin sink"),
])
def test_worst_refuses_bad_input(items, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.worst(items)
