"""ngspice raw file reader"""

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def canonical_name(name):
    """Return the lookup key of a vector name, so that v(x) and x, i(v1) and v1#branch match."""
    name = name.strip().lower()
    voltage = re.fullmatch(r"v\(([^,()]+)\)", name)
    if voltage:
        return voltage.group(1).strip()
    branch = re.fullmatch(r"(.+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    current = re.fullmatch(r"i\(([^,()]+)\)", name)
    if current:
        return f"i({current.group(1).strip()})"
    return name


class RawFile:
    def __init__(self, path, header, names, data):
        self.path = Path(path)
        self.title = header.get("title", "")
        self.plotname = header.get("plotname", "")
        self.flags = header.get("flags", "")
        self.names = names
        self.data = data
        # Keep names that appear twice, as ngspice writes the branch currents of a multi-port
        # XSPICE bridge, but refuse to read them
        self.index = {}
        self.ambiguous = set()
        for column, name in enumerate(names):
            key = canonical_name(name)
            if key in self.index:
                self.ambiguous.add(key)
            self.index[key] = column

    @property
    def points(self):
        return self.data.shape[0]

    @property
    def scale(self):
        return self.names[0].lower()

    def has(self, name):
        return canonical_name(name) in self.index

    def vector(self, name):
        key = canonical_name(name)
        if key not in self.index:
            raise RawFileError(f"{self.path}: no vector {name}")
        if key in self.ambiguous:
            raise RawFileError(f"{self.path}: vector {name} appears twice")
        return self.data[:, self.index[key]]

    @property
    def time(self):
        if self.scale != "time":
            raise RawFileError(f"{self.path}: scale is {self.scale}, not time")
        return self.data[:, 0]


def _split_header(blob, path):
    position = 0
    lines = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before Binary: or Values:")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            return lines, line.strip()[:-1].lower(), position
        lines.append(line)


def _parse_header(lines, path):
    header = {}
    names = []
    in_variables = False
    for line in lines:
        if in_variables and line[:1].isspace():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise RawFileError(f"{path}: bad variable line {line.strip()!r}")
            names.append(fields[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: bad header line {line!r}")
        key = key.strip().lower()
        in_variables = key == "variables"
        if in_variables and value.strip():
            raise RawFileError(f"{path}: variables must be listed one a line")
        header[key] = value.strip()

    # Check counts and flags
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except KeyError as missing:
        raise RawFileError(f"{path}: header has no {missing.args[0]} line") from None
    except ValueError:
        raise RawFileError(f"{path}: counts in the header are not integers") from None
    if variables < 2 or points < 2:
        raise RawFileError(f"{path}: {variables} variables and {points} points are too few")
    if len(names) != variables:
        raise RawFileError(f"{path}: header lists {len(names)} of {variables} variables")
    flags = header.get("flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise RawFileError(f"{path}: flags {header.get('flags')!r}, only real data is read")
    return header, names, variables, points


def _binary_values(blob, start, variables, points, path):
    size = variables * points * 8
    available = len(blob) - start
    if available < size:
        raise RawFileError(f"{path}: truncated, {available} of {size} data bytes")
    if available > size:
        if blob[start + size:].lstrip().startswith(b"Title:"):
            raise RawFileError(f"{path}: holds more than one plot")
        raise RawFileError(f"{path}: {available - size} bytes past the last point")
    return np.frombuffer(blob, dtype="<f8", count=variables * points, offset=start).reshape(points, variables)


def _ascii_values(blob, start, variables, points, path):
    text = blob[start:].decode("latin-1")
    if "Title:" in text:
        raise RawFileError(f"{path}: holds more than one plot")
    if "," in text:
        raise RawFileError(f"{path}: complex values are not read")
    if not text.endswith("\n"):
        raise RawFileError(f"{path}: truncated in the last value")
    tokens = text.split()
    width = variables + 1
    if len(tokens) != width * points:
        raise RawFileError(f"{path}: {len(tokens)} values where {width * points} were expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, width)
    except ValueError:
        raise RawFileError(f"{path}: non-numeric value in the data") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point indices out of order")
    return table[:, 1:]


def read_raw(path):
    """Read one real plot from a binary or ASCII ngspice raw file."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror or error}") from None

    lines, form, start = _split_header(blob, path)
    header, names, variables, points = _parse_header(lines, path)
    if form == "binary":
        data = _binary_values(blob, start, variables, points, path)
    else:
        data = _ascii_values(blob, start, variables, points, path)

    # Reject damaged data
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    if names[0].lower() == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise RawFileError(f"{path}: time goes backwards")
    return RawFile(path, header, names, np.array(data))


def write_raw(path, vectors, title="halver", binary=True):
    """Write real vectors (the first is the scale) in ngspice's raw format."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = ["time" if index == 0 else "current" if name.lower().startswith("i(") else "voltage"
             for index, name in enumerate(names)]
    header = [
        f"Title: {title}",
        "Date: unknown",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:" if binary else "Values:")
    text = "\n".join(header) + "\n"

    if binary:
        Path(path).write_bytes(text.encode("latin-1") + data.astype("<f8").tobytes())
        return
    rows = []
    for index, row in enumerate(data):
        rows.append(f" {index}\t{row[0]:.15e}")
        rows += [f"\t{value:.15e}" for value in row[1:]]
        rows.append("")
    Path(path).write_text(text + "\n".join(rows) + "\n", encoding="latin-1")
