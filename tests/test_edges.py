import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.edges import (LOGIC_HOLD, crossings, first_crossing, first_settled, lobe_crossing, settled_crossings,
                            settled_side, trend_at, value_at)

# Triangle 0 -> 1 V at t = 1 s -> 0 at t = 3 s, sampled every 0.1 s
T = np.linspace(0.0, 3.0, 31)
Y = np.interp(T, [0.0, 1.0, 3.0], [0.0, 1.0, 0.0])


def test_rise_and_fall_are_told_apart():
    np.testing.assert_allclose(crossings(T, Y, 0.25, "rise"), [0.25], rtol=1e-12)
    np.testing.assert_allclose(crossings(T, Y, 0.25, "fall"), [2.5], rtol=1e-12)


def test_interpolates_between_samples():
    np.testing.assert_allclose(crossings(T, Y, 0.37, "rise"), [0.37], rtol=1e-12)
    np.testing.assert_allclose(crossings(T, Y, 0.37, "fall"), [1.0 + 2 * 0.63], rtol=1e-12)


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    y = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_array_equal(crossings(t, y, 0.5, "rise"), [1.0])
    np.testing.assert_array_equal(crossings(t, y, 0.5, "fall"), [3.0])


def test_several_crossings_in_order():
    t = np.arange(9.0)
    y = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0], dtype=float)
    np.testing.assert_allclose(crossings(t, y, 0.5, "rise"), [0.5, 2.5, 4.5, 6.5])
    assert first_crossing(t, y, 0.5, "rise", after=1.0) == 2.5
    assert first_crossing(t, y, 0.5, "fall", after=2.0, before=3.0) is None


def test_no_crossing_is_empty():
    assert crossings(T, Y, 2.0, "rise").size == 0


@pytest.mark.parametrize("edge", ["up", "Rise", "", None])
def test_unknown_edge_fails(edge):
    with pytest.raises(MeasureError, match="rise or fall"):
        crossings(T, Y, 0.5, edge)


def test_bad_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings(T, Y[:-1], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(T[::-1], Y, 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(T, np.where(T > 1, np.nan, Y), 0.5, "rise")


def test_value_at():
    assert value_at(T, Y, 0.42) == pytest.approx(0.42, rel=1e-12)
    assert value_at(T, Y, 2.0) == pytest.approx(0.5, rel=1e-12)
    np.testing.assert_allclose(value_at(T, Y, [0.5, 2.5]), [0.5, 0.25])


def test_value_outside_record_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        value_at(T, Y, 3.5)
    with pytest.raises(MeasureError, match="outside the record"):
        value_at(T, Y, -0.1)


# SETTLED EDGES

def steps(t, times, start=0.0):
    """0/1 logic that toggles at each time, with 10 ps edges centred on them."""
    level = np.full_like(t, start)
    value = start
    for when in times:
        value = 1.0 - value
        level = np.where(t >= when, value, level)
    return np.convolve(level, np.ones(11) / 11, "same")


FINE = np.arange(0.0, 20e-9, 1e-12)


def test_a_glitch_is_no_edge():
    y = steps(FINE, [2e-9, 2.1e-9, 5e-9, 12e-9])
    np.testing.assert_allclose(settled_crossings(FINE, y, 0.5, "rise"), [5e-9], atol=1e-12)
    np.testing.assert_allclose(settled_crossings(FINE, y, 0.5, "fall"), [12e-9], atol=1e-12)
    assert crossings(FINE, y, 0.5, "rise").size == 2


def test_a_bounce_gives_the_edge_after_which_the_level_holds():
    y = steps(FINE, [5e-9, 5.1e-9, 5.2e-9])
    np.testing.assert_allclose(settled_crossings(FINE, y, 0.5, "rise"), [5.2e-9], atol=1e-12)
    assert settled_crossings(FINE, y, 0.5, "fall").size == 0


def test_a_glitch_back_to_the_old_side_is_no_new_edge():
    # The fall held, then a glitch high and back low: one fall and no rise
    y = steps(FINE, [3e-9, 8e-9, 8.2e-9], start=1.0)
    np.testing.assert_allclose(settled_crossings(FINE, y, 0.5, "fall"), [3e-9], atol=1e-12)
    assert settled_crossings(FINE, y, 0.5, "rise").size == 0
    assert not settled_side(FINE, y, 0.5, 8.1e-9)
    assert settled_side(FINE, y, 0.5, 2e-9)


def test_hold_sets_the_shortest_pulse():
    y = steps(FINE, [5e-9, 5.0e-9 + LOGIC_HOLD + 0.01e-9])
    assert first_settled(FINE, y, 0.5, "rise") == pytest.approx(5e-9, abs=1e-12)
    y = steps(FINE, [5e-9, 5.0e-9 + LOGIC_HOLD - 0.01e-9])
    assert first_settled(FINE, y, 0.5, "rise") is None
    assert first_settled(FINE, y, 0.5, "rise", hold=0.0) == pytest.approx(5e-9, abs=1e-12)


# LOBE CROSSING

def lobe(t, kick=None):
    """A negative lobe from 1 ns to its crossing at 4 ns, positive after it up to 30 ns."""
    y = np.interp(t, [0, 1e-9, 2.5e-9, 4e-9, 8e-9, 30e-9, 40e-9], [0, 0, -0.2e-3, 0, 1e-3, 0, 0])
    return y if kick is None else y + kick


def burst(t, at, amplitude, period=0.45e-9, cycles=3):
    phase = (t - at) / period
    return np.where((phase >= 0) & (phase <= cycles), amplitude * np.sin(2 * np.pi * phase), 0.0)


T_LOBE = np.arange(0.0, 45e-9, 1e-12)


def test_lobe_crossing_of_a_clean_pulse():
    assert lobe_crossing(T_LOBE, lobe(T_LOBE), 0.0, 40e-9) == pytest.approx(4e-9, abs=1e-15)


@pytest.mark.parametrize("at, amplitude", [(1.5e-9, 2e-3), (1.5e-9, -2e-3), (20e-9, -4e-3), (0.2e-9, 1e-3)])
def test_lobe_crossing_passes_over_kicks(at, amplitude):
    y = lobe(T_LOBE, burst(T_LOBE, at, amplitude))
    assert crossings(T_LOBE, y, 0.0, "rise").size > 1
    assert lobe_crossing(T_LOBE, y, 0.0, 40e-9) == pytest.approx(4e-9, abs=1e-15)


def test_lobe_crossing_needs_a_lobe_and_a_positive_part():
    assert lobe_crossing(T_LOBE, -np.abs(lobe(T_LOBE)), 0.0, 40e-9) is None
    assert lobe_crossing(T_LOBE, np.abs(lobe(T_LOBE)), 0.0, 40e-9) is None
    assert lobe_crossing(T_LOBE, lobe(T_LOBE), 0.0, 3e-9) is None


# RAMP TREND

def test_trend_of_a_ramp_leaves_out_the_kick_at_the_edge():
    t = np.arange(0.0, 200e-9, 1e-9)
    x = 2e3 * t - 0.2e-3 + burst(t, 98e-9, 100e-6, period=1e-9)
    level, slope = trend_at(t, x, 100e-9)
    assert level == pytest.approx(0.0, abs=1e-12)
    assert slope == pytest.approx(2e3, rel=1e-9)


def test_trend_starts_at_a_turn_of_the_ramp():
    t = np.arange(0.0, 200e-9, 1e-9)
    x = np.interp(t, [0, 90e-9, 200e-9], [0.0, 0.18e-3, -0.04e-3])
    level, slope = trend_at(t, x, 110e-9)
    assert level == pytest.approx(0.14e-3, abs=1e-12)
    assert slope == pytest.approx(-2e3, rel=1e-9)


def test_trend_needs_samples_before_the_edge():
    t = np.arange(0.0, 200e-9, 1e-9)
    with pytest.raises(MeasureError, match="fewer than three"):
        trend_at(t, 2e3 * t, 6e-9)
