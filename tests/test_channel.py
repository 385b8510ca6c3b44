import numpy as np
import pytest
from synthetic import BASELINE, END, FIRST, VDD, glitch, grid, logic, out_edges, pulse, ring

from cfdmeas import MeasureError
from cfdmeas.edges import crossings
from cfdmeas.channel import (RUN_ORDER, SMALLEST, SPACING, amplitude_mv, arm_lead, armd_hold, crossing_time,
                             lobe_depth, lobe_time, pin_fraction, pulse_starts, pulse_timing, zcd_delay)

BASE_DELAY = 10e-9
# Offsets with zero mean, the largest deviation first and positive, then last and negative
OFFSETS_FIRST = np.array([120, -30, 10, -20, 0, 20, -40, 30, -90]) * 1e-12
OFFSETS_LAST = np.array([90, -30, 40, -20, 0, 20, -10, 30, -120]) * 1e-12


def measure(edges, starts=None):
    t, out = logic(edges)
    return pulse_timing(t, out, VDD / 2, starts or pulse_starts(FIRST), BASELINE)


def test_run_order_and_amplitudes():
    amplitudes = [round(amplitude_mv(k), 2) for k in RUN_ORDER]
    assert amplitudes == [5.0, 500.0, 8.89, 281.17, 15.81, 158.11, 28.12, 88.91, 50.0]
    assert SMALLEST == 0
    np.testing.assert_allclose(pulse_starts(1e-6)[:3], [1.0e-6, 1.2e-6, 1.4e-6])


@pytest.mark.parametrize("offsets", [OFFSETS_FIRST, OFFSETS_LAST])
def test_walk_is_largest_deviation_from_mean(offsets):
    delays = BASE_DELAY + offsets
    timing = measure(out_edges(delays))
    assert timing.errors == 0
    assert timing.edge_counts == [1] * 9
    assert timing.walk == pytest.approx(120e-12, abs=1e-15)


def test_walk_uses_mean_not_first_or_spread():
    offsets = np.array([0, 0, 0, 0, 0, 0, 0, 0, 90]) * 1e-12
    timing = measure(out_edges(BASE_DELAY + offsets))
    assert timing.walk == pytest.approx(80e-12, abs=1e-15)


def test_delays_are_listed_by_run_window():
    delays = BASE_DELAY + OFFSETS_FIRST
    timing = measure(out_edges(delays))
    by_k = [timing.delays[RUN_ORDER.index(k)] for k in range(9)]
    np.testing.assert_allclose(by_k, delays, atol=1e-15)
    assert timing.delays[1] == pytest.approx(delays[8], abs=1e-15)


def test_missing_pulse():
    edges = out_edges(BASE_DELAY + OFFSETS_FIRST)
    del edges[3]
    timing = measure(edges)
    assert timing.errors == 1
    assert timing.edge_counts[3] == 0
    assert timing.delays[3] is None
    assert timing.walk is None


def test_double_pulse_counts_once():
    edges = out_edges(BASE_DELAY + OFFSETS_FIRST)
    edges.append(edges[5] + 40e-9)
    timing = measure(edges)
    assert timing.errors == 1
    assert timing.edge_counts[5] == 2
    assert timing.delays[5] == pytest.approx(BASE_DELAY + OFFSETS_FIRST[RUN_ORDER[5]], abs=1e-15)
    assert timing.walk is None


def test_two_bad_windows_count_twice():
    edges = out_edges(BASE_DELAY + OFFSETS_FIRST)
    edges.append(edges[2] + 40e-9)
    del edges[7]
    assert measure(edges).errors == 2


@pytest.mark.parametrize("extra", [[0.5e-6], [0.3e-6, 0.6e-6]])
def test_edges_at_baseline_each_count(extra):
    timing = measure(out_edges(BASE_DELAY + OFFSETS_FIRST) + extra)
    assert timing.baseline_edges == len(extra)
    assert timing.errors == len(extra)
    assert timing.walk == pytest.approx(120e-12, abs=1e-15)


def test_edge_before_baseline_window_is_not_counted():
    timing = measure(out_edges(BASE_DELAY + OFFSETS_FIRST) + [0.1e-6])
    assert timing.errors == 0


def test_short_record_fails():
    t, out = logic(out_edges(BASE_DELAY + OFFSETS_FIRST), end=END - 50e-9)
    with pytest.raises(MeasureError, match="last window"):
        pulse_timing(t, out, VDD / 2, pulse_starts(FIRST), BASELINE)


def test_baseline_inside_pulses_fails():
    t, out = logic(out_edges(BASE_DELAY + OFFSETS_FIRST))
    with pytest.raises(MeasureError, match="first pulse"):
        pulse_timing(t, out, VDD / 2, pulse_starts(FIRST), (0.5e-6, 1.1e-6))


# SHAPED SIGNAL
def shaper(t, start, amplitude=5e-3, fraction=0.25, delay=2.4e-9):
    frac = 0.6 + fraction * pulse(t, start, amplitude)
    delayed = 0.6 + pulse(t, start + delay, amplitude)
    return frac, delayed


def test_crossing_of_ideal_shaper():
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    assert crossing_time(t, frac, delayed, start) == pytest.approx(3.2e-9, abs=1e-15)


def test_crossing_follows_fraction_and_delay():
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start, fraction=0.5, delay=2.0e-9)
    assert crossing_time(t, frac, delayed, start) == pytest.approx(4.0e-9, abs=1e-15)


def test_crossing_with_swapped_inputs_differs():
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    assert crossing_time(t, delayed, frac, start) is None


def test_crossing_ignores_other_windows():
    t = grid()
    starts = pulse_starts(FIRST)
    frac, delayed = shaper(t, starts[0])
    for start in starts[1:]:
        more_frac, more_delayed = shaper(t, start, amplitude=0.5, delay=1.0e-9)
        frac += more_frac - 0.6
        delayed += more_delayed - 0.6
    assert crossing_time(t, frac, delayed, starts[0]) == pytest.approx(3.2e-9, abs=1e-15)
    assert crossing_time(t, frac, delayed, starts[1]) == pytest.approx(1.0e-9 / 0.75, abs=1e-15)


# ARMING LEAD
def test_arm_lead_sign_and_window():
    starts = pulse_starts(FIRST)
    t = grid()
    zcd = np.interp(t, *logic([start + 6e-9 for start in starts]))
    armd = np.interp(t, *logic([starts[0] + 4.5e-9] + [start + 8e-9 for start in starts[1:]]))
    assert arm_lead(t, zcd, armd, VDD / 2, starts[0]) == pytest.approx(1.5e-9, abs=1e-15)
    assert arm_lead(t, armd, zcd, VDD / 2, starts[0]) == pytest.approx(-1.5e-9, abs=1e-15)
    assert arm_lead(t, zcd, armd, VDD / 2, starts[1]) == pytest.approx(-2.0e-9, abs=1e-15)


def test_arm_lead_without_arming_has_no_value():
    starts = pulse_starts(FIRST)
    t = grid()
    zcd = np.interp(t, *logic([starts[0] + 6e-9]))
    armd = np.zeros_like(t)
    assert arm_lead(t, zcd, armd, VDD / 2, starts[0]) is None


# ARM_D STILL HIGH AT ZCD
def test_armd_hold_runs_to_the_next_armd_fall():
    start = pulse_starts(FIRST)[0]
    t = grid()
    zcd = np.interp(t, *logic([start + 6e-9]))
    armd = np.interp(t, *logic([start + 4.5e-9], width=20e-9))
    assert armd_hold(t, zcd, armd, VDD / 2, start) == pytest.approx(18.55e-9, abs=1e-15)


def test_armd_hold_is_negative_when_armd_fell_first():
    # The ss_cold failure: ARM_D falls before ZCD rises, and the latch is cleared with it
    start = pulse_starts(FIRST)[0]
    t = grid()
    zcd = np.interp(t, *logic([start + 6e-9]))
    armd = np.interp(t, *logic([start + 2e-9], width=3e-9))
    assert armd_hold(t, zcd, armd, VDD / 2, start) == pytest.approx(-0.95e-9, abs=1e-15)


def test_armd_hold_to_the_window_end_and_without_zcd():
    start = pulse_starts(FIRST)[0]
    t = grid()
    zcd = np.interp(t, *logic([start + 6e-9]))
    armd = np.interp(t, *logic([start + 4.5e-9], width=2 * SPACING))
    assert armd_hold(t, zcd, armd, VDD / 2, start) == pytest.approx(SPACING - 6e-9, abs=1e-15)
    assert armd_hold(t, np.zeros_like(t), armd, VDD / 2, start) is None


# FIXED DELAY
def test_zcd_delay_takes_the_last_zc_rise_before_zcd():
    starts = pulse_starts(FIRST)
    t = grid()
    zc = np.interp(t, *logic([starts[0] + 1e-9, starts[0] + 5e-9], width=2e-9))
    zcd = np.interp(t, *logic([starts[0] + 7.2e-9]))
    assert zcd_delay(t, zc, zcd, VDD / 2, starts[0]) == pytest.approx(2.2e-9, abs=1e-15)
    assert zcd_delay(t, zcd, zc, VDD / 2, starts[0]) is None


def test_zcd_delay_without_zcd_has_no_value():
    starts = pulse_starts(FIRST)
    t = grid()
    zc = np.interp(t, *logic([starts[0] + 5e-9]))
    assert zcd_delay(t, zc, np.zeros_like(t), VDD / 2, starts[0]) is None


# LOBE BEFORE THE CROSSING
def low_between(t, pairs):
    """Logic high except inside each (fall, rise) pair, with 100 ps edges centred on the times."""
    times, values = [0.0], [VDD]
    for fall, rise in pairs:
        times += [fall - 50e-12, fall + 50e-12, rise - 50e-12, rise + 50e-12]
        values += [VDD, 0.0, 0.0, VDD]
    times.append(t[-1])
    values.append(VDD)
    return np.interp(t, times, values)


def test_lobe_is_the_low_time_before_the_timing_rise():
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid()
    zc = low_between(t, [(start + 1.0e-9, start + 1.4e-9), (start + 2.0e-9, start + 5.0e-9)])
    out = np.interp(t, *logic([start + 8e-9]))
    assert lobe_time(t, zc, out, VDD / 2, start) == pytest.approx(3.0e-9, abs=1e-15)


def test_lobe_starts_at_the_window_when_zc_idles_low():
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid()
    zc = low_between(t, [(start - 50e-9, start + 3.5e-9)])
    out = np.interp(t, *logic([start + 6e-9]))
    assert lobe_time(t, zc, out, VDD / 2, start) == pytest.approx(3.5e-9, abs=1e-15)


def test_lobe_is_zero_when_zc_never_falls():
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid()
    out = np.interp(t, *logic([start + 6e-9]))
    assert lobe_time(t, np.full_like(t, VDD), out, VDD / 2, start) == 0.0


def test_lobe_ignores_a_low_time_after_out_rises():
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid()
    zc = low_between(t, [(start + 1.0e-9, start + 2.0e-9), (start + 9.0e-9, start + 15.0e-9)])
    out = np.interp(t, *logic([start + 6e-9]))
    assert lobe_time(t, zc, out, VDD / 2, start) == pytest.approx(1.0e-9, abs=1e-15)


def test_lobe_without_out_has_no_value():
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid()
    zc = low_between(t, [(start + 1.0e-9, start + 4.0e-9)])
    assert lobe_time(t, zc, np.zeros_like(t), VDD / 2, start) is None


# PIN FRACTION
def test_pin_fraction_of_a_known_pulse():
    starts = pulse_starts(FIRST)
    t = grid()
    pin = 0.6 * pulse(t, starts[0], 5e-3) + 0.7 * pulse(t, starts[1], 500e-3)
    assert pin_fraction(t, pin, starts[0], 5e-3) == pytest.approx(0.6, abs=1e-9)
    assert pin_fraction(t, pin, starts[1], 500e-3) == pytest.approx(0.7, abs=1e-9)
    assert pin_fraction(t, -pin, starts[0], 5e-3) == pytest.approx(0.0, abs=1e-9)


def test_pin_fraction_needs_a_positive_step():
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid()
    with pytest.raises(MeasureError, match="positive"):
        pin_fraction(t, pulse(t, start, 5e-3), start, 0.0)


def test_pin_fraction_of_a_short_record_fails():
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid(end=start + 50e-9)
    with pytest.raises(MeasureError, match="last window"):
        pin_fraction(t, pulse(t, start, 5e-3), start, 5e-3)


# SUPPLY KICKS AND GLITCHES
# Each case holds a kick or glitch of known size and place, as the package's supply bounce
# gives them, and the reading that the pulse itself gives

def test_an_extra_out_pulse_still_counts():
    edges = out_edges(BASE_DELAY + OFFSETS_FIRST)
    t, out = logic(edges)
    t_fine = grid()
    out = np.interp(t_fine, t, out) + glitch(t_fine, edges[4] + 30e-9, 0.15e-9)
    timing = pulse_timing(t_fine, out, VDD / 2, pulse_starts(FIRST), BASELINE)
    assert timing.edge_counts[4] == 2
    assert timing.errors == 1


def test_crossing_passes_over_a_kick_after_the_pulse():
    # OUT and ARM falling 26 ns after the start kick FRAC - DEL by 4 mV, far below the lobe
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    frac = frac + ring(t, start + 26e-9, -4e-3)
    assert crossing_time(t, frac, delayed, start) == pytest.approx(3.2e-9, abs=1e-15)


def test_crossing_passes_over_the_ring_of_zc_falling():
    # ZC's fall inside the lobe rings FRAC - DEL by 2 mV, seven times the lobe's depth, and
    # the ring ends before the pulse's own crossing
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    frac = frac + ring(t, start + 1.8e-9, 2e-3, cycles=2)
    assert crossing_time(t, frac, delayed, start) == pytest.approx(3.2e-9, abs=1e-15)


def test_crossing_inside_a_ring_is_the_ring_s_last_rise():
    # A kick 0.3 ns after the crossing swings FRAC - DEL back below zero, so the node's own
    # crossing is the ring's last rise, within its one period, and not a later kick's
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    frac = frac + ring(t, start + 3.5e-9, -1.5e-3, cycles=1) + ring(t, start + 26e-9, -4e-3)
    rises = crossings(t, frac - delayed, 0.0, "rise") - start
    last = rises[(rises > 3.5e-9) & (rises < 3.95e-9)]
    assert last.size == 1
    assert crossing_time(t, frac, delayed, start) == pytest.approx(last[0], abs=1e-15)


def test_arm_lead_passes_over_glitches_of_armd_and_zcd():
    starts = pulse_starts(FIRST)
    t = grid()
    zcd = np.interp(t, *logic([starts[0] + 6e-9])) + glitch(t, starts[0] + 3e-9, 0.15e-9)
    armd = np.interp(t, *logic([starts[0] + 4.5e-9])) + glitch(t, starts[0] + 2e-9, 0.2e-9)
    assert arm_lead(t, zcd, armd, VDD / 2, starts[0]) == pytest.approx(1.5e-9, abs=1e-15)


def test_armd_hold_passes_over_a_low_glitch_of_armd():
    start = pulse_starts(FIRST)[0]
    t = grid()
    zcd = np.interp(t, *logic([start + 6e-9]))
    armd = np.interp(t, *logic([start + 4.5e-9], width=20e-9)) + glitch(t, start + 10e-9, 0.2e-9, -VDD)
    assert armd_hold(t, zcd, armd, VDD / 2, start) == pytest.approx(18.55e-9, abs=1e-15)


def test_armd_hold_reads_armd_low_through_a_high_glitch_at_zcd():
    # ARM_D fell at 3.05 ns and glitches high across ZCD's rise at 6 ns
    start = pulse_starts(FIRST)[0]
    t = grid()
    zcd = np.interp(t, *logic([start + 6e-9]))
    armd = np.interp(t, *logic([start + 2e-9], width=1e-9)) + glitch(t, start + 5.9e-9, 0.2e-9)
    assert armd_hold(t, zcd, armd, VDD / 2, start) == pytest.approx(-2.95e-9, abs=1e-15)


def test_zcd_delay_passes_over_a_low_glitch_of_zc():
    starts = pulse_starts(FIRST)
    t = grid()
    zc = np.interp(t, *logic([starts[0] + 5e-9])) + glitch(t, starts[0] + 6e-9, 0.15e-9, -VDD)
    zcd = np.interp(t, *logic([starts[0] + 7.2e-9]))
    assert zcd_delay(t, zc, zcd, VDD / 2, starts[0]) == pytest.approx(2.2e-9, abs=1e-15)


def test_lobe_passes_over_a_high_glitch_of_zc():
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid()
    zc = low_between(t, [(start + 2.0e-9, start + 5.0e-9)]) + glitch(t, start + 3.0e-9, 0.1e-9)
    out = np.interp(t, *logic([start + 8e-9]))
    assert lobe_time(t, zc, out, VDD / 2, start) == pytest.approx(3.0e-9, abs=1e-15)


def test_lobe_shorter_than_a_glitch_reads_as_none():
    # The row needs 0.5 ns, so a low time that the hold takes for a glitch still fails it
    start = pulse_starts(FIRST)[SMALLEST]
    t = grid()
    zc = low_between(t, [(start + 2.0e-9, start + 2.2e-9)])
    out = np.interp(t, *logic([start + 8e-9]))
    assert lobe_time(t, zc, out, VDD / 2, start) == 0.0


# LOBE DEPTH
# The deck's old reading, the value at the start less the minimum over the whole window

def old_lobe_depth(t, frac, delayed, start, spacing=SPACING):
    shaped = frac - delayed
    window = (t >= start) & (t <= start + spacing)
    return np.interp(start, t, shaped) - shaped[window].min()


def test_lobe_depth_of_ideal_shaper():
    # FRAC alone falls for the 2.4 ns before DEL follows, by a quarter of 5 mV over 5 ns
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    assert lobe_depth(t, frac, delayed, start) == pytest.approx(0.6e-3, abs=1e-12)
    assert old_lobe_depth(t, frac, delayed, start) == pytest.approx(0.6e-3, abs=1e-12)


def test_lobe_depth_below_a_baseline_offset():
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    assert lobe_depth(t, frac + 0.1e-3, delayed, start) == pytest.approx(0.6e-3, abs=1e-12)


def test_lobe_depth_passes_over_a_kick_after_the_crossing():
    # OUT and ARM falling 26 ns after the start kick FRAC - DEL by 4 mV
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    frac = frac + ring(t, start + 26e-9, -4e-3)
    assert lobe_depth(t, frac, delayed, start) == pytest.approx(0.6e-3, abs=1e-12)
    assert old_lobe_depth(t, frac, delayed, start) == pytest.approx(4e-3, abs=0.01e-3)


def test_lobe_depth_without_a_crossing_has_no_value():
    t = grid()
    start = pulse_starts(FIRST)[SMALLEST]
    frac, delayed = shaper(t, start)
    assert lobe_depth(t, 0.6 + 0 * t, delayed, start) is None
