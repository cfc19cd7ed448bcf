# ------------------------------------------------------------------------------
# measure/held.py  held-sample figures of the whole-macro benches
# ------------------------------------------------------------------------------
"""Held samples of the function, settle and startup benches.

Each bench writes held.txt in $SIGNOFF_DIR with wrdata (one time scale, named
columns time, clk, vsrc, vout and, for the startup bench, vdd). Hold starts
where CLK falls through half of its top level, and a sample is VOUT 3 us
later. The input of a sample is the source voltage just before the edge,
since the source is still during that period. The function bench also
gives the spread of the held error (largest minus smallest) over its samples.
A time point that ngspice wrote twice is read once.

    python3 -m measure.held function|settle|startup

prints the bench's figures in mV. A missing, short or garbled file, or a
sample that falls outside the record, exits non-zero without a figure.
"""

import os
import sys

import numpy as np

from measure.table import MeasureError, drop_repeated_times, read_table

FILE_NAME = "held.txt"
SAMPLE_DELAY = 3e-6
HOLD_TIME = 7e-6
FINAL_MARGIN = 50e-9
INPUT_LEAD = 10e-9
STARTUP_HOLD = 3
SUPPLY_SETTLED = 0.99


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read_record(path, names):
    """Return a dict of columns, with a time scale that rises."""
    columns = read_table(path, names)
    try:
        return drop_repeated_times(columns)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# samples
# ------------------------------------------------------------------------------

def falling_edges(time, clk, threshold=None):
    """Times at which CLK falls through threshold, by default half of its top level."""
    if threshold is None:
        threshold = 0.5 * np.max(clk)
        if threshold <= 0:
            raise MeasureError("the clock never rises")
    above = clk > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clk[index] - threshold) / (clk[index] - clk[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, signal))


def held_samples(record, edges):
    """List of (input, sample, final) in volts, one for each edge."""
    time = record["time"]
    samples = []
    for edge in edges:
        samples.append((
            value_at(time, record["vsrc"], edge - INPUT_LEAD),
            value_at(time, record["vout"], edge + SAMPLE_DELAY),
            value_at(time, record["vout"], edge + HOLD_TIME - FINAL_MARGIN),
        ))
    return samples


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def function_figures(record):
    """Worst held sample against its input, after the first period."""
    edges = falling_edges(record["time"], record["clk"])
    samples = held_samples(record, edges)[1:]
    if not samples:
        raise MeasureError("no held sample after the first period")
    errors = [sample - source for source, sample, _ in samples]
    worst = max(errors, key=abs)
    return {
        "function_err_mv": abs(worst) * 1e3,
        "function_signed_mv": worst * 1e3,
        "function_spread_mv": (max(errors) - min(errors)) * 1e3,
    }


def settle_figures(record):
    """Stepped samples against their final value and their repeats.

    The bench holds a warm-up sample, then steps up, repeats that level,
    steps down and repeats that level: samples 1 to 4.
    """
    edges = falling_edges(record["time"], record["clk"])
    samples = held_samples(record, edges)
    if len(samples) < 5:
        raise MeasureError(f"{len(samples)} holds, 5 expected")
    stepped = samples[1:5]
    settle = max(abs(sample - final) for _, sample, final in stepped)
    history = max(abs(samples[1][1] - samples[2][1]), abs(samples[3][1] - samples[4][1]))
    return {"settle_err_mv": settle * 1e3, "history_err_mv": history * 1e3}


def startup_figures(record):
    """Held sample against its input at the third hold after the ramp."""
    time, vdd = record["time"], record["vdd"]
    settled = np.nonzero(vdd >= SUPPLY_SETTLED * vdd[-1])[0]
    if settled.size == 0:
        raise MeasureError("the supply never settles")
    ramp_end = time[settled[0]]
    edges = [edge for edge in falling_edges(time, record["clk"]) if edge > ramp_end]
    if len(edges) < STARTUP_HOLD:
        raise MeasureError(f"{len(edges)} holds after the ramp, {STARTUP_HOLD} expected")
    source, sample, _ = held_samples(record, [edges[STARTUP_HOLD - 1]])[0]
    return {"startup_err_mv": abs(sample - source) * 1e3}


BENCHES = {
    "function": (("time", "clk", "vsrc", "vout"), function_figures),
    "settle": (("time", "clk", "vsrc", "vout"), settle_figures),
    "startup": (("time", "clk", "vsrc", "vout", "vdd"), startup_figures),
}


def record_path():
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), FILE_NAME)


def print_figures(tool, figures):
    """Print the figures that figures() returns, or its error; the exit status."""
    try:
        result = figures()
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    names, figures = BENCHES[argv[1]]
    return print_figures("measure.held", lambda: figures(read_record(record_path(), names)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
