import importlib.util
from pathlib import Path

import pytest

from cfdmeas import MeasureError
from cfdmeas import walkwindow as ww

ROOT = Path(__file__).resolve().parents[1]


# CHANNEL LEVEL

def leaf_core():
    spec = importlib.util.spec_from_file_location("core_netlist", ROOT / "layout" / "core_netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    levels = [(ROOT / "spice" / f"{name}.spice").read_text() for name in ("cfd_shaper", "cfd_zcc", "cfd_arm", "cfd_core")]
    ports, lines = module.leaf_core(levels)
    return module.write_core(ports, lines, ["spice"], "the levels")


def test_walk_channel_brings_out_the_dac_steering():
    channel, core = (ROOT / "spice" / "cfd_channel.spice").read_text(), leaf_core()
    level = ww.walk_channel(channel, core)
    assert (".subckt walk_channel IN VBL OUT CLK TEST KEEP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 "
            "SDO RND WADJ RND_DAC WADJ_DAC VDDA VSSA VDDD VSSD SGND") in level.splitlines()
    dac = [line for line in level.splitlines() if line.startswith("xzcc_xdac")]
    assert dac == [line.replace(" RND WADJ ", " RND_DAC WADJ_DAC ")
                   for line in core.splitlines() if line.startswith("xzcc_xdac")]
    assert " RND WADJ SDO " in [line for line in level.splitlines() if line.startswith("xlogic")][0]
    assert [line for line in level.splitlines() if line.startswith("xcore")][0].endswith(" RND_DAC WADJ_DAC walk_core")
    assert level.rstrip().endswith(".ends walk_channel")


@pytest.mark.parametrize("change", [("xzcc_xdac", "* no DAC"), (" RND WADJ xzcc_trp", " RND xzcc_trp")])
def test_walk_channel_garbled_core_fails(change):
    with pytest.raises(MeasureError):
        ww.walk_channel((ROOT / "spice" / "cfd_channel.spice").read_text(), leaf_core().replace(*change))


def test_walk_channel_garbled_channel_fails():
    text = (ROOT / "spice" / "cfd_channel.spice").read_text().replace(".ends cfd_channel", ".ends cfd_channel\n.ends")
    with pytest.raises(MeasureError):
        ww.walk_channel(text, leaf_core())


# STATES

def test_states_cover_every_combination_once():
    units = [ww.state_units(state) for state in ww.STATES]
    assert len(set(units)) == 12
    assert ww.state_units(5) == (0, 0, 1)
    assert ww.state_units(0) == (1, 0, 0)
    assert ww.state_units(11) == (-1, 1, 1)
    with pytest.raises(MeasureError):
        ww.state_units(12)


def test_injected_balance_known_answers():
    step, wadj = 0.125, -0.036
    assert ww.injected(5, step, wadj) == pytest.approx(0.0)
    assert ww.injected(4, step, wadj) == pytest.approx(0.036)
    assert ww.injected(2, step, wadj) == pytest.approx(-0.125 + 0.0625 + 0.036)
    assert ww.injected(1, step, wadj) == pytest.approx(-0.125)
    assert ww.injected(11, step, wadj) == pytest.approx(0.1875)
    offsets = sorted(ww.injected(state, step, wadj) for state in ww.STATES)
    assert max(b - a for a, b in zip(offsets, offsets[1:])) < 0.04


@pytest.mark.parametrize("step, wadj", [(0.0, -0.036), (float("nan"), -0.036), (0.125, None)])
def test_injected_garbled_steps_fail(step, wadj):
    with pytest.raises(MeasureError):
        ww.injected(0, step, wadj)


# FIGURES

def test_figures_of_a_log():
    text = "walk_ps = 59.644\n# lobe_ns: no value (OUT does not rise)\ncode = 3.200000e+01\nnoise\nx = y\n"
    values = ww.figures(text)
    assert values == {"walk_ps": [59.644], "code": [32.0]}
    assert ww.pick(values, "code", "run") == 32.0
    assert ww.pick(values, "lobe_ns", "run", required=False) is None
    with pytest.raises(MeasureError, match="printed no lobe_ns"):
        ww.pick(values, "lobe_ns", "run")


def test_figure_repeated_with_another_value_fails():
    values = ww.figures("walk_ps = 1\nwalk_ps = 2\ncode = 32\ncode = 32\n")
    assert ww.pick(values, "code", "run") == 32.0
    with pytest.raises(MeasureError, match="twice"):
        ww.pick(values, "walk_ps", "run")


# WINDOW

V_SHAPE = [(-0.15, 520.0, 0), (-0.12, 380.0, 0), (-0.09, 240.0, 0), (-0.06, 110.0, 0), (-0.03, 60.0, 0),
           (0.0, 140.0, 0), (0.03, 260.0, 0), (0.06, 340.0, 0)]


def test_window_edges_interpolate_the_limit():
    low, high = ww.window_edges(V_SHAPE)
    assert low == pytest.approx(-0.09 - 0.03 * 60 / 140)
    assert high == pytest.approx(0.03 + 0.03 * 40 / 80)


def test_window_edges_in_any_order():
    assert ww.window_edges(list(reversed(V_SHAPE))) == ww.window_edges(V_SHAPE)


def test_window_open_at_the_end_of_the_range():
    low, high = ww.window_edges(V_SHAPE[2:6])
    assert low is None and high is None


def test_missed_pulse_ends_the_window_at_the_last_passing_point():
    points = [(-0.15, None, 1)] + V_SHAPE[2:]
    low, _ = ww.window_edges(points)
    assert low == pytest.approx(-0.09)


def test_pulse_errors_end_the_window_even_with_a_small_walk():
    points = [(-0.12, 100.0, 2)] + V_SHAPE[2:]
    assert ww.window_edges(points)[0] == pytest.approx(-0.09)


def test_window_without_a_passing_point_fails():
    with pytest.raises(MeasureError):
        ww.window_edges([(0.0, 400.0, 0), (0.03, 500.0, 0)])
    with pytest.raises(MeasureError):
        ww.window_edges([(0.0, float("nan"), 0), (0.03, 100.0, 0)])


def test_intersection_of_the_corners():
    assert ww.intersection({"tt": (-0.1, 0.08), "ff_hot": (-0.12, 0.035)}) == (-0.1, 0.035)
    assert ww.intersection({"tt": (None, 0.08), "ff_hot": (-0.12, None)}) == (None, None)
    with pytest.raises(MeasureError):
        ww.intersection({"tt": (-0.1, -0.05), "ff_hot": (0.0, 0.1)})


# RUN FOLDERS

def write_run(folder, run_log, post_log=""):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    (folder / "post.log").write_text(post_log)


def reference(spec, corner, step=0.125, wadj=-0.036, residual=-0.037):
    write_run(spec / "step" / corner, f"step_corner_mv = {step}\n")
    write_run(spec / "wadj" / corner, "", f"wadj_step_mv = {wadj}\n")
    write_run(spec / "trim" / corner, "code = 32\n", f"residual_mv = {residual}\n")


def walk_runs(spec, corner, skip=()):
    for state in ww.STATES:
        if state in skip:
            continue
        shift, rnd, wadj = ww.state_units(state)
        write_run(spec / "walk_window" / f"{corner}_state_{state}.0",
                  f"rnd_level = {rnd}\nwadj_level = {wadj}\ncode = 32\nfused = {32 + shift}\n",
                  f"pulse_errors = 0\nwalk_ps = {50 + 1000 * abs(ww.injected(state, 0.125, -0.036))}\n"
                  "lobe_ns = 3.5\narm_lead_ns = 4.2\n")


def test_table_counts_b_from_the_nominal_residual(tmp_path):
    reference(tmp_path / "ref", "ss_cold")
    walk_runs(tmp_path / "walk", "ss_cold")
    rows = ww.table(tmp_path / "ref", tmp_path / "walk", ["ss_cold"])["ss_cold"]["rows"]
    assert [row["b_mv"] for row in rows] == sorted(row["b_mv"] for row in rows)
    normal = [row for row in rows if row["state"] == 5][0]
    assert normal["b_mv"] == pytest.approx(-0.037)
    assert normal["walk_ps"] == pytest.approx(50.0)
    ww.write_csv(tmp_path / "ss_cold.csv", rows)
    lines = (tmp_path / "ss_cold.csv").read_text().splitlines()
    assert lines[0] == "b_mv,walk_ps,lobe_ns,arm_lead_ns" and len(lines) == 13


def test_table_with_a_missing_state_fails(tmp_path):
    reference(tmp_path / "ref", "tt")
    walk_runs(tmp_path / "walk", "tt", skip=(7,))
    with pytest.raises(MeasureError, match="state 7"):
        ww.table(tmp_path / "ref", tmp_path / "walk", ["tt"])


def test_table_with_a_clipped_code_fails(tmp_path):
    reference(tmp_path / "ref", "tt")
    walk_runs(tmp_path / "walk", "tt")
    (tmp_path / "walk" / "walk_window" / "tt_state_0.0" / "run.log").write_text(
        "rnd_level = 0\nwadj_level = 0\ncode = 63\nfused = 63\n")
    with pytest.raises(MeasureError, match="off the DAC's range"):
        ww.table(tmp_path / "ref", tmp_path / "walk", ["tt"])


def test_table_without_a_reference_fails(tmp_path):
    walk_runs(tmp_path / "walk", "tt")
    with pytest.raises(MeasureError):
        ww.table(tmp_path / "ref", tmp_path / "walk", ["tt"])


def test_adjustment_window_takes_out_each_corner_own_residual():
    results = {"tt": {"residual_mv": -0.0376, "wadj_step_mv": -0.0362},
               "ff_hot": {"residual_mv": -0.0576, "wadj_step_mv": -0.0376}}
    windows = {"tt": (-0.1078, 0.0791), "ff_hot": (-0.1242, 0.0334)}
    low, high = ww.adjustment_window(results, windows)
    assert low == pytest.approx(-0.1242 + 0.0200)
    assert high == pytest.approx(0.0334 + 0.0200)
    assert ww.adjustment_window(results, {"tt": (None, 0.0791), "ff_hot": (-0.1242, 0.0334)})[0] is None


def test_walk_channel_refuses_a_channel_with_the_dac_ports_already():
    text = (ROOT / "spice" / "cfd_channel.spice").read_text().replace(" SDO VDDA", " SDO RND_DAC VDDA", 1)
    with pytest.raises(MeasureError, match="as a port"):
        ww.walk_channel(text, leaf_core())
