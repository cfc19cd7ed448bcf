# ------------------------------------------------------------------------------
# tests/test_range_held.py  1.2 V range, kick and range change figures
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import held

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def figures(name, bench):
    names, figure = held.BENCHES[bench]
    return figure(held.read_record(CASES / "held" / f"{name}.txt", names))


def run(tmp_path, name, bench):
    shutil.copy(CASES / "held" / f"{name}.txt", tmp_path / held.FILE_NAME)
    return subprocess.run([sys.executable, "-m", "measure.held", bench], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# 1.2 V range staircase
# ------------------------------------------------------------------------------

# Errors after the first period, against two thirds of 0.15 V to 1.65 V:
# 1, -2, 3, -4.5, 2, -1 mV and -4, 2, 4.5, -1, 0.5, 1 mV.
@pytest.mark.parametrize("name, signed, gain, spread", [("range12_negative", -4.5, -0.2, 7.1),
                                                        ("range12_positive", 4.5, 0.5, 6.5)])
def test_staircase_known_answers(name, signed, gain, spread):
    result = figures(name, "range12_function")
    assert result["function_signed_mv"] == pytest.approx(signed, abs=1e-3)
    assert result["function_err_mv"] == pytest.approx(abs(signed), abs=1e-3)
    assert result["gain_signed_pct"] == pytest.approx(gain, abs=1e-4)
    assert result["gain_err_pct"] == pytest.approx(abs(gain), abs=1e-4)
    assert result["function_spread_mv"] == pytest.approx(spread, abs=1e-3)


@pytest.mark.parametrize("name, gain", [("range12_third", -50.0), ("range12_unity", 50.0)])
def test_gain_is_judged_against_two_thirds(name, gain):
    result = figures(name, "range12_function")
    assert result["gain_signed_pct"] == pytest.approx(gain, abs=1e-6)
    assert result["function_signed_mv"] == pytest.approx(gain / 50 * 1.65 / 3 * 1e3, abs=1e-3)
    assert result["function_spread_mv"] == pytest.approx(0.0, abs=1e-6)


def test_top_follows_low_supply():
    result = figures("range12_low_supply", "range12_function")
    assert result["function_err_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result["gain_signed_pct"] == pytest.approx(-1e-3 / 1.32 / (2 / 3) * 100, abs=1e-4)


@pytest.mark.parametrize("name", ["range12_short_top", "range12_past_top"])
def test_staircase_off_the_range_fails(name):
    with pytest.raises(held.MeasureError):
        figures(name, "range12_function")


# ------------------------------------------------------------------------------
# kick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, down, up", [("kick_down_worse", 0.5, 0.2), ("kick_up_worse", 0.2, 0.5)])
def test_kick_worst_of_both_directions(name, down, up):
    result = figures(name, "kick")
    assert result["kick_down_mv"] == pytest.approx(down * 0.9875, abs=1e-4)
    assert result["kick_up_mv"] == pytest.approx(up * 0.9875, abs=1e-4)
    assert result["kick_mv"] == pytest.approx(0.5 * 0.9875, abs=1e-4)


@pytest.mark.parametrize("name", ["kick_one_way", "kick_not_precharged"])
def test_kick_without_both_directions_fails(name):
    with pytest.raises(held.MeasureError):
        figures(name, "kick")


def test_kick_needs_the_dac_column():
    with pytest.raises(held.MeasureError):
        figures("function_negative", "kick")


# ------------------------------------------------------------------------------
# range change
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, up, down", [("change_up_worse", 0.5, 0.2), ("change_down_worse", 0.2, 0.5)])
def test_change_against_steady_twin(name, up, down):
    result = figures(name, "range_change")
    assert result["range_change_up_mv"] == pytest.approx(up, abs=1e-4)
    assert result["range_change_down_mv"] == pytest.approx(down, abs=1e-4)
    assert result["range_change_mv"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("name", ["change_in_track", "change_one_way", "kick_down_worse"])
def test_bad_change_record_fails(name):
    with pytest.raises(held.MeasureError):
        figures(name, "range_change")


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, bench, line", [("range12_negative", "range12_function", "function_err_mv = 4.5"),
                                               ("kick_up_worse", "kick", "kick_mv = 0.49375"),
                                               ("change_down_worse", "range_change", "range_change_mv = 0.5")])
def test_command_prints_figure(tmp_path, name, bench, line):
    result = run(tmp_path, name, bench)
    assert result.returncode == 0
    assert line in result.stdout


@pytest.mark.parametrize("name, bench", [("garbled", "range12_function"), ("garbled", "kick"),
                                         ("garbled", "range_change"), ("kick_one_way", "kick")])
def test_command_fails_without_figure(tmp_path, name, bench):
    result = run(tmp_path, name, bench)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_fails_on_missing_record(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.held", "kick"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
