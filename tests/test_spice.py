import pytest

from rusticbias import spice


def test_figures_read_name_value_lines():
    output = "Circuit: x\nratio = 4.0123\nid = -1.5e-06\nnot = a number\n"
    assert spice.figures(output) == {"ratio": 4.0123, "id": -1.5e-06}


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="ratio"):
        spice.figure("id = 1\n", "ratio")


def test_garbled_figure_is_not_read():
    with pytest.raises(spice.SimulationError):
        spice.figure("ratio = 4.0x\n", "ratio")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.model_line()


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_deck("* broken\nR1 a 0\n.control\nop\nbogus_command\n.endc\n.end\n", tmp_path)
