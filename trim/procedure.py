# ------------------------------------------------------------------------------
# trim/procedure.py  offset-trim code search
# ------------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

import numpy as np

CODES = 32
LOW_MID_CODE = 15
HIGH_MID_CODE = 16
TESTER_AVERAGE = 16
HALF_SPAN_STEPS = 15.5


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    offsets_mv: tuple
    step_mv: float
    dnl_step: float
    untrimmed_mv: float
    largest_step: float
    smallest_step: float

    @property
    def trimmed_mv(self):
        return self.offsets_mv[self.code]

    @property
    def range_mv(self):
        """Correction reach either side of the untrimmed offset, 15.5 mean steps."""
        return HALF_SPAN_STEPS * abs(self.step_mv)


def code_bits(code):
    """TRIM4..TRIM0 levels (1 or 0) of a code."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} outside 0..{CODES - 1}")
    return tuple((code >> bit) & 1 for bit in (4, 3, 2, 1, 0))


def _average(conversions, code, count):
    if code not in conversions:
        raise TrimError(f"no conversions at code {code}")
    values = list(conversions[code])
    if len(values) < count:
        raise TrimError(f"code {code} has {len(values)} conversions, {count} are averaged")
    values = values[:count]
    if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in values):
        raise TrimError(f"code {code} holds a held offset that is not a finite number")
    return sum(values) / count


def pick_code(conversions, count=TESTER_AVERAGE):
    """Code with the smallest mean held offset.

    conversions maps each code 0..31 to its held offsets in mV, one a conversion,
    and the first `count` of them are averaged. A tie goes to the lower code.
    """
    if not isinstance(count, int) or count < 1:
        raise TrimError(f"count must be a positive integer, not {count!r}")
    offsets = np.array([_average(conversions, code, count) for code in range(CODES)])

    code = int(np.argmin(np.abs(offsets)))
    steps = np.diff(offsets)
    mean_step = (offsets[-1] - offsets[0]) / (CODES - 1)
    if mean_step == 0:
        raise TrimError("the held offset does not move with the code")
    relative = steps / mean_step
    dnl = float(np.max(np.abs(relative - 1)))

    return TrimResult(
        code=code,
        offsets_mv=tuple(float(value) for value in offsets),
        step_mv=float(mean_step),
        dnl_step=dnl,
        untrimmed_mv=float(0.5 * (offsets[LOW_MID_CODE] + offsets[HIGH_MID_CODE])),
        largest_step=float(np.max(relative)),
        smallest_step=float(np.min(relative)),
    )


# ------------------------------------------------------------------ check figures

def _finite_list(values):
    values = [float(value) for value in values]
    if not values:
        raise TrimError("no held offsets given")
    if not all(math.isfinite(value) for value in values):
        raise TrimError("a held offset is not finite")
    return values


def worst_mv(values):
    """Largest magnitude of the held offsets."""
    return max(abs(value) for value in _finite_list(values))


def span_mv(values):
    """Largest minus smallest held offset."""
    values = _finite_list(values)
    return max(values) - min(values)
