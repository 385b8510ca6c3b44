import pytest

from cfdmeas import MeasureError
from cfdmeas.channelrecord import clock_table, layout_table, main, marked
from cfdmeas.currents import LOGIC_STATES, logic_figures, logic_table

LAYOUT = {"tt": (0, 46.3, 32, 5.59, 10.86), "ss_cold": (0, 98.0, 32, 8.9, 13.1), "ff_hot": (0, 61.1, 32, 2.98, 8.33)}


def layout_runs(tmp_path, drop=None):
    for corner, (errors, walk, code, lead, delta) in LAYOUT.items():
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "run.log").write_text(f"code = {code:.12e}\n")
        figures = {"pulse_errors": errors, "walk_ps": walk, "arm_lead_ns": lead, "delta_ns": delta}
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items() if name != drop))
    return tmp_path


def test_layout_record_holds_every_corner(tmp_path):
    table = layout_table(layout_runs(tmp_path), "a run")
    assert "| walk, code found at 27 °C and 1.8 V (ps) | 46.3 | 98.0 | 61.1 |" in table
    assert "| code that the tester reads from SDO | 32 | 32 | 32 |" in table
    assert table.rstrip().endswith("The record comes from a run.")


def test_layout_record_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(MeasureError, match="printed no walk_ps"):
        layout_table(layout_runs(tmp_path, drop="walk_ps"), "a run")


def test_the_record_replaces_its_own_block_only(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("head\n<!-- cfdmeas.channelrecord: layout -->\nold\n<!-- cfdmeas.channelrecord: layout end -->\ntail\n")
    runs = tmp_path / "runs"
    runs.mkdir()
    assert main(["layout", str(layout_runs(runs)), str(document), "--run", "a run"]) == 0
    text = document.read_text()
    assert "\nold\n" not in text and text.startswith("head\n") and text.endswith("tail\n")
    with pytest.raises(MeasureError, match="markers"):
        marked("no markers", "layout", "table")


CLOCK = {"pulse_errors": 0, "shift_ps": 2.5, "shift_rise_ps": -2.5, "shift_rise_lead_ns": 1.8, "shift_fall_ps": 1.0,
         "shift_fall_lead_ns": 0.4, "lead_min_ns": -3.0, "lead_max_ns": 3.0, "reference_spread_ps": 0.4,
         "reference_clock_distance_ns": 25.0, "vddd_vssd_departure_mv": 12.0, "logic_idd_ua": 40.0, "arm_lead_ns": 0.41}


def clock_runs(tmp_path, moved_shift=0.3):
    for name in ("record", "moved", "stopped", "arm_edge"):
        folder = tmp_path / name / "spec" / ("clock_arm" if name == "arm_edge" else "clock") / "ff_hot"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
        windows = "".join(f"# window {index} rise lead {index * 0.2 - 3:.3f} ns shift {0.1 * index + (moved_shift if name == 'moved' else 0):.2f} ps\n"
                          for index in range(1, 32))
        (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in CLOCK.items()) + windows)
    return tmp_path


def test_clock_record_compares_the_moved_run_window_by_window(tmp_path):
    table = clock_table(clock_runs(tmp_path), "a run")
    assert "2.5 ps, 0.30 ps |" in table
    assert "at most 0.20 ns apart" in table
    assert "| arming lead at 5 mV at the arming edge's high end, every window (row ≥ 0.3 ns) | 0.410 ns, 0 pulse errors |" in table


def test_logic_table_reads_every_corner(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "post.log").write_text("".join(f"logic_{state}_ua = {index + 1}.5\n" for index, (state, _) in enumerate(LOGIC_STATES)))
    lines = logic_table(logic_figures(tmp_path), "a run")
    assert "| CLK stopped, TEST low | 1.50 | 1.50 | 1.50 |" in lines
    (tmp_path / "tt" / "post.log").write_text("logic_stopped_ua = 1\n")
    with pytest.raises(MeasureError, match="printed no logic_running_ua"):
        logic_figures(tmp_path)
