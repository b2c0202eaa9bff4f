import math
import re
from dataclasses import dataclass

from ..spice import run_deck
from .benches import HELD, BenchError, Setup, includes, load, settled_point
from .post import OUTPUTS
from .states import STATE_LIMIT, StateMismatch, check_live, probe_name
from .studies import nodeset
from .waves import read_wrdata

LOW, HIGH = 0.3, 0.9  # V at the output pin
STEP = 0.05           # V between sweep points
MARK = "sweep "       # echoed ahead of each sweep, so that the log can be split by sweep


@dataclass(frozen=True)
class Sweep:
    """One output's pin swept away from 0.6 V towards one end of the range."""

    output: str
    end: float  # V at the pin where the sweep stops

    @property
    def name(self) -> str:
        return f"{self.output}_{'high' if self.end > HELD else 'low'}"

    def holder(self, vdd: float) -> tuple[float, float, float]:
        """Start, stop and step of the output's holding source, which for a source is vdd less the pin."""
        if self.output.startswith("isnk"):
            return HELD, self.end, STEP if self.end > HELD else -STEP
        return vdd - HELD, vdd - self.end, -STEP if self.end > HELD else STEP

    def pin(self, holder: float, vdd: float) -> float:
        return holder if self.output.startswith("isnk") else vdd - holder


SWEEPS = tuple(Sweep(output, end) for output in OUTPUTS for end in (HIGH, LOW))


# FIGURE
def compliance_figures(points: dict[str, dict[float, float]], reference: float = HELD, span=(LOW, HIGH)) \
        -> dict[str, tuple[float, float]]:
    """Each output's largest |I(V) - I(0.6 V)| / I(0.6 V) in percent, with the pin voltage where it falls.

    points maps each output to its current at each pin voltage. Every output must hold 0.6 V and reach both
    ends of the span, and every current must be positive and finite.
    """
    found = {}
    for name in OUTPUTS:
        if name not in points:
            raise BenchError(f"no sweep of {name}")
        values = points[name]
        for voltage, current in values.items():
            if not (isinstance(current, (int, float)) and not isinstance(current, bool) and math.isfinite(current)
                    and current > 0):
                raise BenchError(f"{name} at {voltage:g} V reads {current!r}, not a current out of the block")
        base = next((current for voltage, current in values.items() if abs(voltage - reference) < 1e-6), None)
        if base is None:
            raise BenchError(f"the sweep of {name} has no point at {reference:g} V")
        voltages = sorted(values)
        if voltages[0] > span[0] + 1e-6 or voltages[-1] < span[1] - 1e-6:
            raise BenchError(f"the sweep of {name} runs from {voltages[0]:g} to {voltages[-1]:g} V, "
                             f"not over {span[0]:g} to {span[1]:g} V")
        worst = max(voltages, key=lambda voltage: abs(values[voltage] - base))
        found[name] = (abs(values[worst] - base) / base * 100, worst)
    return found


# SWEEP RUN
def sweep_deck(setup: Setup, probes: tuple[str, str]) -> str:
    """One run: every output swept from 0.6 V to each end of the range in turn, the others held."""
    vectors = " ".join(f"i(v{name[1:]})" for name in OUTPUTS) + f" i(vpin) v({probes[0]}) v({probes[1]})"
    control = []
    for sweep in SWEEPS:
        start, stop, step = sweep.holder(setup.vdd)
        control += [f"echo {MARK}{sweep.name}", f"dc v{sweep.output[1:]} {start:.6g} {stop:.6g} {step:.6g}",
                    f"wrdata {sweep.name}.dat {vectors}"]
    return ("* bias generator, each output swept from 0.6 V from the settled state\n"
            + includes(setup) + ".include nodeset.spice\n"
            + f"Vdd vdd 0 {setup.vdd:g}\n" + load()
            + ".option reltol=1e-4\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def split_log(log: str) -> dict[str, str]:
    """The part of the run's log that belongs to each sweep."""
    parts = re.split(rf"^{MARK}(\S+)\s*$", log, flags=re.MULTILINE)
    found = dict(zip(parts[1::2], parts[2::2]))
    missing = [sweep.name for sweep in SWEEPS if sweep.name not in found]
    if missing:
        raise BenchError(f"the run's log shows no sweep {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class SweepPoint:
    pin: float
    currents: dict[str, float]
    supply: float
    nodes: dict[str, float]  # F and E


def read_sweep(folder, sweep: Sweep, vdd: float, probes: tuple[str, str]) -> list[SweepPoint]:
    names = [f"i(v{name[1:]})" for name in OUTPUTS] + ["i(vpin)", f"v({probes[0]})", f"v({probes[1]})"]
    start, stop, step = sweep.holder(vdd)
    data = read_wrdata(folder / f"{sweep.name}.dat", names=names, complex_values=False, rising=step > 0)
    points = []
    for index, holder in enumerate(data.scale):
        currents = {name: -float(data[f"i(v{name[1:]})"][index]) for name in OUTPUTS}
        nodes = {probe: float(data[f"v({probe})"][index]) for probe in probes}
        points.append(SweepPoint(round(sweep.pin(float(holder), vdd), 6), currents, float(data["i(vpin)"][index]),
                                 nodes))
    expected = int(round((stop - start) / step)) + 1
    if len(points) != expected:
        raise BenchError(f"the sweep {sweep.name} holds {len(points)} points, not {expected}")
    return points


# SOLVES
def restart(setup: Setup, sweep: Sweep, pin: float, settled_supply: float) -> dict[str, float]:
    """The block with one output held at pin, from a start-up of its own, held to the live-state checks."""
    holder = pin if sweep.output.startswith("isnk") else setup.vdd - pin
    tag = f"{sweep.output}_{pin * 1000:.0f}mV"
    _, solved, _ = settled_point(setup, f"{sweep.output} at {pin:g} V, solved from its own start-up",
                                 (f"settle_{tag}", f"op_{tag}"), held={sweep.output: holder},
                                 settled_supply=settled_supply)
    return solved.currents


def sweeps(setup: Setup) -> tuple[dict[str, dict[float, float]], list[str]]:
    """Every output's current at every pin voltage, and a line for each point that had to start up again."""
    settled, room, _ = settled_point(setup, f"operating point at {setup.vdd:g} V")

    probes = (probe_name(settled.nodes, "f"), probe_name(settled.nodes, "e"))
    folder = setup.folder / "sweeps"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nodeset.spice").write_text(nodeset(settled.nodes))
    logs = split_log(run_deck(sweep_deck(setup, probes), folder))

    points = {name: {} for name in OUTPUTS}
    restarted = []
    for sweep in SWEEPS:
        found = read_sweep(folder, sweep, setup.vdd, probes)

        # The first point of every sweep is the settled state itself.
        first = found[0]
        for name in OUTPUTS:
            reference = settled.final[name]
            if abs(first.currents[name] - reference) > STATE_LIMIT * abs(reference):
                raise BenchError(f"the sweep {sweep.name} starts with {name} at {first.currents[name]:.6g} A, "
                                 f"not the settled {reference:.6g} A")

        for point in found:
            try:
                check_live(point.nodes, point.supply, room.pin, logs[sweep.name])
                current = point.currents[sweep.output]
            except StateMismatch as error:
                restarted.append(f"{sweep.output} at {point.pin:g} V ({error})")
                current = restart(setup, sweep, point.pin, room.pin)[sweep.output]
            points[sweep.output][point.pin] = current
    return points, restarted

