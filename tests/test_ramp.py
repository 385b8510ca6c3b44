import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.ramp import level_at_edge, level_both_ways, main
from synthetic import delayed_comparator, glitch, ring

VDD = 1.8


def comparator_on_ramp(threshold=2.5e-3, release=2.0e-3, peak=10e-3, rate=5e3):
    """A 5 mV/us triangle and an output that switches over 0.1 mV around each level."""
    t = np.arange(0.0, 2 * peak / rate, 1e-9)
    x = np.minimum(rate * t, 2 * peak - rate * t)
    rising = t < peak / rate
    level = np.where(rising, threshold, release)
    y = VDD * np.clip((x - level) / 0.1e-3 + 0.5, 0.0, 1.0)
    return t, x, y


def test_threshold_and_release():
    t, x, y = comparator_on_ramp()
    assert level_at_edge(t, x, y, VDD / 2, "rise") == pytest.approx(2.5e-3, abs=1e-9)
    assert level_at_edge(t, x, y, VDD / 2, "fall") == pytest.approx(2.0e-3, abs=1e-9)


def test_inverted_output_swaps_the_edges():
    t, x, y = comparator_on_ramp(threshold=3.0e-3, release=1.5e-3)
    assert level_at_edge(t, x, VDD - y, VDD / 2, "fall") == pytest.approx(3.0e-3, abs=1e-9)
    assert level_at_edge(t, x, VDD - y, VDD / 2, "rise") == pytest.approx(1.5e-3, abs=1e-9)


def test_negative_offset():
    t, x, y = comparator_on_ramp()
    x = x - 5e-3
    assert level_at_edge(t, x, y, VDD / 2, "rise") == pytest.approx(-2.5e-3, abs=1e-9)


def test_output_that_never_switches_fails():
    t, x, y = comparator_on_ramp(threshold=20e-3, release=19e-3)
    with pytest.raises(MeasureError, match="never crosses"):
        level_at_edge(t, x, y, VDD / 2, "rise")


# BOTH RAMP DIRECTIONS

@pytest.mark.parametrize("up_first", [True, False])
def test_mean_of_both_ways_removes_the_delay(up_first):
    balance, delay, rate = 0.023e-3, 3.5e-9, 2.5e3
    t, x, y = delayed_comparator(balance, delay, rate, up_first=up_first)
    late = rate * delay
    assert level_at_edge(t, x, y, VDD / 2, "rise") == pytest.approx(balance + late, abs=0.01e-6)
    assert level_at_edge(t, x, y, VDD / 2, "fall") == pytest.approx(balance - late, abs=0.01e-6)
    assert level_both_ways(t, x, y, VDD / 2) == pytest.approx(balance, abs=0.01e-6)


@pytest.mark.parametrize("up_first", [True, False])
def test_mean_of_both_ways_negative_balance(up_first):
    t, x, y = delayed_comparator(-0.31e-3, 8e-9, up_first=up_first)
    assert level_both_ways(t, x, y, VDD / 2) == pytest.approx(-0.31e-3, abs=0.01e-6)


def test_mean_of_both_ways_with_unequal_edges():
    # The output of the rise threshold and the fall threshold differ, so the mean lies halfway
    t, x, y = comparator_on_ramp(threshold=2.5e-3, release=2.0e-3)
    assert level_both_ways(t, x, y, VDD / 2) == pytest.approx(2.25e-3, abs=1e-9)


def test_record_without_the_second_edge_fails():
    t, x, y = delayed_comparator(0.1e-3, 3.5e-9)
    stop = np.flatnonzero(t > 0.5 * t[-1])[0]
    with pytest.raises(MeasureError, match="read one way"):
        level_both_ways(t[:stop], x[:stop], y[:stop], VDD / 2)


def test_output_that_never_switches_fails_both_ways():
    t, x, y = delayed_comparator(0.5e-3, 3.5e-9)
    with pytest.raises(MeasureError, match="never crosses"):
        level_both_ways(t, x, y, VDD / 2)


def test_kick_at_the_edge_still_reads_both_ways():
    # The comparator's switching kicks the input for about a nanosecond at its output edge, as
    # the trimmed channel's first stage does at ff_hot, here on the falling ramp only, so the
    # input rises at that edge itself; the direction of the ramp is read around the edge
    balance, delay, rate = 0.02e-3, 3.5e-9, 2.4e3
    t, x, y = delayed_comparator(balance, delay, rate)
    fall = t[np.flatnonzero(np.diff(y > VDD / 2))[1]]
    x = x + 3e-6 * np.exp(-(((t - fall - 0.5e-9) / 0.4e-9) ** 2))
    assert np.interp(fall, t, np.gradient(x, t)) > 0
    # the part of the kick already present at the edge is read with it, half in the mean
    assert level_both_ways(t, x, y, VDD / 2) == pytest.approx(balance, abs=1e-6)


def test_two_edges_on_one_ramp_fail():
    # An output that chatters on the rising ramp and never switches on the falling one
    t, x, y = delayed_comparator(0.1e-3, 3.5e-9)
    half = t[-1] / 2
    glitch = (t > 0.7 * half) & (t < 0.8 * half)
    y = np.where(t < half, np.where(glitch, 0.0, y), VDD)
    with pytest.raises(MeasureError, match="not on opposite ramps"):
        level_both_ways(t, x, y, VDD / 2)


def test_mean_figure_from_the_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    t, x, y = delayed_comparator(0.041e-3, 3.5e-9, up_first=False)
    table = np.column_stack([t, x, y])
    np.savetxt(tmp_path / "ramp.dat", table, fmt="%.12e", comments="",
               header=" time                 vdiff                zcout")
    assert main(["--input", "vdiff", "--output", "zcout", "--scale", "1000",
                 "--mean", "residual_mv", "--rise", "residual_up_mv", "--fall", "residual_down_mv"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_mv"]) == pytest.approx(0.041, abs=1e-5)
    assert float(printed["residual_up_mv"]) == pytest.approx(0.041 + 2.5e3 * 3.5e-9 * 1e3, abs=1e-5)
    assert float(printed["residual_down_mv"]) == pytest.approx(0.041 - 2.5e3 * 3.5e-9 * 1e3, abs=1e-5)


# DRIFT AGAINST A REFERENCE RECORD

def save_ramp(path, t, x, y):
    np.savetxt(path, np.column_stack([t, x, y]), fmt="%.12e", comments="",
               header=" time                 vdiff                zcout")


@pytest.mark.parametrize("start, corner", [(0.041e-3, 0.012e-3), (-0.020e-3, 0.033e-3)])
def test_drift_against_the_reference(tmp_path, monkeypatch, capsys, start, corner):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    save_ramp(tmp_path / "ramp27.dat", *delayed_comparator(start, 3.5e-9))
    save_ramp(tmp_path / "ramp.dat", *delayed_comparator(corner, 6.0e-9, up_first=False))
    assert main(["--input", "vdiff", "--output", "zcout", "--scale", "1000",
                 "--mean", "residual_mv", "--reference", "ramp27", "--drift", "drift_mv"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_mv"]) == pytest.approx(corner * 1e3, abs=1e-5)
    assert float(printed["drift_mv"]) == pytest.approx((corner - start) * 1e3, abs=1e-5)


def test_drift_without_its_reference_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    save_ramp(tmp_path / "ramp.dat", *delayed_comparator(0.01e-3, 3.5e-9))
    with pytest.raises(MeasureError, match="no such file"):
        main(["--input", "vdiff", "--output", "zcout", "--reference", "ramp27", "--drift", "drift_mv"])


def test_drift_needs_its_reference(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        main(["--input", "vdiff", "--output", "zcout", "--drift", "drift_mv"])


# SUPPLY KICKS AT THE EDGE
# Through the package the comparator's switching kicks its input from about 1.5 ns before
# the output's edge, by 40 uV on the rising ramp and 180 uV on the falling one

def kicked(t, x, y, before=1.5e-9, rise_kick=40e-6, fall_kick=180e-6):
    edges = np.flatnonzero(np.diff(y > VDD / 2))[:2]
    for index, size in zip(edges, (rise_kick, fall_kick)):
        x = x + ring(t, t[index] - before, size, period=1e-9, cycles=4)
    return x


@pytest.mark.parametrize("up_first", [True, False])
def test_kicks_at_the_edges_are_not_read(up_first):
    balance, delay, rate = 0.02e-3, 3.5e-9, 2.5e3
    t, x, y = delayed_comparator(balance, delay, rate, up_first=up_first)
    x = kicked(t, x, y)
    assert level_both_ways(t, x, y, VDD / 2) == pytest.approx(balance, abs=0.01e-6)
    late = rate * delay
    assert level_at_edge(t, x, y, VDD / 2, "rise") == pytest.approx(balance + late, abs=0.01e-6)
    assert level_at_edge(t, x, y, VDD / 2, "fall") == pytest.approx(balance - late, abs=0.01e-6)


def test_a_glitch_of_the_output_before_its_edge_is_not_read():
    # A 0.2 ns glitch of ZC 100 ns before the rising ramp reaches the balance
    balance, delay, rate = -0.05e-3, 3.5e-9, 2.5e3
    t, x, y = delayed_comparator(balance, delay, rate)
    rise = t[np.flatnonzero(np.diff(y > VDD / 2))[0]]
    y = y + glitch(t, rise - 100e-9, 0.2e-9)
    assert level_at_edge(t, x, y, VDD / 2, "rise") == pytest.approx(balance + rate * delay, abs=0.01e-6)
    assert level_both_ways(t, x, y, VDD / 2) == pytest.approx(balance, abs=0.01e-6)


def test_trend_starts_at_the_ramp_s_turn():
    # The balance lies 0.05 mV below the peak, so the falling edge comes 20 ns after the turn
    balance, delay, rate = 0.35e-3, 3.5e-9, 2.5e3
    t, x, y = delayed_comparator(balance, delay, rate)
    assert level_both_ways(t, x, y, VDD / 2) == pytest.approx(balance, abs=0.01e-6)


# ARMING THRESHOLD AT THE PINS
# The arming bench writes VBL - V(IN) in mV beside the source's step, and ARM's own edge kicks it

PIN_RATIO = 0.57


def old_pin_threshold(t, pin, arm):
    """The deck's old meas line: VBL - V(IN) at the first rise of ARM through VDD/2."""
    rise = np.flatnonzero((arm[:-1] <= VDD / 2) & (arm[1:] > VDD / 2))[0]
    when = t[rise] + (VDD / 2 - arm[rise]) / (arm[rise + 1] - arm[rise]) * (t[rise + 1] - t[rise])
    return float(np.interp(when, t, pin))


def test_pin_threshold_passes_over_the_kick_at_arm_s_edge(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    t, x, y = comparator_on_ramp()
    edge = 2.5e-3 / 5e3
    pin = PIN_RATIO * x * 1e3 + np.interp(t, [edge - 2e-9, edge, edge + 2e-9], [0.0, 0.1, 0.0])
    np.savetxt(tmp_path / "ramp.dat", np.column_stack([t, x, y, pin]), fmt="%.12e", comments="",
               header=" time                 vth                  armout               pin_mv")
    assert main(["--input", "vth", "--output", "armout", "--scale", "1000", "--rise", "threshold_mv"]) == 0
    assert main(["--input", "pin_mv", "--output", "armout", "--rise", "threshold_pin_mv"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["threshold_mv"]) == pytest.approx(2.5, abs=1e-6)
    assert float(printed["threshold_pin_mv"]) == pytest.approx(PIN_RATIO * 2.5, abs=1e-6)
    assert old_pin_threshold(t, pin, y) == pytest.approx(PIN_RATIO * 2.5 + 0.1, abs=1e-6)
