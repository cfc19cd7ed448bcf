#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tests/cases/make_cases.py  writes the held, acquisition and loop records
# ------------------------------------------------------------------------------
"""Types out the records in tests/cases/held, acquisition and loop.

Every file there except the deliberately garbled ones is written by this
script; run it from the project root after changing a case. The held records
include those of the 1.2 V range, kick, crossover kick, range change and
crossover step benches. It also writes the repeated and falling time-point
variants of one trim conversion record, and the tester logs
tests/cases/trim/log_*.csv, header code,offset_mv,range.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 10e-6
FALL = 3e-6
VDD = 1.8


def clock(time, vdd=VDD):
    phase = np.mod(time, PERIOD)
    return np.where(phase < FALL, vdd, 0.0)


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join("%.9e" % value for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def grid(stop, spacing=0.1e-6, steps=()):
    """A regular grid with points 1 ns either side of every clock edge and step."""
    base = np.arange(0, stop + 1e-12, spacing)
    edges = np.concatenate([np.arange(0, stop, PERIOD), np.arange(FALL, stop, PERIOD), steps])
    near = np.concatenate([edges - 1e-9, edges + 1e-9])
    return np.unique(np.concatenate([base, near[(near > 0) & (near < stop)]]))


def held_record(levels, errors, stop, settle_tail=None, spacing=0.1e-6):
    """Source one level a period, output equal to it plus a held error.

    The error is present from the falling edge on; settle_tail, in volts,
    is added at the sample instant and decays to zero by the end of hold.
    """
    time = grid(stop, spacing)
    period = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    vsrc = np.array(levels)[period]
    in_hold = np.mod(time, PERIOD) >= FALL
    vout = vsrc + np.where(in_hold, np.array(errors)[period], 0.0)
    if settle_tail is not None:
        into_hold = np.mod(time, PERIOD) - FALL
        tail = np.array(settle_tail)[period] * np.clip((7e-6 - into_hold) / 4e-6, 0, None)
        vout = vout + np.where(in_hold, tail, 0.0)
    return time, vsrc, vout


def held_cases():
    folder = HERE / "held"
    folder.mkdir(exist_ok=True)
    levels = [0.15, 0.15, 0.45, 0.75, 1.05, 1.35, 1.65]

    # worst negative, then worst positive, with the first sample worse still
    for name, errors in (("function_negative", [9e-3, 1e-3, -2e-3, 3e-3, -4.5e-3, 2e-3, -1e-3]),
                         ("function_positive", [-9e-3, -4e-3, 2e-3, 4.5e-3, -1e-3, 0.5e-3, 1e-3])):
        time, vsrc, vout = held_record(levels, errors, 70e-6)
        write(folder / f"{name}.txt", {"time": time, "clk": clock(time), "vsrc": vsrc, "vout": vout})

    # settle: a tail of 0.6 mV on the step down, 0.2 mV on the step up;
    # held errors 0.8 mV apart after the step up, 0.3 mV after the step down
    for name, tails, errors in (
            ("settle_down", [0, 0.2e-3, 0, 0.6e-3, 0], [0, 1.0e-3, 0.2e-3, 0.3e-3, 0]),
            ("settle_up", [0, 0.6e-3, 0, 0.2e-3, 0], [0, 0.3e-3, 0, 1.0e-3, 0.2e-3])):
        time, vsrc, vout = held_record([0.15, 1.45, 1.45, 0.15, 0.15], errors, 50e-6, tails)
        write(folder / f"{name}.txt", {"time": time, "clk": clock(time), "vsrc": vsrc, "vout": vout})

    # startup: ramp over 10 us; the third hold after it is 2 mV off, the others 50 mV
    time = grid(40e-6)
    vdd = np.clip(time / 10e-6, 0, 1) * VDD
    errors = [50e-3, 50e-3, 50e-3, 2e-3]
    _, vsrc, vout = held_record([0.9] * 4, errors, 40e-6)
    write(folder / "startup_third.txt",
          {"time": time, "clk": clock(time), "vsrc": vsrc, "vout": vout, "vdd": vdd})


# ------------------------------------------------------------------------------
# 1.2 V range, kick and range change records
# ------------------------------------------------------------------------------

def staircase(top, low=0.15):
    """Warm-up and first period at the low level, then five equal rises to top."""
    return [low] + [low + k * (top - low) / 5 for k in range(6)]


def range12_record(levels, errors, gain=2 / 3, vdd=VDD):
    """Output at gain times the source in track, plus the period's error in hold."""
    stop = len(levels) * PERIOD
    time = grid(stop)
    period = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    vsrc = np.array(levels)[period]
    in_hold = np.mod(time, PERIOD) >= FALL
    vout = gain * vsrc + np.where(in_hold, np.array(errors)[period], 0.0)
    return {"time": time, "clk": clock(time, vdd), "vsrc": vsrc, "vout": vout}


def range12_cases():
    folder = HERE / "held"
    levels = staircase(1.65)

    # worst negative, then worst positive, with the first sample worse still;
    # end errors 1 and -1 mV give -0.2 % and a spread of 7.1 mV about the
    # line, -4 and 1 mV give +0.5 % and 6.5 mV
    for name, errors in (("range12_negative", [9e-3, 1e-3, -2e-3, 3e-3, -4.5e-3, 2e-3, -1e-3]),
                         ("range12_positive", [-9e-3, -4e-3, 2e-3, 4.5e-3, -1e-3, 0.5e-3, 1e-3])):
        write(folder / f"{name}.txt", range12_record(levels, errors))

    # plain gains of one third and one, against the two thirds expected
    for name, gain in (("range12_third", 1 / 3), ("range12_unity", 1.0)):
        write(folder / f"{name}.txt", range12_record(levels, [0.0] * len(levels), gain))

    # the top follows VDD - 0.15 V at 1.62 V and stops at 1.65 V at 1.98 V;
    # a staircase short of either top must fail
    write(folder / "range12_low_supply.txt",
          range12_record(staircase(1.47), [0, 0.5e-3, 0, 0, 0, 0, -0.5e-3], vdd=1.62))
    write(folder / "range12_short_top.txt", range12_record(staircase(1.45), [0.0] * 7))
    write(folder / "range12_past_top.txt", range12_record(staircase(1.83), [0.0] * 7, vdd=1.98))


def kick_record(levels, precharge, tails, spacing=0.1e-6):
    """Held record with the DAC precharged in track and joined to VOUT in hold.

    The output settles as in held_record, so a sample is the tail times
    0.9875 off its own final value.
    """
    stop = len(levels) * PERIOD
    time, vsrc, vout = held_record(levels, [0.0] * len(levels), stop, tails, spacing)
    period = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    in_hold = np.mod(time, PERIOD) >= FALL
    vdac = np.where(in_hold, vout, np.array(precharge)[period])
    return {"time": time, "clk": clock(time), "vsrc": vsrc, "vout": vout, "vdac": vdac}


def kick_cases():
    folder = HERE / "held"
    levels = [0.15, 1.65, 0.15]
    precharge = [1.65, 0.15, 1.65]

    # warm-up 5 mV off; the kick down (DAC below) is worse, then the kick up
    write(folder / "kick_down_worse.txt", kick_record(levels, precharge, [5e-3, -0.5e-3, 0.2e-3]))
    write(folder / "kick_up_worse.txt", kick_record(levels, precharge, [5e-3, -0.2e-3, 0.5e-3]))

    # never kicked down, and a DAC precharged to the held level
    write(folder / "kick_one_way.txt", kick_record([0.15] * 3, [1.65] * 3, [0, 0.2e-3, 0.5e-3]))
    write(folder / "kick_not_precharged.txt", kick_record(levels, levels, [0, -0.5e-3, 0.2e-3]))


def change_record(errors, rise=19.85e-6, fall=39.85e-6, level=1.65):
    """Range change record, five periods at one input level.

    RANGE is high from rise to fall. The steady twins hold two thirds of the
    level plus 0.3 mV and the level minus 0.2 mV. The changing macro follows
    the twin of its range, off by the period's error in hold.
    """
    time = grid(5 * PERIOD)
    period = np.minimum((time // PERIOD).astype(int), 4)
    high = (time >= rise) & (time < fall)
    in_hold = np.mod(time, PERIOD) >= FALL
    vout_high = np.full(time.shape, 2 / 3 * level + 0.3e-3)
    vout_low = np.full(time.shape, level - 0.2e-3)
    vout_change = np.where(high, vout_high, vout_low) + np.where(in_hold, np.array(errors)[period], 0.0)
    return {"time": time, "clk": clock(time), "vsrc": np.full(time.shape, level),
            "range": np.where(high, VDD, 0.0), "vout_change": vout_change,
            "vout_high": vout_high, "vout_low": vout_low}


def change_cases():
    folder = HERE / "held"

    # first sample after the rise (period 2) and after the fall (period 4);
    # the other periods are 3 mV off, so a wrong sample shows
    write(folder / "change_up_worse.txt", change_record([3e-3, 3e-3, 0.5e-3, 3e-3, -0.2e-3]))
    write(folder / "change_down_worse.txt", change_record([3e-3, 3e-3, -0.2e-3, 3e-3, 0.5e-3]))

    # RANGE changing in track, and rising without falling again
    write(folder / "change_in_track.txt", change_record([0.0] * 5, rise=20.5e-6))
    write(folder / "change_one_way.txt", change_record([0.0] * 5, fall=60e-6))


# ------------------------------------------------------------------------------
# crossover step records
# ------------------------------------------------------------------------------

CROSSOVER_LEVELS = [round(0.40 + 0.02 * step, 2) for step in range(13)]


def crossover_plan(skip=()):
    """Period levels of the crossover bench: warm-up, then five a level.

    skip holds (level, period within its five) pairs left out.
    """
    plan = [0.15]
    for level in CROSSOVER_LEVELS:
        block = [0.15, level, level, 0.30, level]
        plan += [value for index, value in enumerate(block) if (level, index) not in skip]
    return plan


def crossover_record(plan, errors, step_at=7e-6):
    """Source stepped step_at into the period before each level changes.

    A held sample is its level plus 0.2 mV, plus errors[(start, level)] for
    a sample stepped from start.
    """
    stop = len(plan) * PERIOD
    changes = [index for index in range(1, len(plan)) if plan[index] != plan[index - 1]]
    steps = np.array([(index - 1) * PERIOD + step_at for index in changes])
    time = grid(stop, 1e-6, steps)
    period = np.minimum((time // PERIOD).astype(int), len(plan) - 1)
    source = np.array(plan)[np.clip(((time - step_at) // PERIOD).astype(int) + 1, 0, len(plan) - 1)]
    held = np.array([level + 0.2e-3 + errors.get((plan[index - 1], level), 0.0) if index else level
                     for index, level in enumerate(plan)])
    in_hold = np.mod(time, PERIOD) >= FALL
    vout = np.where(in_hold, held[period], source)
    return {"time": time, "clk": clock(time), "vsrc": source, "vout": vout}


def crossover_cases():
    folder = HERE / "held"
    small = {(start, level): 0.1e-3 for start in (0.15, 0.30) for level in CROSSOVER_LEVELS}

    # worst stepped sample first and -1.5 mV, then last and +1.5 mV
    first = {**small, (0.15, 0.50): -1.5e-3, (0.30, 0.60): 0.9e-3}
    last = {**small, (0.15, 0.44): -0.9e-3, (0.30, 0.62): 1.5e-3}
    write(folder / "crossover_negative.txt", crossover_record(crossover_plan(), first))
    write(folder / "crossover_positive.txt", crossover_record(crossover_plan(), last))

    # steps that land 1 us into the track, a level with no reference, a
    # level never reached from 0.30 V
    write(folder / "crossover_in_track.txt", crossover_record(crossover_plan(), small, 11e-6))
    write(folder / "crossover_no_reference.txt",
          crossover_record(crossover_plan(skip={(0.52, 2)}), small))
    write(folder / "crossover_missing_start.txt",
          crossover_record(crossover_plan(skip={(0.64, 3), (0.64, 4)}), small))


# ------------------------------------------------------------------------------
# crossover kick records
# ------------------------------------------------------------------------------

def kick_crossover_plan(skip=()):
    """Periods as (level, precharge): warm-up, then each level far and mid-range."""
    return [(0.40, "far")] + [(level, precharge) for level in CROSSOVER_LEVELS
                              for precharge in ("far", "mid") if (level, precharge) not in skip]


def kick_crossover_record(plan, tails, vdd=VDD):
    """Kick record of a plan, with a vdd column.

    A precharge is "far" (VDD - 0.15 V), "mid" (VDD / 2) or a voltage.
    tails maps (level, precharge) to a tail in volts, and the warm-up has a
    tail of 5 mV. The 1 us grid is exact, since the tail is linear in hold.
    """
    targets = {"far": vdd - 0.15, "mid": vdd / 2}
    levels = [level for level, _ in plan]
    precharge = [targets.get(name, name) for _, name in plan]
    settle = [5e-3] + [tails.get(period, 0.0) for period in plan[1:]]
    record = kick_record(levels, precharge, settle, spacing=1e-6)
    record["clk"] = clock(record["time"], vdd)
    record["vdd"] = np.full(record["time"].shape, vdd)
    return record


def kick_crossover_cases():
    folder = HERE / "held"

    # one mid-range sample 0.8 mV low, every other one on its final value
    write(folder / "kick_cross_known.txt",
          kick_crossover_record(kick_crossover_plan(), {(0.52, "mid"): -0.8e-3}))

    # far worse than mid-range at 1.8 V, then mid-range worse than far at 1.98 V
    small = {(level, precharge): 0.1e-3 for level in CROSSOVER_LEVELS for precharge in ("far", "mid")}
    write(folder / "kick_cross_far_worse.txt", kick_crossover_record(
        kick_crossover_plan(), {**small, (0.58, "far"): 1.2e-3, (0.50, "mid"): -0.8e-3}))
    write(folder / "kick_cross_mid_worse.txt", kick_crossover_record(
        kick_crossover_plan(), {**small, (0.44, "far"): 0.7e-3, (0.62, "mid"): -1.4e-3}, vdd=1.98))

    # no mid-range sample at 0.56 V, a DAC at 1.2 V, an input at 0.41 V
    write(folder / "kick_cross_missing_level.txt",
          kick_crossover_record(kick_crossover_plan(skip={(0.56, "mid")}), small))
    plan = kick_crossover_plan()
    plan[plan.index((0.52, "mid"))] = (0.52, 1.2)
    write(folder / "kick_cross_dac_neither.txt", kick_crossover_record(plan, small))
    plan = kick_crossover_plan()
    plan[plan.index((0.42, "far"))] = (0.41, "far")
    write(folder / "kick_cross_off_grid.txt", kick_crossover_record(plan, small))


# ------------------------------------------------------------------------------
# acquisition records
# ------------------------------------------------------------------------------

LEADS = (3.0, 2.5, 2.0, 1.75, 1.5, 1.25, 1.0, 0.75, 0.5)


def acquisition_plan(rise, fall, leads=LEADS, high_reference=True):
    """Periods as (step leads in us or None, held error against the source).

    rise and fall are the held errors against the reference at each lead.
    The references are 0.5 mV low (0.15 V) and 0.35 mV low (top level), and
    the first hold, 90 mV off, is the warm-up.
    """
    low_error, high_error = -0.5e-3, -0.35e-3
    plan = [(None, 90e-3), (None, -0.4e-3), (None, low_error), (leads[0], high_error + rise[0])]
    if high_reference:
        plan += [(None, -0.3e-3), (None, high_error)]
    plan.append((leads[0], low_error + fall[0]))
    for lead, up, down in zip(leads[1:], rise[1:], fall[1:]):
        plan += [(lead, high_error + up), (lead, low_error + down)]
    return plan


def acquisition_record(plan, vdd=1.8, top=None, stop=None):
    """Clock, source and output of the acquisition bench for one plan.

    The source starts at 0.15 V and each step, 1 ns long, flips it to the
    other level, so three leads in one period give three steps. The output holds the source plus the period's error from
    the falling edge, and the clock overshoots by 30 mV after each rise.
    """
    low, high = 0.15, (vdd - 0.15 if top is None else top)
    stop = len(plan) * PERIOD if stop is None else stop
    corners_t, corners_v, level, hold_levels = [0.0], [low], low, []
    for number, (leads, _) in enumerate(plan):
        for lead in sorted(np.atleast_1d(leads if leads is not None else []), reverse=True):
            start = number * PERIOD + FALL - lead * 1e-6
            other = high if level == low else low
            corners_t += [start, start + 1e-9]
            corners_v += [level, other]
            level = other
        hold_levels.append(level)

    time = np.unique(np.concatenate([grid(stop), corners_t[1:]]))
    time = time[time <= stop]
    vsrc = np.interp(time, corners_t, corners_v)
    period = np.minimum((time // PERIOD).astype(int), len(plan) - 1)
    in_hold = np.mod(time, PERIOD) >= FALL
    errors = np.array([error for _, error in plan])
    vout = np.where(in_hold, np.array(hold_levels)[period] + errors[period], vsrc)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < FALL, vdd, 0.0) + np.where((phase > 0) & (phase <= 1.5e-9), 0.03, 0.0)
    return {"time": time, "clk": clk, "vsrc": vsrc, "vout": vout}


def acquisition_cases():
    folder = HERE / "acquisition"
    folder.mkdir(exist_ok=True)

    # rise 1.25 us, fall 1.0 us; the rise passes again at 0.75 us, and at
    # 1.5 us it is 1.2 mV off the source but 0.85 mV off the reference
    rise = [0.1e-3, 0.2e-3, 0.3e-3, 0.6e-3, -0.85e-3, 0.9e-3, 3.0e-3, 0.8e-3, 40e-3]
    fall = [-0.05e-3, -0.1e-3, -0.2e-3, -0.3e-3, -0.4e-3, -0.6e-3, -0.95e-3, -4e-3, -12e-3]
    write(folder / "rise_worse.txt", acquisition_record(acquisition_plan(rise, fall)))

    # at 1.62 V: rise 1.0 us, fall 1.75 us
    rise = [0.1e-3, 0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3, 0.7e-3, 0.9e-3, 2.5e-3, 30e-3]
    fall = [-0.05e-3, -0.1e-3, 0.2e-3, 0.95e-3, -1.1e-3, -2e-3, -3e-3, -8e-3, -15e-3]
    write(folder / "fall_worse.txt", acquisition_record(acquisition_plan(rise, fall), vdd=1.62))

    # not bracketed: the longest rise misses, or every fall passes
    passing = [0.1e-3] * 9
    rise = [1.5e-3, 0.5e-3, 0.3e-3, 0.3e-3, 0.3e-3, 0.3e-3, 2e-3, 5e-3, 30e-3]
    fall = [-0.1e-3, -0.1e-3, -0.2e-3, -0.3e-3, -0.4e-3, -0.6e-3, -1.5e-3, -4e-3, -12e-3]
    write(folder / "longest_misses.txt", acquisition_record(acquisition_plan(rise, fall)))
    rise = [0.1e-3, 0.2e-3, 0.3e-3, 0.6e-3, 0.7e-3, 0.9e-3, 3.0e-3, 5e-3, 40e-3]
    write(folder / "shortest_passes.txt", acquisition_record(acquisition_plan(rise, passing)))

    # faulty records: a top level fixed at 1.45 V, no reference at the top
    # level, the record ending 1 us into a hold, three steps in one period
    rise = [0.1e-3, 0.2e-3, 0.3e-3, 0.6e-3, 0.7e-3, 0.9e-3, 3.0e-3, 5e-3, 40e-3]
    fall = [-0.1e-3, -0.1e-3, -0.2e-3, -0.3e-3, -0.4e-3, -0.6e-3, -1.5e-3, -4e-3, -12e-3]
    plan = acquisition_plan(rise, fall)
    write(folder / "fixed_top.txt", acquisition_record(plan, top=1.45))
    write(folder / "no_top_reference.txt",
          acquisition_record(acquisition_plan(rise, fall, high_reference=False)))
    write(folder / "short.txt", acquisition_record(plan, stop=(len(plan) - 1) * PERIOD + FALL + 1e-6))
    plan[12] = ((1.75, 1.5, 1.25), plan[12][1])
    write(folder / "three_steps.txt", acquisition_record(plan))

    # bracketed, but no step 1.0 us before its edge
    leads = (3.0, 2.5, 2.0, 1.75, 1.5, 1.25, 0.9, 0.75, 0.5)
    write(folder / "no_1us_lead.txt", acquisition_record(acquisition_plan(rise, fall, leads=leads)))


# The driver's output impedance is a tenth of the gates' load, so the loop
# gain T needs an amplifier gain of 1.1 T, and the two injections read
# Tv = A + 0.1 and Ti = 10 (1 + A).
LOAD_RATIO = 0.1


def injections(gain):
    amplifier = gain * (1 + LOAD_RATIO)
    voltage = amplifier + LOAD_RATIO
    current = (1 + amplifier) / LOAD_RATIO
    return {"tv_re": voltage.real, "tv_im": voltage.imag, "ti_re": current.real, "ti_im": current.imag}


def loop_cases():
    folder = HERE / "loop"
    frequency = np.logspace(1, 8, 281)
    for name, second_pole in (("two_pole_2meg", 2e6), ("two_pole_5meg", 5e6)):
        gain = 1e4 / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / second_pole))
        write(folder / f"{name}.txt", {"frequency": frequency, **injections(gain)})
    slow = 1e3 / (1 + 1j * frequency / 100.0)
    write(folder / "one_pole_100k.txt", {"frequency": frequency, **injections(slow)})
    positive = -1e4 / (1 + 1j * frequency / 100.0)
    write(folder / "positive_feedback.txt", {"frequency": frequency, **injections(positive)})
    write(folder / "choke_break.txt", {"frequency": frequency, "t_re": slow.real, "t_im": slow.imag})


def headroom_cases():
    """Operating-point rows of the loop bench, rising and falling in common mode.

    Only the row at 1.65 V is read for the stack: top mirror 0.30 V against
    0.22 V, cascode 0.25 V against 0.10 V. The other rows are worse, so a
    pick of the wrong row shows. The worst sink is the PDP unit at 1.65 V and
    code 31, 0.16 V against 0.11 V, and no other sink has that margin or
    those voltages. headroom_swapped exchanges the nodes and the codes, so
    the PDN unit at code 0 is worst, and headroom_low_end puts the worst sink
    at 0.15 V. A negative voltage, as a PMOS sign convention would give, must
    fail, and so must a table without the code 31 columns.
    """
    folder = HERE / "loop"
    names = ("vcm", "top_vsd", "top_vdsat", "cas_vsd", "cas_vdsat",
             "pdn_vds_c0", "pdn_vdsat_c0", "pdp_vds_c0", "pdp_vdsat_c0",
             "pdn_vds_c31", "pdn_vdsat_c31", "pdp_vds_c31", "pdp_vdsat_c31")
    rows = [(0.15, 0.40, 0.20, 0.05, 0.10, 0.20, 0.10, 0.19, 0.10, 0.21, 0.10, 0.195, 0.10),
            (0.90, 0.20, 0.30, 0.45, 0.08, 0.19, 0.10, 0.185, 0.10, 0.19, 0.10, 0.187, 0.10),
            (1.65, 0.30, 0.22, 0.25, 0.10, 0.17, 0.10, 0.18, 0.10, 0.18, 0.10, 0.16, 0.11)]
    swapped = [row[:5] + row[11:13] + row[9:11] + row[7:9] + row[5:7] for row in rows]
    low_end = [rows[0][:5] + (0.14,) + rows[0][6:]] + rows[1:]
    below = rows[:2] + [rows[2][:11] + (0.08, 0.11)]
    negative = [row[:1] + (-row[1],) + row[2:] for row in rows]
    negative_sink = rows[:1] + [rows[1][:9] + (-rows[1][9],) + rows[1][10:]] + rows[2:]
    cases = {
        "headroom_rising": (names, rows),
        "headroom_falling": (names, rows[::-1]),
        "headroom_swapped": (names, swapped),
        "headroom_low_end": (names, low_end),
        "headroom_below": (names, below),
        "headroom_negative": (names, negative),
        "headroom_negative_sink": (names, negative_sink),
        "headroom_no_code31": (names[:9], [row[:9] for row in rows]),
    }
    for name, (columns, order) in cases.items():
        table = np.array(order)
        write(folder / f"{name}.txt", {column: table[:, k] for k, column in enumerate(columns)})


def repeat_row(source, target, at, swap=False):
    """Copy a record with the row at time `at` written twice, or swapped with the next."""
    lines = source.read_text().splitlines()
    index = next(k for k, line in enumerate(lines[1:], start=1)
                 if abs(float(line.split()[0]) - at) < 1e-12)
    if swap:
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
    else:
        lines.insert(index, lines[index])
    target.write_text("\n".join(lines) + "\n")


def time_point_cases():
    """Records with the time point just after a falling edge repeated, and with time falling there."""
    held = HERE / "held"
    repeat_row(held / "function_negative.txt", held / "function_repeated_time.txt", 23.001e-6)
    repeat_row(held / "function_negative.txt", held / "function_time_falls.txt", 23.001e-6, swap=True)
    trim = HERE / "trim"
    repeat_row(trim / "conversion_plus_2p3.txt", trim / "conversion_repeated_time.txt", 13.001e-6)
    repeat_row(trim / "conversion_plus_2p3.txt", trim / "conversion_time_falls.txt", 13.001e-6, swap=True)


# ------------------------------------------------------------------------------
# tester logs of the production trim
# ------------------------------------------------------------------------------

CODES = 32
SPREAD = (0.5, -0.5)


def sweep(untrimmed, step, carry=0.0, carry_code=24):
    """Mean held offset of each code, a ramp with one carry step off by `carry`."""
    return [untrimmed + step * (code - 15.5) + carry * (code >= carry_code) for code in range(CODES)]


LOG_HEADER = "code,offset_mv,range"


def log_lines(means, count, output_range="1.8"):
    """Conversions that alternate 0.5 mV either side of each mean, codes in order."""
    return [(code, mean + SPREAD[k % 2], output_range) for code, mean in enumerate(means) for k in range(count)]


def log_text(rows):
    return [f"{code},{offset:.6f},{output_range}" for code, offset, output_range in rows]


def write_log(path, rows, header=LOG_HEADER):
    path.write_text("\n".join([header] + log_text(rows)) + "\n")


def replace_line(rows, index, text):
    lines = log_text(rows)
    lines[index] = text
    return lines


def trim_log_cases():
    trim = HERE / "trim"

    # known answers, the carry at code 24 adds a tenth of a millivolt in the
    # direction of the ramp
    negative = log_lines(sweep(-2.3, 0.42, 0.1), 16)
    write_log(trim / "log_negative.csv", negative)
    write_log(trim / "log_positive.csv", log_lines(sweep(2.3, 0.42, 0.1), 16))
    write_log(trim / "log_falling.csv", log_lines(sweep(2.3, -0.42, -0.1), 16))
    write_log(trim / "log_tie.csv", log_lines(sweep(0.0, 0.5), 16))

    # the negative log with its lines shuffled
    order = np.random.default_rng(7).permutation(len(negative))
    write_log(trim / "log_shuffled.csv", [negative[k] for k in order])

    # one conversion a code, each with one fault
    single = log_lines(sweep(2.3, 0.42), 1)
    (trim / "log_empty.csv").write_text("")
    write_log(trim / "log_header_only.csv", [])
    write_log(trim / "log_header_swapped.csv", single, header="offset_mv,code,range")
    write_log(trim / "log_missing_code.csv", single[:7] + single[8:])
    few = log_lines(sweep(2.3, 0.42), 16)
    write_log(trim / "log_few.csv", few[:9 * 16] + few[9 * 16 + 1:])
    faults = {
        "garbled": "12,0.3l,1.8",
        "columns": "12,0.31,0.29,1.8",
        "code_32": "32,0.31,1.8",
        "code_minus_1": "-1,0.31,1.8",
        "code_3p5": "3.5,0.31,1.8",
        "nan": "12,nan,1.8",
        "inf": "12,inf,1.8",
        "range_other": "12,0.31,1.5",
        "range_blank": "12,0.31,",
        "range_garbled": "12,0.31,1.8V",
        "range_short": "12,0.31",
    }
    for name, text in faults.items():
        lines = replace_line(single, 12, text)
        (trim / f"log_{name}.csv").write_text("\n".join([LOG_HEADER] + lines) + "\n")

    # The 1.2 V range reads two thirds of 0.9 V plus two thirds of the
    # 1.8 V range's offset, so every code is about 300 mV low and the
    # smallest offset is at code 31.
    narrow = [(code, 1e3 * (2 / 3 * (0.9 + 1e-3 * offset) - 0.9), "1.2")
              for code, offset, _ in log_lines(sweep(-2.3, 0.42, 0.1), 16)]
    write_log(trim / "log_range_12.csv", narrow)

    # ranges mixed, either way round, and a log without the range column
    write_log(trim / "log_range_mixed.csv", negative[:8 * 16] + narrow[8 * 16:])
    write_log(trim / "log_range_mixed_first.csv", narrow[:1] + negative[1:])
    (trim / "log_range_missing.csv").write_text(
        "\n".join(["code,offset_mv"] + [f"{code},{offset:.6f}" for code, offset, _ in negative]) + "\n")


if __name__ == "__main__":
    held_cases()
    range12_cases()
    kick_cases()
    change_cases()
    crossover_cases()
    kick_crossover_cases()
    acquisition_cases()
    loop_cases()
    headroom_cases()
    time_point_cases()
    trim_log_cases()
