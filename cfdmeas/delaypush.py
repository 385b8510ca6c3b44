import argparse
import math
import re
from pathlib import Path

import numpy as np

from cfdmeas import MeasureError
from cfdmeas.cli import environment, run
from cfdmeas.report import emit

# bench/delay_push.control's runs, in its order: the rail that dips and the sign of VDD - VSS
CASES = (("vdd", "down"), ("vdd", "up"), ("vss", "up"), ("vss", "down"))
STEP = 0.2e-9
AFTER = 1e-9  # the latest dip starts at least this long after the trip

REFERENCE = re.compile(r"^push_reference\s+(\S+)\s*$")
DIP = re.compile(r"^push_dip\s+(\d)\s+(\S+)\s+(\S+)\s*$")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def read_log(path):
    """The reference run's delay (s) and, for each case, (dip start before the trip (s), shift (s))."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    delay = None
    dips = {case: [] for case in range(len(CASES))}
    for line in path.read_text().splitlines():
        line = line.strip()
        match = REFERENCE.match(line)
        if match:
            delay = number(match.group(1), "reference delay") * 1e-9
            continue
        match = DIP.match(line)
        if match:
            case = int(match.group(1))
            if case not in dips:
                raise MeasureError(f"{path}: no case {case}")
            before = number(match.group(2), "dip start") * 1e-9
            shift = number(match.group(3), "shift") * 1e-12
            if abs(shift) >= 1e-6:
                raise MeasureError(f"{path}: no trip read with the dip {before * 1e9:.2f} ns before the trip")
            dips[case].append((before, shift))
    if delay is None or delay <= 0:
        raise MeasureError(f"{path}: no trip read in the reference run")
    return delay, dips


def check_phases(delay, points):
    """The dip starts must step by 0.2 ns or less from 1 ns after the trip back to the ramp's start."""
    if not points:
        raise MeasureError("no dip was run")
    before = np.sort(np.array([start for start, _ in points]))
    if before[0] > -AFTER:
        raise MeasureError(f"the latest dip starts {-before[0] * 1e9:.2f} ns after the trip, not 1 ns")
    if before[-1] < delay:
        raise MeasureError(f"the earliest dip starts {before[-1] * 1e9:.2f} ns before the trip, "
                           f"after the ramp's start {delay * 1e9:.2f} ns before it")
    if np.max(np.diff(before)) > STEP * 1.001:
        raise MeasureError(f"the dip starts step by up to {np.max(np.diff(before)) * 1e9:.3f} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.delaypush")
    parser.add_argument("--log", default="run.log", help="the deck's output in the run folder")
    args = parser.parse_args(argv)

    delay, dips = read_log(Path(environment("SIGNOFF_DIR")) / args.log)
    worst = 0.0
    for case, (rail, sign) in enumerate(CASES):
        points = dips[case]
        check_phases(delay, points)
        shifts = np.array([shift for _, shift in points])
        largest = int(np.argmax(np.abs(shifts)))
        emit(f"push_{rail}_{sign}_ps", shifts[largest], 1e12)
        emit(f"push_{rail}_{sign}_at_ns", points[largest][0], 1e9)
        worst = max(worst, float(abs(shifts[largest])))
    emit("delay_ns", delay, 1e9)
    emit("push_ps", worst, 1e12)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.delaypush"))
