import math
import re

from ..spice import model_library
from .corners import PASSIVES, Corner, header

# KIT CARD OF THE RES_XHIGH_PO BODY
# continuous/models_resistors.spice, model resbody: tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
TC1_FIXED = -1.47e-3     # /K
TC1_PER_OHM = -5e-7      # /K per ohm/sq of sheet resistance
TC2 = 2.7e-6             # /K2
TNOM = 25.0              # C
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
GENERIC = "sky130_fd_pr__res_xhigh_po"
CARD_COPY = "rusticbias_res_xhigh_po_card"
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um, the kit's width subcircuits
CARD_TOLERANCE = 0.001
REFERENCE_TEMP = 27.0

NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"
BODY_MODEL = re.compile(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*"
                        rf"{SHEET}\s*\}}\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})\s*$",
                        re.MULTILINE | re.IGNORECASE)
BODY_LINE = re.compile(r"^(rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{)", re.MULTILINE | re.IGNORECASE)


class CardError(ValueError):
    pass


def _temperature(temp) -> float:
    if not isinstance(temp, (int, float)) or isinstance(temp, bool) or not math.isfinite(temp) \
            or temp <= -273.15:
        raise CardError(f"temperature {temp!r} is not a number of degrees C above absolute zero")
    return float(temp)


def card_factor(temp: float, sheet_resistance: float) -> float:
    """Body resistance at temp over its value at the card's tnom."""
    temp = _temperature(temp)
    if not isinstance(sheet_resistance, (int, float)) or isinstance(sheet_resistance, bool) \
            or not math.isfinite(sheet_resistance) or sheet_resistance <= 0:
        raise CardError(f"sheet resistance {sheet_resistance!r} is not a positive number of ohm/sq")
    tc1 = TC1_FIXED + TC1_PER_OHM * sheet_resistance
    delta = temp - TNOM
    return 1 + tc1 * delta + TC2 * delta * delta


def sheet_resistance(process: str) -> float:
    """The kit's res_xhigh_po sheet resistance at a process corner, with corner_factor = 1 as the header sets."""
    if process not in PASSIVES:
        raise CardError(f"unknown process corner {process!r}")
    path = model_library().parent / "continuous" / f"parameters_res_{PASSIVES[process]}.spice"
    found = re.search(rf"^\.param\s+{SHEET}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                      _read(path), re.MULTILINE)
    if not found:
        raise CardError(f"{path} gives {SHEET} in a form this reader does not know")
    return float(found.group(1)) + float(found.group(2))


# KIT TEXT
def _read(path) -> str:
    if not path.is_file():
        raise CardError(f"kit file {path} is missing")
    return path.read_text()


def _subcircuit(text: str, name: str, path) -> str:
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CardError(f"{path} has no subcircuit {name}")
    return found.group(0)


def width_name(width: float) -> str:
    return f"{GENERIC}_{width:.2f}".replace(".", "p")


def _body_copy(factor: str) -> str:
    """The kit's res_xhigh_po under another name, with its body resistance scaled by factor."""
    path = model_library().parent / "continuous" / "models_resistors.spice"
    block = _subcircuit(_read(path), GENERIC, path)
    card = BODY_MODEL.search(block)
    if not card:
        raise CardError(f"the resbody model in {path} no longer reads as this wrapper expects")
    sign = -1.0 if card.group(2) == "-" else 1.0
    kit = (float(card.group(1)), sign * float(card.group(3)), float(card.group(4)), float(card.group(5)))
    if kit != (TC1_FIXED, TC1_PER_OHM, TC2, TNOM):
        raise CardError(f"the resbody card in {path} gives tc1, tc2 and tnom as {kit}, "
                        f"against {(TC1_FIXED, TC1_PER_OHM, TC2, TNOM)} here")
    if len(BODY_LINE.findall(block)) != 1:
        raise CardError(f"the rbody element of {GENERIC} in {path} no longer reads as this wrapper expects")
    block = BODY_LINE.sub(lambda match: match.group(1) + f"{factor}*", block)
    block = re.sub(rf"^(\.subckt\s+){GENERIC}\b", rf"\g<1>{CARD_COPY}", block, flags=re.MULTILINE)
    return re.sub(rf"^(\.ends\s+){GENERIC}\b", rf"\g<1>{CARD_COPY}", block, flags=re.MULTILINE)


# CARD VIEW
def card_wrapper(widths=WIDTHS) -> str:
    """Width subcircuits of res_xhigh_po whose body carries the card's temperature factor.

    The factor reads ngspice's temper inside the body's behavioural expression, so it follows .temp and a
    temperature set between analyses of one run alike. ngspice 45 keeps the first definition of a subcircuit
    and ignores later ones without a word, so this text must come before the kit's includes. card_header()
    places it there.
    """
    widths = tuple(widths)
    if not widths:
        raise CardError("no widths asked for")
    path = model_library().parent / "rescap" / "sky130_fd_pr__model__res.model.spice"
    kit = _read(path)
    delta = f"(temper-{TNOM:g})"
    factor = f"(1+({TC1_FIXED:g}{TC1_PER_OHM:+g}*{SHEET})*{delta}+{TC2:g}*{delta}*{delta})"

    lines = ["* res_xhigh_po card view, generated by rusticbias.analysis.card", _body_copy(factor)]
    for width in widths:
        if not isinstance(width, (int, float)) or isinstance(width, bool) \
                or not any(abs(width - kit_width) < 1e-9 for kit_width in WIDTHS):
            raise CardError(f"res_xhigh_po has no width subcircuit of {width!r} um; "
                            f"the kit gives {', '.join(f'{w:g}' for w in WIDTHS)} um")
        block = _subcircuit(kit, width_name(width), path)
        if len(re.findall(rf"\s{GENERIC}\s", block)) != 1:
            raise CardError(f"{width_name(width)} in {path} no longer calls {GENERIC} once")
        lines.append(re.sub(rf"(\s){GENERIC}(\s)", rf"\g<1>{CARD_COPY}\g<2>", block))
    return "\n".join(lines) + "\n"


def card_header(corner: Corner) -> str:
    """The corner header with every res_xhigh_po in the card view."""
    return card_wrapper() + header(corner)


def compare_card(readings: dict, sheet_resistance: float, tolerance: float = CARD_TOLERANCE,
                 reference_temp: float = REFERENCE_TEMP) -> dict[float, tuple[float, float]]:
    """Ratio of each reading to the one at reference_temp, against the card's factor.

    Returns {temp: (measured ratio, card ratio)} and raises where the two differ by more than tolerance.
    """
    if reference_temp not in readings:
        raise CardError(f"no reading at the reference temperature {reference_temp:g} C")
    others = [temp for temp in readings if temp != reference_temp]
    if not others:
        raise CardError("no reading besides the reference temperature")
    for temp, value in readings.items():
        _temperature(temp)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise CardError(f"reading at {temp!r} C is {value!r}, not a positive resistance")
    result = {}
    failures = []
    for temp in sorted(others):
        measured = readings[temp] / readings[reference_temp]
        expected = card_factor(temp, sheet_resistance) / card_factor(reference_temp, sheet_resistance)
        result[temp] = (measured, expected)
        if abs(measured / expected - 1) > tolerance:
            failures.append(f"{temp:g} C reads {measured:.4f} against {expected:.4f}")
    if failures:
        raise CardError(f"card view differs from the card by more than {tolerance:.1%}: " + ", ".join(failures))
    return result
