from .cell import Cell
from .primitives import Nfet, Pfet


def signoff_cells() -> list[Cell]:
    """Every cell that the sign-off configuration lists, in its order."""
    return [
        Nfet(name="nfet_min", w=0.42, l=0.15),
        Pfet(name="pfet_min", w=0.42, l=0.15),
        Nfet(name="nfet_4f_l1", w=2.0, l=1.0, fingers=4),
        Pfet(name="pfet_4f_l0p5", w=2.0, l=0.5, fingers=4),
    ]
