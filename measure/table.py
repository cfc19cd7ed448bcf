# ------------------------------------------------------------------------------
# measure/table.py  reads numeric tables with a header line
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

MIN_ROWS = 2


class MeasureError(ValueError):
    pass


def _rows(path, delimiter, min_rows):
    """Lower-case header and the body as an array, with every check applied.

    A missing or empty file, fewer than min_rows rows under the header, a
    row of another length than the header, a token that is not a number or
    a value that is not finite raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    lines = [(number, line.split(delimiter)) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [name.strip().lower() for name in lines[0][1]]
    body = lines[1:]
    if len(body) < min_rows:
        raise MeasureError(f"{path} has {len(body)} rows, at least {min_rows} expected")

    table = np.empty((len(body), len(header)))
    for index, (number, row) in enumerate(body):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number}: {len(row)} columns, {len(header)} expected")
        for column, token in enumerate(row):
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {token.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {token.strip()} is not finite")
            table[index, column] = value
    return header, table


def _columns(path, header, table, names):
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return {name: table[:, header.index(name.lower())] for name in names}


def read_table(path, names, scale=None, min_rows=MIN_ROWS):
    """Return the named columns of a wrdata file written with wr_vecnames.

    Names match the header whatever their case and come back as given. With
    scale given, the first column is also returned under that key, whatever
    the header calls it.
    """
    header, table = _rows(path, None, min_rows)
    columns = _columns(path, header, table, names)
    if scale is not None:
        columns[scale] = table[:, 0]
    return columns


def read_csv(path, names, min_rows=1):
    """Return the columns of a comma-separated log whose header is exactly names."""
    header, table = _rows(path, ",", min_rows)
    if header != [name.lower() for name in names]:
        raise MeasureError(f"{path} header is {','.join(header)}, not {','.join(names)}")
    return _columns(path, header, table, names)


def drop_repeated_times(columns, scale="time"):
    """Return the columns with each repeated time point kept once, the last.

    ngspice can write a breakpoint's time twice in a wrdata record. A time
    that falls raises MeasureError.
    """
    time = columns[scale]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"time falls at {time[1:][step < 0][0]:.6g} s")
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in columns.items()}
