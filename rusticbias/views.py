from .cell import Cell

METALS = ("li1", "met1", "met2", "met3", "met4")


def _number(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def subckt_text(cell: Cell) -> str:
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += cell.instances()
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def spice_text(cell: Cell) -> str:
    seen: dict[str, Cell] = {}

    def collect(parent: Cell) -> None:
        for child in parent.children():
            if child.name in seen:
                if seen[child.name] != child:
                    raise ValueError(f"two different cells are named {child.name}")
                continue
            collect(child)
            seen[child.name] = child

    collect(cell)
    header = f"* {cell.name} ({type(cell).__name__}), written by rusticbias\n"
    return header + "".join(subckt_text(child) + "\n" for child in seen.values()) + subckt_text(cell)


def lef_text(cell: Cell) -> str:
    layout = cell.layout
    x0, y0, x1, y1 = layout.bbox()
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_number(x1 - x0)} BY {_number(y1 - y0)} ;",
        "  SYMMETRY X Y ;",
    ]

    pin_rects = {pin.rect for pin in layout.pins}
    for net in cell.ports:
        shapes = [pin for pin in layout.pins if pin.net == net]
        if not shapes:
            raise ValueError(f"{cell.name}: port {net} has no pin shape")
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for pin in shapes:
            r = pin.rect
            lines.append(f"      LAYER {pin.layer} ;")
            lines.append(f"        RECT {_number(r.x0)} {_number(r.y0)} {_number(r.x1)} {_number(r.y1)} ;")
        lines += ["    END", f"  END {net}"]

    obstructions = [s for s in layout.shapes if s.layer in METALS and s not in pin_rects]
    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            rects = [s for s in obstructions if s.layer == metal]
            if not rects:
                continue
            lines.append(f"    LAYER {metal} ;")
            for r in rects:
                lines.append(f"      RECT {_number(r.x0)} {_number(r.y0)} {_number(r.x1)} {_number(r.y1)} ;")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
