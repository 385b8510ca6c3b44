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

# SEARCH SCHEDULE
SAMPLES = {5: 1, 4: 1, 3: 3, 2: 3, 1: 5, 0: 5}   # ZC samples a bit
CLK_RISE = 5.5e-9              # mid-swing of the bench's first rising CLK edge
RACE = 2e-9                    # closest approach of a stimulus edge to a rising CLK edge

# CALIBRATION MODE
KEEP_ON = 0.23e-6              # KEEP rise in the cases that keep a code
ARM_WIDTH = 20e-9
ARM_LEAD = 12.3e-9             # ARM rise before the CLK edge whose sample its pulse covers
PULSE = 10e-3                  # pulse at INP with each ARM pulse, beyond any trial's balance
ARM_TEST_HIGH = 7.0e-6         # long enough for a search restarted in bit 0
RATE_TEST_HIGH = 10e-6
RATE_SPACING = 20              # edges between ARM pulses, 2 us

HALF_CODE_SIDE = 0.05          # LSB either side of a half code
# the kit's functional model of the clock gate, which make cosim writes
KIT_CELLS = "build/cosim/kit_cells.v"
RESET_TEST = ["rtl/cfd_trim.sv", KIT_CELLS, "bench/cfd_trim_reset_tb.sv"]
SUBCIRCUITS = ["spice/cfd_logic.spice", "bench/cfd_tester.spice"]
DECK = "bench/logic.sp"
COLUMNS = ["clk", "test", "keep", "arm", "zc"] + [f"code{bit}" for bit in range(6)] + \
          ["rnd", "wadj", "sdo"] + [f"fuse{bit}" for bit in range(6)]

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
    keep: list = field(default_factory=list)       # KEEP steps (time, level), low before the first
    arms: list = field(default_factory=list)       # ARM pulses (rise, pulse at INP in V)
    balances: list = field(default_factory=list)   # vos steps (time, vos after), with TEST low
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


# SEARCH SCHEDULE

def rising_edge(index):
    return CLK_RISE + index * PERIOD


def edge_after(when):
    """Index of the first rising CLK edge after a time."""
    return math.floor((when - CLK_RISE) / PERIOD) + 1


def schedule():
    """The sample edges of each bit and the edge that decides bit 0, counted from the edge
    that releases the search. A bit settles for one edge after its trial is set, takes its
    samples, and is decided on the edge after its last sample."""
    samples, decided = {}, -1
    for bit in range(5, -1, -1):
        samples[bit] = list(range(decided + 2, decided + 2 + SAMPLES[bit]))
        decided += SAMPLES[bit] + 2
    return samples, decided


@dataclass
class Search:
    start: float                  # TEST window
    end: float
    code: int                     # nearest code of the balance in the window
    flags: list = field(default_factory=list)  # (edge, code) setting the valid flag, None clearing it
    capture: float = None         # falling edge that takes the last bit off SDO
    read: float = None            # time at which CODE and the tester hold the code
    restarted: bool = False       # the search that shifts out was restarted by ARM


def vos_at(case, when):
    vos = case.vos
    for step, value in sorted(case.balances):
        if step <= when:
            vos = value
    return vos


def keep_level(case, when):
    level = 0
    for step, value in sorted(case.keep):
        if step <= when:
            level = value
    return level


def searches(case):
    """What the search of each TEST window must do. ARM restarts the search two edges after
    the edge that first sees its toggle, and the restarted search takes its first sample one
    edge later than a search released by TEST. An ARM restart during a shift-out and two
    shift-outs in one window are refused, because the tester takes only the first code that
    starts on SDO."""
    for when in [edge for window in case.windows for edge in window] + \
            [step for step, _ in case.keep] + [rise for rise, _ in case.arms]:
        if abs(when + 0.5e-9 - rising_edge(round((when - CLK_RISE) / PERIOD))) < RACE:
            raise MeasureError(f"{case.name}: a stimulus edge at {when * 1e9:.1f} ns races a CLK edge")
    for step, _ in case.balances:
        if any(start - 50e-9 < step < end + 50e-9 for start, end in case.windows):
            raise MeasureError(f"{case.name}: balance step at {step * 1e9:.0f} ns with TEST high")

    samples, decide = schedule()
    plans = []
    for start, end in case.windows:
        plan = Search(start, end, nearest_code(vos_at(case, start)))
        release = edge_after(start) + 1
        restarts = [edge_after(rise) + 2 for rise, _ in sorted(case.arms) if start < rise < end]
        restarts = [edge for edge in restarts if rising_edge(edge) < end]
        if rising_edge(release + samples[5][0]) < end:
            plan.flags.append((rising_edge(release + samples[5][0]), None))
        for index, begin in enumerate([release] + [edge + 1 for edge in restarts]):
            if index:
                plan.flags.append((rising_edge(restarts[index - 1]), None))
            limit = rising_edge(restarts[index]) if index < len(restarts) else end
            decided = rising_edge(begin + decide)
            if decided >= limit:
                continue
            plan.flags.append((decided, plan.code))
            capture = rising_edge(begin + decide + SHIFTED_BITS) + PERIOD / 2
            if capture >= limit and index < len(restarts):
                raise MeasureError(f"{case.name}: ARM restarts a search during its shift-out")
            if capture < limit:
                if plan.capture is not None:
                    raise MeasureError(f"{case.name}: two shift-outs with TEST high from "
                                       f"{start * 1e9:.0f} ns")
                plan.capture, plan.restarted = capture, index > 0
                plan.read = limit - (TEST_HIGH - READ_AFTER)
        plans.append(plan)
    return plans


def kept_code(case, plans, when):
    """The code that CODE must hold with TEST low, or None where it must follow TRIM. KEEP
    low, the first sample of a search and an ARM restart clear the valid flag, and a search
    that decides bit 0 with KEEP high sets it."""
    kept, since = None, None
    for edge, code in [flag for plan in plans for flag in plan.flags]:
        if edge > when:
            break
        kept, since = (code, edge) if code is not None and keep_level(case, edge) else (None, None)
    if kept is None or not keep_level(case, when):
        return None
    if any(since < step <= when and not value for step, value in case.keep):
        return None
    return kept


# CASES

def windows_for(drops=(), high=TEST_HIGH):
    """TEST windows. Each drop (high, low) ends a search that long after TEST rose, and
    the next one starts after the low time."""
    windows, start = [], TEST_ON
    for first, low in drops:
        windows.append((start, start + first))
        start += first + low
    windows.append((start, start + high))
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


def flipping_pulse(vos, bit):
    """The pulse at INP that turns the ZC samples of a bit to the wrong side on a quiet chip."""
    code = nearest_code(vos)
    trial = code >> (bit + 1) << (bit + 1) | 1 << bit
    balance = vos + (2 * trial - 2 * MID_CODE - 1) * 0.5 * LSB
    return -math.copysign(PULSE, balance)


def calibration_cases():
    """Cases of the kept code and of the ARM restart, each with TRIM away from its codes."""
    keep_on = [(KEEP_ON, 1)]
    cases = [
        # held through TEST low, with ARM pulses that must not touch it, then let go
        Case("keep_hold", offset_for(20.4), 45, windows_for(), keep=keep_on + [(5.33e-6, 0)],
             arms=[(4.62e-6, PULSE), (4.92e-6, -PULSE)]),
        # a completed search, one cut in bit 1, then another completed one
        Case("keep_cut", offset_for(44.6), 9, windows_for([(TEST_HIGH, 1e-6), (2e-6, 1e-6)]),
             keep=keep_on),
        # a second search on another balance replaces the kept code
        Case("keep_rebalance", offset_for(20.4), 9, windows_for([(TEST_HIGH, 1e-6)]),
             keep=keep_on, balances=[(4.83e-6, offset_for(47.6))]),
        # TEST pulses that end before the first sample and just after it
        Case("keep_short_tests", offset_for(11.55), 40,
             windows_for([(TEST_HIGH, 1e-6), (0.13e-6, 0.97e-6)], high=0.23e-6), keep=keep_on),
        # KEEP low over the decision of bit 2, and over two bits of the shift-out
        Case("keep_toggle_search", offset_for(37.4), 3, windows_for(),
             keep=keep_on + [(1.93e-6, 0), (2.23e-6, 1)]),
        Case("keep_toggle_shift", offset_for(52.45), 17, windows_for(),
             keep=keep_on + [(3.63e-6, 0), (3.83e-6, 1)]),
    ]

    # one ARM pulse on the middle sample of each bit, the pulse at INP flipping that sample
    samples, _ = schedule()
    vos = offset_for(41.6)
    release = edge_after(TEST_ON) + 1
    for keep in (0, 1):
        for bit in range(5, -1, -1):
            edges = samples[bit]
            rise = rising_edge(release + edges[len(edges) // 2]) - ARM_LEAD
            cases.append(Case(f"arm_bit{bit}_keep_{'high' if keep else 'low'}", vos, 7,
                              windows_for(high=ARM_TEST_HIGH), keep=keep_on if keep else [],
                              arms=[(rise, flipping_pulse(vos, bit))]))

    # ARM after the shift-out, with TEST falling before the restarted search decides
    rise = rising_edge(edge_after(TEST_ON) + 45) - ARM_LEAD
    cases.append(Case("arm_after_shift", offset_for(29.4), 60, windows_for(high=5e-6),
                      keep=keep_on, arms=[(rise, PULSE)]))

    # ARM every 2 us through a long window, after a completed search
    windows = windows_for([(TEST_HIGH, 1e-6)], high=RATE_TEST_HIGH)
    first = edge_after(windows[-1][0])
    arms = [(rising_edge(first + 15 + RATE_SPACING * index) - ARM_LEAD, PULSE * (-1) ** index)
            for index in range(5)]
    cases.append(Case("arm_rate", offset_for(26.45), 50, windows, keep=keep_on, arms=arms))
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


def input_source(case):
    """The noise, or the balance steps and the pulses that come with ARM, in series with INP."""
    if case.noise is not None:
        if case.balances or case.arms:
            raise MeasureError(f"{case.name}: noise with balance steps or ARM pulses")
        return noise_source(case.noise)
    if not (case.balances or case.arms):
        return noise_source(None)
    events = sorted([(when, "step", vos - case.vos) for when, vos in case.balances] +
                    [(rise, "pulse", volts) for rise, volts in case.arms])
    points, base, last = ["0 0"], 0.0, 0.0
    for when, kind, value in events:
        if when < last + 2e-9:
            raise MeasureError(f"{case.name}: input events closer than 2 ns")
        if kind == "step":
            points.append(f"{when:.6e} {base:.6e} {when + 1e-9:.6e} {value:.6e}")
            base, last = value, when + 1e-9
        else:
            end = when + ARM_WIDTH
            points.append(f"{when:.6e} {base:.6e} {when + 1e-9:.6e} {base + value:.6e} "
                          f"{end:.6e} {base + value:.6e} {end + 1e-9:.6e} {base:.6e}")
            last = end + 1e-9
    return "Vnoise inp noisy pwl(" + "\n+ ".join(points) + ")"


def steps_source(name, node, steps):
    """A logic source from steps (time, level) with 1 ns edges, low before the first."""
    if not steps:
        return f"{name} {node} 0 0"
    points, level = ["0 0"], 0
    for when, value in steps:
        points.append(f"{when:.6e} {level * VDD:g} {when + 1e-9:.6e} {value * VDD:g}")
        level = value
    return f"{name} {node} 0 pwl(" + "\n+ ".join(points) + ")"


def mode_source(windows):
    points = ["0 0"]
    for start, end in windows:
        points.append(f"{start:.6e} 0 {start + 1e-9:.6e} {VDD:g} {end:.6e} {VDD:g} {end + 1e-9:.6e} 0")
    return "Vtest stest 0 pwl(" + "\n+ ".join(points) + ")"


def arm_source(arms):
    steps = []
    for rise, _ in sorted(arms):
        steps += [(rise, 1), (rise + ARM_WIDTH, 0)]
    return steps_source("Varm", "sarm", steps)


def stop_time(case):
    last = max([case.windows[-1][1]] + [when for when, _ in case.keep] +
               [rise + ARM_WIDTH for rise, _ in case.arms])
    return last + 0.2e-6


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
             mode_source(case.windows), input_source(case), steps_source("Vkeep", "skeep", case.keep),
             arm_source(case.arms)]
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
    """Problems of one case: the code of each search on SDO, on the tester's pins and on CODE,
    and CODE, RND, SDO and WADJ while TEST is low."""
    problems = []
    plans = searches(case)

    # TEST LOW
    # CODE is read on both sides of every KEEP step
    bounds = [0.0] + [edge for window in case.windows for edge in window] + [stop_time(case)]
    for start, end in zip(bounds[0::2], bounds[1::2]):
        cuts = [start] + sorted(step for step, _ in case.keep if start < step < end) + [end]
        for first, last in zip(cuts, cuts[1:]):
            for when in (first + 0.4 * (last - first), last - 20e-9):
                kept = kept_code(case, plans, when)
                if kept is None and word(waves, "code", when) != case.trim:
                    problems.append(f"CODE is not TRIM with TEST low at {when * 1e9:.0f} ns")
                if kept is not None and word(waves, "code", when) != kept:
                    problems.append(f"CODE is not the kept code {kept} with TEST low at "
                                    f"{when * 1e9:.0f} ns")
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

    # SEARCHES
    for index, plan in enumerate(plans):
        try:
            shifted, capture = shifted_code(waves, plan.start, plan.end)
        except MeasureError as error:
            problems.append(str(error))
            shifted, capture = None, None
        if plan.capture is None:
            if shifted is not None:
                problems.append(f"search ended before TEST dropped at {plan.end * 1e9:.0f} ns")
            continue

        read = plan.read
        if capture is not None and capture >= read:
            problems.append(f"last bit shifted at {capture * 1e9:.0f} ns, after the tester's "
                            f"code is read at {read * 1e9:.0f} ns")
        if plan.restarted and capture is not None and abs(capture - plan.capture) > 2e-9:
            problems.append(f"last bit shifted at {capture * 1e9:.0f} ns, not at "
                            f"{plan.capture * 1e9:.0f} ns after the ARM restart")
        readings = {"SDO": shifted}
        readings["tester"] = word(waves, "fuse", read)
        readings["CODE"] = word(waves, "code", read)
        if level(waves, "rnd", read) != 0:
            problems.append("RND is not low after the search")
        for name, value in readings.items():
            if value is None:
                problems.append(f"no code on {name} at {read * 1e9:.0f} ns")
        values = set(readings.values())
        found = None
        if len(values) == 1 and None not in values:
            found = values.pop()
        elif None not in values:
            problems.append(f"readings disagree: {readings}")
        if case.noise is None and found is not None and found != plan.code:
            problems.append(f"found {found}, nearest is {plan.code}")
        if index == len(plans) - 1:
            case.found, case.capture = found, capture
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
            vos = vos_at(case, case.windows[-1][0])
            table.write(f"{case.name},{vos * 1e3:.6f},{nearest_code(vos)},"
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
    for built in ("build/cosim/cfd_trim_top.so", "build/cosim/cfd_tester_top.so", KIT_CELLS,
                  "build/model/cfd_zcc.osdi"):
        if not (root / built).is_file():
            raise MeasureError(f"{built} is missing: run make cosim model")

    # ICARUS RESET TEST AND NOISELESS CASES
    if args.part == "cases":
        reset = reset_test(root, folder / "reset")
        cases = noiseless_cases() + calibration_cases()
        failures = reset["reset_failures"] + run_cases(root, folder, cases)
        emit("failures", failures)
        emit("unknowns", reset["unknowns"])
        emit("cases", len(cases))
        captures = [case.capture - case.windows[-1][0] for case in cases
                    if case.capture is not None and not searches(case)[-1].restarted]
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
