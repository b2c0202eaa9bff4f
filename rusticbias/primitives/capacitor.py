from dataclasses import dataclass

from ..cell import Cell, check_count, check_length, check_terminals
from ..geometry import Layout, cut_array
from ..tech import snap

PIN_TAB = 0.6    # met3 strip below the capacitors that carries the bottom-plate pin
TOP_INSET = 0.07  # met4 edge inside the capm edge, so that met4 still encloses every via3 by 0.065


# MIM CAPACITOR
@dataclass(frozen=True, kw_only=True)
class MimCapacitor(Cell):
    w: float
    l: float
    units: int = 1
    top: str = "top"
    bottom: str = "bottom"

    def check(self) -> None:
        kind = type(self).__name__
        rule = self.tech.rule
        check_length(kind, "w", self.w, rule("mim.min_side"), rule("mim.max_side"))
        check_length(kind, "l", self.l, rule("mim.min_side"), rule("mim.max_side"))
        check_count(kind, "units", self.units, 1)
        check_terminals(kind, self, ("top", "bottom"))

    @property
    def model(self) -> str:
        return self.tech.model("cap_mim")

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.top, self.bottom)

    @property
    def pitch(self) -> float:
        return snap(self.w + self.tech.rule("capm.space"))

    def instances(self) -> list[str]:
        return [f"XC{index} {self.top} {self.bottom} {self.model} W={self.w:g} L={self.l:g}"
                for index in range(self.units)]

    def draw(self) -> Layout:
        rule = self.tech.rule
        layout = Layout(self.tech)
        right = snap((self.units - 1) * self.pitch + self.w)

        # CAPACITOR UNITS
        margin = rule("capm.via3_enclosure") + 0.005  # room for rounding the centred array
        for index in range(self.units):
            x0 = snap(index * self.pitch)
            layout.rect("capm", x0, 0, x0 + self.w, self.l)
            cut_array(layout, "via3", x0 + margin, margin, x0 + self.w - margin, self.l - margin,
                      rule("via3.size"), rule("via3.space"), self.top)

        # PLATES
        # Every unit sits on one met3 plate. Separate plates would have to stand 1.2 um apart (capm.2b),
        # where the capm shapes themselves need only 0.84 um.
        grow = rule("capm.met3_enclosure")
        layout.rect("met3", -grow, -grow - PIN_TAB, right + grow, self.l + grow, self.bottom)
        layout.pin(self.bottom, "met3", -grow, -grow - PIN_TAB, right + grow, -grow)
        layout.pin(self.top, "met4", TOP_INSET, TOP_INSET, right - TOP_INSET, self.l - TOP_INSET)
        return layout
