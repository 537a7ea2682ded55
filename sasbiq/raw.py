"""Strict reader for single-plot ngspice raw files (binary and ASCII)."""

import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

FLAGS = {"real", "complex", "padded"}
HEADER_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")


class RawFileError(Exception):
    pass


class Raw:
    def __init__(self, path, plotname, names, vectors):
        self.path = path
        self.plotname = plotname
        self.names = names
        self._vectors = vectors

    @property
    def scale(self):
        return self._vectors[self.names[0]]

    def vector(self, name):
        found = self._matches(name)
        if not found:
            raise RawFileError(f"{self.path}: vector {name} not found (have {', '.join(self.names)})")
        if len(found) > 1:
            raise RawFileError(f"{self.path}: vector {name} is ambiguous ({', '.join(found)})")
        return self._vectors[found[0]]

    def _matches(self, name):
        # ngspice writes a voltage-typed vector as v(name) whether or not the
        # write command spelled it that way, so both spellings are accepted.
        key = name.lower()
        bare = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
        wanted = {key, bare, f"v({bare})"}
        return [n for n in self.names if n.lower() in wanted]


def parse_header(path, data):
    markers = [data.find(m) for m in (b"\nBinary:\n", b"\nValues:\n")]
    markers = [m for m in markers if m >= 0]
    if not markers:
        raise RawFileError(f"{path}: no Binary: or Values: line, not an ngspice raw file")
    end = min(markers)
    lines = data[:end].decode("ascii", errors="replace").splitlines()
    binary = data[end + 1:end + 8] == b"Binary:"

    # key lines
    fields = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: bad header line {line!r}")
        if key == "Variables":
            variable_lines = lines[number + 1:]
            break
        fields[key] = value.strip()
    else:
        raise RawFileError(f"{path}: header has no Variables: section")
    missing = [key for key in HEADER_KEYS if key not in fields]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")

    # flags and counts
    flags = set(fields["Flags"].lower().split())
    if flags - FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawFileError(f"{path}: unsupported flags {fields['Flags']!r}")
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count") from None
    if variables < 2 or points < 1:
        raise RawFileError(f"{path}: {variables} variables and {points} points is no data")

    # variable table
    names = []
    for index, line in enumerate(variable_lines):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(parts[1])
    if len(names) != variables:
        raise RawFileError(f"{path}: header says {variables} variables but lists {len(names)}")

    start = end + len(b"\nBinary:\n")
    return dict(plotname=fields["Plotname"], complex="complex" in flags, binary=binary,
                names=names, points=points, start=start)


def check_body(path, data, header):
    points, columns = header["points"], len(header["names"])
    body = data[header["start"]:]
    if header["binary"]:
        expected = points * columns * (16 if header["complex"] else 8)
        if len(body) < expected:
            raise RawFileError(f"{path}: truncated, {len(body)} of {expected} data bytes")
        if len(body) > expected:
            raise RawFileError(f"{path}: {len(body) - expected} bytes after the last point")
        return

    # ASCII rows are an index followed by one value per variable
    tokens = body.split()
    expected = points * (columns + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{path}: truncated, {len(tokens)} of {expected} data fields")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: {len(tokens) - expected} fields after the last point")
    for point in range(points):
        if tokens[point * (columns + 1)] != str(point).encode():
            raise RawFileError(f"{path}: point {point} is out of sequence")


def read_raw(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    data = path.read_bytes()
    header = parse_header(path, data)
    check_body(path, data, header)

    # spicelib logs its own complaints, which we turn into exceptions instead
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    try:
        # Read every trace in one pass. A lazy read goes through the file once
        # per trace, which took 16 s and 6 GB on a noise file of 1837 vectors.
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if len(raw.plots) != 1:
            raise RawFileError(f"{path}: {len(raw.plots)} plots, expected one")
        names = list(raw.get_trace_names())
        vectors = {name: np.array(raw.get_trace(name).get_wave()) for name in names}
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: spicelib could not read it ({type(error).__name__}: {error})") from None
    if names != header["names"]:
        raise RawFileError(f"{path}: spicelib read vectors {names}, header lists {header['names']}")

    # values
    for name, values in vectors.items():
        if len(values) != header["points"]:
            raise RawFileError(f"{path}: {name} has {len(values)} points, header says {header['points']}")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: {name} holds NaN or inf")
    scale = vectors[names[0]]
    if np.iscomplexobj(scale):
        if np.any(scale.imag != 0):
            raise RawFileError(f"{path}: scale {names[0]} is not real")
        vectors[names[0]] = scale.real

    result = Raw(path, header["plotname"], names, vectors)
    for name in required:
        result.vector(name)
    return result
