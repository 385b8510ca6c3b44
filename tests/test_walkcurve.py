import pytest

from cfdmeas import MeasureError
from cfdmeas.walkcurve import curve, main, read_delays

LOG = "\n".join(f"delay_k{k}_ns = {10 + 0.01 * k}" for k in range(9)) + "\npulse_errors = 0\n"


def test_delays_in_step_order():
    assert read_delays(LOG)[0] == pytest.approx(10.0)
    assert read_delays(LOG)[8] == pytest.approx(10.08)


def test_walk_about_the_mean():
    rows = curve(read_delays(LOG))
    assert rows[0][0] == pytest.approx(5.0)
    assert rows[8][0] == pytest.approx(500.0)
    assert rows[0][2] == pytest.approx(-40.0)
    assert rows[8][2] == pytest.approx(40.0)


def test_missing_step_fails():
    with pytest.raises(MeasureError):
        read_delays(LOG.replace("delay_k4_ns", "delay_x4_ns"))


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        read_delays(LOG.replace("delay_k2_ns = 10.02", "delay_k2_ns = ten"))


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.log")]) == 1
