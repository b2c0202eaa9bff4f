import json
import math

import pytest

from rusticbias.analysis import benches, samples
from rusticbias.analysis.benches import (BenchError, Setup, Solved, Transient, compare, operating_point,
                                         run_transient)
from rusticbias.analysis.corners import Corner, header
from rusticbias.analysis.post import OUTPUTS
from rusticbias.blocks import BiasGenerator

LIVE = {"xdut.xreference.f": 0.7235, "xdut.xreference.e": 0.7241}
FALSE = {"xdut.xreference.f": 0.10, "xdut.xreference.e": 0.75}
LOG = "No. of Data Rows : 1\n"


def currents(changes=None):
    found = {name: 1e-6 for name in OUTPUTS}
    for name, factor in (changes or {}).items():
        found[name] = 1e-6 * factor
    return found


def sample_header(corner: Corner, seed: int) -> str:
    """The corner header as signoff writes it for one mismatch sample."""
    text = header(corner).replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return f"* {corner.label} sample {seed}\n" + text.replace(".option seed=1", f".option seed={seed}")


# RING PAIRS
def test_equal_outputs_have_no_pairs():
    assert all(value == pytest.approx(0.0, abs=1e-12) for value in samples.ring_pairs(currents()).values())


def test_pairs_close_the_ring():
    pairs = samples.ring_pairs(currents({"isnk3": 1.04, "isrc0": 0.96}))
    assert list(pairs) == ["isnk0-isnk1", "isnk1-isnk2", "isnk2-isnk3", "isnk3-isnk0",
                           "isrc0-isrc1", "isrc1-isrc2", "isrc2-isrc3", "isrc3-isrc0"]
    assert pairs["isnk2-isnk3"] == pytest.approx(-4 / 1.01)
    assert pairs["isnk3-isnk0"] == pytest.approx(4 / 1.01)
    assert pairs["isrc0-isrc1"] == pytest.approx(-4 / 0.99)
    assert pairs["isnk0-isnk1"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("value", [None, math.nan, 0.0, -1e-6, "1u"])
def test_ring_with_a_missing_or_garbled_output_fails(value):
    found = currents()
    found["isrc2"] = value
    with pytest.raises(BenchError, match="isrc2 reads"):
        samples.ring_pairs(found)
    del found["isrc2"]
    with pytest.raises(BenchError, match="isrc2 reads None"):
        samples.ring_pairs(found)


@pytest.mark.parametrize("first, second", [("isnk0-isnk1", "isrc2-isrc3"), ("isrc2-isrc3", "isnk0-isnk1")])
def test_worst_pair_both_orders(first, second):
    pairs = {first: -2.01, second: 1.99}
    assert samples.worst_pair(pairs) == (first, pytest.approx(2.01))
    assert samples.worst_pair({first: 1.99, second: -2.01}) == (second, pytest.approx(2.01))


def test_worst_pair_of_nothing_or_garbled_fails():
    with pytest.raises(BenchError, match="no ring pairs"):
        samples.worst_pair({})
    with pytest.raises(BenchError, match="pair isnk0-isnk1 reads nan"):
        samples.worst_pair({"isnk0-isnk1": math.nan, "isnk1-isnk2": 1.0})


# NOMINAL STATE
def test_nominal_header_switches_mismatch_off():
    text = sample_header(Corner("ss", -40, 1.8), 7)
    nominal = samples.nominal_header(text)
    assert ".param MC_MM_SWITCH=0" in nominal and "MC_MM_SWITCH=1" not in nominal
    with pytest.raises(BenchError, match="no sample"):
        samples.nominal_header(header(Corner("ss", -40, 1.8)))


def test_samples_of_one_point_share_a_key():
    corner = Corner("ss", -40, 1.8)
    first, second = (samples.nominal_header(sample_header(corner, seed)) for seed in (1, 2))
    assert samples.state_key(first, "netlist", 1.8) == samples.state_key(second, "netlist", 1.8)
    assert samples.state_key(first, "netlist", 1.8) != samples.state_key(first, "netlist", 1.2)
    assert samples.state_key(first, "netlist", 1.8) != samples.state_key(first, "other netlist", 1.8)
    hot = samples.nominal_header(sample_header(Corner("ss", 125, 1.8), 1))
    assert samples.state_key(first, "netlist", 1.8) != samples.state_key(hot, "netlist", 1.8)


def sample_setup(folder, seed, corner=Corner("ss", -40, 1.8), netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sample_header(corner, seed))
    cells = netlist or folder / "cells.spice"
    if netlist is None:
        cells.write_text("* cells\n")
    return Setup(folder, folder / "header.spice", cells, corner.vdd)


def test_nominal_state_is_solved_once_for_all_samples(tmp_path, monkeypatch):
    solved = []

    def settle(setup, folder, text):
        solved.append(folder)
        return samples.Nominal(LIVE, currents(), 7e-6)

    monkeypatch.setattr(samples, "settle_nominal", settle)
    for seed in (1, 2, 3):
        nominal = samples.nominal_state(sample_setup(tmp_path / f"sample_{seed}", seed))
        assert nominal.nodes == LIVE and nominal.pin == pytest.approx(7e-6)
    assert len(solved) == 1


def test_unreadable_nominal_state_fails(tmp_path, monkeypatch):
    setup = sample_setup(tmp_path / "sample_1", 1)
    monkeypatch.setattr(samples, "settle_nominal", lambda *arguments: samples.Nominal(LIVE, currents(), 7e-6))
    samples.nominal_state(setup)
    (state,) = (tmp_path / samples.STATES).glob("*.json")
    state.write_text(json.dumps({"nodes": LIVE}))
    with pytest.raises(BenchError, match="cannot be read"):
        samples.nominal_state(setup)


# SAMPLE SOLVES
class PlantedSample:
    def __init__(self, monkeypatch, first, restarted=LIVE):
        self.first, self.restarted, self.startups = first, restarted, 0
        monkeypatch.setattr(samples, "nominal_state", lambda setup: samples.Nominal(LIVE, currents(), 7e-6))
        monkeypatch.setattr(samples, "operating_point", self.operating_point)
        monkeypatch.setattr(benches, "operating_point", self.operating_point)
        monkeypatch.setattr(benches, "run_transient", self.transient)
        monkeypatch.setattr(benches, "stair_currents", lambda transient: None)
        monkeypatch.setattr(benches, "compare", lambda *arguments: None)

    def operating_point(self, setup, name, supply, state, **keywords):
        nodes = self.first if name == "sample" else self.restarted
        return Solved(nodes, currents(), 7e-6, LOG)

    def transient(self, setup, name, supplies, **keywords):
        self.startups += 1
        return Transient(tuple(supplies), (2e-4,), None, self.restarted)


def test_live_sample_needs_no_start_up(tmp_path, monkeypatch):
    planted = PlantedSample(monkeypatch, LIVE)
    _, method = samples.solve_sample(sample_setup(tmp_path, 1))
    assert method == "nominal state" and planted.startups == 0


def test_false_sample_starts_up_again(tmp_path, monkeypatch):
    planted = PlantedSample(monkeypatch, FALSE)
    _, method = samples.solve_sample(sample_setup(tmp_path, 1))
    assert method.startswith("its own start-up (V(F) - V(E) is -650 mV") and planted.startups == 1


def test_false_sample_that_persists_fails(tmp_path, monkeypatch):
    PlantedSample(monkeypatch, FALSE, FALSE)
    with pytest.raises(BenchError, match="solved from its own start-up: V\\(F\\) - V\\(E\\)"):
        samples.solve_sample(sample_setup(tmp_path, 1))


# NGSPICE
def test_five_samples_agree_with_their_own_start_ups(tmp_path):
    """At ss, -40 C, 1.8 V each sample solved from the nominal state lies within 0.1 % of its own start-up."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BiasGenerator().spice())
    spread = []
    for seed in range(1, 6):
        setup = sample_setup(tmp_path / f"sample_{seed}", seed, netlist=netlist)
        solved, method = samples.solve_sample(setup)
        assert method == "nominal state"
        settled = run_transient(setup, "own_settle", (setup.vdd,))
        own = operating_point(setup, "own_op", setup.vdd, settled.nodes)
        assert compare(solved.nodes, solved.currents, settled, f"sample {seed}").relative < 1e-3
        assert own.currents == pytest.approx(solved.currents, rel=1e-3)
        spread.append(max(abs(value) for value in samples.ring_pairs(solved.currents).values()))
    assert len(list((tmp_path / samples.STATES).glob("*.json"))) == 1
    assert max(spread) > 0.01  # the samples carry mismatch


# EACH PAIR'S THREE SIGMA
def write_samples(runs, point, pairs_of_sample, count):
    for seed in range(1, count + 1):
        folder = runs / f"{point}_sample_{seed}"
        folder.mkdir(parents=True)
        lines = [f"mismatch: pair {label} {value:.6g} %" for label, value in pairs_of_sample(seed).items()]
        (folder / "command.log").write_text("mismatch: solved from the nominal state\n" + "\n".join(lines)
                                            + "\nmismatch: ngspice CPU time 1.4 s\n")


def alternating(scale, label="isnk2-isnk3"):
    """Every pair at zero but one, which alternates +scale and -scale, so its three sigma is known."""
    def pairs(seed):
        found = dict.fromkeys(samples.PAIRS, 0.0)
        found[label] = scale if seed % 2 else -scale
        return found
    return pairs


def test_each_pair_has_its_own_three_sigma(tmp_path):
    write_samples(tmp_path, "ss_temp_-40_vdd_1.8", alternating(1.0), 40)
    found = samples.pair_sigmas(tmp_path, 40)["ss_temp_-40_vdd_1.8"]
    assert found["isnk2-isnk3"] == pytest.approx(3 * math.sqrt(40 / 39))
    assert found["isrc0-isrc1"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("scale, passes", [(1.3, True), (1.32, False)])
def test_pair_check_just_inside_and_past_4_percent(tmp_path, capsys, scale, passes):
    # 3 sigma of +/-scale over 40 samples is 3.038 scale: 3.95 % and 4.01 %
    write_samples(tmp_path, "tt_temp_27_vdd_1.8", alternating(scale), 40)
    assert samples.main([str(tmp_path)]) == (0 if passes else 1)
    assert ("pair check pass" if passes else "pair check FAIL") in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [("isnk0-isnk1", "isrc3-isrc0"), ("isrc3-isrc0", "isnk0-isnk1")])
def test_worst_pair_is_named_both_orders(tmp_path, capsys, first, second):
    def pairs(seed):
        found = dict.fromkeys(samples.PAIRS, 0.0)
        found[first] = 1.0 if seed % 2 else -1.0
        found[second] = 0.5 if seed % 2 else -0.5
        return found
    write_samples(tmp_path, "ff_temp_125_vdd_1.8", pairs, 40)
    samples.main([str(tmp_path)])
    assert f"worst pair {first} 3.038 %" in capsys.readouterr().out


def test_missing_sample_or_pair_fails(tmp_path, capsys):
    write_samples(tmp_path, "tt_temp_27_vdd_1.8", alternating(1.0), 39)
    assert samples.main([str(tmp_path)]) == 1
    assert "39 samples, not 40" in capsys.readouterr().out

    log = tmp_path / "tt_temp_27_vdd_1.8_sample_3" / "command.log"
    log.write_text(log.read_text().replace("mismatch: pair isrc1-isrc2 0 %\n", ""))
    with pytest.raises(BenchError, match="no value for isrc1-isrc2"):
        samples.pair_sigmas(tmp_path, 39)


def test_garbled_or_absent_runs_fail(tmp_path, capsys):
    assert samples.main([str(tmp_path / "absent")]) == 1
    assert "holds no sample folders" in capsys.readouterr().out
    write_samples(tmp_path, "tt_temp_27_vdd_1.8", alternating(1.0), 40)
    log = tmp_path / "tt_temp_27_vdd_1.8_sample_7" / "command.log"
    log.write_text(log.read_text().replace("pair isnk2-isnk3 1 %", "pair isnk2-isnk3 1.0O %"))
    with pytest.raises(BenchError, match="reads '1.0O'"):
        samples.pair_sigmas(tmp_path, 40)
    (tmp_path / "tt_temp_27_vdd_1.8_sample_7" / "command.log").unlink()
    with pytest.raises(BenchError, match="command.log is missing"):
        samples.pair_sigmas(tmp_path, 40)
