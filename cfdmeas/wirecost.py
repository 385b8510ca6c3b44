"""The nominal chip's figures on the leaves' extractions against the macro's, corner by corner."""
import argparse
import math
import sys
from pathlib import Path

from cfdmeas import MeasureError
from cfdmeas.armedge import CORNER_SUPPLY, printed_figures

# bench, run folder under the corner, figure, label, row limit and its sense
FIGURES = (
    ("channel", "", "walk_ps", "walk (ps)", 300.0, "max"),
    ("channel", "", "arm_lead_ns", "arming lead at 5 mV (ns)", 0.3, "min"),
    ("arm_edge", "_edge_1", "arm_lead_ns", "arming lead, threshold at its high edge (ns)", 0.3, "min"),
    ("trim", "", "residual_mv", "residual (mV)", 0.15, "abs"),
    ("jitter", "", "jitter_ps", "jitter at 5 mV (ps)", 300.0, "max"),
    ("jitter", "", "pole1_mhz", "first stage's pole (MHz)", None, None),
    ("supply", "", "idd_ma", "supply current (mA)", 4.4, "max"),
)


def run_figures(folder, bench, suffix, corner):
    # one signoff sim --out folder for all the benches, or one a bench beneath it
    run = Path(folder) / "spec" / bench / f"{corner}{suffix}"
    if not run.is_dir():
        run = Path(folder) / bench / "spec" / bench / f"{corner}{suffix}"
    logs = [run / name for name in ("run.log", "post.log") if (run / name).is_file()]
    if not logs:
        raise MeasureError(f"{run}: no run.log or post.log")
    return printed_figures(*(log.read_text() for log in logs))


def margin(value, limit, sense):
    if sense == "max":
        return limit - value
    if sense == "min":
        return value - limit
    if sense == "abs":
        return limit - abs(value)
    return None


def rows(leaves, macro, corners):
    """(label, corner, leaves value, macro value, change, margin on the leaves, flagged)."""
    table = []
    for bench, suffix, name, label, limit, sense in FIGURES:
        # the supply bench gives its current only where the references are near their typical
        # values, and its row stands at tt
        for corner in [c for c in corners if bench != "supply" or c == "tt"]:
            values = []
            for folder in (leaves, macro):
                figures = run_figures(folder, bench, suffix, corner)
                if name not in figures or not math.isfinite(figures[name]):
                    raise MeasureError(f"{folder}: {bench} at {corner}{suffix} prints no {name}")
                values.append(figures[name])
            change = values[1] - values[0]
            left = None if limit is None else margin(values[0], limit, sense)
            flagged = left is not None and abs(change) > abs(left) / 10
            table.append((label, corner, values[0], values[1], change, left, flagged))
    return table


def table_text(table):
    lines = ["| Figure | Corner | Leaves | Macro | Change | Margin on the leaves | Beyond a tenth of it |",
             "|---|---|---|---|---|---|---|"]
    for label, corner, before, after, change, left, flagged in table:
        margin_text = "" if left is None else f"{left:.4g}"
        lines.append(f"| {label} | {corner} | {before:.4g} | {after:.4g} | {change:+.3g} | {margin_text} | "
                     f"{'yes' if flagged else ''} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.wirecost")
    parser.add_argument("leaves", type=Path, help="signoff sim --out folder on the leaves' extractions")
    parser.add_argument("macro", type=Path, help="the same runs on the macro's extraction")
    parser.add_argument("--corners", default=",".join(CORNER_SUPPLY))
    args = parser.parse_args(argv)
    try:
        print(table_text(rows(args.leaves, args.macro, [c for c in args.corners.split(",") if c])))
    except MeasureError as error:
        print(f"cfdmeas.wirecost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
