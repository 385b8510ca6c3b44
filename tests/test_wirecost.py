import pytest

from cfdmeas import MeasureError
from cfdmeas.wirecost import FIGURES, main, margin, rows


def write_runs(folder, scale):
    for bench, suffix, name, _, _, _ in FIGURES:
        run = folder / bench / "spec" / bench / f"tt{suffix}"
        run.mkdir(parents=True, exist_ok=True)
        log = run / "post.log"
        old = log.read_text() if log.is_file() else ""
        value = {"walk_ps": 40.0, "arm_lead_ns": 5.0, "residual_mv": 0.05, "jitter_ps": 150.0, "pole1_mhz": 370.0,
                 "idd_ma": 4.2}[name]
        log.write_text(old + f"{name} = {value * scale}\n")


def test_margins_follow_the_row_sense():
    assert margin(40.0, 300.0, "max") == 260.0
    assert margin(5.0, 0.3, "min") == pytest.approx(4.7)
    assert margin(-0.05, 0.15, "abs") == pytest.approx(0.1)
    assert margin(1.0, None, None) is None


def test_a_move_beyond_a_tenth_of_the_margin_is_flagged(tmp_path):
    write_runs(tmp_path / "leaves", 1.0)
    write_runs(tmp_path / "macro", 1.1)
    table = {(row[0], row[1]): row for row in rows(tmp_path / "leaves", tmp_path / "macro", ["tt"])}
    walk = table[("walk (ps)", "tt")]
    assert walk[4] == pytest.approx(4.0) and walk[5] == pytest.approx(260.0) and not walk[6]
    # the supply current moves by 0.42 mA against 0.2 mA of margin
    assert table[("supply current (mA)", "tt")][6]
    assert not table[("first stage's pole (MHz)", "tt")][6]


def test_a_missing_figure_fails(tmp_path, capsys):
    write_runs(tmp_path / "leaves", 1.0)
    (tmp_path / "macro").mkdir()
    assert main([str(tmp_path / "leaves"), str(tmp_path / "macro"), "--corners", "tt"]) == 1
    with pytest.raises(MeasureError):
        rows(tmp_path / "leaves", tmp_path / "macro", ["tt"])
