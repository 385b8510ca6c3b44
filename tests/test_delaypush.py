import pytest

from cfdmeas import MeasureError
from cfdmeas.delaypush import check_phases, main, read_log

DELAY = 8.5e-9


def log_text(delay_ns=8.5, latest_ns=-1.1, earliest_ns=None, step_ns=0.2, shift=lambda case, before: 0.0):
    earliest_ns = delay_ns + 0.07 if earliest_ns is None else earliest_ns
    lines = ["push_reference 1.0E-09", f"push_reference {delay_ns}"]
    before = earliest_ns
    while before >= latest_ns - 1e-9:
        for case in range(4):
            lines.append(f"push_dip {case} {before:.6g} {shift(case, before):.6g}")
        before -= step_ns
    return "\n".join(lines) + "\n"


def run_post(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_largest_shift_of_any_case(tmp_path, monkeypatch, capsys):
    def shift(case, before):
        if case == 2 and abs(before - 1.37) < 0.01:
            return -7.5
        return 0.1 * case
    figures = run_post(tmp_path, monkeypatch, capsys, log_text(shift=shift))
    assert figures["push_ps"] == pytest.approx(7.5)
    assert figures["push_vss_up_ps"] == pytest.approx(-7.5)
    assert figures["push_vss_up_at_ns"] == pytest.approx(1.37)
    assert figures["push_vdd_up_ps"] == pytest.approx(0.1)
    assert figures["delay_ns"] == pytest.approx(8.5)


def test_later_reference_line_counts(tmp_path):
    (tmp_path / "run.log").write_text(log_text())
    delay, dips = read_log(tmp_path / "run.log")
    assert delay == pytest.approx(DELAY)
    assert sorted(dips) == [0, 1, 2, 3]


def test_missing_trip_fails(tmp_path):
    text = log_text(shift=lambda case, before: 1e6 if case == 1 and before < 0 else 0.0)
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="no trip read"):
        read_log(tmp_path / "run.log")


def test_no_reference_fails(tmp_path):
    (tmp_path / "run.log").write_text("push_reference -1E-09\npush_dip 0 1.0 0\n")
    with pytest.raises(MeasureError, match="reference"):
        read_log(tmp_path / "run.log")


def test_phases_must_span_the_ramp():
    good = [(DELAY + 0.07e-9 - k * 0.2e-9, 0.0) for k in range(60)]
    check_phases(DELAY, good)
    with pytest.raises(MeasureError, match="after the trip"):
        check_phases(DELAY, [point for point in good if point[0] > -0.9e-9])
    with pytest.raises(MeasureError, match="ramp's start"):
        check_phases(DELAY, [point for point in good if point[0] < DELAY - 0.1e-9])
    with pytest.raises(MeasureError, match="step by"):
        check_phases(DELAY, good[::2])
    with pytest.raises(MeasureError, match="no dip"):
        check_phases(DELAY, [])
