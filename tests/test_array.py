import re

import numpy as np
import pytest
from synthetic import VDD, logic

from cfdmeas import MeasureError
from cfdmeas.array import (FIRST, LARGE, OFFSETS_NS, VICTIM_AT, WINDOW, array_figures, main, offset_name,
                           read_offsets, supply_departures, window_plan, window_starts, write_pulses)

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]
DELAY = 18e-9
OFFSETS = (-2, 1, 3)
REST = 1.79


def outs(victim_shifts, victim_extra=(), neighbour_extra=(), drop_victim=None, reference_shifts=(0.0, 0.0)):
    """OUT of the four channels: the victim rises DELAY after its pulse (plus the shift of its
    window), each neighbour once in every live window."""
    plan = window_plan(OFFSETS)
    starts = window_starts(len(plan))
    end = starts[-1] + WINDOW + 10e-9
    victim_edges = []
    neighbour_edges = []
    shifts = iter(victim_shifts)
    references = iter(reference_shifts)
    for number, (start, live) in enumerate(zip(starts, plan)):
        if live is None:
            shift = next(references)
        else:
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


def test_the_windows_are_a_reference_the_offsets_and_a_reference():
    assert window_plan(OFFSETS) == [None, -2, 1, 3, None]


def test_shift_against_the_references():
    t, traces = outs([12e-12, -31e-12, 4e-12])
    errors, shifts, references = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors == [0, 0, 0, 0]
    np.testing.assert_allclose(shifts, [12e-12, -31e-12, 4e-12], atol=0.2e-12)
    np.testing.assert_allclose(references, [DELAY, DELAY], atol=0.2e-12)


def test_the_shift_is_read_against_the_mean_of_the_two_references():
    t, traces = outs([10e-12, 0.0, 0.0], reference_shifts=(2e-12, 6e-12))
    errors, shifts, references = array_figures(t, traces, VDD / 2, OFFSETS)
    np.testing.assert_allclose(shifts, [6e-12, -4e-12, -4e-12], atol=0.2e-12)
    np.testing.assert_allclose(np.subtract(references, DELAY), [2e-12, 6e-12], atol=0.2e-12)


def test_a_lost_victim_pulse_is_an_error_and_has_no_shift():
    t, traces = outs([0.0, 0.0, 0.0], drop_victim=2)
    errors, shifts, _ = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors[0] == 1
    assert shifts[1] is None and shifts[0] is not None


@pytest.mark.parametrize("window", [0, 4])
def test_a_lost_reference_pulse_leaves_no_shift(window):
    t, traces = outs([0.0, 0.0, 0.0], drop_victim=window)
    errors, shifts, references = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors[0] == 1
    assert shifts == [None, None, None]
    assert references[window // 4] is None


@pytest.mark.parametrize("window", [0, 4])
def test_a_neighbour_edge_in_a_reference_window_is_an_error(window):
    extra = [FIRST + window * WINDOW + VICTIM_AT + 40e-9]
    t, traces = outs([0.0, 0.0, 0.0], neighbour_extra=extra)
    errors, _, _ = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors == [0, 1, 1, 1]


def test_an_edge_before_the_first_window_is_an_error():
    t, traces = outs([0.0, 0.0, 0.0], victim_extra=[0.2e-6])
    errors, _, _ = array_figures(t, traces, VDD / 2, OFFSETS)
    assert errors[0] == 1


def test_a_short_record_is_refused():
    t, traces = outs([0.0, 0.0, 0.0])
    keep = t < FIRST + 4 * WINDOW
    with pytest.raises(MeasureError):
        array_figures(t[keep], [trace[keep] for trace in traces], VDD / 2, OFFSETS)


# SUPPLY RECORD

def ring(t, start, amplitude):
    """A dip of the pair after an edge and half as much overshoot, 6 ns in all."""
    return np.interp(t - start, [0.0, 1e-9, 3e-9, 6e-9], [0.0, -amplitude, amplitude / 2, 0.0], left=0.0, right=0.0)


def supply_pair(neighbour_dip=7e-3, victim_dip=2e-3, rest=REST):
    """A pair at rest with a ring after the victim's pulse in every window and a larger one
    after the neighbours' pulses in the windows that hold them."""
    plan = window_plan(OFFSETS)
    starts = window_starts(len(plan))
    t = np.arange(0.0, starts[-1] + WINDOW + 10e-9, 50e-12)
    pair = np.full_like(t, rest)
    for start, live in zip(starts, plan):
        pair += ring(t, start + VICTIM_AT + 4e-9, victim_dip)
        if live is not None:
            pair += ring(t, start + VICTIM_AT + live * 1e-9 + 15e-9, neighbour_dip)
    return t, pair


def test_supply_departures_with_and_without_the_neighbours():
    t, pair = supply_pair()
    neighbours, alone = supply_departures(t, pair, OFFSETS)
    assert alone == pytest.approx(2e-3, rel=1e-3)
    assert neighbours == pytest.approx(7e-3, rel=1e-3)


def test_supply_departure_is_read_from_the_baseline_rest():
    # a step of the pair in the offset windows alone is a departure, though it starts at a window's edge
    t, pair = supply_pair(neighbour_dip=0.0, victim_dip=0.0)
    plan = window_plan(OFFSETS)
    starts = window_starts(len(plan))
    pair = np.where((t >= starts[1]) & (t < starts[-1]), pair - 3e-3, pair)
    neighbours, alone = supply_departures(t, pair, OFFSETS)
    assert neighbours == pytest.approx(3e-3, abs=1e-9)
    assert alone == pytest.approx(0.0, abs=1e-9)


def test_a_supply_record_without_the_baseline_is_refused():
    t, pair = supply_pair()
    keep = t > 0.2e-6
    with pytest.raises(MeasureError):
        supply_departures(t[keep], pair[keep], OFFSETS)


# READING

def test_the_reading_prints_the_references_and_the_supply_record(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "pulses.spice"
    write_pulses(deck, OFFSETS)
    t, traces = outs([12e-12, -31e-12, 4e-12], reference_shifts=(1e-12, 3e-12))
    times, quiet = supply_pair(neighbour_dip=1.5e-3, victim_dip=0.5e-3)
    _, switching = supply_pair(neighbour_dip=6e-3, victim_dip=2e-3)
    table = np.column_stack([t] + traces + [np.interp(t, times, quiet), np.interp(t, times, switching)])
    np.savetxt(tmp_path / "array.dat", table, fmt="%.12e", comments="",
               header="time out1 out2 out3 out4 vdda_vssa vddd_vssd")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main(["read", "--deck", str(deck)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    printed = {name: float(value) for name, value in printed.items()}
    assert printed["pulse_errors"] == 0
    assert printed["shift_m2_ns_ps"] == pytest.approx(10.0, abs=0.3)
    assert printed["shift_1_ns_ps"] == pytest.approx(-33.0, abs=0.3)
    assert printed["shift_ps"] == pytest.approx(33.0, abs=0.3)
    assert printed["reference_diff_ps"] == pytest.approx(2.0, abs=0.3)
    assert printed["victim_delay_ns"] == pytest.approx(DELAY * 1e9 + 0.002, abs=3e-4)
    assert printed["vdda_vssa_neighbours_mv"] == pytest.approx(1.5, rel=1e-3)
    assert printed["vdda_vssa_alone_mv"] == pytest.approx(0.5, rel=1e-3)
    assert printed["vddd_vssd_neighbours_mv"] == pytest.approx(6.0, rel=1e-3)
    assert printed["vddd_vssd_alone_mv"] == pytest.approx(2.0, rel=1e-3)


def test_a_lost_reference_leaves_the_rows_without_a_value(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "pulses.spice"
    write_pulses(deck, OFFSETS)
    t, traces = outs([0.0, 0.0, 0.0], drop_victim=0)
    times, pair = supply_pair()
    pair = np.interp(t, times, pair)
    np.savetxt(tmp_path / "array.dat", np.column_stack([t] + traces + [pair, pair]), fmt="%.12e", comments="",
               header="time out1 out2 out3 out4 vdda_vssa vddd_vssd")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main(["read", "--deck", str(deck)]) == 0
    out = capsys.readouterr().out
    assert "# shift_ps: no value" in out
    assert "# reference_diff_ps: no value" in out
    assert "pulse_errors = 1" in out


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
