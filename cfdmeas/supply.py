import argparse
import math

import numpy as np
from scipy.integrate import trapezoid

from cfdmeas import MeasureError
from cfdmeas.cli import data_file, run, seconds
from cfdmeas.edges import as_waveform, value_at
from cfdmeas.report import emit
from cfdmeas.table import read_table


def window(t, y, t1, t2):
    t, y = as_waveform(t, y)
    if not t1 < t2:
        raise MeasureError("window is empty")
    if t1 < t[0] or t2 > t[-1]:
        raise MeasureError(f"record {t[0]:.6g} to {t[-1]:.6g} s does not span {t1:.6g} to {t2:.6g} s")
    return t, y


def mean_over(t, y, t1, t2):
    t, y = window(t, y, t1, t2)
    inside = (t > t1) & (t < t2)
    times = np.concatenate(([t1], t[inside], [t2]))
    values = np.concatenate(([value_at(t, y, t1)], y[inside], [value_at(t, y, t2)]))
    return float(trapezoid(values, times) / (t2 - t1))


def bias_pair(text):
    name, separator, target = text.partition("=")
    value = float(target)
    if not (separator and name and math.isfinite(value) and value != 0):
        raise ValueError(text)
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.supply")
    parser.add_argument("--column", required=True, help="column of the supply current")
    parser.add_argument("--from", dest="t1", type=seconds, required=True, help="window start (s)")
    parser.add_argument("--to", dest="t2", type=seconds, required=True, help="window end (s)")
    parser.add_argument("--name", required=True, help="figure name")
    parser.add_argument("--scale", type=float, default=1.0, help="factor applied to the mean")
    parser.add_argument("--bias", metavar="COLUMN=TARGET", type=bias_pair, action="append", default=[],
                        help="a bias current that must be near its design value; one for each reference")
    parser.add_argument("--bias-tolerance", type=float, default=0.2, help="allowed bias error, fraction of the target")
    args = parser.parse_args(argv)

    columns = [args.column] + [name for name, _ in args.bias]
    data = read_table(data_file("supply"), columns)
    mean = mean_over(data["time"], data[args.column], args.t1, args.t2)

    # No supply figure from a channel whose references have not all come up
    for name, target in args.bias:
        bias = mean_over(data["time"], data[name], args.t1, args.t2)
        if abs(bias - target) > args.bias_tolerance * abs(target):
            emit(args.name, None, reason=f"{name} averages {bias:.4g}, "
                 f"not within {args.bias_tolerance:.0%} of {target:.4g}")
            return 0
    emit(args.name, mean, args.scale)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.supply"))
