import math

import numpy as np
import pytest

from rusticbias.analysis import compliance
from rusticbias.analysis.benches import BenchError
from rusticbias.analysis.compliance import SWEEPS, Sweep
from rusticbias.analysis.post import OUTPUTS
from rusticbias.analysis.waves import WaveError

VOLTAGES = tuple(round(0.3 + 0.05 * index, 6) for index in range(13))
PROBES = ("xdut.xreference.f", "xdut.xreference.e")


def flat_points(level=1e-6, changes=None):
    """Every output at level at every pin voltage, but for changes {(name, voltage): factor}."""
    points = {name: {voltage: level for voltage in VOLTAGES} for name in OUTPUTS}
    for (name, voltage), factor in (changes or {}).items():
        points[name][voltage] = level * factor
    return points


# FIGURE
def test_flat_outputs_have_no_deviation():
    found = compliance.compliance_figures(flat_points())
    assert all(value == pytest.approx(0.0, abs=1e-12) for value, _ in found.values())


@pytest.mark.parametrize("low, high, worst", [(0.9699, 1.02, 0.3), (0.98, 1.0301, 0.9)])
def test_worst_end_both_orders(low, high, worst):
    found = compliance.compliance_figures(flat_points(changes={("isnk2", 0.3): low, ("isnk2", 0.9): high}))
    value, voltage = found["isnk2"]
    assert value == pytest.approx(3.01) and voltage == pytest.approx(worst)


@pytest.mark.parametrize("first, second", [("isnk0", "isrc1"), ("isrc1", "isnk0")])
def test_each_output_has_its_own_figure(first, second):
    found = compliance.compliance_figures(flat_points(changes={(first, 0.9): 1.0299, (second, 0.3): 0.9701}))
    assert found[first][0] == pytest.approx(2.99)
    assert found[second][0] == pytest.approx(2.99)
    assert found["isrc3"][0] == pytest.approx(0.0, abs=1e-12)


def test_deviation_is_relative_to_0v6():
    found = compliance.compliance_figures(flat_points(changes={("isrc0", 0.6): 1.25}))
    assert found["isrc0"][0] == pytest.approx(20.0)


@pytest.mark.parametrize("drop, reaches", [(0.3, False), (0.9, False), (0.35, True)])
def test_sweep_must_reach_both_ends(drop, reaches):
    points = flat_points()
    del points["isnk3"][drop]
    if reaches:
        compliance.compliance_figures(points)
    else:
        with pytest.raises(BenchError, match="not over 0.3 to 0.9 V"):
            compliance.compliance_figures(points)


def test_sweep_without_0v6_fails():
    points = flat_points()
    del points["isrc2"][0.6]
    with pytest.raises(BenchError, match="no point at 0.6 V"):
        compliance.compliance_figures(points)


def test_missing_output_fails():
    points = flat_points()
    del points["isnk1"]
    with pytest.raises(BenchError, match="no sweep of isnk1"):
        compliance.compliance_figures(points)


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-6, "1u", None])
def test_garbled_current_fails(value):
    points = flat_points()
    points["isrc3"][0.45] = value
    with pytest.raises(BenchError, match="isrc3 at 0.45 V reads"):
        compliance.compliance_figures(points)


# SWEEPS
def test_every_output_is_swept_both_ways():
    assert sorted(sweep.name for sweep in SWEEPS) == sorted(f"{name}_{end}" for name in OUTPUTS
                                                          for end in ("high", "low"))


@pytest.mark.parametrize("output, end, holder", [("isnk0", 0.9, (0.6, 0.9, 0.05)), ("isnk0", 0.3, (0.6, 0.3, -0.05)),
                                                 ("isrc0", 0.9, (0.6, 0.3, -0.05)), ("isrc0", 0.3, (0.6, 0.9, 0.05))])
def test_holder_steps_outwards_from_0v6(output, end, holder):
    sweep = Sweep(output, end)
    assert sweep.holder(1.2) == pytest.approx(holder)
    assert sweep.pin(holder[1], 1.2) == pytest.approx(end)


def test_deck_sweeps_from_the_settled_state(tmp_path):
    setup = compliance.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    deck = compliance.sweep_deck(setup, PROBES)
    assert ".include nodeset.spice" in deck
    assert "dc vsnk0 0.6 0.9 0.05" in deck and "dc vsnk0 0.6 0.3 -0.05" in deck
    assert "dc vsrc3 0.6 0.3 -0.05" in deck and "dc vsrc3 0.6 0.9 0.05" in deck
    assert deck.count("\ndc ") == 16 and deck.count("echo sweep ") == 16


def test_log_splits_by_sweep():
    log = "".join(f"sweep {sweep.name}\nNo. of Data Rows : 7\n" for sweep in SWEEPS)
    log = log.replace("sweep isnk1_low\nNo. of Data Rows : 7\n", "sweep isnk1_low\nNote: Starting dynamic gmin stepping\n")
    parts = compliance.split_log(log)
    assert "gmin" in parts["isnk1_low"] and "gmin" not in parts["isnk1_high"]
    with pytest.raises(BenchError, match="no sweep isrc3_low"):
        compliance.split_log(log.replace("sweep isrc3_low\n", ""))


def write_sweep(folder, sweep, vdd=1.2, count=7, garble=False):
    start, stop, step = sweep.holder(vdd)
    rows = []
    for index in range(count):
        holder = start + index * step
        values = [-1e-6] * len(OUTPUTS) + [7e-6, 0.70, 0.70]
        columns = " ".join(f"{holder:.8e} {value:.8e}" for value in values)
        rows.append(columns.replace("7.00000000e-06", "7.0O") if garble and index == 3 else columns)
    (folder / f"{sweep.name}.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("sweep", [Sweep("isnk0", 0.3), Sweep("isrc2", 0.9)])
def test_read_sweep_in_either_direction(tmp_path, sweep):
    write_sweep(tmp_path, sweep)
    points = compliance.read_sweep(tmp_path, sweep, 1.2, PROBES)
    assert [point.pin for point in points] == pytest.approx(list(np.linspace(0.6, sweep.end, 7)))
    assert points[0].currents["isrc0"] == pytest.approx(1e-6) and points[0].supply == pytest.approx(7e-6)


def test_short_sweep_fails(tmp_path):
    sweep = Sweep("isnk1", 0.9)
    write_sweep(tmp_path, sweep, count=5)
    with pytest.raises(BenchError, match="holds 5 points, not 7"):
        compliance.read_sweep(tmp_path, sweep, 1.2, PROBES)


def test_missing_or_garbled_sweep_fails(tmp_path):
    sweep = Sweep("isnk1", 0.9)
    with pytest.raises(WaveError, match="is missing"):
        compliance.read_sweep(tmp_path, sweep, 1.2, PROBES)
    write_sweep(tmp_path, sweep, garble=True)
    with pytest.raises(WaveError, match="is not a number"):
        compliance.read_sweep(tmp_path, sweep, 1.2, PROBES)
