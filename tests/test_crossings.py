import tomllib
from pathlib import Path

import pytest

from rusticbias.analysis import post
from rusticbias.analysis.corners import Corner, header
from rusticbias.analysis.runner import run_all

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "bias_generator.spice"
RAMP = 1e-6


def limit(row: str, key: str) -> float:
    rows = []
    for name in ("bias_generator.limits.toml", "bias_generator.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    found = [spec[key] for spec in rows if spec["name"] == row]
    if len(found) != 1:
        raise KeyError(f"{row}: {len(found)} rows with {key}")
    return found[0]


def startup_deck(corner: Corner, netlist: Path = NETLIST, ramp: float = RAMP) -> str:
    """The start-up bench as signoff runs it, at a corner that the sign-off corners leave out."""
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; run make build")
    title, body = (ROOT / "benches" / "startup.sp").read_text().split("\n", 1)
    return f"{title}\n{header(corner)}.param ramp={ramp:g}\n.include {netlist}\n{body}"


# CORNERS
def test_passive_corner_crosses_the_devices():
    assert Corner("ff", 27).passives == "low"
    assert Corner("ff", 27, passive="high").passives == "high"
    text = header(Corner("ff", -40, 1.95, passive="high"))
    assert "parameters_fet_ff.spice" in text and "res_high__cap_high.spice" in text
    assert "res/cap high" in Corner("ff", -40, 1.95, passive="high").label
    with pytest.raises(ValueError, match="passive"):
        Corner("ff", 27, passive="nokit")


# FAST DEVICES, HIGH PASSIVES
# The line current is at its least here and the sense pull-ups at their greatest, so a start-up that cannot tell
# a running core from a stopped one fires again and again, and the outputs never settle.
def test_startup_is_steady_with_fast_devices_and_high_passives(tmp_path):
    corners = [Corner("ff", temp, 1.95, passive="high") for temp in (-40.0, 27.0, 125.0)]
    decks = {f"ff_high_{corner.temp:g}": startup_deck(corner) for corner in corners}
    run_all(decks, tmp_path)

    ripple_max = limit("startup_ripple", "max")
    on_min = limit("startup_on", "min")
    for name in decks:
        rows = post.startup_figures(tmp_path / name, RAMP)
        assert len(rows) == len(post.OUTPUTS)
        for output, _, final, ripple in rows:
            assert final >= on_min, f"{name} {output}: {final:.4g} uA"
            assert ripple <= ripple_max, f"{name} {output}: ripple {ripple:.4g} %"
