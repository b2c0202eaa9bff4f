import cmath
import math
from numbers import Number, Real
from pathlib import Path

from ..spice import run_deck
from .benches import (CELL, BenchError, Setup, Solved, compare, includes, load, read_operating_point, run_transient,
                      stair_currents, temperature_line)
from .post import OUTPUTS
from .states import StateMismatch, check_live
from .studies import nodeset
from .waves import read_wrdata

FREQUENCY = 1e6  # Hz
RIPPLE_FILE = "ripple.dat"


# FIGURE
def psrr_db(ac: dict[str, complex], dc: dict[str, float]) -> dict[str, float]:
    """-20 log10(|i_ac| / I_dc) of each output, i_ac being its current for 1 V of supply ripple.

    A missing output, a DC current that is not a positive finite number and an AC current that is not finite or
    is exactly zero all fail, so that a lost reading never passes as infinite rejection.
    """
    found = {}
    for name in OUTPUTS:
        if name not in dc:
            raise BenchError(f"the operating point gives no current for {name}")
        if name not in ac:
            raise BenchError(f"the ac run gives no current for {name}")
        steady, ripple = dc[name], ac[name]
        if isinstance(steady, bool) or not isinstance(steady, Real) or not (math.isfinite(steady) and steady > 0):
            raise BenchError(f"{name} carries {steady!r} A at the operating point, not a current out of the block")
        if isinstance(ripple, bool) or not isinstance(ripple, Number) or not cmath.isfinite(ripple):
            raise BenchError(f"{name} ripples by {ripple!r} A, not a finite current")
        ratio = abs(ripple) / steady
        if not ratio > 0.0:
            raise BenchError(f"{name} shows no ripple at all, which would read as infinite rejection")
        found[name] = -20.0 * math.log10(ratio)
    return found


# RUN
def psrr_deck(setup: Setup, supply: float, frequency: float = FREQUENCY, temp: float | None = None,
              netlist: Path | None = None, cell: str = CELL) -> str:
    """An operating point from nodeset.spice, then one ac point with 1 V of ripple on vdd."""
    lets = "".join(f"let {name}_a = -i(v{name[1:]})\nprint {name}_a\n" for name in OUTPUTS)
    ripples = "".join(f"let {name}_ac = -i(v{name[1:]})\n" for name in OUTPUTS)
    vectors = " ".join(f"{name}_ac" for name in OUTPUTS)
    return ("* bias generator, supply ripple at one frequency from a settled start-up\n"
            + includes(setup, netlist) + ".include nodeset.spice\n"
            + f"Vdd vdd 0 DC {supply:g} AC 1\n" + load(cell)
            + ".option reltol=1e-4\n"
            + f".control\n{temperature_line(temp)}op\nwrnodev operating.ic\n{lets}"
            + "let pin_a = i(vpin)\nprint pin_a\n"
            + f"ac lin 1 {frequency:.9g} {frequency:.9g}\n{ripples}set wr_vecnames\nwrdata {RIPPLE_FILE} {vectors}\n"
            + ".endc\n.end\n")


def read_ripple(path: Path, frequency: float) -> dict[str, complex]:
    waves = read_wrdata(path, names=[f"{name}_ac" for name in OUTPUTS], complex_values=True)
    if len(waves.scale) != 1 or not math.isclose(waves.scale[0], frequency, rel_tol=1e-6):
        raise BenchError(f"{path} holds the frequencies {', '.join(f'{value:g}' for value in waves.scale)} Hz, "
                         f"not {frequency:g} Hz alone")
    return {name: complex(waves[f"{name}_ac"][0]) for name in OUTPUTS}


def ripple_run(setup: Setup, name: str, supply: float, state: dict[str, float], frequency: float = FREQUENCY,
               temp: float | None = None) -> tuple[Solved, dict[str, complex]]:
    """The operating point and the ac output currents of one run that starts from state as .nodeset."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nodeset.spice").write_text(nodeset(state))
    output = run_deck(psrr_deck(setup, supply, frequency, temp), folder)
    return read_operating_point(folder, output), read_ripple(folder / RIPPLE_FILE, frequency)


def psrr_figures(setup: Setup, frequency: float = FREQUENCY) -> dict[str, float]:
    """Each output's rejection in dB at the frequency, from a settled start-up at the row's supply.

    ngspice solves the operating point again before the ac point, from the same nodeset. Both solves print into
    the log that the live-state checks read, so a fallback in either fails the run.
    """
    settled = run_transient(setup, "settle", (setup.vdd,))
    stair_currents(settled)
    solved, ripple = ripple_run(setup, "psrr", setup.vdd, settled.nodes, frequency)
    what = f"operating point of the ripple run at {setup.vdd:g} V"
    compare(solved.nodes, solved.currents, settled, what)
    try:
        check_live(solved.nodes, solved.pin, solved.pin, solved.log)
    except StateMismatch as error:
        raise BenchError(f"{what}: {error}") from error
    return psrr_db(ripple, solved.currents)
