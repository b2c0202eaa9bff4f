import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice import SimulationError, figures, run_deck
from .card import CardError
from .post import OUTPUTS
from .states import CURRENT_FLOOR, Difference, StateMismatch, check_live, check_state
from .studies import StudyError, nodeset, read_nodes
from .waves import WaveError, Waves, read_wrdata

# signoff starts a command bench in the project's root for each corner and `at` point. SIGNOFF_HEADER and
# SIGNOFF_NETLIST are files in SIGNOFF_DIR: the model includes with .temp and one .param for vdd and each `at` value,
# and the cells. `at` values also arrive as SIGNOFF_<NAME> (temp=-40 as SIGNOFF_TEMP=-40.0). A run whose command
# never reads SIGNOFF_NETLIST fails.

RAMP = 1e-6                 # s
WINDOW = 200e-6             # s after the ramp
STEP = 1e-6                 # s, largest time step; 50 ns gave the same settled state
STAIR = 0.05                # V between supply points
HOLD = 80e-6                # s at each supply point after the first, ramp included
TAIL = 20e-6                # s at the end of each hold that must be quiet
DRIFT = 1e-4                # largest move of an output over the tail, relative to its value
NOMINAL = 1.8               # V
TOP = 1.95                  # V

# The line sweeps step the supply inside one transient and read each output at the end of every hold. A DC sweep of
# the generator fell back on gmin stepping at 10 of 16 points (55 s at ss, -40 C), and there 80 us holds read within
# 0.004 % of its operating points.
BINDING = ("sensitivity_pct_per_v", 1.2)
STRETCH = ("sensitivity_1v0_pct_per_v", 1.0)
CELL = "bias_generator"


HELD = 0.6  # V across each output's holder


def load(cell: str = CELL, held: dict[str, float] | None = None) -> str:
    """The block between vdd and ground with its outputs held, and a 0 V source that reads its supply pin.

    held gives another voltage across the holder of an output: the pin voltage of a sink, vdd less the pin voltage
    of a source.
    """
    held = held or {}
    unknown = sorted(set(held) - set(OUTPUTS))
    if unknown:
        raise BenchError(f"no output named {', '.join(unknown)}")
    return "\n".join(
        [f"Xdut vdd_pin 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 {cell}",
         "Vpin vdd vdd_pin 0",
         "* sinks held at 0.6 V from ground, sources at vdd - 0.6 V from vdd"]
        + [f"V{name[1:]} {name} 0 {held.get(name, HELD):g}" for name in OUTPUTS if name.startswith("isnk")]
        + [f"V{name[1:]} vdd {name} {held.get(name, HELD):g}" for name in OUTPUTS if name.startswith("isrc")]) + "\n"


class BenchError(RuntimeError):
    pass


LOAD = load()


# RUN SETUP
@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float


def setup_from(environ=None) -> Setup:
    environ = os.environ if environ is None else environ
    paths = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = environ.get(name, "")
        if not value:
            raise BenchError(f"{name} is not set; run the bench through signoff")
        paths[name] = Path(value).resolve()
    if not paths["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"SIGNOFF_DIR {paths['SIGNOFF_DIR']} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} {paths[name]} is missing")
    text = environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {text!r} is not a supply in volts") from None
    if not 0.0 < vdd < 2.0:
        raise BenchError(f"SIGNOFF_VDD {vdd:g} V lies outside 0 to 2 V")
    return Setup(paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], vdd)


def includes(setup: Setup, netlist: Path | None = None) -> str:
    return f".include {setup.header}\n.include {netlist or setup.netlist}\n"


def temperature_line(temp: float | None) -> str:
    """A control line that moves the run to temp, or nothing to keep the header's .temp."""
    return "" if temp is None else f"option temp={temp:g}\n"


# TRANSIENTS
@dataclass(frozen=True)
class Transient:
    supplies: tuple[float, ...]
    ends: tuple[float, ...]         # s, end of the window and of each hold
    waves: Waves                    # currents out of the block's pins, sinks and sources alike
    nodes: dict[str, float]         # node voltages at the end of the run

    @property
    def final(self) -> dict[str, float]:
        return {name: float(self.waves[name][-1]) for name in OUTPUTS}


def staircase(first: float, top: float = TOP, step: float = STAIR) -> tuple[float, ...]:
    count = int(round((top - first) / step))
    if count < 1 or abs(first + count * step - top) > 1e-9:
        raise BenchError(f"{first:g} to {top:g} V does not split into steps of {step * 1e3:g} mV")
    return tuple(round(first + index * step, 6) for index in range(count + 1))


def holds_for(supplies, hold: float = HOLD) -> tuple[float, ...]:
    return (hold,) * (len(supplies) - 1)


def stair_ends(window: float, holds) -> tuple[float, ...]:
    ends = [RAMP + window]
    for hold in holds:
        ends.append(ends[-1] + hold)
    return tuple(ends)


def transient_deck(setup: Setup, supplies, window: float = WINDOW, holds=None, temp: float | None = None,
                   netlist: Path | None = None, cell: str = CELL, held: dict[str, float] | None = None) -> str:
    """Start-up from a 1 us supply ramp to the first supply, then a 1 us step to each next supply and a hold.

    The waves are written with 15 digits, because ngspice's steps can shrink below the nine digits of wrdata's
    default and repeat a time, which the wave reader refuses. The run starts from a discharged block (uic),
    because the operating point at vdd = 0 can put F thousands of volts below ground, a solution of the
    res_xhigh_po body expression.
    """
    ends = stair_ends(window, holds_for(supplies) if holds is None else holds)
    corners = [(0.0, 0.0), (RAMP, supplies[0])]
    for end, before, after in zip(ends, supplies, supplies[1:]):
        corners += [(end, before), (end + RAMP, after)]
    wave = " ".join(f"{time:.9g} {level:.6g}" for time, level in corners)
    currents = " ".join(f"i(v{name[1:]})" for name in OUTPUTS)
    return ("* bias generator, start-up and held supply steps, Gear integration\n"
            + includes(setup, netlist)
            + f"Vdd vdd 0 PWL({wave})\n" + load(cell, held)
            + ".option method=gear maxord=2 reltol=1e-4\n"
            + f".control\n{temperature_line(temp)}tran {STEP:g} {ends[-1]:.9g} 0 {STEP:g} uic\nwrnodev final.ic\n"
            + f"set numdgt=15\nwrdata outputs.dat {currents}\n.endc\n.end\n")


def read_transient(folder: Path, supplies, window: float = WINDOW, holds=None) -> Transient:
    holds = holds_for(supplies) if holds is None else tuple(holds)
    if len(holds) != len(supplies) - 1:
        raise BenchError(f"{len(supplies)} supplies need {len(supplies) - 1} holds, not {len(holds)}")
    written = read_wrdata(folder / "outputs.dat", names=list(OUTPUTS))
    ends = stair_ends(window, holds)
    if abs(written.scale[-1] - ends[-1]) > 1e-9:
        raise BenchError(f"{folder / 'outputs.dat'} ends at {written.scale[-1]:g} s, not {ends[-1]:g} s")
    waves = Waves(written.scale, {name: -written[name] for name in OUTPUTS})
    return Transient(tuple(supplies), ends, waves, read_nodes(folder / "final.ic"))


def run_transient(setup: Setup, name: str, supplies, window: float = WINDOW, holds=None, temp: float | None = None,
                  netlist: Path | None = None, cell: str = CELL, held: dict[str, float] | None = None) -> Transient:
    holds = holds_for(supplies) if holds is None else tuple(holds)
    run_deck(transient_deck(setup, supplies, window, holds, temp, netlist, cell, held), setup.folder / name)
    return read_transient(setup.folder / name, supplies, window, holds)


def stair_currents(transient: Transient, tail: float = TAIL, drift: float = DRIFT) -> dict[str, np.ndarray]:
    """Each output at the end of every hold. Raises when an output still moves over the last tail of a hold."""
    scale = transient.waves.scale
    found = {}
    worst = None
    for name in OUTPUTS:
        wave = transient.waves[name]
        values = []
        for supply, end in zip(transient.supplies, transient.ends):
            last = (scale >= end - tail - 1e-12) & (scale <= end + 1e-12)
            if last.sum() < 2:
                raise BenchError(f"fewer than two samples in the last {tail * 1e6:g} us before {end * 1e6:g} us")
            value = float(np.interp(end, scale, wave))
            moved = float(np.ptp(wave[last])) / max(abs(value), CURRENT_FLOOR)
            if worst is None or moved > worst[0]:
                worst = (moved, name, supply)
            values.append(value)
        found[name] = np.array(values)
    if worst[0] > drift:
        raise BenchError(f"{worst[1]} has not settled at {worst[2]:g} V: it moved {worst[0] * 100:.3g} % over the "
                         f"last {tail * 1e6:g} us, limit {drift * 100:g} %")
    return found


def compare(nodes: dict[str, float], currents: dict[str, float], settled: Transient, what: str) -> Difference:
    """Raises BenchError when a state leaves the settled transient by more than 0.1 %."""
    try:
        return check_state((nodes, settled.nodes), (currents, settled.final))
    except (StateMismatch, ValueError) as error:
        raise BenchError(f"{what}: {error}") from error


# OPERATING POINT
@dataclass(frozen=True)
class Solved:
    """An operating point of the block with its outputs held."""

    nodes: dict[str, float]
    currents: dict[str, float]  # A out of each output pin in its intended direction
    pin: float                  # A into the block's vdd pin
    log: str                    # what ngspice printed while solving


def operating_point_deck(setup: Setup, supply: float, control: str = "", temp: float | None = None,
                         netlist: Path | None = None, cell: str = CELL, held: dict[str, float] | None = None) -> str:
    lets = "".join(f"let {name}_a = -i(v{name[1:]})\nprint {name}_a\n" for name in OUTPUTS)
    return ("* bias generator, operating point from a settled start-up\n"
            + includes(setup, netlist) + ".include nodeset.spice\n"
            + f"Vdd vdd 0 {supply:g}\n" + load(cell, held)
            + ".option reltol=1e-4\n"
            + f".control\n{temperature_line(temp)}{control}op\nwrnodev operating.ic\n{lets}"
            + "let pin_a = i(vpin)\nprint pin_a\n.endc\n.end\n")


def read_operating_point(folder: Path, output: str) -> Solved:
    printed = figures(output)
    missing = [name for name in OUTPUTS if f"{name}_a" not in printed]
    if missing:
        raise BenchError(f"the operating point printed no current for {', '.join(missing)}")
    if "pin_a" not in printed:
        raise BenchError("the operating point printed no supply pin current")
    return Solved(read_nodes(folder / "operating.ic"), {name: printed[f"{name}_a"] for name in OUTPUTS},
                  printed["pin_a"], output)


def operating_point(setup: Setup, name: str, supply: float, state: dict[str, float], control: str = "",
                    temp: float | None = None, netlist: Path | None = None, cell: str = CELL,
                    held: dict[str, float] | None = None) -> Solved:
    """Node voltages and currents of an operating point that starts from state as .nodeset."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nodeset.spice").write_text(nodeset(state))
    deck = operating_point_deck(setup, supply, control, temp, netlist, cell, held)
    return read_operating_point(folder, run_deck(deck, folder))


def settled_point(setup: Setup, what: str, names: tuple[str, str] = ("settle", "op"), temp: float | None = None,
                  held: dict[str, float] | None = None, settled_supply: float | None = None) \
        -> tuple[Transient, Solved, Difference]:
    """A start-up transient, and the operating point from its state held to it and to the live-state checks.

    The supply ceiling of the checks is twice settled_supply, or twice the point's own supply current.
    """
    settled = run_transient(setup, names[0], (setup.vdd,), temp=temp, held=held)
    stair_currents(settled)
    solved = operating_point(setup, names[1], setup.vdd, settled.nodes, temp=temp, held=held)
    difference = compare(solved.nodes, solved.currents, settled, what)
    try:
        check_live(solved.nodes, solved.pin, settled_supply or solved.pin, solved.log)
    except StateMismatch as error:
        raise BenchError(f"{what}: {error}") from error
    return settled, solved, difference


# BENCHES
def dc_currents(setup: Setup) -> tuple[dict[str, float], Difference]:
    """Each output at the operating point, and its largest difference from a settled start-up at the same point."""
    _, solved, difference = settled_point(setup, f"operating point at {setup.vdd:g} V")
    return solved.currents, difference


def core_current(pin: float, currents: dict[str, float]) -> float:
    """The supply pin current less the four sourced currents, in A."""
    sources = [name for name in OUTPUTS if name.startswith("isrc")]
    values = [pin] + [currents.get(name, math.nan) for name in sources]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise BenchError(f"the supply pin and the sources read {values!r}, not four currents and a supply")
    core = pin - sum(currents[name] for name in sources)
    if not core > 0.0:
        raise BenchError(f"the supply pin carries {pin * 1e6:.4g} uA, no more than the sources "
                         f"({sum(currents[name] for name in sources) * 1e6:.4g} uA)")
    return core


def supply_figure(setup: Setup) -> tuple[float, Solved]:
    """Core current of the block at the settled operating point, held to the settled state and the live checks."""
    _, solved, _ = settled_point(setup, f"operating point at {setup.vdd:g} V")
    return core_current(solved.pin, solved.currents), solved


def line_figure(supplies, current, first: float, top: float = TOP, nominal: float = NOMINAL) -> float:
    """(max - min) / I(1.8 V) / (top - first) in %/V of one output over a sweep from first to top."""
    supplies = np.asarray(supplies, dtype=float)
    current = np.asarray(current, dtype=float)
    if supplies.ndim != 1 or supplies.shape != current.shape or len(supplies) < 2:
        raise BenchError("a sweep needs at least two supplies, each with one current")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(current))):
        raise BenchError("the sweep holds a value that is not finite")
    if np.any(np.diff(supplies) <= 0):
        raise BenchError("the supplies of the sweep do not rise")
    if abs(supplies[0] - first) > 1e-6 or abs(supplies[-1] - top) > 1e-6:
        raise BenchError(f"the sweep runs from {supplies[0]:g} to {supplies[-1]:g} V, not {first:g} to {top:g} V")
    if np.max(np.diff(supplies)) > STAIR + 1e-6:
        raise BenchError(f"the sweep steps by up to {np.max(np.diff(supplies)) * 1e3:.0f} mV, "
                         f"more than {STAIR * 1e3:g} mV")
    middle = float(np.interp(nominal, supplies, current))
    if not middle > 0.0:
        raise BenchError(f"the output carries {middle:g} A at {nominal:g} V, not a current out of the block")
    return float((current.max() - current.min()) / middle / (top - first) * 100)


def sweep_figures(transient: Transient, high: Transient, first: float) -> dict[str, float]:
    currents = stair_currents(transient)
    compare(transient.nodes, transient.final, high, f"the sweep from {first:g} V at {TOP:g} V")
    return {name: line_figure(transient.supplies, currents[name], first) for name in OUTPUTS}


def line_figures(setup: Setup) -> tuple[dict[str, float], dict[str, float] | None, str]:
    """Figures of the 1.2 V and the 1.0 V sweep, each a start-up at its first supply followed by held steps.

    A fault in the 1.0 V sweep leaves its figures out and is returned as a message, so that the stretch row fails
    without voiding the binding one.
    """
    high = run_transient(setup, "settle_top", (TOP,))
    stair_currents(high)
    binding = sweep_figures(run_transient(setup, "sweep_1v2", staircase(BINDING[1])), high, BINDING[1])
    low = run_transient(setup, "sweep_1v0", staircase(STRETCH[1]))
    try:
        return binding, sweep_figures(low, high, STRETCH[1]), ""
    except BenchError as error:
        return binding, None, str(error)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rusticbias.analysis.benches")
    parser.add_argument("bench", choices=("dc", "line", "supply", "tempco", "tempco_card", "crosscheck", "compliance",
                                                "mismatch", "psrr"))
    arguments = parser.parse_args(argv)
    single = []
    try:
        setup = setup_from()
        if arguments.bench in ("tempco", "tempco_card"):
            from .tempco import describe, tempco_figures
            drift, points = tempco_figures(setup, card=arguments.bench == "tempco_card")
            for line in describe(points):
                print(f"{arguments.bench}: {line}", file=sys.stderr)
            rows = [("deviation_pct", {name: value for name, (value, _) in drift.items()}, 1.0)]
        elif arguments.bench == "compliance":
            from .compliance import compliance_figures, sweeps
            points, restarted = sweeps(setup)
            for line in restarted:
                print(f"compliance: started up again: {line}", file=sys.stderr)
            found = compliance_figures(points)
            for name, (value, voltage) in found.items():
                print(f"compliance: {name} {value:.4g} % at {voltage:g} V", file=sys.stderr)
            rows = [("deviation_pct", {name: value for name, (value, _) in found.items()}, 1.0)]
        elif arguments.bench == "mismatch":
            from .samples import ring_pairs, solve_sample, worst_pair
            solved, method = solve_sample(setup)
            print(f"mismatch: solved from the {method}", file=sys.stderr)
            pairs = ring_pairs(solved.currents)
            for label, value in pairs.items():
                print(f"mismatch: pair {label} {value:.6g} %", file=sys.stderr)
            label, value = worst_pair(pairs)
            rows = []
            single = [("pair_pct", value)]
            print(f"mismatch: largest pair {label}", file=sys.stderr)
        elif arguments.bench == "psrr":
            from .psrr import psrr_figures
            rows = [("psrr_db", psrr_figures(setup), 1.0)]
        elif arguments.bench == "crosscheck":
            from .crosscheck import crosscheck_figures
            rows = [("difference_pct", crosscheck_figures(setup), 1.0)]
        elif arguments.bench == "supply":
            core, solved = supply_figure(setup)
            print(f"supply: pin {solved.pin * 1e6:.4f} uA, sources "
                  f"{sum(solved.currents[name] for name in OUTPUTS if name.startswith('isrc')) * 1e6:.4f} uA",
                  file=sys.stderr)
            rows = []
            single = [("core_ua", core * 1e6)]
        elif arguments.bench == "dc":
            currents, worst = dc_currents(setup)
            print(f"dc: the operating point differs from the settled start-up by {worst.relative * 100:.2g} % "
                  f"at most ({worst.name})", file=sys.stderr)
            rows = [("iout_ua", currents, 1e6)]
        else:
            binding, stretch, problem = line_figures(setup)
            rows = [(BINDING[0], binding, 1.0)]
            if stretch is None:
                print(f"line: {STRETCH[0]} not measured: {problem}", file=sys.stderr)
            else:
                rows.append((STRETCH[0], stretch, 1.0))
    except (BenchError, CardError, SimulationError, StudyError, WaveError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 2
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{arguments.bench}: ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)
    for figure, values, scale in rows:
        for name in OUTPUTS:
            print(f"* {name}")
            print(f"{figure} = {values[name] * scale:.6g}")
    for figure, value in single:
        print(f"{figure} = {value:.6g}")

    return 0


if __name__ == "__main__":
    sys.exit(main())
