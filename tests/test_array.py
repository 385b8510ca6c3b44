import re

import numpy as np
import pytest
from synthetic import VDD, logic

from cfdmeas import MeasureError
from cfdmeas.array import (FIRST, LARGE, OFFSETS_NS, VICTIM_AT, WINDOW, array_figures, offset_name, read_offsets,
                           window_plan, window_starts, write_pulses)

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]
DELAY = 18e-9
OFFSETS = (-2, 1, 3)


def outs(victim_shifts, victim_extra=(), neighbour_extra=(), drop_victim=None, reference_shift=0.0):
    """OUT of the four channels: the victim rises DELAY after its pulse (plus the shift of its
    window), each neighbour once in every live window."""
    plan = window_plan(OFFSETS)
    starts = window_starts(len(plan))
    end = starts[-1] + WINDOW + 10e-9
    victim_edges = []
    neighbour_edges = []
    shifts = iter(victim_shifts)
    for number, (start, live) in enumerate(zip(starts, plan)):
        shift = reference_shift if live is None else 0.0
        if live is not None:
            shift = next(shifts)
            neighbour_edges.append(start + VICTIM_AT + live * 1e-9 + 12e-9)
        if number != drop_victim:
            victim_edges.append(start + VICTIM_AT + DELAY + shift)
    t = np.arange(0.0, end, 10e-12)
    traces = []
    for edges in (victim_edges + list(victim_extra), neighbour_edges + list(neighbour_extra)):
        times, values = logic(edges, width=20e-9, end=end)
        traces.append(np.interp(t, times, values))
    return t, [traces[0], traces[1], traces[1], traces[1]]


def test_shift_against_the_references():
    t, traces = outs([12e-12, -31e-12, 4e-12])
    errors, shifts, reference = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors == [0, 0, 0, 0]
    np.testing.assert_allclose(shifts, [12e-12, -31e-12, 4e-12], atol=0.2e-12)
    np.testing.assert_allclose(reference, DELAY, atol=0.2e-12)


def test_the_shift_is_read_against_the_reference_window():
    t, traces = outs([10e-12, 0.0, 0.0], reference_shift=4e-12)
    errors, shifts, reference = array_figures(t, traces, VDD / 2, OFFSETS)
    np.testing.assert_allclose(shifts, [6e-12, -4e-12, -4e-12], atol=0.2e-12)


def test_a_lost_victim_pulse_is_an_error_and_has_no_shift():
    t, traces = outs([0.0, 0.0, 0.0], drop_victim=1)
    errors, shifts, _ = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors[0] == 1
    assert shifts[1] is None and shifts[0] is not None


def test_a_neighbour_edge_in_a_reference_window_is_an_error():
    extra = [FIRST + 3 * WINDOW + VICTIM_AT + 40e-9]
    t, traces = outs([0.0, 0.0, 0.0], neighbour_extra=extra)
    errors, _, _ = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors == [0, 1, 1, 1]


def test_an_edge_before_the_first_window_is_an_error():
    t, traces = outs([0.0, 0.0, 0.0], victim_extra=[0.2e-6])
    errors, _, _ = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors[0] == 1


def test_a_short_record_is_refused():
    t, traces = outs([0.0, 0.0, 0.0])
    keep = t < FIRST + 2 * WINDOW
    with pytest.raises(MeasureError):
        array_figures(t[keep], [trace[keep] for trace in traces], VDD / 2, OFFSETS)


# PULSE DECK

def pwl_points(text, name):
    body = text.split(f"\n{name} ")[1].split(")")[0]
    numbers = re.findall(r"([-+0-9.e]+)n ([-+0-9.e]+)", body)
    return np.array([[float(when) * 1e-9, float(value)] for when, value in numbers])


def test_every_window_holds_the_same_neighbour_breakpoints(tmp_path):
    path = tmp_path / "pulses.spice"
    write_pulses(path, OFFSETS)
    points = pwl_points(path.read_text(), "Vneighbour")
    plan = window_plan(OFFSETS)
    starts = window_starts(len(plan))
    relative = []
    for start, live in zip(starts, plan):
        inside = points[(points[:, 0] >= start) & (points[:, 0] < start + WINDOW)]
        relative.append(np.round((inside[:, 0] - start) * 1e12))
        if live is None:
            assert np.all(inside[:, 1] == 0)
        else:
            assert inside[:, 1].min() == pytest.approx(-LARGE)
            peak = inside[np.argmin(inside[:, 1]), 0]
            assert peak - start == pytest.approx(VICTIM_AT + live * 1e-9 + 5e-9, abs=1e-13)
    for other in relative[1:]:
        np.testing.assert_array_equal(other, relative[0])
    assert np.all(np.diff(points[:, 0]) > 0)


def test_the_committed_pulse_deck_is_the_generator_output(tmp_path):
    path = tmp_path / "pulses.spice"
    write_pulses(path, read_offsets(ROOT / "bench/array_pulses.spice"))
    made = path.read_text().replace(str(path), "bench/array_pulses.spice")
    assert made == (ROOT / "bench/array_pulses.spice").read_text()
    assert read_offsets(ROOT / "bench/array_pulses.spice") == list(OFFSETS_NS)


def test_offset_names():
    assert offset_name(-2) == "shift_m2_ns_ps"
    assert offset_name(3) == "shift_3_ns_ps"
    assert offset_name(0.5) == "shift_0p5_ns_ps"
