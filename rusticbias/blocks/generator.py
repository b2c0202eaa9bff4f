from dataclasses import dataclass, field, fields

from ..cell import Cell, CellError
from .reference import CurrentReference
from .tile import DistributionTile, SINKS, SOURCES
from .wiring import UndrawnBlock, check_members

PORTS = ("vdd", "vss") + SINKS + SOURCES
LINES = ("vdd", "vss", "pg", "mcg", "pcb")


@dataclass(frozen=True, kw_only=True)
class BiasGenerator(UndrawnBlock):
    """The current reference and its distribution tile, joined by the lines pg, mcg and pcb."""

    name: str = "bias_generator"
    reference: CurrentReference = field(default_factory=CurrentReference)
    tile: DistributionTile = field(default_factory=DistributionTile)

    def check(self) -> None:
        kind = type(self).__name__
        check_members(self, reference=CurrentReference, tile=DistributionTile)
        if self.reference.name == self.tile.name:
            raise CellError(kind, "tile.name", self.tile.name, "a name other than the reference's")

        # The tile's copies mirror the reference's line devices, so both must read one set of sizes.
        ours, theirs = self.reference.sizes, self.tile.sizes
        differing = [item.name for item in fields(ours) if getattr(ours, item.name) != getattr(theirs, item.name)]
        if differing:
            raise CellError(kind, "tile.sizes", ", ".join(differing),
                            "the reference's sizes, because the tile's copies must match the reference's lines")

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def children(self) -> list[Cell]:
        return [self.reference, self.tile]

    def instances(self) -> list[str]:
        return [f"Xreference {' '.join(self.reference.ports)} {self.reference.name}",
                f"Xtile {' '.join(self.tile.ports)} {self.tile.name}"]
