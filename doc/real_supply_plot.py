# Writes doc/notes/real-supply-frac-del.png, FRAC - DEL of the 5 mV pulse at tt for several
# supply splits (real supply note). Run from the repository root with one LABEL=FILE argument per
# split, FILE being the channel.dat that `signoff sim signoff/cfd.toml channel --corner tt` wrote:
#   PYTHONPATH=. python3 doc/real_supply_plot.py "ideal supply=RUN/spec/channel/tt/channel.dat" ...
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cfdmeas import MeasureError  # noqa: E402
from cfdmeas.table import read_table  # noqa: E402

FIRST = 0.6e-6  # start of the 5 mV pulse, the first of the channel bench's sweep
WINDOW = 45e-9
ZOOM = (-0.8, 2.4)  # mV, the lobe and what the chosen split leaves
OUTPUT = Path("doc/notes/real-supply-frac-del.png")


def shaped_pulse(path, first=FIRST, window=WINDOW):
    """Time from the pulse start (ns) and FRAC - DEL (mV) over the window."""
    data = read_table(path, ["frac", "del"])
    t = data["time"]
    if t[0] > first or t[-1] < first + window:
        raise MeasureError(f"{path}: the record does not hold {first:g} to {first + window:g} s")
    inside = (t >= first) & (t <= first + window)
    return (t[inside] - first) * 1e9, (data["frac"][inside] - data["del"][inside]) * 1e3


def labelled(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not LABEL=FILE")
    return label, Path(path)


def plot(runs, output):
    figure, (full, zoom) = plt.subplots(2, 1, figsize=(7.5, 5.2), sharex=True)
    for label, path in runs:
        t, shaped = shaped_pulse(path)
        full.plot(t, shaped, lw=0.8, label=label)
        zoom.plot(t, shaped, lw=0.8, label=label)
    zoom.set_ylim(*ZOOM)
    full.set_ylabel("FRAC − DEL (mV)")
    zoom.set_ylabel("FRAC − DEL (mV)")
    zoom.set_xlabel("time after the 5 mV pulse starts (ns)")
    zoom.set_xlim(0, WINDOW * 1e9)
    for axes in (full, zoom):
        axes.grid(alpha=0.4)
    full.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80, metadata={"Description": "written by doc/real_supply_plot.py"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="FRAC - DEL of the 5 mV pulse for several supply splits")
    parser.add_argument("runs", nargs="+", type=labelled, metavar="LABEL=FILE")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        plot(args.runs, args.out)
    except MeasureError as error:
        print(f"real_supply_plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
