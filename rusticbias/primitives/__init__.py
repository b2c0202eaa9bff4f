from .capacitor import MimCapacitor
from .mos import Mos, Nfet, Pfet, draw_mos_row, row_instances
from .pnp import EMITTER_SIDES, VerticalPnp

__all__ = ["EMITTER_SIDES", "MimCapacitor", "Mos", "Nfet", "Pfet", "VerticalPnp", "draw_mos_row",
           "row_instances"]
