"""Vectors written by ngspice wrdata with wr_singlescale and wr_vecnames.

    read_vectors(path) -> dict[str, numpy.ndarray]
    require(vectors, name) -> numpy.ndarray

Names are lower-cased and the first entry is the scale (time, or the swept
source of a DC analysis).
"""

from pathlib import Path

import numpy as np

from measure import MeasureError


def _number(field):
    try:
        return float(field)
    except ValueError:
        return None


def _number_in(path, line, name, field):
    value = _number(field)
    if value is None:
        raise MeasureError(f"{path}, line {line}: {name} is {field!r}, not a number")
    return value


def read_vectors(path):
    """Read a wrdata file into vectors keyed by lower-case name, scale first."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    # Header
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in lines[0].split()]
    if not names:
        raise MeasureError(f"{path}, line 1: blank, expected vector names")
    if any(_number(name) is not None for name in names):
        raise MeasureError(f"{path}, line 1: numbers where vector names belong (set wr_vecnames)")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}: vector {name} has two columns (complex, or named twice)")

    # Rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values, expected {len(names)}")
        rows.append(fields)
    if not rows:
        raise MeasureError(f"{path}: vector names but no data")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = np.array([
            [_number_in(path, number, name, field) for name, field in zip(names, fields)]
            for number, fields in enumerate(rows, start=2)
        ])

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}, line {row + 2}: {names[column]} is {data[row, column]}")

    # Scale
    steps = np.diff(data[:, 0])
    if names[0] == "time":
        # Steps finer than the printed digits show up as repeated times, so
        # the message points at numdgt.
        backward = np.flatnonzero(steps <= 0)
        if backward.size:
            row = backward[0] + 1
            raise MeasureError(
                f"{path}, line {row + 2}: time {data[row, 0]:.7e} does not increase"
                " (raise numdgt if the steps are finer than the printed digits)")
    elif steps.size and not (np.all(steps > 0) or np.all(steps < 0)):
        direction = np.sign(steps[0])
        row = 1 if direction == 0 else np.flatnonzero(np.sign(steps) != direction)[0] + 1
        raise MeasureError(f"{path}, line {row + 2}: sweep scale {names[0]} is not monotonic")

    return dict(zip(names, data.T.copy()))


def require(vectors, name):
    """Return one vector, or raise naming it and the vectors present."""
    key = name.lower()
    if key not in vectors:
        present = ", ".join(vectors) or "none"
        raise MeasureError(f"no vector {key}; present: {present}")
    return vectors[key]
