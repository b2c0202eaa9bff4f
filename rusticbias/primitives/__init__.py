from .capacitor import MimCapacitor
from .mos import Mos, Nfet, Pfet, draw_mos_row, row_instances
from .pnp import EMITTER_SIDES, VerticalPnp
from .resistor import HighPolyResistor, PolyResistor, XhighPolyResistor

__all__ = ["EMITTER_SIDES", "HighPolyResistor", "MimCapacitor", "Mos", "Nfet", "Pfet", "PolyResistor", "VerticalPnp",
           "XhighPolyResistor", "draw_mos_row", "row_instances"]
