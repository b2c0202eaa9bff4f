from dataclasses import dataclass

from ..spice import model_library

PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}  # passives follow the devices, as in the specification
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float = 1.8
    passive: str | None = None  # res and cap corner where it crosses the devices' own

    def __post_init__(self):
        if self.process not in PASSIVES:
            raise ValueError(f"unknown process corner {self.process!r}; one of {', '.join(PASSIVES)}")
        if self.passive is not None and self.passive not in RESCAP:
            raise ValueError(f"unknown passive corner {self.passive!r}; one of {', '.join(RESCAP)}")

    @property
    def passives(self) -> str:
        return self.passive or PASSIVES[self.process]

    @property
    def label(self) -> str:
        crossed = f" res/cap {self.passive}" if self.passive else ""
        return f"{self.process}{crossed} {self.temp:g} C {self.vdd:g} V"


def header(corner: Corner) -> str:
    """Model and corner lines as the sign-off writes them for one run."""
    root = model_library().parent
    passive = corner.passives
    rescap = f"res_{RESCAP[passive]}__cap_{RESCAP[passive]}"
    lines = [f"* {corner.label}"]
    lines += [f".param {name}={value}" for name, value in
              [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1)]]
    includes = [f"continuous/parameters_fet_{corner.process}.spice",
                f"continuous/parameters_res_{passive}.spice",
                f"continuous/parameters_cap_{passive}.spice"]
    includes += [f"continuous/models_{part}.spice"
                 for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {root / path}" for path in includes]
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
