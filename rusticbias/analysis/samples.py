import argparse
import fcntl
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .benches import BenchError, Setup, Solved, operating_point, settled_point
from .post import OUTPUTS
from .states import StateMismatch, check_live

SINKS = tuple(name for name in OUTPUTS if name.startswith("isnk"))
SOURCES = tuple(name for name in OUTPUTS if name.startswith("isrc"))
SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.MULTILINE | re.IGNORECASE)
STATES = "nominal_states"  # beside the sample folders, shared by every sample of one bench run


# PAIRS
def ring_pairs(currents: dict[str, float]) -> dict[str, float]:
    """(I_k - I_k+1) / mean in percent for the sinks and the sources, each taken in a ring of four."""
    found = {}
    for group in (SINKS, SOURCES):
        values = []
        for name in group:
            value = currents.get(name)
            if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    and value > 0):
                raise BenchError(f"{name} reads {value!r}, not a current out of the block")
            values.append(value)
        mean = sum(values) / len(values)
        for index, name in enumerate(group):
            following = group[(index + 1) % len(group)]
            found[f"{name}-{following}"] = (values[index] - values[(index + 1) % len(group)]) / mean * 100
    return found


def worst_pair(pairs: dict[str, float]) -> tuple[str, float]:
    """The ring pair of largest magnitude, as (label, |value|).

    signoff takes one value a sample for a 3-sigma row, so the bench prints this one. Its mean plus three sigma
    comes close to three sigma of the worse group's pooled pairs, but can read below the worst single pair, which
    pair_sigmas holds to the row from the pairs that each sample logs.
    """
    if not pairs:
        raise BenchError("no ring pairs to judge")
    for label, value in pairs.items():
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
            raise BenchError(f"pair {label} reads {value!r}")
    label = max(pairs, key=lambda name: abs(pairs[name]))
    return label, abs(pairs[label])


# NOMINAL STATE
def nominal_header(text: str) -> str:
    """The sample's corner header with the mismatch switched off."""
    if not SWITCH.search(text):
        raise BenchError("the header does not switch mismatch on (.param MC_MM_SWITCH=1), so it is no sample")
    return SWITCH.sub(".param MC_MM_SWITCH=0", text)


def state_key(header: str, netlist: str, vdd: float) -> str:
    """Samples of one corner, temperature and supply share a key; the header's comments and seed are left out."""
    lines = [line for line in header.splitlines()
             if line.strip() and not line.startswith("*") and not line.lower().startswith(".option seed")]
    text = "\n".join(lines) + f"\n{vdd:.6g}\n" + netlist
    return hashlib.sha256(text.encode()).hexdigest()[:16]


@dataclass(frozen=True)
class Nominal:
    nodes: dict[str, float]
    currents: dict[str, float]
    pin: float


def settle_nominal(setup: Setup, folder: Path, header: str) -> Nominal:
    """A settled start-up of the block without mismatch, and its operating point held to the live-state checks."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header)
    _, solved, _ = settled_point(Setup(folder, path, setup.netlist, setup.vdd), "nominal operating point")
    return Nominal(solved.nodes, solved.currents, solved.pin)


def nominal_state(setup: Setup) -> Nominal:
    """The nominal settled state of this corner, temperature and supply, solved once for all its samples.

    The first sample to arrive starts the nominal block up under a lock and leaves its state beside the sample
    folders; the others wait for the lock and read it. signoff empties its build folder at every run, so no
    state outlives the run that made it.
    """
    header = nominal_header(setup.header.read_text())
    key = state_key(header, setup.netlist.read_text(), setup.vdd)
    shared = setup.folder.parent / STATES
    shared.mkdir(parents=True, exist_ok=True)
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        state = shared / f"{key}.json"
        if not state.is_file():
            nominal = settle_nominal(setup, shared / key, header)
            partial = shared / f"{key}.json.part"
            partial.write_text(json.dumps({"nodes": nominal.nodes, "currents": nominal.currents, "pin": nominal.pin}))
            partial.rename(state)
        try:
            found = json.loads(state.read_text())
            return Nominal(dict(found["nodes"]), dict(found["currents"]), float(found["pin"]))
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"the nominal state {state} cannot be read: {error}") from error


# SAMPLE
def solve_sample(setup: Setup) -> tuple[Solved, str]:
    """The sample's operating point from the nominal state, or from a start-up of its own where that fails."""
    nominal = nominal_state(setup)
    solved = operating_point(setup, "sample", setup.vdd, nominal.nodes)
    try:
        check_live(solved.nodes, solved.pin, nominal.pin, solved.log)
        return solved, "nominal state"
    except StateMismatch as error:
        reason = str(error)

    _, solved, _ = settled_point(setup, "the sample, solved from its own start-up", ("settle", "sample_settled"),
                                 settled_supply=nominal.pin)
    return solved, f"its own start-up ({reason})"


# EACH PAIR'S THREE SIGMA
PAIR_LINE = re.compile(r"^mismatch: pair (\S+) (\S+) %$", re.MULTILINE)
SAMPLE_FOLDER = re.compile(r"^(.*)_sample_(\d+)$")
PAIRS = tuple(f"{group[index]}-{group[(index + 1) % len(group)]}" for group in (SINKS, SOURCES)
              for index in range(len(group)))


def read_pairs(log: str, where: str) -> dict[str, float]:
    found = {}
    for label, text in PAIR_LINE.findall(log):
        try:
            found[label] = float(text)
        except ValueError:
            raise BenchError(f"{where}: pair {label} reads {text!r}") from None
    missing = [label for label in PAIRS if label not in found]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing)}")
    return found


def pair_sigmas(runs: Path, samples: int) -> dict[str, dict[str, float]]:
    """Three sigma of each ring pair over the samples of each point, from the pairs that each sample logged.

    signoff judges the largest pair of each sample; this reads every pair, so that each pair is held to the row.
    """
    points: dict[str, list[dict[str, float]]] = {}
    for folder in sorted(Path(runs).iterdir()) if Path(runs).is_dir() else []:
        match = SAMPLE_FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "command.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        points.setdefault(match.group(1), []).append(read_pairs(log.read_text(), str(log)))
    if not points:
        raise BenchError(f"{runs} holds no sample folders")
    found = {}
    for point, logged in points.items():
        if len(logged) != samples:
            raise BenchError(f"{point}: {len(logged)} samples, not {samples}")
        found[point] = {}
        for label in PAIRS:
            values = [sample[label] for sample in logged]
            mean = sum(values) / len(values)
            found[point][label] = 3 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rusticbias.analysis.samples")
    parser.add_argument("runs", type=Path, help="the mismatch bench's folder of sample runs")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--limit", type=float, default=4.0, help="% of three sigma for every pair")
    arguments = parser.parse_args(argv)
    try:
        found = pair_sigmas(arguments.runs, arguments.samples)
    except BenchError as error:
        print(f"pair check FAIL: {error}")
        return 1
    failed = False
    for point, sigmas in found.items():
        label = max(sigmas, key=sigmas.get)
        verdict = "pass" if sigmas[label] <= arguments.limit else "FAIL"
        failed |= verdict == "FAIL"
        print(f"{verdict} {point}: worst pair {label} {sigmas[label]:.3f} % (3 sigma, limit {arguments.limit:g} %)")
    print("pair check FAIL" if failed else "pair check pass")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
