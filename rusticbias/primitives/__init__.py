from .mos import Mos, Nfet, Pfet, draw_mos_row, row_instances

__all__ = ["Mos", "Nfet", "Pfet", "draw_mos_row", "row_instances"]
