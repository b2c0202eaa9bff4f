import math

import pytest

from rusticbias.analysis import benches, tempco
from rusticbias.analysis.benches import BenchError, Setup, Solved
from rusticbias.analysis.corners import Corner, header
from rusticbias.analysis.post import OUTPUTS
from rusticbias.analysis.states import StateMismatch, check_live
from rusticbias.blocks import BiasGenerator

from .test_benches import flat, synthetic

TEMPS = (-40.0, -15.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)
LIVE = {"xdut.xreference.f": 0.7235, "xdut.xreference.e": 0.7241}
FALSE = {"xdut.xreference.f": 0.10, "xdut.xreference.e": 0.75}
LOG = "No. of Data Rows : 1\n"


def sweep_of(level=1e-6, changes=None):
    """Currents at every temperature of the sweep, every output at level but for changes {(name, temp): factor}."""
    currents = {temp: {name: level for name in OUTPUTS} for temp in TEMPS}
    for (name, temp), factor in (changes or {}).items():
        currents[temp][name] = level * factor
    return currents


# DRIFT FIGURE
def test_flat_sweep_has_no_drift():
    found = tempco.drift_figures(sweep_of())
    assert all(value == pytest.approx(0.0, abs=1e-12) for value, _ in found.values())


@pytest.mark.parametrize("cold, hot, worst", [(0.93, 1.05, -40.0), (0.95, 1.07, 125.0)])
def test_worst_temperature_both_orders(cold, hot, worst):
    found = tempco.drift_figures(sweep_of(changes={("isrc2", -40.0): cold, ("isrc2", 125.0): hot}))
    assert found["isrc2"] == pytest.approx((7.0, worst))
    assert found["isnk0"][0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [("isnk0", "isrc3"), ("isrc3", "isnk0")])
def test_each_output_has_its_own_figure(first, second):
    found = tempco.drift_figures(sweep_of(changes={(first, 0.0): 1.0801, (second, 100.0): 0.9201}))
    assert found[first] == pytest.approx((8.01, 0.0))
    assert found[second] == pytest.approx((7.99, 100.0))


def test_drift_is_relative_to_27_C():
    found = tempco.drift_figures(sweep_of(changes={("isnk1", 27.0): 1.25}))
    assert found["isnk1"][0] == pytest.approx(20.0)


def test_sweep_without_27_C_fails():
    currents = sweep_of()
    del currents[27.0]
    with pytest.raises(BenchError, match="no point at 27 C"):
        tempco.drift_figures(currents)


@pytest.mark.parametrize("end, reaches", [(-40.0, True), (-39.0, False), (125.0, True), (124.0, False)])
def test_sweep_must_reach_both_ends(end, reaches):
    currents = sweep_of()
    if end < 0:
        currents[end] = currents.pop(-40.0)
    else:
        currents[end] = currents.pop(125.0)
    if reaches:
        tempco.drift_figures(currents)
    else:
        with pytest.raises(BenchError, match="not over -40 to 125 C"):
            tempco.drift_figures(currents)


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-6, "1u", None, True])
def test_garbled_current_fails(value):
    currents = sweep_of()
    currents[75.0]["isrc1"] = value
    with pytest.raises(BenchError, match="isrc1 at 75 C reads"):
        tempco.drift_figures(currents)


def test_missing_output_fails():
    currents = sweep_of()
    del currents[-15.0]["isnk2"]
    with pytest.raises(BenchError, match="no current for isnk2 at -15 C"):
        tempco.drift_figures(currents)


# STEPPING WITH PLANTED SOLVES
class PlantedRuns:
    """Stands in for ngspice: every operating point reads nodes[temp] (LIVE by default), each start-up settles."""

    def __init__(self, monkeypatch, nodes=None, restart_nodes=None, unsettled=False, pin=7e-6):
        self.nodes, self.restart_nodes = nodes or {}, restart_nodes or {}
        self.unsettled, self.pin = unsettled, pin
        self.solves, self.startups = [], []
        monkeypatch.setattr(benches, "run_transient", self.transient)
        monkeypatch.setattr(benches, "operating_point", self.operating_point)
        monkeypatch.setattr(tempco, "operating_point", self.operating_point)
        monkeypatch.setattr(benches, "compare", lambda *arguments: None)

    def transient(self, setup, name, supplies, temp=None, **keywords):
        self.startups.append(temp)
        drifts = {"isnk0": (1e-3, 0)} if self.unsettled else None
        return synthetic(supplies, flat(supplies), drifts, nodes=LIVE)

    def operating_point(self, setup, name, supply, state, temp=None, **keywords):
        self.solves.append((name, temp))
        table = self.restart_nodes if name.endswith("_settled") else self.nodes
        return Solved(table.get(temp, LIVE), {name: 1e-6 for name in OUTPUTS}, self.pin, LOG)


@pytest.fixture
def planted_setup(tmp_path):
    return Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)


def test_sweep_steps_outwards_from_27_C(monkeypatch, planted_setup):
    runs = PlantedRuns(monkeypatch)
    points = tempco.sweep(planted_setup)
    assert [point.temp for point in points] == [27.0, 50.0, 75.0, 100.0, 125.0, 0.0, -15.0, -40.0]
    assert [temp for _, temp in runs.solves] == [27.0, 50.0, 75.0, 100.0, 125.0, 0.0, -15.0, -40.0]
    assert runs.startups == [27.0]


def test_false_state_at_a_swept_temperature_starts_up_again(monkeypatch, planted_setup):
    runs = PlantedRuns(monkeypatch, nodes={75.0: FALSE})
    points = {point.temp: point for point in tempco.sweep(planted_setup)}
    assert runs.startups == [27.0, 75.0]
    assert points[75.0].method.startswith("start-up (V(F) - V(E) is -650 mV")
    assert points[100.0].method == "nodeset"


def test_false_state_that_persists_fails_the_bench(monkeypatch, planted_setup):
    PlantedRuns(monkeypatch, nodes={-15.0: FALSE}, restart_nodes={-15.0: FALSE})
    with pytest.raises(BenchError, match="-15 C, solved from its own start-up: V\\(F\\) - V\\(E\\)"):
        tempco.sweep(planted_setup)


def test_unsettled_start_up_fails(monkeypatch, planted_setup):
    PlantedRuns(monkeypatch, unsettled=True)
    with pytest.raises(BenchError, match="isnk0 has not settled"):
        tempco.sweep(planted_setup)


def test_false_state_at_27_C_fails(monkeypatch, planted_setup):
    PlantedRuns(monkeypatch, nodes={27.0: FALSE})
    with pytest.raises(BenchError, match="27 C: V\\(F\\) - V\\(E\\)"):
        tempco.sweep(planted_setup)


def test_card_setup_puts_the_wrapper_ahead_of_the_header(planted_setup):
    card = tempco.card_setup(planted_setup)
    text = card.header.read_text()
    assert text.index(".subckt sky130_fd_pr__res_xhigh_po_0p35") < text.index(f".include {planted_setup.header}")
    assert card.netlist == planted_setup.netlist and card.vdd == planted_setup.vdd


# NGSPICE
@pytest.fixture(scope="module")
def slow_sweep(tmp_path_factory):
    """The tempco bench at ss, 1.2 V, where the block has the least headroom."""
    folder = tmp_path_factory.mktemp("tempco")
    (folder / "header.spice").write_text(header(Corner("ss", 27, 1.2)))
    (folder / "cells.spice").write_text(BiasGenerator().spice())
    setup = Setup(folder, folder / "header.spice", folder / "cells.spice", 1.2)
    return setup, {point.temp: point for point in tempco.sweep(setup)}


def test_every_swept_point_is_reached_from_its_neighbour(slow_sweep):
    _, points = slow_sweep
    assert sorted(points) == sorted(TEMPS)
    assert all(point.method == "nodeset" for temp, point in points.items() if temp != 27.0)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_swept_point_agrees_with_its_own_start_up(slow_sweep, temp):
    setup, points = slow_sweep
    restarted = tempco.restart(setup, temp, points[27.0].solved.pin)
    for name in OUTPUTS:
        assert points[temp].solved.currents[name] == pytest.approx(restarted.currents[name], rel=1e-3)


def test_planted_false_state_at_a_swept_temperature_fails(slow_sweep):
    # The core is held off by ngspice's transient operating point alone, as in the dc bench's planted case.
    setup, points = slow_sweep
    core_off = {**points[-15.0].solved.nodes, "xdut.pg": 1.2, "xdut.mcg": 1.2, "xdut.pcb": 1.2,
                "xdut.xreference.ng": 0.0}
    planted = benches.operating_point(setup, "planted", 1.2, core_off, control="optran 0 0 0 100n 10u 0\n",
                                      temp=-15.0)
    with pytest.raises(StateMismatch):
        check_live(planted.nodes, planted.pin, points[27.0].solved.pin, planted.log)
