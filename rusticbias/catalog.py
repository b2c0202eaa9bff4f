from .cell import Cell
from .primitives import MimCapacitor, Nfet, Pfet, VerticalPnp


def signoff_cells() -> list[Cell]:
    """Every cell that the sign-off configuration lists, in its order."""
    return [
        Nfet(name="nfet_min", w=0.42, l=0.15),
        Pfet(name="pfet_min", w=0.42, l=0.15),
        Nfet(name="nfet_4f_l1", w=2.0, l=1.0, fingers=4),
        Pfet(name="pfet_4f_l0p5", w=2.0, l=0.5, fingers=4),
        MimCapacitor(name="mim_min", w=2.0, l=2.0),
        MimCapacitor(name="mim_large", w=30.0, l=24.0),
        MimCapacitor(name="mim_pair", w=23.0, l=23.0, units=2),
        VerticalPnp(name="pnp_w0p68", size="W0p68L0p68"),
        VerticalPnp(name="pnp_w3p40", size="W3p40L3p40"),
    ]
