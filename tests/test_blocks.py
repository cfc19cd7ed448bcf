# ------------------------------------------------------------------------------
# tests/test_blocks.py  model parameters from a made-up staircase record
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import blocks
from measure.table import MeasureError
from model.bench import aperture_points, hold_capacitors, noise_levels, staircase_points
from sim.fixture import BenchError

VDD = 1.8
STEP_S = 5e-9
TRACK_TAU = 50e-9
SLEW_RISE = 1.5e6            # V/s
SLEW_FALL = 2.0e6
OFFSET = 0.3e-3
TRIM_STEP = 0.45e-3
DROOP = -2.0                 # V/s, -0.002 mV/us
APERTURE = 30e-9
SETTLE_TAU = 100e-9         # slew times tau between 10 % and 20 % of the step
RANGE12_GAIN = 2 / 3


def pedestal(level, middle=VDD / 2):
    return -0.5e-3 - 0.1e-3 * (level - middle) / 0.75


def nonlinear(level, middle=VDD / 2):
    return 0.2e-3 * ((level - middle) / 0.75) ** 2


def record(periods=None, aperture=APERTURE, vdd=VDD, range12=False, gain=1.0, extra=()):
    """Time, clock, source, hold node and output of the staircase run.

    VOUT slews, then settles with SETTLE_TAU toward gain times the hold node
    plus the buffer error. The nonlinearity is even about the middle level,
    so the line through the end levels has the gain given.
    """
    middle = blocks.middle(vdd, range12)
    periods = (periods or staircase_points(vdd, range12, extra)) + [(middle, blocks.TABLE_CODE)]
    time = np.arange(0, (len(periods) - 1) * 10e-6 + 8.7e-6, STEP_S)
    phase = np.mod(time, 10e-6)
    index = np.minimum((time // 10e-6).astype(int), len(periods) - 1)
    level = np.array([periods[k][0] for k in index])
    code = np.array([periods[k][1] for k in index])
    clk = np.where(phase < 3e-6, vdd, 0.0)

    # the last period ramps through its edge
    ramp = aperture_points(vdd, range12, extra)
    last = index == len(periods) - 1
    source = level.copy()
    source[last] = np.interp(time[last], [ramp[1][0], ramp[2][0]], [ramp[1][1], ramp[2][1]])

    hold = np.empty_like(time)
    start = periods[0][0]
    for k, (value, _) in enumerate(periods):
        track = (index == k) & (phase < 3e-6)
        held = (index == k) & (phase >= 3e-6)
        if k < len(periods) - 1:
            hold[track] = value + (start - value) * np.exp(-phase[track] / TRACK_TAU)
            hold[held] = value + pedestal(value, middle) + DROOP * (phase[held] - 3e-6)
            start = hold[held][-1]
        else:
            late = source[track | held] - blocks.APERTURE_SLOPE * TRACK_TAU
            opening = 3e-6 + aperture
            sampled = np.interp(opening, phase[track | held], late)
            hold[track | held] = np.where(phase[track | held] < opening, late,
                                          sampled + pedestal(middle, middle)
                                          + DROOP * (phase[track | held] - opening))

    target = gain * hold + OFFSET + TRIM_STEP * (code - 15.5) + nonlinear(level, middle)
    weight = 1 - math.exp(-STEP_S / SETTLE_TAU)
    vout = np.empty_like(time)
    vout[0] = target[0]
    for k in range(1, time.size):
        move = (target[k] - vout[k - 1]) * weight
        vout[k] = vout[k - 1] + min(max(move, -SLEW_FALL * STEP_S), SLEW_RISE * STEP_S)
    return {"time": time, "clk": clk, "vsrc": source, "vhold": hold, "vout": vout}


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.12e")
    return path


@pytest.fixture(scope="module")
def parameters():
    return blocks.staircase(record(), VDD)


# ------------------------------------------------------------------ known answers

def test_offset_and_trim_step(parameters):
    assert parameters["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=1e-3)
    assert parameters["trim_step_mv"] == pytest.approx(TRIM_STEP * 1e3, abs=1e-5)


def test_slew_rates_each_way(parameters):
    assert parameters["slew_rise_v_per_us"] == pytest.approx(SLEW_RISE * 1e-6, rel=0.01)
    assert parameters["slew_fall_v_per_us"] == pytest.approx(SLEW_FALL * 1e-6, rel=0.01)


def test_track_time_constant(parameters):
    # the source edge falls half a record step before the hold node moves
    assert parameters["track_tau_ns"] == pytest.approx(TRACK_TAU * 1e9, abs=3)


def test_aperture_delay(parameters):
    assert parameters["aperture_ns"] == pytest.approx(APERTURE * 1e9, abs=3)


def test_switch_that_opens_early_gives_zero_delay():
    # a sampler that stops following the input before the edge
    parameters = blocks.staircase(record(aperture=-200e-9), VDD)
    assert parameters["aperture_measured_ns"] == pytest.approx(-200, abs=3)
    assert parameters["aperture_ns"] == 0.0


def test_settling_tail(parameters):
    assert parameters["settle_tail_ns"] == pytest.approx(SETTLE_TAU * 1e9, rel=0.05)


def test_static_table(parameters):
    table = np.array(parameters["table"])
    levels = blocks.levels(VDD)
    assert parameters["gain"] == 1.0
    assert table[:, 0] == pytest.approx(levels)
    assert table[:, 1] == pytest.approx([pedestal(v) * 1e3 for v in levels], abs=1e-5)
    assert table[:, 2] == pytest.approx([nonlinear(v) * 1e3 for v in levels], abs=1e-5)
    assert table[:, 3] == pytest.approx([DROOP * 1e-3] * len(levels), abs=1e-6)


# ------------------------------------------------------------------ 1.2 V range

@pytest.mark.parametrize("vdd, top, top12", [(1.62, 1.47, 1.47), (1.8, 1.65, 1.65), (1.98, 1.83, 1.65)])
def test_range_tops(vdd, top, top12):
    assert blocks.range_top(vdd) == pytest.approx(top)
    assert blocks.range_top(vdd, range12=True) == pytest.approx(top12)
    assert blocks.levels(vdd, range12=True)[[0, -1]] == pytest.approx([0.15, top12])
    assert blocks.middle(vdd, range12=True) == pytest.approx((0.15 + top12) / 2)
    assert blocks.middle(vdd) == pytest.approx(vdd / 2)


@pytest.mark.parametrize("vdd", [1.8, 1.98])
def test_range12_gain_offset_and_table(vdd):
    parameters = blocks.staircase(record(vdd=vdd, range12=True, gain=RANGE12_GAIN), vdd, range12=True)
    middle = blocks.middle(vdd, range12=True)
    levels = blocks.levels(vdd, range12=True)
    table = np.array(parameters["table"])
    assert parameters["gain"] == pytest.approx(RANGE12_GAIN, abs=1e-6)
    assert parameters["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=1e-3)
    assert parameters["trim_step_mv"] == pytest.approx(TRIM_STEP * 1e3, abs=1e-5)
    assert table[:, 0] == pytest.approx(levels)
    assert table[:, 1] == pytest.approx([pedestal(v, middle) * 1e3 for v in levels], abs=1e-5)
    assert table[:, 2] == pytest.approx([nonlinear(v, middle) * 1e3 for v in levels], abs=1e-5)


@pytest.mark.parametrize("gain", [1 / 3, 1.0])
def test_range12_wrong_gain_fails(gain):
    with pytest.raises(MeasureError, match="gain of"):
        blocks.staircase(record(range12=True, gain=gain), VDD, range12=True)


def test_range12_record_read_as_the_other_range_fails():
    # at 1.98 V the 1.8 V range's levels run to 1.83 V, not 1.65 V
    with pytest.raises(MeasureError, match="not"):
        blocks.staircase(record(vdd=1.98, range12=True, gain=RANGE12_GAIN), 1.98)
    with pytest.raises(MeasureError, match="not"):
        blocks.staircase(record(vdd=1.98), 1.98, range12=True)


def test_noise_levels_at_high_supply():
    assert noise_levels(1.98) == pytest.approx({"low": 0.15, "mid": 0.99, "high": 1.83})
    assert noise_levels(1.98, range12=True) == pytest.approx({"low": 0.15, "mid": 0.99, "high": 1.65})


def test_range12_staircase_at_high_supply():
    periods = staircase_points(1.98, range12=True)
    assert max(level for level, _ in periods) == pytest.approx(1.65)
    assert periods[blocks.Layout(blocks.LEVELS).low_code] == (pytest.approx(0.9), blocks.LOW_CODE)
    assert aperture_points(1.98, range12=True)[0][1] == pytest.approx(0.9)


def test_range12_settling_tail():
    parameters = blocks.staircase(record(range12=True, gain=RANGE12_GAIN), VDD, range12=True)
    assert parameters["settle_tail_ns"] == pytest.approx(SETTLE_TAU * 1e9, rel=0.05)


# ------------------------------------------------------------------ edge levels

# At 1.8 V the even levels are 0.15 V apart by 0.125 V, so 0.53 V lies 5 mV
# from 0.525 V and is dropped, and 0.16 V lies under the first level.
def test_extra_levels_join_in_order():
    levels = blocks.levels(VDD, extra=[0.51, 0.46, 0.53, 0.49, 0.05, 1.9])
    assert levels.size == blocks.LEVELS + 3
    assert np.all(np.diff(levels) > 0)
    assert set(np.round(levels, 6)) >= {0.46, 0.49, 0.51}
    assert not np.any(np.abs(levels - 0.53) < 1e-6)
    assert blocks.levels(VDD, extra=[0.49, 0.51, 0.46]) == pytest.approx(blocks.levels(VDD, extra=[0.46, 0.49, 0.51]))


def test_extra_level_not_finite_fails():
    with pytest.raises(MeasureError, match="not finite"):
        blocks.levels(VDD, extra=[0.5, math.nan])


def test_staircase_with_extra_levels():
    extra = [0.46, 0.49, 0.51]
    parameters = blocks.staircase(record(extra=extra), VDD, extra=extra)
    table = np.array(parameters["table"])
    levels = blocks.levels(VDD, extra=extra)
    assert table[:, 0] == pytest.approx(levels)
    assert table[:, 1] == pytest.approx([pedestal(v) * 1e3 for v in levels], abs=1e-5)
    assert table[:, 2] == pytest.approx([nonlinear(v) * 1e3 for v in levels], abs=1e-5)
    assert parameters["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=1e-3)
    assert parameters["trim_step_mv"] == pytest.approx(TRIM_STEP * 1e3, abs=1e-5)


def test_staircase_read_without_its_extra_levels_fails():
    with pytest.raises(MeasureError, match="not"):
        blocks.staircase(record(extra=[0.46, 0.49]), VDD)


def tail_ramp(dips=((0.5, 0.1),), saturation=1.65, top=1.83):
    """P tail over a slow input ramp: slope one, a dip of the given depth at
    each crossover, and a knee whose slope is exactly 0.5 at saturation."""
    vin = np.linspace(0.15, top, 400)
    tail = vin + 0.6
    for centre, depth in dips:
        tail -= depth / (1 + np.exp(-(vin - centre) / 0.04))
    tail -= 0.02 * np.logaddexp(0, (vin - saturation) / 0.02)
    return vin, tail


def test_pair_edges_known_answer():
    edges = blocks.pair_edges(*tail_ramp(), middle_v=0.9)
    assert edges == pytest.approx([0.5, 1.65], abs=0.005)


def test_pair_edges_without_a_p_edge():
    vin, tail = tail_ramp(top=1.5)
    assert blocks.pair_edges(vin, tail, middle_v=0.825) == pytest.approx([0.5], abs=0.005)


@pytest.mark.parametrize("dips, crossover", [(((0.35, 0.04), (0.6, 0.12)), 0.6),
                                             (((0.35, 0.12), (0.6, 0.04)), 0.35)])
def test_pair_edges_pick_the_deeper_dip(dips, crossover):
    edges = blocks.pair_edges(*tail_ramp(dips=dips), middle_v=0.9)
    assert edges[0] == pytest.approx(crossover, abs=0.005)


def test_bad_edge_ramps_fail():
    vin, tail = tail_ramp()
    with pytest.raises(MeasureError, match="outside"):
        blocks.pair_edges(vin, tail, middle_v=0.45)
    with pytest.raises(MeasureError, match="misses"):
        blocks.pair_edges(vin, tail, middle_v=1.9)
    with pytest.raises(MeasureError, match="never follows"):
        blocks.pair_edges(vin, np.full_like(vin, 1.0), middle_v=0.9)
    with pytest.raises(MeasureError, match="does not rise"):
        blocks.pair_edges(vin[::-1], tail[::-1], middle_v=0.9)
    with pytest.raises(MeasureError, match="not finite"):
        blocks.pair_edges(vin, np.where(vin > 1, math.nan, tail), middle_v=0.9)
    with pytest.raises(MeasureError, match="one tail voltage"):
        blocks.pair_edges(vin, tail[:-1], middle_v=0.9)


def test_edge_levels_around_each_edge():
    levels = blocks.edge_levels([0.5, 1.65])
    assert len(levels) == 2 * len(blocks.EDGE_OFFSETS_V)
    assert min(levels) == pytest.approx(0.5 + min(blocks.EDGE_OFFSETS_V))
    assert max(levels) == pytest.approx(1.65 + max(blocks.EDGE_OFFSETS_V))


def test_record_file_reads(tmp_path):
    path = write(tmp_path / "staircase.txt", record())
    assert blocks.read_staircase(path, VDD)["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=1e-3)


# ------------------------------------------------------------------ derived figures

def test_settle_time_constant_from_unity_gain():
    assert blocks.settle_tau_ns(1e6) == pytest.approx(1e3 / (2 * math.pi))
    with pytest.raises(MeasureError):
        blocks.settle_tau_ns(0.0)


def test_ktc_noise():
    # 2 pF at 27 C
    assert blocks.ktc_noise_uv(2e-12, 27) == pytest.approx(45.5, abs=0.1)
    assert blocks.ktc_noise_uv(2e-12, 85) > blocks.ktc_noise_uv(2e-12, -20)
    with pytest.raises(MeasureError):
        blocks.ktc_noise_uv(-2e-12, 27)


@pytest.mark.parametrize("figures", [(300.0, 410.0, 220.0), (410.0, 300.0, 220.0), (220.0, 300.0, 410.0)])
def test_largest_noise_whatever_level(figures):
    assert blocks.largest_noise_uv(figures) == 410.0


@pytest.mark.parametrize("figures", [(), (300.0, 0.0, 220.0), (300.0, -410.0), (300.0, math.nan)])
def test_bad_noise_figures_fail(figures):
    with pytest.raises(MeasureError):
        blocks.largest_noise_uv(figures)


def full_parameters(parameters):
    full = dict(parameters)
    full.update({f"range12_{name}": value for name, value in parameters.items()})
    full.update(settle_tau_ns=170, filter_tau_ns=270, noise_ktc_uv=45, noise_buffer_uv=300,
                noise_filter_uv=0, range12_settle_tau_ns=250, range12_gain=0.667,
                range12_noise_buffer_uv=100, range12_noise_divider_uv=0)
    return full


def test_parameter_text(parameters):
    text = blocks.parameter_text(full_parameters(parameters)).splitlines()
    assert text[0].split() == ["track_tau_ns", f"{parameters['track_tau_ns']:.9g}"]
    assert "range12_gain 0.667" in [" ".join(line.split()) for line in text]
    assert sum(line.startswith("level ") for line in text) == blocks.LEVELS
    assert sum(line.startswith("range12_level ") for line in text) == blocks.LEVELS
    assert len(text) == len(blocks.SCALARS) + 2 * blocks.LEVELS


def test_parameter_text_rejects_non_finite_or_missing(parameters):
    with pytest.raises(MeasureError):
        blocks.parameter_text(dict(full_parameters(parameters), settle_tau_ns=math.nan))
    with pytest.raises(MeasureError):
        blocks.parameter_text(dict(full_parameters(parameters), range12_table=[(0.15, math.inf, 0, 0)]))
    missing = full_parameters(parameters)
    del missing["range12_noise_divider_uv"]
    with pytest.raises(KeyError):
        blocks.parameter_text(missing)


# The hold node of the code-31 period sits 20 mV under that of the code-0
# period, as with a switch that no longer tracks, and VOUT follows it. The
# step is still the buffer's own, 0.45 mV, not the -0.2 mV that VOUT alone
# would give.
def test_trim_step_taken_on_the_buffer_error():
    columns = record()
    edges = blocks.falling_edges(columns["time"], columns["clk"])
    late = edges[blocks.Layout(blocks.LEVELS).high_code] - 3e-6
    shifted = (columns["time"] >= late) & (columns["time"] < late + 10e-6)
    columns["vhold"] = np.where(shifted, columns["vhold"] - 20e-3, columns["vhold"])
    columns["vout"] = np.where(shifted, columns["vout"] - 20e-3, columns["vout"])
    assert blocks.staircase(columns, VDD)["trim_step_mv"] == pytest.approx(TRIM_STEP * 1e3, abs=1e-5)


# ------------------------------------------------------------------ bad records

def test_swapped_trim_codes_fail():
    periods = staircase_points(VDD)
    periods[-2], periods[-1] = periods[-1], periods[-2]
    with pytest.raises(MeasureError, match="falls with the trim code"):
        blocks.staircase(record(periods), VDD)


def test_record_at_another_supply_fails():
    with pytest.raises(MeasureError, match="not"):
        blocks.staircase(record(), 1.62)


def test_short_record_fails():
    columns = record()
    keep = columns["time"] < 100e-6
    with pytest.raises(MeasureError, match="falling clock edges"):
        blocks.staircase({name: values[keep] for name, values in columns.items()}, VDD)


def test_missing_column_fails(tmp_path):
    columns = record()
    del columns["vhold"]
    with pytest.raises(MeasureError, match="vhold"):
        blocks.read_staircase(write(tmp_path / "staircase.txt", columns), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_staircase(tmp_path / "staircase.txt", VDD)


# ------------------------------------------------------------------ hold capacitors

def test_hold_capacitors_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt pippin_sampler VDD VSS CLK VIN HOLD\n"
        "XMSW HOLD GATE VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2\n"
        "XCH1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8\n"
        "XCH2 VSS HOLD sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8\n"
        "XCB TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
        "Ccw_hold HOLD VSS 5f\n"
        ".ends\n")
    assert hold_capacitors(netlist) == ["c.xdut.xsamp.xch1.c1", "c.xdut.xsamp.xch2.c1",
                                        "c.xdut.xsamp.ccw_hold"]


def test_sampler_without_hold_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pippin_sampler VDD VSS CLK VIN HOLD\nR1 HOLD VSS 1k\n.ends\n")
    with pytest.raises(BenchError, match="no capacitor"):
        hold_capacitors(netlist)


# Levels 0.15, 0.9 and 1.65 V with pedestals -1, 2 and 5 mV: the middle one
# is taken at every level, in each range, and the droop is kept.
def test_flat_tables_keep_only_the_middle_pedestal():
    table = [(0.15, -1.0, -0.4, 0.01), (0.9, 2.0, 0.0, 0.02), (1.65, 5.0, 0.7, 0.03)]
    table12 = [(0.15, 4.0, 0.3, 0.04), (0.9, 1.0, 0.0, 0.05), (1.65, -2.0, -0.6, 0.06)]
    parameters = {"table": table, "range12_table": table12, "offset_mv": 0.2}
    flat = blocks.flat_tables(parameters)
    assert flat["table"] == [(0.15, 2.0, 0.0, 0.01), (0.9, 2.0, 0.0, 0.02), (1.65, 2.0, 0.0, 0.03)]
    assert flat["range12_table"] == [(0.15, 1.0, 0.0, 0.04), (0.9, 1.0, 0.0, 0.05), (1.65, 1.0, 0.0, 0.06)]
    assert flat["offset_mv"] == 0.2
    assert parameters["table"] is table and table[0] == (0.15, -1.0, -0.4, 0.01)
