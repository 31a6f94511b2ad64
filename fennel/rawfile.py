import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class RawPlot(dict):
    """Vectors of one ngspice plot, keyed by lower-case name."""

    def __init__(self, path, name, title, flags, vectors):
        super().__init__(vectors)
        self.path = str(path)
        self.name = name
        self.title = title
        self.flags = flags

    def __missing__(self, key):
        lower = key.lower() if isinstance(key, str) else key
        if lower != key and lower in self:
            return self[lower]
        raise RawFileError(
            f"{self.path}: plot '{self.name}' has no vector {key!r} "
            f"(it has {', '.join(self)})")

    def require(self, names):
        for name in names:
            self[name]
        return self


# HEADER

_KNOWN_KEYS = {"title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points", "dimensions", "offset", "variables",
               "values", "binary"}


def _header_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    text = data[position:end].decode("latin-1").rstrip("\r")
    return text, end + 1


def _parse_header(data, position, path, line_number):
    header = {"command": [], "option": []}
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: header ends before the data (line {line_number})")
        text, position = _header_line(data, position)
        line_number += 1
        if not text.strip():
            continue

        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or key not in _KNOWN_KEYS:
            raise RawFileError(f"{path}: line {line_number}: unknown header {text[:60]!r}")
        value = value.strip()

        if key in ("command", "option"):
            header[key].append(value)
        elif key == "variables":
            header["variables"], position, line_number = _parse_variables(
                data, position, path, line_number, header)
        elif key in ("values", "binary"):
            header["format"] = key
            return header, position, line_number
        else:
            header[key] = value


def _count(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        number = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: bad '{key}' value {header[key]!r}") from None
    if number < 1:
        raise RawFileError(f"{path}: '{key}' is {number}, the plot holds no data")
    return number


def _parse_variables(data, position, path, line_number, header):
    count = _count(header, "no. variables", path)
    variables = []
    for index in range(count):
        if position >= len(data):
            raise RawFileError(f"{path}: file ends inside the variable list")
        text, position = _header_line(data, position)
        line_number += 1
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(
                f"{path}: line {line_number}: expected variable {index}, found {text[:60]!r}")
        variables.append((fields[1].lower(), fields[2].lower()))
    names = [name for name, _ in variables]
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: duplicate vector names in {names}")
    return variables, position, line_number


def _check_header(header, path):
    for key in ("plotname", "flags", "variables"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    if "dimensions" in header:
        raise RawFileError(f"{path}: multi-dimensional plots are not supported")
    if "offset" in header:
        raise RawFileError(f"{path}: 'Offset' headers are not supported")

    flags = header["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex") or any(
            flag not in ("real", "complex", "padded") for flag in flags):
        raise RawFileError(f"{path}: unsupported flags {header['flags']!r}")
    if "real" in flags and "complex" in flags:
        raise RawFileError(f"{path}: flags {header['flags']!r} are both real and complex")
    return "complex" in flags


# DATA

def _read_binary(data, position, path, points, count, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: binary data truncated, {len(data) - position} of {size} bytes "
            f"({points} points of {count} vectors)")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count, width)
    if is_complex:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0].copy()
    return table, position + size


_NEXT_PLOT = re.compile(rb"^[ \t]*(title|plotname)[ \t]*:", re.IGNORECASE | re.MULTILINE)


def _read_ascii(data, position, path, points, count, is_complex):
    found = _NEXT_PLOT.search(data, position)
    end = found.start() if found else len(data)
    block = data[position:end].decode("latin-1")
    if not block.endswith("\n"):
        raise RawFileError(f"{path}: ASCII data truncated, the last line is incomplete")

    if is_complex:
        block = block.replace(",", " ")
    words = block.split()
    width = 2 if is_complex else 1
    per_point = 1 + count * width
    if len(words) < points * per_point:
        raise RawFileError(
            f"{path}: ASCII data truncated, {len(words)} of {points * per_point} numbers "
            f"({points} points of {count} vectors)")
    if len(words) > points * per_point:
        raise RawFileError(
            f"{path}: ASCII data has {len(words) - points * per_point} numbers more "
            f"than {points} points of {count} vectors")
    try:
        numbers = np.array(words, dtype=float).reshape(points, per_point)
    except ValueError:
        bad = next(word for word in words if not _is_number(word))
        raise RawFileError(f"{path}: ASCII data holds a non-number {bad[:30]!r}") from None

    if not np.array_equal(numbers[:, 0], np.arange(points)):
        row = int(np.nonzero(numbers[:, 0] != np.arange(points))[0][0])
        raise RawFileError(f"{path}: ASCII point {row} is numbered {numbers[row, 0]:g}")
    values = numbers[:, 1:].reshape(points, count, width)
    if is_complex:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    return table, end


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# PLOTS

def read_plots(path):
    """Every plot in an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position, line_number = 0, 0
    while position < len(data) and data[position:].strip():
        header, position, line_number = _parse_header(data, position, path, line_number)
        is_complex = _check_header(header, path)
        points = _count(header, "no. points", path)
        variables = header["variables"]
        if len(variables) != _count(header, "no. variables", path):
            raise RawFileError(f"{path}: variable list does not match 'No. Variables'")

        reader = _read_binary if header["format"] == "binary" else _read_ascii
        table, position = reader(data, position, path, points, len(variables), is_complex)

        vectors = {}
        for column, (name, kind) in enumerate(variables):
            vector = table[:, column]
            # The scale of an .ac plot is stored as complex with a zero imaginary part.
            if is_complex and kind == "frequency" and not np.any(vector.imag):
                vector = vector.real
            vectors[name] = np.ascontiguousarray(vector)
        plots.append(RawPlot(path, header["plotname"], header.get("title", ""),
                             header["flags"], vectors))
    return plots


def read(path, vectors=()):
    """The single plot of an ngspice raw file, checked for the named vectors."""
    plots = read_plots(path)
    if len(plots) > 1:
        names = ", ".join(repr(plot.name) for plot in plots)
        raise RawFileError(f"{path}: holds {len(plots)} plots ({names}), use read_plots")
    return plots[0].require(vectors)
