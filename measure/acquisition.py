# ------------------------------------------------------------------------------
# measure/acquisition.py  acquisition time of the whole macro
# ------------------------------------------------------------------------------
"""Acquisition time from the record of the acquisition bench.

The bench writes held.txt in $SIGNOFF_DIR with wrdata (columns time, clk,
vsrc, vout). The source steps between 0.15 V and VDD - 0.15 V, where VDD is
the clock's top level. A step is the source crossing the middle of that
range, and its lead is the time from the crossing to the next falling clock
edge. A hold whose own and previous period have no step is a reference, the
latest one at each level counts, and the first hold is never one. The held
error of a stepped hold is its sample (VOUT 3 us after the edge) minus the
reference sample at the level it stepped to.

For each direction the acquisition time is the shortest lead for which the
error and the error at every longer lead are within 1 mV. It is measured
only if the longest lead passes and the shortest fails.

    python3 -m measure.acquisition

prints acquisition_us (the longer of both directions), acquisition_rise_us
and acquisition_fall_us, and the held error in mV of the step 1.0 us before
its edge in each direction (held_error_1us_rise_mv, held_error_1us_fall_mv),
after a line for each stepped hold. A missing, short or garbled record, a
record without exactly one step at 1.0 us in each direction, or an answer
that the leads do not bracket, exits non-zero without a figure.
"""

import sys

import numpy as np

from measure.held import (FILE_NAME, INPUT_LEAD, SAMPLE_DELAY, falling_edges, print_figures, read_record,
                          record_path, value_at)
from measure.table import MeasureError

NAMES = ("time", "clk", "vsrc", "vout")
LOW_LEVEL = 0.15
TOP_MARGIN = 0.15
LEVEL_TOLERANCE = 0.01
STEP_SETTLE = 20e-9
LIMIT = 1e-3
LEAD_GRID = 1e-9
REPORTED_LEAD = 1.0e-6


# ------------------------------------------------------------------------------
# source and holds
# ------------------------------------------------------------------------------

def source_levels(record):
    """Low and high source level, checked against 0.15 V and VDD - 0.15 V.

    VDD is the median of the clock's top half, because the clock
    overshoots at its edges.
    """
    clk = record["clk"]
    supply = float(np.median(clk[clk > 0.5 * np.max(clk)]))
    low, high = LOW_LEVEL, supply - TOP_MARGIN
    lowest, highest = float(np.min(record["vsrc"])), float(np.max(record["vsrc"]))
    if abs(lowest - low) > LEVEL_TOLERANCE or abs(highest - high) > LEVEL_TOLERANCE:
        raise MeasureError(f"the source spans {lowest:.4g} V to {highest:.4g} V, "
                           f"not full scale ({low:.4g} V to {high:.4g} V)")
    return low, high


def input_steps(record, low, high):
    """Times and directions (+1 up, -1 down) of full-scale source steps."""
    time, vsrc = record["time"], record["vsrc"]
    middle = 0.5 * (low + high)
    above = vsrc > middle
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (vsrc[index] - middle) / (vsrc[index] - vsrc[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)

    # a step must run from one level to the other
    for instant, direction in zip(times, directions):
        start, end = (low, high) if direction > 0 else (high, low)
        before = value_at(time, vsrc, max(instant - STEP_SETTLE, time[0]))
        after = value_at(time, vsrc, min(instant + STEP_SETTLE, time[-1]))
        if abs(before - start) > LEVEL_TOLERANCE or abs(after - end) > LEVEL_TOLERANCE:
            raise MeasureError(f"the source at {instant * 1e6:.4g} us moves from "
                               f"{before:.4g} V to {after:.4g} V, not full scale")
    return times, directions


def level_at_edge(record, edge, low, high):
    source = value_at(record["time"], record["vsrc"], edge - INPUT_LEAD)
    if abs(source - low) <= LEVEL_TOLERANCE:
        return "low"
    if abs(source - high) <= LEVEL_TOLERANCE:
        return "high"
    raise MeasureError(f"the source is {source:.4g} V at the edge at {edge * 1e6:.4g} us")


def classify_holds(record):
    """Stepped holds as (direction, lead, sample) and reference samples by level."""
    time = record["time"]
    low, high = source_levels(record)
    steps, directions = input_steps(record, low, high)
    edges = falling_edges(time, record["clk"])
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} holds, too few for a reference")

    stepped, references = [], {}
    for number in range(1, len(edges)):
        edge = edges[number]
        sample = value_at(time, record["vout"], edge + SAMPLE_DELAY)
        in_period = np.nonzero((steps > edges[number - 1]) & (steps <= edge))[0]
        if len(in_period) > 1:
            raise MeasureError(f"{len(in_period)} steps before the edge at {edge * 1e6:.4g} us")
        if len(in_period) == 1:
            step = in_period[0]
            lead = round((edge - steps[step]) / LEAD_GRID) * LEAD_GRID
            stepped.append((int(directions[step]), lead, sample))
            continue
        quiet_since = edges[number - 2] if number >= 2 else None
        if quiet_since is not None and not np.any((steps > quiet_since) & (steps <= edge)):
            references[level_at_edge(record, edge, low, high)] = sample
    return stepped, references


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def acquisition_time(leads_errors, direction):
    """Shortest lead that passes together with every longer one, in seconds."""
    if len(leads_errors) < 2:
        raise MeasureError(f"{len(leads_errors)} {direction} steps, at least 2 needed")
    ordered = sorted(leads_errors, key=lambda pair: pair[0], reverse=True)
    longest, error = ordered[0]
    if abs(error) > LIMIT:
        raise MeasureError(f"{direction}: the longest lead, {longest * 1e6:.4g} us, "
                           f"leaves {error * 1e3:.3g} mV, so the leads do not bracket the answer")
    shortest = longest
    for lead, error in ordered[1:]:
        if abs(error) > LIMIT:
            return shortest
        shortest = lead
    raise MeasureError(f"{direction}: the shortest lead, {shortest * 1e6:.4g} us, "
                       f"already passes, so the leads do not bracket the answer")


def error_at_lead(leads_errors, lead, direction):
    """Held error of the one step at a lead, in volts."""
    found = [error for step_lead, error in leads_errors if abs(step_lead - lead) < LEAD_GRID / 2]
    if len(found) != 1:
        raise MeasureError(f"{direction}: {len(found)} steps {lead * 1e6:.4g} us before an edge, 1 needed")
    return found[0]


def held_errors(record):
    """Lists of (lead, held error) for the rising and the falling steps."""
    stepped, references = classify_holds(record)
    missing = [level for level in ("low", "high") if level not in references]
    if missing:
        raise MeasureError(f"no reference hold at the {' or '.join(missing)} level")
    rise = [(lead, sample - references["high"]) for direction, lead, sample in stepped if direction > 0]
    fall = [(lead, sample - references["low"]) for direction, lead, sample in stepped if direction < 0]
    return rise, fall


def acquisition_figures(rise, fall):
    rise_time = acquisition_time(rise, "rise")
    fall_time = acquisition_time(fall, "fall")
    return {
        "acquisition_us": max(rise_time, fall_time) * 1e6,
        "acquisition_rise_us": rise_time * 1e6,
        "acquisition_fall_us": fall_time * 1e6,
        "held_error_1us_rise_mv": error_at_lead(rise, REPORTED_LEAD, "rise") * 1e3,
        "held_error_1us_fall_mv": error_at_lead(fall, REPORTED_LEAD, "fall") * 1e3,
    }


def main(argv):
    if len(argv) != 1:
        print(f"usage: {argv[0]}", file=sys.stderr)
        return 2
    return print_figures("measure.acquisition", figures)


def figures():
    rise, fall = held_errors(read_record(record_path(), NAMES))
    for direction, pairs in (("rise", rise), ("fall", fall)):
        for lead, error in sorted(pairs, reverse=True):
            print(f"{direction} lead {lead * 1e6:6.3f} us  held error {error * 1e3:+8.3f} mV")
    return acquisition_figures(rise, fall)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
