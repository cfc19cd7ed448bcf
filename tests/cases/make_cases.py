#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tests/cases/make_cases.py  writes the held and loop test records
# ------------------------------------------------------------------------------
"""Types out the records in tests/cases/held and tests/cases/loop.

Every file there except the deliberately garbled ones is written by this
script; run it from the project root after changing a case. It also writes
the repeated and falling time-point variants of one trim conversion record,
and the tester logs tests/cases/trim/log_*.csv.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 10e-6
FALL = 3e-6
VDD = 1.8


def clock(time):
    phase = np.mod(time, PERIOD)
    return np.where(phase < FALL, VDD, 0.0)


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join("%.9e" % value for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def grid(stop):
    """A 0.1 us grid with points 1 ns either side of every clock edge."""
    base = np.arange(0, stop + 1e-12, 0.1e-6)
    edges = np.concatenate([np.arange(0, stop, PERIOD), np.arange(FALL, stop, PERIOD)])
    near = np.concatenate([edges - 1e-9, edges + 1e-9])
    return np.unique(np.concatenate([base, near[(near > 0) & (near < stop)]]))


def held_record(levels, errors, stop, settle_tail=None):
    """Source one level a period, output equal to it plus a held error.

    The error is present from the falling edge on; settle_tail, in volts,
    is added at the sample instant and decays to zero by the end of hold.
    """
    time = grid(stop)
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


def loop_cases():
    folder = HERE / "loop"
    frequency = np.logspace(1, 8, 281)
    for name, second_pole in (("two_pole_2meg", 2e6), ("two_pole_5meg", 5e6)):
        gain = 1e4 / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / second_pole))
        write(folder / f"{name}.txt", {"frequency": frequency, "t_re": gain.real, "t_im": gain.imag})
    positive = -1e4 / (1 + 1j * frequency / 100.0)
    write(folder / "positive_feedback.txt",
          {"frequency": frequency, "t_re": positive.real, "t_im": positive.imag})


def headroom_cases():
    """Operating-point rows of the loop bench, rising and falling in common mode.

    Only the row at 1.65 V is read: top mirror 0.30 V against 0.22 V, cascode
    0.25 V against 0.10 V. The other rows are worse, so a pick of the wrong
    row shows. A negative source-drain voltage, as a PMOS sign convention
    would give, must fail.
    """
    folder = HERE / "loop"
    rows = [(0.15, 0.40, 0.20, 0.05, 0.10),
            (0.90, 0.20, 0.30, 0.45, 0.08),
            (1.65, 0.30, 0.22, 0.25, 0.10)]
    names = ("vcm", "top_vsd", "top_vdsat", "cas_vsd", "cas_vdsat")
    negative = [(vcm, -top_vsd, top_vdsat, cas_vsd, cas_vdsat)
                for vcm, top_vsd, top_vdsat, cas_vsd, cas_vdsat in rows]
    for name, order in (("headroom_rising", rows), ("headroom_falling", rows[::-1]),
                        ("headroom_negative", negative)):
        table = np.array(order)
        write(folder / f"{name}.txt", {column: table[:, k] for k, column in enumerate(names)})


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


def log_lines(means, count):
    """Conversions that alternate 0.5 mV either side of each mean, codes in order."""
    return [(code, mean + SPREAD[k % 2]) for code, mean in enumerate(means) for k in range(count)]


def write_log(path, rows, header="code,offset_mv"):
    path.write_text("\n".join([header] + [f"{code},{offset:.6f}" for code, offset in rows]) + "\n")


def replace_line(rows, index, text):
    lines = [f"{code},{offset:.6f}" for code, offset in rows]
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
    write_log(trim / "log_header_swapped.csv", single, header="offset_mv,code")
    write_log(trim / "log_missing_code.csv", single[:7] + single[8:])
    few = log_lines(sweep(2.3, 0.42), 16)
    write_log(trim / "log_few.csv", few[:9 * 16] + few[9 * 16 + 1:])
    faults = {
        "garbled": "12,0.3l",
        "columns": "12,0.31,0.29",
        "code_32": "32,0.31",
        "code_minus_1": "-1,0.31",
        "code_3p5": "3.5,0.31",
        "nan": "12,nan",
        "inf": "12,inf",
    }
    for name, text in faults.items():
        lines = replace_line(single, 12, text)
        (trim / f"log_{name}.csv").write_text("\n".join(["code,offset_mv"] + lines) + "\n")


if __name__ == "__main__":
    held_cases()
    loop_cases()
    headroom_cases()
    time_point_cases()
    trim_log_cases()
