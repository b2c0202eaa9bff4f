from collections.abc import Callable

from ..cell import Cell, CellError
from ..geometry import Layout


def check_members(cell: Cell, **expected: type) -> None:
    """Refuses a field that does not hold a block of the expected class."""
    kind = type(cell).__name__
    for name, block in expected.items():
        if not isinstance(getattr(cell, name), block):
            raise CellError(kind, name, getattr(cell, name), f"a {block.__name__}")


def build_cells(owner: Cell, makers: dict[str, Callable[[], Cell]], size_name: Callable[[str, str], str]
                ) -> dict[str, Cell]:
    """Builds each role's cell, and names the block's size behind a refused one."""
    cells = {}
    for role, make in makers.items():
        try:
            cells[role] = make()
        except CellError as error:
            raise CellError(type(owner).__name__, size_name(role, error.field), error.value,
                            f"{error.rule} ({error.cell} {error.field} of the {role} device)") from error
    return cells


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
