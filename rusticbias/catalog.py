from .cell import Cell
from .primitives import HighPolyResistor, Nfet, Pfet, XhighPolyResistor


def signoff_cells() -> list[Cell]:
    """Every cell that the sign-off configuration lists, in its order."""
    return [
        Nfet(name="nfet_min", w=0.42, l=0.15),
        Pfet(name="pfet_min", w=0.42, l=0.15),
        Nfet(name="nfet_4f_l1", w=2.0, l=1.0, fingers=4),
        Pfet(name="pfet_4f_l0p5", w=2.0, l=0.5, fingers=4),
        XhighPolyResistor(name="xhigh_min", w=0.35, l=0.51),
        XhighPolyResistor(name="xhigh_4s_l20", w=0.35, l=20.0, segments=4),
        XhighPolyResistor(name="xhigh_w5p73_2s", w=5.73, l=1.0, segments=2),
        HighPolyResistor(name="high_min", w=0.35, l=0.51),
        HighPolyResistor(name="high_4s_l20", w=0.35, l=20.0, segments=4),
        HighPolyResistor(name="high_w5p73_2s", w=5.73, l=1.0, segments=2),
    ]
