import math

import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.noise import jitter_readings, levels_text, main, noise_channel, rms_about_mean, toggles

CHANNEL = """.subckt cfd_channel IN VBL OUT CLK TEST KEEP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SDO VDDA VSSA VDDD VSSD SGND
xcore IN VBL SGND OUT ZC ARM TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VDDA VSSA VDDD VSSD cfd_core
xlogic CLK TEST KEEP ZC ARM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ SDO VDD VSS cfd_logic
.ends cfd_channel
"""
CORE = """.subckt cfd_core IN VBL SGND OUT ZC ARM TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VDDA VSSA VDDD VSSD
xshaper_xdivider IN FRAC VBL SGND cfd_divider
xzcc_xpre FRAC DEL xzcc_o1p xzcc_o1n xzcc_trp xzcc_trn VBQ VDDA VSSA cfd_zcc_pre
.ends cfd_core
"""


# CHANNEL LEVEL

def test_noise_channel_splits_only_the_comparator_input():
    text = noise_channel(CHANNEL, CORE)
    assert (".subckt noise_channel IN VBL OUT TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ FRAC ZIN VDDA VSSA VDDD VSSD SGND"
            in text)
    assert "xzcc_xpre ZIN DEL xzcc_o1p" in text
    assert "xshaper_xdivider IN FRAC VBL SGND cfd_divider" in text
    assert ".subckt noise_core IN VBL SGND OUT ZC ARM TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VDDA VSSA VDDD VSSD FRAC ZIN" in text
    assert "VDDA VSSA VDDD VSSD FRAC ZIN noise_core" in text
    assert "xlogic" not in text
    assert text.rstrip().endswith(".ends noise_channel")


@pytest.mark.parametrize("core", [CORE.replace("xzcc_xpre FRAC DEL", "xzcc_xpre DEL FRAC"),
                                  CORE.replace(".ends", "xzcc_xpre FRAC DEL A B C D VBQ VDDA VSSA cfd_zcc_pre\n.ends")])
def test_noise_channel_needs_exactly_one_comparator_on_frac_and_del(core):
    with pytest.raises(MeasureError, match="one comparator"):
        noise_channel(CHANNEL, core)


def test_noise_channel_needs_the_logic():
    with pytest.raises(MeasureError, match="xlogic"):
        noise_channel("\n".join(line for line in CHANNEL.splitlines() if not line.startswith("xlogic")), CORE)


# RMS AND TOGGLES

def test_rms_of_a_sine_about_its_offset_on_an_uneven_grid():
    t = np.sort(np.random.default_rng(3).uniform(0.0, 1e-6, 40000))
    t = np.concatenate(([0.0], t, [1e-6]))
    y = 5e-3 + 40e-6 * np.sin(2 * math.pi * 50e6 * t)
    assert rms_about_mean(t, y, 0.1e-6, 0.9e-6) == pytest.approx(40e-6 / math.sqrt(2), rel=2e-3)


def test_rms_is_time_weighted():
    # +a for 3 ns on two samples, -b for 1 ns on many: the mean and rms follow the time
    t = np.concatenate(([0.0, 2.999e-9], np.linspace(3.001e-9, 4e-9, 500)))
    y = np.where(t < 3e-9, 1e-6, -3e-6)
    assert rms_about_mean(t, y, 0.0, 4e-9) == pytest.approx(math.sqrt(3) * 1e-6, rel=2e-3)


def test_rms_window_outside_the_record_fails():
    t = np.linspace(0.0, 1e-6, 100)
    with pytest.raises(MeasureError, match="does not span"):
        rms_about_mean(t, np.zeros_like(t), 0.5e-6, 2e-6)


def square(period, end, high=1.8, step=1e-11):
    t = np.arange(0.0, end, step)
    return t, np.where((t % period) < period / 2, 0.0, high)


def test_toggles_count_both_edges_inside_the_window():
    # rises at 5, 15, 25 ... ns and falls at 10, 20 ... ns: 5 to 45 ns holds 8 edges
    t, y = square(10e-9, 60e-9)
    assert toggles(t, y, 0.9, 4e-9, 46e-9) == 9
    assert toggles(t, y, 0.9, 6e-9, 46e-9) == 8


def test_no_toggle_below_the_threshold():
    t, y = square(10e-9, 60e-9, high=0.8)
    assert toggles(t, y, 0.9, 0.0, 50e-9) == 0


# NOISE LEVELS

def jitter_folder(tmp_path, figures):
    for corner, (sigma, output) in figures.items():
        run = tmp_path / corner
        run.mkdir()
        (run / "post.log").write_text(f"jitter_ps = 150\nsigma_uv = {sigma}\nsigma_out_uv = {output}\n")
    return tmp_path


def test_levels_are_the_jitter_bench_ratio_by_supply(tmp_path):
    folder = jitter_folder(tmp_path, {"tt": (40.0, 80000.0), "ss_cold": (30.0, 60000.0), "ff_hot": (50.0, 50000.0)})
    text = levels_text(jitter_readings(folder), "a run")
    assert ".param referral_tt=5.000000e-04" in text
    assert ".param referral_ss_cold=5.000000e-04" in text
    assert ".param referral_ff_hot=1.000000e-03" in text
    assert "vdd > 1.85 ? referral_ff_hot : (vdd < 1.75 ? referral_ss_cold : referral_tt)" in text
    assert "a run" in text


def test_levels_need_every_corner_and_a_positive_reading(tmp_path):
    folder = jitter_folder(tmp_path, {"tt": (40.0, 80000.0), "ss_cold": (30.0, 0.0)})
    with pytest.raises(MeasureError, match="ss_cold.*sigma_out_uv"):
        jitter_readings(folder)
    with pytest.raises(MeasureError, match="ff_hot"):
        jitter_readings(folder, ("tt", "ff_hot"))


# READINGS AT REST

def rest_record(tmp_path, target=40e-6):
    """1 us at rest: quiet to 0.3 us at 4 mA, then a 40 uV sine at FRAC - DEL and ZC toggling
    every 50 ns, each toggle 2 pC drawn over 1 ns, so 40 toggles a microsecond cost 80 uA."""
    t = np.arange(0.0, 1e-6 + 1e-12, 0.1e-9)
    shaped = np.where(t > 0.3e-6, 40e-6 * math.sqrt(2) * np.sin(2 * math.pi * 37e6 * t), 0.0)
    phase = (t - 0.3e-6 - 25e-9) % 50e-9
    zc = np.where(t > 0.3e-6, np.where((t - 0.3e-6 - 25e-9) // 50e-9 % 2 == 0, 1.8, 0.0), 1.8)
    idd = 4e-3 + np.where((t > 0.325e-6) & (phase < 1e-9), 2e-12 / 1e-9, 0.0)
    lines = ["time shaped zc idd target"]
    lines += [f"{a:.12e} {b:.12e} {c:.12e} {d:.12e} {target:.12e}" for a, b, c, d in zip(t, shaped, zc, idd)]
    (tmp_path / "rest.dat").write_text("\n".join(lines) + "\n")


def run_rest(tmp_path, monkeypatch, capsys, quiet="0.05e-6,0.3e-6", noisy="0.3125e-6,0.9125e-6"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = main(["rest", "--quiet", quiet, "--noisy", noisy])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures


def test_rest_readings_of_a_known_record(tmp_path, monkeypatch, capsys):
    rest_record(tmp_path)
    status, figures = run_rest(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["noise_rms_uv"] == pytest.approx(40.0, rel=0.01)
    assert figures["noise_ratio"] == pytest.approx(1.0, rel=0.01)
    assert figures["quiet_rms_uv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["zc_toggles"] == 12
    assert figures["zc_toggles_per_us"] == pytest.approx(20.0)
    assert figures["idd_quiet_ma"] == pytest.approx(4.0, rel=1e-9)
    assert figures["toggle_current_ua"] == pytest.approx(40.0, rel=0.01)
    assert figures["toggle_charge_fc"] == pytest.approx(2000.0, rel=0.01)


def test_rest_ratio_follows_the_target(tmp_path, monkeypatch, capsys):
    rest_record(tmp_path, target=80e-6)
    _, figures = run_rest(tmp_path, monkeypatch, capsys)
    assert figures["noise_ratio"] == pytest.approx(0.5, rel=0.01)


def test_rest_windows_in_the_wrong_order_fail(tmp_path, monkeypatch, capsys):
    rest_record(tmp_path)
    status, _ = run_rest(tmp_path, monkeypatch, capsys, quiet="0.3125e-6,0.9125e-6", noisy="0.05e-6,0.3e-6")
    assert status == 1


def test_rest_without_a_target_column_fails(tmp_path, monkeypatch, capsys):
    rest_record(tmp_path)
    text = (tmp_path / "rest.dat").read_text().replace(" target", " other", 1)
    (tmp_path / "rest.dat").write_text(text)
    status, _ = run_rest(tmp_path, monkeypatch, capsys)
    assert status == 1
