# ------------------------------------------------------------------------------
# tests/test_held.py  held-sample and loop measurements
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import held, loop

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def record(name, bench):
    return held.read_record(CASES / "held" / f"{name}.txt", held.BENCHES[bench][0])


# ------------------------------------------------------------------------------
# held samples
# ------------------------------------------------------------------------------

def test_function_picks_worst_negative():
    figures = held.function_figures(record("function_negative", "function"))
    assert figures["function_err_mv"] == pytest.approx(4.5, abs=1e-3)
    assert figures["function_signed_mv"] == pytest.approx(-4.5, abs=1e-3)


def test_function_picks_worst_positive_and_skips_first_period():
    figures = held.function_figures(record("function_positive", "function"))
    assert figures["function_signed_mv"] == pytest.approx(4.5, abs=1e-3)


# Errors after the first period: 1, -2, 3, -4.5, 2, -1 mV and -4, 2, 4.5, -1,
# 0.5, 1 mV. The first period (9 mV off) would widen either spread.
@pytest.mark.parametrize("name, spread", [("function_negative", 7.5), ("function_positive", 8.5)])
def test_function_spread_largest_minus_smallest(name, spread):
    figures = held.function_figures(record(name, "function"))
    assert figures["function_spread_mv"] == pytest.approx(spread, abs=1e-3)


def test_repeated_time_point_is_read_once():
    figures = held.function_figures(record("function_repeated_time", "function"))
    assert figures["function_signed_mv"] == pytest.approx(-4.5, abs=1e-3)
    assert figures["function_spread_mv"] == pytest.approx(7.5, abs=1e-3)


def test_settle_against_final_and_repeat_both_orders():
    for name in ("settle_down", "settle_up"):
        figures = held.settle_figures(record(name, "settle"))
        assert figures["settle_err_mv"] == pytest.approx(0.6 * (1 - 0.05 / 4), abs=1e-4)
        assert figures["history_err_mv"] == pytest.approx(1.0, abs=1e-4)


def test_startup_takes_third_hold_after_ramp():
    figures = held.startup_figures(record("startup_third", "startup"))
    assert figures["startup_err_mv"] == pytest.approx(2.0, abs=1e-3)


# Every stepped sample is 0.1 mV off its reference but for the two named.
# The references sit 0.2 mV above their input, so a sample judged against
# its input shows.
@pytest.mark.parametrize("name, signed, start, level", [("crossover_negative", -1.5, 0.15, 0.50),
                                                        ("crossover_positive", 1.5, 0.30, 0.62)])
def test_crossover_picks_worst_step_either_order(name, signed, start, level):
    figures = held.crossover_figures(record(name, "crossover_step"))
    assert figures["crossover_err_mv"] == pytest.approx(abs(signed), abs=1e-4)
    assert figures["crossover_signed_mv"] == pytest.approx(signed, abs=1e-4)
    assert figures["crossover_start_v"] == start
    assert figures["crossover_level_v"] == level


@pytest.mark.parametrize("name", ["crossover_in_track", "crossover_no_reference",
                                  "crossover_missing_start", "garbled", "function_negative"])
def test_crossover_bad_record_fails(name):
    with pytest.raises(held.MeasureError):
        held.crossover_figures(record(name, "crossover_step"))


# A tail decays linearly to zero at the end of hold, so a sample sits 0.9875
# times its tail off its own final value. The warm-up tail of 5 mV would
# exceed every figure if it were judged.
def test_kick_crossover_known_tail():
    figures = held.kick_crossover_figures(record("kick_cross_known", "kick_crossover"))
    assert figures["kick_cross_mv"] == pytest.approx(0.79, abs=1e-4)
    assert figures["kick_cross_signed_mv"] == pytest.approx(-0.79, abs=1e-4)
    assert figures["kick_cross_level_v"] == 0.52
    assert figures["kick_cross_dac_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["kick_cross_far_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["kick_cross_mid_mv"] == pytest.approx(0.79, abs=1e-4)


# Every tail is 0.1 mV but for one far and one mid-range sample. The second
# record runs at 1.98 V, so its precharges are 1.83 V and 0.99 V.
@pytest.mark.parametrize("name, signed, level, dac, far, mid", [
    ("kick_cross_far_worse", 1.185, 0.58, 1.65, 1.185, 0.79),
    ("kick_cross_mid_worse", -1.3825, 0.62, 0.99, 0.69125, 1.3825)])
def test_kick_crossover_picks_worst_either_order(name, signed, level, dac, far, mid):
    figures = held.kick_crossover_figures(record(name, "kick_crossover"))
    assert figures["kick_cross_mv"] == pytest.approx(abs(signed), abs=1e-4)
    assert figures["kick_cross_signed_mv"] == pytest.approx(signed, abs=1e-4)
    assert figures["kick_cross_level_v"] == level
    assert figures["kick_cross_dac_v"] == pytest.approx(dac, abs=1e-6)
    assert figures["kick_cross_far_mv"] == pytest.approx(far, abs=1e-4)
    assert figures["kick_cross_mid_mv"] == pytest.approx(mid, abs=1e-4)


def test_kick_crossover_missing_level_named():
    with pytest.raises(held.MeasureError, match="0.56 V with the mid precharge"):
        held.kick_crossover_figures(record("kick_cross_missing_level", "kick_crossover"))


@pytest.mark.parametrize("name", ["kick_cross_dac_neither", "kick_cross_off_grid", "kick_down_worse",
                                  "garbled", "absent"])
def test_kick_crossover_bad_record_fails(name):
    with pytest.raises(held.MeasureError):
        held.kick_crossover_figures(record(name, "kick_crossover"))


@pytest.mark.parametrize("name", ["garbled.txt", None])
def test_kick_crossover_command_fails_without_figure(tmp_path, name):
    if name:
        shutil.copy(CASES / "held" / name, tmp_path / held.FILE_NAME)
    result = subprocess.run([sys.executable, "-m", "measure.held", "kick_crossover"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


# A clock from 1.0 V to 1.8 V falls once, linearly from 1 us to 2 us.
def test_falling_edge_at_given_threshold():
    import numpy as np
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    clk = np.array([1.8, 1.8, 1.0, 1.0])
    assert held.falling_edges(time, clk) == pytest.approx([])
    assert held.falling_edges(time, clk, 1.4) == pytest.approx([1.5e-6])
    assert held.falling_edges(time, clk, 1.6) == pytest.approx([1.25e-6])
    assert held.falling_edges(time, clk[::-1], 1.4).size == 0


@pytest.mark.parametrize("name", ["garbled", "no_source", "absent", "function_time_falls"])
def test_bad_record_fails(name):
    with pytest.raises(held.MeasureError):
        record(name, "function")


def test_command_fails_without_figure(tmp_path):
    shutil.copy(CASES / "held" / "garbled.txt", tmp_path / held.FILE_NAME)
    result = subprocess.run([sys.executable, "-m", "measure.held", "function"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_prints_figure(tmp_path):
    shutil.copy(CASES / "held" / "function_negative.txt", tmp_path / held.FILE_NAME)
    result = subprocess.run([sys.executable, "-m", "measure.held", "function"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "function_err_mv = 4.5" in result.stdout


# ------------------------------------------------------------------------------
# loop gain
# ------------------------------------------------------------------------------

def two_pole(second_pole):
    """Unity-gain frequency and margin of 1e4 / ((1 + jf/100)(1 + jf/p2))."""
    import numpy as np
    frequency = np.logspace(4, 8, 200001)
    magnitude = 1e4 / np.sqrt((1 + (frequency / 100) ** 2) * (1 + (frequency / second_pole) ** 2))
    ugf = frequency[np.argmin(abs(magnitude - 1))]
    phase = -np.degrees(np.arctan(ugf / 100) + np.arctan(ugf / second_pole))
    return ugf, 180 + phase


@pytest.mark.parametrize("name, second_pole", [("two_pole_2meg", 2e6), ("two_pole_5meg", 5e6)])
def test_margin_of_two_pole_loop(name, second_pole):
    ugf, pm, gain = loop.margin(*loop.read_loop(CASES / "loop" / f"{name}.txt"))
    expected_ugf, expected_pm = two_pole(second_pole)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert gain == pytest.approx(80, abs=0.1)


def run_loop(tmp_path, ranges):
    """Run measure.loop on loop files named by stem, one list of cases a range."""
    for stem, names in ranges.items():
        for index, name in enumerate(names):
            shutil.copy(CASES / "loop" / f"{name}.txt", tmp_path / f"{stem}_{index}.txt")
    shutil.copy(CASES / "loop" / "headroom_rising.txt", tmp_path / loop.HEADROOM_FILE)
    for stem in ("cross", "cross12"):
        for level in range(loop.CROSS_LEVELS):
            shutil.copy(CASES / "loop" / "two_pole_5meg.txt", tmp_path / f"{stem}_{0.4 + 0.02 * level:.2f}.txt")
    result = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


# The 1.2 V range holds only the 5 MHz case, so a swap of the ranges shows.
@pytest.mark.parametrize("order", [("two_pole_2meg", "two_pole_5meg", "two_pole_5meg"),
                                   ("two_pole_5meg", "two_pole_5meg", "two_pole_2meg")])
def test_loop_command_reports_lowest_margin(tmp_path, order):
    code, figures = run_loop(tmp_path, {"loop": order, "loop12": ["two_pole_5meg"] * 3})
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(two_pole(2e6)[1], abs=0.3)
    assert figures["range12_pm_deg"] == pytest.approx(two_pole(5e6)[1], abs=0.3)


def test_loop_command_reports_each_range_own_margin(tmp_path):
    code, figures = run_loop(tmp_path, {"loop": ["two_pole_5meg"] * 3,
                                        "loop12": ["two_pole_5meg", "two_pole_2meg", "two_pole_5meg"]})
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(two_pole(5e6)[1], abs=0.3)
    assert figures["range12_pm_deg"] == pytest.approx(two_pole(2e6)[1], abs=0.3)


@pytest.mark.parametrize("ranges", [{"loop": ["two_pole_2meg"] * 3},
                                    {"loop": ["two_pole_2meg"] * 3, "loop12": ["two_pole_2meg"] * 2}])
def test_loop_command_fails_on_missing_range_level(tmp_path, ranges):
    code, figures = run_loop(tmp_path, ranges)
    assert code != 0
    assert not figures


def test_positive_feedback_fails():
    with pytest.raises(loop.MeasureError):
        loop.margin(*loop.read_loop(CASES / "loop" / "positive_feedback.txt"))


def test_missing_loop_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
