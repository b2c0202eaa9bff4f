import os
import re
import subprocess
from pathlib import Path

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def model_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"model library {path} is missing")
    return path


def model_line(corner: str = "tt") -> str:
    return f".lib {model_library()} {corner}"


def run_deck(deck: str, folder: Path) -> str:
    """Runs one deck in batch mode in its own folder and returns what ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}:\n{output[-2000:]}")
    for line in output.splitlines():
        lowered = line.lower()
        if "error" in lowered or "fatal" in lowered or "failed" in lowered or "no such command" in lowered:
            raise SimulationError(f"ngspice reported: {line}")
    return output


def figures(output: str) -> dict[str, float]:
    """Values that a deck printed as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(output: str, name: str) -> float:
    values = figures(output)
    if name not in values:
        raise SimulationError(f"the run printed no figure {name}")
    return values[name]
