"""Strict reader for ngspice ``wrdata`` files.

The bench must ``set wr_singlescale`` and ``set wr_vecnames``. The file then
has one header line of vector names and whitespace-separated rows. The first
column is the scale (time or frequency). A real vector takes one column and a
complex vector two adjacent columns under the same name (real, imaginary).
"""

import math
from pathlib import Path

import numpy as np

from mellow.measure import MeasureError


class Record:
    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __len__(self):
        return len(self.scale)

    def _vector(self, name):
        if name not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path.name}: no vector {name} (vectors: {known})")
        return self.vectors[name]

    def real(self, name):
        values = self._vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name}: vector {name} is complex, a real vector is needed")
        return values

    def complex(self, name):
        values = self._vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name}: vector {name} is real, a complex vector is needed")
        return values


def _columns(path, names):
    """Group header names into (name, first column, width) with width 2 for complex vectors."""
    groups = []
    column = 1
    while column < len(names):
        name = names[column]
        width = 2 if column + 1 < len(names) and names[column + 1] == name else 1
        groups.append((name, column, width))
        column += width

    seen = set()
    for name, _, _ in groups:
        if name == names[0]:
            raise MeasureError(f"{path.name}: the scale {name} appears again in the header, "
                               "the bench must set wr_singlescale")
        if name in seen:
            raise MeasureError(f"{path.name}: vector {name} appears more than once in the header")
        seen.add(name)
    return groups


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def read(path, scale=None, min_points=2):
    """Read a wrdata file into a Record; scale names the expected scale vector."""
    path = Path(path)
    return _parse(path, _lines(path), scale, min_points)


def read_blocks(path, count, scale=None, min_points=2):
    """Read a file that ngspice appended count times (set appendwrite), one Record a block."""
    path = Path(path)
    lines = _lines(path)
    starts = [number for number, line in enumerate(lines)
              if line.split() and not _is_number(line.split()[0])]
    if len(starts) != count:
        raise MeasureError(f"{path.name}: {len(starts)} blocks, {count} expected")
    if starts[0] != 0:
        raise MeasureError(f"{path.name}: no header line of vector names before line {starts[0] + 1}")
    ends = starts[1:] + [len(lines)]
    return [_parse(path, lines[start:end], scale, min_points) for start, end in zip(starts, ends)]


def _parse(path, lines, scale, min_points):
    lines = list(lines)
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path.name}: empty file")

    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise MeasureError(f"{path.name}: no header line of vector names, "
                           "the bench must set wr_vecnames")
    if len(names) < 2:
        raise MeasureError(f"{path.name}: the header names no vector after the scale")
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path.name}: scale is {names[0]}, expected {scale}")
    groups = _columns(path, names)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}: line {number} has {len(fields)} fields, "
                               f"the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name}: line {number} holds NaN or infinity")
        rows.append(row)

    if len(rows) < min_points:
        raise MeasureError(f"{path.name}: {len(rows)} points, at least {min_points} are needed")
    table = np.array(rows)

    scale_values = table[:, 0]
    steps = np.diff(scale_values)
    if np.any(steps < 0):
        line = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{path.name}: the scale decreases at line {line}, "
                           "the file may hold more than one sweep")
    if scale_values[-1] <= scale_values[0]:
        raise MeasureError(f"{path.name}: the scale does not advance")

    vectors = {}
    for name, column, width in groups:
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column].copy()
    return Record(path, names[0], scale_values, vectors)


def write(path, scale_name, scale, vectors, digits=9):
    """Write vectors (name to real or complex array) in the layout that read() expects."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .{digits - 1}e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")
