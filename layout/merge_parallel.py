"""Merge parallel fingers of an extracted netlist into one device each, keeping every capacitor."""
import re
import sys
from collections import OrderedDict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

SIZES = ("w", "l", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(line):
    fields = line.split()
    nodes, model = fields[1:5], fields[5]
    params = dict(field.split("=", 1) for field in fields[6:])
    if set(params) != set(SIZES):
        raise ValueError(f"unexpected parameters in {line!r}")
    sizes = {name: number(params[name]) for name in SIZES}
    drain, gate, source, body = nodes

    # Drain and source are interchangeable, so a finger drawn the other way round is the same device
    key = (model, f"{sizes['w']:.6g}", f"{sizes['l']:.6g}", gate, body, tuple(sorted((drain, source))))

    # Junctions stay with their nodes, whichever end Magic wrote first
    junctions = {drain: [0.0, 0.0], source: [0.0, 0.0]}
    junctions[drain][0] += sizes["ad"]
    junctions[drain][1] += sizes["pd"]
    junctions[source][0] += sizes["as"]
    junctions[source][1] += sizes["ps"]
    return key, (drain, source), junctions


def merge(lines):
    groups = OrderedDict()
    others = []
    for line in lines:
        if re.match(r"X\S* ", line) and "sky130_fd_pr__" in line and "fet_" in line:
            key, ends, junctions = device(line)
            group = groups.setdefault(key, {"ends": ends, "count": 0, "junctions": {}})
            group["count"] += 1
            for node, (area, perimeter) in junctions.items():
                total = group["junctions"].setdefault(node, [0.0, 0.0])
                total[0] += area
                total[1] += perimeter
        else:
            others.append(line)

    # Each device keeps one finger's w and l and counts its fingers with m. The kit scales the
    # corner shift of the threshold with the instance's own w, so summed W with nf moved a
    # DAC unit's current by about 1 % at ss and ff
    merged = []
    for index, ((model, width, length, gate, body, _), group) in enumerate(groups.items()):
        drain, source = group["ends"]
        count = group["count"]
        if drain == source:
            area, perimeter = (value / 2 for value in group["junctions"][drain])
            drain_sizes = source_sizes = (area, perimeter)
        else:
            drain_sizes, source_sizes = group["junctions"][drain], group["junctions"][source]
        sizes = (f"ad={drain_sizes[0] / count:.6g} as={source_sizes[0] / count:.6g} "
                 f"pd={drain_sizes[1] / count:.6g} ps={source_sizes[1] / count:.6g}")
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} w={width} l={length} {sizes} mult={count} m={count}")

    head = [line for line in others if not line.startswith(".ends")]
    tail = [line for line in others if line.startswith(".ends")]
    if len(tail) != 1:
        raise ValueError("netlist must hold one subcircuit")
    return head[:2] + merged + head[2:] + tail


def fet_nets(line):
    fields = line.split()
    drain, gate, source, body = fields[1:5]
    return (fields[5], gate, body, *sorted((drain, source)))


def fet_sizes(line):
    params = dict(field.split("=", 1) for field in line.split()[6:])
    return (f"{number(params['w']):.6g}", f"{number(params['l']):.6g}")


def model_of(line):
    return next(field for field in line.split() if field.startswith("sky130_fd_pr__"))


def write_order(lines):
    """One line a device of a merged netlist: a FET's model, gate, body, ends and finger size, or
    another device's model."""
    order = []
    for line in lines:
        if not line.startswith("X"):
            continue
        if line.startswith("XM") and "fet_" in line:
            order.append(" ".join(fet_nets(line) + fet_sizes(line)))
        else:
            order.append(model_of(line))
    return order


def reorder(lines, order):
    """Put the devices of a merged netlist in the order of a list from write_order. A FET takes
    the entry with its model and nets, and where several entries share them, the one with its
    finger size; every other device takes the next entry of its model in its own order. Entries
    with no device are left out and devices with no entry follow in their own order, each with
    a notice, because a changed set of devices draws the mismatch again whatever its order."""
    fets = [line for line in lines if line.startswith("XM") and "fet_" in line]
    others = [line for line in lines if line.startswith("X") and line not in fets]
    placed = []
    for entry in order:
        fields = entry.split()
        if len(fields) == 1:
            candidates = [line for line in others if model_of(line) == fields[0]][:1]
        else:
            nets = tuple(fields[:5])
            candidates = [line for line in fets if fet_nets(line) == nets]
            if len(candidates) > 1 or len([other for other in order if tuple(other.split()[:5]) == nets]) > 1:
                candidates = [line for line in candidates if fet_sizes(line) == tuple(fields[5:7])]
        if len(candidates) != 1:
            print(f"notice: no single device for order entry {entry!r}, left out", file=sys.stderr)
            continue
        (fets if len(fields) > 1 else others).remove(candidates[0])
        placed.append(candidates[0])
    for line in fets + others:
        print(f"notice: device not in the order list, placed at the end: {line!r}", file=sys.stderr)
    head = [line for line in lines if not line.startswith("X") and not line.startswith(".ends")]
    return head[:2] + placed + fets + others + head[2:] + [lines[-1]]


def main(source, target, order_file=None):
    with open(source) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if not lines[1].startswith(".subckt"):
        raise ValueError(f"{source}: second line is not a .subckt")
    merged = merge(lines)
    if order_file:
        with open(order_file) as handle:
            order = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
        merged = reorder(merged, order)
    with open(target, "w") as handle:
        handle.write(f"* generated by layout/merge_parallel.py from {source}\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["--write-order"] and len(arguments) == 3:
        with open(arguments[1]) as handle:
            order = write_order([line.rstrip("\n") for line in handle])
        with open(arguments[2], "w") as handle:
            handle.write(f"# generated by layout/merge_parallel.py --write-order from {arguments[1]}\n")
            handle.write("\n".join(order) + "\n")
    elif len(arguments) in (2, 4) and (len(arguments) == 2 or arguments[2] == "--order"):
        main(arguments[0], arguments[1], arguments[3] if len(arguments) == 4 else None)
    else:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice [--order ORDER]\n"
                 "       merge_parallel.py --write-order MERGED.spice ORDER")
