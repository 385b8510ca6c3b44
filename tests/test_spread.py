import pytest

from cfdmeas import MeasureError
from cfdmeas.spread import main, read_samples, spread, table

HEADER = "row,where,value,unit,netlist\n"


def values(rows):
    return HEADER + "".join(f"{row},{where},{value},mV,schematic\n" for row, where, value in rows)


CSV = values([
    ("arming", "tt", 2.5),
    ("arming", "tt sample 1", 2.0),
    ("arming", "tt sample 2", 3.0),
    ("arming", "tt sample 3", 2.5),
    ("release", "tt sample 1", 1.6),
    ("release", "tt sample 2", 2.4),
    ("release", "tt sample 3", 1.9),
    ("arming", "ff_hot sample 1", 3.4),
    ("arming", "ff_hot sample 2", 1.8),
    ("release", "ff_hot sample 1", 2.9),
    ("release", "ff_hot sample 2", 1.3),
])


def test_known_spread():
    result = spread({1: 2.0, 2: 3.0, 3: 2.5})
    assert result.mean == pytest.approx(2.5)
    assert result.sigma == pytest.approx(0.5)
    assert result.lowest == (2.0, 1)
    assert result.highest == (3.0, 2)


def test_worst_in_either_order():
    assert spread({1: 3.4, 2: 1.8}).lowest == (1.8, 2)
    assert spread({1: 1.8, 2: 3.4}).lowest == (1.8, 1)
    assert spread({1: 3.4, 2: 1.8}).highest == (3.4, 1)
    assert spread({1: 1.8, 2: 3.4}).highest == (3.4, 2)


def test_nominal_chip_is_left_out():
    samples = read_samples(CSV.splitlines(), "arming")
    assert samples["tt"] == {1: 2.0, 2: 3.0, 3: 2.5}


def test_table_by_corner():
    rows = table(CSV, "arming", "release", ["tt", "ff_hot"])
    assert [row[0] for row in rows] == ["tt", "ff_hot"]
    assert rows[1][1].highest == (3.4, 1)
    assert rows[1][2].lowest == (1.3, 2)
    assert rows[0][2].lowest == (1.6, 1)


def test_missing_corner_fails():
    with pytest.raises(MeasureError):
        table(CSV, "arming", "release", ["ss_cold"])


def test_unpaired_release_fails():
    with pytest.raises(MeasureError):
        table(CSV.replace("release,tt sample 3", "release,tt sample 4"), "arming", "release", ["tt"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        read_samples(CSV.replace("2.0,mV", "two,mV").splitlines(), "arming")


def test_not_a_values_table_fails():
    with pytest.raises(MeasureError):
        read_samples(["threshold,1.0", "x,2.0"], "arming")


def test_one_sample_has_no_spread():
    with pytest.raises(MeasureError):
        spread({1: 2.0})


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.csv"), "tt"]) == 1


def test_printed_table(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    assert main([str(path), "tt,ff_hot"]) == 0
    text = capsys.readouterr().out
    assert "3.400 (seed 1)" in text
    assert "1.300 (seed 2)" in text
