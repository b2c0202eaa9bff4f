import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

SIZES_FILE = Path(__file__).with_name("reference_sizes.toml")


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class ReferenceSizes:
    """Device sizes of the current reference and its tile, in um, as the sizing script writes them."""

    # PMOS LINES (I_P and M_C)
    line_w: float
    line_l: float
    diode_fingers: int          # 1x diode, the emitter feed and M_C each
    k: int                      # Kx PMOS fingers over diode_fingers
    cascode_w: float
    cascode_l: float
    cascode_fingers: int
    rp_w: float
    rp_l: float
    rp_segments: int

    # NMOS SELF-CASCODE UNIT
    stack_drain_w: float
    stack_drain_l: float
    stack_source_w: float
    stack_source_l: float
    mirror_units: int           # diode and mirror under the 1x diode
    bias_sink_units: int        # cascode-bias sink
    tail_units: int
    stage2_sink_units: int

    # CASCODE BIAS
    bias_w: float
    bias_l: float

    # CTAT PATH
    rc_w: float
    rc_l: float
    rc_segments: int
    input_w: float
    input_l: float
    input_fingers: int
    load_w: float
    load_l: float
    stage2_w: float
    stage2_l: float
    stage2_fingers: int
    cc_side: float
    cc_units: int
    rz_w: float
    rz_l: float
    rz_segments: int

    # DECOUPLING
    decap_side: float
    decap_units: int

    # START-UP
    pullup_count: int
    pullup_w: float
    pullup_l: float
    sense_w: float
    sense_l: float
    sense_fingers: int
    injector_w: float
    injector_l: float
    inverter_p_w: float
    inverter_p_l: float
    inverter_n_w: float
    inverter_n_l: float
    gate_n_w: float
    gate_p_w: float
    gate_l: float
    monitor_w: float            # PMOS copy of one line finger that reads the I_P line's current
    monitor_l: float
    monitor_fingers: int
    monitor_diode_w: float
    monitor_diode_l: float
    release_w: float            # pull-down of the injector signal, long so that the pulse outlasts the sense
    release_l: float
    hold_w: float               # NMOS gate capacitance on the injector signal
    hold_l: float
    hold_fingers: int
    copy_n_w: float             # NMOS copy of the ng line; its current, mirrored, pulls the sense node up
    copy_n_l: float
    copy_p_w: float             # PMOS mirror of that copy, diode and output
    copy_p_l: float
    copy_fingers: int           # fingers of the mirror's output onto the sense node

    # TILE WEIGHTS
    source_ip_fingers: int      # line fingers on the I_P line in each sourcing output
    source_ic_fingers: int      # line fingers on the M_C line in each sourcing output

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is int or item.type == "int":
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise SizesError(f"{item.name} = {value!r}: a whole number of 1 or more")
            elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                raise SizesError(f"{item.name} = {value!r}: a length in um above zero")

    @classmethod
    def from_mapping(cls, values: dict, source: str = "the sizes") -> "ReferenceSizes":
        flat = {}
        for section in values.values():
            if not isinstance(section, dict):
                raise SizesError(f"{source}: every entry sits in a [section]")
            flat.update(section)
        names = {item.name for item in fields(cls)}
        unknown = sorted(set(flat) - names)
        missing = sorted(names - set(flat))
        problems = []
        if missing:
            problems.append(f"missing entries {', '.join(missing)}")
        if unknown:
            problems.append(f"unknown entries {', '.join(unknown)}")
        if problems:
            raise SizesError(f"{source}: {'; '.join(problems)}")
        return cls(**flat)

    @classmethod
    def load(cls, path: Path = SIZES_FILE) -> "ReferenceSizes":
        path = Path(path)
        if not path.is_file():
            raise SizesError(f"the sizes file {path} is missing; run python -m rusticbias.analysis.sizing")
        try:
            values = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SizesError(f"{path}: {error}") from error
        return cls.from_mapping(values, str(path))
