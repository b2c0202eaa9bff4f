import math
from numbers import Real
from pathlib import Path

from .benches import BenchError, Setup, run_transient, stair_currents
from .post import OUTPUTS

# The hand deck sits with the test cases, outside the package, so an installed copy without the tests finds none.
HAND_DECK = Path(__file__).resolve().parents[2] / "tests" / "cases" / "bias_generator_hand.spice"
HAND_CELL = "bias_generator_hand"


def _current(currents: dict, name: str, side: str) -> float:
    if name not in currents:
        raise BenchError(f"the {side} gives no current for {name}")
    value = currents[name]
    if isinstance(value, bool) or not isinstance(value, Real):
        raise BenchError(f"the {side} gives {value!r} for {name}, not a current in amperes")
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"the {side} gives {value:g} A for {name}, not a finite current")
    return value


def difference_pct(test: dict, hand: dict) -> dict[str, float]:
    """100 |I_test - I_hand| / I_hand for each output."""
    found = {}
    for name in OUTPUTS:
        measured = _current(test, name, "netlist under test")
        expected = _current(hand, name, "hand deck")
        if expected <= 0.0:
            raise BenchError(f"the hand deck gives {expected:g} A for {name}, not a current out of the block")
        found[name] = 100.0 * abs(measured - expected) / expected
    return found


def crosscheck_figures(setup: Setup, hand: Path = HAND_DECK) -> dict[str, float]:
    """Each output's difference in % between settled start-ups of the netlist under test and of the hand deck."""
    hand = Path(hand).resolve()
    if not hand.is_file():
        raise BenchError(f"the hand deck {hand} is missing")

    test = run_transient(setup, "crosscheck_test", (setup.vdd,))
    stair_currents(test)

    typed = run_transient(setup, "crosscheck_hand", (setup.vdd,), netlist=hand, cell=HAND_CELL)
    stair_currents(typed)

    return difference_pct(test.final, typed.final)
