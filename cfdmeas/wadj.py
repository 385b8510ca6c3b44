import argparse

from cfdmeas.cli import run, supply_voltage
from cfdmeas.ramp import record_balance
from cfdmeas.report import emit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.wadj")
    parser.add_argument("--input", required=True, help="column of the ramped input")
    parser.add_argument("--output", required=True, help="column of the comparator output")
    parser.add_argument("--scale", type=float, default=1.0, help="factor applied to the input")
    args = parser.parse_args(argv)

    threshold = supply_voltage() / 2
    off, on = (record_balance(stem, args.input, args.output, threshold) for stem in ("ramp_off", "ramp_on"))
    emit("wadj_off_mv", off, args.scale)
    emit("wadj_on_mv", on, args.scale)
    emit("wadj_step_mv", on - off, args.scale)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.wadj"))
