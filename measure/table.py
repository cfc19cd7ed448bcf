# ------------------------------------------------------------------------------
# measure/table.py  reads wrdata tables with a header line
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names, scale=None):
    """Return the named columns of a wrdata file written with wr_vecnames.

    With scale given, the first column is also returned under that key,
    whatever the header calls it.

    A missing file or column, fewer than three rows, rows of unequal length,
    a token that is not a number or a value that is not finite raises
    MeasureError.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no data")

    header = [name.lower() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number}: {len(row)} columns, {len(header)} expected")
    try:
        table = np.array([[float(token) for token in row] for row in rows[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line that is not numbers")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value that is not finite")
    columns = {name: table[:, header.index(name)] for name in names}
    if scale is not None:
        columns[scale] = table[:, 0]
    return columns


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
