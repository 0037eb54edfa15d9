"""ngspice raw files, binary or ASCII, one or more plots each."""

import dataclasses
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: dict

    def __getitem__(self, name):
        key = name.lower()
        for variable in self.variables:
            if variable.lower() == key:
                return self.data[variable]
        raise RawFileError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.variables)}")

    def has(self, name):
        return any(variable.lower() == name.lower() for variable in self.variables)


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option", "offset")


def read_raw(path):
    """Every plot in the file, in order. Anything short, unknown or not finite raises RawFileError."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawFileError(f"{path}: the raw file is empty")
    plots, position = [], 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot in the raw file")
    return plots


def _read_plot(blob, position, path):
    fields, variables = {}, []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before its data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: the list of variables is cut short")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                    raise RawFileError(f"{path}: a variable line is garbled: {' '.join(words)!r}")
                variables.append(words[1])
            continue
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        fields[key] = value.strip()
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in fields:
            raise RawFileError(f"{path}: the header has no '{needed}'")
    count, points = _count(fields, "no. variables", path), _count(fields, "no. points", path)
    if len(variables) != count or count == 0:
        raise RawFileError(f"{path}: {len(variables)} variables listed, {count} announced")
    flags = fields["flags"].lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {fields['flags']!r}")
    width = 2 if is_complex else 1
    if key == "binary":
        size = points * count * width * 8
        chunk = blob[position:position + size]
        if len(chunk) != size:
            raise RawFileError(f"{path}: {len(chunk)} bytes of data where {size} were announced")
        table = np.frombuffer(chunk, dtype="<f8").reshape(points, count, width)
        position += size
    else:
        table, position = _ascii_values(blob, position, points, count, is_complex, path)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: the data hold values that are not finite")
    values = table[..., 0] + 1j * table[..., 1] if is_complex else table[..., 0]
    data = {name: np.array(values[:, index]) for index, name in enumerate(variables)}
    if is_complex:  # the scale (time or frequency) is real
        data[variables[0]] = data[variables[0]].real
    return Plot(fields.get("title", ""), fields["plotname"], is_complex, variables, data), position


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: '{key}' is missing or not a whole number") from None
    if value < 0:
        raise RawFileError(f"{path}: '{key}' is negative")
    return value


def _ascii_values(blob, position, points, count, is_complex, path):
    """Each point is its index and first value on one line, then one value a line."""
    table = np.zeros((points, count, 2))
    for point in range(points):
        for index in range(count):
            end = blob.find(b"\n", position)
            end = len(blob) if end < 0 else end
            words = blob[position:end].decode("latin-1").split()
            position = end + 1
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"{path}: point {point} is missing or out of order")
                words = words[1:]
            if len(words) != 1:
                raise RawFileError(f"{path}: the values stop or are garbled inside point {point}")
            try:
                numbers = [float(part) for part in words[0].split(",")]
            except ValueError:
                raise RawFileError(f"{path}: '{words[0]}' is not a number") from None
            if len(numbers) != (2 if is_complex else 1):
                raise RawFileError(f"{path}: '{words[0]}' has the wrong number of parts")
            table[point, index, :len(numbers)] = numbers
    return (table if is_complex else table[..., :1]), position


def write_raw(path, name, vectors, title="orgion", complex_values=False):
    """Write one binary plot: vectors is an ordered mapping, its first entry the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[key], dtype=complex if complex_values else float) for key in names]
    points = len(columns[0])
    if any(len(column) != points for column in columns):
        raise ValueError("every vector needs the same length")
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [f"Title: {title}", "Date: -", f"Plotname: {name}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{key}\t{kinds.get(key, 'voltage')}" for index, key in enumerate(names)]
    lines.append("Binary:")
    if complex_values:
        table = np.stack([np.stack([column.real, column.imag], axis=-1) for column in columns], axis=1)
    else:
        table = np.stack(columns, axis=1)
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())

