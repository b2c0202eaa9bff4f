from .mos import Mos, Nfet, Pfet, draw_mos_row, row_instances
from .resistor import HighPolyResistor, PolyResistor, XhighPolyResistor

__all__ = ["HighPolyResistor", "Mos", "Nfet", "Pfet", "PolyResistor", "XhighPolyResistor",
           "draw_mos_row", "row_instances"]
