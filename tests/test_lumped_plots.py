import sys
from pathlib import Path

import numpy as np
import pytest

from cfdmeas import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from lumped_plots import CORNERS, FIRST, lobe_depth, main, shaped_pulse, walk_curve  # noqa: E402

BASE = 20e-6  # FRAC - DEL at the baseline


def write_channel(folder, lobe=0.3e-3, dip_at=5e-9):
    t = np.linspace(FIRST - 50e-9, FIRST + 100e-9, 1501)
    shaped = BASE - lobe * np.exp(-(((t - FIRST - dip_at) / 1e-9) ** 2))
    delayed = np.full_like(t, 0.6)
    lines = ["time frac del"] + [f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(t, delayed + shaped, delayed)]
    (folder / "channel.dat").write_text("\n".join(lines) + "\n")


def write_post(folder, delays):
    (folder / "post.log").write_text("".join(f"delay_k{k}_ns = {delay}\n" for k, delay in enumerate(delays)))


# LOBE DEPTH

@pytest.mark.parametrize("lobe", [0.2e-3, 0.4e-3])
def test_lobe_depth_from_the_start_value(tmp_path, lobe):
    write_channel(tmp_path, lobe=lobe)
    t, shaped = shaped_pulse(tmp_path)
    assert lobe_depth(t, shaped) == pytest.approx(lobe, rel=1e-3)
    assert t[0] < 0 < t[-1]


def test_lobe_before_the_start_is_not_counted(tmp_path):
    write_channel(tmp_path, lobe=0.3e-3, dip_at=-20e-9)
    t, shaped = shaped_pulse(tmp_path)
    with pytest.raises(MeasureError):
        lobe_depth(t, shaped)


def test_a_later_kick_is_not_the_lobe(tmp_path):
    # a kick of 2 mV at 26 ns, when OUT and ARM fall, ten times the lobe's depth
    write_channel(tmp_path, lobe=0.2e-3)
    t, shaped = shaped_pulse(tmp_path)
    shaped = shaped - 2e-3 * np.exp(-(((t - 26e-9) / 0.1e-9) ** 2))
    assert lobe_depth(t, shaped) == pytest.approx(0.2e-3, rel=1e-3)


def test_short_record_fails(tmp_path):
    write_channel(tmp_path)
    lines = (tmp_path / "channel.dat").read_text().splitlines()
    (tmp_path / "channel.dat").write_text("\n".join(lines[:600]) + "\n")
    with pytest.raises(MeasureError):
        shaped_pulse(tmp_path)


def test_missing_column_fails(tmp_path):
    write_channel(tmp_path)
    text = (tmp_path / "channel.dat").read_text().replace("time frac del", "time frac dly", 1)
    (tmp_path / "channel.dat").write_text(text)
    with pytest.raises(MeasureError):
        shaped_pulse(tmp_path)


# WALK CURVE

def test_walk_curve_in_both_orders(tmp_path):
    write_post(tmp_path, [16.7 + 0.01 * k for k in range(9)])
    rows = walk_curve(tmp_path)
    assert rows[0][2] == pytest.approx(-40.0)
    assert rows[8][2] == pytest.approx(40.0)
    write_post(tmp_path, [16.7 - 0.01 * k for k in range(9)])
    rows = walk_curve(tmp_path)
    assert rows[0][2] == pytest.approx(40.0)
    assert rows[8][2] == pytest.approx(-40.0)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        walk_curve(tmp_path)


def write_bench(bench, corners=CORNERS, lobe=0.3e-3):
    for corner in corners:
        folder = bench / corner
        folder.mkdir(parents=True)
        write_channel(folder, lobe=lobe)
        write_post(folder, [16.7 + 0.002 * k for k in range(9)])


def run_main(tmp_path):
    return main(["--ladder", str(tmp_path / "ladder"), "--lumped", str(tmp_path / "lumped"), "--run", "test",
                 "--out", str(tmp_path)])


def test_main_fails_on_a_missing_run(tmp_path):
    write_bench(tmp_path / "ladder")
    assert run_main(tmp_path) == 1


def test_main_fails_on_a_missing_corner(tmp_path):
    write_bench(tmp_path / "ladder")
    write_bench(tmp_path / "lumped", corners=["tt", "ff_hot"])
    assert run_main(tmp_path) == 1


def test_main_prints_each_shaper_and_writes_both_plots(tmp_path, capsys):
    write_bench(tmp_path / "ladder", lobe=0.2e-3)
    write_bench(tmp_path / "lumped", lobe=0.3e-3)
    assert run_main(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [float(value) for value in lines[1].split()[1:]] == pytest.approx([0.2] * 3, rel=1e-3)
    assert [float(value) for value in lines[2].split()[1:]] == pytest.approx([0.3] * 3, rel=1e-3)
    assert (tmp_path / "lumped_walk.png").stat().st_size > 0
    assert (tmp_path / "lumped_shaped.png").stat().st_size > 0
