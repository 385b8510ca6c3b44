import argparse
import re
from pathlib import Path

from cfdmeas import MeasureError
from cfdmeas.armedge import printed_figures
from cfdmeas.cli import run

CORNERS = ("tt", "ss_cold", "ff_hot")
LAYOUT_ROWS = (
    ("pulse errors, sweep 5 to 500 mV and steady baseline", "pulse_errors", 1, "{:.0f}"),
    ("walk, code found at 27 °C and 1.8 V (ps)", "walk_ps", 1, "{:.1f}"),
    ("code that the tester reads from SDO", "code", 1, "{:.0f}"),
    ("arming lead at 5 mV (ns)", "arm_lead_ns", 1, "{:.3f}"),
    ("Δ, ZCD after ZC at 5 mV (ns)", "delta_ns", 1, "{:.3f}"),
)
CLOCK_RUNS = ("record", "moved", "stopped", "arm_edge")
WINDOW = re.compile(r"^# window (\d+) (rise|fall) lead (\S+) ns shift (\S+) ps$")


def figures(folder):
    texts = []
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        texts.append(path.read_text())
    return printed_figures(*texts), texts[1]


def marked(document, name, table):
    start, end = f"<!-- cfdmeas.channelrecord: {name} -->", f"<!-- cfdmeas.channelrecord: {name} end -->"
    if document.count(start) != 1 or document.count(end) != 1:
        raise MeasureError(f"the document must hold the {name} record's markers once each")
    head, rest = document.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n\n{table}\n{end}{tail}"


def layout_table(folder, run_name):
    values = {corner: figures(Path(folder) / corner)[0] for corner in CORNERS}
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for label, name, scale, style in LAYOUT_ROWS:
        cells = []
        for corner in CORNERS:
            if name not in values[corner]:
                raise MeasureError(f"{folder}/{corner} printed no {name}")
            cells.append(style.format(values[corner][name] * scale))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", f"The record comes from {run_name}."]
    return "\n".join(lines) + "\n"


def window_shifts(post):
    found = {}
    for line in post.splitlines():
        match = WINDOW.match(line.strip())
        if match:
            found[int(match[1])] = (match[2], float(match[3]), float(match[4]))
    return found


def clock_table(folder, run_name):
    runs = {}
    for name in CLOCK_RUNS:
        bench = "clock_arm" if name == "arm_edge" else "clock"
        found = sorted((Path(folder) / name / "spec" / bench).glob("ff_hot*"))
        if len(found) != 1:
            raise MeasureError(f"{folder}/{name}: one run folder at ff_hot is needed, found {len(found)}")
        runs[name] = figures(found[0])
    record, record_post = runs["record"]
    moved, moved_post = runs["moved"]
    stopped, _ = runs["stopped"]
    edge, _ = runs["arm_edge"]
    for name, (values, _) in runs.items():
        for figure in ("pulse_errors", "arm_lead_ns"):
            if figure not in values:
                raise MeasureError(f"the {name} run printed no {figure}")

    first, second, still = window_shifts(record_post), window_shifts(moved_post), window_shifts(runs["stopped"][1])
    if not first or set(first) != set(second) or set(first) != set(still):
        raise MeasureError("the record, the moved run and the run at zero amplitude do not read the same windows")
    agreement = max(abs(first[index][2] - second[index][2]) for index in first)
    own = max((first[index][2] - still[index][2] for index in first), key=abs)
    leads = sorted(lead for _, lead, _ in first.values())
    step = max(b - a for a, b in zip(leads, leads[1:])) if len(leads) > 1 else None

    def ps(value):
        return f"{value:+.1f} ps"

    rows = [
        ("pulse errors, every window of the record", f"{record['pulse_errors']:.0f}"),
        ("largest shift of the 5 mV OUT edge, CLK's rising edge (goal ±5 ps)",
         f"{ps(record['shift_rise_ps'])}, ZCD {record['shift_rise_lead_ns']:+.2f} ns after the edge"),
        ("largest shift, CLK's falling edge (goal ±5 ps)",
         f"{ps(record['shift_fall_ps'])}, ZCD {record['shift_fall_lead_ns']:+.2f} ns after the edge"),
        ("leads read, trip after the CLK edge", f"{record['lead_min_ns']:+.2f} to {record['lead_max_ns']:+.2f} ns"
         + (f", at most {step:.2f} ns apart" if step is not None else "")),
        ("reference windows: spread of the OUT delay, nearest CLK edge", f"{record['reference_spread_ps']:.2f} ps, "
         f"{record['reference_clock_distance_ns']:.1f} ns"),
        ("the same with every time point moved (fine step 17 ps): largest shift, largest difference from the record",
         f"{moved['shift_ps']:.1f} ps, {agreement:.2f} ps"),
        ("the same with CLK's amplitude at zero: largest shift", f"{stopped['shift_ps']:.1f} ps"),
        ("the record less the run at zero amplitude, window by window: largest", ps(own)),
        ("VDDD − VSSD, largest departure from its mean: CLK running, CLK at zero",
         f"{record['vddd_vssd_departure_mv']:.1f} mV, {stopped['vddd_vssd_departure_mv']:.1f} mV"),
        ("logic's mean supply current: CLK running, CLK at zero",
         f"{record['logic_idd_ua']:.1f} µA, {stopped['logic_idd_ua']:.2f} µA"),
        ("arming lead at 5 mV at the arming edge's high end, every window (row ≥ 0.3 ns)",
         f"{edge['arm_lead_ns']:.3f} ns, {edge['pulse_errors']:.0f} pulse errors"),
    ]
    lines = ["| Reading at ff_hot | Value |", "|---|---|"] + [f"| {label} | {value} |" for label, value in rows]
    lines += ["", f"The record comes from {run_name}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.channelrecord")
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("layout", "clock"):
        command = sub.add_parser(name)
        command.add_argument("folder", type=Path)
        command.add_argument("document", type=Path)
        command.add_argument("--run", required=True, help="the command and commit, for the text")
    args = parser.parse_args(argv)
    table = layout_table(args.folder, args.run) if args.command == "layout" else clock_table(args.folder, args.run)
    print(table, end="")
    args.document.write_text(marked(args.document.read_text(), args.command, table))
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "cfdmeas.channelrecord"))
