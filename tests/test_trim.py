# ------------------------------------------------------------------------------
# tests/test_trim.py  trim procedure and offset measurement
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from trim.measure import (MeasureError, file_offset_mv, held_offset_mv, printed_value,
                          waveform_offset_mv)
from trim.procedure import CODES, TrimError, code_bits, pick_code, span_mv, worst_mv

CASES = Path(__file__).parent / "cases" / "trim"


def ramp(untrimmed_mv, step_mv):
    return {code: [untrimmed_mv + step_mv * (code - 15.5)] for code in range(CODES)}


def read_reply(name):
    return (CASES / name).read_text().splitlines()


def read_sweep(name):
    table = np.loadtxt(CASES / name, delimiter=",", skiprows=1)
    return {int(row[0]): list(row[1:]) for row in table}


# ------------------------------------------------------------------ measurement

def test_values():
    assert held_offset_mv(0.9023, 0.9) == pytest.approx(2.3, abs=1e-9)
    assert held_offset_mv(0.8977, 0.9) == pytest.approx(-2.3, abs=1e-9)


# The held value droops 0.2 mV/us, and VOUT is 0.6 mV higher in track, so a
# sample 0.5 us early or late, or after the rising edge, misses by 0.1 mV or more.
@pytest.mark.parametrize("name, expected", [
    ("conversion_plus_2p3.txt", 2.3),
    ("conversion_minus_2p3.txt", -2.3),
])
def test_waveform_files(name, expected):
    assert file_offset_mv(CASES / name) == pytest.approx(expected, abs=0.005)


def test_repeated_time_point_is_read_once():
    assert file_offset_mv(CASES / "conversion_repeated_time.txt") == pytest.approx(2.3, abs=0.005)


def test_waveform_edge_and_delay():
    time = np.linspace(0, 10e-6, 1001)
    clk = np.where((time >= 2e-6) & (time < 4e-6), 1.8, 0.0)
    vout = 0.9 + 1e-3 * time / 1e-6
    vin = np.full_like(time, 0.9)
    assert waveform_offset_mv(time, clk, vout, vin) == pytest.approx(7.0, abs=0.02)
    assert waveform_offset_mv(time, clk, vout, vin, delay=1e-6) == pytest.approx(5.0, abs=0.02)
    assert waveform_offset_mv(time, 1.8 - clk, vout, vin) == pytest.approx(5.0, abs=0.02)
    twice = np.where((time >= 1e-6) & (time < 2e-6) | (time >= 5e-6) & (time < 6e-6), 1.8, 0.0)
    assert waveform_offset_mv(time, twice, vout, vin) == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("name", [
    "conversion_short.txt",
    "conversion_garbled.txt",
    "conversion_nan.txt",
    "conversion_no_clock.txt",
    "conversion_time_falls.txt",
    "no_such_file.txt",
])
def test_bad_files(name):
    with pytest.raises(MeasureError):
        file_offset_mv(CASES / name)


@pytest.mark.parametrize("vout, vin", [(None, 0.9), ("0.9x", 0.9), (math.nan, 0.9), (0.9, math.inf)])
def test_bad_values(vout, vin):
    with pytest.raises(MeasureError):
        held_offset_mv(vout, vin)


def test_bad_waveforms():
    time = np.linspace(0, 10e-6, 101)
    clk = np.where(time < 4e-6, 1.8, 0.0)
    vout = np.full_like(time, 0.9)
    with pytest.raises(MeasureError):
        waveform_offset_mv(time, clk, None, vout)
    with pytest.raises(MeasureError):
        waveform_offset_mv(time[:3], clk[:3], vout[:3], vout[:3])
    with pytest.raises(MeasureError):
        waveform_offset_mv(time, clk, vout[:-1], vout)
    with pytest.raises(MeasureError):
        waveform_offset_mv(time[::-1], clk, vout, vout)


# ------------------------------------------------------------------ printed values

def test_printed_value_ignores_case_and_echo():
    reply = ["ngspice 12 -> print @M.X1.M1[ID]", "@m.x1.m1[id] = -2.5e-09"]
    assert printed_value(reply, "@M.X1.M1[id]") == pytest.approx(-2.5e-9, rel=1e-9)


@pytest.mark.parametrize("reply", [
    ["@m.x1.m1[id] = 1.9e-09", "@m.x1.m1[id] = 2.1e-09"],
    ["@m.x1.m1[id] = nan"],
    ["@m.x1.m1[id] = 1.9e-09x"],
    ["@m.x1.m1[id] ="],
    ["@m.x2.m1[id] = 1.9e-09"],
    [],
])
def test_printed_value_rejects(reply):
    with pytest.raises(MeasureError):
        printed_value(reply, "@m.x1.m1[id]")


# ------------------------------------------------------------------ procedure

# 2.3 mV needs 5.48 steps of 0.42 mV, so the code is 21 or 10 by the sign of
# either, and the residual is 0.01 mV of the other sign.
@pytest.mark.parametrize("untrimmed, step, code", [
    (2.3, -0.42, 21),
    (-2.3, -0.42, 10),
    (2.3, 0.42, 10),
    (-2.3, 0.42, 21),
])
def test_pick_both_signs(untrimmed, step, code):
    result = pick_code(ramp(untrimmed, step), count=1)
    assert result.code == code
    assert result.trimmed_mv == pytest.approx(-0.01 * math.copysign(1, untrimmed), abs=1e-9)
    assert result.untrimmed_mv == pytest.approx(untrimmed, abs=1e-9)
    assert result.step_mv == pytest.approx(step, abs=1e-9)
    assert result.dnl_step == pytest.approx(0, abs=1e-9)
    assert result.largest_step == pytest.approx(1, abs=1e-9)
    assert result.smallest_step == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("low, high, code", [(-0.05, 0.06, 9), (-0.06, 0.05, 10)])
def test_pick_nearest_zero_either_order(low, high, code):
    sweep = ramp(0, 1.0)
    sweep = {key: [value[0] + 10.0 * (key > 10) - 10.0 * (key < 9)] for key, value in sweep.items()}
    sweep[9], sweep[10] = [low], [high]
    assert pick_code(sweep, count=1).code == code


def test_dnl():
    sweep = ramp(0, 0.4)
    sweep = {code: [value[0] + 0.1 * (code >= 16)] for code, value in sweep.items()}
    result = pick_code(sweep, count=1)
    assert result.step_mv == pytest.approx(0.4 + 0.1 / 31, abs=1e-9)
    assert result.dnl_step == pytest.approx(0.5 / (0.4 + 0.1 / 31) - 1, abs=1e-9)


# A carry 0.3 mV too large in a 0.4 mV ramp, with the mean step 0.4 + 0.3 / 31
@pytest.mark.parametrize("carry", [3, 15, 27])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_extremes(carry, sign):
    sweep = {code: [sign * (0.4 * code + 0.3 * (code > carry))] for code in range(CODES)}
    result = pick_code(sweep, count=1)
    mean = 0.4 + 0.3 / 31
    assert result.largest_step == pytest.approx(0.7 / mean, abs=1e-9)
    assert result.smallest_step == pytest.approx(0.4 / mean, abs=1e-9)
    assert result.range_mv == pytest.approx(15.5 * mean, abs=1e-9)


# A carry that falls 0.5 mV in a 0.4 mV ramp, before and after a step of 0.8 mV
@pytest.mark.parametrize("fall, rise", [(8, 20), (20, 8)])
def test_step_non_monotonic(fall, rise):
    sweep = {code: [0.4 * code - 0.9 * (code > fall) + 0.4 * (code > rise)] for code in range(CODES)}
    result = pick_code(sweep, count=1)
    mean = 0.4 - 0.5 / 31
    assert result.smallest_step == pytest.approx(-0.5 / mean, abs=1e-9)
    assert result.largest_step == pytest.approx(0.8 / mean, abs=1e-9)
    assert result.range_mv == pytest.approx(15.5 * mean, abs=1e-9)


def test_range():
    assert pick_code(ramp(1.0, 0.42), count=1).range_mv == pytest.approx(6.51, abs=1e-9)
    assert pick_code(ramp(1.0, -0.42), count=1).range_mv == pytest.approx(6.51, abs=1e-9)


def test_average():
    sweep = read_sweep("sweep_16_conversions.csv")
    assert pick_code(sweep, count=1).code == 18
    result = pick_code(sweep, count=16)
    assert result.code == 20
    assert result.untrimmed_mv == pytest.approx(-1.7, abs=1e-9)
    assert result.step_mv == pytest.approx(0.41, abs=1e-9)
    with pytest.raises(TrimError):
        pick_code(sweep, count=17)


@pytest.mark.parametrize("change", ["missing", "nan", "flat", "count"])
def test_pick_rejects(change):
    sweep = ramp(1.0, 0.42)
    count = 1
    if change == "missing":
        del sweep[7]
    elif change == "nan":
        sweep[7] = [math.nan]
    elif change == "flat":
        sweep = ramp(1.0, 0.0)
    else:
        count = 0
    with pytest.raises(TrimError):
        pick_code(sweep, count=count)


def test_code_bits():
    assert code_bits(0) == (0, 0, 0, 0, 0)
    assert code_bits(22) == (1, 0, 1, 1, 0)
    with pytest.raises(TrimError):
        code_bits(32)


@pytest.mark.parametrize("values", [[0.3, -0.5, 0.1], [0.1, -0.5, 0.3], [-0.5, 0.3, 0.1]])
def test_worst_and_span(values):
    assert worst_mv(values) == pytest.approx(0.5)
    assert span_mv(values) == pytest.approx(0.8)
    assert worst_mv([-value for value in values]) == pytest.approx(0.5)


def test_worst_rejects():
    with pytest.raises(TrimError):
        worst_mv([])
    with pytest.raises(TrimError):
        span_mv([0.1, math.nan])
