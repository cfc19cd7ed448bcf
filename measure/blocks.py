# ------------------------------------------------------------------------------
# measure/blocks.py  model parameters from the block simulations
# ------------------------------------------------------------------------------
"""Model parameters from the block simulations of the model benches.

The staircase record (columns time, clk, vsrc, vhold, vout) holds one period
a level: a warm-up period, the levels at trim code 16 in rising order, a
full-scale step down and one up at track start, then the middle level at
codes 0 and 31. The levels are 13 evenly spaced from 0.15 V to the top of the
range, and five more about each of two edges, where the held
error bends: the pairs' crossover and the P pair's edge near the top. The
edges are found by a slow ramp of the buffer in the same session. The top is VDD - 0.15 V in the
1.8 V range and min(VDD - 0.15 V, 1.65 V) in the 1.2 V range. At each level
the pedestal is the hold node 0.5 us after the falling edge less the input,
with the droop over those 0.5 us taken off, the droop rate is the slope of
the hold node from 0.5 us to 5.5 us, and the buffer error is VOUT less the
gain times the hold node at the sample, 3 us after the edge. The gain is one
in the 1.8 V range. In the 1.2 V range it is the rise of VOUT over the rise
of the hold node between the end levels, so the buffer error there is the
offset and the nonlinearity about that line. The nonlinearity is the buffer
error less its value at the middle level, and the untrimmed offset is that
value less half a trim step, since code 16 corrects by +0.5 step.

The slew rates are 60 % of the step over the time from 20 % to 80 % of it,
and the track time constant is the time from the source edge until the hold
node has covered 1 - 1/e of its step, the mean of both directions. The
settling time constant of VOUT is taken from the tail of the same steps, the
time from 10 % to 1 % of the step left over ln 10, the mean of both
directions. The 1.2 V range's model uses it, because VOUT recovers there
through the divider, outside the buffer's loop.

In the last period the source ramps through the falling edge. The hold node
follows a ramp one track time constant late, so the input that it holds,
once the pedestal and droop are taken off, dates from the moment that the
switch opens less that time constant. The aperture delay is that moment
after the clock edge. A switch that does not follow the input gives a
negative delay, which the model cannot take. The parameter is then zero, and
the measured delay is kept beside it.
"""

import math

import numpy as np

from measure.held import (INPUT_LEAD, RANGE_GAIN, SAMPLE_DELAY, falling_edges, range12_input_top,
                          read_record, value_at)
from measure.table import MeasureError

RECORD_COLUMNS = ("time", "clk", "vsrc", "vhold", "vout")
LEVELS = 13                  # evenly spaced, before the edge levels
LEVEL_MARGIN_V = 0.15
WARM_UP = 1
EDGE_OFFSETS_V = (-0.045, -0.015, 0.015, 0.045, 0.075)
EDGE_SPACING_V = 0.01         # closest an edge level may come to another
EDGE_SLOPE = 0.5              # of the P tail's swing against the input
APERTURE_SLOPE = 0.05e6      # V/s, through the falling edge
APERTURE_LEAD_V = 0.15       # below VDD / 2 at track start
TABLE_CODE = 16
LOW_CODE = 0
HIGH_CODE = 31
MID_CODE = 15.5

PERIOD_S = 10e-6
TRACK_S = 3e-6
PEDESTAL_DELAY_S = 0.5e-6
SAMPLE_DELAY_S = SAMPLE_DELAY
DROOP_END_S = 5.5e-6
INPUT_LEAD_S = INPUT_LEAD
LEVEL_SLACK_V = 1e-3
TAIL_START = 0.1             # of the step left, settling tail
TAIL_END = 0.01
RANGE12_GAIN = RANGE_GAIN
RANGE12_GAIN_SLACK = 0.05

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def range_top(vdd, range12=False):
    """Top of the input range in volts."""
    return range12_input_top(vdd) if range12 else vdd - LEVEL_MARGIN_V


def levels(vdd, range12=False, extra=()):
    """Staircase input levels in volts, rising.

    The evenly spaced levels span the input range, and each extra level
    inside it joins them unless it lies within EDGE_SPACING_V of one kept.
    """
    top = range_top(vdd, range12)
    kept = list(np.linspace(LEVEL_MARGIN_V, top, LEVELS))
    for level in sorted(extra):
        if not math.isfinite(level):
            raise MeasureError(f"extra level {level} is not finite")
        if LEVEL_MARGIN_V < level < top and min(abs(level - other) for other in kept) >= EDGE_SPACING_V:
            kept.append(round(level, 6))
    return np.array(sorted(kept))


def middle(vdd, range12=False):
    """Middle evenly spaced level, VDD / 2 in the 1.8 V range."""
    return float(np.linspace(LEVEL_MARGIN_V, range_top(vdd, range12), LEVELS)[LEVELS // 2])


class Layout:
    """Period numbers of a staircase with a number of levels."""

    def __init__(self, count):
        self.fall = WARM_UP + count
        self.rise = self.fall + 1
        self.low_code = self.rise + 1
        self.high_code = self.low_code + 1
        self.aperture = self.high_code + 1
        self.periods = self.aperture + 1


def staircase_layout(vdd, range12=False, extra=()):
    """Period numbers of the staircase with the levels of a range and extra levels."""
    return Layout(len(levels(vdd, range12, extra)))


# ------------------------------------------------------------------------------
# pair edges
# ------------------------------------------------------------------------------

EDGE_GRID_V = 0.005


def pair_edges(vin, tail_p, middle_v):
    """Input levels in volts of the pairs' crossover and of the P pair's edge.

    tail_p is the P tail's voltage while the input ramps slowly through the
    range with the buffer in unity gain. The tail follows the input with a
    slope near one while the P pair carries the tail current alone, and the
    slope dips where the electronic Zener hands the current to the N pair.
    The crossover is the lowest slope below middle_v, which must lie inside
    that span. Near the top the tail runs out of headroom and stops, and the P
    pair's edge is the last input at which the slope is still EDGE_SLOPE. At a
    high supply the P pair conducts to the top of the ramp, and has no edge.
    """
    vin = np.asarray(vin, dtype=float)
    tail = np.asarray(tail_p, dtype=float)
    if vin.size < 3 or tail.shape != vin.shape:
        raise MeasureError("the edge ramp needs three or more points, one tail voltage a point")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(tail))):
        raise MeasureError("the edge ramp is not finite")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the edge ramp's input does not rise")
    if not vin[0] < middle_v < vin[-1]:
        raise MeasureError(f"the edge ramp from {vin[0]:.4f} V to {vin[-1]:.4f} V misses {middle_v:.4f} V")

    grid = np.arange(vin[0], vin[-1], EDGE_GRID_V)
    slope = np.gradient(np.interp(grid, vin, tail), grid)
    lower = np.nonzero(grid <= middle_v)[0]
    lowest = lower[np.argmin(slope[lower])]
    if lowest in (lower[0], lower[-1]):
        raise MeasureError(f"the P tail's slope falls to the end of the span at {grid[lowest]:.4f} V, "
                           f"so the pairs cross over outside it")
    edges = [float(grid[lowest])]

    following = np.nonzero(slope >= EDGE_SLOPE)[0]
    last = following[-1] if following.size else -1
    if last <= lowest:
        raise MeasureError("the P tail never follows the input above the crossover")
    if last < grid.size - 1:
        share = (slope[last] - EDGE_SLOPE) / (slope[last] - slope[last + 1])
        edges.append(float(grid[last] + share * EDGE_GRID_V))
    return edges


def edge_levels(edges):
    """Extra staircase levels around each pair edge."""
    return [edge + offset for edge in edges for offset in EDGE_OFFSETS_V]


# ------------------------------------------------------------------------------
# staircase
# ------------------------------------------------------------------------------

def crossing(time, signal, start, stop, level):
    """First time in [start, stop] at which signal crosses level."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], signal[inside] - level
    change = np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    if change.size == 0:
        raise MeasureError(f"no crossing of {level:.4f} V between {start:.4g} and {stop:.4g} s")
    k = change[0]
    return float(t[k] + (t[k + 1] - t[k]) * v[k] / (v[k] - v[k + 1]))


def step_figures(record, start, edge):
    """Slew rate of VOUT in V/us, track time constant of the hold node in s and
    settling time constant of VOUT in s, for the step that the source takes at
    the start of a period."""
    time = record["time"]
    before = value_at(time, record["vsrc"], start - INPUT_LEAD_S)
    after = value_at(time, record["vsrc"], edge - INPUT_LEAD_S)
    if abs(after - before) < 0.5:
        raise MeasureError(f"the source steps only {after - before:+.3f} V at {start:.4g} s")

    source_edge = crossing(time, record["vsrc"], start - PERIOD_S / 2, edge, 0.5 * (before + after))
    hold_start = value_at(time, record["vhold"], source_edge)
    hold_end = value_at(time, record["vhold"], edge - INPUT_LEAD_S)
    hold_mark = hold_start + (1 - math.exp(-1)) * (hold_end - hold_start)
    track_tau = crossing(time, record["vhold"], source_edge, edge, hold_mark) - source_edge

    out_start = value_at(time, record["vout"], source_edge)
    out_end = value_at(time, record["vout"], edge - INPUT_LEAD_S)
    low = crossing(time, record["vout"], source_edge, edge, out_start + 0.2 * (out_end - out_start))
    high = crossing(time, record["vout"], source_edge, edge, out_start + 0.8 * (out_end - out_start))
    slew = 0.6 * abs(out_end - out_start) / (high - low) * 1e-6

    # settling tail
    tail_start = crossing(time, record["vout"], source_edge, edge, out_end + TAIL_START * (out_start - out_end))
    tail_end = crossing(time, record["vout"], tail_start, edge, out_end + TAIL_END * (out_start - out_end))
    settle_tau = (tail_end - tail_start) / math.log(TAIL_START / TAIL_END)
    return slew, track_tau, settle_tau


def staircase(record, vdd, range12=False, extra=()):
    """Model parameters of the staircase record at supply vdd, in one range,
    with the extra levels that its deck was given."""
    time = record["time"]
    expected = levels(vdd, range12, extra)
    layout = staircase_layout(vdd, range12, extra)
    edges = falling_edges(time, record["clk"])
    if edges.size < layout.periods:
        raise MeasureError(f"{edges.size} falling clock edges, {layout.periods} expected")
    edges = edges[:layout.periods]
    centre = middle(vdd, range12)
    centre_index = int(np.argmin(np.abs(expected - centre)))

    # levels, hold node and VOUT at each sample
    rows = []
    for index, level in enumerate(expected):
        edge = edges[WARM_UP + index]
        vin = value_at(time, record["vsrc"], edge - INPUT_LEAD_S)
        if abs(vin - level) > LEVEL_SLACK_V:
            raise MeasureError(f"sample {WARM_UP + index} is at {vin:.4f} V, not {level:.4f} V")
        early = value_at(time, record["vhold"], edge + PEDESTAL_DELAY_S)
        sample = value_at(time, record["vhold"], edge + SAMPLE_DELAY_S)
        late = value_at(time, record["vhold"], edge + DROOP_END_S)
        droop = (late - early) / (DROOP_END_S - PEDESTAL_DELAY_S)
        pedestal = early - droop * PEDESTAL_DELAY_S - level
        out = value_at(time, record["vout"], edge + SAMPLE_DELAY_S)
        rows.append((level, pedestal, sample, out, droop))
    rows = np.array(rows)

    # gain from the end levels
    gain = 1.0
    if range12:
        gain = (rows[-1, 3] - rows[0, 3]) / (rows[-1, 2] - rows[0, 2])
        if abs(gain - RANGE12_GAIN) > RANGE12_GAIN_SLACK * RANGE12_GAIN:
            raise MeasureError(f"the 1.2 V range has a gain of {gain:.4f}, not near {RANGE12_GAIN:.4f}")
    buffer = rows[:, 3] - gain * rows[:, 2]

    # Trim step from codes 0 and 31 at the middle level, taken on the
    # buffer's own error so that a fault of the sampler cannot reverse it.
    outputs = {}
    for period in (layout.low_code, layout.high_code):
        vin = value_at(time, record["vsrc"], edges[period] - INPUT_LEAD_S)
        if abs(vin - centre) > LEVEL_SLACK_V:
            raise MeasureError(f"sample {period} is at {vin:.4f} V, not {centre:.4f} V")
        instant = edges[period] + SAMPLE_DELAY_S
        outputs[period] = (value_at(time, record["vout"], instant)
                           - gain * value_at(time, record["vhold"], instant))
    trim_step = (outputs[layout.high_code] - outputs[layout.low_code]) / (HIGH_CODE - LOW_CODE)
    if trim_step <= 0:
        raise MeasureError(f"the held error falls with the trim code ({trim_step * 1e3:+.4f} mV a step)")

    offset = buffer[centre_index] - trim_step * (TABLE_CODE - MID_CODE)

    slew_fall, tau_fall, settle_fall = step_figures(record, edges[layout.fall] - TRACK_S, edges[layout.fall])
    slew_rise, tau_rise, settle_rise = step_figures(record, edges[layout.rise] - TRACK_S, edges[layout.rise])
    if slew_fall <= 0 or slew_rise <= 0:
        raise MeasureError("a slew rate is not positive")
    if settle_fall <= 0 or settle_rise <= 0:
        raise MeasureError("a settling time constant is not positive")
    track_tau = 0.5 * (tau_rise + tau_fall)
    table = np.column_stack([rows[:, 0], rows[:, 1], buffer, rows[:, 4]])
    aperture = aperture_delay(record, edges[layout.aperture], table, track_tau)

    return {
        "gain":               gain,
        "offset_mv":          offset * 1e3,
        "trim_step_mv":       trim_step * 1e3,
        "slew_rise_v_per_us": slew_rise,
        "slew_fall_v_per_us": slew_fall,
        "settle_tail_ns":     0.5 * (settle_rise + settle_fall) * 1e9,
        "track_tau_ns":       track_tau * 1e9,
        "aperture_ns":        max(aperture, 0.0) * 1e9,
        "aperture_measured_ns": aperture * 1e9,
        "table": [
            (level, pedestal * 1e3, (error - buffer[centre_index]) * 1e3, droop * 1e3 * 1e-6)
            for level, pedestal, error, droop in table
        ],
    }


def aperture_delay(record, edge, table, track_tau):
    """Time in s from the falling clock edge until the switch opens."""
    time = record["time"]
    span = 1e-6
    slope = (value_at(time, record["vsrc"], edge + span)
             - value_at(time, record["vsrc"], edge - span)) / (2 * span)
    if abs(slope - APERTURE_SLOPE) > 0.1 * APERTURE_SLOPE:
        raise MeasureError(f"the source ramps at {slope * 1e-6:.4f} V/us through the last edge, "
                           f"not {APERTURE_SLOPE * 1e-6:.4f} V/us")
    level = value_at(time, record["vsrc"], edge)
    early = value_at(time, record["vhold"], edge + PEDESTAL_DELAY_S)
    pedestal = np.interp(level, table[:, 0], table[:, 1])
    droop = np.interp(level, table[:, 0], table[:, 3])
    held_input = early - droop * PEDESTAL_DELAY_S - pedestal
    return (held_input - level) / slope + track_tau


def read_staircase(path, vdd, range12=False, extra=()):
    return staircase(read_record(path, RECORD_COLUMNS), vdd, range12, extra)


# ------------------------------------------------------------------------------
# loop, noise and hold capacitance
# ------------------------------------------------------------------------------

def settle_tau_ns(ugf_hz):
    if not ugf_hz > 0:
        raise MeasureError(f"unity-gain frequency {ugf_hz} Hz is not positive")
    return 1e9 / (2 * math.pi * ugf_hz)


FILTER_PASS_SLACK = 0.02      # of unity, below the pole


def filter_tau_ns(frequency_hz, magnitude):
    """Time constant in ns of a first-order low pass from its response.

    The pole is where the magnitude falls through 1/sqrt(2), interpolated on
    logarithmic frequency. The response must pass near unity at its first
    frequency and fall through the pole inside the sweep.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("the filter response needs two or more points, one gain a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("the filter response is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the filter response's frequency does not rise")
    if abs(gain[0] - 1) > FILTER_PASS_SLACK:
        raise MeasureError(f"the filter passes {gain[0]:.4f} of its input at {frequency[0]:.4g} Hz, not 1")
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError("the filter response never falls to 1/sqrt(2)")
    k = below[0]
    level = 1 / math.sqrt(2)
    share = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
    pole = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return 1e9 / (2 * math.pi * pole)


def ktc_noise_uv(capacitance_f, temp_c):
    """RMS kT/C noise in uV of a capacitance at a temperature in degrees C."""
    if not capacitance_f > 0:
        raise MeasureError(f"capacitance {capacitance_f} F is not positive")
    if temp_c + KELVIN <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) / capacitance_f) * 1e6


def largest_noise_uv(figures):
    """Largest of the integrated output noise figures in uV, each from .noise at one input level."""
    values = [float(value) for value in figures]
    if not values:
        raise MeasureError("no noise figure")
    for value in values:
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"integrated output noise {value} uV is not positive")
    return max(values)


# ------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------

SCALARS = ("track_tau_ns", "aperture_ns", "settle_tau_ns", "filter_tau_ns", "slew_rise_v_per_us",
           "slew_fall_v_per_us", "offset_mv", "trim_step_mv", "noise_ktc_uv", "noise_buffer_uv",
           "noise_filter_uv",
           "range12_gain", "range12_settle_tau_ns", "range12_slew_rise_v_per_us",
           "range12_slew_fall_v_per_us", "range12_offset_mv", "range12_trim_step_mv",
           "range12_noise_buffer_uv", "range12_noise_divider_uv")
TABLES = (("table", "level"), ("range12_table", "range12_level"))


def flat_tables(parameters):
    """A copy of the parameters whose tables carry no bend.

    Each level keeps its droop, takes the pedestal of the table's middle level
    and no nonlinearity, so the model applies only the gain, the offset and
    that pedestal. The model_match bench compares such a model with the full
    one to show that the table carries the transistors' held-error bend.
    """
    flat = dict(parameters)
    for table, _ in TABLES:
        rows = parameters[table]
        middle = rows[len(rows) // 2][1]
        flat[table] = [(level, middle, 0.0, droop) for level, _, _, droop in rows]
    return flat


def parameter_text(parameters):
    """Text of the model's parameter file: one scalar a line, then each range's table."""
    lines = []
    for name in SCALARS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        lines.append(f"{name:<27s} {value:.9g}")
    for table, key in TABLES:
        for row in parameters[table]:
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"a value of {table} is not finite")
            lines.append(f"{key} " + " ".join(f"{value:.9g}" for value in row))
    return "\n".join(lines) + "\n"
