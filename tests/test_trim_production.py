# ------------------------------------------------------------------------------
# tests/test_trim_production.py  trim code from tester logs
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.table import read_csv
from trim import production
from trim.procedure import pick_code

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
OLD_RESULT = "code = 3\n"


def run(log, output, *options):
    return subprocess.run([sys.executable, "-m", "trim.production", str(log), str(output), *options],
                          cwd=ROOT, capture_output=True, text=True)


def read_result(path):
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        assert equals, line
        values[name.strip()] = float(value)
    return values


# ------------------------------------------------------------------ known answers

# A 0.42 mV ramp with a carry 0.1 mV larger at code 24. From -2.3 mV code 21
# is 0.01 mV above zero, and from +2.3 mV code 10 is 0.01 mV below it.
MEAN_STEP = 0.42 + 0.1 / 31


@pytest.mark.parametrize("name, code, trimmed, untrimmed, step", [
    ("log_negative.csv", 21, 0.01, -2.3, MEAN_STEP),
    ("log_positive.csv", 10, -0.01, 2.3, MEAN_STEP),
    ("log_falling.csv", 21, -0.01, 2.3, -MEAN_STEP),
    ("log_shuffled.csv", 21, 0.01, -2.3, MEAN_STEP),
])
def test_known_offsets(tmp_path, name, code, trimmed, untrimmed, step):
    output = tmp_path / "result.txt"
    run_result = run(CASES / name, output)
    assert run_result.returncode == 0, run_result.stderr
    values = read_result(output)
    assert values["code"] == code
    assert values["trimmed_mv"] == pytest.approx(trimmed, abs=1e-6)
    assert values["untrimmed_mv"] == pytest.approx(untrimmed, abs=1e-6)
    assert values["step_mv"] == pytest.approx(step, abs=1e-6)
    assert values["largest_step"] == pytest.approx(0.52 / MEAN_STEP, abs=1e-6)
    assert values["smallest_step"] == pytest.approx(0.42 / MEAN_STEP, abs=1e-6)
    assert values["conversions"] == 16
    assert run_result.stdout == output.read_text()
    assert sorted(tmp_path.iterdir()) == [output]


# Codes 15 and 16 hold -0.25 and +0.25 mV, exactly.
def test_tie_goes_to_lower_code(tmp_path):
    output = tmp_path / "result.txt"
    assert run(CASES / "log_tie.csv", output).returncode == 0
    values = read_result(output)
    assert values["code"] == 15
    assert values["trimmed_mv"] == pytest.approx(-0.25, abs=1e-6)
    assert values["untrimmed_mv"] == pytest.approx(0.0, abs=1e-6)


# Zero falls exactly on the code, half a step from either neighbour, and the
# mean of 16 conversions has a sigma of 0.075 mV.
@pytest.mark.parametrize("seed, code, step", [(1, 20, 0.47), (2, 7, 0.47), (3, 24, -0.47)])
def test_noisy_conversions(tmp_path, seed, code, step):
    rng = np.random.default_rng(seed)
    untrimmed = -step * (code - 15.5)
    rows = [(number, untrimmed + step * (number - 15.5) + rng.normal(0, 0.3))
            for number in rng.permutation(np.repeat(np.arange(32), 16))]
    log = tmp_path / "log.csv"
    log.write_text("code,offset_mv,range\n" + "".join(f"{number},{offset:.4f},1.8\n" for number, offset in rows))

    output = tmp_path / "result.txt"
    assert run(log, output).returncode == 0
    values = read_result(output)
    assert values["code"] == code
    assert abs(values["trimmed_mv"]) < 0.3
    assert values["untrimmed_mv"] == pytest.approx(untrimmed, abs=0.3)
    assert values["step_mv"] == pytest.approx(step, abs=0.02)


# Read without its range, the 1.2 V log would give a code at the end of the sweep.
def test_range12_log_would_pick_an_end_code():
    columns = read_csv(CASES / "log_range_12.csv", production.LOG_COLUMNS)
    assert set(columns["range"]) == {1.2}
    conversions = {}
    for code, offset in zip(columns["code"], columns["offset_mv"]):
        conversions.setdefault(int(code), []).append(offset)
    result = pick_code(conversions)
    assert result.code == 31
    assert result.trimmed_mv == pytest.approx(-300 + 2 / 3 * (-2.3 + 15.5 * 0.42 + 0.1), abs=1e-5)


def test_count_option(tmp_path):
    output = tmp_path / "result.txt"
    assert run(CASES / "log_negative.csv", output, "--count", "2").returncode == 0
    assert read_result(output)["conversions"] == 2
    assert read_result(output)["code"] == 21


# ------------------------------------------------------------------ failures

# The logs with one conversion a code are read with --count 1, so each fails
# for its own fault.
@pytest.mark.parametrize("name, words", [
    ("no_such_log.csv", "is missing"),
    ("log_empty.csv", "is empty"),
    ("log_header_only.csv", "0 rows"),
    ("log_header_swapped.csv", "header is offset_mv,code,range"),
    ("log_missing_code.csv", "no conversions at code 7"),
    ("log_few.csv", "code 9 has 15 conversions"),
    ("log_garbled.csv", "line 14: '0.3l' is not a number"),
    ("log_columns.csv", "line 14: 4 columns, 3 expected"),
    ("log_code_32.csv", "code 32 is not"),
    ("log_code_minus_1.csv", "code -1 is not"),
    ("log_code_3p5.csv", "code 3.5 is not"),
    ("log_nan.csv", "line 14: nan is not finite"),
    ("log_inf.csv", "line 14: inf is not finite"),
    ("log_range_12.csv", "was taken in the 1.2 V range"),
    ("log_range_mixed.csv", "conversion 1 at 1.8 V and conversion 129 at 1.2 V"),
    ("log_range_mixed_first.csv", "conversion 1 at 1.2 V and conversion 2 at 1.8 V"),
    ("log_range_missing.csv", "header is code,offset_mv, not code,offset_mv,range"),
    ("log_range_other.csv", "conversion 13: range 1.5 is not 1.8 or 1.2"),
    ("log_range_blank.csv", "line 14: '' is not a number"),
    ("log_range_garbled.csv", "line 14: '1.8V' is not a number"),
    ("log_range_short.csv", "line 14: 2 columns, 3 expected"),
])
def test_bad_log_keeps_old_result(tmp_path, name, words):
    output = tmp_path / "result.txt"
    output.write_text(OLD_RESULT)
    count = "16" if name == "log_few.csv" else "1"
    result = run(CASES / name, output, "--count", count)
    assert result.returncode == 1
    assert words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stdout == ""
    assert output.read_text() == OLD_RESULT
    assert sorted(tmp_path.iterdir()) == [output]


@pytest.mark.parametrize("name", ["log_missing_code.csv", "log_nan.csv", "log_range_12.csv"])
def test_bad_log_writes_nothing(tmp_path, name):
    output = tmp_path / "result.txt"
    assert run(CASES / name, output, "--count", "1").returncode == 1
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("count", ["17", "0", "-1"])
def test_bad_count(tmp_path, count):
    output = tmp_path / "result.txt"
    assert run(CASES / "log_negative.csv", output, "--count", count).returncode == 1
    assert list(tmp_path.iterdir()) == []


def test_output_not_writable(tmp_path):
    output = tmp_path / "result.txt"
    output.mkdir()
    assert run(CASES / "log_negative.csv", output).returncode == 1
    assert list(tmp_path.iterdir()) == [output]
    assert list(output.iterdir()) == []
    assert run(CASES / "log_negative.csv", tmp_path / "absent" / "result.txt").returncode == 1


def test_write_failure_leaves_old_file(tmp_path, monkeypatch):
    output = tmp_path / "result.txt"
    output.write_text(OLD_RESULT)

    def broken(source, target):
        raise OSError("disk full")
    monkeypatch.setattr(production.os, "replace", broken)
    with pytest.raises(OSError):
        production.write_whole(output, ["code = 21\n"])
    assert output.read_text() == OLD_RESULT
    assert sorted(tmp_path.iterdir()) == [output]
