import numpy as np
import pytest

from synthetic import pulse, ring

from cfdmeas import MeasureError
from cfdmeas.edges import crossings
from cfdmeas.jitter import jitter_ps, main, slope_at, slope_times

# 0.2 mV/ns up from 0.6 V for 5 ns, then 0.5 mV/ns down
T = np.arange(0.0, 10e-9, 10e-12)
Y = 0.6 + np.interp(T, [0.0, 5e-9, 7e-9], [0.0, 1e-3, 0.0])


def test_slope_on_each_edge():
    assert slope_at(T, Y, 0.6005, "rise", 0.5e-9) == pytest.approx(0.2e-3 / 1e-9, rel=1e-9)
    assert slope_at(T, Y, 0.6005, "fall", 0.5e-9) == pytest.approx(-0.5e-3 / 1e-9, rel=1e-9)


def test_slope_with_noise_is_a_fit():
    noise = np.random.default_rng(7).normal(0.0, 2e-6, T.size)
    assert slope_at(T, Y + noise, 0.6005, "rise", 2e-9) == pytest.approx(2e5, rel=0.02)


def test_slope_needs_crossing_and_samples():
    with pytest.raises(MeasureError, match="never crosses"):
        slope_at(T, Y, 0.7, "rise", 1e-9)
    with pytest.raises(MeasureError, match="three samples"):
        slope_at(T, Y, 0.6005, "rise", 5e-12)


def test_jitter_is_sigma_over_slope():
    assert jitter_ps(50e-6, 0.2e-3 / 1e-9) == pytest.approx(250.0, rel=1e-12)
    assert jitter_ps(50e-6, -0.5e-3 / 1e-9) == pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("sigma, slope", [(50e-6, 0.0), (50e-6, np.nan), (50e-6, np.inf), (-1e-6, 2e5), (np.nan, 2e5)])
def test_bad_jitter_inputs_fail(sigma, slope):
    with pytest.raises(MeasureError):
        jitter_ps(sigma, slope)


# SLOPES AROUND THE PULSE'S OWN CROSSING
# A 5 mV pulse from 100 ns through the ideal shaper, which crosses zero at 3.2 ns with 0.75 mV/ns,
# and a stage of gain 400 that follows 2 ns later

START = 100e-9
GAIN = 400.0
STAGE_DELAY = 2e-9
SIGMA = 40e-6


def jitter_record(kick=None):
    t = np.arange(95e-9, 130e-9 + 5e-12, 10e-12)
    shaped = 0.25 * pulse(t, START, 5e-3) - pulse(t, START + 2.4e-9, 5e-3)
    if kick is not None:
        shaped = shaped + kick(t)
    late = np.interp(t - STAGE_DELAY, t, shaped, left=shaped[0])
    stage = np.clip(GAIN * late, -0.5, 0.5)
    return t, shaped, stage


def old_slope_times(t, shaped, stage):
    """The deck's old meas lines: the first rise through each level from 101 and 102 ns."""
    def first_rise(y, level, after):
        rises = crossings(t, y, level, "rise")
        return float(rises[rises >= after][0])
    return (first_rise(shaped, -20e-6, 101e-9), first_rise(shaped, 20e-6, 101e-9),
            first_rise(stage, -5e-3, 102e-9), first_rise(stage, 5e-3, 102e-9))


def expected_times():
    crossing = START + 3.2e-9
    step = 20e-6 / 0.75e6
    stage_step = 5e-3 / (GAIN * 0.75e6)
    return (crossing - step, crossing + step,
            crossing + STAGE_DELAY - stage_step, crossing + STAGE_DELAY + stage_step)


def test_slope_times_without_kicks_match_the_old_reading():
    t, shaped, stage = jitter_record()
    times = slope_times(t, shaped, stage, START)
    assert times == pytest.approx(expected_times(), abs=1e-15)
    assert old_slope_times(t, shaped, stage) == pytest.approx(times, abs=1e-15)


def test_slope_times_pass_over_the_ring_of_zc_falling():
    # ZC's fall 1.8 ns into the pulse rings FRAC - DEL by 2 mV, up through both levels, and the
    # stage 2 ns later
    t, shaped, stage = jitter_record(lambda t: ring(t, START + 1.8e-9, 2e-3, cycles=2))
    times = slope_times(t, shaped, stage, START)
    assert times == pytest.approx(expected_times(), abs=1e-15)
    old = old_slope_times(t, shaped, stage)
    assert old[0] < START + 2.2e-9 and old[2] < START + 4.2e-9


def test_slope_times_pass_over_a_kick_of_the_stage_alone():
    # A 0.2 ns spike of the stage 1 ns before its own crossing
    t, shaped, stage = jitter_record()
    stage = stage + 0.3 * np.interp(t, START + np.array([4.3, 4.4, 4.5]) * 1e-9, [0.0, 1.0, 0.0],
                                    left=0.0, right=0.0)
    times = slope_times(t, shaped, stage, START)
    assert times == pytest.approx(expected_times(), abs=1e-15)
    assert old_slope_times(t, shaped, stage)[2] < START + 4.4e-9


def test_slope_times_need_the_lobe_s_crossing():
    t, shaped, stage = jitter_record()
    with pytest.raises(MeasureError, match="no rising zero crossing"):
        slope_times(t, -np.abs(shaped) - 1e-6, stage, START)
    with pytest.raises(MeasureError, match="the stage has no rising"):
        slope_times(t, shaped, -np.abs(stage) - 1e-3, START)


def save_jitter(folder, t, shaped, stage, sigma=SIGMA):
    table = np.column_stack([t, shaped, stage, np.full(t.size, sigma)])
    np.savetxt(folder / "jitter.dat", table, fmt="%.12e", comments="",
               header=" time                 shaped               stage                sigma_out")


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_jitter_figures_from_the_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    save_jitter(tmp_path, *jitter_record(lambda t: ring(t, START + 1.8e-9, 2e-3, cycles=2)))
    assert main(["--start", str(START)]) == 0
    found = figures(capsys.readouterr().out)
    slope_in, slope_out = 0.75e6, GAIN * 0.75e6
    assert found["slope_mv_ns"] == pytest.approx(slope_in * 1e-6, rel=1e-5)
    assert found["jitter_ps"] == pytest.approx(SIGMA / slope_out * 1e12, rel=1e-5)
    assert found["sigma_uv"] == pytest.approx(SIGMA / GAIN * 1e6, rel=1e-5)
    assert found["sigma_out_uv"] == pytest.approx(SIGMA * 1e6, rel=1e-5)
    assert [found[name] for name in ("tin1", "tin2", "tout1", "tout2")] == pytest.approx(expected_times(), rel=1e-5)


def test_jitter_noise_column_must_be_constant(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, shaped, stage = jitter_record()
    save_jitter(tmp_path, t, shaped, stage, sigma=SIGMA * (1 + t / t[-1]))
    with pytest.raises(MeasureError, match="not constant"):
        main(["--start", str(START)])
