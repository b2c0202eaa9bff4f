import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NEVER = math.inf  # settle_time of an output that has not settled by the end of the window
SETTLE_BAND = 0.10
RIPPLE_WINDOW = 50e-6
LAST_PART = 0.10  # share of the settling window that must be quiet


class WaveError(ValueError):
    pass


@dataclass(frozen=True)
class Waves:
    scale: np.ndarray
    values: dict[str, np.ndarray]

    @property
    def names(self) -> tuple[str, ...]:
        return tuple(self.values)

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.values:
            raise WaveError(f"no vector {name!r}; the file holds {', '.join(self.values)}")
        return self.values[name]


# READING

def _numbers(line: str, number: int, path: Path) -> list[float]:
    row = []
    for token in line.split():
        try:
            row.append(float(token))
        except ValueError:
            raise WaveError(f"{path}:{number}: {token!r} is not a number") from None
    return row


@dataclass(frozen=True)
class _Layout:
    complex_values: bool
    names: tuple[str, ...]
    starts: tuple[int, ...]  # first column of each vector
    scales: tuple[int, ...]  # columns that repeat the scale


def _layout(count: int, complex_values: bool, single: bool, names) -> _Layout:
    width = 2 if complex_values else 1
    if single:
        starts = tuple(1 + index * width for index in range(count))
        scales = (0,)
    else:
        starts = tuple(1 + index * (width + 1) for index in range(count))
        scales = tuple(start - 1 for start in starts)
    return _Layout(complex_values, tuple(names), starts, scales)


def _header_layout(header: list[str], columns: int, complex_values: bool | None, path: Path) -> _Layout:
    if len(header) != columns:
        raise WaveError(f"{path}: the header names {len(header)} columns, the data has {columns}")
    scale, rest = header[0], header[1:]
    found = []
    if columns % 2 == 0 and all(name == scale for name in header[0::2]):
        found.append(_layout(columns // 2, False, False, header[1::2]))
    if columns % 3 == 0 and all(name == scale for name in header[0::3]) and header[1::3] == header[2::3]:
        found.append(_layout(columns // 3, True, False, header[1::3]))
    if scale not in rest:
        found.append(_layout(len(rest), False, True, rest))
        if len(rest) % 2 == 0 and rest[0::2] == rest[1::2]:
            found.append(_layout(len(rest) // 2, True, True, rest[0::2]))
    found = [layout for layout in found if len(set(layout.names)) == len(layout.names)]
    if complex_values is not None:
        found = [layout for layout in found if layout.complex_values == complex_values]

    # one complex vector reads the same with or without wr_singlescale
    distinct = {(layout.complex_values, layout.names, layout.starts) for layout in found}
    if len(distinct) != 1:
        raise WaveError(f"{path}: cannot tell the column layout from the header {' '.join(header)!r}")
    return found[0]


def read_wrdata(path: Path, names: list[str] | None = None, complex_values: bool | None = None,
                rising: bool = True) -> Waves:
    """Vectors of an ngspice wrdata file, by name.

    Without wr_vecnames the file holds one (scale, value) pair per vector, or (scale, real, imaginary) for complex
    data, and complex_values must say which. With wr_vecnames the header names the vectors and shows the layout,
    wr_singlescale included. A DC sweep that steps its source downwards writes a falling scale, which is read
    with rising=False.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path} is empty")

    header = None
    first = lines[0][1].split()
    try:
        float(first[0])
    except ValueError:
        header = first
        lines = lines[1:]
    if not lines:
        raise WaveError(f"{path} has a header and no data")

    rows = [_numbers(line, number, path) for number, line in lines]
    columns = len(rows[0])
    for (number, _), row in zip(lines, rows):
        if len(row) != columns:
            raise WaveError(f"{path}:{number}: {len(row)} columns where the first row has {columns}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = lines[int(np.argwhere(~np.isfinite(data))[0][0])][0]
        raise WaveError(f"{path}:{number}: value is not finite")

    if header is not None:
        layout = _header_layout(header, columns, complex_values, path)
        if names is not None and tuple(names) != layout.names:
            raise WaveError(f"{path}: vectors {' '.join(layout.names)}, expected {' '.join(names)}")
    else:
        complex_values = bool(complex_values)
        group = 3 if complex_values else 2
        if columns % group:
            kind = "complex (scale, real, imaginary)" if complex_values else "(scale, value)"
            raise WaveError(f"{path}: {columns} columns do not split into {kind} groups")
        count = columns // group
        names = list(names) if names is not None else [f"v{index}" for index in range(count)]
        if len(names) != count:
            raise WaveError(f"{path}: {count} vectors, {len(names)} names given")
        if len(set(names)) != len(names):
            raise WaveError(f"{path}: vector names repeat: {' '.join(names)}")
        layout = _layout(count, complex_values, False, names)

    scale = data[:, 0]
    for column in layout.scales[1:]:
        if not np.array_equal(data[:, column], scale):
            raise WaveError(f"{path}: column {column + 1} should repeat the scale and does not")
    _check_scale(scale, str(path), rising)

    values = {}
    for name, start in zip(layout.names, layout.starts):
        values[name] = data[:, start] + 1j * data[:, start + 1] if layout.complex_values else data[:, start]
    return Waves(scale, values)


# CHECKS

def _check_scale(scale: np.ndarray, what: str, rising: bool = True):
    steps = np.diff(scale) if rising else -np.diff(scale)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"{what}: the scale does not {'increase' if rising else 'decrease'} at point {index} "
                        f"({scale[index - 1]:g} to {scale[index]:g})")


def _check_wave(time, value) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if len(time) < 2:
        raise WaveError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveError("the waveform holds a value that is not finite")
    _check_scale(time, "waveform")
    return time, value


def _final(value: np.ndarray) -> float:
    final = float(value[-1])
    if final == 0.0:
        raise WaveError("the final value is zero, so a band or ripple relative to it is undefined")
    return final


# FIGURES

def _check_start(time: np.ndarray, start: float) -> None:
    if not time[0] <= start < time[-1]:
        raise WaveError(f"start {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")


def _last_exit(time: np.ndarray, value: np.ndarray, away: np.ndarray, edge: float, start: float) -> float:
    """Time from start at which the value last crosses edge back from the samples marked away.

    NEVER when that crossing lies in the last part of the window, 0 when no sample after start is away.
    """
    away = away & (time >= start)
    if not np.any(away):
        return 0.0
    last = int(np.flatnonzero(away)[-1])
    crossing = time[last] + (edge - value[last]) / (value[last + 1] - value[last]) * (time[last + 1] - time[last])
    if crossing > start + (1.0 - LAST_PART) * (time[-1] - start):
        return NEVER
    return float(crossing - start)


def settle_time(time, value, start: float, band: float = SETTLE_BAND) -> float:
    """Time from start until the value last lies more than band x |final| away from the final value.

    The final value is the last sample. The output has never settled, and NEVER (infinity) is returned, when the
    last excursion ends after 90 % of the window from start to the end of the run, or when the peak-to-peak over
    the last 10 % of that window exceeds band x |final|.
    """
    time, value = _check_wave(time, value)
    if not 0.0 < band < 1.0:
        raise WaveError(f"band {band:g} is not between 0 and 1")
    _check_start(time, start)
    final = _final(value)
    tolerance = band * abs(final)

    quiet = time >= time[-1] - LAST_PART * (time[-1] - start)
    if np.ptp(value[quiet]) > tolerance:
        return NEVER

    outside = (time >= start) & (np.abs(value - final) > tolerance)
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    edge = final + tolerance if value[last] > final else final - tolerance
    return _last_exit(time, value, outside, edge, start)


def rise_time(time, value, start: float, fraction: float = 0.9) -> float:
    """Time from start until the value last lies below fraction x final, the final value being the last sample.

    Only a dip counts, as in the start-up row. The output has never settled, and NEVER is returned, when the last
    dip ends after 90 % of the window from start to the end of the run. A final value of zero or less raises.
    """
    time, value = _check_wave(time, value)
    if not 0.0 < fraction < 1.0:
        raise WaveError(f"fraction {fraction:g} is not between 0 and 1")
    _check_start(time, start)
    final = _final(value)
    if final < 0.0:
        raise WaveError(f"the final value {final:g} is negative, so the output never came up")
    level = fraction * final
    return _last_exit(time, value, value < level, level, start)


def recovery_time(time, value, start: float, level: float) -> float:
    """Time from start until the value last lies below a level set from outside the window.

    The power-cycle bench takes the level from the value held before the supply fell, so the window may end below
    it. NEVER is returned when the value still lies below the level at the end, or when its last dip ends after
    90 % of the window. A level of zero or less raises.
    """
    time, value = _check_wave(time, value)
    if not math.isfinite(level) or level <= 0.0:
        raise WaveError(f"level {level:g} is not above zero")
    _check_start(time, start)
    below = value < level
    if below[-1]:
        return NEVER
    return _last_exit(time, value, below, level, start)


def ripple_pct(time, value, window: float = RIPPLE_WINDOW) -> float:
    """Peak-to-peak over the last window seconds over |final| x 100.

    Every excursion counts, a step-to-step flip of a trapezoidal run included, so a real oscillation is never
    hidden.
    """
    time, value = _check_wave(time, value)
    if window <= 0.0:
        raise WaveError(f"ripple window {window:g} s is not positive")
    if window > time[-1] - time[0]:
        raise WaveError(f"ripple window {window:g} s is longer than the run ({time[-1] - time[0]:g} s)")
    last = value[time >= time[-1] - window]
    if len(last) < 2:
        raise WaveError(f"the last {window:g} s hold fewer than two points")
    return float(np.ptp(last)) / abs(_final(value)) * 100.0


# WORST OF SEVERAL OUTPUTS

def _pick(figures: dict[str, float], greatest: bool, what: str) -> tuple[str, float]:
    if not figures:
        raise WaveError(f"no figures to pick the {what} from")
    for name, figure in figures.items():
        if math.isnan(figure):
            raise WaveError(f"{name}: {what} figure is not a number")
    names = sorted(figures)
    key = (lambda name: -figures[name]) if greatest else (lambda name: figures[name])
    name = min(names, key=key)
    return name, figures[name]


def worst_settle(figures: dict[str, float]) -> tuple[str, float]:
    return _pick(figures, True, "largest settling time")


def worst_ripple(figures: dict[str, float]) -> tuple[str, float]:
    return _pick(figures, True, "largest ripple")


def least_final(figures: dict[str, float]) -> tuple[str, float]:
    return _pick(figures, False, "least final value")
