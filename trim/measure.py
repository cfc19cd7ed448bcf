# ------------------------------------------------------------------------------
# trim/measure.py  held offset of one conversion
# ------------------------------------------------------------------------------

import math

import numpy as np

from measure.held import falling_edges
from measure.table import MeasureError, drop_repeated_times, read_table

HOLD_DELAY_S = 3e-6
MIN_CLOCK_SWING_V = 0.5
MIN_POINTS = 4


# ------------------------------------------------------------------ values

def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    return number


def held_offset_mv(vout_v, vin_v):
    """Held offset in mV from VOUT sampled 3 us into hold and the applied VIN."""
    return 1e3 * (_finite(vout_v, "VOUT") - _finite(vin_v, "VIN"))


def printed_value(reply, name):
    """Value that ngspice printed as `name = value`, from the lines of its reply."""
    wanted = name.lower()
    values = []
    for line in reply:
        label, equals, value = line.partition("=")
        if equals and label.strip().lower() == wanted:
            values.append(value.strip())
    if len(values) != 1:
        raise MeasureError(f"{name} printed {len(values)} times, once expected")
    return _finite(values[0], name)


# ------------------------------------------------------------------ waveforms

def _trace(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds values that are not numbers") from None
    if array.ndim != 1 or array.size < MIN_POINTS:
        raise MeasureError(f"{name} has {array.size} points, at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds values that are not finite")
    return array


def waveform_offset_mv(time, clk, vout, vin, delay=HOLD_DELAY_S, threshold=None):
    """Held offset in mV, VOUT minus VIN at `delay` after the first falling CLK edge.

    CLK is the clock at the macro pin (high = track). The threshold defaults to
    the middle of the clock swing seen in the record.
    """
    time = _trace(time, "time")
    traces = [_trace(trace, name) for trace, name in ((clk, "CLK"), (vout, "VOUT"), (vin, "VIN"))]
    if any(trace.size != time.size for trace in traces):
        raise MeasureError("time, CLK, VOUT and VIN differ in length")
    record = drop_repeated_times(dict(zip(("time", "clk", "vout", "vin"), (time, *traces))))
    time, clk, vout, vin = (record[name] for name in ("time", "clk", "vout", "vin"))

    if threshold is None:
        if clk.max() - clk.min() < MIN_CLOCK_SWING_V:
            raise MeasureError(f"CLK swings {clk.max() - clk.min():.3f} V, no clock edge")
        threshold = 0.5 * (clk.max() + clk.min())
    edges = falling_edges(time, clk, threshold)
    if edges.size == 0:
        raise MeasureError("no falling CLK edge in the record")

    instant = edges[0] + delay
    if instant > time[-1]:
        raise MeasureError(
            f"record ends at {time[-1]:.4g} s, before the sample at {instant:.4g} s")
    return held_offset_mv(np.interp(instant, time, vout), np.interp(instant, time, vin))


# ------------------------------------------------------------------ ngspice wrdata files

def file_offset_mv(path, time="time", clk="v(clk)", vout="v(vout)", vin="v(src)",
                   delay=HOLD_DELAY_S):
    columns = read_table(path, [time, clk, vout, vin], min_rows=MIN_POINTS)
    return waveform_offset_mv(columns[time], columns[clk], columns[vout], columns[vin], delay)
