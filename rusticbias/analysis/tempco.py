import math
from dataclasses import dataclass

from .benches import BenchError, Setup, Solved, operating_point, settled_point
from .card import card_wrapper
from .post import OUTPUTS
from .states import StateMismatch, check_live

REFERENCE = 27.0  # C, the temperature of every drift figure's reference and of the settled start-up
SPAN = (-40.0, 125.0)

# Each branch steps outwards from 27 C, every point solved from the state of the one before it. A plain operating
# point, and one solved from 27 C straight at -40 C, fell back on gmin stepping.
BRANCHES = ((50.0, 75.0, 100.0, 125.0), (0.0, -15.0, -40.0))


@dataclass(frozen=True)
class Point:
    temp: float
    solved: Solved
    method: str  # how the point was reached


# DRIFT FIGURE
def drift_figures(currents: dict[float, dict[str, float]], reference: float = REFERENCE,
                  span: tuple[float, float] = SPAN) -> dict[str, tuple[float, float]]:
    """Each output's largest |I(T) - I(27 C)| / I(27 C) in percent, with the temperature where it falls.

    The sweep must hold the reference and reach both ends of the span, and every current must be a positive,
    finite number, so that a lost point never reads as zero drift.
    """
    if reference not in currents:
        raise BenchError(f"the sweep has no point at {reference:g} C, the reference of every drift figure")
    temps = sorted(currents)
    if temps[0] > span[0] + 1e-9 or temps[-1] < span[1] - 1e-9:
        raise BenchError(f"the sweep runs from {temps[0]:g} to {temps[-1]:g} C, not over {span[0]:g} to {span[1]:g} C")
    found = {}
    for name in OUTPUTS:
        values = {}
        for temp in temps:
            if name not in currents[temp]:
                raise BenchError(f"no current for {name} at {temp:g} C")
            value = currents[temp][name]
            if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    and value > 0):
                raise BenchError(f"{name} at {temp:g} C reads {value!r}, not a current out of the block")
            values[temp] = value
        base = values[reference]
        worst = max((temp for temp in temps if temp != reference),
                    key=lambda temp: abs(values[temp] - base))
        found[name] = (abs(values[worst] - base) / base * 100, worst)
    return found


# SOLVES
def restart(setup: Setup, temp: float, settled_supply: float) -> Solved:
    """A point solved from a start-up transient of its own, held to the settled state and the live-state checks."""
    tag = f"{temp:g}".replace("-", "m")
    _, solved, _ = settled_point(setup, f"{temp:g} C, solved from its own start-up",
                                 (f"settle_{tag}", f"op_{tag}_settled"), temp=temp, settled_supply=settled_supply)
    return solved


def step(setup: Setup, temp: float, state: dict[str, float], settled_supply: float) -> Point:
    """One temperature from the state of the nearest solved one; a point that fails the checks starts up again."""
    tag = f"{temp:g}".replace("-", "m")
    solved = operating_point(setup, f"op_{tag}", setup.vdd, state, temp=temp)
    try:
        check_live(solved.nodes, solved.pin, settled_supply, solved.log)
        return Point(temp, solved, "nodeset")
    except StateMismatch as error:
        reason = str(error)
    return Point(temp, restart(setup, temp, settled_supply), f"start-up ({reason})")


def sweep(setup: Setup) -> list[Point]:
    """The settled block at 27 C and every temperature of the sweep, stepping outwards from it."""
    _, room, _ = settled_point(setup, f"{REFERENCE:g} C", ("settle", "op_27"), temp=REFERENCE)

    points = [Point(REFERENCE, room, "settled start-up")]
    for branch in BRANCHES:
        state = room.nodes
        for temp in branch:
            point = step(setup, temp, state, room.pin)
            points.append(point)
            state = point.solved.nodes
    return points


def card_setup(setup: Setup) -> Setup:
    """The same run with every res_xhigh_po body in the card view ahead of the header's includes."""
    header = setup.folder / "card_header.spice"
    header.write_text(card_wrapper() + f".include {setup.header}\n")
    return Setup(setup.folder, header, setup.netlist, setup.vdd)


def tempco_figures(setup: Setup, card: bool = False) -> tuple[dict[str, tuple[float, float]], list[Point]]:
    points = sweep(card_setup(setup) if card else setup)
    figures = drift_figures({point.temp: point.solved.currents for point in points})
    return figures, points


def describe(points: list[Point]) -> list[str]:
    """A line for each temperature: how it was solved, V(F) - V(E), the supply pin and the first sink and source."""
    lines = []
    for point in sorted(points, key=lambda point: point.temp):
        currents = point.solved.currents
        lines.append(f"{point.temp:6g} C  isnk0 {currents['isnk0'] * 1e6:.5f} uA  isrc0 {currents['isrc0'] * 1e6:.5f} uA"
                     f"  pin {point.solved.pin * 1e6:.4f} uA  from {point.method}")
    return lines
