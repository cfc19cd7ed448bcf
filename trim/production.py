# ------------------------------------------------------------------------------
# trim/production.py  trim code from a tester's conversion log
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import tempfile
from pathlib import Path

from measure.table import read_csv
from trim.procedure import CODES, TESTER_AVERAGE, TrimError, pick_code

LOG_COLUMNS = ("code", "offset_mv", "range")
TRIM_RANGE = 1.8
OTHER_RANGE = 1.2
RANGES = (TRIM_RANGE, OTHER_RANGE)


# ------------------------------------------------------------------ log

def read_log(path):
    """Held offsets in mV of each code, in the order of the log.

    Every conversion must be taken in the 1.8 V range, because in the 1.2 V
    range VOUT is two thirds of the input and every code reads about 300 mV
    low at 0.9 V.
    """
    columns = read_csv(path, LOG_COLUMNS)
    conversions = {}
    ranges = []
    for row, (code, offset, output_range) in enumerate(
            zip(columns["code"], columns["offset_mv"], columns["range"]), start=1):
        if output_range not in RANGES:
            raise TrimError(f"{path} conversion {row}: range {output_range:g} is not 1.8 or 1.2")
        ranges.append(output_range)
        if not code.is_integer() or not 0 <= code < CODES:
            raise TrimError(f"{path} conversion {row}: code {code:g} is not one of 0..{CODES - 1}")
        conversions.setdefault(int(code), []).append(float(offset))

    if OTHER_RANGE in ranges and TRIM_RANGE in ranges:
        other = OTHER_RANGE if ranges[0] == TRIM_RANGE else TRIM_RANGE
        raise TrimError(f"{path} mixes the 1.8 V and 1.2 V ranges, conversion 1 at {ranges[0]:g} V "
                        f"and conversion {ranges.index(other) + 1} at {other:g} V")
    if OTHER_RANGE in ranges:
        raise TrimError(f"{path} was taken in the 1.2 V range, and the trim is taken in the 1.8 V range")
    return conversions


# ------------------------------------------------------------------ result

def result_lines(result, count):
    figures = (
        ("code",          f"{result.code:d}"),
        ("trimmed_mv",    f"{result.trimmed_mv:.6f}"),
        ("step_mv",       f"{result.step_mv:.6f}"),
        ("untrimmed_mv",  f"{result.untrimmed_mv:.6f}"),
        ("largest_step",  f"{result.largest_step:.6f}"),
        ("smallest_step", f"{result.smallest_step:.6f}"),
        ("conversions",   f"{count:d}"),
    )
    return [f"{name:<13} = {value}\n" for name, value in figures]


def write_whole(path, lines):
    """Write lines to path through a temporary file beside it and a rename.

    A reader then sees the old file or the new one, never part of one.
    """
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.writelines(lines)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# ------------------------------------------------------------------ command

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m trim.production",
        description="Pick the trim code from a tester's log of held offsets.")
    parser.add_argument("log", help="CSV log, header code,offset_mv,range, one line a conversion")
    parser.add_argument("output", help="result file, key = value lines")
    parser.add_argument("--count", type=int, default=TESTER_AVERAGE,
                        help=f"conversions averaged at each code (default {TESTER_AVERAGE})")
    arguments = parser.parse_args(argv)

    try:
        if arguments.count < 1:
            raise TrimError(f"--count must be at least 1, not {arguments.count}")
        output = Path(arguments.output)
        if not output.parent.is_dir():
            raise TrimError(f"no folder {output.parent} for the result")
        result = pick_code(read_log(arguments.log), count=arguments.count)
        lines = result_lines(result, arguments.count)
        write_whole(output, lines)
    except (ValueError, OSError) as error:
        print(f"trim.production: {error}", file=sys.stderr)
        return 1

    sys.stdout.writelines(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
