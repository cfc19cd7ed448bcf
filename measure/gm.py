# ------------------------------------------------------------------------------
# measure/gm.py  input-stage gm figures from the gm bench
# ------------------------------------------------------------------------------
"""Figures of the gm bench, read from gm_sweep.txt in $SIGNOFF_DIR.

The bench writes one row a common-mode step, with the common-mode voltage
first and the transconductance of the P pair (gm_p) and of the N pair (gm_n)
in siemens among the named columns. Only rows from 0.15 V to VDD-0.15 V are
judged, with VDD taken from $SIGNOFF_VDD.

The total gm is gm_p + gm_n. gm_mean_us is its mean over the judged rows and
gm_dev_pct the largest deviation from that mean, in percent of the mean.

The edges are referred to the crossover, the common-mode voltage at which the
falling gm_p meets the rising gm_n, where both pairs have the same gm g_x.
p_edge_v is the first voltage above the crossover at which gm_p has fallen to
g_x / 2, and n_edge_v the last one below it at which gm_n is down to g_x / 2.
Both are interpolated linearly between steps.

A missing, short or garbled file, pairs in the wrong order or an edge outside
the sweep make the script exit non-zero without printing a figure.
"""

import os
import sys

from measure.table import MeasureError, read_table

FILE_NAME = "gm_sweep.txt"
RANGE_MARGIN = 0.15
STEP = 0.01
STEP_TOLERANCE = 1e-3
MIN_ROWS = 20


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Return the common-mode voltages and both pairs' gm from a wrdata file."""
    table = read_table(path, ("gm_p", "gm_n"), scale="vcm")
    return table["vcm"].tolist(), table["gm_p"].tolist(), table["gm_n"].tolist()


def judged_rows(vcm, gm_p, gm_n, vdd):
    """Keep the rows from 0.15 V to VDD-0.15 V and check the steps."""
    low, high = RANGE_MARGIN, vdd - RANGE_MARGIN
    rows = [(v, p, n) for v, p, n in zip(vcm, gm_p, gm_n)
            if low - STEP_TOLERANCE <= v <= high + STEP_TOLERANCE]
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{len(rows)} rows in the input range, at least {MIN_ROWS} expected")
    if abs(rows[0][0] - low) > STEP_TOLERANCE or abs(rows[-1][0] - high) > STEP_TOLERANCE:
        raise MeasureError(f"sweep covers {rows[0][0]:.3f} V to {rows[-1][0]:.3f} V, "
                           f"not {low:.3f} V to {high:.3f} V")
    for before, after in zip(rows, rows[1:]):
        if abs(after[0] - before[0] - STEP) > STEP_TOLERANCE:
            raise MeasureError(f"step of {after[0] - before[0]:.4f} V at {before[0]:.3f} V")
    return [list(column) for column in zip(*rows)]


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def crossing(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def deviation(gm):
    """Mean of gm and its largest deviation from the mean in percent."""
    mean = sum(gm) / len(gm)
    if mean <= 0:
        raise MeasureError("mean gm is not positive")
    worst = max(abs(value - mean) for value in gm)
    return mean, 100.0 * worst / mean


def edges(vcm, gm_p, gm_n):
    """Crossover gm and the P and N edges, as defined in the docstring."""
    difference = [p - n for p, n in zip(gm_p, gm_n)]
    if difference[0] <= 0 or difference[-1] >= 0:
        raise MeasureError("gm_p does not start above gm_n and end below it")
    cross = next(k for k in range(1, len(vcm)) if difference[k] <= 0)
    v_x = crossing(vcm[cross - 1], difference[cross - 1], vcm[cross], difference[cross], 0.0)
    weight = (v_x - vcm[cross - 1]) / (vcm[cross] - vcm[cross - 1])
    g_x = gm_p[cross - 1] + weight * (gm_p[cross] - gm_p[cross - 1])
    half = g_x / 2

    p_edge = None
    for k in range(cross, len(vcm)):
        if gm_p[k] <= half:
            p_edge = crossing(vcm[k - 1], gm_p[k - 1], vcm[k], gm_p[k], half)
            break
    n_edge = None
    for k in range(cross - 1, -1, -1):
        if gm_n[k] <= half:
            n_edge = crossing(vcm[k], gm_n[k], vcm[k + 1], gm_n[k + 1], half)
            break
    if p_edge is None or n_edge is None:
        raise MeasureError("a pair does not fall to half its crossover gm inside the sweep")
    return g_x, p_edge, n_edge


def figures(path, vdd):
    vcm, gm_p, gm_n = judged_rows(*read_sweep(path), vdd)
    gm = [p + n for p, n in zip(gm_p, gm_n)]
    mean, dev = deviation(gm)
    _, p_edge, n_edge = edges(vcm, gm_p, gm_n)
    return {
        "gm_dev_pct": dev,
        "gm_mean_us": mean * 1e6,
        "p_edge_v": p_edge,
        "n_edge_v": n_edge,
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        values = figures(os.path.join(folder, FILE_NAME), vdd)
    except (KeyError, ValueError) as error:
        print(f"gm: environment not set: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"gm: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
