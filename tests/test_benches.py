import shutil

import numpy as np
import pytest

from rusticbias.analysis import benches
from rusticbias.analysis.benches import BenchError, Transient
from rusticbias.analysis.corners import Corner, header
from rusticbias.analysis.post import OUTPUTS
from rusticbias.analysis.studies import StudyError
from rusticbias.analysis.waves import WaveError, Waves
from rusticbias.blocks import BiasGenerator

# the case files hold a start-up window of 3 us at 1.9 V and one 3 us hold at 1.95 V
CASE_SUPPLIES = (1.9, 1.95)
CASE_WINDOW = 3e-6
CASE_HOLDS = (3e-6,)
CASE_TAIL = 1e-6
NODES = {"vdd": 1.95, "xdut.pg": 1.08121, "xdut.xreference.f": 0.706412}


def case_folder(cases, tmp_path, outputs="bench_outputs.dat", final="bench_final.ic"):
    if outputs:
        shutil.copy(cases / outputs, tmp_path / "outputs.dat")
    if final:
        shutil.copy(cases / final, tmp_path / "final.ic")
    return tmp_path


def read_case(folder):
    return benches.read_transient(folder, CASE_SUPPLIES, CASE_WINDOW, CASE_HOLDS)


def synthetic(supplies, currents, drifts=None, nodes=None) -> Transient:
    """A held-step run with ten samples per hold; drifts maps an output to (stair, relative move before its end)."""
    ends = benches.stair_ends(benches.WINDOW, benches.holds_for(supplies))
    scale, values = [0.0], {name: [0.0] for name in OUTPUTS}
    for stair, end in enumerate(ends):
        for time in end - np.linspace(2 * benches.TAIL, 0.0, 10):
            scale.append(time)
            for name in OUTPUTS:
                value = currents[name][stair]
                moved, at = (drifts or {}).get(name, (0.0, -1))
                if stair == at and time < end - benches.TAIL / 2:
                    value *= 1 + moved
                values[name].append(value)
    waves = Waves(np.array(scale), {name: np.array(found) for name, found in values.items()})
    return Transient(tuple(supplies), ends, waves, dict(nodes or NODES))


def flat(supplies, level=1e-6):
    return {name: [level] * len(supplies) for name in OUTPUTS}


# RUN SETUP
def signoff_environment(tmp_path, vdd="1.2"):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": vdd}


def test_setup_from_signoff(tmp_path):
    setup = benches.setup_from(signoff_environment(tmp_path))
    assert setup.vdd == 1.2
    assert setup.netlist == (tmp_path / "cells.spice").resolve()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_setup_without_a_signoff_path_fails(tmp_path, name):
    environment = signoff_environment(tmp_path)
    del environment[name]
    with pytest.raises(BenchError, match=f"{name} is not set"):
        benches.setup_from(environment)


def test_setup_with_a_missing_netlist_fails(tmp_path):
    environment = signoff_environment(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST .* is missing"):
        benches.setup_from(environment)


@pytest.mark.parametrize("vdd", ["", "1.2V", "nan", "-1.8", "18"])
def test_setup_with_a_garbled_supply_fails(tmp_path, vdd):
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        benches.setup_from(signoff_environment(tmp_path, vdd))


# SUPPLY STEPS
def test_staircase():
    assert benches.staircase(1.2) == pytest.approx(tuple(round(1.2 + 0.05 * index, 6) for index in range(16)),
                                                   rel=1e-12)
    assert len(benches.staircase(1.0)) == 20


@pytest.mark.parametrize("first", [1.23, 1.95, 2.0])
def test_staircase_refuses_an_uneven_range(first):
    with pytest.raises(BenchError, match="steps of 50 mV"):
        benches.staircase(first)


def test_deck_steps_the_supply(tmp_path):
    setup = benches.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    deck = benches.transient_deck(setup, (1.2, 1.25))
    assert "PWL(0 0 1e-06 1.2 0.000201 1.2 0.000202 1.25)" in deck
    assert "tran 1e-06 0.000281 0 1e-06 uic" in deck
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert "Vsrc3 vdd isrc3 0.6" in deck and "Vsnk0 isnk0 0 0.6" in deck
    assert deck.index("set numdgt=15") < deck.index("wrdata outputs.dat")


# READING
def test_read_transient(cases, tmp_path):
    transient = read_case(case_folder(cases, tmp_path))
    assert transient.ends == pytest.approx((4e-6, 7e-6))
    assert transient.final["isnk0"] == pytest.approx(1.005e-6)
    assert transient.final["isrc3"] == pytest.approx(1.106e-6)
    assert transient.nodes["xdut.mcg"] == 1.07015


def test_garbled_outputs_fail(cases, tmp_path):
    with pytest.raises(WaveError, match="is not a number"):
        read_case(case_folder(cases, tmp_path, outputs="bench_outputs_garbled.dat"))


def test_missing_outputs_fail(cases, tmp_path):
    with pytest.raises(WaveError, match="outputs.dat is missing"):
        read_case(case_folder(cases, tmp_path, outputs=None))


def test_run_that_ended_early_fails(cases, tmp_path):
    with pytest.raises(BenchError, match="ends at 6.5e-06 s, not 7e-06 s"):
        read_case(case_folder(cases, tmp_path, outputs="bench_outputs_short.dat"))


def test_garbled_node_voltages_fail(cases, tmp_path):
    with pytest.raises(StudyError, match="'1.07O15' is not a voltage"):
        read_case(case_folder(cases, tmp_path, final="bench_final_garbled.ic"))


def test_missing_node_voltages_fail(cases, tmp_path):
    with pytest.raises(StudyError, match="final.ic is missing"):
        read_case(case_folder(cases, tmp_path, final=None))


def test_holds_must_match_the_supplies(cases, tmp_path):
    with pytest.raises(BenchError, match="need 1 holds, not 2"):
        benches.read_transient(case_folder(cases, tmp_path), CASE_SUPPLIES, CASE_WINDOW, (3e-6, 3e-6))


def test_read_operating_point(cases, tmp_path):
    shutil.copy(cases / "bench_final.ic", tmp_path / "operating.ic")
    solved = benches.read_operating_point(tmp_path, (cases / "bench_op.out").read_text())
    assert solved.currents["isnk3"] == 1.007e-6
    assert solved.nodes["vdd"] == 1.95
    assert solved.pin == 7.512e-6


def test_garbled_operating_point_fails(cases, tmp_path):
    shutil.copy(cases / "bench_final.ic", tmp_path / "operating.ic")
    with pytest.raises(BenchError, match="no current for isrc3"):
        benches.read_operating_point(tmp_path, (cases / "bench_op_garbled.out").read_text())


def test_operating_point_without_node_voltages_fails(cases, tmp_path):
    with pytest.raises(StudyError, match="operating.ic is missing"):
        benches.read_operating_point(tmp_path, (cases / "bench_op.out").read_text())


# SETTLING
def test_currents_at_the_end_of_each_hold(cases, tmp_path):
    transient = read_case(case_folder(cases, tmp_path))
    found = benches.stair_currents(transient, tail=CASE_TAIL)
    assert list(found["isnk1"]) == pytest.approx([1.001e-6, 1.006e-6])
    assert list(found["isrc2"]) == pytest.approx([1.099e-6, 1.103e-6])


def test_case_overshoot_inside_the_tail_fails(cases, tmp_path):
    # the case file overshoots by 2 % at 5 us, inside a 2.5 us tail of the 1.95 V hold
    transient = read_case(case_folder(cases, tmp_path))
    with pytest.raises(BenchError, match="at 1.95 V: it moved 2 %"):
        benches.stair_currents(transient, tail=2.5e-6)


@pytest.mark.parametrize("moved, settled", [(0.99e-4, True), (1.01e-4, False)])
def test_drift_limit(moved, settled):
    supplies = benches.staircase(1.2)
    transient = synthetic(supplies, flat(supplies), {"isrc1": (moved, 3)})
    if settled:
        benches.stair_currents(transient)
    else:
        with pytest.raises(BenchError, match="isrc1 has not settled at 1.35 V"):
            benches.stair_currents(transient)


@pytest.mark.parametrize("first, second", [("isnk0", "isrc2"), ("isrc2", "isnk0")])
def test_largest_drift_is_named(first, second):
    supplies = benches.staircase(1.2)
    transient = synthetic(supplies, flat(supplies), {first: (3e-4, 10), second: (2e-4, 2)})
    with pytest.raises(BenchError, match=f"{first} has not settled at 1.7 V: it moved 0.03 %"):
        benches.stair_currents(transient)


# LINE FIGURE
SWEEP = np.array(benches.staircase(1.2))


def figure_inputs(spread, rising=True):
    """Currents over the 1.2 V sweep whose (max - min) / I(1.8 V) / 0.75 V is spread in %/V."""
    shape = (SWEEP - 1.2) / 0.75 if rising else (1.95 - SWEEP) / 0.75
    middle = float(np.interp(1.8, SWEEP, shape))
    step = spread / 100 * 0.75
    return 1e-6 * (1 + step * (shape - middle))


def test_line_figure_by_hand():
    current = 1e-6 + 1e-8 * (SWEEP - 1.2)
    expected = 0.75e-8 / (1e-6 + 0.6e-8) / 0.75 * 100
    assert benches.line_figure(SWEEP, current, 1.2) == pytest.approx(expected)


@pytest.mark.parametrize("spread", [3.99, 4.01])
def test_line_figure_either_side_of_the_row(spread):
    for rising in (True, False):
        assert benches.line_figure(SWEEP, figure_inputs(spread, rising), 1.2) == pytest.approx(spread)


def test_line_figure_takes_an_extreme_inside_the_sweep():
    current = np.full(len(SWEEP), 1e-6)
    current[5] = 1.01e-6
    current[9] = 0.995e-6
    assert benches.line_figure(SWEEP, current, 1.2) == pytest.approx(0.015 / 0.75 * 100)


@pytest.mark.parametrize("supplies, message", [
    (SWEEP[1:], "runs from 1.25 to 1.95 V, not 1.2 to 1.95 V"),
    (SWEEP[:-1], "runs from 1.2 to 1.9 V, not 1.2 to 1.95 V"),
    (np.array(benches.staircase(1.0)), "runs from 1 to 1.95 V, not 1.2 to 1.95 V"),
])
def test_sweep_must_span_the_row(supplies, message):
    with pytest.raises(BenchError, match=message):
        benches.line_figure(supplies, np.full(len(supplies), 1e-6), 1.2)


def test_coarse_sweep_fails():
    supplies = np.array([1.2, 1.3, 1.35, 1.8, 1.95])
    with pytest.raises(BenchError, match="steps by up to 450 mV"):
        benches.line_figure(supplies, np.full(len(supplies), 1e-6), 1.2)


@pytest.mark.parametrize("current, message", [
    (np.full(16, -1e-6), "not a current out of the block"),
    (np.full(16, 0.0), "not a current out of the block"),
    (np.array([1e-6] * 15 + [np.nan]), "not finite"),
    (np.full(15, 1e-6), "one current"),
])
def test_garbled_sweep_fails(current, message):
    with pytest.raises(BenchError, match=message):
        benches.line_figure(SWEEP, current, 1.2)


@pytest.mark.parametrize("low, high", [("isnk2", "isrc0"), ("isrc0", "isnk2")])
def test_each_output_has_its_own_figure(low, high):
    supplies = benches.staircase(1.2)
    currents = flat(supplies)
    currents[low] = list(figure_inputs(3.99))
    currents[high] = list(figure_inputs(4.01, rising=False))
    sweep = synthetic(supplies, currents)
    top = synthetic((1.95,), {name: [values[-1]] for name, values in currents.items()})
    found = benches.sweep_figures(sweep, top, 1.2)
    assert found[low] == pytest.approx(3.99)
    assert found[high] == pytest.approx(4.01)
    flat_figures = [found[name] for name in OUTPUTS if name not in (low, high)]
    assert flat_figures == pytest.approx([0.0] * (len(OUTPUTS) - 2), abs=1e-12)


def test_sweep_that_left_the_settled_state_fails():
    supplies = benches.staircase(1.2)
    sweep = synthetic(supplies, flat(supplies), nodes={**NODES, "xdut.xreference.f": 0.0})
    top = synthetic((1.95,), flat((1.95,)))
    with pytest.raises(BenchError, match="the sweep from 1.2 V at 1.95 V: .* at xdut.xreference.f"):
        benches.sweep_figures(sweep, top, 1.2)


def test_sweep_ending_on_another_current_fails():
    supplies = benches.staircase(1.2)
    currents = flat(supplies)
    currents["isrc3"][-1] = 1.002e-6
    top = synthetic((1.95,), flat((1.95,)))
    with pytest.raises(BenchError, match="at isrc3 by 0.2 %"):
        benches.sweep_figures(synthetic(supplies, currents), top, 1.2)


# PRINTED FIGURES
def test_unmeasured_stretch_sweep_is_said_and_left_out(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(benches, "setup_from", lambda: None)
    monkeypatch.setattr(benches, "line_figures", lambda setup: (dict.fromkeys(OUTPUTS, 0.8), None, "not settled"))
    assert benches.main(["line"]) == 0
    printed = capsys.readouterr()
    assert printed.out.count("sensitivity_pct_per_v = 0.8") == 8
    assert "sensitivity_1v0" not in printed.out
    assert "sensitivity_1v0_pct_per_v not measured: not settled" in printed.err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["dc"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "SIGNOFF_DIR is not set" in printed.err


# FALSE STATE
@pytest.fixture(scope="module")
def slow_cold(tmp_path_factory):
    """The dc bench at ss, -40 C, 1.2 V: a settled start-up and an operating point from it."""
    folder = tmp_path_factory.mktemp("dc")
    (folder / "header.spice").write_text(header(Corner("ss", -40, 1.2)))
    (folder / "cells.spice").write_text(BiasGenerator().spice())
    setup = benches.Setup(folder, folder / "header.spice", folder / "cells.spice", 1.2)
    return setup, *benches.dc_currents(setup)


def test_operating_point_from_the_settled_state_passes(slow_cold):
    _, currents, worst = slow_cold
    assert worst.relative < 1e-5
    assert all(0.5e-6 < currents[name] < 1.5e-6 for name in OUTPUTS)


def test_planted_false_state_fails(slow_cold):
    # Every nodeset tried converged back to the settled state through gmin stepping, so the operating point is
    # forced through ngspice's transient operating point alone; its 10 us are shorter than the start-up.
    setup = slow_cold[0]
    settled = benches.read_transient(setup.folder / "settle", (1.2,))
    core_off = {**settled.nodes, "xdut.pg": 1.2, "xdut.mcg": 1.2, "xdut.pcb": 1.2, "xdut.xreference.ng": 0.0}
    planted = benches.operating_point(setup, "planted", 1.2, core_off, control="optran 0 0 0 100n 10u 0\n")
    with pytest.raises(BenchError, match="differs from the settled transient"):
        benches.compare(planted.nodes, planted.currents, settled, "planted state")


def test_operating_point_without_the_pin_current_fails(cases, tmp_path):
    shutil.copy(cases / "bench_final.ic", tmp_path / "operating.ic")
    output = (cases / "bench_op.out").read_text().replace("pin_a = 7.512000e-06\n", "")
    with pytest.raises(BenchError, match="no supply pin current"):
        benches.read_operating_point(tmp_path, output)
