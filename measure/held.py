# ------------------------------------------------------------------------------
# measure/held.py  held-sample figures of the whole-macro benches
# ------------------------------------------------------------------------------
"""Held samples of the whole-macro benches.

Each bench writes held.txt in $SIGNOFF_DIR with wrdata (one time scale, named
columns time, clk, vsrc, vout and the bench's own: vdd for startup, vdac for
kick, vdac and vdd for kick_crossover, range and the three outputs for
range_change). Hold starts where CLK falls through half of its top level,
and a sample is VOUT 3 us later. The input of a sample is the source voltage
just before the edge, since the source is still during that period. The
function bench also gives the spread of the held error (largest minus
smallest) over its samples. A time point that ngspice wrote twice is read
once.

In the 1.2 V range (range12_function) the held error is taken against two
thirds of the input, the gain comes from the lowest and highest level, and
the spread is that of the held errors about the line through those two.
The kick benches judge each sample against its own final value, with the
DAC joined from above or below it. The kick_crossover bench does the same at
every level of the crossover grid, with the DAC precharged to the far end of
the range (VDD - 0.15 V) and to mid-range (VDD / 2). The range_change bench
judges the first sample after each change of RANGE against the macro held
steady in the new range. The crossover_step bench judges each sample stepped
into the pairs' crossover against the same level converted after a period
without a step.

    python3 -m measure.held function|settle|startup|range12_function|kick|kick_crossover|range_change|crossover_step

prints the bench's figures in mV, and the gain error in %. A missing, short
or garbled file, a sample that falls outside the record, a staircase that
does not span the range, a kick or change missing in either direction, a
crossover level missing either precharge, a DAC precharged to neither, or a
crossover step that is missing or lands in a track exits non-zero without a
figure.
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

# 1.2 V range
RANGE_GAIN = 2.0 / 3.0
LOW_LEVEL = 0.15
TOP_MARGIN = 0.15
TOP_LIMIT = 1.65
LEVEL_TOLERANCE = 0.01

# kick, least distance of the DAC from the held value
KICK_SWING = 0.5

# crossover steps, each level reached from each start
CROSSOVER_STARTS = (0.15, 0.30)
CROSSOVER_LEVELS = tuple(round(0.40 + 0.02 * step, 2) for step in range(13))
TRACK_TIME = 3e-6
SOURCE_TOLERANCE = 1e-3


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


def range12_top(record):
    """Top of the 1.2 V range's input, from the clock's level.

    The median of the clock's top half stands for VDD, because the clock
    overshoots at its edges.
    """
    clk = record["clk"]
    supply = float(np.median(clk[clk > 0.5 * np.max(clk)]))
    return range12_input_top(supply)


def range12_input_top(vdd):
    """Top of the 1.2 V range's input at supply vdd, in volts."""
    return min(vdd - TOP_MARGIN, TOP_LIMIT)


def range12_function_figures(record):
    """Held samples against two thirds of the input, after the first period."""
    edges = falling_edges(record["time"], record["clk"])
    samples = held_samples(record, edges)[1:]
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} held samples after the first period, 2 expected")
    inputs = np.array([source for source, _, _ in samples])
    held = np.array([sample for _, sample, _ in samples])

    low, high = int(np.argmin(inputs)), int(np.argmax(inputs))
    top = range12_top(record)
    if abs(inputs[low] - LOW_LEVEL) > LEVEL_TOLERANCE or abs(inputs[high] - top) > LEVEL_TOLERANCE:
        raise MeasureError(f"the staircase spans {inputs[low]:.4g} V to {inputs[high]:.4g} V, "
                           f"not {LOW_LEVEL:.4g} V to {top:.4g} V")

    errors = held - RANGE_GAIN * inputs
    worst = float(errors[np.argmax(np.abs(errors))])
    gain = (held[high] - held[low]) / (inputs[high] - inputs[low])
    gain_error = gain / RANGE_GAIN - 1
    about_line = held - (held[low] + gain * (inputs - inputs[low]))
    return {
        "function_err_mv": abs(worst) * 1e3,
        "function_signed_mv": worst * 1e3,
        "gain_err_pct": abs(gain_error) * 100,
        "gain_signed_pct": gain_error * 100,
        "function_spread_mv": float(np.max(about_line) - np.min(about_line)) * 1e3,
    }


def kick_figures(record):
    """Samples against their own final value, with the DAC joined at the edge.

    A hold is kicked up when the DAC sat above the sample's final value just
    before the edge, and down when it sat below. Each direction must occur,
    with the DAC at least KICK_SWING away, after the first period.
    """
    time = record["time"]
    edges = falling_edges(time, record["clk"])[1:]
    kicks = {"up": [], "down": []}
    for edge, (_, sample, final) in zip(edges, held_samples(record, edges)):
        dac = value_at(time, record["vdac"], edge - INPUT_LEAD)
        if abs(dac - final) < KICK_SWING:
            raise MeasureError(f"the DAC sits {abs(dac - final):.3g} V from the sample at "
                               f"{edge:.4g} s, at least {KICK_SWING} V expected")
        kicks["up" if dac > final else "down"].append(abs(sample - final))
    return worst_each_way(kicks, "kick", "no hold is kicked {direction}")


def kick_crossover_figures(record):
    """Crossover samples against their own final value, with the DAC far or mid-range.

    After the first period every input must lie on CROSSOVER_LEVELS, and the
    DAC must sit at the far end of the range (VDD - TOP_MARGIN) or at VDD / 2
    just before the edge. Every level must occur with each precharge.
    """
    time = record["time"]
    edges = falling_edges(time, record["clk"])[1:]
    kicks = []
    for edge, (held_input, sample, final) in zip(edges, held_samples(record, edges)):
        level = grid_value(CROSSOVER_LEVELS, held_input)
        if level is None:
            raise MeasureError(f"the input {held_input:.4g} V before {edge:.4g} s is off the grid")
        supply = value_at(time, record["vdd"], edge - INPUT_LEAD)
        dac = value_at(time, record["vdac"], edge - INPUT_LEAD)
        targets = {"far": supply - TOP_MARGIN, "mid": supply / 2}
        precharge = next((name for name, target in targets.items()
                          if abs(dac - target) < LEVEL_TOLERANCE), None)
        if precharge is None:
            raise MeasureError(f"the DAC sits at {dac:.4g} V before {edge:.4g} s, neither "
                               f"{targets['far']:.4g} V nor {targets['mid']:.4g} V")
        kicks.append((precharge, level, dac, sample - final))

    worst = {}
    for precharge in ("far", "mid"):
        for level in CROSSOVER_LEVELS:
            if not any(kick[:2] == (precharge, level) for kick in kicks):
                raise MeasureError(f"no sample at {level:.3g} V with the {precharge} precharge")
        worst[precharge] = max(abs(error) for name, _, _, error in kicks if name == precharge)

    _, level, dac, error = max(kicks, key=lambda kick: abs(kick[3]))
    return {
        "kick_cross_mv": abs(error) * 1e3,
        "kick_cross_signed_mv": error * 1e3,
        "kick_cross_level_v": level,
        "kick_cross_dac_v": dac,
        "kick_cross_far_mv": worst["far"] * 1e3,
        "kick_cross_mid_mv": worst["mid"] * 1e3,
    }


def range_change_figures(record):
    """First sample after each change of RANGE against its steady twin.

    A rise of RANGE is judged against vout_high, the macro held in the
    1.2 V range, and a fall against vout_low. Each change must fall in a
    hold, so that it comes before the next sample's track, and each
    direction must occur.
    """
    time, clk, level = record["time"], record["clk"], record["range"]
    threshold = 0.5 * np.max(level)
    if threshold <= 0:
        raise MeasureError("RANGE never rises")
    above = level > threshold
    changes = np.nonzero(above[:-1] != above[1:])[0]
    edges = falling_edges(time, clk)

    errors = {"up": [], "down": []}
    for index in changes:
        instant = time[index + 1]
        if clk[index + 1] > 0.5 * np.max(clk):
            raise MeasureError(f"RANGE changes at {instant:.4g} s, during track")
        later = edges[edges > instant]
        if later.size == 0:
            raise MeasureError(f"no hold after the change at {instant:.4g} s")
        rising = bool(above[index + 1])
        twin = record["vout_high" if rising else "vout_low"]
        changed = value_at(time, record["vout_change"], later[0] + SAMPLE_DELAY)
        steady = value_at(time, twin, later[0] + SAMPLE_DELAY)
        errors["up" if rising else "down"].append(abs(changed - steady))
    return worst_each_way(errors, "range_change", "RANGE never changes {direction}")


def crossover_figures(record):
    """Samples stepped into the crossover against the level held without a step.

    A sample is stepped when its input differs from that of the sample
    before it, and is a reference when the two agree; the first reference of
    a level is used. The source must stay at a judged sample's input through
    its whole track, so that the step lands in the hold before it. Every
    level of CROSSOVER_LEVELS must be reached from every start of
    CROSSOVER_STARTS and have a reference.
    """
    time, source = record["time"], record["vsrc"]
    edges = falling_edges(time, record["clk"])
    samples = held_samples(record, edges)

    references, stepped = {}, {}
    for index in range(1, len(samples)):
        held_input, sample, _ = samples[index]
        previous = samples[index - 1][0]
        level = grid_value(CROSSOVER_LEVELS, held_input)
        if level is None:
            continue
        track = (time >= edges[index] - TRACK_TIME) & (time <= edges[index] - INPUT_LEAD)
        if np.max(np.abs(source[track] - held_input)) > SOURCE_TOLERANCE:
            raise MeasureError(f"the source moves during the track before {edges[index]:.4g} s")
        if abs(previous - held_input) < SOURCE_TOLERANCE:
            references.setdefault(level, sample)
            continue
        start = grid_value(CROSSOVER_STARTS, previous)
        if start is not None:
            stepped[(start, level)] = sample

    errors = {}
    for level in CROSSOVER_LEVELS:
        if level not in references:
            raise MeasureError(f"no sample at {level:.3g} V without a step")
        for start in CROSSOVER_STARTS:
            if (start, level) not in stepped:
                raise MeasureError(f"no step from {start:.3g} V to {level:.3g} V")
            errors[(start, level)] = stepped[(start, level)] - references[level]

    start, level = max(errors, key=lambda key: abs(errors[key]))
    return {
        "crossover_err_mv": abs(errors[(start, level)]) * 1e3,
        "crossover_signed_mv": errors[(start, level)] * 1e3,
        "crossover_start_v": start,
        "crossover_level_v": level,
    }


def grid_value(grid, value):
    """The value of grid within SOURCE_TOLERANCE of value, or None."""
    for point in grid:
        if abs(value - point) < SOURCE_TOLERANCE:
            return point
    return None


def worst_each_way(errors, name, missing):
    """Worst error in mV of each direction, up and down, and of both.

    errors maps each direction to its error magnitudes in volts. A direction
    without one fails with the message missing.
    """
    for direction, values in errors.items():
        if not values:
            raise MeasureError(missing.format(direction=direction))
    worst = {direction: max(values) for direction, values in errors.items()}
    return {
        f"{name}_mv": max(worst.values()) * 1e3,
        f"{name}_up_mv": worst["up"] * 1e3,
        f"{name}_down_mv": worst["down"] * 1e3,
    }


BENCHES = {
    "function": (("time", "clk", "vsrc", "vout"), function_figures),
    "settle": (("time", "clk", "vsrc", "vout"), settle_figures),
    "startup": (("time", "clk", "vsrc", "vout", "vdd"), startup_figures),
    "range12_function": (("time", "clk", "vsrc", "vout"), range12_function_figures),
    "kick": (("time", "clk", "vsrc", "vout", "vdac"), kick_figures),
    "kick_crossover": (("time", "clk", "vsrc", "vout", "vdac", "vdd"), kick_crossover_figures),
    "range_change": (("time", "clk", "vsrc", "range", "vout_change", "vout_high", "vout_low"),
                     range_change_figures),
    "crossover_step": (("time", "clk", "vsrc", "vout"), crossover_figures),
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
