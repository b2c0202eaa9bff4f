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


# POWER CYCLES
HELD = 1e-6
END = 541e-6
FALLS = ((101e-6, 0.0, 20e-6), (192e-6, 0.3, 20e-6), (283e-6, 0.5, 20e-6), (374e-6, 0.75, 20e-6),
         (465e-6, 0.7, 5e-6))   # fall start, dip and time at the dip, as in benches/startup_cycle.sp


def cycle_supply(time, level=1.2):
    points = [(0.0, 0.0), (1e-6, level)]
    for start, dip, hold in FALLS:
        points += [(start, level), (start + 10e-6, dip), (start + 10e-6 + hold, dip), (start + 11e-6 + hold, level)]
    points.append((END, level))
    times, values = zip(*points)
    return np.interp(time, times, values)


def recovering(tau=10e-6, fraction=1.0):
    """Every output on after the first ramp, off while the supply is down, back exponentially after each return."""
    def wave(time):
        value = np.where(time < 1e-6, 0.0, HELD)
        for start, _, hold in FALLS:
            back = start + 11e-6 + hold
            down = (time > start + 1e-6) & (time < back)
            value = np.where(down, 1e-10, value)
            after = time >= back
            value = np.where(after, HELD * fraction * (1 - np.exp(-(time - back) / tau)) + 1e-10, value)
        return value
    return wave


def write_cycle(folder, waves: dict, supply=cycle_supply, points: int = 10821):
    time = np.linspace(0.0, END, points)
    columns = [time, supply(time)]
    for name in OUTPUTS:
        columns += [time, -waves.get(name, recovering())(time)]   # sinks and sources read negative in the deck
    np.savetxt(folder / "outputs.dat", np.column_stack(columns))


def test_cycle_recovery_against_hand_value(tmp_path):
    # An exponential return with tau = 10 us reaches 90 % of the held value after tau ln 10 = 23.03 us.
    write_cycle(tmp_path, {})
    rows = post.cycle_figures(tmp_path)
    assert len(rows) == len(FALLS) * len(OUTPUTS)
    assert sorted({round(row[1], 3) for row in rows}) == pytest.approx([0.0, 0.3, 0.5, 0.7, 0.75], abs=1e-9)
    for _, _, settle, before in rows:
        assert settle == pytest.approx(10.0 * np.log(10.0), abs=0.1)
        assert before == pytest.approx(0.01, abs=1e-3)


def test_cycle_level_just_inside_and_past(tmp_path):
    # The level is 90 % of the value held before the first fall, not of the value at the end of the window.
    write_cycle(tmp_path, {"isrc1": recovering(fraction=0.905)})
    rows = [row for row in post.cycle_figures(tmp_path) if row[0] == "isrc1"]
    assert all(row[2] < NEVER_US for row in rows)
    write_cycle(tmp_path, {"isrc1": recovering(fraction=0.895)})
    rows = {row[0]: row for row in post.cycle_figures(tmp_path)}
    assert rows["isrc1"][2] == NEVER_US
    assert rows["isnk0"][2] == pytest.approx(23.03, abs=0.1)


def test_cycle_slow_and_fast_outputs_are_judged_apart(tmp_path):
    write_cycle(tmp_path, {"isnk2": recovering(tau=20e-6), "isrc3": recovering(tau=5e-6)})
    rows = {row[0]: row[2] for row in post.cycle_figures(tmp_path)}
    assert rows["isnk2"] == pytest.approx(46.05, abs=0.2)
    assert rows["isrc3"] == pytest.approx(11.51, abs=0.1)


def test_cycle_dead_block_fails_every_cycle(tmp_path):
    write_cycle(tmp_path, {"isnk0": lambda time: np.full_like(time, 1e-13)})
    rows = [row for row in post.cycle_figures(tmp_path) if row[0] == "isnk0"]
    assert len(rows) == len(FALLS) and all(row[2] == NEVER_US for row in rows)


@pytest.mark.parametrize("supply, message", [
    (lambda time: np.full_like(time, 1.2), "first sample"),
    (lambda time: -cycle_supply(time), "first sample"),
    (lambda time: np.where(time > 530e-6, 0.0, cycle_supply(time)), "ends with the supply down"),
    (lambda time: np.where(time > 370e-6, 1.2, cycle_supply(time)), "returns 3 times"),
])
def test_cycle_supply_must_show_every_fall(tmp_path, supply, message):
    write_cycle(tmp_path, {}, supply=supply)
    with pytest.raises(PostError, match=message):
        post.cycle_figures(tmp_path)


def test_cycle_garbled_outputs(tmp_path):
    with pytest.raises(WaveError, match="missing"):
        post.cycle_figures(tmp_path)
    write_cycle(tmp_path, {})
    lines = (tmp_path / "outputs.dat").read_text().splitlines()
    (tmp_path / "outputs.dat").write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(WaveError, match="columns"):
        post.cycle_figures(tmp_path)
    (tmp_path / "outputs.dat").write_text("\n".join(lines[:100] + [lines[100].replace(lines[100].split()[3], "nan")]
                                                    + lines[101:]) + "\n")
    with pytest.raises(WaveError, match="not finite"):
        post.cycle_figures(tmp_path)
    (tmp_path / "outputs.dat").write_text("\n".join(lines[:100] + [lines[99]] + lines[100:]) + "\n")
    with pytest.raises(WaveError, match="does not increase"):
        post.cycle_figures(tmp_path)


def test_cycle_main_prints_every_output_and_cycle(tmp_path, capsys):
    write_cycle(tmp_path, {})
    assert post.main(["cycle", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("settle_us = ") == len(FALLS) * len(OUTPUTS)
    assert "* isnk0 after 0.3 V" in printed
    (tmp_path / "outputs.dat").unlink()
    assert post.main(["cycle", "--folder", str(tmp_path)]) == 2
