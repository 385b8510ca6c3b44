import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.wadj import main
from synthetic import delayed_comparator

VDD = 1.8


def write(folder, stem, balance, up_first=True):
    t, x, y = delayed_comparator(balance, 3.5e-9, low=-0.3e-3, high=0.3e-3, up_first=up_first)
    np.savetxt(folder / f"{stem}.dat", np.column_stack([t, x, y]), fmt="%.12e", comments="",
               header=" time                 vdiff                zcout")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main(["--input", "vdiff", "--output", "zcout", "--scale", "1000"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("up_first", [True, False])
def test_step_is_on_less_off(tmp_path, monkeypatch, capsys, up_first):
    write(tmp_path, "ramp_off", -0.0012e-3, up_first)
    write(tmp_path, "ramp_on", -0.0374e-3, up_first)
    printed = figures(tmp_path, monkeypatch, capsys)
    assert printed["wadj_off_mv"] == pytest.approx(-0.0012, abs=1e-5)
    assert printed["wadj_on_mv"] == pytest.approx(-0.0374, abs=1e-5)
    assert printed["wadj_step_mv"] == pytest.approx(-0.0362, abs=1e-5)


def test_swapped_records_change_the_sign(tmp_path, monkeypatch, capsys):
    write(tmp_path, "ramp_off", -0.0374e-3)
    write(tmp_path, "ramp_on", -0.0012e-3)
    assert figures(tmp_path, monkeypatch, capsys)["wadj_step_mv"] == pytest.approx(0.0362, abs=1e-5)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write(tmp_path, "ramp_off", 0.0)
    with pytest.raises(MeasureError, match="ramp_on.dat: no such file"):
        main(["--input", "vdiff", "--output", "zcout"])


def test_record_read_one_way_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write(tmp_path, "ramp_off", 0.0)
    t, x, y = delayed_comparator(-0.036e-3, 3.5e-9, low=-0.3e-3, high=0.3e-3)
    half = t.size // 2
    np.savetxt(tmp_path / "ramp_on.dat", np.column_stack([t, x, y])[:half], fmt="%.12e", comments="",
               header=" time                 vdiff                zcout")
    with pytest.raises(MeasureError, match="read one way"):
        main(["--input", "vdiff", "--output", "zcout"])


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write(tmp_path, "ramp_off", 0.0)
    (tmp_path / "ramp_on.dat").write_text(" time vdiff zcout\n0 0 x\n")
    with pytest.raises(MeasureError):
        main(["--input", "vdiff", "--output", "zcout"])
