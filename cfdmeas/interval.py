import argparse

from cfdmeas.cli import run, supply_voltage
from cfdmeas.ramp import record_balance
from cfdmeas.report import emit


def interval_centre(normal, lower, upper):
    """Residual at the centre of the offsets that keep a code, from three static balances.

    An offset added at the input moves every balance alike, so the search keeps the code for
    offsets between the balances of its two bounding trials, and the residual in normal
    operation runs over the same interval shifted by the normal balance.
    """
    return normal - 0.5 * (lower + upper)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.interval")
    parser.add_argument("--input", required=True, help="column of the ramped input")
    parser.add_argument("--output", required=True, help="column of the comparator output")
    parser.add_argument("--scale", type=float, default=1.0, help="factor applied to the input")
    args = parser.parse_args(argv)

    threshold = supply_voltage() / 2
    normal, lower, upper = (record_balance(stem, args.input, args.output, threshold)
                            for stem in ("ramp_normal", "ramp_lower", "ramp_upper"))
    emit("normal_mv", normal, args.scale)
    emit("lower_mv", lower, args.scale)
    emit("upper_mv", upper, args.scale)
    emit("width_mv", abs(upper - lower), args.scale)
    emit("centre_mv", interval_centre(normal, lower, upper), args.scale)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.interval"))
