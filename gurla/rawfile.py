from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# grid points closer than this share a frequency
RELATIVE_TOLERANCE = 1e-6


class RawfileError(ValueError):
    pass


@dataclass
class Plot:
    path: Path
    title: str
    plotname: str
    names: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            raise RawfileError(
                f"{self.path}: no vector {key} (holds {', '.join(self.names)})"
            )
        return self.vectors[key]


def read(path) -> Plot:
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawfileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawfileError(f"{path}: cannot read ({error.strerror})") from None

    # header
    marker = content.find(b"Binary:\n")
    if marker < 0:
        if b"\nValues:" in content:
            raise RawfileError(f"{path}: ASCII rawfile, expected binary (set filetype=binary)")
        raise RawfileError(f"{path}: no 'Binary:' line, not a binary ngspice rawfile")
    start = marker + len(b"Binary:\n")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawfileError(f"{path}: header is not plain text") from None

    fields = {}
    variable_lines = []
    in_variables = False
    for line in header:
        if in_variables and line[:1] in (" ", "\t"):
            variable_lines.append(line.split())
            continue
        in_variables = False
        key, colon, value = line.partition(":")
        if not colon:
            raise RawfileError(f"{path}: garbled header line {line!r}")
        key = key.strip()
        if key == "Variables":
            in_variables = True
        fields[key] = value.strip()

    for key in ("Title", "Plotname", "Flags", "No. Variables", "No. Points", "Variables"):
        if key not in fields:
            raise RawfileError(f"{path}: header lacks '{key}:'")
    try:
        variable_count = int(fields["No. Variables"])
        point_count = int(fields["No. Points"])
    except ValueError:
        raise RawfileError(f"{path}: garbled variable or point count") from None
    if variable_count < 2 or point_count < 1:
        raise RawfileError(f"{path}: {variable_count} variables and {point_count} points")

    flags = fields["Flags"].lower().split()
    if "complex" in flags:
        width = 2
    elif "real" in flags:
        width = 1
    else:
        raise RawfileError(f"{path}: flags {fields['Flags']!r} name neither real nor complex")

    # variable table
    if len(variable_lines) != variable_count:
        raise RawfileError(
            f"{path}: header declares {variable_count} variables but lists {len(variable_lines)}"
        )
    names = []
    for index, tokens in enumerate(variable_lines):
        if len(tokens) < 3 or tokens[0] != str(index):
            raise RawfileError(f"{path}: garbled variable line {' '.join(tokens)!r}")
        name = tokens[1].lower()
        if name in names:
            raise RawfileError(f"{path}: vector {name} listed twice")
        names.append(name)

    # data block
    expected = point_count * variable_count * width * 8
    actual = len(content) - start
    if actual < expected:
        raise RawfileError(
            f"{path}: truncated, {actual} data bytes for {point_count} points"
            f" of {variable_count} variables ({expected} expected)"
        )
    if actual > expected:
        if content[start + expected:].startswith(b"Title:"):
            raise RawfileError(f"{path}: holds more than one plot")
        raise RawfileError(
            f"{path}: {actual - expected} bytes beyond {point_count} points"
            f" of {variable_count} variables"
        )
    data = np.frombuffer(content, dtype="<f8", count=expected // 8, offset=start)
    data = data.reshape(point_count, variable_count, width)
    if width == 2:
        values = data[..., 0] + 1j * data[..., 1]
    else:
        values = data[..., 0].copy()

    vectors = {}
    for index, name in enumerate(names):
        vector = values[:, index]
        if not np.all(np.isfinite(vector)):
            raise RawfileError(f"{path}: vector {name} holds NaN or infinite values")
        vectors[name] = vector

    # scale stored complex in an S-parameter file
    vectors[names[0]] = vectors[names[0]].real.copy()

    return Plot(path, fields["Title"], fields["Plotname"], names, vectors)


def window(frequency, start: float, stop: float, source: str = "") -> np.ndarray:
    prefix = f"{source}: " if source else ""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{prefix}frequency grid is not strictly increasing")
    low = np.abs(frequency - start) <= RELATIVE_TOLERANCE * start
    high = np.abs(frequency - stop) <= RELATIVE_TOLERANCE * stop
    if not low.any() or not high.any():
        raise ValueError(
            f"{prefix}frequency grid {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"
            f" ({frequency.size} points) lacks {start / 1e9:g} to {stop / 1e9:g} GHz"
            " as grid points"
        )
    return np.arange(np.argmax(low), np.argmax(high) + 1)


def at(frequency, target: float, source: str = "") -> int:
    return int(window(frequency, target, target, source)[0])


def least(frequency, values, start: float, stop: float, source: str = "") -> tuple[float, float]:
    indices = window(frequency, start, stop, source)
    pick = indices[np.argmin(np.asarray(values)[indices])]
    return float(values[pick]), float(frequency[pick])


def greatest(frequency, values, start: float, stop: float,
             source: str = "") -> tuple[float, float]:
    indices = window(frequency, start, stop, source)
    pick = indices[np.argmax(np.asarray(values)[indices])]
    return float(values[pick]), float(frequency[pick])
