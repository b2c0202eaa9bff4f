import math
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .geometry import Layout
from .tech import Technology, on_grid, technology

NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class CellError(ValueError):
    """A field of a cell breaks a rule of the kit or of the library."""

    def __init__(self, cell: str, field: str, value, rule: str):
        self.cell = cell
        self.field = field
        self.value = value
        self.rule = rule
        super().__init__(f"{cell}: {field} = {value!r} breaks the rule: {rule}")


# FIELD CHECKS
def check_length(cell: str, field: str, value, minimum: float, maximum: float | None = None) -> None:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise CellError(cell, field, value, "a length in um is a finite number")
    if value < minimum - 1e-9:
        raise CellError(cell, field, value, f"at least {minimum} um")
    if maximum is not None and value > maximum + 1e-9:
        raise CellError(cell, field, value, f"at most {maximum} um")
    if not on_grid(value):
        raise CellError(cell, field, value, "on the 5 nm grid")


def check_count(cell: str, field: str, value, minimum: int = 1, maximum: int | None = None) -> None:
    if not isinstance(value, int) or isinstance(value, bool):
        raise CellError(cell, field, value, "a whole number")
    if value < minimum:
        raise CellError(cell, field, value, f"at least {minimum}")
    if maximum is not None and value > maximum:
        raise CellError(cell, field, value, f"at most {maximum}")


def check_net(cell: str, field: str, value) -> None:
    if not isinstance(value, str) or not NET_NAME.match(value):
        raise CellError(cell, field, value, "a named net (a letter or _ then letters, digits or _)")


COUNT_WORDS = {2: "two", 3: "three", 4: "four"}


def check_terminals(cell: str, owner, fields: tuple[str, ...], tied: tuple[str, str] | None = None) -> None:
    """Each terminal field names a net, and no two terminals of a primitive share one but the tied pair."""
    for field in fields:
        check_net(cell, field, getattr(owner, field))
    nets = [getattr(owner, field) for field in fields]
    if tied is not None and getattr(owner, tied[0]) == getattr(owner, tied[1]):
        nets.remove(getattr(owner, tied[1]))
    if len({net.lower() for net in nets}) != len(nets):
        count = COUNT_WORDS.get(len(fields), str(len(fields)))
        allowed = f" ({tied[1]} may share the {tied[0]}'s net)" if tied else ""
        raise CellError(cell, "nets", tuple(getattr(owner, field) for field in fields),
                        f"the {count} terminals of a primitive are distinct nets{allowed}; tie others in a composite")


def check_choice(cell: str, field: str, value, allowed) -> None:
    if value not in allowed:
        names = ", ".join(str(item) for item in allowed)
        raise CellError(cell, field, value, f"one of {names}")


@dataclass(frozen=True, kw_only=True)
class Cell:
    name: str
    kit: str = "sky130"

    def __post_init__(self):
        check_net(type(self).__name__, "name", self.name)
        technology(self.kit)
        self.check()

    def check(self) -> None:
        pass

    @property
    def tech(self) -> Technology:
        return technology(self.kit)

    # VIEWS
    @property
    def ports(self) -> tuple[str, ...]:
        raise NotImplementedError

    def instances(self) -> list[str]:
        """SPICE instance lines of the subcircuit body."""
        raise NotImplementedError

    def children(self) -> list["Cell"]:
        """Own cells instanced by this one, whose subcircuits go with it."""
        return []

    def draw(self) -> Layout:
        raise NotImplementedError

    @cached_property
    def layout(self) -> Layout:
        return self.draw().normalised()

    def spice(self) -> str:
        from .views import spice_text
        return spice_text(self)

    def lef(self) -> str:
        from .views import lef_text
        return lef_text(self)

    def write_gds(self, path: Path) -> None:
        import gdstk
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.layout.to_gdstk(self.name))
        library.write_gds(str(path))
