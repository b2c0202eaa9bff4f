import dataclasses
import math

import numpy as np
import pytest

from rusticbias import spice
from rusticbias.analysis import loopgain, waves
from rusticbias.analysis.loopgain import LoopError

FREQUENCY = np.logspace(0, 9, 901)


def poles(gain, *frequencies, frequency=FREQUENCY):
    loop = np.full(len(frequency), gain, dtype=complex)
    for pole in frequencies:
        loop /= 1 + 1j * frequency / pole
    return loop


def two_pole_margin(gain, first, second):
    """Crossover and phase margin of gain/((1 + jf/first)(1 + jf/second)) from the quadratic in f squared."""
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def assert_same_margins(first, second):
    """Field by field, each number within 1e-12 and a missing margin only against another missing one.

    Equal loops built in another order round their last bit differently on different vector units, so the numbers
    are not compared exactly.
    """
    assert type(first) is type(second)
    for field in dataclasses.fields(first):
        ours, theirs = getattr(first, field.name), getattr(second, field.name)
        if ours is None or theirs is None:
            assert ours is theirs, field.name
        else:
            assert ours == pytest.approx(theirs, rel=1e-12), field.name


# MARGINS OF KNOWN LOOPS

def test_one_pole_loop():
    result = loopgain.margins(FREQUENCY, poles(1000, 1e3))
    assert result.dc_gain_db == pytest.approx(60.0, abs=1e-3)
    assert result.crossover_hz == pytest.approx(1e6, rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(90.06, abs=0.01)
    assert result.gain_margin_db is None and result.phase_crossover_hz is None


def test_two_pole_loop():
    crossover, margin = two_pole_margin(1000, 1e3, 1e6)
    assert crossover == pytest.approx(786.15e3, rel=1e-5)
    assert margin == pytest.approx(51.90, abs=0.005)
    result = loopgain.margins(FREQUENCY, poles(1000, 1e3, 1e6))
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.01)
    assert result.gain_margin_db is None


def test_three_pole_loop_is_unstable():
    # |T| = 1 where 1 + x^2 = 100, the phase reaches -180 degrees at x = sqrt(3) with |T| = 1000/8
    result = loopgain.margins(FREQUENCY, poles(1000, 1e6, 1e6, 1e6))
    assert result.crossover_hz == pytest.approx(1e6 * math.sqrt(99), rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.01)
    assert result.phase_margin_deg < 0
    assert result.phase_crossover_hz == pytest.approx(1e6 * math.sqrt(3), rel=1e-3)
    assert result.gain_margin_db == pytest.approx(-20 * math.log10(125), abs=0.01)


def test_pole_order_does_not_matter():
    assert_same_margins(loopgain.margins(FREQUENCY, poles(1000, 1e3, 1e6)),
                        loopgain.margins(FREQUENCY, poles(1000, 1e6, 1e3)))


def test_worst_loop_both_orders():
    wide = loopgain.margins(FREQUENCY, poles(1000, 1e3, 10e6))
    narrow = loopgain.margins(FREQUENCY, poles(1000, 1e6, 1e3))
    assert wide.phase_margin_deg > narrow.phase_margin_deg
    assert loopgain.worst_margin({"ss_m40": narrow, "tt_27": wide}) == ("ss_m40", narrow)
    assert loopgain.worst_margin({"tt_27": wide, "ss_m40": narrow}) == ("ss_m40", narrow)
    assert loopgain.worst_margin({"ss_m40": wide, "tt_27": narrow}) == ("tt_27", narrow)


def test_broken_loop_ratio():
    loop = poles(1000, 1e3, 1e6)
    injected = np.full(len(FREQUENCY), 0.5 + 0j)
    np.testing.assert_allclose(loopgain.broken_loop(-loop * injected, injected), loop)


# BAD SWEEPS

def test_no_crossover_in_range():
    with pytest.raises(LoopError, match="no crossover"):
        loopgain.margins(FREQUENCY[:500], poles(1000, 1e3, 1e6, frequency=FREQUENCY[:500]))


def test_crossover_at_the_first_point():
    with pytest.raises(LoopError, match="at or below the sweep start"):
        loopgain.margins(FREQUENCY, poles(0.99, 1e3))


def test_nan_data():
    loop = poles(1000, 1e3)
    loop[100] = complex(math.nan, 0)
    with pytest.raises(LoopError, match="NaN"):
        loopgain.margins(FREQUENCY, loop)


def test_mismatched_lengths():
    with pytest.raises(LoopError, match="differ in length"):
        loopgain.margins(FREQUENCY, poles(1000, 1e3)[:-1])
    with pytest.raises(LoopError, match="differ in length"):
        loopgain.tian(np.ones(3), np.ones(3), np.ones(3), np.ones(2))


def test_frequencies_must_increase():
    with pytest.raises(LoopError, match="increasing"):
        loopgain.margins(FREQUENCY[::-1], poles(1000, 1e3))


@pytest.mark.parametrize("start, passes", [(-89.5, True), (-90.5, False), (89.5, True), (90.5, False)])
def test_low_frequency_phase_limit(start, passes):
    loop = poles(1000, 1e3) * np.exp(1j * math.radians(start))
    if passes:
        loopgain.margins(FREQUENCY, loop)
    else:
        with pytest.raises(LoopError, match="reversed or the loop is positive feedback"):
            loopgain.margins(FREQUENCY, loop)


def test_positive_feedback_fails():
    with pytest.raises(LoopError, match="positive feedback"):
        loopgain.margins(FREQUENCY, -poles(1000, 1e3))


def test_single_point_sweep_fails():
    with pytest.raises(LoopError, match="two points"):
        loopgain.margins(FREQUENCY[:1], poles(1000, 1e3)[:1])


def test_no_worst_of_nothing():
    with pytest.raises(LoopError, match="no loops"):
        loopgain.worst_margin({})


# TIAN'S COMBINATION ON A TWO-PORT

def probe_runs(admittance, reversed_probe=False):
    """v(x) and i(Vprobe) of both Tian runs for a two-port [[y11, y12], [y21, y22]] broken between x and y."""
    (y11, y12), (y21, y22) = admittance
    if reversed_probe:
        y11, y12, y21, y22 = y22, y21, y12, y11
    runs = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns v(x), v(y) and the probe current from x through Vprobe into y; Vprobe sets v(x) - v(y)
        matrix = np.array([[y11, y12, 1.0], [y21, y22, -1.0], [1.0, -1.0, 0.0]], dtype=complex)
        solution = np.linalg.solve(matrix, np.array([current, 0.0, voltage], dtype=complex))
        runs += [solution[0:1], solution[2:3]]
    return runs


def test_tian_gives_the_return_ratio_of_a_unilateral_loop():
    # transconductance g from y to x, output admittance 1e-5 at x, input admittance 3e-5 at y
    admittance = ((1e-5, 2e-3), (0.0, 3e-5))
    expected = 2e-3 / (1e-5 + 3e-5)
    assert loopgain.tian(*probe_runs(admittance))[0] == pytest.approx(expected)
    assert loopgain.tian(*probe_runs(admittance, reversed_probe=True))[0] == pytest.approx(expected)


def test_tian_on_a_bilateral_two_port():
    admittance = ((1e-5 + 2e-6j, 2e-3 - 1e-6j), (-4e-6j, 3e-5 + 1e-6j))
    (y11, y12), (y21, y22) = admittance
    assert loopgain.tian(*probe_runs(admittance))[0] == pytest.approx((y12 + y21) / (y11 + y22))


def test_tian_without_the_current_run_fails():
    voltage_v, voltage_i, _, _ = probe_runs(((1e-5, 2e-3), (0.0, 3e-5)))
    with pytest.raises(LoopError, match="current run shows no response"):
        loopgain.tian(voltage_v, voltage_i, np.zeros(1), np.zeros(1))


def test_tian_with_the_injection_left_on_fails():
    voltage_v, voltage_i, _, _ = probe_runs(((1e-5, 2e-3), (0.0, 3e-5)))
    with pytest.raises(LoopError, match="not switched"):
        loopgain.tian(voltage_v, voltage_i, voltage_v, voltage_i)


# TIAN PROBE IN NGSPICE

def analytic_loop(frequency):
    s = 2j * math.pi * frequency
    first = 100e-6 / (1 / 1e6 + s * 159.155e-12)
    second = 1e-3 / (1 / 100e3 + 1 / 100e3 + s * 0.63662e-12)
    return first * second * 0.5


@pytest.mark.parametrize("case, header", [("tian_driver_side.spice", True), ("tian_load_side.spice", False)])
def test_tian_probe_in_ngspice(cases, tmp_path, case, header):
    spice.run_deck((cases / case).read_text(), tmp_path)
    node = "v(n2)" if header else "v(fb)"
    names = None if header else [node, "i(Vprobe)"]
    voltage = waves.read_wrdata(tmp_path / "voltage.dat", names=names, complex_values=True)
    current = waves.read_wrdata(tmp_path / "current.dat", names=names, complex_values=True)
    np.testing.assert_array_equal(voltage.scale, current.scale)

    loop = loopgain.tian(voltage[node], voltage["i(Vprobe)"], current[node], current["i(Vprobe)"])

    # wrdata prints nine digits, so far above the crossover, where |T| is near 1e-5, the combination loses some
    np.testing.assert_allclose(loop, analytic_loop(voltage.scale), rtol=1e-5, atol=1e-8)

    # 2500/((1 + jf/1 kHz)(1 + jf/5 MHz)) after the feedback divider loads the second stage
    _, margin = two_pole_margin(2500, 1e3, 5e6)
    result = loopgain.margins(voltage.scale, loop)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(2500), abs=0.01)
    assert abs(result.phase_margin_deg - margin) < 2.0
