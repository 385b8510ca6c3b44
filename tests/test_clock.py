import numpy as np
import pytest
from synthetic import VDD, logic

from cfdmeas import MeasureError
from cfdmeas.clock import (CLOCK_AT, PERIOD, TRIP, clock_edges_near, pulse_starts, read_plan, window_figures,
                           window_plan, write_pulses)

OUT_AFTER_TRIP = 0.6e-9
ARM_BEFORE_TRIP = 3e-9


def test_the_plan_steps_both_edges_and_keeps_pulses_a_period_apart():
    plan = window_plan()
    assert [edge for edge, _ in plan].count("reference") == 3
    for edge in ("rise", "fall"):
        leads = [lead for kind, lead in plan if kind == edge]
        assert leads[0] == -3.0 and leads[-1] == 3.0
        assert max(np.diff(leads)) <= 0.2 + 1e-9
    starts = pulse_starts(plan)
    assert min(np.diff(starts)) >= PERIOD - 1e-15


def test_a_reference_trip_is_25_ns_from_both_edges():
    plan = window_plan()
    starts = pulse_starts(plan)
    for start, (edge, _) in zip(starts, plan):
        if edge == "reference":
            phase = (start + TRIP - CLOCK_AT) % PERIOD
            assert min(abs(phase - 25e-9), abs(phase - 75e-9)) < 1e-15


def test_pulses_and_windows_are_written_and_read_back(tmp_path):
    netlist, control = tmp_path / "pulses.spice", tmp_path / "windows.control"
    write_pulses(netlist, control)
    windows = read_plan(netlist)
    assert len(windows) == len(window_plan())
    assert windows[1][1:] == ("rise", -3.0)
    text = control.read_text()
    assert text.count("unset nostepsizelimit") == len(windows)
    assert text.count("tran $&clock_step $&clock_stop") == 1
    assert "+ {shift+" in netlist.read_text()


def traces(windows, shifts, end, clock_shift=0.0):
    """CLK at 10 MHz, and ZCD, ARM_D and OUT of each window, OUT later by the window's shift."""
    t = np.arange(0.0, end, 20e-12)
    edges = [CLOCK_AT + clock_shift + number * PERIOD for number in range(-4, int(end / PERIOD) + 2)]
    clock_t = [0.0]
    clock_v = [0.0]
    for edge in edges:
        if edge > 0:
            clock_t += [edge - 0.5e-9, edge + 0.5e-9, edge + PERIOD / 2 - 0.5e-9, edge + PERIOD / 2 + 0.5e-9]
            clock_v += [0.0, VDD, VDD, 0.0]
    clock_t.append(end)
    clock_v.append(0.0)
    trips = [start + TRIP for start, _, _ in windows]
    outs = [trip + OUT_AFTER_TRIP + shift for trip, shift in zip(trips, shifts)]
    arms = [trip - ARM_BEFORE_TRIP for trip in trips]
    data = {"clk": np.interp(t, clock_t, clock_v)}
    for name, times in (("zcd", trips), ("out", outs), ("armd", arms)):
        edge_times, values = logic(times, width=10e-9, end=end)
        data[name] = np.interp(t, edge_times, values)
    return t, data


def test_shifts_are_read_against_the_reference_windows_and_leads_from_clk(tmp_path):
    netlist = tmp_path / "pulses.spice"
    write_pulses(netlist, tmp_path / "windows.control")
    windows = read_plan(netlist)
    shifts = [0.0 if edge == "reference" else 4e-12 * lead for _, edge, lead in windows]
    end = windows[-1][0] + PERIOD
    t, data = traces(windows, shifts, end)
    found = window_figures(t, data, VDD / 2, windows)
    assert all(entry["count"] == 1 for entry in found)
    reference = np.mean([entry["delay"] for entry in found if entry["edge"] == "reference"])
    for entry, (_, edge, lead), shift in zip(found, windows, shifts):
        assert entry["arm_lead"] == pytest.approx(ARM_BEFORE_TRIP, abs=1e-12)
        if edge != "reference":
            assert entry["delay"] - reference == pytest.approx(shift, abs=0.1e-12)
            assert entry["lead"] == pytest.approx(lead * 1e-9, abs=5e-12)
    assert min(clock_edges_near(t, data["clk"], VDD / 2, windows)) == pytest.approx(25e-9, abs=0.1e-9)


def test_a_missing_plan_fails(tmp_path):
    path = tmp_path / "pulses.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(MeasureError, match="no window lines"):
        read_plan(path)
