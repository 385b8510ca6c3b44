import argparse
import math

import numpy as np

from cfdmeas import MeasureError
from cfdmeas.cli import data_file, run, seconds
from cfdmeas.edges import as_waveform, value_at
from cfdmeas.report import emit
from cfdmeas.table import read_table


def settle_time(t, y, start, target, tolerance=0.02, gate=0.2):
    t, y = as_waveform(t, y)
    if not (math.isfinite(target) and target != 0):
        raise MeasureError("settling target must be finite and non-zero")
    if not 0 < tolerance <= gate:
        raise MeasureError("need 0 < tolerance <= gate")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:.6g} s lies outside the record")

    later = t > start
    times = np.concatenate(([start], t[later]))
    values = np.concatenate(([value_at(t, y, start)], y[later]))
    error = np.abs(values - target)
    band = tolerance * abs(target)
    if not np.any(error <= gate * abs(target)) or error[-1] > band:
        return None

    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0

    # Enter the band where the last excursion crosses its edge
    last = outside[-1]
    edge = target + band * np.sign(values[last] - target)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def reference_value(t, y, window=1e-6, drift=0.005, floor=1e-6):
    """Final value of a forced-start copy, which must conduct and be steady over its last window."""
    t, y = as_waveform(t, y)
    if t[-1] - t[0] < window:
        raise MeasureError("record is shorter than the reference window")
    final = float(y[-1])
    if abs(final) < floor:
        raise MeasureError(f"reference carries no current ({final:.4g})")
    earlier = value_at(t, y, t[-1] - window)
    if abs(earlier - final) > drift * abs(final):
        raise MeasureError(f"reference is not steady: {earlier:.4g} then {final:.4g}")
    return final


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.settle")
    parser.add_argument("--column", required=True, help="column of the settling signal")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--start", type=seconds, help="time from which settling counts (s)")
    start.add_argument("--start-column", help="column whose first value is that time")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--target", type=float, help="final value, in the column's unit")
    target.add_argument("--reference", help="column of a forced-start copy whose final value is the target")
    parser.add_argument("--name", required=True, help="figure name, printed in us")
    parser.add_argument("--tolerance", type=float, default=0.02, help="settled band, fraction of the target")
    parser.add_argument("--gate", type=float, default=0.2, help="no value unless ever this close")
    args = parser.parse_args(argv)

    columns = [args.column] + [name for name in (args.start_column, args.reference) if name]
    data = read_table(data_file("settle"), columns)
    begin = args.start if args.start_column is None else float(data[args.start_column][0])
    goal = args.target if args.reference is None else reference_value(data["time"], data[args.reference])
    time = settle_time(data["time"], data[args.column], begin, goal, args.tolerance, args.gate)
    emit(args.name, time, 1e6,
         reason=f"{args.column} never settles within {args.tolerance:.0%} of {goal:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.settle"))
