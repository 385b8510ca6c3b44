import argparse
import math
import re
import sys
from pathlib import Path

from cfdmeas import MeasureError
from cfdmeas.corelevel import channel_on, core_variant
from cfdmeas.spread import read_samples, spread

SIGMAS = 3.0
# Each corner is told by its supply, which is its own in the limits file
CORNER_SUPPLY = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}
ARM_LINE = r"^(xarm_xpre\s+)IN(\s+VBL\s.*\scfd_arm_pre)\s*$"


def edge_channel(channel, core):
    """cfd_channel on a copy of the core whose arming pair takes IN through a source of arm_shift
    volts, so a positive shift raises the threshold by the shift at the pins and nothing else
    sees it."""
    def edit(match):
        return ["* arming input through the bench's source, IN + arm_shift",
                "Varm_edge INA IN {arm_shift}",
                f"{match[1]}INA{match[2]}"]
    try:
        lines = core_variant(core, "cfd_core_edge", ARM_LINE, edit)
    except MeasureError as error:
        raise MeasureError(f"expected one arming comparator on IN and VBL in the core: {error}") from None
    lines += channel_on(channel.splitlines(), "cfd_core_edge")
    head = ["* Written by python3 -m cfdmeas.armedge channel from the channel level and the core's netlist:",
            "* the levels of the arming-edge bench, with a source in series with the arming pair's input"]
    return "\n".join(head + lines) + "\n"


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(*texts):
    """name = value lines of a run's logs."""
    figures = {}
    for text in texts:
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    return figures


def nominal_values(folder, corners):
    """threshold_mv and threshold_pin_mv of the nominal chip at each corner, from its run folder."""
    values = {}
    for corner in corners:
        run = Path(folder) / "spec" / "arming" / corner
        texts = []
        for name in ("run.log", "post.log"):
            if not (run / name).is_file():
                raise MeasureError(f"{run / name}: no such file")
            texts.append((run / name).read_text())
        figures = printed_figures(*texts)
        for name in ("threshold_mv", "threshold_pin_mv"):
            if name not in figures:
                raise MeasureError(f"{run} prints no {name}")
        values[corner] = figures
    return values


# flavour cases of bench/flavour.spice: each step between flavours at -3 and +3 sigma
STEP_CASES = {"nfet": (1, 2), "pfet": (3, 4)}


def flavour_sigmas(cases, nominal, corner, sigmas=SIGMAS):
    """Sigma of the threshold from the flavour steps at one corner, below and above: every step
    adds the move of its run that goes furthest to that side, over sigmas, in root sum of
    squares. cases maps (corner, flavour) to the run's threshold_mv."""
    low = high = 0.0
    for step, numbers in STEP_CASES.items():
        runs = []
        for number in numbers:
            if (corner, float(number)) not in cases:
                raise MeasureError(f"no arming run at {corner} with flavour = {number} ({step} step)")
            runs.append(cases[(corner, float(number))] - nominal)
        high += (max(0.0, *runs) / sigmas) ** 2
        low += (min(0.0, *runs) / sigmas) ** 2
    return math.sqrt(low), math.sqrt(high)


def edges(seed_lines, nominal_folder, corners, sigmas=SIGMAS, flavour_folder=None):
    """Per corner: centre, sigma, seed count, nominal threshold, pin ratio, both edges and the
    shift at the pins that reaches each. The threshold is linear in the shift at the slow
    ramp's pin ratio, the nominal chip's threshold_pin_mv over threshold_mv. With the arming
    runs of the flavour cases, each edge's sigma is the seeds' and that side's flavour sigma
    in root sum of squares."""
    thresholds = read_samples(seed_lines, "arming")
    nominal = nominal_values(nominal_folder, corners)
    cases = None
    if flavour_folder is not None:
        cases = {key: figures["threshold_mv"] for key, figures in case_figures(flavour_folder, "flavour").items()
                 if "threshold_mv" in figures}
    rows = {}
    for corner in corners:
        if corner not in thresholds:
            raise MeasureError(f"no seeds of the arming row at {corner}")
        spread_ = spread(thresholds[corner])
        threshold = nominal[corner]["threshold_mv"]
        ratio = nominal[corner]["threshold_pin_mv"] / threshold
        if not 0.3 < ratio < 1.0:
            raise MeasureError(f"pin ratio {ratio:.3f} at {corner} is not a divider's")
        flavour = (0.0, 0.0) if cases is None else flavour_sigmas(cases, threshold, corner, sigmas)
        sigma_low = math.hypot(spread_.sigma, flavour[0])
        sigma_high = math.hypot(spread_.sigma, flavour[1])
        targets = {"low": spread_.mean - sigmas * sigma_low, "high": spread_.mean + sigmas * sigma_high}
        rows[corner] = {
            "count": spread_.count, "centre": spread_.mean, "sigma": spread_.sigma,
            "flavour": {"low": flavour[0], "high": flavour[1]},
            "nominal": threshold, "ratio": ratio, "targets": targets,
            "shifts": {edge: (target - threshold) * ratio for edge, target in targets.items()},
        }
    return rows


def table_text(rows, run):
    lines = [
        "* Generated by python3 -m cfdmeas.armedge table (make arming-edges); do not edit.",
        f"* Arming spread: {run}.",
        "* The source in series with the arming input that puts the nominal chip's threshold at",
        f"* the centre plus (edge = 1) or minus (edge = -1) {SIGMAS:g} sigma of its corner's spread;",
        "* other values of edge scale the distance to the edge on their side. Each side's sigma is",
        "* the seeds' and that side's flavour-step sigma in root sum of squares.",
        "* Each corner is told by its supply, 1.8, 1.71 and 1.89 V.",
        "*",
        "* corner   seeds  centre_mv  sigma_mv  flavour_low_mv  flavour_high_mv  nominal_mv  pin_ratio  low_mv  high_mv",
    ]
    for corner, row in rows.items():
        lines.append(f"* {corner:8} {row['count']:5d} {row['centre']:10.4f} {row['sigma']:9.4f}"
                     f" {row['flavour']['low']:15.4f} {row['flavour']['high']:16.4f} {row['nominal']:11.4f}"
                     f" {row['ratio']:10.4f} {row['targets']['low']:7.4f} {row['targets']['high']:8.4f}")
    lines.append(".param edge=0")
    for corner, row in rows.items():
        for edge in ("low", "high"):
            lines.append(f".param arm_{edge}_{corner}={row['shifts'][edge] * 1e-3:.6e}")

    def by_corner(edge):
        tt, ss, ff = (f"arm_{edge}_{corner}" for corner in ("tt", "ss_cold", "ff_hot"))
        return f"(vdd > 1.85 ? {ff} : (vdd < 1.75 ? {ss} : {tt}))"

    # edge scales the distance to the three-sigma edge on its side, so edge = 1.5 is 4.5 sigma
    lines.append(f".param arm_shift={{edge > 0 ? edge * {by_corner('high')} : (0 - edge) * {by_corner('low')}}}")
    return "\n".join(lines) + "\n"


def case_figures(folder, parameter="edge"):
    """Printed figures of each (corner, value) run of a bench under --at PARAMETER=..."""
    pattern = re.compile(rf"^(\w+?)_{parameter}_(-?[0-9.]+)$")
    cases = {}
    if not Path(folder).is_dir():
        raise MeasureError(f"{folder}: no such folder")
    for run in sorted(Path(folder).iterdir()):
        match = pattern.match(run.name)
        if not match:
            continue
        texts = [(run / name).read_text() for name in ("run.log", "post.log") if (run / name).is_file()]
        cases[(match[1], float(match[2]))] = printed_figures(*texts)
    if not cases:
        raise MeasureError(f"{folder} holds no CORNER_{parameter}_VALUE runs")
    return cases


def largest_timed(points, lead_min=0.3):
    """Largest threshold at which the 5 mV pulse is timed with lead_min of lead. points are
    (threshold, lead or None, timed); where the lead falls through lead_min between two timed
    runs the threshold is interpolated, and where the next run misses the pulse the last timed
    run is the answer. None if no pair of runs brackets it."""
    points = sorted(points, key=lambda point: point[0])
    for (th0, lead0, ok0), (th1, lead1, ok1) in zip(points, points[1:]):
        if not (ok0 and lead0 >= lead_min):
            continue
        if ok1 and lead1 < lead_min:
            return th0 + (lead0 - lead_min) * (th1 - th0) / (lead0 - lead1)
        if not ok1:
            return th0
    return None


def sweep_table(arming, channel, corners=tuple(CORNER_SUPPLY)):
    """Markdown table of threshold, lead, ARM_D hold and walk against the edge at each corner."""
    thresholds, timings = case_figures(arming), case_figures(channel)
    lines = []
    for corner in corners:
        edges_ = sorted(edge for (c, edge) in timings if c == corner)
        if not edges_:
            raise MeasureError(f"no arming-edge runs at {corner}")
        lines.append(f"| {corner} | threshold (mV) | lead at 5 mV (ns) | ARM_D after ZCD (ns) | walk (ps) | pulse errors |")
        lines.append("|---|---|---|---|---|---|")
        points = []
        for edge in edges_:
            threshold = thresholds.get((corner, edge), {}).get("threshold_mv")
            timing = timings[(corner, edge)]
            errors = timing.get("pulse_errors")
            if threshold is None or errors is None:
                raise MeasureError(f"the run at {corner}, edge {edge:g} printed no threshold_mv or no pulse_errors")
            lead, hold, walk = timing.get("arm_lead_ns"), timing.get("armd_hold_ns"), timing.get("walk_ps")
            cells = [f"edge {edge:+g}", "" if threshold is None else f"{threshold:.2f}",
                     "" if lead is None else f"{lead:.2f}", "" if hold is None else f"{hold:.2f}",
                     "" if walk is None else f"{walk:.0f}", "" if errors is None else f"{errors:.0f}"]
            lines.append("| " + " | ".join(cells) + " |")
            points.append((threshold, lead, errors == 0 and lead is not None))
        best = largest_timed(points)
        lines.append(f"| largest threshold timed with 0.3 ns of lead | {'beyond the runs' if best is None else f'{best:.2f}'} | | | | |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.armedge")
    sub = parser.add_subparsers(dest="command", required=True)
    channel = sub.add_parser("channel", help="write the channel level of the arming-edge bench")
    channel.add_argument("source", type=Path, help="spice/cfd_channel.spice")
    channel.add_argument("core", type=Path, help="the core's netlist of leaf instances")
    channel.add_argument("output", type=Path)
    table = sub.add_parser("table", help="write bench/arm_edges.spice from two arming runs")
    table.add_argument("seeds", type=Path, help="values.csv of the arming bench on many seeds")
    table.add_argument("nominal", type=Path, help="run folder of the arming bench on the nominal chip")
    table.add_argument("output", type=Path)
    table.add_argument("--run", required=True, help="the run that gave the spread, for the header")
    table.add_argument("--flavour", type=Path, help="spec/arming folder of the nominal chip under --at flavour=1,2,3,4")
    sweep = sub.add_parser("sweep", help="table of the arming-edge runs at several edges")
    sweep.add_argument("arming", type=Path, help="spec/arming folder of the arming bench under --at edge=...")
    sweep.add_argument("channel", type=Path, help="spec/arm_edge folder of the arming-edge bench under the same")
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            print(sweep_table(args.arming, args.channel))
        elif args.command == "channel":
            args.output.parent.mkdir(parents=True, exist_ok=True)
            args.output.write_text(edge_channel(args.source.read_text(), args.core.read_text()))
        else:
            corners = list(CORNER_SUPPLY)
            rows = edges(args.seeds.read_text().splitlines(), args.nominal, corners, flavour_folder=args.flavour)
            args.output.write_text(table_text(rows, args.run))
            for corner, row in rows.items():
                print(f"{corner}: centre {row['centre']:.3f} mV, sigma {row['sigma']:.3f} mV on {row['count']} seeds,"
                      f" flavour sigma {row['flavour']['low']:.3f} below and {row['flavour']['high']:.3f} mV above,"
                      f" edges {row['targets']['low']:.3f} and {row['targets']['high']:.3f} mV")
    except (OSError, MeasureError) as error:
        print(f"cfdmeas.armedge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
