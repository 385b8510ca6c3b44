from pathlib import Path

import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.table import read_table

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns_and_time():
    data = read_table(CASES / "wrdata_good.dat", ["out"])
    assert sorted(data) == ["out", "time"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2e-12, 4e-12, 8e-12])
    np.testing.assert_array_equal(data["out"], [0.0, 1.25e-3, -2.5e-3, 0.9, 1.8])


def test_columns_are_not_swapped():
    data = read_table(CASES / "wrdata_good.dat", ["vin", "out"])
    assert data["vin"][1] == 0.5995
    assert data["out"][1] == 1.25e-3


def test_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        read_table(CASES / "wrdata_absent.dat", ["out"])


def test_missing_column():
    with pytest.raises(MeasureError, match="no column zcd"):
        read_table(CASES / "wrdata_good.dat", ["out", "zcd"])


@pytest.mark.parametrize("case, message", [
    ("wrdata_empty.dat", "empty file"),
    ("wrdata_header_only.dat", "fewer than two data lines"),
    ("wrdata_no_header.dat", "header must start with time"),
    ("wrdata_repeated_name.dat", "repeated column name"),
    ("wrdata_short_line.dat", ":3: 2 fields, header has 3"),
    ("wrdata_long_line.dat", ":3: 4 fields, header has 3"),
    ("wrdata_blank_line.dat", ":3: 0 fields"),
    ("wrdata_bad_field.dat", ":3: field '1.2500000Oe-03' is not a number"),
    ("wrdata_underscore.dat", ":3: field '1_250000000000' is not a number"),
    ("wrdata_nan.dat", ":3: NaN or infinite"),
    ("wrdata_inf.dat", ":4: NaN or infinite"),
    ("wrdata_overflow.dat", ":3: NaN or infinite"),
    ("wrdata_time_repeat.dat", ":4: time does not increase"),
    ("wrdata_time_back.dat", ":4: time does not increase"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / case, ["out"])
