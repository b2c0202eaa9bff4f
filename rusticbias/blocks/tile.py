import math
from dataclasses import dataclass, field
from functools import cached_property

from ..cell import Cell, CellError, check_length
from ..composites import MirrorArray, centred_pattern
from ..primitives import MimCapacitor, Pfet
from .sizes import ReferenceSizes
from .wiring import WiredBlock, build_cells

OUTPUTS = 4
SINKS = tuple(f"isnk{index}" for index in range(OUTPUTS))
SOURCES = tuple(f"isrc{index}" for index in range(OUTPUTS))
PORTS = ("vdd", "vss", "pg", "mcg", "pcb") + SINKS + SOURCES
SUMMING_DRAIN = "sc"  # joined drains of the summing copies, below the cascode
SUMMING_NODE = "sum"  # the summing diode and the NMOS gate line

MIN_SINK_L = 6.0        # um
MIN_SINK_AREA = 120.0   # um2, W L of each sink
MIN_SOURCE_AREA = 320.0  # um2, W L of each source over both lines


@dataclass(frozen=True, kw_only=True)
class DistributionTile(WiredBlock):
    """Four sinking and four sourcing 1 uA outputs fed by the reference's lines pg, mcg and pcb.

    The summing copies (source_ip_fingers fingers on pg and source_ic_fingers on mcg) feed a
    diode-connected NMOS through a PMOS cascode on pcb. The diode and the four sinks are one
    MirrorArray with ratios 1:1:1:1:1, the diode first, because its centred slot order gives all
    five devices one centroid. Every unit is split into four fingers of a quarter of sink_w, so
    each sink keeps the full sink_w by sink_l. Each sourcing output is the same pair of copies
    as the summing copy, without a cascode. On each line the summing copy and the four sources
    are repeated instances of one line finger in the centred order ABCDE...EDCBA (A the summing
    copy), so the summing copy and the four sources share one centroid on each line.
    """

    name: str = "distribution_tile"
    sizes: ReferenceSizes = field(default_factory=ReferenceSizes.load)
    sink_w: float = 12.0
    sink_l: float = 10.0
    copy_w: float | None = None  # finger of the PMOS copies, the line's when None
    copy_l: float | None = None

    def check(self) -> None:
        kind = type(self).__name__
        s = self.sizes
        if not isinstance(s, ReferenceSizes):
            raise CellError(kind, "sizes", s, "a ReferenceSizes, as ReferenceSizes.load() reads it")

        # SINKS
        check_length(kind, "sink_w", self.sink_w, self.tech.rule("mos.min_w"))
        check_length(kind, "sink_l", self.sink_l, self.tech.rule("mos.min_l"))
        if self.sink_l < MIN_SINK_L - 1e-9:
            raise CellError(kind, "sink_l", self.sink_l,
                            f"at least {MIN_SINK_L:g} um, because the sink's output resistance sets its compliance")
        area = self.sink_w * self.sink_l
        if area < MIN_SINK_AREA - 1e-9:
            raise CellError(kind, "sink_w * sink_l", round(area, 6),
                            f"at least {MIN_SINK_AREA:g} um2, for the sinks' mismatch")

        # PMOS COPIES
        for name, line in (("copy_w", s.line_w), ("copy_l", s.line_l)):
            value = getattr(self, name)
            if value is None:
                continue
            check_length(kind, name, value, 0.0)
            if not math.isclose(value, line, abs_tol=1e-9):
                raise CellError(kind, name, value,
                                f"equal to the line's {line:g} um, because a copy of another size drifts with "
                                f"temperature and the finger counts no longer set the weights")
        for name in ("source_ip_fingers", "source_ic_fingers"):
            count = getattr(s, name)
            if count % 2:
                raise CellError(kind, name, count, "an even number, so that the ABCDE...EDCBA order stays centred")
        area = (s.source_ip_fingers + s.source_ic_fingers) * s.line_w * s.line_l
        if area < MIN_SOURCE_AREA - 1e-9:
            raise CellError(kind, "(source_ip_fingers + source_ic_fingers) * line_w * line_l", round(area, 6),
                            f"at least {MIN_SOURCE_AREA:g} um2, for the sources' mismatch")

        self.cells  # builds every device, so a bad size is refused here

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    @property
    def cascode_fingers(self) -> int:
        """Fingers of the summing cascode at the current density of the reference's own cascode.

        That cascode carries the Kx branch, diode_fingers line fingers' worth of current.
        """
        s = self.sizes
        return math.ceil(s.cascode_fingers * (s.source_ip_fingers + s.source_ic_fingers) / s.diode_fingers)

    # DEVICES
    @cached_property
    def cells(self) -> dict[str, Cell]:
        s = self.sizes
        prefix = self.name
        makers = {
            "finger": lambda: Pfet(name=f"{prefix}_finger", w=s.line_w, l=s.line_l),
            "cascode": lambda: Pfet(name=f"{prefix}_cascode", w=s.cascode_w, l=s.cascode_l,
                                    fingers=self.cascode_fingers),
            "sinks": lambda: MirrorArray(name=f"{prefix}_sinks", polarity="n", w=self.sink_w, l=self.sink_l,
                                         ratios=(1,) * (OUTPUTS + 1), drains=(SUMMING_NODE,) + SINKS, source="vss",
                                         body="vss"),
            "decap": lambda: MimCapacitor(name=f"{prefix}_decap", w=s.decap_side, l=s.decap_side,
                                          units=s.decap_units),
        }
        names = {"finger": "line", "sinks": "sink"}
        return build_cells(self, makers, lambda role, field: ("decap_side" if role == "decap" and field in "wl"
                                                              else f"{names.get(role, role)}_{field}"))

    def copy_order(self, count: int) -> list[str]:
        """Drain of each finger on one line, in placement order."""
        drains = (SUMMING_DRAIN,) + SOURCES
        pattern = centred_pattern([count] * len(drains))
        return [drains[ord(letter) - ord("A")] for letter in pattern]

    # CONNECTIONS
    def connections(self) -> list[tuple[str, str, tuple[str, ...]]]:
        """(instance, cell role, nets in the order of the cell's ports)."""
        s = self.sizes
        wiring = []

        # line copies
        for line, count in (("pg", s.source_ip_fingers), ("mcg", s.source_ic_fingers)):
            wiring += [(f"m{line}{index}", "finger", (drain, line, "vdd", "vdd"))
                       for index, drain in enumerate(self.copy_order(count))]

        # summing diode and sinks
        wiring += [
            ("mcas", "cascode", (SUMMING_NODE, "pcb", SUMMING_DRAIN, "vdd")),
            ("msink", "sinks", (SUMMING_NODE,) + SINKS + ("vss",)),
        ]

        # decoupling
        wiring += [
            ("cdpg", "decap", ("pg", "vdd")),
            ("cdmcg", "decap", ("mcg", "vdd")),
            ("cdpcb", "decap", ("pcb", "vdd")),
            ("cdsum", "decap", (SUMMING_NODE, "vss")),
        ]
        return wiring
