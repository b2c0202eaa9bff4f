import math

import numpy as np
import pytest

from rusticbias.analysis import waves
from rusticbias.analysis.waves import NEVER, WaveError, rise_time


# READING

def test_pairs_without_header(cases):
    data = waves.read_wrdata(cases / "wrdata_pairs.dat", names=["v(a)", "i(vload)"])
    assert data.names == ("v(a)", "i(vload)")
    assert list(data.scale) == [0.0, 1e-6, 2e-6]
    assert list(data["i(vload)"]) == [1e-6, 1.5e-6, 1.75e-6]


def test_pairs_without_header_are_numbered(cases):
    data = waves.read_wrdata(cases / "wrdata_pairs.dat")
    assert data.names == ("v0", "v1")


def test_header_names_the_vectors(cases):
    data = waves.read_wrdata(cases / "wrdata_named.dat")
    assert data.names == ("v(a)", "i(vload)")
    assert list(data["v(a)"]) == [0.0, 0.5, 1.0]


def test_single_scale_header(cases):
    data = waves.read_wrdata(cases / "wrdata_single.dat")
    assert data.names == ("v(a)", "i(vload)")
    assert list(data["i(vload)"]) == [1e-6, 1.5e-6, 1.75e-6]


def test_complex_header(cases):
    data = waves.read_wrdata(cases / "wrdata_ac.dat")
    assert data.names == ("v(b)", "i(Vprobe)")
    assert data["v(b)"][1] == pytest.approx(0.996067682 - 0.0625847783j)
    assert list(data.scale) == [1e3, 1e4]


def test_one_complex_vector(cases):
    data = waves.read_wrdata(cases / "wrdata_ac_one.dat")
    assert data.names == ("v(b)",)
    assert data["v(b)"][0] == pytest.approx(0.999960523 - 0.00628293727j)


def test_complex_without_header(cases):
    data = waves.read_wrdata(cases / "wrdata_ac_bare.dat", names=["v(b)", "i(Vprobe)"], complex_values=True)
    assert data["i(Vprobe)"][0] == pytest.approx(-3.94768591e-08 - 6.28293727e-06j)


def test_complex_data_read_as_pairs_fails(cases):
    # six columns split into three pairs, but the third column is a real part and not the scale
    with pytest.raises(WaveError, match="repeat the scale"):
        waves.read_wrdata(cases / "wrdata_ac_bare.dat")


def test_names_against_header(cases):
    with pytest.raises(WaveError, match="expected"):
        waves.read_wrdata(cases / "wrdata_named.dat", names=["v(b)", "i(vload)"])


def test_unknown_vector(cases):
    data = waves.read_wrdata(cases / "wrdata_named.dat")
    with pytest.raises(WaveError, match="v\\(a\\), i\\(vload\\)"):
        data["v(out)"]


@pytest.mark.parametrize("case, message", [
    ("wrdata_empty.dat", "empty"),
    ("wrdata_odd.dat", "3 columns"),
    ("wrdata_token.dat", ":2: '5.0000x000e-01' is not a number"),
    ("wrdata_backwards.dat", "does not increase"),
    ("wrdata_nan.dat", ":3: value is not finite"),
    ("wrdata_nothing_here.dat", "missing"),
])
def test_garbled_files_fail(cases, case, message):
    with pytest.raises(WaveError, match=message):
        waves.read_wrdata(cases / case)


def test_falling_scale_of_a_downward_sweep(cases, tmp_path):
    rows = (cases / "wrdata_pairs.dat").read_text().splitlines()
    falling = tmp_path / "falling.dat"
    falling.write_text("\n".join(reversed(rows)) + "\n")
    data = waves.read_wrdata(falling, names=["v(a)", "i(vload)"], rising=False)
    assert list(data.scale) == [2e-6, 1e-6, 0.0]
    with pytest.raises(WaveError, match="does not decrease at point 1"):
        waves.read_wrdata(cases / "wrdata_pairs.dat", rising=False)
    with pytest.raises(WaveError, match="does not decrease at point 1 \\(0 to 2e-06\\)"):
        waves.read_wrdata(cases / "wrdata_backwards.dat", rising=False)


def test_wrong_name_count_fails(cases):
    with pytest.raises(WaveError, match="2 vectors, 1 names"):
        waves.read_wrdata(cases / "wrdata_pairs.dat", names=["v(a)"])


# SETTLING

def exponential(tau=1e-6, start=1e-6, end=200e-6, step=1e-9, final=1e-6):
    time = np.arange(0.0, end + step / 2, step)
    value = np.where(time < start, 0.0, final * (1.0 - np.exp(-(time - start) / tau)))
    return time, value


def test_exponential_settles_in_ln10_tau():
    time, value = exponential()
    assert waves.settle_time(time, value, start=1e-6) == pytest.approx(1e-6 * math.log(10), rel=1e-4)


def test_settle_is_measured_from_start():
    time, value = exponential()
    assert waves.settle_time(time, value, start=2e-6) == pytest.approx(1e-6 * math.log(10) - 1e-6, rel=1e-3)


def test_falling_output_settles():
    time, value = exponential()
    falling = 3e-6 - value
    assert waves.settle_time(time, falling, start=1e-6) == pytest.approx(1e-6 * math.log(5), rel=1e-3)


def step_off(offset):
    """Sits offset x final away from the final value until 20 us, then at the final value."""
    time = np.linspace(0.0, 200e-6, 2001)
    value = np.where(time < 20e-6, 1.0 + offset, 1.0)
    return time, value


def test_inside_the_band_counts_as_settled():
    time, value = step_off(0.099)
    assert waves.settle_time(time, value, start=0.0) == 0.0


def test_just_outside_the_band_counts():
    time, value = step_off(0.101)
    settle = waves.settle_time(time, value, start=0.0)
    assert 19.9e-6 < settle < 20.1e-6


def test_oscillation_never_settles():
    time = np.linspace(0.0, 200e-6, 20001)
    value = 1.0 + 0.15 * np.sin(2 * math.pi * 1.3e6 * time)
    value[-1] = 1.0
    assert waves.settle_time(time, value, start=0.0) == NEVER


def late_excursion(at):
    time = np.linspace(0.0, 100e-6, 10001)
    value = np.ones_like(time)
    value[(time > at - 1e-6) & (time < at)] = 1.2
    return time, value


def test_excursion_before_ninety_percent_counts():
    time, value = late_excursion(89e-6)
    assert waves.settle_time(time, value, start=0.0) == pytest.approx(89e-6, abs=0.02e-6)


def test_excursion_after_ninety_percent_never_settles():
    time, value = late_excursion(91e-6)
    assert waves.settle_time(time, value, start=0.0) == NEVER


def test_moving_last_stretch_never_settles():
    # inside the band throughout, but still moving by more than the band over the last 10 %
    time = np.linspace(0.0, 100e-6, 1001)
    value = 1.0 + 0.11 * (time - 90e-6) / 10e-6
    value[time < 90e-6] = 1.0
    value = value - value[-1] + 1.0
    assert np.all(np.abs(value - 1.0) <= 0.11)
    assert waves.settle_time(time, value, start=0.0) == NEVER


def test_settle_bad_input():
    time, value = exponential()
    with pytest.raises(WaveError, match="outside the run"):
        waves.settle_time(time, value, start=300e-6)
    with pytest.raises(WaveError, match="final value is zero"):
        waves.settle_time(time, value - value[-1], start=1e-6)
    with pytest.raises(WaveError, match="differ in shape"):
        waves.settle_time(time, value[:-1], start=1e-6)
    with pytest.raises(WaveError, match="does not increase"):
        waves.settle_time(time[::-1], value, start=1e-6)
    with pytest.raises(WaveError, match="not finite"):
        waves.settle_time(time, np.where(time > 5e-6, np.nan, value), start=1e-6)


# RIPPLE

def test_gear_run_is_flat():
    time = np.linspace(0.0, 250e-6, 2501)
    value = np.full_like(time, 1.097e-6)
    assert waves.ripple_pct(time, value) == pytest.approx(0.0, abs=1e-12)


def test_trapezoidal_flip_reads_as_ripple():
    # Finding 19: once a capacitor's voltage is constant, trapezoidal integration makes its current flip sign at
    # every step, and the source read through its load source alternated between 1.0415 and 1.1528 uA. The
    # function reports that as about 10 % of ripple, because it must not hide a real oscillation, so the start-up
    # bench runs with Gear integration, which reads the same output flat.
    time = np.linspace(0.0, 250e-6, 2501)
    value = np.full_like(time, 1.097e-6)
    flipping = time > 150e-6
    value[flipping] = np.where(np.arange(flipping.sum()) % 2, 1.1528e-6, 1.0415e-6)
    assert value[-1] == 1.1528e-6
    assert waves.ripple_pct(time, value) == pytest.approx(9.655, abs=0.01)


def test_real_oscillation_is_reported():
    time = np.linspace(0.0, 250e-6, 25001)
    value = 1e-6 * (1.0 + 0.05 * np.sin(2 * math.pi * 1.4e6 * time))
    assert waves.ripple_pct(time, value) == pytest.approx(10.0, rel=0.01)


def test_ripple_window_is_the_end_of_the_run():
    time = np.linspace(0.0, 250e-6, 2501)
    value = np.where(time < 199e-6, 2.0, 1.0)
    assert waves.ripple_pct(time, value) == pytest.approx(0.0, abs=1e-12)
    assert waves.ripple_pct(time, value, window=52e-6) == pytest.approx(100.0, rel=1e-12)


def test_ripple_bad_input():
    time = np.linspace(0.0, 40e-6, 401)
    value = np.ones_like(time)
    with pytest.raises(WaveError, match="longer than the run"):
        waves.ripple_pct(time, value)
    with pytest.raises(WaveError, match="not positive"):
        waves.ripple_pct(time, value, window=0.0)
    with pytest.raises(WaveError, match="final value is zero"):
        waves.ripple_pct(time, value - 1.0, window=10e-6)


def test_ripple_window_of_the_whole_run():
    time = np.linspace(0.0, 40e-6, 401)
    assert waves.ripple_pct(time, np.ones_like(time), window=40e-6) == pytest.approx(0.0, abs=1e-12)


# WORST OUTPUT

def test_worst_settle_both_orders():
    assert waves.worst_settle({"sink0": 38.7e-6, "source0": 41.7e-6}) == ("source0", 41.7e-6)
    assert waves.worst_settle({"source0": 41.7e-6, "sink0": 38.7e-6}) == ("source0", 41.7e-6)
    assert waves.worst_settle({"sink0": 41.7e-6, "source0": 38.7e-6}) == ("sink0", 41.7e-6)


def test_never_settled_is_the_worst():
    assert waves.worst_settle({"sink0": NEVER, "source0": 41.7e-6}) == ("sink0", NEVER)
    assert waves.worst_settle({"source0": 41.7e-6, "sink0": NEVER}) == ("sink0", NEVER)


def test_worst_ripple_both_orders():
    assert waves.worst_ripple({"sink0": 0.2, "source0": 9.66}) == ("source0", 9.66)
    assert waves.worst_ripple({"source0": 0.2, "sink0": 9.66}) == ("sink0", 9.66)


def test_least_final_both_orders():
    assert waves.least_final({"sink0": 0.883e-6, "source0": 1.27e-6}) == ("sink0", 0.883e-6)
    assert waves.least_final({"source0": 0.883e-6, "sink0": 1.27e-6}) == ("source0", 0.883e-6)


def test_tie_picks_the_first_name():
    assert waves.worst_ripple({"source0": 1.0, "sink0": 1.0}) == ("sink0", 1.0)


def test_worst_bad_input():
    with pytest.raises(WaveError, match="no figures"):
        waves.worst_settle({})
    with pytest.raises(WaveError, match="sink0"):
        waves.least_final({"sink0": math.nan, "source0": 1e-6})


# RISE TO 90 % OF FINAL
def ramp_wave(settle: float, end: float = 200e-6, dip: float | None = None):
    time = np.linspace(0.0, end, 2001)
    value = np.where(time < settle, 0.5e-6 * time / settle, 1e-6)
    if dip is not None:
        value = np.where(np.abs(time - dip) < 1e-6, 0.5e-6, value)
    return time, value


def test_rise_time_of_a_clean_rise():
    time, value = ramp_wave(40e-6)
    assert rise_time(time, value, 0.0) == pytest.approx(40e-6, abs=0.2e-6)


def test_rise_time_ignores_an_overshoot():
    time, value = ramp_wave(40e-6)
    value = np.where((time > 45e-6) & (time < 60e-6), 3e-6, value)
    assert rise_time(time, value, 0.0) == pytest.approx(40e-6, abs=0.2e-6)


def test_rise_time_sees_a_late_dip():
    time, value = ramp_wave(20e-6, dip=120e-6)
    assert rise_time(time, value, 0.0) == pytest.approx(121e-6, abs=0.3e-6)


def test_rise_time_just_inside_and_past_the_fraction():
    time = np.linspace(0.0, 100e-6, 1001)
    value = np.full_like(time, 1e-6)
    value[200] = 0.9001e-6
    assert rise_time(time, value, 0.0) == 0.0
    value[200] = 0.8999e-6
    assert rise_time(time, value, 0.0) == pytest.approx(20e-6, abs=0.2e-6)


def test_rise_time_never_when_the_last_dip_is_late():
    time, value = ramp_wave(20e-6, dip=195e-6)
    assert rise_time(time, value, 0.0) == NEVER


def test_rise_time_refuses_a_dead_output():
    time = np.linspace(0.0, 100e-6, 11)
    with pytest.raises(WaveError):
        rise_time(time, np.zeros_like(time), 0.0)
    with pytest.raises(WaveError):
        rise_time(time, -np.ones_like(time), 0.0)


# RECOVERY TO A GIVEN LEVEL
def test_recovery_time_against_the_level():
    time = np.linspace(0.0, 100e-6, 1001)
    value = 1 - np.exp(-time / 10e-6)
    assert waves.recovery_time(time, value, 0.0, 0.9) == pytest.approx(23.03e-6, abs=0.05e-6)
    assert waves.recovery_time(time, value, 0.0, 0.5) == pytest.approx(6.93e-6, abs=0.05e-6)


def test_recovery_time_just_inside_and_past_the_level():
    time = np.linspace(0.0, 100e-6, 1001)
    value = 0.9 * (1 - np.exp(-time / 10e-6))
    assert waves.recovery_time(time, value, 0.0, 0.8999 * (1 - np.exp(-10.0))) < 95e-6
    assert waves.recovery_time(time, value, 0.0, 0.9) == waves.NEVER


def test_recovery_time_late_dip_never():
    time = np.linspace(0.0, 100e-6, 1001)
    value = np.where((time > 92e-6) & (time < 95e-6), 0.5, 1.0)
    assert waves.recovery_time(time, value, 0.0, 0.9) == waves.NEVER
    assert waves.recovery_time(time, value, 0.0, 0.4) == 0.0


def test_recovery_time_bad_input():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(waves.WaveError):
        waves.recovery_time(time, np.ones(11), 0.0, 0.0)
    with pytest.raises(waves.WaveError):
        waves.recovery_time(time, np.ones(11), 0.0, math.nan)
    with pytest.raises(waves.WaveError):
        waves.recovery_time(time, np.ones(11), 2e-6, 0.5)
    with pytest.raises(waves.WaveError):
        waves.recovery_time(time, np.full(11, math.inf), 0.0, 0.5)
