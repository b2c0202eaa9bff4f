from ..cell import Cell, CellError
from ..geometry import Layout


class UndrawnBlock(Cell):
    """A block that has a SPICE view and no layout yet, so that it refuses its GDS and LEF views."""

    def draw(self) -> Layout:
        kind = type(self).__name__
        raise CellError(kind, "layout", "not drawn",
                        f"a drawn layout for the GDS and LEF views, and {kind} has only its SPICE view so far")


class WiredBlock(UndrawnBlock):
    """A block whose SPICE view instances its cells by role, as connections() lists them."""

    def connections(self) -> list[tuple[str, str, tuple[str, ...]]]:
        """(instance, cell role, nets in the order of the cell's ports)."""
        raise NotImplementedError

    def children(self) -> list[Cell]:
        return list(self.cells.values())

    def instances(self) -> list[str]:
        lines = []
        for instance, role, nets in self.connections():
            cell = self.cells[role]
            if len(nets) != len(cell.ports):
                raise ValueError(f"{instance}: {len(nets)} nets for the {len(cell.ports)} ports of {cell.name}")
            lines.append(f"X{instance} {' '.join(nets)} {cell.name}")
        return lines
