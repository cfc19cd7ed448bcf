# ------------------------------------------------------------------------------
# tests/test_table.py  shared table reader on known files
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from measure.table import MeasureError, read_csv, read_table

CASES = Path(__file__).parent / "cases"
CONVERSION = CASES / "trim" / "conversion_plus_2p3.txt"


# ------------------------------------------------------------------ wrdata tables

def test_columns_in_any_case():
    columns = read_table(CONVERSION, ["V(VOUT)", "time"])
    assert list(columns) == ["V(VOUT)", "time"]
    assert columns["time"].size == 70
    assert columns["time"][0] == pytest.approx(9.5e-6, abs=1e-15)
    assert columns["V(VOUT)"][0] == pytest.approx(0.9036001, abs=1e-9)


def test_scale_is_first_column():
    columns = read_table(CASES / "gm" / "flat.txt", ["gm_n"], scale="vcm")
    assert columns["vcm"][0] == pytest.approx(0.15, abs=1e-12)
    assert columns["vcm"][-1] == pytest.approx(1.65, abs=1e-12)


@pytest.mark.parametrize("path, names, words", [
    (CASES / "trim" / "absent.txt", ["time"], "is missing"),
    (CASES / "trim", ["time"], "is missing"),
    (CASES / "trim" / "log_empty.csv", ["time"], "is empty"),
    (CONVERSION, ["time", "v(in)"], "no column v(in)"),
    (CASES / "loop" / "headroom_garbled.txt", ["vcm"], "line 3: 4 columns, 5 expected"),
    (CASES / "held" / "garbled.txt", ["time"], "line 3: 'oops' is not a number"),
    (CASES / "trim" / "conversion_garbled.txt", ["time"], "line 41"),
    (CASES / "trim" / "conversion_nan.txt", ["time"], "line 61: nan is not finite"),
])
def test_table_rejects(path, names, words):
    with pytest.raises(MeasureError, match=re.escape(words)):
        read_table(path, names)


def test_too_few_rows():
    assert read_table(CONVERSION, ["time"], min_rows=70)["time"].size == 70
    with pytest.raises(MeasureError, match="70 rows, at least 71 expected"):
        read_table(CONVERSION, ["time"], min_rows=71)


# ------------------------------------------------------------------ comma-separated logs

def test_csv_columns():
    columns = read_csv(CASES / "trim" / "log_negative.csv", ["code", "offset_mv", "range"])
    assert columns["code"].size == 512
    assert columns["code"][16] == 1
    assert columns["offset_mv"][16] == pytest.approx(-2.3 + 0.42 * -14.5 + 0.5, abs=1e-9)
    assert set(columns["range"]) == {1.8}


@pytest.mark.parametrize("name, words", [
    ("log_header_only.csv", "0 rows, at least 1 expected"),
    ("log_header_swapped.csv", "header is offset_mv,code,range"),
    ("log_columns.csv", "line 14: 4 columns"),
    ("log_inf.csv", "line 14: inf is not finite"),
])
def test_csv_rejects(name, words):
    with pytest.raises(MeasureError, match=re.escape(words)):
        read_csv(CASES / "trim" / name, ["code", "offset_mv", "range"])
