# ------------------------------------------------------------------------------
# tests/test_spectrum.py  SNDR, spur and RMS difference of held samples
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import read_samples, rms_difference, sndr, spectrum_dbc
from measure.table import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "model"
COUNT = 1000
CYCLES = 11


def tone(cycles, amplitude, phase=0.0):
    index = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * cycles * index / COUNT + phase)


# ------------------------------------------------------------------ SNDR

def test_sndr_of_a_sine_with_one_harmonic():
    samples = 0.9 + tone(CYCLES, 0.6) + tone(2 * CYCLES, 0.6e-3, 0.3)
    result, spur, spur_bin = sndr(samples, CYCLES)
    assert result == pytest.approx(60.0, abs=0.01)
    assert spur == pytest.approx(-60.0, abs=0.01)
    assert spur_bin == 2 * CYCLES


@pytest.mark.parametrize("second, third, worst", [(1e-3, 3e-4, 2), (3e-4, 1e-3, 3)])
def test_largest_spur_whichever_harmonic(second, third, worst):
    samples = tone(CYCLES, 0.6) + tone(2 * CYCLES, second) + tone(3 * CYCLES, third)
    result, spur, spur_bin = sndr(samples, CYCLES)
    assert spur_bin == worst * CYCLES
    assert spur == pytest.approx(20 * math.log10(1e-3 / 0.6), abs=0.01)
    assert result == pytest.approx(-10 * math.log10((second ** 2 + third ** 2) / 0.36), abs=0.01)


def test_white_noise_sets_the_sndr():
    noise = np.random.default_rng(7).normal(0, 0.6e-3, COUNT)
    result, _, _ = sndr(tone(CYCLES, 0.6) + noise, CYCLES)
    expected = 20 * math.log10(0.6 / math.sqrt(2) / np.std(noise))
    assert result == pytest.approx(expected, abs=0.05)


def test_spectrum_is_relative_to_the_signal():
    levels = spectrum_dbc(tone(CYCLES, 0.6) + tone(2 * CYCLES, 0.6e-2), CYCLES)
    assert levels[CYCLES] == pytest.approx(0.0)
    assert levels[2 * CYCLES] == pytest.approx(-40.0, abs=0.01)
    assert levels.size == COUNT // 2 + 1


@pytest.mark.parametrize("samples, cycles", [
    (np.append(tone(CYCLES, 0.6)[:-1], np.nan), CYCLES),
    (tone(CYCLES, 0.6)[:-1], CYCLES),
    (tone(CYCLES, 0.6), 0),
    (tone(CYCLES, 0.6), COUNT // 2),
    (tone(CYCLES, 0.6), 11.5),
    (np.zeros(COUNT), CYCLES),
])
def test_bad_records_fail(samples, cycles):
    with pytest.raises(MeasureError):
        sndr(samples, cycles)


# ------------------------------------------------------------------ model match

def test_rms_difference_known_answer():
    assert rms_difference([1.0, 2.0, 3.0], [1.0, 2.0, 5.0]) == pytest.approx(math.sqrt(4 / 3))
    assert rms_difference([1.0, 2.0, 5.0], [1.0, 2.0, 3.0]) == pytest.approx(math.sqrt(4 / 3))
    assert rms_difference([0.5, -0.5], [-0.5, 0.5]) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0, float("inf")], [1.0, 2.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_rms_difference_rejects_bad_records(first, second):
    with pytest.raises(MeasureError):
        rms_difference(first, second)


# ------------------------------------------------------------------ sample files

def test_sample_file_reads(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("sample time_s vin_v held_v\n1 1.6e-05 0.9 0.9001\n2 2.6e-05 0.95 0.9502\n")
    table = read_samples(path, 2)
    assert list(table["held_v"]) == [0.9001, 0.9502]


@pytest.mark.parametrize("case, count", [
    ("samples_short.txt", 3),
    ("samples_garbled.txt", 3),
    ("samples_times_fall.txt", 3),
    ("no_such_file.txt", 3),
])
def test_bad_sample_files_fail(case, count):
    with pytest.raises(MeasureError):
        read_samples(CASES / case, count)
