import argparse
import functools
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cfdmeas import MeasureError
from cfdmeas.cli import environment, run
from cfdmeas.edges import crossings
from cfdmeas.report import emit
from cfdmeas.table import read_table

VDD = 1.8
LSB = 0.125e-3          # code step at the comparator input at tt, from the model bench's ramps
CODES = 64
MID_CODE = 32
PERIOD = 100e-9
SHIFTED_BITS = 6

# The channel benches read the tester's code 3.85 us after TEST rises and drop TEST 3.9 us
# after it, so every search here is held to the same window.
TEST_ON = 400e-9
READ_AFTER = 3.85e-6
TEST_HIGH = 3.9e-6
TEST_LOW = 0.3e-6

# The noise holds one value over each rising CLK edge and moves halfway between the edges,
# off the clock's own breakpoints. ZC then settles before the falling edge, because a ZC
# transition across a CLK event made d_cosim run ahead of the analog time.
NOISE_SHIFT = 30.37e-9
NOISE_RAMP = 1e-9

HALF_CODE_SIDE = 0.05          # LSB either side of a half code
RESET_TEST = ["rtl/cfd_trim.sv", "bench/cfd_trim_reset_tb.sv"]
SUBCIRCUITS = ["spice/cfd_logic.spice", "bench/cfd_tester.spice"]
DECK = "bench/logic.sp"
COLUMNS = ["clk", "test", "zc"] + [f"code{bit}" for bit in range(6)] + ["rnd", "wadj", "sdo"] + \
          [f"fuse{bit}" for bit in range(6)]

# d_cosim reports a missing library or a desynchronised co-simulation only as a message
LOG_FAULTS = re.compile(r"error|warning|message:|failed|cannot|behind|abort|too small", re.I)
RESET_FIGURE = re.compile(r"(unknowns|reset_failures) = (\d+)")


@dataclass
class Case:
    name: str
    vos: float
    trim: int
    windows: list                         # TEST high from, to
    noise: np.ndarray = None              # one value a clock cycle, V
    problems: list = field(default_factory=list)
    found: int = None
    capture: float = None                 # last bit on SDO


# NEAREST CODE

def residual(vos, code, lsb=LSB):
    return vos + (code - MID_CODE) * lsb


def nearest_code(vos, lsb=LSB):
    if not math.isfinite(vos):
        raise MeasureError("offset is not finite")
    return int(np.argmin([abs(residual(vos, code, lsb)) for code in range(CODES)]))


def offset_for(balance, lsb=LSB):
    """vos of a chip whose balance point lies at the given, possibly fractional, code."""
    return (MID_CODE - balance) * lsb


# CASES

def windows_for(drops=()):
    """TEST windows. Each drop (high, low) ends a search that long after TEST rose, and
    the next one starts after the low time."""
    windows, start = [], TEST_ON
    for high, low in drops:
        windows.append((start, start + high))
        start += high + low
    windows.append((start, start + TEST_HIGH))
    return windows


def noiseless_cases():
    cases = []
    for code in range(CODES):
        cases.append(Case(f"code_{code}", offset_for(code), (code + 23) % CODES, windows_for()))
    for code in range(CODES - 1):
        for side, sign in (("below", -1), ("above", 1)):
            balance = code + 0.5 + sign * HALF_CODE_SIDE
            cases.append(Case(f"half_{code}_{side}", offset_for(balance), (code + 41) % CODES,
                              windows_for()))
    for balance in (-0.45, -0.55, -3.0, -40.0, 63.45, 63.55, 66.0, 100.0):
        cases.append(Case(f"beyond_{balance:g}", offset_for(balance), 9, windows_for()))

    # TEST dropped in bit 4, in the majority of bit 0, after the start bit, and twice,
    # the second time for less than a period between two edges
    for name, balance, drops in (("restart_bit4", 44.6, [(0.6e-6, TEST_LOW)]),
                                 ("restart_bit0", 20.4, [(2.77e-6, TEST_LOW)]),
                                 ("restart_shift", 11.55, [(3.33e-6, TEST_LOW)]),
                                 ("restart_twice", 52.45, [(1.2e-6, TEST_LOW), (0.31e-6, 30e-9)])):
        cases.append(Case(name, offset_for(balance), 58, windows_for(drops)))
    return cases


def noisy_cases(chips, seed, sigma):
    rng = np.random.default_rng(seed)
    balances = rng.uniform(0.0, CODES - 1, chips)
    cycles = int(math.ceil(windows_for()[-1][1] / PERIOD)) + 2
    cases = []
    for index, balance in enumerate(balances):
        noise = rng.normal(0.0, sigma, cycles)
        vos = offset_for(balance)
        cases.append(Case(f"chip_{index}", vos, (nearest_code(vos) + 29) % CODES, windows_for(), noise))
    return cases


# DECK

def noise_source(noise):
    if noise is None:
        return "Vnoise inp noisy 0"
    points = [f"0 {noise[0]:.6e}"]
    for index in range(1, len(noise)):
        when = (index - 1) * PERIOD + NOISE_SHIFT
        points.append(f"{when:.6e} {noise[index - 1]:.6e} {when + NOISE_RAMP:.6e} {noise[index]:.6e}")
    return "Vnoise inp noisy pwl(" + "\n+ ".join(points) + ")"


def mode_source(windows):
    points = ["0 0"]
    for start, end in windows:
        points.append(f"{start:.6e} 0 {start + 1e-9:.6e} {VDD:g} {end:.6e} {VDD:g} {end + 1e-9:.6e} 0")
    return "Vtest stest 0 pwl(" + "\n+ ".join(points) + ")"


def stop_time(case):
    return case.windows[-1][1] + 0.2e-6


@functools.cache
def bench_files(root):
    """The deck and its subcircuits with $ROOT filled in, read once for every case."""
    return {Path(name).name: re.sub(r"\$ROOT\b", str(root), (root / name).read_text())
            for name in SUBCIRCUITS + [DECK]}


def write_case(root, folder, case):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in bench_files(root).items():
        (folder / name).write_text(text)
    lines = [f".param vos={case.vos:.9e} trim_code={case.trim} stop={stop_time(case):.6e}",
             mode_source(case.windows), noise_source(case.noise)]
    (folder / "case.spice").write_text("\n".join(lines) + "\n")


def simulate(root, folder, case):
    write_case(root, folder, case)
    result = subprocess.run(["ngspice", "-n", "-b", Path(DECK).name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{case.name}: ngspice exited with {result.returncode}, log in {folder}")
    faults = [line.strip() for line in log.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise MeasureError(f"{case.name}: ngspice reported {faults[:3]}, log in {folder}")
    waves = read_table(folder / "waves.dat", [f"v({name})" for name in COLUMNS])
    return {name.removeprefix("v(").removesuffix(")"): values for name, values in waves.items()}


# READINGS

def level(waves, name, when):
    """0 or 1, or None for a voltage that is no logic level."""
    if name not in waves:
        raise MeasureError(f"no waveform of {name}")
    t = waves["time"]
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.6g} s is outside the record")
    voltage = float(np.interp(when, t, waves[name]))
    if voltage < 0.1 * VDD:
        return 0
    if voltage > 0.9 * VDD:
        return 1
    return None


def word(waves, prefix, when):
    bits = [level(waves, f"{prefix}{bit}", when) for bit in range(6)]
    if None in bits:
        return None
    return sum(value << bit for bit, value in enumerate(bits))


def shifted_code(waves, start, end):
    """The code that SDO shifts out between start and end, sampled on falling CLK edges as
    the tester samples it (a start bit of 1, then six bits MSB first), and the time of its
    last bit. None if the shift is not complete; an undefined SDO level is an error."""
    edges = crossings(waves["time"], waves["clk"], VDD / 2, "fall")
    edges = edges[(edges > start) & (edges < end)]
    bits = []
    for edge in edges:
        value = level(waves, "sdo", edge)
        if value is None:
            raise MeasureError(f"SDO is no logic level at {edge * 1e9:.1f} ns")
        if bits or value:
            bits.append(value)
        if len(bits) == SHIFTED_BITS + 1:
            code = sum(bit << (SHIFTED_BITS - 1 - index) for index, bit in enumerate(bits[1:]))
            return code, float(edge)
    return None, None


def check_case(waves, case):
    """Problems of one case: the found code on SDO, on the tester's pins and on CODE, and
    the fused path while TEST is low."""
    problems = []
    expected = nearest_code(case.vos)
    lows = [(0.0, case.windows[0][0])] + [(end, start) for (_, end), (start, _) in
                                         zip(case.windows, case.windows[1:])]
    lows.append((case.windows[-1][1], stop_time(case)))
    for start, end in lows:
        for when in (start + 0.4 * (end - start), end - 20e-9):
            if word(waves, "code", when) != case.trim:
                problems.append(f"CODE is not TRIM with TEST low at {when * 1e9:.0f} ns")
            if level(waves, "rnd", when) != 0 or level(waves, "sdo", when) != 0:
                problems.append(f"RND or SDO is not low with TEST low at {when * 1e9:.0f} ns")
            if level(waves, "wadj", when) != 1:
                problems.append(f"WADJ is not high with TEST low at {when * 1e9:.0f} ns")

    # The walk adjustment must stay off over every search and shift-out, so it is read at
    # each falling CLK edge, where the search and the tester sample
    for start, end in case.windows:
        edges = crossings(waves["time"], waves["clk"], VDD / 2, "fall")
        edges = edges[(edges > start + 5e-9) & (edges < end - 5e-9)]
        if edges.size == 0:
            problems.append(f"no CLK edge while TEST is high from {start * 1e9:.0f} ns")
        lit = [edge for edge in edges if level(waves, "wadj", edge) != 0]
        if lit:
            problems.append(f"WADJ is not low with TEST high at {lit[0] * 1e9:.0f} ns")

    for start, end in case.windows[:-1]:
        try:
            aborted, _ = shifted_code(waves, start, end)
        except MeasureError as error:
            problems.append(str(error))
            aborted = None
        if aborted is not None:
            problems.append(f"search ended before TEST dropped at {end * 1e9:.0f} ns")

    start, end = case.windows[-1]
    read = start + READ_AFTER
    try:
        shifted, case.capture = shifted_code(waves, start, end)
    except MeasureError as error:
        problems.append(str(error))
        shifted = None
    if case.capture is not None and case.capture >= read:
        problems.append(f"last bit shifted at {case.capture * 1e9:.0f} ns, after the tester's "
                        f"code is read at {read * 1e9:.0f} ns")
    readings = {"SDO": shifted}
    readings["tester"] = word(waves, "fuse", read)
    readings["CODE"] = word(waves, "code", read)
    if level(waves, "rnd", read) != 0:
        problems.append("RND is not low after the search")
    for name, value in readings.items():
        if value is None:
            problems.append(f"no code on {name} at {read * 1e9:.0f} ns")
    values = set(readings.values())
    if len(values) == 1 and None not in values:
        case.found = values.pop()
    elif None not in values:
        problems.append(f"readings disagree: {readings}")
    if case.noise is None and case.found is not None and case.found != expected:
        problems.append(f"found {case.found}, nearest is {expected}")
    return problems


# NOISE FIGURES

def noise_figures(offsets, codes, within, limit, lsb=LSB):
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes)
    if offsets.size == 0 or offsets.shape != codes.shape:
        raise MeasureError("no chips, or offsets and codes of unequal length")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("offset is not finite")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("code outside 0 to 63")
    residuals = residual(offsets, codes, lsb)
    return {"within_pct": 100.0 * np.mean(np.abs(residuals) <= within),
            "over_limit_pct": 100.0 * np.mean(np.abs(residuals) > limit),
            "residual_sigma_mv": 1e3 * np.std(residuals),
            "residual_max_mv": 1e3 * np.max(np.abs(residuals)),
            "residual_mean_mv": 1e3 * np.mean(residuals)}


# RESET TEST

def reset_figures(text):
    """unknowns and reset_failures from the Icarus log, which must end its run."""
    found = {}
    for line in text.splitlines():
        match = RESET_FIGURE.fullmatch(line.strip())
        if match:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    if set(found) != {"unknowns", "reset_failures"}:
        raise MeasureError(f"reset test printed {sorted(found)}, not unknowns and reset_failures")
    if not any(line.strip() == "reset test done" for line in text.splitlines()):
        raise MeasureError("reset test did not reach its end")
    return found


def reset_test(root, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] +
                              [str(root / name) for name in RESET_TEST],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog exited with {compiled.returncode}, log in {folder}")
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise MeasureError(f"vvp exited with {simulated.returncode}, log in {folder}")
    return reset_figures(simulated.stdout)


# MAIN

def run_cases(root, folder, cases):
    """Failures among the cases; only the waveforms of failed cases are kept (about 1.7 MB a case)."""
    failures = 0
    for case in cases:
        waves = simulate(root, folder / "cases" / case.name, case)
        case.problems = check_case(waves, case)
        if case.problems:
            failures += 1
            print(f"{case.name}: {'; '.join(case.problems)}", file=sys.stderr)
        else:
            (folder / "cases" / case.name / "waves.dat").unlink()
    with open(folder / "cases.csv", "w") as table:
        table.write("case,vos_mv,nearest,found,problems\n")
        for case in cases:
            table.write(f"{case.name},{case.vos * 1e3:.6f},{nearest_code(case.vos)},"
                        f"{'' if case.found is None else case.found},{len(case.problems)}\n")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.logic")
    parser.add_argument("--part", choices=("cases", "chips"), required=True,
                        help="the reset test and the noiseless cases, or the seeded noisy chips")
    parser.add_argument("--chips", type=int, default=400, help="seeded noisy chips")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", type=float, default=50e-6, help="rms input noise, V")
    parser.add_argument("--within", type=float, default=0.094e-3, help="residual budget, V")
    parser.add_argument("--limit", type=float, default=0.15e-3, help="residual limit, V")
    parser.add_argument("--folder", help="work folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.chips < 1:
        parser.error("--chips must be at least 1")

    root = Path.cwd()
    folder = Path(args.folder) if args.folder else Path(environment("SIGNOFF_DIR"))
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on PATH")
    for built in ("build/cosim/cfd_trim_top.so", "build/cosim/cfd_tester_top.so",
                  "build/model/cfd_zcc.osdi"):
        if not (root / built).is_file():
            raise MeasureError(f"{built} is missing: run make cosim model")

    # ICARUS RESET TEST AND NOISELESS CASES
    if args.part == "cases":
        reset = reset_test(root, folder / "reset")
        cases = noiseless_cases()
        failures = reset["reset_failures"] + run_cases(root, folder, cases)
        emit("failures", failures)
        emit("unknowns", reset["unknowns"])
        emit("cases", len(cases))
        captures = [case.capture - case.windows[-1][0] for case in cases if case.capture is not None]
        emit("shift_end_us", max(captures) if captures else None, 1e6, "no search shifted a code")
        return 0

    # SEEDED NOISY CHIPS
    chips = noisy_cases(args.chips, args.seed, args.noise)
    emit("failures", run_cases(root, folder, chips))
    if any(case.found is None for case in chips):
        emit("noise_within_pct", None, reason="a noisy chip gave no code")
    else:
        figures = noise_figures([case.vos for case in chips], [case.found for case in chips],
                                args.within, args.limit)
        emit("noise_chips", len(chips))
        for name, value in figures.items():
            emit(f"noise_{name}", value)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.logic"))
