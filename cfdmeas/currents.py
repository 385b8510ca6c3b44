import argparse
import re
import sys
from pathlib import Path

from cfdmeas import MeasureError
from cfdmeas.armedge import printed_figures
from cfdmeas.cli import data_file, seconds_pair
from cfdmeas.report import emit
from cfdmeas.supply import bias_pair, mean_over
from cfdmeas.table import read_table

TOP = "cfd_channel"
NAMES = {
    "cfd_bias": "bias",
    "cfd_zcc_pre": "first stage",
    "cfd_trimdac": "DAC",
    "cfd_gain": "gain stage",
    "cfd_d2s": "d2s",
    "cfd_arm_pre": "arming preamplifier",
    "cfd_arm_gain": "arming gain stage",
    "cfd_arm_d2s": "arming d2s",
    "cfd_delay": "delay",
    "cfd_latch": "latch",
    "cfd_testsw": "test switches",
    "cfd_logic": "logic",
    "cfd_decap": "decoupling",
}
# Positive supply nets of the levels: VDD in a leaf's own terms, VDDA and VDDD the channel's
# quiet and switching pairs (supply split note)
SUPPLIES = ("VDD", "VDDA", "VDDD")


# PROBED LEVELS

def subcircuits(text):
    """Each .subckt of a level file as (name, ports, body lines), in file order."""
    found, current = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            if current is not None:
                raise MeasureError(f".subckt {words[1]} inside .subckt {current[0]}")
            current = (words[1], words[2:], [])
        elif words[:1] == [".ends"]:
            if current is None:
                raise MeasureError(".ends outside a .subckt")
            found.append(current)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return found


def instance(line):
    """(name, nodes, cell) of an X line, or None."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise MeasureError(f"instance {words[0]} names no cell")
    return words[0], nodes[:-1], nodes[-1]


def probed_name(name):
    """The levels below the channel take names of their own, so that the core's netlist that the
    configuration includes does not stand in for the probed copy."""
    return name if name == TOP else f"{name}_probed"


def probed_levels(texts):
    """The channel's levels with every supply net of every leaf through a 0 V source of its own,
    and the probes in netlist order as (path, cell), path being the instance path below the
    channel and, for a leaf's second supply net, that net's name after the instance's."""
    levels = {}
    for text in texts:
        for name, ports, body in subcircuits(text):
            if name in levels:
                raise MeasureError(f".subckt {name} is defined twice")
            levels[name] = (ports, body)
    if TOP not in levels:
        raise MeasureError(f"no .subckt {TOP} among the levels")

    written, probes = [], []

    def walk(name, path):
        ports, body = levels[name]
        if not any(net in ports for net in SUPPLIES):
            raise MeasureError(f".subckt {name} has no supply port ({', '.join(SUPPLIES)})")
        lines = [f".subckt {probed_name(name)} {' '.join(ports)}"]
        for line in body:
            found = instance(line)
            nets = [] if found is None else [net for net in SUPPLIES if net in found[1]]
            if found is not None and found[2] in levels:
                lines.append(" ".join(probed_name(word) if word == found[2] else word for word in line.split()))
                walk(found[2], path + [found[0].lower()])
                continue
            if found is None or not nets:
                lines.append(line)
                continue
            inst, _, cell = found
            renamed = {}
            for number, net in enumerate(nets):
                probe = inst if number == 0 else f"{inst}_{net.lower()}"
                renamed[net] = f"{net}_{probe}"
                lines.append(f"Vprobe_{probe} {net} {renamed[net]} 0")
                probes.append((".".join(path + [probe.lower()]), cell))
            lines.append(" ".join(renamed.get(word, word) for word in line.split()))
        lines.append(f".ends {probed_name(name)}")
        written.append("\n".join(lines))

    walk(TOP, [])
    if not probes:
        raise MeasureError("no leaf of the channel has a supply pin")
    return written, probes


def probe_key(path):
    return "i_" + path.replace(".", "_")


def probe_vector(path):
    *levels, inst = path.split(".")
    return "i(v." + ".".join(["xdut"] + levels + [f"vprobe_{inst}"]) + ")"


def labels(probes):
    """Readable name of each probe, numbered where a cell is used more than once, and a leaf's
    second supply net named after it."""
    def second(path):
        last = path.split(".")[-1]
        return next((net for net in SUPPLIES[1:] if last.endswith("_" + net.lower())), None)

    counts = {}
    for path, cell in probes:
        if second(path) is None:
            counts[cell] = counts.get(cell, 0) + 1
    seen, named, last_name = {}, [], {}
    for path, cell in probes:
        net = second(path)
        if net is not None:
            named.append((path, f"{last_name[path.rsplit('_', 1)[0]]} on {net}"))
            continue
        name = NAMES.get(cell, cell)
        if counts[cell] > 1:
            seen[cell] = seen.get(cell, 0) + 1
            name = f"{name} {seen[cell]}"
        last_name[path] = name
        named.append((path, name))
    return named


def probe_file(texts):
    """The bench's level file: the probed levels, a .save of the probes and a control block
    that writes them to blocks.dat."""
    written, probes = probed_levels(texts)
    keys = [probe_key(path) for path, _ in probes]
    head = ["* Written by python3 -m cfdmeas.currents channel from spice/cfd_channel.spice and the levels",
            "* below it: every supply net of every leaf through a 0 V source of its own"]
    lines = head + written
    lines.append(".save " + " ".join(probe_vector(path) for path, _ in probes))
    lines.append(".control")
    for key, (path, _) in zip(keys, probes):
        lines.append(f"let {key} = {probe_vector(path)}")
    lines.append("wrdata blocks.dat " + " ".join(keys))
    lines.append(".endc")
    # the table lists the blocks in signal order, then any cell that NAMES does not know
    order = list(NAMES)
    named = sorted(zip(keys, labels(probes), probes),
                   key=lambda item: order.index(item[2][1]) if item[2][1] in order else len(order))
    lines.append("* probes: " + ", ".join(f"{key}={name}" for key, (_, name), _ in named))
    return "\n".join(lines) + "\n"


PROBES = re.compile(r"^\* probes: (.*)$", re.MULTILINE)


def probe_names(text):
    """key: name of every probe, from the probes line of a probe file."""
    match = PROBES.search(text)
    if not match:
        raise MeasureError("the probe file has no probes line")
    names = {}
    for item in match[1].split(", "):
        key, separator, name = item.partition("=")
        if not (separator and key.startswith("i_") and name):
            raise MeasureError(f"probe {item!r} is not KEY=NAME")
        names[key] = name
    return names


# MEAN CURRENTS AT REST

def measure(supply, blocks, t1, t2, biases, tolerance):
    """Mean supply and block currents over t1 to t2 (A) by name, or a reason for none."""
    for name, target in biases:
        bias = mean_over(supply["time"], supply[name], t1, t2)
        if abs(bias - target) > tolerance * abs(target):
            return None, f"{name} averages {bias:.4g}, not within {tolerance:.0%} of {target:.4g}"
    means = {"idd": mean_over(supply["time"], supply["idd"], t1, t2)}
    for key, values in blocks.items():
        if key != "time":
            means[key] = mean_over(blocks["time"], values, t1, t2)
    return means, None


# TABLE

FOLDER = re.compile(r"^(tt|ss_cold|ff_hot)(?:_vdd_([0-9.]+))?$")
COLUMNS = (("tt", None), ("ss_cold", None), ("ff_hot", None), ("tt", 1.71), ("tt", 1.89))
START = "<!-- cfdmeas.currents: blocks -->"
END = "<!-- cfdmeas.currents: end -->"


def run_figures(folder):
    """Printed figures of each run under a bench folder, by (corner, supply or None)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    runs = {}
    for run in sorted(folder.glob("**/spec/currents/*")):
        match = FOLDER.match(run.name)
        if not match:
            continue
        log = run / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        key = (match[1], float(match[2]) if match[2] else None)
        if key in runs:
            raise MeasureError(f"two runs at {run.name} under {folder}")
        runs[key] = printed_figures(log.read_text())
    if not runs:
        raise MeasureError(f"{folder} holds no runs of the current bench")
    return runs


def table_text(runs, names, limit_ma, run_name, logic=None):
    for column in COLUMNS:
        if column not in runs:
            corner, supply = column
            raise MeasureError(f"no run at {corner}" + (f", {supply} V" if supply else ""))
        figures = runs[column]
        missing = [key for key in list(names) + ["idd"] if f"{key}_ua" not in figures]
        if missing:
            raise MeasureError(f"the run at {column[0]} printed no {missing[0]}_ua")

    def microamperes(value):
        text = f"{value:.1f}"
        return "0.0" if text == "-0.0" else text

    def cells(key):
        return [microamperes(runs[column][f"{key}_ua"]) for column in COLUMNS]

    lines = [START, "",
             "| Block, mean supply current at a steady baseline (µA) | tt | ss_cold | ff_hot | tt at 1.71 V | tt at 1.89 V |",
             "|---|---|---|---|---|---|"]
    for key, name in names.items():
        lines.append(f"| {name} | " + " | ".join(cells(key)) + " |")
    total = [sum(runs[column][f"{key}_ua"] for key in names) for column in COLUMNS]
    lines.append("| sum of the blocks | " + " | ".join(microamperes(value) for value in total) + " |")
    lines.append("| VDDA and VDDD pins | " + " | ".join(cells("idd")) + " |")
    lines.append(f"| the specification's supply current | ≤ {limit_ma * 1000:.0f} at tt | | | | |")
    lines.append("")
    lines.append(run_name)
    if logic is not None:
        lines += logic
    lines.append("")
    lines.append(END)
    return "\n".join(lines)


# THE LOGIC AS TRANSISTORS
# The logic's own supply current from the channel's extraction with its kit cells as transistors,
# in three states of one run (bench/logic_current.sp)

LOGIC_STATES = (("stopped", "CLK stopped, TEST low"), ("running", "CLK at 10 MHz, TEST low"),
                ("search", "CLK at 10 MHz, TEST high (the search)"))
LOGIC_CORNERS = ("tt", "ss_cold", "ff_hot")


def logic_figures(folder):
    """Printed figures of each corner's run of the logic-current bench."""
    runs = {}
    for corner in LOGIC_CORNERS:
        log = Path(folder) / corner / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        figures = printed_figures(log.read_text())
        missing = [state for state, _ in LOGIC_STATES if f"logic_{state}_ua" not in figures]
        if missing:
            raise MeasureError(f"the run at {corner} printed no logic_{missing[0]}_ua")
        runs[corner] = figures
    return runs


def logic_table(runs, run_name):
    lines = ["", "The logic's own supply current, from the channel's extraction with the routed logic as its kit "
             "cells (bench/logic_current.sp, `make currents`), the nominal chip at a steady baseline with "
             "code 32 on TRIM:", "",
             "| Logic, mean supply current (µA) | " + " | ".join(LOGIC_CORNERS) + " |",
             "|---" * (len(LOGIC_CORNERS) + 1) + "|"]
    for state, label in LOGIC_STATES:
        cells = [f"{runs[corner][f'logic_{state}_ua']:.2f}" for corner in LOGIC_CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", run_name]
    return lines


def replace_between(document, table):
    if document.count(START) != 1 or document.count(END) != 1:
        raise MeasureError("the document must hold the block-current markers once each")
    head, rest = document.split(START)
    _, tail = rest.split(END)
    return head + table + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cfdmeas.currents")
    sub = parser.add_subparsers(dest="command", required=True)
    channel = sub.add_parser("channel", help="write the probed levels of the current bench")
    channel.add_argument("levels", type=Path, nargs="+", help="spice/cfd_channel.spice and the levels below it")
    channel.add_argument("--output", type=Path, required=True)
    post = sub.add_parser("measure", help="mean currents of a run of the current bench")
    post.add_argument("probes", type=Path, help="the probe file that the run included")
    post.add_argument("--from", dest="t1", type=float, required=True, help="window start (s)")
    post.add_argument("--to", dest="t2", type=float, required=True, help="window end (s)")
    post.add_argument("--bias", metavar="COLUMN=TARGET", type=bias_pair, action="append", default=[])
    post.add_argument("--bias-tolerance", type=float, default=0.2)
    table = sub.add_parser("table", help="put the block currents into a document")
    table.add_argument("runs", type=Path, help="a folder over the signoff sim runs of the current bench")
    table.add_argument("probes", type=Path, help="the probe file that the runs included")
    table.add_argument("document", type=Path)
    table.add_argument("--limit-ma", type=float, required=True, help="the specification's supply current at tt")
    table.add_argument("--run", required=True, help="the run, named under the table")
    table.add_argument("--logic", type=Path, help="the runs of the logic-current bench, one folder a corner")
    table.add_argument("--logic-run", help="the logic runs' command and commit, named under their table")
    logic = sub.add_parser("logic", help="the logic's mean supply current in each state of a run")
    for state, _ in LOGIC_STATES:
        logic.add_argument(f"--{state}", type=seconds_pair, required=True, help="window start and end (s)")
    args = parser.parse_args(argv)
    try:
        if args.command == "channel":
            args.output.parent.mkdir(parents=True, exist_ok=True)
            args.output.write_text(probe_file([path.read_text() for path in args.levels]))
        elif args.command == "measure":
            names = probe_names(args.probes.read_text())
            supply = read_table(data_file("supply"), ["idd"] + [name for name, _ in args.bias])
            blocks = read_table(data_file("blocks"), list(names))
            means, reason = measure(supply, blocks, args.t1, args.t2, args.bias, args.bias_tolerance)
            if means is None:
                for key in ["idd"] + list(names):
                    emit(f"{key}_ua", None, reason=reason)
                return 0
            for key in ["idd"] + list(names):
                emit(f"{key}_ua", means[key], 1e6)
            emit("blocks_ua", sum(means[key] for key in names), 1e6)
        elif args.command == "logic":
            data = read_table(data_file("logic"), ["idd", "iss"])
            for state, _ in LOGIC_STATES:
                start, stop = getattr(args, state)
                emit(f"logic_{state}_ua", mean_over(data["time"], data["idd"], start, stop), 1e6)
                emit(f"logic_{state}_vss_ua", mean_over(data["time"], data["iss"], start, stop), 1e6)
        else:
            names = probe_names(args.probes.read_text())
            logic = None
            if args.logic:
                if not args.logic_run:
                    raise MeasureError("--logic needs --logic-run")
                logic = logic_table(logic_figures(args.logic), args.logic_run)
                # the current bench's logic is d_cosim behind ideal bridges, which reads zero
                names = {key: name for key, name in names.items() if name != NAMES["cfd_logic"]}
            text = table_text(run_figures(args.runs), names, args.limit_ma, args.run, logic)
            args.document.write_text(replace_between(args.document.read_text(), text))
    except (OSError, MeasureError) as error:
        print(f"cfdmeas.currents: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
