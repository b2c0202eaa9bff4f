import math
import re
from dataclasses import dataclass

STATE_LIMIT = 1e-3  # 0.1 % between an operating point and the settled transient
VOLTAGE_FLOOR = 1e-3
CURRENT_FLOOR = 1e-9


class StateMismatch(RuntimeError):
    pass


@dataclass(frozen=True)
class Difference:
    name: str
    relative: float  # |state - reference| / max(|reference|, floor)
    state: float
    reference: float


def largest_difference(state: dict[str, float], reference: dict[str, float], floor: float) -> Difference:
    """The node or branch whose value differs most from the reference, relative to max(|reference|, floor).

    The reference is the settled state of the start-up transient. Both dicts must name the same nodes, so a probe
    lost from either run is an error rather than a pass.
    """
    if not floor > 0.0:
        raise ValueError(f"floor {floor!r} must be positive")
    if not reference:
        raise ValueError("no nodes to compare")
    missing = sorted(set(reference) - set(state))
    extra = sorted(set(state) - set(reference))
    if missing or extra:
        parts = []
        if missing:
            parts.append(f"missing from the operating point: {', '.join(missing)}")
        if extra:
            parts.append(f"missing from the settled transient: {', '.join(extra)}")
        raise ValueError("; ".join(parts))

    worst = None
    for name in sorted(reference):
        value, target = state[name], reference[name]
        if not (math.isfinite(value) and math.isfinite(target)):
            raise ValueError(f"{name}: value is not finite ({value!r} against {target!r})")
        relative = abs(value - target) / max(abs(target), floor)
        if worst is None or relative > worst.relative:
            worst = Difference(name, relative, value, target)
    return worst


def check_state(voltages: tuple[dict[str, float], dict[str, float]],
                currents: tuple[dict[str, float], dict[str, float]] | None = None,
                voltage_floor: float = VOLTAGE_FLOOR, current_floor: float = CURRENT_FLOOR,
                limit: float = STATE_LIMIT) -> Difference:
    """Raises StateMismatch when an operating point leaves the settled transient by more than limit.

    Each pair is (operating point, settled transient). Returns the largest difference found.
    """
    worst = largest_difference(*voltages, voltage_floor)
    if currents is not None:
        current = largest_difference(*currents, current_floor)
        if current.relative > worst.relative:
            worst = current
    if worst.relative > limit:
        raise StateMismatch(f"the operating point differs from the settled transient at {worst.name} by "
                            f"{worst.relative * 100:.4g} % ({worst.state:.6g} against {worst.reference:.6g}), "
                            f"limit {limit * 100:g} %")
    return worst


# LIVE STATE
# Every false state found had F below E by 0.62 to 0.81 V.
LOOP_LIMIT = 0.05        # V, largest |V(F) - V(E)| of a live block
SUPPLY_CEILING = 2.0     # largest supply current over the settled one
FALLBACK = re.compile(r"gmin stepping|source stepping", re.IGNORECASE)

# Node names of F and E in the schematic (xreference.f), in a flat extraction (xreference_f) and in a layout that
# labels them in its top cell (f).
PROBES = {net: (f"xdut.xreference.{net}", f"xdut.xreference_{net}", f"xdut.{net}") for net in ("f", "e")}


@dataclass(frozen=True)
class LiveState:
    loop: float    # V(F) - V(E)
    supply: float  # A into the block's vdd pin
    ceiling: float


def probe_name(nodes, net: str) -> str:
    """The name that the netlist gives F or E; exactly one of its names must be present."""
    found = [name for name in PROBES[net] if name in nodes]
    if not found:
        raise StateMismatch(f"node {net} is missing from the solved state (none of {', '.join(PROBES[net])})")
    if len(found) > 1:
        raise StateMismatch(f"node {net} is named twice in the solved state ({', '.join(found)})")
    return found[0]


def probe(nodes: dict[str, float], net: str) -> float:
    """The voltage of F or E under whichever of its names the netlist gives."""
    value = nodes[probe_name(nodes, net)]
    if not math.isfinite(value):
        raise StateMismatch(f"node {net} reads {value!r}")
    return value


def check_live(nodes: dict[str, float], supply: float, settled_supply: float, log: str) -> LiveState:
    """Raises StateMismatch unless a solved point is a live state of the block.

    The supply current must be positive and below SUPPLY_CEILING times the settled supply current, because a
    runaway of the copies also draws a positive current. A solve that fell back on gmin or source stepping has
    dropped the settled state it started from, so it is refused even where it converged.
    """
    if not (isinstance(settled_supply, (int, float)) and math.isfinite(settled_supply) and settled_supply > 0):
        raise StateMismatch(f"the settled supply current {settled_supply!r} is not a positive current")
    if not isinstance(log, str) or not log.strip():
        raise StateMismatch("the solve left no log to read")
    fallback = FALLBACK.search(log)
    if fallback:
        raise StateMismatch(f"the solve fell back on {fallback.group(0).lower()}")
    loop = probe(nodes, "f") - probe(nodes, "e")
    if not abs(loop) <= LOOP_LIMIT:
        raise StateMismatch(f"V(F) - V(E) is {loop * 1e3:.4g} mV, outside +/-{LOOP_LIMIT * 1e3:g} mV")
    ceiling = SUPPLY_CEILING * settled_supply
    if not (isinstance(supply, (int, float)) and math.isfinite(supply)):
        raise StateMismatch(f"the supply current {supply!r} is not a number")
    if not 0.0 < supply < ceiling:
        raise StateMismatch(f"the supply current is {supply * 1e6:.4g} uA, outside 0 to {ceiling * 1e6:.4g} uA "
                            f"({SUPPLY_CEILING:g} times the settled {settled_supply * 1e6:.4g} uA)")
    return LiveState(loop, supply, ceiling)
