import re
import shutil
import subprocess
from bisect import bisect_left
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARIES = {
    ROOT / "build" / "cosim" / "cfd_trim_top.so":
        ["rtl/cfd_trim_top.v", "rtl/cfd_trim.sv", "build/cosim/kit_cells.v", "spice/cosim_export.h"],
    ROOT / "build" / "cosim" / "cfd_tester_top.so":
        ["bench/cfd_tester_top.v", "bench/cfd_tester.sv", "spice/cosim_export.h"],
}
SUBCIRCUITS = ["spice/cfd_logic.spice", "bench/cfd_tester.spice"]

VDD = 1.8
PERIOD = 100e-9
FIRST_EDGE = 300.5e-9        # first CLK rising edge after TEST rises, at its mid-swing
SAMPLE_DELAY = 30e-9         # after each rising edge, before the falling one
LAST_CYCLE = 39              # TEST falls at 4150 ns, inside cycle 39
AFTER_TEST = [4250e-9, 4290e-9]
SAMPLES = {5: 1, 4: 1, 3: 3, 2: 3, 1: 5, 0: 5}
START_CYCLE = 31
NO_FLIP = (5e-6, 5.1e-6)     # a flip window after the run

COLUMNS = ["clk", "test", "code5", "code4", "code3", "code2", "code1", "code0",
           "rnd", "wadj", "sdo", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]

# Any of these in the log voids a run: d_cosim reports a missing library or a
# desynchronised co-simulation as a message and still exits 0.
LOG_FAULTS = re.compile(r"error|warning|message:|failed|cannot|behind|abort|too small", re.I)

# name, balance code (where the comparator balance crosses zero without RND),
# chain delay, known answer
SEARCH_CASES = [
    ("just_below_half", 20.4, 1e-9, 20),
    ("just_above_half", 20.6, 1e-9, 21),
    ("msb_below_half", 31.4, 1e-9, 31),
    ("msb_above_half", 31.6, 1e-9, 32),
    ("below_range", -3.0, 1e-9, 0),
    ("above_range", 66.0, 1e-9, 63),
    ("chain_longer_than_a_period", 20.6, 110e-9, 21),
]

# name, balance code, cycles whose ZC sample is inverted, known answer. Bit 0 samples
# ZC at the edges that start cycles 26 to 30, bit 1 at 19 to 23, bit 2 at 14 to 16 and
# bit 4 at 6.
FLIP_CASES = [
    ("bit0_first_sample", 20.6, [26], 21),
    ("bit0_last_sample", 20.6, [30], 21),
    ("bit0_two_samples", 20.6, [26, 30], 21),
    ("bit0_three_samples", 20.6, [26, 27, 28], 20),
    ("bit0_three_samples_other_way", 20.4, [28, 29, 30], 21),
    ("bit1_three_samples", 20.6, [21, 22, 23], 22),
    ("bit2_one_sample", 20.6, [15], 21),
    ("bit2_two_samples", 20.6, [14, 16], 19),
    ("bit4_only_sample", 20.6, [6], 15),
]


# HELPERS

def require_tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for library, sources in LIBRARIES.items():
        shown = library.relative_to(ROOT)
        if not library.is_file():
            pytest.fail(f"{shown} is missing: run make cosim")
        for source in sources:
            if (ROOT / source).stat().st_mtime > library.stat().st_mtime:
                pytest.fail(f"{shown} is older than {source}: run make cosim")


def prepare(folder, deck, parameters):
    for name in SUBCIRCUITS:
        text = (ROOT / name).read_text()
        (folder / Path(name).name).write_text(re.sub(r"\$ROOT\b", str(ROOT), text))
    lines = [f".param {key}={value}" for key, value in parameters.items()]
    (folder / "case.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / deck, folder / deck)


def run_deck(folder, deck):
    result = subprocess.run(["ngspice", "-n", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, log in {folder}"
    faults = [line for line in log.splitlines() if LOG_FAULTS.search(line)]
    assert not faults, f"ngspice reported: {faults[:5]} (log in {folder})"
    return read_waves(folder / "waves.txt")


def read_waves(path):
    assert path.is_file(), f"{path} was not written"
    lines = path.read_text().splitlines()
    assert len(lines) > 2, f"{path} holds no data"
    header = lines[0].split()
    expected = ["time"] + [f"v({name})" for name in COLUMNS]
    assert header == expected, f"{path}: header {header}"
    times, values = [], {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        assert len(fields) == len(header), f"{path}:{number}: {len(fields)} fields"
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            pytest.fail(f"{path}:{number}: unparsed line {line!r}")
        assert all(abs(value) < 1e3 for value in numbers), f"{path}:{number}: {line!r}"
        assert not times or numbers[0] > times[-1], f"{path}:{number}: time does not increase"
        times.append(numbers[0])
        for name, value in zip(COLUMNS, numbers[1:]):
            values[name].append(value)
    return times, values


def level(waves, name, time):
    times, values = waves
    assert times[0] <= time <= times[-1], f"{time:.4g} s is outside the run"
    index = bisect_left(times, time)
    voltage = values[name][index]
    if voltage < 0.1 * VDD:
        return 0
    if voltage > 0.9 * VDD:
        return 1
    pytest.fail(f"{name} is {voltage:.3f} V at {time * 1e9:.1f} ns, not a logic level")


def word(waves, prefix, time):
    return sum(level(waves, f"{prefix}{bit}", time) << bit for bit in range(6))


def sample_time(cycle):
    return FIRST_EDGE + (cycle - 1) * PERIOD + SAMPLE_DELAY


# REFERENCE SEARCH

def comparator_high(offset_units, code, rnd):
    return offset_units + 2 * code - 64 - rnd > 0


def expected_cycles(offset_units, flipped=()):
    """CODE, RND and SDO in every cycle after TEST rises, and the cycle of the start bit.
    Cycles 1 and 2 pass TEST through the synchroniser, with the MSB trial already set."""
    rows = {}
    code, cycle = 0, 1
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        for _ in range(SAMPLES[bit] + 2):
            rows[cycle] = (trial, 1, 0)
            cycle += 1
        samples = range(cycle - SAMPLES[bit], cycle)
        highs = sum(comparator_high(offset_units, trial, 1) != (sample in flipped) for sample in samples)
        if 2 * highs < SAMPLES[bit]:
            code = trial
    start = cycle
    rows[cycle] = (code, 0, 1)
    for bit in range(5, -1, -1):
        cycle += 1
        rows[cycle] = (code, 0, code >> bit & 1)
    for cycle in range(cycle + 1, LAST_CYCLE + 1):
        rows[cycle] = (code, 0, 0)
    return rows, code, start


def flip_windows(cycles):
    """ZC inverted around the CLK edges that start each of the cycles, in at most two
    windows of consecutive cycles."""
    runs = []
    for cycle in sorted(cycles):
        if runs and cycle == runs[-1][1] + 1:
            runs[-1][1] = cycle
        else:
            runs.append([cycle, cycle])
    assert len(runs) <= 2, f"cycles {cycles} need more than two flip windows"
    windows = [(FIRST_EDGE + (first - 1) * PERIOD - 0.2 * PERIOD,
                FIRST_EDGE + (last - 1) * PERIOD + 0.1 * PERIOD) for first, last in runs]
    windows += [NO_FLIP, (NO_FLIP[1] + PERIOD, NO_FLIP[1] + 2 * PERIOD)]
    return {"flip1_start": windows[0][0], "flip1_end": windows[0][1],
            "flip2_start": windows[1][0], "flip2_end": windows[1][1]}


# TESTS

def check_search(folder, balance, delay, flipped, answer):
    offset_units = 64 - 2 * balance
    rows, reference, start = expected_cycles(offset_units, flipped)
    assert reference == answer, f"reference search gives {reference}"

    parameters = {"vdd": VDD, "offset_units": f"{offset_units:.6g}", "chain_delay": f"{delay:.6g}"}
    parameters.update({key: f"{value:.6g}" for key, value in flip_windows(flipped).items()})
    prepare(folder, "trim_search.sp", parameters)
    waves = run_deck(folder, "trim_search.sp")

    # TEST LOW BEFORE THE SEARCH
    before = 230e-9
    assert word(waves, "trim", before) == 32
    assert word(waves, "code", before) == 32
    assert level(waves, "rnd", before) == 0 and level(waves, "sdo", before) == 0
    assert level(waves, "wadj", before) == 1

    # MSB TRIAL AS SOON AS TEST RISES
    assert level(waves, "test", 270e-9) == 1
    assert word(waves, "code", 270e-9) == 32 and level(waves, "rnd", 270e-9) == 1

    # EVERY CYCLE OF THE SEQUENCE
    seen = {}
    for cycle in range(1, LAST_CYCLE + 1):
        time = sample_time(cycle)
        seen[cycle] = (word(waves, "code", time), level(waves, "rnd", time), level(waves, "sdo", time))
        assert level(waves, "wadj", time) == 0, f"WADJ is not low in cycle {cycle}"
    mismatches = {cycle: (seen[cycle], rows[cycle]) for cycle in rows if seen[cycle] != rows[cycle]}
    assert not mismatches, f"cycle: (code, rnd, sdo) seen, expected: {mismatches}"

    # SHIFT-OUT
    assert start == START_CYCLE
    assert seen[start][2] == 1, f"no start bit in cycle {start}"
    shifted = 0
    for cycle in range(start + 1, start + 7):
        shifted = shifted << 1 | seen[cycle][2]
    assert shifted == seen[start + 6][0] == answer

    # TEST LOW AFTER THE SEARCH
    for time in AFTER_TEST:
        assert level(waves, "test", time) == 0
        assert word(waves, "trim", time) == answer, "tester did not capture the code"
        assert word(waves, "code", time) == answer
        assert level(waves, "rnd", time) == 0 and level(waves, "sdo", time) == 0
        assert level(waves, "wadj", time) == 1


@pytest.mark.parametrize("name, balance, delay, answer", SEARCH_CASES, ids=[case[0] for case in SEARCH_CASES])
def test_search(tmp_path, name, balance, delay, answer):
    require_tools()
    check_search(tmp_path, balance, delay, (), answer)


@pytest.mark.parametrize("name, balance, flipped, answer", FLIP_CASES, ids=[case[0] for case in FLIP_CASES])
def test_flipped_samples(tmp_path, name, balance, flipped, answer):
    require_tools()
    check_search(tmp_path, balance, 1e-9, flipped, answer)


def test_trim_passthrough(tmp_path):
    require_tools()
    prepare(tmp_path, "trim_passthrough.sp", {"vdd": VDD})
    waves = run_deck(tmp_path, "trim_passthrough.sp")

    # 45 before the first clock edge and while clocked, then 18
    for time, fused in [(100e-9, 45), (280e-9, 45), (550e-9, 45), (700e-9, 18), (990e-9, 18)]:
        assert word(waves, "trim", time) == fused
        assert word(waves, "code", time) == fused, f"CODE differs from TRIM at {time * 1e9:.0f} ns"

    times, _ = waves
    for time in times:
        assert level(waves, "rnd", time) == 0 and level(waves, "sdo", time) == 0, f"at {time:.4g} s"
        # every output of d_cosim starts at 0 and follows its model after the delay of 100 ps
        if time > 1e-9:
            assert level(waves, "wadj", time) == 1, f"at {time:.4g} s"
