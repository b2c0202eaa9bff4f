import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice import figures
from .waves import NEVER, WaveError, read_wrdata, recovery_time, rise_time, ripple_pct

OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1", "isrc2", "isrc3")
NEVER_US = 1e9      # printed for an output that never settles, so that the row fails rather than the run
DEAD = 1e-9         # A; an output under this at the end of the window never came up
SUPPLY_BAND = 1e-3  # V; the supply is at its level within this
CYCLES = 5          # supply falls of the power-cycle deck
SETTLED = 0.9       # share of the held value that an output must keep after a return


class PostError(RuntimeError):
    pass


def startup_figures(folder: Path, ramp: float) -> list[tuple[str, float, float, float]]:
    """(output, settle in us, final in uA, ripple in %) of every output of a start-up run."""
    waves = read_wrdata(folder / "outputs.dat", names=list(OUTPUTS))
    found = []
    for name in OUTPUTS:
        value = np.abs(waves[name])
        final = float(value[-1])
        if final < DEAD:
            # A core that stayed off has neither a settling time nor a ripple, and both rows must fail with it.
            found.append((name, NEVER_US, final * 1e6, NEVER_US))
            continue
        settle = rise_time(waves.scale, value, ramp)
        found.append((name, NEVER_US if settle == NEVER else settle * 1e6, final * 1e6,
                      ripple_pct(waves.scale, value)))
    return found


# POWER CYCLES
@dataclass(frozen=True)
class Cycle:
    dip: float      # V, the least supply while it was down
    low: int        # index of the last sample at the dip, where the return begins
    back: int       # index of the first sample with the supply at its level again
    end: int        # index of the last sample before the supply leaves its level again, or of the run's end


def supply_cycles(time: np.ndarray, supply: np.ndarray, count: int = CYCLES) -> tuple[int, list[Cycle]]:
    """The index at which the first held stretch of the supply ends, and each fall and return after it."""
    level = float(np.max(supply))
    held = supply >= level - SUPPLY_BAND
    if held[0]:
        raise PostError("the supply is at its level from the first sample, so the block did not start discharged")
    if not held[-1]:
        raise PostError("the run ends with the supply down")
    starts = [int(index) + 1 for index in np.flatnonzero(~held[:-1] & held[1:])]
    ends = [int(index) for index in np.flatnonzero(held[:-1] & ~held[1:])] + [len(time) - 1]
    if len(starts) != count + 1:
        raise PostError(f"the supply returns {len(starts) - 1} times after its first ramp, not {count}")
    cycles = []
    for index in range(1, count + 1):
        down = supply[ends[index - 1] + 1:starts[index]]
        dip = float(np.min(down))
        low = ends[index - 1] + 1 + int(np.flatnonzero(down <= dip + SUPPLY_BAND)[-1])
        cycles.append(Cycle(dip, low, starts[index], ends[index]))
    return ends[0], cycles


def cycle_figures(folder: Path) -> list[tuple[str, float, float, float]]:
    """(output, dip in V, settle in us, value before the return in % of the held value) for each output and cycle.

    An output is held to 90 % of the value that it carried just before the first fall, which is the value of a
    start-up from a discharged block.
    """
    waves = read_wrdata(folder / "outputs.dat", names=["vdd", *OUTPUTS])
    time = waves.scale
    first, cycles = supply_cycles(time, waves["vdd"])
    found = []
    for cycle in cycles:
        for name in OUTPUTS:
            value = np.abs(waves[name])
            held = float(value[first])
            if held < DEAD:
                found.append((name, cycle.dip, NEVER_US, 0.0))
                continue
            window = slice(cycle.back, cycle.end + 1)
            settle = recovery_time(time[window], value[window], float(time[cycle.back]), SETTLED * held)
            found.append((name, cycle.dip, NEVER_US if settle == NEVER else settle * 1e6,
                          float(value[cycle.low]) / held * 100.0))
    return found


def run_log_ramp(folder: Path) -> float:
    log = folder / "run.log"
    if not log.is_file():
        raise PostError(f"{log} is missing")
    values = figures(log.read_text())
    if "ramp_s" not in values:
        raise PostError(f"{log} gives no ramp_s")
    return values["ramp_s"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rusticbias.analysis.post")
    parser.add_argument("bench", choices=("startup", "cycle"))
    parser.add_argument("--folder", type=Path, default=None)
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder or not folder.is_dir():
        print("post: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        if arguments.bench == "cycle":
            cycles = cycle_figures(folder)
        else:
            rows = startup_figures(folder, run_log_ramp(folder))
    except (PostError, WaveError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 2

    if arguments.bench == "cycle":
        for name, dip, settle, before in cycles:
            print(f"* {name} after {dip:.3g} V")
            print(f"settle_us = {settle:.4g}")
            print(f"before_pct = {before:.4g}")
        return 0
    for name, settle, final, ripple in rows:
        print(f"* {name}")
        print(f"settle_us = {settle:.4g}")
        print(f"final_ua = {final:.5g}")
        print(f"ripple_pct = {ripple:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
