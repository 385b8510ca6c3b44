import json
import math
from pathlib import Path

import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.channel import RUN_ORDER
from cfdmeas.edges import crossings
from cfdmeas.model import bench, fit, records, runs
from cfdmeas.model.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
STEP = fit.GRID
VDD = 1.8


def ramp(t, start, stop, low, high):
    return np.interp(t, [start, stop], [low, high])


# FILTERS

def test_lowpass_is_exact_for_a_ramp():
    t = np.arange(0, 5e-9, STEP)
    tau = 0.4e-9
    expected = t - tau * (1 - np.exp(-t / tau))
    assert np.max(np.abs(fit.lowpass(t, tau) - expected)) < 1e-17
    assert np.max(np.abs(fit.lowpass(t, 2 * tau) - expected)) > 1e-10


def test_stage_feed_kicks_against_the_drive():
    t = np.arange(0, 5e-9, STEP)
    gain, tau, feed, slope = 3.0, 0.4e-9, 0.1e-9, 1e6
    expected = gain * slope * (t - tau * (1 - np.exp(-t / tau))) - feed * slope * (1 - np.exp(-t / tau))
    result = fit.stage(slope * t, gain, 1e3, tau, feed)
    assert np.max(np.abs(result - expected)) < 1e-9
    early = t.searchsorted(0.05e-9)
    assert result[early] < 0 < expected[-1]


def test_fit_stage_recovers_a_known_stage():
    t = np.arange(0, 400e-9, STEP)
    u = sum(0.3 * size * np.interp(t - start, [0, 5e-9, 20e-9], [0, 1, 0], left=0, right=0)
            for start, size in ((10e-9, 0.02), (110e-9, 0.5), (210e-9, 2.0)))
    known = {"gain": 3.4, "vlim": 0.27, "tau": 0.45e-9, "feed": 0.12e-9}
    y = fit.stage(u, **known)
    fitted = fit.fit_stage(u, y, t, [(s, s + 60e-9) for s in (10e-9, 110e-9, 210e-9)], (3.0, 0.3, 0.3e-9))
    for key, value in known.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3)


def test_output_pole_matches_a_fine_integration():
    t = np.arange(0, 60e-9, STEP)
    target = np.convolve(np.where((t > 5e-9) & (t < 20e-9), VDD, 0.0), np.ones(30) / 30, "same")
    result = fit.output_pole(target, 0.3e-9, 2e-9)[0]
    fine = 0.1e-12
    tt = np.arange(0, 60e-9, fine)
    goal = np.interp(tt, t, target)
    value, reference = 0.0, np.empty_like(tt)
    for n, level in enumerate(goal):
        rising = 0.5 * (1 + math.tanh((level - value) / fit.VSTEP))
        value += (level - value) * (rising / 0.3e-9 + (1 - rising) / 2e-9) * fine
        reference[n] = value
    reference = np.interp(t, tt, reference)
    for edge in ("rise", "fall"):
        ours = crossings(t, result, VDD / 2, edge)
        theirs = crossings(t, reference, VDD / 2, edge)
        assert ours == pytest.approx(theirs, abs=1e-12)
    # the slow fall is the falling constant, not the rising one
    assert ours[0] - 20e-9 > 1e-9


# SHAPER

VALUES = (35.0, 1.7e-12, 0.2e-12, 50.0, 0.3e-12, 1.3e-12, 8e-12, 2e-12, 0.3e-12)


def test_shaper_settles_to_the_divider():
    t = np.arange(0, 300e-9, STEP)
    source = np.where(t > 10e-9, 0.59, 0.6)
    nodes = fit.simulate_shaper(VALUES, np.column_stack([source, np.full_like(t, 0.6)]))
    current = 0.01 / (2 * fit.SOURCE_RESISTANCE + 4 * 50.0)
    vin, vbl = 0.59 + 50 * current, 0.6 - 50 * current
    assert nodes[-1, fit.IN] == pytest.approx(vin, abs=1e-9)
    assert nodes[-1, fit.VBL] == pytest.approx(vbl, abs=1e-9)
    assert nodes[-1, fit.FRAC] == pytest.approx(vbl - 50.0 * current, abs=1e-9)
    assert nodes[-1, fit.DEL] == pytest.approx(vin, abs=1e-9)


def test_shaper_matches_an_implicit_integration():
    t = np.arange(0, 40e-9, STEP)
    source = 0.6 - 0.05 * np.interp(t, [1e-9, 6e-9, 21e-9], [0, 1, 0])
    sources = np.column_stack([source, np.full_like(t, 0.6)])
    ours = fit.simulate_shaper(VALUES, sources)
    conductance, capacitance, drive = fit.shaper_matrices(VALUES)
    fine = STEP / 20
    tt = np.arange(0, 40e-9, fine)
    drives = np.column_stack([np.interp(tt, t, source), np.full_like(tt, 0.6)])
    state = np.linalg.solve(conductance, drive @ drives[0])
    system = capacitance / fine + conductance
    result = np.empty((tt.size, 4))
    for n in range(tt.size):
        state = np.linalg.solve(system, capacitance @ state / fine + drive @ drives[n])
        result[n] = state[:4]
    theirs = np.column_stack([np.interp(t, tt, result[:, k]) for k in range(4)])
    assert np.max(np.abs(ours - theirs)) < 2e-5 * 0.05


def test_fit_shaper_recovers_the_crossing():
    t = np.arange(0, 45e-9, STEP)
    windows = []
    for amplitude in (0.005, 0.3):
        source = 0.6 - amplitude * np.interp(t, [1e-9, 6e-9, 21e-9], [0, 1, 0])
        nodes = fit.simulate_shaper(VALUES, np.column_stack([source, np.full_like(t, 0.6)]))
        windows.append((source, nodes, amplitude))
    fitted = fit.fit_shaper(windows)
    nodes = fit.simulate_shaper([fitted[name] for name in fit.SHAPER_PARAMETERS],
                                  np.column_stack([windows[0][0], np.full_like(t, 0.6)]))
    crossing = fit.zero_rise(t, nodes[:, 2] - nodes[:, 3], 0.0)
    expected = fit.zero_rise(t, windows[0][1][:, 2] - windows[0][1][:, 3], 0.0)
    assert crossing == pytest.approx(expected, abs=1e-12)
    assert fitted["r_unit"] == pytest.approx(50.0, rel=1e-3)


def test_fit_shaper_needs_windows():
    with pytest.raises(MeasureError):
        fit.fit_shaper([])


# EDGES

def logic(t, rises, falls, start=0.0):
    level = np.full_like(t, start)
    for when in sorted([(r, VDD) for r in rises] + [(f, 0.0) for f in falls]):
        level = np.where(t >= when[0], when[1], level)
    return np.convolve(level, np.ones(11) / 11, "same")


def test_pulse_edges_fall_then_timing_rise():
    t = np.arange(0, 200e-9, STEP)
    y = logic(t, [7e-9, 107e-9], [2e-9, 101e-9], start=VDD)
    edges = fit.pulse_edges(t, y, VDD / 2, [0.5e-9, 100e-9])
    assert edges[:, 0] == pytest.approx([2e-9, 101e-9], abs=STEP)
    assert edges[:, 1] == pytest.approx([7e-9, 107e-9], abs=STEP)


def test_pulse_edges_of_an_idle_low_output():
    t = np.arange(0, 100e-9, STEP)
    y = logic(t, [7e-9], [], start=0.0)
    edges = fit.pulse_edges(t, y, VDD / 2, [1e-9])
    assert math.isnan(edges[0, 0])
    assert edges[0, 1] == pytest.approx(7e-9, abs=STEP)


def test_pulse_edges_without_a_rise_fail():
    t = np.arange(0, 100e-9, STEP)
    with pytest.raises(MeasureError, match="rising"):
        fit.pulse_edges(t, logic(t, [], [2e-9], start=VDD), VDD / 2, [1e-9])


def test_zero_rise_after_the_lobe():
    t = np.arange(0, 60e-9, STEP)
    shaped = np.interp(t, [0, 1e-9, 3e-9, 5e-9, 20e-9], [0, 0, -1e-3, 2e-3, 0])
    assert fit.zero_rise(t, shaped, 0.0) == pytest.approx(3e-9 + 2e-9 / 3, abs=1e-13)
    with pytest.raises(MeasureError):
        fit.zero_rise(t, -np.abs(shaped), 0.0)


# AGREEMENT

def test_largest_difference_in_both_orders():
    base = [13.0e-9] * 9
    first = [b + d for b, d in zip(base, [45e-12, -10e-12] + [0.0] * 7)]
    last = [b + d for b, d in zip(base, [0.0] * 7 + [10e-12, -60e-12])]
    assert bench.largest_difference(first, base)[:2] == (pytest.approx(45e-12), 0)
    assert bench.largest_difference(last, base)[:2] == (pytest.approx(60e-12), 8)
    assert bench.largest_difference(base, last)[0] == pytest.approx(60e-12)
    assert bench.largest_difference(base, last)[2][8] == pytest.approx(60e-12)


def test_largest_difference_needs_every_edge():
    with pytest.raises(MeasureError):
        bench.largest_difference([1e-9, None], [1e-9, 1e-9])
    with pytest.raises(MeasureError):
        bench.largest_difference([1e-9], [1e-9, 1e-9])


def test_by_step_undoes_the_run_order():
    assert bench.by_step(list(RUN_ORDER)) == list(range(9))


# STIMULI AND NETLISTS

def test_pulse_source_points():
    text = runs.pulse_source([5e-3, 0.5], first=1e-6, spacing=200e-9)
    numbers = [float(word) for word in text.replace("(", " ").replace(")", " ").replace("+ ", " ").split()[4:]]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[:4] == [(0.0, 0.6), (1e-6, 0.6), (pytest.approx(1.005e-6), pytest.approx(0.595)),
                          (pytest.approx(1.02e-6), 0.6)]
    assert points[5] == (pytest.approx(1.205e-6), pytest.approx(0.1))
    with pytest.raises(MeasureError):
        runs.pulse_source([5e-3, -1e-3])


def test_held_channel_drops_the_logic():
    text = (ROOT / "spice" / "cfd_channel.spice").read_text()
    held = bench.held_channel(text)
    assert "xlogic" not in held.lower()
    assert ".subckt cfd_channel_held IN VBL OUT TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VDDA VSSA VDDD VSSD SGND" in held
    assert held.count("\n") == text.rstrip("\n").count("\n")


@pytest.mark.parametrize("change", [("xlogic", "* no logic"), (".ends cfd_channel", ".ends cfd_channel\n.ends")])
def test_held_channel_garbled_fails(change):
    text = (ROOT / "spice" / "cfd_channel.spice").read_text().replace(*change)
    with pytest.raises(MeasureError):
        bench.held_channel(text)


def test_cell_sources_and_label():
    text = ("* The cells\n* cfd_ladder, extracted by Magic\n.subckt cfd_ladder IN OUT VSS\n.ends\n"
            "* cfd_zcc_pre, extracted by the project\n* cfd_zcc_pre\n.subckt cfd_zcc_pre A B\n.ends\n"
            "* cfd_gain\n.subckt cfd_gain A B\n.ends\n")
    sources = bench.cell_sources(text)
    assert sources == {"cfd_ladder": "layout", "cfd_zcc_pre": "layout", "cfd_gain": "schematic"}
    assert bench.netlist_label(sources) == ("extracted layout of cfd_ladder and cfd_zcc_pre, "
                                            "schematic of the other blocks")
    with pytest.raises(MeasureError):
        bench.netlist_label({})


# STATIC POINTS

def ramps_record(balance32=-1.2e-6, balance40=-0.75e-3, threshold=1.64e-3, release=1.29e-3,
                 balance_wadj=-37.4e-6):
    t = np.arange(0, 4.2e-6, 2e-9)
    shaped = np.interp(t, [0.25e-6, 0.3e-6, 0.6e-6, 0.9e-6, 0.95e-6, 1.0e-6, 1.3e-6, 1.6e-6, 1.65e-6,
                           3.4e-6, 3.45e-6, 3.75e-6, 4.05e-6, 4.1e-6],
                       [0, -3e-4, 3e-4, -3e-4, 0, -1.3e-3, -0.7e-3, -1.3e-3, 0, 0, -3e-4, 3e-4, -3e-4, 0])
    balance = np.where((t > 0.95e-6) & (t < 1.65e-6), balance40, balance32)
    balance = np.where(t > 3.4e-6, balance_wadj, balance)
    zc = 0.5 * VDD * (1 + np.tanh((shaped - balance) / 20e-6))
    zc[t < 0.27e-6] = VDD
    pin = np.interp(t, [1.7e-6, 2.5e-6, 3.3e-6], [0, 2.8e-3, 0])
    arm = np.zeros_like(t)
    high = False
    for n, value in enumerate(pin):
        high = value > (release if high else threshold)
        arm[n] = VDD if high else 0.0
    data = {"time": t, "frac": 0.6 + shaped, "del": np.full_like(t, 0.6), "zc": zc, "arm": arm,
            "vbl": np.full_like(t, 0.6), "pin": 0.6 - pin, "source": 0.6 - 1.5 * pin}
    for name in fit.STAGE_RECORD:
        data[name] = 10 * shaped
    return data


def test_static_points_known_balances():
    points = fit.static_points(ramps_record(), VDD)
    assert points["code32"] == pytest.approx(-1.2e-6, abs=2e-8)
    assert (points["code32"] - points["code40"]) / 8 == pytest.approx((0.75e-3 - 1.2e-6) / 8, rel=1e-3)
    assert points["threshold"] == pytest.approx(1.64e-3, abs=5e-6)
    assert points["release"] == pytest.approx(1.29e-3, abs=5e-6)
    assert points["threshold_source"] == pytest.approx(1.5 * 1.64e-3, abs=8e-6)
    assert points["wadj"] - points["code32"] == pytest.approx(-36.2e-6, abs=2e-8)
    assert points["wadj_o1"] - points["o1"] == pytest.approx(10 * (-36.2e-6), abs=2e-7)


def test_static_points_without_the_wadj_ramp_fail():
    data = ramps_record()
    data["zc"][data["time"] > 3.4e-6] = 0.0
    with pytest.raises(MeasureError, match="wadj"):
        fit.static_points(data, VDD)


def test_static_points_swapped_arming_fails():
    data = ramps_record(threshold=1.29e-3, release=1.64e-3)
    with pytest.raises(MeasureError):
        fit.static_points(data, VDD)


def test_static_points_chattering_zc_fails():
    data = ramps_record()
    data["zc"][200] = 0.0 if data["zc"][200] > 1 else VDD
    with pytest.raises(MeasureError):
        fit.static_points(data, VDD)


# DELAY AND LATCH

def delay_record(p):
    t = np.arange(0, 160e-9, STEP)
    a = logic(t, [20e-9, 80e-9, 128e-9], [60e-9, 124e-9], start=0.0)
    node, y = fit.simulate_delay(t, a, VDD, p)
    return t, a, node, y


def test_fit_delay_recovers_known_constants():
    known = {"tau_delay": 7.6e-9, "tau_recharge": 0.2e-9, "threshold": 0.45, "tau_out": 0.6e-9}
    t, a, node, y = delay_record(known)
    fitted, errors = fit.fit_delay(t, a, node, y, VDD)
    assert fitted["tau_delay"] == pytest.approx(7.6e-9, rel=1e-3)
    assert fitted["threshold"] == pytest.approx(0.45, rel=1e-2)
    assert np.max(np.abs(errors)) < 1e-12
    rise = crossings(t, y, VDD / 2, "rise")[0] - 20e-9
    assert rise == pytest.approx(7.6e-9 * math.log(1 / 0.45) + 0.6e-9 * math.log(2), abs=0.1e-9)


def test_fit_delay_without_edges_fails():
    known = {"tau_delay": 7.6e-9, "tau_recharge": 0.2e-9, "threshold": 0.45, "tau_out": 0.6e-9}
    t, a, node, y = delay_record(known)
    with pytest.raises(MeasureError):
        fit.fit_delay(t, a, node, np.zeros_like(y), VDD)


def test_fit_latch_recovers_known_constants():
    t = np.arange(0, 120e-9, STEP)
    test = logic(t, [2e-9], [10e-9])
    arm = logic(t, [20e-9], [60e-9])
    zc = logic(t, [30e-9], [70e-9])
    zcd = logic(t, [36e-9], [71e-9])
    known = {"tau_armd": 0.45e-9, "tau_arm_hold": 4.3e-9, "tau_recharge": 0.1e-9, "tau_set": 0.5e-9,
             "tau_reset": 0.7e-9, "tau_out": 0.1e-9, "tau_hold": 100e-9}
    armd, out = fit.simulate_latch(t, arm, zc, zcd, test, VDD, known)
    assert crossings(t, out, VDD / 2, "rise")[0] > 36e-9
    fitted, errors = fit.fit_latch(t, arm, zc, zcd, test, armd, out, VDD)
    for key in ("tau_armd", "tau_arm_hold", "tau_set", "tau_reset", "tau_out"):
        assert fitted[key] == pytest.approx(known[key], rel=1e-2)


def test_latch_model_sets_on_a_zcd_within_the_arming_hold():
    # ARM falls at 40 ns and ZCD rises 1.5 ns later, inside the hold of about 0.69 tau_arm_hold:
    # OUT still rises, and falls once the hold has run out, not with ARM
    t = np.arange(0, 120e-9, STEP)
    test = logic(t, [2e-9], [10e-9])
    arm = logic(t, [20e-9], [40e-9])
    zc = logic(t, [30e-9], [70e-9])
    zcd = logic(t, [41.5e-9], [71e-9])
    p = {"tau_armd": 0.45e-9, "tau_arm_hold": 4.3e-9, "tau_recharge": 0.1e-9, "tau_set": 0.5e-9,
         "tau_reset": 0.7e-9, "tau_out": 0.1e-9, "tau_hold": 100e-9}
    armd, out = fit.simulate_latch(t, arm, zc, zcd, test, VDD, p)
    rises = crossings(t, out, VDD / 2, "rise")
    falls = crossings(t, out, VDD / 2, "fall")
    assert rises.size == 1 and rises[0] > 41.5e-9
    assert falls.size == 1 and falls[0] > 42e-9
    # with no hold the same ZCD finds the latch cleared
    _, out = fit.simulate_latch(t, arm, zc, zcd, test, VDD, dict(p, tau_arm_hold=1e-12))
    assert crossings(t, out, VDD / 2, "rise").size == 0


# CARDS AND RECORDS

def test_model_cards_and_missing_card():
    parameters = {card: {"a": 1.0} for card in runs.CARDS}
    cards = runs.model_cards(parameters)
    assert ".model cfd_zcc_fit cfd_zcc_model" in cards
    assert cards.count("+ a=1\n") == len(runs.CARDS)
    del parameters["cfd_latch_fit"]
    with pytest.raises(MeasureError):
        runs.model_cards(parameters)
    parameters["cfd_latch_fit"] = {"a": math.nan}
    with pytest.raises(MeasureError):
        runs.model_cards(parameters)


def test_read_fit(tmp_path):
    parameters = {card: {"a": 2.0} for card in runs.CARDS}
    (tmp_path / "model_parameters.json").write_text(json.dumps({"corner": "tt", "vdd": 1.8,
                                                               "parameters": parameters}))
    corner, vdd, cards = records.read_fit(tmp_path)
    assert (corner, vdd) == ("tt", 1.8)
    (tmp_path / "model_parameters.json").write_text("{not json")
    with pytest.raises(MeasureError):
        records.read_fit(tmp_path)
    with pytest.raises(MeasureError):
        records.read_fit(tmp_path / "absent")


def test_noise_sigma():
    assert records.noise_sigma("code = 32\nsigma_uv = 4.670000e+01\n") == pytest.approx(46.7e-6)
    for text in ("", "sigma_uv = 4.6e+01\nsigma_uv = 4.7e+01\n", "sigma_uv = nan\n", "sigma_uv = -3\n",
                 "sigma_uv = fifty\n"):
        with pytest.raises(MeasureError):
            records.noise_sigma(text)


def test_read_csv(tmp_path):
    path = tmp_path / "walk.csv"
    records.write_csv(path, [{"amplitude_mv": 5.0, "slope_mv_ns": 0.25}, {"amplitude_mv": 500.0, "slope_mv_ns": 25.0}],
                    "generated by a test")
    table = records.read_csv(path, ["amplitude_mv", "slope_mv_ns"])
    assert table["slope_mv_ns"] == pytest.approx([0.25, 25.0])
    with pytest.raises(MeasureError):
        records.read_csv(path, ["jitter_ps"])
    path.write_text(path.read_text().replace("25", "nan"))
    with pytest.raises(MeasureError):
        records.read_csv(path, ["slope_mv_ns"])


def test_jitter_is_sigma_over_the_model_slope(tmp_path, capsys):
    walk = tmp_path / "walk.csv"
    records.write_csv(walk, [{"amplitude_mv": 5.0, "slope_mv_ns": 0.25}, {"amplitude_mv": 500.0, "slope_mv_ns": 25.0}],
                    "generated by a test")
    noise = tmp_path / "jitter.log"
    noise.write_text("sigma_uv = 50\n")
    out = tmp_path / "jitter.csv"
    assert main(["jitter", "--walk", str(walk), "--noise", str(noise), "--csv", str(out)]) == 0
    table = records.read_csv(out, ["amplitude_mv", "jitter_ps"])
    assert table["jitter_ps"] == pytest.approx([200.0, 2.0])
    assert "jitter_smallest_ps = 200" in capsys.readouterr().out
    noise.write_text("no figures\n")
    with pytest.raises(MeasureError):
        main(["jitter", "--walk", str(walk), "--noise", str(noise), "--csv", str(out)])


def test_jitter_reads_the_post_log_beside_the_run_log(tmp_path):
    walk = tmp_path / "walk.csv"
    records.write_csv(walk, [{"amplitude_mv": 5.0, "slope_mv_ns": 0.25}], "generated by a test")
    (tmp_path / "run.log").write_text("code = 32\n")
    (tmp_path / "post.log").write_text("sigma_uv = 50\n")
    out = tmp_path / "jitter.csv"
    assert main(["jitter", "--walk", str(walk), "--noise", str(tmp_path / "run.log"), "--csv", str(out)]) == 0
    assert records.read_csv(out, ["jitter_ps"])["jitter_ps"] == pytest.approx([200.0])

    # A figure printed by both the deck and the post command is one too many
    (tmp_path / "run.log").write_text("sigma_uv = 50\n")
    with pytest.raises(MeasureError, match="2 sigma_uv"):
        main(["jitter", "--walk", str(walk), "--noise", str(tmp_path / "run.log"), "--csv", str(out)])


# SUPPLY KICKS AND GLITCHES

def burst(t, at, amplitude, period=0.45e-9, cycles=3):
    phase = (t - at) / period
    return np.where((phase >= 0) & (phase <= cycles), amplitude * np.sin(2 * np.pi * phase), 0.0)


def test_zero_rise_passes_over_kicks_larger_than_the_lobe():
    t = np.arange(0, 60e-9, STEP)
    shaped = np.interp(t, [0, 1e-9, 3e-9, 5e-9, 20e-9], [0, 0, -1e-3, 2e-3, 0])
    shaped = shaped + burst(t, 1.5e-9, 3e-3, cycles=2) + burst(t, 26e-9, -5e-3)
    assert fit.zero_rise(t, shaped, 0.0) == pytest.approx(3e-9 + 2e-9 / 3, abs=1e-13)


def test_pulse_edges_pass_over_glitches():
    t = np.arange(0, 200e-9, STEP)
    y = logic(t, [7e-9, 107e-9], [2e-9, 101e-9], start=VDD)
    y = y - VDD * ((t > 1.2e-9) & (t < 1.4e-9)) + VDD * ((t > 4e-9) & (t < 4.2e-9))
    edges = fit.pulse_edges(t, y, VDD / 2, [0.5e-9, 100e-9])
    assert edges[:, 0] == pytest.approx([2e-9, 101e-9], abs=STEP)
    assert edges[:, 1] == pytest.approx([7e-9, 107e-9], abs=STEP)


def test_arm_edges_pass_over_glitches():
    t = np.arange(0, 200e-9, STEP)
    arm = logic(t, [5e-9, 106e-9], [30e-9, 131e-9])
    arm = arm + VDD * ((t > 2e-9) & (t < 2.2e-9)) - VDD * ((t > 10e-9) & (t < 10.2e-9))
    edges = fit.arm_edges(t, arm, VDD / 2, [1e-9, 101e-9])
    assert edges[:, 0] == pytest.approx([5e-9, 106e-9], abs=STEP)
    assert edges[:, 1] == pytest.approx([30e-9, 131e-9], abs=STEP)


def test_static_points_pass_over_kicks_at_the_edges():
    # ZC's switching kicks FRAC - DEL by 50 uV from 1.5 ns before each of its edges
    data = ramps_record()
    t = data["time"]
    edges = [when for edge in ("rise", "fall") for when in crossings(t, data["zc"], VDD / 2, edge)]
    for when in edges:
        data["frac"] = data["frac"] + burst(t, when - 1.5e-9, 50e-6, period=4e-9, cycles=1)
    points = fit.static_points(data, VDD)
    assert points["code32"] == pytest.approx(-1.2e-6, abs=2e-8)
    assert points["wadj"] - points["code32"] == pytest.approx(-36.2e-6, abs=2e-8)


def channel_record(kicks=True):
    """A channel run of one 5 mV pulse at FIRST with ideal edges, kicked where the blocks switch."""
    t = np.arange(0, runs.FIRST + 9 * runs.SPACING, STEP)
    start = runs.FIRST
    pulse = np.interp(t - start, [0, 5e-9, 20e-9], [0, -5e-3, 0], left=0, right=0)
    delayed = np.interp(t - start - 2.4e-9, [0, 5e-9, 20e-9], [0, -5e-3, 0], left=0, right=0)
    frac = 0.6 + 0.25 * pulse
    data = {"time": t, "frac": frac, "del": 0.6 + delayed, "pin": 0.6 + pulse, "vbl": np.full_like(t, 0.6),
            "zc": logic(t, [start + 6e-9], [start + 2e-9], start=VDD),
            "zcd": logic(t, [start + 15e-9], [start + 3e-9], start=VDD),
            "armd": logic(t, [start + 10e-9], [start + 26e-9]),
            "out": logic(t, [start + 15.5e-9], [start + 26.5e-9])}
    if kicks:
        data["frac"] = frac + burst(t, start + 2e-9, 2e-3, cycles=2) + burst(t, start + 26e-9, -4e-3)
        data["zcd"] = data["zcd"] - VDD * ((t > start + 1e-9) & (t < start + 1.2e-9))
        data["armd"] = data["armd"] + VDD * ((t > start + 2e-9) & (t < start + 2.2e-9))
        data["zc"] = data["zc"] - VDD * ((t > start + 7e-9) & (t < start + 7.2e-9))
    return data


def test_channel_edges_pass_over_kicks_and_glitches():
    clean = runs.channel_edges(channel_record(kicks=False), VDD, count=1)[1][0]
    row = runs.channel_edges(channel_record(), VDD, count=1)[1][0]
    assert clean["crossing"] == pytest.approx(3.2e-9, abs=1e-13)
    assert clean["lead"] == pytest.approx(5e-9, abs=STEP)
    for key in ("out", "zc", "crossing", "lead"):
        assert row[key] == pytest.approx(clean[key], abs=1e-13)


def test_trial_edge_counts_a_missing_rise_as_late():
    t = np.arange(0, 100e-9, STEP)
    rising = np.where(t > 30e-9, 1.0, -1.0)

    def last_edge(tt, y, start):
        when = fit.rise_after(tt, y, 0.0, start, start + 60e-9)
        if when is None:
            raise MeasureError("no rise")
        return when

    assert fit.trial_edge(last_edge, t, rising, 10e-9) == pytest.approx(30e-9, abs=2 * STEP)
    assert fit.trial_edge(last_edge, t, -np.ones_like(t), 10e-9) == pytest.approx(10e-9 + 1e-6)


# BOUNDS

def test_bounds_are_factors_of_their_reference():
    from cfdmeas.model import bounds
    low, high = bounds.interval("stage_tau", 0.4e-9)
    assert (low, high) == (pytest.approx(0.2e-9), pytest.approx(0.8e-9))
    assert bounds.interval("stage_feed", 0.4e-9)[0] == 0.0
    with pytest.raises(MeasureError):
        bounds.interval("stage_tau", float("nan"))
    for rule in bounds.RULES.values():
        assert rule.low < rule.high and rule.reason


def test_a_parameter_on_its_bound_is_named():
    from cfdmeas.model import bounds
    assert bounds.ended_on("tau", 0.2e-9, 0.2e-9, 0.8e-9) == "lower"
    assert bounds.ended_on("tau", 0.7999999e-9, 0.2e-9, 0.8e-9) == "upper"
    assert bounds.ended_on("tau", 0.4e-9, 0.2e-9, 0.8e-9) is None
    # a load that sits at a hundredth of its span above the lower bound is off it on a log scale
    assert bounds.ended_on("c", 3e-15, 1e-16, 2e-11) is None
    assert bounds.ended_on("feed", 0.0, 0.0, 0.4e-9) == "lower"
    ledger = bounds.Ledger()
    ledger.add("zcc_g1_feed", 0.0, 0.0, 0.4e-9, "stage_feed")
    ledger.add("zcc_g1_tau", 0.4e-9, 0.2e-9, 0.8e-9, "stage_tau")
    assert [entry[:2] for entry in ledger.on_bound()] == [("zcc_g1_feed", "lower")]


def test_fit_stage_holds_a_given_gain_and_keeps_the_feed_a_delay():
    from cfdmeas.model import bounds
    t = np.arange(0, 400e-9, STEP)
    u = sum(0.3 * size * np.interp(t - start, [0, 5e-9, 20e-9], [0, 1, 0], left=0, right=0)
            for start, size in ((10e-9, 0.02), (110e-9, 0.5), (210e-9, 2.0)))
    # a stage that leads its drive, which a feed-through cannot be
    y = fit.stage(u, 3.4, 0.27, 0.45e-9, -0.1e-9)
    ledger = bounds.Ledger()
    fitted = fit.fit_stage(u, y, t, [(s, s + 60e-9) for s in (10e-9, 110e-9, 210e-9)], (3.4, 0.3, 0.45e-9),
                           gain=3.4, ledger=ledger, name="g")
    assert fitted["gain"] == 3.4
    assert fitted["feed"] >= 0.0
    assert ("g_feed", "lower") in [entry[:2] for entry in ledger.on_bound()]
    assert "g_gain" not in ledger.entries


def ramp_record(gains, vdd=VDD):
    t = np.arange(0, 4.1e-6, 1e-9)
    x = np.interp(t, [3.45e-6, 4.05e-6], [-1e-3, 1e-3])
    data = {"time": t, "frac": 0.6 + x / 2, "del": 0.6 - x / 2}
    level = x
    for i, gain in enumerate(gains, start=1):
        level = gain * level
        data[f"o{i}"] = level
    data["zc"] = np.where(x > 0, vdd, 0.0)
    return data


def test_ramp_gains_are_the_slope_ratios_at_the_switching_point():
    gains = [4.7, 3.5, 3.46, 3.46, 3.46, 3.4]
    assert fit.ramp_gains(ramp_record(gains), VDD, "zcc") == pytest.approx(gains, rel=1e-6)


def test_ramp_gains_of_a_dead_stage_fail():
    with pytest.raises(MeasureError, match="gain of 1 or less"):
        fit.ramp_gains(ramp_record([4.7, 3.5, 0.5, 3.46, 3.46, 3.4]), VDD, "zcc")
