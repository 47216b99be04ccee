"""Reader for files written by ngspice wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from meas import MeasurementError


def read(path, real_names=(), complex_names=()):
    """Return a dict of vector name to array, complex where the name has two columns.

    Every name in real_names and complex_names must be present with that kind.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such data file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header_number, header = lines[0]
    if _is_number(header[0]):
        raise MeasurementError(f"{path}:{header_number}: no header line (wr_vecnames not set?)")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")

    # numeric table
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
        if not np.all(np.isfinite(table[index])):
            raise MeasurementError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")

    # pair repeated names into complex vectors
    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise MeasurementError(
                f"{path}: vector {name!r} appears twice in the header (wr_singlescale not set?)")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1

    for name in real_names:
        _require(path, vectors, name, complex_wanted=False)
    for name in complex_names:
        _require(path, vectors, name, complex_wanted=True)
    return vectors


def _require(path, vectors, name, complex_wanted):
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name!r} (has {', '.join(vectors)})")
    if np.iscomplexobj(vectors[name]) != complex_wanted:
        kind = "complex" if complex_wanted else "real"
        raise MeasurementError(f"{path}: vector {name!r} is not {kind}")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
