import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.interval import interval_centre, main
from synthetic import delayed_comparator

VDD = 1.8
STEMS = ("ramp_normal", "ramp_lower", "ramp_upper")


def delayed_ramp(balance, up_first=True):
    t, x, y = delayed_comparator(balance, 3.5e-9, low=-0.3e-3, high=0.3e-3, up_first=up_first)
    return np.column_stack([t, x, y])


def write(folder, stem, table):
    np.savetxt(folder / f"{stem}.dat", table, fmt="%.12e", comments="",
               header=" time                 vdiff                zcout")


def figures(folder, monkeypatch, capsys, balances, up_first=True):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    for stem, balance in zip(STEMS, balances):
        write(folder, stem, delayed_ramp(balance, up_first=up_first))
    assert main(["--input", "vdiff", "--output", "zcout", "--scale", "1000"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_centre_of_a_symmetric_interval_is_the_normal_balance():
    assert interval_centre(0.01e-3, 0.0725e-3, -0.0525e-3) == pytest.approx(0.0, abs=1e-12)


def test_centre_follows_an_unequal_rounding_shift():
    # A rounding shift of 0.6 of a step on the lower trial puts the centre 0.00625 mV low
    normal, step = 0.0, 0.125e-3
    lower = normal + 0.6 * step
    upper = normal - step + 0.5 * step
    assert interval_centre(normal, lower, upper) == pytest.approx(-0.00625e-3, abs=1e-12)


def test_centre_does_not_depend_on_which_trial_is_which():
    assert interval_centre(0.02e-3, 0.08e-3, -0.05e-3) == interval_centre(0.02e-3, -0.05e-3, 0.08e-3)


@pytest.mark.parametrize("up_first", [True, False])
def test_figures_from_three_records(tmp_path, monkeypatch, capsys, up_first):
    printed = figures(tmp_path, monkeypatch, capsys, (0.004e-3, 0.069e-3, -0.058e-3), up_first)
    assert printed["normal_mv"] == pytest.approx(0.004, abs=1e-5)
    assert printed["lower_mv"] == pytest.approx(0.069, abs=1e-5)
    assert printed["upper_mv"] == pytest.approx(-0.058, abs=1e-5)
    assert printed["width_mv"] == pytest.approx(0.127, abs=1e-5)
    assert printed["centre_mv"] == pytest.approx(0.004 - 0.0055, abs=1e-5)


def test_swapped_records_move_the_centre(tmp_path, monkeypatch, capsys):
    # The normal balance taken for a trial's moves the centre by far more than the bound
    printed = figures(tmp_path, monkeypatch, capsys, (0.069e-3, 0.004e-3, -0.058e-3))
    assert printed["centre_mv"] == pytest.approx(0.069 - (0.004 - 0.058) / 2, abs=1e-5)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write(tmp_path, "ramp_normal", delayed_ramp(0.0))
    write(tmp_path, "ramp_lower", delayed_ramp(0.06e-3))
    with pytest.raises(MeasureError, match="ramp_upper.dat: no such file"):
        main(["--input", "vdiff", "--output", "zcout"])


def test_record_read_one_way_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    for stem in STEMS:
        write(tmp_path, stem, delayed_ramp(0.0))
    table = delayed_ramp(0.06e-3)
    write(tmp_path, "ramp_lower", table[: table.shape[0] // 2])
    with pytest.raises(MeasureError, match="read one way"):
        main(["--input", "vdiff", "--output", "zcout"])
