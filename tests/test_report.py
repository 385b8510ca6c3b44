import re

import pytest

from cfdmeas import MeasureError
from cfdmeas.report import emit

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def lines(capsys):
    return capsys.readouterr().out.splitlines()


def test_six_significant_digits(capsys):
    emit("walk_ps", 123.4567891e-12, 1e12)
    emit("delay_k0_ns", 1.23456789e-8, 1e9)
    emit("idd_ma", 3.2e-3, 1000)
    emit("pulse_errors", 0)
    assert lines(capsys) == ["walk_ps = 123.457", "delay_k0_ns = 12.3457", "idd_ma = 3.2", "pulse_errors = 0"]


def test_negative_value_keeps_its_sign(capsys):
    emit("arm_lead_ns", -1.5e-9, 1e9)
    assert lines(capsys) == ["arm_lead_ns = -1.5"]


def test_no_value_is_not_a_figure(capsys):
    emit("walk_ps", None, 1e12, reason="2 OUT rises after the 5 mV pulse")
    emit("settle_us", None, reason="iref = 0")
    output = lines(capsys)
    assert output[0] == "# walk_ps: no value (2 OUT rises after the 5 mV pulse)"
    assert not any(FIGURE.match(line) for line in output)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_value_fails(value, capsys):
    with pytest.raises(MeasureError):
        emit("walk_ps", value)
    assert capsys.readouterr().out == ""


def test_bad_name_fails():
    with pytest.raises(MeasureError):
        emit("walk ps", 1.0)
