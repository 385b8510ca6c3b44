import argparse

import numpy as np
from scipy.integrate import trapezoid

from cfdmeas import MeasureError
from cfdmeas.cli import data_file, run, seconds
from cfdmeas.edges import as_waveform, value_at
from cfdmeas.report import emit
from cfdmeas.table import read_table


def mean_over(t, y, t1, t2):
    t, y = as_waveform(t, y)
    if not t1 < t2:
        raise MeasureError("averaging window is empty")
    if t1 < t[0] or t2 > t[-1]:
        raise MeasureError(f"record {t[0]:.6g} to {t[-1]:.6g} s does not span {t1:.6g} to {t2:.6g} s")

    inside = (t > t1) & (t < t2)
    times = np.concatenate(([t1], t[inside], [t2]))
    values = np.concatenate(([value_at(t, y, t1)], y[inside], [value_at(t, y, t2)]))
    return float(trapezoid(values, times) / (t2 - t1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.supply")
    parser.add_argument("--column", required=True, help="column of the supply current")
    parser.add_argument("--from", dest="t1", type=seconds, required=True, help="window start (s)")
    parser.add_argument("--to", dest="t2", type=seconds, required=True, help="window end (s)")
    parser.add_argument("--name", required=True, help="figure name")
    parser.add_argument("--scale", type=float, default=1.0, help="factor applied to the mean")
    parser.add_argument("--bias", metavar="COLUMN", help="column of a bias current that must be near its design value")
    parser.add_argument("--bias-target", type=float, help="design value of the bias current")
    parser.add_argument("--bias-tolerance", type=float, default=0.2, help="allowed bias error, fraction of the target")
    args = parser.parse_args(argv)
    if bool(args.bias) != (args.bias_target is not None) or args.bias_target == 0:
        parser.error("--bias and a non-zero --bias-target go together")

    columns = [args.column] + ([args.bias] if args.bias else [])
    data = read_table(data_file("supply"), columns)
    mean = mean_over(data["time"], data[args.column], args.t1, args.t2)

    # No supply figure from a channel whose bias has not come up
    if args.bias:
        bias = mean_over(data["time"], data[args.bias], args.t1, args.t2)
        if abs(bias - args.bias_target) > args.bias_tolerance * abs(args.bias_target):
            emit(args.name, None, reason=f"{args.bias} averages {bias:.4g}, "
                 f"not within {args.bias_tolerance:.0%} of {args.bias_target:.4g}")
            return 0
    emit(args.name, mean, args.scale)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.supply"))
