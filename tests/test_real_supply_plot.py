import sys
from pathlib import Path

import numpy as np
import pytest

from cfdmeas import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from real_supply_plot import FIRST, WINDOW, labelled, main, shaped_pulse  # noqa: E402


def write_channel(path, start=FIRST - 50e-9, stop=FIRST + 100e-9, spike=0.5e-3):
    t = np.linspace(start, stop, 1501)
    delayed = np.full_like(t, 0.6)
    shaped = spike * np.exp(-(((t - FIRST - 10e-9) / 0.3e-9) ** 2))
    lines = ["time out frac del"] + [f"{a:.12e} 0 {b:.12e} {c:.12e}" for a, b, c in zip(t, delayed + shaped, delayed)]
    path.write_text("\n".join(lines) + "\n")


# READING

def test_window_and_units(tmp_path):
    write_channel(tmp_path / "channel.dat")
    t, shaped = shaped_pulse(tmp_path / "channel.dat")
    assert t[0] >= 0 and t[-1] <= WINDOW * 1e9
    assert shaped.max() == pytest.approx(0.5, rel=0.02)
    assert t[np.argmax(shaped)] == pytest.approx(10, abs=0.2)


def test_short_record(tmp_path):
    write_channel(tmp_path / "channel.dat", stop=FIRST + 20e-9)
    with pytest.raises(MeasureError):
        shaped_pulse(tmp_path / "channel.dat")


def test_label_needs_a_file():
    assert labelled("ideal supply=run/channel.dat") == ("ideal supply", Path("run/channel.dat"))
    with pytest.raises(Exception):
        labelled("run/channel.dat")


# PLOT

def test_writes_the_plot(tmp_path):
    write_channel(tmp_path / "channel.dat")
    output = tmp_path / "plot.png"
    assert main([f"split={tmp_path / 'channel.dat'}", "--out", str(output)]) == 0
    assert output.stat().st_size > 1000


def test_missing_file(tmp_path):
    assert main([f"split={tmp_path / 'none.dat'}", "--out", str(tmp_path / "plot.png")]) == 1
