# ------------------------------------------------------------------------------
# measure/spectrum.py  SNDR, spur and model match of held samples
# ------------------------------------------------------------------------------
"""Figures of the model benches from held samples.

The samples of a coherent sine hold a whole number of cycles, so the
spectrum needs no window. The signal is the one bin at that number of
cycles, DC is left out, and every other bin up to half the sample rate is
noise and distortion.
"""

import math

import numpy as np

from measure.table import MeasureError, read_table

SAMPLE_COLUMNS = ("sample", "time_s", "vin_v", "held_v")


def read_samples(path, count):
    """Columns of a held-sample file, which must hold exactly count samples."""
    table = read_table(path, SAMPLE_COLUMNS, min_rows=1)
    if table["sample"].size != count:
        raise MeasureError(f"{path} holds {table['sample'].size} samples, {count} expected")
    if np.any(np.diff(table["time_s"]) <= 0):
        raise MeasureError(f"{path}: sample times do not rise")
    return table


def power_spectrum(samples):
    """Power of each bin from 0 to N/2 of a real record, as a one-sided spectrum."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or samples.size % 2:
        raise MeasureError(f"{samples.size} samples, an even number of at least 8 is needed")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    spectrum[1:-1] *= 2
    return spectrum


def sndr(samples, cycles):
    """SNDR in dB, largest spur in dBc and its bin, for a sine of `cycles` cycles."""
    spectrum = power_spectrum(samples)
    if not 0 < cycles < spectrum.size - 1 or int(cycles) != cycles:
        raise MeasureError(f"{cycles} cycles do not fall in a bin between DC and half the rate")
    signal = spectrum[cycles]
    rest = np.delete(spectrum, [0, cycles])
    bins = np.delete(np.arange(spectrum.size), [0, cycles])
    if signal <= 0 or not np.any(rest > 0):
        raise MeasureError("no signal or no noise in the record")
    spur = int(bins[np.argmax(rest)])
    return (10 * math.log10(signal / rest.sum()),
            10 * math.log10(spectrum[spur] / signal),
            spur)


def spectrum_dbc(samples, cycles):
    """Each bin's power in dB against the signal bin, with -inf for an empty bin."""
    spectrum = power_spectrum(samples)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(spectrum / spectrum[cycles])


def rms_difference(first, second):
    """RMS of the sample-by-sample difference of two equal records."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size == 0:
        raise MeasureError(f"records of {first.size} and {second.size} samples cannot be compared")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a sample is not finite")
    return float(np.sqrt(np.mean((first - second) ** 2)))
