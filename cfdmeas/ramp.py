import argparse

from cfdmeas import MeasureError
from cfdmeas.cli import data_file, run, supply_voltage
from cfdmeas.edges import first_crossing, value_at
from cfdmeas.report import emit
from cfdmeas.table import read_table


def level_at_edge(t, x, y, threshold, edge):
    when = first_crossing(t, y, threshold, edge)
    if when is None:
        raise MeasureError(f"output never crosses {threshold:.6g} on a {edge}")
    return value_at(t, x, when)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.ramp")
    parser.add_argument("--input", required=True, help="column of the ramped input")
    parser.add_argument("--output", required=True, help="column of the comparator output")
    parser.add_argument("--scale", type=float, default=1.0, help="factor applied to the input")
    parser.add_argument("--rise", metavar="FIGURE", help="figure for the rising output edge")
    parser.add_argument("--fall", metavar="FIGURE", help="figure for the falling output edge")
    args = parser.parse_args(argv)
    if not (args.rise or args.fall):
        parser.error("give --rise, --fall or both")

    threshold = supply_voltage() / 2
    data = read_table(data_file("ramp"), [args.input, args.output])
    for edge, figure in (("rise", args.rise), ("fall", args.fall)):
        if figure:
            level = level_at_edge(data["time"], data[args.input], data[args.output], threshold, edge)
            emit(figure, level, args.scale)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.ramp"))
