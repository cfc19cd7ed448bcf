# ------------------------------------------------------------------------------
# tests/test_acquisition.py  acquisition time of the whole macro
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import acquisition
from measure.table import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def figures(name):
    record = acquisition.read_record(CASES / "acquisition" / f"{name}.txt", acquisition.NAMES)
    return acquisition.acquisition_figures(*acquisition.held_errors(record))


def run(tmp_path, source):
    if source is not None:
        shutil.copy(source, tmp_path / acquisition.FILE_NAME)
    return subprocess.run([sys.executable, "-m", "measure.acquisition"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

# The rise passes again at 0.75 us after missing at 1.0 us, and at 1.5 us it
# passes only against its reference, not against the source.
def test_rise_worse():
    result = figures("rise_worse")
    assert result["acquisition_rise_us"] == pytest.approx(1.25, abs=1e-3)
    assert result["acquisition_fall_us"] == pytest.approx(1.0, abs=1e-3)
    assert result["acquisition_us"] == pytest.approx(1.25, abs=1e-3)
    assert result["held_error_1us_rise_mv"] == pytest.approx(3.0, abs=1e-3)
    assert result["held_error_1us_fall_mv"] == pytest.approx(-0.95, abs=1e-3)


# At 1.62 V, so the top level is 1.47 V.
def test_fall_worse():
    result = figures("fall_worse")
    assert result["acquisition_rise_us"] == pytest.approx(1.0, abs=1e-3)
    assert result["acquisition_fall_us"] == pytest.approx(1.75, abs=1e-3)
    assert result["acquisition_us"] == pytest.approx(1.75, abs=1e-3)
    assert result["held_error_1us_rise_mv"] == pytest.approx(0.9, abs=1e-3)
    assert result["held_error_1us_fall_mv"] == pytest.approx(-3.0, abs=1e-3)


def test_leads_come_from_the_record():
    record = acquisition.read_record(CASES / "acquisition" / "rise_worse.txt", acquisition.NAMES)
    rise, fall = acquisition.held_errors(record)
    expected = [3.0, 2.5, 2.0, 1.75, 1.5, 1.25, 1.0, 0.75, 0.5]
    for pairs in (rise, fall):
        assert [lead * 1e6 for lead, _ in pairs] == pytest.approx(expected, abs=1e-3)
    assert rise[4][1] * 1e3 == pytest.approx(-0.85, abs=1e-3)
    assert fall[6][1] * 1e3 == pytest.approx(-0.95, abs=1e-3)


# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("longest_misses", "longest lead"),
    ("shortest_passes", "already passes"),
    ("fixed_top", "not full scale"),
    ("no_top_reference", "no reference"),
    ("three_steps", "3 steps"),
    ("short", "outside the record"),
    ("no_1us_lead", "0 steps 1 us"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        figures(name)


@pytest.mark.parametrize("source", [CASES / "held" / "garbled.txt", CASES / "acquisition" / "short.txt",
                                    CASES / "acquisition" / "shortest_passes.txt", None])
def test_command_fails_without_figure(tmp_path, source):
    result = run(tmp_path, source)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_prints_figures(tmp_path):
    result = run(tmp_path, CASES / "acquisition" / "rise_worse.txt")
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(printed) == {"acquisition_us", "acquisition_rise_us", "acquisition_fall_us",
                            "held_error_1us_rise_mv", "held_error_1us_fall_mv"}
    assert float(printed["acquisition_us"]) == pytest.approx(1.25, abs=1e-3)
