import argparse

from cfdmeas import MeasureError
from cfdmeas.cli import data_file, run, supply_voltage
from cfdmeas.edges import first_settled, settled_crossings, trend_at
from cfdmeas.report import emit
from cfdmeas.table import read_table


# The input is read as the ramp's own trend at the output's edge, not as its value there,
# because the comparator's switching kicks the input at the edge itself by more than the
# residual's resolution once the supplies go through the package

def level_at_edge(t, x, y, threshold, edge):
    when = first_settled(t, y, threshold, edge)
    if when is None:
        raise MeasureError(f"output never crosses {threshold:.6g} on a {edge}")
    return trend_at(t, x, when)[0]


def level_both_ways(t, x, y, threshold):
    """Mean input level at the first output edge and at the next edge the other way.

    The chain's delay makes a rising ramp read late and a falling ramp early by the same
    amount, so the mean of the two is the static balance.
    """
    edges = sorted((float(when), edge) for edge in ("rise", "fall")
                   for when in settled_crossings(t, y, threshold, edge)[:1])
    if not edges:
        raise MeasureError(f"output never crosses {threshold:.6g}")
    first, edge = edges[0]
    other = "fall" if edge == "rise" else "rise"
    second = first_settled(t, y, threshold, other, after=first)
    if second is None:
        raise MeasureError(f"no {other} after the {edge} at {first:.6g} s, so the ramp was read one way")

    # Both edges on one direction of the input are chatter, not a ramp read both ways
    level_first, slope_first = trend_at(t, x, first)
    level_second, slope_second = trend_at(t, x, second)
    if slope_first * slope_second >= 0:
        raise MeasureError(f"the {edge} at {first:.6g} s and the {other} at {second:.6g} s "
                           "are not on opposite ramps")
    return 0.5 * (level_first + level_second)


def record_balance(stem, input_column, output_column, threshold):
    """Mean of both ramp directions in one record of the run folder."""
    data = read_table(data_file(stem), [input_column, output_column])
    return level_both_ways(data["time"], data[input_column], data[output_column], threshold)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.ramp")
    parser.add_argument("--input", required=True, help="column of the ramped input")
    parser.add_argument("--output", required=True, help="column of the comparator output")
    parser.add_argument("--scale", type=float, default=1.0, help="factor applied to the input")
    parser.add_argument("--rise", metavar="FIGURE", help="figure for the rising output edge")
    parser.add_argument("--fall", metavar="FIGURE", help="figure for the falling output edge")
    parser.add_argument("--mean", metavar="FIGURE",
                        help="figure for the mean of the levels at the first edge and the next one the other way")
    parser.add_argument("--reference", metavar="STEM",
                        help="record of the same ramp at the reference temperature and supply")
    parser.add_argument("--drift", metavar="FIGURE",
                        help="figure for the mean level less the mean level of the reference record")
    args = parser.parse_args(argv)
    if not (args.rise or args.fall or args.mean or args.drift):
        parser.error("give --rise, --fall, --mean, --drift or a combination")
    if bool(args.reference) != bool(args.drift):
        parser.error("--reference and --drift go together")

    threshold = supply_voltage() / 2
    data = read_table(data_file("ramp"), [args.input, args.output])
    t, x, y = data["time"], data[args.input], data[args.output]
    for edge, figure in (("rise", args.rise), ("fall", args.fall)):
        if figure:
            emit(figure, level_at_edge(t, x, y, threshold, edge), args.scale)
    if args.mean or args.drift:
        level = level_both_ways(t, x, y, threshold)
    if args.mean:
        emit(args.mean, level, args.scale)
    if args.drift:
        start = record_balance(args.reference, args.input, args.output, threshold)
        emit(args.drift, level - start, args.scale)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.ramp"))
