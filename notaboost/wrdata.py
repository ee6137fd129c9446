import math
from pathlib import Path

import numpy as np

from notaboost.measure import MeasureError


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(header, path):
    """Map each vector name to its column, or to a (real, imaginary) pair."""
    if header[0] in header[1:]:
        raise MeasureError(f"{path}: scale {header[0]!r} repeated, write with 'set wr_singlescale'")

    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: vector {name!r} appears twice in the header")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = index
            index += 1
    return columns


def read_wrdata(path, names=None):
    """Read a file written by ngspice ``wrdata`` after ``set wr_singlescale``
    and ``set wr_vecnames``.

    The first header name is the scale (``time``, ``frequency``). A complex
    vector is written as a real and an imaginary column that carry the same
    name, and is returned as one complex array. The scale is returned as a
    real array and must be strictly increasing.

    With ``names`` given, the result holds the scale and exactly those
    vectors, and a missing name raises. Without it every vector is returned.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0][1]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line, write with 'set wr_vecnames'")
    columns = _columns(header, path)
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    if names is None:
        names = list(columns)
    names = [name for name in names if name != header[0]]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: vector(s) {', '.join(missing)} not in file "
                           f"(found {', '.join(columns) or 'none'})")

    # parse rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric entry") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite entry")
        rows.append(row)
    data = np.array(rows)

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}:{lines[bad + 1][0]}: scale {header[0]!r} not strictly "
                           f"increasing ({scale[bad - 1]:g} then {scale[bad]:g})")

    result = {header[0]: scale}
    for name in names:
        column = columns[name]
        if isinstance(column, tuple):
            result[name] = data[:, column[0]] + 1j * data[:, column[1]]
        else:
            result[name] = data[:, column].copy()
    return result


def read_printed(path, names):
    """Values that ngspice's print wrote as 'name = value' lines; every name must have a finite one."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: unreadable line '{line}'") from None
    if missing := [name for name in names if name not in values or not math.isfinite(values[name])]:
        raise MeasureError(f"{path} has no value for {', '.join(missing)}")
    return values
