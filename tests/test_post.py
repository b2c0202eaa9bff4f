import numpy as np
import pytest

from rusticbias.analysis import post
from rusticbias.analysis.post import NEVER_US, OUTPUTS, PostError, startup_figures
from rusticbias.analysis.waves import WaveError


def write_outputs(folder, waves: dict, end: float = 201e-6, points: int = 2011):
    time = np.linspace(0.0, end, points)
    columns = []
    for name in OUTPUTS:
        columns += [time, waves.get(name, lambda t: np.where(t < 20e-6, t / 20e-6, 1.0) * 1e-6)(time)]
    np.savetxt(folder / "outputs.dat", np.column_stack(columns))


def test_settled_outputs(tmp_path):
    write_outputs(tmp_path, {})
    rows = startup_figures(tmp_path, 1e-6)
    assert [row[0] for row in rows] == list(OUTPUTS)
    for _, settle, final, ripple in rows:
        assert settle == pytest.approx(17.0, abs=0.2)
        assert final == pytest.approx(1.0)
        assert ripple == pytest.approx(0.0, abs=1e-12)


def test_each_output_is_judged_alone(tmp_path):
    slow = lambda t: np.where(t < 60e-6, t / 60e-6, 1.0) * 1e-6
    write_outputs(tmp_path, {"isrc2": slow})
    settles = {row[0]: row[1] for row in startup_figures(tmp_path, 1e-6)}
    assert settles["isrc2"] == pytest.approx(53.0, abs=0.2)
    assert settles["isnk0"] == pytest.approx(17.0, abs=0.2)


def test_a_dead_output_fails_every_row(tmp_path):
    write_outputs(tmp_path, {"isnk1": lambda t: np.full_like(t, 1e-13)})
    row = {row[0]: row for row in startup_figures(tmp_path, 1e-6)}["isnk1"]
    assert row[1] == NEVER_US and row[3] == NEVER_US and row[2] < 0.5


def test_a_ringing_output_reads_as_ripple(tmp_path):
    ringing = lambda t: 1e-6 * (1 + 0.02 * np.sin(2 * np.pi * 1e6 * t) * (t > 20e-6))
    write_outputs(tmp_path, {"isrc0": ringing})
    row = {row[0]: row for row in startup_figures(tmp_path, 1e-6)}["isrc0"]
    assert row[3] > 1.0


def test_missing_and_garbled_outputs(tmp_path):
    with pytest.raises(WaveError):
        startup_figures(tmp_path, 1e-6)
    (tmp_path / "outputs.dat").write_text("0 1e-6 0 x\n")
    with pytest.raises(WaveError):
        startup_figures(tmp_path, 1e-6)


def test_ramp_from_the_run_log(tmp_path):
    with pytest.raises(PostError, match="missing"):
        post.run_log_ramp(tmp_path)
    (tmp_path / "run.log").write_text("ngspice output\n")
    with pytest.raises(PostError, match="ramp_s"):
        post.run_log_ramp(tmp_path)
    (tmp_path / "run.log").write_text("ramp_s = 0.001\n")
    assert post.run_log_ramp(tmp_path) == 0.001


def test_main_fails_without_a_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["startup"]) == 2
    assert post.main(["startup", "--folder", str(tmp_path)]) == 2
