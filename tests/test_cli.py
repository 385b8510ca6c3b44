import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from synthetic import BASELINE, END, FIRST, VDD, logic, out_edges, pulse

from cfdmeas import channel, ramp, settle, supply
from cfdmeas.channel import RUN_ORDER, SPACING, amplitude_mv, pulse_starts

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
DELAYS = 10e-9 + np.array([120, -30, 10, -20, 0, 20, -40, 30, -90]) * 1e-12


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<20}" for name in names)
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def channel_file(folder, edges, spacing=SPACING):
    # The 5 mV pulse comes first, and the other windows are timed apart from it
    starts = pulse_starts(FIRST, spacing)
    shift = np.array([2.4e-9] + [1.5e-9] * 8)
    waves = {
        "out": logic(edges),
        "zcd": logic([starts[0] + 6e-9] + [start + 7e-9 for start in starts[1:]]),
        "armd": logic([starts[0] + 4.5e-9] + [start + 3e-9 for start in starts[1:]]),
        # the latch's held arming rises before ARM_D and falls after it
        "arms": logic([starts[0] + 4e-9] + [start + 2.5e-9 for start in starts[1:]], width=25e-9),
    }
    # Merge the breakpoints on a 1 fs grid, so that no two times print alike
    t = np.concatenate([np.arange(0.0, END + 50e-12, 100e-12)] + [wave[0] for wave in waves.values()])
    t = np.unique(np.round(t * 1e15)) * 1e-15
    columns = {"time": t}
    for name, (times, values) in waves.items():
        columns[name] = np.interp(t, times, values)
    columns["zc"] = columns["zcd"]
    amplitudes = [amplitude_mv(k) * 1e-3 for k in RUN_ORDER]
    columns["frac"] = 0.6 + sum(0.25 * pulse(t, start, size) for start, size in zip(starts, amplitudes))
    columns["del"] = 0.6 + sum(pulse(t, start + delay, size) for start, delay, size in zip(starts, shift, amplitudes))
    columns["pin"] = sum(0.62 * pulse(t, start, size) for start, size in zip(starts, amplitudes))
    write(folder / "channel.dat", columns)


ARGS = ["--first", str(FIRST), "--baseline", f"{BASELINE[0]},{BASELINE[1]}"]


def test_channel_figures(bench, capsys):
    channel_file(bench, out_edges(DELAYS))
    assert channel.main(ARGS) == 0
    found = figures(capsys.readouterr().out)
    assert found["pulse_errors"] == 0
    assert found["walk_ps"] == pytest.approx(120.0, abs=1e-3)
    for k in range(9):
        assert found[f"delay_k{k}_ns"] == pytest.approx(DELAYS[k] * 1e9, abs=1e-5)
    assert found["crossing_ns"] == pytest.approx(3.2, abs=1e-5)
    assert found["arm_lead_ns"] == pytest.approx(1.5, abs=1e-5)
    assert found["pin_fraction"] == pytest.approx(0.62, abs=1e-6)
    assert found["lobe_ns"] == pytest.approx(6.0, abs=1e-5)
    assert found["lobe_mv"] == pytest.approx(0.6, abs=1e-6)
    # ZCD at 6 ns, ARM_D falling at 24.55 ns before ARMS does
    assert found["armd_hold_ns"] == pytest.approx(18.55, abs=1e-5)


def test_channel_figures_at_a_shorter_spacing(bench, capsys):
    channel_file(bench, out_edges(DELAYS, spacing=100e-9), spacing=100e-9)
    assert channel.main(ARGS + ["--spacing", "100e-9"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["pulse_errors"] == 0
    assert found["walk_ps"] == pytest.approx(120.0, abs=1e-3)
    assert found["delay_k8_ns"] == pytest.approx(DELAYS[8] * 1e9, abs=1e-5)
    assert found["arm_lead_ns"] == pytest.approx(1.5, abs=1e-5)


def test_channel_read_at_the_wrong_spacing_counts_errors(bench, capsys):
    # Pulses 100 ns apart read in 200 ns windows: the first windows hold two edges each
    channel_file(bench, out_edges(DELAYS, spacing=100e-9), spacing=100e-9)
    assert channel.main(ARGS) == 0
    assert figures(capsys.readouterr().out)["pulse_errors"] > 0


def test_channel_double_pulse_has_no_walk(bench, capsys):
    edges = out_edges(DELAYS)
    edges.append(edges[0] + 50e-9)
    channel_file(bench, edges)
    assert channel.main(ARGS) == 0
    output = capsys.readouterr().out
    assert figures(output)["pulse_errors"] == 1
    assert "walk_ps" not in figures(output)
    assert "# walk_ps: no value (2 OUT rises after the 5 mV pulse)" in output.splitlines()


def test_ramp_figures(bench, capsys):
    t = np.arange(0.0, 4e-6, 1e-9)
    vdiff = np.minimum(5e3 * t, 20e-3 - 5e3 * t)
    level = np.where(t < 2e-6, 2.5e-3, 2.0e-3)
    arm = VDD * np.clip((vdiff - level) / 0.1e-3 + 0.5, 0.0, 1.0)
    write(bench / "ramp.dat", {"time": t, "vdiff": vdiff, "arm": arm})
    assert ramp.main(["--input", "vdiff", "--output", "arm", "--scale", "1000",
                      "--rise", "threshold_mv", "--fall", "release_mv"]) == 0
    found = figures(capsys.readouterr().out)
    assert found == pytest.approx({"threshold_mv": 2.5, "release_mv": 2.0}, abs=1e-5)


def test_settle_figure(bench, capsys):
    t = np.arange(0.0, 20e-6, 1e-9)
    iref = np.interp(t, [0.0, 2e-6, 3e-6], [0.0, 0.0, 20e-6])
    write(bench / "settle.dat", {"time": t, "iref": iref})
    assert settle.main(["--column", "iref", "--start", "2e-6", "--target", "20e-6", "--name", "settle_us"]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx({"settle_us": 0.98}, abs=1e-6)


def test_settle_without_value(bench, capsys):
    t = np.arange(0.0, 20e-6, 1e-9)
    write(bench / "settle.dat", {"time": t, "iref": np.full_like(t, 10e-6)})
    assert settle.main(["--column", "iref", "--start", "2e-6", "--target", "20e-6", "--name", "settle_us"]) == 0
    output = capsys.readouterr().out
    assert output.startswith("# settle_us: no value (")
    assert figures(output) == {}


@pytest.mark.parametrize("stuck, expected", [(False, {"settle_tail_us": 0.98}), (True, {})])
def test_settle_against_a_forced_copy(bench, capsys, stuck, expected):
    t = np.arange(0.0, 20e-6, 1e-9)
    unit = np.zeros_like(t) if stuck else np.interp(t, [0.0, 2e-6, 3e-6], [0.0, 0.0, 20e-6])
    write(bench / "settle.dat", {"time": t, "ramp_end": np.full_like(t, 2e-6), "unit": unit,
                                 "forced": np.full_like(t, 20e-6)})
    assert settle.main(["--column", "unit", "--start-column", "ramp_end", "--reference", "forced",
                        "--name", "settle_tail_us"]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("bias, tail, expected", [(20e-6, 10e-6, {"idd_ma": 3.375}), (15e-6, 10e-6, {}),
                                                  (20e-6, 0.0, {}), (20e-6, 13e-6, {})])
def test_supply_figure_and_bias_gate(bench, capsys, bias, tail, expected):
    t = np.arange(0.0, 3e-6, 1e-9)
    write(bench / "supply.dat", {"time": t, "idd": 3e-3 + 250.0 * t, "iref": np.full_like(t, bias),
                                 "itail": np.full_like(t, tail)})
    assert supply.main(["--column", "idd", "--from", "1e-6", "--to", "2e-6", "--name", "idd_ma", "--scale", "1000",
                        "--bias", "iref=20e-6", "--bias", "itail=10e-6"]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("pair", ["iref", "iref=0", "=20e-6", "iref=nan"])
def test_supply_bias_pair_must_be_whole(bench, pair):
    with pytest.raises(SystemExit):
        supply.main(["--column", "idd", "--from", "1e-6", "--to", "2e-6", "--name", "idd_ma", "--bias", pair])


def run_module(module, args, folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", module] + args, cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_module_fails_on_missing_file(tmp_path):
    result = run_module("cfdmeas.channel", ARGS, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"cfdmeas.channel: {tmp_path / 'channel.dat'}: no such file"]


def test_module_fails_on_missing_column(tmp_path):
    t = np.arange(0.0, 1e-6, 1e-9)
    write(tmp_path / "supply.dat", {"time": t, "ivdd": t})
    result = run_module("cfdmeas.supply", ["--column", "idd", "--from", "0", "--to", "1e-7", "--name", "idd_ma"], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip().endswith("no column idd")
    assert len(result.stderr.splitlines()) == 1


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(channel.MeasureError, match="SIGNOFF_DIR is not set"):
        channel.main(ARGS)
